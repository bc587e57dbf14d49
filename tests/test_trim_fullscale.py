import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim_fullscale  # noqa: E402
from command import RunError  # noqa: E402
from measure.figures import FigureError  # noqa: E402

ROOMS = {"room_xquad_xm3": 0.41, "room_xquad_xm4": 0.36, "room_xquad_xm5": 0.43, "room_xquad_xm6": 0.38,
         "room_xgm_xm1": 0.021, "room_xgm_xm2": 0.019, "if_offset": -0.0125}


def log_of(values):
    return "Circuit: op\n" + "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def folder_with(tmp_path, tag, compression=("comp1.txt", "comp2.txt", "comp3.txt", "comp4.txt")):
    for number, name in enumerate(compression, 1):
        shutil.copy(CASES / name, tmp_path / f"compression_{number}_{tag}.txt")
    return tmp_path


def test_figures_of_a_known_pair(tmp_path):
    folder = folder_with(tmp_path, "pos")
    found = trim_fullscale.figures_of(folder, "pos", log_of(ROOMS), rf=25e6, lo=20e6)
    # the gain is the first compression level's
    assert found["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert found["ip1db_mv"] == pytest.approx(math.sqrt(100 * 150), rel=5e-3)
    # least of the four switches and of the two Gm devices, in mV
    assert found["switch_room_mv"] == pytest.approx(360, rel=1e-9)
    assert found["gm_room_mv"] == pytest.approx(19, rel=1e-9)
    assert found["if_offset_mv"] == pytest.approx(-12.5, rel=1e-9)


def test_worst_takes_the_least_in_both_orders():
    low = {"gain_db": 6.0, "ip1db_mv": 140.0, "switch_room_mv": 300.0, "gm_room_mv": -4.0}
    high = {"gain_db": 7.0, "ip1db_mv": 120.0, "switch_room_mv": 350.0, "gm_room_mv": 2.0}
    expected = {"gain_db": 6.0, "ip1db_mv": 120.0, "switch_room_mv": 300.0, "gm_room_mv": -4.0}
    assert trim_fullscale.worst({"pos": low, "neg": high}) == expected
    assert trim_fullscale.worst({"pos": high, "neg": low}) == expected


def test_missing_room_fails(tmp_path):
    folder = folder_with(tmp_path, "neg")
    values = dict(ROOMS)
    del values["room_xgm_xm2"]
    with pytest.raises(RunError):
        trim_fullscale.figures_of(folder, "neg", log_of(values), rf=25e6, lo=20e6)


def test_garbled_room_fails(tmp_path):
    folder = folder_with(tmp_path, "neg")
    text = log_of(ROOMS).replace("room_xquad_xm5 = 4.3000000000e-01", "room_xquad_xm5 = nan")
    with pytest.raises(RunError):
        trim_fullscale.figures_of(folder, "neg", text, rf=25e6, lo=20e6)


def test_missing_waveform_fails(tmp_path):
    folder = folder_with(tmp_path, "pos")
    (folder / "compression_3_pos.txt").unlink()
    with pytest.raises(ValueError):
        trim_fullscale.figures_of(folder, "pos", log_of(ROOMS), rf=25e6, lo=20e6)


def test_truncated_waveform_fails(tmp_path):
    folder = folder_with(tmp_path, "pos")
    shutil.copy(CASES / "gain_short.txt", folder / "compression_1_pos.txt")
    with pytest.raises(ValueError):
        trim_fullscale.figures_of(folder, "pos", log_of(ROOMS), rf=25e6, lo=20e6)


def test_compression_never_reached_fails(tmp_path):
    folder = folder_with(tmp_path, "pos", compression=("comp1.txt", "comp2.txt", "comp1.txt", "comp2.txt"))
    with pytest.raises(FigureError):
        trim_fullscale.figures_of(folder, "pos", log_of(ROOMS), rf=25e6, lo=20e6)


def test_wrdata_files_take_the_tag(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.control\nwrdata compression_1.txt vrf vif\n  wrdata op_point_lo.txt vlo idd\n.endc\n")
    text = trim_fullscale.tagged(deck, "neg").read_text()
    assert "wrdata compression_1_neg.txt vrf vif" in text
    assert "wrdata op_point_lo_neg.txt vlo idd" in text
    deck.write_text("* title\n.control\nop\n.endc\n")
    with pytest.raises(RunError):
        trim_fullscale.tagged(deck, "neg")


def test_room_lines_cover_every_switch_and_gm_device():
    lines = trim_fullscale.room_control()
    assert lines[0] == "op"
    for path in ("xquad.xm3", "xquad.xm4", "xquad.xm5", "xquad.xm6", "xgm.xm1", "xgm.xm2"):
        device = f"@n.xdut.{path}.nsg13_lv_nmos"
        assert f"let {trim_fullscale.room_name(path)} = {device}[vds] - {device}[vdss]" in lines
    assert lines[-1].startswith("print ") and lines[-1].endswith(" if_offset")
