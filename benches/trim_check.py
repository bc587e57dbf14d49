"""Trim model check: large-code polarity pairs of the whole mixer, mismatch off, against the model's knobs."""

import json
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))

import command  # noqa: E402
import im2_variant  # noqa: E402
import kit  # noqa: E402
import km_trim  # noqa: E402
from command import ROOT, RunError  # noqa: E402
from iip2_yield import CELLS, LO_HZ, LOAD_STEP_OHM, START, TONES, WINDOW, sessions  # noqa: E402
from measure import im2, tones, trim, trim_check, waves  # noqa: E402
from post_gain import guarded, report  # noqa: E402
from trim_pairs import cpu_seconds, matched_header  # noqa: E402

# 20 mV a tone at the sources, 37.6 mV at the pins: four times the IM2 of the yield's steps
TONE = 20e-3
IM2_HZ = TONES[1] - TONES[0]
LIMITS = ROOT / "signoff" / "kokanee.limits.toml"
LETS = ["let vrf = v(rfp,rfn)", "let vif = v(ifp,ifn)",
        "let drop = v(vdd) - (v(ifp) + v(ifn)) / 2",
        "let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]"
        " + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2"]
VECTORS = ["vrf", "vif", "drop", "iload"]
# the ifp load's series resistor at nothing, and stepped for the model's load leverage
NO_STEP_OHM = 1e-3
# A knob's full-scale step under this many volts is taken as a knob that did not act.
FLOOR_V = 3e-6
# A full-scale load code must move the IF offset within this factor of the leg's share of the drop.
OFFSET_FACTOR = 2.0


def cap_corner(corner):
    """The corner's cap_cmim case from the specification's corners (typical where none is given)."""
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1:
        raise RunError(f"{LIMITS.name} has no corner {corner}")
    return found[0].get("cap", "typ")


def drawn_knobs(corner):
    """Each knob's unit as the generator draws it, and the sigma of each leg from the kit."""
    quad = (ROOT / "cells" / "km_quad.sch").read_text()
    load = km_trim.sizing(*km_trim.load_size(quad))
    caps = km_trim.cap_sizing()
    models = kit.models_folder()

    # Knob 1: leg k is one rppd as long as 2^(5-k) units, so its body's sigma is that of
    # 2^(5-k) units in series.
    geometry, mismatch = kit.resistor_geometry(models, "rppd"), kit.resistor_mismatch(models, "rppd")
    if mismatch is None:
        raise RunError("the kit draws no rppd mismatch")
    body, _ = kit.resistor_sigma(geometry, mismatch, km_trim.UNIT_W_UM, load["unit_l_um"])
    unit_sigma = body * (1 - kit.end_resistance(geometry, km_trim.UNIT_W_UM) / load["unit_ohm"])
    bits = np.arange(trim.BITS)
    load_sigmas = trim_check.leg_sigmas(unit_sigma, 2.0 ** (trim.BITS - 1 - bits))

    # Knob 2: leg k is 2^k square cap_cmim units in parallel, at the corner's cap case.
    side = caps["unit_side_um"]
    unit_farad = kit.cmim(kit.cmim_density(models)[cap_corner(corner)], side, side)
    phase_sigmas = trim_check.leg_sigmas(kit.cmim_mismatch(models) / side, 2.0 ** bits)
    return {"load_g_lsb": km_trim.FULL_SCALE / (2**trim.BITS - 1), "load_leg_sigmas": load_sigmas,
            "load_unit_sigma": unit_sigma, "phase_unit_farad": unit_farad, "phase_leg_sigmas": phase_sigmas,
            "phase_unit_sigma": phase_sigmas[0]}


def runs():
    """Every step's polarity pair, each run setting every parameter that any run moves."""
    steps = {name: {"load_code": load, "phase_code": phase, "rstep": NO_STEP_OHM}
             for name, (load, phase) in trim_check.STEPS.items()}
    steps["load_step"] = {"load_code": 0, "phase_code": 0, "rstep": LOAD_STEP_OHM}
    out = []
    for name, parameters in steps.items():
        for polarity, word in ((1, "pos"), (-1, "neg")):
            out.append((f"check_{name}_{word}.txt", parameters | {"tone": TONE, "polarity": polarity}))
    return list(steps), out


def load_resistance(wave):
    """DC drop of a load over its current in the baseline run."""
    drop = tones.dc(wave["time"], wave["drop"], START, START + WINDOW)
    current = tones.dc(wave["time"], wave["iload"], START, START + WINDOW)
    if np.ptp(wave["iload"]) == 0:
        raise RunError("the load current does not move with the LO (switch currents not saved?)")
    if not (drop > 0 and current > 0):
        raise RunError(f"load drop {drop:.4g} V and current {current:.4g} A must be positive")
    return drop / current, drop


def check_load_codes(pairs, drop, share):
    """The full-scale load codes must reach the pins: each moves the IF offset its own way."""
    expected = drop * share * km_trim.FULL_SCALE / (1 + km_trim.FULL_SCALE)
    for name, sign in (("load_p63", 1), ("load_m63", -1)):
        shift = sign * (pairs[name].offset_v - pairs["base"].offset_v)
        if not expected / OFFSET_FACTOR <= shift <= expected * OFFSET_FACTOR:
            raise RunError(f"{name} moved the IF offset by {1e3 * sign * shift:+.2f} mV, expected "
                           f"{1e3 * sign * expected:+.2f} mV within a factor of {OFFSET_FACTOR:g}")
    return expected


