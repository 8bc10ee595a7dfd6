import math

import numpy as np
import pytest

from model import FS
from model.sndr import (BAND_BIN, FIRST_BIN, RECORD, SIDE_BINS, peak_sndr, record_for, sndr_db,
                        sweep, tone_bin, thesis_snr_db)


def test_fixed_test_tone():
    assert tone_bin() == 341
    assert BAND_BIN == 1024
    assert thesis_snr_db() == pytest.approx(49.05, abs=0.01)


def test_first_order_code_against_thesis_equation():
    best, level = peak_sndr(a=0.0)
    assert abs(best - thesis_snr_db()) <= 1.0
    assert -20 <= level <= 0


def test_sine_with_known_white_noise():
    rng = np.random.default_rng(11)
    amplitude = 10.0
    sigma = 0.05
    n = np.arange(RECORD)
    record = amplitude * np.sin(2 * np.pi * 341 * n / RECORD) + sigma * rng.standard_normal(RECORD)

    # signal power over white noise in the counted bins
    noise_bins = BAND_BIN - FIRST_BIN + 1 - (2 * SIDE_BINS + 1)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / RECORD))
    assert sndr_db(record, 341) == pytest.approx(expected, abs=0.3)
    assert sndr_db(record) == pytest.approx(expected, abs=0.3)


def test_out_of_band_noise_is_ignored():
    n = np.arange(RECORD)
    clean = 10.0 * np.sin(2 * np.pi * 341 * n / RECORD) + 1e-3 * np.sin(2 * np.pi * 500 * n / RECORD)
    loud = clean + 1.0 * np.sin(2 * np.pi * 3000 * n / RECORD) + 5.0
    assert sndr_db(loud, 341) == pytest.approx(sndr_db(clean, 341), abs=0.01)
    assert sndr_db(clean, 341) == pytest.approx(20 * math.log10(10.0 / 1e-3), abs=0.01)


def test_slow_drift_stays_out_of_band():
    # a rectangular window would spread this drift over the band and read about 21 dB
    rng = np.random.default_rng(3)
    n = np.arange(RECORD)
    record = 10.0 * np.sin(2 * np.pi * 341 * n / RECORD) + 1e-3 * rng.standard_normal(RECORD)
    assert sndr_db(record + 5.0 * n / RECORD, 341) > 50


def test_sweep_covers_minus_twenty_to_zero():
    levels = [level for level, _ in sweep(a=0.36)]
    assert levels == list(range(-20, 1))


def test_mismatched_slopes_lower_the_sndr():
    ideal = np.arange(8) * 2 - 7.0
    bent = ideal.copy()
    bent[5] *= 1.01
    assert sndr_db(record_for(0, 0.36, bent), 341) < sndr_db(record_for(0, 0.36), 341) - 3


def test_bad_records_fail():
    with pytest.raises(ValueError):
        sndr_db(np.zeros((4, 4096)))
    with pytest.raises(ValueError):
        sndr_db(np.full(RECORD, np.nan))
    with pytest.raises(ValueError):
        sndr_db(np.sin(2 * np.pi * 5 * np.arange(RECORD) / RECORD), 5)
    assert FS == pytest.approx(17.825, abs=1e-3)


def test_product_encoder_lands_in_the_ideal_window():
    # 6.02N + 15.05r - 11.1 dB within 1 dB, with ideal slopes
    best, _ = peak_sndr()
    assert 51.1 <= best <= 53.1
    assert peak_sndr(a=1.0)[0] > 55
