"""DC offset at the IF output, averaged over whole LO periods."""

import argparse

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_periods, guarded, report, run_folder
from measure import tones, waves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata file with time vif")
    add_periods(parser)
    add_common(parser)
    args = parser.parse_args()

    if not (args.lo > 0 and args.periods > 0):
        raise ValueError("LO frequency and period count must be positive")
    wave = waves.read(run_folder(args) / args.file, ["vif"])
    stop = args.start + args.periods / args.lo
    report([("offset_mv", 1e3 * tones.dc(wave["time"], wave["vif"], args.start, stop))])


if __name__ == "__main__":
    guarded(main)
