import math

import numpy as np
import pytest

import adc
import recovery

TAU = 0.1e-6
FINAL = 0.3


def settling(time, start):
    return np.where(time >= start, FINAL * (1 - np.exp(-(time - start) / TAU)), 0.0)


def recovery_waves(wake=None, stop=6.5e-6):
    """A recovery run with an exponential approach after the IBIAS step and after the wake-up."""
    time = np.arange(0, stop, 2e-9)
    wake = wake or (lambda t: settling(t, recovery.WAKE_AT))
    cm = np.where(time < recovery.POWER_DOWN_AT, settling(time, recovery.STEP_AT),
                  np.where(time < recovery.WAKE_AT, 0.0, wake(time)))
    waves = {"time": time, "v(vb)": 2.3 + 0 * time, "v(pd)": 0 * time, "ibias_v": 2.3 + 0 * time}
    for name in recovery.SLICES:
        waves[name] = cm
    return waves


def write(waves, folder):
    names = list(waves)
    np.savetxt(folder / "recovery.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")


def test_exponential_recovery_is_found_at_its_one_percent_point():
    found = recovery.recovery(recovery_waves())
    assert found["start_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=1e-3)
    assert found["wake_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=1e-3)
    assert found["power_down_cm_mv"] == pytest.approx(0, abs=1e-9)
    assert found["cm_v"] == pytest.approx(FINAL)


def test_an_overshoot_counts_until_its_last_exit_from_the_band():
    def ringing(time):
        since = np.maximum(time - recovery.WAKE_AT, 0)
        return FINAL * (1 + 0.5 * np.exp(-since / (2 * TAU)) * np.cos(since / TAU))
    found = recovery.recovery(recovery_waves(wake=ringing))
    assert found["wake_recovery_us"] > found["start_recovery_us"]
    assert found["recovery_us"] == found["wake_recovery_us"]


def test_a_run_that_never_settles_fails():
    with pytest.raises(adc.MeasurementError, match="still"):
        recovery.recovery(recovery_waves(wake=lambda time: settling(time, recovery.WAKE_AT) * 0.9))


def test_tails_without_current_fail():
    waves = recovery_waves()
    for name in recovery.SLICES:
        waves[name] = 0 * waves[name]
    with pytest.raises(adc.MeasurementError, match="no preamplifier"):
        recovery.recovery(waves)


def test_a_short_run_fails():
    with pytest.raises(adc.MeasurementError, match="too soon"):
        recovery.recovery(recovery_waves(stop=4e-6))


def test_counts_are_read_once_each():
    log = "captures_from_reset = 101\ncaptures_from_pds = 101\ncaptures_after_restart = 101\nvalid_in_power_down = 0\n$finish called\n"
    assert recovery.counts(log)["captures_from_pds"] == 101
    with pytest.raises(adc.MeasurementError, match="2 times"):
        recovery.counts(log + "captures_from_pds = 3\n")
    with pytest.raises(adc.MeasurementError, match="finish"):
        recovery.counts(log.replace("$finish called", ""))


def test_the_count_is_held_against_the_recovery():
    captured = {"captures_from_reset": 101, "captures_from_pds": 101, "captures_after_restart": 101, "valid_in_power_down": 0}
    held = recovery.held({"recovery_us": 0.3}, captured)
    assert held["count_margin_us"] == pytest.approx(100 * 4e-3 - 0.3)
    assert held["wake_up_us"] == pytest.approx((3.5 + 100) * 5e-3 + 1e-3)


def test_the_rtl_count_is_the_same_from_reset_and_from_power_down(tmp_path):
    captured = recovery.simulate_count(tmp_path)
    assert captured["captures_from_reset"] == captured["captures_from_pds"] == captured["captures_after_restart"]
    assert captured["captures_from_reset"] > 1
    assert captured["valid_in_power_down"] == 0


def test_main_prints_the_figures(tmp_path, capsys):
    write(recovery_waves(), tmp_path)
    assert recovery.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "count_margin_us = " in out and "wake_up_us = " in out


def test_main_fails_without_waves(tmp_path, capsys):
    assert recovery.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().out
