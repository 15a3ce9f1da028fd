"""Clock pulses of clock_gen while PD toggles: the shortest RCLK, LATB and EVAL pulse against its nominal width,
the state of the stopped clocks, the wake-up latency and the timing of PDS against RCLK.

Reads toggle.txt that the pd_toggle deck wrote in its run folder and prints figures as name = number.
"""

import sys

import numpy as np

import adc

# pulses whose widths are judged: the signal and the level that it holds during the pulse
PULSES = {"rclk_high": ("v(rclk)", "high"), "latb_low": ("v(latb)", "low"), "eval_high": ("v(eval)", "high")}

# states held while the clocks are stopped: high or low
STOPPED = {"v(trk)": "low", "v(trkh)": "low", "v(rclk)": "low", "v(latb)": "high", "v(eval)": "low", "v(dclk)": "low"}


def pulses(time, signal, level, polarity):
    """(start, width) of every complete pulse at the given polarity."""
    begin, end = ("rise", "fall") if polarity == "high" else ("fall", "rise")
    starts = adc.crossings(time, signal, level, begin)
    ends = adc.crossings(time, signal, level, end)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            found.append((float(start), float(later[0] - start)))
    return found


def toggle_figures(waves):
    time = adc.column(waves, "time")
    vdd = float(np.mean(adc.column(waves, "v(vdd)")))
    half = vdd / 2
    pd = adc.column(waves, "v(pd)")
    pd_edges = np.sort(np.concatenate([adc.crossings(time, pd, half, "rise"), adc.crossings(time, pd, half, "fall")]))
    if len(pd_edges) < 2:
        raise adc.MeasurementError("PD never toggled in the run")
    first_edge = pd_edges[0]

    found = {}
    for name, (column, polarity) in PULSES.items():
        widths = pulses(time, adc.column(waves, column), half, polarity)
        nominal = [width for start, width in widths if start < first_edge]
        if len(nominal) < 2:
            raise adc.MeasurementError(f"{column} gave {len(nominal)} complete pulses before PD first moved, not two")
        shortest = min(width for start, width in widths)
        found[f"{name}_nominal_ns"] = nominal[-1] * 1e9
        found[f"{name}_min_ns"] = shortest * 1e9
        found[f"{name}_ratio"] = shortest / nominal[-1]

    # the longest stretch without a capture is the long power-down
    rclk = adc.column(waves, "v(rclk)")
    captures = adc.crossings(time, rclk, half, "rise")
    if len(captures) < 3:
        raise adc.MeasurementError(f"RCLK rose {len(captures)} times in the run")
    gaps = np.diff(captures)
    longest = int(np.argmax(gaps))
    period = float(np.median(gaps))
    if gaps[longest] < 3 * period:
        raise adc.MeasurementError("the clocks never stopped for three periods")
    middle = (captures[longest] + captures[longest + 1]) / 2
    errors = 0
    for column, state in STOPPED.items():
        signal = adc.column(waves, column)
        high = float(np.max(signal)) if column == "v(trkh)" else vdd
        value = float(np.interp(middle, time, signal))
        if (value > high / 2) != (state == "high"):
            errors += 1
    found["stop_state_errors"] = errors

    # wake-up from the last PD fall to the first capture after it
    falls = adc.crossings(time, pd, half, "fall")
    after = captures[captures > falls[-1]]
    if not len(after):
        raise adc.MeasurementError("RCLK never rose after the last PD fall")
    found["wake_latency_ns"] = (after[0] - falls[-1]) * 1e9

    # PDS edges against captures
    pds = adc.column(waves, "v(pds)")
    pds_edges = np.concatenate([adc.crossings(time, pds, half, "rise"), adc.crossings(time, pds, half, "fall")])
    if not len(pds_edges):
        raise adc.MeasurementError("PDS never moved in the run")
    found["pds_edges"] = len(pds_edges)
    found["pds_rclk_gap_ns"] = float(np.min(np.abs(pds_edges[:, None] - captures[None, :]))) * 1e9
    return found


def main(argv=None):
    return adc.print_figures(__doc__.split("\n")[0], lambda folder: toggle_figures(adc.read_waves(folder / "toggle.txt")),
                             argv)


if __name__ == "__main__":
    sys.exit(main())