def main():
    folder = command.run_folder()
    corner = command.corner()
    if os.environ.get("SIGNOFF_SEED"):
        raise RunError("the trim check runs with mismatch off: give its row no samples")
    matched_header((folder / "header.spice").read_text())

    netlist = "cells_check.spice"
    cells = (folder / "cells.spice").read_text()
    kinds = command.netlist_kinds(cells, CELLS)
    (folder / netlist).write_text(im2_variant.variant(cells))
    knobs = drawn_knobs(corner)

    before = cpu_seconds()
    names, planned = runs()
    sessions(folder, netlist, planned, LETS, VECTORS, full_trim=True)
    cpu = cpu_seconds() - before

    pairs = {}
    for name in names:
        drawn, reversed_ = (im2.Run(waves.read(folder / f"check_{name}_{word}.txt", VECTORS), TONES, LO_HZ,
                                    START, WINDOW) for word in ("pos", "neg"))
        pairs[name] = im2.measure_pair(drawn, reversed_)
    load_ohm, drop = load_resistance(waves.read(folder / "check_base_pos.txt", VECTORS))
    # the IF sees each side's drop through half the 10 kohm across
    expected_offset = check_load_codes(pairs, drop, 5e3 / (5e3 + load_ohm))

    area = pairs["base"].rf_vpk ** 2
    leverage = (pairs["load_step"].im2 - pairs["base"].im2) / (LOAD_STEP_OHM / load_ohm) / area
    phase_lsb = trim_check.phase_lsb(IM2_HZ, load_ohm, knobs["phase_unit_farad"])
    result = trim_check.check({name: pairs[name].im2 for name in trim_check.STEPS}, leverage, area,
                              knobs["load_g_lsb"], phase_lsb)
    for names_fitted in trim_check.FIT_STEPS.values():
        for name in names_fitted:
            step = abs(pairs[name].im2 - pairs["base"].im2)
            if step < FLOOR_V:
                raise RunError(f"{name} moved the IM2 by {1e6 * step:.2f} uV only: the knob did not act")
    worst = trim_check.worst(result.rows)

    record = {
        "corner": corner, "netlist": kinds, "tone_v": pairs["base"].rf_vpk, "source_tone_v": TONE,
        "frequency_hz": IM2_HZ, "load_ohm": load_ohm, "drop_v": drop,
        "load_leverage": [leverage.real, leverage.imag],
        "load_g_lsb": knobs["load_g_lsb"], "load_leg_sigmas": knobs["load_leg_sigmas"],
        "load_unit_sigma": knobs["load_unit_sigma"],
        "phase_lsb": phase_lsb, "phase_unit_pf": 1e12 * knobs["phase_unit_farad"],
        "phase_leg_sigmas": knobs["phase_leg_sigmas"], "phase_unit_sigma": knobs["phase_unit_sigma"],
        "load_scale": [result.load_scale.real, result.load_scale.imag],
        "phase_scale": [result.phase_scale.real, result.phase_scale.imag],
        "offset_expected_v": expected_offset,
        "pairs": {name: {"im2": [pair.im2.real, pair.im2.imag], "gain_db": pair.gain_db,
                         "offset_v": pair.offset_v, "rf_vpk": pair.rf_vpk} for name, pair in pairs.items()},
        "rows": [{"name": row.name, "load": row.load, "phase": row.phase,
                  "measured": [row.measured.real, row.measured.imag], "model": [row.model.real, row.model.imag],
                  "ratio_db": row.ratio_db, "angle_deg": row.angle_deg, "error": row.error, "met": row.met}
                 for row in result.rows],
        "cpu_s": cpu,
    }
    (folder / "trim_check.json").write_text(json.dumps(record, indent=1))
    results = os.environ.get("TRIM_CHECK_RESULTS")
    if results:
        Path(results).mkdir(parents=True, exist_ok=True)
        (Path(results) / f"{corner}.json").write_text(json.dumps(record, indent=1))

    command.print_sources(kinds)
    for row in result.rows:
        print(f"step {row.name}: transistors {1e6 * abs(row.measured):.3f} uV at "
              f"{math.degrees(np.angle(row.measured)):+.1f} deg, model {1e6 * abs(row.model):.3f} uV, "
              f"{row.ratio_db:+.2f} dB {row.angle_deg:+.1f} deg, miss {100 * row.error:.1f} %")
    report([
        ("load_scale_abs", abs(result.load_scale)),
        ("load_scale_deg", math.degrees(np.angle(result.load_scale))),
        ("phase_scale_abs", abs(result.phase_scale)),
        ("phase_scale_deg", math.degrees(np.angle(result.phase_scale))),
        ("worst_miss_pct", 100 * worst.error),
        ("worst_ratio_db", max(abs(row.ratio_db) for row in result.rows)),
        ("worst_angle_deg", max(abs(row.angle_deg) for row in result.rows)),
        ("steps_missed", len(result.missed)),
        ("load_leverage_abs", abs(leverage)),
        ("load_leverage_deg", math.degrees(np.angle(leverage))),
        ("load_ohm", load_ohm),
        ("phase_lsb", phase_lsb),
        ("cpu_min", cpu / 60),
    ])


if __name__ == "__main__":
    guarded(main)
