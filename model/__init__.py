import math

# one slope unit into 4 pF, per clock and per side, in both ranges
UNIT_V = 0.05 / 7

BITS = 3
OSR_LOG2 = 3
OSR = 2 ** OSR_LOG2
MAX_LEVEL = 2 ** BITS - 1

# band-edge amplitude of seven units at fclk/16, in units
FS = MAX_LEVEL * 2 * OSR / (2 * math.pi)

A_PRODUCT = 0.36

TCLK = {"fast": 0.5e-9, "slow": 2e-9}
RANGES = ("fast", "slow")


def slope_units(code):
    """Per-side slope of a code on OUTP, in units per clock."""
    return 2 * code - MAX_LEVEL
