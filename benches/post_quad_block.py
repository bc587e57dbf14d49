"""Conversion of the quad alone: RF current at cp/cn in, IF voltage across the load out."""

import argparse

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_tones, conversion_phasors, guarded, report, run_folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata file with time irf vif")
    add_common(parser)
    add_tones(parser)
    args = parser.parse_args()

    path = run_folder(args) / args.file
    rf_phasor, if_phasor = conversion_phasors(path, ("irf", "vif"), args.rf, args.lo, args.start, args.window)
    if abs(rf_phasor) == 0:
        raise ValueError("no RF current")
    report([("z_ohm", abs(if_phasor) / abs(rf_phasor)), ("irf_ua", 1e6 * abs(rf_phasor)),
            ("if_mv", 1e3 * abs(if_phasor))])


if __name__ == "__main__":
    guarded(main)
