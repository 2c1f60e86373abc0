"""Reading of the logic flow's reports and the worst of both parts."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic_flow_report as report  # noqa: E402

SDC = ROOT / "flow" / "kiln_switched" / "constraint.sdc"


def make_part(folder, slow="logic_flow_sta_slow.txt", fast="logic_flow_sta_fast.txt",
              drc="logic_flow_route_drc.rpt"):
    folder.mkdir()
    for case, name in ((slow, "sta_slow.txt"), (fast, "sta_fast.txt"), (drc, "route_drc.rpt")):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_known_figures(tmp_path):
    figures = report.part_figures("switched", make_part(tmp_path / "part"), SDC)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.4172)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2072)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.9645)
    assert figures["unconstrained_endpoints"] == 0
    # two detailed-route violations and one antenna violation
    assert figures["route_violations"] == 3


def test_negative_slack_keeps_its_sign(tmp_path):
    part = make_part(tmp_path / "part")
    lines = report.format_figures({"switched": report.part_figures("switched", part, SDC)})
    assert "switched_hold_slack_fast_ns = -0.0315" in lines
    assert "hold_slack_fast_ns = -0.0315" in lines


def test_empty_route_report_is_no_violation(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("")
    assert report.count_route_violations(path) == 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_both_parts_in_either_order(tmp_path, order):
    folders = {
        "a": make_part(tmp_path / "a"),
        "b": make_part(tmp_path / "b", slow="logic_flow_sta_other_slow.txt",
                       fast="logic_flow_sta_other_fast.txt"),
    }
    parts = {name: report.part_figures(name, folders[name], SDC) for name in order}
    worst = report.worst_of(parts)
    assert worst["setup_slack_slow_ns"] == pytest.approx(0.4172)
    assert worst["hold_slack_slow_ns"] == pytest.approx(0.1504)
    assert worst["setup_slack_fast_ns"] == pytest.approx(0.8270)
    assert worst["hold_slack_fast_ns"] == pytest.approx(-0.0315)
    assert worst["route_violations"] == 3 + 2


def test_main_prints_every_figure(tmp_path, capsys):
    part = make_part(tmp_path / "part")
    assert report.main(["--part", "switched", str(part), str(SDC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[-5:] == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                          "setup_slack_fast_ns", "hold_slack_fast_ns"]
    assert "switched_setup_slack_slow_ns" in names
    assert "route_violations = 3" in lines


@pytest.mark.parametrize("missing", ["slow", "fast", "drc"])
def test_missing_report_fails_with_no_figure(tmp_path, capsys, missing):
    cases = {"slow": "logic_flow_sta_slow.txt", "fast": "logic_flow_sta_fast.txt",
             "drc": "logic_flow_route_drc.rpt"}
    cases[missing] = None
    part = make_part(tmp_path / "part", *cases.values())
    assert report.main(["--part", "switched", str(part), str(SDC)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_line_fails(tmp_path):
    part = make_part(tmp_path / "part", slow="logic_flow_sta_garbled.txt")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.part_figures("switched", part, SDC)


def test_wrong_corner_fails(tmp_path):
    part = make_part(tmp_path / "part", slow="logic_flow_sta_fast.txt")
    with pytest.raises(report.ReportError, match="corner"):
        report.part_figures("switched", part, SDC)


def test_count_that_disagrees_with_its_list_fails(tmp_path):
    text = (CASES / "logic_flow_sta_slow.txt").read_text()
    path = tmp_path / "sta_slow.txt"
    path.write_text(text.replace("loop_count = 0", "loop_count = 2"))
    with pytest.raises(report.ReportError, match="loop_count"):
        report.read_sta_report(path, "slow")


def test_garbled_route_report_fails(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("Metal2 short at (1, 2)\n")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.count_route_violations(path)


def test_unconstrained_endpoint_fails_unless_a_false_path_names_it(tmp_path):
    part = make_part(tmp_path / "part", slow="logic_flow_sta_unconstrained.txt",
                     fast="logic_flow_sta_other_fast.txt")
    with pytest.raises(report.ReportError, match="unconstrained_endpoint sleep"):
        report.part_figures("always_on", part, SDC)
    figures = report.part_figures("always_on", part, CASES / "logic_flow_false_path.sdc")
    assert figures["unconstrained_endpoints"] == 1


def test_hold_only_false_path_excuses_nothing():
    names = report.false_path_names((CASES / "logic_flow_false_path.sdc").read_text())
    assert names == ["sleep"]
