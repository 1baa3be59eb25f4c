# ------------------------------------------------------------------------------
# modelbench.py -- modulator, resonator and model command benches
# ------------------------------------------------------------------------------
import argparse
import pickle
import re
import sys
import time
from pathlib import Path

import numpy as np

from becnotch import blocks, fit, model, noise, spectrum
from becnotch.loop import simulate_conventional

FS = 5.12e6
VREF = 0.6
RECORD = 65536
TONE_BIN = 27
BAND_BINS = 256
PHASES = 12
NOISE_SEED = 20261223
BAND = 20e3

INTEGRATOR_SAMPLES = 128
OVERLOAD_SAMPLES = 8
RESONATOR_SAMPLES = 80
RESONATOR_OVERLOAD = 24
LIMIT_TOLERANCE = 0.05
LOOP_FIT_FROM = 100.0


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def log(text):
    print(f"# {text}", flush=True)


# ---------------------------------------------------------------- records
def ideal_record(u, c1=1 / 3, c2=0.52, w=0.80):
    """Ideal loop in volts: the decision in force in each phase and x1 after it."""
    n = len(u)
    d = np.zeros(n)
    x1 = np.zeros(n)
    x2 = [0.0, 0.0]
    state = 0.0
    decision = 1.0
    previous = 0.0
    for k in range(n):
        d[k] = decision
        state += c1 * (previous - VREF * decision)
        x1[k] = state
        x2[k % 2] += c2 * (x1[k - 1] if k else 0.0)
        decision = 1.0 if x2[k % 2] + w * state >= 0 else -1.0
        previous = u[k]
    return d, x1


def output_limit(record):
    """Output limit from an overload record, and whether it reached a plateau.

    A resonator whose accumulators do not alternate as planned may not settle
    on its limit within the record. The model then clips at the largest
    output seen, which the circuit reached at least, and the bench says so.
    """
    try:
        return fit.fit_limit(record, tolerance=LIMIT_TOLERANCE), 1
    except ValueError as error:
        if not str(error).startswith("no plateau"):
            raise
        return float(np.max(np.abs(record))), 0


def fit_record():
    """Input and decisions for the integrator fit: a -2.5 dBFS sine, 50 samples a period."""
    k = np.arange(INTEGRATOR_SAMPLES)
    u = 0.45 * np.sin(2 * np.pi * k / 50 + 0.3)
    d, x1 = ideal_record(u)
    return u, d, x1


# ---------------------------------------------------------------- integrator
def integrator_run(corner, folder, u, d, extra_u=(), extra_d=()):
    """Transistor integrator driven by u (sampled in each phase) and d (in force in it).

    Phases -2 and -1 fall in the reset. Returns x1 after each phase.
    """
    uu = np.r_[0.0, 0.0, u, extra_u]
    dd = np.r_[1.0, -1.0, d, extra_d]
    high = corner.vddd
    stimulus = [blocks.reset_source(high),
                blocks.pwl("vsip", "sip", -2, 0.9 + uu / 2),
                blocks.pwl("vsin", "sin", -2, 0.9 - uu / 2),
                blocks.pwl("vq", "q", -2, dd, level=lambda v: high if v > 0 else 0.0)]
    count = len(uu) - 2
    blocks.run_deck(corner, "integrator.sp", stimulus, float(blocks.phase_start(count)), folder)
    wave = blocks.read_wrdata(Path(folder) / "integrator.txt")

    n = np.arange(count)
    t_end = blocks.phase_start(n) + blocks.SAMPLE_AT
    x1 = blocks.sample(wave, "v(x1p)", t_end) - blocks.sample(wave, "v(x1n)", t_end)

    # the decision source must have reached the phases cell as planned
    q = blocks.sample(wave, "v(q)", blocks.phase_start(n) + blocks.DECISION_AT) > high / 2
    if not np.array_equal(q, dd[2:] > 0):
        raise RuntimeError("decision source does not follow the record")
    return x1, wave


