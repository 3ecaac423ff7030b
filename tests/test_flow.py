import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_flow", Path(__file__).parent.parent / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def table(*groups):
    lines = ["Group                                  Slack", "--------------------------------------------"]
    lines += [f"{name:<30}{slack:>14.2f}" for name, slack in groups]
    return "\n".join(lines) + "\n\n"


def checks(slow_setup, fast_setup, slow_hold, fast_hold, antenna_nets=0):
    text = f"antenna_nets {antenna_nets}\n"
    text += "corner slow max\n" + table(("asynchronous", 30.0), ("clk", slow_setup))
    text += "corner slow min\n" + table(("asynchronous", 1.0), ("clk", slow_hold))
    text += "corner fast max\n" + table(("asynchronous", 30.0), ("clk", fast_setup))
    text += "corner fast min\n" + table(("asynchronous", 1.0), ("clk", fast_hold))
    return text


def write_run(work, text, listed=0, logged=0):
    reports = work / "reports" / "sky130hd" / "ragtune_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "ragtune_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_ragtune_checks.rpt").write_text(text)
    entry = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 52.\n" f"[INFO DRT-0199]   Number of violations = {logged}.\n")


def test_known_run(tmp_path):
    write_run(tmp_path, checks(18.3, 18.76, 0.43, 0.12))
    assert run_flow.figures(tmp_path) == (0, pytest.approx(18.3), pytest.approx(0.12))


def test_worst_corner_in_both_orders(tmp_path):
    slacks = run_flow.corner_slacks(checks(5.0, 7.0, 0.3, 0.2))
    assert slacks["slow", "max"] == 5.0 and slacks["fast", "min"] == 0.2
    write_run(tmp_path / "a", checks(5.0, 7.0, 0.3, 0.2))
    write_run(tmp_path / "b", checks(7.0, 5.0, 0.2, 0.3))
    assert run_flow.figures(tmp_path / "a")[1:] == run_flow.figures(tmp_path / "b")[1:] == (5.0, 0.2)


def test_worst_group_is_taken():
    text = checks(18.0, 18.0, 0.5, 0.5)
    text = text.replace(table(("asynchronous", 1.0), ("clk", 0.5)), table(("asynchronous", -0.4), ("clk", 0.5)), 1)
    assert run_flow.corner_slacks(text)["slow", "min"] == -0.4


def test_violations_add_routing_and_antennas(tmp_path):
    write_run(tmp_path, checks(18.0, 18.0, 0.5, 0.5, antenna_nets=2), listed=3, logged=3)
    assert run_flow.figures(tmp_path)[0] == 5


def test_disagreeing_route_counts_fail(tmp_path):
    write_run(tmp_path, checks(18.0, 18.0, 0.5, 0.5), listed=0, logged=4)
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    write_run(tmp_path, checks(18.0, 18.0, 0.5, 0.5))
    (tmp_path / "reports" / "sky130hd" / "ragtune_ctrl" / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)


def test_missing_corner_fails():
    text = checks(18.0, 18.0, 0.5, 0.5)
    text = text[: text.index("corner fast min")]
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slacks(text)


@pytest.mark.parametrize("damage", ["value", "header", "empty", "antenna"])
def test_garbled_report_fails(tmp_path, damage):
    text = checks(18.0, 18.0, 0.5, 0.5)
    if damage == "value":
        text = text.replace("18.00", "INF", 1)
    elif damage == "header":
        text = text.replace("Group", "Path", 1)
    elif damage == "empty":
        text = text.replace(table(("asynchronous", 30.0), ("clk", 18.0)), "\n", 1)
    elif damage == "antenna":
        text = text.replace("antenna_nets 0", "antenna_nets none")
    write_run(tmp_path, text)
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(tmp_path)
