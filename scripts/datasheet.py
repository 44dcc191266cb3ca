#!/usr/bin/env python3
"""Datasheet generator"""

import argparse
import csv
import json
import math
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nakedflash import parameters, trim  # noqa: E402

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SLICES = 15
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


class DatasheetError(RuntimeError):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Readers

def read_values(path):
    """Rows of a sign-off values.csv as dicts, value as float or None when empty."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = reader.fieldnames or []
        missing = [name for name in VALUE_COLUMNS if name not in columns]
        if missing:
            raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
        rows = []
        for line, record in enumerate(reader, start=2):
            if not record["row"]:
                raise DatasheetError(f"{path} line {line}: empty row name")
            text = (record["value"] or "").strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise DatasheetError(f"{path} line {line}: value {text!r} is not a number") from None
            rows.append({"row": record["row"], "where": record["where"], "value": value,
                         "unit": record["unit"], "netlist": record["netlist"]})
    return rows


def row_values(values, name):
    """The entries of one row, each as a dict of values.csv; a row with no entries fails."""
    found = [record for record in values if record["row"] == name]
    if not found:
        raise DatasheetError(f"row {name} is not in values.csv")
    return found


def read_figures(path):
    """The figures a bench printed as 'name = number', the last of each name."""
    figures = {}
    for name, text in FIGURE_LINE.findall(Path(path).read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: figure {name} = {text!r} is not a number") from None
    return figures


def figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


def read_params(path):
    """Model parameters: vth0 and step lists of 15 slices, and the scalars of the delay and code timing."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        found = parameters.read_parameters(path)
    except parameters.ParameterError as error:
        raise DatasheetError(str(error)) from None
    params = {"vth0": [found.vth0[n] for n in range(SLICES)], "step": [found.step[n] for n in range(SLICES)]}
    params.update((name, getattr(found, name)) for name in parameters.SCALARS)
    return params


def read_pending(path):
    """Open items of signoff/pending as key to reason, in file order."""
    items = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        items[key] = reason.strip()
    return items


def read_limits(path):
    """The [[spec]] rows of a limits file in order, with their bench taken from the figure."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for spec in data.get("spec", []):
        for key in ("name", "figure", "about"):
            if key not in spec:
                raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
        rows.append(dict(spec, bench=spec["figure"].split(".", 1)[0]))
    return rows


def read_status(path):
    """Status of each row in the sign-off's table.md, keyed by the row's about text."""
    status = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


def extracted_cells(run):
    """Cells that a bench run's cells.spice holds as extracted layout."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        return set()
    return set(re.findall(r"^\* (\w+), extracted by", path.read_text(), re.M))


def run_commit(folder, given):
    """The commit of a run folder, from its report.json if it records one, else the one given."""
    recorded = None
    report = Path(folder) / "report.json"
    if report.is_file():
        data = json.loads(report.read_text())
        recorded = data.get("commit") or data.get("inputs", {}).get("commit")
    if recorded and given and not str(recorded).startswith(given):
        raise DatasheetError(f"{folder} records commit {recorded}, not {given}")
    commit = recorded or given
    if not commit:
        raise DatasheetError(f"{folder} records no commit: give the run's commit with --commit")
    return commit


# Bench logs of a run folder

def bench_runs(folder, bench):
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if (path / "command.log").is_file())
    if not runs:
        raise DatasheetError(f"{folder}: no runs of {bench}")
    return runs


def offsets_before_trim(folder):
    """Untrimmed threshold errors in mV of every slice of every offsets sample."""
    errors = []
    for run in bench_runs(folder, "offsets"):
        figures = read_figures(run / "command.log")
        try:
            errors.append([figures[f"offset_{index:02d}_mv"] for index in range(SLICES)])
        except KeyError as error:
            raise DatasheetError(f"{run}: no figure {error.args[0]}") from None
    return errors


def errors_after_trim(folder):
    """Trimmed threshold errors in mV, as {(vdd, temp): [15 errors a sample]}."""
    pattern = re.compile(r"^after_trim: ([\d.]+) V (\d+) C, errors ((?:[+-][\d.]+ )+)mV$", re.M)
    points = {}
    for run in bench_runs(folder, "after_trim"):
        found = pattern.findall((run / "command.log").read_text())
        if not found:
            raise DatasheetError(f"{run}: no error lines")
        for vdd, temp, text in found:
            errors = [float(value) for value in text.split()]
            if len(errors) != SLICES:
                raise DatasheetError(f"{run}: {len(errors)} errors at {vdd} V {temp} C")
            points.setdefault((float(vdd), int(temp)), []).append(errors)
    return points


