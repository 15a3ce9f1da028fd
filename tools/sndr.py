"""SNDR and ENOB of a sine record, from a four-parameter sine fit of its codes."""

import argparse
import sys

import adc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="CSV with columns sample and code")
    parser.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    parser.add_argument("--vrefn", type=float, default=adc.VREFN)
    parser.add_argument("--vrefp", type=float, default=adc.VREFP)
    args = parser.parse_args(argv)
    try:
        samples, codes = adc.read_sample_codes(args.codes)
        ratio, bits, fit = adc.sndr(samples, codes, args.fs, args.fin, args.vrefn, args.vrefp)
    except adc.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {ratio:.4f}")
    print(f"enob = {bits:.4f}")
    print(f"fit_amplitude_v = {fit['amplitude']:.6g}")
    print(f"fit_offset_v = {fit['offset']:.6g}")
    print(f"fit_frequency_hz = {fit['frequency']:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
