"""Runs the slow ramp of the typical converter in pieces, in parallel, and joins their codes into one CSV."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import adc

PARAMETERS = re.compile(r"^\.param first=\S+ count=\S+$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include (?!/)(\S+)$", re.MULTILINE)


def piece_deck(deck, first, count):
    """The ramp deck for conversions first .. first + count - 1, with its includes made absolute."""
    text = deck.read_text()
    text, found = PARAMETERS.subn(f".param first={first} count={count}", text)
    if found != 1:
        raise adc.MeasurementError(f"{deck}: needs exactly one line '.param first=N count=N'")
    return INCLUDE.sub(lambda match: f".include {(deck.parent / match.group(1)).resolve()}", text)


def run_piece(command, folder):
    with open(folder / "run.log", "w") as log:
        return subprocess.run(command + ["ramp.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--deck", type=Path, default=Path("benches/ramp.sp"))
    parser.add_argument("--conversions", type=int, default=136)
    parser.add_argument("--pieces", type=int, default=8)
    parser.add_argument("--warm", type=int, default=2, help="conversions that each piece runs ahead of its own after reset")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--period", type=float, default=5.0, help="conversion period of the deck, ns")
    parser.add_argument("--ngspice", default="ngspice -b")
    args = parser.parse_args(argv)

    size = -(-args.conversions // args.pieces)
    firsts = list(range(0, args.conversions, size))
    folders = []
    try:
        for number, first in enumerate(firsts):
            folder = args.folder / f"piece{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "ramp.sp").write_text(piece_deck(args.deck, first - args.warm, args.warm + size + 1))
            folders.append(folder)
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    began = time.monotonic()
    with ThreadPoolExecutor(args.jobs) as pool:
        codes = list(pool.map(lambda folder: run_piece(args.ngspice.split(), folder), folders))
    wall = time.monotonic() - began
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = [str(folder) for folder, code in zip(folders, codes) if code]
    if failed:
        print(f"error: ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    # keep each piece's own conversions, numbered as in one long ramp; the last one never reaches D
    records = []
    try:
        for first, folder in zip(firsts, folders):
            kept = [record for record in adc.sample_codes(adc.read_waves(folder / "waves.txt"), args.vdd)
                    if args.warm <= record["sample"] < args.warm + size]
            if len(kept) != size and first + size <= args.conversions:
                raise adc.MeasurementError(f"{folder} gave {len(kept)} of its {size} conversions")
            for record in kept:
                record["sample"] += first - args.warm
                record["hold_ns"] += (first - args.warm) * args.period
            records += kept
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    adc.write_codes(records, args.folder / "codes.csv")
    print(f"{len(records)} conversions in {len(folders)} pieces: {wall / 60:.1f} min wall, "
          f"{(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
