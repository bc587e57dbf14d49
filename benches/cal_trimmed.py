"""Untrimmed and trimmed 5th percentile of a trim record's model samples, trimmed by km_cal in Icarus."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim, yield_fit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=str(trim.ROOT / "model" / "trim_ss_cold.txt"))
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(trim.ROOT / "build" / "cal_trimmed"))
    args = parser.parse_args()

    record = trim.read_record(args.record)
    samples = trim.draw_samples(record, args.samples, args.seed)
    codes, residuals = trim.trimmed(record, samples, args.folder, args.seed)
    table = trim.read_record_output(Path(args.folder) / trim.TRIMMED_FILE, len(samples))
    untrimmed = yield_fit.iip2_dbm(record.gain, samples.im2)
    trimmed = trim.trimmed_iip2(record, samples, codes[:, 0], residuals)

    print(f"record {Path(args.record).name}, {len(samples)} model samples, seed {args.seed}")
    for index, name in enumerate(trim.STATUS_NAMES):
        print(f"status {name}: {np.count_nonzero(table['status'] == index)} samples")
    print(f"iip2_p5_dbm = {yield_fit.percentile_5(untrimmed):.2f}")
    print(f"iip2_trimmed_p5_dbm = {yield_fit.percentile_5(trimmed):.2f}")
    print(f"iip2_trimmed_worst_dbm = {trimmed.min():.2f}")
    print(f"measurements_mean = {table['count'].mean():.2f}")
    print(f"measurements_max = {table['count'].max()}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"cal_trimmed: {error}", file=sys.stderr)
        sys.exit(1)
