"""Transition voltages, DNL and endpoint INL from a DC sweep of the ladder and the 15 preamplifiers.

Reads transfer.txt that the transfer_dc deck wrote in its run folder: the swept input vin and the
differential output d1 .. d15 of each preamplifier. Transition k is where dk crosses zero.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

import adc


def transitions(waves):
    vin = adc.column(waves, "vin")
    found = []
    for k in range(1, adc.CODES):
        output = adc.column(waves, f"d{k}")
        rising, falling = adc.crossings(vin, output, 0.0, "rise"), adc.crossings(vin, output, 0.0, "fall")
        if len(rising) != 1 or len(falling):
            raise adc.MeasurementError(f"preamplifier {k} crosses zero {len(rising)} times rising and {len(falling)} falling, not once rising")
        found.append(float(rising[0]))
    return np.array(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vrefn", type=float, default=adc.VREFN)
    parser.add_argument("--vrefp", type=float, default=adc.VREFP)
    args = parser.parse_args(argv)
    try:
        found = transitions(adc.read_waves(args.folder / "transfer.txt", scale="vin"))
        dnl, inl = adc.linearity(found, args.vrefn, args.vrefp)
    except adc.MeasurementError as error:
        print(f"error: {error}")
        return 1
    for note in adc.transfer_notes(found):
        print(f"note: {note}")
    step = adc.lsb(args.vrefn, args.vrefp)
    with open(args.folder / "transitions.csv", "w") as stream:
        stream.write("k,transition_v,error_lsb\n")
        for k, volts in enumerate(found, 1):
            stream.write(f"{k},{volts:.6f},{(volts - args.vrefn) / step - k:.4f}\n")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.6g}")
    print(f"dnl_signed_lsb = {adc.worst(dnl):.6g}")
    print(f"inl_signed_lsb = {adc.worst(inl):.6g}")
    print(f"gain_error_lsb = {(found[-1] - found[0]) / step - (adc.CODES - 2):.6g}")
    print(f"offset_error_lsb = {(found[0] - args.vrefn) / step - 1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
