"""Bench commands of the sinc2 decimator: its two testbenches, and its flow with the timing of the routed block."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sinc2.sv"
MODEL = ROOT / "model" / "moorc_model.sv"
BENCH = ROOT / "verif" / "sinc2_tb.sv"
RESET_BENCH = ROOT / "verif" / "sinc2_reset_tb.sv"
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
SENSOR = ["+c1=5.5e-12", "+c2=4.5e-12"]

# OpenSTA gives a check with no path a slack of about 1e30 or more; no real slack comes near this
UNTIMED_NS = 1e6

BENCH_END = "end of test"
TIMING_END = "end of timing"


class FigureError(Exception):
    """A tool output or report that does not hold the figure it must."""


def read_figure(text, name, end, integer=True):
    """The one value printed as 'name = value', in an output that goes on to its closing line."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise FigureError(f"{len(found)} lines give {name}, one expected")
    value = lines[found[0]].split("=", 1)[1].strip()
    if not re.fullmatch(r"\d+" if integer else r"[-+]?\d+(\.\d+)?", value):
        raise FigureError(f"{name} reads {value!r}")
    if end not in (line.strip() for line in lines[found[0] + 1:]):
        raise FigureError(f"the output stops before '{end}'")
    return int(value) if integer else float(value)


def read_slack(text, name):
    slack = read_figure(text, name, TIMING_END, integer=False)
    if abs(slack) >= UNTIMED_NS:
        raise FigureError(f"{name} is {slack:g}: no path was timed")
    return slack


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FigureError(f"no {what} in the log")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Routing DRC violations of the final detailed route, from its log and its report, which must agree."""
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route count")
    reported = len(re.findall(r"^violation type:", drc_report, re.M))
    if reported != logged:
        raise FigureError(f"the DRC report holds {reported} violations, the route log {logged}")
    return logged


def antenna_violations(route_log):
    """Nets that break the antenna rule at the final check after detailed routing."""
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    return nets


def run(command, folder, log_name, timeout):
    """Runs a tool in the folder, keeps its output in a log, and fails if the tool does."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} timed out after {timeout} s")
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise RuntimeError(f"{command[0]} exited with {done.returncode}; see {folder / log_name}\n{tail}")
    return output


def bench(folder):
    for source in (RTL, MODEL, BENCH, RESET_BENCH):
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing")
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FileNotFoundError(f"{tool} is not installed")

    run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", "sinc2_tb", "-Mdir", "verilator",
         str(BENCH), str(RTL), str(MODEL)], folder, "verilator_build.log", 900)
    output = run(["./verilator/Vsinc2_tb", *SENSOR], folder, "logic_bench.log", 600)
    failures = read_figure(output, "failures", BENCH_END)

    run(["iverilog", "-g2012", "-o", "sinc2_reset.vvp", str(RESET_BENCH), str(RTL), str(MODEL)], folder,
        "iverilog_build.log", 300)
    output = run(["vvp", "-n", "sinc2_reset.vvp", *SENSOR], folder, "logic_reset.log", 600)
    unknown = read_figure(output, "unknown_outputs", BENCH_END)
    return {"failures": failures, "unknown_outputs": unknown}


def flow(folder):
    work = folder / "sinc2_flow"
    if work.exists():
        shutil.rmtree(work)
    run(["bash", str(FLOW_SCRIPT), str(work)], folder, "flow_script.log", 3600)

    setup = read_slack((work / "timing_slow.log").read_text(), "setup_slack_ns")
    hold = read_slack((work / "timing_fast.log").read_text(), "hold_slack_ns")
    route_log = (work / "logs/sky130hd/sinc2/base/5_2_route.log").read_text()
    drc_report = (work / "reports/sky130hd/sinc2/base/5_route_drc.rpt").read_text()
    violations = route_violations(route_log, drc_report) + antenna_violations(route_log)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.logic", description=__doc__)
    parser.add_argument("part", choices=["bench", "flow"],
                        help="bench: Verilator bench and Icarus reset test; flow: flow/flow.sh and its figures")
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("give a work folder, or run this through 'signoff sim' or 'signoff run'")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = bench(folder) if args.part == "bench" else flow(folder)
    except (FigureError, RuntimeError, OSError) as error:
        sys.exit(f"{args.part}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
