"""Record reader tests."""

from pathlib import Path

import numpy as np
import pytest

from nuklo.record import RecordError, read_record, run_folder
from synthetic import time_axis, write_record

CASES = Path(__file__).parent / "cases"
CASE_SPAN = 5e-12
CASE_COLUMNS = ("v(a)", "v(b)")


def test_well_formed_case_reads():
    record = read_record(CASES / "well_formed.txt", CASE_SPAN, CASE_COLUMNS)
    assert len(record["v(a)"]) == 5
    assert record["v(a)"][4] == pytest.approx(4e-3)


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty"),
    ("no_time.txt", "not time"),
    ("missing_column.txt", "missing column v\\(b\\)"),
    ("ragged_row.txt", "line 6 has 2 fields"),
    ("non_numeric.txt", "line 4 is not numeric"),
    ("not_a_number.txt", "line 5 holds a non-finite"),
    ("infinite.txt", "line 3 holds a non-finite"),
    ("nonuniform_step.txt", "not uniform"),
    ("too_few_rows.txt", "too few rows"),
])
def test_garbled_case_fails(name, reason):
    with pytest.raises(RecordError, match=reason):
        read_record(CASES / name, CASE_SPAN, CASE_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        read_record(tmp_path / "absent.txt", CASE_SPAN, CASE_COLUMNS)


@pytest.mark.parametrize("rows", [1000, 1001])
def test_span_cuts_exactly_m_samples(tmp_path, rows):
    time = time_axis(1e-9, 1000, rows=rows)
    path = write_record(tmp_path / "r.txt", time, {"v(a)": np.arange(rows, dtype=float)})
    record = read_record(path, 1e-9, ("v(a)",))
    assert len(record["v(a)"]) == 1000
    assert record["v(a)"][-1] == 999


def test_short_and_long_records_fail(tmp_path):
    for rows, reason in ((999, "too few rows"), (1005, "longer than the span")):
        time = time_axis(1e-9, 1000, rows=rows)
        path = write_record(tmp_path / "r.txt", time, {"v(a)": np.zeros(rows)})
        with pytest.raises(RecordError, match=reason):
            read_record(path, 1e-9, ("v(a)",))


def test_step_must_divide_span(tmp_path):
    time = time_axis(1e-9, 1000)
    path = write_record(tmp_path / "r.txt", time, {"v(a)": np.zeros(1001)})
    with pytest.raises(RecordError, match="does not divide"):
        read_record(path, 1.0005e-9, ("v(a)",))


def test_default_wrdata_precision_reads(tmp_path):
    # ngspice prints 8 decimals unless told otherwise, late in a long run
    time = time_axis(250e-9, 62500, start=2e-6)
    path = write_record(tmp_path / "r.txt", time, {"v(a)": np.zeros(62501)}, digits=8)
    assert len(read_record(path, 250e-9, ("v(a)",))["v(a)"]) == 62500


def test_run_folder_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run/here")
    assert run_folder(["post"]) == Path("/run/here")
    assert run_folder(["post", "/given"]) == Path("/given")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RecordError, match="SIGNOFF_DIR"):
        run_folder(["post"])
