import sys
import time

import pytest

from test_posts import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import iip2_mc  # noqa: E402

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


def test_schematic_matched_reads_the_record(tmp_path):
    record = tmp_path / "record.rst"
    rows = [["ss_cold", "ss devices", "20 of 20", "51.05", "50.69", "79.12"],
            ["ss_hot", "ss devices", "20 of 20", "50.32", "48.60", "69.99"]]
    record.write_text("\n".join(iip2_mc.list_table(["Corner", "a", "b", "c", "d", "e"], rows)) + "\n")
    assert iip2_mc.schematic_matched("ss_cold", record) == pytest.approx(79.12)
    assert iip2_mc.schematic_matched("ss_hot", record) == pytest.approx(69.99)


def test_schematic_matched_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        iip2_mc.schematic_matched("ss_cold", tmp_path / "none.rst")
