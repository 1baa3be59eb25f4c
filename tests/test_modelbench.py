# ------------------------------------------------------------------------------
# test_modelbench.py -- records, timing and readers of the model benches
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from becnotch import blocks, modelbench

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- phase timing
def test_phase_start_after_reset():
    assert blocks.phase_start(0) == pytest.approx(17 * 390.625e-9 + 2e-9)
    assert blocks.phase_start(1) == pytest.approx(17 * 390.625e-9 + 197.3125e-9)
    assert blocks.phase_start(2) - blocks.phase_start(0) == pytest.approx(390.625e-9)
    assert list(blocks.parity([0, 1, 2, 3])) == [1, 2, 1, 2]


def test_pwl_holds_each_value_through_its_phase():
    line = blocks.pwl("vx", "x", 0, [0.1, -0.2, 0.3])
    numbers = np.array([float(word) for word in line.split("(")[1].rstrip(")").split()])
    times, values = numbers[0::2], numbers[1::2]
    middle = blocks.phase_start(np.arange(3)) + 90e-9
    assert np.interp(middle, times, values) == pytest.approx([0.1, -0.2, 0.3])
    assert np.all(np.diff(times) > 0)


def test_read_wrdata_rejects_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(x)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(RuntimeError):
        blocks.read_wrdata(path)
    with pytest.raises(RuntimeError):
        blocks.read_wrdata(tmp_path / "absent.txt")


def test_figures_of_a_log():
    log = "Note: no compatibility mode\ndensity_error_pct = 0.013\nx1max   =  4.4e-01 at= 1e-06\nwrong_decisions = 0\n"
    assert blocks.figures(log) == {"density_error_pct": 0.013, "wrong_decisions": 0.0}
    with pytest.raises(RuntimeError):
        blocks.figures("a = 1\na = 2\n")
    with pytest.raises(RuntimeError):
        blocks.figures("a = nothing\n")


def test_log_errors_pass_over_figure_names():
    assert blocks.log_errors("density_error_pct = 0.013\n") == []
    assert blocks.log_errors("Error: measure  tdec  :  out of interval\n") == ["error"]
    assert "timestep too small" in blocks.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_bench_body_keeps_the_cells_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator1 a b\n.ends\n.SUBCKT bias c\n.ends\n")
    body = blocks.bench_body("modulator.sp", netlist).splitlines()
    includes = [line for line in body if line.lower().startswith(".include")]
    assert not any("integrator1" in line for line in includes)
    assert [Path(line.split()[1]).name for line in includes] == ["resonator.spice", "becnotch.spice"]
    assert all(Path(line.split()[1]).is_file() for line in includes)


def test_corner_needs_signoff_environment():
    with pytest.raises(RuntimeError):
        blocks.Corner({})


# ---------------------------------------------------------------- records
def test_ideal_record_first_steps():
    u = np.full(6, 0.3)
    d, x1 = modelbench.ideal_record(u)
    # the first phase holds no input yet and the DAC takes +1
    assert x1[0] == pytest.approx(-0.2)
    assert x1[1] == pytest.approx(x1[0] + (0.3 - 0.6 * d[1]) / 3)
    assert set(d) <= {-1.0, 1.0}


def test_ideal_record_tracks_dc():
    u = np.full(4000, 0.15)
    d, x1 = modelbench.ideal_record(u)
    assert np.mean(d[100:]) == pytest.approx(0.25, abs=0.01)
    assert np.max(np.abs(x1)) < 0.6


def test_mismatch_splits_about_the_mean_in_both_orders():
    params = {"in_gain1": 0.30, "in_gain2": 0.34, "dac_gain1": 0.33, "dac_gain2": 0.33}
    apart = modelbench.with_mismatch(params, 0.005)
    assert apart["in_gain1"] == pytest.approx(0.32 * 1.005)
    assert apart["in_gain2"] == pytest.approx(0.32 * 0.995)
    assert apart["dac_gain1"] == pytest.approx(0.33 * 1.005)
    swapped = modelbench.with_mismatch({**params, "in_gain1": 0.34, "in_gain2": 0.30}, 0.005)
    assert swapped["in_gain1"] == pytest.approx(apart["in_gain1"])
    matched = modelbench.with_mismatch(params, 0.0)
    assert matched["in_gain1"] == matched["in_gain2"] == pytest.approx(0.32)


def test_amplitude_of_minus_6_dbfs():
    assert modelbench.amplitude(-6.0) == pytest.approx(0.3007, abs=1e-4)
    assert modelbench.amplitude(0.0) == pytest.approx(0.6)


# ---------------------------------------------------------------- extracted C1
def test_c1_geometry_takes_the_smallest_half():
    assert modelbench.c1_geometry(CASES / "c1_extracted.spice") == (22.21, 20.0)


def test_c1_geometry_needs_all_four_halves(tmp_path):
    text = (CASES / "c1_extracted.spice").read_text().replace("X150 tbp bbp", "X150 tbp xx")
    path = tmp_path / "short.spice"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        modelbench.c1_geometry(path)


