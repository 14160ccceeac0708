"""Post script tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nuklo import twotone

from synthetic import ROOT as CASES_ROOT, conversion_record, copy_deck, leakage_record, twotone_level

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(script, folder=None, environment_folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if environment_folder is not None:
        environment["SIGNOFF_DIR"] = str(environment_folder)
    arguments = [sys.executable, f"benches/{script}"] + ([str(folder)] if folder else [])
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            match = FIGURE.match(line)
            assert match, f"stray line with ' = ': {line}"
            found[match.group(1)] = float(match.group(2))
    return found


CASES = CASES_ROOT / "tests" / "cases"


def test_conversion_from_signoff_dir(tmp_path):
    copy_deck(tmp_path, "conversion")
    conversion_record(tmp_path / "conversion.txt", gain_db=10.0, idd_ma=4.5)
    result = run("post_conversion.py", environment_folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"gain_db", "idd_ma"}
    assert values["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert values["idd_ma"] == pytest.approx(4.5, abs=1e-3)


def test_leakage_from_argument(tmp_path):
    copy_deck(tmp_path, "leakage")
    leakage_record(tmp_path / "leakage.txt", lo2_dbm=-60.0, offset_volts=-1.2e-3)
    result = run("post_leakage.py", folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"lo2_isolation_db", "offset_mv"}
    assert values["lo2_isolation_db"] == pytest.approx(63.0, abs=0.05)
    assert values["offset_mv"] == pytest.approx(1.2, abs=1e-4)
    assert "lo2_isolation_db measured" in result.stdout


def twotone_run(folder, **options):
    copy_deck(folder, "twotone")
    for seed, (level, input_dbm) in enumerate(zip(twotone.LEVELS, (-25.0, -35.0)), start=1):
        twotone_level(folder, level, input_dbm, seed=seed, **options)


def test_twotone_prints_both_and_their_kind(tmp_path):
    twotone_run(tmp_path, iip2=None)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"iip3_dbm", "iip2_dbm"}
    assert values["iip3_dbm"] == pytest.approx(5.0, abs=0.2)
    assert values["iip2_dbm"] > 45.0
    assert "iip3_dbm measured" in result.stdout
    assert "iip2_dbm floor bound" in result.stdout


def test_twotone_prints_both_parts_at_each_level(tmp_path):
    # IIP2 of +40 dBm and a fifth-order part 6 dB under IM2 at the upper level of -25 dBm
    twotone_run(tmp_path, iip2=40.0, iip5=(5 * -25.0 + 50.0 + 40.0 + 6.0) / 4, floor_volts=1e-9)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["iip2_dbm"] == pytest.approx(40.0, abs=0.1)
    upper = re.search(r"^upper level -25.00 dBm: 4 MHz even-order part (\S+) dBV .* over a floor of (\S+) dBV, "
                      r"odd-order part (\S+) dBV over a floor of (\S+) dBV$", result.stdout, re.M)
    assert upper, result.stdout
    even, even_floor, odd, odd_floor = (float(value) for value in upper.groups())
    assert even == pytest.approx(-50.0 - 40.0 + 9.7, abs=0.05)
    assert odd == pytest.approx(even - 6.0, abs=0.05)

    # Print each part's own floor
    level = twotone.read_level(tmp_path, "upper", twotone.tones(tmp_path / "run.sp"), report=lambda line: None)
    assert even_floor == pytest.approx(level.even_floor_db, abs=0.01)
    assert odd_floor == pytest.approx(level.odd_floor_db, abs=0.01)
    assert -190.0 < min(even_floor, odd_floor) and max(even_floor, odd_floor) < -175.0
    assert re.search(r"^lower level -35.00 dBm: 4 MHz even-order part ", result.stdout, re.M)


def test_twotone_leaves_out_a_figure_not_established(tmp_path):
    twotone_run(tmp_path, im3_order=2)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode == 0
    assert "iip3_dbm not established" in result.stderr
    assert "iip3_dbm" not in figures(result.stdout)
    assert "iip2_dbm" in figures(result.stdout)


def test_twotone_with_records_not_inverted_exits_nonzero(tmp_path):
    twotone_run(tmp_path)
    lower = tmp_path / twotone.record_name("lower")
    (tmp_path / twotone.record_name("lower", inverted=True)).write_text(lower.read_text())
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode != 0
    assert "is not the plain record's tone inverted" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("script, record", [("post_conversion.py", "conversion"),
                                            ("post_leakage.py", "leakage"),
                                            ("post_twotone.py", "twotone")])
def test_missing_run_deck_exits_nonzero(tmp_path, script, record):
    {"conversion": lambda: conversion_record(tmp_path / "conversion.txt"),
     "leakage": lambda: leakage_record(tmp_path / "leakage.txt"),
     "twotone": lambda: twotone_run(tmp_path)}[record]()
    (tmp_path / "run.sp").unlink(missing_ok=True)
    result = run(script, folder=tmp_path)
    assert result.returncode != 0
    assert "run.sp: file not found" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("case, reason", [("deck_garbled_frequency.sp", "is not a plain number"),
                                          ("deck_off_bin.sp", "not on a bin")])
def test_conversion_with_a_garbled_frequency_exits_nonzero(tmp_path, case, reason):
    conversion_record(tmp_path / "conversion.txt")
    (tmp_path / "run.sp").write_text((CASES / case).read_text())
    result = run("post_conversion.py", folder=tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("bench, script, old, new", [
    ("leakage", "post_leakage.py", ".param f_lo = 1.22e9", ".param f_lo = 1.23e9"),
    ("leakage", "post_leakage.py", ".param f_lo2 = 2.44e9", ".param f_lo2 = 2.4401e9"),
    ("twotone", "post_twotone.py", ".param f_rf2 = 2.456e9", ".param f_rf2 = 2.4561e9"),
    ("twotone", "post_twotone.py", ".param f_lo2 = 2.44e9", ".param f_lo2 = 2.44e9x"),
])
def test_tone_off_its_bin_or_garbled_exits_nonzero(tmp_path, bench, script, old, new):
    if bench == "leakage":
        leakage_record(tmp_path / "leakage.txt")
    else:
        twotone_run(tmp_path)
    deck = copy_deck(tmp_path, bench)
    text = deck.read_text()
    assert old in text
    deck.write_text(text.replace(old, new))
    result = run(script, folder=tmp_path)
    assert result.returncode != 0
    assert f"post_{bench}:" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("script", ["post_conversion.py", "post_leakage.py", "post_twotone.py"])
def test_missing_record_exits_nonzero(tmp_path, script):
    copy_deck(tmp_path, script[len("post_"):-len(".py")])
    result = run(script, folder=tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_run_folder_exits_nonzero():
    result = run("post_conversion.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_record_exits_nonzero(tmp_path):
    copy_deck(tmp_path, "conversion")
    path = conversion_record(tmp_path / "conversion.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("post_conversion.py", folder=tmp_path)
    assert result.returncode != 0
    assert "line 41 is not numeric" in result.stderr
