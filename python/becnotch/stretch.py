# ------------------------------------------------------------------------------
# stretch.py -- model attempts at the stretch SNDR row
# ------------------------------------------------------------------------------
import argparse
import pickle
import re
import sys
import time
from multiprocessing import Pool
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from becnotch import model
from becnotch import modelbench as mb

DBFS     = -6.0
DELTA    = 0.005
X1_SWING = 0.6
R_SWING  = 0.7
INPUTS   = (-6.0, -3.0, -2.0, -1.0)
PARTS    = ("integrator", "resonator", "comparator", "ota1", "noise")

# The thresholds sit at +-0.45 of the rms comparator input of the 1-bit
# loop at ideal parameters, about 60 mV. A sweep of the fraction (--sweep)
# peaks there; at 0.75 and above the loop spends two phases in three on the
# middle level and loses about 6 dB.
THRESHOLD_FRACTION = 0.45

IDEAL = {"in_gain1": 1 / 3, "in_gain2": 1 / 3, "dac_gain1": 1 / 3, "dac_gain2": 1 / 3}

ATTEMPTS = {
    "one_bit":     {"levels": 2, "chopped": False},
    "three_level": {"levels": 3, "chopped": False},
    "chopped":     {"levels": 2, "chopped": True},
    "both":        {"levels": 3, "chopped": True},
}


# ---------------------------------------------------------------- block fits
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)", re.M | re.I)


def corner_fits(fits, name):
    """Fitted blocks and temperature of one corner from a modulator bench folder."""
    folder = Path(fits) / name
    source = folder / "fitted.pkl"
    if not source.is_file():
        raise RuntimeError(f"{folder} holds no fitted.pkl; rerun the modulator bench")
    with open(source, "rb") as handle:
        fitted = pickle.load(handle)
    missing = [part for part in PARTS if part not in fitted]
    if missing:
        raise RuntimeError(f"{source} lacks the fits of {', '.join(missing)}")
    match = TEMP_LINE.search((folder / "header.spice").read_text())
    if not match:
        raise RuntimeError(f"{folder / 'header.spice'} sets no .temp")
    return fitted, SimpleNamespace(name=name, temp=float(match.group(1))), source


def budget(fitted, corner, chopped):
    terms = mb.noise_budget(fitted, corner)
    if chopped:
        terms["ota1_flicker"] = {"white_var": 0.0, "flicker_k": 0.0}
    return terms


# ---------------------------------------------------------------- model runs
def record(job):
    """SNDR, x1 peak, r peak and r rms of one model record."""
    images, params, folder, name, level, phase, noise_path = job
    sndr, x1_peak, r_peak = mb.model_sndr(images, params, folder, name, level, phase, noise_path)
    path = Path(folder) / f"{name}.txt"
    r = model.read_output(path)[3]
    path.unlink()
    return sndr, x1_peak, r_peak, float(np.sqrt(np.mean(r ** 2)))


def phases(images, params, folder, noises=None):
    """Jobs of every signal phase, each with its own noise record."""
    folder.mkdir(parents=True, exist_ok=True)
    return [(images, params, folder, f"phase{index}", mb.amplitude(DBFS), 360.0 * index / mb.PHASES,
             None if noises is None else noises[index]) for index in range(mb.PHASES)]


def run_all(pool, groups):
    """Every job of every group in one pool, then each group's figures."""
    jobs = [job for group in groups.values() for job in group]
    rows = pool.map(record, jobs)
    figures, first = {}, 0
    for key, group in groups.items():
        part = rows[first:first + len(group)]
        first += len(group)
        sndr = np.array([row[0] for row in part])
        figures[key] = {"worst": sndr.min(), "mean": sndr.mean(),
                        "x1_peak": max(row[1] for row in part),
                        "r_peak": max(row[2] for row in part),
                        "r_rms": float(np.mean([row[3] for row in part]))}
    return figures


def quantiser(params, levels, threshold):
    if levels == 2:
        return dict(params)
    return dict(params, cmp_levels=3, cmp_threshold=threshold)


