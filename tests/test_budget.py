import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
import kit  # noqa: E402


# Schematic attributes

def instances(schematic):
    """Instance attributes of an xschem schematic, by instance name."""
    text = (ROOT / "cells" / schematic).read_text()
    found = {}
    for attributes in re.findall(r"^C \{[^}]*\}(?: +\S+){4} +\{(.*?)\}", text, re.M | re.S):
        pairs = dict(re.findall(r"(\w+)=(\S+)", attributes))
        if "name" in pairs:
            found[pairs["name"]] = pairs
    return found


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"unexpected size {value}"
    return float(match[1])


def drawn(schematic, names, key):
    sizes = {microns(instances(schematic)[name][key]) for name in names}
    assert len(sizes) == 1, f"{names} differ in {key}: {sizes}"
    return sizes.pop()


DRAWN = {
    "quad_w_um": ("km_quad.sch", ("M3", "M4", "M5", "M6"), "w"),
    "quad_l_um": ("km_quad.sch", ("M3", "M4", "M5", "M6"), "l"),
    "lo_load_l_um": ("km_lobuf.sch", ("RLOP", "RLON"), "l"),
    "if_load_w_um": ("km_quad.sch", ("RLP", "RLN"), "w"),
    "if_load_l_um": ("km_quad.sch", ("RLP", "RLN"), "l"),
}


