"""Yield of 1000 model instances drawn from the slice offsets and ladder mismatch of one mismatch sample."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import adc  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402

SLICES = 30
LADDERS = 30
SEGMENTS = adc.CODES
INSTANCES = 1000
DNL_LIMIT = 0.5

# bisection of each slice's offset: a 48 mV window in 9 steps leaves 0.09 mV, against a sigma near 2.5 mV
WINDOW = 0.024
STEPS = 9
TAP = 0.55

RESULT = re.compile(r"^(offset|tap) ((?:\d+ )+)(\S+)\s*$", re.MULTILINE)


def deck(header, netlist, slices=SLICES, ladders=LADDERS, steps=STEPS):
    """The ngspice deck: every slice and ladder of the sample in one circuit, so that each draws its own mismatch."""
    lines = [
        "yield: slice offsets and ladder taps of one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        "",
        "* KLU and reltol 1e-3 take a third of the CPU time of the header's options; 1e-3 of the preamplifier",
        "* outputs is below 0.1 mV at the input, against offsets near 2.5 mV",
        ".options reltol=1e-3 klu",
        "",
        "vvdd vdd 0 {vdd}",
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
        lines += [f"ibias{bias} ibias{bias} 0 10u", f"xbias{bias} ibias{bias} vb{bias} vddh 0 bias"]

    lines += ["", "* slices behind the switch resistance and a hold capacitor, each on its own mid tap"]
    for k in range(1, slices + 1):
        bias = (k - 1) // 15 + 1
        lines += [
            f"vvh{k} sh{k} 0 {TAP}",
            f"rvh{k} sh{k} vh{k} 350",
            f"chold{k} vh{k} 0 0.6p",
            f"rtap{k} st tap{k} 750",
            f"xs{k} vh{k} tap{k} vb{bias} latb c{k} cb{k} vddh vdd 0 slice",
        ]

    lines += ["", "* ladders between the references"]
    for ladder in range(1, ladders + 1):
        taps = " ".join(f"l{ladder}_{j}" for j in range(1, SEGMENTS))
        lines.append(f"xl{ladder} vrefp vrefn {taps} 0 ladder")

    saved = [f"v(c{k})" for k in range(1, slices + 1)]
    saved += [f"v(l{ladder}_{j})" for ladder in range(1, ladders + 1) for j in range(1, SEGMENTS)]
    lines += ["", ".save v(latb) " + " ".join(saved), "", ".control", "op"]
    for ladder in range(1, ladders + 1):
        for j in range(1, SEGMENTS):
            lines += [f"let volts = v(l{ladder}_{j})", f"echo tap {ladder} {j} $&volts"]

    lines += ["destroy", "", "* all offsets bisected at once, one transient a step"]
    for k in range(1, slices + 1):
        lines += [f"let low{k} = {-WINDOW}", f"let high{k} = {WINDOW}"]
    lines += ["let step = 0", f"while step < {steps}"]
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
        lines += [f"let volts = (low{k} + high{k}) / 2", f"echo offset {k} $&volts"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, slices=SLICES, ladders=LADDERS):
    """(offsets in V, shape slices; taps in V, shape ladders x 15) from the echo lines of the run."""
    offsets = np.full(slices, np.nan)
    taps = np.full((ladders, SEGMENTS - 1), np.nan)
    for kind, index, value in RESULT.findall(log):
        numbers = [int(word) for word in index.split()]
        try:
            volts = float(value)
        except ValueError:
            raise adc.MeasurementError(f"the run printed {kind} {index}as {value!r}, not a number") from None
        if kind == "offset" and len(numbers) == 1 and 1 <= numbers[0] <= slices:
            offsets[numbers[0] - 1] = volts
        elif kind == "tap" and len(numbers) == 2 and 1 <= numbers[0] <= ladders and 1 <= numbers[1] < SEGMENTS:
            taps[numbers[0] - 1, numbers[1] - 1] = volts
        else:
            raise adc.MeasurementError(f"the run printed an unexpected line: {kind} {index}{value}")
    if np.isnan(offsets).any() or np.isnan(taps).any():
        raise adc.MeasurementError(f"the run printed {np.count_nonzero(~np.isnan(offsets))} of {slices} offsets "
                                   f"and {np.count_nonzero(~np.isnan(taps))} of {taps.size} taps")
    if np.any(np.abs(offsets) >= WINDOW - WINDOW / 2 ** STEPS):
        raise adc.MeasurementError(f"an offset reached the edge of the +-{WINDOW * 1e3:g} mV bisection window")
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
    except ValueError:
        print("error: needs SIGNOFF_SEED from sign-off", file=sys.stderr)
        return 1
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        model_params.run(corner, "yield", deck(corner.header, corner.netlist))
        offsets, taps = parse((corner.folder / "yield.log").read_text())
        fitted = fit(offsets, segment_errors(taps, corner.vrefn, corner.vrefp))
        tap_volts, instance_offsets = draw(fitted, seed, vrefn=corner.vrefn, vrefp=corner.vrefp)
        transitions = model_transitions(tap_volts, instance_offsets, corner.folder, corner.vrefn, corner.vrefp)
        share, worst = yield_figures(transitions, corner.vrefn, corner.vrefp)
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"offset_mean_mv = {fitted['offset_mean'] * 1e3:.4g}")
    print(f"offset_sigma_mv = {fitted['offset_sigma'] * 1e3:.4g}")
    print(f"segment_sigma_pct = {fitted['segment_sigma'] * 100:.4g}")
    print(f"segment_worst_mean_pct = {adc.worst(fitted['segment_mean']) * 100:.4g}")
    print(f"worst_dnl_lsb = {worst:.4g}")
    print(f"yield_pct = {share:.4g}")
    return 0


def instance_sets(taps, offsets, vrefn, vrefp):
    """The parameter sets of goda_model for the instances; what is left out keeps the model's ideal value."""
    lines = []
    for number, (instance_taps, instance_offsets) in enumerate(zip(taps, offsets), 1):
        lines += [f"# instance {number}", f"vrefn {vrefn:.6f}", f"vrefp {vrefp:.6f}"]
        lines += [f"tap {k} {volts:.7f}" for k, volts in enumerate(instance_taps, 1)]
        lines += [f"offset {k} {volts:.7f}" for k, volts in enumerate(instance_offsets, 1)]
        lines.append("end")
    return "\n".join(lines) + "\n"


def model_transitions(taps, offsets, folder, vrefn=adc.VREFN, vrefp=adc.VREFP):
    """The 15 static transitions of each model instance, from the model's own batch testbench."""
    sets = folder / "instances.txt"
    sets.write_text(instance_sets(taps, offsets, vrefn, vrefp))
    output = folder / "instance_transitions.csv"
    model_bench.icarus(folder, "goda_transitions", [ROOT / "model" / "goda_transitions.sv", *model_bench.MODEL],
                       [f"+sets={sets}", f"+out={output}"], "instances")
    found = model_bench.read_transitions(output)
    if len(found) != len(taps):
        raise adc.MeasurementError(f"the model gave transitions of {len(found)} instances, not {len(taps)}")
    return found


if __name__ == "__main__":
    sys.exit(main())
