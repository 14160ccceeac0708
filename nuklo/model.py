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

NOISE_SUM_TOLERANCE = 1e-4   # relative; ngspice writes 16 digits


def split_noise(plot, include=None, exclude=None):
    """Sum squared output densities by device, split into the source and the rest.

    ngspice names a resistor's density onoise_<device> (rrfp, r.xdut.xmix.x79.x0.r0)
    with parts _thermal and _1overf, and a transistor's onoise.<device>
    (m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8) with parts .id, .1overf, .rd and more.
    Each device counts once, by its total. Every total's parts must add up to it,
    and all totals to onoise_spectrum. A prefix matches the path after the device
    letter.
    """
    if "onoise_spectrum" not in plot:
        raise ModelError("the plot has no onoise_spectrum")
    totals = {}
    parts = {}
    for name, values in plot.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if not name.startswith(("onoise_", "onoise.")):
            raise ModelError(f"vector {name} is not an output noise density")
        density = float(np.real(values[0])) ** 2
        for separator in "._":
            base, found, part = name.rpartition(separator)
            if found and base in plot and base not in ("onoise", "onoise_spectrum"):
                parts.setdefault(base, []).append((part, density))
                break
        else:
            totals[name] = density

    # Each device's parts add up to its total, and a resistor makes thermal noise
    for base, its_parts in parts.items():
        if base not in totals:
            raise ModelError(f"{base} is a part of another device's noise, not a device")
        device = base[len("onoise_"):]
        if device.startswith("r") and not any(part == "thermal" and density > 0
                                              for part, density in its_parts):
            raise ModelError(f"resistor {device} makes no thermal noise")
        summed = sum(density for _, density in its_parts)
        if abs(summed - totals[base]) > NOISE_SUM_TOLERANCE * totals[base]:
            raise ModelError(f"the parts of {device} add up to {summed:.4g} V^2/Hz, "
                             f"not its total {totals[base]:.4g}")

    # All devices add up to ngspice's output noise
    spectrum = float(np.real(plot["onoise_spectrum"][0])) ** 2
    summed = sum(totals.values())
    if abs(summed - spectrum) > NOISE_SUM_TOLERANCE * spectrum:
        raise ModelError(f"the devices add up to {summed:.4g} V^2/Hz, not ngspice's total {spectrum:.4g}")

    source = 0.0
    devices = 0.0
    seen = 0
    for name, density in totals.items():
        device = name[len("onoise_"):]
        path = device.split(".", 1)[1] if "." in device else device
        if include is not None and not path.startswith(tuple(include)):
            continue
        if exclude is not None and path.startswith(tuple(exclude)):
            continue
        seen += 1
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
        "source_noise_share": rf_source * transfer / total,
        "load_noise_share": load_noise / total,
        "follower_noise_share": (if_devices - load_noise) / total,
        "source_noise_check": source_check,
        "reverse_db": 20 * np.log10(abs(np.mean([phase.reverse for phase in phases]))),
    }


# 2LO leakage

LO_SOURCE_OHM = 50.0
RF_HALF_OHM = 50.0


def phasor_at(time, waveform, frequency):
    """Peak phasor of a waveform at one frequency, against the record's own time axis."""
    time = np.asarray(time, dtype=float)
    waveform = np.asarray(waveform, dtype=float)
    if waveform.shape != time.shape or time.size < 3:
        raise ModelError("waveform and time differ in length or hold too few samples")
    periods = frequency * (time[-1] - time[0]) * time.size / (time.size - 1)
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelError(f"the record holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number")
    return 2 * np.mean(waveform * np.exp(-2j * np.pi * frequency * time))


def quarter_positions(fundamentals):
    """Quarter periods by which each gate lags the first one, from its fundamental."""
    fundamentals = np.asarray(fundamentals, dtype=complex)
    if np.any(np.abs(fundamentals) == 0):
        raise ModelError("a gate has no LO fundamental")
    lag = -np.angle(fundamentals / fundamentals[0]) / (np.pi / 2)
    return np.mod(np.round(lag), 4).astype(int)


def quadrature_errors(fundamentals, positions):
    """Quadrature error (degrees) and I/Q amplitude error (dB) of a group with one gate per quarter.

    I is the quarter-0 gate minus the quarter-2 gate, Q the quarter-1 gate minus the quarter-3 gate,
    and Q lags I by 90 degrees when the LO is exact.
    """
    fundamentals = np.asarray(fundamentals, dtype=complex)
    positions = np.asarray(positions)
    if sorted(positions.tolist()) != [0, 1, 2, 3]:
        raise ModelError(f"the gates sit at quarters {positions.tolist()}, not one at each")
    at = {position: fundamentals[index] for index, position in enumerate(positions)}
    in_phase = at[0] - at[2]
    quadrature = at[1] - at[3]
    phase_deg = np.degrees(np.angle(in_phase / quadrature)) - 90
    return phase_deg, 20 * np.log10(abs(in_phase) / abs(quadrature))


def exact_quadrature(levels, fundamentals, positions):
    """The same gates at their group's mean level and amplitude, on an exact quarter-period grid."""
    fundamentals = np.asarray(fundamentals, dtype=complex)
    shift = np.exp(1j * np.pi / 2 * np.asarray(positions))
    common = np.mean(fundamentals * shift)
    return np.full(fundamentals.size, np.mean(levels)), common / shift