# The script runs the kit decks of four corners, which takes about half a minute.
@pytest.fixture(scope="module")
def run():
    result = subprocess.run([sys.executable, "budget/budget.py"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_budget_prints_its_lines(run):
    for label in ("sigma(Voff) switch pair", "IF offset, 3 sigma", "A_IIP2 beta term", "1 dB point",
                  "gain (2/pi)", "V_LO per quad gate", "window", "feed of v_locm", "supply current"):
        assert label in run
    assert "nan" not in run.lower()


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_choice_matches_schematic(run, name):
    choices = dict(re.findall(r"^choice (\S+) (\S+)$", run, re.M))
    assert set(choices) == set(DRAWN)
    assert float(choices[name]) == pytest.approx(drawn(*DRAWN[name]), abs=1e-6)


# Formulas, by hand

def test_pair_vt_sigma():
    area, length = budget.pair_vt_sigma(3.9e-3, 20, 0.3, 0.3e-3 / 1e-9, 2e-9)
    assert area == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(6), rel=1e-9)
    assert area == pytest.approx(2.2517e-3, rel=1e-4)
    assert length == pytest.approx(0.8485e-3, rel=1e-4)


def test_device_beta_sigma():
    assert budget.device_beta_sigma(0.005, 20, 0.3, 4e-9, 2e-9) == pytest.approx(6.975e-3, rel=1e-3)


def test_switch_offset_sigma():
    total, beta = budget.switch_offset_sigma(2e-3, 1e-3, 0.01, 0.1)
    assert beta == pytest.approx(1.4142e-3, rel=1e-4)
    assert total == pytest.approx(2.6458e-3, rel=1e-4)


def test_feedthrough_and_load_offsets():
    assert budget.feedthrough_offset(0.4, 2e-3, 0.3, 1.0) == pytest.approx(1.2004e-3, rel=1e-4)
    assert budget.load_offset(0.4, 0.01, 1.0) == pytest.approx(5.657e-3, rel=1e-3)
    assert budget.if_share(500) == pytest.approx(10 / 11, rel=1e-9)
    assert budget.root_sum(3e-3, 4e-3) == pytest.approx(5e-3)


def test_gain_loss_and_sample_limit():
    assert budget.gain_loss_from_offset(0.03, 0.3) == pytest.approx(1.25e-3)
    assert budget.offset_limit_for_samples(25e-3, 50) == pytest.approx(21.437e-3, rel=1e-4)


def test_iip2_amplitude_and_dbm():
    amplitude = budget.iip2_amplitude(1.0, 0.3, 0.75e-3, 0.013, 1.0, 2e-3)
    assert amplitude == pytest.approx(184.6, rel=1e-3)
    assert budget.dbm(amplitude) == pytest.approx(52.3, abs=0.05)
    assert budget.dbm(1.0) == pytest.approx(6.9897, abs=1e-3)
    assert budget.dk_percentile(0.1, 0.01) == pytest.approx(3.92e-3, rel=1e-3)


def test_resistor_sigma():
    geometry = {"width_offset_m": 0.006e-6, "xw_um": 0.006, "rzspec_ohm_m": 35e-6}
    body, squares = kit.resistor_sigma(geometry, {"rsh": 1.5, "w": 0.01, "l": 0.01}, 1.0, 1.6)
    assert body == pytest.approx(0.015480, rel=1e-3)
    assert squares == pytest.approx(1.6 / 1.012, rel=1e-9)
    assert kit.end_resistance(geometry, 1.0) == pytest.approx(70.0)


# Large signal on a square-law device

def square_law_curve(beta=0.075, threshold=0.3):
    gate = np.linspace(0, 2.0, 4001)
    current = 0.5 * beta * np.clip(gate - threshold, 0, None) ** 2 + 1e-9 * np.exp(gate)
    return kit.Curve(gate, current, {})


def test_pair_currents_square_law():
    curve = square_law_curve()
    total, v = 0.75e-3, 0.05
    first, second = budget.pair_currents(curve, total, np.array([v]))
    expected = 0.5 * 0.075 * v * math.sqrt(4 * total / 0.075 - v * v)
    assert first[0] - second[0] == pytest.approx(expected, rel=1e-3)


def test_switching_efficiency_sharp_and_soft():
    curve = square_law_curve()
    assert budget.switching_efficiency(curve, 0.75e-3, 1.0) == pytest.approx(1.0, abs=0.01)
    assert budget.switching_efficiency(curve, 0.75e-3, 0.05) < 0.8


def mismatched_pair(v, total, beta_first, beta_second):
    low, high = np.full(v.shape, -10.0), np.full(v.shape, 10.0)
    for _ in range(70):
        middle = 0.5 * (low + high)
        current = (0.5 * beta_first * np.clip(v / 2 - middle, 0, None) ** 2
                   + 0.5 * beta_second * np.clip(-v / 2 - middle, 0, None) ** 2)
        high = np.where(current < total, middle, high)
        low = np.where(current >= total, middle, low)
    first = 0.5 * beta_first * np.clip(v / 2 - 0.5 * (low + high), 0, None) ** 2
    return first, total - first


def test_iip2_formula_against_a_time_domain_quad():
    """Two square-law pairs, pair A with 2% beta mismatch, sine LO, two RF tones."""
    beta, i_sw, v_lo, delta, side = 0.075, 0.75e-3, 0.3, 0.02, 2e-5
    # The crossings must be resolved finely: at 256 points a period the grid hides the offset.
    periods, per_period = 200, 1024
    time = np.arange(periods * per_period) / per_period
    f1, f2 = 1 + 4 / periods, 1 + 5 / periods
    rf = side * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    lo = 2 * v_lo * np.cos(2 * np.pi * time)
    a_first, a_second = mismatched_pair(lo, i_sw + rf, beta * (1 + delta / 2), beta * (1 - delta / 2))
    b_first, b_second = mismatched_pair(-lo, i_sw - rf, beta, beta)
    output = (a_first + b_first) - (a_second + b_second)

    def tone(frequency):
        return 2 * abs(np.mean(output * np.exp(-2j * np.pi * frequency * time)))

    wanted, im2 = tone(f1 - 1), tone(f2 - f1)
    eta = wanted / (4 / math.pi * side)
    dk = math.sqrt(i_sw / beta) / 2 * delta
    intercept = side * wanted / im2
    # iip2_amplitude gives the pins' voltage, 2 a / (d gm_eff); gm_eff = 2 and d = 1 return a itself
    assert budget.iip2_amplitude(eta, v_lo, i_sw, 2.0, 1.0, dk) == pytest.approx(intercept, rel=0.05)


# Worst of

def test_worst_picks_least_in_both_orders():
    assert budget.worst({"ss_cold": 49.0, "ss_hot": 51.0}) == ("ss_cold", 49.0)
    assert budget.worst({"ss_cold": 51.0, "ss_hot": 49.0}) == ("ss_hot", 49.0)
    assert budget.worst({"ss_hot": 49.0, "ss_cold": 51.0}) == ("ss_hot", 49.0)
    with pytest.raises(ValueError):
        budget.worst({})


# Parsers

def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the budget tests"
    return kit.models_folder()


def folder_with(tmp_path, name, case):
    shutil.copy(kit_models() / "sg13g2_moslv_mod_mismatch.lib", tmp_path)
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_mos_mismatch_reads_the_kit():
    sigmas = kit.mos_mismatch(kit_models(), "sg13_lv_nmos")
    assert sigmas == {"vt_v_um": 0.0039, "beta_um": 0.005, "w_m": 4e-9, "l_m": 2e-9}
    assert kit.mos_mismatch(kit_models(), "sg13_lv_pmos")["vt_v_um"] == 0.0022


def test_mos_mismatch_reads_a_typed_copy(tmp_path):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", "budget_moslv_mismatch_good.lib")
    assert kit.mos_mismatch(folder, "sg13_lv_nmos")["l_m"] == 2e-9


@pytest.mark.parametrize("case", ["budget_moslv_mismatch_garbled.lib", "budget_moslv_mismatch_missing.lib"])
def test_mos_mismatch_rejects_bad_files(tmp_path, case):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", case)
    with pytest.raises(kit.KitError):
        kit.mos_mismatch(folder, "sg13_lv_nmos")


def test_mos_mismatch_needs_both_files(tmp_path):
    shutil.copy(CASES / "budget_moslv_mismatch_good.lib", tmp_path / "sg13g2_moslv_mismatch.lib")
    with pytest.raises(kit.KitError, match="missing model file"):
        kit.mos_mismatch(tmp_path, "sg13_lv_nmos")


def test_mos_mismatch_rejects_a_changed_model(tmp_path):
    folder = folder_with(tmp_path, "sg13g2_moslv_mismatch.lib", "budget_moslv_mismatch_good.lib")
    model = folder / "sg13g2_moslv_mod_mismatch.lib"
    model.write_text(model.read_text().replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                               "sg13g2_lv_nmos_delvto_mm", 1))
    with pytest.raises(kit.KitError, match="delvto"):
        kit.mos_mismatch(folder, "sg13_lv_nmos")


