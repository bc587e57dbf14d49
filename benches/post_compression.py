"""Input 1 dB compression point from a set of conversion-gain runs."""

import argparse

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_tones, guarded, measure_gain, report, run_folder
from measure import figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--files", nargs="+", required=True,
                        help="wrdata files with time vrf vif, one per RF level")
    add_common(parser)
    add_tones(parser)
    args = parser.parse_args()

    folder = run_folder(args)
    gains = []
    levels = []
    for name in args.files:
        gain, rf_mv, _ = measure_gain(folder / name, args.rf, args.lo, args.start, args.window)
        gains.append(gain)
        levels.append(rf_mv)

    lines = [("ip1db_mv", figures.input_1db(levels, gains))]
    lines += [(f"gain_db_{number}", gain) for number, gain in enumerate(gains, 1)]
    lines += [(f"rf_mv_{number}", level) for number, level in enumerate(levels, 1)]
    report(lines)


if __name__ == "__main__":
    guarded(main)
