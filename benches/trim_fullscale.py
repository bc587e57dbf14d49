"""Conversion gain, 1 dB point and IF headroom of the mixer with both trim codes at full scale."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
from command import RunError  # noqa: E402
from measure import figures  # noqa: E402
from post_gain import guarded, measure_gain, report  # noqa: E402

RF_HZ = 2.445e9
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
LEVELS = 4

# tag, load code, phase code
CODES = (("pos", 63, 63), ("neg", -63, -63))

# Devices whose drain-source room over Vdsat the row holds, by group
ROOM = {"switch": ("xquad.xm3", "xquad.xm4", "xquad.xm5", "xquad.xm6"), "gm": ("xgm.xm1", "xgm.xm2")}


def room_name(path):
    return "room_" + path.replace(".", "_")


def room_control():
    """Lines that print each device's room at the balanced operating point, and the IF offset."""
    lines = ["op"]
    for paths in ROOM.values():
        for path in paths:
            device = f"@n.xdut.{path}.nsg13_lv_nmos"
            lines.append(f"let {room_name(path)} = {device}[vds] - {device}[vdss]")
    lines += ["let if_offset = v(ifp) - v(ifn)",
              "print " + " ".join(room_name(path) for paths in ROOM.values() for path in paths) + " if_offset"]
    return lines


def tagged(path, tag):
    """Give the deck's wrdata files the code pair's tag, so that both pairs share the run folder."""
    text, count = re.subn(r"^(\s*wrdata\s+)(\w+)\.txt\b", rf"\g<1>\g<2>_{tag}.txt", path.read_text(), flags=re.M)
    if not count:
        raise RunError(f"{path.name} writes no wrdata file")
    path.write_text(text)
    return path


def decks(folder, tag, load, phase):
    """The compression and operating-point decks at one pair of codes. The gain is the
    compression run's first level (20 mV differential peak, 0.1 dB or less from the conv_gain
    deck's 10 mV), which saves one transient of the whole DAC a pair."""
    params = {"load_code": load, "phase_code": phase}
    return [
        tagged(command.deck(folder, "compression.sp", f"compression_{tag}", params, mixer=True, full_trim=True), tag),
        tagged(command.deck(folder, "op_point.sp", f"op_point_{tag}", params, mixer=True, full_trim=True,
                                    control=room_control()), tag),
    ]


def session(folder, paths):
    """One pair's decks in turn; the log of the last, which prints the rooms."""
    return [command.ngspice(folder, path, minutes=40) for path in paths][-1]


def figures_of(folder, tag, log, rf=RF_HZ, lo=LO_HZ):
    """Gain, 1 dB point, rooms and IF offset at one pair of codes."""
    levels, gains = [], []
    for number in range(1, LEVELS + 1):
        level_gain, rf_mv, _ = measure_gain(folder / f"compression_{number}_{tag}.txt", rf, lo, START, WINDOW)
        levels.append(rf_mv)
        gains.append(level_gain)
    names = [room_name(path) for paths in ROOM.values() for path in paths] + ["if_offset"]
    found = command.values(log, names)
    rooms = {group: min(found[room_name(path)] for path in paths) for group, paths in ROOM.items()}
    return {"gain_db": gains[0], "ip1db_mv": figures.input_1db(levels, gains), "switch_room_mv": 1e3 * rooms["switch"],
            "gm_room_mv": 1e3 * rooms["gm"], "if_offset_mv": 1e3 * found["if_offset"]}


def worst(results):
    """The least of each figure over the code pairs."""
    return {name: min(result[name] for result in results.values())
            for name in ("gain_db", "ip1db_mv", "switch_room_mv", "gm_room_mv")}


def main():
    folder = command.run_folder()
    command.corner()
    kinds = command.netlist_kinds((folder / "cells.spice").read_text(),
                                  ("km_bias", "km_gm", "km_quad", "km_lobuf", "km_trim"))

    # Every deck is written before any run starts, because each write copies the mixer's
    # top level into the folder that the other session reads.
    written = {tag: decks(folder, tag, load, phase) for tag, load, phase in CODES}
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        logs = dict(zip(written, pool.map(lambda paths: session(folder, paths), written.values())))
    results = {tag: figures_of(folder, tag, logs[tag]) for tag in written}

    command.print_sources(kinds)
    lines = list(worst(results).items())
    for tag, _, _ in CODES:
        lines += [(f"{name}_{tag}", value) for name, value in results[tag].items()]
    report(lines)


if __name__ == "__main__":
    guarded(main)