def test_sheet_resistance():
    sheets = kit.sheet_resistance(kit_models())
    assert sheets["bcs"] == {"rppd": 234.0, "rsil": 6.02}
    assert sheets["wcs"] == {"rppd": 286.0, "rsil": 7.98}


def test_sheet_resistance_rejects_a_missing_corner(tmp_path):
    shutil.copy(CASES / "budget_cornerRES_no_wcs.lib", tmp_path / "cornerRES.lib")
    with pytest.raises(kit.KitError, match="res_wcs"):
        kit.sheet_resistance(tmp_path)


def test_resistor_mismatch_reads_rppd():
    assert kit.resistor_mismatch(kit_models(), "rppd") == {"rsh": 1.5, "w": 0.01, "l": 0.01}


def test_resistor_mismatch_none_when_switched_off(tmp_path):
    text = (kit_models() / "resistors_mod_mismatch.lib").read_text()
    (tmp_path / "resistors_mod_mismatch.lib").write_text(text.replace("+sw_mman=1", "+sw_mman=0"))
    assert kit.resistor_mismatch(tmp_path, "rppd") is None


def test_read_table_rejects_ragged_rows():
    with pytest.raises(kit.KitError):
        kit.read_table(CASES / "budget_devices_ragged.txt", ["i(vd_a)", "@n.xa.nsg13_lv_nmos[vth]"])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="wrote no"):
        kit.read_table(tmp_path / "devices0.txt", ["i(vd_a)"])
