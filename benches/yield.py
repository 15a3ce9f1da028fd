"""Yield of 1000 model instances drawn from the slice offsets and ladder mismatch of one mismatch sample."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import adc  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402

SLICES = 30
LADDERS = 30
SEGMENTS = adc.CODES
INSTANCES = 1000
DNL_LIMIT = 0.5

# bisection of each slice's offset: a 48 mV window in 9 steps leaves 0.09 mV, against a sigma near 3 mV
WINDOW = 0.024
STEPS = 9
TAP = 0.55

# the hot end of the specification's range, run after the corner's own temperature on the same mismatch.
# Its bisection starts from the offset found before, which moved by 0.65 mV rms and at most 2.2 mV
# between -40 C and 105 C in the slices of slice_offset and of two samples here, so +-4 mV in 7 steps
# leaves 0.06 mV.
HOT = 105.0
HOT_WINDOW = 0.004
HOT_STEPS = 7

RESULT = re.compile(r"^(offset|tap) ((?:\d+ )+)(\S+)\s*$", re.MULTILINE)


def deck(header, netlist, temperatures=(-40.0, HOT), slices=SLICES, ladders=LADDERS, steps=STEPS,
         hot_steps=HOT_STEPS):
    """The ngspice deck: every slice and ladder of the sample in one circuit, so that each draws its own mismatch,
    measured at each temperature in turn."""
    lines = [
        "yield: slice offsets and ladder taps of one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        "",
        "* KLU and reltol 1e-3 take a third of the CPU time of the header's options; 1e-3 of the preamplifier",
        "* outputs is below 0.1 mV at the input, against offsets near 3 mV. rshunt lets the operating point",
        "* settle the bias's power-down level shifter, a latch",
        ".options reltol=1e-3 klu rshunt=1e12",
        "",
        "vvdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "vvddh vddh 0 {vddh}",
        "vvrefp vrefp 0 {vrefp}",
        "vvrefn vrefn 0 {vrefn}",
        "vlatb latb 0 pulse({vdd} 0 0.3n 50p 50p 10n 20n)",
        f"vtap st 0 {TAP}",
        "",
        "* one bias for every 15 slices, as in the converter",
    ]
    biases = (slices + 14) // 15
    for bias in range(1, biases + 1):
        lines += [f"ibias{bias} ibias{bias} 0 10u", f"xbias{bias} ibias{bias} vb{bias} pd vdd vddh 0 bias"]

    lines += ["", "* slices behind the switch resistance and a hold capacitor, each on its own mid tap"]
    for k in range(1, slices + 1):
        bias = (k - 1) // 15 + 1
        lines += [
            f"vvh{k} sh{k} 0 {TAP}",
            f"rvh{k} sh{k} vh{k} 350",
            f"chold{k} vh{k} 0 0.6p",
            f"rtap{k} st tap{k} 580",
            f"xs{k} vh{k} tap{k} vb{bias} latb c{k} cb{k} vddh vdd 0 slice",
        ]

    lines += ["", "* ladders between the references"]
    for ladder in range(1, ladders + 1):
        taps = " ".join(f"l{ladder}_{j}" for j in range(1, SEGMENTS))
        lines.append(f"xl{ladder} vrefp vrefn {taps} 0 ladder")

    saved = [f"v(c{k})" for k in range(1, slices + 1)]
    saved += [f"v(l{ladder}_{j})" for ladder in range(1, ladders + 1) for j in range(1, SEGMENTS)]
    lines += ["", ".save v(latb) " + " ".join(saved), "", ".control"]
    for number, temperature in enumerate(temperatures, 1):
        lines += ["", f"* temperature {number}", f"option temp={temperature:g}", "op"]
        for ladder in range(1, ladders + 1):
            for j in range(1, SEGMENTS):
                lines += [f"let volts = v(l{ladder}_{j})", f"echo tap {number} {ladder} {j} $&volts"]
        lines.append("destroy")
        if number == 1:
            lines.append("* all offsets bisected at once, one transient a step")
            for k in range(1, slices + 1):
                lines += [f"let low{k} = {-WINDOW}", f"let high{k} = {WINDOW}"]
        else:
            lines.append("* each window centred on the offset found at the temperature before")
            for k in range(1, slices + 1):
                lines += [f"let centre{k} = (low{k} + high{k}) / 2",
                          f"let low{k} = centre{k} - {HOT_WINDOW}", f"let high{k} = centre{k} + {HOT_WINDOW}"]
        lines += ["let step = 0", f"while step < {steps if number == 1 else hot_steps}"]
        for k in range(1, slices + 1):
            lines.append(f"  alter vvh{k} dc = {TAP} + (low{k} + high{k}) / 2")
        lines += ["  tran 10p 2.1n", "  let half = vecmax(v(latb)) / 2"]
        for k in range(1, slices + 1):
            lines += [
                f"  meas tran end{k} find v(c{k}) at=2.0n",
                f"  if end{k} > half",
                f"    let high{k} = (low{k} + high{k}) / 2",
                "  else",
                f"    let low{k} = (low{k} + high{k}) / 2",
                "  end",
            ]
        lines += ["  destroy", "  let step = step + 1", "end"]
        for k in range(1, slices + 1):
            lines += [f"let volts = (low{k} + high{k}) / 2", f"echo offset {number} {k} $&volts"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, temperatures=2, slices=SLICES, ladders=LADDERS, steps=STEPS, hot_steps=HOT_STEPS):
    """(offsets in V, shape temperatures x slices; taps in V, shape temperatures x ladders x 15) from the echo lines
    of the run."""
    offsets = np.full((temperatures, slices), np.nan)
    taps = np.full((temperatures, ladders, SEGMENTS - 1), np.nan)
    for kind, index, value in RESULT.findall(log):
        numbers = [int(word) for word in index.split()]
        try:
            volts = float(value)
        except ValueError:
            raise adc.MeasurementError(f"the run printed {kind} {index}as {value!r}, not a number") from None
        if not numbers or not 1 <= numbers[0] <= temperatures:
            raise adc.MeasurementError(f"the run printed an unexpected line: {kind} {index}{value}")
        number = numbers[0] - 1
        if kind == "offset" and len(numbers) == 2 and 1 <= numbers[1] <= slices:
            offsets[number, numbers[1] - 1] = volts
        elif kind == "tap" and len(numbers) == 3 and 1 <= numbers[1] <= ladders and 1 <= numbers[2] < SEGMENTS:
            taps[number, numbers[1] - 1, numbers[2] - 1] = volts
        else:
            raise adc.MeasurementError(f"the run printed an unexpected line: {kind} {index}{value}")
    if np.isnan(offsets).any() or np.isnan(taps).any():
        raise adc.MeasurementError(f"the run printed {np.count_nonzero(~np.isnan(offsets))} of {offsets.size} offsets "
                                   f"and {np.count_nonzero(~np.isnan(taps))} of {taps.size} taps")
    if np.any(np.abs(offsets[0]) >= WINDOW - WINDOW / 2 ** steps):
        raise adc.MeasurementError(f"an offset reached the edge of the +-{WINDOW * 1e3:g} mV bisection window")
    # the echoed offsets carry six digits, so the edge is checked half a step inside
    margin = HOT_WINDOW - 1.5 * HOT_WINDOW / 2 ** hot_steps
    if np.any(np.abs(np.diff(offsets, axis=0)) >= margin):
        raise adc.MeasurementError(f"an offset moved to the edge of the +-{HOT_WINDOW * 1e3:g} mV window "
                                   "between two temperatures")
    return offsets, taps


def segment_errors(taps, vrefn, vrefp):
    """Each segment's voltage over its ladder's mean segment, less one; shape ladders x 16."""
    bounds = np.column_stack([np.full(len(taps), vrefn), taps, np.full(len(taps), vrefp)])
    segments = np.diff(bounds, axis=1)
    if np.any(segments <= 0):
        raise adc.MeasurementError("a ladder's taps do not rise from VREFN to VREFP")
    return segments / segments.mean(axis=1, keepdims=True) - 1


def fit(offsets, errors):
    """Mean and sigma of the offsets, and each segment's mean error with the pooled sigma about those means."""
    ladders, segments = errors.shape
    residuals = errors - errors.mean(axis=0)
    # each ladder's errors sum to zero and each segment's mean is fitted, so (ladders - 1)(segments - 1) remain
    segment_sigma = float(np.sqrt(np.sum(residuals ** 2) / ((ladders - 1) * (segments - 1))))
    return {"offset_mean": float(np.mean(offsets)), "offset_sigma": float(np.std(offsets, ddof=1)),
            "segment_mean": errors.mean(axis=0), "segment_sigma": segment_sigma}


