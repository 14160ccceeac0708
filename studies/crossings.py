#!/usr/bin/env python3
"""Crossing runs."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/nuklo.toml"
BENCHES = ("ppf", "core_op", "buf", "lo_swing", "conversion")
POSTS = {"conversion": "benches/post_conversion.py"}
SCHEMATIC_ONLY = ("core_op", "lo_swing")

# Each crossing starts from a sign-off corner and swaps the passives where asked
CROSSINGS = {
    "ss_1v71_m20c_rc_low": ("ss_cold", "low"),
    "ff_1v71_85c_rc_high": ("ff_hot", "high"),
    "ff_1v71_85c_rc_low": ("ff_hot", None),
}


def swap_passives(deck, level):
    deck = re.sub(r"parameters_(res|cap)_\w+\.spice", rf"parameters_\1_{level}.spice", deck)
    deck = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                  lambda match: f"rescap/res_{level}__cap_{level}{match.group(1) or ''}.spice", deck)
    return deck


def run(bench, name, corner, level, out):
    print(f"running {bench} at {name}", flush=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "vdd=1.71"]
    if bench in SCHEMATIC_ONLY:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / f"build/signoff/nuklo.sim.{bench}"
    runs = sorted(folder.glob(f"spec/{bench}/*/run.sp"))
    if not runs:
        sys.exit(f"crossings: {bench} left no run deck: {result.stdout}{result.stderr}")
    target = out / name / bench
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(runs[0].parent, target)
    shutil.copy(folder / "spice/.spiceinit", target / ".spiceinit")
    if level is None:
        (target / "figures.txt").write_text(result.stdout)
        return result.stdout

    # Rerun with the passives at the other extreme
    deck = swap_passives((target / "run.sp").read_text(), level)
    (target / "run.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    if log.returncode:
        sys.exit(f"crossings: ngspice failed for {bench} at {name}")
    lines = [line for line in log.stdout.splitlines() if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip())]
    if bench in POSTS:
        post = subprocess.run([sys.executable, str(ROOT / POSTS[bench]), str(target)],
                              capture_output=True, text=True)
        if post.returncode:
            sys.exit(f"crossings: post failed for {bench} at {name}: {post.stderr}")
        lines += [line for line in post.stdout.splitlines() if " = " in line]
    text = "\n".join(lines) + "\n"
    (target / "figures.txt").write_text(text)
    return text


def main():
    out = ROOT / "build/crossings"
    for name, (corner, level) in CROSSINGS.items():
        for bench in BENCHES:
            print(run(bench, name, corner, level, out), flush=True)


if __name__ == "__main__":
    main()
