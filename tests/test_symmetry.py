"""Symmetry table tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nuklo import symmetry

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
NETLIST = CASES / "symmetry.spice"
PLACEMENT = CASES / "symmetry_placement.json"


@pytest.fixture
def capacitance():
    return symmetry.read_capacitance(NETLIST)


def fF(value):
    return value * 1e15


def test_couplings_read_back(capacitance):
    # Two capacitors between LOIN and LOQN, in either order and one with a unit suffix
    assert fF(capacitance.between("LOIN", "LOQN")) == pytest.approx(5.0)
    assert fF(capacitance.between("LOQN", "LOIN")) == pytest.approx(5.0)
    assert fF(capacitance.between("xmain_gtp", "xmain_gbn")) == pytest.approx(0.7)
    assert fF(capacitance.total("SP")) == pytest.approx(101.25)
    assert capacitance.between("SP", "OUTN") == 0.0


def test_second_harmonic_weighting_sign(capacitance):
    # LOIP counts positive and LOQP negative, so SP and SN read opposite signs
    assert fF(symmetry.weighted(capacitance, "SP")) == pytest.approx(0.75)
    assert fF(symmetry.weighted(capacitance, "SN")) == pytest.approx(-0.75)


def test_gate_nets_count_with_their_phase(capacitance):
    assert fF(symmetry.weighted(capacitance, "OUTP")) == pytest.approx(0.0)
    assert fF(symmetry.weighted(capacitance, "OUTP", gates=True)) == pytest.approx(2.0)
    assert fF(symmetry.weighted(capacitance, "OUTN", gates=True)) == pytest.approx(-0.5)
    assert fF(capacitance.phase_to_phase("LOIP", "LOQN")) == pytest.approx(3.7)


def test_quadrature_imbalance_known_answer(capacitance):
    imbalance = {lo: fF(value) for lo, value in symmetry.quadrature_imbalance(capacitance).items()}
    assert imbalance == pytest.approx({"LOIP": -1.0, "LOQP": -1.0, "LOIN": 4.0, "LOQN": -2.0})
    assert symmetry.neighbours("LOIN") == ("LOQP", "LOQN", "LOIP")


@pytest.mark.parametrize("values", [{"LOIP": 1.0, "LOQN": -3.0}, {"LOQN": -3.0, "LOIP": 1.0},
                                    {"LOIP": -1.0, "LOQN": 3.0}, {"LOQN": 3.0, "LOIP": -1.0}])
def test_worst_takes_the_largest_magnitude(values):
    name, value = symmetry.worst(values)
    assert name == "LOQN"
    assert abs(value) == 3.0


def test_neighbours_of_switch_units():
    rows, units = symmetry.read_placement(PLACEMENT)
    table = {(device, round(x, 2)): (left, right) for _, device, x, left, right in symmetry.spacing(rows, units)}
    assert table == {("xmain.xmb1", -8.5): ("0.50 to dummy", "0.50 to xmb2"),
                     ("xmain.xmb2", -6.0): ("0.50 to xmb1", "centre gap"),
                     ("xmain.xmb2", 4.0): ("centre gap", "0.70 to xmb1"),
                     ("xmain.xmb1", 6.7): ("0.70 to xmb2", "row end")}


def test_centroids_weigh_each_unit():
    _, units = symmetry.read_placement(PLACEMENT)
    (name, p_count, n_count, px, py, nx, ny, distance), = symmetry.centroids(units)
    assert (name, p_count, n_count) == ("input pair", 2, 2)
    assert (px, py, nx, ny) == pytest.approx((7.5, 14.0, 0.0, 11.0))
    assert distance == pytest.approx(math.hypot(7.5, 3.0))


def test_report_holds_every_section(capacitance):
    rows, units = symmetry.read_placement(PLACEMENT)
    text = symmetry.report(capacitance, rows, units)
    assert "| SP / SN | 101.25 | 100.25 | +1.00 |" in text
    assert "| 2LO-weighted | +0.750 | -0.750 | +0.000 | +0.000 |" in text
    assert "Largest quadrature imbalance: +4.000 fF at LOIN" in text
    assert "| LOIP | 97.45 |" in text


@pytest.mark.parametrize("name, message", [("absent.spice", "not found"), ("symmetry_garbled.spice", "no plain value"),
                                           ("symmetry_no_loqn.spice", "no net LOQN"), ("empty.txt", "no subcircuit")])
def test_bad_netlist_fails(name, message):
    with pytest.raises(symmetry.SymmetryError, match=message):
        symmetry.read_capacitance(CASES / name)


@pytest.mark.parametrize("name, message", [("absent.json", "not found"), ("symmetry_placement_garbled.json", "not JSON"),
                                           ("symmetry_placement_no_edge.json", "lacks one of"),
                                           ("well_formed.txt", "not JSON")])
def test_bad_placement_fails(name, message):
    with pytest.raises(symmetry.SymmetryError, match=message):
        symmetry.read_placement(CASES / name)


def test_command_fails_on_a_garbled_netlist():
    result = subprocess.run([sys.executable, "-m", "nuklo.symmetry", "--netlist", str(CASES / "symmetry_garbled.spice"),
                             "--placement", str(PLACEMENT)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no plain value" in result.stderr
    assert "| pair |" not in result.stdout


def test_command_prints_the_table():
    result = subprocess.run([sys.executable, "-m", "nuklo.symmetry", "--netlist", str(NETLIST),
                             "--placement", str(PLACEMENT)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "| xmain bottom quad | xmain.xmb2 | 4.00 | centre gap | 0.70 to xmb1 |" in result.stdout
