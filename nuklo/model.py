"""NUKLO behavioural model."""

from dataclasses import dataclass

import numpy as np

F_RF = 2.452e9
F_LO = 1.22e9
F_IF = 12e6
PHASES = 16
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class ModelError(Exception):
    pass


@dataclass
class Phase:
    """Small-signal view of the circuit with the LO frozen at one phase."""

    gm_siemens: complex        # differential current into held SP/SN per RF pin voltage
    gate_per_pin: complex      # input pair gate voltage per RF pin voltage
    efficiency: complex        # output current per current injected at SP/SN
    load_ohm: complex          # output voltage per current injected at the outputs, at the IF
    follower_gain: complex     # IF port voltage per output voltage
    through_per_emf: complex   # output current per RF source voltage, whole path
    pin_per_emf: complex       # RF pin voltage per RF source voltage
    reverse: complex           # RF pin voltage per SP/SN voltage, at 2LO
    rf_noise: dict             # RF-band output current densities (A^2/Hz) by group
    if_noise: dict             # IF-band output voltage densities (V^2/Hz) by group
    load_noise: dict           # the load resistors alone


# LO phases

def fold_phases(time, waveforms, frequency, count):
    """Average each waveform over the LO period into count phase bins, starting at phase 0."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 * count:
        raise ModelError(f"{time.size} samples are too few for {count} phases")
    cycles = (time[-1] - time[0]) * frequency
    if cycles < 2:
        raise ModelError(f"the record holds {cycles:.2f} LO periods, fewer than 2")
    position = np.mod(time * frequency * count + 0.5, count).astype(int)
    levels = np.zeros((count, len(waveforms)))
    for index, waveform in enumerate(waveforms):
        waveform = np.asarray(waveform, dtype=float)
        if waveform.shape != time.shape:
            raise ModelError("waveform and time differ in length")
        for phase in range(count):
            selected = waveform[position == phase]
            if selected.size == 0:
                raise ModelError(f"phase {phase} has no samples")
            levels[phase, index] = selected.mean()
    return levels


def harmonic(values, order):
    """Fourier coefficient exp(-j order phi) of a quantity sampled at equally spaced LO phases."""
    values = np.asarray(values, dtype=complex)
    phi = 2 * np.pi * np.arange(values.size) / values.size
    return np.mean(values * np.exp(-1j * order * phi))


# Transconductor polynomial

def polynomial_terms(volts, amperes, order=5):
    """Fit i = a1 v + a2 v^2 + a3 v^3 ... about v = 0 and return (a1, a2, a3)."""
    volts = np.asarray(volts, dtype=float)
    amperes = np.asarray(amperes, dtype=float)
    if volts.size <= order + 1:
        raise ModelError(f"{volts.size} points cannot fit order {order}")
    if not (volts.min() < 0 < volts.max()):
        raise ModelError("the sweep does not span zero")
    coefficients = np.polynomial.polynomial.polyfit(volts, amperes - np.interp(0, volts, amperes), order)
    return coefficients[1], coefficients[2], coefficients[3]


def iip3_dbm(a1, a3, gate_per_emf):
    """Input IP3 as available power per tone from the 100 ohm source."""
    if a3 == 0 or a1 == 0:
        raise ModelError("no third-order term")
    gate_amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    emf_amplitude = gate_amplitude / abs(gate_per_emf)
    return 10 * np.log10(emf_amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


# Noise groups

def split_noise(plot, include=None, exclude=None):
    """Sum squared output densities by device, split into the source and the rest.

    Device names follow ngspice (rrfp, m.xdut.xmix.xm5.msky130_fd_pr__nfet_01v8), and a
    prefix matches the path after the device letter.
    """
    source = 0.0
    devices = 0.0
    seen = 0
    keys = set(plot)
    for name, values in plot.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]

        # Skip the parts of a device, and check that resistors make thermal noise
        base, _, part = name.rpartition("_")
        if base in keys:
            if part == "thermal" and device.startswith("r") and float(np.real(values[0])) <= 0:
                raise ModelError(f"resistor {base[len('onoise_'):]} makes no thermal noise")
            continue
        path = device.split(".", 1)[1] if "." in device else device
        if include is not None and not path.startswith(tuple(include)):
            continue
        if exclude is not None and path.startswith(tuple(exclude)):
            continue
        seen += 1
        density = float(np.real(values[0])) ** 2
        if device in ("rrfp", "rrfn"):
            source += density
        else:
            devices += density
    if seen == 0:
        raise ModelError("no device noise in the plot")
    return {"source": source, "devices": devices}


# Composition

def compose(phases, temp_c=27.0):
    """Model figures from the frozen phases."""
    if len(phases) < 8:
        raise ModelError(f"{len(phases)} phases are too few")
    gm = np.mean([phase.gm_siemens for phase in phases])
    efficiency = np.array([phase.efficiency for phase in phases])
    upper = harmonic(efficiency, -2)
    lower = harmonic(efficiency, 2)
    peak = np.max(np.abs(efficiency))
    load = 1 / np.mean([1 / phase.load_ohm for phase in phases])
    follower = np.mean([phase.follower_gain for phase in phases])
    pin_per_emf = np.mean([phase.pin_per_emf for phase in phases])
    through = np.array([phase.through_per_emf / phase.pin_per_emf for phase in phases])

    gain = abs(gm) * peak * (abs(upper) / peak) * abs(load) * abs(follower)
    direct = abs(harmonic(through, -2)) * abs(load) * abs(follower)

    # Output noise at the IF, double sideband against the source at T0
    kelvin = temp_c + 273.15
    rf_devices = np.mean([phase.rf_noise["devices"] for phase in phases])
    rf_source = np.mean([phase.rf_noise["source"] for phase in phases]) * T0_KELVIN / kelvin
    if_devices = np.mean([phase.if_noise["devices"] for phase in phases])
    transfer = abs(load * follower) ** 2
    total = (rf_devices + rf_source) * transfer + if_devices
    emf_gm = abs(gm * pin_per_emf)
    signal = 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM * emf_gm ** 2 * (abs(upper) ** 2 + abs(lower) ** 2) * transfer
    if signal <= 0:
        raise ModelError("no source noise reaches the output")
    source_check = np.mean([phase.rf_noise["source"] / (4 * BOLTZMANN * kelvin * SOURCE_OHM
                                                         * abs(phase.through_per_emf) ** 2)
                            for phase in phases])
    load_noise = np.mean([phase.load_noise["devices"] for phase in phases])

    return {
        "gain_db": 20 * np.log10(gain),
        "direct_gain_db": 20 * np.log10(direct),
        "gm_ms": abs(gm) * 1e3,
        "current_efficiency": peak,
        "commutation": abs(upper) / peak,
        "load_ohm": abs(load),
        "follower_gain": abs(follower),
        "nf_dsb_db": 10 * np.log10(total / signal),
        "rf_noise_share": rf_devices * transfer / total,
        "load_noise_share": load_noise / total,
        "source_noise_check": source_check,
        "reverse_db": 20 * np.log10(abs(np.mean([phase.reverse for phase in phases]))),
    }
