"""Codes, wrong codes, transition brackets and CPU time of a set of whole-converter runs.

FOLDER/runs is the folder that `signoff sim ... converter --out FOLDER/runs` wrote, and FOLDER/cpu.csv holds the
CPU time of each of its runs, from tools/cputime.py. Writes FOLDER/RUN_codes.csv, FOLDER/RUN_transitions.csv and
FOLDER/summary.csv, and prints the summary.
"""

import argparse
import csv
import shutil
import sys
from pathlib import Path

import numpy as np

import adc
import convert

SUMMARY = ["run", "samples", "wrong_codes", "wrong_mid_codes", "wrong_edge_codes", "transition_shift_lsb",
           "b_hold_margin_ns", "b_setup_margin_ns", "cpu_s", "status"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--bench", default="converter")
    parser.add_argument("--runs", type=int, help="runs that the folder must hold")
    args = parser.parse_args(argv)
    try:
        sims = sorted(path for path in (args.folder / "runs" / "spec" / args.bench).glob("*") if path.is_dir())
        if not sims:
            raise adc.MeasurementError(f"{args.folder / 'runs'}: holds no run of {args.bench}")
        if args.runs and len(sims) != args.runs:
            raise adc.MeasurementError(f"{args.folder / 'runs'}: holds {len(sims)} runs of {args.bench}, not {args.runs}")
        seconds = cpu_times(args.folder / "cpu.csv")
        rows = [summarise(sim, args.folder, seconds) for sim in sims]
    except adc.MeasurementError as error:
        print(f"error: {error}")
        return 1
    with open(args.folder / "summary.csv", "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=SUMMARY)
        table.writeheader()
        table.writerows(rows)
    for row in rows:
        print(", ".join(f"{key} = {row[key]}" for key in SUMMARY if row[key] != ""))
    return 0 if all(row["status"] == "done" for row in rows) else 1


def summarise(sim, folder, seconds):
    """One summary row. A run that left no codes is recorded with its first error, never skipped."""
    row = dict.fromkeys(SUMMARY, "") | {"run": sim.name, "cpu_s": seconds.get(sim.resolve(), "")}
    try:
        records = read_records(sim / "codes.csv")
        waves = adc.read_waves(sim / "waves.txt")
        hold, setup = adc.b_margins(waves, float(np.mean(adc.column(waves, "v(vdd)"))))
    except adc.MeasurementError as error:
        row["status"] = f"failed: {first_error(sim) or error}"
        return row
    shutil.copyfile(sim / "codes.csv", folder / f"{sim.name}_codes.csv")
    brackets = transition_brackets(records)
    write_brackets(brackets, folder / f"{sim.name}_transitions.csv")
    row |= {"samples": len(records),
            "wrong_codes": adc.wrong_codes(records, convert.SINE_GUARD)[0],
            "wrong_mid_codes": adc.wrong_codes(records, convert.MID_LEVEL)[0],
            "wrong_edge_codes": adc.wrong_codes(records, 0, convert.EDGE_LEVEL)[0],
            "transition_shift_lsb": round(least_shift(brackets), 3),
            "b_hold_margin_ns": round(hold * 1e9, 3), "b_setup_margin_ns": round(setup * 1e9, 3),
            "status": "done" if row["cpu_s"] != "" else "failed: no CPU time was sampled"}
    return row


def first_error(sim):
    path = sim / "run.log"
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("Error"):
                return line.strip()
    return ""


def cpu_times(path):
    """CPU seconds of each run folder, from the CSV that tools/cputime.py printed."""
    if not path.is_file():
        raise adc.MeasurementError(f"{path}: no such CPU time file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    try:
        return {Path(row["run"]).resolve(): float(row["cpu_s"]) for row in rows}
    except (KeyError, TypeError, ValueError) as error:
        raise adc.MeasurementError(f"{path}: a row is garbled ({error})") from None


def read_records(path):
    """Code records of a codes CSV, with the ideal code and edge distance of each level."""
    return [record | {"expected": adc.ideal_code(record["vin_v"]), "edge_lsb": adc.edge_distance(record["vin_v"])}
            for record in adc.read_codes(path)]


def transition_brackets(records, vrefn=adc.VREFN, vrefp=adc.VREFP):
    """For transition k = 1 .. 15: (below, above), the highest level read under code k and the lowest read at or over it,
    in LSB from VREFN + k LSB. None where no level lies on that side. below > above means the codes are not monotonic there.
    """
    step = adc.lsb(vrefn, vrefp)
    brackets = []
    for k in range(1, adc.CODES):
        under = [record["vin_v"] for record in records if record["code"] < k]
        over = [record["vin_v"] for record in records if record["code"] >= k]
        position = vrefn + k * step
        brackets.append((k, (max(under) - position) / step if under else None,
                         (min(over) - position) / step if over else None))
    return brackets


def least_shift(brackets):
    """The largest shift of a transition from its ideal level that the codes prove, in LSB with its sign.

    A transition lies between its bracket's bounds, so it is shifted by at least below where below > 0, and by at
    least above where above < 0. It is 0 when every bracket holds the ideal level, and inf when a bracket lacks a side.
    """
    worst = 0.0
    for _, below, above in brackets:
        if below is None or above is None:
            return float("inf")
        for bound in (below if below > 0 else 0.0, above if above < 0 else 0.0):
            if abs(bound) > abs(worst):
                worst = bound
    return worst


def write_brackets(brackets, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["transition", "below_lsb", "above_lsb", "monotonic"])
        for k, below, above in brackets:
            monotonic = below is None or above is None or below < above
            table.writerow([k, "" if below is None else round(below, 4), "" if above is None else round(above, 4),
                            int(monotonic)])


if __name__ == "__main__":
    sys.exit(main())
