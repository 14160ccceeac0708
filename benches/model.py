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
from nuklo.deck import DeckError, deck_values, evaluate, instance, read_params, subckt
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


# 2LO leakage

# Force a common-mode AC voltage of one volt onto a node pair
FORCE_COMMON = """v{name}p {name}p 0 dc 0 ac 1
c{name}p {name}p xdut.{node}p 1
v{name}n {name}n 0 dc 0 ac 1
c{name}n {name}n xdut.{node}n 1
"""

# Inject an AC current of one ampere into one net
INJECT_ONE = "i{name} 0 {net} dc 0 ac 1\n"

QUADS = (("top", tuple(index for index, gate in enumerate(GATES) if "_gt" in gate)),
         ("bottom", tuple(index for index, gate in enumerate(GATES) if "_gb" in gate)))
RF_PINS = ("rfp", "rfn")
RF_VECTORS = ("v(rfp)", "v(rfn)")
NODE_VECTORS = ("v(xdut.sp)", "v(xdut.sn)")
GROUND = ("0", "vss", "gnd")

# Cases of the coupling sweep (make coupling), in the parameters of the leakage deck
COUPLING_CASES = {"nuklo_divlo": ("benches/leakage_divlo.sp", {
    "near_far": {"c_near": 5e-15, "c_far": 1e-15},
    "skew": {"c_skew": 4e-15},
})}


def coupling_capacitors(top, deck, overrides=None, cell=None):
    """Capacitors of the top cell from other nets onto RFP and RFN, as (farads, net, pin index)."""
    cell = Path(cell or ROOT / f"ip/{top}.spice")
    ports, defaults, body = subckt(cell, top)
    nets, given = instance(deck, "xdut")
    if len(nets) != len(ports) + 1 or nets[-1].lower() != top:
        raise BenchError(f"{deck}: xdut does not instantiate {top} with its {len(ports)} ports")
    outside = {port.lower(): net.lower() for port, net in zip(ports, nets)}

    # Take the cell's defaults, then the values that the deck passes
    used = sorted({word for text in given.values() if text[0] in "{'"
                   for word in re.findall(r"[a-z_]\w*", text, re.I)})
    deck_params = deck_values(deck, used, overrides)
    values = {name: evaluate(text, {}) for name, text in defaults.items()}
    values.update({name: evaluate(text, deck_params) for name, text in given.items()})

    couplings = []
    for statement in body:
        words = statement.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise BenchError(f"{cell.name}: capacitor line '{statement}' is not read")
        ends = [outside.get(word.lower(), f"xdut.{word.lower()}") for word in words[1:3]]
        pins = [end for end in ends if end in RF_PINS]
        others = [end for end in ends if end not in RF_PINS]
        if len(pins) == 1 and others[0] not in GROUND:
            couplings.append((evaluate(words[3], values), others[0], RF_PINS.index(pins[0])))
    return couplings


# Whole circuit as the model runs it, with the LO source and the coupled nets recorded too
def leakage_conversion_deck(header, netlist, top, nets):
    deck = conversion_deck(header, netlist, top)
    if not re.search(r"^vlop losp 0 .*^vlon losn 0 ", deck, re.M | re.S):
        raise BenchError(f"{VARIANTS[top]} no longer drives the LO from losp and losn")
    vectors = " ".join(f"v({net})" for net in dict.fromkeys(("losp", "losn", *nets)))
    for command in ("save", "linearize"):
        deck, count = re.subn(rf"^{command} ", lambda match: f"{match.group(0)}{vectors} ", deck, flags=re.M)
        if count != 1:
            raise BenchError(f"{VARIANTS[top]} has {count} {command} lines, not one")
    deck, count = re.subn(r"^wrdata gates\.txt .*$", lambda match: f"{match.group(0)}\nwrdata lo.txt {vectors}",
                          deck, flags=re.M)
    if count != 1:
        raise BenchError("the model's conversion deck does not write gates.txt")
    return deck


