"""IIP2 term and spread tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from nuklo import im2

CASES = Path(__file__).parent / "cases" / "kit"


# Second-order coefficient and the phase mean

def test_second_order_known_answer():
    volts = np.arange(-0.04, 0.0401, 0.005)
    values = 3e-3 + 0.8 * volts - 0.25 * volts ** 2 + 2.0 * volts ** 3
    offset, a2 = im2.second_order(volts, values)
    assert offset == pytest.approx(3e-3, rel=1e-9)
    assert a2 == pytest.approx(-0.25, rel=1e-6)


@pytest.mark.parametrize("volts, values", [
    (np.linspace(0.0, 0.04, 17), np.zeros(17)),
    (np.linspace(-0.04, 0.04, 5), np.zeros(5)),
    (np.linspace(-0.04, 0.04, 17), np.r_[np.zeros(16), np.nan]),
    (np.linspace(-0.04, 0.04, 17), np.zeros(16)),
])
def test_second_order_bad_sweep_fails(volts, values):
    with pytest.raises(im2.Im2Error):
        im2.second_order(volts, values)


def test_phase_mean_needs_phases():
    assert im2.phase_mean([1.0, 3.0]) == 2.0
    with pytest.raises(im2.Im2Error):
        im2.phase_mean([1.0])
    with pytest.raises(im2.Im2Error):
        im2.phase_mean([1.0, float("inf")])


# a2 to IM2 to IIP2

def test_im2_of_a_square_law():
    # y = a2 v^2 of A1 cos(w1 t + p1) + A2 cos(w2 t + p2) holds a2 A1 A2 at w2 - w1
    tone1, tone2 = 0.008 * np.exp(0.3j), 0.006 * np.exp(-0.5j)
    beat = 0.016 * np.exp(-0.8j)
    product = im2.im2_from_second_order(-0.2, tone1, tone2, beat)
    assert product == pytest.approx(-0.2 * 0.008 * 0.006 + 0j, abs=1e-12)

    # A gate beat a quarter turn from the source beat turns the product with it
    turned = im2.im2_from_second_order(0.2, tone1, tone2 * 1j, beat)
    assert turned == pytest.approx(0.2 * 0.008 * 0.006j, abs=1e-12)


def test_iip2_of_a_polynomial():
    # y = a1 v + a2 v^2 meets its IM2 where the tone amplitude is a1 / a2
    a1, a2, amplitude = 1.0, 0.1, 0.01
    iip2 = im2.iip2_dbm(-35.0, a1 * amplitude, im2.im2_from_second_order(a2, amplitude, amplitude, 1.0))
    assert iip2 == pytest.approx(-35.0 + 20 * math.log10(a1 / (a2 * amplitude)), abs=1e-9)
    assert iip2 == pytest.approx(25.0, abs=1e-9)

    # A product twice as large is 6 dB worse, whatever its sign
    assert im2.iip2_dbm(-35.0, 1e-2, -2e-5) == pytest.approx(im2.iip2_dbm(-35.0, 1e-2, 1e-5) - 6.0206, abs=1e-3)


def test_iip2_needs_a_product():
    with pytest.raises(im2.Im2Error):
        im2.iip2_dbm(-35.0, 1e-2, 0.0)
    with pytest.raises(im2.Im2Error):
        im2.iip2_dbm(-35.0, 0.0, 1e-6)


# Phasor spread and its 90% point

def test_covariance_of_terms():
    cov = im2.covariance([3 + 0j, 4j, 1 + 1j])
    assert cov == pytest.approx(np.array([[10.0, 1.0], [1.0, 17.0]]))


def test_quantile_of_a_circular_spread():
    # Rayleigh: P(|Z| < r) = 1 - exp(-r^2 / 2 s^2), so r90 = s sqrt(2 ln 10)
    cov = im2.covariance([1.0, 1j])
    assert im2.magnitude_quantile(0j, cov) == pytest.approx(math.sqrt(2 * math.log(10)), rel=5e-3)


def test_quantile_of_an_in_phase_spread():
    # Half-normal: r90 = 1.6449 sigma, whatever the direction of the terms
    assert im2.magnitude_quantile(0j, im2.covariance([3e-6, -4e-6])) == pytest.approx(1.6449 * 5e-6, rel=5e-3)
    assert im2.magnitude_quantile(0j, im2.covariance([3e-6j, 4e-6j])) == pytest.approx(1.6449 * 5e-6, rel=5e-3)


def test_quantile_moves_with_the_nominal():
    cov = im2.covariance([1e-6])
    far = im2.magnitude_quantile(10e-6 + 0j, cov)
    assert far == pytest.approx(10e-6 + 1.2816e-6, rel=2e-3)
    # A nominal across the spread lands in the same place
    assert im2.magnitude_quantile(-10e-6j, im2.covariance([1e-6j])) == pytest.approx(far, rel=2e-3)


def test_quantile_is_repeatable():
    cov = im2.covariance([1 + 2j, 0.5 - 1j])
    assert im2.magnitude_quantile(0.3 + 0j, cov) == im2.magnitude_quantile(0.3 + 0j, cov)


def test_quantile_of_a_garbled_covariance_fails():
    with pytest.raises(im2.Im2Error):
        im2.magnitude_quantile(0j, np.array([[1.0, 0.5], [0.0, 1.0]]))
    with pytest.raises(im2.Im2Error):
        im2.magnitude_quantile(0j, np.array([[1.0, 0.0], [0.0, -1.0]]))
    with pytest.raises(im2.Im2Error):
        im2.magnitude_quantile(0j, np.eye(3))


# Offset spread

def test_offset_quantile_known_answers():
    assert im2.offset_quantile(0.0, 2e-3) == pytest.approx(1.6449 * 2e-3, rel=1e-4)
    # Far from zero only the upper tail counts
    assert im2.offset_quantile(20e-3, 1e-3) == pytest.approx(21.2816e-3, rel=1e-4)
    assert im2.offset_quantile(-20e-3, 1e-3) == pytest.approx(21.2816e-3, rel=1e-4)
    assert im2.offset_quantile(5e-3, 0.0) == 5e-3


def test_offset_quantile_bad_input_fails():
    with pytest.raises(im2.Im2Error):
        im2.offset_quantile(0.0, -1e-3)
    with pytest.raises(im2.Im2Error):
        im2.offset_quantile(float("nan"), 1e-3)


def test_shares_pick_the_larger_group_in_either_order():
    parts, dominant = im2.shares({"loads": 1.0, "switches": 3.0})
    assert dominant == "switches" and parts["switches"] == pytest.approx(0.75)
    parts, dominant = im2.shares({"switches": 1.0, "loads": 3.0})
    assert dominant == "loads" and parts["loads"] == pytest.approx(0.75)
    with pytest.raises(im2.Im2Error):
        im2.shares({"loads": 0.0})


# Kit deviations, from a copy of the kit's statements in tests/cases/kit

@pytest.fixture(scope="module")
def kit():
    return im2.Kit(CASES / "header.spice")


def test_nfet_deviation_known_answer(kit):
    # 3.356 mV um over sqrt(l w), times the geometry factors on the delvto line
    w, l = 30.0, 0.15
    factors = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    sigmas = im2.mos_sigma(kit, "sky130_fd_pr__nfet_01v8", {"w": w, "l": l, "nf": 12})
    assert set(sigmas) == {"delvto"}
    assert sigmas["delvto"] == pytest.approx(3.356e-3 / math.sqrt(w * l) * factors, rel=1e-9)
    assert sigmas["delvto"] == pytest.approx(2.209e-3, rel=1e-3)


def test_pfet_deviation_has_no_geometry_factor(kit):
    sigmas = im2.mos_sigma(kit, "sky130_fd_pr__pfet_01v8", {"w": 440.0, "l": 0.25, "nf": 88})
    assert sigmas["delvto"] == pytest.approx(5.856e-3 / math.sqrt(110.0), rel=1e-9)


def test_commented_draw_is_not_drawn(kit):
    # The deltox line of the kit is a comment, so only delvto is drawn
    assert "deltox" not in im2.mos_sigma(kit, "sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 1.0})


def test_resistor_head_and_body(kit):
    elements = im2.resistor_sigma(kit, "sky130_fd_pr__res_high_po_1p41", {"l": 7.47})
    weff = 1.41 - 0.001
    head, head_sigma = elements["rhead"]
    body, body_sigma = elements["rbody"]
    assert head == pytest.approx(345.8312 / (weff + 0.1558), rel=1e-9)
    assert head_sigma == pytest.approx(head * 6.3e-2 / math.sqrt(1.41), rel=1e-9)
    assert body == pytest.approx(325.0 * (7.47 + 0.247) / weff, rel=1e-9)
    assert body_sigma == pytest.approx(body * 2.06e-2 / math.sqrt(1.41 * 7.47), rel=1e-9)


def test_missing_kit_parameter_fails(tmp_path):
    text = (CASES / "continuous" / "models.spice").read_text().replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "")
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models.spice").write_text(text)
    (tmp_path / "header.spice").write_text(".include continuous/models.spice\n")
    with pytest.raises(im2.Im2Error):
        im2.mos_sigma(im2.Kit(tmp_path / "header.spice"), "sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 1.0})


def test_garbled_kit_expression_fails(tmp_path):
    text = (CASES / "continuous" / "models.spice").read_text().replace("/sqrt(l*w*mult)", "/sqrt(l*w*mult")
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models.spice").write_text(text)
    (tmp_path / "header.spice").write_text(".include continuous/models.spice\n")
    with pytest.raises(im2.Im2Error):
        im2.mos_sigma(im2.Kit(tmp_path / "header.spice"), "sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 1.0})


def test_missing_kit_file_or_cell_fails(kit, tmp_path):
    with pytest.raises(im2.Im2Error):
        im2.Kit(tmp_path / "header.spice")
    with pytest.raises(im2.Im2Error):
        im2.mos_sigma(kit, "sky130_fd_pr__nokit_01v8", {"w": 1.0, "l": 1.0})
