"""Characterises the blocks at one corner, runs the real-number model of the loop and prints its figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .deck import FATAL, compose
from .stream import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "moorc_model.sv", ROOT / "model" / "model_top.sv", ROOT / "rtl" / "sinc2.sv"]
DECKS = {"step": "tb/integ1_step.sp", "noise": "tb/char/noise.sp", "comparator": "tb/char/comparator.sp",
         "loop": "tb/ota1_loop.sp"}
INJECTION = "tb/char/injection.sp"
LEAKAGE = "tb/char/leakage.sp"
MODES = ("sensor", "test")
KINDS = ("01", "11", "10", "00")
CYCLES = 65536
FULL_SCALE = 512 * 512

# the sensor grid of the ratio-error figures
RATIOS = np.round(np.arange(0.40, 0.6001, 0.01), 4)
SUMS = (8e-12, 10e-12, 12e-12)

# the tester reads the trim at these conditions for each process corner
TESTER_VDD = 1.8
TESTER_TEMP = 27

# step bench sensor and the modulator bench's cable on the common plate
STEP_SENSOR = 6e-12
CABLE = 10e-12

# each phase of the benches' 2 us clock, over which a leak takes its charge
PHASE = 1e-6

# the injection deck's decisions 1, 1, 0, 0 from the cycle at 33 us, and the cycles it reads for each kind
INJECTION_EDGES = tuple(range(31, 57, 2))
INJECTION_READS = {"01": (41, 49), "11": (43, 51), "10": (45, 53), "00": (47, 55)}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\b", re.M)


class ModelError(Exception):
    """A characterisation or model run that failed or printed less than it must."""


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def run_deck(deck, header, netlist, folder, settings=()):
    """Runs one plain deck through the corner's header and netlist in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(ROOT / deck, header, netlist, list(settings))
    path = folder / Path(deck).name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(log)
    problems = FATAL.findall(log)
    if done.returncode != 0 or problems:
        raise ModelError(f"{deck} failed (exit {done.returncode}): {problems[:2]}; see {folder}")
    return figures(done.stdout)


def tester_header(header, folder):
    """The corner's header with the supply and temperature of the tester."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {TESTER_TEMP}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TESTER_VDD}", text, flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise ModelError(f"{header}: expected one .temp and one .param vdd line, found {temps} and {supplies}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tester_header.spice"
    path.write_text(text)
    return path


def mim_model(header):
    """Capacitance and mismatch of a cap_mim_m3_1 of w x l um, from the kit's files that the header includes."""
    text = Path(header).read_text()
    factor = re.search(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})", text, re.M | re.I)
    files = re.findall(r"^\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?", text, re.M | re.I)
    globals_ = re.findall(r"^\.include\s+\"?(\S*models_global\.spice)\"?", text, re.M | re.I)
    if not factor or len(files) != 1 or len(globals_) != 1:
        raise ModelError(f"{header}: no corner factor, or not one capacitor parameter file and one global file")
    corner = float(factor[1])
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                          Path(files[0]).read_text())
        if not match:
            raise ModelError(f"{files[0]}: no {name}")
        values[name] = float(match[1]) + corner * float(match[2])
    match = re.search(rf"sw_mm_cmim\s*=\s*({NUMBER})", Path(globals_[0]).read_text())
    if not match:
        raise ModelError(f"{globals_[0]}: no sw_mm_cmim")
    area, shrink, mismatch = values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6, float(match[1])

    def capacitor(width, length):
        effective = (width + shrink) * (length + shrink)
        return area * effective, mismatch / math.sqrt(effective)
    return capacitor


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not match:
        raise ModelError(f"{netlist}: no subcircuit {name}")
    return match[0].replace("\n+", " ")


