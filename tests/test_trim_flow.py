import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import trim_flow
from trim_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"
FINISH = (CASES / "trim_flow_finish.rpt").read_text()
ROUTE = (CASES / "trim_flow_route.log").read_text()
REPORT_LOG = (CASES / "trim_flow_report.log").read_text()


def swap_paths(report):
    """The worse path of each section moves to the other corner and to the other place in the section."""
    report = report.replace("0.11   slack", "X.XX   slack").replace("0.35   slack", "0.11   slack")
    report = report.replace("X.XX   slack", "0.35   slack")
    return report.replace("4.39   slack", "Y.YY   slack").replace("5.77   slack", "4.39   slack").replace(
        "Y.YY   slack", "5.77   slack")


def swap_power(report):
    head, power = report.split("Corner: slow\nGroup", 1)
    slow, fast = ("Corner: slow\nGroup" + power).split("Corner: fast\n")
    return head + "Corner: fast\n" + fast + slow


def flow_folder(tmp_path, finish=FINISH, route=ROUTE, report_log=REPORT_LOG):
    logs = tmp_path / "logs" / trim_flow.STAGE
    reports = tmp_path / "reports" / trim_flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route)
    (logs / "6_report.log").write_text(report_log)
    (reports / "6_finish.rpt").write_text(finish)
    return tmp_path


# KNOWN ANSWERS
def test_known_excerpt(tmp_path):
    result = trim_flow.figures(flow_folder(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(4.39)
    assert result["setup_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.11)
    assert result["hold_corner"] == "fast"
    assert result["cell_area_um2"] == pytest.approx(1376)
    assert result["power_uw"] == pytest.approx(114.0)


def test_last_iteration_counts():
    assert trim_flow.route_violations(ROUTE.replace("violations = 0.", "violations = 3.")) == 3
    assert trim_flow.route_violations(ROUTE) == 0


# WORST OF TWO CORNERS
def test_swapped_slacks():
    swapped = swap_paths(FINISH)
    assert trim_flow.worst_slack(swapped, "max") == (pytest.approx(4.39), "fast")
    assert trim_flow.worst_slack(swapped, "min") == (pytest.approx(0.11), "slow")
    assert trim_flow.worst_slack(FINISH, "max") == (pytest.approx(4.39), "slow")
    assert trim_flow.worst_slack(FINISH, "min") == (pytest.approx(0.11), "fast")


def test_swapped_power():
    assert trim_flow.total_power(FINISH) == {"slow": pytest.approx(79.8e-6), "fast": pytest.approx(114e-6)}
    assert trim_flow.total_power(swap_power(FINISH)) == {"slow": pytest.approx(79.8e-6), "fast": pytest.approx(114e-6)}


def test_violated_slack_is_negative():
    violated = FINISH.replace("0.11   slack (MET)", "-0.02   slack (VIOLATED)")
    assert trim_flow.worst_slack(violated, "min") == (pytest.approx(-0.02), "fast")


# MISSING OR GARBLED
@pytest.mark.parametrize("finish", [
    FINISH.replace("finish report_checks -path_delay min", "finish report_checks -path_delay mid"),
    FINISH.replace("4.39   slack", "4.3x9   slack"),
    FINISH.replace("0.11   slack (MET)", "0.11   slack (VIOLATED)"),
    FINISH.replace("Corner: fast\n\nFanout", "Corner: typical\n\nFanout"),
    FINISH.replace("worst slack max 4.39", "worst slack max 5.77"),
    FINISH.replace("Corner: fast\nGroup", "Group"),
    FINISH.replace("Total                  8.38e-05", "Total                  1.38e-05"),
    FINISH.split("finish report_power")[0],
    "",
])
def test_garbled_report_fails(tmp_path, finish):
    with pytest.raises(ReportError):
        trim_flow.figures(flow_folder(tmp_path, finish=finish))


@pytest.mark.parametrize("route", [
    ROUTE.replace("violations = 0.", "violations = none."),
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE.replace("DRT-0199", "DRT-0000"),
])
def test_garbled_route_log_fails(tmp_path, route):
    with pytest.raises(ReportError):
        trim_flow.figures(flow_folder(tmp_path, route=route))


def test_garbled_area_fails(tmp_path):
    with pytest.raises(ReportError):
        trim_flow.figures(flow_folder(tmp_path, report_log=REPORT_LOG.replace("1376 um^2", "1,376 um^2")))


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "reports" / trim_flow.STAGE / "6_finish.rpt").unlink()
    with pytest.raises(ReportError):
        trim_flow.figures(folder)


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo stopped in floorplan; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        trim_flow.main()
    assert stop.value.code not in (0, None)
    assert "route_violations" not in capsys.readouterr().out


# ROUTED NETLIST AGAINST THE COMMITTED ONE
def routed_folder(tmp_path):
    results = tmp_path / "results" / trim_flow.STAGE
    results.mkdir(parents=True)
    for name, case in (("6_final.v", "known.v"), ("6_final.spef", "known_parasitics.txt")):
        (results / name).write_text((CASES / "trim_netlist" / case).read_text())
    return tmp_path


def test_netlist_as_committed_has_no_changes(tmp_path):
    work = routed_folder(tmp_path)
    committed = tmp_path / "trim_routed.spice"
    committed.write_text(trim_flow.trim_netlist.generate(work / "results" / trim_flow.STAGE, trim_flow.trim_netlist.kit_path()))
    assert trim_flow.netlist_changes(work, committed) == 0


def test_netlist_changes_count_each_line_either_way(tmp_path):
    work = routed_folder(tmp_path)
    committed = tmp_path / "trim_routed.spice"
    text = trim_flow.trim_netlist.generate(work / "results" / trim_flow.STAGE, trim_flow.trim_netlist.kit_path())
    text = text.replace("cw_held_0_ held_0_ vss 4.200f", "cw_held_0_ held_0_ vss 4.300f")
    text = text.replace("x_101_ held_0_ vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1\n", "")
    committed.write_text(text)
    assert trim_flow.netlist_changes(work, committed) == 3


def test_missing_committed_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="committed routed netlist"):
        trim_flow.netlist_changes(routed_folder(tmp_path), tmp_path / "none.spice")


def test_missing_routed_results_fail(tmp_path):
    with pytest.raises(ReportError, match="routed netlist: missing input"):
        trim_flow.netlist_changes(tmp_path, tmp_path / "none.spice")
