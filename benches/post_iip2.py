"""IIP2 from the iip2_pair bench: the even part of the 5 MHz IM2 over the RF polarity pair."""

import argparse
import cmath
import math

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, guarded, report, run_folder
from measure import im2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--files", nargs=2, required=True, metavar=("DRAWN", "REVERSED"),
                        help="wrdata files (time vrf vif) with the RF as drawn and reversed")
    parser.add_argument("--tones", type=float, nargs=2, required=True, metavar=("F1", "F2"),
                        help="RF tone frequencies (Hz)")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency (Hz)")
    parser.add_argument("--window", type=float, required=True, help="window length (s)")
    add_common(parser)
    args = parser.parse_args()

    folder = run_folder(args)
    drawn, reversed_ = im2.read_pair(folder / args.files[0], folder / args.files[1])
    setup = dict(tones=tuple(args.tones), lo=args.lo, start=args.start, window=args.window)
    pair = im2.measure_pair(im2.Run(drawn, **setup), im2.Run(reversed_, **setup))
    report([("iip2_dbm", pair.iip2_dbm),
            ("im2_uv", 1e6 * abs(pair.im2)),
            ("im2_deg", math.degrees(cmath.phase(pair.im2))),
            ("odd_uv", 1e6 * abs(pair.odd)),
            ("gain_db", pair.gain_db),
            ("rf_mv", 1e3 * pair.rf_vpk),
            ("offset_mv", 1e3 * pair.offset_v)])


if __name__ == "__main__":
    guarded(main)
