"""Writes the datasheet and its plots from the last sign-off run."""

import argparse
import csv
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

from .model import CYCLES as MODEL_CYCLES
from .tester import (CLOCK_HZ, FULL_SCALE, GAIN_PAIR_PF, TESTER_TEMP, TESTER_VDD, ReadError, gain_check, limits,
                     netlist_of, number, offset_trim, read_config, read_figures, read_report, read_values, run_folder,
                     word)

PINS = {
    "vdd": ("supply", "Supply"),
    "vss": ("supply", "Ground"),
    "vref": ("input", "Reference voltage. It supplies the charge that the sensor capacitors deliver"),
    "clk": ("input", "Modulator clock. Each half period is one phase of the switched-capacitor loop"),
    "rst": ("input", "Reset, active high. It holds both integrators at the centre of their swing and y at 0"),
    "test": ("input", "Test mode, active high. It connects an on-chip pair in place of s1, s2 and sc"),
    "tsel": ("input", "Test pair select: low for the equal pair, high for the gain pair"),
    "s1": ("analog", "Driven plate of sensor capacitor C1"),
    "s2": ("analog", "Driven plate of sensor capacitor C2"),
    "sc": ("analog", "Common plate of the sensor, held at virtual ground by the first integrator"),
    "y": ("output", "Bit stream, one decision per clock cycle, of mean C2/(C1+C2)"),
}
DECIMATOR_PINS = {
    "clk": ("input", "Modulator clock"),
    "rst_n": ("input", "Reset, active low"),
    "y": ("input", "Bit stream of the modulator"),
    "test": ("input", "Test mode, synchronised by two flip-flops"),
    "tsel": ("input", "Test pair select, synchronised by two flip-flops"),
    "dout[18:0]": ("output", f"Word, {FULL_SCALE:,} times the mean of y over its window (unsigned)"),
    "valid": ("output", "Marks each new word. Low for two windows after reset and after a change of test or tsel"),
}
SENSOR = [("Sensor capacitors C1 and C2", "5 pF +-20 % each"), ("Cable on each of s1, s2 and sc", "10 pF"),
          ("Ratio C2/(C1+C2)", "0.4 to 0.6")]
SOURCE_WORDS = {"transistors", "transistors, extracted", "transistors with the extracted core",
                "transistors, mismatch", "model", "rtl", "rtl in icarus", "routed decimator"}
OTHER_SOURCES = {"model": "model", "logic_bench": "RTL", "logic_flow": "routed decimator"}
MODEL_FIGURES = [("ratio_error_raw_pct", "Ratio error before trim, worst over 0.4 to 0.6", "%FS"),
                 ("ratio_error_trim_pct", "Ratio error after trim, worst over 0.4 to 0.6", "%FS"),
                 ("trim_pct", "Offset trim read in test mode", "%FS"),
                 ("test_pair_3sigma_pct", "Ratio of the equal test pair, 3 sigma", "%FS"),
                 ("pattern_040_diff_pct", "Model less transistors, pattern at ratio 0.40 (pattern_tester)", "%FS"),
                 ("pattern_060_diff_pct", "Model less transistors, pattern at ratio 0.60 (pattern_tester)", "%FS"),
                 ("test_pair_diff_pct", "Model less transistors, equal test pair (pattern_tester)", "%FS"),
                 ("vo1_min", "Vo1, lowest over the ratio grid", "V"),
                 ("vo1_max", "Vo1, highest over the ratio grid", "V"),
                 ("vo1_flags", "Cycles with Vo1 beyond the linear range", ""),
                 ("vo2_flags", "Cycles with Vo2 beyond the linear range", "")]
RATIO_COLUMNS = ["ratio", "csum_pf", "error_raw_pct", "error_trim_pct"]
PLOT_BYTES = 60_000
NOT_MEASURED = "not measured"


# inputs

def read_columns(path, count):
    """The scale and the traces of a file that ngspice's wrdata wrote, with count traces."""
    path = Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise ReadError(f"{path}: cut short, its last line has no end")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or any(len(fields) != 2 * count for fields in lines):
        raise ReadError(f"{path}: not two or more lines of {2 * count} columns")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines])
    except ValueError:
        raise ReadError(f"{path}: a field that is not a number") from None
    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]) or np.any(np.diff(scale) <= 0) or not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: the scale columns differ, do not rise, or a value is not finite")
    return scale, [table[:, 2 * index + 1] for index in range(count)]


