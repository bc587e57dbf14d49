import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_check_record  # noqa: E402
from measure import trim  # noqa: E402

CASE = ROOT / "tests" / "cases" / "trim_check_result.json"


@pytest.fixture
def results(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_check_record, "RESULTS", tmp_path)
    cold = json.loads(CASE.read_text())
    hot = dict(cold, corner="ss_hot", load_scale=[0.61, -0.04])
    for corner, result in (("ss_cold", cold), ("ss_hot", hot)):
        (tmp_path / f"{corner}.json").write_text(json.dumps(result))
    return tmp_path


def test_record_reads_back_as_the_corners_trim_figures(results, tmp_path):
    result = trim_check_record.load("ss_hot")
    path = tmp_path / "record.txt"
    path.write_text(trim_check_record.record_text(result))
    figures = trim.read_trim_figures(path, "ss_hot")
    assert figures["load_scale"] == pytest.approx(0.61 - 0.04j)
    assert figures["phase_key"] == "load_im"
    assert figures["load_leg_sigmas"][5] == pytest.approx(0.005137)
    assert "commit 0000000" in path.read_text().splitlines()[1]


def test_document_names_the_run_and_the_misses(results):
    text = trim_check_record.doc_text({corner: trim_check_record.load(corner) for corner in ("ss_cold", "ss_hot")})
    assert "``signoff sim signoff/kokanee.toml trim_check --corner ss_cold`` at commit 0000000" in text
    assert "km_gm, km_quad and km_lobuf extracted, km_bias and km_trim as schematics" in text
    # the case's half-scale load step was moved by 2 uV, past the aim
    assert text.count("(over the aim)") == 2 * len([row for row in json.loads(CASE.read_text())["rows"]
                                                    if not row["met"]])
    assert "0.611 at -3.8" in text


def test_a_missing_or_unfinished_result_fails(results):
    (results / "ss_hot.json").unlink()
    with pytest.raises(trim_check_record.RecordError, match="missing"):
        trim_check_record.load("ss_hot")
    unfinished = json.loads(CASE.read_text())
    del unfinished["run"]
    (results / "ss_cold.json").write_text(json.dumps(unfinished))
    with pytest.raises(trim_check_record.RecordError, match="not a finished run"):
        trim_check_record.load("ss_cold")
    (results / "ss_hot.json").write_text(json.dumps(json.loads(CASE.read_text())))
    with pytest.raises(trim_check_record.RecordError, match="not a finished run"):
        trim_check_record.load("ss_hot")
