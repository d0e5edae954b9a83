#!/usr/bin/env python3
"""Characteristics table of the datasheet, from a sign-off run's values"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = (ROOT / "build/signoff/pitskim/spec/values.csv", ROOT / "build/signoff/core/spec/values.csv")
OUTPUT = ROOT / "doc/characteristics.rst"
CONFIGS = (ROOT / "signoff/pitskim.limits.toml", ROOT / "signoff/pitskim.toml", ROOT / "signoff/core.limits.toml",
           ROOT / "signoff/core.toml")
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}

# Every analog cell is drawn, so benches simulate extracted cells, and signoff reports a bench
# that also holds the kit's buffers (the logic's drivers, a clock buffer) as a schematic run
ALL_DRAWN = "extracted analog cells, kit buffers"
HOLDING_DRAWN = {"column": ALL_DRAWN, "inl": ALL_DRAWN, "noise": ALL_DRAWN, "stability": ALL_DRAWN,
                 "test_mode": ALL_DRAWN, "sample_hold": "extracted S/H and comparator, kit buffers",
                 "comparator": "extracted comparator, kit buffers", "dac": "extracted DAC, kit buffers",
                 "pixel_switch": "extracted pixel switch, kit buffers",
                 "column_bias": "extracted column bias, kit diodes as loads"}
CORNERS = ("tt", "slow", "fast")

ROWS = (
    ("function", "Calibrated error, 100 kOhm pixel"),
    ("calibration", "Calibrated error, 80, 100 and 120 kOhm pixels"),
    ("calibration_mismatch", "Calibrated error, 10 mismatch samples"),
    ("inl", "CTIA INL, 0.5 to 1.4 V, output ramp at one pixel current"),
    ("core_inl", "Drawn core alone, INL, 0.5 to 1.4 V, output ramp at one pixel current"),
    ("dynamic_range", "Dynamic range (estimate)"),
    ("phase_margin", "CTIA phase margin"),
    ("phase_margin_budget", "CTIA phase margin, 60 degree budget"),
    ("phase_margin_mismatch", "CTIA phase margin, 6 mismatch samples"),
    ("dac_dnl", "DAC largest DNL, 30 mismatch samples"),
    ("skim_dac_dnl", "Drawn DAC alone, largest DNL, 30 mismatch samples"),
    ("dac_monotonic", "DAC reversals, 30 mismatch samples"),
    ("dac_unit_sigma", "DAC unit sigma"),
    ("power", "Column power"),
    ("sample_hold_ron", "S/H on-resistance"),
    ("sample_hold_pedestal", "S/H pedestal"),
    ("sample_hold_pedestal_temp", "S/H pedestal at -40 and 85 C"),
    ("sample_hold_droop", "S/H droop over 2 us"),
    ("comparator_trip", "Comparator trip point minus vref"),
    ("comparator_offset", "Comparator offset sigma"),
    ("comparator_decide", "Comparator decision time"),
    ("comparator_current", "Comparator current"),
    ("comparator_drawn_offset", "Drawn comparator alone, offset sigma"),
    ("pixel_switch_ron", "Drawn pixel switch alone, on-resistance"),
    ("pixel_switch_test_resistor", "Drawn pixel switch alone, test path"),
    ("column_bias_comparator", "Drawn column bias alone, comparator bias current"),
    ("column_bias_ctia", "Drawn column bias alone, CTIA bias current"),
    ("column_idle", "Drawn whole column, logic in reset, idle supply current"),
    ("test_mode_top", "Test mode, held at code 255"),
    ("test_mode_carry", "Test mode, code 127 to 128 step, first window after each change, with the DAC's settling"),
    ("test_mode_readback", "Test mode, codes misread"),
    ("model", "Model minus transistors, held at the final code"),
    ("model_calibration", "Model, calibrated error of 401 pixels, 80 to 120 kOhm"),
    ("logic_bench", "Search logic, failed checks of its testbench"),
    ("logic_reset", "Search logic, unknown outputs after reset"),
    ("flow_violations", "Search logic, routing and antenna violations"),
    ("flow_slack_slow", "Search logic, worst slack at the slow Liberty"),
    ("flow_slack_fast", "Search logic, worst slack at the fast Liberty"),
)

# Rows that judge no transistor netlist, with what they judge
SOURCES = {
    "model": "model against extracted analog cells, kit buffers",
    "model_calibration": "model from block runs with the drawn cells extracted",
    "logic_bench": "RTL and model in Icarus",
    "logic_reset": "RTL and model in Icarus",
    "flow_violations": "routed logic",
    "flow_slack_slow": "routed logic",
    "flow_slack_fast": "routed logic",
}

# The flow's slack rows are judged at tt but time the kit's slow and fast Liberty
PLACED = {"flow_slack_slow": "slow", "flow_slack_fast": "fast"}


def limits():
    """Each row's bounds and unit, from the locked limits and the project's own rows."""
    found = {}
    for path in CONFIGS:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found[row["name"]] = row
    return found


def describe_limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main():
    values_paths = [Path(arg) for arg in sys.argv[1:]] or list(VALUES)
    bounds = limits()
    by_row = {}
    for values_path in values_paths:
        if not values_path.is_file():
            print(f"characteristics: no values at {values_path}; run signoff first", file=sys.stderr)
            return 1
        with open(values_path, newline="") as handle:
            for record in csv.DictReader(handle):
                by_row.setdefault(record["row"], []).append(record)

    lines = [
        ".. Generated by doc/characteristics.py from the values of a sign-off run; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - Unit",
        "     - Netlist",
        "     - tt",
        "     - slow",
        "     - fast",
    ]
    for name, label in ROWS:
        if name not in by_row or name not in bounds:
            print(f"characteristics: row {name} is missing from the run or the configuration", file=sys.stderr)
            return 1
        cells = []
        for corner in CORNERS:
            picked = [float(record["value"]) for record in by_row[name]
                      if record["where"].split(",")[0].split(" ")[0] == corner]
            cells.append(span(picked) if picked else "")
        if name in PLACED:
            cells = [cells[0] if corner == PLACED[name] else "" for corner in CORNERS]
        netlists = {record.get("netlist", "") for record in by_row[name]}
        if not netlists <= set(NETLISTS):
            print(f"characteristics: row {name} has an unknown netlist {sorted(netlists)}", file=sys.stderr)
            return 1
        source = ", ".join(sorted(NETLISTS[each] for each in netlists))
        if source == "schematic" and bounds[name]["figure"].split(".")[0] in HOLDING_DRAWN:
            source = HOLDING_DRAWN[bounds[name]["figure"].split(".")[0]]
        source = SOURCES.get(name, source)
        lines += [f"   * - {label}", f"     - {describe_limit(bounds[name])}",
                  f"     - {bounds[name].get('unit', '')}", f"     - {source}"]
        lines += [f"     - {cell}" for cell in cells]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"characteristics: wrote {OUTPUT.relative_to(ROOT)} from {', '.join(map(str, values_paths))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
