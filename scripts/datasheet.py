#!/usr/bin/python3
# Writes doc/datasheet.md and its plots from a sign-off build.

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    pyplot = None

ROOT = Path(__file__).resolve().parent.parent
TOP = "bamboo_bias"
BLOCKS = ["bias_core", "startup", "trim_array", "mirror_bank"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
KNOTS = [8, 24, 40, 56, 72, 88, 104, 120]
MODEL_CODES = [0, 64, 127]
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
                  "ff_cold": "tab:green", "ff_hot": "tab:red"}
LOGIC_BENCHES = {"sar_bench": "RTL around the model", "sar_reset": "RTL in Icarus",
                 "flow": "routed logic"}
FIGURE_SIZE = (7.0, 4.5)
FIGURE_DPI = 100

PINS = [
    (["vdd"], "supply", "1.62 V to 1.98 V"),
    (["vss"], "supply", "ground"),
    (["clk"], "input", "100 kHz calibration clock"),
    (["vref"], "input", "0.5 V reference for the calibration comparator"),
    (["recal"], "input", "a rising edge after ready asks for a tracking pass. Ignored before the "
                         "first result and during a pass"),
    (["rext"], "output", "calibration copy of the current, into an off-chip 50 kohm "
                         "precision resistor (10 pF of pad allowed)"),
    ([f"iout{k}" for k in range(8)], "output", "10 uA each, sourced into 0 V to 0.9 V"),
    ([f"code{k}" for k in range(7)], "output", "trim code, code6 the most significant bit. "
                                               "A higher code gives more current"),
    (["ready"], "output", "high once the search has ended and the code is held, while vdd is "
                          "above the supply monitor's trip, and through every tracking pass. Low "
                          "during the first search, after a failed search or pass and while vdd "
                          "is below the trip"),
]


class InputError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path):
    if not Path(path).is_file():
        raise InputError(f"{shown(path)} is missing")
    return Path(path)


# readers

def read_toml(path):
    try:
        with open(need(path), "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{shown(path)} is not valid TOML: {error}")


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{shown(path)} is not valid JSON: {error}")


