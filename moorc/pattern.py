"""Periodic decision patterns on the first integrator: the ratio error with the tester's trim and the model's check
against the transistors, from one transistor run of the patterns at the corner."""

import argparse
import re
import sys

import numpy as np

from . import model
from .model import ModelError
from .stream import MeasureError

DECK = "tb/integ1_pattern.sp"
TEST_PAIR_DECK = "tb/integ1_charge.sp"
PATTERNS = ("040", "060", "050")
FIGURES = ("test_pair_pct",) + tuple(f"pattern_{name}_pct" for name in PATTERNS)
SPREADS = tuple(f"pattern_{name}_spread_uv" for name in PATTERNS)

# the deck's clock: reset is released before the edge at 31 us, and the last cycle read starts at 135 us
FIRST_EDGE = 31.0
LAST_EDGE = 135.0
PERIOD = 2.0

# the deck moves 2 pF onto either side of a 4:4 pF sensor: (sixfour, foursix) -> (c1, c2)
SENSOR = {(1, 0): (6e-12, 4e-12), (0, 1): (4e-12, 6e-12), (0, 0): (4e-12, 4e-12)}


def pwl(text, source):
    """(time in us, level) points of a PWL source of a deck, a level of {vdd} read as 1."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\s*\((.*?)\)", joined, re.M | re.I)
    if not match:
        raise ModelError(f"{DECK}: no PWL source {source}")
    words = match[1].replace("{vdd}", "1").split()
    if len(words) % 2:
        raise ModelError(f"{DECK}: odd number of values in {source}")
    points = []
    for time, level in zip(words[::2], words[1::2]):
        scale = 1.0 if time.endswith("u") else 1e6
        points.append((float(time.rstrip("u")) * scale, float(level)))
    times, levels = zip(*points)
    if any(np.diff(times) < 0):
        raise ModelError(f"{DECK}: time runs backwards in {source}")
    return np.array(times), np.array(levels)


def script(text):
    """One model line a cycle: decision, test, tsel, c1, c2, with modes read in the middle of phase 1."""
    bits, test, sixfour, foursix = (pwl(text, name) for name in ("vbits", "vtest", "vsixfour", "vfoursix"))
    lines, edges = [], np.arange(FIRST_EDGE, LAST_EDGE + PERIOD / 2, PERIOD)
    for edge in edges:
        decision = int(round(np.interp(edge, *bits)))
        mode = int(round(np.interp(edge + 0.6, *test)))
        sides = (int(round(np.interp(edge + 0.6, *sixfour))), int(round(np.interp(edge + 0.6, *foursix))))
        if sides not in SENSOR:
            raise ModelError(f"{DECK}: both sensor switches closed at {edge:g} us")
        c1, c2 = SENSOR[sides]
        lines.append(f"{decision} {mode} 0 {c1:.6g} {c2:.6g}\n")
    return "".join(lines), edges


def drift(end, windows, ones, zeros):
    """Drift per cycle between two windows of whole periods, as a share of a one step less a zero step."""
    first, second = (np.mean([end[cycle] for cycle in window]) for window in windows)
    up = np.mean([end[cycle] - end[cycle - 2] for cycle in ones])
    down = np.mean([end[cycle] - end[cycle - 2] for cycle in zeros])
    if not up - down:
        raise ModelError("a one step equals a zero step")
    return 100 * (second - first) / len(windows[0]) / (up - down)


def pattern_figures(end):
    """The deck's figures from o1 at the end of phase 2, keyed by the start of each cycle in us."""
    try:
        test_drift = ((end[47] + end[49]) - (end[39] + end[41])) / 2 / 4
        test_steps = (end[41] - end[39]) - (end[39] - end[37])
        found = {"test_pair_pct": 100 * test_drift / test_steps}
        found["pattern_040_pct"] = drift(end, ((67, 69, 71, 73, 75), (77, 79, 81, 83, 85)), (67, 71),
                                         (69, 73, 75))
        found["pattern_060_pct"] = drift(end, ((93, 95, 97, 99, 101), (103, 105, 107, 109, 111)), (93, 97, 99),
                                         (95, 101))
        found["pattern_050_pct"] = drift(end, ((121, 123, 125, 127), (129, 131, 133, 135)), (121, 127),
                                         (123, 125))
    except KeyError as missing:
        raise ModelError(f"no o1 at the end of the cycle from {missing} us") from None
    return found


def read_trace(path, edges):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (len(edges), 5):
        raise ModelError(f"{path}: {rows.shape[0]} cycles of {len(edges)}")
    return {int(round(edge)): row[3] for edge, row in zip(edges, rows)}


def tester_errors(patterns, test_pair):
    """Ratio error of each pattern less the trim of a test pair, in %FS with the model's sign.

    A drift d per cycle, as a share of a one step less a zero step, moves the mean of the decisions by -d in the
    closed loop, so the reading errs by -d, and the trim removes the test pair's -d.
    """
    return {name: -(value - test_pair) for name, value in patterns.items()}


def tester_figures(measured, spreads, test_pair):
    errors = tester_errors({name: measured[f"pattern_{name}_pct"] for name in PATTERNS}, test_pair)
    print(f"test_pair_tester_pct = {test_pair:.6g}")
    print(f"test_pair_pct = {measured['test_pair_pct']:.6g}")
    for name in PATTERNS:
        print(f"ratio_error_tester_{name}_pct = {errors[name]:.6g}")
        print(f"pattern_{name}_trim_pct = {measured[f'pattern_{name}_pct'] - measured['test_pair_pct']:.6g}")
    for name, value in zip(SPREADS, spreads):
        print(f"{name} = {value:.6g}")


def check_figures(measured, header, netlist, folder):
    """The untrimmed drift of each pattern through the model at the corner, beside the transistors'."""
    binary = model.build(folder)
    params, _ = model.characterise(header, netlist, folder / "corner", binary)
    params_file = model.write_params(params, folder / "params_corner.txt")

    text, edges = script((model.ROOT / DECK).read_text())
    (folder / "pattern_script.txt").write_text(text)
    trace = folder / "pattern_trace.txt"
    model.run_model(binary, params_file, cycles=10 * len(edges), test=1,
                    extra=[f"+script={folder / 'pattern_script.txt'}", f"+trace={trace}"])
    predicted = pattern_figures(read_trace(trace, edges))
    for name in FIGURES:
        stem = name.removesuffix("_pct")
        print(f"{stem}_model_pct = {predicted[name]:.6g}")
        print(f"{stem}_transistors_pct = {measured[name]:.6g}")
        print(f"{stem}_diff_pct = {predicted[name] - measured[name]:.6g}")


def run(header, netlist, folder):
    """The equal test pair at the tester's conditions, the patterns at the corner, then the model's check."""
    tester = model.run_deck(TEST_PAIR_DECK, model.tester_header(header, folder / "tester"), netlist,
                            folder / "tester")
    test_pair = model.need(tester, ["charge_error_pct"], f"{TEST_PAIR_DECK} at the tester's conditions")[0]
    found = model.run_deck(DECK, header, netlist, folder / "pattern")
    measured = dict(zip(FIGURES, model.need(found, FIGURES, DECK)))
    spreads = model.need(found, SPREADS, DECK)
    tester_figures(measured, spreads, test_pair)
    check_figures(measured, header, netlist, folder)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m moorc.pattern", description=__doc__).parse_args(argv)
    header, netlist, folder = model.environment()
    try:
        run(header, netlist, folder)
    except (ModelError, MeasureError) as error:
        sys.exit(f"pattern: {error}")


if __name__ == "__main__":
    main()
