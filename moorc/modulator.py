"""Runs a whole-modulator deck at one corner and prints its count, supply current and Vo1 range."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rawfile, stream

CYCLES = 256
SAMPLE_AFTER_EDGE = 0.5e-6
STATE_BEFORE_EDGE = 20e-9
PROBE = "v(xdut.xfront.o1)"
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"unable to open|could not find|no such|is not a valid", re.I | re.M)


def compose(deck, header, netlist, settings):
    """The deck, with the corner's header and the cells' netlist ahead of it and paths made whole."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"""(\s*\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match and not os.path.isabs(match[2]):
            line = f'{match[1]}"{(Path(deck).parent / match[2]).resolve()}"'
        body.append(line)
    overrides = [f".param {name}={value}" for name, value in settings]
    cut = next((at for at, line in enumerate(body) if line.strip().lower().startswith(".control")), len(body))
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body[:cut], *overrides, *body[cut:]]) + "\n"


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


def measure(raw, vdd, probe=PROBE):
    """Figures of one run: y once a cycle from the first clock edge after reset, o1 at the ends of both phases."""
    time, traces = rawfile.read(raw, ["v(clk)", "v(rst)", "v(y)", probe, "i(vsupply)"])
    half = vdd / 2
    released = stream.falling_edges(time, traces["v(rst)"], half)
    if len(released) == 0:
        raise stream.MeasureError("reset never falls")
    edges = stream.rising_edges(time, traces["v(clk)"], half, after=released[0])
    if len(edges) < CYCLES + 1:
        raise stream.MeasureError(f"{len(edges)} clock edges after reset, {CYCLES + 1} needed")
    edges = edges[:CYCLES + 1]
    levels = stream.sample(time, traces["v(y)"], edges[:CYCLES] + SAMPLE_AFTER_EDGE)
    bits = stream.bits(levels, 0.3 * vdd, 0.7 * vdd)
    falls = stream.falling_edges(time, traces["v(clk)"], half, after=edges[0])[:CYCLES]
    states = np.concatenate([stream.sample(time, traces[probe], edges[1:] - STATE_BEFORE_EDGE),
                             stream.sample(time, traces[probe], falls - STATE_BEFORE_EDGE)])
    low, high = stream.extremes(states)
    idd = -stream.mean(time, traces["i(vsupply)"], edges[0], edges[-1])
    return {"count": stream.count_ones(bits, CYCLES), "idd_ua": idd * 1e6, "vo1_min": low, "vo1_max": high}, bits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.modulator", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a .param of the deck")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"{error} is not set: run this through 'signoff sim' or 'signoff run'")
    settings = [tuple(item.split("=", 1)) for item in args.set]
    raw = simulate(compose(args.deck, header, netlist, settings), Path(folder))
    figures, bits = measure(raw, vdd)
    (Path(folder) / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
