"""Writes the tester procedure from a test-mode run at the tester's conditions."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

FULL_SCALE = 512 * 512
CLOCK_HZ = 500e3
WINDOW = 512
BLANKED_WINDOWS = 2
CONVERSION_WINDOWS = 128
# the decimator leaves reset on the second rising clk edge after rst_n rises
RESET_EDGES = 2
COUNT_CYCLES = 256
GAIN_PAIR_PF = (5.0, 4.5)
TESTER_VDD, TESTER_TEMP = 1.8, 27

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}


class ReadError(Exception):
    """An input that is missing, cut short or not what it claims to be."""


# run results

def read_values(path):
    """{(row, where): (value, unit, netlist)} of a values.csv that signoff wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadError(f"{path}: {error.strerror}") from None
    if not text:
        raise ReadError(f"{path}: empty")
    if not text.endswith("\n"):
        raise ReadError(f"{path}: cut short, its last line has no end")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != COLUMNS:
        raise ReadError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS) or not all(fields[:2]):
            raise ReadError(f"{path}, line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
        row, where, value, unit, netlist = fields
        if not NUMBER.fullmatch(value.strip()) or not math.isfinite(float(value)):
            raise ReadError(f"{path}, line {number}: value {value!r} of row {row} is not a number")
        if (row, where) in values:
            raise ReadError(f"{path}, line {number}: row {row} at {where} appears twice")
        values[row, where] = (float(value), unit, netlist)
    return values


def run_folder(spec, bench, where):
    return Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where)


def read_figures(folder):
    """{name: value} of the lines 'name = number' in a run's log. A name whose value is no number maps to nan."""
    folder = Path(folder)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise ReadError(f"{folder}: no command.log or run.log")
    figures = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            word = match[2].rstrip(",")
            figures[match[1].lower()] = float(word) if NUMBER.fullmatch(word) else math.nan
    return figures


def need(figures, name, where):
    if name not in figures:
        raise ReadError(f"{where}: no figure {name}")
    if not math.isfinite(figures[name]):
        raise ReadError(f"{where}: figure {name} is not a number")
    return figures[name]


def need_value(values, row, where, path):
    if (row, where) not in values:
        raise ReadError(f"{path}: no value of row {row} at {where}")
    return values[row, where][0]


def netlist_of(folder):
    """How a run simulated the circuit, from the cells that signoff gave it."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return None
    text = cells.read_text(errors="replace")
    extracted = sorted(set(re.findall(r"(?m)^\* (\w+), extracted\b", text)))
    # the kit's standard cells are the benches' loads, not leaves of the design
    schematic = sorted(name for name in set(re.findall(r"(?m)^\* (\w+)\s*$", text)) - set(extracted)
                       if not name.startswith("sky130_fd_sc_"))
    if not extracted:
        return "schematic"
    named = "leaves" if len(extracted) > 2 else " and ".join(extracted)
    return f"extracted {named}" + (f", schematic {' and '.join(schematic)}" if schematic else "")


def read_report(path):
    """The verdict and checks of a report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReadError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReadError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS or not isinstance(report.get("checks"), dict):
        raise ReadError(f"{path}: no verdict or checks")
    return report


# configuration

