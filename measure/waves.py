"""Reader for ngspice wrdata output (wr_singlescale, wr_vecnames)."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER_PATTERN = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER = re.compile(NUMBER_PATTERN)
NON_FINITE = {"nan", "inf", "infinity"}


class WaveformError(ValueError):
    pass


def read(path, names):
    """Return {'time': ..., name: ...} as float arrays for the named columns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read file ({error.strerror})") from None

    # Comment lines are accepted above the header only, because ngspice never
    # writes them and the generated test cases use them to say so.
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header_number, header_line = lines[0]
    header = header_line.split()
    if header[0] != "time":
        raise WaveformError(f"{path}:{header_number}: header must start with 'time', "
                            f"found '{header[0]}' (wr_vecnames not set?)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:{header_number}: repeated column names {header} "
                            f"(wr_singlescale not set?)")
    wanted = ["time"] + [name for name in names if name != "time"]
    for name in wanted:
        if name not in header:
            raise WaveformError(f"{path}: no column '{name}' in header {header}")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, "
                                f"header has {len(header)}")
        for field in fields:
            if field.lower().lstrip("+-") in NON_FINITE:
                raise WaveformError(f"{path}:{number}: non-finite value '{field}'")
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{number}: not a number '{field}'")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value out of range")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{lines[row + 1][0]}: time does not increase "
                            f"({time[row - 1]:.9g} then {time[row]:.9g})")

    return {name: data[:, header.index(name)].copy() for name in wanted}