def fit_integrator(corner, folder):
    u, d, ideal = fit_record()
    extra_u = np.full(OVERLOAD_SAMPLES, VREF)
    extra_d = np.full(OVERLOAD_SAMPLES, -1.0)
    x1, wave = integrator_run(corner, folder, u, d, extra_u, extra_d)

    # The reset switches kick x1 by about 1.5 mV as they open, in the gap
    # before phase 0, and it is still settling when phase 0 begins. The fit
    # starts from x1 after phase 0.
    count = INTEGRATOR_SAMPLES
    result = fit.fit_integrator(x1[:count], u, d, blocks.parity(np.arange(count)), vref=VREF,
                                distortion=True)

    # Full-scale input against the DAC drives x1 into the output limit. The
    # first of those phases is a 0.4 V step, whose middle gives the slew rate.
    over = x1[count:]
    t0 = float(blocks.phase_start(count))
    window = (wave["time"] >= t0) & (wave["time"] <= t0 + blocks.SAMPLE_AT)
    x1_wave = wave["v(x1p)"][window] - wave["v(x1n)"][window]
    result["x1_limit"], result["x1_limit_plateau"] = output_limit(over)
    result["slew"] = fit.fit_step_rate(wave["time"][window], x1_wave, x1[count - 1], x1[count])
    result["x1_peak_fit"] = float(np.max(np.abs(x1[:count])))
    result["x1_ideal_peak"] = float(np.max(np.abs(ideal)))
    return result


# ---------------------------------------------------------------- resonator
def fit_resonator(corner, folder):
    u, d, x1 = fit_record()
    x1 = x1[:RESONATOR_SAMPLES]
    drive = np.r_[0.0, 0.0, x1, np.full(RESONATOR_OVERLOAD, VREF)]
    stimulus = [blocks.reset_source(corner.vddd),
                blocks.pwl("vx1p", "x1sp", -2, 0.9 + drive / 2),
                blocks.pwl("vx1n", "x1sn", -2, 0.9 - drive / 2)]
    count = len(drive) - 2
    blocks.run_deck(corner, "resonator.sp", stimulus, float(blocks.phase_start(count)), folder,
                    includes=("cells/resonator.spice",))
    wave = blocks.read_wrdata(Path(folder) / "resonator.txt")

    n = np.arange(count)
    t_end = blocks.phase_start(n) + blocks.SAMPLE_AT
    r = blocks.sample(wave, "v(x2p)", t_end) - blocks.sample(wave, "v(x2n)", t_end)
    x1_seen = blocks.sample(wave, "v(x1p)", t_end) - blocks.sample(wave, "v(x1n)", t_end)
    main = slice(0, RESONATOR_SAMPLES)
    result = fit.fit_resonator(r[main], x1_seen[main], blocks.parity(n[main]))
    result["r_limit"], result["r_limit_plateau"] = output_limit(r[RESONATOR_SAMPLES:])
    result["r_peak_fit"] = float(np.max(np.abs(r[main])))
    return result


# ---------------------------------------------------------------- comparator
COMPARATOR_SPAN = 3e-3
COMPARATOR_START = -30
COMPARATOR_RAMP = 60


def fit_comparator(corner, folder):
    first = COMPARATOR_START
    t_up = float(blocks.phase_start(first))
    t_top = float(blocks.phase_start(first + COMPARATOR_RAMP))
    t_down = float(blocks.phase_start(first + 2 * COMPARATOR_RAMP))
    span = COMPARATOR_SPAN
    stimulus = [f"vramp ramp 0 pwl(0 {-span} {t_up:.6e} {-span} {t_top:.6e} {span} "
                f"{t_down:.6e} {-span})"]
    blocks.run_deck(corner, "comparator.sp", stimulus, t_down + 100e-9, folder)
    wave = blocks.read_wrdata(Path(folder) / "comparator.txt")

    n = np.arange(first + 1, first + 2 * COMPARATOR_RAMP - 1)
    t_decide = blocks.phase_start(n) + 189e-9
    v = blocks.sample(wave, "v(x2p)", t_decide) - blocks.sample(wave, "v(x2n)", t_decide)
    bits = blocks.sample(wave, "v(q)", blocks.phase_start(n + 1) + blocks.DECISION_AT) > corner.vddd / 2
    up = n < first + COMPARATOR_RAMP
    return fit.fit_comparator(v[up], bits[up].astype(int), v[~up], bits[~up].astype(int))


