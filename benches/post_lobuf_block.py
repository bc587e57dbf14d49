"""LO amplitude of the buffer alone: the gp-gn tone and the op-on tone, in V peak."""

import argparse

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_periods, guarded, report, run_folder
from measure import tones, waves


def lo_amplitudes(wave, lo, start, periods):
    """Return (vlo_v, cml_v): the differential LO peak at the gates and at the drains."""
    if not (lo > 0 and periods > 0):
        raise ValueError("LO frequency and period count must be positive")
    stop = start + periods / lo
    return (abs(tones.tone(wave["time"], wave["vlo"], lo, start, stop)),
            abs(tones.tone(wave["time"], wave["vcml"], lo, start, stop)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata file with time vlo vcml")
    add_periods(parser)
    add_common(parser)
    args = parser.parse_args()

    wave = waves.read(run_folder(args) / args.file, ["vlo", "vcml"])
    vlo, cml = lo_amplitudes(wave, args.lo, args.start, args.periods)
    report([("vlo_v", vlo), ("cml_v", cml)])


if __name__ == "__main__":
    guarded(main)
