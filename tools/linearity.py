"""DNL and endpoint INL of a slow ramp, from its codes CSV.

Prints the transition voltages, the DNL of codes 1 .. 14 and the INL at transitions 1 .. 15, and says
which codes are missing and where the transfer is not monotonic.
"""

import argparse
import sys

import numpy as np

import adc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("codes", help="codes CSV with vin_v and code columns")
    parser.add_argument("--vrefn", type=float, default=adc.VREFN)
    parser.add_argument("--vrefp", type=float, default=adc.VREFP)
    args = parser.parse_args(argv)
    try:
        records = adc.read_codes(args.codes)
        found = adc.transitions_from_codes(records)
        dnl, inl = adc.linearity(found, args.vrefn, args.vrefp)
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in adc.transfer_notes(found, records):
        print(f"note: {note}", file=sys.stderr)
    print("| k | transition (V) | INL (LSB) | DNL of code k (LSB) |")
    print("|---|---|---|---|")
    for k in range(1, adc.CODES):
        width = f"{dnl[k - 1]:+.3f}" if k < adc.CODES - 1 else ""
        print(f"| {k} | {found[k - 1]:.4f} | {inl[k - 1]:+.3f} | {width} |")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4g}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