# ---------------------------------------------------------------- ota1 and C1
CAP_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)
C1_PLATES = {("tap", "bap"), ("tan", "ban"), ("tbp", "bbp"), ("tbn", "bbn")}


def c1_geometry(netlist):
    """W and L of the smallest C1 half in the extracted netlist."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        match = CAP_LINE.match(line.strip())
        if not match:
            continue
        plates = (match.group(1).lower(), match.group(2).lower())
        if plates not in C1_PLATES:
            continue
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", match.group(3)))
        area = float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
        found.setdefault(plates, []).append((area, float(values["w"]), float(values["l"])))
    if set(found) != C1_PLATES or any(len(units) != 1 for units in found.values()):
        raise RuntimeError(f"C1 halves not found as single units in {netlist}: {sorted(found)}")
    area, width, length = min(units[0] for units in found.values())
    return width, length


def fit_ota1(corner, folder):
    width, length = c1_geometry(corner.netlist)
    stimulus = [f"xc1m c1m 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}",
                "vc1m c1m 0 dc 0 ac 1"]
    blocks.run_deck(corner, "ota1.sp", stimulus, 0.0, folder)
    loop = blocks.read_wrdata(Path(folder) / "ota1_loop.txt")
    # Below about 10 Hz the 100 Gohm DC loops of the bench take over the loop
    # gain (57 dB read at 1 Hz at ss_hot against 69.7 dB at 100 Hz).
    keep = loop["frequency"] >= LOOP_FIT_FROM
    gain = loop["tvr"][keep] + 1j * loop["tvi"][keep]
    result = fit.fit_loop_gain(loop["frequency"][keep], gain)

    cap = blocks.read_wrdata(Path(folder) / "c1.txt", min_rows=1)
    result["c1_farad"] = float(np.abs(cap["ic1i"][0]) / (2 * np.pi * 1e6))
    return result


# ---------------------------------------------------------------- all blocks
def flat(result, prefix=""):
    """name, value pairs of a nested result, for the log"""
    for key, value in result.items():
        if isinstance(value, dict):
            yield from flat(value, f"{prefix}{key} ")
        else:
            yield f"{prefix}{key}", value


def fit_blocks(corner, folder, parts=("integrator", "resonator", "comparator", "ota1", "noise")):
    steps = {"integrator": fit_integrator, "resonator": fit_resonator,
             "comparator": fit_comparator, "ota1": fit_ota1,
             "noise": lambda corner, folder: noise.noise_terms(corner, folder,
                                                               fitted["ota1"]["c1_farad"])}
    fitted = {}
    for part in parts:
        start = time.time()
        fitted[part] = steps[part](corner, Path(folder) / part)
        log(f"{part} fitted in {time.time() - start:.0f} s: "
            + ", ".join(f"{key} {value:.6g}" for key, value in flat(fitted[part])))
    return fitted


def model_params(fitted):
    integrator = fitted["integrator"]
    params = {key: integrator[key] for key in
              ("in_gain1", "in_gain2", "dac_gain1", "dac_gain2", "x1_offset1", "x1_offset2",
               "x1_pole", "x1_limit", "slew", "x1_a2", "x1_a3", "in_a2", "in_a3")}
    params["vref"] = VREF
    if "ota1" in fitted:
        # the measured loop gain already holds the feedback factor
        params["gbw_hz"] = fitted["ota1"]["gbw_hz"]
        params["beta"] = 1.0
    if "resonator" in fitted:
        params.update({key: value for key, value in fitted["resonator"].items()
                       if key.startswith("res_") or key == "r_limit"})
    if "comparator" in fitted:
        params.update(fitted["comparator"])
    return params


def with_mismatch(params, delta):
    """C1a and C1b apart by +-delta about their fitted mean, input and DAC alike."""
    changed = dict(params)
    for path in ("in_gain", "dac_gain"):
        mean = 0.5 * (params[path + "1"] + params[path + "2"])
        changed[path + "1"] = mean * (1 + delta)
        changed[path + "2"] = mean * (1 - delta)
    return changed


def inband(term):
    return term["white_var"] / (FS / 2) * BAND + term["flicker_k"] * np.log(BAND / (FS / RECORD))


def after_resonator(variance, fitted, points=2000):
    """White noise per sample at the resonator output, referred to the input.

    It is taken back to x1 through the resonator, r = (w + c2 z^-1/(1 - z^-2)) x1,
    then through the first integrator, x1 = in_gain z^-1/(1 - z^-1) u. Its
    in-band power enters the model as white input noise.
    """
    resonator = fitted["resonator"]
    w = 0.5 * (resonator["res_x0_1"] + resonator["res_x0_2"])
    c2 = 0.5 * (resonator["res_x1_1"] + resonator["res_x1_2"])
    c1 = 0.5 * (fitted["integrator"]["in_gain1"] + fitted["integrator"]["in_gain2"])
    f = np.linspace(BAND / points, BAND, points)
    z = np.exp(2j * np.pi * f / FS)
    gain = np.abs(c1 / (z - 1) * (w + c2 * z / (z ** 2 - 1))) ** 2
    power = fit.noise_power(f, variance / (FS / 2) / gain)
    return {"white_var": power * (FS / 2) / BAND, "flicker_k": 0.0}


def resonator_noise(fitted, corner):
    """White noise variance per sample at the resonator output.

    ota2 at its gates reaches the output with the noise gain of the
    integrating phase, and C2 and Cw leave 4kT/C of their charge on CR,
    a unit of the same size as C1.
    """
    resonator = fitted["resonator"]
    gain = 0.5 * (resonator["res_x0_1"] + resonator["res_x0_2"]
                  + resonator["res_x1_1"] + resonator["res_x1_2"])
    ota2 = fitted["noise"]["ota2"]["white_var"] * (1 + gain) ** 2
    return ota2 + fit.ktc_variance(fitted["ota1"]["c1_farad"], corner.temp) * gain


def noise_budget(fitted, corner):
    """Input-referred circuit noise terms, each a white variance per sample and a flicker k."""
    terms = fitted["noise"]
    c1_farad = fitted["ota1"]["c1_farad"]
    return {
        "ktc":          {"white_var": fit.ktc_variance(c1_farad, corner.temp), "flicker_k": 0.0},
        "ota1_white":   {"white_var": terms["integrator"]["white_var"], "flicker_k": 0.0},
        "ota1_flicker": {"white_var": 0.0, "flicker_k": terms["integrator"]["flicker_k"]},
        "trim":         terms["trim"],
        "bias":         terms["bias"],
        "reference":    terms["reference"],
        "resonator":    after_resonator(resonator_noise(fitted, corner), fitted),
        "comparator":   after_resonator(terms["comparator"]["sigma2"], fitted),
    }


def noise_file(budget, folder, seed=NOISE_SEED, samples=RECORD):
    """Seeded input noise of the whole budget, one value a sample."""
    white = sum(term["white_var"] for term in budget.values())
    flicker = sum(term["flicker_k"] for term in budget.values())
    sequence = fit.noise_sequence(samples, FS, white, flicker, seed)
    path = Path(folder) / f"noise_{seed}.txt"
    np.savetxt(path, sequence, fmt="%.9e")
    return path


# ---------------------------------------------------------------- model runs
def model_sndr(images, params, folder, name, amp, phase_deg, noise_path=None):
    run = dict(params)
    run.update(samples=RECORD, amp=amp, freq=TONE_BIN * FS / RECORD, phase_deg=phase_deg)
    if noise_path is not None:
        run["noise_file"] = noise_path
    _, codes, x1, r = model.run(images.tb_model, run, Path(folder) / f"{name}.txt")
    if run.get("cmp_levels", 2) == 3:
        sndr = spectrum.waveform_sndr_db(codes - 1.0, TONE_BIN, BAND_BINS)
    else:
        sndr = spectrum.sndr_db(codes, TONE_BIN, BAND_BINS)
    return sndr, np.max(np.abs(x1)), np.max(np.abs(r))


def amplitude(dbfs):
    return VREF * 10 ** (dbfs / 20)


def conventional_sndr(dbfs, delta):
    """The conventional double-sampled second-order loop, behavioural, for comparison."""
    k = np.arange(RECORD + 2)
    u = 10 ** (dbfs / 20) * np.sin(2 * np.pi * TONE_BIN * k / RECORD)
    return spectrum.sndr_db(simulate_conventional(u, mismatch=delta)[2:], TONE_BIN, BAND_BINS)


# ---------------------------------------------------------------- transistor modulator
SEGMENT_PHASES = 200
SEGMENTS = {"zero": 0, "half": SEGMENT_PHASES}
AGREEMENT_STARTS = {"zero": 2, "half": SEGMENT_PHASES}

# the latch edge, 1 ns into the fall of the phase, where the decision check
# of the modulator deck also reads the comparator input
LATCH_AT = 190.3e-9


def transistor_modulator(corner, folder):
    """The modulator deck on transistors: its printed figures and, for each
    phase after reset, the input, the decision in force and x1 at its end."""
    folder = Path(folder)
    body = blocks.bench_body("modulator.sp", corner.netlist)
    log = blocks.run_text(corner, "modulator.sp", body, folder)
    return blocks.figures(log), loop_states(blocks.read_wrdata(folder / "modulator.txt"), corner.vddd)


def loop_states(wave, vddd):
    """Each phase after reset: the input and x1 at its end, the resonator
    output at the latch edge and the decision in force in it."""
    n = np.arange(2 * SEGMENT_PHASES)
    if wave["time"][-1] < blocks.phase_start(n[-1]) + LATCH_AT:
        raise RuntimeError("the modulator record ends before its last phase")
    t_end = blocks.phase_start(n) + blocks.SAMPLE_AT
    t_latch = blocks.phase_start(n) + LATCH_AT
    return {
        "u": blocks.sample(wave, "v(inp)", t_end) - blocks.sample(wave, "v(inn)", t_end),
        "x1": blocks.sample(wave, "v(xdut.x1p)", t_end) - blocks.sample(wave, "v(xdut.x1n)", t_end),
        "r": blocks.sample(wave, "v(xdut.x2p)", t_latch) - blocks.sample(wave, "v(xdut.x2n)", t_latch),
        "d": np.where(blocks.sample(wave, "v(xdut.q)", blocks.phase_start(n) + blocks.DECISION_AT)
                      > vddd / 2, 1.0, -1.0),
    }


def loop_agreement(images, params, states, folder, start):
    """rms and peak of the model integrator against the transistor x1 over one
    segment, both driven by the transistor loop's own input and decisions."""
    stop = start + SEGMENT_PHASES
    u, d, x1 = states["u"], states["d"], states["x1"]
    lines = "\n".join(f"{value:.9e} {int(decision > 0)}"
                      for value, decision in zip(u[start - 1:stop - 1], d[start:stop]))
    bits_file = Path(folder) / f"bits_{start}.txt"
    bits_file.write_text(lines + "\n")
    run = dict(params)
    run.update(bits_file=bits_file, x1_start=x1[start - 1])
    _, x1_model = model.run(images.tb_agreement, run, Path(folder) / f"agreement_{start}.txt")
    if len(x1_model) != SEGMENT_PHASES:
        raise RuntimeError(f"model wrote {len(x1_model)} samples, expected {SEGMENT_PHASES}")
    error = x1_model - x1[start:stop]
    return 100 * np.sqrt(np.mean(error ** 2)) / VREF, 100 * np.max(np.abs(error)) / VREF


