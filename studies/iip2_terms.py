#!/usr/bin/env python3
"""IIP2 term sensitivities."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import leakage, twotone
from nuklo.record import read_record
from nuklo.spectrum import db20

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("nuklo", "nuklo_bias", "nuklo_ppf", "nuklo_mixer", "nuklo_gm", "nuklo_core", "nuklo_load",
         "nuklo_buf", "nuklo_trim")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# One known offset at a time, each as an edit of the cell netlists
def offset_source(cell, line_pattern, net, name, volts):
    def edit(text):
        text = copy_cell(text, cell)
        body = re.compile(rf"^(\.subckt {cell}_x .*?^\.ends {cell}_x)", re.M | re.S)
        def repl(match):
            block = match.group(1)
            block = re.sub(line_pattern, lambda m: m.group(0).replace(f" {net} ", f" {net}_os "), block,
                           count=1, flags=re.M)
            return block.replace(f".ends {cell}_x", f"v{name} {net}_os {net} dc {volts}\n.ends {cell}_x")
        return body.sub(repl, text)
    return edit


def gate_offset(cell, device, volts):
    def edit(text):
        text = copy_cell(text, cell)
        head, tail = text.split(f".subckt {cell}_x", 1)
        tail = re.sub(rf"^({device} \S+) (\S+) ", rf"\1 \2_os{device} ", tail, count=1, flags=re.M)
        gate = re.search(rf"^{device} \S+ (\S+)_os{device} ", tail, re.M).group(1)
        tail = tail.replace(f".ends {cell}_x", f"vos{device} {gate}_os{device} {gate} dc {volts}\n.ends {cell}_x", 1)
        return head + f".subckt {cell}_x" + tail
    return edit


# Drive the four phases from exact quadrature behind 300 ohm, in place of the filter
def exact_quadrature(text):
    body = re.search(r"^\.subckt nuklo_ppf .*?^\.ends nuklo_ppf\n", text, re.M | re.S).group(0)
    phases = {"LOIP": 0, "LOQP": -90, "LOIN": 180, "LOQN": 90}
    lines = [".subckt nuklo_ppf LOP LON LOIP LOQP LOIN LOQN VSS"]
    for name, degrees in phases.items():
        lines.append(f"v{name} {name}_s VSS sin(0 0.55 1.22e9 0 0 {degrees})")
        lines.append(f"r{name} {name}_s {name} 300")
    lines.append("rlo LOP LON 100")
    lines.append(".ends nuklo_ppf\n")
    return text.replace(body, "\n".join(lines))


def scale_parameter(cell, device, parameter, factor):
    def edit(text):
        text = copy_cell(text, cell)
        def repl(match):
            value = float(match.group(2)) * factor
            return f"{match.group(1)}{value:.6g}"
        block = re.compile(rf"(^{device} [^\n]* {parameter}=)([0-9.eE+-]+)", re.M)
        head, tail = text.split(f".subckt {cell}_x", 1)
        return head + f".subckt {cell}_x" + block.sub(repl, tail, count=1)
    return edit


# Give xmain (or the named instance) its own copy of a cell, so an edit touches one side only
INSTANCE_OF = {"nuklo_core": "xmain", "nuklo_gm": "xgm", "nuklo_load": "xload"}


def copy_cell(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}\n", text, re.M | re.S)
    copy = match.group(0).replace(f".subckt {cell} ", f".subckt {cell}_x ").replace(
        f".ends {cell}", f".ends {cell}_x")
    text = text.replace(match.group(0), match.group(0) + copy)
    instance = INSTANCE_OF[cell]
    return re.sub(rf"^({instance} [^\n]*) {cell}$", rf"\1 {cell}_x", text, count=1, flags=re.M)


# Freeze the mismatch of whole blocks, by instance, through the kit's mismatch_factor
BLOCKS = ("xgm", "xload", "xmain", "xcomp", "xppf", "xbias", "xbuf")


def frozen(*instances):
    def edit(text):
        text = re.sub(r"^(\.subckt nuklo_\w+ [^\n]*)$", r"\1 mismatch_factor=1", text, flags=re.M)
        for instance in instances:
            text = re.sub(rf"^({instance} [^\n]*)$", r"\1 mismatch_factor=0", text, count=1, flags=re.M)
        return text
    return edit


CASES = {
    "nominal": lambda text: text,
    "bottom_gate_5mv": offset_source("nuklo_core", r"^xrbp GBP VBB .*$", "VBB", "osb", "5m"),
    "top_gate_5mv": offset_source("nuklo_core", r"^xrtp GTP VBT .*$", "VBT", "ost", "5m"),
    "load_1pct": scale_parameter("nuklo_load", "xrlp", "l", 1.01),
    "input_gate_5mv": offset_source("nuklo_gm", r"^xrgp GP VCM .*$", "VCM", "osi", "5m"),
    "bleed_1pct": scale_parameter("nuklo_load", "xmbp", "w", 1.01),
    "tail_1pct": scale_parameter("nuklo_gm", "xmtailp", "w", 1.01),
    "xmb1_2mv": gate_offset("nuklo_core", "xmb1", "2m"),
    "xmt1_2mv": gate_offset("nuklo_core", "xmt1", "2m"),
    "xminp_1mv": gate_offset("nuklo_gm", "xminp", "1m"),
    "xmb1_2mv_sp_cap": lambda text: gate_offset("nuklo_core", "xmb1", "2m")(text).replace(
        ".ends nuklo_mixer", "cextp SP VSS 0.5p\ncextn SN VSS 0.5p\n.ends nuklo_mixer"),
    "xmb1_2mv_wide": lambda text: gate_offset("nuklo_core", "xmb1", "2m")(re.sub(
        r"^(xmb\d [^\n]*) w=30 l=0.15 nf=12", r"\1 w=60 l=0.15 nf=24", text, flags=re.M)),
    "bottom_w45": lambda text: re.sub(r"^(xmb\d [^\n]*) w=30 l=0.15 nf=12", r"\1 w=45 l=0.15 nf=18",
                                     text, flags=re.M),
    "coupling_2x": lambda text: re.sub(r"^(xc[bt][pn] [^\n]*) w=14 l=14", r"\1 w=20 l=20", text, flags=re.M),
    "bottom_w45_coupling_2x": lambda text: re.sub(
        r"^(xc[bt][pn] [^\n]*) w=14 l=14", r"\1 w=20 l=20",
        re.sub(r"^(xmb\d [^\n]*) w=30 l=0.15 nf=12", r"\1 w=45 l=0.15 nf=18", text, flags=re.M), flags=re.M),
    "xmb1_2mv_exact_quadrature": lambda text: exact_quadrature(gate_offset("nuklo_core", "xmb1", "2m")(text)),
    "all_blocks": frozen(),
    "no_gm": frozen("xgm"),
    "no_load": frozen("xload"),
    "no_cores": frozen("xmain", "xcomp"),
    "no_ppf": frozen("xppf"),
    "no_bias": frozen("xbias"),
    "no_buf": frozen("xbuf"),
    "only_cores": frozen(*(b for b in BLOCKS if b not in ("xmain", "xcomp"))),
}
for block in BLOCKS:
    CASES[f"only_{block[1:]}"] = frozen(*(b for b in BLOCKS if b != block))


def build_deck(header, body):
    # Stop the two-tone deck after its first record, the upper level
    return header + body.replace(".param records = 4\n", ".param records = 1\n")


def run_deck(folder, cells, deck, name):
    """Run one deck in its own folder with the sign-off's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    # Read the kit's models as the sign-off does
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"running {name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")


