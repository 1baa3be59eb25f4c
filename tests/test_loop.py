# ------------------------------------------------------------------------------
# test_loop.py -- behavioural loop against known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from becnotch.loop import ntf_denominator, out_of_band_gain, simulate, simulate_conventional, sqnr_db


def test_denominator_matches_placed_ntf():
    # kr = 0.5 scales c2 and w, the comparator sees only the sign
    coefficients = ntf_denominator(1 / 3, 2 * 0.52, 2 * 0.80)
    assert coefficients == pytest.approx([1, -0.4674, -0.6535, 0.4674], abs=2e-3)


def test_placed_ntf_out_of_band_gain():
    assert out_of_band_gain(1 / 3, 2 * 0.52, 2 * 0.80) == pytest.approx(1.50, abs=1e-3)
    assert out_of_band_gain(1 / 3, 2 * 0.503, 2 * 0.74) == pytest.approx(1.50, abs=1e-3)
    assert out_of_band_gain(1 / 3, 2 * 0.56, 2 * 0.80) > 1.52


def test_dc_density_follows_input():
    for level in (0.0, 0.5, -0.25):
        y, _, _ = simulate(np.full(4000, level))
        assert np.mean(y[200:]) == pytest.approx(level, abs=0.01)


def test_swapped_feedback_sign_is_unstable():
    y, x1, _ = simulate(np.full(2000, 0.3), w=-0.80)
    assert np.max(np.abs(x1)) > 10 * 0.67


def test_sqnr_at_minus_6_dbfs():
    n = 16384
    samples = np.arange(n)
    u = 0.5 * np.sin(2 * np.pi * 7 * samples / n)
    y, _, _ = simulate(u)
    assert sqnr_db(y, 7, n // 256) > 70


def test_conventional_loop_folds_mismatch_into_band():
    n = 65536
    samples = np.arange(n)
    u = 0.5 * np.sin(2 * np.pi * 27 * samples / n)
    ideal = sqnr_db(simulate_conventional(u), 27, 256)
    mismatched = sqnr_db(simulate_conventional(u, mismatch=0.005), 27, 256)
    assert ideal == pytest.approx(84, abs=2)
    assert mismatched == pytest.approx(57, abs=2)


def test_sqnr_rejects_garbled_record():
    with pytest.raises(ValueError):
        sqnr_db(np.array([1.0, np.nan] * 4), 1, 1)
