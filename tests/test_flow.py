import os
import shutil
from pathlib import Path

import pytest

from krivt import flow_bench
from krivt.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# router violations

def test_violations_after_the_last_iteration():
    assert flow_bench.router_violations(text("route_clean.log")) == 0
    assert flow_bench.router_violations(text("route_left.log")) == 7


def test_garbled_violation_count_fails():
    with pytest.raises(FlowError, match="garbled"):
        flow_bench.router_violations(text("route_garbled.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        flow_bench.router_violations(text("route_unfinished.log"))


# slack per corner

def test_corner_slacks_known_answer():
    slacks = flow_bench.corner_slacks(text("report_slow_worse.json"))
    assert slacks == {"slow": {"setup": -0.2125, "hold": 0.3904},
                      "fast": {"setup": 3.8811, "hold": 0.0712}}


def test_worst_picks_either_corner_and_keeps_the_sign():
    slow_worse = flow_bench.corner_slacks(text("report_slow_worse.json"))
    assert flow_bench.worst(slow_worse, "setup") == -0.2125
    assert flow_bench.worst(slow_worse, "hold") == 0.0712
    fast_worse = flow_bench.corner_slacks(text("report_fast_worse.json"))
    assert flow_bench.worst(fast_worse, "setup") == 1.5
    assert flow_bench.worst(fast_worse, "hold") == 0.084


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="corner:fast"):
        flow_bench.corner_slacks(text("report_no_fast.json"))


def test_slack_that_is_no_number_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow_bench.corner_slacks(text("report_text_slack.json"))


def test_cut_metrics_file_fails():
    with pytest.raises(FlowError, match="not JSON"):
        flow_bench.corner_slacks(text("report_cut.json"))


# whole bench around a stand-in flow

def fake_flow(tmp_path, route, report, code=0):
    """A script that leaves the two reports where the flow would, then exits with code."""
    folder = "$1/logs/ihp-sg13g2/krivt_byte/base"
    lines = ["#!/bin/sh", f"mkdir -p {folder}"]
    if route:
        lines.append(f"cp {CASES / route} {folder}/5_2_route.log")
    if report:
        lines.append(f"cp {CASES / report} {folder}/6_report.json")
    lines.append(f"exit {code}")
    script = tmp_path / "run.sh"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return script


def bench(monkeypatch, tmp_path, capsys, route, report, code=0):
    monkeypatch.setattr(flow_bench, "SCRIPT", fake_flow(tmp_path, route, report, code))
    status = flow_bench.main(["--run-dir", str(tmp_path / "run")])
    return status, capsys.readouterr()


def test_bench_prints_the_three_figures(monkeypatch, tmp_path, capsys):
    status, out = bench(monkeypatch, tmp_path, capsys, "route_left.log", "report_slow_worse.json")
    assert status == 0
    assert out.out.splitlines() == ["router_violations = 7", "setup_slack_ns = -0.2125",
                                    "hold_slack_ns = 0.0712"]
    assert "fast: setup slack 3.881 ns" in out.err


@pytest.mark.parametrize("route, report, code", [
    ("route_clean.log", "report_slow_worse.json", 2),
    (None, "report_slow_worse.json", 0),
    ("route_clean.log", None, 0),
    ("route_clean.log", "report_no_fast.json", 0),
])
def test_bench_prints_nothing_when_a_part_fails(monkeypatch, tmp_path, capsys, route, report, code):
    status, out = bench(monkeypatch, tmp_path, capsys, route, report, code)
    assert status != 0
    assert out.out == ""


def test_flow_script_is_executable():
    assert os.access(flow_bench.SCRIPT, os.X_OK)


def test_results_of_an_earlier_run_are_not_read(monkeypatch, tmp_path, capsys):
    stale = tmp_path / "run" / "logs" / "ihp-sg13g2" / "krivt_byte" / "base"
    stale.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.log", stale / "5_2_route.log")
    shutil.copy(CASES / "report_slow_worse.json", stale / "6_report.json")
    status, out = bench(monkeypatch, tmp_path, capsys, "route_clean.log", None)
    assert status != 0
    assert out.out == ""
