# ============================================================================
# __main__.py    command line of the calibration engine
# ============================================================================
import argparse
import os
import sys

from calib import CalibrationError, engine, record


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m calib",
        description="Blind least-squares bit weights of a decision record.")
    parser.add_argument("record", help="decision record, one conversion a line, y1 first")
    parser.add_argument("--ratio", type=float, required=True, help="f_N/f_s, for example 0.5 or 0.9")
    parser.add_argument("--guard", type=float, default=engine.GUARD_BINS,
                        help=f"gap above f_N/2 in FFT bins of the record (default {engine.GUARD_BINS:g})")
    parser.add_argument("--output", required=True, help="weight file to write")
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    try:
        decisions = record.read_record(args.record)
        if os.path.exists(args.output) and os.path.samefile(args.output, args.record):
            raise CalibrationError(f"{args.output} is the record itself, it is not overwritten")
        weights = engine.calibrate(decisions, args.ratio, args.guard)
        header = [f"weights of python3 -m calib from {os.path.basename(args.record)}, "
                  f"{len(decisions)} conversions, f_N/f_s = {args.ratio:g}, guard {args.guard:g} bins",
                  "index  weight  Q1.15 code"]
        record.write_weights(args.output, weights, header)
    except (CalibrationError, OSError) as error:
        print(f"calib: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
