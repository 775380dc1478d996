"""Tests of the stress measurement on records with known terminal voltages"""

import struct

import pytest

import post_runner

VDD = 1.98
PLAN = "slice xs\nphase calibration 0 5e-9\nphase conversion 5e-9 10e-9\n"
TIMES = [index * 10e-12 for index in range(1001)]


def pulse(peak, start, width, base=0.0):
    """A flat pulse from start for width seconds, on the 10 ps grid."""
    return [peak if start - 1e-15 <= t <= start + width + 1e-15 else base for t in TIMES]


def write_raw(path, waves):
    """An ngspice binary raw file of a transient with the given node voltages."""
    names = list(waves)
    lines = ["Title: test record", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 2}", f"No. Points: {len(TIMES)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append(f"\t{len(names) + 1}\ti(vdd)\tcurrent")
    body = b""
    for index, t in enumerate(TIMES):
        body += struct.pack("<d", t)
        body += b"".join(struct.pack("<d", waves[name][index]) for name in names)
        body += struct.pack("<d", -1e-3)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def write_listing(path, devices):
    lines = ["* expanded deck of test", "    1 : .global gnd"]
    lines += [f"{number:5d} : {device}" for number, device in enumerate(devices, start=2)]
    path.write_text("\n".join(lines) + "\n")


DEVICES = ["m.xs.xcomp.xlat_pp.msky130_fd_pr__pfet_01v8 xs.xcomp.qp xs.xcomp.qn xs.xcomp.lt vdd pmodel l=0.3 w=4",
           "c.xs.xtrim.c1 xs.dp xs.xtrim.g 1e-15",
           "m.xother.m1 big 0 0 0 nmodel l=0.15 w=1",
           ".model pmodel pmos level=54"]


def record(folder, lt_peak=2.09, plate=-0.3, dp_peak=1.98, devices=DEVICES, lt_width=20e-12, plate_width=500e-12):
    """LT peaks at 3 ns (calibration) and DP against the plate from 7 ns (conversion)."""
    waves = {"vdd": [VDD] * len(TIMES), "xs.xcomp.lt": pulse(lt_peak, 3e-9, lt_width, 1.9),
             "xs.xcomp.qp": [0.0] * len(TIMES), "xs.xcomp.qn": [VDD] * len(TIMES),
             "xs.dp": pulse(dp_peak, 7e-9, plate_width, 1.5), "xs.xtrim.g": pulse(plate, 7e-9, plate_width),
             "big": [5.0] * len(TIMES)}
    write_raw(folder / "stress.raw", waves)
    write_listing(folder / "stress.lst", devices)
    (folder / "stress.par").write_text(PLAN)


def figures(folder):
    return post_runner.figures("stress_post.py", folder, VDD)


def test_known_peak_and_phases(tmp_path):
    record(tmp_path)
    code, values = figures(tmp_path)
    assert code == 0
    # DP at 1.98 V against a plate at -0.3 V, and LT 2.09 V above QP
    assert values["max_v"] == pytest.approx(2.28, abs=1e-6)
    assert values["max_v_conversion"] == pytest.approx(2.28, abs=1e-6)
    assert values["max_v_calibration"] == pytest.approx(2.09, abs=1e-6)
    assert values["devices"] == 2


@pytest.mark.parametrize("lt_peak, plate, expected", [(2.5, -0.1, 2.5), (2.0, -0.6, 2.58)])
def test_worst_device_in_either_order(tmp_path, lt_peak, plate, expected):
    record(tmp_path, lt_peak=lt_peak, plate=plate)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["max_v"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("lt_width, plate_width, held", [(20e-12, 500e-12, 2.28), (500e-12, 20e-12, 2.6)])
def test_held_voltage_ignores_short_spikes(tmp_path, lt_width, plate_width, held):
    # LT spikes to 2.6 V above QP and DP meets the plate at 2.28 V; only the longer one counts as held
    record(tmp_path, lt_peak=2.6, lt_width=lt_width, plate_width=plate_width)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["max_v"] == pytest.approx(2.6, abs=1e-6)
    assert values["max_v_held"] == pytest.approx(held, abs=1e-3)


def test_other_instances_are_not_judged(tmp_path):
    # The 5 V node belongs to xother, outside the slice
    record(tmp_path, lt_peak=1.9, plate=0.0, dp_peak=1.8)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["max_v"] == pytest.approx(1.98, abs=1e-6)


@pytest.mark.parametrize("missing", ["stress.raw", "stress.lst", "stress.par"])
def test_missing_input_fails(tmp_path, missing):
    record(tmp_path)
    (tmp_path / missing).unlink()
    code, values = figures(tmp_path)
    assert code != 0
    assert "max_v" not in values


@pytest.mark.parametrize("devices", [
    DEVICES + ["q.xs.q1 xs.dp xs.xtrim.g 0 qmodel"],
    DEVICES + ["m.xs.m2 xs.dp nowhere 0 0 nmodel"],
    DEVICES + ["m.xs.m3 xs.dp"],
    DEVICES[2:],
])
def test_unjudgeable_listing_fails(tmp_path, devices):
    record(tmp_path, devices=devices)
    code, values = figures(tmp_path)
    assert code != 0
    assert "max_v" not in values


def test_truncated_record_fails(tmp_path):
    record(tmp_path)
    raw = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(raw[:-100])
    code, values = figures(tmp_path)
    assert code != 0
    assert "max_v" not in values


@pytest.mark.parametrize("text", ["", "slice xs\n", "slice xs\nphase calibration 5e-9 1e-9\n", "phase x 0 1\n",
                                  "slice xs\nphase calibration 0 20e-9\n"])
def test_garbled_or_overlong_plan_fails(tmp_path, text):
    record(tmp_path)
    (tmp_path / "stress.par").write_text(text)
    code, values = figures(tmp_path)
    assert code != 0
    assert "max_v" not in values


def test_wiring_capacitors_of_the_slice_are_not_devices(tmp_path):
    # An extracted coupling capacitor from DP to the plate would see 2.28 V; it is wiring
    devices = [DEVICES[0], "c.xs.cw12 xs.dp xs.xtrim.g 0.2e-15", DEVICES[2], DEVICES[3]]
    record(tmp_path, devices=devices)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["max_v"] == pytest.approx(2.09, abs=1e-6)
    assert values["devices"] == 1
