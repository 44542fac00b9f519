"""The model's check against the transistors: the untrimmed drift of each integ1_pattern case."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import model
from .model import ModelError

DECK = "tb/integ1_pattern.sp"
FIGURES = ("test_pair_pct", "pattern_040_pct", "pattern_060_pct")
TRIMMED = ("pattern_040_trim_pct", "pattern_060_trim_pct", "pattern_040_spread_uv", "pattern_060_spread_uv")

# the deck's clock: reset is released before the edge at 31 us, and the last cycle read starts at 111 us
FIRST_EDGE = 31.0
LAST_EDGE = 111.0
PERIOD = 2.0

# the deck moves 2 pF of its sensor from one side to the other: 6:4 pF while sixfour is high, else 4:6 pF
SENSOR = {1: (6e-12, 4e-12), 0: (4e-12, 6e-12)}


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
    bits, test, sixfour = (pwl(text, name) for name in ("vbits", "vtest", "vsixfour"))
    lines, edges = [], np.arange(FIRST_EDGE, LAST_EDGE + PERIOD / 2, PERIOD)
    for edge in edges:
        decision = int(round(np.interp(edge, *bits)))
        mode = int(round(np.interp(edge + 0.6, *test)))
        c1, c2 = SENSOR[int(round(np.interp(edge + 0.6, *sixfour)))]
        lines.append(f"{decision} {mode} 0 {c1:.6g} {c2:.6g}\n")
    return "".join(lines), edges


def pattern_figures(end):
    """The deck's figures from o1 at the end of phase 2, keyed by the start of each cycle in us."""
    try:
        test_drift = ((end[47] + end[49]) - (end[39] + end[41])) / 2 / 4
        test_steps = (end[41] - end[39]) - (end[39] - end[37])
        first = np.mean([end[cycle] for cycle in (67, 69, 71, 73, 75)])
        second = np.mean([end[cycle] for cycle in (77, 79, 81, 83, 85)])
        ones = ((end[67] - end[65]) + (end[71] - end[69])) / 2
        zeros = ((end[69] - end[67]) + (end[73] - end[71]) + (end[75] - end[73])) / 3
        at_040 = 100 * (second - first) / 5 / (ones - zeros)
        first = np.mean([end[cycle] for cycle in (93, 95, 97, 99, 101)])
        second = np.mean([end[cycle] for cycle in (103, 105, 107, 109, 111)])
        ones = ((end[93] - end[91]) + (end[97] - end[95]) + (end[99] - end[97])) / 3
        zeros = ((end[95] - end[93]) + (end[101] - end[99])) / 2
        at_060 = 100 * (second - first) / 5 / (ones - zeros)
    except KeyError as missing:
        raise ModelError(f"no o1 at the end of the cycle from {missing} us") from None
    return {"test_pair_pct": 100 * test_drift / test_steps, "pattern_040_pct": at_040, "pattern_060_pct": at_060}


def read_trace(path, edges):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (len(edges), 5):
        raise ModelError(f"{path}: {rows.shape[0]} cycles of {len(edges)}")
    return {int(round(edge)): row[3] for edge, row in zip(edges, rows)}


def check_main(header, netlist, folder):
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(model.run_deck, DECK, header, netlist, folder / "pattern")
        params, _ = model.characterise(header, netlist, folder / "corner")
        found = transistors.result()
        measured = model.need(found, FIGURES, DECK)
        trimmed = model.need(found, TRIMMED, DECK)
    params_file = model.write_params(params, folder / "params_corner.txt")
    binary = model.build(folder)

    text, edges = script((model.ROOT / DECK).read_text())
    (folder / "pattern_script.txt").write_text(text)
    trace = folder / "pattern_trace.txt"
    model.run_model(binary, params_file, cycles=10 * len(edges), test=1,
                    extra=[f"+script={folder / 'pattern_script.txt'}", f"+trace={trace}"])
    predicted = pattern_figures(read_trace(trace, edges))
    for name, value in zip(TRIMMED, trimmed):
        print(f"{name} = {value:.6g}")
    for name, value in zip(FIGURES, measured):
        stem = name.removesuffix("_pct")
        print(f"{stem}_model_pct = {predicted[name]:.6g}")
        print(f"{stem}_transistors_pct = {value:.6g}")
        print(f"{stem}_diff_pct = {predicted[name] - value:.6g}")
