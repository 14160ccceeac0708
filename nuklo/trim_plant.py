"""IIP2 trim plant."""

import argparse
import sys
from pathlib import Path

# Values that the logic bench uses, from the DAC's step bench at tt (bit
# currents over the mean LSB of 9.78 uA) and the IM2 study on the extracted
# core at tt, -35 dBm per tone (0.83 uV per LSB at seed 4, 0.77 at seed 1).
# The table spreads offsets over the DAC's reach of about +-12 uV.
STEP_WEIGHTS_LSB = (0.9953, 1.9911, 3.9846, 7.9789)
K_UV_PER_LSB = 0.8

MAGNITUDE_BITS = 4
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
CODES = tuple(range(-FULL_SCALE, FULL_SCALE + 1))
SPREAD_STEPS_PER_LSB = 4


def check_parameters(weights, k_uv_per_lsb):
    if len(weights) != MAGNITUDE_BITS:
        raise ValueError(f"{len(weights)} step weights given, the DAC has {MAGNITUDE_BITS}")
    if any(weight <= 0 for weight in weights):
        raise ValueError(f"step weights must be positive: {list(weights)}")
    # A positive code must raise the in-phase IM2, or the search runs away
    if k_uv_per_lsb <= 0:
        raise ValueError(f"k_uv_per_lsb must be positive, not {k_uv_per_lsb}")


def dac_lsb(code, weights=STEP_WEIGHTS_LSB):
    if code not in CODES:
        raise ValueError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
    magnitude = abs(code)
    steps = sum(weight for bit, weight in enumerate(weights) if magnitude >> bit & 1)
    return -steps if code < 0 else steps


def im2_uv(code, offset_uv, weights=STEP_WEIGHTS_LSB, k_uv_per_lsb=K_UV_PER_LSB):
    check_parameters(weights, k_uv_per_lsb)
    return offset_uv + k_uv_per_lsb * dac_lsb(code, weights)


def trim_range_uv(weights=STEP_WEIGHTS_LSB, k_uv_per_lsb=K_UV_PER_LSB):
    check_parameters(weights, k_uv_per_lsb)
    return k_uv_per_lsb * sum(weights)


def case_offsets(weights=STEP_WEIGHTS_LSB, k_uv_per_lsb=K_UV_PER_LSB):
    reach = trim_range_uv(weights, k_uv_per_lsb)

    # Spread a quarter LSB apart, so that both ends, every code and every
    # half code are met exactly
    count = 2 * FULL_SCALE * SPREAD_STEPS_PER_LSB
    spread = [reach * (2 * index - count) / count for index in range(count + 1)]

    # Add offsets past both ends
    beyond = [reach + k_uv_per_lsb / 2, 3 * reach]
    return spread + beyond + [-offset for offset in beyond]


def write_table(path, offsets, weights=STEP_WEIGHTS_LSB, k_uv_per_lsb=K_UV_PER_LSB):
    lines = [f"{len(offsets)} {len(CODES)}"]
    for offset in offsets:
        values = [offset] + [im2_uv(code, offset, weights, k_uv_per_lsb) for code in CODES]
        lines.append(" ".join(f"{value:.6f}" for value in values))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nuklo.trim_plant",
        description="Write the IM2 table that the trim logic bench reads.")
    parser.add_argument("table", help="output file")
    parser.add_argument("--k-uv-per-lsb", type=float, default=K_UV_PER_LSB,
                        help=f"in-phase IM2 per LSB (default {K_UV_PER_LSB})")
    parser.add_argument("--weights", type=float, nargs=MAGNITUDE_BITS, default=STEP_WEIGHTS_LSB,
                        metavar="LSB", help="step weights of magnitude bits 0 to 3")
    options = parser.parse_args(arguments)

    try:
        offsets = case_offsets(options.weights, options.k_uv_per_lsb)
        path = write_table(options.table, offsets, options.weights, options.k_uv_per_lsb)
    except (ValueError, OSError) as error:
        sys.exit(f"trim_plant: {error}")
    reach = trim_range_uv(options.weights, options.k_uv_per_lsb)
    print(f"wrote {len(offsets)} cases to {path} (range +-{reach:g} uV)")


if __name__ == "__main__":
    main()
