#!/usr/bin/env python3
"""Model IIP2 spread against seeds of one group."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from nuklo import im2, twotone
from nuklo.netlist import NetlistError, edit_device, parse
from nuklo.record import read_record
from nuklo.spectrum import db20

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# Kit devices behind a wrapper of their own, so that one group keeps its mismatch
def wrapper(model, params):
    ports = "d g s b" if "fet" in model else "r0 r1 b"
    defaults = " ".join(f"{name}=1" for name in params)
    values = " ".join(f"{name}={{{name}}}" for name in params)
    return (f".subckt {model}_drawn {ports} {defaults} mismatch_factor=1\n"
            f"x0 {ports} {model} {values}\n"
            f".ends {model}_drawn\n")


def drawn_netlist(text, members):
    """Give the group's devices their mismatch back, with every other device frozen."""
    lines = text.splitlines()
    models = {}
    for member in members:
        model = member["model"]

        def redirect(line, words):
            params = [word.split("=", 1)[0].lower() for word in words if "=" in word]
            if models.setdefault(model, params) != params:
                raise SystemExit(f"{member['device']} gives {model} other parameters than its group")
            return re.sub(rf"\b{model}\b", f"{model}_drawn", line, flags=re.I)

        try:
            edit_device(lines, member["cell"], member["device"], redirect)
        except NetlistError as error:
            raise SystemExit(str(error)) from None
    return "\n".join(lines) + "\n" + "".join(wrapper(model, params) for model, params in sorted(models.items()))


def element_names(kit, start, cell):
    """ngspice names of the drawn elements of one device placed at start."""
    if "fet" in cell:
        return [f"@m.{start}.m{cell}[delvto]"]
    while True:
        body = kit.subckt(cell)
        elements = [statement.split() for statement in body[1:] if not statement.startswith(".")]
        if len(elements) == 1 and elements[0][0].lower().startswith("x"):
            start += "." + elements[0][0].lower()
            cell = next(word.lower() for word in elements[0][1:] if word.lower() in kit.subckts)
            continue
        break
    return [f"@r.{start}.{words[0].lower()}[resistance]" for words in elements
            if words[0].lower().startswith("r") and words[0].lower() in ("rhead", "rbody")]


def probes_of(kit, members):
    """Each device's drawn elements beside those of a frozen copy, which gives the nominal at temperature."""
    probes, copies = [], []
    for index, member in enumerate(members):
        params = " ".join(f"{name}={value}" for name, value in member["params"].items())
        if "fet" in member["model"]:
            probes.append([(name, None) for name in element_names(kit, f"{member['path']}.{member['device']}.x0",
                                                                  member["model"])])
            continue
        copies.append(f"xnom{index} nom{index} 0 0 {member['model']} {params}")
        probes.append(list(zip(element_names(kit, f"{member['path']}.{member['device']}.x0", member["model"]),
                               element_names(kit, f"xnom{index}", member["model"]))))
    return probes, "".join(line + "\n" for line in copies)


def seed_header(text, seed):
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
                     (".param mismatch_factor=1", ".param mismatch_factor=0")):
        if old not in text:
            raise SystemExit(f"the header has no line {old}")
        text = text.replace(old, new)
    return re.sub(r"\.option seed=\d+", f".option seed={seed}", text)


def probe_lines(probes):
    # Print what each device of the group drew, and its frozen copy
    return "".join(f"print {name}\n" for device in probes for pair in device for name in pair if name)


