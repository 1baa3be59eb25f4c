# ------------------------------------------------------------------------------
# test_spectrum.py -- SNDR and plot spectrum against known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from becnotch.loop import simulate
from becnotch.spectrum import levels, sndr_db, spectrum_db, waveform_sndr_db

N         = 65536
TONE      = 101
BAND      = 2048
AMPLITUDE = 0.5
SIGMA     = 1e-3


def sine(amplitude=AMPLITUDE, tone=TONE, n=N):
    return amplitude * np.sin(2 * np.pi * tone * np.arange(n) / n)


def white(sigma=SIGMA, n=N, seed=3):
    return np.random.default_rng(seed).normal(0.0, sigma, n)


def modulator_bits():
    y, _, _ = simulate(sine(tone=27))
    return y > 0


# ------------------------------------------------------------------------------
# Real-valued records
# ------------------------------------------------------------------------------
def test_sine_in_white_noise_gives_analytic_snr():
    # Hann weights tone and noise bins alike, so only the bin count enters
    noise_bins = (BAND - 3 + 1) - 7
    expected = 10 * np.log10(AMPLITUDE ** 2 * N / (4 * SIGMA ** 2 * noise_bins))
    measured = waveform_sndr_db(sine() + white(), TONE, BAND)
    assert measured == pytest.approx(expected, abs=0.5)


def test_double_noise_costs_6_db():
    noise = white()
    once = waveform_sndr_db(sine() + noise, TONE, BAND)
    twice = waveform_sndr_db(sine() + 2 * noise, TONE, BAND)
    assert once - twice == pytest.approx(20 * np.log10(2), abs=0.1)


def test_tone_at_wrong_bin_counts_as_noise():
    record = sine() + white()
    assert waveform_sndr_db(record, TONE, BAND) > 60
    assert waveform_sndr_db(record, 3 * TONE, BAND) < -20


def test_dc_bins_are_excluded():
    record = sine() + white() + 0.1
    assert waveform_sndr_db(record, TONE, BAND) > 60
    assert waveform_sndr_db(record, TONE, BAND, dc_bins=0) < 20


# ------------------------------------------------------------------------------
# 1-bit records
# ------------------------------------------------------------------------------
def test_zero_one_and_plus_minus_one_agree():
    bits = modulator_bits()
    from_bool = sndr_db(bits, 27, 256)
    from_int = sndr_db(bits.astype(int), 27, 256)
    from_signed = sndr_db(2 * bits.astype(int) - 1, 27, 256)
    assert from_bool == from_int == from_signed
    assert from_bool > 70


def test_levels_map_zero_to_minus_one():
    assert list(levels([0, 1, 1, 0])) == [-1, 1, 1, -1]
    assert list(levels([-1, 1, 1])) == [-1, 1, 1]


def test_spectrum_reads_tone_in_dbfs():
    bins, decibels = spectrum_db(modulator_bits())
    assert len(bins) == N // 2 + 1
    assert np.argmax(decibels[1:]) + 1 == 27
    assert decibels[27] == pytest.approx(-6.02, abs=0.2)


def test_square_wave_fundamental_is_above_full_scale():
    period = 64
    bits = (np.arange(N) % period) < period // 2
    _, decibels = spectrum_db(bits)
    assert decibels[N // period] == pytest.approx(20 * np.log10(4 / np.pi), abs=0.02)


def test_tone_between_bins_shows_hann_scalloping():
    bits = np.sin(2 * np.pi * 1000.5 * np.arange(N) / N) > 0
    _, decibels = spectrum_db(bits)
    assert decibels[1000] == pytest.approx(20 * np.log10(4 / np.pi) - 1.42, abs=0.1)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [
    np.array([0, 1, 2, 1] * 64),
    np.array([0.0, 1.0, np.nan, 1.0] * 64),
    np.array([0.5, 1.0] * 128),
    np.array([-1, 0, 1, 0] * 64),
    np.array(["a", "b"] * 128),
    np.ones((16, 16)),
    np.array([]),
    None,
])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        sndr_db(bits, 5, 16)


@pytest.mark.parametrize("length, tone, band", [
    (1000, 27, 128),
    (512, 27, 256),
    (N, 2, 256),
    (N, 255, 256),
    (N, 300, 256),
])
def test_bad_length_or_tone_raises(length, tone, band):
    bits = np.arange(length) % 2
    with pytest.raises(ValueError):
        sndr_db(bits, tone, band)


def test_non_finite_waveform_raises():
    record = sine() + white()
    record[100] = np.inf
    with pytest.raises(ValueError):
        waveform_sndr_db(record, TONE, BAND)
