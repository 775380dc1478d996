"""Tests of the slice delay measurement on waveforms with known delays"""

import os
import subprocess
import sys

import pytest

import post_runner

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
VDD = 1.62
STEP = 10e-12
PLAN = """case up 2 rise 7.3e-9 12.5e-9
case down 4 fall 17.3e-9 22.5e-9
pump 7.5e-9 8.1e-9
release qp 7.4e-9 10e-9
release qn 17.4e-9 20e-9
"""


def ramp(t, start, low, high, width=100e-12):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def record(folder, up_delay=1.0e-9, down_delay=1.5e-9, wrong_down=False, drawn=False):
    """Clock edges at 2.5 ns + 5 ns k; OUT rises after edge 2 and falls after edge 4."""
    inner = "xs.xcomp_" if drawn else "xs.xcomp."
    lines = [f" time v(clkc) v(out) v({inner}vs) v({inner}qp) v({inner}qn)"]
    count = int(25e-9 / STEP)
    for index in range(count + 1):
        t = index * STEP
        phase = (t - 2.5e-9) % 5e-9
        clock = 0.0 if t < 2.5e-9 else (VDD if phase < 2.5e-9 else 0.0)
        out = ramp(t, 7.5e-9 + up_delay - 50e-12, 0.0, VDD)
        if not wrong_down:
            out = min(out, ramp(t, 17.5e-9 + down_delay - 50e-12, VDD, 0.0))
        vs = -0.2 if 7.5e-9 <= t < 9e-9 else (-0.05 if 9e-9 <= t < 10e-9 else 0.0)
        if 17.5e-9 <= t < 19e-9:
            vs = -0.15
        qp = ramp(t, 9.2e-9, 0.0, VDD) if t < 10e-9 else 0.0
        qn = ramp(t, 18.2e-9, 0.0, VDD) if 17e-9 < t < 20e-9 else 0.0
        lines.append(f" {t:.6e} {clock:.4f} {out:.4f} {vs:.4f} {qp:.4f} {qn:.4f}")
    (folder / "slice_delay.dat").write_text("\n".join(lines) + "\n")
    (folder / "slice_delay.par").write_text(PLAN)


def figures(folder):
    return post_runner.figures("slice_delay_post.py", folder, VDD)


@pytest.mark.parametrize("up, down", [(1.0e-9, 1.5e-9), (1.5e-9, 1.0e-9)])
def test_worst_delay_in_either_order(tmp_path, up, down):
    record(tmp_path, up, down)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["tcq_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["tcq_up_ns"] == pytest.approx(up * 1e9, abs=0.02)
    assert values["tcq_down_ns"] == pytest.approx(down * 1e9, abs=0.02)


def test_vs_figures(tmp_path):
    record(tmp_path)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["vs_pump_mv"] == pytest.approx(-200, abs=0.5)
    # QP resolves at 9.25 ns where VS is -50 mV, QN at 18.25 ns where it is -150 mV
    assert values["vs_release_mv"] == pytest.approx(-50, abs=0.5)


def test_extracted_names(tmp_path):
    record(tmp_path, 1.2e-9, 0.8e-9, drawn=True)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["tcq_ns"] == pytest.approx(1.2, abs=0.02)
    assert values["vs_pump_mv"] == pytest.approx(-200, abs=0.5)


def test_missing_inner_node_fails(tmp_path):
    record(tmp_path, drawn=True)
    path = tmp_path / "slice_delay.dat"
    path.write_text(path.read_text().replace("v(xs.xcomp_qn)", "v(xs.xcomp_qx)"))
    code, values = figures(tmp_path)
    assert code != 0
    assert "tcq_ns" not in values


def test_wrong_decision_leaves_no_figure(tmp_path):
    record(tmp_path, wrong_down=True)
    code, values = figures(tmp_path)
    assert code != 0
    assert "tcq_ns" not in values
    assert "tcq_up_ns" in values


def test_output_before_its_clock_edge_is_refused(tmp_path):
    # An output that moves before its edge would give a negative delay
    record(tmp_path, up_delay=-0.1e-9)
    code, values = figures(tmp_path)
    assert code != 0
    assert "tcq_ns" not in values


@pytest.mark.parametrize("text", ["", "case up 2 sideways 7.3e-9 12.5e-9\n", PLAN.replace("pump 7.5e-9 8.1e-9\n", ""),
                                  PLAN.replace("release qp", "release qx"), "case up two rise 1 2\n"])
def test_garbled_plans_fail(tmp_path, text):
    record(tmp_path)
    (tmp_path / "slice_delay.par").write_text(text)
    code, values = figures(tmp_path)
    assert code != 0
    assert "tcq_ns" not in values
