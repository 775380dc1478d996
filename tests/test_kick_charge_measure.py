"""Tests of the kick charge measurement on records with known currents"""

import pytest

import post_runner

VDD = 1.8
PLAN = "cycle 34.9e-9 40e-9\nsource_ohm 50\ntaps 1 4 7\n"
RISE, FALL = 35e-9, 37.5e-9


def record(folder, vin_ua=None, tap_ua=None, release_ps=None, kick_ps=500.0, rises=True):
    """Each slice pushes a constant current into VIN and its tap for kick_ps after the rise."""
    vin_ua = vin_ua or {1: 10.0, 4: 20.0, 7: 30.0}
    tap_ua = tap_ua or {1: 4.0, 4: 8.0, 7: 12.0}
    release_ps = release_ps or {1: 300.0, 4: 200.0, 7: 400.0}
    names = ["v(clkc)"]
    for tap in (1, 4, 7):
        names += [f"v(source{tap})", f"v(vin{tap})", f"i(vtap{tap})", f"v(xs{tap}.xcomp.qp)", f"v(xs{tap}.xcomp.qn)"]
    lines = [" time " + " ".join(names)]
    step = 5e-12
    for index in range(int(45e-9 / step) + 1):
        t = index * step
        clock = VDD if rises and RISE + 25e-12 <= t < FALL else 0.0
        if rises and RISE - 25e-12 < t < RISE + 25e-12:
            clock = VDD * (t - RISE + 25e-12) / 50e-12
        row = [t, clock]
        for tap in (1, 4, 7):
            active = RISE <= t < RISE + kick_ps * 1e-12
            source = 0.5 + 0.1 * tap
            vin = source + (50 * vin_ua[tap] * 1e-6 if active else 0.0)
            current = -tap_ua[tap] * 1e-6 if active else 0.0
            released = release_ps[tap] is not None and RISE + release_ps[tap] * 1e-12 <= t < FALL
            row += [source, vin, current, VDD if released else 0.1, 0.1]
        lines.append(" " + " ".join(f"{value:.9e}" for value in row))
    (folder / "kick_charge.dat").write_text("\n".join(lines) + "\n")
    (folder / "kick_charge.par").write_text(PLAN)


def figures(folder):
    return post_runner.figures("kick_charge_post.py", folder, VDD)


def test_known_currents_give_known_charges(tmp_path):
    record(tmp_path)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["vin_high_fc_tap1"] == pytest.approx(5.0, rel=0.02)
    assert values["vin_release_fc_tap1"] == pytest.approx(3.0, rel=0.03)
    assert values["tap_high_fc_tap4"] == pytest.approx(4.0, rel=0.02)
    assert values["tap_release_fc_tap4"] == pytest.approx(1.6, rel=0.03)
    assert values["release_ps_tap7"] == pytest.approx(400.0, abs=6.0)
    assert values["vin_release_fc"] == pytest.approx(12.0, rel=0.02)


def test_negative_kick_keeps_its_sign(tmp_path):
    record(tmp_path, vin_ua={1: -10.0, 4: 20.0, 7: 30.0})
    code, values = figures(tmp_path)
    assert code == 0
    assert values["vin_high_fc_tap1"] == pytest.approx(-5.0, rel=0.02)


@pytest.mark.parametrize("vin_ua, largest", [({1: 40.0, 4: 20.0, 7: 10.0}, 6.0), ({1: 10.0, 4: 20.0, 7: 40.0}, 16.0)])
def test_largest_charge_before_release_in_either_order(tmp_path, vin_ua, largest):
    record(tmp_path, vin_ua=vin_ua, release_ps={1: 150.0, 4: 200.0, 7: 400.0})
    code, values = figures(tmp_path)
    assert code == 0
    assert values["vin_release_fc"] == pytest.approx(largest, rel=0.05)


def test_slice_that_never_releases_fails(tmp_path):
    record(tmp_path, release_ps={1: 300.0, 4: None, 7: 400.0})
    code, values = figures(tmp_path)
    assert code != 0
    assert "vin_release_fc" not in values
    assert "vin_high_fc_tap4" in values


def test_missing_clock_edge_fails(tmp_path):
    record(tmp_path, rises=False)
    code, values = figures(tmp_path)
    assert code != 0
    assert not values


@pytest.mark.parametrize("plan", ["", "cycle 34.9e-9\nsource_ohm 50\ntaps 1 4 7\n", "cycle 34.9e-9 40e-9\nsource_ohm 0\ntaps 1 4 7\n",
                                  "cycle 34.9e-9 40e-9\nsource_ohm 50\ntaps 1 4 8\n", "cycle a b\n"])
def test_garbled_plan_fails(tmp_path, plan):
    record(tmp_path)
    (tmp_path / "kick_charge.par").write_text(plan)
    code, values = figures(tmp_path)
    assert code != 0
    assert "vin_release_fc" not in values