# ---------------------------------------------------------------- model figures
# model record timing, as in tb_model: phase n ends PHASE_END + n T/2 after
# the start, counted from the first reset sample
RESET_SAMPLES = 32
PHASE_END = 190.3e-9


def sndr_figures(images, params, fitted, corner, folder, dbfs, delta):
    """SNDR at every signal phase, each with its own noise record, the budget
    term by term and the figures around it."""
    level = amplitude(dbfs)
    apart = with_mismatch(params, delta)
    signal = level ** 2 / 2
    budget = noise_budget(fitted, corner)
    noises = [noise_file(budget, folder, seed=NOISE_SEED + index) for index in range(PHASES)]
    circuit = 0.0
    for term, values in budget.items():
        power = inband(values)
        circuit += power
        say(f"noise_{term}_v2", power)
        say(f"noise_{term}_alone_db", 10 * np.log10(signal / power))
    say("noise_total_v2", circuit)

    results = []
    for index in range(PHASES):
        phase = 360.0 * index / PHASES
        sndr, x1_peak, r_peak = model_sndr(images, apart, folder, f"phase{index}", level, phase,
                                           noises[index])
        log(f"phase {phase:.0f} deg: sndr {sndr:.2f} dB, x1 peak {x1_peak:.3f} V, r peak {r_peak:.3f} V")
        results.append((sndr, phase, x1_peak, r_peak))
    worst = min(results)
    say("sndr_db", worst[0])
    say("sndr_worst_phase_deg", worst[1])
    say("sndr_phase0_db", results[0][0])
    say("sndr_mean_db", np.mean([row[0] for row in results]))
    say("model_x1_peak_v", max(row[2] for row in results))
    say("model_r_peak_v", max(row[3] for row in results))
    distortion = distortion_figures(apart, folder, "phase0", level, 0.0)

    # without noise the same record gives the quantisation term
    quiet, _, _ = model_sndr(images, apart, folder, "quiet", level, 0.0)
    quantisation = signal / 10 ** (quiet / 10)
    say("sqnr_db", quiet)
    say("quantisation_v2", quantisation)
    total = quantisation + circuit + distortion
    say("budget_total_v2", total)
    say("budget_sndr_db", 10 * np.log10(signal / total))
    return results[0][0], noises[0]


