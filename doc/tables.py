#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tables.py   results tables of README and datasheet from a sign-off run
# ------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import plots  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
WHERE = re.compile(r"^(\w+?)(?: sample (\d+))?$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# view of each bench's figures
VIEWS = {
    "tx": "extracted core",
    "top": "extracted core",
    "idd": "extracted core",
    "agree": "model and extracted core",
    "model": "model",
    "logic": "model with the logic",
    "flow": "sky130hd, routed",
    "dac": "schematic",
    "detector": "schematic",
    "core": "extracted",
}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------
# Sign-off rows and figures
# ------------------------------------------------------------------------

def read_rows(config):
    """Spec rows of a configuration and the files it includes, in order."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            raise TableError(f"{path} is included twice")
        seen.add(path)
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            raise TableError(f"no configuration {path}")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include)
        rows.extend(data.get("spec", []))
        corner_tables.extend(data.get("corner", []))

    corner_tables = []
    visit(config)
    corners = [corner["name"] for corner in corner_tables]
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise TableError(f"{config}: a spec row lacks its name or figure")
        # samples with no corners run at tt only
        default = ["tt"] if row.get("samples") else corners
        row["expected"] = max(row.get("samples", 1), 1) * len(row.get("corners", default))
    return rows


def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"no file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header lacks row, where and value")
        for number, record in enumerate(reader, 2):
            where = record["where"] or ""
            if not WHERE.match(where):
                raise TableError(f"{path}:{number}: unexpected place {where!r}")
            value = finite(record["value"], f"{path}:{number}")
            places = values.setdefault(record["row"], {})
            if where in places:
                raise TableError(f"{path}:{number}: {record['row']} at {where} given twice")
            places[where] = value
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value not finite")
    return value


def read_printed(spec, bench, figure):
    """{where: value} of one printed figure over a bench's run folders.
    A figure printed twice in one run must print the same value."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise TableError(f"no run folder {folder}")
    found = {}
    for name in sorted(os.listdir(folder)):
        run = os.path.join(folder, name)
        logs = [os.path.join(run, log) for log in ("run.log", "post.log", "command.log")
                if os.path.isfile(os.path.join(run, log))]
        if not os.path.isdir(run) or not logs:
            continue
        printed = set()
        for log in logs:
            with open(log, errors="replace") as handle:
                for line in handle:
                    match = PRINTED.match(line)
                    if match and match.group(1) == figure:
                        printed.add(finite(match.group(2), log))
        if len(printed) > 1:
            raise TableError(f"{run}: {figure} printed with different values")
        if printed:
            found[plots.place(name)] = printed.pop()
    if not found:
        raise TableError(f"{bench}.{figure} is printed by no run in {folder}")
    return found


# ------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------

def select(places, kind):
    """Nominal corner runs, or mismatch samples, of one figure."""
    chosen = {}
    for where, value in places.items():
        corner, sample = WHERE.match(where).groups()
        if (sample is None) == (kind == "corners"):
            chosen[where] = value
    if not chosen:
        raise TableError(f"no {kind} among {sorted(places)}")
    return chosen


def summary(places):
    """Minimum, typical and maximum: typical is the tt run, or the median
    of the tt samples where there is no nominal tt run."""
    if "tt" in places:
        typical = places["tt"]
    else:
        samples = [value for where, value in places.items() if where.startswith("tt sample ")]
        if not samples:
            raise TableError(f"no tt figure among {sorted(places)}")
        typical = statistics.median(samples)
    return min(places.values()), typical, max(places.values())


def worst(places, row):
    """The figure and place nearest the row's limit (or past it)."""
    if "min" in row and "max" in row:
        lower = min(places.items(), key=lambda item: (item[1] - row["min"], item[0]))
        upper = max(places.items(), key=lambda item: (item[1] - row["max"], item[0]))
        return lower if lower[1] - row["min"] < row["max"] - upper[1] else upper
    if "max" in row:
        return max(places.items(), key=lambda item: (item[1], item[0]))
    return min(places.items(), key=lambda item: (item[1], item[0]))


def meets(value, row):
    return (("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


def number(value):
    """Four significant figures, as the benches print their figures."""
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e+")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    text = " and ".join(parts) if parts else "stated"
    return text + (" (stretch)" if row.get("stretch") else "")


def where_text(where, places):
    samples = sum(1 for place in places if " sample " in place)
    if samples:
        return f"{where}, {samples} samples"
    return where


# ------------------------------------------------------------------------
# README results
# ------------------------------------------------------------------------

def results_table(configs, values, run):
    lines = [f"The table is generated by `doc/tables.py` from the sign-off's spec/values.csv of the {run}.",
             "",
             "| row | limit | worst figure | where | view | status |",
             "|---|---|---|---|---|---|"]
    for config in configs:
        for row in read_rows(config):
            places = values.get(row["name"], {})
            bench = row["figure"].split(".")[0]
            view = VIEWS.get(bench)
            if view is None:
                raise TableError(f"no view is known for bench {bench}")
            unit = f" {row['unit']}" if row.get("unit") else ""
            if not places:
                lines.append(f"| {row['name']} ({row['figure']}) | {limit_text(row)} | no value | - | "
                             f"{view} | not judged, 0 of {row['expected']} values |")
                continue
            if "min" in row or "max" in row:
                where, value = worst(places, row)
                figure = f"{number(value)}{unit}"
                status = "met" if all(meets(value, row) for value in places.values()) else "missed"
                if len(places) < row["expected"]:
                    status = f"not judged, {len(places)} of {row['expected']} values"
            else:
                figure = f"{number(min(places.values()))} to {number(max(places.values()))}{unit}"
                where = "range"
                status = "stated"
            if row.get("stretch") and status != "stated":
                status = f"{status} (stretch)"
            lines.append(f"| {row['name']} ({row['figure']}) | {limit_text(row)} | {figure} | "
                         f"{where_text(where, places)} | {view} | {status} |")
    return lines


def codes_table(values, spec, run, markdown):
    """Codes, clocks and carrier of the whole-circuit run at each corner."""
    columns = {name: read_printed(spec, "top", name) for name in ("code_i", "code_q", "settle_clocks")}
    carrier = values.get("function")
    if not carrier:
        raise TableError("row function has no figure in values.csv")
    header = ("corner", "returned I, Q", "clocks", "carrier below sideband")
    rows = []
    for corner in CORNERS:
        if any(corner not in column for column in columns.values()) or corner not in carrier:
            raise TableError(f"the whole-circuit run at {corner} has no codes, clocks or carrier")
        rows.append((corner, f"{columns['code_i'][corner]:.0f}, {columns['code_q'][corner]:.0f}",
                     f"{columns['settle_clocks'][corner]:.0f}", f"{number(carrier[corner])} dB"))
    if markdown:
        lines = [f"The table is generated by `doc/tables.py` from the {run}.", "",
                 "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        return lines
    lines = [f".. generated by doc/tables.py from the sign-off's spec folder of the {run}", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in (header,) + tuple(rows):
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    return lines


# ------------------------------------------------------------------------
# Datasheet characteristics
# ------------------------------------------------------------------------

# parameter, conditions, source, selection, unit, specification, view
DATASHEET = {
    "transmit": [
        ("wanted sideband", "four corners", "row:sideband", "corners", "dBm", "at least -22", "extracted"),
        ("sideband suppression", "four corners", "tx.image_dbc", "corners", "dB", "", "extracted"),
        ("sideband suppression", "tt, 16 mismatch samples", "row:sideband_suppression", "samples", "dB",
         "at least 30", "extracted"),
        ("carrier before trim", "four corners", "tx.carrier_dbc", "corners", "dB", "", "extracted"),
        ("carrier before trim", "tt, 16 mismatch samples", "row:carrier_before_trim", "samples", "dB",
         "at least 30 (stretch)", "extracted"),
        ("carrier after calibration", "whole circuit with baseband offsets of +7.3 mV (I) and -22 mV (Q), "
         "four corners", "row:function", "corners", "dB", "at least 40", "extracted"),
        ("calibration time", "whole circuit, clocks from reset release to cal_done, four corners",
         "top.settle_clocks", "corners", "clocks", "", "extracted"),
        ("residual carrier after calibration", "40 mismatch instances a corner", "model.residual_dbc",
         "samples", "dB", "at least 40", "model"),
        ("calibration time", "model with the logic, 40 mismatch instances a corner", "model.settle_clocks",
         "samples", "clocks", "at most 512", "model"),
        ("model against transistors", "carrier over I code at the returned Q code, where 6 dB or more "
         "above its minimum, four corners", "row:model_agreement", "corners", "dB", "at most 1.5",
         "model and extracted"),
    ],
    "detector": [
        ("DAC LSB", "16 samples a corner", "dac.lsb_ua", "samples", "uA", "", "schematic"),
        ("DAC largest \\|DNL\\|", "63 codes, 16 samples a corner", "row:dac_dnl", "samples", "LSB",
         "at most 0.5", "schematic"),
        ("DAC monotonic", "16 samples a corner", "row:dac_monotonic", "samples", "", "1", "schematic"),
        ("correct decisions", "-49 against -51 dBm, both orders, 16 samples a corner", "row:detector_order",
         "samples", "", "2", "schematic"),
        ("held difference, smaller decision", "16 samples a corner", "detector.margin_mv", "samples", "mV",
         "", "schematic"),
        ("rfamp gain at 2 GHz", "16 samples a corner", "detector.gain_db", "samples", "dB", "", "schematic"),
    ],
    "offsets": [
        ("offset before trim", "40 mismatch instances a corner", "model.offset_before_mv", "samples", "mV",
         "stated", "model"),
        ("offset after trim", "40 mismatch instances a corner", "model.offset_after_mv", "samples", "mV",
         "stated", "model"),
    ],
    "logic": [
        ("violations after detailed routing", "stock flow on sky130hd", "row:flow_route", "corners", "",
         "0", "flow"),
        ("worst setup slack, slow corner", "5 % derate", "row:flow_setup_slow", "corners", "ns",
         "at least 0", "flow"),
        ("worst hold slack, slow corner", "5 % derate", "row:flow_hold_slow", "corners", "ns",
         "at least 0", "flow"),
        ("worst setup slack, fast corner", "5 % derate", "row:flow_setup_fast", "corners", "ns",
         "at least 0", "flow"),
        ("worst hold slack, fast corner", "5 % derate", "row:flow_hold_fast", "corners", "ns",
         "at least 0", "flow"),
        ("failed checks of the self-checking bench", "gustiq_cal around the envelope model",
         "row:logic_bench", "corners", "", "0", "model with the logic"),
        ("search cases and reset test", "gustiq_cal around the envelope model", "logic.cases", "corners",
         "", "", "model with the logic"),
        ("most clocks to cal_done in the logic bench", "every case, the decision cap included",
         "logic.worst_settle_clocks", "corners", "clocks", "at most 512", "model with the logic"),
        ("outputs still unknown after reset", "Icarus reset test", "row:logic_reset", "corners", "", "0",
         "Icarus"),
    ],
    "supply": [
        ("supply current, every block on", "tt, DAC at full scale, detector path enabled",
         "row:supply_current", "corners", "mA", "at most 14", "extracted"),
        ("rfamp current, det_en high", "16 samples a corner", "detector.amp_ma", "samples", "mA", "",
         "schematic"),
        ("detector current, det_en high", "16 samples a corner", "detector.det_ma", "samples", "mA", "",
         "schematic"),
        ("comparator current, det_en high", "mean over one decision cycle, 16 samples a corner",
         "detector.cmp_ma", "samples", "mA", "", "schematic"),
    ],
}


def source_places(source, selection, values, spec):
    if source.startswith("row:"):
        name = source[4:]
        if name not in values:
            raise TableError(f"row {name} has no figure in values.csv")
        places = values[name]
    else:
        bench, _, figure = source.partition(".")
        places = read_printed(spec, bench, figure)
    return select(places, selection)


def datasheet_table(name, values, spec, run):
    if name not in DATASHEET:
        raise TableError(f"no datasheet table {name}")
    lines = [f".. generated by doc/tables.py from the sign-off's spec folder of the {run}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 22 26 8 8 8 6 10 12",
             ""]
    header = ("parameter", "conditions", "min", "typ", "max", "unit", "specification", "view and run")
    for index, cell in enumerate(header):
        lines.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    for parameter, conditions, source, selection, unit, specification, view in DATASHEET[name]:
        places = source_places(source, selection, values, spec)
        low, typical, high = summary(places)
        if selection == "samples":
            conditions = f"{conditions}, {len(places)} values"
        cells = (parameter, conditions, number(low), number(typical), number(high), unit,
                 specification, f"{view}, {run}")
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines


# ------------------------------------------------------------------------
# Blocks between markers
# ------------------------------------------------------------------------

def replace_block(text, begin, end, lines, path):
    """Text with the lines between the begin and end markers replaced."""
    found = [k for k, line in enumerate(text.splitlines()) if line.strip() == begin]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} lines hold the marker {begin!r}")
    all_lines = text.splitlines()
    start = found[0]
    stops = [k for k in range(start + 1, len(all_lines)) if all_lines[k].strip() == end]
    if not stops:
        raise TableError(f"{path}: no {end!r} after {begin!r}")
    stop = stops[0]
    new = all_lines[:start + 1] + [""] + lines + [""] + all_lines[stop:]
    return "\n".join(new) + ("\n" if text.endswith("\n") else "")


def update(path, blocks):
    with open(path) as handle:
        text = handle.read()
    for begin, end, lines in blocks:
        text = replace_block(text, begin, end, lines, path)
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of README and datasheet")
    parser.add_argument("--spec", required=True, help="signoff's spec folder of the gustiq configuration")
    parser.add_argument("--core-values", required=True, help="values.csv of the mixcore configuration")
    parser.add_argument("--run", required=True, help="the run, e.g. 'CI run of revision abc1234'")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--datasheet", default=os.path.join(HERE, "datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        values = read_values(os.path.join(args.spec, "values.csv"))
        for row, places in read_values(args.core_values).items():
            if row in values:
                raise TableError(f"row {row} is in both configurations")
            values[row] = places
        results = results_table(["signoff/gustiq.toml", "signoff/mixcore.toml"], values, args.run)
        update(args.readme, [("<!-- tables.py: results -->", "<!-- tables.py: end -->", results),
                             ("<!-- tables.py: codes -->", "<!-- tables.py: end -->",
                              codes_table(values, args.spec, args.run, markdown=True))])
        blocks = [(f".. tables.py: {name}", ".. tables.py: end",
                   datasheet_table(name, values, args.spec, args.run)) for name in DATASHEET]
        blocks.append((".. tables.py: codes", ".. tables.py: end",
                       codes_table(values, args.spec, args.run, markdown=False)))
        update(args.datasheet, blocks)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
