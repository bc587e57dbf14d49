"""The mixer with km_trim's code-zero netlist against the full DAC at code zero."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
from post_gain import guarded, measure_gain, report  # noqa: E402
from trim_fullscale import tagged  # noqa: E402

RF_HZ = 2.445e9
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
NETLISTS = ("zero", "full")
DC_LINES = ("op", "let if_dc_p = v(ifp)", "let if_dc_n = v(ifn)", "print if_dc_p if_dc_n")


def figures_of(folder, tag, log, rf=RF_HZ, lo=LO_HZ):
    gain, _, _ = measure_gain(folder / f"conv_gain_{tag}.txt", rf, lo, START, WINDOW)
    levels = command.values(log, ("if_dc_p", "if_dc_n"))
    return {"gain_db": gain, "if_p_mv": 1e3 * levels["if_dc_p"], "if_n_mv": 1e3 * levels["if_dc_n"]}


def differences(zero, full):
    """How far the code-zero netlist lies from the full DAC: gain and each IF node's DC level."""
    return {"gain_error_db": abs(zero["gain_db"] - full["gain_db"]),
            "if_dc_error_mv": max(abs(zero["if_p_mv"] - full["if_p_mv"]), abs(zero["if_n_mv"] - full["if_n_mv"]))}


def main():
    folder = command.run_folder()
    command.corner()

    # Both decks are written before either runs: each write copies the mixer's top level.
    paths = {tag: tagged(command.deck(folder, "conv_gain.sp", f"conv_gain_{tag}", mixer=True,
                                      full_trim=tag == "full", control=DC_LINES), tag)
             for tag in NETLISTS}
    with ThreadPoolExecutor(max_workers=len(NETLISTS)) as pool:
        logs = dict(zip(paths, pool.map(lambda path: command.ngspice(folder, path, minutes=20), paths.values())))
    found = {tag: figures_of(folder, tag, logs[tag]) for tag in NETLISTS}

    lines = list(differences(found["zero"], found["full"]).items())
    for tag in NETLISTS:
        lines += [(f"{name}_{tag}", value) for name, value in found[tag].items()]
    report(lines)


if __name__ == "__main__":
    guarded(main)
