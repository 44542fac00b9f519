import math
import os
from pathlib import Path

import numpy as np
import pytest

from moorc import model, pattern
from moorc.model import ModelError
from moorc.stream import MeasureError

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def test_figures_reads_print_and_meas_lines():
    text = "gain_db             =  7.615e+01\nresidue_01_ppm = -2.5e1\nnoise, not a figure\ngain_db = 76.5\n"
    assert model.figures(text) == {"gain_db": 76.5, "residue_01_ppm": -25.0}


def test_need_fails_on_a_garbled_log():
    found = model.figures("gain_db = 7x6\noffset_mv = \n")
    with pytest.raises(ModelError):
        model.need(found, ["gain_db", "offset_mv"], "deck")


def test_signed_worst_keeps_the_sign_in_both_orders():
    assert model.signed_worst([0.01, -0.03, 0.02]) == -0.03
    assert model.signed_worst([0.02, -0.03, 0.01][::-1]) == -0.03
    assert model.signed_worst([-0.01, 0.04, -0.02]) == 0.04
    assert model.signed_worst([-0.02, 0.04, -0.01][::-1]) == 0.04
    with pytest.raises(MeasureError):
        model.signed_worst([])
    with pytest.raises(MeasureError):
        model.signed_worst([0.1, float("nan")])


def test_ratio_errors_before_and_after_a_trim():
    ratios = [0.4, 0.5, 0.6]
    readings = [0.4006, 0.5004, 0.6001]
    raw, trimmed, errors = model.ratio_errors(readings, ratios, trim=0.0004)
    assert raw == pytest.approx(0.06)
    assert trimmed == pytest.approx(-0.03)
    assert errors == pytest.approx([0.06, 0.04, 0.01])
    with pytest.raises(MeasureError):
        model.ratio_errors(readings[:2], ratios, trim=0.0)


def test_reading_is_a_share_of_full_scale_and_needs_words():
    assert model.reading({"words": 126, "word_mean": 131072.0}) == 0.5
    assert model.reading({"words": 126, "word_mean": 65536.0}) == 0.25
    with pytest.raises(ModelError):
        model.reading({"words": 3, "word_mean": 131072.0})
    with pytest.raises(ModelError):
        model.reading({"count": 128})


def test_deck_param_reads_suffixes():
    text = "* deck\n.param test=0 tsel=0\n.param csensor1=5.5p csensor2=4.5p\n"
    assert model.deck_param(text, "csensor1") == pytest.approx(5.5e-12)
    assert model.deck_param(text, "csensor2") == pytest.approx(4.5e-12)
    with pytest.raises(ModelError):
        model.deck_param(text, "csensor3")


def test_tester_header_moves_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.62\n.param vref=1.2\n")
    text = model.tester_header(header, tmp_path / "tester").read_text()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vref=1.2" in text
    assert "-40" not in text and "1.62" not in text
    header.write_text("* no temperature\n.param vdd=1.62\n")
    with pytest.raises(ModelError):
        model.tester_header(header, tmp_path / "tester")


def test_fit_kick_recovers_known_terms():
    rest, left, per_coulomb, later = 0.54, 0.27, 1.5e9, 0.36
    charges = np.array([0.0, 7.2e-12, 0.0, -7.2e-12])
    before = rest + np.array([-4e-3, -0.4e-3, 3.5e-3, 0.3e-3])
    phase1 = rest + left * (before - rest) + per_coulomb * charges
    phase2 = rest + later * (phase1 - rest)
    fitted = model.fit_kick(before, phase1, phase2, charges, rest)
    assert fitted == pytest.approx((left, per_coulomb, later), rel=1e-6)
    with pytest.raises(ModelError):
        model.fit_kick(before, phase1, phase2, -charges, rest)


def test_test_pairs_and_their_mismatch():
    capacitor = lambda width, length: (2e-15 * width * length, 4.7e-3 / math.sqrt(width * length))
    plates = model.test_pairs(CASES / "testcaps_units.spice", capacitor)
    unit = 2e-15 * 15.66 * 15.66
    assert plates["t01"][0] == pytest.approx(10 * unit)
    assert plates["t02"][0] == pytest.approx(10 * unit)
    assert plates["t12"][0] == pytest.approx(9 * unit)
    # ten units a side, each 0.03 % at one sigma: 0.0034 % of full scale for the ratio
    assert model.pair_sigma(plates, "t01", "t02") == pytest.approx(4.7e-3 / 15.66 / math.sqrt(10) / 2 / math.sqrt(2))


@pytest.mark.skipif(not KIT.is_dir(), reason="the kit's combined models are not installed")
def test_mim_model_follows_the_kit_corner(tmp_path):
    header = tmp_path / "header.spice"
    for corner, factor in (("nom", 1), ("high", 1), ("low", 1)):
        header.write_text(f".param corner_factor={factor}\n"
                          f'.include "{KIT}/continuous/parameters_cap_{corner}.spice"\n'
                          f'.include "{KIT}/continuous/models_global.spice"\n')
        value, sigma = model.mim_model(header)(15.66, 15.66)
        assert {"nom": 0.49e-12, "high": 0.55e-12, "low": 0.44e-12}[corner] == pytest.approx(value, rel=0.03)
        assert sigma == pytest.approx(4.7e-3 / 15.81, rel=0.02)
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(ModelError):
        model.mim_model(header)


