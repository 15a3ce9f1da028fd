"""Codes, wrong-code counts, B timing at the register, D timing at the pins, and power of a whole-converter run.

Reads waves.txt that a converter deck wrote in its run folder, writes codes.csv beside it, and prints
figures as name = number.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

import adc

SOURCES = {"vvdd": "vdd", "vvddh": "vddh", "vvrefp": "vrefp", "vvrefn": "vrefn"}
EDGE_LEVEL = 0.35
MID_LEVEL = 0.45
SINE_GUARD = 0.3 + 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, help="core supply, V (default: the mean of v(vdd) in the run)")
    parser.add_argument("--vrefn", type=float, default=adc.VREFN)
    parser.add_argument("--vrefp", type=float, default=adc.VREFP)
    parser.add_argument("--mid", type=int, default=0, help="mid-code samples that the run must give")
    parser.add_argument("--edge", type=int, default=0, help="samples 0.3 LSB from a transition that the run must give")
    parser.add_argument("--samples", type=int, default=0, help="samples that the run must give in all")
    parser.add_argument("--power", action="store_true", help="print the power from VDD, VDDH, VREFP and VREFN")
    args = parser.parse_args(argv)
    try:
        for name, value in figures(args).items():
            print(f"{name} = {value:.6g}")
    except adc.MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


def figures(args):
    waves = adc.read_waves(args.folder / "waves.txt")
    vdd = args.vdd or float(np.mean(adc.column(waves, "v(vdd)")))
    records = adc.sample_codes(waves, vdd, args.vrefn, args.vrefp)
    adc.write_codes(records, args.folder / "codes.csv")

    wrong, judged = adc.wrong_codes(records, SINE_GUARD)
    wrong_mid, mid = adc.wrong_codes(records, MID_LEVEL)
    wrong_edge, edge = adc.wrong_codes(records, 0, EDGE_LEVEL)
    for name, wanted, found in (("samples", args.samples, len(records)), ("mid-code samples", args.mid, mid),
                                ("edge samples", args.edge, edge)):
        if wanted and found != wanted:
            raise adc.MeasurementError(f"the run gave {found} {name}, not {wanted}")
    hold, setup = adc.b_margins(waves, vdd)
    latest, earliest = adc.pin_timing(waves, vdd)
    found = {"samples": len(records), "wrong_codes": wrong, "judged_samples": judged, "wrong_mid_codes": wrong_mid,
             "mid_samples": mid, "wrong_edge_codes": wrong_edge, "edge_samples": edge,
             "b_hold_margin_ns": hold * 1e9, "b_setup_margin_ns": setup * 1e9,
             "mean_abs_error_lsb": float(np.mean([abs(r["code"] - r["expected"]) for r in records])),
             "d_after_dclk_ns": latest * 1e9, "d_after_dclk_min_ns": earliest * 1e9,
             "latency_ns": (adc.code_latency(waves, vdd, records) + latest) * 1e9}

    if args.power:
        time = adc.column(waves, "time")
        clocks = adc.crossings(time, adc.column(waves, "rclk"), vdd / 2, "rise")
        period = float(np.median(np.diff(clocks)))
        start = records[0]["hold_ns"] * 1e-9
        stop = start + period * int((time[-1] - start) / period)
        delivered = adc.power(waves, SOURCES, start, stop)
        found |= {f"power_{source[1:]}_mw": watts * 1e3 for source, watts in delivered.items()}
        found["power_mw"] = sum(delivered.values()) * 1e3
    return found


if __name__ == "__main__":
    sys.exit(main())
