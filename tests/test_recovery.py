import math

import numpy as np
import pytest

import adc
import recovery

TAU = 0.05e-6
HIGH = 0.30
LOW = 0.27
SLEEP = 0.648e-6
WAKE = 0.752e-6
STOP = 1.3e-6
CLOCK = 4e-9


def settling(time, start, final):
    return np.where(time >= start, final * (1 - np.exp(-(time - start) / TAU)), 0.0)


def recovery_waves(wake=None, stop=STOP, kick=0.5, alternate=True):
    """A clocked recovery run: LATB low in the second half of each period, VH high in every other period, and a
    common mode that approaches a level of its own for each VH level, with a kick just after each LATB fall."""
    time = np.arange(0, stop, 0.05e-9)
    phase = np.mod(time, CLOCK)
    asleep = (time >= SLEEP) & (time < WAKE)
    latb = np.where((phase >= CLOCK / 2) & ~asleep, 0.0, 1.2)
    vh_high = (np.mod(time // CLOCK, 2) == 0) if alternate else np.ones_like(time, bool)
    vh = np.where(vh_high, 1.0, 0.1)
    final = np.where(vh_high, HIGH, LOW)
    wake = wake or (lambda t: settling(t, WAKE, final))
    cm = np.where(time < SLEEP, settling(time, recovery.STEP_AT, final), np.where(time < WAKE, 0.0, wake(time)))
    cm = cm * (1 + kick * ((phase >= CLOCK / 2) & (phase < CLOCK / 2 + 0.3e-9)))
    pd = np.where(asleep, 1.2, 0.0)
    waves = {"time": time, "v(vb)": 2.3 + 0.01 * (phase < 1e-9), "v(pd)": pd, "v(latb)": latb, "v(vh)": vh}
    for name in recovery.SLICES:
        waves[name] = cm
    return waves


def write(waves, folder):
    names = list(waves)
    np.savetxt(folder / "recovery.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")


def test_exponential_recovery_is_found_at_its_one_percent_point():
    found = recovery.recovery(recovery_waves())
    assert found["start_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert found["wake_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert found["power_down_cm_mv"] == pytest.approx(0, abs=1e-9)
    assert found["cm_v"] == pytest.approx((HIGH + LOW) / 2, rel=1e-3)
    assert found["vb_ripple_mv"] == pytest.approx(10)


def test_each_vh_level_settles_against_its_own_final_value():
    found = recovery.recovery(recovery_waves())
    assert found["end_error_pct"] < 0.1


def test_a_slower_wake_up_sets_the_recovery():
    final = np.where(np.mod(recovery_waves()["time"] // CLOCK, 2) == 0, HIGH, LOW)
    slow = recovery.recovery(recovery_waves(wake=lambda time: settling(time, WAKE + 0.06e-6, final)))
    assert slow["wake_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6 + 0.06, abs=2e-3)
    assert slow["recovery_us"] == slow["wake_recovery_us"] > slow["start_recovery_us"]


def test_an_overshoot_counts_until_its_last_exit_from_the_band():
    def ringing(time):
        since = np.maximum(time - WAKE, 0)
        final = np.where(np.mod(time // CLOCK, 2) == 0, HIGH, LOW)
        return final * (1 + 0.5 * np.exp(-since / (2 * TAU)) * np.cos(since / TAU))
    found = recovery.recovery(recovery_waves(wake=ringing))
    assert found["wake_recovery_us"] > found["start_recovery_us"]
    assert found["recovery_us"] == found["wake_recovery_us"]


def test_a_run_that_never_settles_fails():
    with pytest.raises(adc.MeasurementError, match="still"):
        recovery.recovery(recovery_waves(wake=lambda time: settling(time, WAKE, HIGH) * 0.9))


def test_tails_without_current_fail():
    waves = recovery_waves()
    for name in recovery.SLICES:
        waves[name] = 0 * waves[name]
    with pytest.raises(adc.MeasurementError, match="no preamplifier"):
        recovery.recovery(waves)


def test_a_short_run_fails():
    with pytest.raises(adc.MeasurementError, match="too soon"):
        recovery.recovery(recovery_waves(stop=0.9e-6))


def test_unclocked_latches_fail():
    waves = recovery_waves()
    waves["v(latb)"] = 1.2 + 0 * waves["v(latb)"]
    with pytest.raises(adc.MeasurementError, match="not clocked"):
        recovery.recovery(waves)


def test_a_still_input_fails():
    with pytest.raises(adc.MeasurementError, match="did not alternate"):
        recovery.recovery(recovery_waves(alternate=False))


def test_power_down_must_come_once():
    waves = recovery_waves()
    waves["v(pd)"] = 0 * waves["v(pd)"]
    with pytest.raises(adc.MeasurementError, match="PD must rise once"):
        recovery.recovery(waves)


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
    assert held["count_margin_us"] == pytest.approx(99 * 4e-3 - 0.3)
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


@pytest.mark.parametrize("slow", ["cm1", "cm15"])
def test_the_slowest_slice_sets_the_recovery(slow):
    waves = recovery_waves()
    late = recovery_waves(wake=lambda time: settling(time, WAKE + 0.04e-6, np.where(np.mod(time // CLOCK, 2) == 0, HIGH, LOW)))
    waves[slow] = late[slow]
    found = recovery.recovery(waves)
    assert found["wake_recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6 + 0.04, abs=2e-3)
