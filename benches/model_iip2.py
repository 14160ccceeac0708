#!/usr/bin/env python3
"""NUKLO model IIP2 terms."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[0]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import (GATES, INPUT_GATES, SPICEINIT, BenchError, conversion_deck, frozen_deck,
                   gate_levels, run, signoff_run, top_instance)
from nuklo import im2, twotone
from nuklo import model as behaviour
from nuklo.deck import DeckError
from nuklo.netlist import (Design, NetlistError, Offset, alter_line, find, insert_offsets,
                           offset_sources, other, parse)
from nuklo.rawfile import read_raw
from nuklo.record import RecordError, read_record
from nuklo.spectrum import NotEstablished, db20, phasor

ROOT = Path(__file__).resolve().parents[1]
TWOTONE = {"nuklo": "benches/twotone.sp", "nuklo_divlo": "benches/twotone_divlo.sp"}
BLOCK = "nuklo_mixer"
SWEEP = (-0.03, 0.03, 0.01)
SWEEP_ORDER = 4
GATE_OFFSET = 2e-3
TOP_SWITCH_OFFSET = 5e-3
LO_PATH_OFFSET = 10e-3
SERIES_SHARE = 0.01

# Hold the input gates about VCM behind the RF coupling capacitors
GATE_SWEEP = """vdiff vdiff 0 dc 0
egp {gp} 0 vol = 'v({vcm}) + v(vdiff) / 2'
egn {gn} 0 vol = 'v({vcm}) - v(vdiff) / 2'
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
"""


@dataclass
class Measurement:
    key: str
    offset: Offset
    index: int          # instance of the offset's cell
    value: float        # volts of threshold or ohms in series
    im2: complex = 0j   # IM2 phasor at the IF per unit, at the nominal tone level
    dc: float = 0.0     # IF DC offset per unit
    margin_db: float = float("inf")


@dataclass
class Member:
    device: object
    path: str
    key: str
    sign: float = 1.0


@dataclass
class Group:
    name: str
    reading: str        # frozen phases or running LO
    measurements: list = field(default_factory=list)
    members: list = field(default_factory=list)
    note: str = ""


def log(text):
    print(f"model_iip2: {text}", flush=True)


# Groups from the configured netlists

def gate_offset(key, device, design, index=0, value=GATE_OFFSET):
    return Measurement(key, Offset(device, 1, "gate", key), index, value)


def series_offset(key, device, kit):
    ohms = sum(nominal for nominal, _ in resistor_sigma(kit, device).values())
    return Measurement(key, Offset(device, 0, "series", key), 0, SERIES_SHARE * ohms)


def resistor_sigma(kit, device):
    return im2.resistor_sigma(kit, device.model, device.params)


def frozen_groups(design, kit):
    block = design.cells[BLOCK]
    path = design.path_of(BLOCK)[0]
    gates = [gate.lower() for gate in INPUT_GATES]
    nfet = lambda device: device.kind == "mos" and "nfet" in device.model
    pfet = lambda device: device.kind == "mos" and "pfet" in device.model
    resistor = lambda device: device.kind == "resistor"
    groups = []

    # Input pair and tail halves
    pair = Group("input_pair", "frozen")
    for side, gate in zip("pn", gates):
        device = find(block, lambda d: nfet(d) and d.gate == gate and d.touches(f"s{side}"), f"input device {side}")[0]
        tail = find(block, lambda d: nfet(d) and d.gate == "ntail" and d.touches(other(device, f"s{side}")),
                    f"tail half {side}")[0]
        for part in (device, tail):
            key = f"pair_{part.name}"
            pair.measurements.append(gate_offset(key, part, design))
            pair.members.append(Member(part, path, key))
    groups.append(pair)

    # Bleed sides, their source resistors and the trim pedestal at code zero
    bleed = Group("bleed", "frozen")
    trim = design.cells["nuklo_trim"]
    trim_path = design.path_of("nuklo_trim")[0]
    for side in "pn":
        device = find(block, lambda d: pfet(d) and d.gate == "pbleed" and d.touches(f"s{side}"), f"bleed {side}")[0]
        source = other(device, f"s{side}")
        units = sorted(find(block, lambda d: resistor(d) and d.touches("vdd", source), f"bleed resistors {side}",
                            count=None), key=lambda d: d.name)
        if not units:
            raise NetlistError(f"no bleed resistor on {source}")
        cascode = find(trim, lambda d: pfet(d) and d.touches(f"s{side}"), f"trim cascode {side}")[0]
        sources = sorted(find(trim, lambda d: pfet(d) and d.touches("vdd", other(cascode, f"s{side}")),
                              f"trim units {side}", count=None), key=lambda d: d.name)
        if not sources:
            raise NetlistError(f"no trim unit on {other(cascode, f's{side}')}")
        for part, members, cell_path in ((device, [device], path), (units[0], units, path),
                                         (cascode, [cascode], trim_path), (sources[0], sources, trim_path)):
            key = f"bleed_{part.cell[6:]}_{part.name}"
            measurement = (series_offset(key, part, kit) if resistor(part) else gate_offset(key, part, design))
            bleed.measurements.append(measurement)
            # Units in parallel between the same nets, or with their gates at the same DC level, share one term
            bleed.members.extend(Member(unit, cell_path, key) for unit in members)
    bleed.note = "one unit stands for its parallel units on each side"
    groups.append(bleed)

    # Loads
    loads = Group("loads", "frozen")
    for side in "pn":
        device = find(block, lambda d: resistor(d) and d.touches("vdd", f"out{side}"), f"load {side}")[0]
        key = f"load_{device.name}"
        loads.measurements.append(series_offset(key, device, kit))
        loads.members.append(Member(device, path, key))
    groups.append(loads)

    # Followers and their sinks
    followers = Group("followers", "frozen")
    buffer = design.cells["nuklo_buf"]
    buffer_path = design.path_of("nuklo_buf")[0]
    for device in sorted(find(buffer, nfet, "follower devices", count=4), key=lambda d: d.name):
        key = f"follower_{device.name}"
        followers.measurements.append(gate_offset(key, device, design))
        followers.members.append(Member(device, buffer_path, key))
    groups.append(followers)
    return groups


def switch_groups(design):
    block = design.cells[BLOCK]
    path = design.path_of(BLOCK)[0]
    nfet = lambda device: device.kind == "mos" and "nfet" in device.model
    groups = []
    for core in sorted({gate.rsplit("_", 1)[0].lower() for gate in GATES}):
        gbp, gbn, gtp, gtn = (f"{core}_{name}" for name in ("gbp", "gbn", "gtp", "gtn"))
        switch = lambda gate, *nets: find(block, lambda d: nfet(d) and d.gate == gate and d.touches(*nets),
                                          f"switch on {gate} to {', '.join(nets)}")[0]
        b1, b4 = switch(gbp, "sp"), switch(gbp, "sn")
        midp, midn = other(b1, "sp"), other(b4, "sn")
        b2, b3 = switch(gbn, "sp", midn), switch(gbn, "sn", midp)
        t1, t2, t3, t4 = switch(gtp, midp, "outp"), switch(gtn, midp, "outn"), switch(gtn, midn, "outp"), \
            switch(gtp, midn, "outn")
        name = core[1:]

        # A half LO period maps b1 onto b2 and t1 onto t3, and P and N swapped maps the SP side
        # onto the SN side with the IF inverted
        # A top switch makes a quarter of a bottom switch's IM2, so its offset is larger to clear the floor
        for quad, devices, value in (("bottom", (b1, b2, b3, b4), GATE_OFFSET),
                                     ("top", (t1, t3, t2, t4), TOP_SWITCH_OFFSET)):
            key = f"{name}_{quad}"
            group = Group(key, "running", [gate_offset(key, devices[0], design, 0, value)])
            group.members = [Member(device, path, key, sign) for device, sign in zip(devices, (1, 1, -1, -1))]
            groups.append(group)
    return groups


def lo_path_groups(design):
    if "nuklo_lodrv" not in design.paths:
        return []
    nfet = lambda device: device.kind == "mos" and "nfet" in device.model
    groups = []

    # First-stage device on INP of the drivers of LOIP and LOIN, which a half LO period maps onto each other
    driver = design.cells["nuklo_lodrv"]
    coupling = find(driver, lambda d: d.kind == "other" and d.touches("inp"), "input coupling on inp")[0]
    gate = [net for net in coupling.nets if net != "inp"][0]
    device = find(driver, lambda d: nfet(d) and d.gate == gate, f"first-stage device on {gate}")[0]
    placed = dict(design.paths["nuklo_lodrv"])
    by_output = {nets[driver.ports.index("out")]: index
                 for index, (path, nets) in enumerate(design.paths["nuklo_lodrv"])}
    if not {"loip", "loin"} <= set(by_output):
        raise NetlistError("no driver drives LOIP and LOIN")
    paths = list(placed)
    group = Group("drivers", "running",
                  [gate_offset("drivers", device, design, by_output["loip"], LO_PATH_OFFSET)])
    group.members = [Member(device, paths[by_output[net]], "drivers") for net in ("loip", "loin")]
    group.note = f"{device.name} of the drivers of LOIP and LOIN only"
    groups.append(group)

    # Master data device, mapped onto its twin by a half LO period
    if "nuklo_divider" not in design.paths:
        return groups
    divider = design.cells["nuklo_divider"]
    path = design.path_of("nuklo_divider")[0]
    data = find(divider, lambda d: nfet(d) and d.gate == "qn" and d.touches("in"), "master data device on QN")[0]
    twin = find(divider, lambda d: nfet(d) and d.gate == "qp" and d.touches("ip"), "master data device on QP")[0]
    group = Group("divider", "running", [gate_offset("divider", data, design, 0, LO_PATH_OFFSET)])
    group.members = [Member(data, path, "divider"), Member(twin, path, "divider")]
    group.note = f"{data.name} and {twin.name} of the divider only"
    groups.append(group)
    return groups


# Frozen phases: DC sweep of the input gates, outputs free

def frozen_analyses(measurements):
    sweep = "dc vdiff %g %g %g\n" % SWEEP
    lines = [sweep, "write im2dc_{phase}_nominal.raw v(ifp) v(ifn)\n"]
    for measurement in measurements:
        lines.append(alter_line(measurement.offset, measurement.index, measurement.value) + "\n")
        lines.append(sweep)
        lines.append("write im2dc_{phase}_" + measurement.key + ".raw v(ifp) v(ifn)\n")
        lines.append(alter_line(measurement.offset, measurement.index, 0.0) + "\n")
    return "".join(lines)


def sweep_terms(path):
    try:
        sweep = read_raw(path)["DC transfer characteristic"]
        return im2.second_order(sweep["v(v-sweep)"], sweep["v(ifp)"] - sweep["v(ifn)"], SWEEP_ORDER)
    except KeyError as missing:
        raise BenchError(f"{path}: no plot or vector {missing}") from None


def run_frozen(folder, header, netlist, top, design, measurements, phases):
    # Run the whole circuit and fold the switch gates over the LO period
    run(folder, "conversion.sp", conversion_deck(header, netlist, top))
    levels = gate_levels(folder, phases)
    log(f"{len(levels)} frozen phases, {len(measurements)} offsets at each")

    offsets = [measurement.offset for measurement in measurements]
    cells = folder / "im2_cells.spice"
    cells.write_text(insert_offsets(Path(netlist).read_text(), offsets))
    block = design.path_of(BLOCK)[0]
    gp, gn = (design.node(BLOCK, block, gate.lower()) for gate in INPUT_GATES)
    extra = GATE_SWEEP.format(gp=gp, gn=gn, vcm=design.node(BLOCK, block, "vcm")) + offset_sources(design, offsets)
    run(folder, "im2_frozen.sp", frozen_deck("NUKLO model, IF-side IIP2 terms", header, str(cells), top, extra,
                                             frozen_analyses(measurements), levels))

    # Mean over the phases of the second-order term and of the IF at zero input
    results = {}
    for key in ["nominal"] + [measurement.key for measurement in measurements]:
        terms = np.array([sweep_terms(folder / f"im2dc_{phase}_{key}.raw") for phase in range(len(levels))])
        results[key] = (im2.phase_mean(terms[:, 1]), im2.phase_mean(terms[:, 0]))
    return results


# Running LO: the upper level of the two-tone deck, plain and inverted

def twotone_deck(header, netlist, top, extra, save=()):
    path = ROOT / TWOTONE[top]
    title, body = path.read_text().split("\n", 1)
    include = f".include ip/{top}.spice\n"
    vectors = "v(rfsp) v(rfsn) v(ifp) v(ifn)"
    records = ".param records = 4\n"
    if include not in body or body.count(records) != 1 or ".control" not in body or vectors not in body:
        raise BenchError(f"{TWOTONE[top]} no longer has the lines that the model edits")
    body = body.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT / f'ip/{top}.spice'}\n")

    # Stop the one transient after the upper pair, behind the same lead-in
    body = body.replace(records, ".param records = 2\n")

    # Save, slice and write the extra vectors with the deck's own
    body = body.replace(".control", extra + ".control", 1)
    body = body.replace(vectors, " ".join((vectors,) + tuple(save)))
    return f"{title} (model IIP2 term)\n{body}"


@dataclass
class Running:
    level: object
    fundamental: float
    dc: float
    gate_tones: tuple = ()
    beat: complex = 0j


def read_running(folder, deck, save=()):
    tones = twotone.tones(folder / deck)
    columns = twotone.COLUMNS + tuple(save)
    records = []
    for inverted in (False, True):
        path = folder / twotone.record_name("upper", inverted)
        records.append((read_record(path, twotone.SPAN, columns), path))
    plain, inverted = (twotone.Record(record, tones) for record, _ in records)
    level = twotone.Level(plain, inverted)
    fundamental = 10 ** (min(level.db(tones.fund_low), level.db(tones.fund_high)) / 20)
    dc = np.mean([np.mean(record["v(ifp)"] - record["v(ifn)"]) for record, _ in records])
    result = Running(level, fundamental, dc)
    if save:
        record = records[0][0]
        gate = record[save[0]] - record[save[1]]
        result.gate_tones = tuple(phasor(gate, k) for k in tones.tone_bins)
        result.beat = plain.tone_phasors[1] * np.conj(plain.tone_phasors[0])
    return result


def run_running(folder, header, netlist, top, design, measurement=None, save=()):
    key = measurement.key if measurement else "nominal"
    work = folder / f"im2_{key}"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    extra = ""
    cells = netlist
    if measurement:
        cells = work / "cells.spice"
        cells.write_text(insert_offsets(Path(netlist).read_text(), [measurement.offset]))
        name = f"{measurement.key}_{measurement.index}"
        extra = offset_sources(design, [measurement.offset], {name: measurement.value})
    run(work, "twotone.sp", twotone_deck(header, cells, top, extra, save))
    return read_running(work, "twotone.sp", save)


# Spread over every device and drawn parameter

def device_sigmas(kit, device):
    if device.kind == "mos":
        sigmas = im2.mos_sigma(kit, device.model, device.params)
        if set(sigmas) != {"delvto"}:
            raise BenchError(f"{device.model} draws {', '.join(sorted(sigmas))}; the bench offsets delvto only")
        return sigmas
    return {name: sigma for name, (_, sigma) in resistor_sigma(kit, device).items()}


def summary(top, nominal, groups, sigmas):
    """Terms of every device, for the seed study."""
    measurements = {measurement.key: measurement for group in groups for measurement in group.measurements}
    return {
        "top": top,
        "input_dbm": nominal.level.input_dbm,
        "fundamental": nominal.fundamental,
        "nominal_im2": [nominal.level.even.real, nominal.level.even.imag],
        "nominal_dc": nominal.dc,
        "groups": {group.name: [{"cell": member.device.cell, "device": member.device.name, "path": member.path,
                                 "model": member.device.model, "key": member.key, "sign": member.sign,
                                 "sigmas": sigmas[id(member)]} for member in group.members]
                   for group in groups},
        "measurements": {key: {"im2": [m.im2.real, m.im2.imag], "dc": m.dc, "value": m.value,
                               "margin_db": m.margin_db if np.isfinite(m.margin_db) else None}
                         for key, m in measurements.items()},
    }


def main():
    parser = argparse.ArgumentParser(description="Run the model's IIP2 terms at the typical corner.")
    parser.add_argument("--top", default="nuklo", choices=sorted(TWOTONE), help="top cell of the LO path")
    parser.add_argument("--phases", type=int, default=behaviour.PHASES, help="frozen LO phases per period")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    options = parser.parse_args()
    top = options.top
    header, netlist, folder = signoff_run()

    # Find every group in the configured netlists
    kit = im2.Kit(header)
    bench_nets = top_instance(top).split()[1:-1]
    design = Design(parse(Path(netlist).read_text()), (ROOT / f"ip/{top}.spice").read_text(), bench_nets)
    frozen = frozen_groups(design, kit)
    running = switch_groups(design) + lo_path_groups(design)
    frozen_measurements = [measurement for group in frozen for measurement in group.measurements]
    running_measurements = [measurement for group in running for measurement in group.measurements]
    block = design.path_of(BLOCK)[0]
    save = tuple(f"v({design.node(BLOCK, block, gate.lower())})" for gate in INPUT_GATES)

    # Run the frozen decks and every two-tone deck side by side
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        nominal_job = pool.submit(run_running, folder, header, netlist, top, design, None, save)
        frozen_job = pool.submit(run_frozen, folder, header, netlist, top, design, frozen_measurements,
                                 options.phases)
        running_jobs = {measurement.key: pool.submit(run_running, folder, header, netlist, top, design, measurement)
                        for measurement in running_measurements}
        nominal = nominal_job.result()
        frozen_results = frozen_job.result()
        running_results = {key: job.result() for key, job in running_jobs.items()}

    # IM2 and IF offset per unit offset, against the nominal run
    level = nominal.level
    a2_nominal, dc_nominal = frozen_results["nominal"]
    for measurement in frozen_measurements:
        a2, dc = frozen_results[measurement.key]
        measurement.im2 = im2.im2_from_second_order((a2 - a2_nominal) / measurement.value, *nominal.gate_tones,
                                                     nominal.beat)
        measurement.dc = (dc - dc_nominal) / measurement.value
    for measurement in running_measurements:
        result = running_results[measurement.key]
        difference = result.level.even - level.even
        floor = np.hypot(result.level.even_floor, level.even_floor)
        measurement.im2 = difference / measurement.value
        measurement.dc = (result.dc - nominal.dc) / measurement.value
        measurement.margin_db = db20(abs(difference) / floor)

    # Terms of every device and drawn parameter
    im2_terms, dc_terms, variances, dc_variances, sigmas = [], [], {}, {}, {}
    for group in frozen + running:
        measured = {measurement.key: measurement for measurement in group.measurements}
        group_im2, group_dc = [], []
        for member in group.members:
            sigmas[id(member)] = device_sigmas(kit, member.device)
            measurement = measured[member.key]
            for sigma in sigmas[id(member)].values():
                group_im2.append(member.sign * measurement.im2 * sigma)
                group_dc.append(member.sign * measurement.dc * sigma)
        im2_terms += group_im2
        dc_terms += group_dc
        variances[group.name] = float(np.trace(im2.covariance(group_im2)))
        dc_variances[group.name] = float(np.sum(np.square(group_dc)))
    (folder / "model_iip2.json").write_text(json.dumps(summary(top, nominal, frozen + running, sigmas), indent=1) + "\n")

    # Spread of IM2 and of the IF offset over seeds
    cov = im2.covariance(im2_terms)
    im2_p90 = im2.magnitude_quantile(level.even, cov)
    offset_sigma = float(np.sqrt(np.sum(np.square(dc_terms))))
    offset_p90 = im2.offset_quantile(nominal.dc, offset_sigma)
    parts, dominant = im2.shares(variances)
    offset_parts, offset_dominant = im2.shares(dc_variances)

    # Report
    for group in frozen + running:
        for measurement in group.measurements:
            unit, scale = ("mV", 1e-3) if measurement.offset.kind == "gate" else ("ohm", 1.0)
            log(f"{group.name}: {measurement.offset.device.cell}.{measurement.offset.device.name} "
                f"{measurement.value / scale:g} {unit} ({group.reading}): IM2 "
                f"{measurement.im2.real * scale * 1e6:+.4f} {measurement.im2.imag * scale * 1e6:+.4f}j uV per {unit}, "
                f"IF offset {measurement.dc * scale * 1e3:+.4f} mV per {unit}"
                + (f", {measurement.margin_db:.1f} dB over the floor" if group.reading == "running" else ""))
        if group.note:
            log(f"{group.name}: {group.note}")
    nominal_iip2 = im2.iip2_dbm(level.input_dbm, nominal.fundamental, level.even)
    if level.even_db - level.even_floor_db < 20:
        nominal_iip2 = im2.iip2_dbm(level.input_dbm, nominal.fundamental, level.even_floor * 10)
        log("nominal IIP2 is the floor bound: its even-order part lies within 20 dB of its floor")
    log(f"dominant group for IM2: {dominant}, for the IF offset: {offset_dominant}")
    figures = {
        "input_dbm": level.input_dbm,
        "nominal_im2_uv": abs(level.even) * 1e6,
        "nominal_iip2_dbm": nominal_iip2,
        "im2_sigma_uv": np.sqrt(np.trace(cov)) * 1e6,
        "im2_p90_uv": im2_p90 * 1e6,
        "iip2_p90_dbm": im2.iip2_dbm(level.input_dbm, nominal.fundamental, im2_p90),
        "nominal_offset_mv": abs(nominal.dc) * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "offset_p90_mv": offset_p90 * 1e3,
        "dominant_share": parts[dominant],
    }
    for name, share in parts.items():
        figures[f"share_{name}"] = share
        figures[f"im2_{name}_uv"] = np.sqrt(variances[name]) * 1e6
    for name, share in offset_parts.items():
        figures[f"offset_share_{name}"] = share
        figures[f"offset_{name}_mv"] = np.sqrt(dc_variances[name]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, RecordError, NotEstablished, NetlistError, im2.Im2Error,
            behaviour.ModelError) as error:
        sys.exit(f"model_iip2: {error}")
