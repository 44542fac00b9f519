import pytest

from moorc.logic import (BENCH_END, TIMING_END, FigureError, antenna_violations, read_figure,
                         read_slack, route_violations)

BENCH_OUTPUT = """\
FAIL at 30734000000, active edge 15360: valid is 1, expected 0
FAIL at 34830000000, active edge 17408: valid is 1, expected 0
FAIL at 38926000000, active edge 19456: dout 117966, reference 117965
test 0 tsel 0: 15 words, mean 0.450000 of full scale
checked 45 words, 31 boundaries blanked
failures = 3
end of test
- verif/sinc2_tb.sv:204: Verilog $finish
"""

TIMING_OUTPUT = """\
                           1.025   data required time
                              1.081   slack (MET)
corner = slow
setup_slack_ns = 19.367
hold_slack_ns = -0.042
end of timing
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {final} violations.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
Design area 9305 um^2 56% utilization.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (19.8750, 110.4600) - (20.1650, 110.5550) on Layer met1
"""


def test_reads_a_complete_bench_output():
    assert read_figure(BENCH_OUTPUT, "failures", BENCH_END) == 3
    assert read_figure(BENCH_OUTPUT.replace("failures = 3", "failures = 0"), "failures", BENCH_END) == 0


@pytest.mark.parametrize("cut", ["failures = 3\n", "failures = 3\nend of", "failures = "])
def test_truncated_bench_output_fails(cut):
    text = BENCH_OUTPUT[:BENCH_OUTPUT.index("failures")] + cut
    with pytest.raises(FigureError):
        read_figure(text, "failures", BENCH_END)


@pytest.mark.parametrize("old, new", [("failures = 3", "failures = 3x"), ("failures = 3", "failures = -3"),
                                      ("failures = 3", "failures = 2.5"), ("failures = 3", "failed = 3"),
                                      ("failures = 3", "failures = 3\nfailures = 0"),
                                      ("failures = 3", "failures = \x00\x17")])
def test_garbled_bench_output_fails(old, new):
    with pytest.raises(FigureError):
        read_figure(BENCH_OUTPUT.replace(old, new), "failures", BENCH_END)


def test_reads_slacks_of_either_sign():
    assert read_figure(TIMING_OUTPUT, "setup_slack_ns", TIMING_END, integer=False) == pytest.approx(19.367)
    assert read_figure(TIMING_OUTPUT, "hold_slack_ns", TIMING_END, integer=False) == pytest.approx(-0.042)


@pytest.mark.parametrize("value", ["nan", "inf", "1e+30", "INF", ""])
def test_slack_that_is_no_number_fails(value):
    with pytest.raises(FigureError):
        read_figure(TIMING_OUTPUT.replace("19.367", value), "setup_slack_ns", TIMING_END, integer=False)


def test_slack_of_a_check_with_no_path_fails():
    untimed = TIMING_OUTPUT.replace("19.367", "1000000043329398871556523614962693701632.000")
    with pytest.raises(FigureError):
        read_slack(untimed, "setup_slack_ns")
    assert read_slack(TIMING_OUTPUT, "hold_slack_ns") == pytest.approx(-0.042)


def test_timing_output_cut_short_fails():
    with pytest.raises(FigureError):
        read_figure(TIMING_OUTPUT.replace(TIMING_END, ""), "hold_slack_ns", TIMING_END, integer=False)


def test_route_violations_come_from_the_final_iteration():
    assert route_violations(ROUTE_LOG.format(final=0, nets=0, pins=0), "") == 0
    assert route_violations(ROUTE_LOG.format(final=2, nets=0, pins=0), DRC_ENTRY * 2) == 2


def test_route_log_and_report_that_disagree_fail():
    with pytest.raises(FigureError):
        route_violations(ROUTE_LOG.format(final=0, nets=0, pins=0), DRC_ENTRY)
    with pytest.raises(FigureError):
        route_violations(ROUTE_LOG.format(final=3, nets=0, pins=0), DRC_ENTRY * 2)


def test_route_log_without_a_count_fails():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0)
    with pytest.raises(FigureError):
        route_violations("\n".join(line for line in log.splitlines() if "DRT-0199" not in line), "")
    with pytest.raises(FigureError):
        route_violations(log.replace("violations = 0.", "violations = none."), "")


def test_antenna_violations_come_from_the_last_check():
    assert antenna_violations(ROUTE_LOG.format(final=0, nets=1, pins=2)) == 1
    assert antenna_violations(ROUTE_LOG.format(final=0, nets=0, pins=0)) == 0


def test_route_log_without_an_antenna_check_fails():
    log = ROUTE_LOG.format(final=0, nets=0, pins=0)
    with pytest.raises(FigureError):
        antenna_violations(log[:log.index("[INFO GRT-0012]")])
