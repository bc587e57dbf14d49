import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases/plots"
RUNS = CASES / "runs"
COMPRESSION = RUNS / "kokanee/spec/compression"
OFFSETS = RUNS / "kokanee_schematic/spec/dc_offset"
MODEL = RUNS / "kokanee/spec/iip2_yield"


# readers

def test_compression_levels_come_out_ascending():
    ip1db, levels, gains = plots.read_compression(COMPRESSION / "tt")
    assert ip1db == 150.0
    assert levels.tolist() == [20.0, 100.0, 190.0, 280.0]
    assert gains.tolist() == [9.0, 8.6, 7.5, 6.0]

    # ss_hot prints its levels from the top down
    ip1db, levels, gains = plots.read_compression(COMPRESSION / "ss_hot")
    assert levels.tolist() == [20.0, 100.0, 190.0, 280.0]
    assert gains.tolist() == [8.0, 7.5, 6.6, 5.1]


@pytest.mark.parametrize("folder, message", [
    (CASES / "compression_garbled", r"compression_garbled/post.log:\d+: unparsed line 'gain_db_2 = 8.6x'"),
    (CASES / "compression_no_level", "compression_no_level/post.log: no rf_mv_4"),
    (CASES / "compression_no_post", "compression_no_post/post.log: no such file"),
    (COMPRESSION / "ss_typical", "ss_typical: no such run folder"),
])
def test_bad_compression_run_fails(folder, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_compression(folder)


def test_offsets_in_seed_order():
    offsets = plots.read_offsets(OFFSETS, "ss_cold", 50)
    assert offsets.size == 50
    assert offsets[:3].tolist() == [3.0, -1.0, 3.0]


def test_short_offset_set_fails():
    with pytest.raises(plots.PlotError, match="3 ss_cold samples where 50 are needed, ss_cold_sample_4"):
        plots.read_offsets(CASES / "offset_short", "ss_cold", 50)
    with pytest.raises(plots.PlotError, match="0 ss_hot samples"):
        plots.read_offsets(OFFSETS, "ss_hot", 50)
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.read_offsets(CASES / "offset_none", "ss_cold", 50)


def test_model_samples():
    values = plots.read_samples(MODEL / "ss_cold_sample_1/iip2_samples.txt")
    assert values.size == 100
    assert values[0] == 40.0 and values[-1] == 70.0


@pytest.mark.parametrize("name, message", [
    ("samples_no_header.txt", "header must be 'iip2_dbm', found '41.5'"),
    ("samples_garbled.txt", "unparsed value '4x.0'"),
    ("samples_nan.txt", "unparsed value 'nan'"),
    ("samples_empty.txt", "no values under the header"),
    ("samples_none.txt", "no such file"),
])
def test_bad_model_samples_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_samples(CASES / name)


def test_seed_table_keeps_the_failed_seed():
    assert plots.read_seed_table(CASES / "record.rst", "ss_cold") == [57.32, 53.83, None, 47.81, 62.49]
    assert plots.read_seed_table(CASES / "record.rst", "ss_hot") == [59.61, 50.96, 48.28, 64.16]
    assert plots.read_seed_table(CASES / "record.rst", "ss_cold", "extracted") == [44.45, 61.33, 52.92]


@pytest.mark.parametrize("name, corner, message", [
    ("record_no_hot.rst", "ss_hot", "no table 'Seeds at ss_hot, schematic'"),
    ("record_garbled.rst", "ss_cold", "seed 2 has IIP2 '53.8x'"),
    ("record_no_column.rst", "ss_cold", "no column 'IIP2 \\(dBm\\)'"),
    ("record_none.rst", "ss_cold", "no such file"),
])
def test_bad_record_fails(name, corner, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_seed_table(CASES / name, corner)


def test_project_record_has_every_seed_table():
    for netlist in ("schematic", "extracted"):
        for corner in ("ss_cold", "ss_hot"):
            seeds = plots.read_seed_table(ROOT / "doc/iip2_mc.rst", corner, netlist)
            assert len(seeds) >= 2


# markers

@pytest.mark.parametrize("values", [[1.0, 4.0, -2.0, 7.0], [7.0, -2.0, 4.0, 1.0]])
def test_spread_is_mean_and_sample_sigma(values):
    mean, sigma, low, high = plots.spread(values)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(15.0))
    assert low == pytest.approx(2.5 - 3 * math.sqrt(15.0))
    assert high == pytest.approx(2.5 + 3 * math.sqrt(15.0))


def test_spread_of_the_offset_cases():
    mean, sigma, _, _ = plots.spread(plots.read_offsets(OFFSETS, "ss_cold", 50))
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2 * math.sqrt(50 / 49))


