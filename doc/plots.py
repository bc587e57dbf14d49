"""Datasheet curves from the sign-off runs and the IIP2 Monte Carlo record (make datasheet-plots)."""

import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.post_gain import guarded  # noqa: E402
from measure import im2  # noqa: E402
from measure.waves import NUMBER  # noqa: E402

LIMITS = ROOT / "signoff/kokanee.limits.toml"
PLOTS = ["gain_compression", "if_offset", "iip2_distribution"]
SIZE_INCHES = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
LIMIT_COLOUR = "tab:red"
STRETCH_COLOUR = "tab:green"
MODEL_COLOURS = ["tab:blue", "tab:cyan"]


class PlotError(ValueError):
    pass


# readers

def shown(path):
    """A path relative to the project root where it lies under it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def content_lines(path):
    """Numbered non-blank lines of a text file, less the comment lines at its top."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    # Comment lines are accepted at the top only, where the generated test cases say so.
    while lines and lines[0][1].startswith("#"):
        lines.pop(0)
    if not lines:
        raise PlotError(f"{path}: empty file")
    return lines


def read_post_log(folder):
    """Every 'name = number' figure of a run folder's post.log, refusing any other line."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    path = folder / "post.log"
    figures = {}
    for number, line in content_lines(path):
        name, equals, value = line.partition(" = ")
        name, value = name.strip(), value.strip()
        if not (equals and re.fullmatch(r"\w+", name) and NUMBER.fullmatch(value)):
            raise PlotError(f"{path}:{number}: unparsed line '{line}'")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} given twice")
        figures[name] = float(value)
    return figures


def figure(figures, name, folder):
    if name not in figures:
        raise PlotError(f"{Path(folder) / 'post.log'}: no {name}")
    return figures[name]


def read_compression(folder):
    """(ip1db_mv, levels_mv, gains_db) of one compression run, levels ascending."""
    figures = read_post_log(folder)
    ip1db = figure(figures, "ip1db_mv", folder)
    count = 0
    while f"gain_db_{count + 1}" in figures:
        count += 1
    if count < 2:
        raise PlotError(f"{Path(folder) / 'post.log'}: fewer than two levels (gain_db_1, gain_db_2)")
    if f"rf_mv_{count + 1}" in figures:
        raise PlotError(f"{Path(folder) / 'post.log'}: rf_mv_{count + 1} has no gain_db_{count + 1}")
    gains = np.array([figures[f"gain_db_{level}"] for level in range(1, count + 1)])
    levels = np.array([figure(figures, f"rf_mv_{level}", folder) for level in range(1, count + 1)])
    if np.any(levels <= 0):
        raise PlotError(f"{Path(folder) / 'post.log'}: RF levels must be positive, got {levels.tolist()}")
    order = np.argsort(levels)
    return ip1db, levels[order], gains[order]


def read_offsets(folder, corner, samples):
    """offset_mv of samples 1 to `samples` at one corner, in seed order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    found = sorted(int(path.name.rpartition("_")[2]) for path in folder.glob(f"{corner}_sample_*")
                   if path.name.rpartition("_")[2].isdigit())
    wanted = list(range(1, samples + 1))
    if found[:samples] != wanted:
        missing = [seed for seed in wanted if seed not in found]
        raise PlotError(f"{folder}: {len(found)} {corner} samples where {samples} are needed, "
                        f"{corner}_sample_{missing[0]} is missing")
    return np.array([figure(read_post_log(folder / f"{corner}_sample_{seed}"), "offset_mv",
                            folder / f"{corner}_sample_{seed}") for seed in wanted])


def read_samples(path):
    """IIP2 values (dBm) of one model Monte Carlo, one a line after the header 'iip2_dbm'."""
    lines = content_lines(path)
    if lines[0][1] != "iip2_dbm":
        raise PlotError(f"{path}:{lines[0][0]}: header must be 'iip2_dbm', found '{lines[0][1]}'")
    if len(lines) < 2:
        raise PlotError(f"{path}: no values under the header")
    values = []
    for number, line in lines[1:]:
        if not NUMBER.fullmatch(line):
            raise PlotError(f"{path}:{number}: unparsed value '{line}'")
        values.append(float(line))
    return np.array(values)


def read_model_run(folder):
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return read_samples(folder / "iip2_samples.txt")