def read_frozen(folder, stem, vectors, count, plot="AC Analysis"):
    """One row per frozen phase of the named vectors."""
    rows = []
    for phase in range(count):
        try:
            values = read_raw(folder / f"{stem}_{phase}.raw")[plot]
            rows.append([values[vector][0] for vector in vectors])
        except KeyError as missing:
            raise BenchError(f"{stem}_{phase}.raw: no plot or vector {missing}") from None
    return np.array(rows)


def lo_gates(folder):
    """Level and fundamental of every switch gate over the conversion record."""
    columns = tuple(f"v(xdut.xmix.{gate})" for gate in GATES)
    record = read_record(folder / "gates.txt", conversion.SPAN, columns)
    levels = np.array([np.mean(record[column]) for column in columns])
    fundamentals = np.array([model.phasor_at(record["time"], record[column], model.F_LO) for column in columns])
    return levels, fundamentals


def lo2_leakage(folder, header, netlist, top, levels, couplings):
    """The model's 2LO leakage at one corner, nominal."""
    count = len(levels)
    lo2 = 2 * model.F_LO

    def frozen(title, extra, analyses, at=levels):
        return frozen_deck(f"NUKLO model, {title}", header, netlist, top, extra, analyses, at)

    # Measure the LO at the gates and build it again at exact quadrature
    gate_dc, fundamentals = lo_gates(folder)
    errors = model.lo_errors(gate_dc, fundamentals, [members for _, members in QUADS])
    for (quad, members), phase_deg, amplitude_db in zip(QUADS, errors.quadrature_deg, errors.amplitude_db):
        print(f"model: {quad} gates, quadrature error {abs(phase_deg):.3f} deg, "
              f"I/Q amplitude error {abs(amplitude_db):.4f} dB")
        for index in members:
            print(f"model:   {GATES[index]} {abs(fundamentals[index]):.4f} V peak, "
                  f"{errors.gate_deg[index]:+.3f} deg from the exact grid")

    # Freeze SP and SN at the measured LO, at exact quadrature, with the phase or the amplitude
    # errors alone, and at the recorded gate levels. An LO built from fundamentals needs no more
    # than the model's default phase count, even where the recorded square LO takes more.
    phase_alone, amplitude_alone = model.phase_and_amplitude_alone(errors, fundamentals)
    los = {"measured": (gate_dc, fundamentals), "exact": (errors.exact_levels, errors.exact_fundamentals),
           "phase": phase_alone, "amplitude": amplitude_alone}
    built = min(count, model.PHASES)
    cases = {name: model.gate_levels(*lo, built) for name, lo in los.items()} | {"recorded": levels}
    run(folder, "residue.sp", frozen("SP and SN at frozen LO phases", "",
                                     "op\nwrite residue_{phase}.raw v(xdut.sp) v(xdut.sn)\n",
                                     np.vstack(list(cases.values()))))
    nodes = read_frozen(folder, "residue", NODE_VECTORS, sum(map(len, cases.values())), "Operating Point").real
    quasi_static = {}
    start = 0
    for name, case in cases.items():
        quasi_static[name] = np.array([model.second_harmonic(nodes[start:start + len(case), side])
                                       for side in range(2)])
        start += len(case)

    # Impedance of SP and SN at 2LO and near DC, one node driven at a time
    impedance = {"lo2": np.zeros((2, 2), dtype=complex), "dc": np.zeros((2, 2), dtype=complex)}
    for side, node in enumerate(("sp", "sn")):
        analyses = "".join(f"ac lin 1 {frequency} {frequency}\nwrite node{side}_{band}_{{phase}}.raw "
                           "v(xdut.sp) v(xdut.sn)\n" for band, frequency in (("lo2", lo2), ("dc", 1)))
        inject = INJECT_ONE.format(name="nd", net=f"xdut.{node}")
        run(folder, f"node{side}.sp", frozen("SP and SN impedance", inject, analyses))
        for band in impedance:
            impedance[band][:, side] = read_frozen(folder, f"node{side}_{band}", NODE_VECTORS, count).mean(axis=0)

    # Reverse paths to the RF pins, common mode here and differential from the reverse deck
    analyses = f"ac lin 1 {lo2} {lo2}\nwrite reverse_cm_{{phase}}.raw v(rfp) v(rfn)\n"
    run(folder, "reverse_cm.sp", frozen("common-mode leakage path", FORCE_COMMON.format(name="fc", node="s"),
                                        analyses))
    common_path = read_frozen(folder, "reverse_cm", RF_VECTORS, count).mean(axis=0)
    differential_path = read_frozen(folder, "reverse", RF_VECTORS, count).mean(axis=0)

    # Carry each residue to the nodes and the pins
    residues = {name: model.node_residue(value, impedance["lo2"], impedance["dc"])
                for name, value in quasi_static.items()}
    common, differential = model.common_and_differential(residues["measured"])
    parts = {"cm": model.pin_voltages(common, 0, common_path, differential_path),
             "dm": model.pin_voltages(0, differential, common_path, differential_path)}

    # Available power of the LO source
    values = read_params(folder / "conversion.sp", ("f_lo", "f_lo2"))
    nets = list(dict.fromkeys(net for _, net, _ in couplings))
    columns = tuple(f"v({net})" for net in ("losp", "losn", *nets))
    record = read_record(folder / "lo.txt", conversion.SPAN, columns)
    source = model.phasor_at(record["time"], record["v(losp)"] - record["v(losn)"], values["f_lo"])
    available = model.available_power(source)

    # Direct coupling of the top cell's nets onto the RF pins
    pin_impedance = None
    phasors = {}
    if couplings:
        pin_impedance = np.zeros((2, 2), dtype=complex)
        for side, pin in enumerate(RF_PINS):
            analyses = f"ac lin 1 {lo2} {lo2}\nwrite pins{side}_{{phase}}.raw v(rfp) v(rfn)\n"
            inject = INJECT_ONE.format(name="pn", net=pin)
            run(folder, f"pins{side}.sp", frozen("RF pin impedance", inject, analyses))
            pin_impedance[:, side] = read_frozen(folder, f"pins{side}", RF_VECTORS, count).mean(axis=0)
        phasors = {net: model.phasor_at(record["time"], record[f"v({net})"], values["f_lo2"]) for net in nets}
        for net, value in phasors.items():
            print(f"model: {net} {abs(value):.4f} V peak at {np.degrees(np.angle(value)):+.2f} deg at 2LO")
        parts["coupling"] = model.coupled_pin_voltages(
            [(farads, phasors[net], pin) for farads, net, pin in couplings], pin_impedance, lo2)

    # Isolation of the whole and of each part
    total = sum(parts.values())
    figures = {
        "lo_quadrature_error_deg": errors.worst_quadrature_deg,
        "lo_amplitude_error_db": errors.worst_amplitude_db,
        "lo_gate_phase_error_deg": errors.worst_gate_deg,
        "lo2_sp_quasi_static_uv": abs(model.common_and_differential(quasi_static["measured"])[0]) * 1e6,
        "lo2_sp_cm_uv": abs(common) * 1e6,
        "lo2_sp_dm_uv": abs(differential) * 1e6,
    }
    for name in ("exact", "phase", "amplitude", "recorded"):
        figures[f"lo2_sp_{name}_uv"] = abs(model.common_and_differential(residues[name])[0]) * 1e6
    figures |= {
        "reverse_cm_db": 20 * np.log10(abs(np.mean(common_path))),
        "lo_available_dbm": 10 * np.log10(available / 1e-3),
        "lo2_rf_dbm": 10 * np.log10(model.source_power(total) / 1e-3),
        "lo2_isolation_db": model.isolation_db(available, model.source_power(total)),
    }
    for name, voltages in parts.items():
        figures[f"lo2_isolation_{name}_db"] = model.isolation_db(available, model.source_power(voltages))

    # Exact quadrature must leave almost nothing, or the frozen gates do not hold
    if figures["lo2_sp_exact_uv"] > max(0.01 * figures["lo2_sp_cm_uv"], 0.01):
        raise BenchError(f"exact quadrature leaves {figures['lo2_sp_exact_uv']:.3g} uV at SP and SN")

    # Cases of the coupling sweep
    if couplings and top in COUPLING_CASES:
        sweep_deck, sweep_cases = COUPLING_CASES[top]
        for name, overrides in sweep_cases.items():
            case = coupling_capacitors(top, ROOT / sweep_deck, overrides)
            missing = [net for _, net, _ in case if net not in phasors]
            if missing:
                raise BenchError(f"{sweep_deck} couples {', '.join(missing)}, which the model did not record")
            pins = model.coupled_pin_voltages([(farads, phasors[net], pin) for farads, net, pin in case],
                                              pin_impedance, lo2)
            figures[f"coupling_{name}_isolation_db"] = model.isolation_db(
                available, model.source_power(parts["cm"] + parts["dm"] + pins))

    details = {
        "sp_sn_lo2": [[value.real, value.imag] for value in residues["measured"]],
        "common_path": [[value.real, value.imag] for value in common_path],
        "differential_path": [[value.real, value.imag] for value in differential_path],
        "available_lo_w": available,
        "couplings": [[farads, net, pin] for farads, net, pin in couplings],
        "net_phasors": {net: [value.real, value.imag] for net, value in phasors.items()},
        "pin_impedance": None if pin_impedance is None else [[[value.real, value.imag] for value in row]
                                                             for row in pin_impedance],
    }
    return figures, details


