#!/usr/bin/env python3
"""NUKLO model bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import conversion, model
from nuklo.deck import DeckError, read_params
from nuklo.rawfile import read_raw
from nuklo.record import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
GATES = ("xmain_gtp", "xmain_gtn", "xmain_gbp", "xmain_gbn",
         "xcomp_gtp", "xcomp_gtn", "xcomp_gbp", "xcomp_gbn")
INPUT_GATES = ("xgm_gp", "xgm_gn")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

SOURCES = """vdd vdd 0 {vdd}
iref vdd iref 50u
vrfp rfsp 0 dc 0 ac {rf_ac}
vrfn rfsn 0 dc 0 ac {rf_ac} 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 0
vlon losn 0 0
rlop losp lop 25
rlon losn lon 25
cifp ifp 0 1p
cifn ifn 0 1p
"""

# Short a node pair for AC and read the current that leaves it
SHORT = """v{name}p xdut.{node}p {name}p 0
c{name}p {name}p 0 1
v{name}n xdut.{node}n {name}n 0
c{name}n {name}n 0 1
h{name} {name} 0 poly(2) v{name}p v{name}n 0 1 -1
"""

# Inject a differential AC current of one ampere into a node pair
INJECT = """i{name}p 0 xdut.{node}p dc 0 ac 0.5
i{name}n 0 xdut.{node}n dc 0 ac 0.5 180
"""

# Hold the input gates about VCM and clamp a node pair once its operating point is known
POLYNOMIAL = """vdiff vdiff 0 dc 0
egp xdut.xmix.xgm_gp 0 vol = 'v(xdut.vcm) + v(vdiff) / 2'
egn xdut.xmix.xgm_gn 0 vol = 'v(xdut.vcm) - v(vdiff) / 2'
vclp clp 0 dc 0
rclp clp xdut.{node}p 1e12
vcln cln 0 dc 0
rcln cln xdut.{node}n 1e12
"""

POLYNOMIAL_ANALYSES = """alter rclp = 1e12
alter rcln = 1e12
op
let held_p = v(xdut.{node}p)
let held_n = v(xdut.{node}n)
alter vclp dc = $&held_p
alter vcln dc = $&held_n
alter rclp = 1e-3
alter rcln = 1e-3
dc vdiff -0.3 0.3 0.005
write {stem}_{{phase}}.raw i(vclp) i(vcln)
"""

# Force a differential AC voltage of one volt onto a node pair
FORCE = """v{name}p {name}p 0 dc 0 ac 0.5
c{name}p {name}p xdut.{node}p 1
v{name}n {name}n 0 dc 0 ac 0.5 180
c{name}n {name}n xdut.{node}n 1
"""


class BenchError(Exception):
    pass


# Top cell and conversion deck of each LO path
VARIANTS = {"nuklo": "benches/conversion.sp", "nuklo_divlo": "benches/conversion_divlo.sp"}


def top_instance(top):
    found = re.search(rf"^\.subckt {top} (.*)$", (ROOT / f"ip/{top}.spice").read_text(), re.M)
    if not found:
        raise BenchError(f"ip/{top}.spice has no subcircuit {top}")
    ports = found.group(1).split()
    nets = {"VDD": "vdd", "VSS": "0", "RFP": "rfp", "RFN": "rfn", "LOP": "lop", "LON": "lon",
            "IFP": "ifp", "IFN": "ifn", "IREF": "iref"}
    # Hold the trim code at zero
    return "xdut " + " ".join(nets.get(port, "0") for port in ports) + f" {top}\n"


def frame(title, header, netlist, top):
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT / f'ip/{top}.spice'}\n"
            + SOURCES + top_instance(top))


def run(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    print(f"model: running {deck_name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / deck_name.replace(".sp", ".log")).write_text(log)
    if result.returncode:
        raise BenchError(f"{deck_name}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise BenchError(f"{deck_name}: {line.strip()}")


# Whole circuit, as the conversion bench, with the switch gates recorded
def conversion_deck(header, netlist, top):
    deck = (ROOT / VARIANTS[top]).read_text()
    title, body = deck.split("\n", 1)
    include = f".include ip/{top}.spice\n"
    if include not in body or "wrdata conversion.txt" not in body:
        raise BenchError(f"{VARIANTS[top]} no longer has the lines that the model edits")
    body = body.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT / f'ip/{top}.spice'}\n")
    gates = " ".join(f"v(xdut.xmix.{gate})" for gate in GATES)
    body = body.replace("save v(rfp)", f"save {gates} v(rfp)")
    body = body.replace("linearize v(rfp)", f"linearize {gates} v(rfp)")
    body = re.sub(r"^(wrdata conversion\.txt .*)$", rf"\1\nwrdata gates.txt {gates}", body, flags=re.M)
    return f"{title} (model)\n{body}"


def model_tones(deck):
    # The block benches run at the model's own frequencies, which must be the deck's.
    # The switches run at half the commutation frequency in either LO path.
    values = read_params(deck, ("f_rf", "f_lo2"))
    for name, value in (("f_rf", model.F_RF), ("f_lo2", 2 * model.F_LO)):
        if values[name] != value:
            raise BenchError(f"{deck}: {name} = {values[name]:.6g} Hz, the model runs at {value:.6g} Hz")
    return conversion.tones(deck)


def gate_levels(folder, phases):
    columns = tuple(f"v(xdut.xmix.{gate})" for gate in GATES)
    record = read_record(folder / "gates.txt", conversion.SPAN, columns)
    return model.fold_phases(record["time"], [record[column] for column in columns],
                             model.F_LO, phases)


# One deck per block bench, every LO phase frozen in turn
def frozen_deck(title, header, netlist, top, extra, analyses, levels, rf_ac=0):
    lines = [frame(title, header, netlist, top).replace("{rf_ac}", str(rf_ac)), extra]
    for index, gate in enumerate(GATES):
        lines.append(f".param g{index} = 0\nvfz{index} fz{index} 0 dc {{g{index}}}\n"
                     f"lfz{index} fz{index} xdut.xmix.{gate} 1\n")
    lines.append(".control\nset filetype=ascii\n")
    for phase, level in enumerate(levels):
        lines.append("".join(f"alterparam g{index} = {value:.6f}\n" for index, value in enumerate(level)))
        lines.append("reset\n")
        lines.append(analyses.format(phase=phase))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sweep_terms(path):
    try:
        sweep = read_raw(path)["DC transfer characteristic"]
        return model.polynomial_terms(sweep["v(v-sweep)"], sweep["i(vclp)"] - sweep["i(vcln)"])
    except KeyError as missing:
        raise BenchError(f"{path}: no plot or vector {missing}") from None


def load_devices(netlist):
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt nuklo_mixer .*?^\.ends", text, re.M | re.S | re.I).group(0)
    names = [match.group(1).lower() for match in re.finditer(
        r"^(x\w+) (?:VDD (?:OUTP|OUTN)|(?:OUTP|OUTN) VDD) VDD sky130_fd_pr__res_high_po", body, re.M | re.I)]
    if len(names) != 2:
        raise BenchError(f"found {len(names)} load resistors in nuklo_mixer, not 2")
    return [f"xdut.xmix.{name}." for name in names]


def main():
    parser = argparse.ArgumentParser(description="Run the model's block decks at one corner.")
    parser.add_argument("--top", default="nuklo", choices=sorted(VARIANTS), help="top cell of the LO path")
    parser.add_argument("--phases", type=int, default=model.PHASES, help="frozen LO phases per period")
    options = parser.parse_args()
    top = options.top
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist_text = Path(netlist).read_text()
    for gate in GATES + INPUT_GATES:
        if not re.search(rf"\b{gate}\b", netlist_text):
            raise BenchError(f"net {gate} is not in the configured nuklo_mixer netlist")

    # Run the whole circuit and fold the switch gates over the LO period
    run(folder, "conversion.sp", conversion_deck(header, netlist, top))
    tones = model_tones(folder / "conversion.sp")
    record = read_record(folder / "conversion.txt", conversion.SPAN, conversion.COLUMNS)
    transistor_gain_db = conversion.gain_db(record, tones)
    levels = gate_levels(folder, options.phases)
    count = len(levels)

    # Transconductor with SP and SN held
    gm_analyses = ("ac lin 1 {f} {f}\nwrite gm_{{phase}}.raw v(rfp) v(rfn) v(xdut.xmix.xgm_gp) "
                   "v(xdut.xmix.xgm_gn) v(sh)\n").format(f=model.F_RF)
    run(folder, "gm.sp", frozen_deck("NUKLO model, transconductor", header, netlist, top,
                                     SHORT.format(name="sh", node="s"), gm_analyses, levels, rf_ac=0.5))

    # Cores with a current into SP and SN and the outputs held
    core_analyses = "ac lin 1 {f} {f}\nwrite core_{{phase}}.raw v(out)\n".format(f=model.F_RF)
    run(folder, "core.sp", frozen_deck("NUKLO model, cores", header, netlist, top,
                                       SHORT.format(name="out", node="out") + INJECT.format(name="in", node="s"),
                                       core_analyses, levels))

    # Loads and followers at the IF
    load_analyses = ("ac lin 1 {f} {f}\nwrite load_{{phase}}.raw v(xdut.outp) v(xdut.outn) v(ifp) v(ifn)\n"
                     "noise v(ifp,ifn) ildp lin 1 {f} {f} 1\nwrite ifnoise_{{phase}}.raw all\n"
                     ).format(f=model.F_IF)
    run(folder, "load.sp", frozen_deck("NUKLO model, loads and followers", header, netlist, top,
                                       INJECT.format(name="ld", node="out"), load_analyses, levels))

    # Noise of the RF path into the held outputs
    rf_analyses = ("noise v(out) vrfp lin 1 {f} {f} 1\nwrite rfnoise_{{phase}}.raw all\n"
                   "ac lin 1 {f} {f}\nwrite rf_{{phase}}.raw v(rfp) v(rfn) v(rfsp) v(rfsn) v(out)\n"
                   ).format(f=model.F_RF)
    run(folder, "rf.sp", frozen_deck("NUKLO model, RF path noise", header, netlist, top,
                                     SHORT.format(name="out", node="out"), rf_analyses, levels, rf_ac=0.5))

    # Leakage path from SP and SN back to the RF pins at 2LO
    reverse_analyses = ("ac lin 1 {f} {f}\nwrite reverse_{{phase}}.raw v(rfp) v(rfn)\n"
                        ).format(f=2 * model.F_LO)
    run(folder, "reverse.sp", frozen_deck("NUKLO model, leakage path", header, netlist, top,
                                          FORCE.format(name="fs", node="s"), reverse_analyses, levels))

    # Transconductor polynomial with SP and SN held, at the first phase
    run(folder, "polynomial.sp", frozen_deck(
        "NUKLO model, transconductor polynomial", header, netlist, top, POLYNOMIAL.format(node="s"),
        POLYNOMIAL_ANALYSES.format(node="s", stem="polynomial"), levels[:1]))
    gm_terms = sweep_terms(folder / "polynomial_0.raw")

    # Whole path polynomial into held outputs, at every phase
    run(folder, "path.sp", frozen_deck(
        "NUKLO model, path polynomial", header, netlist, top, POLYNOMIAL.format(node="out"),
        POLYNOMIAL_ANALYSES.format(node="out", stem="path"), levels))
    path_terms = np.array([sweep_terms(folder / f"path_{phase}.raw") for phase in range(count)])

    # Read every phase
    phases = []
    loads = load_devices(netlist)
    for phase in range(count):
        try:
            gm = read_raw(folder / f"gm_{phase}.raw")["AC Analysis"]
            core = read_raw(folder / f"core_{phase}.raw")["AC Analysis"]
            load = read_raw(folder / f"load_{phase}.raw")["AC Analysis"]
            rf = read_raw(folder / f"rf_{phase}.raw")["AC Analysis"]
            reverse = read_raw(folder / f"reverse_{phase}.raw")["AC Analysis"]
            rf_noise = read_raw(folder / f"rfnoise_{phase}.raw")["Noise Spectral Density Curves"]
            if_noise = read_raw(folder / f"ifnoise_{phase}.raw")["Noise Spectral Density Curves"]
            phases.append(model.Phase(
                gm_siemens=gm["v(sh)"][0] / (gm["v(rfp)"][0] - gm["v(rfn)"][0]),
                gate_per_pin=(gm["v(xdut.xmix.xgm_gp)"][0] - gm["v(xdut.xmix.xgm_gn)"][0])
                / (gm["v(rfp)"][0] - gm["v(rfn)"][0]),
                efficiency=core["v(out)"][0],
                load_ohm=load["v(xdut.outp)"][0] - load["v(xdut.outn)"][0],
                follower_gain=(load["v(ifp)"][0] - load["v(ifn)"][0])
                / (load["v(xdut.outp)"][0] - load["v(xdut.outn)"][0]),
                through_per_emf=rf["v(out)"][0] / (rf["v(rfsp)"][0] - rf["v(rfsn)"][0]),
                pin_per_emf=(rf["v(rfp)"][0] - rf["v(rfn)"][0]) / (rf["v(rfsp)"][0] - rf["v(rfsn)"][0]),
                reverse=reverse["v(rfp)"][0] - reverse["v(rfn)"][0],
                rf_noise=model.split_noise(rf_noise, exclude=loads + ["xdut.xbuf."]),
                if_noise=model.split_noise(if_noise, include=loads + ["xdut.xbuf."]),
                load_noise=model.split_noise(if_noise, include=loads),
            ))
        except KeyError as missing:
            raise BenchError(f"phase {phase}: no plot or vector {missing}") from None

    result = model.compose(phases, float(os.environ.get("SIGNOFF_TEMP", "27")))
    model_gain_db = result["gain_db"]
    print(f"transistor_gain_db = {transistor_gain_db:.4f}")
    gate_per_emf = np.mean([phase.gate_per_pin * phase.pin_per_emf for phase in phases])
    result["gm_a1_ms"] = gm_terms[0] * 1e3
    result["gm_a3_ma_per_v3"] = gm_terms[2] * 1e3
    result["gm_iip3_dbm"] = model.iip3_dbm(gm_terms[0], gm_terms[2], gate_per_emf)
    path_a1 = model.harmonic(path_terms[:, 0], -2)
    path_a3 = model.harmonic(path_terms[:, 2], -2)
    result["iip3_dbm"] = model.iip3_dbm(abs(path_a1), abs(path_a3), gate_per_emf)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # Keep the parameters for the long records
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "gain_db": model_gain_db, "transistor_gain_db": transistor_gain_db,
        "gate_per_emf": abs(gate_per_emf),
        "pin_per_emf": abs(np.mean([phase.pin_per_emf for phase in phases])),
        "cubic_ratio": (path_a3 / path_a1).real, "gm_a1": gm_terms[0], "gm_a3": gm_terms[2],
        "load_ohm": result["load_ohm"], "follower_gain": result["follower_gain"],
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"gain_error_db = {abs(model_gain_db - transistor_gain_db):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, RecordError, model.ModelError) as error:
        sys.exit(f"model: {error}")
