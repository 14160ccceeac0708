#!/usr/bin/env python3
"""2LO at SP and SN in the leakage bench."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import GATES
from nuklo import leakage, model
from nuklo.deck import DeckError
from nuklo.record import RecordError, read_record

PROBES = ("v(xdut.sp)", "v(xdut.sn)", *(f"v(xdut.xmix.{gate})" for gate in GATES))
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class ProbeError(Exception):
    pass


def probe_deck(text):
    """The bench's own deck with SP, SN and the switch gates added to what it saves and writes."""
    vectors = " ".join(PROBES)
    for command in ("save", "linearize", "wrdata leakage.txt"):
        text, count = re.subn(rf"^{command} .*$", lambda match: f"{match.group(0)} {vectors}", text, flags=re.M)
        if count != 1:
            raise ProbeError(f"the run deck has {count} '{command}' lines, not one")
    return text


def show(name, value, unit=1e-6, label="uV"):
    print(f"{name:<12} {abs(value) / unit:10.3f} {label} at {np.degrees(np.angle(value)):+7.1f} deg")


def main():
    parser = argparse.ArgumentParser(description="Rerun a leakage bench run with SP and SN recorded.")
    parser.add_argument("run", help="folder of one signoff sim run of leakage or leakage_divlo")
    parser.add_argument("--out", help="folder for the rerun (default: probe beside the run)")
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()
    out = Path(arguments.out).resolve() if arguments.out else run.parent / f"probe_{run.name}"
    out.mkdir(parents=True, exist_ok=True)

    # Copy the run deck and its cells, and add the probes
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise ProbeError(f"{run / name}: file not found")
    (out / "cells.spice").write_text((run / "cells.spice").read_text())
    (out / "run.sp").write_text(probe_deck((run / "run.sp").read_text()))
    (out / ".spiceinit").write_text(SPICEINIT)

    print(f"leakage_probe: running {out / 'run.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ProbeError(f"ngspice exited {result.returncode}, see {out / 'run.log'}")

    # Read the record as the bench does, and the probes beside it
    tones = leakage.tones(out / "run.sp")
    record = read_record(out / "leakage.txt", leakage.SPAN, leakage.COLUMNS + PROBES)
    isolation = leakage.lo2_isolation_db(record, tones)
    frequency = tones.lo2_bin / leakage.SPAN
    lo2 = {name: model.phasor_at(record["time"], record[name], frequency)
           for name in ("v(rfp)", "v(rfn)", *PROBES)}
    common, differential = model.common_and_differential((lo2["v(xdut.sp)"], lo2["v(xdut.sn)"]))
    pin_common, pin_differential = model.common_and_differential((lo2["v(rfp)"], lo2["v(rfn)"]))

    print(isolation.detail)
    print(f"lo2_isolation_db = {isolation.value:.6g} ({isolation.kind})")
    show("SP", lo2["v(xdut.sp)"])
    show("SN", lo2["v(xdut.sn)"])
    show("SP/SN CM", common)
    show("SP/SN DM", differential)
    show("RF CM", pin_common)
    show("RF DM", pin_differential)
    print(f"RF CM over SP/SN CM: {20 * np.log10(abs(pin_common / common)):.2f} dB "
          f"at {np.degrees(np.angle(pin_common / common)):+.1f} deg")

    # Show the 2LO that the gates carry themselves
    for gate in GATES:
        show(gate, model.phasor_at(record["time"], record[f"v(xdut.xmix.{gate})"], frequency))


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, RecordError, DeckError, model.ModelError) as error:
        sys.exit(f"leakage_probe: {error}")
