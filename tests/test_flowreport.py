from pathlib import Path

import pytest

from gabrine.flowreport import ReportError, figures, main

CASES = Path(__file__).parent / "cases"


def report(**changes):
    text = (CASES / "flow_report.log").read_text()
    for old, new in changes.values():
        text = text.replace(old, new)
    return text


def test_worst_of_both_corners():
    result, slack = figures(report())
    assert result == {"setup_slack_ns": 0.4865, "hold_slack_ns": 0.1969, "violations": 0}
    assert slack["fast"] == (2.4005, 0.1969)


def test_worst_is_taken_whichever_corner_holds_it():
    swapped = report(slow=("corner slow setup 0.4865 hold 0.8504", "corner slow setup 2.4005 hold 0.1969"),
                     fast=("corner fast setup 2.4005 hold 0.1969", "corner fast setup -0.4865 hold 0.8504"))
    result, _ = figures(swapped)
    assert result["setup_slack_ns"] == -0.4865
    assert result["hold_slack_ns"] == 0.1969


def test_violations_add_drc_and_antennas():
    result, _ = figures(report(drc=("routing_drc 0", "routing_drc 3"), antenna=("antenna_nets 0", "antenna_nets 2")))
    assert result["violations"] == 5


@pytest.mark.parametrize("change", [("corner fast setup 2.4005 hold 0.1969\n", ""),
                                    ("corner fast setup 2.4005", "corner fast setup INF"),
                                    ("routing_drc 0\n", ""),
                                    ("antenna_nets 0", "antenna_nets"),
                                    ("antenna_nets 0\n", "antenna_nets 0\nantenna_nets 1\n"),
                                    ("corner slow setup 0.4865 hold 0.8504\n",
                                     "corner slow setup 0.4865 hold 0.8504\ncorner slow setup 0.5 hold 0.9\n")])
def test_missing_or_garbled_figure_fails(change):
    with pytest.raises(ReportError):
        figures(report(change=change))


def test_command_needs_the_netlist(tmp_path, capsys):
    netlist = tmp_path / "routed.v"
    assert main([str(CASES / "flow_report.log"), str(netlist)]) == 1
    netlist.write_text("module gabrine_encoder (); endmodule\n")
    assert main([str(CASES / "flow_report.log"), str(netlist)]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 0.4865" in printed and "violations = 0" in printed
    assert main([str(tmp_path / "missing.log"), str(netlist)]) == 1
