"""Start-up of the whole converter: when VALID rises after RST_N or a PD release, and the codes read once it is high.

Reads startup.txt that the startup deck wrote in its run folder and prints figures as name = number. A run that
saves PD is timed from its fall, any other from RST_N rising. The code of the sample held at hold instant j is
read from D at RCLK rise j + 1, 1 ns late, as in the converter runs.
"""

import sys

import numpy as np

import adc

AFTER_VALID = 16


def start_event(time, waves, half):
    """RST_N rising, or PD falling after it where the run saves PD."""
    resets = adc.crossings(time, adc.column(waves, "v(rst_n)"), half, "rise")
    if len(resets) != 1:
        raise adc.MeasurementError(f"RST_N rose {len(resets)} times, not once")
    if "v(pd)" not in waves:
        return float(resets[0])
    releases = adc.crossings(time, adc.column(waves, "v(pd)"), half, "fall")
    if len(releases) != 1 or releases[0] < resets[0]:
        raise adc.MeasurementError(f"PD fell {len(releases)} times; it must fall once, after RST_N rose")
    return float(releases[0])


def startup_figures(waves):
    time = adc.column(waves, "time")
    vdd = float(np.mean(adc.column(waves, "v(vdd)")))
    half = vdd / 2
    event = start_event(time, waves, half)
    valids = adc.crossings(time, adc.column(waves, "valid"), half, "rise")
    if not len(valids):
        raise adc.MeasurementError(f"VALID never rose in the {time[-1] * 1e6:.3g} us of the run")
    if adc.crossings(time, adc.column(waves, "valid"), half, "fall").size:
        raise adc.MeasurementError("VALID fell again after it rose")
    valid_at = float(valids[0])
    clocks = adc.crossings(time, adc.column(waves, "rclk"), half, "rise")
    dclks = adc.crossings(time, adc.column(waves, "dclk"), half, "rise")
    before = dclks[dclks < valid_at]
    if not len(before):
        raise adc.MeasurementError("VALID rose before any DCLK rise")

    # codes whose 1 ns strobe after their capture comes once VALID is high
    judged = adc.sample_codes(waves, vdd, first=int(np.sum(clocks + 1e-9 <= valid_at)))
    if len(judged) < AFTER_VALID:
        raise adc.MeasurementError(f"the run judged {len(judged)} conversions after VALID rose, fewer than {AFTER_VALID}")
    wrong = [record for record in judged if record["code"] != record["expected"]]
    return {"valid_rise_us": (valid_at - event) * 1e6,
            "captures_to_valid": int(np.sum((clocks > event) & (clocks < valid_at))),
            "valid_after_dclk_ns": (valid_at - before[-1]) * 1e9,
            "judged_after_valid": len(judged), "wrong_after_valid": len(wrong),
            "first_wrong_after_valid_us": wrong[0]["hold_ns"] * 1e-3 if wrong else 0.0}


def main(argv=None):
    return adc.print_figures(__doc__.split("\n")[0], lambda folder: startup_figures(adc.read_waves(folder / "startup.txt")),
                             argv)


if __name__ == "__main__":
    sys.exit(main())
