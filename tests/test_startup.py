import numpy as np
import pytest

import adc
import startup

PERIOD = 5e-9
LSB = 0.05625


def pulse(time, start, stop, high):
    return high * ((time >= start) & (time < stop))


def startup_waves(conversions=40, valid_capture=12, wrong=None, valid_falls=False):
    """A start-up run: RST_N rises at 2 ns, the level of conversion n is the mid level of code n mod 16, and the
    code of hold n is on D after RCLK rise n + 1; VALID rises at the capture valid_capture."""
    time = np.arange(0, (conversions + 2) * PERIOD, 5e-12)
    holds = [n * PERIOD + 3.0e-9 for n in range(conversions)]
    clocks = [hold + 0.3e-9 for hold in holds]
    codes = [n % 16 for n in range(conversions)]
    if wrong is not None:
        codes[wrong] ^= 1
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(rst_n)": pulse(time, 2e-9, 1, 1.2),
             "vsrc": np.zeros_like(time), "trkh": np.zeros_like(time), "rclk": np.zeros_like(time)}
    for n, hold in enumerate(holds):
        waves["vsrc"] += (0.1 + (codes[n] if n != wrong else n % 16) * LSB + LSB / 2) * pulse(time, hold - 2.5e-9, hold + 2.5e-9, 1)
        waves["trkh"] += pulse(time, hold - 2.5e-9, hold, 3.3)
        waves["rclk"] += pulse(time, clocks[n], clocks[n] + 2.5e-9, 1.2)
    waves["dclk"] = np.roll(waves["rclk"], 10)
    for bit in range(4):
        waves[f"d{bit}"] = sum(pulse(time, clocks[n + 1] + 0.1e-9, clocks[n + 2] + 0.1e-9 if n + 2 < conversions else 1, 1.2)
                               for n, code in enumerate(codes[:-1]) if code >> bit & 1)
    valid_at = clocks[valid_capture] + 0.15e-9
    waves["valid"] = pulse(time, valid_at, valid_at + 20e-9 if valid_falls else 1, 1.2)
    return waves


def test_a_clean_start_up_reads_every_code_once_valid():
    found = startup.startup_figures(startup_waves())
    assert found["wrong_after_valid"] == 0
    assert found["judged_after_valid"] >= startup.AFTER_VALID
    assert found["captures_to_valid"] == 13
    assert found["valid_after_dclk_ns"] == pytest.approx(0.1, abs=0.01)


def test_a_wrong_code_after_valid_is_counted():
    found = startup.startup_figures(startup_waves(wrong=30))
    assert found["wrong_after_valid"] == 1
    assert found["first_wrong_after_valid_us"] == pytest.approx((30 * PERIOD + 3.0e-9) * 1e6, abs=1e-5)


def test_a_wrong_code_before_valid_is_not_judged():
    assert startup.startup_figures(startup_waves(wrong=5))["wrong_after_valid"] == 0


def test_too_few_conversions_after_valid_fail():
    with pytest.raises(adc.MeasurementError, match="fewer than"):
        startup.startup_figures(startup_waves(conversions=20))


def test_valid_that_falls_again_fails():
    with pytest.raises(adc.MeasurementError, match="fell again"):
        startup.startup_figures(startup_waves(valid_falls=True))


def test_a_run_with_pd_is_timed_from_its_release():
    waves = startup_waves()
    waves["v(pd)"] = pulse(waves["time"], 0, 20e-9, 1.2)
    found = startup.startup_figures(waves)
    assert found["valid_rise_us"] == pytest.approx((12 * PERIOD + 3.3e-9 + 0.15e-9 - 20e-9) * 1e6, abs=1e-5)
    assert found["captures_to_valid"] == 9


def test_pd_must_fall_once_after_reset():
    waves = startup_waves()
    waves["v(pd)"] = np.zeros_like(waves["time"])
    with pytest.raises(adc.MeasurementError, match="PD fell 0 times"):
        startup.startup_figures(waves)
