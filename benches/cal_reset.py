"""km_cal's reset test in Icarus: outputs unknown after a reset at power-up and in mid-search."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cal_bench import BenchError, run_folder  # noqa: E402
from measure.trim import ROOT  # noqa: E402

SOURCES = (ROOT / "rtl" / "km_cal.sv", ROOT / "tb" / "km_cal_reset_tb.sv")
IMAGE = "km_cal_reset_tb.vvp"
# A missing answer would stop the test long before this.
SECONDS = 300

UNKNOWN_LINE = re.compile(r"unknown after reset (at power-up|in mid-search): "
                          r"(meas_req|trim_load|trim_phase|busy|done|status)")
COUNT_LINE = re.compile(r"unknown_outputs = (\d+)")


def parse_reset(output):
    """The count of unknown outputs; every line must parse, and the count must end the output
    and equal the outputs listed before it."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    listed, counts = [], []
    for line in lines:
        if match := UNKNOWN_LINE.fullmatch(line):
            listed.append(match.groups())
        elif match := COUNT_LINE.fullmatch(line):
            counts.append(int(match.group(1)))
        else:
            raise BenchError(f"unparsed reset test line: {line!r}")
    if len(counts) != 1 or not COUNT_LINE.fullmatch(lines[-1]):
        raise BenchError("the reset test did not end on one unknown_outputs count")
    if len(set(listed)) != len(listed):
        raise BenchError("the reset test listed an output twice for one reset")
    if counts[0] != len(listed):
        raise BenchError(f"unknown_outputs = {counts[0]} but {len(listed)} outputs listed")
    return counts[0], listed


def run(command, folder):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                              timeout=SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {SECONDS} s") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def main():
    folder = run_folder()
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", image, *SOURCES], folder)
    output = run(["vvp", "-n", image.name], folder)
    (folder / "reset.log").write_text(output)
    count, listed = parse_reset(output)
    for when, name in listed:
        print(f"unknown after reset {when}: {name}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"cal_reset: {error}", file=sys.stderr)
        sys.exit(1)
