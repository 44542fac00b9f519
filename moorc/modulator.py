"""Runs a whole-modulator deck at one corner and prints its count, supply current and Vo1 range."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, rawfile, stream
from .deck import FATAL, compose

CYCLES = 256
SAMPLE_AFTER_EDGE = 0.5e-6
STATE_BEFORE_EDGE = 20e-9
INPUT_BEFORE_STROBE = 2e-9
TRACES = {"clock": "v(clk)", "reset": "v(rst)", "y": "v(y)", "o1": "v(xdut.xfront.o1)", "o2": "v(xdut.o2)",
          "vcmo": "v(xdut.vcmo)", "strobe": "v(xdut.st)", "supply": "i(vsupply)", "reference": "i(vreference)"}

# Decisions on inputs within this much of zero are not judged. The comparator's kickback pulls o2 down by 5 to
# 10 mV during its first nanosecond (median over the whole runs at tt, ss_hot and ff_hot), so a positive input
# of that size can be read as 0.
DECISION_MARGIN = 10e-3
def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "modulator_run.sp", folder / "modulator_run.log"
    (folder / "modulator.raw").unlink(missing_ok=True)
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    problems = FATAL.findall(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed (exit {done.returncode}): {problems[:2]}; see {log}")
    return folder / "modulator.raw"


def measure(raw, vdd, traces=TRACES, margin=DECISION_MARGIN):
    """Figures of one run, from the first clock edge after reset.

    y is read once a cycle, o1 at the ends of both phases, and each registered decision is set against
    o2 - vcmo just before its strobe. The first cycle is skipped there, because reset still holds y at 0.
    """
    time, waves = rawfile.read(raw, list(traces.values()))
    wave = {role: waves[name] for role, name in traces.items()}
    half = vdd / 2
    released = stream.falling_edges(time, wave["reset"], half)
    if len(released) == 0:
        raise stream.MeasureError("reset never falls")
    edges = stream.rising_edges(time, wave["clock"], half, after=released[0])
    if len(edges) < CYCLES + 1:
        raise stream.MeasureError(f"{len(edges)} clock edges after reset, {CYCLES + 1} needed")
    edges = edges[:CYCLES + 1]
    levels = stream.sample(time, wave["y"], edges[:CYCLES] + SAMPLE_AFTER_EDGE)
    bits = stream.bits(levels, 0.3 * vdd, 0.7 * vdd)
    falls = stream.falling_edges(time, wave["clock"], half, after=edges[0])[:CYCLES]
    states = np.concatenate([stream.sample(time, wave["o1"], edges[1:] - STATE_BEFORE_EDGE),
                             stream.sample(time, wave["o1"], falls - STATE_BEFORE_EDGE)])
    low, high = stream.extremes(states)

    strobes = stream.rising_edges(time, wave["strobe"], half, after=released[0])
    first = np.searchsorted(strobes, edges[:CYCLES])
    if np.any(first >= len(strobes)) or np.any(strobes[np.minimum(first, len(strobes) - 1)] >= edges[1:]):
        raise stream.MeasureError("a cycle without a comparator strobe")
    inputs = stream.sample(time, wave["o2"] - wave["vcmo"], strobes[first] - INPUT_BEFORE_STROBE)
    errors = stream.wrong_decisions(bits[1:], inputs[1:], margin)

    idd = -stream.mean(time, wave["supply"], edges[0], edges[-1])
    iref = -stream.mean(time, wave["reference"], edges[0], edges[-1])
    figures = {"count": stream.count_ones(bits, CYCLES), "idd_ua": idd * 1e6, "iref_ua": iref * 1e6,
               "vo1_min": low, "vo1_max": high, "decision_errors": errors}
    return figures, bits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.modulator", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a .param of the deck")
    parser.add_argument("--model", action="store_true",
                        help="also characterise the blocks and run the model for the same cycles (count_model, count_diff)")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"{error} is not set: run this through 'signoff sim' or 'signoff run'")
    settings = [tuple(item.split("=", 1)) for item in args.set]
    raw = simulate(compose(args.deck, header, netlist, settings), Path(folder))
    figures, bits = measure(raw, vdd)
    if args.model:
        figures["count_model"] = model.agreement(args.deck, Path(header), Path(netlist), Path(folder) / "model",
                                                 CYCLES)
        figures["count_diff"] = figures["count_model"] - figures["count"]
    (Path(folder) / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
