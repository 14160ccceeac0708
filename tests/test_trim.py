"""Trim code tests."""

import pytest

from nuklo.trim import CodeError, code_bits, code_levels


@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0, 0)),
    (1, (0, 0, 0, 0, 1)),
    (-1, (1, 0, 0, 0, 1)),
    (5, (0, 0, 1, 0, 1)),
    (-5, (1, 0, 1, 0, 1)),
    (8, (0, 1, 0, 0, 0)),
    (-12, (1, 1, 1, 0, 0)),
    (15, (0, 1, 1, 1, 1)),
    (-15, (1, 1, 1, 1, 1)),
])
def test_code_bits(code, bits):
    assert code_bits(code) == bits


def test_levels_follow_the_supply():
    levels = code_levels(-6, 1.71)
    assert levels == {"TRIM4": 1.71, "TRIM3": 0, "TRIM2": 1.71, "TRIM1": 1.71, "TRIM0": 0}


@pytest.mark.parametrize("code", [16, -16, 2.5, "3", None, True])
def test_garbled_code_fails(code):
    with pytest.raises(CodeError):
        code_bits(code)
