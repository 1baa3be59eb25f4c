# ------------------------------------------------------------------------------
# model.py -- build and run the SystemVerilog model benches
# ------------------------------------------------------------------------------
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parents[2] / "model"
BENCHES = ("tb_model", "tb_agreement")

Images = namedtuple("Images", BENCHES)


def compile(build_dir):
    """Compile both benches into build_dir and return their vvp images."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in MODEL_DIR.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no model sources in {MODEL_DIR}")

    images = []
    for bench in BENCHES:
        image = build_dir / f"{bench}.vvp"
        command = ["iverilog", "-g2012", "-o", str(image), *sources, "-s", bench]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise RuntimeError("iverilog is not installed") from error
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed for {bench}:\n{result.stderr}")
        images.append(image)
    return Images(*images)


def plusarg(name, value):
    if isinstance(value, bool):
        value = int(value)
    if isinstance(value, (float, np.floating)):
        value = repr(float(value))
    return f"+{name}={value}"


def run(image, params, out_path, timeout_s=None):
    """Run one vvp image with params as plusargs and return its columns."""
    out_path = Path(out_path)
    out_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image)]
    command += [plusarg(name, value) for name, value in params.items()]
    command.append(plusarg("out_file", out_path))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise RuntimeError("vvp is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{Path(image).name} timed out after {timeout_s} s") from error

    # vvp reports $fatal on stdout, so both streams go into the message
    if result.returncode != 0:
        raise RuntimeError(
            f"{Path(image).name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if not out_path.is_file():
        raise RuntimeError(f"{Path(image).name} wrote no {out_path}")
    return read_output(out_path)


def read_output(path):
    """Columns of a bench output: (n, code, x1, r) or (n, x1).

    The code counts the comparators tripped: the bit of the 1-bit quantiser,
    or 0, 1 and 2 for the three levels.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise RuntimeError(f"{path}:{number}: cannot read {line.strip()!r}") from None
            if len(words) not in (2, 4) or len(words) != len(rows[0]):
                raise RuntimeError(f"{path}:{number}: expected 2 or 4 columns, found {len(words)}")
    if not rows:
        raise RuntimeError(f"{path} holds no samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds values that are not finite")
    index = data[:, 0].astype(int)
    if not np.array_equal(index, np.arange(len(index))):
        raise RuntimeError(f"{path}: sample numbers are not 0, 1, 2, ...")
    if data.shape[1] == 2:
        return index, data[:, 1]
    codes = data[:, 1].astype(int)
    if not np.all(np.isin(codes, (0, 1, 2))) or not np.array_equal(codes, data[:, 1]):
        raise RuntimeError(f"{path}: decisions other than 0, 1 and 2")
    return index, codes, data[:, 2], data[:, 3]
