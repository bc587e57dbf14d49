"""Wiring balance of the differential pairs in a merged extracted netlist.

A net's wiring capacitance is the sum of every capacitor with the net on one
of its terminals, couplings to other nets included. Device capacitance, such
as a cap_cmim's, is not wiring and is left out. Run by make extract on
build/merged/CELL.spice, with the pairs given as NET/NET.
"""

import math
import re
import sys
from pathlib import Path

LIMIT_FF = 0.5
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$")


class BalanceError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise BalanceError(f"unreadable capacitance {text!r}")
    value = float(match[1]) * SCALE[match[2]]
    if not math.isfinite(value) or value < 0:
        raise BalanceError(f"capacitance {text!r} is not a finite positive value")
    return value


def subcircuit(text):
    """Name and element lines of the one subcircuit in the netlist, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise BalanceError(f"expected one .subckt, found {len(heads)}")
    head = lines[heads[0]].split()
    if len(head) < 2:
        raise BalanceError(".subckt line names no cell")
    for index in range(heads[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return head[1], lines[heads[0] + 1:index]
    raise BalanceError(f"no .ends after .subckt {head[1]}")


def wiring(text):
    """Cell name and each net's total wiring capacitance in F."""
    cell, lines = subcircuit(text)
    totals = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise BalanceError(f"{fields[0]}: expected NAME NET NET VALUE")
        value = farads(fields[3])
        for net in set(fields[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise BalanceError(f"{cell}: no wiring capacitance in the netlist")
    return cell, totals


def parse_pair(text):
    nets = text.split("/")
    if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
        raise BalanceError(f"pair {text!r} is not NET/NET")
    return tuple(nets)


def balance(text, pairs, limit_ff=LIMIT_FF):
    """Report lines and the pairs over the limit, each as (net, total fF, net, total fF, difference fF)."""
    cell, totals = wiring(text)
    lines = [f"{cell}: wiring capacitance of the differential pairs, extracted (at most {limit_ff} fF apart)"]
    if not pairs:
        lines.append(f"{cell}: no differential pair listed")
    over = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in totals]
        if missing:
            raise BalanceError(f"{cell}: no capacitance on {', '.join(missing)}")
        row = (first, totals[first] * 1e15, second, totals[second] * 1e15,
               (totals[first] - totals[second]) * 1e15)
        lines.append("  {:<5} {:8.3f} fF   {:<5} {:8.3f} fF   difference {:+7.3f} fF".format(*row))
        # judged as printed, so that a pair exactly at the limit passes
        if round(abs(row[4]), 3) > limit_ff:
            over.append(row)
    return lines, over


def main(arguments):
    if not arguments:
        raise BalanceError("usage: balance.py MERGED.spice [NET/NET ...]")
    path = Path(arguments[0])
    if not path.is_file():
        raise BalanceError(f"no netlist {path}")
    pairs = [parse_pair(pair) for pair in arguments[1:]]
    lines, over = balance(path.read_text(), pairs)
    print("\n".join(lines))
    for first, _, second, _, difference in over:
        print(f"balance: {first} and {second} differ by {abs(difference):.3f} fF, more than {LIMIT_FF} fF",
              file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BalanceError, OSError) as error:
        sys.exit(f"balance: {error}")
