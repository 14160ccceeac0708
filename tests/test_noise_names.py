"""The model's noise groups against a real .noise run of ngspice with the kit's devices."""

import os
import subprocess
from pathlib import Path

import pytest

from nuklo import model
from nuklo.rawfile import read_raw

DECK = Path(__file__).parent / "cases" / "noise_names.sp"


@pytest.fixture(scope="module")
def plot(tmp_path_factory):
    # No kit or no ngspice fails the test: it is never skipped
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} not found"
    folder = tmp_path_factory.mktemp("noise_names")
    (folder / "noise_names.sp").write_text(DECK.read_text().replace("{lib}", str(library)))
    result = subprocess.run(["ngspice", "-b", "noise_names.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_raw(folder / "noise.raw")["Noise Spectral Density Curves"]


def test_ngspice_names_the_transistor_as_the_model_reads_it(plot):
    # The transistor's total as ngspice writes it, with its parts beside it
    total = "onoise.m.xm1.msky130_fd_pr__nfet_01v8"
    assert total in plot
    assert total + ".id" in plot


def test_split_noise_counts_the_transistor(plot):
    transistor = model.split_noise(plot, include=["xm1."])
    expected = float(plot["onoise.m.xm1.msky130_fd_pr__nfet_01v8"][0].real) ** 2
    assert expected > 0
    assert transistor["devices"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert transistor["source"] == 0


def test_split_noise_counts_the_kit_resistor_once(plot):
    resistor = model.split_noise(plot, include=["xr1."])
    expected = sum(float(values[0].real) ** 2 for name, values in plot.items()
                   if name.startswith("onoise_r.xr1.") and not name.endswith(("_thermal", "_1overf")))
    assert expected > 0
    assert resistor["devices"] == pytest.approx(expected, rel=1e-6, abs=0)


def test_split_noise_sums_to_the_ngspice_total(plot):
    every = model.split_noise(plot)
    total = float(plot["onoise_spectrum"][0].real) ** 2
    assert every["source"] == pytest.approx(float(plot["onoise_rrfp"][0].real) ** 2, rel=1e-6, abs=0)
    assert every["source"] + every["devices"] == pytest.approx(total, rel=1e-4, abs=0)
    # The transistor is the larger part here, so dropping it cannot pass
    assert every["devices"] > 0.5 * total