def read_ratio_error(path):
    """{column: array} of a model run's ratio_error.csv."""
    path = Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise ReadError(f"{path}: cut short, its last line has no end")
    lines = list(csv.reader(text.splitlines()))
    if not lines or [name.strip() for name in lines[0]] != RATIO_COLUMNS:
        raise ReadError(f"{path}: the header is not {','.join(RATIO_COLUMNS)}")
    if len(lines) < 3 or any(len(fields) != len(RATIO_COLUMNS) for fields in lines[1:]):
        raise ReadError(f"{path}: not two or more lines of {len(RATIO_COLUMNS)} columns")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ReadError(f"{path}: a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path}: a value that is not finite")
    return dict(zip(RATIO_COLUMNS, table.T))


def pins_of(path, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text())
    if not match:
        raise ReadError(f"{path}: no subcircuit {cell}")
    return match[1].split()


def module_ports(path):
    match = re.search(r"(?s)\bmodule\s+\w+\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", Path(path).read_text())
    if not match:
        raise ReadError(f"{path}: no module header")
    ports = []
    for declaration in match[1].split(","):
        words = re.sub(r"\b(input|output|inout|logic|wire|reg)\b", " ", declaration).split()
        width = "".join(word for word in words if word.startswith("["))
        name = [word for word in words if not word.startswith("[")][-1]
        ports.append(name + width)
    return ports


class Run:
    """The folders of one sign-off run, read as they are asked for."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.spec / "values.csv")
        self._figures = {}

    def figures(self, bench, corner):
        if (bench, corner) not in self._figures:
            folder = run_folder(self.spec, bench, corner)
            self._figures[bench, corner] = read_figures(folder) if folder.is_dir() else None
        return self._figures[bench, corner]

    def figure(self, bench, corner, name):
        """A printed figure, or None where the bench did not run there or did not print it as a number."""
        figures = self.figures(bench, corner)
        value = None if figures is None else figures.get(name)
        return value if value is not None and math.isfinite(value) else None

    def source(self, bench, figure=""):
        if bench in OTHER_SOURCES:
            return OTHER_SOURCES[bench]
        if figure in ("count_model", "count_diff") or figure.endswith("_diff_pct"):
            return f"model and {self.source(bench)}"
        folders = sorted(path for path in (self.spec / bench).glob("*") if path.is_dir())
        netlists = {netlist_of(path) for path in folders} - {None}
        if not netlists:
            return "not run"
        if len(netlists) > 1:
            raise ReadError(f"{self.spec / bench}: runs on different netlists ({', '.join(sorted(netlists))})")
        return netlists.pop()


def show(value, unit=""):
    if value is None:
        return NOT_MEASURED
    return f"{number(value)} {unit}".strip()


def status_of(report, rows):
    """{row: (status, what the report says of it)} from the items and notes of the report's spec check."""
    check = report["checks"].get("spec")
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise ReadError("report.json: no spec check with items")
    found = {}
    for item in check["items"]:
        if item.get("name") in rows:
            word = {"pass": "met", "fail": "not met", "error": NOT_MEASURED}.get(item.get("status"), item.get("status"))
            said = item.get("text", "") + (f" (open: {item['pending']})" if "pending" in item else "")
            found[item["name"]] = (word + " (open)" * ("pending" in item), said)
    for note in check.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+): (.*)", note)
        if match and match[1] in rows:
            word = match[2].replace(" on the schematic", "").replace("missed", "not met")
            found[match[1]] = (f"{word} (stretch)", match[3])
    return found


def verdict_line(report):
    checks = report["checks"]
    named = {state: [name for name, check in checks.items() if check.get("status") in states]
             for state, states in (("passed", ("pass",)), ("failed", ("fail", "error")), ("open", ("open",)),
                                   ("not applicable", ("n/a",)))}
    parts = [f"{len(named['passed'])} passed"] + [f"{state}: {', '.join(names)}" for state, names in named.items()
                                                   if names and state != "passed"]
    if report.get("not_run"):
        parts.append(f"not run: {', '.join(report['not_run'])}")
    signed = "" if report["verdict"] == "PASS" else " (not signed off)"
    return f"SIGNOFF {report['verdict']} {report.get('name', '')}{signed}: {'; '.join(parts)}"