def trim_curves(folder):
    """Threshold of the trim_range slice at every code, DC and transient in mV, by corner."""
    pattern = re.compile(r"^trim_range: code ([+-]\d+) DC (\S+) mV, transient (\S+) mV", re.M)
    curves = {}
    for run in bench_runs(folder, "trim_range"):
        found = pattern.findall((run / "command.log").read_text())
        if len(found) != 64:
            raise DatasheetError(f"{run}: {len(found)} codes, expected 64")
        curves[run.name] = [(int(code), float(dc), float(transient)) for code, dc, transient in found]
    return curves


def power_points(folder):
    """Supply power over the code-centre sequence as (rate MS/s, corner, mW, correct centres)."""
    points = []
    for bench in ("codes", "codes_300"):
        for run in bench_runs(folder, bench):
            log = (run / "command.log").read_text()
            rate = re.search(r"at (\d+) MS/s", log)
            if not rate:
                raise DatasheetError(f"{run}: no rate line")
            figures = read_figures(run / "command.log")
            points.append((int(rate.group(1)), run.name, figure(run / "command.log", "power_mw"),
                           int(figures.get("correct_centres", -1))))
    return points


# Plots

def plot_errors(before, after, path, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for sample in before:
        axes.plot(range(SLICES), sample, "o", color="0.65", markersize=3)
    axes.plot([], [], "o", color="0.65", markersize=3, label=f"before trim, tt, {len(before)} samples")
    markers = ["v", "^", "s", "D"]
    for (vdd, temp), samples in sorted(after.items()):
        marker = markers.pop(0) if markers else "x"
        xs = [index + 0.15 for sample in samples for index in range(SLICES)]
        ys = [value for sample in samples for value in sample]
        axes.plot(xs, ys, marker, markersize=3, linestyle="none",
                  label=f"after trim, {vdd:g} V {temp} C, {len(samples)} samples")
    for limit in (-10, 10):
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("slice")
    axes.set_ylabel("threshold error (mV)")
    axes.set_xticks(range(SLICES))
    axes.set_title(label, fontsize=8)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


def plot_trim(curves, path, label):
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, points in sorted(curves.items(), key=lambda item: item[0] != "tt"):
        codes = [code for code, _, _ in points]
        width = 1.6 if corner == "tt" else 0.8
        line, = axes.plot(codes, [transient for _, _, transient in points], linewidth=width,
                          label=f"{corner}, transient")
        if corner == "tt":
            axes.plot(codes, [dc for _, dc, _ in points], color=line.get_color(), linestyle=":",
                      label="tt, DC in reset")
    axes.set_xlabel("trim code c")
    axes.set_ylabel("threshold of slice 7 (mV)")
    axes.set_title(label, fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


def plot_delay(params, points, path, label):
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    if params:
        overdrives = [10 ** (exponent / 20) for exponent in range(-20, 41)]
        # The model holds the delay at t0 above v1
        delays = [(params["t0"] + params["tau"] * max(0.0, math.log(params["v1"] / (value * 1e-3)))) * 1e9
                  for value in overdrives]
        axes.plot(overdrives, delays, label="model at tt, t0 + tau ln(v1 / |overdrive|)")
    for corner, value in points:
        axes.plot([5.0], [value], "o", label=f"delay bench, {corner}")
    axes.axhline(1.5, color="k", linewidth=0.8, linestyle="--")
    axes.set_xscale("log")
    axes.set_xlim(1, 100)
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("clock to therm (ns)")
    axes.set_title(label, fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


def plot_power(points, path, label):
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    corners = sorted({corner for _, corner, _, _ in points}, key=lambda name: name != "tt")
    for corner in corners:
        mine = sorted((rate, power, correct) for rate, name, power, correct in points if name == corner)
        line, = axes.plot([rate for rate, _, _ in mine], [power for _, power, _ in mine], "-", label=corner)
        for rate, power, correct in mine:
            face = line.get_color() if correct == 16 else "white"
            axes.plot([rate], [power], "o", color=line.get_color(), markerfacecolor=face)
    axes.plot([], [], "o", color="0.4", markerfacecolor="white", label="fewer than 16 centres correct")
    axes.axhline(3.0, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlim(150, 350)
    axes.set_xlabel("conversion rate (MS/s)")
    axes.set_ylabel("supply power (mW)")
    axes.set_title(label, fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    pyplot.close(figure_)


# Document

PORTS = [
    ("vinp, vinn", "analog in", "Differential input, 0.75 V common mode, 0.8 Vpp differential full scale",
     ["vinp", "vinn"]),
    ("vrefp, vrefn", "analog in", "References, 0.925 V and 0.575 V", ["vrefp", "vrefn"]),
    ("clk", "in", "200 MHz clock. The high phase evaluates and the low phase resets the slices", ["clk"]),
    ("trim_NN_b", "in", "Static trim code of slice NN (00 to 14), bit b (0 to 5), two's complement with bit 5 the sign",
     [f"trim_{index:02d}_{bit}" for index in range(SLICES) for bit in range(6)]),
    ("therm_NN", "out", "Decision of slice NN, high when vinp - vinn is above its threshold, held for a whole cycle",
     [f"therm_{index:02d}" for index in range(SLICES)]),
    ("code_b", "out", "Binary code 0 to 15 (b = 0 to 3), captured on the falling edge of clk",
     [f"code_{bit}" for bit in range(4)]),
    ("vdd, vss", "supply", "1.08 to 1.32 V", ["vdd", "vss"]),
]


def subckt_ports(path, name="nakedflash"):
    """Port names of a subcircuit, with its continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return found.group(1).split()


def check_ports(ports):
    listed = [port for *_, names in PORTS for port in names]
    extra = sorted(set(ports) - set(listed))
    absent = sorted(set(listed) - set(ports))
    if extra or absent:
        raise DatasheetError(f"ports table and netlist differ: not in the table {extra}, not in the netlist {absent}")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def result_text(entries):
    if not entries:
        return "not measured"
    unit = entries[0]["unit"]
    suffix = f" {unit}" if unit else ""
    if len(entries) <= 5:
        return ", ".join(f"{number(entry['value'])}{suffix} ({entry['where']})" for entry in entries)
    values = [entry["value"] for entry in entries]
    return f"{number(min(values))} to {number(max(values))}{suffix} ({len(entries)} entries)"


def netlist_text(entries, extracted):
    netlists = sorted({entry["netlist"] for entry in entries})
    if not netlists:
        return "none"
    text = ", ".join(netlists)
    if extracted:
        text += f" ({', '.join(sorted(extracted))} extracted in every run)"
    return text


def grouped(limits):
    """Limits rows with numbered names (offset_sigma_00 to _14) joined into one group."""
    groups = []
    for spec in limits:
        stem = re.sub(r"_\d\d$", "", spec["name"])
        if groups and stem != spec["name"] and groups[-1][0] == stem:
            groups[-1][1].append(spec)
        else:
            groups.append((stem if stem != spec["name"] else spec["name"], [spec]))
    return groups


def results_table(folder, values, limits, status, pending):
    lines = ["| Row | Limit | Result | Netlist | Run | Status |", "|---|---|---|---|---|---|"]
    for name, specs in grouped(limits):
        first = specs[0]
        entries = [entry for spec in specs for entry in values if entry["row"] == spec["name"]]
        entries = [entry for entry in entries if entry["value"] is not None]
        bench_folder = Path(folder) / "spec" / first["bench"]
        extracted = set()
        if entries and bench_folder.is_dir():
            runs = [run for run in bench_folder.iterdir() if run.is_dir()]
            cells = [extracted_cells(run) for run in runs]
            extracted = set.intersection(*cells) if cells else set()
        if len(specs) > 1:
            label = f"{specs[0]['name']} to {specs[-1]['name']}"
            about = re.sub(r" \d+$", f"s 0 to {len(specs) - 1}", first["about"])
        else:
            label, about = name, first["about"]
        states = sorted({status.get(spec["about"], "not in table.md").replace(" on the schematic", "")
                         for spec in specs})
        opened = [spec["name"] for spec in specs if f"nakedflash:spec:{spec['name']}" in pending]
        state = ", ".join(states) + (", open in signoff/pending" if opened else "")
        run = f"spec/{first['bench']}" if bench_folder.is_dir() else "none"
        stretch = " (stretch)" if first.get("stretch") else ""
        lines.append(f"| {label}: {about}{stretch} | {limit_text(first)} | {result_text(entries)} | "
                     f"{netlist_text(entries, extracted)} | {run} | {state} |")
    return lines


def generate(folder, commit, out, params_path, command):
    # Name the folder as given, so a run inside the clone reads build/signoff/nakedflash
    shown = Path(folder)
    folder = shown.resolve()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    status = read_status(spec / "table.md")
    limits = read_limits(ROOT / "signoff" / "nakedflash.limits.toml")
    pending = read_pending(ROOT / "signoff" / "pending")
    check_ports(subckt_ports(ROOT / "cells" / "nakedflash.spice"))
    progress(f"{len(values)} values, {len(limits)} rows, {len(pending)} open items")

    # Describe the netlists of a bench's runs
    source = f"run folder {shown}, commit {commit}"
    def netlist_of(bench):
        cells = [extracted_cells(run) for run in bench_runs(folder, bench)]
        common = set.intersection(*cells)
        rows = {entry["netlist"] for entry in values
                if any(spec["bench"] == bench and spec["name"] == entry["row"] for spec in limits)}
        recorded = ", ".join(sorted(rows)) or "none"
        if common:
            return (f"transistors, with {', '.join(sorted(common))} extracted from the layout and the other blocks "
                    f"from their schematics (values.csv netlist column: {recorded})")
        return f"transistors, schematic (values.csv netlist column: {recorded})"

    # Plot the threshold errors
    before = offsets_before_trim(folder)
    after = errors_after_trim(folder)
    plot_errors(before, after, out / "threshold_error.png", f"offsets and after_trim, commit {commit}")
    worst_before = max(abs(value) for sample in before for value in sample)
    worst_after = max(abs(value) for samples in after.values() for sample in samples for value in sample)
    progress(f"threshold_error.png: {len(before)} offsets samples, worst {worst_before:.1f} mV; "
             f"{len(after)} after_trim points, worst {worst_after:.1f} mV")

    # Plot the trim transfer curves
    curves = trim_curves(folder)
    plot_trim(curves, out / "trim_transfer.png", f"trim_range, slice 7, commit {commit}")
    tt = curves.get("tt")
    progress(f"trim_transfer.png: corners {', '.join(sorted(curves))}")

    # Plot delay against overdrive
    delays = [(entry["where"], entry["value"]) for entry in row_values(values, "delay")]
    params = read_params(params_path) if params_path else None
    plot_delay(params, delays, out / "delay.png", f"delay, commit {commit}"
               + (f", model {params_path.name}" if params else ""))
    progress("delay.png: " + ("model curve and " if params else "no model curve, ") + f"{len(delays)} bench points")

    # Plot power against rate
    powers = power_points(folder)
    plot_power(powers, out / "power.png", f"codes and codes_300, commit {commit}")
    progress(f"power.png: {len(powers)} points")

    # Report the plot sizes
    for name in ("threshold_error.png", "trim_transfer.png", "delay.png", "power.png"):
        size = (out / name).stat().st_size
        progress(f"{name} {size / 1024:.0f} kB")

    code_valid = [(run.name, figure(run / "command.log", "code_valid_ns")) for run in bench_runs(folder, "codes")]
    reference_moves = [(run.name, figure(run / "command.log", "ref_disturbance_mv"))
                       for run in bench_runs(folder, "codes")]
    text = document(folder, commit, command, values, limits, status, pending, source, netlist_of,
                    before, after, curves, tt, params, params_path, delays, powers, code_valid, reference_moves,
                    shown)
    (out / "datasheet.md").write_text(text)
    progress(f"wrote {out / 'datasheet.md'}")


def relative(path):
    """A path inside the project as the project names it, any other path whole."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def span(pairs, unit, digits=2):
    return ", ".join(f"{value:.{digits}f} {unit} ({where})" for where, value in pairs)


def document(folder, commit, command, values, limits, status, pending, source, netlist_of, before, after,
             curves, tt, params, params_path, delays, powers, code_valid, reference_moves, shown):
    lines = []
    add = lines.append
    add("# nakedflash datasheet")
    add("")
    add(f"This file is generated by `{command}` and is rewritten on every run, so change the generator "
        f"(scripts/datasheet.py) rather than this file. Every figure is from the sign-off run folder {shown}, "
        f"made from commit {commit}, unless it says it comes from the model.")
    add("")
    add("nakedflash is a 4-bit differential flash quantizer hard macro for IHP SG13G2 at 1.2 V, converting at "
        "200 MS/s. It is the multibit quantizer of a second-order continuous-time delta-sigma ADC. Fifteen "
        "Lewis-Gray comparator slices see the same input. Each slice sets its threshold with banks of triode "
        "nMOS units on the input and on the references, so no resistor ladder or switched capacitor is needed. "
        "A 6-bit trim bank in each slice moves its threshold in 64 steps of about 2 mV in DC (in a decision the "
        "steps are uneven, see trim_step_min and trim_step_max), and on the model the production trim brings "
        "every threshold to within one step below its ideal value at 1.2 V and 27 C (for the transistors, see "
        "Trim procedure). The slice thresholds lie at ((2n - 14) / 14) (vrefp - vrefn) for slice n, which is "
        "-350 to +350 mV in 50 mV steps with the nominal references.")
    add("")
    add("The macro converts on the rising edge of clk. The slices decide during the high phase and reset "
        "during the low phase, each SR latch holds its therm output for a whole cycle, and the encoder captures "
        "the Gray code of the bubble-corrected thermometer word on the falling edge of clk.")
    add("")

    add("## Ports")
    add("")
    add("The ports are those of the subcircuit nakedflash in cells/nakedflash.spice.")
    add("")
    add("| Port | Direction | Description |")
    add("|---|---|---|")
    for port, direction, description, _ in PORTS:
        add(f"| {port} | {direction} | {description} |")
    add("")

    add("## Operating conditions")
    add("")
    add("| Quantity | Value |")
    add("|---|---|")
    for row in [("Supply vdd", "1.08 to 1.32 V, 1.2 V typical"),
                ("Temperature", "0 to 70 C"),
                ("Conversion rate", "200 MS/s, clock 0 to vdd with 50 % duty"),
                ("Input common mode", "0.75 V"),
                ("Differential full scale", "0.8 Vpp, one LSB is 50 mV"),
                ("References", "vrefp 0.925 V, vrefn 0.575 V"),
                ("Trim", "6 bits a slice, two's complement, static"),
                ("Corners of the results", "tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C), "
                                           "ff_cold (1.32 V, 0 C)")]:
        add(f"| {row[0]} | {row[1]} |")
    add("")

    add("## Results")
    add("")
    add(f"Every result is from the run folder {shown} (commit {commit}). The Run column names the bench's "
        "folder under spec/ there, and the Status column is what the sign-off wrote in spec/table.md. The "
        "Netlist column gives what values.csv records for the row, and the cells that the run's cells.spice "
        "holds as extracted layout.")
    add("")
    lines += results_table(folder, values, limits, status, pending)
    add("")

    add("### Open rows")
    add("")
    add("These rows and parts are open in signoff/pending, with its reasons.")
    add("")
    add("| Item | Reason |")
    add("|---|---|")
    for key, reason in pending.items():
        add(f"| {key.removeprefix('nakedflash:spec:')} | {reason.replace('|', '/')} |")
    add("")

    add("## Threshold error before and after trim")
    add("")
    add("![Threshold error of every slice before and after trim](threshold_error.png)")
    add("")
    add(f"The grey points are the untrimmed threshold errors of the {len(before)} offsets samples at tt "
        "(spec/offsets/tt_sample_*). The coloured points are the errors of the "
        f"{len(next(iter(after.values())))} after_trim samples (spec/after_trim/tt_sample_*) at the four "
        "supply and temperature points, with the trim found at 1.2 V and 27 C. The dashed lines are the 10 mV "
        f"limit. Source: {netlist_of('offsets')}, {source}.")
    add("")

    add("## Trim transfer curve")
    add("")
    add("![Threshold of slice 7 at every trim code](trim_transfer.png)")
    add("")
    summary = ""
    if tt:
        steps = [(tt[index + 1][2] - tt[index][2]) for index in range(len(tt) - 1)]
        summary = (f" At tt the transient threshold runs from {tt[0][2]:+.1f} mV at code {tt[0][0]} to "
                   f"{tt[-1][2]:+.1f} mV at code {tt[-1][0]}, with single steps from {min(steps):+.1f} to "
                   f"{max(steps):+.1f} mV, while the DC threshold steps evenly from {tt[0][1]:+.1f} to "
                   f"{tt[-1][1]:+.1f} mV.")
    add(f"The curves are the decision thresholds of slice 7 at all 64 codes from the trim_range runs "
        f"(spec/trim_range/{{{','.join(sorted(curves))}}}).{summary} Source: {netlist_of('trim_range')}, "
        f"{source}.")
    add("")

    add("## Delay against overdrive")
    add("")
    add("![Decision delay against overdrive](delay.png)")
    add("")
    if params:
        add(f"The line is the model's delay t0 + tau ln(v1 / |overdrive|) with t0 = {params['t0'] * 1e9:.3g} ns, "
            f"tau = {params['tau'] * 1e12:.3g} ps and v1 = {params['v1'] * 1e3:.3g} mV from {relative(params_path)}. "
            "It comes from the model, not from this run.")
        add("")
    else:
        add("The model's curve is not drawn, because no model parameter file was given to the generator.")
    add("")
    add(f"The points are the delay bench's clock-to-therm delay at 5 mV beyond the trimmed threshold: "
        f"{span(delays, 'ns')} (spec/delay). The dashed line is the 1.5 ns limit. Source of the points: "
        f"{netlist_of('delay')}, {source}.")
    add("")

    add("## Power against rate")
    add("")
    add("![Supply power against conversion rate](power.png)")
    add("")
    add("Each point is the average supply power of one codes run over its code-centre sequence, at the corner's "
        "own supply and temperature. The run has power at 200 MS/s at every corner (spec/codes) and at "
        "300 MS/s only at ss_hot and ss_cold (spec/codes_300). The points are:")
    add("")
    add("| Rate (MS/s) | Corner | Power (mW) | Code centres correct |")
    add("|---|---|---|---|")
    for rate, corner, power, correct in sorted(powers):
        add(f"| {rate} | {corner} | {power:.2f} | {correct} of 16 |")
    add("")
    add("The 300 MS/s runs converted only 2 of the 16 centres, so their power is that of a macro that does not "
        f"work at that rate. The dashed line is the 3 mW limit, which applies at tt. Source: "
        f"{netlist_of('codes')}, {source}.")
    add("")

    add("## Drawn slice")
    add("")
    add("![Layout of one comparator slice](slice_layout.png)")
    add("")
    add("The picture is doc/slice_layout.png, made by `make layout-picture` from build/gds/slice.gds. It is "
        "not generated by this script. The slice, its sizes and the layout are described in doc/slice.md.")
    add("")

    add("## Trim procedure")
    add("")
    add("You trim the macro once on the tester at 1.2 V and 27 C, with nakedflash/trim.py. The procedure "
        "trims the slices one after another. For slice n it holds vinp - vinn at the ideal threshold "
        "((2n - 14) / 14) (vrefp - vrefn) and runs the production search of nakedflash/search.py "
        "(trim_search) in offset binary u = c + 32, from bit 5 down to bit 0. For each bit it sets the trial "
        f"word, waits {trim.SETTLE_CYCLES} clock cycles for the trim fingers to settle, takes {trim.DECISIONS} "
        f"decisions of therm_n, and keeps the bit when at least {trim.DECISIONS // 2 + 1} of them are high. The pins carry u with bit 5 inverted, which is the code c in "
        "two's complement. Slices already trimmed keep their word and the others stay at 0 meanwhile.")
    add("")
    add("You supply one function that drives the tester:")
    add("")
    add("```python")
    add("from nakedflash import trim")
    add("")
    add("def tester(pins, level, settle, count):")
    add("    # Set trim_NN_b to bit b of pins[NN] and hold vinp - vinn at level volts")
    add("    # Wait settle clock cycles, then return count words read from therm_00..therm_14 (therm_NN at bit NN)")
    add("    ...")
    add("")
    add("outcome = trim.trim(tester)")
    add("print(outcome.report())")
    add("words = outcome.pins")
    add("```")
    add("")
    requests = SLICES * trim.search.TRIM_BITS
    cycles = requests * (trim.SETTLE_CYCLES + trim.DECISIONS)
    add("outcome.pins holds the six-bit word of every slice (bit b on trim_NN_b), which you then apply as "
        f"static levels. The whole trim takes {requests} tester requests, {cycles} clock cycles or "
        f"{cycles / 200:.1f} us at 200 MHz. A wrong number of "
        "words or a word that is not a 15-bit integer stops the trim with TrimError.")
    add("")
    add("On the model, the trimmed threshold of a slice sits within one trim step below its ideal value at "
        "the trim point. On the extracted slice at tt the trimmed thresholds lay 1.3 to 6.4 mV above ideal "
        "(model bench at tt), because the trim steps are uneven in a decision (trim_step_min and "
        "trim_step_max, open). A slice whose offset is beyond the trim range ends at code -32 or +31 with its "
        "last decision still pointing outward, and the procedure flags it (outcome.flagged, and the last "
        "column of the report). Such a part must be rejected, because nothing at the outputs shows the "
        "residual error.")
    add("")

    add("## Integration notes")
    add("")
    worst_valid = max(value for _, value in code_valid)
    add(f"- References. Drive vrefp and vrefn from low-impedance sources. The results assume 100 ohm each and "
        "no decoupling outside the macro, where the only decoupling is the bank gates (about 2 pF on each "
        "reference). With that drive vrefp - vrefn moved by up to "
        f"{span(reference_moves, 'mV', 1)} during the evaluate half of a cycle (ref_disturbance_mv of the codes "
        "runs).")
    add("- Input. The results assume the loop filter drives vinp and vinn through 200 ohm each, at 0.75 V "
        "common mode, and the thresholds and codes above were measured with that drive.")
    add("- Clock. Drive clk with a 0 to vdd square wave of 50 % duty (the benches use 80 ps edges through "
        "100 ohm). The high phase is the decision time and the low phase the reset, so both must stay near "
        "2.5 ns. At 300 MS/s the macro failed at the slow corners (codes_300 above).")
    add(f"- Latency. A decision starts at the rising edge of clk, and therm_NN is valid after the delay in the "
        f"results table. The code is captured on the falling edge of clk, 2.5 ns after the rising edge, and "
        f"the code pins were valid {span(code_valid, 'ns')} after the rising edge (code_valid_ns of the codes "
        f"runs, worst {worst_valid:.2f} ns against a 3.5 ns budget). The code then holds until the next "
        "falling edge, 7.5 ns after the rising edge. The quantizer therefore adds half a clock cycle of latency, which "
        "the loop's excess loop delay compensation must expect (doc/loop.md).")
    add(f"- Code timing. You can take the code pins into the loop DAC directly, or register them on the next "
        f"rising edge of clk. The register then has {5 - worst_valid:.2f} ns of setup at the worst corner above, "
        "and the loop sees a further half cycle of delay.")
    add("- Trim pins. The trim pins are static levels. Apply the trim words before conversion starts and "
        "allow a few cycles for the trim fingers to settle after any change.")
    add("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="sign-off run folder, for example build/signoff/nakedflash")
    parser.add_argument("--commit", help="commit of the run, needed when the run folder records none")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params_tt.txt",
                        help="model parameter file of the delay curve")
    parser.add_argument("--without-model", action="store_true", help="draw the delay plot without the model curve")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    start = time.process_time()

    try:
        commit = run_commit(arguments.folder, arguments.commit)
        progress(f"run folder {arguments.folder}, commit {commit}")
        params = None if arguments.without_model else arguments.params
        if params is not None and not params.is_file():
            raise DatasheetError(f"{params}: no such file (give --params, or --without-model to leave the model out)")
        command = "python3 scripts/datasheet.py " + " ".join(sys.argv[1:])
        generate(arguments.folder, commit, arguments.out, params, command)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"cpu_s = {time.process_time() - start:.6g}", flush=True)


if __name__ == "__main__":
    main()
