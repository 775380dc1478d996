"""Model characterisation measurements"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model
import wfmeasure as wf

VDD = 1.8


# Clock-to-output fit

def test_fit_recovers_its_own_form():
    truth = (0.65, 0.11, 250.0)
    points = [(od, model.model_delay(truth, od)) for od in model.FIT_OVERDRIVES]
    (a, b, c), residual = model.fit_delay(points)
    assert residual < 0.05
    for od in model.CHECK_OVERDRIVES:
        assert model.model_delay((a, b, c), od) == pytest.approx(model.model_delay(truth, od), rel=1e-3)


def test_fit_residual_sees_a_point_off_the_curve():
    truth = (0.65, 0.11, 250.0)
    points = [(od, model.model_delay(truth, od)) for od in model.FIT_OVERDRIVES]
    points[2] = (points[2][0], points[2][1] * 1.3)
    _, residual = model.fit_delay(points)
    assert residual > 5.0


def test_fit_delay_falls_with_overdrive():
    points = [(2.0, 1.6), (10.0, 1.3), (20.0, 1.2), (100.0, 0.95), (300.0, 0.85)]
    parameters, _ = model.fit_delay(points)
    assert model.model_delay(parameters, 5.0) > model.model_delay(parameters, 50.0)
    assert 1.3 < model.model_delay(parameters, 5.0) < 1.6


@pytest.mark.parametrize("points", [
    [(2.0, 1.6), (10.0, 1.3), (20.0, 1.2)],
    [(2.0, 1.6), (10.0, -1.3), (20.0, 1.2), (100.0, 0.95)],
    [(2.0, 1.6), (10.0, float("nan")), (20.0, 1.2), (100.0, 0.95)],
    [(0.0, 1.6), (10.0, 1.3), (20.0, 1.2), (100.0, 0.95)],
])
def test_fit_refuses_bad_points(points):
    with pytest.raises(wf.MeasureError):
        model.fit_delay(points)


def test_agreement_takes_the_worst_either_order():
    schematic = {(1, 5.0, "rise"): 1.0, (1, 5.0, "fall"): 2.0}
    assert model.agreement({(1, 5.0, "rise"): 1.1, (1, 5.0, "fall"): 2.02}, schematic) == pytest.approx(10.0)
    assert model.agreement({(1, 5.0, "rise"): 1.01, (1, 5.0, "fall"): 2.2}, schematic) == pytest.approx(10.0)
    assert model.agreement({(1, 5.0, "rise"): 0.5, (1, 5.0, "fall"): 2.0}, schematic) == pytest.approx(50.0)


def test_agreement_needs_every_schematic_point():
    with pytest.raises(wf.MeasureError):
        model.agreement({(1, 5.0, "rise"): 1.0}, {(1, 5.0, "rise"): 1.0, (1, 5.0, "fall"): 1.0})
    with pytest.raises(wf.MeasureError):
        model.agreement({}, {})


# Trim

def thresholds_from(offset, half, up, down):
    """Thresholds in volts from weights in mV, codes as the search writes them."""
    weights = {"offset_mv": offset, "half_mv": half}
    for bit in range(4):
        weights[f"up_w{bit}_mv"] = up[bit]
        weights[f"down_w{bit}_mv"] = down[bit]
    return {code: 1e-3 * model.predicted_threshold(weights, code) for code in model.SEARCH_CODES}


def test_weights_known_answer():
    found = model.trim_weights(thresholds_from(0.7, 1.2, [2.4, 4.8, 9.6, 19.2], [2.0, 4.1, 8.0, 16.5]))
    assert found["offset_mv"] == pytest.approx(0.7)
    assert found["half_mv"] == pytest.approx(1.2)
    assert [found[f"up_w{bit}_mv"] for bit in range(4)] == pytest.approx([2.4, 4.8, 9.6, 19.2])
    assert [found[f"down_w{bit}_mv"] for bit in range(4)] == pytest.approx([2.4, 4.8, 9.6, 19.2])


def test_lowering_side_is_checked_at_minus_eight():
    found = thresholds_from(0.7, 1.2, [2.4, 4.8, 9.6, 19.2], [2.0, 4.1, 8.0, 16.5])
    weights = model.trim_weights(found)
    assert model.trim_residual(weights, found) == pytest.approx(19.2 - 16.5)


def test_positive_sign_raises_the_threshold():
    weights = model.trim_weights(thresholds_from(0.0, 1.2, [2.4, 4.8, 9.6, 19.2], [2.4, 4.8, 9.6, 19.2]))
    assert model.predicted_threshold(weights, (1, 15)) == pytest.approx(1.2 + 36.0)
    assert model.predicted_threshold(weights, (0, 15)) == pytest.approx(-1.2 - 36.0)


def test_binary_weights_give_one_step():
    weights = model.trim_weights(thresholds_from(0.3, 1.2, [2.4, 4.8, 9.6, 19.2], [2.4, 4.8, 9.6, 19.2]))
    step, span, backwards, backstep = model.trim_figures(weights)
    assert step == pytest.approx(2.4)
    assert span == pytest.approx(37.2)
    assert backwards == 0 and backstep == 0.0


def test_half_size_weight_shows_as_a_large_step():
    # Weight 8 at half its size: code 7 to 8 falls by three units
    weights = model.trim_weights(thresholds_from(0.0, 1.2, [2.4, 4.8, 9.6, 9.6], [2.4, 4.8, 9.6, 19.2]))
    step, _, backwards, backstep = model.trim_figures(weights)
    assert step == pytest.approx(7.2)
    assert backwards == 2 and backstep == pytest.approx(7.2)


def test_light_weight_of_four_gives_a_small_backstep():
    # Weight 4 at 2.6 units: code 3 to 4 goes back by 0.4 units, the largest step stays 2.4 mV
    weights = model.trim_weights(thresholds_from(0.0, 1.2, [2.4, 4.8, 6.24, 19.2], [2.4, 4.8, 6.24, 19.2]))
    step, _, backwards, backstep = model.trim_figures(weights)
    assert backstep == pytest.approx(0.96)
    assert step == pytest.approx(max(2.4, 19.2 - 2.4 - 4.8 - 6.24))


def test_trim_residual_compares_the_left_out_codes():
    found = thresholds_from(0.0, 1.2, [2.4, 4.8, 9.6, 19.2], [2.4, 4.8, 9.6, 19.2])
    weights = model.trim_weights(found)
    assert model.trim_residual(weights, found) == pytest.approx(0.0, abs=1e-9)
    found[(0, 8)] -= 0.5e-3
    assert model.trim_residual(weights, found) == pytest.approx(0.5)


def test_missing_code_fails():
    found = thresholds_from(0.0, 1.2, [2.4, 4.8, 9.6, 19.2], [2.4, 4.8, 9.6, 19.2])
    del found[(1, 8)]
    with pytest.raises(wf.MeasureError):
        model.trim_weights(found)
    found = thresholds_from(0.0, 1.2, [2.4, 4.8, 9.6, 19.2], [2.4, 4.8, 9.6, 19.2])
    weights = model.trim_weights(found)
    del found[(0, 8)]
    with pytest.raises(wf.MeasureError):
        model.trim_residual(weights, found)


def test_bracket_narrows_once_the_step_is_known():
    found = {(1, 0): 0.6012, (0, 0): 0.5988}
    low, high = model.bracket((1, 1), found, 0.6)
    assert low < 0.6012 + 0.0024 < high
    assert high - low < 2.0e-3
    low, high = model.bracket((0, 0), {(1, 0): 0.6012}, 0.6)
    assert low < 0.6012 - 0.0016 < high and low < 0.6012 - 0.003 < high
    low, high = model.bracket((1, 0), {}, 0.6)
    assert low == pytest.approx(0.58) and high == pytest.approx(0.62)


def test_resolution_counts_unresolved_probes():
    assert model.check_resolution({1: (5, 4, 2), 2: (3, 3, 0)}) == 2


@pytest.mark.parametrize("tallies", [{1: (5, 4, 0), 2: (0, 3, 6)}, {1: (5, 0, 4), 2: (3, 3, 0)},
                                     {1: (0, 0, 9)}])
def test_latch_that_never_fires_either_way_fails(tallies):
    with pytest.raises(wf.MeasureError):
        model.check_resolution(tallies)


# Clock-to-output from a record

def synthetic_record(delays, lead_high=False, step=10e-12):
    """Clock at the pin and the seven outputs, each output moving at its edge plus its delay."""
    schedule = model.delay_schedule()
    stop = model.delay_stop(schedule)
    count = int(stop / step) + 1
    time = [index * step for index in range(count)]
    edges = [model.edge_time(cycle) for cycle in range(len(schedule))]

    def clock(moment):
        for edge in edges:
            if edge - 0.05e-9 <= moment < edge + 0.05e-9:
                return VDD * (moment - edge + 0.05e-9) / 0.1e-9
            if edge + 0.05e-9 <= moment < edge + 2.45e-9:
                return VDD
        return 0.0

    table = {"time": time, "v(clk)": [clock(moment) for moment in time]}
    for number in model.SLICES:
        changes = []
        for cycle, (overdrive, _, edge) in enumerate(schedule):
            if overdrive is not None and delays(number, overdrive, edge) is not None:
                changes.append((edges[cycle] + delays(number, overdrive, edge) * 1e-9, edge == "rise"))
        values = []
        for moment in time:
            level = lead_high
            for when, high in changes:
                if moment >= when + 20e-12:
                    level = high
                elif moment >= when - 20e-12:
                    fraction = (moment - when + 20e-12) / 40e-12
                    level = (fraction if high else 1 - fraction)
                    break
                else:
                    break
            values.append(VDD * float(level))
        table[f"v(out{number})"] = values
    return table


def known_delay(number, overdrive, edge):
    return 0.8 + 0.02 * number + 0.1 * math.log(300.0 / overdrive) + (0.05 if edge == "fall" else 0.0)


def test_delay_figures_known_answer():
    table = synthetic_record(known_delay)
    found = model.delay_figures(table, model.delay_schedule(), VDD)
    assert len(found) == 7 * 2 * len(model.OVERDRIVES)
    for key, value in found.items():
        assert value == pytest.approx(known_delay(*key), abs=2e-3)


def test_delay_figures_lead_must_read_low():
    with pytest.raises(wf.MeasureError):
        model.delay_figures(synthetic_record(known_delay, lead_high=True), model.delay_schedule(), VDD)


def test_delay_figures_late_output_is_timed_to_the_next_edge():
    def late(number, overdrive, edge):
        return 2.7 if (number, overdrive, edge) == (3, 5.0, "fall") else known_delay(number, overdrive, edge)
    found = model.delay_figures(synthetic_record(late), model.delay_schedule(), VDD)
    assert found[(3, 5.0, "fall")] == pytest.approx(2.7, abs=2e-3)


def test_delay_figures_output_that_never_moves_is_unresolved():
    def never(number, overdrive, edge):
        if number == 4 and overdrive == 2.0:
            return None
        return known_delay(number, overdrive, edge)
    found = model.delay_figures(synthetic_record(never), model.delay_schedule(), VDD)
    assert found[(4, 2.0, "rise")] is None and found[(4, 2.0, "fall")] is None
    assert found[(4, 5.0, "rise")] == pytest.approx(known_delay(4, 5.0, "rise"), abs=2e-3)


def test_schedule_alternates_and_pattern_holds_levels():
    schedule = model.delay_schedule()
    assert schedule[0][2] == "lead"
    assert [entry[2] for entry in schedule[1:]] == ["rise", "fall"] * len(model.OVERDRIVES)
    text = model.pattern(schedule)
    points = [float(value) for value in text[4:-1].split()]
    times, levels = points[0::2], points[1::2]
    for cycle, (_, level, _) in enumerate(schedule):
        edge = model.edge_time(cycle)
        index = max(i for i, moment in enumerate(times) if moment <= edge)
        assert levels[index] == pytest.approx(level * 1e-3)
        assert times[index + 1] > edge + 2.5e-9 if index + 1 < len(times) else True


# Model records

def test_read_codes_known_answer(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# sample input_v code\n" + "".join(f"{n} 0.9 {n % 8}\n" for n in range(64)))
    assert model.read_codes(str(path)) == [n % 8 for n in range(64)]


@pytest.mark.parametrize("text", [
    "".join(f"{n} 0.9 {n % 8}\n" for n in range(63)),
    "".join(f"{n} 0.9 {n % 8}\n" for n in range(63)) + "63 0.9 x\n",
    "".join(f"{n} 0.9 {n % 8}\n" for n in range(63)) + "63 0.9 9\n",
    "".join(f"{n} 0.9 {n % 8}\n" for n in range(63)) + "62 0.9 1\n",
    "",
])
def test_read_codes_refuses_bad_records(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(wf.MeasureError):
        model.read_codes(str(path))


def test_read_codes_missing_file(tmp_path):
    with pytest.raises(wf.MeasureError):
        model.read_codes(str(tmp_path / "none.txt"))


def test_read_model_log(tmp_path):
    path = tmp_path / "model_tb.log"
    path.write_text("offset 1 0.3 mV\ntcq 1 5 rise 1.23450\ntcq 7 50 fall 0.98000\nmodel_bench_done\n")
    assert model.read_model_log(str(path)) == {(1, 5.0, "rise"): 1.2345, (7, 50.0, "fall"): 0.98}


@pytest.mark.parametrize("text", [
    "tcq 1 5 rise 1.2345\n",
    "tcq 1 5 up 1.2345\nmodel_bench_done\n",
    "tcq 9 5 rise 1.2345\nmodel_bench_done\n",
    "tcq 1 5 rise\nmodel_bench_done\n",
    "FAIL comparator 1 did not read the lead-in low\nmodel_bench_done\n",
])
def test_read_model_log_refuses(tmp_path, text):
    path = tmp_path / "model_tb.log"
    path.write_text(text)
    with pytest.raises(wf.MeasureError):
        model.read_model_log(str(path))


def test_parameters_need_every_key(tmp_path):
    entry = {key: 1.0 for key in model.PARAMETER_KEYS}
    per_slice = {number: dict(entry) for number in model.SLICES}
    model.write_parameters(str(tmp_path / "ok.params"), "tt", {"vdd_v": 1.8}, per_slice)
    text = (tmp_path / "ok.params").read_text()
    assert "corner 0 tt" in text and "charge_fc 7 1" in text
    del per_slice[4]["half_mv"]
    with pytest.raises(wf.MeasureError):
        model.write_parameters(str(tmp_path / "bad.params"), "tt", {"vdd_v": 1.8}, per_slice)