def read_config(path):
    """Rows by name and corners by name of a configuration and the files it includes."""
    rows, corners, seen = {}, {}, []
    waiting = [Path(path)]
    while waiting:
        file = waiting.pop(0)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise ReadError(f"{file}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise ReadError(f"{file}: {error}") from None
        seen.append(file)
        included = data.get("include", [])
        waiting += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    if not rows or not corners:
        raise ReadError(f"{', '.join(map(str, seen))}: no [[spec]] rows or no [[corner]]")
    return rows, corners


def limits(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ReadError(f"row {row['name']} has no limit")


def judged(row):
    return f"at {', '.join(row['corners'])}" if "corners" in row else "at every corner"


def need_row(rows, name, *keys):
    if name not in rows or any(key not in rows[name] for key in keys):
        raise ReadError(f"the configuration has no row {name} with {' and '.join(keys)}")
    return rows[name]


# trim and gain check

def offset_trim(word_equal):
    """The trim in counts and in % of full scale: the equal pair's word less half scale."""
    counts = word_equal - FULL_SCALE / 2
    return counts, 100 * counts / FULL_SCALE


def gain_check(word_gain, trim_counts, pair=GAIN_PAIR_PF):
    """The gain pair's ideal word, and its word less the trim and the ideal, in counts and in % of full scale."""
    c1, c2 = pair
    ideal = FULL_SCALE * c2 / (c1 + c2)
    error = word_gain - trim_counts - ideal
    return ideal, error, 100 * error / FULL_SCALE


def counts_of(percent):
    """The largest whole number of counts within a share of full scale."""
    return math.floor(FULL_SCALE * abs(percent) / 100 + 1e-9)


def number(value, digits=4):
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.{digits}e}"


def word(value):
    return f"{value:,.0f}" if value == round(value) else f"{value:,.1f}"


# procedure

def procedure(spec, config, command, corner="tt"):
    rows, corners = read_config(config)
    if corner not in corners:
        raise ReadError(f"{config}: no corner {corner}")
    conditions = corners[corner]
    if (conditions.get("vdd"), conditions.get("temp")) != (TESTER_VDD, TESTER_TEMP):
        raise ReadError(f"corner {corner} is not at the tester's {TESTER_VDD} V and {TESTER_TEMP} C")
    vref = conditions.get("params", {}).get("vref")
    if vref is None:
        raise ReadError(f"corner {corner} sets no vref")

    values_path = Path(spec) / "values.csv"
    values = read_values(values_path)
    count_equal = need_value(values, "count_test", corner, values_path)
    count_gain = need_value(values, "count_gain_pair", corner, values_path)

    folders = {bench: run_folder(spec, bench, corner) for bench in ("testmode", "testmode_gain", "model")}
    figures = {bench: read_figures(folder) for bench, folder in folders.items()}
    supply = need(figures["testmode"], "idd_ua", folders["testmode"])
    supply_gain = need(figures["testmode_gain"], "idd_ua", folders["testmode_gain"])
    word_equal = need(figures["model"], "word_equal", folders["model"])
    word_gain = need(figures["model"], "word_gain", folders["model"])
    pair_sigma = need(figures["model"], "test_pair_3sigma_pct", folders["model"])
    netlists = {}
    for bench in ("testmode", "testmode_gain"):
        netlist = netlist_of(folders[bench])
        if netlist is None:
            raise ReadError(f"{folders[bench]}: no cells.spice, so the netlist of the run is unknown")
        netlists[bench] = f"transistors, {netlist}"

    equal_row = need_row(rows, "count_test", "min", "max")
    gain_row = need_row(rows, "count_gain_pair", "min", "max")
    charge_row = need_row(rows, "charge_error", "max")
    ratio_row = need_row(rows, "ratio_error", "max")
    supply_row = need_row(rows, "supply_current", "max")
    trim_limit, gain_limit = charge_row["max"], ratio_row["max"]

    trim_counts, trim_pct = offset_trim(word_equal)
    ideal_gain, gain_error, gain_error_pct = gain_check(word_gain, trim_counts)
    c1, c2 = GAIN_PAIR_PF
    read_windows = CONVERSION_WINDOWS - BLANKED_WINDOWS
    blanked_end = RESET_EDGES + BLANKED_WINDOWS * WINDOW
    conversion_end = RESET_EDGES + CONVERSION_WINDOWS * WINDOW
    where = f"{corner} ({TESTER_VDD:g} V, {TESTER_TEMP:g} C)"
    model = f"model at {corner}"

    lines = [
        "# Tester procedure",
        "",
        "In test mode Moorc reads one of two common-centroid MIM pairs on the chip in place of its sensor, so a "
        "production tester can read the offset and the gain of every part without pressure. TEST high disconnects "
        f"s1, s2 and sc and connects the pair that TSEL selects: the equal pair (5 pF and 5 pF) with TSEL low, the "
        f"gain pair (C1 {c1:g} pF, C2 {c2:g} pF) with TSEL high. The equal pair's word gives the one-point offset "
        "trim that is stored with the part, and the gain pair's word, less that trim, checks the gain.",
        "",
        f"This page is generated by `make testmode`, which runs `{command}` and then `python3 -m moorc.tester` on "
        f"the figures of that run ({Path(spec).as_posix()}). The readings of the bit stream are simulated on "
        "transistors and the decimated words by the real-number model of the loop with the sinc2 decimator.",
        "",
        "## Conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        f"| Supply (vdd) | {TESTER_VDD:g} V |",
        f"| Temperature | {TESTER_TEMP:g} C |",
        f"| Reference (vref) | {vref:g} V |",
        f"| Clock (clk) | {CLOCK_HZ / 1e3:g} kHz |",
        "",
        "The test-mode benches run with the sensor and 10 pF of cable on each of s1, s2 and sc, which test mode "
        "disconnects. A reading with the pins open was not simulated.",
        "",
        "## Sequence",
        "",
        "TEST and TSEL are set before reset and held through each reading. RST of the modulator and rst_n of the "
        f"decimator are asserted together for at least 10 clock cycles and released while clk is low, in phase 2, "
        f"as the benches do. The decimator keeps valid low for the first {BLANKED_WINDOWS} windows of {WINDOW} cycles after "
        "reset, and again after any change of TEST or TSEL, because such a window mixes two ratios. Its words are "
        f"read once a window while valid is high. Cycles are counted from the release of reset, cycle 1 being the first "
        f"rising clk edge after it. The decimator leaves reset on cycle {RESET_EDGES}, so its word boundaries fall on "
        f"cycles {RESET_EDGES + WINDOW:,}, {RESET_EDGES + 2 * WINDOW:,}, {RESET_EDGES + 3 * WINDOW:,} and so on, and "
        f"the first valid word comes on cycle {blanked_end + WINDOW:,}. A full conversion is the first "
        f"{conversion_end:,} cycles after reset ({conversion_end / CLOCK_HZ * 1e3:.1f} ms), of which {read_windows} "
        "windows give words.",
        "",
        "| Step | TEST | TSEL | Reset | Cycles after reset | Action |",
        "|---|---|---|---|---|---|",
        *[row for tsel, pair, average in ((0, "equal", "W_equal"), (1, "gain", "W_gain")) for row in (
            f"| {4 * tsel + 1} | 1 | {tsel} | asserted | | select the {pair} pair |",
            f"| {4 * tsel + 2} | 1 | {tsel} | released | 1 to {COUNT_CYCLES} | count the ones of y |",
            f"| {4 * tsel + 3} | 1 | {tsel} | released | 1 to {blanked_end:,} | discard {BLANKED_WINDOWS} words "
            "(valid low) |",
            f"| {4 * tsel + 4} | 1 | {tsel} | released | {blanked_end + 1:,} to {conversion_end:,} | read "
            f"{read_windows} words and average them ({average}) |")],
        "| 9 | 0 | 0 | asserted | | return to the sensor; the first two windows after this reset are blanked |",
        "",
        "## Trim and gain check",
        "",
        f"A word is {FULL_SCALE:,} times the mean of y, and the mean is C2/(C1+C2). The offset trim is",
        "",
        f"    trim = W_equal - {FULL_SCALE // 2:,} counts, or trim / {FULL_SCALE:,} x 100 in % of full scale,",
        "",
        "and it is stored with the part and subtracted from every word read from the sensor. The gain check compares",
        "",
        f"    W_gain - trim  with  {FULL_SCALE:,} x {c2:g} / {c1 + c2:g} = {ideal_gain:,.1f} counts.",
        "",
        f"The trim carries the mismatch of the equal pair into every reading. The model gives it as {number(pair_sigma)} % "
        f"of full scale (3 sigma, {model}).",
        "",
        "## Readings and limits",
        "",
        "A part is rejected when any reading falls outside its accepted range.",
        "",
        "| Reading | Ideal | Accepted | Simulated | Simulated by |",
        "|---|---|---|---|---|",
        f"| Ones of y in {COUNT_CYCLES} cycles, equal pair | {COUNT_CYCLES / 2:g} | {limits(equal_row)} | "
        f"{number(count_equal)} | testmode at {where}, {netlists['testmode']} |",
        f"| Ones of y in {COUNT_CYCLES} cycles, gain pair | {COUNT_CYCLES * c2 / (c1 + c2):.1f} | {limits(gain_row)} | "
        f"{number(count_gain)} | testmode_gain at {where}, {netlists['testmode_gain']} |",
        f"| W_equal | {FULL_SCALE // 2:,} | | {word(word_equal)} | {model} |",
        f"| Offset trim | 0 | -{counts_of(trim_limit)} to {counts_of(trim_limit)} counts "
        f"(+-{trim_limit:g} %FS) | {trim_counts:.1f} counts ({number(trim_pct)} %FS) | {model} |",
        f"| W_gain | {ideal_gain:,.1f} + trim | | {word(word_gain)} | {model} |",
        f"| W_gain - trim - {ideal_gain:,.1f} | 0 | -{counts_of(gain_limit)} to {counts_of(gain_limit)} counts "
        f"(+-{gain_limit:g} %FS) | {gain_error:.1f} counts ({number(gain_error_pct)} %FS) | {model} |",
        f"| Supply current (vdd), equal pair | | {limits(supply_row)} uA | {number(supply)} uA | testmode at {where}, "
        f"{netlists['testmode']} |",
        f"| Supply current (vdd), gain pair | | {limits(supply_row)} uA | {number(supply_gain)} uA | testmode_gain at "
        f"{where}, {netlists['testmode_gain']} |",
        "",
        "Each accepted range comes from a row that the sign-off holds:",
        "",
        f"- the counts from rows count_test ({limits(equal_row)}, judged {judged(equal_row)} by bench testmode) and "
        f"count_gain_pair ({limits(gain_row)}, judged {judged(gain_row)} by bench testmode_gain), both on "
        "transistors;",
        f"- the trim from row charge_error, +-{trim_limit:g} % of Vref x (C1+C2) per cycle before trim (bench "
        "integ1_charge, transistors, mismatch samples at tt), because a constant charge error per cycle moves the "
        "mean of y by the same share of full scale;",
        f"- the gain check from row ratio_error, +-{gain_limit:g} % of full scale after the trim over ratios 0.4 to "
        f"0.6 (bench model, every corner), because the gain pair's ratio {c2 / (c1 + c2):.4f} lies in that range;",
        f"- the supply current from row supply_current, {limits(supply_row)} uA at {TESTER_VDD:g} V and "
        f"{TESTER_TEMP:g} C (bench modulator, transistors), held here in test mode.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.tester", description=__doc__)
    parser.add_argument("spec", help="the spec folder of the test-mode run (values.csv and one folder a bench)")
    parser.add_argument("--config", default="signoff/moorc.toml")
    parser.add_argument("--command", required=True, help="the signoff command that made the run, for the page")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", default="doc/tester_procedure.md")
    args = parser.parse_args(argv)
    try:
        text = procedure(args.spec, args.config, args.command, args.corner)
    except ReadError as error:
        sys.exit(f"moorc.tester: {error}")
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
