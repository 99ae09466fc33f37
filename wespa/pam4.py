"""PAM4 pattern: PRBS7, Gray mapping and thermometer decode."""

import numpy as np

# Gray map from (first bit, second bit) to level index 0..3, lowest level first
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {level: bits for bits, level in GRAY_TO_LEVEL.items()}

PERIOD = 127
PREAMBLE_SYMBOLS = 32
COMPARED_SYMBOLS = 127


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[i] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def bits_to_levels(bits):
    """Map bit pairs, first bit sent first, to Gray-coded level indices."""
    bits = np.asarray(bits)
    if len(bits) % 2:
        raise ValueError("PAM4 takes an even number of bits")
    return np.array([GRAY_TO_LEVEL[(int(a), int(b))] for a, b in zip(bits[0::2], bits[1::2])],
                    dtype=np.int8)


def levels_to_bits(levels):
    """Map level indices back to Gray bit pairs, first bit first."""
    out = []
    for level in levels:
        out.extend(LEVEL_TO_GRAY[int(level)])
    return np.array(out, dtype=np.int8)


def thermometer_to_levels(upper, middle, lower):
    """Count the slicers above their thresholds: 0 is the lowest level."""
    return (np.asarray(upper, dtype=np.int8) + np.asarray(middle, dtype=np.int8)
            + np.asarray(lower, dtype=np.int8))


def compared_symbols():
    """Return the 127 compared level indices: two PRBS7 periods, two bits a symbol."""
    return bits_to_levels(prbs7(2 * PERIOD))


def lane_pattern():
    """Return the sent levels: a preamble that continues the pattern, then the compared symbols.

    The preamble is the last 32 symbols of the compared sequence, so the first compared
    symbol sees the same intersymbol interference as any other.
    """
    data = compared_symbols()
    return np.concatenate([data[-PREAMBLE_SYMBOLS:], data])


def level_volts(levels, swing_ppd):
    """Return the differential volts of each level index for a peak-to-peak swing."""
    return (np.asarray(levels, dtype=float) - 1.5) / 1.5 * swing_ppd / 2