def upper_level(folder):
    """Tone level, IM2 against the beat, its floor and the weaker tone of the upper record."""
    tones = twotone.tones(folder / "run.sp")
    level = twotone.Record(read_record(folder / twotone.record_name("upper"), twotone.SPAN, twotone.COLUMNS),
                           tones)
    fund = min(level.db(tones.fund_low), level.db(tones.fund_high))
    return level.input_dbm, level.im2, level.floor_db(tones.im2), fund


def run_case(name, deck, header, body, cells, base):
    folder = base / name
    run_deck(folder, CASES[name](cells), build_deck(header, body), name)
    if deck == "leakage":
        record = read_record(folder / "leakage.txt", leakage.SPAN, leakage.COLUMNS)
        isolation = leakage.lo2_isolation_db(record, leakage.tones(folder / "run.sp"))
        return name, isolation.value, leakage.signed_offset_mv(record), None, None
    return (name,) + upper_level(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a signoff sim run, for its model header")
    parser.add_argument("--out", default="build/iip2_terms")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--deck", choices=("twotone", "leakage"), default="twotone")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_intermixed_args()

    # Take the kit header from the given run and the body from the two-tone deck
    run = Path(arguments.run)
    header = run.joinpath("run.sp").read_text()
    header = header[:header.index(".include cells.spice")] + ".include cells.spice\n"
    if arguments.seed is not None:
        header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        header = re.sub(r"\.option seed=\d+", f".option seed={arguments.seed}", header)
    deck = arguments.deck
    body = (ROOT / f"benches/{deck}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include ip/nuklo.spice\n", "")
    cells = "".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS)
    base = Path(arguments.out).resolve()

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda name: run_case(name, deck, header, body, cells, base), arguments.cases))

    # Print the signed IF offset for each case
    if deck == "leakage":
        print(f"{'case':18} {'isolation dB':>12} {'offset mV':>10}")
        for name, isolation, offset, _, _ in results:
            print(f"{name:18} {isolation:12.2f} {offset:10.3f}")
        return

    # Print IM2 against the f2-f1 beat for each case
    print(f"{'case':18} {'tone dBm':>9} {'IM2 re uV':>10} {'IM2 im uV':>10} {'IM2 dBV':>8} "
          f"{'floor dBV':>9} {'IIP2 dBm':>9}")
    for name, tone_dbm, im2, floor, fund in results:
        iip2 = tone_dbm + fund - db20(abs(im2))
        print(f"{name:18} {tone_dbm:9.2f} {im2.real * 1e6:10.3f} {im2.imag * 1e6:10.3f} "
              f"{db20(abs(im2)):8.2f} {floor:9.2f} {iip2:9.2f}")


if __name__ == "__main__":
    main()
