# ------------------------------------------------------------------------------
# netlist.py -- parallel-finger merge of an extracted netlist
# ------------------------------------------------------------------------------
"""Merge the fingers of an extracted subcircuit into multiplied devices.

Magic extracts every finger of a multi-finger MOSFET as its own device. The
fingers of one device share drain, gate, source and bulk, so ngspice gets the
same answer from one instance with m equal to the finger count, at a third of
the cost in the whole modulator. mult is set with m so that the kit scales the
one mismatch draw to the total gate area.
"""
import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREAS = ("ad", "as", "pd", "ps")


def merge_fingers(text, cell):
    lines = text.splitlines()
    out = []
    groups = OrderedDict()
    inside = False
    found = False
    for line in lines:
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt") and len(words) > 1 and words[1] == cell:
            inside = found = True
            out.append(line)
            continue
        if inside and lowered.startswith(".ends"):
            out.extend(_merged_lines(groups))
            groups.clear()
            inside = False
            out.append(line)
            continue
        if inside and words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            out_line = _add_finger(groups, words)
            if out_line is not None:
                out.append(out_line)
            continue
        out.append(line)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"


def _add_finger(groups, words):
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed parameter {word!r} on {name}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "m" in params or "mult" in params or "nf" in params:
        raise ValueError(f"{name} is already multiplied")
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ValueError(f"{name} has no {key}")
    low, high = sorted((drain, source))
    key = (model, params["w"], params["l"], low, gate, high, bulk)
    groups.setdefault(key, []).append((name, drain, source, params))
    return None


def _merged_lines(groups):
    lines = []
    for (model, width, length, _, gate, _, bulk), fingers in groups.items():
        count = len(fingers)
        name, drain, source, _ = fingers[0]
        mean = {key: sum(float(f[3][key]) for f in fingers) / count for key in AREAS}
        line = (f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                + " ".join(f"{key}={mean[key]:.6g}" for key in AREAS))
        if count > 1:
            line += f" mult={count} m={count}"
        lines.append(line)
    return lines


def main(argv):
    if len(argv) != 4:
        print("usage: netlist.py CELL IN OUT", file=sys.stderr)
        return 2
    cell, source, target = argv[1:]
    with open(source) as handle:
        text = handle.read()
    merged = merge_fingers(text, cell)
    with open(target, "w") as handle:
        handle.write(merged)
    before = sum(1 for line in text.splitlines() if any(m in line for m in MOS_MODELS))
    after = sum(1 for line in merged.splitlines() if any(m in line for m in MOS_MODELS))
    print(f"{cell}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
