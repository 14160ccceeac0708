"""Long records of the model with blockers."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from nuklo.model import F_IF, F_LO, F_RF, SOURCE_OHM
from nuklo.spectrum import db20

RATE = 16 * F_LO
DURATION = 20e-6
WANTED_DBM = -60.0


def amplitude(dbm):
    """Differential source voltage (peak) of a tone with this available power from 100 ohm."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def record(parameters, tones, iip2_dbm=None, duration=DURATION):
    """IF output of the model for tones given as (frequency, available dBm)."""
    time = np.arange(int(round(duration * RATE))) / RATE
    source = np.zeros_like(time)
    for frequency, dbm in tones:
        source += amplitude(dbm) * np.cos(2 * np.pi * frequency * time)

    # Transconductor and cores, as a cubic at the gates times the 2LO commutation
    gate = parameters["gate_per_emf"] * source
    drive = gate + parameters["cubic_ratio"] * gate ** 3
    gain = 10 ** (parameters["gain_db"] / 20) * parameters["pin_per_emf"] / parameters["gate_per_emf"]
    output = gain * 2 * np.cos(2 * np.pi * 2 * F_LO * time) * drive

    # Second order, scaled to the given IIP2
    if iip2_dbm is not None:
        output += gain * parameters["gate_per_emf"] / amplitude(iip2_dbm) * source ** 2
    return time, output


def tone(time, output, frequency):
    """Peak amplitude of one bin; every tone must sit on a bin of the record."""
    cycles = frequency * time.size / RATE
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{frequency / 1e6:.3f} MHz is not on a bin of the record")
    return abs(2 * np.mean(output * np.exp(-2j * np.pi * frequency * time)))


def input_referred_dbm(parameters, volts):
    """Available power of the wanted tone that would give this IF amplitude."""
    emf = volts / (10 ** (parameters["gain_db"] / 20) * parameters["pin_per_emf"])
    return 20 * np.log10(emf / amplitude(0.0))


def blocker_cases():
    cases = []
    for offset in (3e6, 10e6, 30e6):
        for level in (-40.0, -30.0, -20.0):
            cases.append(("single", offset, level))
    for offset in (5e6, 20e6):
        for level in (-45.0, -35.0):
            cases.append(("pair_im3", offset, level))
    for level in (-45.0, -35.0):
        cases.append(("pair_im2", 12e6, level))
    return cases


def main():
    parser = argparse.ArgumentParser(description="model records with blockers")
    parser.add_argument("parameters", help="model.json of a model bench run")
    parser.add_argument("--iip2-dbm", type=float, default=33.0)
    arguments = parser.parse_args()
    parameters = json.loads(Path(arguments.parameters).read_text())

    # Wanted tone alone
    wanted = [(F_RF, WANTED_DBM)]
    time, alone = record(parameters, wanted, arguments.iip2_dbm)
    reference = tone(time, alone, F_IF)
    print(f"corner {parameters['corner']}, model gain {parameters['gain_db']:.2f} dB, "
          f"wanted {WANTED_DBM:.0f} dBm at {F_RF / 1e9:.3f} GHz, IIP2 {arguments.iip2_dbm:.1f} dBm")
    print(f"{'case':10} {'offset MHz':>10} {'level dBm':>9} {'gain change dB':>14} {'product dBm':>11} "
          f"{'wanted/product dB':>17}")

    for kind, offset, level in blocker_cases():
        print(f"running {kind} {offset / 1e6:.0f} MHz {level:.0f} dBm", file=sys.stderr, flush=True)

        # Place the blockers so that their product lands on the wanted IF
        if kind == "single":
            blockers = [(F_RF + offset, level)]
        elif kind == "pair_im3":
            blockers = [(F_RF + offset, level), (F_RF + 2 * offset, level)]
        else:
            blockers = [(F_RF + 40e6, level), (F_RF + 40e6 + offset, level)]
        time, output = record(parameters, wanted + blockers, arguments.iip2_dbm)
        change = db20(tone(time, output, F_IF) / reference)

        # Read the product alone, without the wanted tone
        product = "-"
        ratio = "-"
        if kind != "single":
            time, output = record(parameters, blockers, arguments.iip2_dbm)
            volts = tone(time, output, F_IF)
            product = f"{input_referred_dbm(parameters, volts):11.1f}"
            ratio = f"{db20(reference / volts):17.1f}"
        print(f"{kind:10} {offset / 1e6:10.0f} {level:9.0f} {change:14.3f} {product:>11} {ratio:>17}")


if __name__ == "__main__":
    main()
