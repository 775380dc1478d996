"""Tests of the trim_mismatch schedules, code reading and decision count"""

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


def test_margins_schedule_covers_every_slice_and_offset():
    slots = trim_schedule.schedule("margins")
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


@pytest.mark.parametrize("name", sorted(trim_schedule.SCHEDULES))
def test_committed_stimulus_is_current(tmp_path, name):
    fresh = tmp_path / "stimulus.spice"
    trim_schedule.write(name, str(fresh))
    with open(trim_schedule.SCHEDULES[name][1]) as committed:
        assert committed.read() == fresh.read_text()


@pytest.mark.parametrize("code, sign, expected", [(0, 1, -1.4), (0, 0, 1.4), (3, 1, -9.8), (-3, 0, 9.8), (15, 1, -43.4), (-15, 0, 43.4)])
def test_offset_before_trim_from_the_code(code, sign, expected):
    assert post.offset_before_trim_mv(code, sign, 2.8) == pytest.approx(expected)


@pytest.mark.parametrize("code, sign", [(3, 0), (-3, 1), (16, 1), (0, None)])
def test_code_that_disagrees_with_its_sign_fails(code, sign):
    with pytest.raises(wf.MeasureError):
        post.offset_before_trim_mv(code, sign, 2.8)


# Whole records through the measurement script

PERIOD = trim_schedule.PERIOD
RAMP = 100e-12
GRID = 50e-12


def clock_level(t):
    phase = t % PERIOD
    if phase < RAMP:
        return VDD * phase / RAMP
    if phase < PERIOD / 2:
        return VDD
    if phase < PERIOD / 2 + RAMP:
        return VDD * (1 - (phase - PERIOD / 2) / RAMP)
    return 0.0


def write_record(folder, name, wrong=(), stop_ns=None, input_of=None):
    """A converter that decides every scheduled slot right, except the (slice, offset) pairs in wrong.

    input_of maps (slice, offset in mV) to VIN in volts; by default the tap plus the offset.
    """
    slots = trim_schedule.schedule(name)
    stop = (stop_ns or trim_schedule.stop_ns(name)) * 1e-9
    input_of = input_of or (lambda number, offset: wf.TAPS[number - 1] + offset * 1e-3)
    outputs, inputs = {}, {}
    for slot, number, offset, expected in slots:
        level = 1 - expected if (number, offset) in wrong else expected
        outputs[slot] = (number, level)
        inputs[slot] = input_of(number, offset)
    columns = ["time", "v(clk)", "v(rst_n)", "v(done)", "v(vin)"] + post.OUTPUTS + wf.TRIM_LINES
    lines = [" ".join(columns)]
    for index in range(int(round(stop / GRID)) + 1):
        t = index * GRID
        slot = int((t - trim_schedule.FIRST_EDGE + 0.3e-9) // PERIOD)
        outs = [0.0] * 7
        if slot in outputs:
            number, level = outputs[slot]
            outs[number - 1] = VDD * level
        # Input steps at the falling edge before each decision
        input_slot = min(max(int((t - trim_schedule.FIRST_EDGE + PERIOD / 2) // PERIOD), 0), len(slots) - 1)
        row = [t, clock_level(t), VDD if t > 10e-9 else 0.0, VDD if t > 299.9e-9 else 0.0, inputs[input_slot]]
        row += outs + [0.0] * len(wf.TRIM_LINES)
        lines.append(" ".join(f"{value:.6e}" for value in row))
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")


def figures_of(folder, name, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.measure(str(folder), name)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            values[key] = float(value)
    return values


def test_judged_schedule_holds_only_the_4mv_decisions():
    slots = trim_schedule.schedule("judged")
    assert len(slots) == 14
    assert sorted({offset for _, _, offset, _ in slots}) == [-4, 4]
    assert [number for _, number, _, _ in slots] == [n for n in range(1, 8) for _ in range(2)]


def test_stop_time_covers_the_last_decision():
    for name in trim_schedule.SCHEDULES:
        last_read = trim_schedule.FIRST_EDGE + (len(trim_schedule.schedule(name)) - 0.2) * PERIOD
        assert last_read < trim_schedule.stop_ns(name) * 1e-9 < last_read + 2 * PERIOD
    assert trim_schedule.stop_ns("margins") == 668
    assert trim_schedule.stop_ns("judged") == 458


def test_unknown_schedule_fails():
    with pytest.raises(ValueError):
        trim_schedule.schedule("nokit")


def test_right_record_has_no_wrong_decision(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "judged")
    values = figures_of(tmp_path, "judged", capsys, monkeypatch)
    assert values["wrong_decisions"] == 0
    assert values["cal_cycles"] == 58
    assert "wrong_1mv" not in values


@pytest.mark.parametrize("wrong, expected", [({(3, -4)}, 1), ({(1, 4), (7, -4)}, 2), ({(7, 4), (1, -4)}, 2)])
def test_wrong_4mv_decisions_are_counted(tmp_path, capsys, monkeypatch, wrong, expected):
    write_record(tmp_path, "judged", wrong)
    assert figures_of(tmp_path, "judged", capsys, monkeypatch)["wrong_decisions"] == expected


def test_margins_count_each_size_apart(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "margins", {(5, 1), (5, -1), (2, 3), (6, -4)})
    values = figures_of(tmp_path, "margins", capsys, monkeypatch)
    assert (values["wrong_1mv"], values["wrong_2mv"], values["wrong_3mv"]) == (2, 0, 1)
    assert values["wrong_decisions"] == 1


def test_judged_record_read_as_margins_fails(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "judged")
    with pytest.raises(wf.MeasureError):
        figures_of(tmp_path, "margins", capsys, monkeypatch)


def test_record_cut_before_the_last_decision_fails(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "judged", stop_ns=440)
    with pytest.raises(wf.MeasureError):
        figures_of(tmp_path, "judged", capsys, monkeypatch)


def test_margins_record_read_as_judged_fails(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "margins")
    with pytest.raises(wf.MeasureError):
        figures_of(tmp_path, "judged", capsys, monkeypatch)


@pytest.mark.parametrize("input_of", [
    lambda number, offset: wf.TAPS[number % 7] + offset * 1e-3,
    lambda number, offset: wf.TAPS[number - 1] - offset * 1e-3,
    lambda number, offset: wf.TAPS[number - 1] + 2 * offset * 1e-3,
])
def test_input_off_the_schedule_fails(tmp_path, capsys, monkeypatch, input_of):
    write_record(tmp_path, "judged", input_of=input_of)
    with pytest.raises(wf.MeasureError):
        figures_of(tmp_path, "judged", capsys, monkeypatch)


def test_margins_offset_of_twice_the_size_fails(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "margins", input_of=lambda number, offset: wf.TAPS[number - 1] + 2 * offset * 1e-3)
    with pytest.raises(wf.MeasureError):
        figures_of(tmp_path, "margins", capsys, monkeypatch)


def test_input_a_few_mv_off_the_tap_passes(tmp_path, capsys, monkeypatch):
    write_record(tmp_path, "judged", input_of=lambda number, offset: wf.TAPS[number - 1] + 0.006 + offset * 1e-3)
    assert figures_of(tmp_path, "judged", capsys, monkeypatch)["wrong_decisions"] == 0
