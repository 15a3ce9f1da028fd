"""The command testbenches of the real-number model: model and model_mismatch (agreement with the transistors,
nominal and on one mismatch sample) and model_sine.

Each runs the block runs of the corner first (model/model_params.py), writes the model's parameter file in
$SIGNOFF_DIR and prints figures as name = number. Any failed simulation exits non-zero.
"""

import argparse
import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_params

# model_params puts tools on the path
import adc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "goda_model.sv", ROOT / "rtl" / "goda_logic.sv"]
BISECTION_STEPS = 4

# The converter testbench returns the right code 0.3 LSB either side of every transition at every
# corner (row edge_codes), so each transition lies within 0.3 LSB of its ideal place.
BRACKET_LSB = 0.3

SINE_SAMPLES = 4096
SINE_CYCLES = 511
SINE_RATE = 200e6


# model in Icarus

def icarus(folder, top, sources, plusargs, name):
    """Compiles and runs one testbench of the model; returns what it printed."""
    binary = folder / f"{name}.vvp"
    compile_step = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise adc.MeasurementError(f"iverilog failed on {top}: {compile_step.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise adc.MeasurementError(f"vvp failed on {top}: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def read_transitions(path):
    """Rows of 15 transitions, one for each instance, as goda_transitions writes them."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise adc.MeasurementError(f"{path}: holds no instance")
    try:
        return np.array([[float(row[f"t{k}"]) for k in range(1, 16)] for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise adc.MeasurementError(f"{path}: a row is garbled ({error})") from None


def model_transitions(folder, params):
    output = folder / "model_transitions.csv"
    icarus(folder, "goda_transitions", [ROOT / "model" / "goda_transitions.sv", *MODEL],
           [f"+sets={params}", f"+out={output}"], "transitions")
    return read_transitions(output)[0]


# whole converter on transistors

def subcircuits(path):
    """A hand-written SPICE level without its .include lines, whose cells come from the sign-off netlist."""
    return "\n".join(line for line in path.read_text().splitlines() if not line.lower().startswith(".include"))


def rig():
    """Sources, clock, reset and pin loads of the converter testbenches, up to their .save line."""
    lines = []
    for line in (ROOT / "benches" / "converter_rig.inc").read_text().splitlines():
        if line.lower().startswith(".save"):
            return "\n".join(lines)
        if not line.lower().startswith(".include"):
            lines.append(line)
    raise adc.MeasurementError("benches/converter_rig.inc has no .save line")


def converter_deck(corner, levels, probes=None):
    """One conversion of each level at 200 MS/s, the source moving to the next level as CLK rises, with the
    taps at the operating point and the threshold shifts of the probe devices."""
    points, before = [], levels[0]
    for n, level in enumerate(levels):
        begin = model_params.START + n * model_params.PERIOD
        points += [f"{begin:.5e} {before:.7f}", f"{begin + 50e-12:.5e} {level:.7f}"]
        before = level
    stop = model_params.START + (len(levels) + 0.7) * model_params.PERIOD
    bits = " ".join(f"v(xgoda.b{bit})" for bit in range(4))
    taps = " ".join(f"v(xgoda.t{k})" for k in range(1, 16))
    reads = "\n".join(f'let tap{k} = v(xgoda.t{k})[0]\necho "tap{k} = $&tap{k}"' for k in range(1, 16))
    draws = model_params.draw_lines(probes or {}, "xgoda.")
    return f"""model agreement: whole converter, one bisection step
{corner.includes(stdcells=True)}
{subcircuits(ROOT / "design" / "coder.spice")}
{subcircuits(ROOT / "design" / "goda.spice")}
.param period={model_params.PERIOD:.5e} start={model_params.START:.5e} stop={stop:.5e}
vvin vsrc 0 pwl({" ".join(points)})
{rig()}

.save v(vsrc) v(xgoda.trkh) {bits} {taps}
.tran 50p {{stop}}

.control
run
{reads}
{draws}
set wr_vecnames
set wr_singlescale
wrdata converter.txt v(vsrc) v(xgoda.trkh) {bits}
.endc
.end
"""


def codes_from_waves(waves, count, vdd):
    """The code of each of count levels, read from B 0.2 ns before the next hold instant, while EVAL is high.

    The run holds once more after the last level, so that its code is read from a settled ROM.
    """
    time = adc.column(waves, "time")
    trkh = adc.column(waves, "v(xgoda.trkh)")
    holds = adc.crossings(time, trkh, adc.midpoint(trkh), "fall")
    if len(holds) != count + 1:
        raise adc.MeasurementError(f"{len(holds)} hold instants for {count} levels and the one after")
    holds = holds[:count]
    read = holds + model_params.PERIOD - 0.2e-9
    if read[-1] > time[-1]:
        raise adc.MeasurementError("the run ends before the last code")
    return [adc.bits_to_code([np.interp(moment, time, adc.column(waves, f"v(xgoda.b{bit})")) for bit in range(4)],
                             vdd / 2) for moment in read]


def converter_codes(corner, name, levels, probes=None, printed=None):
    """Codes of the levels from the whole converter; the figures that the run printed go to printed."""
    figures = model_params.run(corner, name, converter_deck(corner, levels, probes))
    if printed is not None:
        printed.update(figures)
    waves = corner.folder / f"{name}.txt"
    (corner.folder / "converter.txt").replace(waves)
    return codes_from_waves(adc.read_waves(waves), len(levels), corner.vdd)


# The tap voltages of two runs of the same ladder agree to the solver's tolerance, while one draw of its
# mismatch moves a tap by about a millivolt.
SAME_TAP = 20e-6


def same_draws(parameters, printed):
    """Differences of the probe devices' threshold shifts and of the taps between the block runs and the
    converter run, which must draw the same mismatch; raises if they did not."""
    names = list(parameters["probes"])
    converter = np.array(model_params.wanted(printed, names, "the converter run"))
    blocks = np.array([parameters["draws"][name] for name in names])
    taps = np.array(model_params.wanted(printed, [f"tap{k}" for k in range(1, 16)], "the converter run"))
    found = {"draw_difference_v": float(np.max(np.abs(converter - blocks))),
             "tap_difference_v": float(np.max(np.abs(taps - parameters["taps"]))),
             "delvto_slice8_v": float(parameters["draws"]["delvto_slice8"])}
    if np.any(np.abs(converter - blocks) > 1e-5 * np.abs(blocks) + 1e-12) or found["tap_difference_v"] > SAME_TAP:
        raise adc.MeasurementError(f"the block runs and the converter drew different mismatch: threshold shifts "
                                   f"{blocks.tolist()} against {converter.tolist()}, taps up to "
                                   f"{found['tap_difference_v'] * 1e3:.3f} mV apart")
    return found


def transistor_transitions(corner, convert=None):
    """All 15 transitions at once by bisection: each step converts one level in each bracket, rising
    from transition 1 to 15 after a warm-up conversion at mid code 0, and halves every bracket.

    convert(name, levels) returns the codes of the levels, by default from the whole converter.
    """
    convert = convert or (lambda name, levels: converter_codes(corner, name, levels))
    lsb = corner.lsb()
    ideal = corner.vrefn + lsb * np.arange(1, 16)
    low, high = ideal - BRACKET_LSB * lsb, ideal + BRACKET_LSB * lsb
    moved_low, moved_high = np.zeros(15, bool), np.zeros(15, bool)
    for step in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        codes = convert(f"converter{step}", [corner.vrefn + lsb / 2, *middle])[1:]
        above = np.array(codes) >= np.arange(1, 16)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
        moved_high |= above
        moved_low |= ~above
    stuck = np.flatnonzero(~(moved_low & moved_high))
    if len(stuck):
        raise adc.MeasurementError(f"transition {', '.join(str(k + 1) for k in stuck)} may lie outside "
                                   f"{BRACKET_LSB} LSB of its ideal place: every step fell on one side")
    return 0.5 * (low + high)


# commands

def parameters_of(corner):
    """The block runs, the parameter file and the decision table in the corner's folder."""
    parameters = model_params.measure(corner)
    params = corner.folder / "params.txt"
    model_params.write_params(parameters, params, f"block runs at {corner.name}")
    model_params.write_decisions(parameters["decisions"], corner.folder / "decision.csv")
    return parameters, params


def compare(model, transistor, ideal, lsb):
    """Largest model and ideal-converter differences from the transistor transitions, in LSB."""
    error = (model - transistor) / lsb
    ideal_error = (ideal - transistor) / lsb
    return {"transition_error_lsb": float(np.max(np.abs(error))),
            "worst_transition": int(np.argmax(np.abs(error)) + 1),
            "mean_error_lsb": float(np.mean(error)),
            "ideal_error_lsb": float(np.max(np.abs(ideal_error))),
            "ideal_worst_transition": int(np.argmax(np.abs(ideal_error)) + 1)}


def agreement(corner):
    """The model's static transitions against the whole converter's, both from the corner and seed of the run,
    beside those of an ideal converter."""
    parameters, params = parameters_of(corner)
    model = model_transitions(corner.folder, params)
    printed = {}
    convert = lambda name, levels: converter_codes(corner, name, levels, parameters["probes"], printed)
    transistor = transistor_transitions(corner, convert)
    ideal = corner.vrefn + corner.lsb() * np.arange(1, 16)
    with open(corner.folder / "transitions.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["k", "model_v", "transistor_v", "ideal_v"])
        for k in range(15):
            table.writerow([k + 1, f"{model[k]:.6f}", f"{transistor[k]:.6f}", f"{ideal[k]:.6f}"])
    found = compare(model, transistor, ideal, corner.lsb()) | same_draws(parameters, printed)
    return found | model_params.figures(parameters)


def sine(corner):
    parameters, params = parameters_of(corner)
    model_transitions(corner.folder, params)
    codes = corner.folder / "sine_codes.csv"
    frequency = SINE_RATE * SINE_CYCLES / SINE_SAMPLES
    icarus(corner.folder, "goda_sine", [ROOT / "model" / "goda_sine.sv", *MODEL],
           [f"+params={params}", f"+codes={codes}", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}"], "sine")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), str(codes), "--fs", f"{SINE_RATE:g}",
                             "--fin", f"{frequency:.9g}", "--vrefn", f"{corner.vrefn:g}", "--vrefp", f"{corner.vrefp:g}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise adc.MeasurementError(f"tools/sndr.py failed: {(result.stdout + result.stderr).strip()}")
    found = {}
    for line in result.stdout.splitlines():
        match = model_params.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if "sndr_db" not in found:
        raise adc.MeasurementError("tools/sndr.py printed no sndr_db")
    return found | {"fin_mhz": frequency / 1e6} | model_params.figures(parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["agreement", "sine"])
    args = parser.parse_args(argv)
    try:
        corner = model_params.Corner()
        found = agreement(corner) if args.bench == "agreement" else sine(corner)
    except adc.MeasurementError as error:
        print(f"error: {error}")
        return 1
    if os.environ.get("SIGNOFF_SEED"):
        found["seed"] = int(os.environ["SIGNOFF_SEED"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