def test_output_limit_plateau_and_fallback():
    limit, plateau = modelbench.output_limit([0.4, 0.9, 1.4, 1.60, 1.61, 1.62])
    assert plateau == 1 and limit == pytest.approx(1.61, abs=0.01)
    # alternating accumulators that have not yet settled on the limit
    limit, plateau = modelbench.output_limit([0.27, 0.58, 0.89, -0.24, 1.19, -0.54, 1.48, 1.72, 1.86, 1.87])
    assert plateau == 0 and limit == pytest.approx(1.87)
    with pytest.raises(ValueError):
        modelbench.output_limit([0.0, 0.0, 0.0])


# ---------------------------------------------------------------- modulator record
def test_loop_states_read_each_phase_end_and_decision():
    n = np.arange(400)
    starts = blocks.phase_start(n)
    time = np.sort(np.r_[0.0, starts + 1e-9, starts + 120e-9, starts + 194e-9])
    phase = np.searchsorted(starts, time, side="right") - 1
    x1 = np.where(phase >= 0, 0.001 * phase, 0.0)
    q = np.where((phase >= 0) & (phase % 3 == 0), 1.8, 0.0)
    wave = {"time": time, "v(inp)": np.full(len(time), 1.05), "v(inn)": np.full(len(time), 0.75),
            "v(xdut.x1p)": 0.9 + x1 / 2, "v(xdut.x1n)": 0.9 - x1 / 2,
            "v(xdut.x2p)": 0.9 - x1, "v(xdut.x2n)": 0.9 + x1, "v(xdut.q)": q}
    states = modelbench.loop_states(wave, 1.8)
    assert states["u"] == pytest.approx(np.full(400, 0.3))
    assert states["x1"][[0, 7, 399]] == pytest.approx([0.0, 0.007, 0.399], abs=1e-5)
    assert states["r"][[0, 7, 399]] == pytest.approx([0.0, -0.014, -0.798], abs=1e-5)
    assert list(states["d"][:4]) == [1.0, -1.0, -1.0, 1.0]


def test_loop_states_reject_a_short_record():
    time = np.linspace(0, 40e-6, 100)
    names = ("v(inp)", "v(inn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.q)")
    wave = {name: np.zeros(100) for name in names}
    wave["time"] = time
    with pytest.raises(RuntimeError):
        modelbench.loop_states(wave, 1.8)


# ---------------------------------------------------------------- noise budget
def test_resonator_noise_is_shaped_by_both_stages():
    fitted = {"resonator": {"res_x0_1": 0.80, "res_x0_2": 0.80, "res_x1_1": 0.52, "res_x1_2": 0.52},
              "integrator": {"in_gain1": 1 / 3, "in_gain2": 1 / 3}}
    term = modelbench.after_resonator(1e-6, fitted)
    assert term["flicker_k"] == 0.0
    # through the feed-forward gain alone the in-band power would be
    # (2 pi B / fs)^2 / 3 of the band's share, times (1 / (w c1))^2
    share = 1e-6 / (modelbench.FS / 2) * modelbench.BAND
    bound = share * (2 * np.pi * modelbench.BAND / modelbench.FS) ** 2 / 3 * (3 / 0.80) ** 2
    assert 0 < modelbench.inband(term) < 0.1 * bound


def test_inband_power_of_white_and_flicker():
    white = modelbench.inband({"white_var": 2.56e-4, "flicker_k": 0.0})
    assert white == pytest.approx(2.56e-4 * 20e3 / 2.56e6)
    flicker = modelbench.inband({"white_var": 0.0, "flicker_k": 1.0})
    assert flicker == pytest.approx(np.log(20e3 / (5.12e6 / 65536)))


# ---------------------------------------------------------------- closed-loop comparison
def test_shifted_moves_the_step_both_ways_and_holds_the_ends():
    u = np.r_[np.zeros(5), np.full(5, 0.3)]
    later = modelbench.shifted(u, 2)
    earlier = modelbench.shifted(u, -3)
    assert list(np.flatnonzero(later)) == list(range(7, 10))
    assert list(np.flatnonzero(earlier)) == list(range(2, 10))
    assert earlier[-1] == 0.3 and later[0] == 0.0
    assert np.array_equal(modelbench.shifted(u, 0), u)


def test_closed_loop_judges_the_rms_about_each_segment_mean(tmp_path, monkeypatch, capsys):
    count = modelbench.SEGMENT_PHASES
    ripple = 0.1 * np.where(np.arange(2 * count) % 2 == 0, 1.0, -1.0)
    seen = {"u": np.zeros(2 * count), "x1": ripple.copy(), "r": ripple + 0.05}

    # the model has the same ripple about another mean, and 20 % more of it
    # in the resonator output of the half-scale segment
    def run(images, params, u, folder, name):
        r = ripple - 0.02
        r[count:] *= 1.2
        return {"x1": ripple + 0.01, "r": r}

    monkeypatch.setattr(modelbench, "closed_loop_run", run)
    modelbench.closed_loop(None, {}, seen, tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["loop_agreement_pct"]) == pytest.approx(20.0, rel=1e-4)
    assert float(printed["r_sampled_zero_mean_v"]) == pytest.approx(0.05)
    assert float(printed["model_r_zero_mean_v"]) == pytest.approx(-0.02)
    assert float(printed["model_r_half_mean_span_v"]) == pytest.approx(0.0, abs=1e-12)
