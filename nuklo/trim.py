"""Trim code levels."""

FULL_SCALE = 15
PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")


class CodeError(ValueError):
    pass


def code_bits(code):
    # Sign and magnitude, TRIM4 first: a negative code sets TRIM4 and steers into SP
    if isinstance(code, bool) or not isinstance(code, int):
        raise CodeError(f"trim code {code!r} is not an integer")
    if abs(code) > FULL_SCALE:
        raise CodeError(f"trim code {code} lies outside -{FULL_SCALE} to +{FULL_SCALE}")
    magnitude = abs(code)
    return (int(code < 0),) + tuple((magnitude >> bit) & 1 for bit in (3, 2, 1, 0))


def code_levels(code, supply):
    return dict(zip(PINS, (bit * supply for bit in code_bits(code))))
