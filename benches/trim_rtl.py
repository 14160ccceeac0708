#!/usr/bin/env python3
"""Trim logic benches in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(ROOT))

from nuklo import trim_plant
from nuklo.testbench_log import LogError, is_figure_line, read_count

RTL = ROOT / "rtl" / "nuklo_trim_sar.sv"
TESTBENCHES = (
    ("search", ROOT / "tb" / "nuklo_trim_sar_tb.sv", "failures", True),
    ("reset", ROOT / "tb" / "nuklo_trim_sar_reset_tb.sv", "unknown_outputs", False),
)
TIMEOUT_SECONDS = 300


class BenchError(Exception):
    pass


def run_folder(arguments):
    if len(arguments) > 1:
        folder = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "trim_rtl"
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BenchError(f"cannot make the run folder: {error}") from None
    return folder.resolve()


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_SECONDS} s") from None
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        sys.stderr.write(output)
        raise BenchError(f"{command[0]} exited with {result.returncode} (log in {log_path})")
    return output


def simulate(folder, name, testbench, figure, plusargs):
    image = folder / f"{name}.vvp"
    print(f"building the {name} testbench")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL),
         str(testbench)], folder / f"{name}_build.log")

    print(f"running the {name} testbench")
    output = run(["vvp", "-n", str(image), *plusargs], folder / f"{name}.log")
    for line in output.splitlines():
        if not is_figure_line(line):
            print(f"  {line}")
    return read_count(output, figure, f"{name} testbench")


def main():
    folder = run_folder(sys.argv)

    # Write the plant table
    table = folder / "trim_plant.txt"
    try:
        offsets = trim_plant.case_offsets()
        trim_plant.write_table(table, offsets)
    except (ValueError, OSError) as error:
        raise BenchError(f"cannot write the plant table: {error}") from None
    print(f"wrote {len(offsets)} cases to {table}")

    # Run both testbenches, then print their figures together
    figures = {}
    for name, testbench, figure, reads_table in TESTBENCHES:
        plusargs = [f"+table={table}"] if reads_table else []
        figures[figure] = simulate(folder, name, testbench, figure, plusargs)
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LogError) as error:
        sys.exit(f"trim_rtl: {error}")
