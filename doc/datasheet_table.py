# ------------------------------------------------------------------------------
# datasheet_table.py -- results table of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
# python3 doc/datasheet_table.py build/signoff/becnotch/spec/values.csv
# Writes the table between the markers of doc/datasheet.rst.
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"
CONFIGS = (ROOT / "signoff" / "becnotch.limits.toml", ROOT / "signoff" / "becnotch.toml")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
START = ".. results table start"
END = ".. results table end"

# where each row's figure comes from
MODEL = "model (fitted at the corner, first integrator extracted)"
SOURCE = {
    "function_tt": "transistors, first integrator extracted",
    "function": "transistors, first integrator extracted",
    "supply_current": "transistors, first integrator extracted",
    "startup": "schematic",
    "phase_margin_integrator": "extracted",
    "phase_margin_resonator": "schematic",
    "settling": "extracted",
    "supply_rejection": "extracted",
    "supply_rejection_stretch": "extracted",
    "sndr": MODEL,
    "sndr_stretch": MODEL,
    "mismatch_folding": MODEL,
    "offset_after_calibration": "model and cal_ctrl, offsets from transistors (extracted)",
    "model_agreement": "model against extracted",
    "loop_agreement": "model against transistors, first integrator extracted",
    "resonator_w": "schematic",
    "resonator_w_large": "schematic",
    "resonator_c2": "schematic",
    "resonator_c2_large": "schematic",
    "logic_bench": "RTL and model in Icarus",
    "logic_reset": "RTL and mapped netlist in Icarus",
    "logic_slack": "routed layout, OpenSTA",
    "logic_violations": "routed layout",
    "model_swing_x1": MODEL,
    "model_swing_resonator": MODEL,
    "offset_before_trim": "extracted",
    "offset_systematic": "extracted",
    "resonator_c2_a": "schematic, fitted for the model",
    "resonator_c2_b": "schematic, fitted for the model",
    "resonator_w_a": "schematic, fitted for the model",
    "resonator_w_b": "schematic, fitted for the model",
}

# rows judged on one run that no corner bears on
ONE_RUN = ("logic_bench", "logic_reset", "logic_slack", "logic_violations")


def rows_of_configs():
    rows = []
    for path in CONFIGS:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def worst(row, values):
    """The value that comes closest to, or furthest past, the row's limit."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda item: abs(item[1] - middle))
    if "min" in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: item[1])


def table(csv_path):
    # A row may be listed twice for one place, rounded apart; two values that
    # differ beyond rounding leave the figure undecided, and that stops the table.
    places = {}
    with open(csv_path) as handle:
        for entry in csv.DictReader(handle):
            key = (entry["row"], entry["where"])
            value = float(entry["value"])
            if key in places and abs(places[key] - value) > 1e-4 * max(1.0, abs(value)):
                raise SystemExit(f"{csv_path}: {key[0]} at {key[1]} has {places[key]} and {value}")
            places.setdefault(key, value)
    measured = {}
    for (name, where), value in places.items():
        measured.setdefault(name, []).append((where, value))

    lines = [".. list-table:: Rows of the specification and of the project",
             "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS],
             "     - Worst (where)", "     - From"]
    for row in rows_of_configs():
        name = row["name"]
        values = measured.get(name, [])
        unit = row.get("unit", "")
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {limit_text(row)} {unit}".rstrip()]
        if not values:
            lines += ["     - not measured"] + ["     -"] * (len(CORNERS) - 1) + ["     -", "     -"]
            continue
        sampled = any("sample" in where for where, _ in values)
        for corner in CORNERS:
            if sampled:
                if corner == "tt":
                    low = min(value for _, value in values)
                    high = max(value for _, value in values)
                    lines.append(f"     - {low:.4g} to {high:.4g} ({len(values)} samples)")
                else:
                    lines.append("     -")
                continue
            found = [value for where, value in values if where == corner]
            lines.append(f"     - {found[0]:.4g}" if found else "     -")
        where, value = worst(row, values)
        lines.append(f"     - {value:.4g} ({'one run' if name in ONE_RUN else where})")
        lines.append(f"     - {SOURCE.get(name, 'transistors, first integrator extracted')}")
    return lines


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: datasheet_table.py VALUES_CSV")
    text = DATASHEET.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{DATASHEET} lacks the table markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join(table(argv[1]))
    DATASHEET.write_text(f"{head}{START}\n\n{body}\n\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