def distortion_figures(params, folder, name, level, phase_deg):
    """Input-referred distortion of the first integrator in one model record:
    its in-band power and its second and third harmonics against the tone."""
    _, _, x1, _ = model.read_output(Path(folder) / f"{name}.txt")
    k = np.arange(len(x1)) + RESET_SAMPLES
    t_end = PHASE_END + k * blocks.PERIOD / 2
    u = level * np.sin(2 * np.pi * TONE_BIN * FS / RECORD * t_end + np.radians(phase_deg))

    # x1 after phase n took x1 and u of phase n - 1
    x1_before = np.r_[0.0, x1[:-1]]
    u_before = np.r_[0.0, u[:-1]]
    gain = 0.5 * (params["in_gain1"] + params["in_gain2"])
    error = (params["x1_a2"] * x1_before ** 2 + params["x1_a3"] * x1_before ** 3
             + params["in_a2"] * u_before ** 2 + params["in_a3"] * u_before ** 3) / gain

    window = np.hanning(len(u))
    tone = np.abs(np.fft.rfft(u * window)) ** 2
    spread = np.abs(np.fft.rfft(error * window)) ** 2
    signal = tone[TONE_BIN - 3:TONE_BIN + 4].sum()

    def harmonic(order):
        centre = order * TONE_BIN
        return spread[centre - 3:centre + 4].sum() / signal

    power = spread[3:BAND_BINS + 1].sum() / signal * level ** 2 / 2
    say("distortion_v2", power)
    say("distortion_hd2_db", 10 * np.log10(harmonic(2)))
    say("distortion_hd3_db", 10 * np.log10(harmonic(3)))
    return power