def inputs_sentence(report, changed):
    if not report.get("inputs"):
        return "The report lists no inputs, so the run cannot be compared with this tree. "
    if not changed:
        return "Every input of that run is unchanged in this tree. "
    shown = ", ".join(changed[:6]) + ", ..." * (len(changed) > 6)
    return f"{len(changed)} of the run's {len(report['inputs'])} inputs have changed since it ran ({shown}). "


def changed_inputs(report, root):
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# characteristics

def applies(row, corners, values):
    if "corners" in row:
        return row["corners"]
    if row.get("samples"):
        return sorted({where.split()[0] for name, where in values if name == row["name"]}) or ["tt"]
    return list(corners)


def cell(row, corner, values):
    found = sorted(value for (name, where), (value, _, _) in values.items()
                   if name == row["name"] and where.split()[0] == corner)
    if not found:
        return NOT_MEASURED
    if len(found) == 1:
        return number(found[0])
    return f"{number(found[0])} to {number(found[-1])} ({len(found)} samples)"


def description(row):
    about = row.get("about", row["name"])
    head, _, rest = about.partition(": ")
    text = rest if rest and head.lower() in SOURCE_WORDS else about
    first = text.split()[0]
    return text if len(first) == 1 or re.search(r"[\d\[]", first) else text[0].upper() + text[1:]


def characteristics(run, rows, corners):
    for name, where in run.values:
        if name not in rows:
            raise ReadError(f"values.csv holds row {name}, which the configuration does not have")
        if where.split()[0] not in corners:
            raise ReadError(f"values.csv holds row {name} at {where}, which is no corner of the configuration")
    statuses = status_of(run.report, rows)
    for item in run.report["checks"]["spec"]["items"]:
        if item.get("name") in rows and item.get("status") in ("pass", "fail") and \
                not any(name == item["name"] for name, _ in run.values):
            raise ReadError(f"report.json judged row {item['name']}, but values.csv holds no value of it")

    lines = ["| Characteristic | Limit | Unit | " + " | ".join(corners) + " | Source | Status |",
             "|---" * (len(corners) + 5) + "|"]
    fewer, missing = [], []
    for name, row in rows.items():
        bench, _, figure = row["figure"].partition(".")
        held = applies(row, corners, run.values)
        cells = [cell(row, corner, run.values) if corner in held else "n/a" for corner in corners]
        limit = limits(row) + " (stretch)" * bool(row.get("stretch"))
        if row.get("samples"):
            limit += f", {row['samples']} samples"
        status, said = statuses.get(name, ("not in the report", "the report does not name this row"))
        lines.append(f"| {description(row)} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) +
                     f" | {run.source(bench, figure)} | {status} |")
        if len(held) < len(corners):
            fewer.append(f"{name} ({row.get('reason', 'mismatch samples at ' + ', '.join(held))})")
        if NOT_MEASURED in cells:
            missing.append(f"{name}: {said}")
    return lines, fewer, missing


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "lines.linewidth": 1.0, "figure.dpi": 100})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot().close(figure)
    if Path(path).stat().st_size > PLOT_BYTES:
        raise ReadError(f"{path}: {Path(path).stat().st_size} bytes, more than {PLOT_BYTES}")


def worst(ratios, errors):
    """The error of largest magnitude at each ratio."""
    grid = np.unique(ratios)
    picked = []
    for ratio in grid:
        chosen = errors[ratios == ratio]
        picked.append(chosen[np.argmax(np.abs(chosen))])
    return grid, np.array(picked)


def plot_ratio_error(curves, bounds, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharex=True)
    for panel, column, title in ((axes[0], "error_raw_pct", "before trim"), (axes[1], "error_trim_pct", "after trim")):
        for corner, table in curves.items():
            panel.plot(*worst(table["ratio"], table[column]), label=corner)
        if bounds.get(column):
            for level in bounds[column]:
                panel.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
        panel.set_title(f"ratio error {title}")
        panel.set_xlabel("C2/(C1+C2)")
        panel.set_ylabel("% of full scale")
        panel.grid(True, linewidth=0.3)
    axes[1].legend(loc="best", fontsize=7)
    save(figure, path)


