"""Deck parameter reader tests."""

import pytest

from nuklo import conversion, leakage, twotone
from nuklo.deck import DeckError, evaluate, instance, read_params, spice_number, subckt

from synthetic import ROOT

CASES = ROOT / "tests" / "cases"
NAMES = ("f_rf", "f_lo", "f_lo2")


def test_well_formed_deck_known_answer():
    values = read_params(CASES / "deck_well_formed.sp", NAMES)
    assert values == {"f_rf": 2.452e9, "f_lo": 1.22e9, "f_lo2": 2.44e9}


def test_names_are_case_blind():
    assert read_params(CASES / "deck_well_formed.sp", ("F_LO",)) == {"F_LO": 1.22e9}


@pytest.mark.parametrize("case, reason", [
    ("deck_garbled_frequency.sp", "f_rf = 2.452o9 is not a plain number"),
    ("deck_expression_frequency.sp", "is not a plain number"),
    ("deck_duplicate_frequency.sp", "f_rf is set more than once"),
    ("deck_altered_frequency.sp", "alterparam changes f_lo"),
])
def test_garbled_deck_fails(case, reason):
    with pytest.raises(DeckError, match=reason):
        read_params(CASES / case, NAMES)


def test_missing_parameter_fails():
    with pytest.raises(DeckError, match="no .param f_rf2"):
        read_params(CASES / "deck_well_formed.sp", ("f_rf", "f_rf2"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="file not found"):
        read_params(tmp_path / "run.sp", NAMES)


def test_title_line_is_not_read(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(".param f_rf = 1e9\n.param f_lo = 2e9\n")
    assert read_params(path, ("f_lo",)) == {"f_lo": 2e9}
    with pytest.raises(DeckError, match="no .param f_rf"):
        read_params(path, ("f_rf",))


def test_bench_decks_give_their_bins():
    assert conversion.tones(ROOT / "benches/conversion.sp") == conversion.Tones(613, 3)
    assert conversion.tones(ROOT / "benches/mixer_block.sp") == conversion.Tones(613, 3)
    assert leakage.tones(ROOT / "benches/leakage.sp") == leakage.Tones(50, 100)
    assert twotone.tones(ROOT / "benches/twotone.sp") == twotone.Tones((1226, 1228), 6, 8, 4, 10, 2)


def test_divided_lo_source_lands_on_the_2lo_bin(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("title\n.param f_lo = 2.44e9\n.param f_lo2 = 2.44e9\n")
    assert leakage.tones(path) == leakage.Tones(100, 100)


def test_tone_off_its_bin_fails():
    with pytest.raises(DeckError, match="not on a bin"):
        conversion.tones(CASES / "deck_off_bin.sp")


@pytest.mark.parametrize("lo2", ["2.45e9", "1.21e9", "3.66e9"])
def test_commutation_neither_lo_nor_twice_fails(tmp_path, lo2):
    path = tmp_path / "run.sp"
    path.write_text(f"title\n.param f_rf = 2.452e9\n.param f_lo = 1.22e9\n.param f_lo2 = {lo2}\n")
    with pytest.raises(DeckError, match="neither f_lo nor 2 f_lo"):
        conversion.tones(path)


def test_twotone_products_on_odd_bins_fail(tmp_path):
    # Tones 2 MHz apart put IM2 on bin 1, beside nothing empty
    path = tmp_path / "run.sp"
    path.write_text("title\n.param f_rf1 = 2.452e9\n.param f_rf2 = 2.454e9\n"
                    ".param f_lo = 1.22e9\n.param f_lo2 = 2.44e9\n")
    with pytest.raises(DeckError, match="do not leave odd bins empty"):
        twotone.tones(path)


def test_twotone_tones_out_of_order_fail(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("title\n.param f_rf1 = 2.456e9\n.param f_rf2 = 2.452e9\n"
                    ".param f_lo = 1.22e9\n.param f_lo2 = 2.44e9\n")
    with pytest.raises(DeckError, match="f_rf1 below f_rf2"):
        twotone.tones(path)


# Values, expressions, subcircuits and instances

@pytest.mark.parametrize("text, value", [("0.3f", 0.3e-15), ("100a", 100e-18), ("2.5k", 2500.0),
                                         ("1meg", 1e6), ("1m", 1e-3), ("5fF", 5e-15), ("1e-15", 1e-15),
                                         ("-2u", -2e-6)])
def test_spice_number_known_answer(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["f0.3", "", "1..2", "{c_near}"])
def test_garbled_number_fails(text):
    with pytest.raises(DeckError):
        spice_number(text)


def test_expression_known_answer():
    values = {"c_near": 0.3e-15, "C_SKEW": 4e-15}
    assert evaluate("{c_near + c_skew / 2}", values) == pytest.approx(2.3e-15, rel=1e-9, abs=0)
    assert evaluate("{c_near - c_skew / 2}", values) == pytest.approx(-1.7e-15, rel=1e-9, abs=0)
    assert evaluate("'-(c_near * 2)'", values) == pytest.approx(-0.6e-15, rel=1e-9, abs=0)
    assert evaluate("c_near", values) == pytest.approx(0.3e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, reason", [("{c_far + 1}", "c_far has no value"),
                                          ("{sqrt(c_near)}", "only numbers, names"),
                                          ("{c_near +}", "not an expression"),
                                          ("{c_near / 0}", "division by zero")])
def test_garbled_expression_fails(text, reason):
    with pytest.raises(DeckError, match=reason):
        evaluate(text, {"c_near": 1.0})


def test_subckt_known_answer():
    ports, defaults, body = subckt(CASES / "coupling_cell.spice", "coupled")
    assert ports == ["VDD", "VSS", "RFP", "RFN", "LOP", "LON"]
    assert defaults == {"c_lop_rfp": "0.3f", "c_lon_rfp": "0.3f", "c_ck_rfn": "100a"}
    assert body[1] == "cclrp LOP RFP {c_lop_rfp}"
    with pytest.raises(DeckError, match="no complete subcircuit"):
        subckt(CASES / "coupling_cell.spice", "nuklo")


def test_instance_known_answer():
    nets, values = instance(CASES / "coupling_deck.sp", "xdut")
    assert nets == ["vdd", "0", "rfp", "rfn", "lop", "lon", "coupled"]
    assert values == {"c_lop_rfp": "{c_near + c_skew / 2}", "c_lon_rfp": "{c_near - c_skew / 2}"}
    with pytest.raises(DeckError, match="no instance xmix"):
        instance(CASES / "coupling_deck.sp", "xmix")
