#!/usr/bin/env python3
"""Coupling sweep from the model's parameters."""

import argparse
import itertools
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import COUPLING_CASES, BenchError, coupling_capacitors
from nuklo import model
from nuklo.deck import DeckError


def complex_of(pair):
    return complex(pair[0], pair[1])


def main():
    parser = argparse.ArgumentParser(description="Isolation of the coupling sweep from a model run's model.json.")
    parser.add_argument("parameters", help="model.json of a model_divlo run")
    parser.add_argument("--top", default="nuklo_divlo", choices=sorted(COUPLING_CASES))
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                        help="a parameter of the leakage deck and its values, with commas between them")
    arguments = parser.parse_args()

    # Read the model's leakage terms
    try:
        leakage = json.loads(Path(arguments.parameters).read_text())["lo2_leakage"]
        residue = [complex_of(value) for value in leakage["sp_sn_lo2"]]
        common_path = [complex_of(value) for value in leakage["common_path"]]
        differential_path = [complex_of(value) for value in leakage["differential_path"]]
        phasors = {net: complex_of(value) for net, value in leakage["net_phasors"].items()}
        pin_impedance = [[complex_of(value) for value in row] for row in leakage["pin_impedance"]]
        available = leakage["available_lo_w"]
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise BenchError(f"{arguments.parameters}: no complete lo2_leakage terms ({error})") from None
    common, differential = model.common_and_differential(residue)
    cores = model.pin_voltages(common, differential, common_path, differential_path)
    print(f"model_coupling: cores alone {model.isolation_db(available, model.source_power(cores)):.2f} dB")

    # Evaluate every combination of the swept values
    sweep = []
    for text in arguments.at:
        name, _, values = text.partition("=")
        try:
            sweep.append([(name, float(value)) for value in values.split(",")])
        except ValueError:
            raise BenchError(f"--at {text} is not NAME=VALUE,VALUE") from None
    deck = ROOT / COUPLING_CASES[arguments.top][0]
    for case in itertools.product(*sweep):
        couplings = coupling_capacitors(arguments.top, deck, dict(case))
        missing = [net for _, net, _ in couplings if net not in phasors]
        if missing:
            raise BenchError(f"the model run recorded no phasor of {', '.join(missing)}")
        pins = model.coupled_pin_voltages([(farads, phasors[net], pin) for farads, net, pin in couplings],
                                          pin_impedance, 2 * model.F_LO)
        label = " ".join(f"{name}={value:g}" for name, value in case)
        isolation = model.isolation_db(available, model.source_power(cores + pins))
        print(f"{label}: lo2_isolation_db = {isolation:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, model.ModelError) as error:
        sys.exit(f"model_coupling: {error}")
