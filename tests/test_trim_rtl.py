"""Trim logic bench tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nuklo.testbench_log import LogError, read_count

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def case(name):
    return (CASES / name).read_text()


def test_counts_failures():
    assert read_count(case("trim_search_failed.log"), "failures") == 2


def test_counts_unknown_outputs():
    assert read_count(case("trim_reset_passed.log"), "unknown_outputs") == 0


@pytest.mark.parametrize("name, figure, message", [
    ("trim_search_no_figure.log", "failures", "no failures figure"),
    ("trim_search_garbled.log", "failures", "unparsed line"),
    ("trim_search_twice.log", "failures", "2 lines give failures"),
    ("trim_reset_negative.log", "unknown_outputs", "unparsed line"),
    ("trim_search_failed.log", "unknown_outputs", "no unknown_outputs figure"),
])
def test_bad_logs_fail(name, figure, message):
    with pytest.raises(LogError, match=message):
        read_count(case(name), figure)


def run_bench(arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/trim_rtl.py", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_bench_prints_both_figures(tmp_path):
    result = run_bench([str(tmp_path)])
    assert result.returncode == 0
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines() if FIGURE.match(line))
    assert figures == {"failures": "0", "unknown_outputs": "0"}
    assert (tmp_path / "trim_plant.txt").is_file()


def test_bench_fails_when_the_folder_is_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run_bench([str(blocker)])
    assert result.returncode != 0
    assert "trim_rtl:" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
