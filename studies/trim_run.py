#!/usr/bin/env python3
"""IIP2 trim run at one seed."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

from iip2_terms import run_deck
from nuklo import trim_plant, twotone
from nuklo.deck import DeckError
from nuklo.record import RecordError
from trim_study import DECKS, body_with_code, load_run, run_code, top_cell

FOUND = re.compile(r"^case 0, offset [-0-9.]+ uV: code (-?\d+)$", re.M)


class TrimError(Exception):
    pass


def plant_table(folder, im2_by_code):
    """Write the search's table for this seed: in-phase IM2, linear on each side of code zero."""
    zero = im2_by_code[0]
    up = (im2_by_code[trim_plant.FULL_SCALE] - zero) / trim_plant.FULL_SCALE
    down = (zero - im2_by_code[-trim_plant.FULL_SCALE]) / trim_plant.FULL_SCALE
    values = [zero] + [zero + (up if code > 0 else down) * code for code in trim_plant.CODES]
    path = folder / "trim_plant.txt"
    path.write_text(f"1 {len(trim_plant.CODES)}\n" + " ".join(f"{value:.6f}" for value in values) + "\n")
    return path, up, down


def search(folder, table):
    """Run the search in Icarus on the table and return the code it finds."""
    image = folder / "nuklo_trim_sar_tb.vvp"
    commands = (["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                 str(ROOT / "rtl/nuklo_trim_sar.sv"), str(ROOT / "tb/nuklo_trim_sar_tb.sv")],
                ["vvp", "-n", str(image), f"+table={table}"])
    output = ""
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True)
        output += result.stdout + result.stderr
        if result.returncode:
            raise TrimError(f"{command[0]} exited {result.returncode}: {output}")
    (folder / "search.log").write_text(output)
    found = FOUND.findall(output)
    if len(found) != 1:
        raise TrimError(f"the search printed {len(found)} codes, see {folder / 'search.log'}")
    return int(found[0])


def full_run(code, study):
    """Run the whole two-tone deck at one code and return IIP2 as the bench reads it."""
    folder = study.base / f"full{code:+d}"
    deck = study.header + body_with_code(code, study.supply, -35.0, study.top)
    run_deck(folder, study.cells, deck, f"the two-tone deck at code {code:+d}")
    tones = twotone.tones(folder / "run.sp")
    levels = [twotone.read_level(folder, level, tones, report=lambda line: None) for level in twotone.LEVELS]
    figure = twotone.iip2_dbm(*levels)
    return code, figure.value, f"{figure.kind} ({figure.detail})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a signoff sim run at tt on the extracted core")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", default="build/trim_run")
    parser.add_argument("--top", default="nuklo", choices=sorted(DECKS), help="top cell of the LO path")
    arguments = parser.parse_args()

    header, cells, supply = load_run(Path(arguments.run), arguments.seed, "trim_run")
    base = Path(arguments.out).resolve() / f"{arguments.top}_seed{arguments.seed}"
    study = SimpleNamespace(header=header + top_cell(None, 0, arguments.top), cells=cells, supply=supply,
                            tone_dbm=-35.0, base=base, top=arguments.top)

    # Measure IM2 at code zero and both ends for the search's table
    ends = (0, trim_plant.FULL_SCALE, -trim_plant.FULL_SCALE)
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda code: run_code(code, study), ends))
    im2_by_code = {code: im2.real * 1e6 for code, _, im2, _, _ in results}
    table, up, down = plant_table(base, im2_by_code)
    print(f"seed {arguments.seed}: IM2 {im2_by_code[0]:+.3f} uV at code 0, {up:+.3f} uV per step above "
          f"and {down:+.3f} uV per step below")

    # Search the code in Icarus, then run the whole circuit before and after
    code = search(base, table)
    print(f"the search found code {code:+d}")
    with ThreadPoolExecutor(2) as pool:
        figures = list(pool.map(lambda value: full_run(value, study), (0, code)))
    for value, iip2, detail in figures:
        print(f"IIP2 at code {value:+d}: {iip2:+.1f} dBm, {detail}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, RuntimeError, RecordError, DeckError) as error:
        sys.exit(f"trim_run: {error}")
