"""Tests of the controller flow's figures on known reports"""

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
FLOW = os.path.join(HERE, "..", "flow")
sys.path.insert(0, FLOW)
import flow_figures as ff

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_TWO = """violation type: Short
\tsrcs: net:_012_ net:_047_
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk obs:
\tcomment: PRL
\tbbox = ( 41.0, 12.0 ) - ( 41.2, 12.3 ) on Layer met2
"""

TIMING = """Warning: There is 1 input port missing set_input_delay.
slack slow setup {slow_setup}
slack slow hold 0.6931
slack fast setup {fast_setup}
slack fast hold {fast_hold}
Startpoint: done$_DFFE_NN0P_
"""

POWER = """Annotated 2106 pin activities.
vcd          {annotated}
unannotated  {unannotated}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           7.824264e-05 1.907127e-05 8.819532e-10 9.731479e-05  19.1%
Combinational        1.719004e-04 8.984359e-05 1.190355e-09 2.617452e-04  51.3%
Clock                1.162986e-04 3.527318e-05 1.710358e-10 1.515719e-04  29.7%
------------------------------------------------------------------------
Total                3.664417e-04 1.441880e-04 2.243343e-09 5.106320e-04 100.0%
                            71.8%        26.2%         0.0%
"""


def timing(slow_setup="-0.2500", fast_setup="0.1200", fast_hold="0.2112"):
    return TIMING.format(slow_setup=slow_setup, fast_setup=fast_setup, fast_hold=fast_hold)


# Route violations

def test_clean_route_has_empty_report():
    assert ff.route_violations("", ROUTE_LOG.format(count=0)) == 0


def test_violations_are_counted():
    assert ff.route_violations(DRC_TWO, ROUTE_LOG.format(count=2)) == 2


def test_report_and_log_must_agree():
    with pytest.raises(ff.FigureError):
        ff.route_violations("", ROUTE_LOG.format(count=3))
    with pytest.raises(ff.FigureError):
        ff.route_violations(DRC_TWO, ROUTE_LOG.format(count=0))


def test_garbled_report_fails():
    with pytest.raises(ff.FigureError):
        ff.route_violations("Segmentation fault\n", ROUTE_LOG.format(count=0))
    truncated = DRC_TWO.rsplit("\tbbox", 1)[0]
    with pytest.raises(ff.FigureError):
        ff.route_violations(truncated, ROUTE_LOG.format(count=2))


def test_log_without_summary_fails():
    with pytest.raises(ff.FigureError):
        ff.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# Slack

def test_slacks_are_read_by_corner_and_check():
    slacks = ff.corner_slacks(timing())
    assert slacks[("slow", "setup")] == pytest.approx(-0.25)
    assert slacks[("fast", "setup")] == pytest.approx(0.12)
    assert slacks[("slow", "hold")] == pytest.approx(0.6931)
    assert slacks[("fast", "hold")] == pytest.approx(0.2112)


def test_worst_is_taken_either_way_round():
    slow_worse = ff.corner_slacks(timing(slow_setup="-0.2500", fast_setup="0.1200"))
    fast_worse = ff.corner_slacks(timing(slow_setup="0.1200", fast_setup="-0.2500"))
    assert ff.worst_slack(slow_worse, "setup") == pytest.approx(-0.25)
    assert ff.worst_slack(fast_worse, "setup") == pytest.approx(-0.25)
    assert ff.worst_slack(slow_worse, "hold") == pytest.approx(0.2112)
    slow_hold_worse = ff.corner_slacks(timing(fast_hold="0.9000"))
    assert ff.worst_slack(slow_hold_worse, "hold") == pytest.approx(0.6931)


def test_missing_or_garbled_slack_fails():
    missing = "\n".join(line for line in timing().splitlines() if "fast hold" not in line)
    with pytest.raises(ff.FigureError):
        ff.corner_slacks(missing)
    with pytest.raises(ff.FigureError):
        ff.corner_slacks(timing(fast_hold="none"))
    with pytest.raises(ff.FigureError):
        ff.corner_slacks(timing(fast_hold="nan"))
    with pytest.raises(ff.FigureError):
        ff.corner_slacks(timing() + "slack typical setup 1.0\n")
    with pytest.raises(ff.FigureError):
        ff.corner_slacks(timing() + "slack slow setup 1.0\n")


# Power

def test_power_is_the_total_in_milliwatts():
    assert ff.total_power_mw(POWER.format(annotated=2106, unannotated=0)) == pytest.approx(0.510632)


def test_power_needs_every_pin_from_the_vcd():
    with pytest.raises(ff.FigureError):
        ff.total_power_mw(POWER.format(annotated=53, unannotated=2053))
    with pytest.raises(ff.FigureError):
        ff.total_power_mw(POWER.format(annotated=0, unannotated=0))


def test_garbled_power_fails():
    report = POWER.format(annotated=2106, unannotated=0)
    with pytest.raises(ff.FigureError):
        ff.total_power_mw(report.replace("5.106320e-04", "9.106320e-04"))
    with pytest.raises(ff.FigureError):
        ff.total_power_mw(report.replace("Total                3.66", "Total                x.66"))
    with pytest.raises(ff.FigureError):
        ff.total_power_mw(report.split("Group")[0])
    with pytest.raises(ff.FigureError):
        ff.total_power_mw("")


# Design size

def test_design_size_from_metrics():
    sizes = ff.design_size(json.dumps({"finish__design__instance__count": 735,
                                       "finish__design__core__area": 10369.9}))
    assert sizes == {"cell_count": 735, "core_area_um2": pytest.approx(10369.9)}
    with pytest.raises(ff.FigureError):
        ff.design_size(json.dumps({"finish__design__instance__count": 735}))
    with pytest.raises(ff.FigureError):
        ff.design_size("{")


# Command line

def write_reports(folder, drc="", count=0, power_annotated=2106):
    paths = {
        "drc": folder / "5_route_drc.rpt",
        "route-log": folder / "5_2_route.log",
        "timing": folder / "timing.log",
        "power": folder / "power.log",
        "metrics": folder / "6_report.json",
    }
    paths["drc"].write_text(drc)
    paths["route-log"].write_text(ROUTE_LOG.format(count=count))
    paths["timing"].write_text(timing())
    paths["power"].write_text(POWER.format(annotated=power_annotated, unannotated=0))
    paths["metrics"].write_text(json.dumps({"finish__design__instance__count": 735,
                                            "finish__design__core__area": 10369.9}))
    return paths


def run(paths):
    command = [sys.executable, os.path.join(FLOW, "flow_figures.py")]
    for option, path in paths.items():
        command += [f"--{option}", str(path)]
    return subprocess.run(command, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    result = run(write_reports(tmp_path, DRC_TWO, 2))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["route_violations"] == "2"
    assert float(figures["setup_slack_ns"]) == pytest.approx(-0.25)
    assert float(figures["setup_slack_slow_ns"]) == pytest.approx(-0.25)
    assert float(figures["setup_slack_fast_ns"]) == pytest.approx(0.12)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.2112)
    assert float(figures["power_mw"]) == pytest.approx(0.5106, abs=1e-4)


def test_command_fails_on_a_missing_report(tmp_path):
    paths = write_reports(tmp_path)
    paths["drc"].unlink()
    result = run(paths)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
