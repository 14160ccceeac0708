"""Model 2LO leakage tests."""

import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from nuklo import leakage, model
from nuklo.deck import DeckError
from nuklo.record import RecordError, read_record
from synthetic import ROOT, time_axis, tone, write_record

CASES = ROOT / "tests" / "cases"
LO2 = 2 * model.F_LO
SPAN = 250e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


BENCH = load_bench()


# A quad of four gates, the Q pair lagging I by 90 + error degrees
def quad(error_deg=0.0, amplitude=0.3, q_scale=1.0, level=1.1):
    lag = np.radians([0.0, 90.0 + error_deg, 180.0, 270.0 + error_deg])
    scale = np.array([1.0, q_scale, 1.0, q_scale])
    return np.full(4, level), amplitude * scale * np.exp(-1j * lag)


# Stand-in for the bottom quads: SP follows the highest gate
def follower_residue(levels, fundamentals, count=64):
    gates = model.gate_levels(levels, fundamentals, count)
    return model.second_harmonic(gates.max(axis=1) - 0.6)


# Record with long vector names, which write_record would run together
def write_gates(path, time, columns):
    header = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.12e", header=header, comments="")
    return path


# LO at the gates

def test_phasor_known_answer():
    time = time_axis(SPAN, 12500, rows=12500)
    waveform = 0.7 + tone(time, model.F_LO, 0.3, math.radians(40)) + tone(time, LO2, 0.01, 1.0)
    value = model.phasor_at(time, waveform, model.F_LO)
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert math.degrees(np.angle(value)) == pytest.approx(40.0, abs=1e-4)
    assert model.phasor_at(time, waveform, LO2) == pytest.approx(0.01 * np.exp(1j), rel=1e-6)


def test_phasor_off_a_whole_period_fails():
    time = time_axis(SPAN, 12500, rows=12500)
    with pytest.raises(model.ModelError, match="not a whole number"):
        model.phasor_at(time, np.zeros_like(time), 1.23e9)
    with pytest.raises(model.ModelError):
        model.phasor_at(time, np.zeros(10), model.F_LO)


def test_quarter_positions_in_any_order():
    _, fundamentals = quad(3.0)
    order = [2, 0, 3, 1]
    assert list(model.quarter_positions(fundamentals[order])) == [0, 2, 1, 3]


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_quadrature_error_sign(error):
    _, fundamentals = quad(error)
    phase_deg, amplitude_db = model.quadrature_errors(fundamentals, [0, 1, 2, 3])
    assert phase_deg == pytest.approx(error, abs=1e-9)
    assert amplitude_db == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("q_scale, expected", [(0.5, 6.0206), (2.0, -6.0206)])
def test_amplitude_error_sign(q_scale, expected):
    _, fundamentals = quad(q_scale=q_scale)
    assert model.quadrature_errors(fundamentals, [0, 1, 2, 3])[1] == pytest.approx(expected, abs=1e-4)


def test_quad_without_every_quarter_fails():
    _, fundamentals = quad()
    with pytest.raises(model.ModelError, match="not one at each"):
        model.quadrature_errors(fundamentals, [0, 1, 1, 3])


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_quad_in_either_order(first, second):
    levels = np.concatenate([quad(first, q_scale=1.1)[0], quad(second, q_scale=0.8)[0]])
    fundamentals = np.concatenate([quad(first, q_scale=1.1)[1], quad(second, q_scale=0.8)[1]])
    errors = model.lo_errors(levels, fundamentals, [range(4), range(4, 8)])
    assert errors.worst_quadrature_deg == pytest.approx(3.0)
    assert errors.worst_amplitude_db == pytest.approx(-20 * math.log10(0.8))
    assert errors.quadrature_deg == pytest.approx([first, second])


def test_exact_quadrature_known_answer():
    levels, fundamentals = quad(4.0, amplitude=0.3, q_scale=0.9, level=1.0)
    levels = levels + np.array([0.0, 0.02, 0.0, 0.02])
    exact_levels, exact = model.exact_quadrature(levels, fundamentals, [0, 1, 2, 3])
    assert exact_levels == pytest.approx(np.full(4, 1.01))
    common = (0.3 + 0.27 * np.exp(-1j * math.radians(4.0))) / 2
    assert exact[0] == pytest.approx(common)
    steps = np.degrees(np.angle(exact[1:] / exact[:-1]))
    assert steps == pytest.approx([-90.0, -90.0, -90.0])


