import os

import pytest

from benches import command
from benches.command import RunError

# Stands in for ngspice: prints the deck's "*>" lines, exits with its "*exit" code and
# hangs on "*hang".
FAKE_NGSPICE = """#!/bin/sh
sed -n 's/^\\*> //p' "$2"
code=$(sed -n 's/^\\*exit //p' "$2")
[ -n "$(sed -n '/^\\*hang/p' "$2")" ] && exec sleep 5
exit ${code:-0}
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder, with the stand-in first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def deck(folder, *lines):
    path = folder / "im2_pair.sp"
    path.write_text("* im2 pair\n" + "".join(line + "\n" for line in lines) + ".end\n")
    return path


# values

def test_values_takes_the_last_print():
    text = "Circuit: * im2 pair\ngain_db = 9.5\noffset_mv = -1.25e-01\ngain_db = 8.75\n"
    assert command.values(text, ["gain_db", "offset_mv"]) == {"gain_db": 8.75, "offset_mv": -0.125}


def test_values_ignores_the_case_of_names():
    assert command.values("IIP2_DBM = 52.5\n", ["iip2_dbm"]) == {"iip2_dbm": 52.5}


def test_values_refuses_a_missing_name():
    with pytest.raises(RunError, match="printed no rf_mv"):
        command.values("gain_db = 9.5\n", ["gain_db", "rf_mv"])


@pytest.mark.parametrize("text", ["gain_db = nan\n", "gain_db = 9.5\ngain_db = nan\n",
                                  "gain_db = 9.5\ngain_db = -nan\n", "gain_db = -inf\n",
                                  "gain_db = 9.5\ngain_db = inf\n"])
def test_values_refuses_a_non_finite_value(text):
    with pytest.raises(RunError, match="gain_db is"):
        command.values(text, ["gain_db"])


def test_values_refuses_a_garbled_value():
    with pytest.raises(RunError, match="printed no gain_db"):
        command.values("gain_db = 9.5.1\n", ["gain_db"])


# transient control lines

def test_transients_in_order():
    runs = [("pos.txt", {"step3": 0.01, "wscale3": 60e-6}), ("neg.txt", {"step3": -0.01})]
    lines = command.transients(runs, ["let ifd = v(ifp) - v(ifn)"], ["ifd", "v(rfp)"],
                               tran="tran 10p 100n")
    assert lines == [
        "alterparam step3 = 0.01", "alterparam wscale3 = 6e-05",
        "reset", "op", "tran 10p 100n", "let ifd = v(ifp) - v(ifn)", "wrdata pos.txt ifd v(rfp)",
        "destroy all",
        "alterparam step3 = -0.01",
        "reset", "op", "tran 10p 100n", "let ifd = v(ifp) - v(ifn)", "wrdata neg.txt ifd v(rfp)",
        "destroy all",
    ]


def test_transients_default_and_no_parameters():
    assert command.transients([("base.txt", {})], [], ["v(ifp)"]) == [
        "reset", "op", "tran 10p 230n 0 10p", "wrdata base.txt v(ifp)", "destroy all"]


# ngspice runs

def test_ngspice_returns_the_log(folder):
    path = deck(folder, "*> Circuit: * im2 pair", "*> No. of Data Rows : 2301",
                "*> gain_db = 9.5")
    text = command.ngspice(folder, path)
    assert text == "Circuit: * im2 pair\nNo. of Data Rows : 2301\ngain_db = 9.5\n"
    assert (folder / "im2_pair.log").read_text() == text
    assert command.values(text, ["gain_db"]) == {"gain_db": 9.5}


def test_ngspice_fails_on_its_exit_code(folder):
    path = deck(folder, "*> gain_db = 9.5", "*exit 1")
    with pytest.raises(RunError, match="ngspice exited 1; see im2_pair.log"):
        command.ngspice(folder, path)
    assert (folder / "im2_pair.log").read_text() == "gain_db = 9.5\n"


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 vss rfp rfn km_gm",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "wrdata: no such vector v(ifq)",
])
def test_ngspice_fails_on_its_log(folder, line):
    path = deck(folder, "*> Circuit: * im2 pair", f"*> {line}", "*> gain_db = 9.5")
    with pytest.raises(RunError) as raised:
        command.ngspice(folder, path)
    assert str(raised.value) == f"im2_pair.sp: {line}; see im2_pair.log"
    assert line in (folder / "im2_pair.log").read_text()


def test_ngspice_time_out_fails(folder):
    with pytest.raises(RunError, match="ran longer than"):
        command.ngspice(folder, deck(folder, "*hang"), minutes=0.01)


def test_no_ngspice_fails(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(FileNotFoundError):
        command.ngspice(folder, deck(folder, "*> gain_db = 9.5"))


NETLIST = """* The cells of bench iip2_yield
* km_gm, extracted by the project
* km_gm
.subckt km_gm vss rfp rfn v_rfcm nb_tail cp cn
XM1 cp g1 s1 vss sg13_lv_nmos w=160u l=0.13u ng=16
.ends
* km_bias
.subckt km_bias vdd vss iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm
.ends
"""


def test_netlist_kinds_reads_signoff_comments():
    kinds = command.netlist_kinds(NETLIST, ("km_bias", "km_gm"))
    assert kinds == {"km_bias": "schematic", "km_gm": "extracted"}
    # the comment belongs to the cell below it only
    swapped = NETLIST.replace("* km_gm, extracted by the project\n", "").replace(
        "* km_bias\n", "* km_bias, extracted by the project\n* km_bias\n")
    assert command.netlist_kinds(swapped, ("km_gm", "km_bias")) == {"km_gm": "schematic", "km_bias": "extracted"}


def test_netlist_kinds_refuses_a_missing_cell():
    with pytest.raises(command.RunError, match="km_quad"):
        command.netlist_kinds(NETLIST, ("km_gm", "km_quad"))


def test_printed_sources_hold_no_figure(capsys):
    command.print_sources({"km_gm": "extracted", "km_quad": "schematic"},
                          {"c0": (), "c_prod": (("km_quad", "XM3"), ("km_gm", "XM1"))})
    out = capsys.readouterr().out
    assert "c_prod stepped on XM3 of km_quad (schematic), XM1 of km_gm (extracted)" in out
    assert "c0 stepped on nothing, the baseline" in out
    assert "=" not in out
