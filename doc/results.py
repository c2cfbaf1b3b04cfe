#!/usr/bin/env python3
"""Results table

Every row of a signoff run, worst figure, where, and what made it (Markdown).

usage: python3 doc/results.py CONFIG.toml:RUN_FOLDER ...
  CONFIG.toml  the configuration that was run (its includes are read for the rows' limits)
  RUN_FOLDER   its build/signoff/NAME folder from a whole `signoff run` (spec/values.csv)
The README's and the datasheet's results tables are this script's output for the CI run that they name.
"""
import collections
import csv
import pathlib
import sys
import tomllib


def rows_of(config):
    """[[spec]] rows of a configuration and its includes, in file order."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    inc = data.get("include", [])
    out = []
    for f in [inc] if isinstance(inc, str) else inc:
        out += rows_of(f)
    return out + data.get("spec", [])


# what made each bench's figure (signoff's own netlist column names only whether any block was a schematic)
PAIR_BENCHES = {"osc", "supply", "wake", "vddrise", "power", "pd", "tempco", "noise", "ceiling", "comp"}
SOURCE = {
    "cmfb": "transistors, the pair extracted (loop opened in it)",
    "adaptive": "transistors, the pair extracted (and its fixed-bias copy)",
    "startup": "transistors, schematic (bias, VREF and ramp sources)",
    "poweron": "transistors, schematic (bias, VREF and ramp sources)",
    "biasloop": "transistors, schematic (lrc_bias)",
    "rdymargin": "transistors, schematic (lrc_bias)",
    "calibrate": "model, parameters from block runs with the pair extracted",
    "agree": "model against transistors, the pair extracted",
    "calbench": "logic: the controller around the model (Icarus, Verilator)",
    "flow": "logic: the routed controller (OpenROAD, sky130_fd_sc_hd)",
    "pair": "the drawn pair alone, extracted",
}


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in PAIR_BENCHES:
        return "transistors, the pair extracted, other blocks schematic"
    if bench == "lrc_comppair":
        return "the drawn pair's layout"
    return SOURCE.get(bench, "?")


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts) or "no limit"


def worst(row, values):
    """The value nearest its limit (a min row's least, a max row's greatest), with its place."""
    if "max" in row and "min" not in row:
        return max(values, key=lambda v: v[0])
    if "min" in row and "max" not in row:
        return min(values, key=lambda v: v[0])
    if "min" in row and "max" in row:
        return min(values, key=lambda v: min(v[0] - row["min"], row["max"] - v[0]))
    return max(values, key=lambda v: v[0])


def status(row, value):
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if row.get("stretch"):
        return "met (stretch)" if ok and ("min" in row or "max" in row) else \
            ("measured (stretch)" if ok else "unmet (stretch)")
    return "met" if ok else "unmet"


def main():
    print("| configuration | row | limit | worst | where | from | status |")
    print("|---|---|---|---|---|---|---|")
    for arg in sys.argv[1:]:
        config, folder = arg.split(":", 1)
        name = pathlib.Path(config).stem
        values = collections.defaultdict(list)
        for r in csv.DictReader(open(pathlib.Path(folder, "spec", "values.csv"))):
            if r["value"]:
                values[r["row"]].append((float(r["value"]), r["where"]))
        for row in rows_of(config):
            v = values.get(row["name"])
            if not v:
                print(f"| {name} | {row['name']} | {limit(row)} | - | - | {source(row)} | not measured |")
                continue
            # a 3sigma row's values are signoff's own statistic (mean less and plus three sigma at each place)
            val, where = worst(row, v)
            unit = row.get("unit", "")
            print(f"| {name} | {row['name']} | {limit(row)} | {val:.5g} {unit} | {where} "
                  f"| {source(row)} | {status(row, val)} |")


if __name__ == "__main__":
    main()
