import numpy as np
import pytest

import adc
import pd_toggle

PERIOD = 5e-9
EDGE = 20e-12
RUNNING = [0, 1, 2, 3, 8, 9, 10]


def square(time, intervals, high):
    """High during each (start, stop) interval, with linear edges."""
    signal = np.zeros_like(time)
    for start, stop in intervals:
        signal += high * np.clip((time - start) / EDGE, 0, 1) * np.clip((stop - time) / EDGE, 0, 1)
    return signal


def toggle_waves(latb_runt=False, eval_in_stop=False, pd_moves=True):
    """Clocks that run four periods, stop for four while PD is high and restart."""
    time = np.arange(0, 60e-9, 5e-12)
    ns = 1e-9
    track = [(0.5 * ns + k * PERIOD, 3.0 * ns + k * PERIOD) for k in RUNNING]
    rclk = [(3.3 * ns + k * PERIOD, 6.1 * ns + k * PERIOD) for k in RUNNING]
    latb_low = [(3.5 * ns + k * PERIOD, 6.3 * ns + k * PERIOD) for k in RUNNING]
    if latb_runt:
        latb_low[3] = (18.5 * ns, 19.0 * ns)
    latb = 1.2 - square(time, latb_low, 1.2)
    evaluate = [(0.8 * ns + k * PERIOD, 3.8 * ns + k * PERIOD) for k in RUNNING]
    if eval_in_stop:
        evaluate.append((25 * ns, 38 * ns))
    pd = [(12 * ns, 30 * ns)] if pd_moves else []
    return {"time": time, "v(clk)": square(time, [(0.5 * ns + k * PERIOD, 3.0 * ns + k * PERIOD) for k in range(12)], 1.2),
            "v(pd)": square(time, pd, 1.2), "v(trk)": square(time, track, 1.2), "v(trkh)": square(time, track, 3.3),
            "v(rclk)": square(time, rclk, 1.2), "v(latb)": latb, "v(eval)": square(time, evaluate, 1.2),
            "v(dclk)": square(time, rclk, 1.2), "v(pds)": square(time, [(15.6 * ns, 35.6 * ns)], 1.2),
            "v(vdd)": np.full_like(time, 1.2)}


def test_clean_power_down_keeps_every_pulse_whole():
    found = pd_toggle.toggle_figures(toggle_waves())
    for name in pd_toggle.PULSES:
        assert found[f"{name}_ratio"] == pytest.approx(1, abs=1e-3)
    assert found["latb_low_nominal_ns"] == pytest.approx(2.8, abs=0.03)
    assert found["stop_state_errors"] == 0
    assert found["wake_latency_ns"] == pytest.approx(13.3, abs=0.03)
    assert found["pds_rclk_gap_ns"] == pytest.approx(2.3, abs=0.03)


def test_a_cut_latch_pulse_shows_as_a_low_ratio():
    found = pd_toggle.toggle_figures(toggle_waves(latb_runt=True))
    assert found["latb_low_min_ns"] == pytest.approx(0.5, abs=0.03)
    assert found["latb_low_ratio"] < 0.2


def test_eval_high_in_the_stop_is_a_state_error():
    assert pd_toggle.toggle_figures(toggle_waves(eval_in_stop=True))["stop_state_errors"] == 1


def test_a_run_without_pd_fails():
    with pytest.raises(adc.MeasurementError, match="never toggled"):
        pd_toggle.toggle_figures(toggle_waves(pd_moves=False))
