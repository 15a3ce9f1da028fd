"""VB recovery of the bias and 15 slices clocked at 250 MHz, and the start-up count of goda_logic held against it.

Reads recovery.txt that the recovery or wake deck wrote in its run folder (VB, PD, LATB, VH and the common mode of
three preamplifiers), counts the captures of goda_logic until VALID in Icarus, and prints figures as
name = number. The first argument names the event that the deck holds: ibias (the IBIAS step) or pd (a
power-down release).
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

# the ibias step of the recovery deck; the power-down edges of the wake deck are read from PD
STEP_AT = 10e-9

# the start-up run must hold its settled state this long after the recovery
SETTLED_SPAN = 0.1e-6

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
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise adc.MeasurementError(f"PD must rise once and fall once after that; it rose {len(rises)} and fell "
                                   f"{len(falls)} times")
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


def sampled_levels(waves):
    """Each slice's common mode sampled just before every LATB fall, split by the level of VH there, so that
    the samples of each level settle against a final value of their own."""
    time = adc.column(waves, "time")
    instants, high = sample_instants(time, adc.column(waves, "v(latb)"), adc.column(waves, "v(vh)"))
    for name in SLICES:
        cm = adc.column(waves, name)
        for level in (True, False):
            t = instants[high == level]
            yield name, t, np.interp(t, time, cm)


def settled_state(waves, until, figures):
    """Mean and ripple of VB over the last 10 periods before until."""
    time = adc.column(waves, "time")
    vb = adc.column(waves, "v(vb)")
    last = (time > until - 10 * FAST_PERIOD) & (time < until)
    figures["vb_v"] = float(np.mean(vb[last]))
    figures["vb_ripple_mv"] = 1e3 * float(np.ptp(vb[last]))
    return figures


def start_recovery(waves):
    """Recovery after the IBIAS step in s, from a run that holds PD low and ends in the settled state.

    The final value of each level is its last sample, so the recovery must end at least 0.1 us before the
    run does, which shows that the common mode has stopped moving.
    """
    time = adc.column(waves, "time")
    pd = adc.column(waves, "v(pd)")
    if np.ptp(pd) > 0.1:
        raise adc.MeasurementError("PD moved in the start-up run, which must hold it low")
    figures = {"recovery_us": 0.0}
    finals = []
    for name, t, sampled in sampled_levels(waves):
        final = float(sampled[-1])
        settled = settled_time(t, sampled, final, STEP_AT, time[-1])
        if settled > time[-1] - SETTLED_SPAN:
            raise adc.MeasurementError(f"the common mode of {name} settles at {settled * 1e6:g} us, less than "
                                       f"{SETTLED_SPAN * 1e6:g} us before the run stops, so its final value is not known")
        figures["recovery_us"] = max(figures["recovery_us"], (settled - STEP_AT) * 1e6)
        if name == "cm8":
            finals.append(final)
    figures["cm_v"] = float(np.mean(finals))
    return settled_state(waves, time[-1], figures)


def wake_recovery(waves):
    """Recovery after PD falls in s, against the state before PD rose, and the common mode while powered down."""
    time = adc.column(waves, "time")
    sleep, wake = power_down_edges(time, adc.column(waves, "v(pd)"))
    if time[-1] <= wake + 0.3e-6:
        raise adc.MeasurementError(f"the run stops at {time[-1] * 1e6:g} us, too soon after the wake-up at {wake * 1e6:g} us")
    figures = {"recovery_us": 0.0, "end_error_pct": 0.0, "power_down_cm_mv": 0.0}
    finals = []
    for name, t, sampled in sampled_levels(waves):
        before = np.flatnonzero(t < sleep)
        if not len(before):
            raise adc.MeasurementError("no latch was clocked before PD rose")
        final = float(sampled[before[-1]])
        woken = settled_time(t, sampled, final, wake, time[-1]) - wake
        figures["recovery_us"] = max(figures["recovery_us"], woken * 1e6)
        figures["end_error_pct"] = max(figures["end_error_pct"], 100 * abs(sampled[-1] / final - 1))
        if name == "cm8":
            finals.append(final)
    for name in SLICES:
        cm = adc.column(waves, name)
        figures["power_down_cm_mv"] = max(figures["power_down_cm_mv"], 1e3 * float(np.interp(wake, time, cm)))
    figures["cm_v"] = float(np.mean(finals))
    return settled_state(waves, sleep, figures)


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


EVENTS = {"ibias": start_recovery, "pd": wake_recovery}


def measure(folder, event):
    found = EVENTS[event](adc.read_waves(folder / "recovery.txt"))
    return found | held(found, simulate_count(folder))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    event = argv.pop(0) if argv and argv[0] in EVENTS else None
    if event is None:
        print(f"error: the first argument names the event, one of {', '.join(EVENTS)}")
        return 1
    return adc.print_figures(__doc__.split("\n")[0], lambda folder: measure(folder, event), argv)


if __name__ == "__main__":
    sys.exit(main())