def test_lo_errors_with_a_gate_left_out_fails():
    levels, fundamentals = quad()
    with pytest.raises(model.ModelError, match="every gate exactly once"):
        model.lo_errors(np.append(levels, 1.0), np.append(fundamentals, 0.3), [range(4)])


# Residue that the cores leave

def test_exact_quadrature_leaves_no_residue():
    levels, fundamentals = quad(2.0)
    errors = model.lo_errors(levels, fundamentals, [range(4)])
    assert abs(follower_residue(errors.exact_levels, errors.exact_fundamentals)) < 1e-12
    assert abs(follower_residue(levels, fundamentals)) > 1e-4


def test_residue_is_linear_in_the_quadrature_error():
    one = follower_residue(*quad(0.5))
    two = follower_residue(*quad(1.0))
    opposite = follower_residue(*quad(-0.5))
    assert abs(two) / abs(one) == pytest.approx(2.0, rel=0.01)

    # The error's sign flips the residue, apart from a small part even in the error
    assert abs(opposite) == pytest.approx(abs(one), rel=0.01)
    assert abs(one + opposite) < 0.02 * abs(one - opposite)


def test_second_harmonic_known_answer():
    phi = 2 * np.pi * np.arange(16) / 16
    values = 0.4 + 1e-3 * np.cos(2 * phi + 0.6) + 2e-3 * np.cos(4 * phi)
    assert model.second_harmonic(values) == pytest.approx(1e-3 * np.exp(0.6j))


def test_node_residue_known_answer():
    # The DC impedance sets the cores' current and the 2LO impedance the voltage
    current_to_volts = np.array([[10.0, 5.0], [0.0, 10.0]])
    residue = model.node_residue([1e-3, 1e-3], current_to_volts, [[100.0, 0.0], [0.0, 50.0]])
    assert residue == pytest.approx([2e-4, 2e-4])
    assert model.node_residue([1.2e-3, 1.2e-3], [[40, 10], [10, 40]], [[100, 20], [20, 100]]) == pytest.approx(
        [5e-4, 5e-4])


def test_common_and_differential_known_answer():
    assert model.common_and_differential((3e-3, 1e-3)) == pytest.approx((2e-3, 2e-3))
    assert model.common_and_differential((1e-3, 3e-3)) == pytest.approx((2e-3, -2e-3))


# Power into the two halves of the RF source

def test_injected_2lo_known_power():
    # 1 mV common-mode and 0.5 mV differential at SP and SN, through 0.04 and 0.02 per volt
    pins = model.pin_voltages(1e-3, 0.5e-3, (0.04, 0.04), (0.02, -0.02))
    assert pins == pytest.approx([50e-6, 30e-6])
    assert model.source_power(pins) == pytest.approx(3.4e-11, rel=1e-9)
    assert model.isolation_db(1e-3 * 10 ** 0.3, model.source_power(pins)) == pytest.approx(77.69, abs=0.01)


def test_common_mode_alone_counts_in_both_halves():
    pins = model.pin_voltages(1e-3, 0.0, (0.04, 0.04), (0.02, -0.02))
    assert model.source_power(pins) == pytest.approx(2 * (40e-6) ** 2 / 100, rel=1e-9)


def test_source_power_matches_the_leakage_bench(tmp_path):
    # The bench reads the same two pin voltages from a record
    samples = 4096
    time = time_axis(leakage.SPAN, samples)
    columns = {name: np.zeros_like(time) for name in leakage.COLUMNS}
    columns["v(rfp)"] = tone(time, LO2, 50e-6, 0.3)
    columns["v(rfn)"] = tone(time, LO2, 30e-6, 2.0)
    record = read_record(write_record(tmp_path / "leakage.txt", time, columns), leakage.SPAN, leakage.COLUMNS)
    bench_watts = leakage.rf_source_power(record, [100])
    assert model.source_power([50e-6 * np.exp(0.3j), 30e-6 * np.exp(2j)]) == pytest.approx(bench_watts, rel=1e-6)


def test_available_power_known_answer():
    open_circuit = math.sqrt(8 * 50 * 1e-3 * 10 ** 0.3)
    assert model.available_power(open_circuit * np.exp(0.4j)) == pytest.approx(1e-3 * 10 ** 0.3)


def test_isolation_without_power_fails():
    with pytest.raises(model.ModelError):
        model.isolation_db(1e-3, 0.0)


# Direct coupling of the 2.44 GHz pair

def near_far(near, far, skew=0.0, lo=0.45):
    couplings = [(near + skew / 2, lo, 0), (far + skew / 2, lo, 1), (far - skew / 2, -lo, 0),
                 (near - skew / 2, -lo, 1)]
    return model.coupled_pin_voltages(couplings, np.diag([50.0, 50.0]), LO2)


