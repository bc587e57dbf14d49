import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import balance  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "balance.py"), *arguments],
                          capture_output=True, text=True)


def test_known_totals():
    cell, totals = balance.wiring((CASES / "balance_known.spice").read_text())
    assert cell == "pair"
    assert totals["a"] == pytest.approx(13.5e-15, rel=1e-12)
    assert totals["b"] == pytest.approx(13.4e-15, rel=1e-12)
    assert totals["c"] == pytest.approx(8.1e-15, rel=1e-12)


def test_known_pair_passes_and_prints():
    result = run(str(CASES / "balance_known.spice"), "a/b")
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[1].split()
    assert row[0] == "a" and float(row[1]) == pytest.approx(13.5)
    assert row[3] == "b" and float(row[4]) == pytest.approx(13.4)
    assert float(row[7]) == pytest.approx(0.1)


@pytest.mark.parametrize("pair, difference", [("p/n", 0.6), ("n/p", -0.6), ("q/r", -0.6), ("r/q", 0.6)])
def test_unequal_pair_fails_in_either_order(pair, difference):
    text = (CASES / "balance_unequal.spice").read_text()
    lines, over = balance.balance(text, [balance.parse_pair(pair)])
    assert len(over) == 1
    assert over[0][4] == pytest.approx(difference)
    result = run(str(CASES / "balance_unequal.spice"), pair)
    assert result.returncode == 1
    assert "0.600 fF" in result.stderr


def test_limit_itself_passes():
    _, over = balance.balance((CASES / "balance_unequal.spice").read_text(), [("s", "t")])
    assert over == []


def test_one_bad_pair_fails_the_cell():
    result = run(str(CASES / "balance_unequal.spice"), "s/t", "p/n")
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 3


@pytest.mark.parametrize("case", ["balance_garbled.spice", "balance_no_ends.spice", "balance_short_line.spice",
                                  "bad_empty.txt"])
def test_garbled_netlists_fail(case):
    with pytest.raises(balance.BalanceError):
        balance.balance((CASES / case).read_text(), [("a", "b")])
    result = run(str(CASES / case), "a/b")
    assert result.returncode != 0
    assert result.stderr.startswith("balance:")


def test_missing_netlist_fails():
    result = run(str(CASES / "no_such_netlist.spice"), "a/b")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


@pytest.mark.parametrize("pair", ["a/x", "a", "a/a", "a/b/c", "/b"])
def test_unknown_or_malformed_pair_fails(pair):
    result = run(str(CASES / "balance_known.spice"), pair)
    assert result.returncode != 0
