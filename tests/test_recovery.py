import math

import numpy as np
import pytest

import adc
import recovery

TAU = 0.05e-6
HIGH = 0.30
LOW = 0.27
START_STOP = 0.65e-6
SLEEP = 0.1e-6
WAKE = 0.204e-6
WAKE_STOP = 0.76e-6
CLOCK = 4e-9


def settling(time, start, final):
    return np.where(time >= start, final * (1 - np.exp(-(time - start) / TAU)), 0.0)


def levels(time):
    return np.where(np.mod(time // CLOCK, 2) == 0, HIGH, LOW)


def clocked_waves(time, cm, asleep, alternate=True):
    """LATB low in the second half of each period but while asleep, VH high in every other period, and a kick of
    the common mode just after each LATB fall."""
    phase = np.mod(time, CLOCK)
    latb = np.where((phase >= CLOCK / 2) & ~asleep, 0.0, 1.2)
    vh_high = (np.mod(time // CLOCK, 2) == 0) if alternate else np.ones_like(time, bool)
    cm = cm * (1 + 0.5 * ((phase >= CLOCK / 2) & (phase < CLOCK / 2 + 0.3e-9)))
    waves = {"time": time, "v(vb)": 2.3 + 0.01 * (phase < 1e-9), "v(pd)": np.where(asleep, 1.2, 0.0),
             "v(latb)": latb, "v(vh)": np.where(vh_high, 1.0, 0.1)}
    for name in recovery.SLICES:
        waves[name] = cm
    return waves


def start_waves(start=recovery.STEP_AT, stop=START_STOP, alternate=True):
    """The IBIAS step run: the common mode of each VH level approaches a level of its own."""
    time = np.arange(0, stop, 0.05e-9)
    return clocked_waves(time, settling(time, start, levels(time)), np.zeros_like(time, bool), alternate)


def wake_waves(wake=None, stop=WAKE_STOP, alternate=True):
    """The power-down run: settled from the start, off while PD is high, and recovering after it falls."""
    time = np.arange(0, stop, 0.05e-9)
    asleep = (time >= SLEEP) & (time < WAKE)
    wake = wake or (lambda t: settling(t, WAKE, levels(t)))
    cm = np.where(time < SLEEP, levels(time), np.where(time < WAKE, 0.0, wake(time)))
    return clocked_waves(time, cm, asleep, alternate)


def write(waves, folder):
    names = list(waves)
    np.savetxt(folder / "recovery.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")


def test_exponential_start_is_found_at_its_one_percent_point():
    found = recovery.start_recovery(start_waves())
    assert found["recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert found["cm_v"] == pytest.approx((HIGH + LOW) / 2, rel=1e-3)
    assert found["vb_ripple_mv"] == pytest.approx(10)


def test_exponential_wake_is_found_at_its_one_percent_point():
    found = recovery.wake_recovery(wake_waves())
    assert found["recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert found["power_down_cm_mv"] == pytest.approx(0, abs=1e-9)
    assert found["cm_v"] == pytest.approx((HIGH + LOW) / 2, rel=1e-3)


def test_each_vh_level_settles_against_its_own_final_value():
    assert recovery.wake_recovery(wake_waves())["end_error_pct"] < 0.1


def test_a_later_step_gives_a_longer_start():
    early = recovery.start_recovery(start_waves())
    late = recovery.start_recovery(start_waves(start=recovery.STEP_AT + 0.06e-6))
    assert late["recovery_us"] - early["recovery_us"] == pytest.approx(0.06, abs=2e-3)


def test_a_slower_wake_up_gives_a_longer_recovery():
    slow = recovery.wake_recovery(wake_waves(wake=lambda time: settling(time, WAKE + 0.06e-6, levels(time))))
    assert slow["recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6 + 0.06, abs=2e-3)


def test_an_overshoot_counts_until_its_last_exit_from_the_band():
    def ringing(time):
        since = np.maximum(time - WAKE, 0)
        return levels(time) * (1 + 0.5 * np.exp(-since / (2 * TAU)) * np.cos(since / TAU))
    plain = recovery.wake_recovery(wake_waves())
    assert recovery.wake_recovery(wake_waves(wake=ringing))["recovery_us"] > plain["recovery_us"]


def test_a_wake_up_that_never_settles_fails():
    with pytest.raises(adc.MeasurementError, match="still"):
        recovery.wake_recovery(wake_waves(wake=lambda time: settling(time, WAKE, HIGH) * 0.9))


def test_a_start_that_settles_at_the_end_of_the_run_fails():
    with pytest.raises(adc.MeasurementError, match="before the run stops"):
        recovery.start_recovery(start_waves(start=0.45e-6))


def test_tails_without_current_fail():
    for waves, measure in ((start_waves(), recovery.start_recovery), (wake_waves(), recovery.wake_recovery)):
        for name in recovery.SLICES:
            waves[name] = 0 * waves[name]
        with pytest.raises(adc.MeasurementError, match="no preamplifier"):
            measure(waves)


def test_a_short_wake_run_fails():
    with pytest.raises(adc.MeasurementError, match="too soon"):
        recovery.wake_recovery(wake_waves(stop=0.45e-6))


def test_unclocked_latches_fail():
    for waves, measure in ((start_waves(), recovery.start_recovery), (wake_waves(), recovery.wake_recovery)):
        waves["v(latb)"] = 1.2 + 0 * waves["v(latb)"]
        with pytest.raises(adc.MeasurementError, match="not clocked"):
            measure(waves)


def test_a_still_input_fails():
    with pytest.raises(adc.MeasurementError, match="did not alternate"):
        recovery.start_recovery(start_waves(alternate=False))
    with pytest.raises(adc.MeasurementError, match="did not alternate"):
        recovery.wake_recovery(wake_waves(alternate=False))


def test_power_down_must_come_once_in_the_wake_run():
    waves = wake_waves()
    waves["v(pd)"] = 0 * waves["v(pd)"]
    with pytest.raises(adc.MeasurementError, match="PD must rise once"):
        recovery.wake_recovery(waves)


def test_the_start_run_must_hold_pd_low():
    with pytest.raises(adc.MeasurementError, match="PD moved"):
        recovery.start_recovery(wake_waves())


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


def test_main_prints_the_figures_of_each_event(tmp_path, capsys):
    write(start_waves(), tmp_path)
    assert recovery.main(["ibias", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "recovery_us = " in out and "count_margin_us = " in out
    write(wake_waves(), tmp_path)
    assert recovery.main(["pd", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "power_down_cm_mv = " in out and "wake_up_us = " in out


def test_main_needs_the_event(tmp_path, capsys):
    write(start_waves(), tmp_path)
    assert recovery.main([str(tmp_path)]) == 1
    assert "names the event" in capsys.readouterr().out


def test_main_fails_without_waves(tmp_path, capsys):
    assert recovery.main(["pd", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().out


@pytest.mark.parametrize("slow", ["cm1", "cm15"])
def test_the_slowest_slice_sets_the_recovery(slow):
    waves = wake_waves()
    late = wake_waves(wake=lambda time: settling(time, WAKE + 0.04e-6, levels(time)))
    waves[slow] = late[slow]
    assert recovery.wake_recovery(waves)["recovery_us"] == pytest.approx(TAU * math.log(100) * 1e6 + 0.04, abs=2e-3)