def list_table(text, where):
    """Rows of the first RST list-table in text, as lists of cell strings."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() == ".. list-table::"), None)
    if start is None:
        raise PlotError(f"{where}: no list-table")
    rows = []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("* -"):
            rows.append([stripped[3:].strip()])
        elif stripped.startswith("-") and rows:
            rows[-1].append(stripped[1:].strip())
        elif stripped.startswith(":") or not stripped:
            if rows and not stripped:
                break
        else:
            raise PlotError(f"{where}: unparsed table line '{stripped}'")
    if len(rows) < 2:
        raise PlotError(f"{where}: list-table has no rows under its header")
    return rows


def read_seed_table(path, corner, netlist="schematic"):
    """Per-seed IIP2 (dBm) of one corner and netlist from the transistor Monte Carlo record,
    None for a seed that failed, in seed order. The matched run is not a seed and is left out."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    heading = f"Seeds at {corner}, {netlist}"
    match = re.search(rf"^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n[-=]+\n|\Z)",
                      path.read_text(), re.M | re.S)
    where = f"{path} ({heading})"
    if not match:
        raise PlotError(f"{path}: no table '{heading}'")
    header, *rows = list_table(match.group(1), where)
    if "IIP2 (dBm)" not in header:
        raise PlotError(f"{where}: no column 'IIP2 (dBm)'")
    column = header.index("IIP2 (dBm)")

    seeds = {}
    for row in rows:
        if len(row) != len(header):
            raise PlotError(f"{where}: row '{row[0]}' has {len(row)} cells, the header {len(header)}")
        if row[0] == "matched":
            continue
        if not row[0].isdigit() or int(row[0]) in seeds:
            raise PlotError(f"{where}: bad or repeated seed '{row[0]}'")
        cell = row[column]
        if cell and not NUMBER.fullmatch(cell):
            raise PlotError(f"{where}: seed {row[0]} has IIP2 '{cell}'")
        seeds[int(row[0])] = float(cell) if cell else None
    if all(value is None for value in seeds.values()):
        raise PlotError(f"{where}: no seed was measured")
    return [seeds[seed] for seed in sorted(seeds)]


def read_limits(path=LIMITS):
    """Rows of the specification by name, and its corner names in order."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for name in ("ip1db", "dc_offset", "iip2_yield", "iip2_yield_stretch"):
        if name not in rows:
            raise PlotError(f"{path}: no row {name}")
    return rows, [corner["name"] for corner in limits.get("corner", [])]


# markers

def spread(values):
    """Mean, sample sigma and mean +/- 3 sigma of a set, as the dc_offset row takes them."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise PlotError(f"need two or more finite values, got {values.tolist()}")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def fifth_percentile(values):
    """5th percentile (numpy, linear) of the measured values, failed ones (None) counted out."""
    return im2.percentile(values, 5.0)


def cumulative(values):
    """Sorted measured values and their empirical cumulative share of the measured set."""
    measured = np.sort([value for value in values if value is not None])
    return measured, np.arange(1, measured.size + 1) / measured.size


# figures

def new_figure(title, caption, panels=1):
    fig, axes = plt.subplots(1, panels, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=7, wrap=True)
    for axis in axes[0]:
        axis.tick_params(labelsize=8)
        axis.grid(True, color="0.88", linewidth=0.6)
    return fig, list(axes[0])


def rendered(fig, inputs):
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    png = io.BytesIO()
    fig.savefig(png, format="png", dpi=DPI, metadata={"Comment": f"generated by doc/plots.py from {inputs}"})
    plt.close(fig)
    return png.getvalue()


def run_name(folder):
    """The signoff command that leaves a run folder .../CONFIG/spec/BENCH."""
    config = Path(folder).resolve().parent.parent.name
    name, sim, bench = config.partition(".sim.")
    return f"signoff sim signoff/{name}.toml {bench}" if sim else f"signoff run signoff/{config}.toml"