def test_pattern_script_follows_the_deck():
    text, edges = pattern.script((model.ROOT / pattern.DECK).read_text())
    lines = [line.split() for line in text.splitlines()]
    assert len(lines) == len(edges) == 53
    by_edge = dict(zip(edges.astype(int), lines))
    assert by_edge[31][:3] == ["0", "1", "0"] and by_edge[33][:2] == ["1", "1"]
    assert by_edge[51][1] == "0" and by_edge[57][:2] == ["1", "0"]
    assert [float(value) for value in by_edge[57][3:]] == [6e-12, 4e-12]
    assert [float(value) for value in by_edge[81][3:]] == [6e-12, 4e-12]
    assert by_edge[77][0] == "1" and by_edge[83][0] == "0" and by_edge[87][0] == "1"
    assert [float(value) for value in by_edge[91][3:]] == [4e-12, 6e-12]
    assert [float(value) for value in by_edge[111][3:]] == [4e-12, 6e-12]
    assert [float(value) for value in by_edge[113][3:]] == [4e-12, 4e-12]
    assert [by_edge[cycle][0] for cycle in range(121, 137, 2)] == list("10011001")


def test_pattern_figures_of_a_known_drift():
    # steps of 0.2 V for a one and -0.2 V for a zero, and 10 uV of drift a cycle everywhere
    bits = {cycle: int((cycle - 33) // 2 % 2 == 0) for cycle in range(31, 137, 2)}
    end, level = {}, 0.9
    for cycle in range(31, 137, 2):
        level += (0.2 if bits[cycle] else -0.2) + 10e-6
        end[cycle] = level
    assert pattern.drift(end, ((37, 39), (41, 43)), (37,), (39,)) == pytest.approx(100 * 10e-6 / 0.4, rel=1e-3)

    # the 0.50 pattern 1, 0, 0, 1 with steps of 0.16 V and -0.16 V and 7 uV of drift a cycle
    for cycle in range(113, 137, 2):
        one = (cycle - 113) // 2 % 4 in (0, 3)
        end[cycle] = end[cycle - 2] + (0.16 if one else -0.16) + 7e-6
    found = pattern.pattern_figures(end)
    assert found["pattern_050_pct"] == pytest.approx(100 * 7e-6 / 0.32, rel=1e-3)
    assert found["test_pair_pct"] == pytest.approx(100 * 10e-6 / 0.4, rel=1e-3)
    del end[67]
    with pytest.raises(ModelError):
        pattern.pattern_figures(end)


def test_read_trace_fails_on_a_cut_trace(tmp_path):
    edges = np.array([31.0, 33.0, 35.0])
    trace = tmp_path / "trace.txt"
    trace.write_text("1 0 0.88 0.70 1.0\n2 1 0.70 0.92 0.9\n3 1 0.92 1.15 0.8\n")
    assert pattern.read_trace(trace, edges) == {31: 0.70, 33: 0.92, 35: 1.15}
    trace.write_text("1 0 0.88 0.70 1.0\n2 1 0.70 0.92 0.9\n")
    with pytest.raises(ModelError):
        pattern.read_trace(trace, edges)


def test_tester_errors_take_the_model_sign():
    # a pattern that drifts up by 0.05 % reads 0.05 % low, and the trim adds back the test pair's -0.02 %
    errors = pattern.tester_errors({"040": 0.05, "060": -0.01}, -0.02)
    assert errors == pytest.approx({"040": -0.07, "060": -0.01})


def test_injection_script_follows_the_injection_deck():
    lines = [line.split() for line in model.injection_script("sensor").splitlines()]
    assert len(lines) == len(model.INJECTION_EDGES) == 13
    assert [line[0] for line in lines] == list("0110011001100")
    assert all(line[1:] == ["0", "0", "0", "0"] for line in lines)
    assert all(line[1] == "1" for line in (line.split() for line in model.injection_script("test").splitlines()))
    by_edge = dict(zip(model.INJECTION_EDGES, (int(line[0]) for line in lines)))
    for kind, cycles in model.INJECTION_READS.items():
        assert all((by_edge[cycle - 2], by_edge[cycle]) == (int(kind[0]), int(kind[1])) for cycle in cycles)


def test_cycle_changes_of_a_known_trace(tmp_path):
    # o1 moves 10 uV a cycle, with 1, 2, 3 and 4 uV more in the cycles of kinds 01, 11, 10 and 00
    extra = {41: 1, 49: 1, 43: 2, 51: 2, 45: 3, 53: 3, 47: 4, 55: 4}
    level, rows = 0.8, []
    for number, edge in enumerate(model.INJECTION_EDGES, start=1):
        level += 10e-6 + 1e-6 * extra.get(edge, 0)
        rows.append(f"{number} 0 0.7 {level:.12f} 0.9\n")
    trace = tmp_path / "trace.txt"
    trace.write_text("".join(rows))
    changes = model.cycle_changes(trace)
    assert changes == pytest.approx({"01": 11e-6, "11": 12e-6, "10": 13e-6, "00": 14e-6}, rel=1e-6)
    trace.write_text("".join(rows[:-1]))
    with pytest.raises(ModelError):
        model.cycle_changes(trace)
    trace.write_text("".join(rows[:-1]) + "13 0 0.7\n")
    with pytest.raises(ModelError):
        model.cycle_changes(trace)
