import shutil
from pathlib import Path

import pytest

from moorc import tester
from moorc.tester import ReadError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
# a test-mode run folder of made-up figures, written for these tests and never simulated
RUN = CASES / "testmode_run"
COMMAND = "signoff sim signoff/moorc.toml testmode testmode_gain model --corner tt"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_values_known():
    values = tester.read_values(RUN / "values.csv")
    assert values["count_test", "tt"] == (129.0, "ones", "schematic")
    assert values["ratio_error", "tt"][0] == pytest.approx(0.0123)
    assert len(values) == 5


def test_values_with_crlf(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where,value,unit,netlist\r\ncount,tt sample 3,116,ones,schematic\r\n")
    assert tester.read_values(path) == {("count", "tt sample 3"): (116.0, "ones", "schematic")}


@pytest.mark.parametrize("name, words", [("values_garbled.csv", "not a number"), ("values_truncated.csv", "cut short")])
def test_values_bad(name, words):
    with pytest.raises(ReadError, match=words):
        tester.read_values(CASES / name)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("row,where,value\ncount,tt,116\n", "header"),
    ("row,where,value,unit,netlist\ncount,tt,116,ones\n", "fields"),
    ("row,where,value,unit,netlist\ncount,tt,nan,ones,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ncount,tt,116,ones,schematic\ncount,tt,115,ones,schematic\n", "twice"),
])
def test_values_malformed(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReadError, match=words):
        tester.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(ReadError, match="No such file"):
        tester.read_values(tmp_path / "values.csv")


def test_figures_of_a_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\ntransfer_ugf        =  4.352464e+06\n"
                                      "pm_deg = 7.7766300000e+01\nword_gain = 12x\n")
    figures = tester.read_figures(tmp_path)
    assert figures["transfer_ugf"] == 4.352464e6
    assert figures["pm_deg"] == pytest.approx(77.7663)
    assert "doing" not in figures
    with pytest.raises(ReadError, match="word_gain is not a number"):
        tester.need(figures, "word_gain", tmp_path)
    with pytest.raises(ReadError, match="no figure word_equal"):
        tester.need(figures, "word_equal", tmp_path)


def test_trim_known_answer():
    # 262 counts above half scale, and the gain pair 4.5/9.5 of full scale plus that trim less 5.47 counts
    counts, percent = tester.offset_trim(131334)
    assert counts == 262
    assert percent == pytest.approx(100 * 262 / 262144)
    assert tester.offset_trim(130810)[0] == -262

    ideal, error, error_pct = tester.gain_check(124430, 262)
    assert ideal == pytest.approx(124173.4737, abs=1e-4)
    assert error == pytest.approx(-5.4737, abs=1e-4)
    assert error_pct == pytest.approx(-5.4737 / 2621.44, abs=1e-6)
    assert tester.gain_check(124173.4737 + 262, 262)[1] == pytest.approx(0, abs=1e-3)


def test_limit_counts():
    assert tester.counts_of(0.3) == 786
    assert tester.counts_of(-0.1) == 262


def test_procedure_of_known_run():
    text = tester.procedure(RUN, "signoff/moorc.toml", COMMAND)
    assert "`make testmode`" in text and COMMAND in text
    assert "| 129 | testmode at tt (1.8 V, 27 C), transistors, extracted integ1, schematic bias |" in text
    assert "| 4 | 1 | 0 | released | 1,027 to 65,538 | read 126 words" in text
    assert "262.0 counts (0.09995 %FS)" in text
    assert "-5.5 counts (-0.002088 %FS)" in text
    assert "-786 to 786 counts" in text and "-262 to 262 counts" in text
    assert "124,173.5" in text
    assert "0.0102 % of full scale" in text


@pytest.mark.parametrize("line, words", [("word_gain = 124430\n", "no figure word_gain"),
                                         ("word_equal = 131334\n", "no figure word_equal")])
def test_procedure_missing_word(tmp_path, line, words, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "model/tt/command.log"
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(SystemExit) as stop:
        tester.main([str(run), "--command", COMMAND, "-o", str(tmp_path / "procedure.md")])
    assert stop.value.code != 0 and words in str(stop.value.code)
    assert not (tmp_path / "procedure.md").exists()


def test_procedure_unparseable_word(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "model/tt/command.log"
    log.write_text(log.read_text().replace("word_equal = 131334", "word_equal = 1313x4"))
    with pytest.raises(ReadError, match="word_equal is not a number"):
        tester.procedure(run, "signoff/moorc.toml", COMMAND)


def test_procedure_missing_count(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "count_gain_pair" not in line))
    with pytest.raises(ReadError, match="no value of row count_gain_pair at tt"):
        tester.procedure(run, "signoff/moorc.toml", COMMAND)


def test_procedure_wrong_corner():
    with pytest.raises(ReadError, match="not at the tester's"):
        tester.procedure(RUN, "signoff/moorc.toml", COMMAND, corner="ss_cold")