def read_csv(path, header):
    with open(need(path), newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != header:
        raise InputError(f"{shown(path)} must start with the header {','.join(header)}")
    table = []
    for line_number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise InputError(f"{shown(path)} line {line_number} has {len(row)} fields, not {len(header)}")
        table.append(dict(zip(header, (cell.strip() for cell in row))))
    return table


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = need(path).read_text().splitlines()
    if not lines:
        raise InputError(f"{shown(path)} is empty")
    names = lines[0].split()
    if not names or names[0] not in ("time", "v-sweep"):
        raise InputError(f"{shown(path)} does not start with wrdata's names of the vectors")
    columns = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise InputError(f"{shown(path)} line {line_number} has {len(fields)} columns, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if not values or not all(math.isfinite(value) for value in values):
            raise InputError(f"{shown(path)} line {line_number} holds a field that is not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise InputError(f"{shown(path)} holds fewer than two points")
    return columns


def column(columns, name, path):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise InputError(f"{shown(path)} has no column {name} (it has {', '.join(columns)})")


def printed(run_folder, name):
    log = need(Path(run_folder) / "run.log")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log.read_text(), re.MULTILINE)
    if not values:
        raise InputError(f"{shown(log)} prints no '{name} = ...'")
    return number(values[-1], f"{shown(log)} {name}")


def read_params(path):
    params = {}
    for line_number, line in enumerate(need(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S.*?)\s*", line)
        if not match:
            raise InputError(f"{shown(path)} line {line_number} is not 'name = value'")
        params[match.group(1)] = match.group(2)
    if not params:
        raise InputError(f"{shown(path)} holds no parameter")
    return params


def read_table(path):
    lines = [line for line in need(path).read_text().splitlines() if line.startswith("|")]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != header:
        raise InputError(f"{shown(path)} does not start with signoff's table header")
    rows = []
    for row in cells[2:]:
        if len(row) != len(header):
            raise InputError(f"{shown(path)} has a row of {len(row)} cells: {' | '.join(row)}")
        rows.append(dict(zip(header, row)))
    return rows


# configurations and their rows

def load_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    config = read_toml(path)
    if "include" not in config:
        raise InputError(f"{shown(path)} includes no limits file")
    limits = read_toml(ROOT / config["include"])
    specs = limits.get("spec", []) + config.get("spec", [])
    corners = limits.get("corner", []) + config.get("corner", [])
    if not specs or not corners:
        raise InputError(f"{shown(path)} and its limits give no [[spec]] or no [[corner]]")
    return {"name": name, "specs": specs, "corners": {corner["name"]: corner for corner in corners},
            "library": config.get("library", {})}


def row_max(config, name):
    maxima = [spec["max"] for spec in config["specs"] if spec["name"] == name and "max" in spec]
    if len(maxima) != 1:
        raise InputError(f"signoff/{config['name']}.toml gives no single upper limit for row {name}")
    return maxima[0]


def join_rows(config, build):
    """Pairs every [[spec]] with its row of signoff's table, which is keyed by the row's about text."""
    folder = build / config["name"]
    table = read_table(folder / "spec" / "table.md")
    report = read_json(folder / "report.json")
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise InputError(f"{shown(folder / 'report.json')} has no verdict or no spec check")
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    if len(table) != len(config["specs"]):
        raise InputError(f"{shown(folder / 'spec/table.md')} has {len(table)} rows, "
                         f"but the configuration has {len(config['specs'])}")

    rows = []
    for spec, line in zip(config["specs"], table):
        text = spec.get("about", spec["name"])
        if line["Row"] != text:
            raise InputError(f"{shown(folder / 'spec/table.md')}: row '{line['Row']}' "
                             f"does not match the row {spec['name']}")
        rows.append({"spec": spec, "line": line, "item": items.get(spec["name"], {})})
    return rows, report


# views from the run folders

def cell_views(run_folder, leaves):
    """Each leaf cell's view in one run: from the header of its subcircuit in cells.spice, or
    schematic when signoff left the deck's own copy from build/xschem in run.sp."""
    cells = need(Path(run_folder) / "cells.spice").read_text().splitlines()
    views = {}
    previous = ""
    for line in cells:
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            header = re.fullmatch(rf"\*\s*{re.escape(name)}(, extracted by (\w+))?\s*", previous)
            if not header:
                raise InputError(f"{shown(Path(run_folder) / 'cells.spice')}: no header names "
                                 f"the view of {name}")
            views[name] = "extracted" if header.group(1) else "schematic"
        if line.strip():
            previous = line

    # a command bench writes its own decks and may leave no run.sp
    deck = Path(run_folder) / "run.sp"
    if deck.is_file():
        for name in re.findall(r"^\.subckt\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE):
            if name in leaves and name not in views:
                views[name] = "schematic"
    return {name: view for name, view in views.items() if name in leaves}


def bench_views(build, config, bench, leaves):
    folder = build / config / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        return None
    merged = None
    for run in runs:
        views = cell_views(run, leaves)
        if merged is None:
            merged = views
        elif views != merged:
            raise InputError(f"the runs of {config}/{bench} do not simulate the same views "
                             f"({shown(runs[0])} and {shown(run)})")
    return {"runs": runs, "views": merged}


def view_label(views):
    kinds = set(views.values())
    if kinds == {"extracted"}:
        return "extracted"
    if kinds == {"schematic"}:
        return "schematic"
    return "extracted and schematic"


def view_sentence(views):
    extracted = [name for name, view in views.items() if view == "extracted"]
    schematic = [name for name, view in views.items() if view == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted from the layout")
    if schematic:
        parts.append(f"{', '.join(schematic)} from the schematic")
    return " and ".join(parts)


# number formats

def significant(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def with_unit(value, unit):
    if unit == "V" and value != 0 and abs(value) < 0.1:
        for scale, name in ((1e3, "mV"), (1e6, "uV"), (1e9, "nV")):
            if abs(value) * scale >= 0.1 or name == "nV":
                return f"{significant(value * scale, 3)} {name}"
    text = significant(value)
    return f"{text} {unit}" if unit else text


def margin(spec, worst):
    gaps = []
    if "max" in spec:
        gaps.append(spec["max"] - worst)
    if "min" in spec:
        gaps.append(worst - spec["min"])
    return min(gaps)


def cell_text(text):
    return text.replace("|", "\\|")


# specification tables

def spec_table(config, rows, build, leaves, with_config):
    """Rows of the markdown table, plus the (bench, views) pairs that the rows rest on."""
    used = {}
    lines = []
    for row in rows:
        spec, line = row["spec"], row["line"]
        bench = spec["figure"].split(".")[0]
        folder = build / config["name"] / "spec" / bench
        ran = folder.is_dir() and any(path.is_dir() for path in folder.iterdir())
        if bench in LOGIC_BENCHES:
            views = {"runs": [], "views": {}} if ran else None
        else:
            if bench not in used:
                used[bench] = bench_views(build, config["name"], bench, leaves)
            views = used[bench]

        if line["Worst"]:
            worst = number(line["Worst"], f"{config['name']} table, row {spec['name']}")
            worst_text = with_unit(worst, line["Unit"])
            margin_text = with_unit(margin(spec, worst), line["Unit"])
            if views is None:
                raise InputError(f"row {spec['name']} of {config['name']} has a figure, "
                                 f"but {shown(build / config['name'] / 'spec' / bench)} holds no run")
        else:
            worst_text = margin_text = ""

        if views is None:
            source = f"not run, `{bench}`"
        elif bench in LOGIC_BENCHES:
            source = f"{LOGIC_BENCHES[bench]}, `{bench}`"
        elif bench == "model":
            source = f"model against {view_label(views['views'])}, `{bench}`"
        else:
            source = f"{view_label(views['views'])}, `{bench}`"

        cells = [f"`{spec['name']}`", cell_text(line["Limit"]), worst_text, cell_text(line["Where"]),
                 margin_text, cell_text(line["Status"]), source]
        if with_config:
            cells.insert(0, f"`{config['name']}`")
        lines.append("| " + " | ".join(cells) + " |")
    return lines, used


# plots

def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, sharex=True, squeeze=False)
    return figure, [axis[0] for axis in axes]


def save(figure, path):
    figure.tight_layout()
    # no Software tag, so an unchanged run leaves the PNG byte for byte the same
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def plot_code(model, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        law = model[corner]["law"]
        colour = CORNER_COLOURS[corner]
        axis.plot([row["code"] for row in law], [row["i_model_ua"] for row in law],
                  color=colour, linewidth=1.2, label=f"{corner} model")
        for role, fill in (("fit", colour), ("check", "white")):
            points = [row for row in model[corner]["checks"] if row["role"] == role]
            axis.plot([row["code"] for row in points], [row["i_transistor_ua"] for row in points],
                      linestyle="none", marker="o", markersize=5, markerfacecolor=fill,
                      markeredgecolor=colour)
    axis.axhline(10, color="grey", linewidth=0.6, linestyle=":")
    axis.plot([], [], linestyle="none", marker="o", color="grey", label="transistors, fit")
    axis.plot([], [], linestyle="none", marker="o", markerfacecolor="white", markeredgecolor="grey",
              label="transistors, check")
    axis.set_xlim(0, 127)
    axis.set_xlabel("trim code")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Output current against trim code (bamboo_bias, bench model, five corners)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, path)


def plot_supply(supply, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        data = supply[corner]
        mean = [sum(values) / len(values) * 1e6 for values in zip(*data["outputs"])]
        axis.plot(data["vdd"], mean, color=CORNER_COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {data['code']}")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("mean of iout0 to iout7 (uA)")
    axis.set_title("Output current against supply at the trimmed code (bamboo_bias, bench supply)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_temperature(model, corners, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        rows = model[corner]["temp"]
        colour = CORNER_COLOURS[corner]
        setting = corners[corner]
        resistor = f", {setting['res']} R" if "res" in setting else ""
        label = f"{corner} ({setting['process']}{resistor}, {setting['vdd']} V)"
        axis.plot([row["temp_c"] for row in rows], [row["i_transistor_ua"] for row in rows],
                  color=colour, linewidth=1.2, label=label)
        fitted = [row for row in rows if row["i_model_ua"] is not None]
        axis.plot([row["temp_c"] for row in fitted], [row["i_model_ua"] for row in fitted],
                  linestyle="none", marker="s", markersize=5, markerfacecolor="white", markeredgecolor=colour)
    axis.plot([], [], color="grey", label="transistors")
    axis.plot([], [], linestyle="none", marker="s", markerfacecolor="white", markeredgecolor="grey",
              label="model, at its corner's temperature")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output current at code 64 (uA)")
    axis.set_title("Output current against temperature at code 64 (bamboo_bias, bench model)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_calibration(wave, path):
    figure, axes = new_figure(3)
    time = [t * 1e6 for t in wave["time"]]
    axes[0].plot(time, wave["vdd"], color="grey", linewidth=1, label="vdd")
    axes[0].plot(time, wave["rext"], color="tab:blue", linewidth=1, label="rext")
    axes[0].axhline(0.5, color="tab:blue", linewidth=0.6, linestyle=":", label="vref")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="right")

    axes[1].step(time, wave["code"], where="post", color="black", linewidth=1)
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-4, 131)
    axes[1].set_yticks([0, 32, 64, 96, 127])

    # logic levels as a fraction of the supply, drawn low below 0.9 V where no logic runs
    for offset, name, colour in ((0, "cmp", "tab:orange"), (1.5, "cal_en", "tab:green"), (3, "ready", "tab:red")):
        levels = [offset + (value / supply if supply > 0.9 else 0)
                  for value, supply in zip(wave[name], wave["vdd"])]
        axes[2].plot(time, levels, color=colour, linewidth=0.8)
        axes[2].text(time[-1] * 1.005, offset + 0.3, name, fontsize=7, color=colour)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time from the start of the supply ramp (us)")
    axes[2].set_xlim(0, time[-1])

    axes[0].set_title("Calibration (bamboo_bias, bench calibrate, tt)", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)


def plot_startup(wave, path):
    figure, axes = new_figure(2)
    time = [t * 1e6 for t in wave["time"]]
    axes[0].plot(time, wave["vdd"], color="grey", linewidth=1, label="vdd")
    axes[0].plot(time, wave["run"], color="tab:red", linewidth=1, label="run")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="right")
    for k, output in enumerate(wave["outputs"]):
        axes[1].plot(time, [value * 1e6 for value in output], color="tab:blue", linewidth=0.8,
                     label="iout0 to iout7" if k == 0 else None)
    axes[1].axvline(wave["core_us"], color="black", linewidth=0.6, linestyle=":",
                    label=f"90% at {wave['core_us']:.1f} us")
    axes[1].set_ylabel("uA")
    axes[1].set_xlabel("time from the start of the supply ramp (us)")
    axes[1].set_xlim(0, time[-1])
    axes[1].legend(fontsize=7, loc="right")
    axes[0].set_title("Start-up from a 10 us supply ramp (bamboo_bias, bench startup, tt)", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)


# inputs of the plots

def load_model(build):
    model = {}
    for corner in CORNERS:
        folder = build / TOP / "spec" / "model" / corner
        law = read_csv(folder / "law.csv", ["code", "r_ohm", "i_model_ua"])
        checks = read_csv(folder / "checks.csv", ["code", "role", "i_transistor_ua", "i_model_ua", "error_pct"])
        temp = read_csv(folder / "temp.csv", ["temp_c", "i_transistor_ua", "i_model_ua"])
        for rows, path in ((law, "law.csv"), (checks, "checks.csv"), (temp, "temp.csv")):
            for row in rows:
                for key in row:
                    # the model is fitted at the corner's own temperature only, so temp.csv
                    # leaves its other rows without a model current
                    if key == "role" or (path == "temp.csv" and key == "i_model_ua" and row[key] == ""):
                        row[key] = None if key != "role" else row[key]
                        continue
                    row[key] = number(row[key], f"{shown(folder / path)} {key}")
        if sum(row["i_model_ua"] is not None for row in temp) != 1:
            raise InputError(f"{shown(folder / 'temp.csv')} must give the model's current at exactly "
                             f"one temperature, the corner's")

        if [row["code"] for row in law] != list(range(128)):
            raise InputError(f"{shown(folder / 'law.csv')} must hold codes 0 to 127 in order")
        roles = {int(row["code"]): row["role"] for row in checks}
        expected = {code: "fit" for code in KNOTS}
        expected.update({0: "check", 64: "check", 127: "check"})
        if roles != expected or len(checks) != len(expected):
            raise InputError(f"{shown(folder / 'checks.csv')} must hold codes {', '.join(map(str, KNOTS))} "
                             f"as fit and 0, 64 and 127 as check, once each")
        if len(temp) < 2:
            raise InputError(f"{shown(folder / 'temp.csv')} holds fewer than two temperatures")

        model[corner] = {"law": law, "checks": sorted(checks, key=lambda row: row["code"]),
                         "temp": temp, "params": read_params(folder / "model_params.txt")}
    return model


def held_drift(model):
    # rise over each sweep at code 64, and its largest 5 and 10 C steps as
    # (% of the current where trimmed, temperature trimmed at, warmer or cooler)
    drift = {}
    for corner in CORNERS:
        rows = sorted(model[corner]["temp"], key=lambda row: row["temp_c"])
        cold, hot = rows[0], rows[-1]
        rise = (hot["i_transistor_ua"] / cold["i_transistor_ua"] - 1) * 100
        steps = {}
        for span in (5, 10):
            pairs = [(abs(run["i_transistor_ua"] / trim["i_transistor_ua"] - 1) * 100, trim["temp_c"],
                      "warmer" if run["temp_c"] > trim["temp_c"] else "cooler")
                     for trim in rows for run in rows
                     if abs(abs(run["temp_c"] - trim["temp_c"]) - span) < 0.01]
            if not pairs:
                raise InputError(f"the temperature sweep at {corner} holds no two points {span} C apart")
            steps[span] = max(pairs)
        drift[corner] = {"rise_pct": rise, "per_c": rise / (hot["temp_c"] - cold["temp_c"]),
                         "from_c": cold["temp_c"], "to_c": hot["temp_c"], "steps": steps}
    return drift


def load_supply(build):
    supply = {}
    for corner in CORNERS:
        folder = build / TOP / "spec" / "supply" / corner
        code = printed(folder, "trim_code")
        if code != int(code) or not 0 <= code <= 127:
            raise InputError(f"{shown(folder / 'run.log')}: trim_code {code} is not a code")
        path = folder / f"supply_code{int(code)}.txt"
        columns = read_columns(path)
        supply[corner] = {"code": int(code), "path": path,
                          "vdd": column(columns, "v-sweep", path),
                          "outputs": [column(columns, f"i(vm{k})", path) for k in range(8)]}
    return supply


def load_calibration(build):
    folder = build / TOP / "spec" / "calibrate" / "tt"
    path = folder / "calibrate_wave.txt"
    columns = read_columns(path)
    wave = {name: column(columns, key, path) for name, key in
            (("time", "time"), ("vdd", "vdd"), ("rext", "rext"), ("cmp", "xdut.cmp"),
             ("ready", "ready"), ("cal_en", "xdut.cal_en"))}
    bits = [column(columns, f"code{k}", path) for k in range(7)]
    wave["code"] = [sum(1 << k for k in range(7) if bits[k][index] > supply / 2)
                    for index, supply in enumerate(wave["vdd"])]
    for name in ("code", "ready_us", "error_pct", "supply_ua"):
        wave[f"printed_{name}"] = printed(folder, name)
    wave["folder"], wave["path"] = folder, path
    return wave


def load_edges(build):
    edges = {}
    for corner in CORNERS:
        edges[corner] = printed(build / TOP / "spec" / "supply_change" / corner, "edge_error_pct")
    return edges


def load_startup(build):
    folder = build / TOP / "spec" / "startup" / "tt"
    path = folder / "startup_wave.txt"
    columns = read_columns(path)
    return {"time": column(columns, "time", path), "vdd": column(columns, "vdd", path),
            "run": column(columns, "run", path),
            "outputs": [column(columns, f"i(vm{k})", path) for k in range(8)],
            "core_us": printed(folder, "core_us"), "run_edges": printed(folder, "run_edges"),
            "folder": folder, "path": path}


def check_pins():
    netlist = need(ROOT / "spice" / f"{TOP}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{TOP}\s+(.*?)\n(?!\+)", netlist, re.MULTILINE | re.DOTALL)
    if not match:
        raise InputError(f"spice/{TOP}.spice defines no subcircuit {TOP}")
    ports = match.group(1).replace("\n+", " ").split()
    listed = [name for names, _, _ in PINS for name in names]
    if sorted(ports) != sorted(listed):
        raise InputError(f"the pins of {TOP} in spice/{TOP}.spice ({' '.join(ports)}) "
                         f"are not the ones this script describes ({' '.join(listed)})")


def layout_pictures(out):
    pictures = []
    for block in BLOCKS:
        picture = need(ROOT / "doc" / f"layout_{block}.png")
        pictures.append((block, Path(os.path.relpath(picture, out)).as_posix()))
    return pictures


def layout_rows(build, blocks):
    rows = []
    for block in BLOCKS:
        report = blocks[block][2]
        area = report.get("figures", {}).get(f"{block}.area_um2")
        if area is None:
            raise InputError(f"{shown(build / block / 'report.json')} has no figure {block}.area_um2")
        found = []
        for check in ("drc", "lvs"):
            items = report["checks"].get(check, {}).get("items", [])
            item = next((item for item in items if item.get("name") == block), None)
            if item is None:
                raise InputError(f"{shown(build / block / 'report.json')} has no {check} item for {block}")
            found.append(f"{item['status']}, {item['text']}")
        rows.append(f"| {block} | {area:,.0f} | {cell_text(found[0])} | {cell_text(found[1])} |")
    return rows


# the document

def pin_lines():
    lines = ["| pin | direction | function |", "|---|---|---|"]
    for names, direction, meaning in PINS:
        label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
        lines.append(f"| {label} | {direction} | {meaning} |")
    return lines


def edges(count):
    return {0: "never", 1: "once", 2: "twice"}.get(int(count), f"{int(count)} times")


def run_folder_text(build, config, bench, corner="CORNER"):
    return f"`{shown(build / config / 'spec' / bench / corner)}`"


def write(build, out):
    check_pins()
    top = load_config(TOP)
    leaves = top["library"].get("cells")
    if not leaves:
        raise InputError(f"signoff/{TOP}.toml lists no [library] cells")
    missing = [corner for corner in CORNERS if corner not in top["corners"]]
    if missing:
        raise InputError(f"signoff/{TOP}.limits.toml has no corner {', '.join(missing)}")

    top_rows, top_report = join_rows(top, build)
    blocks = {}
    for block in BLOCKS:
        config = load_config(block)
        rows, report = join_rows(config, build)
        blocks[block] = (config, rows, report)

    model = load_model(build)
    supply = load_supply(build)
    calibration = load_calibration(build)
    startup = load_startup(build)
    pass_edges = load_edges(build)
    pictures = layout_pictures(out)
    layout = layout_rows(build, blocks)

    top_table, top_benches = spec_table(top, top_rows, build, leaves, with_config=False)
    block_table, block_benches = [], {}
    for block in BLOCKS:
        config, rows, _ = blocks[block]
        lines, used = spec_table(config, rows, build, leaves, with_config=True)
        block_table += lines
        block_benches.update({(block, bench): views for bench, views in used.items()})

    views = {(TOP, bench): found for bench, found in top_benches.items()}
    views.update(block_benches)
    for bench in ("model", "supply", "calibrate", "startup"):
        if views.get((TOP, bench)) is None:
            views[(TOP, bench)] = bench_views(build, TOP, bench, leaves)
        if views[(TOP, bench)] is None:
            raise InputError(f"{shown(build / TOP / 'spec' / bench)} holds no run")

    # plots
    out.mkdir(parents=True, exist_ok=True)
    plot_code(model, out / "datasheet_code.png")
    plot_supply(supply, out / "datasheet_supply.png")
    plot_temperature(model, top["corners"], out / "datasheet_temperature.png")
    plot_calibration(calibration, out / "datasheet_calibration.png")
    plot_startup(startup, out / "datasheet_startup.png")

    def sentence(bench):
        return view_sentence(views[(TOP, bench)]["views"])

    text = []
    add = text.append
    add("scripts/datasheet.py wrote this datasheet from the sign-off runs named in it, "
        "so it is regenerated rather than edited.")
    add("")
    add("# bamboo-bias datasheet")
    add("")
    add("bamboo-bias is a 10 uA constant-gm bias generator in SKY130, delivered as hard IP. "
        "A beta multiplier sets a current whose gm is 1/R_S, where R_S is a string of res_high_po "
        "units that a 7-bit trim code shortens, so a higher code gives more current. "
        "Eight cascoded PMOS outputs carry the current to the amplifier channels.")
    add("")
    add("The current is trimmed once at every power-up. A ninth copy is steered into the off-chip "
        "50 kohm resistor on rext, and a comparator weighs its drop against the 0.5 V on vref. "
        "A SAR controller clocked by clk starts from code 64, decides one bit per clock period and "
        "so finds the code at which the two agree. It then raises ready, holds the code and switches the "
        "comparator and the calibration copy off, each over a ramp of several microseconds, so that "
        "their gates' charge does not reach the outputs' bias at once. In the calibrate run at tt the search ended at "
        f"code {int(calibration['printed_code'])} with ready "
        f"{significant(calibration['printed_ready_us'])} us after the start of the supply ramp, "
        f"and the worst output was {significant(calibration['printed_error_pct'], 3)}% from 10 uA.")
    add("")
    add("A search that ends at code 0 or 127 has failed, which happens when the rext pin is open or "
        "shorted. ready then stays low, the code returns to 64 and the comparator and the "
        "calibration copy are switched off, until the loop stops or the power-on reset acts. The chip should treat ready still low after the search time as a "
        "board fault.")
    add("")
    add("A supply monitor with a bias of its own holds every flop of the controller in reset "
        "until the supply has passed about 1.2 V, without a clock, and lets it calibrate only while "
        "the supply is above its trip (about 1.56 V rising and 1.51 V falling) and vref is above "
        "about 0.4 V. ready therefore reads low during a supply dip below the trip. A dip during "
        "the search starts it again, and a dip after calibration leaves the code as it was, so "
        "ready comes back with it. The clock may start after the supply.")
    add("")
    add("After the first result a tracking pass trims the code again, with ready held high. It "
        "starts when the supply crosses the monitor's band edge (about 1.70 V rising and 1.64 V "
        "falling) and stays across it for four clock periods, when vdd_ok returns after a dip, and "
        "on a rising edge of recal. The pass raises cal_en, waits four periods and then moves the "
        "code one step a period until cmp changes sign, so the outputs sit half a step low while "
        "it runs and move by at most one step a period. A pass that would reach code 0 or 127 "
        "fails like a search.")
    add("")
    drift = held_drift(model)
    spans = {(drift[corner]["from_c"], drift[corner]["to_c"]) for corner in CORNERS}
    if len(spans) != 1:
        raise InputError("the temperature sweeps at code 64 do not all span the same temperatures")
    (cold, hot), = spans
    slopes = [drift[corner]["per_c"] for corner in CORNERS]
    worst = max(CORNERS, key=lambda corner: drift[corner]["steps"][10][0])
    step10, trimmed10, way10 = drift[worst]["steps"][10]
    step5, trimmed5, way5 = drift[worst]["steps"][5]
    # corners whose sweeps are the same (shared process, resistor corner and supply) tie
    calibrated_max = row_max(top, "calibrated")
    tied = [corner for corner in CORNERS if abs(drift[corner]["steps"][10][0] - step10) < 0.05]
    add(f"At a held code the current moves with temperature by {min(slopes):.2f}%/C to "
        f"{max(slopes):.2f}%/C of its value at {significant(cold)} C over the five corners: in the "
        f"sweep at code 64 (Temperature, below) it moved from {significant(cold)} to "
        f"{significant(hot)} C by "
        + ", ".join(f"{drift[corner]['rise_pct']:+.1f}% at {corner}" for corner in CORNERS)
        + f". The largest step is at {' and '.join(tied)}: a part trimmed at {significant(trimmed10)} C and run "
        f"10 C {way10} is {step10:.1f}% off"
        + (f", past the {significant(calibrated_max)}% allowed to a calibrated output before any "
           "calibration error," if step10 > calibrated_max else ",")
        + f" and one trimmed at {significant(trimmed5)} C and run 5 C {way5} is {step5:.1f}% off. "
        "recal should therefore be raised after warm-up and whenever the die has moved by more "
        "than about 5 C.")
    add("")
    over = [corner for corner in CORNERS if pass_edges[corner] > row_max(top, "pass_edge_error")]
    add("Within a period the outputs also move for a microsecond or two at each edge of cal_en and "
        "at each code step, while ready is high. As a 1 us mean against 10 uA, from the first "
        "ready through every pass of the `supply_change` runs (row `pass_edge_error`), the worst "
        "output was "
        + ", ".join(f"{significant(pass_edges[corner], 3)}% at {corner}" for corner in CORNERS)
        + ". Between 16 and 52 us after cal_en falls, while ical and the preamp switch off, every "
        "output also dips by 1.3% to 2.5% of its held value for a few microseconds, as a 1 us mean "
        "(read from the waveforms of the `supply_change` and `recal_walk` runs of the clean-clone "
        "sign-off at f48fdd6, before the trim switches had their dummies; no code step falls in "
        "that time)."
        + ("" if not over else
           f" At {' and '.join(over)} the figure is over the row's "
           f"{significant(row_max(top, 'pass_edge_error'))}% limit."))
    add("")
    add("vref must be within 0.5% of 0.5 V whenever the supply is above the monitor's trip. A "
        "reference that is still settling above 0.4 V is calibrated to as it is, so a reference "
        "that can settle after the supply needs recal once it has settled.")
    add("")
    add("## Pins")
    add("")
    text.extend(pin_lines())
    add("")

    add("## Runs")
    add("")
    add(f"Every figure comes from the sign-off build in `{shown(build)}`. A figure's run folder is "
        f"`{shown(build)}/CONFIGURATION/spec/BENCH/CORNER`, with `_sample_N` after the corner for a "
        "mismatch sample.")
    add("")
    add("| configuration | verdict | signoff |")
    add("|---|---|---|")
    for name, report in [(TOP, top_report)] + [(block, blocks[block][2]) for block in BLOCKS]:
        add(f"| `{name}` | SIGNOFF {report['verdict']} | {report.get('version', '')} |")
    add("")

    add("## Specification")
    add("")
    add("The rows below are those of the locked limits and of the project's own configuration. "
        "Limit, worst figure, where it occurred and status are copied from signoff's table in "
        "`spec/table.md` of each configuration, and the margin is the distance from the worst "
        "figure to the limit. signoff words the status of bamboo_bias rows as \"met on the "
        "schematic\" because that configuration is of the models kind, even where its benches ran "
        "the drawn blocks from their extracted layout. The source column gives the view that each "
        "bench simulated, as the `cells.spice` of its run folders records it. "
        "\"extracted and schematic\" means that the drawn blocks ran from their extracted layout "
        "and the rest from the schematic, as listed under Views.")
    add("")
    add(f"### Whole circuit (`{TOP}`)")
    add("")
    add("| row | limit | worst | where | margin | status | source |")
    add("|---|---|---|---|---|---|---|")
    text.extend(top_table)
    add("")
    open_rows = [row for row in top_rows if row["item"].get("pending")]
    if open_rows:
        add("These rows are open, for the reason given in `signoff/pending`:")
        add("")
        for row in open_rows:
            add(f"- `{row['spec']['name']}`: {row['item']['pending'].rstrip('.')}.")
        add("")
    add("### Blocks alone")
    add("")
    add("Each drawn block also has a row of its own, run with only that block extracted and the "
        "other blocks from their schematics.")
    add("")
    add("| configuration | row | limit | worst | where | margin | status | source |")
    add("|---|---|---|---|---|---|---|---|")
    text.extend(block_table)
    add("")
    add("### Meaning of the rows")
    add("")
    add("| row | measures |")
    add("|---|---|")
    seen = set()
    for config, rows in [(TOP, top_rows)] + [(block, blocks[block][1]) for block in BLOCKS]:
        for row in rows:
            spec = row["spec"]
            key = spec["name"] if config == TOP else f"{config} {spec['name']}"
            if key in seen:
                continue
            seen.add(key)
            label = f"`{spec['name']}`" if config == TOP else f"`{spec['name']}` (`{config}`)"
            add(f"| {label} | {cell_text(spec.get('about', spec['name']))} |")
    add("")

    add("### Views")
    add("")
    add("| configuration | bench | runs | extracted | schematic |")
    add("|---|---|---|---|---|")
    for (config, bench), found in sorted(views.items(), key=lambda item: (item[0][0] != TOP, item[0])):
        if found is None:
            continue
        extracted = ", ".join(name for name, view in found["views"].items() if view == "extracted")
        schematic = ", ".join(name for name, view in found["views"].items() if view == "schematic")
        add(f"| `{config}` | `{bench}` | {len(found['runs'])} | {extracted} | {schematic} |")
    add("")

    # trim law
    add("## Trim law")
    add("")
    add("![output current against code](datasheet_code.png)")
    add("")
    add("The lines are the real-number model's law at the five corners and the points are the "
        "transistor circuit at the same corner, filled where the model was fitted (its knots, codes 8 to 120 in steps of 16) "
        "and open where it is checked (codes 0, 64 and 127). Run: bamboo_bias, bench model, corners "
        f"{', '.join(CORNERS)}, files `law.csv` and `checks.csv` in {run_folder_text(build, TOP, 'model')}. "
        f"The points simulate {sentence('model')}.")
    add("")
    add("Error of the model against the transistors in percent, from `checks.csv` of the same runs:")
    add("")
    add("| corner | " + " | ".join(f"code {code}" for code in MODEL_CODES) + " |")
    add("|---|" + "---|" * len(MODEL_CODES))
    for corner in CORNERS:
        errors = {int(row["code"]): row for row in model[corner]["checks"]}
        cells = [f"{errors[code]['error_pct']:.2f}" + (" (fit)" if errors[code]["role"] == "fit" else "")
                 for code in MODEL_CODES]
        add(f"| {corner} | " + " | ".join(cells) + " |")
    add("")
    names = []
    for corner in CORNERS:
        names += [name for name in model[corner]["params"] if name not in names]
    add("Parameters of the model at each corner (`model_params.txt` in the same folders):")
    add("")
    add("| parameter | " + " | ".join(CORNERS) + " |")
    add("|---|" + "---|" * len(CORNERS))
    for name in names:
        add(f"| {name} | " + " | ".join(cell_text(model[corner]["params"].get(name, "")) for corner in CORNERS)
            + " |")
    add("")

    # supply
    add("## Supply")
    add("")
    add("![output current against supply](datasheet_supply.png)")
    add("")
    add("The supply bench finds each corner's trim code with a DC search and then sweeps the supply "
        "from 1.62 V to 1.98 V with the code held. The curves are the mean of the eight outputs at "
        "that code. Run: bamboo_bias, bench supply, corners "
        + ", ".join(f"{corner} (code {supply[corner]['code']})" for corner in CORNERS)
        + f", files `supply_codeN.txt` in {run_folder_text(build, TOP, 'supply')}. "
        f"It simulates {sentence('supply')}.")
    add("")

    # temperature
    add("## Temperature")
    add("")
    add("![output current against temperature](datasheet_temperature.png)")
    add("")
    add("The current at code 64 is swept over temperature at each corner's process and supply, "
        "for the transistors (lines), with the model at the corner's own temperature (squares), since it is fitted there alone. Run: bamboo_bias, bench model, corners "
        f"{', '.join(CORNERS)}, file `temp.csv` in {run_folder_text(build, TOP, 'model')}. "
        f"The points simulate {sentence('model')}.")
    add("")

    # calibration
    add("## Calibration")
    add("")
    add("![calibration at tt](datasheet_calibration.png)")
    add("")
    add("The supply ramps to 1.8 V in 10 us. Once run and the monitor's vdd_ok are up the SAR tries one bit a clock period, "
        "and cmp is high while rext is above vref, that is, while the current is too high. "
        "After ready the bench steps the supply to 1.98 V, to 1.62 V in 1 us and back, and the code "
        "must hold. The bottom panel shows cmp, cal_en and ready scaled to the supply. Run: "
        f"bamboo_bias, bench calibrate, corner tt, file `{calibration['path'].name}` in "
        f"{run_folder_text(build, TOP, 'calibrate', 'tt')}. It simulates {sentence('calibrate')}, "
        "with the SAR in d_cosim.")
    add("")

    # start-up
    add("## Start-up")
    add("")
    add("![start-up at tt](datasheet_startup.png)")
    add("")
    add(f"The loop starts from the zero state on a 10 us supply ramp with code 64 held. At tt the "
        f"slowest output reached 90% of its final current after {significant(startup['core_us'])} us, "
        f"and run rose {edges(startup['run_edges'])}. Run: bamboo_bias, bench startup, corner tt, "
        f"file `{startup['path'].name}` in {run_folder_text(build, TOP, 'startup', 'tt')}. "
        f"It simulates {sentence('startup')}.")
    add("")

    # layout
    add("## Layout")
    add("")
    add("The four blocks of the loop are drawn by `layout/draw.tcl`. The comparator, the ramps of "
        "cal_en, the supply monitor, the drivers and the SAR are not drawn, and neither is the routing "
        "between the blocks. Area, DRC and "
        "LVS are from `report.json` of each block's configuration. The pictures are drawn from "
        "`build/layout/BLOCK.gds` by `doc/layout_png.py` (`make plots`).")
    add("")
    add("| block | area (um²) | DRC | LVS |")
    add("|---|---|---|---|")
    text.extend(layout)
    add("")
    for block, link in pictures:
        add(f"![{block}]({link})")
        add("")

    (out / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off build.")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="sign-off build root (default build/signoff)")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc"),
                        help="folder for datasheet.md and its plots (default doc)")
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()
    if pyplot is None:
        print("datasheet: matplotlib is missing (Debian package python3-matplotlib)", file=sys.stderr)
        return 1
    if not build.is_dir():
        print(f"datasheet: {shown(build)} is not a folder", file=sys.stderr)
        return 1
    try:
        write(build, Path(arguments.out).resolve())
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(Path(arguments.out) / 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