def mim_between(text, capacitor, first, second):
    """Total cap_mim_m3_1 capacitance between two nets of a subcircuit."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[3].lower().endswith("cap_mim_m3_1") and {words[1], words[2]} == {first, second}:
            size = {key.lower(): float(value) for key, value in re.findall(rf"\b([wlWL])\s*=\s*({NUMBER})", line)}
            if set(size) != {"w", "l"}:
                raise ModelError(f"no size on '{line.strip()}'")
            total += capacitor(size["w"], size["l"])[0]
    if total == 0:
        raise ModelError(f"no capacitor between {first} and {second}")
    return total


def plain_capacitor(line):
    """The two nets and the value of a plain capacitor line, or None for any other line."""
    words = line.split()
    if len(words) < 4 or words[0][0] not in "cC":
        return None
    match = re.fullmatch(rf"({NUMBER})([fpn]?)", words[3], re.I)
    if not match:
        raise ModelError(f"unreadable capacitor '{line.strip()}'")
    return set(words[1:3]), float(match[1]) * SUFFIX[match[2].lower()]


def parasitic(text, net, exclude=()):
    """Sum of the plain capacitors that touch a net of a subcircuit (extracted or estimated wiring), less those
    to the nets excluded."""
    total = 0.0
    for line in text.splitlines():
        found = plain_capacitor(line)
        if found and net in found[0] and not found[0] & set(exclude):
            total += found[1]
    return total


# each driven plate of the test pairs and the nets that take its charge: its pair's common node and g
COMMON = {"t01": ("c0", "g"), "t02": ("c0", "g"), "t11": ("c1", "g"), "t12": ("c1", "g")}


def test_pairs(netlist, capacitor):
    """Capacitance and mismatch variance on each driven plate of the two test pairs.

    In an extraction the wiring between a driven plate and the nets that take its charge adds to the units.
    """
    plates = {"t01": [0.0, 0.0], "t02": [0.0, 0.0], "t11": [0.0, 0.0], "t12": [0.0, 0.0]}
    for line in subcircuit(netlist, "testcaps").splitlines():
        wiring = plain_capacitor(line)
        if wiring:
            for plate, nets in COMMON.items():
                if plate in wiring[0] and wiring[0] & set(nets):
                    plates[plate][0] += wiring[1]
            continue
        words = line.split()
        if len(words) < 4 or not words[3].lower().endswith("cap_mim_m3_1"):
            continue
        size = dict(re.findall(rf"\b([wl])\s*=\s*({NUMBER})", line, re.I))
        size = {key.lower(): float(value) for key, value in size.items()}
        if set(size) != {"w", "l"}:
            raise ModelError(f"testcaps: no size on '{line.strip()}'")
        value, sigma = capacitor(size["w"], size["l"])
        for node in words[1:3]:
            if node in plates:
                plates[node][0] += value
                plates[node][1] += (value * sigma) ** 2
    if any(value == 0 for value, _ in plates.values()):
        raise ModelError("testcaps: a test plate without capacitors")
    return plates


def pair_sigma(plates, first, second):
    """One sigma of C2/(C1+C2) of a pair from the mismatch of its units."""
    (c1, var1), (c2, var2) = plates[first], plates[second]
    total = c1 + c2
    return math.sqrt((c2 / total ** 2) ** 2 * var1 + (c1 / total ** 2) ** 2 * var2)


def fit_kick(before, phase1, phase2, charges, rest):
    """vcmg kick terms: what is left at the end of phase 1 of the level before it, volts per coulomb of drive
    charge that remain at the end of phase 1, and the share of that left at the end of phase 2."""
    before, phase1, phase2, charges = (np.asarray(values, dtype=float) for values in (before, phase1, phase2, charges))
    matrix = np.column_stack([before - rest, charges])
    (left, per_coulomb), *_ = np.linalg.lstsq(matrix, phase1 - rest, rcond=None)
    error = phase1 - rest
    phase2_left = float(np.dot(error, phase2 - rest) / np.dot(error, error))
    if not (0 <= left < 1 and 0 <= phase2_left < 1 and per_coulomb > 0):
        raise ModelError(f"vcmg kick fit out of range: left {left:.3g}, per coulomb {per_coulomb:.3g}, "
                         f"phase 2 {phase2_left:.3g}")
    return float(left), float(per_coulomb), phase2_left


def injection_script(mode):
    """Model script of the injection deck: its decisions, its mode and no sensor."""
    lines = []
    for edge in INJECTION_EDGES:
        decision = int(edge >= 33 and (edge - 33) % 8 < 4)
        lines.append(f"{decision} {int(mode == 'test')} 0 0 0\n")
    return "".join(lines)


def cycle_changes(trace):
    """o1's change over each kind of cycle read by the injection deck, from a model trace of its script."""
    try:
        rows = np.loadtxt(trace, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{trace}: {error}") from None
    if rows.shape != (len(INJECTION_EDGES), 5):
        raise ModelError(f"{trace}: {rows.shape[0]} cycles of {len(INJECTION_EDGES)}")
    end = {edge: row[3] for edge, row in zip(INJECTION_EDGES, rows)}
    return {kind: float(np.mean([end[cycle] - end[cycle - 2] for cycle in cycles]))
            for kind, cycles in INJECTION_READS.items()}


def leak_in_injection(binary, params, mode, folder):
    """What the leak adds to o1 over each kind of cycle in the injection deck's own configuration.

    The injection deck reads o1 over whole cycles, so its figures already carry the leak as the deck has it
    (no sensor on g in sensor mode, vref at 0 in test mode). The model then adds the leak through its own
    charge balance, so this share is taken out of the injection to avoid counting it twice.
    """
    folder.mkdir(parents=True, exist_ok=True)
    script_file = folder / f"injection_{mode}_script.txt"
    script_file.write_text(injection_script(mode))
    changes = []
    for leaking in (True, False):
        trial = dict(params)
        trial.update({f"injection_{mode}_{kind}": 0.0 for kind in KINDS})
        if mode == "test":
            trial["vref"] = 0.0
        if not leaking:
            trial.update({f"leak_{mode}_{node}": 0.0 for node in "ag"})
        name = f"injection_{mode}_{'leak' if leaking else 'tight'}"
        trace = folder / f"{name}_trace.txt"
        run_model(binary, write_params(trial, folder / f"{name}.txt"), cycles=10 * len(INJECTION_EDGES),
                  test=int(mode == "test"), extra=[f"+script={script_file}", f"+trace={trace}"])
        changes.append(cycle_changes(trace))
    return {kind: changes[0][kind] - changes[1][kind] for kind in KINDS}


def characterise(header, netlist, folder, binary, modes=MODES):
    """Model parameters at the corner of the header, from the block benches, one simulation at a time.

    The injection and leakage decks run once for each mode that the caller needs (sensor, test), and the terms
    of a mode left out stay zero. The model's binary takes the leak's share out of the injection.
    """
    results = {name: run_deck(deck, header, netlist, folder / name) for name, deck in DECKS.items()}
    for mode in modes:
        results[f"injection_{mode}"] = run_deck(INJECTION, header, netlist, folder / f"injection_{mode}",
                                                [("test", int(mode == "test"))])
        results[f"leakage_{mode}"] = run_deck(LEAKAGE, header, netlist, folder / f"leakage_{mode}",
                                              [("test", int(mode == "test"))])
    step, noise, comparator, loop = (results[name] for name in DECKS)
    injection = results[f"injection_{modes[0]}"]
    params = {}
    vdd = float(need(figures(Path(header).read_text().replace(".param ", "")), ["vdd"], header)[0])
    vref = float(need(figures(Path(header).read_text().replace(".param ", "")), ["vref"], header)[0])

    # first ota and the levels it works at
    gain = 10 ** (need(loop, ["gain_db"], "ota1_loop")[0] / 20)
    vcmi, vcmg, vcmo, level_a, level_o1 = need(
        injection, ["level_vcmi", "level_vcmg", "level_vcmo", "level_a", "level_o1"], "injection")
    params.update(vref=vref, vcmg=vcmg, vcmo=vcmo, gain1=gain, gain2=gain)
    params["vcmi"] = level_a + (level_o1 - vcmo) / gain
    if abs(params["vcmi"] - vcmi) > 0.05:
        raise ModelError(f"the first ota input rests {params['vcmi'] - vcmi:+.3f} V from vcmi")

    # capacitors, from the netlist and the kit's capacitor model at this corner
    capacitor = mim_model(header)
    core = subcircuit(netlist, "integ1")
    params["cf1"] = mim_between(core, capacitor, "left", "right")
    params["ch"] = (mim_between(core, capacitor, "k1a", "k1g") + mim_between(core, capacitor, "k2a", "k2g")) / 2
    second = subcircuit(ROOT / "circuits" / "integ2.spice", "integ2_network")
    params["ca2"] = mim_between(second, capacitor, "outa", "ina")
    params["cb2"] = mim_between(second, capacitor, "outb", "inb")
    params["cf2"] = mim_between(second, capacitor, "a2", "right")
    plates = test_pairs(netlist, capacitor)
    for name, node in (("c1_equal", "t01"), ("c2_equal", "t02"), ("c1_gain", "t11"), ("c2_gain", "t12")):
        params[name] = plates[node][0]
    # the test plates' wiring to g and c0 counts in the pairs (test_pairs)
    pairs = subcircuit(netlist, "testcaps")
    plate = (parasitic(core, "sc") + parasitic(subcircuit(ROOT / "circuits" / "moorc.spice", "moorc_frontend"), "g")
             + parasitic(pairs, "g", exclude=COMMON))
    params["cs_sensor"] = CABLE + plate
    params["cs_test"] = plate + parasitic(pairs, "c0", exclude=COMMON)

    # settling residue and injection of each kind of step, and the charge each phase leaks from a and g
    for kind in KINDS:
        params[f"residue_ppm_{kind}"] = need(step, [f"residue_{kind}_ppm"], "integ1_step")[0]
        for mode in MODES:
            found = results.get(f"injection_{mode}")
            value = 0.0 if found is None else need(found, [f"injection_{kind}_uv"], f"injection, {mode}")[0]
            params[f"injection_{mode}_{kind}"] = value * 1e-6
    for mode in MODES:
        found = results.get(f"leakage_{mode}")
        currents = (0.0, 0.0) if found is None else need(found, ["leak_a_pa", "leak_g_pa"], f"leakage, {mode}")
        params[f"leak_{mode}_a"], params[f"leak_{mode}_g"] = (current * 1e-12 * PHASE for current in currents)

    # vcmg: drive charge of each kind in phase 1 (c1 precharged for y = 1, c2 returned after y = 0)
    charges = [vref * STEP_SENSOR * (int(kind[1]) - (1 - int(kind[0]))) for kind in KINDS]
    before = need(step, [f"vcmg_before_{kind}" for kind in KINDS], "integ1_step")
    phase1 = need(step, [f"vcmg_phase1_{kind}" for kind in KINDS], "integ1_step")
    phase2 = need(step, [f"vcmg_phase2_{kind}" for kind in KINDS], "integ1_step")
    params["kick_left"], params["kick_per_coulomb"], params["kick_phase2"] = fit_kick(
        before, phase1, phase2, charges, vcmg)

    # comparator and sampled noise
    offset = need(comparator, ["offset_mv"], "comparator")[0]
    if abs(offset) > 3.75:
        raise ModelError(f"comparator offset {offset} mV is outside the stepped range")
    params["comparator_offset"] = offset * 1e-3
    params["noise_rms"] = need(noise, ["noise_uv"], "noise")[0] * 1e-6

    for mode in modes:
        for kind, share in leak_in_injection(binary, params, mode, folder / "leak_share").items():
            params[f"injection_{mode}_{kind}"] -= share
    params["vdd"] = vdd
    return params, plates


def write_params(params, path):
    names = [name for name in params if name != "vdd"]
    path.write_text("".join(f"{name} {params[name]:.12g}\n" for name in names))
    return path


def build(folder):
    """The model and the decimator under Verilator, built once for a run folder."""
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    objects = folder / "verilator"
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--top-module", "model_top", "-Mdir", str(objects), "-o", "model_sim",
                           *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = objects / "model_sim"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed (exit {done.returncode}); see {folder / 'verilator.log'}")
    return binary


def run_model(binary, params, c1=5.5e-12, c2=4.5e-12, cycles=CYCLES, test=0, tsel=0, extra=()):
    """One model run; returns its printed figures."""
    command = [str(binary), f"+model_params={params}", f"+c1={c1:.12g}", f"+c2={c2:.12g}", f"+cycles={cycles}",
               f"+test={test}", f"+tsel={tsel}", *extra]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise ModelError(f"model run failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    return figures(done.stdout)


def reading(found):
    """Mean decimated word as a share of full scale."""
    words, mean = need(found, ["words", "word_mean"], "model")
    if words < 100:
        raise ModelError(f"only {words:g} decimated words")
    return mean / FULL_SCALE


def signed_worst(values):
    """The value of largest magnitude, with its sign; on a tie the first."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values[int(np.argmax(np.abs(values)))])


def ratio_errors(readings, ratios, trim):
    """Worst error in % of full scale before and after a one-point offset trim."""
    readings, ratios = np.asarray(readings, dtype=float), np.asarray(ratios, dtype=float)
    if readings.shape != ratios.shape:
        raise MeasureError(f"{readings.size} readings against {ratios.size} ratios")
    raw = 100 * (readings - ratios)
    return signed_worst(raw), signed_worst(raw - 100 * trim), raw


def trim_for(binary, params):
    """Offset read from the equal test pair, as a share of full scale."""
    return reading(run_model(binary, params, test=1, tsel=0)) - 0.5


def ratio_grid(binary, params, folder):
    rows, readings, ratios, low, high, flags1, flags2 = [], [], [], [], [], 0, 0
    for total in SUMS:
        for ratio in RATIOS:
            found = run_model(binary, params, c1=(1 - ratio) * total, c2=ratio * total)
            readings.append(reading(found))
            ratios.append(ratio)
            rows.append((ratio, total))
            low.append(need(found, ["vo1_min"], "model")[0])
            high.append(need(found, ["vo1_max"], "model")[0])
            flags1 += int(need(found, ["vo1_flags"], "model")[0])
            flags2 += int(need(found, ["vo2_flags"], "model")[0])
    return rows, readings, ratios, min(low), max(high), flags1, flags2


def ratio_main(header, netlist, folder):
    # the grid runs in sensor mode at the corner, the trim and the test words in test mode at the tester's
    binary = build(folder)
    if at_tester():
        corner_params, plates = characterise(header, netlist, folder / "corner", binary)
        tester_params = corner_params
    else:
        corner_params, plates = characterise(header, netlist, folder / "corner", binary, ("sensor",))
        tester_params, _ = characterise(tester_header(header, folder / "tester"), netlist, folder / "tester",
                                        binary, ("test",))
    corner_file = write_params(corner_params, folder / "params_corner.txt")
    tester_file = write_params(tester_params, folder / "params_tester.txt")

    trim = trim_for(binary, tester_file)
    word_equal = reading(run_model(binary, tester_file, test=1, tsel=0)) * FULL_SCALE
    word_gain = reading(run_model(binary, tester_file, test=1, tsel=1)) * FULL_SCALE
    rows, readings, ratios, low, high, flags1, flags2 = ratio_grid(binary, corner_file, folder)
    raw, trimmed, errors = ratio_errors(readings, ratios, trim)
    with open(folder / "ratio_error.csv", "w") as table:
        table.write("ratio,csum_pf,error_raw_pct,error_trim_pct\n")
        for (ratio, total), error in zip(rows, errors):
            table.write(f"{ratio:.4f},{total * 1e12:.1f},{error:.6f},{error - 100 * trim:.6f}\n")
    print(f"ratio_error_trim_pct = {trimmed:.6g}")
    print(f"ratio_error_raw_pct = {raw:.6g}")
    print(f"trim_pct = {100 * trim:.6g}")
    print(f"test_pair_3sigma_pct = {300 * pair_sigma(plates, 't01', 't02'):.6g}")
    print(f"word_equal = {word_equal:.6g}")
    print(f"word_gain = {word_gain:.6g}")
    print(f"vo1_min = {low:.6g}")
    print(f"vo1_max = {high:.6g}")
    print(f"vo1_flags = {flags1}")
    print(f"vo2_flags = {flags2}")


def deck_param(text, name):
    """A .param value of a deck, with its SI suffix."""
    match = re.search(rf"^\.param\b.*?\b{name}\s*=\s*({NUMBER})([fpnu]?)\b", text, re.M | re.I)
    if not match:
        raise ModelError(f"no .param {name}")
    return float(match[1]) * SUFFIX[match[2].lower()]


def agreement(deck, header, netlist, folder, cycles):
    """The model's count over the same cycles as a whole-modulator deck, from the same reset."""
    text = (ROOT / deck).read_text() if not Path(deck).is_absolute() else Path(deck).read_text()
    c1, c2 = deck_param(text, "csensor1"), deck_param(text, "csensor2")
    binary = build(folder)
    params, _ = characterise(header, netlist, folder, binary, ("sensor",))
    found = run_model(binary, write_params(params, folder / "params_corner.txt"), c1=c1, c2=c2, cycles=cycles)
    return int(need(found, ["count"], "model")[0])


def at_tester():
    """Whether the corner is already at the tester's supply and temperature."""
    try:
        return float(os.environ["SIGNOFF_VDD"]) == TESTER_VDD and float(os.environ["SIGNOFF_TEMP"]) == TESTER_TEMP
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not set or not a number") from None


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        sys.exit(f"{error} is not set: run this through 'signoff sim' or 'signoff run'")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.model", description=__doc__)
    parser.parse_args(argv)
    header, netlist, folder = environment()
    try:
        ratio_main(header, netlist, folder)
    except (ModelError, MeasureError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