def test_near_far_known_answer():
    pins = near_far(5e-15, 1e-15)
    expected = 2 * np.pi * LO2 * 4e-15 * 0.45 * 50
    assert pins == pytest.approx([1j * expected, -1j * expected])
    assert model.source_power(pins) == pytest.approx(expected ** 2 / 50)


@pytest.mark.parametrize("near, far, sign", [(5e-15, 1e-15, 1.0), (1e-15, 5e-15, -1.0)])
def test_near_far_sign(near, far, sign):
    pins = near_far(near, far)
    common, differential = model.common_and_differential(pins)
    assert abs(common) < 1e-12
    assert np.sign(differential.imag) == sign


def test_skew_is_common_mode():
    pins = near_far(0.3e-15, 0.3e-15, skew=4e-15)
    common, differential = model.common_and_differential(pins)
    assert abs(differential) < 1e-12
    assert abs(common) == pytest.approx(2 * np.pi * LO2 * 4e-15 * 0.45 * 50)


# Coupling capacitors from the top cell and the deck

def test_coupling_from_cell_and_deck():
    couplings = BENCH.coupling_capacitors("coupled", CASES / "coupling_deck.sp", cell=CASES / "coupling_cell.spice")
    assert [(net, pin) for _, net, pin in couplings] == [("lop", 0), ("lon", 0), ("xdut.ck", 1)]
    assert [farads for farads, _, _ in couplings] == pytest.approx([0.5e-15, 0.5e-15, 100e-18], rel=1e-9, abs=0)


def test_coupling_case_overrides_the_deck():
    couplings = BENCH.coupling_capacitors("coupled", CASES / "coupling_deck.sp", {"c_skew": 2e-15},
                                          cell=CASES / "coupling_cell.spice")
    assert [farads for farads, _, _ in couplings] == pytest.approx([1.5e-15, -0.5e-15, 100e-18], rel=1e-9, abs=0)


def test_coupling_case_with_a_misspelt_name_fails():
    with pytest.raises(DeckError, match="do not use c_skwe"):
        BENCH.coupling_capacitors("coupled", CASES / "coupling_deck.sp", {"c_skwe": 2e-15},
                                  cell=CASES / "coupling_cell.spice")


@pytest.mark.parametrize("deck, reason", [("coupling_deck_unknown.sp", "no .param c_far"),
                                          ("coupling_deck_twice.sp", "more than once")])
def test_garbled_coupling_deck_fails(deck, reason):
    with pytest.raises(DeckError, match=reason):
        BENCH.coupling_capacitors("coupled", CASES / deck, cell=CASES / "coupling_cell.spice")


def test_divide_by_two_cell_and_sweep_cases():
    nominal = BENCH.coupling_capacitors("nuklo_divlo", ROOT / "benches/conversion_divlo.sp")
    assert len(nominal) == 8
    assert {net for _, net, _ in nominal} == {"lop", "lon", "xdut.ckp", "xdut.ckn"}
    sweep_deck, cases = BENCH.COUPLING_CASES["nuklo_divlo"]
    case = {(net, pin): farads for farads, net, pin in
            BENCH.coupling_capacitors("nuklo_divlo", ROOT / sweep_deck, cases["near_far"])}
    assert case[("lop", 0)] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert case[("lon", 1)] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert case[("lop", 1)] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert BENCH.coupling_capacitors("nuklo", ROOT / "benches/conversion.sp") == []


# Records and raw files of the model's decks

def test_frozen_raw_without_a_vector_fails(tmp_path):
    shutil.copy(CASES / "raw" / "ac.txt", tmp_path / "node0_0.raw")
    with pytest.raises(BENCH.BenchError, match="no plot or vector"):
        BENCH.read_frozen(tmp_path, "node0", ("v(xdut.sp)",), 1)


def test_frozen_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        BENCH.read_frozen(tmp_path, "node0", ("v(out)",), 1)
    shutil.copy(CASES / "raw" / "garbled.txt", tmp_path / "node0_0.raw")
    with pytest.raises(RecordError):
        BENCH.read_frozen(tmp_path, "node0", ("v(out)",), 1)


def test_gate_record_without_a_gate_fails(tmp_path):
    time = time_axis(SPAN, 1000, start=50e-9, rows=1000)
    columns = {f"v(xdut.xmix.{gate})": np.zeros_like(time) for gate in BENCH.GATES[:-1]}
    write_gates(tmp_path / "gates.txt", time, columns)
    with pytest.raises(RecordError, match="missing column"):
        BENCH.lo_gates(tmp_path)