@dataclass
class LoErrors:
    """Errors of the LO at the switch gates, one quad of four gates at a time."""

    quadrature_deg: list       # per quad
    amplitude_db: list         # per quad, I over Q
    gate_deg: np.ndarray       # per gate, from the exact grid
    exact_levels: np.ndarray
    exact_fundamentals: np.ndarray

    @property
    def worst_quadrature_deg(self):
        return max(abs(value) for value in self.quadrature_deg)

    @property
    def worst_amplitude_db(self):
        return max(abs(value) for value in self.amplitude_db)

    @property
    def worst_gate_deg(self):
        return float(np.max(np.abs(self.gate_deg)))


def lo_errors(levels, fundamentals, quads):
    """Quadrature and amplitude error of each quad, and every gate again at exact quadrature."""
    levels = np.asarray(levels, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)
    if levels.shape != fundamentals.shape:
        raise ModelError("levels and fundamentals differ in length")
    exact_levels = levels.copy()
    exact_fundamentals = fundamentals.copy()
    quadrature = []
    amplitude = []
    for members in quads:
        members = list(members)
        positions = quarter_positions(fundamentals[members])
        phase_deg, amplitude_db = quadrature_errors(fundamentals[members], positions)
        quadrature.append(phase_deg)
        amplitude.append(amplitude_db)
        exact_levels[members], exact_fundamentals[members] = exact_quadrature(
            levels[members], fundamentals[members], positions)
    if sorted(index for members in quads for index in members) != list(range(levels.size)):
        raise ModelError("the quads do not hold every gate exactly once")
    gate_deg = np.degrees(np.angle(fundamentals / exact_fundamentals))
    return LoErrors(quadrature, amplitude, gate_deg, exact_levels, exact_fundamentals)


def phase_and_amplitude_alone(errors, fundamentals):
    """The gates at exact levels with only their phase errors, and with only their amplitude errors."""
    fundamentals = np.asarray(fundamentals, dtype=complex)
    exact = errors.exact_fundamentals
    phase_alone = np.abs(exact) * np.exp(1j * np.angle(fundamentals))
    amplitude_alone = np.abs(fundamentals) * np.exp(1j * np.angle(exact))
    return (errors.exact_levels, phase_alone), (errors.exact_levels, amplitude_alone)


def gate_levels(levels, fundamentals, count):
    """Gate voltages at count equally spaced LO phases from each gate's level and fundamental."""
    phi = 2 * np.pi * np.arange(count) / count
    return np.asarray(levels, dtype=float) + np.real(np.outer(np.exp(1j * phi), fundamentals))


def second_harmonic(values):
    """Peak 2LO phasor of a quantity sampled at equally spaced LO phases."""
    return 2 * harmonic(values, 2)


def node_residue(quasi_static, impedance_lo2, impedance_dc):
    """2LO at SP and SN from the quasi-static residue.

    The cores drive the two nodes as a Norton source. The frozen operating points give its
    response through the DC impedance, so the current is Z(0)^-1 v_qs, and the nodes carry
    Z(2LO) times that current at 2LO, where their own capacitance shunts it.
    """
    current = np.linalg.solve(np.asarray(impedance_dc, dtype=complex), np.asarray(quasi_static, dtype=complex))
    return np.asarray(impedance_lo2, dtype=complex) @ current


def common_and_differential(pair):
    """Common-mode part (mean) and differential part (P minus N) of a pair."""
    positive, negative = pair
    return (positive + negative) / 2, positive - negative


def pin_voltages(common, differential, common_path, differential_path):
    """RF pin voltages from SP/SN parts through the reverse paths.

    common_path holds the two pins' voltages per volt on SP and SN together, differential_path
    per volt of SP minus SN.
    """
    common_path = np.asarray(common_path, dtype=complex)
    differential_path = np.asarray(differential_path, dtype=complex)
    return common * common_path + differential * differential_path


def coupled_pin_voltages(couplings, pin_impedance, frequency):
    """RF pin voltages driven through small capacitors from nets of known phasor.

    couplings lists (farads, net phasor, pin index). Each capacitor is far above the pins'
    impedance, so it injects j w C V, and pin_impedance is the pins' 2x2 impedance matrix.
    """
    current = np.zeros(2, dtype=complex)
    for farads, phasor, pin in couplings:
        current[pin] += 2j * np.pi * frequency * farads * phasor
    return np.asarray(pin_impedance, dtype=complex) @ current


def source_power(voltages, half_ohm=RF_HALF_OHM):
    """Power delivered into both halves of the RF source, whose EMF is zero at 2LO."""
    return float(np.sum(np.abs(np.asarray(voltages, dtype=complex)) ** 2) / (2 * half_ohm))


def available_power(open_circuit, source_ohm=LO_SOURCE_OHM):
    """Available power of a differential source from its open-circuit peak phasor."""
    return abs(open_circuit) ** 2 / (8 * source_ohm)


def isolation_db(available, delivered):
    if available <= 0 or delivered <= 0:
        raise ModelError(f"isolation of {available:.3g} W over {delivered:.3g} W is undefined")
    return 10 * np.log10(available / delivered)
