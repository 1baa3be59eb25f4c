# ------------------------------------------------------------------------------
# blocks.py -- block simulations behind the model, at the sign-off corner
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"

PERIOD = 390.625e-9
PHASE_START = (2e-9, 197.3125e-9)
RESET_CYCLES = 16
FIRST_CYCLE = RESET_CYCLES + 1
SAMPLE_AT = 187e-9
DECISION_AT = 90e-9
EDGE = 1e-9

ERROR_WORDS = ("error", "fatal", "timestep too small", "singular matrix", "aborted")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
INCLUDE_CELL = re.compile(r"^\.include\s+\.\./cells/(\w+)\.spice\s*$", re.I)


# ---------------------------------------------------------------- corner
class Corner:
    """Header, netlist and supplies that the sign-off command was given."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vddd = float(environ.get("SIGNOFF_VDDD", self.vdd))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path} missing")


# ---------------------------------------------------------------- phase timing
def phase_start(n):
    """Start of phase n, counted from phi1 of the first cycle after reset."""
    n = np.asarray(n)
    return (FIRST_CYCLE + n // 2) * PERIOD + np.where(n % 2 == 0, PHASE_START[0], PHASE_START[1])


def parity(n):
    return np.where(np.asarray(n) % 2 == 0, 1, 2)


def pwl(name, node, first, values, level=lambda v: v):
    """Source that holds values[i] through phase first + i, stepping in the gaps."""
    points = [(0.0, level(values[0]))]
    for index, value in enumerate(values):
        t_edge = float(phase_start(first + index)) - 3e-9
        if t_edge <= points[-1][0]:
            points[-1] = (points[-1][0], level(value))
            continue
        points.append((t_edge, points[-1][1]))
        points.append((t_edge + EDGE, level(value)))
    body = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def reset_source(vddd):
    t_on = PERIOD
    t_off = FIRST_CYCLE * PERIOD
    return (f"vrst rst 0 pwl(0 0 {t_on:.6e} 0 {t_on + EDGE:.6e} {vddd} "
            f"{t_off:.6e} {vddd} {t_off + EDGE:.6e} 0)")


# ---------------------------------------------------------------- running ngspice
def run_deck(corner, body_name, stimulus, tstop, workdir, includes=()):
    """Assemble header, cells, stimulus and deck body, run ngspice, return the folder."""
    body = (DECKS / body_name).read_text().replace("@TSTOP@", f"{tstop:.6e}")
    run_text(corner, body_name, body, workdir, stimulus, includes)
    return Path(workdir)


def run_text(corner, name, body, workdir, stimulus=(), includes=()):
    """Run a deck body after the corner header and cells; return the log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += list(stimulus)
    lines.append(body)
    deck = workdir / name
    deck.write_text("\n".join(lines) + "\n")
    log = workdir / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} ({result.returncode}, {bad}); see {log}")
    return text


def log_errors(text):
    """Error words in an ngspice log, outside the figures that it prints."""
    messages = FIGURE_LINE.sub("", text).lower()
    return [word for word in ERROR_WORDS if word in messages]


# ---------------------------------------------------------------- plain bench decks
def subcircuits(netlist):
    return {match.lower() for match in
            re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def bench_body(name, netlist):
    """A deck of benches/ as a command body: its cell includes that the netlist
    already defines are dropped, the others point into cells/."""
    defined = subcircuits(netlist)
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines():
        match = INCLUDE_CELL.match(line.strip())
        if match and match.group(1).lower() in defined:
            continue
        if match:
            line = f".include {ROOT / 'cells' / (match.group(1) + '.spice')}"
        lines.append(line)
    return "\n".join(lines)


def figures(log):
    """Every 'name = number' line of a log, by name; a name printed twice is an error."""
    found = {}
    for name, value in FIGURE_LINE.findall(log):
        if name in found:
            raise RuntimeError(f"'{name}' printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RuntimeError(f"'{name}' printed as {value!r}") from None
    return found


def read_wrdata(path, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} missing")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < min_rows or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(wave, name, times):
    return np.interp(times, wave["time"], wave[name])
