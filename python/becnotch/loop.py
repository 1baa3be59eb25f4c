# ------------------------------------------------------------------------------
# loop.py -- loop coefficients and behavioural modulator
# ------------------------------------------------------------------------------
import numpy as np


def ntf_denominator(c1, c2, w):
    """Coefficients of z^3 ... z^0 of the NTF denominator for the loop below."""
    return np.array([1.0, c1 * w - 1.0, c1 * c2 - 1.0, 1.0 - c1 * w])


def out_of_band_gain(c1, c2, w, points=4001):
    """Largest |NTF| on the unit circle, NTF = (z - 1)^2 (z + 1) / P(z)."""
    z = np.exp(1j * np.linspace(0.0, np.pi, points))
    ntf = (z - 1) ** 2 * (z + 1) / np.polyval(ntf_denominator(c1, c2, w), z)
    return float(np.max(np.abs(ntf)))


def simulate(u, c1=1 / 3, c2=0.52, w=0.80, mismatch=0.0):
    """Delaying integrator, double-sampled resonator, 1-bit quantiser.

    u is normalised to the differential reference. mismatch scales the
    input gain of every other sample (C1a against C1b).
    """
    n = len(u)
    x1 = np.zeros(n)
    x2 = np.zeros(n)
    y = np.zeros(n)
    for k in range(2, n):
        gain = c1 * (1 + mismatch if k % 2 else 1 - mismatch)
        x1[k] = x1[k - 1] + gain * u[k - 1] - c1 * y[k - 1]
        x2[k] = x2[k - 2] + c2 * x1[k - 1]
        y[k] = 1.0 if x2[k] + w * x1[k] >= 0 else -1.0
    return y, x1, x2


def sqnr_db(y, bin_index, band_bins):
    """In-band SQNR of a Hann-windowed record with its tone in bin_index."""
    if len(y) < 4 * band_bins or not np.all(np.isfinite(y)):
        raise ValueError("record too short or not finite")
    spectrum = np.abs(np.fft.rfft(y * np.hanning(len(y)))) ** 2
    tone = spectrum[bin_index - 3:bin_index + 4].sum()
    noise = spectrum[1:band_bins + 1].sum() - tone
    return 10 * np.log10(tone / noise)


def simulate_conventional(u, mismatch=0.0):
    """Double-sampled second-order loop without the fs/2 zero, for comparison.

    Two delaying integrators of gain 0.5 and a 1-bit quantiser on x2. C1a and
    C1b take both the input and the reference, so mismatch scales u - y of
    every other sample, and the quantisation noise near fs/2 folds into the
    band.
    """
    n = len(u)
    x1 = np.zeros(n)
    x2 = np.zeros(n)
    y = np.zeros(n)
    for k in range(2, n):
        gain = 0.5 * (1 + mismatch if k % 2 else 1 - mismatch)
        x1[k] = x1[k - 1] + gain * (u[k - 1] - y[k - 1])
        x2[k] = x2[k - 1] + 0.5 * (x1[k - 1] - y[k - 1])
        y[k] = 1.0 if x2[k] >= 0 else -1.0
    return y
