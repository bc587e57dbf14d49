"""Full scale, step, DNL and code-zero load of both trim knobs from the trim_dac bench."""

import argparse
import math

# Import post_gain first because it puts the project root on sys.path.
from post_gain import guarded, report, run_folder
from measure.waves import NUMBER

BITS = 6
FULL = 2 ** BITS - 1
CODES = sorted({0, FULL} | {2**bit for bit in range(BITS)} | {-FULL} | {-(2**bit) for bit in range(BITS)})
COLUMNS = ["code_value", "hz", "idc_p", "idc_n", "across_p", "across_n", "g_p", "b_p", "g_n", "b_n"]

# The bits are measured alone and the full scale once more, so their sum must give it back.
SUM_TOLERANCE_LSB = 0.1
# A code of one sign must leave the other IF node where code zero has it.
OTHER_SIDE_TOLERANCE_LSB = 0.01


class DacError(ValueError):
    pass


def read_table(path):
    """Rows of an appended wrdata file by code: the header is repeated before every row."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DacError(f"{path}: cannot read file ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise DacError(f"{path}: empty file")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DacError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = {}
    for fields in lines[1:]:
        if fields == header:
            continue
        if len(fields) != len(header):
            raise DacError(f"{path}: a row of {len(fields)} columns under a header of {len(header)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise DacError(f"{path}: row {' '.join(fields)} holds a field that is not a finite number")
        row = dict(zip(header, map(float, fields)))
        code = row["code_value"]
        if code != round(code) or round(code) not in CODES:
            raise DacError(f"{path}: code {code:g} is not zero, a bit or a full scale")
        if round(code) in rows:
            raise DacError(f"{path}: code {round(code)} appears twice")
        rows[round(code)] = row
    absent = [code for code in CODES if code not in rows]
    if absent:
        raise DacError(f"{path}: no row for code {', '.join(map(str, absent))}")
    frequencies = {row["hz"] for row in rows.values()}
    if len(frequencies) != 1 or not frequencies.pop() > 0:
        raise DacError(f"{path}: the AC points are not at one positive frequency")
    return rows


def conductance(row, side):
    """Added DC conductance on one IF node: the legs' current over the drop from vdd."""
    across = row[f"across_{side}"]
    if not across > 0:
        raise DacError(f"the IF node {side} is not under vdd at code {row['code_value']:g}")
    return row[f"idc_{side}"] / across


def capacitance(row, side):
    return row[f"b_{side}"] / (2 * math.pi * row["hz"])


def knob_figures(rows, quantity):
    """Full scales, step, largest DNL and the code-zero value of one knob on each side.

    Positive codes add on ifp and negative codes on ifn. The transfer of every code from -63
    to 63 is built from the bits, ifp's counted up and ifn's down.
    """
    zero = {side: quantity(rows[0], side) for side in ("p", "n")}

    def added(code, side):
        return quantity(rows[code], side) - zero[side]

    weights = {"p": [added(2**bit, "p") for bit in range(BITS)],
               "n": [added(-(2**bit), "n") for bit in range(BITS)]}
    full = {"p": added(FULL, "p"), "n": added(-FULL, "n")}
    for side, sign in (("p", "positive"), ("n", "negative")):
        if not full[side] > 0:
            raise DacError(f"the {sign} full scale adds {full[side]:.4g} on if{side}, nothing or less")

    transfer = {0: 0.0}
    for magnitude in range(1, FULL + 1):
        bits = [bit for bit in range(BITS) if magnitude >> bit & 1]
        transfer[magnitude] = sum(weights["p"][bit] for bit in bits)
        transfer[-magnitude] = -sum(weights["n"][bit] for bit in bits)
    lsb = (transfer[FULL] - transfer[-FULL]) / (2 * FULL)
    if not lsb > 0:
        raise DacError("the knob's transfer does not rise from -63 to 63")

    for side in ("p", "n"):
        error = abs(full[side] - sum(weights[side])) / lsb
        if error > SUM_TOLERANCE_LSB:
            raise DacError(f"if{side}'s full scale is {error:.2f} LSB off the sum of its bits")
    for code in CODES:
        other = "n" if code > 0 else "p"
        if code and abs(added(code, other)) / lsb > OTHER_SIDE_TOLERANCE_LSB:
            raise DacError(f"code {code} moves if{other} by {added(code, other) / lsb:.3f} LSB")

    dnl = max(abs((transfer[code + 1] - transfer[code]) / lsb - 1) for code in range(-FULL, FULL))
    return {"fs_pos": full["p"], "fs_neg": full["n"], "lsb": lsb, "dnl_lsb": dnl,
            "zero_p": zero["p"], "zero_n": zero["n"]}


def loss(rows):
    """Knob 2's added conductance over its added susceptance at the positive full scale."""
    susceptance = rows[FULL]["b_p"] - rows[0]["b_p"]
    if not susceptance > 0:
        raise DacError("the phase full scale adds no susceptance on ifp")
    return (rows[FULL]["g_p"] - rows[0]["g_p"]) / susceptance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--load", required=True, help="appended wrdata file of the load code sweep")
    parser.add_argument("--phase", required=True, help="appended wrdata file of the phase code sweep")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = run_folder(args)
    load = knob_figures(read_table(folder / args.load), conductance)
    phase_rows = read_table(folder / args.phase)
    phase = knob_figures(phase_rows, capacitance)
    report([
        ("load_fs_pos_us", 1e6 * load["fs_pos"]),
        ("load_fs_neg_us", 1e6 * load["fs_neg"]),
        ("load_lsb_us", 1e6 * load["lsb"]),
        ("load_dnl_lsb", load["dnl_lsb"]),
        ("load_zero_p_us", 1e6 * load["zero_p"]),
        ("load_zero_n_us", 1e6 * load["zero_n"]),
        ("phase_fs_pos_pf", 1e12 * phase["fs_pos"]),
        ("phase_fs_neg_pf", 1e12 * phase["fs_neg"]),
        ("phase_lsb_ff", 1e15 * phase["lsb"]),
        ("phase_dnl_lsb", phase["dnl_lsb"]),
        ("phase_zero_p_ff", 1e15 * phase["zero_p"]),
        ("phase_zero_n_ff", 1e15 * phase["zero_n"]),
        ("phase_loss_pct", 100 * loss(phase_rows)),
    ])


if __name__ == "__main__":
    guarded(main)
