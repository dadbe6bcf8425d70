"""Figures that the SAR's flow script reads from the OpenROAD flow's reports."""
from pathlib import Path

import pytest

from flow import sar_flow
from flow.sar_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "sar_flow"


def case(name):
    return (CASES / name).read_text()


def sections(report):
    """The corner report split at its section heads, each head with its lines."""
    parts = []
    for line in report.splitlines(keepends=True):
        if line.startswith("corner "):
            parts.append("")
        parts[-1] += line
    return parts


# route log: the count after the last iteration

def test_route_reads_the_last_count():
    # 33, 14, 0 over three iterations
    assert sar_flow.route_violations(case("route.log")) == 0


def test_route_reads_a_last_count_that_is_not_zero():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert sar_flow.route_violations(log) == 3


def test_route_without_a_count_fails():
    log = "".join(line for line in case("route.log").splitlines(keepends=True)
                  if "Number of violations" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        sar_flow.route_violations(log)


def test_route_with_a_garbled_count_fails():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(FlowError, match="unreadable"):
        sar_flow.route_violations(log)


def test_route_cut_off_after_its_last_count_fails():
    log = case("route.log")
    log = log[:log.index("Complete detail routing")]
    with pytest.raises(FlowError, match="finished detailed route"):
        sar_flow.route_violations(log)


def test_route_of_an_empty_log_fails():
    with pytest.raises(FlowError):
        sar_flow.route_violations("")


# corner report: each corner's slack and the worse of the two

def test_corner_slacks_take_the_worse_path_group_of_each_section():
    # each section holds the clk group and the asynchronous (recovery and removal) group
    slacks = sar_flow.corner_slacks(case("corners.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(8.9571)
    assert slacks[("slow", "min")] == pytest.approx(0.2975)
    assert slacks[("fast", "max")] == pytest.approx(9.5449)
    assert slacks[("fast", "min")] == pytest.approx(0.1247)


def test_worst_setup_is_slow_and_worst_hold_is_fast():
    setup, hold = sar_flow.worst_slacks(sar_flow.corner_slacks(case("corners.rpt")))
    assert setup == pytest.approx(8.9571)
    assert hold == pytest.approx(0.1247)


def test_worst_does_not_depend_on_the_corner_order():
    parts = sections(case("corners.rpt"))
    reordered = "".join(parts[2:] + parts[:2])
    assert reordered.startswith("corner fast")
    setup, hold = sar_flow.worst_slacks(sar_flow.corner_slacks(reordered))
    assert setup == pytest.approx(8.9571)
    assert hold == pytest.approx(0.1247)


def test_worst_follows_the_corner_when_the_values_swap():
    # the fast corner now has the smaller setup slack and the slow one the smaller hold slack
    report = case("corners.rpt")
    for old, new in (("8.9571", "@setup"), ("9.5449", "8.9571"), ("@setup", "9.5449"),
                     ("0.2975", "@hold"), ("0.1247", "0.2975"), ("@hold", "0.1247")):
        report = report.replace(old, new)
    slacks = sar_flow.corner_slacks(report)
    assert slacks[("fast", "max")] == pytest.approx(8.9571)
    assert slacks[("slow", "min")] == pytest.approx(0.1247)
    assert sar_flow.worst_slacks(slacks) == pytest.approx((8.9571, 0.1247))


def test_violated_slack_reads_negative():
    report = case("corners.rpt").replace("0.1247   slack (MET)", "-0.0613   slack (VIOLATED)")
    assert sar_flow.worst_slacks(sar_flow.corner_slacks(report))[1] == pytest.approx(-0.0613)


def test_missing_corner_section_fails():
    parts = sections(case("corners.rpt"))
    report = "".join(part for part in parts if not part.startswith("corner fast min"))
    with pytest.raises(FlowError, match="no min path at the fast corner"):
        sar_flow.corner_slacks(report)


def test_section_without_a_path_fails():
    parts = sections(case("corners.rpt"))
    report = "".join(part if not part.startswith("corner slow max") else "corner slow max\nNo paths found.\n"
                     for part in parts)
    with pytest.raises(FlowError, match="no max path at the slow corner"):
        sar_flow.corner_slacks(report)


def test_garbled_slack_fails():
    report = case("corners.rpt").replace("8.9571   slack (MET)", "8.95x1   slack (MET)")
    with pytest.raises(FlowError, match="unreadable slack"):
        sar_flow.corner_slacks(report)


def test_slack_that_disagrees_with_its_verdict_fails():
    report = case("corners.rpt").replace("0.1247   slack (MET)", "-0.1247   slack (MET)")
    with pytest.raises(FlowError, match="disagree"):
        sar_flow.corner_slacks(report)


def test_repeated_section_fails():
    report = case("corners.rpt")
    with pytest.raises(FlowError, match="twice"):
        sar_flow.corner_slacks(report + sections(report)[0])


def test_empty_corner_report_fails():
    with pytest.raises(FlowError):
        sar_flow.corner_slacks("")


# final constraints: the derate

def test_derate_of_the_final_constraints_passes():
    sar_flow.check_derate(case("final.sdc"))


def test_constraints_without_the_derate_fail():
    sdc = "".join(line for line in case("final.sdc").splitlines(keepends=True)
                  if not line.startswith("set_timing_derate"))
    with pytest.raises(FlowError, match="early derate"):
        sar_flow.check_derate(sdc)


def test_a_wrong_late_derate_fails():
    sdc = case("final.sdc").replace("1.05", "1.1")
    with pytest.raises(FlowError, match="late derate"):
        sar_flow.check_derate(sdc)


def test_swapped_early_and_late_derates_fail():
    sdc = case("final.sdc").replace("0.95", "@").replace("1.05", "0.95").replace("@", "1.05")
    with pytest.raises(FlowError):
        sar_flow.check_derate(sdc)


# flow outputs and the flow itself

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing flow output"):
        sar_flow.read(tmp_path / "6_corners.rpt")


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        sar_flow.run_flow(tmp_path / "work")


def test_flow_that_stops_fails(tmp_path, monkeypatch):
    # a flow home whose make target fails at once
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo stopped; exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(FlowError, match="exit 2"):
        sar_flow.run_flow(tmp_path / "work")


# stall watch

PROC = CASES / "proc"


def test_process_table_sums_own_and_reaped_ticks():
    table = sar_flow.process_table(PROC)
    # make: 50 + 10 of its own and 7 + 3 of reaped children
    assert table[100] == (1, "S", 70)
    assert table[101] == (100, "S", 440)


def test_process_table_reads_a_name_with_spaces_and_parentheses():
    assert sar_flow.process_table(PROC)[102] == (101, "S", 35)


def test_descendants_keep_to_the_tree():
    table = sar_flow.process_table(PROC)
    assert sorted(sar_flow.descendants(table, 100)) == [100, 101, 102]
    assert sar_flow.descendants(table, 101) == [101, 102]


def test_garbled_process_status_fails(tmp_path):
    (tmp_path / "7").mkdir()
    (tmp_path / "7" / "stat").write_text("7 (make) S one 7\n")
    with pytest.raises(FlowError, match="unreadable process status"):
        sar_flow.process_table(tmp_path)


def test_stall_watch_trips_after_its_count_of_idle_polls():
    watch = sar_flow.StallWatch(3)
    assert [watch.stalled(ticks) for ticks in (10, 10, 10, 10)] == [False, False, False, True]


def test_stall_watch_restarts_when_cpu_time_grows():
    watch = sar_flow.StallWatch(3)
    assert [watch.stalled(ticks) for ticks in (10, 10, 10, 11, 11, 11)] == [False] * 6


def test_stall_watch_refuses_falling_cpu_time():
    watch = sar_flow.StallWatch(3)
    watch.stalled(10)
    with pytest.raises(FlowError, match="fell"):
        watch.stalled(9)


def test_flow_that_sleeps_is_ended_and_fails(tmp_path, monkeypatch):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@sleep 60\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(sar_flow, "POLL_SECONDS", 0.1)
    monkeypatch.setattr(sar_flow, "STALL_POLLS", 5)
    with pytest.raises(FlowError, match="no CPU time over 5 polls") as error:
        sar_flow.run_flow(tmp_path / "work")
    assert "sleep" in str(error.value)
    assert (tmp_path / "work" / "stall.txt").is_file()


def test_flow_that_computes_is_not_ended(tmp_path, monkeypatch):
    home = tmp_path / "flow"
    home.mkdir()
    busy = "import time\\nend = time.process_time() + 1.5\\nwhile time.process_time() < end: pass"
    (home / "Makefile").write_text(f'finish:\n\t@python3 -c "exec(\'{busy}\')"\n')
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(sar_flow, "POLL_SECONDS", 0.1)
    monkeypatch.setattr(sar_flow, "STALL_POLLS", 5)
    sar_flow.run_flow(tmp_path / "work")


def test_flow_environment_sets_a_terminal_type_when_none_is_given(tmp_path):
    environment = sar_flow.flow_environment({"PATH": "/usr/bin"}, tmp_path)
    assert environment == {"PATH": "/usr/bin", "TMPDIR": str(tmp_path), "TERM": "xterm"}


def test_flow_environment_replaces_a_dumb_terminal(tmp_path):
    base = {"TERM": "dumb", "HOME": "/home"}
    environment = sar_flow.flow_environment(base, tmp_path)
    assert environment["TERM"] == "xterm"
    assert environment["HOME"] == "/home"
    assert base["TERM"] == "dumb"
