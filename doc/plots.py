# ------------------------------------------------------------------------------
# plots.py -- datasheet PNGs from a sign-off run of signoff/becnotch.toml
# ------------------------------------------------------------------------------
# PYTHONPATH=python python3 doc/plots.py [build/signoff/becnotch] [doc]
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from becnotch import blocks, modelbench, spectrum  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FS = 5.12e6


def values(run):
    with open(run / "spec" / "values.csv") as handle:
        return list(csv.DictReader(handle))


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def figure_of(text, name):
    value = blocks.figures(text).get(name)
    if value is None:
        raise RuntimeError(f"{name} not printed")
    return value


# ---------------------------------------------------------------- SNDR spectrum
def plot_spectrum(run, rows, out):
    sndr = {row["where"]: float(row["value"]) for row in rows if row["row"] == "sndr"}
    corner = min(sndr, key=sndr.get)
    folder = run / "spec" / "modulator" / corner
    phase = figure_of((folder / "command.log").read_text(), "sndr_worst_phase_deg")
    record = np.loadtxt(folder / f"phase{round(phase * modelbench.PHASES / 360)}.txt")
    bins, level = spectrum.spectrum_db(record[:, 1])
    frequency = bins * FS / len(record)

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axis.axvline(20e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(FS / len(record), FS / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model, -6 dBFS at 2109.375 Hz, {corner}, signal phase {phase:.0f} deg\n"
                   f"SNDR {sndr[corner]:.1f} dB", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out / "sndr_spectrum.png", dpi=110)


# ---------------------------------------------------------------- settling
def plot_settling(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    start = 7.815e-6
    for corner in CORNERS:
        wave = columns(run / "spec" / "settle" / corner / "settle_wave.txt")
        time = wave["time"]
        keep = (time > start - 10e-9) & (time < start + 190e-9)
        axis.plot((time[keep] - start) * 1e9, wave["x1d"][keep], label=corner, linewidth=0.9)
    axis.axvline(170, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from the phase edge (ns)")
    axis.set_ylabel("x1, differential (V)")
    axis.set_title("first integrator, extracted: full-scale step")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out / "settling.png", dpi=110)


# ---------------------------------------------------------------- loop gain
def plot_loop_gain(run, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for bench, label in (("pm_integrator", "ota1, extracted"), ("pm_resonator", "ota2, schematic")):
        wave = columns(run / "spec" / bench / "tt" / "loop_gain.txt")
        magnitude.semilogx(wave["frequency"], 20 * np.log10(wave["tlmag"]), label=label)
        phase.semilogx(wave["frequency"], wave["tlph"], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("integrating-phase loop gain at tt")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out / "loop_gain.png", dpi=110)


# ---------------------------------------------------------------- calibration
def plot_calibration(run, out):
    before, after = [], []
    for folder in sorted((run / "spec" / "calibration").glob("*sample_*")):
        text = (folder / "command.log").read_text()
        before.append(figure_of(text, "offset_before_mv"))
        after.append(figure_of(text, "offset_after_signed_mv"))
    if not before:
        raise RuntimeError("no calibration samples")

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(before, after, "o", markersize=4)
    axis.axhspan(-1.5, 1.5, color="green", alpha=0.08)
    axis.set_xlabel("offset before trim, transistors (mV)")
    axis.set_ylabel("offset after calibration, model (mV)")
    axis.set_title(f"cal_ctrl search on the model, {len(before)} mismatch samples at tt")
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out / "calibration.png", dpi=110)


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/becnotch")
    out = Path(argv[2] if len(argv) > 2 else "doc")
    rows = values(run)
    plot_spectrum(run, rows, out)
    plot_settling(run, out)
    plot_loop_gain(run, out)
    plot_calibration(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