def draw(fitted, seed, instances=INSTANCES, vrefn=adc.VREFN, vrefp=adc.VREFP):
    """Tap voltages and slice offsets of model instances, shapes instances x 15, from a generator seeded by seed."""
    generator = np.random.default_rng(seed)
    slices = adc.CODES - 1
    offsets = fitted["offset_mean"] + fitted["offset_sigma"] * generator.standard_normal((instances, slices))
    segments = 1 + fitted["segment_mean"] + fitted["segment_sigma"] * generator.standard_normal((instances, SEGMENTS))
    if np.any(segments <= 0):
        raise adc.MeasurementError("a drawn segment has no resistance left; the fitted segment errors are not plausible")
    shares = np.cumsum(segments, axis=1)[:, :-1] / segments.sum(axis=1, keepdims=True)
    return vrefn + (vrefp - vrefn) * shares, offsets


def yield_figures(transitions, vrefn=adc.VREFN, vrefp=adc.VREFP, limit=DNL_LIMIT):
    """(share in % of instances whose largest |DNL| is at most limit, largest |DNL| of all instances)."""
    worst = np.array([np.max(np.abs(adc.linearity(found, vrefn, vrefp)[0])) for found in transitions])
    return 100.0 * np.count_nonzero(worst <= limit) / len(worst), float(np.max(worst))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = model_params.Corner()
        seed = int(os.environ.get("SIGNOFF_SEED", ""))
        temperatures = (float(os.environ.get("SIGNOFF_TEMP", "")), HOT)
    except ValueError:
        print("error: needs SIGNOFF_SEED and SIGNOFF_TEMP from sign-off", file=sys.stderr)
        return 1
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        model_params.run(corner, "yield", deck(corner.header, corner.netlist, temperatures))
        offsets, taps = parse((corner.folder / "yield.log").read_text(), len(temperatures))
        results = []
        for number, (temperature_offsets, temperature_taps) in enumerate(zip(offsets, taps), 1):
            fitted = fit(temperature_offsets, segment_errors(temperature_taps, corner.vrefn, corner.vrefp))
            tap_volts, instance_offsets = draw(fitted, seed, vrefn=corner.vrefn, vrefp=corner.vrefp)
            transitions = model_transitions(tap_volts, instance_offsets, corner.folder, corner.vrefn, corner.vrefp,
                                            name=f"instances_{number}")
            share, worst = yield_figures(transitions, corner.vrefn, corner.vrefp)
            results.append((share, worst, fitted))
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (_, worst, fitted), tag in zip(results, ("cold", "hot")):
        print(f"offset_sigma_{tag}_mv = {fitted['offset_sigma'] * 1e3:.4g}")
        print(f"segment_sigma_{tag}_pct = {fitted['segment_sigma'] * 100:.4g}")
        print(f"worst_dnl_{tag}_lsb = {worst:.4g}")

    share, worst, fitted = worse(results)
    print(f"offset_mean_mv = {fitted['offset_mean'] * 1e3:.4g}")
    print(f"offset_sigma_mv = {fitted['offset_sigma'] * 1e3:.4g}")
    print(f"segment_sigma_pct = {fitted['segment_sigma'] * 100:.4g}")
    print(f"segment_worst_mean_pct = {adc.worst(fitted['segment_mean']) * 100:.4g}")
    print(f"worst_dnl_lsb = {worst:.4g}")
    print(f"yield_pct = {share:.4g}")
    return 0


