# ------------------------------------------------------------------------------
# test_model.py -- SystemVerilog model against the loop and known answers
# ------------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from becnotch import model
from becnotch.loop import simulate

VREF = 0.6
RESET = 32
PHASE_NS = 390.625 / 2
FIRST_END_NS = 2.0 + 188.3
SWAPPED_FEEDFORWARD = {"res_x0_1": -0.8, "res_x0_2": -0.8, "res_x2_1": 0.8, "res_x2_2": 0.8}


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    return model.compile(tmp_path_factory.mktemp("model"))


def run_model(images, tmp_path, **params):
    params.setdefault("samples", 4000)
    return model.run(images.tb_model, params, tmp_path / "model.txt", timeout_s=60)


def run_agreement(images, tmp_path, lines, **params):
    bits_file = tmp_path / "bits.txt"
    bits_file.write_text("".join(f"{u!r} {d}\n" for u, d in lines))
    params["bits_file"] = bits_file
    _, x1 = model.run(images.tb_agreement, params, tmp_path / "agreement.txt", timeout_s=60)
    return x1


def sine_input(phases, amp, freq):
    t_end = (FIRST_END_NS + np.arange(phases) * PHASE_NS) * 1e-9
    return amp * np.sin(2 * np.pi * freq * t_end)


def test_tools_are_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


# ---------------------------------------------------------------- against the loop
def test_ideal_model_matches_loop(images, tmp_path):
    samples, amp, freq = 4000, 0.3, 2109.375
    _, bits, x1, r = run_model(images, tmp_path, samples=samples, amp=amp, freq=freq)
    vin = sine_input(RESET + samples, amp, freq)

    # The loop starts with y = 0, the model with the decision on the cleared
    # resonator (0, a feedback of -1). That feedback is folded into the first
    # input sample, and loop index k is written sample k - 2.
    u = np.zeros(samples + 2)
    u[1] = vin[RESET - 1] / VREF + 1.0
    u[2:] = vin[RESET:] / VREF
    y, x1_loop, x2_loop = simulate(u, c1=1 / 3, c2=0.52, w=0.80)

    np.testing.assert_array_equal(2 * bits - 1, y[2:])
    np.testing.assert_allclose(x1, VREF * x1_loop[2:], rtol=0, atol=1e-9)
    np.testing.assert_allclose(r, VREF * (x2_loop[2:] + 0.80 * x1_loop[2:]), rtol=0, atol=1e-9)


# ---------------------------------------------------------------- known answers
def test_dc_input_sets_density(images, tmp_path):
    _, bits, _, _ = run_model(images, tmp_path, amp=0.0, dc=0.15)
    assert np.mean(2 * bits[200:] - 1) == pytest.approx(0.15 / VREF, abs=0.01)


def test_swapped_feedforward_is_unstable(images, tmp_path):
    _, _, x1, _ = run_model(images, tmp_path, amp=0.3)
    assert np.max(np.abs(x1)) < 0.6
    _, _, x1, _ = run_model(images, tmp_path, amp=0.3, **SWAPPED_FEEDFORWARD)
    assert np.max(np.abs(x1)) > 1.0


def test_x1_limit_clips(images, tmp_path):
    _, _, x1, _ = run_model(images, tmp_path, samples=200, amp=0.0, dc=0.9)
    assert np.max(x1) > 1.0
    _, _, x1, _ = run_model(images, tmp_path, samples=200, amp=0.0, dc=0.9, x1_limit=0.5)
    assert np.max(np.abs(x1)) == pytest.approx(0.5, abs=1e-12)


def test_input_gain_per_phase(images, tmp_path):
    dc = 0.12
    _, bits, x1, _ = run_model(images, tmp_path, samples=400, amp=0.0, dc=dc,
                               in_gain1=0.2, in_gain2=0.4)

    # written sample 0 ends a phi1 phase, because the reset spans an even count
    gain = (np.diff(x1) + (1 / 3) * VREF * (2 * bits[:-1] - 1)) / dc
    np.testing.assert_allclose(gain[1::2], 0.2, atol=1e-6)
    np.testing.assert_allclose(gain[0::2], 0.4, atol=1e-6)


def test_three_levels_set_density(images, tmp_path):
    for dc in (0.15, -0.15):
        _, codes, _, _ = run_model(images, tmp_path, amp=0.0, dc=dc, cmp_levels=3, cmp_threshold=0.06)
        assert np.mean(codes[200:] - 1) == pytest.approx(dc / VREF, abs=0.01)


def test_middle_level_moves_no_charge(images, tmp_path):
    # thresholds beyond the output range hold the middle level throughout
    dc = 0.12
    _, codes, x1, _ = run_model(images, tmp_path, samples=20, amp=0.0, dc=dc, cmp_levels=3,
                                cmp_threshold=10.0, dac_gain1=0.2, dac_gain2=0.5)
    assert np.all(codes == 1)
    np.testing.assert_allclose(np.diff(x1), dc / 3, atol=1e-9)


# ---------------------------------------------------------------- plusargs and output
@pytest.mark.parametrize("name, value", [
    ("in_gain1", "abc"),
    ("res_x0_1", "0.8x"),
    ("cmp_hyst", ""),
    ("trim_lsb", "nan"),
    ("samples", "12q"),
    ("trim", "40"),
    ("cmp_levels", "4"),
    ("cmp_threshold", "-0.1"),
])
def test_garbled_plusarg_fails(images, tmp_path, name, value):
    with pytest.raises(RuntimeError, match=name):
        run_model(images, tmp_path, **{"samples": 20, name: value})


def test_short_noise_file_fails(images, tmp_path):
    noise_file = tmp_path / "noise.txt"
    noise_file.write_text("1e-5\n" * 10)
    with pytest.raises(RuntimeError, match="noise"):
        run_model(images, tmp_path, samples=20, noise_file=noise_file)


def test_unreadable_output_is_rejected(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("0 1 1.0e-01 2.0e-01\n1 0 abc 2.0e-01\n")
    with pytest.raises(RuntimeError):
        model.read_output(path)


# ---------------------------------------------------------------- first integrator alone
def test_agreement_bench_steps(images, tmp_path):
    # x1 += u/3 - 0.2 d, settling complete within the phase
    lines = [(0.3, 1), (-0.15, 0), (0.0, 1), (0.6, 0)]
    x1 = run_agreement(images, tmp_path, lines, x1_start=0.1)
    np.testing.assert_allclose(x1, [0.0, 0.15, -0.05, 0.35], atol=1e-9)


def test_agreement_bench_slewing(images, tmp_path):
    # tau = 100 ns and slew * tau = 0.1 V, without DAC so that delta = u/3
    tau, slew, t_settle = 100e-9, 1e6, 185e-9
    params = {"gbw_hz": 1 / (2 * math.pi * tau), "beta": 1.0, "slew": slew,
              "dac_gain1": 0.0, "dac_gain2": 0.0}
    lines = [(0.15, 0), (0.75, 0), (1.2, 0), (-0.15, 0)]
    x1 = run_agreement(images, tmp_path, lines, **params)

    expected = []
    x = 0.0
    x = x + 0.05 - 0.05 * math.exp(-t_settle / tau)               # linear
    expected.append(x)
    x = x + 0.25 - 0.1 * math.exp(-(t_settle - 150e-9) / tau)     # slews 150 ns
    expected.append(x)
    x = x + slew * t_settle                                       # slews throughout
    expected.append(x)
    x = x - 0.05 + 0.05 * math.exp(-t_settle / tau)               # linear, falling
    expected.append(x)
    np.testing.assert_allclose(x1, expected, atol=1e-9)
