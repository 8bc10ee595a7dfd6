import math

import numpy as np

from model import A_PRODUCT, MAX_LEVEL


def encode(target, a=A_PRODUCT, return_error=False):
    """Codes 0..7 whose running slope sum follows target (units) with NTF (1 - z^-1)(1 - a z^-1)."""
    a = float(a)
    x = np.asarray(target, dtype=float)
    if x.ndim != 1:
        raise ValueError("target must be one-dimensional")
    if not np.all(np.isfinite(x)) or not math.isfinite(a):
        raise ValueError("target and a must be finite")

    codes = np.empty(len(x), dtype=np.int64)
    errors = np.empty(len(x))
    y = 0.0
    q1 = 0.0
    q2 = 0.0
    for n, xn in enumerate(x.tolist()):
        v = xn - y - (1 + a) * q1 + a * q2
        s = min(MAX_LEVEL, max(-MAX_LEVEL, 2 * math.floor(v / 2) + 1))
        q = s - v

        # a saturated quantizer feeds back at most the no-overload error, so the
        # loop cannot wind up and recovers within a few clocks of the overload
        q = min(1.0, max(-1.0, q))

        codes[n] = (s + MAX_LEVEL) // 2
        errors[n] = q
        y += s
        q2 = q1
        q1 = q

    if return_error:
        return codes, errors
    return codes


def slopes_of(codes):
    """Ideal per-side slope of each code, in units per clock."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > MAX_LEVEL):
        raise ValueError("codes must lie in 0..7")
    return 2 * codes.astype(np.int64) - MAX_LEVEL


def integral(codes, slope_table=None):
    """Running sum of the slopes of codes (units), ideal or from an 8-entry table."""
    if slope_table is None:
        return np.cumsum(slopes_of(codes))
    table = np.asarray(slope_table, dtype=float)
    if table.shape != (MAX_LEVEL + 1,):
        raise ValueError("slope table needs one entry per code")
    slopes_of(codes)
    return np.cumsum(table[np.asarray(codes)])


def ntf(a, frequency):
    """Noise transfer function at frequency in cycles per clock."""
    z_inv = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float))
    return (1 - z_inv) * (1 - a * z_inv)