def mismatch_figures(images, params, folder, dbfs, delta, apart_db, noise_record):
    """SNDR loss with C1a and C1b apart, at signal phase 0 and the same noise
    record; the conventional loop beside it."""
    matched, _, _ = model_sndr(images, with_mismatch(params, 0.0), folder, "matched",
                               amplitude(dbfs), 0.0, noise_record)
    say("sndr_matched_db", matched)
    say("sndr_drop_db", matched - apart_db)

    plain = conventional_sndr(dbfs, 0.0)
    folded = conventional_sndr(dbfs, delta)
    say("conventional_matched_db", plain)
    say("conventional_mismatched_db", folded)
    say("conventional_drop_db", plain - folded)


STEP_SHIFTS = range(-4, 5)


def shifted(u, shift):
    """The input record with its step moved by shift phases, its ends held."""
    moved = np.roll(np.asarray(u, dtype=float), shift)
    if shift > 0:
        moved[:shift] = u[0]
    elif shift < 0:
        moved[shift:] = u[-1]
    return moved


def closed_loop_run(images, params, u, folder, name):
    count = len(u)
    inputs = Path(folder) / f"{name}_input.txt"
    np.savetxt(inputs, u, fmt="%.9e")
    run = dict(params)
    run.update(samples=count, amp=0.0, input_file=inputs)
    _, _, x1, r = model.run(images.tb_model, run, Path(folder) / f"{name}.txt")
    if len(x1) != count:
        raise RuntimeError(f"model wrote {len(x1)} samples, expected {count}")
    return {"x1": x1, "r": r}


