# ------------------------------------------------------------------------------
# spectrum.py -- SNDR and spectra of modulator records
# ------------------------------------------------------------------------------
import numpy as np


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------
def levels(bits):
    """Output levels of a 1-bit record given as 0/1 or -1/+1."""
    array = np.asarray(bits)
    if array.dtype == bool:
        array = array.astype(int)
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError("bits must be numeric") from None
    if array.ndim != 1 or len(array) == 0:
        raise ValueError("bits must be a one-dimensional record")
    if np.all(np.isin(array, (0, 1))):
        return 2 * array - 1
    if np.all(np.isin(array, (-1, 1))):
        return array
    raise ValueError("bits must hold only 0/1 or only -1/+1")


def _waveform(y):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) == 0:
        raise ValueError("record must be one-dimensional")
    if not np.all(np.isfinite(y)):
        raise ValueError("record contains NaN or inf")
    length = len(y)
    if length < 2 or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two")
    return y


def _power(y):
    return np.abs(np.fft.rfft(y * np.hanning(len(y)))) ** 2


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
def waveform_sndr_db(y, tone_bin, band_bins, guard=3, dc_bins=3):
    """In-band SNDR of a real-valued record, Hann window.

    The tone is bins tone_bin-guard to tone_bin+guard. The noise is bins
    dc_bins to band_bins without the tone bins.
    """
    y = _waveform(y)
    if len(y) < 4 * band_bins:
        raise ValueError(f"record of {len(y)} samples is shorter than 4*band_bins")
    low = tone_bin - guard
    high = tone_bin + guard
    if low < dc_bins or high > band_bins:
        raise ValueError(f"tone bins {low} to {high} lie outside bins {dc_bins} to {band_bins}")

    power = _power(y)
    tone = power[low:high + 1].sum()
    noise = power[dc_bins:band_bins + 1].sum() - tone
    if tone <= 0 or noise <= 0:
        raise ValueError("no tone or no noise in the band")
    return float(10 * np.log10(tone / noise))


def sndr_db(bits, tone_bin, band_bins, guard=3, dc_bins=3):
    """In-band SNDR of a 1-bit record given as 0/1 or -1/+1."""
    return waveform_sndr_db(levels(bits), tone_bin, band_bins, guard, dc_bins)


# ------------------------------------------------------------------------------
# Plot spectrum
# ------------------------------------------------------------------------------
def spectrum_db(bits):
    """Bin numbers and Hann spectrum in dBFS (a full-scale sine reads 0 dBFS)."""
    y = _waveform(levels(bits))
    window = np.hanning(len(y))
    amplitude = np.abs(np.fft.rfft(y * window)) / (window.sum() / 2)
    with np.errstate(divide="ignore"):
        decibels = 20 * np.log10(amplitude)
    return np.arange(len(amplitude)), decibels
