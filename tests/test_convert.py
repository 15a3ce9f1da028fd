from pathlib import Path

import numpy as np
import pytest

import adc
import convert

PERIOD = 5e-9
LSB = 0.05625
CASES = Path(__file__).parent / "cases"


def pulse(time, rise, fall, high, edge=50e-12):
    """A trapezoid from 0 to high, rising at rise and falling at fall (50 % points)."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    return high * (up - down)


def converter_waves(levels, codes=None, hold_margins=None, source_step=1.75e-9, dclk_lag=50e-12, bit_delays=(0.1e-9,) * 4,
                    period=PERIOD):
    """A converter run as the deck writes it: the source level changes in mid-track, so only the hold instant
    (TRKH falling, 3.0 ns into each period) sees the new one; the code of hold j is on D after RCLK rise j + 1."""
    count = len(levels) + 2
    time = np.arange(0, count * period, 2e-12)
    codes = [adc.ideal_code(level) for level in levels] if codes is None else codes
    hold_margins = hold_margins or [0.4e-9] * count
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.2), "vsrc": np.zeros_like(time)}
    waves["trkh"] = sum(pulse(time, n * period + 0.5e-9, n * period + 3.0e-9, 3.3) for n in range(len(levels)))
    clocks = [n * period + 3.25e-9 for n in range(count)]
    waves["rclk"] = sum(pulse(time, clock, clock + 2.5e-9, 1.2) for clock in clocks)
    waves["dclk"] = sum(pulse(time, clock + dclk_lag, clock + dclk_lag + 2.5e-9, 1.2) for clock in clocks)
    waves["valid"] = np.zeros_like(time)
    for n, level in enumerate(levels):
        waves["vsrc"] += level * ((time >= n * period + source_step) & (time < (n + 1) * period + source_step))
    for bit in range(4):
        delay = bit_delays[bit]
        waves[f"d{bit}"] = sum(pulse(time, clocks[n + 1] + delay, clocks[n + 2] + delay if n + 2 < count else time[-1] + 1e-9, 1.2)
                               for n, code in enumerate(codes) if code >> bit & 1)
        waves[f"b{bit}"] = sum(pulse(time, clocks[n] - 2.0e-9, clocks[n] + hold_margins[n], 1.2) for n in range(count))
    for name, volts, amperes in (("vdd", 1.2, -1e-3), ("vddh", 3.3, -0.5e-3), ("vrefp", 1.0, -0.3e-3), ("vrefn", 0.1, 0.3e-3)):
        waves[f"v({name})"] = np.full_like(time, volts)
        waves[f"i(v{name})"] = np.full_like(time, amperes)
    return waves


def write(waves, folder):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / "waves.txt", table, header=" ".join(names), comments="", fmt="%.9e")


def run(folder, *words):
    return convert.main([str(folder), *words])


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


@pytest.fixture
def levels():
    mid = [0.1 + (k + 0.5) * LSB for k in (0, 15, 3, 12)]
    edge = [0.1 + (k + sign * 0.3) * LSB for k, sign in ((4, 1), (11, -1), (8, 1), (8, -1))]
    return [mid[0], mid[1], edge[0], mid[2], edge[1], mid[3], edge[2], edge[3]]


def test_clean_run_has_no_wrong_code(tmp_path, capsys, levels):
    write(converter_waves(levels), tmp_path)
    assert run(tmp_path, "--mid", "4", "--edge", "4", "--power") == 0
    found = printed(capsys.readouterr().out)
    assert found["samples"] == 8
    assert found["wrong_mid_codes"] == 0 and found["wrong_edge_codes"] == 0
    assert found["wrong_codes"] == 0 and found["judged_samples"] == 4
    assert found["mid_samples"] == 4 and found["edge_samples"] == 4
    codes = adc.read_codes(tmp_path / "codes.csv")
    assert [record["code"] for record in codes] == [adc.ideal_code(level) for level in levels]


def test_wrong_codes_are_counted_by_kind(tmp_path, capsys, levels):
    codes = [adc.ideal_code(level) for level in levels]
    codes[1] -= 1
    codes[2] += 1
    codes[6] -= 1
    write(converter_waves(levels, codes), tmp_path)
    assert run(tmp_path) == 0
    found = printed(capsys.readouterr().out)
    assert found["wrong_mid_codes"] == 1
    assert found["wrong_edge_codes"] == 2
    assert found["wrong_codes"] == 1


def test_hold_instant_is_the_falling_edge(tmp_path, capsys, levels):
    # the source moves at 1.75 ns into the period, between the TRKH rise and its fall
    waves = converter_waves(levels)
    records = adc.sample_codes(waves, 1.2)
    assert [record["vin_v"] for record in records] == pytest.approx(levels)
    assert records[0]["hold_ns"] == pytest.approx(3.0, abs=0.01)


def test_latency_of_one_period(levels):
    codes = [adc.ideal_code(level) for level in levels]
    early = adc.sample_codes(converter_waves(levels), 1.2, latency=2)
    assert [record["code"] for record in early] != codes[:len(early)]


def test_sample_count_is_held(tmp_path, capsys, levels):
    write(converter_waves(levels), tmp_path)
    assert run(tmp_path, "--samples", "9") == 1
    assert "gave 8 samples, not 9" in capsys.readouterr().out


def test_b_hold_margin_is_the_shortest_in_both_orders(tmp_path, levels):
    for margins in ([0.3e-9, 0.5e-9] * 5, [0.5e-9, 0.3e-9] * 5):
        hold, setup = adc.b_margins(converter_waves(levels, hold_margins=margins), 1.2)
        assert hold == pytest.approx(0.3e-9, abs=5e-12)
        assert setup == pytest.approx(2.0e-9, abs=5e-12)


def test_power_signs(tmp_path, capsys, levels):
    write(converter_waves(levels), tmp_path)
    assert run(tmp_path, "--power") == 0
    found = printed(capsys.readouterr().out)
    assert found["power_vdd_mw"] == pytest.approx(1.2, rel=1e-3)
    assert found["power_vddh_mw"] == pytest.approx(1.65, rel=1e-3)
    assert found["power_vrefn_mw"] == pytest.approx(-0.03, rel=1e-3)
    assert found["power_mw"] == pytest.approx(1.2 + 1.65 + 0.3 - 0.03, rel=1e-3)


def test_power_window_outside_run_fails(levels):
    waves = converter_waves(levels)
    with pytest.raises(adc.MeasurementError, match="not inside the run"):
        adc.power(waves, convert.SOURCES, 0, 1)


def test_crossings_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(adc.crossings(time, signal, 0.25, "rise")) == pytest.approx([0.25, 2.25])
    assert list(adc.crossings(time, signal, 0.25, "fall")) == pytest.approx([1.75, 3.75])


def test_missing_waves_fail(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "no such waveform file" in capsys.readouterr().out


def test_ragged_waves_fail():
    with pytest.raises(adc.MeasurementError, match="rows have other lengths|not numeric"):
        adc.read_waves(CASES / "ragged_waves.txt")


def test_missing_column_fails(tmp_path, capsys, levels):
    waves = converter_waves(levels)
    del waves["rclk"]
    write(waves, tmp_path)
    assert run(tmp_path) == 1
    assert "no column rclk" in capsys.readouterr().out


def test_codes_are_read_from_the_second_capture_without_valid(levels):
    waves = converter_waves(levels)
    waves["valid"] = np.zeros_like(waves["time"])
    records = adc.sample_codes(waves, 1.2)
    assert [record["sample"] for record in records] == list(range(len(levels)))
    assert len(adc.sample_codes(waves, 1.2, first=3)) == len(levels) - 2


def test_run_with_a_single_capture_fails(levels):
    waves = converter_waves(levels[:1])
    with pytest.raises(adc.MeasurementError, match="no code was read"):
        adc.sample_codes(waves, 1.2, first=5)


def test_run_that_never_converts_fails(tmp_path, levels):
    waves = converter_waves(levels)
    waves["trkh"] = np.full_like(waves["time"], 3.3)
    with pytest.raises(adc.MeasurementError, match="TRKH never fell"):
        adc.sample_codes(waves, 1.2)


def test_pin_timing_after_dclk(tmp_path, capsys, levels):
    write(converter_waves(levels), tmp_path)
    assert run(tmp_path) == 0
    found = printed(capsys.readouterr().out)
    assert found["d_after_dclk_ns"] == pytest.approx(0.05, abs=0.005)
    assert found["d_after_dclk_min_ns"] == pytest.approx(0.05, abs=0.005)
    assert "valid_after_dclk_ns" not in found
    assert found["latency_ns"] == pytest.approx(5.25 + 0.05 + 0.05, abs=0.005)


def test_latency_follows_the_period(tmp_path, capsys, levels):
    write(converter_waves(levels, dclk_lag=0.1e-9, period=4e-9), tmp_path)
    assert run(tmp_path) == 0
    assert printed(capsys.readouterr().out)["latency_ns"] == pytest.approx(4.25 + 0.1 + 0.0, abs=0.005)


def test_slowest_and_fastest_bit_in_both_orders(levels):
    for delays in ((0.1e-9, 0.3e-9, 0.1e-9, 0.2e-9), (0.3e-9, 0.1e-9, 0.2e-9, 0.1e-9)):
        latest, earliest = adc.pin_timing(converter_waves(levels, bit_delays=delays), 1.2)
        assert latest == pytest.approx(0.25e-9, abs=5e-12)
        assert earliest == pytest.approx(0.05e-9, abs=5e-12)


def test_d_before_dclk_is_negative(levels):
    latest, earliest = adc.pin_timing(converter_waves(levels, dclk_lag=0.3e-9), 1.2)
    assert latest == pytest.approx(-0.2e-9, abs=5e-12)
    assert earliest == pytest.approx(-0.2e-9, abs=5e-12)


def test_missing_or_dead_dclk_fails(tmp_path, capsys, levels):
    waves = converter_waves(levels)
    del waves["dclk"]
    write(waves, tmp_path)
    assert run(tmp_path) == 1
    assert "no column dclk" in capsys.readouterr().out
    waves = converter_waves(levels)
    waves["dclk"] = np.zeros_like(waves["time"])
    with pytest.raises(adc.MeasurementError, match="dclk rose fewer than twice"):
        adc.pin_timing(waves, 1.2)
