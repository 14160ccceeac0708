"""Post script tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nuklo import twotone

from synthetic import conversion_record, leakage_record, twotone_record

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


def test_conversion_from_signoff_dir(tmp_path):
    conversion_record(tmp_path / "conversion.txt", gain_db=10.0, idd_ma=4.5)
    result = run("post_conversion.py", environment_folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"gain_db", "idd_ma"}
    assert values["gain_db"] == pytest.approx(10.0, abs=0.01)
    assert values["idd_ma"] == pytest.approx(4.5, abs=1e-3)


def test_leakage_from_argument(tmp_path):
    leakage_record(tmp_path / "leakage.txt", lo2_dbm=-60.0, offset_volts=-1.2e-3)
    result = run("post_leakage.py", folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"lo2_isolation_db", "offset_mv"}
    assert values["lo2_isolation_db"] == pytest.approx(63.0, abs=0.05)
    assert values["offset_mv"] == pytest.approx(1.2, abs=1e-4)
    assert "lo2_isolation_db measured" in result.stdout


def test_twotone_prints_both_and_their_kind(tmp_path):
    for seed, (name, level) in enumerate(zip(twotone.RECORDS, (-25.0, -35.0, -45.0)), start=1):
        twotone_record(tmp_path / name, level, iip2=None, seed=seed)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"iip3_dbm", "iip2_dbm"}
    assert values["iip3_dbm"] == pytest.approx(5.0, abs=0.2)
    assert values["iip2_dbm"] > 45.0
    assert "iip3_dbm measured" in result.stdout
    assert "iip2_dbm floor bound" in result.stdout


def test_twotone_leaves_out_a_figure_not_established(tmp_path):
    for seed, (name, level) in enumerate(zip(twotone.RECORDS, (-25.0, -35.0, -45.0)), start=1):
        twotone_record(tmp_path / name, level, im3_order=2, seed=seed)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode == 0
    assert "iip3_dbm not established" in result.stderr
    assert "iip3_dbm" not in figures(result.stdout)
    assert "iip2_dbm" in figures(result.stdout)


def test_twotone_with_no_figure_exits_nonzero(tmp_path):
    for seed, (name, level) in enumerate(zip(twotone.RECORDS, (-25.0, -35.0, -45.0)), start=1):
        twotone_record(tmp_path / name, level, im3_order=2, iip5=-25.0, seed=seed)
    result = run("post_twotone.py", folder=tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm not established" in result.stderr
    assert "iip2_dbm not established" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("script", ["post_conversion.py", "post_leakage.py", "post_twotone.py"])
def test_missing_record_exits_nonzero(tmp_path, script):
    result = run(script, folder=tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_run_folder_exits_nonzero():
    result = run("post_conversion.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_record_exits_nonzero(tmp_path):
    path = conversion_record(tmp_path / "conversion.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("post_conversion.py", folder=tmp_path)
    assert result.returncode != 0
    assert "line 41 is not numeric" in result.stderr