def closed_loop(images, params, states, folder):
    """The model's closed loop on the transistor loop's own input, from reset,
    against the transistor states sampled where the next stage takes them.

    At a DC input the states settle into a pattern whose mean follows the
    loop's history, so the two loops are compared on the rms of each state
    about its segment's mean. Both means are printed, with the span of the
    model's own mean when the input step moves by -4 to +4 phases.
    """
    runs = {shift: closed_loop_run(images, params, shifted(states["u"], shift), folder,
                                   f"closed_loop_{shift:+d}")
            for shift in STEP_SHIFTS}
    modelled = runs[0]

    worst = 0.0
    for name, first in SEGMENTS.items():
        part = slice(first, first + SEGMENT_PHASES)
        for state in ("x1", "r"):
            seen = states[state][part]
            ran = modelled[state][part]
            rms_seen = np.std(seen)
            rms_model = np.std(ran)
            means = [np.mean(run[state][part]) for run in runs.values()]
            say(f"{state}_sampled_{name}_peak_v", np.max(np.abs(seen)))
            say(f"{state}_sampled_{name}_rms_v", rms_seen)
            say(f"{state}_sampled_{name}_mean_v", np.mean(seen))
            say(f"model_{state}_{name}_peak_v", np.max(np.abs(ran)))
            say(f"model_{state}_{name}_rms_v", rms_model)
            say(f"model_{state}_{name}_mean_v", np.mean(ran))
            say(f"model_{state}_{name}_mean_span_v", max(means) - min(means))
            worst = max(worst, 100 * abs(rms_model / rms_seen - 1))
    say("loop_agreement_pct", worst)
    say("model_x1_dc_peak_v", np.max(np.abs(modelled["x1"])))
    say("model_r_dc_peak_v", np.max(np.abs(modelled["r"])))


# ---------------------------------------------------------------- benches
def bench_modulator(corner, folder, dbfs, delta):
    folder = Path(folder)
    start = time.time()
    printed, states = transistor_modulator(corner, folder / "transistor")
    for name, value in printed.items():
        say(name, value)
    log(f"transistor modulator in {time.time() - start:.0f} s")

    fitted = fit_blocks(corner, folder)
    # full-precision fits for the stretch study, which reruns the model on them
    with open(folder / "fitted.pkl", "wb") as handle:
        pickle.dump(fitted, handle)
    images = model.compile(folder / "model")
    params = model_params(fitted)

    worst = 0.0
    for name, first in AGREEMENT_STARTS.items():
        rms, peak = loop_agreement(images, params, states, folder, first)
        say(f"agreement_{name}_rms_pct", rms)
        say(f"agreement_{name}_max_pct", peak)
        worst = max(worst, rms)
    say("agreement_rms_pct", worst)

    apart_db, noise_record = sndr_figures(images, params, fitted, corner, folder, dbfs, delta)
    mismatch_figures(images, params, folder, dbfs, delta, apart_db, noise_record)
    closed_loop(images, params, states, folder)
    report(fitted)
    say("resonator_noise_rms_mv", 1e3 * np.sqrt(resonator_noise(fitted, corner)))
    say("comparator_noise_rms_mv", 1e3 * np.sqrt(fitted["noise"]["comparator"]["sigma2"]))


