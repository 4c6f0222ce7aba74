"""Dahrin trim command"""

import argparse
import sys

from . import (GAIN_FRACTION_BITS, OFFSET_FRACTION_BITS, TrimError, fit_tester, read_trim, to_temperature,
               to_temperature_linear, write_trim)


def fit_command(args):
    print(f"dahrin_trim: reading {args.tester}")
    trim, insertions = fit_tester(args.tester)
    for insertion in insertions:
        print(f"dahrin_trim: insertion at {insertion.temperature_c:g} C, mean code {insertion.mean_code:.4f} "
              f"over {len(insertion.codes)} conversions")
    write_trim(args.output, trim, insertions)
    print(f"gain {trim.gain_code} (2^-{GAIN_FRACTION_BITS} C/LSB) = {trim.gain:.8f} C/LSB")
    print(f"offset {trim.offset_code} (2^-{OFFSET_FRACTION_BITS} C) = {trim.offset:.6f} C")
    print(f"dahrin_trim: wrote {args.output}")


def convert_command(args):
    trim = read_trim(args.trim)
    codes = []
    for text in args.codes:
        try:
            codes.append(int(text))
        except ValueError:
            raise TrimError(f"code '{text}' is not an integer") from None
    linear = to_temperature_linear(trim, codes)
    full = to_temperature(trim, codes)
    print("code  linear_c  temperature_c")
    for code, linear_c, temperature_c in zip(codes, linear, full):
        print(f"{code:4d}  {linear_c:8.3f}  {temperature_c:8.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahrin_trim", description="Dahrin two-point trim")
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="fit gain and offset from a tester file")
    fit_parser.add_argument("tester", metavar="TESTER_FILE")
    fit_parser.add_argument("-o", "--output", metavar="TRIM_FILE", required=True)
    fit_parser.set_defaults(run=fit_command)
    convert_parser = commands.add_parser("convert", help="convert codes to temperature")
    convert_parser.add_argument("trim", metavar="TRIM_FILE")
    convert_parser.add_argument("codes", metavar="CODE", nargs="+")
    convert_parser.set_defaults(run=convert_command)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (TrimError, OSError) as error:
        print(f"dahrin_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
