from pathlib import Path

import numpy as np
import pytest

from measure.waves import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_output():
    wave = read(CASES / "wrdata_sine.txt", ["vin", "vout"])
    assert set(wave) == {"time", "vin", "vout"}
    assert len(wave["time"]) == 208
    assert wave["time"][0] == 0
    assert wave["time"][-1] == pytest.approx(400e-9)
    assert wave["vin"][1] == pytest.approx(6.28318489e-05)
    np.testing.assert_allclose(wave["vout"], wave["vin"] / 2, atol=1e-11)


def test_reads_generated_case_with_stamp():
    wave = read(CASES / "gain.txt", ["vif"])
    assert set(wave) == {"time", "vif"}
    assert np.all(np.diff(wave["time"]) > 0)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("bad_empty.txt", "empty"),
    ("bad_no_header.txt", "header must start with 'time'"),
    ("bad_garbled.txt", "not a number"),
    ("bad_short_row.txt", "2 columns, header has 3"),
    ("bad_nan.txt", "non-finite"),
    ("bad_time_order.txt", "does not increase"),
    ("bad_one_row.txt", "at least 2"),
    ("bad_repeated_names.txt", "repeated column"),
])
def test_bad_file_raises(name, message):
    path = CASES / name
    with pytest.raises(WaveformError, match=message) as caught:
        read(path, ["vrf", "vif"])
    assert str(path) in str(caught.value)


def test_missing_column_raises():
    path = CASES / "wrdata_sine.txt"
    with pytest.raises(WaveformError, match="no column 'vif'") as caught:
        read(path, ["vin", "vif"])
    assert str(path) in str(caught.value)


def test_truly_empty_file_raises(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read(path, ["vif"])


def test_overflow_raises(tmp_path):
    path = tmp_path / "huge.txt"
    path.write_text(" time vif\n 0 1\n 1e-9 1e999\n")
    with pytest.raises(WaveformError, match="out of range"):
        read(path, ["vif"])


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)