def run_seed(run, base, seed, members, probes, copies):
    folder = base / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(seed_header((run / "header.spice").read_text(), seed))
    (folder / "cells.spice").write_text(drawn_netlist((run / "cells.spice").read_text(), members))
    deck = (run / "im2_nominal" / "twotone.sp").read_text()
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    if len(includes) != 3:
        raise SystemExit("the bench's nominal deck does not include a header, a netlist and a top cell")
    deck = deck.replace(f".include {includes[0]}\n", f".include {folder / 'header.spice'}\n", 1)
    deck = deck.replace(f".include {includes[1]}\n", f".include {folder / 'cells.spice'}\n", 1)
    deck = deck.replace(".control", copies + ".control", 1)
    deck = deck.replace(".endc", probe_lines(probes) + ".endc", 1)
    (folder / "twotone.sp").write_text(deck)
    print(f"running seed {seed} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "twotone.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "twotone.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit(f"seed {seed}: ngspice exited {result.returncode}")

    # Read the level and the drawn thresholds
    tones = twotone.tones(folder / "twotone.sp")
    records = [read_record(folder / twotone.record_name("upper", inverted), twotone.SPAN, twotone.COLUMNS)
               for inverted in (False, True)]
    level = twotone.Level(*(twotone.Record(record, tones) for record in records))
    fundamental = 10 ** (min(level.db(tones.fund_low), level.db(tones.fund_high)) / 20)
    dc = np.mean([np.mean(record["v(ifp)"] - record["v(ifn)"]) for record in records])
    # Threshold shifts in volts and resistor deviations in ohms
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", result.stdout, re.M))
    shifts = []
    for device in probes:
        try:
            shifts.append(sum(float(printed[probe]) - (float(printed[nominal]) if nominal else 0.0)
                              for probe, nominal in device))
        except KeyError as missing:
            raise SystemExit(f"seed {seed}: ngspice printed no {missing}") from None
    return seed, level, fundamental, dc, shifts


def running_check(run, summary, key):
    """Run one frozen group's offset with the LO running and set it beside the DC sweep's figure."""
    import model_iip2 as bench
    from nuklo.netlist import Design

    top = summary["top"]
    header, netlist = run / "header.spice", run / "cells.spice"
    design = Design(parse(netlist.read_text()), (bench.ROOT / f"ip/{top}.spice").read_text(),
                    bench.top_instance(top).split()[1:-1])
    groups = bench.frozen_groups(design, im2.Kit(header))
    measurement = next((m for group in groups for m in group.measurements if m.key == key), None)
    if measurement is None:
        raise SystemExit(f"no frozen measurement {key}")
    folder = run.parent / f"running_{key}"
    folder.mkdir(exist_ok=True)
    nominal = bench.read_running(run / "im2_nominal", "twotone.sp")
    result = bench.run_running(folder, header, netlist, top, design, measurement)
    unit = 1e-3 if measurement.offset.kind == "gate" else 1.0
    running = (result.level.even - nominal.level.even) / measurement.value * unit
    frozen = complex(*summary["measurements"][key]["im2"]) * unit
    floor = np.hypot(result.level.even_floor, nominal.level.even_floor)
    print(f"{key}: IM2 per {'mV' if unit < 1 else 'ohm'} {running.real * 1e6:+.4f} {running.imag * 1e6:+.4f}j uV "
          f"with the LO running ({db20(abs(result.level.even - nominal.level.even) / floor):.1f} dB over the floor), "
          f"{frozen.real * 1e6:+.4f} {frozen.imag * 1e6:+.4f}j uV from the frozen phases")
    print(f"{key}: IF offset per unit {(result.dc - nominal.dc) / measurement.value * unit * 1e3:+.4f} mV running, "
          f"{summary['measurements'][key]['dc'] * unit * 1e3:+.4f} mV frozen")


def spread(summary, measurements):
    """The model's figures from every group's terms."""
    terms, variances = [], {}
    for name, members in summary["groups"].items():
        group = []
        for member in members:
            unit = complex(*measurements[member["key"]]["im2"]) * member["sign"]
            group += [unit * sigma for sigma in member["sigmas"].values()]
        terms += group
        variances[name] = float(np.trace(im2.covariance(group)))
    nominal = complex(*summary["nominal_im2"])
    p90 = im2.magnitude_quantile(nominal, im2.covariance(terms))
    parts, dominant = im2.shares(variances)
    return im2.iip2_dbm(summary["input_dbm"], summary["fundamental"], p90), p90, parts, dominant


def corrected(run, summary):
    """Replace frozen IM2 terms by the running checks beside the run, each with its P/N mirror."""
    import model_iip2 as bench

    measurements = {key: dict(value) for key, value in summary["measurements"].items()}
    nominal = bench.read_running(run / "im2_nominal", "twotone.sp")
    for folder in sorted(run.parent.glob("running_*")):
        key = folder.name[len("running_"):]
        result = bench.read_running(folder / f"im2_{key}", "twotone.sp")
        value = measurements[key]["value"]
        running = (result.level.even - nominal.level.even) / value
        frozen = complex(*measurements[key]["im2"])

        # The mirror on the other side reads the same terms with the IF inverted
        group = next(members for members in summary["groups"].values() if any(m["key"] == key for m in members))
        keys = {member["key"] for member in group} - {key}
        mirror = [other for other in keys
                  if abs(complex(*measurements[other]["im2"]) + frozen) < 0.01 * abs(frozen)
                  and abs(measurements[other]["dc"] + measurements[key]["dc"]) < 0.01 * abs(measurements[key]["dc"])]
        if len(mirror) != 1:
            raise SystemExit(f"{key}: found {len(mirror)} mirrored measurements")
        measurements[key]["im2"] = [running.real, running.imag]
        measurements[mirror[0]]["im2"] = [-running.real, -running.imag]
        print(f"{key} and {mirror[0]}: IM2 per unit {running * 1e6:.4g} uV running in place of {frozen * 1e6:.4g} uV")
    for label, values in (("as the bench reads it", summary["measurements"]), ("with the running checks", measurements)):
        iip2, p90, parts, dominant = spread(summary, values)
        print(f"{label}: IIP2 that 90% of seeds exceed {iip2:.2f} dBm, IM2 {p90 * 1e6:.3f} uV, dominant group "
              f"{dominant} ({parts[dominant]:.2f}); shares " + ", ".join(f"{name} {share:.3f}"
                                                                   for name, share in parts.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the model_iip2 or model_iip2_divlo bench at tt")
    parser.add_argument("--group", help="group that keeps its mismatch (default: the model's dominant group)")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--running", metavar="KEY", help="run one frozen group's offset with the LO running instead")
    parser.add_argument("--corrected", action="store_true",
                        help="print the model's figures with the running checks in place of their frozen terms")
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()
    summary = json.loads((run / "model_iip2.json").read_text())
    measurements = summary["measurements"]
    if arguments.running:
        running_check(run, summary, arguments.running)
        return
    if arguments.corrected:
        corrected(run, summary)
        return

    # Model terms of the group
    def group_terms(name):
        terms = []
        for member in summary["groups"][name]:
            measured = measurements[member["key"]]
            unit = complex(*measured["im2"]) * member["sign"]
            terms += [unit * sigma for sigma in member["sigmas"].values()]
        return terms

    variances = {name: float(np.trace(im2.covariance(group_terms(name)))) for name in summary["groups"]}
    group = arguments.group or max(variances, key=variances.get)
    members = summary["groups"][group]
    print(f"group {group} of {summary['top']}: {len(members)} devices keep their mismatch", flush=True)
    nominal = complex(*summary["nominal_im2"])
    cov = im2.covariance(group_terms(group))
    base = run.parent / f"seeds_{group}"

    kit = im2.Kit(run / "header.spice")
    cells = parse((run / "cells.spice").read_text())
    for member in members:
        member["params"] = cells[member["cell"]].devices[member["device"]].params
    probes, copies = probes_of(kit, members)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda seed: run_seed(run, base, seed, members, probes, copies),
                                range(1, arguments.seeds + 1)))

    # Each seed against the model's sum over the drawn shifts
    print(f"{'seed':>4} {'IM2 re uV':>10} {'IM2 im uV':>10} {'model re':>9} {'model im':>9} {'IIP2 dBm':>9} "
          f"{'model dBm':>9} {'offset mV':>9} {'model mV':>9}")
    deviations = []
    for seed, level, fundamental, dc, shifts in results:
        predicted, predicted_dc = nominal, summary["nominal_dc"]
        for member, shift in zip(members, shifts):
            measured = measurements[member["key"]]
            predicted += member["sign"] * complex(*measured["im2"]) * shift
            predicted_dc += member["sign"] * measured["dc"] * shift
        deviations.append(level.even - nominal)
        print(f"{seed:4d} {level.even.real * 1e6:10.3f} {level.even.imag * 1e6:10.3f} {predicted.real * 1e6:9.3f} "
              f"{predicted.imag * 1e6:9.3f} {im2.iip2_dbm(level.input_dbm, fundamental, level.even):9.2f} "
              f"{im2.iip2_dbm(summary['input_dbm'], summary['fundamental'], predicted):9.2f} "
              f"{dc * 1e3:9.3f} {predicted_dc * 1e3:9.3f}")

    # Spread of the seeds beside the model's
    deviations = np.array(deviations)
    p90 = im2.magnitude_quantile(nominal, cov)
    print(f"rms IM2 deviation over the seeds: {np.sqrt(np.mean(np.abs(deviations) ** 2)) * 1e6:.3f} uV, "
          f"model {np.sqrt(np.trace(cov)) * 1e6:.3f} uV")
    print(f"IIP2 that 90% of seeds exceed, model: {im2.iip2_dbm(summary['input_dbm'], summary['fundamental'], p90):.2f} dBm;"
          f" seeds, worst and second worst: "
          + ", ".join(f"{value:.2f}" for value in sorted(
              im2.iip2_dbm(level.input_dbm, fundamental, level.even) for _, level, fundamental, _, _ in results)[:2])
          + f" dBm; nominal {db20(abs(nominal)):.2f} dBV")


if __name__ == "__main__":
    main()