# Take the sign-off's header, netlist and run folder, and set up ngspice there
def signoff_run():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return header, netlist, folder


def main():
    parser = argparse.ArgumentParser(description="Run the model's block decks at one corner.")
    parser.add_argument("--top", default="nuklo", choices=sorted(VARIANTS), help="top cell of the LO path")
    parser.add_argument("--phases", type=int, default=model.PHASES, help="frozen LO phases per period")
    options = parser.parse_args()
    top = options.top
    header, netlist, folder = signoff_run()
    netlist_text = Path(netlist).read_text()
    for gate in GATES + INPUT_GATES:
        if not re.search(rf"\b{gate}\b", netlist_text):
            raise BenchError(f"net {gate} is not in the configured nuklo_mixer netlist")

    # Run the whole circuit and fold the switch gates over the LO period
    couplings = coupling_capacitors(top, ROOT / VARIANTS[top])
    run(folder, "conversion.sp", leakage_conversion_deck(header, netlist, top, [net for _, net, _ in couplings]))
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

    # 2LO leakage, nominal because the worst seeds are set by mismatch
    leakage, leakage_details = lo2_leakage(folder, header, netlist, top, levels, couplings)
    print("model: the 2LO isolation below is nominal, without mismatch")
    for name, value in leakage.items():
        print(f"{name} = {value:.6g}")

    # Keep the parameters for the long records
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "gain_db": model_gain_db, "transistor_gain_db": transistor_gain_db,
        "gate_per_emf": abs(gate_per_emf),
        "pin_per_emf": abs(np.mean([phase.pin_per_emf for phase in phases])),
        "cubic_ratio": (path_a3 / path_a1).real, "gm_a1": gm_terms[0], "gm_a3": gm_terms[2],
        "load_ohm": result["load_ohm"], "follower_gain": result["follower_gain"],
        "lo2_leakage": {**leakage, **leakage_details},
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"gain_error_db = {abs(model_gain_db - transistor_gain_db):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, RecordError, model.ModelError) as error:
        sys.exit(f"model: {error}")