def worse(results):
    """Of (yield, largest |DNL|, fit) at each temperature, the lower yield, and of equal yields the larger DNL."""
    return min(results, key=lambda result: (result[0], -result[1]))


def instance_sets(taps, offsets, vrefn, vrefp):
    """The parameter sets of goda_model for the instances; what is left out keeps the model's ideal value."""
    lines = []
    for number, (instance_taps, instance_offsets) in enumerate(zip(taps, offsets), 1):
        lines += [f"# instance {number}", f"vrefn {vrefn:.6f}", f"vrefp {vrefp:.6f}"]
        lines += [f"tap {k} {volts:.7f}" for k, volts in enumerate(instance_taps, 1)]
        lines += [f"offset {k} {volts:.7f}" for k, volts in enumerate(instance_offsets, 1)]
        lines.append("end")
    return "\n".join(lines) + "\n"


def model_transitions(taps, offsets, folder, vrefn=adc.VREFN, vrefp=adc.VREFP, name="instances"):
    """The 15 static transitions of each model instance, from the model's own batch testbench."""
    sets = folder / f"{name}.txt"
    sets.write_text(instance_sets(taps, offsets, vrefn, vrefp))
    output = folder / f"{name}_transitions.csv"
    model_bench.icarus(folder, "goda_transitions", [ROOT / "model" / "goda_transitions.sv", *model_bench.MODEL],
                       [f"+sets={sets}", f"+out={output}"], name)
    found = model_bench.read_transitions(output)
    if len(found) != len(taps):
        raise adc.MeasurementError(f"the model gave transitions of {len(found)} instances, not {len(taps)}")
    return found


if __name__ == "__main__":
    sys.exit(main())