def bench_sndr(corner, folder, dbfs, delta):
    fitted = fit_blocks(corner, folder)
    images = model.compile(Path(folder) / "model")
    sndr_figures(images, model_params(fitted), fitted, corner, folder, dbfs, delta)
    report(fitted)


def bench_resonator(corner, folder):
    """The model's fit of each resonator accumulator."""
    fitted = fit_resonator(corner, folder)
    for accumulator, k in (("a", 1), ("b", 2)):
        say(f"c2_{accumulator}", fitted[f"res_x1_{k}"])
        say(f"w_{accumulator}", fitted[f"res_x0_{k}"])
        say(f"hold_{accumulator}", fitted[f"res_hold{k}"])
    say("fit_rms_mv", 1e3 * fitted["rms_residual"])
    say("r_limit_v", fitted["r_limit"])


def bench_fit(corner, folder):
    fitted = fit_blocks(corner, folder)
    for key, value in sorted(model_params(fitted).items()):
        say(key, value)
    report(fitted)


def report(fitted):
    integrator = fitted["integrator"]
    say("c1a_ratio", integrator["in_gain2"])
    say("c1b_ratio", integrator["in_gain1"])
    say("c1_mismatch_pct", 100 * (integrator["in_gain2"] / integrator["in_gain1"] - 1))
    say("integrator_fit_rms_mv", 1e3 * integrator["rms_residual"])
    for key in ("x1_a2", "x1_a3", "in_a2", "in_a3"):
        say(f"integrator_{key}", integrator[key])
    say("x1_limit_v", integrator["x1_limit"])
    say("x1_limit_plateau", integrator["x1_limit_plateau"])
    say("ota1_slew_v_per_us", integrator["slew"] * 1e-6)
    if "ota1" in fitted:
        say("ota1_loop_fc_mhz", fitted["ota1"]["gbw_hz"] * 1e-6)
        say("ota1_loop_gain_db", fitted["ota1"]["dc_gain_db"])
        say("c1_extracted_pf", fitted["ota1"]["c1_farad"] * 1e12)
    if "resonator" in fitted:
        resonator = fitted["resonator"]
        for key in ("res_x0_1", "res_x0_2", "res_x1_1", "res_x1_2", "res_hold1", "res_hold2"):
            say(key.replace("res_", "resonator_"), resonator[key])
        say("resonator_fit_rms_mv", 1e3 * resonator["rms_residual"])
        say("r_limit_v", resonator["r_limit"])
        say("r_limit_plateau", resonator["r_limit_plateau"])
    if "comparator" in fitted:
        say("comparator_offset_mv", 1e3 * fitted["comparator"]["cmp_offset"])
        say("comparator_hysteresis_mv", 1e3 * fitted["comparator"]["cmp_hyst"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="model benches of becnotch")
    parser.add_argument("bench", choices=("fit", "modulator", "sndr", "resonator"))
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--delta", type=float, default=0.005)
    args = parser.parse_args(argv)

    corner = blocks.Corner()
    folder = corner.folder
    start = time.time()
    if args.bench == "fit":
        bench_fit(corner, folder)
    elif args.bench == "modulator":
        bench_modulator(corner, folder, args.dbfs, args.delta)
    elif args.bench == "sndr":
        bench_sndr(corner, folder, args.dbfs, args.delta)
    else:
        bench_resonator(corner, folder)
    log(f"{args.bench} took {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
