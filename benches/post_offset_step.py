"""IF offset moved by a DC step on one switch gate, against drop x step / (pi V_LO)."""

import argparse
import math

import numpy as np

# Import post_gain first because it puts the project root on sys.path.
from post_gain import add_common, add_periods, guarded, report, run_folder
from measure import tones, waves


def offset_step(base, stepped, lo, start, periods, step, across_ohm):
    """Return (shift_mv, expected_mv, drop_mv, vlo_mv, load_ohm) from a baseline and a stepped run.

    V_LO is the peak of one gate's LO swing, half the differential gp-gn tone. The drop
    is the mean DC drop of a load, and the load resistance is that drop over the mean
    load current of the baseline. The differential load is a load on each side with
    half the resistor across, so the IF sees drop x across / (across + load) a side.
    """
    if not (lo > 0 and periods > 0 and across_ohm > 0 and step != 0):
        raise ValueError("LO, periods and resistance must be positive, and the step non-zero")
    stop = start + periods / lo
    shift = tones.dc(stepped["time"], stepped["vif"], start, stop) - tones.dc(
        base["time"], base["vif"], start, stop)
    vlo = abs(tones.tone(base["time"], base["vlo"], lo, start, stop)) / 2
    drop = tones.dc(base["time"], base["drop"], start, stop)
    current = tones.dc(base["time"], base["iload"], start, stop)
    if np.ptp(base["iload"]) == 0:
        raise ValueError("the load current does not move with the LO (switch currents not saved?)")
    if not (drop > 0 and current > 0):
        raise ValueError(f"load drop {drop:.4g} V and current {current:.4g} A must be positive")
    load_ohm = drop / current
    share = (across_ohm / 2) / (across_ohm / 2 + load_ohm)
    expected = -drop * share * step / (math.pi * vlo)
    return 1e3 * shift, 1e3 * expected, 1e3 * drop, 1e3 * vlo, load_ohm


def implied_capacitance(ratio, ratio_extra, extra):
    """Source capacitance at which the excess over the hard-switching answer would vanish.

    The excess grows linearly with the capacitance on cp/cn, so two runs that differ by
    extra give its slope, and the design's own capacitance is excess / slope.
    """
    if ratio_extra == ratio:
        raise ValueError("the extra capacitance did not move the shift")
    return extra * (ratio - 1) / (ratio_extra - ratio)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--files", nargs=4, required=True,
                        help="baseline, stepped, and the same two with extra cp/cn capacitance")
    add_periods(parser)
    parser.add_argument("--step", type=float, required=True, help="gate step (V)")
    parser.add_argument("--across", type=float, required=True, help="IF load across the pins (ohm)")
    parser.add_argument("--extra", type=float, required=True, help="extra capacitance a side (F)")
    add_common(parser)
    args = parser.parse_args()
    folder = run_folder(args)
    names = ["vif", "vlo", "drop", "iload"]
    runs = [waves.read(folder / name, names) for name in args.files]
    common = (args.lo, args.start, args.periods, args.step, args.across)
    shift, expected, drop, vlo, load = offset_step(runs[0], runs[1], *common)
    shift_extra, expected_extra, _, _, _ = offset_step(runs[2], runs[3], *common)
    ratio = shift / expected
    ratio_extra = shift_extra / expected_extra
    report([("shift_mv", shift), ("expected_mv", expected), ("ratio", ratio),
            ("ratio_extra", ratio_extra),
            ("implied_cp_ff", 1e15 * implied_capacitance(ratio, ratio_extra, args.extra)),
            ("drop_mv", drop), ("vlo_mv", vlo), ("load_ohm", load)])


if __name__ == "__main__":
    guarded(main)
