"""Conversion gain of the real-number model, fitted from block runs, against the transistors."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command  # noqa: E402
from command import ROOT, RunError  # noqa: E402
from measure import model_fit, tones, waves, yield_fit  # noqa: E402
from model import icarus  # noqa: E402
from post_gain import guarded, measure_gain, report  # noqa: E402

RF_HZ = 2.445e9
LO_HZ = 2.44e9
START = 30e-9
WINDOW = 200e-9
# Gm large-signal runs: 20 RF periods after 2 ns
GM_START = 2e-9
GM_WINDOW = 20 / RF_HZ
QUAD_RF_PEAK = 50e-6
IF_TEST_HZ = 40e6
IF_TEST_PEAK = 20e-6
OFFSET_RECORD = ROOT / "doc" / "offset_step.rst"


def tone(wave, name, frequency, start, window):
    return tones.tone(wave["time"], wave[name], frequency, start, start + window)


def gm_block(folder, netlist="cells.spice"):
    """Gm into the quad's input at balance: gm, output impedance, side current and a3."""
    text = command.ngspice(folder, command.deck(folder, "model_gm.sp", "gm_block", netlist=netlist))
    found = command.values(text, ["side_a", "side_b", "gm_re", "gm_im", "zo_re", "zo_im"])
    admittance = 1 / complex(found["zo_re"], found["zo_im"])
    if admittance.real <= 0 or admittance.imag <= 0:
        raise RunError(f"Gm output admittance {admittance:.4g} S is not a resistor and a capacitor")

    levels, gains = [], []
    for name in ("gm_small.txt", "gm_large.txt"):
        wave = waves.read(folder / name, ["vrf", "idiff"])
        voltage = tone(wave, "vrf", RF_HZ, GM_START, GM_WINDOW)
        current = tone(wave, "idiff", RF_HZ, GM_START, GM_WINDOW)
        levels.append(abs(voltage))
        gains.append(abs(current) / abs(voltage))
    return {
        "gm_s": abs(complex(found["gm_re"], found["gm_im"])),
        "ro_ohm": 1 / admittance.real,
        "co_f": admittance.imag / (2 * math.pi * RF_HZ),
        "side_a": (found["side_a"] + found["side_b"]) / 2,
        "a3_per_v2": model_fit.third_order(levels[0], gains[0], levels[1], gains[1]),
    }


def quad_block(folder, gm):
    """Quad with its loads and the LO buffer, driven through the Gm's output impedance."""
    params = {"side": gm["side_a"], "rfi": QUAD_RF_PEAK, "ro": gm["ro_ohm"], "co": gm["co_f"],
              "iif": IF_TEST_PEAK}
    text = command.ngspice(folder, command.deck(folder, "model_quad.sp", "quad_block", params))
    bleed = command.values(text, ["bleed_a", "bleed_b"])
    wave = waves.read(folder / "quad.txt", ["irf", "vif", "vlo", "vpin", "vcm"])
    current = abs(tone(wave, "irf", RF_HZ, START, WINDOW))
    # the test current's own phasor, from the same time points
    test = IF_TEST_PEAK * np.sin(2 * math.pi * IF_TEST_HZ * wave["time"])
    test_phasor = tones.tone(wave["time"], test, IF_TEST_HZ, START, START + WINDOW)
    return {
        "z_conv_ohm": abs(tone(wave, "vif", RF_HZ - LO_HZ, START, WINDOW)) / current,
        "v_lo_v": abs(tone(wave, "vlo", LO_HZ, START, WINDOW)),
        "lo_pin_v": abs(tone(wave, "vpin", LO_HZ, START, WINDOW)),
        "vcm_v": tones.dc(wave["time"], wave["vcm"], START, START + WINDOW),
        "i_sw_a": gm["side_a"] - (bleed["bleed_a"] + bleed["bleed_b"]) / 2,
        "z_if_ohm": tone(wave, "vif", IF_TEST_HZ, START, WINDOW) / test_phasor,
    }


def transistors(folder):
    """The whole mixer on transistors with the conv_gain stimulus."""
    command.ngspice(folder, command.deck(folder, "conv_gain.sp", "mixer", mixer=True))
    gain, rf_mv, _ = measure_gain(folder / "conv_gain.txt", RF_HZ, LO_HZ, START, WINDOW)
    return gain, rf_mv


def main():
    folder = command.run_folder()
    corner = command.corner()
    ratios = yield_fit.recorded_ratios(OFFSET_RECORD.read_text())
    if corner not in ratios:
        raise RunError(f"{OFFSET_RECORD.name} has no source-capacitance ratio at {corner}")

    kinds = command.netlist_kinds((folder / "cells.spice").read_text(),
                                  ("km_bias", "km_gm", "km_quad", "km_lobuf", "km_trim"))
    gm = gm_block(folder)
    quad = quad_block(folder, gm)
    corner_keys = model_fit.corner_parameters(
        gm["gm_s"], quad["z_conv_ohm"], quad["v_lo_v"], quad["lo_pin_v"], quad["z_if_ohm"],
        IF_TEST_HZ, quad["i_sw_a"], quad["vcm_v"], ratios[corner], gm["a3_per_v2"])
    params = folder / "km_mixer.params"
    model_fit.write_params(params, corner_keys, header=[
        f"kokanee-quad model parameters at {corner}, written by benches/model_gain.py from "
        "the block runs in this folder", "matched: IM2 terms and mismatch are zero"])

    gain_transistor, rf_mv = transistors(folder)
    out = folder / "model_gain.txt"
    icarus.compile(folder)
    icarus.run(folder, params, out, rf_amp=1e-3 * rf_mv, rf_f1=RF_HZ,
               lo_amp=quad["lo_pin_v"], lo_f=LO_HZ, stop_ns=230, write_ps=10)
    gain_model, _, _ = measure_gain(out, RF_HZ, LO_HZ, START, WINDOW)

    command.print_sources(kinds)
    report([
        ("gain_error_db", abs(gain_model - gain_transistor)),
        ("gain_model_db", gain_model),
        ("gain_transistor_db", gain_transistor),
        ("gm_ms", 1e3 * corner_keys["gm_s"]),
        ("z_conv_ohm", quad["z_conv_ohm"]),
        ("v_lo_mv", 1e3 * corner_keys["v_lo_v"]),
        ("v_sw_mv", 1e3 * corner_keys["v_sw_v"]),
        ("r_eff_ohm", corner_keys["r_eff_ohm"]),
        ("f_if_mhz", 1e-6 * corner_keys["f_if_hz"]),
        ("i_sw_ma", 1e3 * corner_keys["i_sw_a"]),
        ("a3_per_v2", corner_keys["a3_per_v2"]),
        ("side_ma", 1e3 * gm["side_a"]),
    ])


if __name__ == "__main__":
    guarded(main)
