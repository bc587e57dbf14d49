import math

import numpy as np
import pytest

from measure import model_fit
from measure.model_fit import FitError


def parallel_rc(resistance, corner_hz, frequency):
    return resistance / (1 + 1j * frequency / corner_hz)


# commutation and its fundamental

def test_commutation_known_points():
    found = model_fit.commutation([0.0, 0.5, -0.5, 1.0, 2.0, -2.0])
    expected = [0.0, 0.5 * math.sqrt(1.75), -0.5 * math.sqrt(1.75), 1.0, 1.0, -1.0]
    np.testing.assert_allclose(found, expected, rtol=0, atol=1e-15)


def test_fundamental_of_a_hard_switch():
    assert model_fit.fundamental(1e3) == pytest.approx(4 / math.pi, rel=1e-3)


@pytest.mark.parametrize("ratio", [1e-3, 0.02])
def test_fundamental_of_a_small_lo(ratio):
    assert model_fit.fundamental(ratio) == pytest.approx(math.sqrt(2) * ratio, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf")])
def test_fundamental_refuses(ratio):
    with pytest.raises(FitError, match="must be positive"):
        model_fit.fundamental(ratio)


@pytest.mark.parametrize("ratio", [0.3, 1.0, 3.0])
def test_switching_window_inverts_the_fundamental(ratio):
    b1 = model_fit.fundamental(ratio)
    assert model_fit.switching_window(0.6, b1) == pytest.approx(0.6 / ratio, rel=1e-6)


@pytest.mark.parametrize("b1", [4 / math.pi, 1.3, 0.0, -0.5, 1e-4, float("nan")])
def test_switching_window_refuses_the_fundamental(b1):
    with pytest.raises(FitError, match="switching fundamental"):
        model_fit.switching_window(0.6, b1)


@pytest.mark.parametrize("v_lo", [0.0, -0.6, float("nan")])
def test_switching_window_refuses_the_lo(v_lo):
    with pytest.raises(FitError, match="LO amplitude"):
        model_fit.switching_window(v_lo, 1.0)


# third order

GM0 = 12e-3


def compressed(a3, level):
    return GM0 * (1 - 0.75 * a3 * level**2)


@pytest.mark.parametrize("a3", [5.0, -3.0])
def test_third_order_known_answer(a3):
    found = model_fit.third_order(0.02, compressed(a3, 0.02), 0.1, compressed(a3, 0.1))
    assert found == pytest.approx(a3, rel=1e-9)


def test_third_order_refuses_the_levels_swapped():
    with pytest.raises(FitError, match="large level"):
        model_fit.third_order(0.1, compressed(5.0, 0.1), 0.02, compressed(5.0, 0.02))
    with pytest.raises(FitError, match="large level"):
        model_fit.third_order(0.05, GM0, 0.05, GM0)


@pytest.mark.parametrize("values", [(0.0, GM0, 0.1, GM0), (0.02, -GM0, 0.1, GM0),
                                    (0.02, GM0, 0.1, float("nan"))])
def test_third_order_refuses_bad_values(values):
    with pytest.raises(FitError, match="positive"):
        model_fit.third_order(*values)


# resistor with a capacitor across

@pytest.mark.parametrize("frequency", [40e6, 250e6])
def test_resistance_and_pole_known_answer(frequency):
    resistance, corner = model_fit.resistance_and_pole(parallel_rc(400.0, 100e6, frequency),
                                                       frequency)
    assert resistance == pytest.approx(400.0, rel=1e-9)
    assert corner == pytest.approx(100e6, rel=1e-9)


@pytest.mark.parametrize("impedance", [400 / (1 - 0.4j), -400 / (1 + 0.4j), 400.0, 0j,
                                       complex(float("nan"), 0.0), complex(400.0, float("inf"))])
def test_resistance_and_pole_refuses(impedance):
    with pytest.raises(FitError):
        model_fit.resistance_and_pole(impedance, 40e6)


def test_resistance_and_pole_refuses_the_frequency():
    for frequency in (0.0, -40e6, float("nan")):
        with pytest.raises(FitError, match="no impedance"):
            model_fit.resistance_and_pole(parallel_rc(400.0, 100e6, 40e6), frequency)


# corner keys

R_EFF = 400.0
F_IF = 100e6
F_TEST = 40e6
IF_HZ = 5e6
V_LO = 0.6
LO_PIN = 0.8


def inputs(v_sw):
    """Block figures that a quad with this switching window and IF load would give."""
    response = 1 / math.sqrt(1 + (IF_HZ / F_IF) ** 2)
    b1 = model_fit.fundamental(V_LO / v_sw)
    return dict(gm_s=12e-3, z_conv_ohm=0.5 * b1 * R_EFF * response, v_lo_v=V_LO,
                lo_pin_v=LO_PIN, z_if_ohm=2 * parallel_rc(R_EFF, F_IF, F_TEST),
                f_test_hz=F_TEST, i_sw_a=0.75e-3, vcm_v=0.85, k_src=1.5, a3_per_v2=5.0,
                if_hz=IF_HZ)


@pytest.mark.parametrize("v_sw", [0.25, 0.9])
def test_corner_parameters_known_answer(v_sw):
    corner = model_fit.corner_parameters(**inputs(v_sw))
    assert list(corner) == model_fit.CORNER_KEYS
    assert corner["v_sw_v"] == pytest.approx(v_sw, rel=1e-6)
    assert corner["r_eff_ohm"] == pytest.approx(R_EFF, rel=1e-9)
    assert corner["f_if_hz"] == pytest.approx(F_IF, rel=1e-9)
    assert corner["lo_gain"] == pytest.approx(0.75, rel=1e-12)
    assert corner["v_lo_v"] == V_LO
    assert corner["gm_s"] == 12e-3
    assert corner["a3_per_v2"] == 5.0
    assert corner["i_sw_a"] == 0.75e-3
    assert corner["k_src"] == 1.5
    assert corner["vcm_if_v"] == 0.85


def test_corner_parameters_past_hard_switching():
    # 2 % more conversion than hard switching: the sharpest pair, and the IF resistance raised
    given = inputs(0.25)
    response = 1 / math.sqrt(1 + (IF_HZ / F_IF) ** 2)
    given["z_conv_ohm"] = 1.02 * 0.5 * (4 / math.pi) * R_EFF * response
    corner = model_fit.corner_parameters(**given)
    assert corner["v_sw_v"] == pytest.approx(V_LO / model_fit.SHARPEST_RATIO, rel=1e-6)
    gain = 0.5 * model_fit.fundamental(V_LO / corner["v_sw_v"]) * corner["r_eff_ohm"] * response
    assert gain == pytest.approx(given["z_conv_ohm"], rel=1e-6)
    assert corner["r_eff_ohm"] > 1.02 * R_EFF


@pytest.mark.parametrize("name", ["gm_s", "z_conv_ohm", "v_lo_v", "lo_pin_v", "i_sw_a", "vcm_v",
                                  "k_src", "f_test_hz"])
@pytest.mark.parametrize("value", [-1.0, float("nan")])
def test_corner_parameters_refuse_bad_inputs(name, value):
    with pytest.raises(FitError):
        model_fit.corner_parameters(**{**inputs(0.25), name: value})


@pytest.mark.parametrize("z_if", [complex(float("nan"), 0.0), -2 * parallel_rc(R_EFF, F_IF, F_TEST),
                                  2 * parallel_rc(6e3, F_IF, F_TEST)])
def test_corner_parameters_refuse_the_if_impedance(z_if):
    with pytest.raises(FitError):
        model_fit.corner_parameters(**{**inputs(0.25), "z_if_ohm": z_if})


def test_corner_parameters_refuse_a_nan_a3():
    with pytest.raises(FitError, match="a3_per_v2"):
        model_fit.corner_parameters(**{**inputs(0.25), "a3_per_v2": float("nan")})


# parameter file

CORNER = dict(zip(model_fit.CORNER_KEYS, [12e-3, 5.0, 0.75e-3, 0.75, 0.6, 0.25, 380.0, 100e6,
                                          1.5, 0.85]))
IM2 = dict(zip(model_fit.IM2_KEYS, [2e-4 + 1e-4j, 0.8 - 0.5j, 0.15 + 0.3j, -0.5 + 0.2j,
                                    0.4 + 0.1j, -20.0 + 35.0j, 0.25 - 0.6j, -0.03 + 0.07j,
                                    45.0 - 12.0j, -2.5 + 1.5j, 0.03 + 0.04j, 8.0 + 5.0j,
                                    -4.0 + 7.0j, 6.0 - 9.0j, 0.15 - 0.2j], strict=True))
SAMPLE = dict(zip(model_fit.SAMPLE_KEYS, [0.004, 0.006, 0.01, 0.003, 0.12, -0.08, -0.0025,
                                          0.009, 0.05, 0.02], strict=True))


def parsed(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        key, value = line.split()
        assert key not in values, f"{key} written twice"
        values[key] = float(value)
    return values


# no legs and unit scales, which the codes cannot move
NO_TRIM = {key: 0.0 for key in model_fit.TRIM_KEYS} | {"load_scale_re": 1.0, "phase_scale_re": 1.0}


def expected(corner, im2, sample, trim=NO_TRIM):
    values = dict(corner)
    for key, value in im2.items():
        values[f"{key}_re"] = value.real
        values[f"{key}_im"] = value.imag
    return values | sample | trim


def test_write_params_round_trip(tmp_path):
    path = tmp_path / "km_mixer.params"
    model_fit.write_params(path, CORNER, IM2, SAMPLE, header=["ss_cold, sample 3"])
    assert path.read_text().splitlines()[0] == "# ss_cold, sample 3"
    found = parsed(path)
    assert list(found) == list(expected(CORNER, IM2, SAMPLE))
    for key, value in expected(CORNER, IM2, SAMPLE).items():
        assert found[key] == pytest.approx(value, rel=1e-9, abs=0), key


def test_write_params_writes_the_lo_buffer_keys(tmp_path):
    path = tmp_path / "km_mixer.params"
    model_fit.write_params(path, CORNER, IM2, SAMPLE)
    found = parsed(path)
    lo_keys = ["c_lo_re", "c_lo_im", "c_lor_re", "c_lor_im", "c_lo_gm_re", "c_lo_gm_im",
               "c_lor_gm_re", "c_lor_gm_im"]
    names = list(found)
    assert names[names.index("c_prod_im") + 1:names.index("c_ib_re")] == lo_keys
    sample_end = names.index("load_leg0_rel")
    assert names[sample_end - 4:sample_end] == ["vos_lo_v", "dr_lo_rel", "dib_rel", "dl_rel"]
    assert found["c_lo_gm_re"] == 45.0 and found["c_lo_gm_im"] == -12.0
    assert found["c_lor_re"] == -0.03 and found["c_lor_im"] == 0.07
    assert found["vos_lo_v"] == -0.0025 and found["dr_lo_rel"] == 0.009


def test_write_params_writes_the_trim_keys_last(tmp_path):
    path = tmp_path / "km_mixer.params"
    legs = {f"load_leg{leg}_rel": 2**leg * 1e-3 for leg in range(6)} | {"phase_scale_im": -0.25}
    model_fit.write_params(path, CORNER, IM2, SAMPLE, trim=legs)
    found = parsed(path)
    assert list(found)[-len(model_fit.TRIM_KEYS):] == model_fit.TRIM_KEYS
    assert found["load_leg5_rel"] == 0.032 and found["load_leg0_rel"] == 0.001
    assert found["phase_scale_im"] == -0.25 and found["phase_scale_re"] == 1.0
    with pytest.raises(model_fit.FitError, match="phase_leg9"):
        model_fit.write_params(path, CORNER, trim={"phase_leg9": 1e-3})


def test_write_params_writes_the_bias_keys(tmp_path):
    path = tmp_path / "km_mixer.params"
    model_fit.write_params(path, CORNER, IM2, SAMPLE)
    found = parsed(path)
    names = list(found)
    bias_keys = ["c_ib_re", "c_ib_im", "c_ib_vt_re", "c_ib_vt_im", "c_ib_beta_re", "c_ib_beta_im",
                 "c_ib_r_re", "c_ib_r_im"]
    assert names[names.index("c_lor_gm_im") + 1:names.index("c_l_re")] == bias_keys
    assert found["c_ib_vt_re"] == 8.0 and found["c_ib_r_im"] == -9.0
    assert found["dib_rel"] == 0.05


def test_write_params_defaults_to_matched(tmp_path):
    path = tmp_path / "km_mixer.params"
    model_fit.write_params(path, CORNER)
    found = parsed(path)
    assert len(found) == len(model_fit.CORNER_KEYS) + 2 * len(model_fit.IM2_KEYS) + len(
        model_fit.SAMPLE_KEYS) + len(model_fit.TRIM_KEYS)
    assert [found[key] for key in model_fit.TRIM_KEYS] == [NO_TRIM[key] for key in model_fit.TRIM_KEYS]
    for key in model_fit.IM2_KEYS:
        assert found[f"{key}_re"] == 0 and found[f"{key}_im"] == 0
    for key in model_fit.SAMPLE_KEYS:
        assert found[key] == 0
    assert found["v_sw_v"] == 0.25


@pytest.mark.parametrize("corner, im2, sample, message", [
    (CORNER | {"gm_a": 1.0}, None, None, "gm_a"),
    (CORNER, IM2 | {"c_load": 1j}, None, "c_load"),
    (CORNER, None, SAMPLE | {"dvt_m3_v": 1e-3}, "dvt_m3_v"),
    (CORNER | {"r_eff_ohm": float("nan")}, None, None, "r_eff_ohm"),
    (CORNER, IM2 | {"c_vt": complex(0.1, float("inf"))}, None, "c_vt"),
    (CORNER, None, SAMPLE | {"voff_b_v": float("nan")}, "voff_b_v"),
    (CORNER, IM2 | {"c_lo_gm": complex(float("nan"), 1.0)}, None, "c_lo_gm"),
    (CORNER, None, SAMPLE | {"dr_lo_rel": float("-inf")}, "dr_lo_rel"),
    (CORNER, None, SAMPLE | {"vos_lo": 1e-3}, "vos_lo"),
    (CORNER, IM2 | {"c_ib_r": complex(1.0, float("nan"))}, None, "c_ib_r"),
    (CORNER, None, SAMPLE | {"dib_rel": float("inf")}, "dib_rel"),
])
def test_write_params_refuses(tmp_path, corner, im2, sample, message):
    path = tmp_path / "km_mixer.params"
    with pytest.raises(FitError, match=message):
        model_fit.write_params(path, corner, im2, sample)
    assert not path.exists()


def test_write_params_refuses_a_missing_key(tmp_path):
    corner = {key: value for key, value in CORNER.items() if key != "k_src"}
    with pytest.raises(KeyError, match="k_src"):
        model_fit.write_params(tmp_path / "km_mixer.params", corner)
