import sys
import time

import pytest

from test_posts import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import iip2_mc  # noqa: E402
from measure import im2  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

GOOD = """iip2_dbm = 74.1763
im2_uv = 0.484253
im2_deg = -160.778
odd_uv = 60.0757
gain_db = 9.94452
rf_mv = 18.7754
offset_mv = 3.05649e-05
"""


def folder_with(tmp_path, post=None, run=None):
    if post is not None:
        (tmp_path / "post.log").write_text(post)
    if run is not None:
        (tmp_path / "run.log").write_text(run)
    return tmp_path


def test_figures_are_read(tmp_path):
    figures = iip2_mc.read_figures(folder_with(tmp_path, GOOD), 0)
    assert figures["iip2_dbm"] == 74.1763
    assert figures["im2_deg"] == -160.778
    assert len(figures) == 7


@pytest.mark.parametrize("post, run, message", [
    (None, "Error: singular matrix\n", "failed before its post (run.log: Error: singular matrix)"),
    ("post_iip2: RF tones are not reversed: at 2460000000 Hz\n", None,
     "post gave no iip2_dbm, im2_uv, im2_deg, odd_uv, gain_db, rf_mv, offset_mv: "
     "post_iip2: RF tones are not reversed"),
    (GOOD.replace("74.1763", "nan"), None, "post gave no iip2_dbm: iip2_dbm = nan"),
    (GOOD + "warning\n", None, "unparsed line in post.log: warning"),
])
def test_failed_run_gives_its_reason(tmp_path, post, run, message):
    with pytest.raises(ValueError, match=message.replace("(", r"\(").replace(")", r"\)")):
        iip2_mc.read_figures(folder_with(tmp_path, post, run), 0)


def test_stale_log_fails(tmp_path):
    folder = folder_with(tmp_path, GOOD)
    with pytest.raises(ValueError, match="older than this run"):
        iip2_mc.read_figures(folder, time.time() + 10)


def test_failure_is_kept_as_a_result(tmp_path):
    result = iip2_mc.result("4", tmp_path / "absent", 0)
    assert result.figures is None
    assert result.reason == "no run folder absent"


def corner_with(name, netlist, values):
    seeds = []
    for label, value in values:
        figures = None
        if value is not None:
            figures = {key: 0.0 for key in iip2_mc.NAMES} | {"iip2_dbm": value, "im2_uv": 10.0,
                                                             "im2_deg": -170.0, "offset_mv": 0.5}
        seeds.append(iip2_mc.Result(label, figures, "" if figures else "no post.log"))
    return iip2_mc.Corner(name, netlist, seeds, iip2_mc.Result("matched", None, "no post.log"),
                          problems=[])


def test_low_seeds_are_listed_lowest_first_across_netlists():
    first = corner_with("ss_cold", "schematic", [("1", 44.0), ("2", 50.0), ("3", None)])
    second = corner_with("ss_hot", "extracted", [("1", 52.0), ("2", 41.5), ("3", 44.99)])
    for order in ([first, second], [second, first]):
        rows = iip2_mc.low_seeds(order)
        assert [(row[0], row[1], row[2]) for row in rows] == [
            ("extracted", "ss_hot", "2"), ("schematic", "ss_cold", "1"), ("extracted", "ss_hot", "3")]
        assert rows[0][3:] == ["41.50", "10.000", "-170.0", "0.500"]


def test_no_seed_at_the_bar_is_listed():
    assert iip2_mc.low_seeds([corner_with("ss_cold", "extracted", [("1", 45.0), ("2", 60.0)])]) == []


def test_record_rows_read_back_by_netlist(tmp_path, monkeypatch):
    cold = corner_with("ss_cold", "schematic", [("1", 50.0), ("2", 60.0)])
    hot = corner_with("ss_cold", "extracted", [("1", 40.0), ("2", 55.0)])
    for corner, (p5, half) in ((cold, (50.5, 49.0)), (hot, (40.75, 41.0))):
        corner.percentile, corner.half_normal = p5, half
    monkeypatch.setattr(iip2_mc, "DOC", tmp_path / "record.rst")
    monkeypatch.setattr(iip2_mc, "commit", lambda: "abc1234")
    iip2_mc.write_doc([cold, hot], 2, 1.0)
    text = (tmp_path / "record.rst").read_text()
    assert im2.record_estimates(text, ["ss_cold"]) == {"ss_cold": (50.5, 49.0, None)}
    assert im2.record_estimates(text, ["ss_cold"], "extracted") == {"ss_cold": (40.75, 41.0, None)}
    assert plots.read_seed_table(tmp_path / "record.rst", "ss_cold", "extracted") == [40.0, 55.0]
    assert "Seeds under +45 dBm" in text and "   * - extracted\n     - ss_cold\n     - 1\n     - 40.00" in text
