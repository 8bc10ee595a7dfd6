import numpy as np
import pytest

from model import A_PRODUCT, FS
from model.encoder import encode, integral, ntf, slopes_of

A_VALUES = (0.0, A_PRODUCT, 1.0)


def band_limited(length, peak, seed, band=1 / 16):
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(length))
    spectrum[np.fft.rfftfreq(length) > band] = 0
    signal = np.fft.irfft(spectrum, length)
    return signal * peak / np.max(np.abs(signal))


@pytest.mark.parametrize("a", A_VALUES)
def test_codes_stay_in_range(a):
    target = 3 * FS * np.sin(2 * np.pi * np.arange(4000) / 37)
    codes = encode(target, a)
    assert codes.dtype.kind == "i"
    assert codes.min() >= 0 and codes.max() <= 7
    assert codes.min() == 0 and codes.max() == 7


@pytest.mark.parametrize("a", A_VALUES)
def test_integral_tracks_target_within_bound(a):
    target = band_limited(20000, 0.9 * FS, seed=3)
    codes, errors = encode(target, a, return_error=True)
    assert np.max(np.abs(errors)) <= 1
    bound = 1 + (1 + a) + a
    assert np.max(np.abs(integral(codes) - target)) <= bound + 1e-9


@pytest.mark.parametrize("a", A_VALUES)
def test_error_is_shaped_exactly_by_ntf(a):
    target = band_limited(5000, 0.5 * FS, seed=4)
    codes, errors = encode(target, a, return_error=True)
    shaped = errors.copy()
    shaped[1:] -= (1 + a) * errors[:-1]
    shaped[2:] += a * errors[:-2]
    np.testing.assert_allclose(integral(codes) - target, shaped, atol=1e-9)


@pytest.mark.parametrize("a", A_VALUES)
def test_ntf_from_small_signal_spectrum(a):
    length = 256
    segments = 64
    n = np.arange(length * segments)
    target = 2.0 * np.sin(2 * np.pi * n * 0.0123) + band_limited(len(n), 1.0, seed=5)
    codes, errors = encode(target, a, return_error=True)
    output_error = integral(codes) - target

    # cross spectrum of the output error against the quantizer error, Hann-windowed segments
    window = np.hanning(length)
    cross = np.zeros(length // 2 + 1, dtype=complex)
    power = np.zeros(length // 2 + 1)
    for segment in range(segments):
        part = slice(segment * length, (segment + 1) * length)
        spectrum_q = np.fft.rfft(errors[part] * window)
        spectrum_e = np.fft.rfft(output_error[part] * window)
        cross += spectrum_e * np.conj(spectrum_q)
        power += np.abs(spectrum_q) ** 2
    estimate = cross / power
    frequency = np.fft.rfftfreq(length)
    expected = ntf(a, frequency)

    usable = frequency >= 4 / length
    assert np.max(np.abs(estimate[usable] - expected[usable])) < 0.05

    # the in-band gain separates the candidate loops, |NTF| = (1 - a) 2 sin(pi f) near dc
    low = np.argmin(np.abs(frequency - 8 / length))
    assert abs(np.abs(estimate[low]) / np.abs(expected[low]) - 1) < 0.05


@pytest.mark.parametrize("a", A_VALUES)
def test_recovers_after_overload(a):
    n = np.arange(3000)
    target = 0.5 * FS * np.sin(2 * np.pi * n / 200)
    target[1000:1500] += 300
    codes, errors = encode(target, a, return_error=True)
    assert np.all(codes[1000:1040] == 7)
    assert np.all(codes[1500:1540] == 0)
    assert np.max(np.abs(errors)) <= 1

    bound = 1 + (1 + a) + a + 1e-9
    error = integral(codes) - target
    assert np.max(np.abs(error[1100:1500])) <= bound
    assert np.max(np.abs(error[1600:])) <= bound


def test_slopes_and_validation():
    np.testing.assert_array_equal(slopes_of(range(8)), [-7, -5, -3, -1, 1, 3, 5, 7])
    with pytest.raises(ValueError):
        slopes_of([8])
    with pytest.raises(ValueError):
        encode([0.0, float("nan")])
    table = np.arange(8) * 2 - 7 + 0.5
    np.testing.assert_allclose(integral([7, 0, 7], table), [7.5, 1.0, 8.5])
