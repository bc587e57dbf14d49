"""Conversion gain from the conv_gain bench: RF tone in, IF tone out."""

import argparse
import os
import sys
from pathlib import Path

# The sign-off tool runs this as a script, so the project root is not on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, tones, waves  # noqa: E402


def add_common(parser):
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")


def add_tones(parser):
    parser.add_argument("--rf", type=float, required=True, help="RF frequency (Hz)")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency (Hz)")
    parser.add_argument("--window", type=float, required=True, help="window length (s)")


def add_periods(parser):
    parser.add_argument("--lo", type=float, required=True, help="LO frequency (Hz)")
    parser.add_argument("--periods", type=int, required=True, help="LO periods to average")


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"run folder {folder} does not exist")
    return folder


def conversion_phasors(path, names, rf, lo, start, window):
    """The RF tone of the first column and the IF tone of the second over one window."""
    if rf == lo:
        raise ValueError("RF and LO frequencies are equal, no IF tone")
    wave = waves.read(path, list(names))
    stop = start + window
    rf_phasor = tones.tone(wave["time"], wave[names[0]], rf, start, stop)
    if_phasor = tones.tone(wave["time"], wave[names[1]], abs(rf - lo), start, stop)
    return rf_phasor, if_phasor


def measure_gain(path, rf, lo, start, window):
    """Return (gain_db, rf_mv, if_mv) for one conversion-gain waveform."""
    rf_phasor, if_phasor = conversion_phasors(path, ("vrf", "vif"), rf, lo, start, window)
    return figures.gain_db(rf_phasor, if_phasor), 1e3 * abs(rf_phasor), 1e3 * abs(if_phasor)


def report(figure_lines):
    for name, value in figure_lines:
        print(f"{name} = {value:.6g}")


def guarded(main):
    """Run main(); print any failure to stderr and exit non-zero."""
    name = Path(sys.argv[0]).stem
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata file with time vrf vif")
    add_common(parser)
    add_tones(parser)
    args = parser.parse_args()

    path = run_folder(args) / args.file
    gain, rf_mv, if_mv = measure_gain(path, args.rf, args.lo, args.start, args.window)
    report([("gain_db", gain), ("rf_mv", rf_mv), ("if_mv", if_mv)])


if __name__ == "__main__":
    guarded(main)