def test_gate_record_known_answer(tmp_path):
    time = time_axis(SPAN, 5000, start=50e-9, rows=5000)
    lag = {"gtp": 0, "gbp": 1, "gtn": 2, "gbn": 3}
    columns = {}
    for gate in BENCH.GATES:
        quarter = (lag[gate[-3:]] + (1 if gate.startswith("xcomp") else 0)) % 4
        columns[f"v(xdut.xmix.{gate})"] = 1.2 + tone(time, model.F_LO, 0.2, -quarter * np.pi / 2)
    write_gates(tmp_path / "gates.txt", time, columns)
    levels, fundamentals = BENCH.lo_gates(tmp_path)
    assert levels == pytest.approx(np.full(8, 1.2))
    errors = model.lo_errors(levels, fundamentals, [members for _, members in BENCH.QUADS])
    assert errors.worst_quadrature_deg == pytest.approx(0.0, abs=1e-6)
    assert errors.worst_gate_deg == pytest.approx(0.0, abs=1e-6)


def test_phase_and_amplitude_errors_alone():
    levels, fundamentals = quad(2.0, q_scale=0.9)
    errors = model.lo_errors(levels + np.array([0.0, 0.01, 0.0, 0.01]), fundamentals, [range(4)])
    (phase_levels, phase_alone), (amplitude_levels, amplitude_alone) = model.phase_and_amplitude_alone(
        errors, fundamentals)
    assert phase_levels == pytest.approx(np.full(4, 1.105))
    assert amplitude_levels == pytest.approx(np.full(4, 1.105))
    assert model.quadrature_errors(phase_alone, [0, 1, 2, 3]) == pytest.approx((2.0, 0.0), abs=1e-9)
    assert model.quadrature_errors(amplitude_alone, [0, 1, 2, 3]) == pytest.approx(
        (0.0, -20 * math.log10(0.9)), abs=1e-9)


@pytest.mark.parametrize("top", ["nuklo", "nuklo_divlo"])
def test_conversion_deck_records_the_lo_and_the_coupled_nets(top):
    nets = [net for _, net, _ in BENCH.coupling_capacitors(top, ROOT / BENCH.VARIANTS[top])]
    deck = BENCH.leakage_conversion_deck("header.spice", "cells.spice", top, nets)
    written = [line for line in deck.splitlines() if line.startswith("wrdata lo.txt ")]
    assert len(written) == 1
    expected = ["v(losp)", "v(losn)"] + (["v(lop)", "v(lon)", "v(xdut.ckp)", "v(xdut.ckn)"] if nets else [])
    assert written[0].split()[2:] == expected
    for command in ("save", "linearize"):
        line = next(line for line in deck.splitlines() if line.startswith(command + " "))
        assert set(expected) <= set(line.split())


def test_conversion_deck_without_its_lo_source_fails(monkeypatch):
    monkeypatch.setattr(BENCH, "conversion_deck", lambda *arguments: "title\nvlop lop 0 0\nsave v(rfp)\n")
    with pytest.raises(BENCH.BenchError, match="losp and losn"):
        BENCH.leakage_conversion_deck("header.spice", "cells.spice", "nuklo", [])


# Coupling sweep from a model run's terms

def sweep(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "studies" / "model_coupling.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_coupling_sweep_known_answer():
    result = sweep(CASES / "model_leakage.json", "--at", "c_near=5e-15", "--at", "c_far=1e-15")
    assert result.returncode == 0, result.stderr
    coupled = 2 * np.pi * LO2 * 4e-15 * 0.45 * 50
    watts = 2 * ((40e-6) ** 2 + coupled ** 2) / 100
    expected = 10 * math.log10(1e-3 * 10 ** 0.3 / watts)
    printed = float(result.stdout.strip().splitlines()[-1].split("=")[-1])
    assert printed == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("case, arguments", [("model_leakage_no_pins.json", ["--at", "c_near=5e-15"]),
                                             ("model_leakage.json", ["--at", "c_neer=5e-15"]),
                                             ("model_leakage.json", ["--at", "c_near=five"]),
                                             ("missing.json", ["--at", "c_near=5e-15"])])
def test_coupling_sweep_garbled_input_fails(case, arguments):
    result = sweep(CASES / case, *arguments)
    assert result.returncode != 0
    assert "model_coupling:" in result.stderr
