"""Tests of the trim_mismatch schedule and code reading"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import trim_mismatch_post as post
import trim_schedule
import wfmeasure as wf

VDD = 1.8


def lines_at(sign, magnitude):
    """Trim lines of slice 1 held at one code, others at zero."""
    table = {"time": [0.0, 1e-9]}
    for index in range(7):
        level = VDD * sign if index == 0 else 0.0
        table[wf.TRIM_SIGNS[index]] = [level, level]
        for position, name in enumerate(wf.TRIM_MAGNITUDES[index]):
            bit = (magnitude >> (3 - position)) & 1 if index == 0 else 0
            table[name] = [VDD * bit] * 2
    return table


@pytest.mark.parametrize("sign, magnitude, expected", [
    (1, 0b1000, 8), (1, 0b0001, 1), (0, 0b0001, -1), (0, 0b1000, -8), (1, 0b1111, 15), (0, 0b0110, -6),
])
def test_trim_code_sign_and_bit_order(sign, magnitude, expected):
    table = lines_at(sign, magnitude)
    assert wf.trim_code(table["time"], table, 0, 0.5e-9, VDD) == expected


def test_trim_line_between_levels_fails():
    table = lines_at(1, 3)
    table[wf.TRIM_MAGNITUDES[0][2]] = [0.9, 0.9]
    with pytest.raises(wf.MeasureError):
        wf.trim_code(table["time"], table, 0, 0.5e-9, VDD)


def test_schedule_covers_every_slice_and_offset():
    slots = trim_schedule.schedule()
    assert len(slots) == 56
    for number in range(1, 8):
        offsets = sorted(offset for _, n, offset, _ in slots if n == number)
        assert offsets == [-4, -3, -2, -1, 1, 2, 3, 4]
    assert all(expected == (1 if offset > 0 else 0) for _, _, offset, expected in slots)


def test_pwl_changes_at_the_falling_edge_before_the_decision():
    text = trim_schedule.pwl([0, 0, 1])
    values = [float(field.rstrip("n")) for field in text.split()]
    change = (trim_schedule.FIRST_EDGE + 2 * trim_schedule.PERIOD - trim_schedule.PERIOD / 2) * 1e9
    assert values[2] == pytest.approx(change)
    assert values[3] == 0 and values[5] == 1
    assert values[4] - values[2] == pytest.approx(0.1)


def test_committed_stimulus_is_current(tmp_path):
    fresh = tmp_path / "stimulus.spice"
    trim_schedule.write(str(fresh))
    with open(trim_schedule.STIMULUS) as committed:
        assert committed.read() == fresh.read_text()


@pytest.mark.parametrize("code, sign, expected", [(0, 1, -1.4), (0, 0, 1.4), (3, 1, -9.8), (-3, 0, 9.8), (15, 1, -43.4), (-15, 0, 43.4)])
def test_offset_before_trim_from_the_code(code, sign, expected):
    assert post.offset_before_trim_mv(code, sign, 2.8) == pytest.approx(expected)


@pytest.mark.parametrize("code, sign", [(3, 0), (-3, 1), (16, 1), (0, None)])
def test_code_that_disagrees_with_its_sign_fails(code, sign):
    with pytest.raises(wf.MeasureError):
        post.offset_before_trim_mv(code, sign, 2.8)
