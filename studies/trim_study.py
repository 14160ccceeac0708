#!/usr/bin/env python3
"""IM2 against trim code."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from iip2_terms import build_deck, run_deck, upper_level
from nuklo.spectrum import db20
from nuklo.trim import code_levels

CODES = (-15, -8, -4, 0, 4, 8, 15)
MOST_JOBS = 3
# Two-tone deck of each top cell
DECKS = {"nuklo": "benches/twotone.sp", "nuklo_divlo": "benches/twotone_divlo.sp"}


def header_of(run, seed):
    # Take the kit header from the run, whose cells.spice holds the extracted core
    text = (run / "run.sp").read_text()
    if ".include cells.spice" not in text:
        sys.exit(f"trim_study: {run / 'run.sp'} does not include cells.spice")
    header = text[:text.index(".include cells.spice")] + ".include cells.spice\n"
    if seed is None:
        return header

    # Turn mismatch on with the given seed
    for pattern, value in ((r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1"),
                           (r"^\.option seed=\d+ *$", f".option seed={seed}")):
        header, count = re.subn(pattern, value, header, count=1, flags=re.M)
        if count != 1:
            sys.exit(f"trim_study: the run header has no line matching {pattern}")
    return header


def load_run(run, seed, script):
    """Header with mismatch at the seed, the cells and the supply of a run on the extracted core."""
    header = header_of(run, seed)
    cells = (run / "cells.spice").read_text()
    if "nuklo_mixer, extracted" not in cells or ".subckt nuklo_trim " not in cells:
        sys.exit(f"{script}: {run / 'cells.spice'} lacks the extracted nuklo_mixer or nuklo_trim")
    supply = float(re.search(r"^\.param vdd=([0-9.]+)$", header, re.M).group(1))
    return header, cells, supply


def top_cell(sink, sink_ua, top="nuklo"):
    text = (ROOT / f"ip/{top}.spice").read_text()
    if sink is None:
        return text

    # Add an ideal sink for the study only, which raises that side's switch current
    line = f"isink{sink.lower()} {sink} VSS dc {sink_ua:g}u\n"
    return text.replace(f".ends {top}\n", f"{line}.ends {top}\n")


def body_with_code(code, supply, tone_dbm, top="nuklo"):
    body = (ROOT / DECKS[top]).read_text().split("\n", 1)[1]
    body = body.replace(f".include ip/{top}.spice\n", "")
    body, count = re.subn(r"^\.param prf_dbm = -35$", f".param prf_dbm = {tone_dbm:g}", body, flags=re.M)
    if count != 1:
        sys.exit("trim_study: the two-tone deck does not set its upper level to -35 dBm")

    # Drive the code pins with the code's levels
    sources = "".join(f"v{pin.lower()} {pin.lower()} 0 {level:g}\n"
                      for pin, level in code_levels(code, supply).items())
    drive = f"* trim code {code:+d}\n{sources}"
    tied = re.compile(rf"^\* trim code zero\n(xdut [^\n]* iref) 0 0 0 0 0 {top}$", re.M)
    body, count = tied.subn(lambda match: f"{drive}{match.group(1)} trim4 trim3 trim2 trim1 trim0 {top}", body)
    if count != 1:
        sys.exit("trim_study: the two-tone deck has no xdut line with its code pins tied to 0")
    return body


def run_code(code, study):
    folder = study.base / f"code{code:+d}"
    deck = build_deck(study.header, body_with_code(code, study.supply, study.tone_dbm, study.top))
    run_deck(folder, study.cells, deck, f"code {code:+d}")
    print(f"done code {code:+d}", flush=True)
    return (code,) + upper_level(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a signoff sim run at tt on the extracted core")
    parser.add_argument("--seed", type=int, help="turn mismatch on with this seed")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--tone-dbm", type=float, default=-35.0, help="available power per tone")
    parser.add_argument("--sink", choices=("SP", "SN"), help="add an ideal DC sink from this node")
    parser.add_argument("--sink-ua", type=float, default=75.0)
    parser.add_argument("--out", default="build/trim_study")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--top", default="nuklo", choices=sorted(DECKS), help="top cell of the LO path")
    arguments = parser.parse_args()

    header, cells, supply = load_run(Path(arguments.run), arguments.seed, "trim_study")
    name = "nominal" if arguments.seed is None else f"seed{arguments.seed}"
    name += f"_{arguments.tone_dbm:g}dbm"
    if arguments.sink:
        name += f"_sink{arguments.sink.lower()}{arguments.sink_ua:g}ua"
    study = SimpleNamespace(header=header + top_cell(arguments.sink, arguments.sink_ua, arguments.top),
                            cells=cells, supply=supply, tone_dbm=arguments.tone_dbm, top=arguments.top,
                            base=Path(arguments.out).resolve() / name)

    with ThreadPoolExecutor(min(arguments.jobs, MOST_JOBS)) as pool:
        results = list(pool.map(lambda code: run_code(code, study), arguments.codes))

    # Print IM2 against the f2-f1 beat for each code
    print(f"{name}, extracted core")
    print(f"{'code':>5} {'tone dBm':>9} {'IF dBV':>7} {'IM2 re uV':>10} {'IM2 im uV':>10} {'IM2 dBV':>8} "
          f"{'floor dBV':>9} {'IIP2 dBm':>9}")
    for code, tone_dbm, im2, floor, fund in results:
        iip2 = tone_dbm + fund - db20(abs(im2))
        print(f"{code:+5d} {tone_dbm:9.2f} {fund:7.2f} {im2.real * 1e6:10.3f} {im2.imag * 1e6:10.3f} "
              f"{db20(abs(im2)):8.2f} {floor:9.2f} {iip2:9.2f}")


if __name__ == "__main__":
    main()