@pytest.mark.parametrize("values", [[5.0], [1.0, float("nan")]])
def test_spread_refuses_a_short_or_non_finite_set(values):
    with pytest.raises(plots.PlotError):
        plots.spread(values)


@pytest.mark.parametrize("values", [[50.0, 40.0, None, 60.0, 45.0], [45.0, 60.0, None, 40.0, 50.0]])
def test_fifth_percentile_counts_failed_seeds_out(values):
    assert plots.fifth_percentile(values) == pytest.approx(40.75)
    measured, share = plots.cumulative(values)
    assert measured.tolist() == [40.0, 45.0, 50.0, 60.0]
    assert share.tolist() == [0.25, 0.5, 0.75, 1.0]


def test_fifth_percentile_of_the_model_cases():
    values = plots.read_samples(MODEL / "ss_cold_sample_1/iip2_samples.txt")
    assert plots.fifth_percentile(values) == pytest.approx(41.5, abs=1e-3)
    assert plots.fifth_percentile(values[::-1]) == pytest.approx(41.5, abs=1e-3)


def test_fifth_percentile_refuses_all_failed():
    with pytest.raises(ValueError):
        plots.fifth_percentile([None, None])


def test_run_name():
    assert plots.run_name(COMPRESSION) == "signoff run signoff/kokanee.toml"
    assert (plots.run_name(ROOT / "build/signoff/kokanee_schematic.sim.dc_offset/spec/dc_offset")
            == "signoff sim signoff/kokanee_schematic.toml dc_offset")


# whole run

def text_chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found, at = {}, 8
    while at < len(data):
        length = struct.unpack(">I", data[at:at + 4])[0]
        kind, body = data[at + 4:at + 8], data[at + 8:at + 8 + length]
        if kind == b"IHDR":
            found["size"] = struct.unpack(">II", body[:8])
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            found[key.decode()] = text.decode("latin-1")
        at += 12 + length
    return found


def generate(out, *extra):
    return subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), "--runs", str(RUNS),
                           "--record", str(CASES / "record.rst"), "--out", str(out), *extra],
                          capture_output=True, text=True)


def test_generator_writes_every_plot(tmp_path):
    done = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    inputs = {"gain_compression": "kokanee/spec/compression/{tt,ss_cold,ss_hot,ff_cold,ff_hot}/post.log",
              "if_offset": "kokanee_schematic/spec/dc_offset/ss_cold_sample_{1..50}/post.log",
              "iip2_distribution": "record.rst"}
    for name, source in inputs.items():
        data = (tmp_path / f"{name}.png").read_bytes()
        assert len(data) < 100_000
        chunks = text_chunks(data)
        assert chunks["size"] == (640, 420)
        assert chunks["Comment"].startswith("generated by doc/plots.py from ")
        assert source in chunks["Comment"]


@pytest.mark.parametrize("extra, message", [
    (["--record", str(CASES / "record_no_hot.rst")], "record_no_hot.rst: no table 'Seeds at ss_hot, schematic'"),
    (["--offset", str(CASES / "offset_short")], "offset_short: 3 ss_cold samples"),
    (["--compression", str(CASES)], "plots/tt: no such run folder"),
    (["--model", str(CASES)], "plots/ss_cold_sample_1: no such run folder"),
])
def test_generator_refuses_a_bad_input(tmp_path, extra, message):
    done = generate(tmp_path, *extra)
    assert done.returncode == 1
    assert message in done.stderr
    assert not list(tmp_path.iterdir())


def test_generator_refuses_an_unknown_plot(tmp_path):
    done = generate(tmp_path, "noise_figure")
    assert done.returncode != 0
    assert "no plot noise_figure" in done.stderr
    assert not list(tmp_path.iterdir())
