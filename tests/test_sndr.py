import math

import numpy as np
import pytest

import adc
import sndr

LSB = 0.05625
FS = 200e6
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def coherent(amplitude_lsb, count=4096, cycles=127, noise_lsb=0.0, transitions=None, seed=3):
    """Codes of a sine about mid-scale, sampled coherently, with optional noise before quantisation."""
    samples = np.arange(count)
    volts = 0.55 + amplitude_lsb * LSB * np.sin(2 * np.pi * cycles * samples / count + 0.3)
    if noise_lsb:
        volts = volts + np.random.default_rng(seed).normal(0, noise_lsb * LSB, count)
    if transitions is None:
        transitions = 0.1 + LSB * np.arange(1, 16)
    return samples, np.searchsorted(transitions, volts, side="right"), FS * cycles / count


def write(path, samples, codes):
    path.write_text("sample,code\n" + "".join(f"{s},{c}\n" for s, c in zip(samples, codes)))
    return path


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_ideal_quantiser_gives_the_textbook_figure():
    samples, codes, fin = coherent(8)
    ratio, bits, fit = adc.sndr(samples, codes, FS, fin)
    assert ratio == pytest.approx(6.02 * 4 + 1.76, abs=0.3)
    assert bits == pytest.approx(4, abs=0.05)
    assert fit["amplitude"] == pytest.approx(8 * LSB, rel=0.03)
    assert fit["offset"] == pytest.approx(0.55, abs=0.002)
    assert fit["frequency"] == pytest.approx(fin, rel=1e-6)


def test_known_noise_lowers_it_by_the_computed_amount():
    for noise in (0.5, 0.25):
        samples, codes, fin = coherent(7, noise_lsb=noise)
        expected = 10 * math.log10(7 ** 2 / 2 / (1 / 12 + noise ** 2))
        assert adc.sndr(samples, codes, FS, fin)[0] == pytest.approx(expected, abs=0.3)


def test_widened_code_lowers_it_by_the_computed_amount():
    # transition 8 at mid-scale 0.5 LSB late: the share 0.5 / (8 pi) of samples lands one code low,
    # which adds 0.5 LSB^2 of error power to each of them
    transitions = 0.1 + LSB * np.arange(1, 16)
    transitions[7] += 0.5 * LSB
    clean = adc.sndr(*coherent(8)[:2], FS, coherent(8)[2])[0]
    samples, codes, fin = coherent(8, transitions=transitions)
    share = 0.5 / (8 * math.pi)
    drop = 10 * math.log10(1 + 0.5 * share * 12)
    assert clean - adc.sndr(samples, codes, FS, fin)[0] == pytest.approx(drop, abs=0.1)


def test_short_record_near_fs_over_8():
    samples, codes, fin = coherent(8, count=64, cycles=7)
    assert adc.sndr(samples, codes, FS, fin)[0] == pytest.approx(25.8, abs=1.0)


def test_command_prints_sndr_and_enob(tmp_path, capsys):
    samples, codes, fin = coherent(8)
    path = write(tmp_path / "sine_codes.csv", samples, codes)
    assert sndr.main([str(path), "--fs", str(FS), "--fin", str(fin)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["sndr_db"] == pytest.approx(25.84, abs=0.3)
    assert found["enob"] == pytest.approx(4, abs=0.05)


def test_samples_out_of_order_are_sorted(tmp_path, capsys):
    samples, codes, fin = coherent(8, count=256, cycles=31)
    order = np.random.default_rng(0).permutation(len(samples))
    path = write(tmp_path / "codes.csv", samples[order], codes[order])
    assert sndr.main([str(path), "--fs", str(FS), "--fin", str(fin)]) == 0
    assert printed(capsys.readouterr().out)["sndr_db"] == pytest.approx(adc.sndr(samples, codes, FS, fin)[0])


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.01])
def test_wrong_frequency_fails(tmp_path, capsys, factor):
    samples, codes, fin = coherent(8)
    path = write(tmp_path / "codes.csv", samples, codes)
    assert sndr.main([str(path), "--fs", str(FS), "--fin", str(fin * factor)]) == 1
    assert "check the frequencies" in capsys.readouterr().err


def test_frequency_above_nyquist_fails(capsys):
    samples, codes, _ = coherent(8)
    with pytest.raises(adc.MeasurementError, match="between 0 and fs/2"):
        adc.sndr(samples, codes, FS, 0.6 * FS)


def test_swapped_references_fail(tmp_path, capsys):
    samples, codes, fin = coherent(8)
    path = write(tmp_path / "codes.csv", samples, codes)
    assert sndr.main([str(path), "--fs", str(FS), "--fin", str(fin), "--vrefn", "1.0", "--vrefp", "0.1"]) == 1
    assert "swapped" in capsys.readouterr().err


def test_missing_csv_fails(tmp_path, capsys):
    assert sndr.main([str(tmp_path / "absent.csv"), "--fs", "2e8", "--fin", "2.5e7"]) == 1
    assert "no such codes file" in capsys.readouterr().err


def test_garbled_csv_fails(capsys):
    assert sndr.main([str(CASES / "garbled_sine_codes.csv"), "--fs", "2e8", "--fin", "2.5e7"]) == 1
    assert "garbled" in capsys.readouterr().err
    assert sndr.main([str(CASES / "unnamed_sine_codes.csv"), "--fs", "2e8", "--fin", "2.5e7"]) == 1
    assert "header with sample and code" in capsys.readouterr().err


def test_code_out_of_range_and_repeated_sample_fail(tmp_path):
    with pytest.raises(adc.MeasurementError, match="outside 0 to 15"):
        adc.read_sample_codes(write(tmp_path / "high.csv", [0, 1, 2], [3, 16, 4]))
    with pytest.raises(adc.MeasurementError, match="sample 1 appears twice"):
        adc.read_sample_codes(write(tmp_path / "twice.csv", [0, 1, 1], [3, 5, 4]))


def test_constant_record_fails():
    with pytest.raises(adc.MeasurementError, match="one code only"):
        adc.sndr(np.arange(64), np.full(64, 7), FS, FS * 7 / 64)
