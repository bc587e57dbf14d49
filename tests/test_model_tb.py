import shutil
import subprocess
from pathlib import Path

import pytest

from model import icarus

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "km_mixer.sv"
CHECKS = ("conversion gain at 10", "IF DC offset from", "IM2 at 5 MHz", "compression",
          "conversion gain at load code", "IF DC offset at load code", "IM2 at load code",
          "IM2 at phase code")
TRIM_IM2 = {"IM2 at load code", "IM2 at phase code"}
SHORT_RUN = dict(rf_amp=0.01, rf_f1=2.445e9, lo_amp=0.8, lo_f=2.44e9, stop_ns=1, write_ps=10)


def build(folder, testbench, model=MODEL):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = folder / f"{testbench}_{Path(model).stem}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-o", str(image), str(model),
                             str(ROOT / "tb" / f"{testbench}.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, params):
    return subprocess.run(["vvp", "-n", str(image), f"+km_mixer_params={CASES / params}"],
                          capture_output=True, text=True)


def failed_checks(output):
    failed = set()
    for line in output.splitlines():
        if line.startswith("FAIL "):
            names = [name for name in CHECKS if line[5:].startswith(name)]
            assert len(names) == 1, f"unparsed line {line!r}"
            failed.add(names[0])
    return failed


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model_tb")


@pytest.fixture(scope="module")
def testbench(folder):
    return build(folder, "km_mixer_tb")


# equations testbench

def test_testbench_passes_on_its_sample(testbench):
    result = simulate(testbench, "km_mixer_sample.params")
    assert result.returncode == 0, result.stdout + result.stderr
    passed = [line for line in result.stdout.splitlines() if line.startswith("PASS ")]
    assert [name for name in CHECKS for line in passed if line[5:].startswith(name)] == list(CHECKS)
    assert failed_checks(result.stdout) == set()


@pytest.mark.parametrize("params, failing", [
    ("km_mixer_wrong_gm.params", {"conversion gain at 10", "compression", "conversion gain at load code"}),
    ("km_mixer_wrong_a3.params", {"compression"}),
    ("km_mixer_wrong_voff.params", {"IF DC offset from", "IF DC offset at load code"}),
    ("km_mixer_wrong_c_vt.params", {"IM2 at 5 MHz"} | TRIM_IM2),
    ("km_mixer_wrong_c_lo_gm.params", {"IM2 at 5 MHz"} | TRIM_IM2),
    ("km_mixer_wrong_c_ib_vt.params", {"IM2 at 5 MHz"} | TRIM_IM2),
    ("km_mixer_wrong_load_leg.params", {"IM2 at load code", "conversion gain at load code", "IF DC offset at load code"}),
    ("km_mixer_wrong_phase_scale.params", TRIM_IM2),
    ("km_mixer_wrong_phase_leg.params", TRIM_IM2),
])
def test_testbench_rejects_a_wrong_sample(testbench, params, failing):
    result = simulate(testbench, params)
    assert result.returncode != 0, result.stdout
    assert failed_checks(result.stdout) == failing
    assert f"{len(failing)} of {len(CHECKS)} checks failed" in result.stdout + result.stderr


# Knob 2 is a capacitance, so its term is the load sum's change turned by -90 degrees and it
# changes side with the sign bit. A model turned the other way, or deaf to the sign, must fail.
KNOB2_TERM = ("    phase_re = cap_im - base_im;\n    phase_im = base_re - cap_re;\n",
              "    phase_re = base_im - cap_im;\n    phase_im = cap_re - base_re;\n")
KNOB2_SIGN = ("cap_trim = trim_phase[6] ? -phase_legs_on(trim_phase) : phase_legs_on(trim_phase);",
              "cap_trim = phase_legs_on(trim_phase);")


@pytest.mark.parametrize("mutation", [KNOB2_TERM, KNOB2_SIGN], ids=["turned_the_other_way", "sign_ignored"])
def test_testbench_rejects_a_wrong_knob2(folder, tmp_path, mutation):
    text = MODEL.read_text()
    assert text.count(mutation[0]) == 1
    model = tmp_path / "km_mixer.sv"
    model.write_text(text.replace(*mutation))
    result = simulate(build(tmp_path, "km_mixer_tb", model), "km_mixer_sample.params")
    assert result.returncode != 0, result.stdout
    assert failed_checks(result.stdout) & TRIM_IM2
    assert failed_checks(result.stdout) <= TRIM_IM2


# start-up testbench

def test_reset_testbench_passes(folder):
    result = simulate(build(folder, "km_mixer_reset_tb"), "km_mixer_matched.params")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("PASS ") == 2


@pytest.mark.parametrize("stub, message", [
    ("km_mixer_stub_nan.sv", "output undefined at 0.0 ps"),
    ("km_mixer_stub_silent.sv", "IF at 0.5 ps is 0 and 0"),
])
def test_reset_testbench_rejects_a_bad_start(folder, stub, message):
    result = simulate(build(folder, "km_mixer_reset_tb", CASES / stub), "km_mixer_matched.params")
    assert result.returncode != 0, result.stdout
    assert message in result.stdout + result.stderr


# parameter file

@pytest.fixture(scope="module")
def runner(folder):
    icarus.compile(folder / "runner")
    return folder / "runner"


@pytest.mark.parametrize("params, message", [
    ("km_mixer_absent.params", "cannot open parameter file"),
    ("km_mixer_bad_missing_key.params", "lacks keys: k_src dr_lo_rel"),
    ("km_mixer_bad_garbled.params", ":67: expected 'name value', found 'gm_s = 0.012'"),
    ("km_mixer_bad_number.params", "found 'gm_s 0.01.2'"),
    ("km_mixer_bad_nan.params", "found 'gm_s nan'"),
    ("km_mixer_bad_unknown_key.params", "unknown key 'gm_a'"),
    ("km_mixer_bad_repeated_key.params", "key 'gm_s' given twice"),
    ("km_mixer_bad_negative.params", "f_if_hz must be positive"),
    ("km_mixer_bad_offset.params", "g_loss (is an offset beyond v_lo_v?) is nan"),
])
def test_model_refuses_bad_parameters(runner, tmp_path, params, message):
    with pytest.raises(icarus.ModelError, match="exit 1") as caught:
        icarus.run(runner, CASES / params, tmp_path / "out.txt", **SHORT_RUN)
    assert message in str(caught.value)

