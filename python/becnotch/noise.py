# ------------------------------------------------------------------------------
# noise.py -- circuit noise terms from .noise runs of the blocks
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from becnotch import blocks, fit

FS = 5.12e6

SUBCKT      = r"^\.subckt\s+{}\s.*?^\.ends"
NOISY_MODEL = re.compile(r"\bsky130_fd_pr__\w*(fet|res)_\w*", re.I)
OUTPUTS     = ("ota1_groups.txt", "trim_noise.txt", "ota2_noise.txt", "comparator_noise.txt")


# ---------------------------------------------------------------- records
def columns(path, names, min_rows=2):
    table = blocks.read_wrdata(path, min_rows=min_rows)
    missing = [name for name in names if name not in table]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    return [table[name] for name in ("frequency",) + tuple(names)]


def noisy_devices(netlist, cell):
    """Transistors and resistors of a cell in the netlist, the devices that make noise."""
    match = re.search(SUBCKT.format(re.escape(cell)), Path(netlist).read_text(), re.M | re.S | re.I)
    if not match:
        raise RuntimeError(f"no subcircuit {cell} in {netlist}")
    return len(NOISY_MODEL.findall(match.group(0)))


def require_noise(name, density):
    if not np.any(density > 0):
        raise RuntimeError(f"{name} made no noise in the .noise run")


# ---------------------------------------------------------------- referral
def fitted(f, psd):
    terms = fit.fit_noise(f, psd)
    # A group without 1/f noise, such as the reference resistors, can fit a
    # slightly negative k, which the model cannot draw. It is taken as zero.
    return terms["white"], max(terms["flicker_k"], 0.0)


def sampled_terms(f, psd):
    """White variance per sample and flicker k of a density that C1 samples, as for ota1."""
    _, flicker_k = fitted(f, psd)
    total = fit.noise_power(f, psd)
    return {"white_var": max(total - flicker_k * np.log(f[-1] / f[0]), 0.0),
            "flicker_k": flicker_k}


def integrated_terms(f, psd):
    """White variance per sample and flicker k of a density integrated over each phase."""
    white, flicker_k = fitted(f, psd)
    return {"white_var": white * FS / 2, "flicker_k": flicker_k}


# ---------------------------------------------------------------- terms
def gate_groups(corner, folder):
    log = (Path(folder) / "noise.log").read_text(errors="replace")
    counted = blocks.figures(log).get("bias_devices")
    expected = noisy_devices(corner.netlist, "bias")
    if counted != expected:
        raise RuntimeError(f"noise.sp sums {counted} bias devices, the bias cell has {expected}")

    names = ("bias", "reference", "integrator", "poly")
    f, bias, reference, integrator, poly = columns(Path(folder) / "ota1_groups.txt", names)
    require_noise("the poly resistors of the bias cell", poly)
    return {"bias": sampled_terms(f, bias),
            "reference": sampled_terms(f, reference),
            "integrator": sampled_terms(f, integrator)}


def trim_term(folder, c1_farad):
    """Trim DAC output current as the charge it leaves on C1 in one phase."""
    f, current = columns(Path(folder) / "trim_noise.txt", ("onoise_spectrum",))
    return integrated_terms(f, (current / (c1_farad * FS)) ** 2)


def ota2_term(folder):
    f, gate = columns(Path(folder) / "ota2_noise.txt", ("onoise_spectrum",))
    return sampled_terms(f, gate ** 2)


def comparator_term(folder):
    """Preamplifier noise per decision, referred to its input, over its own bandwidth."""
    f, output, referred, poly = columns(Path(folder) / "comparator_noise.txt",
                                         ("onoise_spectrum", "inoise_spectrum", "poly"))
    require_noise("the poly resistors of the comparator", poly)
    gain = output / referred
    bandwidth = fit.noise_power(f, (gain / gain[0]) ** 2)
    return {"sigma2": fit.noise_power(f, output ** 2) / gain[0] ** 2,
            "gain": float(gain[0]), "noise_bandwidth_hz": bandwidth}


def noise_terms(corner, folder, c1_farad):
    """Noise terms of the trim DAC, bias, references, ota2 and comparator.

    The trim, bias, reference and integrator terms are referred to the
    modulator input. The bias, reference and
    integrator groups split the ota1 gate noise and together make it up, so
    they replace the ota1 term rather than add to it. ota2 is given at its
    gates and the comparator at its input, for the caller to refer.
    """
    if not np.isfinite(c1_farad) or c1_farad <= 0:
        raise ValueError("c1_farad must be positive")
    folder = Path(folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    blocks.run_deck(corner, "noise.sp", (), 0.0, folder, includes=("cells/resonator.spice",))
    terms = {"trim": trim_term(folder, c1_farad)}
    terms.update(gate_groups(corner, folder))
    terms["ota2"] = ota2_term(folder)
    terms["comparator"] = comparator_term(folder)
    return terms
