"""Run the mixer at the crossings of benches/crossings.toml and write doc/crossings.rst."""

import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import NUMBER_PATTERN  # noqa: E402

CORNERS = "benches/crossings.corners.toml"
LIMITS = "signoff/kokanee.limits.toml"

# configuration, run folder, record and what the netlists are
SETUPS = {
    "schematic": ("benches/crossings.toml", "build/crossings", "doc/crossings.rst",
                  "These are schematic figures (junction areas from the kit's device models, "
                  "estimated wire loads), with mismatch off."),
    "extracted": ("benches/crossings_extracted.toml", "build/crossings_extracted", "doc/crossings_extracted.rst",
                  "These figures come from km_gm and km_quad as extracted from their layouts "
                  "(capacitance only) with the other blocks as schematics, and mismatch off."),
}
BENCHES = ["conv_gain", "compression", "dc_offset", "op_point"]
ROWS = ["conv_gain", "ip1db", "dc_offset"]

# op_point figures: name, label, unit, decimals
OPERATING_POINT = [
    ("tail_ua", "Gm tail current (xgm.xmt)", "uA", 0),
    ("lo_tail_ua", "LO buffer tail current (xlo.xmtl)", "uA", 0),
    ("v_rfcm", "v_rfcm", "V", 3),
    ("v_licm", "v_licm", "V", 3),
    ("v_locm", "v_locm", "V", 3),
    ("v_cp", "cp at balance", "V", 3),
    ("vlo_mv", "V_LO at the quad gates, peak a side", "mV", 0),
    ("tail_vds", "Tail Vds (xgm.xmt)", "V", 3),
    ("tail_vdsat", "Tail Vdsat", "V", 3),
    ("gm_vds", "Gm pair Vds (xgm.xm1)", "V", 3),
    ("gm_vdsat", "Gm pair Vdsat", "V", 3),
    ("switch_vds", "Quad switch Vds (xquad.xm3)", "V", 3),
    ("switch_vdsat", "Quad switch Vdsat", "V", 3),
    ("idd_balance_ma", "Supply current at balance", "mA", 2),
    ("idd_ma", "Supply current, LO running", "mA", 2),
]

FIGURE_LINE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER_PATTERN})\s*")
MISSED_ROW = re.compile(r"row \w+, missed")


class CrossingsError(ValueError):
    pass


def read_figures(folder):
    """Every 'name = number' line of a run folder's deck and post logs."""
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise CrossingsError(f"{folder}: no run.log (run did not start?)")
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if not math.isfinite(value):
                raise CrossingsError(f"{path}: {name} is not finite")
            if name in figures and figures[name] != value:
                raise CrossingsError(f"{path}: {name} printed twice with different values")
            figures[name] = value
    return figures


def run_signoff(command, misses_allowed=False):
    """Run a signoff command from the project root and return its CPU minutes.

    With --corner, signoff also judges the rows held at tt alone (conv_gain_tt) at the
    crossings and exits 1 when they miss there. misses_allowed takes such an exit as long
    as the output names a missed row; the caller must still find every figure it needs.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    output = []
    for line in process.stdout:
        sys.stdout.write(line)
        output.append(line)
    status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    missed = any(MISSED_ROW.match(line) for line in output)
    if status != 0 and not (misses_allowed and status == 1 and missed):
        raise CrossingsError(f"{' '.join(command[:2])} exited with {status}")
    return (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60


def figure(figures, name, where):
    if name not in figures:
        raise CrossingsError(f"{where}: no figure {name}")
    return figures[name]


def meets(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"within +/-{row['max']:g} {unit}"
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def spec_rows(limits):
    rows = {row["name"]: row for row in limits.get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise CrossingsError(f"{LIMITS}: no spec rows {missing}")
    return [rows[name] for name in ROWS]


def corner_text(corner):
    passives = f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"
    return f"{corner['process']} devices, {passives}, {corner['temp']:g} C, {corner['vdd']:g} V"


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out


def record(corners, rows, results, command, cpu_minutes, setup="schematic"):
    names = [corner["name"] for corner in corners]
    target = "crossings" if setup == "schematic" else "crossings-extracted"
    title = "Crossings" if setup == "schematic" else "Crossings, extracted"
    out = [f".. generated by benches/crossings.py (make {target}), do not edit", "",
           title, "=" * len(title), "",
           "The sign-off corners pair slow devices with worst-case passives and fast devices "
           "with best-case passives. The specification's ranges also allow the crossings "
           "below, which no sign-off corner has, so each block's shortest bench is run there "
           "once, outside CI, and recorded here.", ""]
    out += table(["Crossing", "Conditions"],
                 [[corner["name"], corner_text(corner)] for corner in corners])

    # figures against their rows
    misses = []
    lines = []
    for row in rows:
        bench, name = row["figure"].split(".")
        cells = [f"{row['name']} ({row.get('unit', '')})", limit_text(row)]
        for corner in names:
            value = results[bench][corner][name]
            if meets(value, row):
                cells.append(f"{value:.2f}")
            else:
                cells.append(f"**{value:.2f} MISS**")
                misses.append(f"{row['name']} at {corner}")
        lines.append(cells)
    out += ["", "Figures", "-------", "",
            SETUPS[setup][3] + " The offset row of the specification "
            "is judged on 50 mismatch samples at ss_cold, and here the nominal run alone is "
            "held to the same bound, so it shows only the systematic part.", ""]
    out += table(["Row", "Limit"] + names, lines)
    out.append("")
    if misses:
        out.append(f"Missed: {', '.join(misses)}.")
    else:
        out.append("Every figure meets its row at every crossing.")

    # operating points
    lines = []
    for name, label, unit, decimals in OPERATING_POINT:
        lines.append([label, unit] + [f"{results['op_point'][corner][name]:.{decimals}f}"
                                      for corner in names])
    out += ["", "Operating points", "----------------", "",
            "The op_point bench gives the DC operating point with the LO AC-coupled, so the "
            "quad sits at balance, and takes V_LO and the running supply current from eight "
            "LO periods of a short transient.", ""]
    out += table(["Figure", "Unit"] + names, lines)
    out += ["", "Run", "---", "",
            f"The figures come from ``{command}``, run by ``make {target}``, which took "
            f"{cpu_minutes:.1f} CPU minutes.", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--extracted", action="store_true", help="km_gm and km_quad extracted")
    args = parser.parse_args()
    setup = "extracted" if args.extracted else "schematic"
    config_path, out_folder, record_path, _ = SETUPS[setup]

    corners = tomllib.loads((ROOT / CORNERS).read_text()).get("corner", [])
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    if not corners:
        raise CrossingsError(f"{CORNERS}: no corners")
    rows = spec_rows(limits)

    command = ["signoff", "sim", config_path, *BENCHES,
               "--corner", ",".join(corner["name"] for corner in corners),
               "--samples", "0", "-j", str(args.jobs), "--out", out_folder]
    cpu_minutes = run_signoff(command, misses_allowed=True)

    results = {}
    for bench in BENCHES:
        results[bench] = {}
        for corner in corners:
            folder = ROOT / out_folder / "spec" / bench / corner["name"]
            results[bench][corner["name"]] = read_figures(folder)
    for row in rows:
        bench, name = row["figure"].split(".")
        for corner, figures in results[bench].items():
            figure(figures, name, f"{bench} at {corner}")
    for corner, figures in results["op_point"].items():
        for name, *_ in OPERATING_POINT:
            figure(figures, name, f"op_point at {corner}")

    text = record(corners, rows, results, " ".join(command), cpu_minutes, setup)
    (ROOT / record_path).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