def plot_loop(frequency, magnitude, phase, crossover_mhz, margin_deg, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    if crossover_mhz is not None and margin_deg is not None:
        top.set_title(f"crossover {crossover_mhz:.3g} MHz, phase margin {margin_deg:.3g} deg")
        for axes in (top, bottom):
            axes.axvline(crossover_mhz * 1e6, color="0.4", linestyle="--", linewidth=0.8)
    top.semilogx(frequency, magnitude)
    top.axhline(0, color="0.4", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def plot_step(time, o1, starts, finals, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8))
    shown = (time > min(starts.values()) - 1.5e-6) & (time < max(starts.values()) + 1.5e-6)
    left.plot(time[shown] * 1e6, o1[shown])
    left.set_xlabel("time (us)")
    left.set_ylabel("o1 (V)")
    for kind, start in starts.items():
        after = (time >= start) & (time <= start + 0.95e-6)
        steps = np.abs(finals[kind] - o1[time <= start][-1])
        error = np.abs(o1[after] - finals[kind]) / steps
        right.semilogy((time[after] - start) * 1e6, np.maximum(error, 1e-6), label=f"y[n-1], y[n] = {kind[0]}, {kind[1]}")
        left.annotate(kind, (start * 1e6, finals[kind]), fontsize=7)
    right.axhline(5e-4, color="0.4", linestyle="--", linewidth=0.8)
    right.set_xlabel("time after phase 2 rises (us)")
    right.set_ylabel("|o1 - final| / step")
    right.legend(loc="upper right", fontsize=6)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_bias(time, current, supply, settled_us, path):
    plt = pyplot()
    figure, left = plt.subplots(figsize=(6, 2.8))
    if settled_us is not None:
        left.axvline(settled_us, color="0.4", linestyle=":", linewidth=0.8)
        left.set_title(f"within 5 % of the final current from {settled_us:.3g} us")
    left.plot(time * 1e6, current * 1e6, label="ib1")
    left.set_xlabel("time (us)")
    left.set_ylabel("ib1 (uA)")
    right = left.twinx()
    right.plot(time * 1e6, supply, color="0.5", linestyle="--", label="vdd")
    right.set_ylabel("vdd (V)")
    left.grid(True, linewidth=0.3)
    figure.legend(loc="center right", bbox_to_anchor=(0.88, 0.5), fontsize=7)
    save(figure, path)


def plots(run, rows, corners, doc):
    """{plot: (its file, a note)}, or (None, the reason) for a plot that cannot be made, which leaves no old file."""
    made = {}

    def attempt(name, make):
        path = Path(doc) / f"{name}.png"
        path.unlink(missing_ok=True)
        made[name] = make(path)

    def ratio_error(path):
        curves = {corner: read_ratio_error(run_folder(run.spec, "model", corner) / "ratio_error.csv")
                  for corner in corners if (run_folder(run.spec, "model", corner) / "ratio_error.csv").is_file()}
        if not curves:
            return None, "no model run left a ratio_error.csv"
        bounds = {column: [rows[name].get(side) for side in ("min", "max") if rows.get(name, {}).get(side) is not None]
                  for column, name in (("error_raw_pct", "ratio_error_untrimmed"), ("error_trim_pct", "ratio_error"))}
        plot_ratio_error(curves, bounds, path)
        lacking = [corner for corner in corners if corner not in curves]
        return path, f"No model run at {', '.join(lacking)} left its data, so the plot lacks them." if lacking else ""

    def loop(path):
        data = run_folder(run.spec, "ota1_loop", "tt") / "ota1_loop_gain.txt"
        if not data.is_file():
            return None, "the tt run of ota1_loop left no ota1_loop_gain.txt"
        frequency, (magnitude, phase) = read_columns(data, 2)
        plot_loop(frequency, magnitude, phase, run.figure("ota1_loop", "tt", "ugf_mhz"),
                  run.figure("ota1_loop", "tt", "pm_transfer_deg"), path)
        return path, ""

    def step(path):
        data = run_folder(run.spec, "integ1_step", "tt") / "integ1_step_wave.txt"
        if not data.is_file():
            return None, "the tt run of integ1_step left no integ1_step_wave.txt"
        time, (o1,) = read_columns(data, 1)
        kinds = ("01", "11", "10", "00")
        starts = {kind: run.figure("integ1_step", "tt", f"start_{kind}") for kind in kinds}
        finals = {kind: run.figure("integ1_step", "tt", f"final_{kind}") for kind in kinds}
        if None in starts.values() or None in finals.values():
            raise ReadError("integ1_step at tt: its log lacks a start_ or final_ figure of a kind of step")
        plot_step(time, o1, starts, finals, path)
        return path, ""

    def bias(path):
        data = run_folder(run.spec, "bias_startup", "tt") / "bias_startup_wave.txt"
        if not data.is_file():
            return None, "the tt run of bias_startup left no bias_startup_wave.txt"
        time, (current, supply) = read_columns(data, 2)
        plot_bias(time, current, supply, run.figure("bias_startup", "tt", "t95_us"), path)
        return path, ""

    for name, make in (("ratio_error", ratio_error), ("ota1_loop", loop), ("integ1_step", step),
                       ("bias_startup", bias)):
        attempt(name, make)
    return made


# document

def table(header, lines):
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"] + ["| " + " | ".join(line) + " |" for line in lines]


def datasheet(folder, config, doc, command, root="."):
    run = Run(folder)
    rows, corners = read_config(config)
    if run.report.get("name") != Path(config).stem:
        raise ReadError(f"{folder}/report.json is the report of {run.report.get('name')}, not of {config}")
    lines_of_rows, fewer, missing = characteristics(run, rows, corners)
    changed = changed_inputs(run.report, root)
    pins = pins_of(Path(root) / "circuits/moorc.spice", "moorc")
    if set(pins) != set(PINS):
        raise ReadError(f"circuits/moorc.spice: the pins of moorc are {' '.join(pins)}, the datasheet knows {' '.join(PINS)}")
    supplies = sorted(corner["vdd"] for corner in corners.values())
    temperatures = sorted(corner["temp"] for corner in corners.values())
    references = {corner.get("params", {}).get("vref") for corner in corners.values()}
    if len(references) != 1 or None in references:
        raise ReadError(f"{config}: the corners do not share one vref")
    vref = references.pop()
    c1, c2 = GAIN_PAIR_PF
    made = plots(run, rows, corners, doc)

    text = [
        "# Moorc datasheet",
        "",
        "Moorc is a ratiometric capacitance-to-digital readout IP in SKY130 for a differential capacitive pressure "
        "cell. A single-ended second-order switched-capacitor delta-sigma modulator uses the cell's two capacitors, "
        "C1 and C2, both as its sampling capacitors and as the feedback DAC of its first integrator, so the mean of its "
        "bit stream y is C2/(C1+C2) by charge balance alone. The first integrator uses improved correlated double "
        "sampling: two hold capacitors store the OTA input separately for each decision, which cancels the offset "
        "and most of the finite-gain error on the sensor's common plate. A sinc2 decimator (ratio 512) turns y into "
        "19-bit words, and on-chip test pairs let a tester read the offset and the gain without pressure.",
        "",
        f"This datasheet is generated by `{command}` (`python3 -m moorc.datasheet`) from the sign-off run in "
        f"{Path(folder).as_posix()}, whose verdict is `{verdict_line(run.report)}`. "
        + inputs_sentence(run.report, changed)
        + "Every leaf (both integrators with their OTAs, the test pairs, the comparator, the clock generator and the "
        "bias) is drawn, and every bench on transistors simulates the extraction of each leaf that it holds. The top "
        "level that joins the leaves is a netlist with estimated wire loads on its routes. Each figure names where it "
        "comes from: the extracted leaves of its bench, the real-number model of the loop, the RTL or the routed "
        f"decimator. A figure that the run did not produce is written as \"{NOT_MEASURED}\".",
        "",
        "## Pins",
        "",
        *table(["Pin", "Direction", "Function"], [[f"`{pin}`", *PINS[pin]] for pin in pins]),
        "",
    ]
    decimator = Path(root) / "rtl/sinc2.sv"
    if decimator.is_file():
        ports = module_ports(decimator)
        if set(ports) != set(DECIMATOR_PINS):
            raise ReadError(f"{decimator}: ports {' '.join(ports)}, the datasheet knows {' '.join(DECIMATOR_PINS)}")
        text += ["The sinc2 decimator is a separate logic block (rtl/sinc2.sv) on the same clock.", "",
                 *table(["Pin", "Direction", "Function"], [[f"`{pin}`", *DECIMATOR_PINS[pin]] for pin in ports]), ""]
    else:
        text += ["The sinc2 decimator (rtl/sinc2.sv) is not in this tree, so its pins are not listed.", ""]

    text += [
        "## Operating conditions",
        "",
        *table(["Condition", "Range"], [
            ["Supply (vdd)", f"{supplies[0]:g} to {supplies[-1]:g} V"],
            ["Temperature", f"{temperatures[0]:g} to {temperatures[-1]:g} C"],
            ["Reference (vref)", f"{vref:g} V"],
            ["Clock (clk)", f"{CLOCK_HZ / 1e3:g} kHz"],
            *[list(pair) for pair in SENSOR]]),
        "",
        "The sign-off runs every bench at these corners:",
        "",
        *table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
               [[name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                 corner.get("res", "typical")] for name, corner in corners.items()]),
        "",
        "## Characteristics",
        "",
        "Each row is a limit of the specification or of the design, judged by the sign-off at the corners shown. "
        "Status is the sign-off's judgement of the row. A row marked open stands on the list of open items.",
        "",
        *lines_of_rows,
        "",
    ]
    if fewer:
        text += ["Rows held at fewer corners (n/a elsewhere): " + "; ".join(fewer) + ".", ""]
    if missing:
        text += [f"Rows {NOT_MEASURED} at a corner where they apply, with what the sign-off report says of each:", "",
                 *[f"- {line}" for line in missing], ""]

    text += ["## Supply and reference current", "",
             "The whole runs count 256 cycles after a 10 us supply ramp and 20 us of reset, with the sensor at a "
             "ratio of 0.45 (5.5 pF and 4.5 pF) and 10 pF of cable on each pin, and in test mode with the equal pair. "
             "The currents are the means over those cycles, from the transient.", ""]
    whole = []
    for corner in corners:
        low, high = run.figure("modulator", corner, "vo1_min"), run.figure("modulator", corner, "vo1_max")
        whole.append([corner, show(run.figure("modulator", corner, "count")),
                      show(run.figure("testmode", corner, "count")),
                      show(run.figure("modulator", corner, "idd_ua"), "uA"),
                      show(run.figure("modulator", corner, "iref_ua"), "uA"),
                      show(run.figure("testmode", corner, "idd_ua"), "uA"),
                      show(run.figure("testmode", corner, "iref_ua"), "uA"),
                      NOT_MEASURED if None in (low, high) else f"{number(low)} to {number(high)} V"])
    text += table(["Corner", "Count", "Count, test mode", "Supply current", "Current from vref",
                   "Supply current, test mode", "Current from vref, test mode", "Vo1 range"], whole)
    text += ["", f"Benches modulator and testmode, {run.source('modulator')}.", ""]

    text += ["## Test mode", "",
             "TEST high disconnects s1, s2 and sc and connects one of two common-centroid MIM pairs: the equal pair "
             f"(5 pF and 5 pF) with TSEL low, and the gain pair (C1 {c1:g} pF, C2 {c2:g} pF) with TSEL high. A tester "
             f"reads both at {TESTER_VDD:g} V and {TESTER_TEMP:g} C, stores the equal pair's word less "
             f"{FULL_SCALE // 2:,} as the offset trim, and checks the gain pair's word less the trim against "
             f"{FULL_SCALE:,} x {c2:g}/{c1 + c2:g}. The tester procedure gives the sequence and the limits.", ""]
    tested = []
    gain_corners = applies(rows["count_gain_pair"], corners, run.values) if "count_gain_pair" in rows else list(corners)
    for corner in corners:
        equal = run.figure("model", corner, "word_equal")
        gain = run.figure("model", corner, "word_gain")
        trim = offset_trim(equal) if equal is not None else None
        check = gain_check(gain, trim[0]) if trim and gain is not None else None
        tested.append([corner, show(run.figure("testmode", corner, "count")),
                       show(run.figure("testmode_gain", corner, "count")) if corner in gain_corners else "n/a",
                       NOT_MEASURED if equal is None else word(equal),
                       NOT_MEASURED if trim is None else f"{trim[0]:.1f} ({number(trim[1])} %FS)",
                       NOT_MEASURED if gain is None else word(gain),
                       NOT_MEASURED if check is None else f"{check[1]:.1f} ({number(check[2])} %FS)"])
    text += table(["Corner", "Count, equal pair", "Count, gain pair", "Word, equal pair", "Offset trim",
                   "Word, gain pair", "Gain error after trim"], tested)
    counted = run.source("testmode")
    text += ["", (f"The counts are from transistors ({counted})" if counted != "not run" else
                  "The test-mode benches did not run, so there are no counts") +
             f", and the gain pair is run at {', '.join(gain_corners)} alone. "
             f"The words are the model's, the mean of the valid words in the first {MODEL_CYCLES:,} cycles after reset "
             "through the sinc2 decimator, read at "
             f"{TESTER_VDD:g} V and {TESTER_TEMP:g} C with the process of each corner.", ""]

    text += ["## Model", "",
             "The real-number model takes its parameters from block simulations at each corner and runs the loop "
             "with the sinc2 decimator over ratios 0.4 to 0.6. The trim is read from the model's test mode at "
             f"{TESTER_VDD:g} V and {TESTER_TEMP:g} C and applied at the corner's own supply and temperature.", ""]
    text += table(["Figure", "Unit", *corners],
                  [[label, unit, *[show(run.figure("pattern_tester" if name.endswith("_diff_pct") else "model",
                                                   corner, name)) for corner in corners]]
                   for name, label, unit in MODEL_FIGURES])
    text += [""]

    titles = {"ratio_error": "ratio error", "ota1_loop": "first integrator loop gain",
              "integ1_step": "first integrator settling", "bias_startup": "bias start-up"}
    captions = {"ratio_error": "Ratio error against ratio at each corner, before and after the trim (bench model). "
                               "At each ratio the error of largest magnitude over C1+C2 is drawn, and the dashed "
                               "lines are the specification's limits.",
                "ota1_loop": "Loop gain of the first integrator in phase 2, broken at the OTA output (bench "
                             f"ota1_loop at tt, {run.source('ota1_loop')}).",
                "integ1_step": "Settling of the first integrator for the four kinds of step, with 6 pF on each "
                               f"sensor plate (bench integ1_step at tt, {run.source('integ1_step')}). The dashed "
                               "line is 0.05 % of the step.",
                "bias_startup": "Bias current into the first OTA from the start of a 10 us supply ramp (bench "
                                f"bias_startup at tt, {run.source('bias_startup')})."}
    text += ["## Plots", ""]
    for name, (path, note) in made.items():
        if path is None:
            text += [f"The plot of the {titles[name]} is missing: {note}.", ""]
        else:
            text += [f"![{titles[name]}]({path.name})", "", captions[name] + (f" {note}" if note else ""), ""]
    layout = Path(doc) / "integ1_layout.png"
    if layout.is_file():
        text += [f"![integ1 layout]({layout.name})", "", "The drawn first integrator with its OTA "
                 "(`make doc/integ1_layout.png`).", ""]
    else:
        text += ["The layout picture is missing: `make doc/integ1_layout.png` makes it.", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.datasheet", description=__doc__)
    parser.add_argument("run", help="the output folder of signoff run (report.json and spec/)")
    parser.add_argument("--config", default="signoff/moorc.toml")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet and its plots")
    parser.add_argument("--command", default="make datasheet", help="the command that writes the datasheet, for the page")
    args = parser.parse_args(argv)
    try:
        text = datasheet(args.run, args.config, args.doc, args.command)
    except (ReadError, OSError) as error:
        sys.exit(f"moorc.datasheet: {error}")
    path = Path(args.doc) / "datasheet.md"
    path.write_text(text)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
