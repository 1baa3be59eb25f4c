# ------------------------------------------------------------------------------
# test_fit.py -- model fits against records of known parameters
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import optimize, signal

from becnotch.fit import (fit_step_rate, fit_comparator, fit_integrator, fit_limit, fit_loop_gain,
                          fit_noise, fit_resonator, fit_slew, ktc_variance,
                          noise_power, noise_sequence)

VREF = 0.6

INTEGRATOR = {
    "x1_pole":    0.995,
    "in_gain1":   0.3367,
    "in_gain2":   0.3300,
    "dac_gain1":  0.3350,
    "dac_gain2":  0.3310,
    "x1_offset1": 2e-3,
    "x1_offset2": -1e-3,
}

RESONATOR = {
    "res_hold1":   0.990,  "res_hold2":   0.985,
    "res_cross1":  0.002,  "res_cross2":  -0.003,
    "res_x0_1":    0.80,   "res_x0_2":    0.78,
    "res_x1_1":    0.52,   "res_x1_2":    0.53,
    "res_x2_1":    -0.80,  "res_x2_2":    -0.79,
    "res_x3_1":    0.01,   "res_x3_2":    -0.02,
    "res_offset1": 1e-3,   "res_offset2": -2e-3,
}

IDEAL_RESONATOR = {
    "res_hold1":   1.0,    "res_hold2":   1.0,
    "res_cross1":  0.0,    "res_cross2":  0.0,
    "res_x0_1":    0.80,   "res_x0_2":    0.80,
    "res_x1_1":    0.52,   "res_x1_2":    0.52,
    "res_x2_1":    -0.80,  "res_x2_2":    -0.80,
    "res_x3_1":    0.0,    "res_x3_2":    0.0,
    "res_offset1": 0.0,    "res_offset2": 0.0,
}


def alternating(first, n):
    other = 3 - first
    return np.where(np.arange(n) % 2 == 0, first, other)


# ------------------------------------------------------------------------------
# First integrator
# ------------------------------------------------------------------------------
DISTORTION = {"x1_a2": 2e-3, "x1_a3": -5e-3, "in_a2": 1e-3, "in_a3": -4e-3}


def integrator_record(first, n=3000, noise=1e-6, seed=1, distortion=None):
    rng = np.random.default_rng(seed)
    parity = alternating(first, n)
    u = rng.uniform(-0.3, 0.3, n)
    x1 = np.zeros(n)
    d = np.ones(n)
    p = INTEGRATOR
    q = distortion or dict.fromkeys(DISTORTION, 0.0)
    for k in range(1, n):
        d[k] = 1.0 if x1[k - 1] >= 0 else -1.0
        phase = parity[k]
        x1[k] = (p["x1_pole"] * x1[k - 1] + p[f"in_gain{phase}"] * u[k - 1]
                 - p[f"dac_gain{phase}"] * VREF * d[k] + p[f"x1_offset{phase}"]
                 + q["x1_a2"] * x1[k - 1] ** 2 + q["x1_a3"] * x1[k - 1] ** 3
                 + q["in_a2"] * u[k - 1] ** 2 + q["in_a3"] * u[k - 1] ** 3
                 + rng.normal(0.0, noise))
    return x1, u, d, parity


def test_integrator_recovers_distortion():
    result = fit_integrator(*integrator_record(1, distortion=DISTORTION), distortion=True)
    for name, value in {**INTEGRATOR, **DISTORTION}.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name
    assert result["rms_residual"] == pytest.approx(1e-6, rel=0.2)


def test_integrator_without_distortion_fits_zero_terms():
    result = fit_integrator(*integrator_record(2), distortion=True)
    for name in DISTORTION:
        assert abs(result[name]) < 1e-4, name


@pytest.mark.parametrize("first", [1, 2])
def test_integrator_recovers_both_phases(first):
    result = fit_integrator(*integrator_record(first))
    for name, value in INTEGRATOR.items():
        assert result[name] == pytest.approx(value, abs=2e-5), name
    assert result["rms_residual"] == pytest.approx(1e-6, rel=0.2)


def test_integrator_dac_gain_scales_with_vref():
    result = fit_integrator(*integrator_record(1), vref=2 * VREF)
    assert result["dac_gain1"] == pytest.approx(INTEGRATOR["dac_gain1"] / 2, abs=2e-5)


def test_integrator_constant_decision_is_rank_deficient():
    x1, u, _, parity = integrator_record(1)
    with pytest.raises(ValueError, match="rank"):
        fit_integrator(x1, u, np.ones(len(x1)), parity)


