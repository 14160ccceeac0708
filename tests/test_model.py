"""Model equation and raw file tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from nuklo import model
from nuklo.rawfile import read_raw
from nuklo.record import RecordError

CASES = Path(__file__).parent / "cases" / "raw"
KT0 = model.BOLTZMANN * model.T0_KELVIN
T0_CELSIUS = model.T0_KELVIN - 273.15


# Raw files

def test_raw_ac_known_answer():
    plot = read_raw(CASES / "ac.txt")["AC Analysis"]
    assert plot["frequency"][1].real == pytest.approx(1e6)
    assert plot["v(out)"][0] == pytest.approx(0.75 - 0.25j)
    assert plot["i(vin)"][1] == pytest.approx(-5e-4 + 5e-4j)


def test_raw_real_with_blank_lines():
    plot = read_raw(CASES / "dc.txt")["DC transfer characteristic"]
    assert list(plot["v(v-sweep)"]) == pytest.approx([-0.1, 0.0, 0.1])
    assert list(plot["i(vclp)"]) == pytest.approx([-2e-3, 0.0, 2e-3])


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "bad_header.txt", "empty.txt",
                                  "missing.txt"])
def test_raw_bad_file_fails(name):
    with pytest.raises(RecordError):
        read_raw(CASES / name)


# LO phases

def test_fold_phases_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    sine = np.sin(2 * np.pi * model.F_LO * time)
    levels = model.fold_phases(time, [sine, -2 * sine], model.F_LO, 16)
    assert levels.shape == (16, 2)
    assert levels[4, 0] == pytest.approx(1.0, abs=0.01)
    assert levels[12, 0] == pytest.approx(-1.0, abs=0.01)
    assert levels[0, 0] == pytest.approx(0.0, abs=0.01)
    assert levels[4, 1] == pytest.approx(-2.0, abs=0.02)


def test_fold_phases_short_record_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(model.ModelError):
        model.fold_phases(time, [np.zeros_like(time)], model.F_LO, 16)


def test_harmonic_sidebands():
    phi = 2 * np.pi * np.arange(16) / 16
    assert model.harmonic(np.exp(2j * phi), 2) == pytest.approx(1.0)
    assert abs(model.harmonic(np.exp(2j * phi), -2)) == pytest.approx(0.0, abs=1e-12)
    assert model.harmonic(np.cos(2 * phi), -2) == pytest.approx(0.5)


# Transconductor

def test_polynomial_terms_known_answer():
    volts = np.linspace(-0.3, 0.3, 121)
    amperes = 1e-3 + 2e-2 * volts + 5e-3 * volts ** 2 - 3e-2 * volts ** 3
    a1, a2, a3 = model.polynomial_terms(volts, amperes)
    assert a1 == pytest.approx(2e-2, rel=1e-6)
    assert a2 == pytest.approx(5e-3, rel=1e-6)
    assert a3 == pytest.approx(-3e-2, rel=1e-6)


def test_polynomial_needs_both_sides():
    volts = np.linspace(0.0, 0.3, 50)
    with pytest.raises(model.ModelError):
        model.polynomial_terms(volts, volts)


def test_iip3_known_answer():
    # Gate amplitude 4/3 V behind a unity input network: (4/3)^2 / 800 W
    assert model.iip3_dbm(1.0, -0.75, 1.0) == pytest.approx(3.468, abs=0.001)
    assert model.iip3_dbm(1.0, -0.75, 0.5) == pytest.approx(3.468 + 6.021, abs=0.001)


# Noise groups

def noise_plot(thermal=2e-9, spectrum=math.sqrt(14) * 1e-9):
    # Names as ngspice writes them: a resistor's total and parts joined by '_',
    # a transistor's by '.'
    return {
        "frequency": np.array([12e6]),
        "inoise_spectrum": np.array([1e-9]),
        "onoise_spectrum": np.array([spectrum]),
        "onoise_rrfp": np.array([1e-9]),
        "onoise_rrfp_1overf": np.array([0.0]),
        "onoise_rrfp_thermal": np.array([1e-9]),
        "onoise_r.xdut.xmix.x79.x0.r0": np.array([2e-9]),
        "onoise_r.xdut.xmix.x79.x0.r0_1overf": np.array([0.0]),
        "onoise_r.xdut.xmix.x79.x0.r0_thermal": np.array([thermal]),
        "onoise.m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8": np.array([3e-9]),
        "onoise.m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8.id": np.array([math.sqrt(8) * 1e-9]),
        "onoise.m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8.1overf": np.array([1e-9]),
    }


def test_split_noise_groups():
    every = model.split_noise(noise_plot())
    assert every["source"] == pytest.approx(1e-18, rel=1e-9, abs=0)
    assert every["devices"] == pytest.approx(13e-18, rel=1e-9, abs=0)
    loads = model.split_noise(noise_plot(), include=["xdut.xmix.x79."])
    assert loads["devices"] == pytest.approx(4e-18, rel=1e-9, abs=0)
    assert loads["source"] == 0
    rest = model.split_noise(noise_plot(), exclude=["xdut.xbuf."])
    assert rest["devices"] == pytest.approx(4e-18, rel=1e-9, abs=0)
    buffer = model.split_noise(noise_plot(), include=["xdut.xbuf."])
    assert buffer["devices"] == pytest.approx(9e-18, rel=1e-9, abs=0)


def test_resistor_without_thermal_noise_fails():
    with pytest.raises(model.ModelError):
        model.split_noise(noise_plot(thermal=0.0))


def test_split_noise_without_devices_fails():
    with pytest.raises(model.ModelError):
        model.split_noise({"onoise_spectrum": np.array([1e-9])})


def test_split_noise_against_another_total_fails():
    # A device left out or counted twice no longer adds up to ngspice's total
    with pytest.raises(model.ModelError):
        model.split_noise(noise_plot(spectrum=math.sqrt(5) * 1e-9))
    with pytest.raises(model.ModelError):
        model.split_noise(noise_plot(spectrum=math.sqrt(23) * 1e-9))


def test_split_noise_without_total_fails():
    plot = noise_plot()
    del plot["onoise_spectrum"]
    with pytest.raises(model.ModelError):
        model.split_noise(plot)


def test_split_noise_with_parts_over_their_device_fails():
    plot = noise_plot()
    plot["onoise.m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8.rd"] = np.array([1e-9])
    with pytest.raises(model.ModelError):
        model.split_noise(plot)


def test_split_noise_with_a_foreign_vector_fails():
    plot = noise_plot()
    plot["v(out)"] = np.array([1e-9])
    with pytest.raises(model.ModelError):
        model.split_noise(plot)


# Composition

def phases(device_density=0.0, scale=1.0, load_density=0.0, follower_density=0.0):
    result = []
    for index in range(16):
        phi = 2 * np.pi * index / 16
        efficiency = scale * math.cos(2 * phi)
        through = 0.01 * efficiency
        source = 4 * KT0 * model.SOURCE_OHM * abs(through) ** 2
        result.append(model.Phase(
            gm_siemens=0.01, gate_per_pin=1.0, efficiency=efficiency, load_ohm=1000.0,
            follower_gain=1.0, through_per_emf=through, pin_per_emf=1.0, reverse=0.1,
            rf_noise={"source": source, "devices": device_density},
            if_noise={"source": 0.0, "devices": load_density + follower_density},
            load_noise={"source": 0.0, "devices": load_density}))
    return result


def test_compose_gain_known_answer():
    # 10 mS, half of the cosine in the upper sideband, 1 kohm
    figures = model.compose(phases(), temp_c=T0_CELSIUS)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-6)
    assert figures["direct_gain_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-6)
    assert figures["commutation"] == pytest.approx(0.5)
    assert figures["reverse_db"] == pytest.approx(-20.0)


def test_compose_noise_known_answer():
    # The source alone folds in as much as the two sidebands carry
    assert model.compose(phases(), temp_c=T0_CELSIUS)["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)

    # Devices that add the source's own density double the output noise
    device = np.mean([phase.rf_noise["source"] for phase in phases()])
    assert model.compose(phases(device), temp_c=T0_CELSIUS)["nf_dsb_db"] == pytest.approx(
        10 * math.log10(2), abs=1e-9)


def test_compose_noise_shares_known_answer():
    # Output densities of 1 (source), 2 (RF-band devices), 3 (loads) and 4 (followers)
    source = np.mean([phase.rf_noise["source"] for phase in phases()])
    transfer = 1000.0 ** 2
    figures = model.compose(phases(2 * source, load_density=3 * source * transfer,
                                   follower_density=4 * source * transfer), temp_c=T0_CELSIUS)
    assert figures["source_noise_share"] == pytest.approx(0.1, rel=1e-9)
    assert figures["rf_noise_share"] == pytest.approx(0.2, rel=1e-9)
    assert figures["load_noise_share"] == pytest.approx(0.3, rel=1e-9)
    assert figures["follower_noise_share"] == pytest.approx(0.4, rel=1e-9)
    assert figures["nf_dsb_db"] == pytest.approx(10.0, abs=1e-9)


def test_compose_too_few_phases_fails():
    with pytest.raises(model.ModelError):
        model.compose(phases()[:4])
