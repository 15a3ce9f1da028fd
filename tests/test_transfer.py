import numpy as np
import pytest

import adc
import transfer

LSB = 0.05625


def sweep(offsets, gain=5.0):
    vin = np.arange(0.1, 1.0, 0.0002)
    waves = {"vin": vin}
    for k in range(1, 16):
        waves[f"d{k}"] = gain * (vin - (0.1 + k * LSB + offsets.get(k, 0.0)))
    return waves


def write(waves, folder):
    names = list(waves)
    np.savetxt(folder / "transfer.txt", np.column_stack([waves[n] for n in names]), header=" ".join(names), comments="")


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_offset_preamp_moves_its_transition(tmp_path, capsys):
    write(sweep({6: 0.2 * LSB}), tmp_path)
    assert transfer.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["dnl_lsb"] == pytest.approx(0.2, abs=0.005)
    assert found["inl_lsb"] == pytest.approx(0.2, abs=0.005)
    assert found["dnl_signed_lsb"] == pytest.approx(-0.2, abs=0.005) or found["dnl_signed_lsb"] == pytest.approx(0.2, abs=0.005)
    table = (tmp_path / "transitions.csv").read_text().splitlines()
    assert table[6].split(",")[2] == "0.2000"


def test_negative_offset_gives_negative_inl(tmp_path, capsys):
    write(sweep({9: -0.3 * LSB}), tmp_path)
    assert transfer.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["inl_signed_lsb"] == pytest.approx(-0.3, abs=0.005)
    assert found["dnl_lsb"] == pytest.approx(0.3, abs=0.005)


def test_inverted_preamp_fails(tmp_path, capsys):
    waves = sweep({})
    waves["d4"] = -waves["d4"]
    write(waves, tmp_path)
    assert transfer.main([str(tmp_path)]) == 1
    assert "preamplifier 4 crosses zero 0 times rising and 1 falling" in capsys.readouterr().out


def test_swapped_references_fail(tmp_path, capsys):
    write(sweep({}), tmp_path)
    assert transfer.main([str(tmp_path), "--vrefn", "1.0", "--vrefp", "0.1"]) == 1
    assert "swapped" in capsys.readouterr().out


def test_wrong_scale_fails(tmp_path):
    waves = sweep({})
    waves = {"time": waves.pop("vin"), **waves}
    write(waves, tmp_path)
    with pytest.raises(adc.MeasurementError, match="vin first"):
        adc.read_waves(tmp_path / "transfer.txt", scale="vin")


def test_crossed_preamplifiers_are_reported_with_their_figures(tmp_path, capsys):
    write(sweep({8: 0.6 * LSB, 9: -0.6 * LSB}), tmp_path)
    assert transfer.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "note: the transfer is not monotonic: transition 9 lies below transition 8" in out
    found = printed(out)
    assert found["dnl_signed_lsb"] == pytest.approx(-1.2, abs=0.005)
    assert found["inl_lsb"] == pytest.approx(0.6, abs=0.005)
