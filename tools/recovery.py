"""VB recovery of the bias and 15 slices clocked at 250 MHz, and the start-up count of goda_logic held against it.

Reads recovery.txt that the recovery deck wrote in its run folder (VB, PD, LATB, VH and the common mode of three
preamplifiers), counts the captures of goda_logic until VALID in Icarus, and prints figures as name = number.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import adc

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "goda_logic.sv", ROOT / "benches" / "settle_count.sv"]
SLICES = ("cm1", "cm8", "cm15")
BAND = 0.01

# the ibias step of the recovery deck; the power-down edges are read from PD
STEP_AT = 10e-9

# the common mode is read this long before each LATB fall, where the latches take the preamplifier outputs
# and the kick of the last reset has died away
SAMPLE_LEAD = 0.1e-9

# a capture takes 4 ns at 250 MS/s, for which the count is sized, and 5 ns at 200 MS/s, where the
# wake-up is judged
FAST_PERIOD = 4e-9
PERIOD = 5e-9

# D at capture n holds the sample of hold instant n - 1, so the first valid code was decided one period
# before VALID rose, and the first capture may follow the event at once
UNJUDGED_CAPTURES = 2

# PD falling to the first capture: at most one period until the first flip-flop takes it, one more to
# PDS, one until the clock restarts and half a period to the first hold instant. RCLK and VALID follow
# within 1 ns
SYNC_PERIODS = 3.5
PIN_DELAY = 1e-9


def settled_time(time, signal, final, start, stop, band=BAND):
    """First time in [start, stop] after which signal stays within band of final, interpolated at the last exit."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise adc.MeasurementError(f"the run holds too few points between {start * 1e6:g} us and {stop * 1e6:g} us")
    if final <= 0:
        raise adc.MeasurementError(f"the settled common mode is {final:g} V, so no preamplifier carries current")
    t, error = time[inside], np.abs(signal[inside] / final - 1)
    outside = np.flatnonzero(error > band)
    if not len(outside):
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise adc.MeasurementError(f"the common mode is still {100 * error[-1]:.2f} % off its final value at {t[-1] * 1e6:g} us")
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))


def power_down_edges(time, pd):
    """The single rise and fall of PD."""
    half = adc.midpoint(pd)
    rises, falls = adc.crossings(time, pd, half, "rise"), adc.crossings(time, pd, half, "fall")
    if len(rises) != 1 or len(falls) != 1 or not STEP_AT < rises[0] < falls[0]:
        raise adc.MeasurementError(f"PD must rise once after the IBIAS step and fall once after that; it rose {len(rises)} "
                                   f"and fell {len(falls)} times")
    return float(rises[0]), float(falls[0])


def sample_instants(time, latb, vh):
    """Instants just before each LATB fall, and whether VH was at its high level there."""
    falls = adc.crossings(time, latb, adc.midpoint(latb), "fall")
    if len(falls) < 10:
        raise adc.MeasurementError(f"LATB fell {len(falls)} times, so the latches were not clocked")
    instants = falls - SAMPLE_LEAD
    high = np.interp(instants, time, vh) > adc.midpoint(vh)
    if high.all() or not high.any():
        raise adc.MeasurementError("VH stayed at one level at every LATB fall, so it did not alternate")
    return instants, high


def recovery(waves):
    """Start-up and wake-up recovery in s, the settled common mode in V and the common mode while powered down.

    Each slice's common mode is sampled just before every LATB fall, and the samples taken with VH high and
    with VH low are settled apart, each against its own last value before PD rises.
    """
    time = adc.column(waves, "time")
    sleep, wake = power_down_edges(time, adc.column(waves, "v(pd)"))
    if time[-1] <= wake + 0.3e-6:
        raise adc.MeasurementError(f"the run stops at {time[-1] * 1e6:g} us, too soon after the wake-up at {wake * 1e6:g} us")
    instants, high = sample_instants(time, adc.column(waves, "v(latb)"), adc.column(waves, "v(vh)"))
    figures = {"start_recovery_us": 0.0, "wake_recovery_us": 0.0, "end_error_pct": 0.0, "power_down_cm_mv": 0.0}
    finals = []
    for name in SLICES:
        cm = adc.column(waves, name)
        for level in (True, False):
            t = instants[high == level]
            sampled = np.interp(t, time, cm)
            before = np.flatnonzero(t < sleep)
            if not len(before):
                raise adc.MeasurementError("no latch was clocked before PD rose")
            final = float(sampled[before[-1]])
            start = settled_time(t, sampled, final, STEP_AT, sleep) - STEP_AT
            woken = settled_time(t, sampled, final, wake, time[-1]) - wake
            figures["start_recovery_us"] = max(figures["start_recovery_us"], start * 1e6)
            figures["wake_recovery_us"] = max(figures["wake_recovery_us"], woken * 1e6)
            figures["end_error_pct"] = max(figures["end_error_pct"], 100 * abs(sampled[-1] / final - 1))
            if name == "cm8":
                finals.append(final)
        figures["power_down_cm_mv"] = max(figures["power_down_cm_mv"], 1e3 * float(np.interp(wake, time, cm)))
    figures["cm_v"] = float(np.mean(finals))
    vb = adc.column(waves, "v(vb)")
    last = (time > sleep - 10 * FAST_PERIOD) & (time < sleep)
    figures["vb_v"] = float(np.mean(vb[last]))
    figures["vb_ripple_mv"] = 1e3 * float(np.ptp(vb[last]))
    figures["recovery_us"] = max(figures["start_recovery_us"], figures["wake_recovery_us"])
    return figures


def counts(log):
    """Captures until VALID that the Icarus testbench printed, from RST_N rising and from PDS falling."""
    found = {}
    for name in ("captures_from_reset", "captures_from_pds", "captures_after_restart", "valid_in_power_down"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", log)
        if len(values) != 1:
            raise adc.MeasurementError(f"the count testbench printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if "$finish called" not in log:
        raise adc.MeasurementError("the count testbench stopped before it called $finish")
    return found


def simulate_count(folder):
    for source in SOURCES:
        if not source.is_file():
            raise adc.MeasurementError(f"{source} is missing")
    binary = folder.resolve() / "settle_count.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                                  capture_output=True, text=True)
        if compiled.returncode:
            raise adc.MeasurementError(f"iverilog failed: {compiled.stderr.strip()[:2000]}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise adc.MeasurementError(f"Icarus could not run the count testbench: {error}") from None
    (folder / "settle_count.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise adc.MeasurementError(f"vvp ended with status {run.returncode}")
    return counts(run.stdout)


def held(found, captured):
    """Margin of the count over the recovery at 250 MS/s, and the wake-up time at 200 MS/s."""
    shortest = min(captured["captures_from_reset"], captured["captures_from_pds"], captured["captures_after_restart"])
    margin = (shortest - UNJUDGED_CAPTURES) * FAST_PERIOD - found["recovery_us"] * 1e-6
    wake = (SYNC_PERIODS + captured["captures_from_pds"] - 1) * PERIOD + PIN_DELAY
    return {"settle_captures": shortest, "count_margin_us": margin * 1e6, "wake_up_us": wake * 1e6,
            "valid_in_power_down": captured["valid_in_power_down"]}


def measure(folder):
    found = recovery(adc.read_waves(folder / "recovery.txt"))
    return found | held(found, simulate_count(folder))


def main(argv=None):
    return adc.print_figures(__doc__.split("\n")[0], measure, argv)


if __name__ == "__main__":
    sys.exit(main())
