import math

import pytest

from test_posts import CASES, figures_of, run

# The known case adds, in units of the source's own DSB noise at the IF: the source at
# the third harmonic 0.5, the Gm side 1.0, the bleed 0.5 and the quad with its loads 1.0.
# Hard switching weighs the third harmonic 25/9 and not 1, so it adds 25/18 in place of 0.5.
KNOWN = {
    "nf_dsb_db": 10 * math.log10(4),
    "nf_dsb_hard_switching_db": 10 * math.log10(3.5 + 25 / 18),
    "frozen_gain_db": 20 * math.log10(5),
    "if_noise_nv": 20.0,
    "source_pct": 25.0,
    "source_harmonics_pct": 12.5,
    "gm_side_pct": 37.5,
    "bleed_pct": 12.5,
    "quad_loads_pct": 25.0,
    "switches_pct": 12.5,
    "rsil_pct": 6.25,
    "rppd_bias_pct": 6.25,
    "rppd_load_pct": 12.5,
    "if_load_excluded_pct": 0.25,
    "v_lo_mv": 300.0,
}


def noise(case, *args):
    return run("post_noise.py", "--dir", str(CASES / case), *args)


def test_known_answer():
    figures = figures_of(noise("noise_known"))
    assert set(figures) == set(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


@pytest.mark.parametrize("case", ["noise_descending", "noise_reversed"])
def test_phase_average_ignores_order(case):
    figures = figures_of(noise(case))
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


@pytest.mark.parametrize("case, message", [
    ("noise_garbled", "unparsed line"),
    ("noise_aborted", "no 'onoise_spectrum'"),
    ("noise_missing_if", "cannot read"),
    ("noise_missing_phase", "phases must be 0 .. N-1"),
    ("noise_few_phases", "alias harmonic 3"),
    ("noise_one_sideband", "no lower sideband"),
    ("noise_sum", "add to"),
    ("noise_silent_rsil", "rsil resistors make no noise"),
    ("noise_stray", "unexpected noise source"),
    ("noise_no_lo", "unparsed line"),
])
def test_bad_input_fails(case, message):
    result = noise(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_no_run_folder_fails():
    result = run("post_noise.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_resistor_segments_count_with_their_device():
    import sys
    from test_posts import ROOT
    sys.path.insert(0, str(ROOT / "benches"))
    import post_noise

    power = {"n.xquad.xrlp.rppd": 1.0, "n.xquad.xrlp_2.rppd": 3.0, "n.xquad.xrlpx.rppd": 5.0,
             "n.xgm.xrs1.rsil": 7.0}
    groups = post_noise.grouped("case", "block", power)
    assert groups["rppd_load"] == pytest.approx(4.0)
    assert groups["rsil"] == pytest.approx(7.0)
    assert groups["load"] == pytest.approx(9.0)