def gain_compression(folder, rows, corners):
    row = rows["ip1db"]
    runs = {corner: read_compression(Path(folder) / corner) for corner in row.get("corners", corners)}

    fig, (axis,) = new_figure(
        "Conversion gain against RF level",
        f"km_gm and km_quad extracted from their layouts, km_bias and km_lobuf schematics. "
        f"From {run_name(folder)}.")
    for corner, (ip1db, levels, gains) in runs.items():
        colour = COLOURS.get(corner)
        axis.plot(levels, gains, "o-", color=colour, markersize=3, linewidth=1.2,
                  label=f"{corner}, 1 dB at {ip1db:.1f} mV")
        axis.plot([ip1db], [gains[0] - 1], "D", color=colour, markersize=6, markerfacecolor="none")
    axis.axvline(row["min"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                 label=f"limit, at least {row['min']:g} mV")
    axis.set_xlabel("RF level (mV, differential peak)", fontsize=8)
    axis.set_ylabel("Conversion gain (dB)", fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    return rendered(fig, f"{shown(folder)}/{{{','.join(runs)}}}/post.log")


def if_offset(folder, rows):
    row = rows["dc_offset"]
    (corner,) = row["corners"]
    samples = row["samples"]
    offsets = read_offsets(folder, corner, samples)
    mean, sigma, low, high = spread(offsets)

    fig, (axis,) = new_figure(
        f"IF DC offset, {samples} seeded samples at {corner}",
        f"Schematic netlists with estimated wire loads, LO running, no RF. From {run_name(folder)}.")
    edges = np.arange(math.floor(offsets.min()), math.ceil(offsets.max()) + 1.0, 1.0)
    axis.hist(offsets, bins=edges, color="tab:blue", alpha=0.75, edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1, label=f"mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axis.axvline(low, color="black", linestyle=":", linewidth=1,
                 label=f"mean +/- 3 sigma, {low:.2f} to {high:.2f} mV")
    axis.axvline(high, color="black", linestyle=":", linewidth=1)
    axis.axvline(row["min"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                 label=f"limit, {row['min']:g} to {row['max']:g} mV")
    axis.axvline(row["max"], color=LIMIT_COLOUR, linestyle="--", linewidth=1)
    span = 1.2 * max(abs(row["min"]), abs(row["max"]))
    axis.set_xlim(-span, span)
    axis.set_xlabel("IF DC offset (mV)", fontsize=8)
    axis.set_ylabel("Samples a 1 mV bin", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    return rendered(fig, f"{shown(folder)}/{corner}_sample_{{1..{samples}}}/post.log")


NETLIST_COLOURS = {"schematic": "grey", "extracted": "black"}


def iip2_distribution(folder, record, rows):
    row = rows["iip2_yield"]
    stretch = rows["iip2_yield_stretch"]["min"]
    corners = row["corners"]
    model = {corner: [read_model_run(Path(folder) / f"{corner}_sample_{seed}")
                      for seed in range(1, row["samples"] + 1)] for corner in corners}
    transistors = {(corner, netlist): read_seed_table(record, corner, netlist)
                   for corner in corners for netlist in NETLIST_COLOURS}

    fig, axes = new_figure(
        "IIP2 under mismatch, model beside transistors",
        f"Model from {run_name(folder)}. Transistors from make iip2-mc. "
        f"Circles mark each set's 5th percentile.", panels=len(corners))
    for axis, corner in zip(axes, corners):
        for seed, values in enumerate(model[corner], 1):
            curve(axis, values, f"model, seed {seed}, {values.size} draws", MODEL_COLOURS[(seed - 1) % 2])
        for netlist, colour in NETLIST_COLOURS.items():
            seeds = transistors[(corner, netlist)]
            measured = sum(value is not None for value in seeds)
            curve(axis, seeds, f"transistors, {netlist}, {measured} of {len(seeds)} seeds", colour)
        axis.axvline(row["min"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                     label=f"limit, +{row['min']:g} dBm")
        axis.axvline(stretch, color=STRETCH_COLOUR, linestyle="--", linewidth=1,
                     label=f"stretch, +{stretch:g} dBm")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("IIP2 (dBm)", fontsize=8)
        # headroom above the curves keeps the legend off them
        axis.set_ylim(0, 1.8)
        axis.set_yticks(np.linspace(0, 1, 6))
        axis.legend(fontsize=6, loc="upper left", framealpha=0.9)
    axes[0].set_ylabel("Share of samples at or below", fontsize=8)
    return rendered(fig, f"{shown(folder)}/{{{','.join(corners)}}}_sample_{{1..{row['samples']}}}"
                         f"/iip2_samples.txt and {shown(record)}")


def curve(axis, values, label, colour):
    measured, share = cumulative(values)
    p5 = fifth_percentile(values)
    axis.step(measured, share, where="post", color=colour, linewidth=1.1,
              label=f"{label}, 5th pct. {p5:+.1f} dBm")
    axis.plot([p5], [0.05], "o", color=colour, markersize=5, markerfacecolor="none")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff",
                        help="root of the signoff run folders")
    parser.add_argument("--compression", type=Path,
                        help="compression folder (default: RUNS/kokanee/spec/compression)")
    parser.add_argument("--offset", type=Path,
                        help="dc_offset folder (default: RUNS/kokanee_schematic/spec/dc_offset)")
    parser.add_argument("--model", type=Path,
                        help="iip2_yield folder (default: RUNS/kokanee/spec/iip2_yield)")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/iip2_mc.rst",
                        help="transistor Monte Carlo record")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="specification rows")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown[0]}; choose from {', '.join(PLOTS)}")

    rows, corners = read_limits(args.limits)
    pictures = {}
    for name in args.plots or PLOTS:
        if name == "gain_compression":
            pictures[name] = gain_compression(args.compression or args.runs / "kokanee/spec/compression",
                                              rows, corners)
        elif name == "if_offset":
            pictures[name] = if_offset(args.offset or args.runs / "kokanee_schematic/spec/dc_offset", rows)
        else:
            pictures[name] = iip2_distribution(args.model or args.runs / "kokanee/spec/iip2_yield",
                                               args.record, rows)

    # Every plot is drawn before any is written, so a refused input leaves the old set whole.
    args.out.mkdir(parents=True, exist_ok=True)
    for name, png in pictures.items():
        (args.out / f"{name}.png").write_bytes(png)
        print(f"wrote {shown(args.out / f'{name}.png')}")


if __name__ == "__main__":
    guarded(main)
