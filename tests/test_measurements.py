import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moorc import rawfile, stream
from moorc.modulator import compose, measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


KNOWN = {"clock": "v(clk)", "reset": "v(rst)", "y": "v(y)", "o1": "v(o1)", "o2": "v(o2)", "vcmo": "v(vcmo)",
         "strobe": "v(st)", "supply": "i(vsupply)", "reference": "i(vreference)"}

# comparator inputs that disagree with y: in the cycle that reset holds (not judged), 30 mV (judged wrong),
# and 2 mV (inside the margin)
PLANTED = {1: -0.05, 101: -0.03, 151: 0.002}


def known_deck(bits):
    """A deck whose y carries the given bits, one each 2 us from 8 us, changing while clk is low, and whose
    other traces are known: o2 - vcmo is 20 mV of the sign of y but for the planted cycles."""
    points, inputs = ["0 0"], ["0 0.9"]
    for index, bit in enumerate(bits):
        start, level = 8e-6 + 2e-6 * index, VDD * int(bit)
        input_level = 0.9 + PLANTED.get(index, 0.02 if bit == "1" else -0.02)
        points += [f"{start + 1e-9:.9g} {level}", f"{start + 2e-6:.9g} {level}"]
        inputs += [f"{start + 1e-9:.9g} {input_level:.4f}", f"{start + 2e-6:.9g} {input_level:.4f}"]
    return "\n".join([
        "* known stream",
        f"vsupply vdd 0 {VDD}",
        "rload vdd 0 6k",
        "vreference vref 0 1.2",
        "rreference vref 0 12k",
        f"vclock clk 0 pulse(0 {VDD} 1u 2n 2n 998n 2u)",
        f"vstrobe st 0 pulse(0 {VDD} 1.008u 0.5n 0.5n 990n 2u)",
        f"vreset rst 0 pwl(0 {VDD} 10.5u {VDD} 10.502u 0)",
        "vy y 0 pwl(" + " ".join(points) + ")",
        "vcommon vcmo 0 0.9",
        "vsecond o2 0 pwl(" + " ".join(inputs) + ")",
        "vfirst o1 0 pwl(0 0.9 100u 0.9 100.001u 1.25 104u 1.25 104.001u 0.9 200u 0.9 200.001u 0.55 204u 0.55 204.001u 0.9)",
        ".control",
        "tran 20n 530u",
        "write known.raw " + " ".join(KNOWN.values()),
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def known_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("known")
    bits = (CASES / "known_stream.txt").read_text().strip()
    (folder / "known.sp").write_text(known_deck(bits))
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "known.raw"


def test_known_stream_gives_exact_figures(known_raw):
    # the window holds a 0, then 85 times 110: 170 ones; the bits just outside it are ones, so a window
    # shifted by one cycle or read after the falling edge counts 171, and an inverted y counts 86
    figures, bits = measure(known_raw, VDD, traces=KNOWN)
    assert figures["count"] == 170
    assert len(bits) == 256 and bits[0] == 0 and bits[-1] == 0
    assert figures["idd_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["iref_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["decision_errors"] == 1
    assert figures["vo1_min"] == pytest.approx(0.55, abs=1e-6)
    assert figures["vo1_max"] == pytest.approx(1.25, abs=1e-6)


def test_truncated_raw_fails(known_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = known_raw.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        measure(cut, VDD, traces=KNOWN)


def test_raw_cut_in_its_header_fails(known_raw, tmp_path):
    cut = tmp_path / "header.raw"
    cut.write_bytes(known_raw.read_bytes()[:200])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut, ["v(y)"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        measure(tmp_path / "absent.raw", VDD)


def test_margin_decides_which_decisions_count(known_raw):
    # a margin under 2 mV also judges the planted 2 mV cycle; one over 30 mV judges none
    assert measure(known_raw, VDD, traces=KNOWN, margin=1e-3)[0]["decision_errors"] == 2
    assert measure(known_raw, VDD, traces=KNOWN, margin=0.04)[0]["decision_errors"] == 0


def test_wrong_decisions_of_known_inputs():
    bits = [1, 0, 1, 0, 1]
    assert stream.wrong_decisions(bits, [0.02, -0.02, -0.03, 0.004, 0.0], 5e-3) == 1
    assert stream.wrong_decisions(bits, [-0.02, 0.02, 0.03, -0.004, -0.01], 5e-3) == 3
    with pytest.raises(stream.MeasureError):
        stream.wrong_decisions(bits, [0.02, -0.02], 5e-3)
    with pytest.raises(stream.MeasureError):
        stream.wrong_decisions(bits, [0.02, -0.02, float("nan"), 0.0, 0.0], 5e-3)


def test_missing_trace_fails(known_raw):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(known_raw, ["v(nothing)"])


def test_count_of_known_mean():
    bits = np.tile([1, 0, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1], 20)
    assert stream.count_ones(bits, 256) == 9 * 12 + 7
    assert stream.count_ones(bits, 20) == 9


def test_short_or_garbled_stream_fails():
    with pytest.raises(stream.MeasureError):
        stream.count_ones([1, 0, 1], 256)
    with pytest.raises(stream.MeasureError):
        stream.count_ones([1, 2, 0, 1], 4)


def test_undecided_level_fails():
    assert list(stream.bits([0.1, 1.7], 0.54, 1.26)) == [0, 1]
    with pytest.raises(stream.MeasureError):
        stream.bits([0.1, 0.9, 1.7], 0.54, 1.26)


def test_extremes_in_both_orders():
    assert stream.extremes([0.62, 1.31]) == (0.62, 1.31)
    assert stream.extremes([1.31, 0.62]) == (0.62, 1.31)
    with pytest.raises(stream.MeasureError):
        stream.extremes([])


def test_edges_and_mean_of_known_waves():
    time = np.linspace(0, 3.998e-6, 3999)
    clock = np.where((time % 2e-6) < 1e-6, 0.0, 1.8)
    rising, falling = stream.rising_edges(time, clock, 0.9), stream.falling_edges(time, clock, 0.9)
    assert rising == pytest.approx([1e-6, 3e-6], abs=2e-9)
    assert falling == pytest.approx([2e-6], abs=2e-9)
    assert stream.mean(time, time * 1e6, 1e-6, 3e-6) == pytest.approx(2.0)
    with pytest.raises(stream.MeasureError):
        stream.mean(time, time, 1e-6, 5e-6)


def test_compose_puts_corner_first_and_settings_before_control(tmp_path):
    deck = tmp_path / "bench" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../circuits/block.spice\n.param test=0\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = compose(deck, "/corner/header.spice", "/corner/cells.spice", [("test", "1")])
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert f'.include "{(tmp_path / "circuits" / "block.spice").resolve()}"' in lines
    assert lines.index(".param test=1") < lines.index(".control")
    assert lines.index(".param test=0") < lines.index(".param test=1")
