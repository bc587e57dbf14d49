import math
from pathlib import Path

import numpy as np
import pytest

from benches.post_gain import measure_gain
from measure import tones
from model import icarus

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "km_mixer_sample.params"
LO = dict(lo_amp=0.8, lo_f=2.44e9)
RUN = dict(stop_ns=230, write_ps=10)
START = 30e-9
WINDOW = 200e-9


def parameters():
    values = {}
    for line in SAMPLE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    return values


def pole(values, frequency):
    return 1 / math.hypot(1, frequency / values["f_if_hz"])


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runner")
    icarus.compile(folder)
    return folder


def test_conversion_gain(runner, tmp_path):
    values = parameters()
    out = tmp_path / "gain.txt"
    wave = icarus.run(runner, SAMPLE, out, rf_amp=0.01, rf_f1=2.445e9, **LO, **RUN)
    assert wave["time"][1] == pytest.approx(10e-12)
    assert wave["time"][-1] == pytest.approx(230e-9)

    # b1 of the square-law commutation, and Eq. 20 of Wang and Wong (Section III.B)
    # with the single-ended LO amplitude v_lo_v / 2
    theta = 2 * np.pi * (np.arange(20000) + 0.5) / 20000
    x = np.clip(values["lo_gain"] * LO["lo_amp"] * np.sin(theta) / values["v_sw_v"], -1, 1)
    b1 = 2 * np.mean(x * np.sqrt(2 - x**2) * np.sin(theta))
    g_loss = 1 - (values["voff_a_v"]**2 + values["voff_b_v"]**2) / (16 * (values["v_lo_v"] / 2)**2)
    cubic = 1 - 0.75 * values["a3_per_v2"] * 0.01**2
    expected = 20 * math.log10(0.5 * b1 * values["gm_s"] * cubic * values["r_eff_ohm"]
                               * pole(values, 5e6) * g_loss)

    # The RF phasor of 10 ps rows reads 0.2 % low, so the gain reads 0.017 dB high.
    gain, rf_mv, _ = measure_gain(out, 2.445e9, 2.44e9, START, WINDOW)
    assert rf_mv == pytest.approx(10.0, rel=3e-3)
    assert gain == pytest.approx(expected, abs=0.03)


def test_two_tones_give_the_im2(runner, tmp_path):
    values = parameters()
    wave = icarus.run(runner, SAMPLE, tmp_path / "im2.txt", rf_amp=0.02, rf_f1=2.46e9, rf_f2=2.465e9,
                      **LO, **RUN)
    im2 = abs(tones.tone(wave["time"], wave["vif"], 5e6, START, START + WINDOW))

    mismatch = {"r": values["dr_rel"], "vt": values["dvt_v"], "beta": values["dbeta_rel"],
                "gm": values["vos_gm_v"],
                "prod": values["vos_gm_v"] * (values["voff_a_v"] + values["voff_b_v"]),
                "lo": values["vos_lo_v"], "lor": values["dr_lo_rel"],
                "lo_gm": values["vos_lo_v"] * values["vos_gm_v"],
                "lor_gm": values["dr_lo_rel"] * values["vos_gm_v"],
                "ib": values["dib_rel"], "ib_vt": values["dib_rel"] * values["dvt_v"],
                "ib_beta": values["dib_rel"] * values["dbeta_rel"],
                "ib_r": values["dib_rel"] * values["dr_rel"], "l": values["dl_rel"]}
    c = complex(values["c0_re"], values["c0_im"])
    for name, value in mismatch.items():
        c += complex(values[f"c_{name}_re"], values[f"c_{name}_im"]) * value
    assert im2 == pytest.approx(abs(c) * 0.02**2 * pole(values, 5e6), rel=2e-3)


@pytest.mark.parametrize("stimulus, message", [
    (dict(rf_amp=0.01, **LO, **RUN), r"lacks \['rf_f1'\]"),
    (dict(rf_amp=0.01, rf_f1=2.445e9, rf_phase=1.0, **LO, **RUN), "unknown stimulus"),
    (dict(rf_amp=math.nan, rf_f1=2.445e9, **LO, **RUN), "rf_amp must be a finite number"),
    (dict(rf_amp=0.01, rf_f1=2.445e9, **LO, stop_ns=1, write_ps=0.5), "whole number of picoseconds"),
])
def test_bad_stimulus_raises(runner, tmp_path, stimulus, message):
    with pytest.raises(icarus.ModelError, match=message):
        icarus.run(runner, SAMPLE, tmp_path / "out.txt", **stimulus)


def test_run_needs_a_build(tmp_path):
    with pytest.raises(icarus.ModelError, match="call compile"):
        icarus.run(tmp_path, SAMPLE, tmp_path / "out.txt", rf_amp=0.01, rf_f1=2.445e9, **LO, **RUN)
