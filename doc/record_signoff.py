#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_signoff.py: sign-off figures recorded for the datasheet
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "results" / "signoff_values.csv"
CONFIGS = {"sscg": ROOT / "signoff" / "sscg.toml", "vco": ROOT / "signoff" / "vco.toml"}
COLUMNS = ["kind", "config", "name", "where", "value", "unit", "netlist", "made_by"]

# Figures that no row judges but the datasheet quotes, by bench. Every one
# must be printed at the typical corner; the others are kept where printed.
EXTRA_FIGURES = {
    "blocks":    ["bias_power_uw", "vco_power_mw", "jitter_vco_white_ps", "jitter_vco_flicker_ps",
                  "jitter_vco_bias_ps", "jitter_loop_ps", "jitter_modulator_ps",
                  "emission_peak_hold_db"],
    "clockpath": ["mmd_power_mw", "outbuf_power_mw"],
    "loop":      ["power_mw"],
    "flow":      ["logic_area_um2", "logic_cells", "logic_power_mw", "flow_wall_min",
                  "flow_cpu_min"],
}
TYPICAL = "tt_1v20_27C"

UNITS = [("_um2", "um2"), ("_uw", "uW"), ("_mw", "mW"), ("_ps", "ps"), ("_ns", "ns"),
         ("_db", "dB"), ("_min", "min")]

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and bench logs
# ----------------------------------------------------------------------------
def load_config(path):
    """A signoff configuration with its include merged under it."""
    config = tomllib.loads(path.read_text())
    if "include" in config:
        base = load_config(ROOT / config["include"])
        for key in ("spec", "corner"):
            config[key] = base.get(key, []) + config.get(key, [])
    return config


def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def log_figures(path):
    """Every 'name = number' of a bench log, with the 'made by' line under it."""
    if not path.is_file():
        raise RecordError(f"missing bench log {path}")
    figures = {}
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if match is None or line.startswith(" "):
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise RecordError(f"{path}, line {index + 1}: '{text}' is not a number")
        made_by = ""
        if index + 1 < len(lines) and lines[index + 1].strip().startswith("made by:"):
            made_by = lines[index + 1].strip()[len("made by:"):].strip()
        figures[name] = (text, made_by)
    return figures


def folder_of(where):
    return where.replace(" ", "_")


def read_values(path):
    if not path.is_file():
        raise RecordError(f"missing values table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RecordError(f"{path}: unexpected header {reader.fieldnames}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if None in row.values() or not NUMBER.fullmatch(row["value"] or ""):
            raise RecordError(f"{path}, line {number}: garbled {row}")
    return rows


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def row_records(folder, config_name):
    config = load_config(CONFIGS[config_name])
    figures = {spec["name"]: spec["figure"] for spec in config["spec"]}
    spec_folder = folder / config_name / "spec"
    records = []
    logs = {}
    for row in read_values(spec_folder / "values.csv"):
        if row["row"] not in figures:
            raise RecordError(f"{config_name}: row {row['row']} is not in {CONFIGS[config_name].name}")
        bench, figure = figures[row["row"]].split(".", 1)
        log = spec_folder / bench / folder_of(row["where"]) / "command.log"
        if log not in logs:
            logs[log] = log_figures(log)
        if figure not in logs[log]:
            raise RecordError(f"{log}: no line '{figure} = number'")
        records.append({"kind": "row", "config": config_name, "name": row["row"],
                        "where": row["where"], "value": row["value"], "unit": row["unit"],
                        "netlist": row["netlist"], "made_by": logs[log][figure][1]})
    return records


def extra_records(folder):
    records = []
    spec_folder = folder / "sscg" / "spec"
    for bench, names in EXTRA_FIGURES.items():
        corners = sorted(path.name for path in (spec_folder / bench).glob("*")
                         if path.is_dir() and "sample" not in path.name)
        if TYPICAL not in corners:
            raise RecordError(f"missing bench run {spec_folder / bench / TYPICAL}")
        for corner in corners:
            figures = log_figures(spec_folder / bench / corner / "command.log")
            for name in names:
                if name not in figures:
                    if corner == TYPICAL:
                        raise RecordError(f"{spec_folder / bench / corner / 'command.log'}: "
                                          f"no line '{name} = number'")
                    continue
                value, made_by = figures[name]
                records.append({"kind": "figure", "config": "sscg", "name": f"{bench}.{name}",
                                "where": corner, "value": value, "unit": unit_of(name),
                                "netlist": "", "made_by": made_by})
    return records


def layout_records(folder):
    path = folder / "vco" / "report.json"
    if not path.is_file():
        raise RecordError(f"missing report {path}")
    try:
        area = json.loads(path.read_text())["figures"]["vco.area_um2"]
    except (KeyError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: no figure vco.area_um2 ({error})")
    return [{"kind": "figure", "config": "vco", "name": "vco.area_um2", "where": "layout",
             "value": f"{area:.1f}", "unit": "um2", "netlist": "layout",
             "made_by": "drawn cell's boundary, vco sign-off (LVS)"}]


def record(folder):
    records = []
    for config_name in CONFIGS:
        records += row_records(folder, config_name)
    return records + extra_records(folder) + layout_records(folder)


def write(records, label, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by doc/record_signoff.py from {label}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def main():
    parser = argparse.ArgumentParser(description="record a sign-off run for the datasheet")
    parser.add_argument("folder", type=Path, help="the run's build/signoff folder")
    parser.add_argument("label", help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args()
    if ";" in args.label or "\n" in args.label:
        raise SystemExit("record_signoff: the label must be one line without ';'")
    try:
        records = record(args.folder)
    except RecordError as error:
        raise SystemExit(f"record_signoff: {error}")
    write(records, args.label, args.out)
    print(f"wrote {len(records)} figures to {args.out}")


if __name__ == "__main__":
    sys.exit(main())