# ---------------------------------------------------------------- study
def study(fits, corners, out, jobs, sweep):
    start = time.time()
    out = Path(out)
    images = model.compile(out / "model")
    ideal = {"ideal": mb.with_mismatch(IDEAL, 0.0), "ideal_apart": mb.with_mismatch(IDEAL, DELTA)}

    with Pool(jobs) as pool:
        # threshold from the 1-bit loop
        quiet = run_all(pool, {(2, name): phases(images, params, out / "ideal" / f"2_{name}")
                               for name, params in ideal.items()})
        r_rms = quiet[2, "ideal"]["r_rms"]
        threshold = THRESHOLD_FRACTION * r_rms
        mb.log(f"1-bit comparator input {1e3 * r_rms:.1f} mV rms, thresholds at "
               f"+-{1e3 * threshold:.1f} mV")

        # every attempt at every corner, noise records shared by both quantisers
        groups = {(3, name): phases(images, quantiser(params, 3, threshold),
                                    out / "ideal" / f"3_{name}")
                  for name, params in ideal.items()}
        noise_v2 = {}
        for name in corners:
            fitted, corner, source = corner_fits(fits, name)
            mb.log(f"{name}: fits from {source}, {corner.temp:g} C")
            params = mb.with_mismatch(mb.model_params(fitted), DELTA)
            for levels in (2, 3):
                groups[levels, name, "quiet"] = phases(images, quantiser(params, levels, threshold),
                                                       out / name / f"quiet_{levels}")
            for chopped in (False, True):
                terms = budget(fitted, corner, chopped)
                noise_v2[name, chopped] = sum(mb.inband(term) for term in terms.values())
                folder = out / name / ("chopped" if chopped else "full")
                folder.mkdir(parents=True, exist_ok=True)
                noises = [mb.noise_file(terms, folder, seed=mb.NOISE_SEED + index)
                          for index in range(mb.PHASES)]
                for levels in (2, 3):
                    groups[levels, name, chopped] = phases(
                        images, quantiser(params, levels, threshold),
                        folder / str(levels), noises)

        # large inputs at ideal parameters, signal phase 0
        for levels in (2, 3):
            for dbfs in INPUTS:
                folder = out / "ideal" / f"levels_{levels}"
                folder.mkdir(parents=True, exist_ok=True)
                params = quantiser(ideal["ideal_apart"], levels, threshold)
                groups[levels, "input", dbfs] = [(images, params, folder, f"in{-dbfs:g}",
                                                  mb.amplitude(dbfs), 0.0, None)]

        # threshold sweep
        for fraction in sweep:
            for name, params in ideal.items():
                groups["sweep", fraction, name] = phases(
                    images, quantiser(params, 3, fraction * r_rms),
                    out / "sweep" / f"{fraction:g}_{name}")

        figures = quiet | run_all(pool, groups)

    report(figures, corners, noise_v2, threshold, r_rms, sweep)
    count = sum(len(group) for group in groups.values()) + 2 * mb.PHASES
    mb.log(f"{count} model records in {time.time() - start:.0f} s with {jobs} processes")


# ---------------------------------------------------------------- report
def report(figures, corners, noise_v2, threshold, r_rms, sweep):
    signal = mb.amplitude(DBFS) ** 2 / 2
    print(f"\nSNDR at {DBFS:g} dBFS, C1a/C1b apart by {100 * DELTA:g} %, {mb.PHASES} signal phases;"
          f" thresholds +-{1e3 * threshold:.1f} mV ({THRESHOLD_FRACTION:g} of {1e3 * r_rms:.1f} mV rms)")
    print("quantisation only: ideal / ideal apart / fitted apart, mean (worst) dB")
    print(f"{'attempt':<12} {'corner':<8} {'worst':>6} {'mean':>6}  {'ideal':>13} {'ideal apart':>13}"
          f" {'fitted apart':>13}  {'x1 peak':>7} {'r peak':>6} {'r rms':>6}  {'noise v2':>9}  swing")
    for name in corners:
        for attempt, choice in ATTEMPTS.items():
            levels, chopped = choice["levels"], choice["chopped"]
            noisy = figures[levels, name, chopped]
            quiet = [figures[levels, "ideal"], figures[levels, "ideal_apart"],
                     figures[levels, name, "quiet"]]
            within = noisy["x1_peak"] < X1_SWING and noisy["r_peak"] < R_SWING
            print(f"{attempt:<12} {name:<8} {noisy['worst']:6.2f} {noisy['mean']:6.2f}  "
                  + " ".join(f"{row['mean']:6.2f} ({row['worst']:5.2f})" for row in quiet)
                  + f"  {noisy['x1_peak']:7.3f} {noisy['r_peak']:6.3f} {noisy['r_rms']:6.3f}"
                  f"  {noise_v2[name, chopped]:9.3e}  {'within' if within else 'OUTSIDE'}")

    print("\nquantisation only at ideal parameters, C1a/C1b apart, signal phase 0")
    print(f"{'dBFS':>5}  {'levels':>6} {'SQNR':>6} {'x1 peak':>7} {'r peak':>6}")
    for dbfs in INPUTS:
        for levels in (2, 3):
            row = figures[levels, "input", dbfs]
            print(f"{dbfs:5g}  {levels:6d} {row['mean']:6.2f} {row['x1_peak']:7.3f} {row['r_peak']:6.3f}")

    if sweep:
        print(f"\nthree levels, quantisation only at ideal parameters, {mb.PHASES} signal phases")
        print(f"{'fraction':>8} {'mV':>6}  {'ideal':>13} {'ideal apart':>13}  {'x1 peak':>7} {'r peak':>6}")
        for fraction in sweep:
            rows = [figures["sweep", fraction, name] for name in ("ideal", "ideal_apart")]
            print(f"{fraction:8g} {1e3 * fraction * r_rms:6.1f}  "
                  + " ".join(f"{row['mean']:6.2f} ({row['worst']:5.2f})" for row in rows)
                  + f"  {max(row['x1_peak'] for row in rows):7.3f} {max(row['r_peak'] for row in rows):6.3f}")
    print(f"\nsignal power {signal:.3e} V^2; swings of the plan: x1 under {X1_SWING} V, r under {R_SWING} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model attempts at the stretch SNDR row")
    parser.add_argument("--fits", required=True,
                        help="folder with one folder a corner: a modulator bench run or fitted.pkl")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--out", default="build/stretch")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--sweep", type=float, nargs="*", default=[],
                        help="threshold fractions of the 1-bit rms comparator input to try")
    args = parser.parse_args(argv)
    study(args.fits, args.corners, args.out, args.jobs, args.sweep)
    return 0


if __name__ == "__main__":
    sys.exit(main())
