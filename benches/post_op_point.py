"""V_LO at the quad gates (half the gp-gn tone) and the mean supply current, LO running."""

import argparse

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_periods, guarded, report, run_folder
from measure import tones, waves


def lo_figures(wave, lo, start, periods):
    """Return (vlo_mv, idd_ma): one gate's LO peak and the supply current over whole periods."""
    if not (lo > 0 and periods > 0):
        raise ValueError("LO frequency and period count must be positive")
    stop = start + periods / lo
    vlo = abs(tones.tone(wave["time"], wave["vlo"], lo, start, stop)) / 2
    idd = tones.dc(wave["time"], wave["idd"], start, stop)
    return 1e3 * vlo, 1e3 * idd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata file with time vlo idd")
    add_periods(parser)
    add_common(parser)
    args = parser.parse_args()

    wave = waves.read(run_folder(args) / args.file, ["vlo", "idd"])
    vlo, idd = lo_figures(wave, args.lo, args.start, args.periods)
    report([("vlo_mv", vlo), ("idd_ma", idd)])


if __name__ == "__main__":
    guarded(main)