def test_integrator_one_parity_only_is_rank_deficient():
    x1, u, d, _ = integrator_record(1)
    with pytest.raises(ValueError, match="rank"):
        fit_integrator(x1, u, d, np.ones(len(x1)))


def test_integrator_rejects_garbled_records():
    x1, u, d, parity = integrator_record(1)
    bad = x1.copy()
    bad[10] = np.nan
    cases = [
        (bad, u, d, parity),
        (x1, u[:-1], d, parity),
        (x1, u, d, parity[:-1]),
        (x1, u, 0.5 * d, parity),
        (x1, u, d, parity + 1),
        (x1[:6], u[:6], d[:6], parity[:6]),
        (None, u, d, parity),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            fit_integrator(*case)


# ------------------------------------------------------------------------------
# Resonator
# ------------------------------------------------------------------------------
def resonator_record(first, values, n=3000, noise=1e-6, seed=2):
    rng = np.random.default_rng(seed)
    parity = alternating(first, n)
    x1 = rng.normal(0.0, 0.1, n)
    r = np.zeros(n)
    p = values
    for k in range(3, n):
        phase = parity[k]
        r[k] = (p[f"res_hold{phase}"] * r[k - 2] + p[f"res_cross{phase}"] * r[k - 1]
                + p[f"res_x0_{phase}"] * x1[k] + p[f"res_x1_{phase}"] * x1[k - 1]
                + p[f"res_x2_{phase}"] * x1[k - 2] + p[f"res_x3_{phase}"] * x1[k - 3]
                + p[f"res_offset{phase}"] + rng.normal(0.0, noise))
    return r, x1, parity


@pytest.mark.parametrize("first", [1, 2])
def test_resonator_recovers_both_phases(first):
    r, x1, parity = resonator_record(first, RESONATOR)
    assert np.max(np.abs(r)) < 10
    result = fit_resonator(r, x1, parity)
    for name, value in RESONATOR.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name


def test_resonator_recovers_ideal_coefficients():
    result = fit_resonator(*resonator_record(1, IDEAL_RESONATOR))
    for name, value in IDEAL_RESONATOR.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name
    assert result["rms_residual"] < 2e-6


def test_resonator_rejects_garbled_records():
    r, x1, parity = resonator_record(1, RESONATOR)
    bad = r.copy()
    bad[-1] = np.inf
    cases = [
        (bad, x1, parity),
        (r, x1[1:], parity),
        (r[:10], x1[:10], parity[:10]),
        (r, np.zeros(len(r)), parity),
        (r, x1, np.full(len(r), 2)),
        (r, None, parity),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            fit_resonator(*case)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
OFFSET     = 1.5e-3
HYSTERESIS = 0.8e-3


def ramps(points=2001, span=10e-3):
    v_up = np.linspace(-span, span, points)
    v_down = v_up[::-1]
    bits_up = (v_up >= OFFSET + HYSTERESIS / 2).astype(int)
    bits_down = (v_down >= OFFSET - HYSTERESIS / 2).astype(int)
    return v_up, bits_up, v_down, bits_down


def test_comparator_offset_and_hysteresis():
    result = fit_comparator(*ramps())
    assert result["cmp_offset"] == pytest.approx(OFFSET, abs=1e-5)
    assert result["cmp_hyst"] == pytest.approx(HYSTERESIS, abs=1e-5)


def test_comparator_negative_offset_keeps_sign():
    v_up, bits_up, v_down, bits_down = ramps()
    result = fit_comparator(-v_down, 1 - bits_down, -v_up, 1 - bits_up)
    assert result["cmp_offset"] == pytest.approx(-OFFSET, abs=1e-5)
    assert result["cmp_hyst"] == pytest.approx(HYSTERESIS, abs=1e-5)


def test_comparator_toggles_are_averaged():
    v_up, bits_up, v_down, bits_down = ramps()
    first = np.argmax(bits_up)
    bits_up[first + 2] = 0
    middles = (v_up[[first - 1, first + 1, first + 2]] + v_up[[first, first + 2, first + 3]]) / 2
    result = fit_comparator(v_up, bits_up, v_down, bits_down)
    up = result["cmp_offset"] + result["cmp_hyst"] / 2
    assert up == pytest.approx(np.mean(middles), abs=1e-12)
    assert up - np.mean(middles[:1]) == pytest.approx(5 * (v_up[1] - v_up[0]) / 3)


def test_comparator_rejects_bad_ramps():
    v_up, bits_up, v_down, bits_down = ramps()
    noisy = bits_up.copy()
    noisy[::7] = 1 - noisy[::7]
    cases = [
        (v_up, bits_down, v_down, bits_up),
        (v_up, np.zeros(len(v_up)), v_down, bits_down),
        (v_up, noisy, v_down, bits_down),
        (v_up, 2 * bits_up, v_down, bits_down),
        (v_up[:-1], bits_up, v_down, bits_down),
        (v_up, bits_up, None, bits_down),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            fit_comparator(*case)


# ------------------------------------------------------------------------------
# OTA limits, slew and loop gain
# ------------------------------------------------------------------------------
def test_limit_from_clipped_record():
    phase = np.linspace(0, 4 * np.pi, 4000)
    x = np.clip(1.5 * np.sin(phase), -0.9, 0.9) + np.random.default_rng(4).normal(0, 1e-4, 4000)
    assert fit_limit(x) == pytest.approx(0.9, abs=1e-3)
    assert fit_limit(-x) == pytest.approx(0.9, abs=1e-3)


def test_limit_needs_a_plateau():
    x = np.linspace(0, 0.5, 1000)
    x[500] = 1.2
    with pytest.raises(ValueError):
        fit_limit(x)
    with pytest.raises(ValueError):
        fit_limit([0.9, np.nan, 0.9, 0.9])
    with pytest.raises(ValueError):
        fit_limit(np.zeros(10))


SLEW = 5e6


def slewing_record(seed=5):
    t = np.sort(np.random.default_rng(seed).uniform(0, 1e-6, 2000))
    v = np.clip(SLEW * (t - 0.4e-6), -0.5, 0.5)
    return t, v


def test_slew_of_unevenly_sampled_ramp():
    t, v = slewing_record()
    assert fit_slew(t, v) == pytest.approx(SLEW, rel=1e-3)
    assert fit_slew(t, -v) == pytest.approx(SLEW, rel=1e-3)
    assert fit_slew(t, 2 * v) == pytest.approx(2 * SLEW, rel=1e-3)


def test_slew_ignores_a_single_fast_step():
    t, v = slewing_record()
    t = np.insert(t, 1900, t[1900] - 1e-12)
    v = np.insert(v, 1900, v[1900] - 0.5e-3)
    assert fit_slew(t, v) == pytest.approx(SLEW, rel=1e-3)


def test_slew_rejects_bad_time_axis():
    t, v = slewing_record()
    with pytest.raises(ValueError):
        fit_slew(t[::-1], v)
    with pytest.raises(ValueError):
        fit_slew(t[:-1], v)
    with pytest.raises(ValueError):
        fit_slew(t[:3], v[:3])


DC_GAIN = 1e4
POLE1   = 1e3
POLE2   = 30e6


def two_pole_gain(f, sign=1.0):
    s = 2j * np.pi * f
    return sign * DC_GAIN / ((1 + s / (2 * np.pi * POLE1)) * (1 + s / (2 * np.pi * POLE2)))


def test_loop_gain_of_two_pole_ota():
    f = np.logspace(0, 9, 9 * 50 + 1)
    exact = optimize.brentq(lambda x: abs(two_pole_gain(x)) - 1, 1e6, 1e9)
    margin = 180 + np.degrees(np.angle(two_pole_gain(exact)))
    for sign in (1.0, -1.0):
        result = fit_loop_gain(f, two_pole_gain(f, sign))
        assert result["dc_gain_db"] == pytest.approx(80, abs=0.01)
        assert result["gbw_hz"] == pytest.approx(exact, rel=2e-3)
        assert result["pm_deg"] == pytest.approx(margin, abs=0.2)


def test_loop_gain_without_crossing_raises():
    f = np.logspace(0, 5, 101)
    with pytest.raises(ValueError):
        fit_loop_gain(f, two_pole_gain(f))
    with pytest.raises(ValueError):
        fit_loop_gain(f, two_pole_gain(f)[:-1])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
WHITE   = 4e-17
FLICKER = 4e-13


def test_noise_fit_on_linear_grid():
    f = np.arange(1, 200001) * 10.0
    psd = WHITE + FLICKER / f
    result = fit_noise(f, psd)
    assert result["white"] == pytest.approx(WHITE, rel=1e-6, abs=0)
    assert result["flicker_k"] == pytest.approx(FLICKER, rel=1e-6, abs=0)


def test_noise_fit_of_white_floor_has_no_flicker():
    f = np.arange(1, 20001) * 10.0
    result = fit_noise(f, np.full(len(f), WHITE))
    assert result["white"] == pytest.approx(WHITE, rel=1e-9, abs=0)
    assert result["flicker_k"] == pytest.approx(0, abs=1e-9 * WHITE * 1e3)


def rippled_psd(f):
    return (WHITE + FLICKER / f) * (1 + 0.3 * np.sin(1.4 * np.pi * np.log10(f)))


def test_noise_fit_weights_decades_alike():
    # The model cannot follow the ripple, so the answer depends on the weighting.
    # A relative fit on a log grid is the reference for the linear grid.
    log_grid = np.logspace(2, 5, 3001)
    reference, _ = optimize.curve_fit(lambda f, white, flicker: white + flicker / f,
                                      log_grid, rippled_psd(log_grid),
                                      p0=[WHITE, FLICKER], sigma=rippled_psd(log_grid))
    linear_grid = np.arange(1, 20001) * 10.0
    result = fit_noise(linear_grid, rippled_psd(linear_grid))
    assert result["white"] == pytest.approx(reference[0], rel=0.01, abs=0)
    assert result["flicker_k"] == pytest.approx(reference[1], rel=0.01, abs=0)


def test_noise_fit_rejects_bad_records():
    f = np.arange(1, 2001) * 100.0
    psd = WHITE + FLICKER / f
    with pytest.raises(ValueError):
        fit_noise(f, psd[:-1])
    with pytest.raises(ValueError):
        fit_noise(f, np.where(f > 5e3, psd, 0.0))
    with pytest.raises(ValueError):
        fit_noise(f, psd, f_lo=1e6, f_hi=2e6)
    with pytest.raises(ValueError):
        fit_noise(f, np.where(f > 5e3, psd, np.nan))


def test_noise_power_integrates_psd():
    f = np.linspace(0, 1e6, 1001)
    assert noise_power(f, np.full(len(f), 1e-12)) == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert noise_power(f, 1e-18 * f) == pytest.approx(0.5e-6, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        noise_power(f, f[:-1])


def test_ktc_variance():
    expected = 4 * 1.380649e-23 * 300.15 / 1e-12
    assert ktc_variance(1e-12, 27) == pytest.approx(expected, rel=1e-9, abs=0)
    assert ktc_variance(2e-12, 27) == pytest.approx(ktc_variance(1e-12, 27) / 2, abs=0)
    with pytest.raises(ValueError):
        ktc_variance(0, 27)
    with pytest.raises(ValueError):
        ktc_variance(1e-12, -300)


def test_noise_sequence_spectrum_and_seed():
    fs = 5.12e6
    white_var = 1e-10
    n = 2 ** 21
    sequence = noise_sequence(n, fs, white_var, FLICKER, seed=7)
    f, psd = signal.welch(sequence, fs, nperseg=2 ** 16)
    model = white_var / (fs / 2) + FLICKER / f[1:]
    ratio = psd[1:] / model
    for centre in (1e3, 1e4, 1e5, 1e6):
        band = (f[1:] >= 0.8 * centre) & (f[1:] <= 1.25 * centre)
        assert 10 * np.log10(np.mean(ratio[band])) == pytest.approx(0, abs=1.5), centre

    again = noise_sequence(1000, fs, white_var, FLICKER, seed=7)
    other = noise_sequence(1000, fs, white_var, FLICKER, seed=8)
    assert np.array_equal(again, noise_sequence(1000, fs, white_var, FLICKER, seed=7))
    assert not np.allclose(again, other)


def test_fit_limit_soft_plateau_needs_wider_tolerance():
    # one side on its rail, the other still creeping, as at ss
    x = [0.35, 0.75, 1.13, 1.375, 1.382, 1.404, 1.43]
    with pytest.raises(ValueError):
        fit_limit(x)
    assert fit_limit(x, tolerance=0.05) == pytest.approx((1.375 + 1.382 + 1.404 + 1.43) / 4)
    with pytest.raises(ValueError):
        fit_limit(x, tolerance=0.6)


def test_fit_step_rate_past_the_kick():
    t = np.linspace(0, 100e-9, 2001)
    # kick of +0.15 V, then a ramp of -25 V/us to -0.4 V
    v = np.where(t < 4e-9, 0.15 * t / 4e-9, 0.15 - 25e6 * (t - 4e-9))
    v = np.maximum(v, -0.4)
    assert fit_step_rate(t, v, 0.0, -0.4) == pytest.approx(25e6, rel=1e-3)
    assert fit_step_rate(t, -v, 0.0, 0.4) == pytest.approx(25e6, rel=1e-3)
    assert fit_step_rate(t, v * 2, 0.0, -0.8) == pytest.approx(50e6, rel=1e-3)
    with pytest.raises(ValueError):
        fit_step_rate(t, v, 0.0, 0.4)
    with pytest.raises(ValueError):
        fit_step_rate(t[:5], v[:4], 0.0, -0.4)
