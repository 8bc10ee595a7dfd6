import argparse
import math
import sys

import numpy as np

from model import A_PRODUCT, BITS, FS, OSR_LOG2
from model.encoder import encode, integral

RECORD = 16384
SETTLE = 2048
BAND_BIN = RECORD // 16
FIRST_BIN = 4
SIDE_BINS = 3
LEVELS_DBFS = tuple(range(-20, 1))


def tone_bin(record=RECORD):
    """Odd bin nearest a third of the band edge."""
    third = record / 16 / 3
    below = 2 * math.floor((third - 1) / 2) + 1
    return below if third - below <= below + 2 - third else below + 2


def sndr_db(record, signal_bin=None, band_bin=None):
    """SNDR of a record sampled once per clock, Hann window, signal +-3 bins, noise from bin 4 to the band edge."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64:
        raise ValueError("record must be one-dimensional and at least 64 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a non-finite sample")
    if band_bin is None:
        band_bin = len(record) // 16

    window = np.hanning(len(record) + 1)[:-1]
    power = np.abs(np.fft.rfft(record * window)) ** 2
    if signal_bin is None:
        signal_bin = FIRST_BIN + int(np.argmax(power[FIRST_BIN:band_bin + 1]))
    if signal_bin - SIDE_BINS < FIRST_BIN or signal_bin + SIDE_BINS > band_bin:
        raise ValueError("signal bin too close to the edge of the band")

    signal = power[signal_bin - SIDE_BINS:signal_bin + SIDE_BINS + 1].sum()
    noise = power[FIRST_BIN:band_bin + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * math.log10(signal / noise)


def sine_target(level_dbfs, length=SETTLE + RECORD, bin_number=None):
    if bin_number is None:
        bin_number = tone_bin()
    amplitude = FS * 10 ** (level_dbfs / 20)
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_number * n / RECORD)


def record_for(level_dbfs, a=A_PRODUCT, slope_table=None):
    codes = encode(sine_target(level_dbfs), a)
    return integral(codes, slope_table)[SETTLE:]


def sweep(a=A_PRODUCT, slope_table=None, levels=LEVELS_DBFS):
    """SNDR at each level (dBFS) as a list of (level, sndr)."""
    bin_number = tone_bin()
    return [(level, sndr_db(record_for(level, a, slope_table), bin_number)) for level in levels]


def peak_sndr(a=A_PRODUCT, slope_table=None):
    """Peak SNDR of the sweep and the level where it occurs."""
    level, best = max(sweep(a, slope_table), key=lambda pair: pair[1])
    return best, level


def thesis_snr_db(bits=BITS, osr_log2=OSR_LOG2):
    """Equation (2.17) of the reference thesis for the first-order Riemann code."""
    return (6.02 * bits + 15.05 * osr_log2 - 13
            + 10 * math.log10(1 - 1 / 2 ** (bits - 1) + 1 / 2 ** (2 * bits)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sndr")
    parser.add_argument("--a", type=float, default=A_PRODUCT)
    args = parser.parse_args(argv)
    best, level = peak_sndr(args.a)
    print(f"ideal_db = {best:.3f}")
    print(f"level_dbfs = {level}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
