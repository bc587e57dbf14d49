"""km_cal's self-checking bench around the model's trim terms, run in Icarus."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim  # noqa: E402

RECORD = trim.ROOT / "model" / "trim_ss_cold.txt"
CLEAN_SAMPLES = 2000
NOISY_SAMPLES = 1000
CLEAN_SEED = 1
NOISY_SEED = 2
CASES_SEED = 3
DETECTOR_SEED = 4


class BenchError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder: run this through signoff")
    return Path(folder)


def optimum_cases(samples, lsb):
    """Each noise-free sample carries its clamped optimum, which the bench compares with its own."""
    cases = []
    for index in range(len(samples)):
        load, phase, _ = trim.optimum(samples, index, lsb)
        cases.append(trim.Case(f"s{index}", "sample", None, int(trim.value_of(load)), int(trim.value_of(phase))))
    return cases


def figures(check, cases):
    clean, noisy = check.sections["clean"], check.sections["noisy"]
    searched = clean.samples + noisy.samples
    return [
        ("failures", check.failures),
        ("samples_clean", clean.samples),
        ("samples_noisy", noisy.samples),
        ("named_cases", len(cases)),
        ("named_cases_failed", sum(not passed for passed in check.cases.values())),
        ("samples_failed", clean.failed + noisy.failed),
        ("measurements_max", max(clean.most, noisy.most)),
        ("measurements_mean", (clean.mean * clean.samples + noisy.mean * noisy.samples) / searched),
        ("no_leverage", clean.no_leverage + noisy.no_leverage),
        ("at_range", clean.at_range + noisy.at_range),
    ]


def main():
    folder = run_folder()
    record = trim.read_record(RECORD)
    lsb, noise = trim.DETECTOR_LSB_V, trim.DETECTOR_NOISE_V

    clean = trim.draw_samples(record, CLEAN_SAMPLES, CLEAN_SEED)
    trim.write_harness_input(folder / "clean.txt", clean, optimum_cases(clean, lsb))
    trim.write_harness_input(folder / "noisy.txt", trim.draw_samples(record, NOISY_SAMPLES, NOISY_SEED))
    named, cases = trim.named_cases(record, CASES_SEED, lsb)
    trim.write_harness_input(folder / "cases.txt", named, cases)

    output = trim.run_harness(folder, lsb=lsb, noise=noise, seed=DETECTOR_SEED, clean=folder / "clean.txt",
                              noisy=folder / "noisy.txt", cases=folder / "cases.txt")
    (folder / "harness.log").write_text(output)
    check = trim.parse_check(output, {"clean": CLEAN_SAMPLES, "noisy": NOISY_SAMPLES, "cases": len(cases)},
                             [case.name for case in cases])

    print(f"record {RECORD.name}, detector LSB {lsb:.3g} V, noise {noise:.3g} V a part")
    for line in check.lines:
        if line.startswith(("FAIL", "case ", "section ")):
            print(line)
    for name, value in figures(check, cases):
        print(f"{name} = {value:.6g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"cal_bench: {error}", file=sys.stderr)
        sys.exit(1)
