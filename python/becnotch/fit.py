# ------------------------------------------------------------------------------
# fit.py -- model parameters from block simulations
# ------------------------------------------------------------------------------
import numpy as np

BOLTZMANN       = 1.380649e-23
ZERO_CELSIUS    = 273.15
CONDITION_LIMIT = 1e-9
MAX_CROSSINGS   = 5


# ------------------------------------------------------------------------------
# Record checks and least squares
# ------------------------------------------------------------------------------
def _record(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional record")
    if len(array) < minimum:
        raise ValueError(f"{name} has {len(array)} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _same_length(**records):
    lengths = {name: len(array) for name, array in records.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"record lengths differ: {lengths}")


def _parity(values, length):
    parity = _record(values, "parity")
    if len(parity) != length:
        raise ValueError(f"parity has {len(parity)} samples, the records have {length}")
    if not np.all(np.isin(parity, (1, 2))):
        raise ValueError("parity must be 1 or 2 at every sample")
    return parity.astype(int)


def _least_squares(columns, target, names):
    matrix = np.column_stack(columns)
    rows, unknowns = matrix.shape
    if rows <= unknowns:
        raise ValueError(f"{rows} equations for {unknowns} unknowns, record too short")

    # Columns are normalised first so that the rank test does not depend on units.
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        missing = [name for name, norm in zip(names, norms) if norm == 0]
        raise ValueError(f"rank-deficient fit, no excitation of {missing}")
    scaled = matrix / norms
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] < CONDITION_LIMIT * singular[0]:
        raise ValueError("rank-deficient fit, the record does not separate the parameters")

    solution, _, _, _ = np.linalg.lstsq(scaled, target, rcond=None)
    solution = solution / norms
    residual = target - matrix @ solution
    result = dict(zip(names, (float(value) for value in solution)))
    result["rms_residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return result


def _split(column, parity):
    return [np.where(parity == 1, column, 0.0), np.where(parity == 2, column, 0.0)]


# ------------------------------------------------------------------------------
# First integrator
# ------------------------------------------------------------------------------
def fit_integrator(x1, u, d, parity, vref=0.6, distortion=False):
    """Pole, input and DAC gains and offsets of the first integrator.

    For n >= 1 the fitted model is
    x1[n] = x1_pole*x1[n-1] + in_gain_k*u[n-1] - dac_gain_k*vref*d[n] + x1_offset_k
    with k = parity[n] and d the +1/-1 decision in force during phase n.
    With distortion, the terms x1_a2*x1[n-1]^2 + x1_a3*x1[n-1]^3
    + in_a2*u[n-1]^2 + in_a3*u[n-1]^3 are fitted with them.
    """
    x1 = _record(x1, "x1")
    u = _record(u, "u")
    d = _record(d, "d")
    _same_length(x1=x1, u=u, d=d)
    parity = _parity(parity, len(x1))
    if not np.all(np.abs(d) == 1):
        raise ValueError("d must be +1 or -1 at every sample")

    now = parity[1:]
    columns = [x1[:-1]]
    columns += _split(u[:-1], now)
    columns += _split(-vref * d[1:], now)
    columns += _split(np.ones(len(now)), now)
    names = ["x1_pole", "in_gain1", "in_gain2", "dac_gain1", "dac_gain2",
             "x1_offset1", "x1_offset2"]
    if distortion:
        columns += [x1[:-1] ** 2, x1[:-1] ** 3, u[:-1] ** 2, u[:-1] ** 3]
        names += ["x1_a2", "x1_a3", "in_a2", "in_a3"]
    return _least_squares(columns, x1[1:], names)


# ------------------------------------------------------------------------------
# Resonator
# ------------------------------------------------------------------------------
RESONATOR_TERMS = ("hold", "cross", "x0", "x1", "x2", "x3", "offset")


def fit_resonator(r, x1, parity):
    """Per-phase coefficients of the double-sampled resonator.

    For n >= 3 the fitted model is
    r[n] = res_hold_k*r[n-2] + res_cross_k*r[n-1] + res_x0_k*x1[n]
           + res_x1_k*x1[n-1] + res_x2_k*x1[n-2] + res_x3_k*x1[n-3] + res_offset_k
    with k = parity[n]. The ideal resonator has hold 1, cross 0, x0 0.80,
    x1 0.52, x2 -0.80 and x3 0.
    """
    r = _record(r, "r")
    x1 = _record(x1, "x1")
    _same_length(r=r, x1=x1)
    parity = _parity(parity, len(r))

    now = parity[3:]
    terms = {
        "hold":   r[1:-2],
        "cross":  r[2:-1],
        "x0":     x1[3:],
        "x1":     x1[2:-1],
        "x2":     x1[1:-2],
        "x3":     x1[:-3],
        "offset": np.ones(len(now)),
    }
    columns = []
    names = []
    for term in RESONATOR_TERMS:
        columns += _split(terms[term], now)
        separator = "" if term in ("hold", "cross", "offset") else "_"
        names += [f"res_{term}{separator}1", f"res_{term}{separator}2"]
    return _least_squares(columns, r[3:], names)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def _threshold(v, bits, rising, name):
    v = _record(v, f"v_{name}")
    bits = _record(bits, f"bits_{name}")
    _same_length(v=v, bits=bits)
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError(f"bits_{name} must be 0 or 1")

    steps = np.diff(bits)
    wanted = 1 if rising else -1
    if not np.any(steps == wanted):
        raise ValueError(f"the {name} ramp never crosses the threshold")
    changes = np.flatnonzero(steps)
    if len(changes) > MAX_CROSSINGS:
        raise ValueError(f"the {name} ramp crosses {len(changes)} times, record is noise")
    return float(np.mean((v[changes] + v[changes + 1]) / 2))


def fit_comparator(v_up, bits_up, v_down, bits_down):
    """Offset and hysteresis from a slow ramp up and a slow ramp down.

    The up threshold lies midway between the last input decided 0 and the
    first decided 1, the down threshold midway between the last 1 and the
    first 0. Noise near a threshold can make the decisions toggle a few
    times, and then the mean of the midpoints of all toggles is taken. More
    than five toggles on one ramp, or none in the expected direction, raise
    ValueError.
    """
    up = _threshold(v_up, bits_up, True, "up")
    down = _threshold(v_down, bits_down, False, "down")
    return {"cmp_offset": (up + down) / 2, "cmp_hyst": up - down}


# ------------------------------------------------------------------------------
# OTA limits, slew and loop gain
# ------------------------------------------------------------------------------
def fit_limit(x, tolerance=0.02):
    """Output limit as the mean of |x| on the plateau within tolerance of max |x|.

    At the slow corners one output reaches the rail while the other still
    creeps under the common-mode loop, so the plateau is soft there.
    """
    magnitude = np.abs(_record(x, "x"))
    peak = magnitude.max()
    if peak == 0:
        raise ValueError("x is zero throughout")
    if not 0 < tolerance < 0.5:
        raise ValueError("tolerance must lie between 0 and 0.5")
    plateau = magnitude[magnitude >= (1 - tolerance) * peak]
    if len(plateau) < 3:
        raise ValueError("no plateau, the record does not reach the limit")
    return float(np.mean(plateau))


def fit_slew(t, v, span=1e-9):
    """Largest |dv/dt| (V/s) over differences spanning at least span seconds."""
    t = _record(t, "t")
    v = _record(v, "v")
    _same_length(t=t, v=v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")

    start = np.arange(len(t))
    end = np.searchsorted(t, t + span, side="left")
    valid = end < len(t)
    if not np.any(valid):
        raise ValueError(f"record spans less than {span} s")
    start = start[valid]
    end = end[valid]
    slopes = (v[end] - v[start]) / (t[end] - t[start])
    return float(np.max(np.abs(slopes)))


def fit_step_rate(t, v, v_start, v_final, low=0.3, high=0.7):
    """Mean slope (V/s) of a step between low and high of its way to v_final.

    The feedthrough kick at the start of a switched-capacitor step moves the
    output the other way first, so the first crossings in the step's direction
    lie past it.
    """
    t = _record(t, "t")
    v = _record(v, "v")
    _same_length(t=t, v=v)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    step = v_final - v_start
    if step == 0 or not 0 < low < high < 1:
        raise ValueError("a step and 0 < low < high < 1 are needed")
    progress = (v - v_start) / step
    times = []
    for level in (low, high):
        above = np.nonzero(progress >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError(f"the record does not cross {level:g} of the step")
        k = above[0]
        fraction = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        times.append(t[k - 1] + fraction * (t[k] - t[k - 1]))
    return float(abs(step) * (high - low) / (times[1] - times[0]))


def fit_loop_gain(f, gain_complex):
    """DC gain, unity-gain frequency and phase margin of an open-loop response.

    The DC gain is read at the lowest frequency. The phase is taken relative
    to the nearest multiple of 180 degrees at that frequency, so an inverting
    response gives the same margin as a non-inverting one.
    """
    f = _record(f, "f", minimum=3)
    gain = np.asarray(gain_complex, dtype=complex)
    if gain.ndim != 1 or not np.all(np.isfinite(gain)):
        raise ValueError("gain must be a finite one-dimensional record")
    _same_length(f=f, gain=gain)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 180 * np.round(phase[0] / 180)

    # First fall through unity
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise ValueError("the gain does not cross unity in the record")
    index = falls[0]
    log_f = np.log10(f[index:index + 2])
    log_gain = np.log10(magnitude[index:index + 2])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    log_crossing = log_f[0] + fraction * (log_f[1] - log_f[0])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    return {
        "dc_gain_db": float(20 * np.log10(magnitude[0])),
        "gbw_hz":     float(10 ** log_crossing),
        "pm_deg":     float(180 + crossing_phase),
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def fit_noise(f, psd, f_lo=100, f_hi=1e5):
    """White level and flicker coefficient of a one-sided PSD (V^2/Hz).

    The model white + flicker_k/f is fitted to the points in [f_lo, f_hi] by
    least squares on the relative error. Every point is weighted by its width
    in log frequency, so that each decade counts alike on a linear grid.
    """
    f = _record(f, "f")
    psd = _record(psd, "psd")
    _same_length(f=f, psd=psd)
    if f_hi <= f_lo or f_lo <= 0:
        raise ValueError("need 0 < f_lo < f_hi")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must increase strictly")

    inside = (f >= f_lo) & (f <= f_hi)
    f = f[inside]
    psd = psd[inside]
    if len(f) < 3:
        raise ValueError(f"only {len(f)} points between {f_lo} and {f_hi} Hz")
    if np.any(psd <= 0):
        raise ValueError("psd must be positive in the fitted range")

    # Width of each point in log frequency
    log_f = np.log10(f)
    edges = np.concatenate(([log_f[0]], (log_f[1:] + log_f[:-1]) / 2, [log_f[-1]]))
    weight = np.sqrt(np.diff(edges))

    columns = [weight / psd, weight / (f * psd)]
    result = _least_squares(columns, weight, ["white", "flicker_k"])
    return {"white": result["white"], "flicker_k": result["flicker_k"]}


def noise_power(f, psd):
    """Integral of a one-sided PSD over f by the trapezoid rule (V^2)."""
    f = _record(f, "f")
    psd = _record(psd, "psd")
    _same_length(f=f, psd=psd)
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must increase strictly")
    return float(np.trapezoid(psd, f))


def ktc_variance(c_farad, temp_c):
    """Differential input-referred kT/C variance per sample (V^2).

    The double-sampled bottom-plate sampler adds kT/C on each side in both
    the sampling and the transfer phase, which gives 4kT/C.
    """
    if not np.isfinite(c_farad) or c_farad <= 0:
        raise ValueError("capacitance must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise ValueError("temperature must lie above absolute zero")
    return 4 * BOLTZMANN * kelvin / c_farad


def noise_sequence(n, fs, white_var, flicker_k, seed):
    """Seeded white plus 1/f noise, one sample per phase.

    The white part has variance white_var, so its one-sided PSD is
    white_var/(fs/2). The flicker part is white noise shaped by 1/sqrt(f) in
    the frequency domain, with the DC bin set to zero, and its one-sided PSD
    is flicker_k/f.
    """
    if int(n) != n or n < 2:
        raise ValueError("n must be an integer of at least 2")
    if not np.isfinite(fs) or fs <= 0:
        raise ValueError("fs must be positive")
    if not np.isfinite(white_var) or white_var < 0:
        raise ValueError("white_var must not be negative")
    if not np.isfinite(flicker_k) or flicker_k < 0:
        raise ValueError("flicker_k must not be negative")
    n = int(n)
    rng = np.random.default_rng(seed)
    white = rng.normal(0.0, np.sqrt(white_var), n)

    # White noise of PSD flicker_k, then shaped to flicker_k/f
    source = rng.normal(0.0, np.sqrt(flicker_k * fs / 2), n)
    frequency = np.fft.rfftfreq(n, 1 / fs)
    shape = np.zeros(len(frequency))
    shape[1:] = 1 / np.sqrt(frequency[1:])
    flicker = np.fft.irfft(np.fft.rfft(source) * shape, n)
    return white + flicker
