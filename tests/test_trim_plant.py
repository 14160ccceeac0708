"""Trim plant tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from nuklo import trim_plant

ROOT = Path(__file__).resolve().parents[1]


def read_table(path):
    lines = path.read_text().splitlines()
    header = [int(field) for field in lines[0].split()]
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    return header, rows


@pytest.mark.parametrize("code, expected", [(5, 15.0), (-5, -5.0), (0, 5.0), (15, 35.0), (-15, -25.0)])
def test_im2_known_answer(code, expected):
    # Code +5 sets weights 1 and 4, so 5 LSB of 2 uV each on a 5 uV offset
    assert trim_plant.im2_uv(code, 5.0, (1.0, 2.0, 4.0, 8.0), 2.0) == pytest.approx(expected, abs=1e-12)


def test_im2_with_unequal_weights():
    # Code -11 sets weights 1.0, 2.1 and 8.2 (bits 0, 1 and 3)
    weights = (1.0, 2.1, 3.9, 8.2)
    assert trim_plant.im2_uv(-11, 3.0, weights, 1.5) == pytest.approx(3.0 - 1.5 * 11.3, abs=1e-12)
    assert trim_plant.im2_uv(11, 3.0, weights, 1.5) == pytest.approx(3.0 + 1.5 * 11.3, abs=1e-12)


def test_defaults_are_the_named_constants():
    assert trim_plant.im2_uv(1, 0.0) == pytest.approx(trim_plant.K_UV_PER_LSB * trim_plant.STEP_WEIGHTS_LSB[0])
    assert trim_plant.trim_range_uv() == pytest.approx(trim_plant.K_UV_PER_LSB * sum(trim_plant.STEP_WEIGHTS_LSB))


@pytest.mark.parametrize("code", [16, -16, 2.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        trim_plant.im2_uv(code, 0.0)


@pytest.mark.parametrize("weights, k_uv_per_lsb", [((1.0, 2.0, 4.0), 2.0), ((1.0, 2.0, 0.0, 8.0), 2.0),
                                                    ((1.0, 2.0, 4.0, 8.0), 0.0), ((1.0, 2.0, 4.0, 8.0), -2.0)])
def test_bad_parameters_fail(weights, k_uv_per_lsb):
    with pytest.raises(ValueError):
        trim_plant.im2_uv(3, 0.0, weights, k_uv_per_lsb)


def test_cases_cover_both_ends_and_beyond():
    offsets = trim_plant.case_offsets((1.0, 2.0, 4.0, 8.0), 2.0)
    assert len(offsets) == 125
    assert 30.0 in offsets and -30.0 in offsets
    assert 0.0 in offsets
    assert max(offsets) == 90.0 and min(offsets) == -90.0
    assert sum(1 for offset in offsets if offset > 30.0) == 2
    assert sum(1 for offset in offsets if offset < -30.0) == 2


def test_table_holds_every_code(tmp_path):
    weights = (1.0, 2.1, 3.9, 8.2)
    offsets = [-7.25, 0.0, 12.5]
    path = trim_plant.write_table(tmp_path / "table.txt", offsets, weights, 1.5)
    header, rows = read_table(path)
    assert header == [3, 31]
    assert [row[0] for row in rows] == offsets
    for offset, row in zip(offsets, rows):
        assert len(row) == 32
        for code, value in zip(range(-15, 16), row[1:]):
            assert value == pytest.approx(trim_plant.im2_uv(code, offset, weights, 1.5), abs=1e-6)


def test_command_line_writes_the_table(tmp_path):
    path = tmp_path / "table.txt"
    result = subprocess.run([sys.executable, "-m", "nuklo.trim_plant", str(path), "--k-uv-per-lsb", "3",
                             "--weights", "1", "2", "4", "8"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "range +-45 uV" in result.stdout
    header, rows = read_table(path)
    assert header == [125, 31]
    assert rows[0][0] == -45.0 and rows[0][1] == -90.0 and rows[0][-1] == 0.0


def test_command_line_refuses_a_negative_slope(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nuklo.trim_plant", str(tmp_path / "table.txt"),
                             "--k-uv-per-lsb", "-2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "must be positive" in result.stderr
    assert not (tmp_path / "table.txt").exists()
