"""Tests of the kickback measurement on taps with known errors"""

import pytest

import post_runner

VDD = 1.8
PLAN = "rest 0\nsteady_edges 3\nconversion_edges 15\n"
RELEASE = 300e-9
END = 420e-9


def record(folder, tap4_error, tap5_error, edges=24, first=(0.0, 0.0), decisions=(1, 0), releases=True):
    """Taps at 0.9 V and 1.0 V, calibration released at 300 ns, kicked by a given error from 380 ns."""
    lines = [" time v(xadc.tap4) v(xadc.tap5) v(xadc.clkc) v(cal_en) v(out4) v(out5)"]
    step = 0.05e-9
    for index in range(int(END / step) + 1):
        t = index * step
        phase = (t - 300.05e-9) % 5e-9
        clock = VDD if t >= 300.05e-9 and phase < 2.5e-9 and (t - 300.05e-9) / 5e-9 < edges else 0.0
        cal_en = VDD if t < RELEASE or not releases else 0.0
        tap4, tap5 = 0.9, 1.0
        if 0 < t < RELEASE:
            tap4, tap5 = 0.9 - 3e-3, 1.0 + 3e-3
        if RELEASE <= t < 304e-9:
            tap4, tap5 = 0.9 + first[0], 1.0 + first[1]
        if t >= 380e-9:
            tap4, tap5 = 0.9 - tap4_error, 1.0 + tap5_error
        lines.append(f" {t:.6e} {tap4:.9f} {tap5:.9f} {clock:.3f} {cal_en:.3f} {VDD * decisions[0]:.3f} {VDD * decisions[1]:.3f}")
    (folder / "kickback.dat").write_text("\n".join(lines) + "\n")
    (folder / "kickback.par").write_text(PLAN)


def figures(folder):
    return post_runner.figures("kickback_post.py", folder, VDD)


@pytest.mark.parametrize("tap4, tap5", [(1.5e-3, 0.4e-3), (0.4e-3, 1.5e-3)])
def test_larger_tap_error_is_reported_in_either_order(tmp_path, tap4, tap5):
    record(tmp_path, tap4, tap5)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["kick_mv"] == pytest.approx(1.5, abs=1e-6)
    assert values["kick_tap4_mv"] == pytest.approx(tap4 * 1e3, abs=1e-6)
    assert values["kick_tap5_mv"] == pytest.approx(tap5 * 1e3, abs=1e-6)


def test_first_edge_after_calibration_is_kept_apart(tmp_path):
    record(tmp_path, 0.1e-3, 0.1e-3, first=(0.0, -2e-3))
    code, values = figures(tmp_path)
    assert code == 0
    assert values["kick_first_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["kick_mv"] == pytest.approx(0.1, abs=1e-6)


def test_calibration_kick_is_not_steady_state(tmp_path):
    record(tmp_path, 0.2e-3, 0.2e-3)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["kick_mv"] == pytest.approx(0.2, abs=1e-6)


def test_calibration_that_never_finishes_fails(tmp_path):
    record(tmp_path, 0.1e-3, 0.1e-3, releases=False)
    code, values = figures(tmp_path)
    assert code != 0
    assert "kick_mv" not in values


def test_missing_clock_edges_fail(tmp_path):
    record(tmp_path, 0.1e-3, 0.1e-3, edges=10)
    code, values = figures(tmp_path)
    assert code != 0
    assert "kick_mv" not in values


@pytest.mark.parametrize("text", ["", "rest 0\n", "rest x\nsteady_edges 3\nconversion_edges 15\n",
                                  "rest 0\nsteady_edges 0\nconversion_edges 15\n", "rest 0\nsteady_edges 3\nconversion_edges 4\n"])
def test_garbled_plan_fails(tmp_path, text):
    record(tmp_path, 0.1e-3, 0.1e-3)
    (tmp_path / "kickback.par").write_text(text)
    code, values = figures(tmp_path)
    assert code != 0
    assert "kick_mv" not in values


def test_rest_past_the_record_fails(tmp_path):
    record(tmp_path, 0.1e-3, 0.1e-3)
    (tmp_path / "kickback.par").write_text(PLAN.replace("rest 0", "rest 500e-9"))
    code, values = figures(tmp_path)
    assert code != 0
    assert "kick_mv" not in values


@pytest.mark.parametrize("decisions", [(0, 0), (1, 1), (0, 1)])
def test_slices_that_do_not_decide_fail(tmp_path, decisions):
    record(tmp_path, 0.1e-3, 0.1e-3, decisions=decisions)
    code, values = figures(tmp_path)
    assert code != 0
    assert "kick_mv" not in values
