"""Finger merge tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import MOS, MergeError, merge

CASES = Path(__file__).parent / "cases"


def transistors(text):
    found = {}
    for line in text.splitlines():
        match = MOS.match(line)
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            values = dict(item.split("=") for item in rest.split())
            found[(drain, gate, source)] = {key: float(value) for key, value in values.items()}
    return found


def test_parallel_fingers_merge_into_one_transistor():
    merged, count = merge((CASES / "fingers.spice").read_text())
    assert count == 2
    devices = transistors(merged)
    pair = devices[("A", "G", "S")]
    assert pair["w"] == pytest.approx(10.0)
    assert pair["nf"] == 4
    assert pair["l"] == pytest.approx(0.15)


def test_orientation_keeps_drain_and_source_areas_apart():
    devices = transistors(merge((CASES / "fingers.spice").read_text())[0])
    pair = devices[("A", "G", "S")]

    # Drain A collects 0.4 + 0.4 + 0.4 + 0.4, source S 0.8 + 0.4 + 0.4 + 0.8
    assert pair["ad"] == pytest.approx(1.6)
    assert pair["as"] == pytest.approx(2.4)
    assert pair["pd"] == pytest.approx(11.2)
    assert pair["ps"] == pytest.approx(16.8)


def test_other_devices_and_capacitors_stay():
    merged, _ = merge((CASES / "fingers.spice").read_text())
    devices = transistors(merged)
    assert devices[("B", "G", "S")]["w"] == pytest.approx(2.0)
    assert devices[("B", "G", "S")]["l"] == pytest.approx(0.3)
    assert "C0 A VSS 1.5e-15" in merged
    assert ".ends pair" in merged


def test_finger_without_width_fails():
    with pytest.raises(MergeError, match="no w"):
        merge((CASES / "fingers_garbled.spice").read_text())


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_dummies_merge_and_keep_scaled_perimeters():
    merged, count = merge((CASES / "fingers_dummies.spice").read_text())
    assert count == 2
    dummy = transistors(merged)[("VSS", "VSS", "VSS")]
    assert dummy["w"] == pytest.approx(5.0)
    assert dummy["nf"] == 2
    assert dummy["ps"] == pytest.approx(1230.72)
    assert dummy["as"] == pytest.approx(182.16)
    assert dummy["pd"] == pytest.approx(8.49)


def test_unknown_suffix_fails():
    with pytest.raises(MergeError, match="no number"):
        merge((CASES / "fingers_bad_suffix.spice").read_text())
