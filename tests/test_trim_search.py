"""Tests of the trim search and its figures"""

import math
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import trim
import wfmeasure as wf

TAP = 0.6


def linear(step, offset=0.0, extra=None):
    """Thresholds from the tap of a trim with a uniform step, plus extra per code."""
    extra = extra or {}
    return {code: offset + step * trim.units(code) + extra.get(code, 0.0) for code in trim.CODES}


def decide_until_done(search, threshold):
    """Feed a search the decisions of a comparator with the given threshold."""
    for _ in range(100):
        if search.done:
            return search
        level = search.probe()
        search.record(level, level > threshold)
    raise AssertionError("search did not finish")


def bisect(threshold, low, high):
    return decide_until_done(trim.Bisection(low, high), threshold)


# Bisection

def test_bisection_finds_a_known_threshold():
    search = bisect(0.61234, 0.54, 0.66)
    assert search.threshold == pytest.approx(0.61234, abs=trim.RESOLUTION)
    assert search.probes <= 13


@pytest.mark.parametrize("threshold", [0.530, 0.671])
def test_bisection_widens_a_bracket_that_misses(threshold):
    search = bisect(threshold, 0.54, 0.66)
    assert search.threshold == pytest.approx(threshold, abs=trim.RESOLUTION)


def test_bisection_gives_up_after_its_count():
    with pytest.raises(wf.MeasureError):
        bisect(5.0, 0.54, 0.66)


def test_bisection_rejects_a_decision_that_is_no_level():
    search = trim.Bisection(0.5, 0.7)
    with pytest.raises(wf.MeasureError):
        search.record(0.6, 1.7)


def test_bisection_has_no_threshold_before_it_converges():
    with pytest.raises(wf.MeasureError):
        trim.Bisection(0.5, 0.7).threshold


def test_first_bracket_is_centred_on_the_tap():
    low, high = trim.bracket((1, 0), {}, TAP)
    assert (low + high) / 2 == pytest.approx(TAP)


def test_bracket_follows_the_measured_slope():
    found = {code: TAP + value for code, value in linear(2.5e-3).items() if code in trim.CODES[:10]}
    low, high = trim.bracket((1, 7), found, TAP)
    assert low < TAP + 2.5e-3 * 7.5 < high
    assert high - low < 15e-3


# Figures

def test_uniform_trim_gives_its_step_and_ranges():
    figures = trim.slice_figures(linear(2.5e-3, offset=1e-3))
    assert figures["step"] == pytest.approx(2.5)
    assert figures["range_up"] == pytest.approx(2.5 * 15.5)
    assert figures["range_down"] == pytest.approx(2.5 * 15.5)
    assert figures["threshold"] == pytest.approx(1.0)
    assert figures["reversed"] == 0


@pytest.mark.parametrize("code, pair", [((1, 8), "carry up"), ((0, 8), "carry down")])
def test_largest_step_is_found_at_a_carry_on_either_side(code, pair):
    # Move code 8 out by 1.5 mV, so the 7 to 8 step is 4 mV
    shift = 1.5e-3 * (1 if code[0] else -1)
    figures = trim.slice_figures(linear(2.5e-3, extra={code: shift}))
    assert figures["step"] == pytest.approx(4.0), pair


def test_step_between_distant_codes_is_not_a_step():
    # A uniform 2.5 mV trim spans 15 mV from 8 to 14, which must not count
    assert trim.slice_figures(linear(2.5e-3))["step"] < 3.0


def test_sign_step_at_code_zero_counts():
    figures = trim.slice_figures(linear(2.5e-3, extra={(1, 0): 1e-3, (0, 0): -1e-3}))
    assert figures["step"] == pytest.approx(4.5)


def test_reversed_trim_gives_negative_ranges():
    thresholds = {code: -value for code, value in linear(2.5e-3).items()}
    figures = trim.slice_figures(thresholds)
    assert figures["range_up"] < 0 and figures["range_down"] < 0
    assert figures["reversed"] == 1 + 2 * len(trim.ADJACENT)


def test_ranges_each_way_are_kept_apart():
    figures = trim.slice_figures(linear(2.5e-3, extra={(0, 15): 5e-3}))
    assert figures["range_up"] == pytest.approx(38.75)
    assert figures["range_down"] == pytest.approx(33.75)


@pytest.mark.parametrize("order", [(1, 7), (7, 1)])
def test_worst_takes_the_largest_step_and_smallest_range_in_either_order(order):
    coarse = {"step": 3.4, "range_up": 52.0, "range_down": 50.0}
    short = {"step": 2.1, "range_up": 35.0, "range_down": 41.0}
    figures = dict(zip(order, (coarse, short)))
    assert trim.worst(figures) == (3.4, 35.0)


def test_missing_code_fails():
    thresholds = linear(2.5e-3)
    del thresholds[(0, 14)]
    with pytest.raises(wf.MeasureError):
        trim.slice_figures(thresholds)


def test_non_finite_threshold_fails():
    thresholds = linear(2.5e-3)
    thresholds[(1, 3)] = math.nan
    with pytest.raises(wf.MeasureError):
        trim.slice_figures(thresholds)


def test_no_slice_fails():
    with pytest.raises(wf.MeasureError):
        trim.worst({})


# Search through a stand-in simulator

class FakeSpice:
    """Decides like a comparator whose threshold moves 2.5 mV a unit, sign bit first."""

    def __init__(self, taps, step=2.5e-3, lead=0.0, kick=0.0):
        self.taps, self.step, self.lead, self.kick = taps, step, lead, kick
        self.sources = {}

    def values(self, commands, names):
        result = {}
        for command in commands:
            match = re.match(r"alter (\w+) dc = (\S+)", command)
            if match:
                self.sources[match.group(1)] = float(match.group(2))
        for name in names:
            if name.startswith("v(tap"):
                result[name] = self.taps[int(name[5])]
            elif name.startswith("lead"):
                result[name] = self.lead
            elif name.startswith("tap"):
                result[name] = self.taps[int(name[3:])] + self.kick
            else:
                n = int(name[len("decision"):])
                sign = self.sources.get(f"vsign{n}", 0) > 0.9
                magnitude = sum(1 << bit for bit in range(4) if self.sources.get(f"vmag{n}_{bit}", 0) > 0.9)
                threshold = self.taps[n] + self.kick + 0.7e-3 * n + self.step * trim.units((int(sign), magnitude))
                result[name] = 1.8 if self.sources[f"vbase{n}"] > threshold else 0.0
        return result


@pytest.mark.parametrize("kick", [0.0, 0.8e-3])
def test_search_recovers_each_slice_threshold_from_its_tap(kick):
    # The tap at the decision sits kick above its operating point
    taps = {1: 0.6012, 7: 1.1987}
    thresholds = trim.search(FakeSpice(taps, kick=kick), [1, 7], 1.8)
    for n in (1, 7):
        figures = trim.slice_figures(thresholds[n])
        assert figures["threshold"] == pytest.approx(0.7 * n, abs=1e3 * trim.RESOLUTION / 2)
        assert figures["step"] == pytest.approx(2.5, abs=2e3 * trim.RESOLUTION)
        assert figures["range_down"] == pytest.approx(38.75, abs=2e3 * trim.RESOLUTION)
        assert thresholds[n][(1, 8)] - thresholds[n][(1, 7)] == pytest.approx(2.5e-3, abs=2 * trim.RESOLUTION)


def test_search_fails_when_the_lead_in_cycle_is_not_low():
    with pytest.raises(wf.MeasureError):
        trim.search(FakeSpice({1: 0.6}, lead=1.8), [1], 1.8)


def test_search_is_bounded_by_its_count():
    with pytest.raises(wf.MeasureError):
        trim.search(FakeSpice({1: 0.6}), [1], 1.8, rounds=20)


# Circuit and simulator plumbing

ANALOG_TEXT = """* analog top
xs1 VDD VSS VIN TAP1 CLKC CAL_EN S1 A B C D OUT1 wf_slice unit=0.6 load=0 reservoir=1.5
xs2 VDD VSS VIN TAP2 CLKC CAL_EN S2 A B C D OUT2
+ wf_slice unit=0.6 load=0 reservoir=0.9
"""


def test_slice_parameters_are_read_with_continuations(tmp_path):
    text = ANALOG_TEXT + "".join(
        f"xs{n} VDD VSS VIN TAP{n} CLKC CAL_EN S A B C D OUT wf_slice unit=0.5 load={n} reservoir=0.3\n"
        for n in range(3, 8))
    path = tmp_path / "wf_analog.spice"
    path.write_text(text)
    slices = trim.slice_parameters(str(path))
    assert slices[1] == ("wf_slice", {"unit": "0.6", "load": "0", "reservoir": "1.5"})
    assert slices[2][1]["reservoir"] == "0.9"
    assert slices[7][1]["load"] == "7"


def test_per_tap_slice_cells_are_taken_without_parameters(tmp_path):
    text = "".join(f"xs{n} VDD VSS VIN TAP{n} CLKC CAL_EN S A B C D OUT{n} wf_slice{n}\n" for n in range(1, 8))
    path = tmp_path / "wf_analog.spice"
    path.write_text(text)
    assert trim.slice_parameters(str(path))[4] == ("wf_slice4", {})


def test_slice_parameters_with_a_slice_missing_fail(tmp_path):
    path = tmp_path / "wf_analog.spice"
    path.write_text(ANALOG_TEXT)
    with pytest.raises(wf.MeasureError):
        trim.slice_parameters(str(path))


def test_garbled_slice_parameter_fails(tmp_path):
    path = tmp_path / "wf_analog.spice"
    path.write_text(ANALOG_TEXT.replace("load=0 reservoir=1.5", "load 0 reservoir=1.5"))
    with pytest.raises(wf.MeasureError):
        trim.slice_parameters(str(path))


def test_unknown_slice_port_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt wf_slice VDD VSS VIN TAP CLKC CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 OUT SPARE unit=1\n.ends\n")
    ports = trim.cell_ports(str(path), "wf_slice")
    with pytest.raises(wf.MeasureError):
        trim.slice_lines(1, "wf_slice", {}, ports)


def test_netlist_without_the_slice_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt wf_ladder A B\n.ends\n")
    with pytest.raises(wf.MeasureError):
        trim.cell_ports(str(path), "wf_slice")


FAKE_NGSPICE = """
import sys
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("tran"):
        print("{tran}", flush=True)
    elif line.startswith("meas"):
        print(line.split()[2] + " = 1.25e-01", flush=True)
    elif line == "quit":
        break
"""


def fake_spice(tmp_path, tran_reply):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE.replace("{tran}", tran_reply))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return trim.Ngspice(str(deck), str(tmp_path), str(tmp_path / "log"), program=[sys.executable, str(script)])


def test_simulator_values_are_read_back(tmp_path):
    spice = fake_spice(tmp_path, "No. of Data Rows : 458")
    try:
        assert spice.values(["tran 20p 8.5n", "meas tran decision1 find v(out1) at=8.4n"],
                            ["decision1"]) == {"decision1": 0.125}
    finally:
        spice.close()


def test_simulator_error_fails(tmp_path):
    spice = fake_spice(tmp_path, "Error: timestep too small")
    try:
        with pytest.raises(wf.MeasureError):
            spice.values(["tran 20p 8.5n", "meas tran decision1 find v(out1) at=8.4n"], ["decision1"])
    finally:
        spice.close()


def test_simulator_value_not_printed_fails(tmp_path):
    spice = fake_spice(tmp_path, "No. of Data Rows : 458")
    try:
        with pytest.raises(wf.MeasureError):
            spice.values(["tran 20p 8.5n"], ["decision1"])
    finally:
        spice.close()


def test_bench_without_its_netlist_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "trim.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_mv" not in result.stdout


def test_bias_outputs_feed_their_own_slices():
    lines, feeds = trim.bias_lines(["VDD", "VSS", "TAP1", "TAP7", "VB1", "VB7"])
    assert lines == ["xbias vdd 0 tap1 tap7 vb1 vb7 wf_bias"]
    assert feeds[1] == "vb1" and feeds[7] == "vb7"


def test_one_bias_level_feeds_every_slice():
    _, feeds = trim.bias_lines(["VDD", "VSS", "TAP1", "VB"])
    assert set(feeds.values()) == {"vb"}


def test_unknown_bias_port_fails():
    with pytest.raises(wf.MeasureError):
        trim.bias_lines(["VDD", "VSS", "IREF"])


# Converter clock and every code

def test_every_code_of_both_signs_is_searched_and_every_adjacent_step_judged():
    assert len(trim.CODES) == 32 and len(set(trim.CODES)) == 32
    thresholds = linear(2.0e-3, extra={(0, 11): -1.2e-3, (1, 5): 1.2e-3})
    figures = trim.slice_figures(thresholds)
    assert figures["step"] == pytest.approx(3.2)
    assert figures["over"] == 2


def test_superposed_bits_predict_a_composite_code():
    found = {(1, 0): 0.601, (1, 1): 0.6035, (1, 2): 0.6058, (1, 4): 0.6111}
    centre, step = trim.search_start((1, 7), found, 0.6)
    assert centre == pytest.approx(0.601 + 0.0025 + 0.0048 + 0.0101)
    assert step == pytest.approx(trim.RESOLUTION)


def test_a_composite_code_takes_the_miss_of_the_last_composite_of_its_sign():
    found = {(1, 0): 0.601, (1, 1): 0.6035, (1, 2): 0.6058, (1, 4): 0.6111,
             (1, 3): 0.6085, (1, 5): 0.6140, (0, 0): 0.599, (0, 1): 0.5965, (0, 2): 0.5942, (0, 3): 0.5914}
    # +5 came out 0.4 mV above its superposition; -3 sits 0.3 mV below its own
    centre, _ = trim.search_start((1, 6), found, 0.6)
    assert centre == pytest.approx(0.601 + 0.0048 + 0.0101 + 0.0004)
    centre, _ = trim.search_start((0, 5), {**found, (0, 4): 0.5890}, 0.6)
    assert centre == pytest.approx(0.599 - 0.0025 - 0.0100 - 0.0003)


def test_a_single_bit_code_follows_the_slope():
    found = {(1, 0): 0.601, (0, 0): 0.598, (1, 1): 0.604}
    centre, step = trim.search_start((1, 2), found, 0.6)
    assert centre == pytest.approx(0.607, abs=0.5e-3)
    assert step > trim.RESOLUTION


def test_first_code_starts_on_the_tap():
    assert trim.search_start((1, 0), {}, TAP) == (TAP, trim.FIRST_STEP)


# Walk from a prediction

def walk(threshold, centre, step):
    return decide_until_done(trim.Walk(centre, step), threshold)


@pytest.mark.parametrize("threshold", [0.60013, 0.59987])
def test_walk_from_a_close_prediction_takes_two_probes(threshold):
    search = walk(threshold, 0.6, trim.RESOLUTION)
    assert search.probes == 2
    assert search.threshold == pytest.approx(threshold, abs=trim.RESOLUTION / 2)
    assert search.low < threshold < search.high


@pytest.mark.parametrize("threshold", [0.6123, 0.5911])
def test_walk_from_a_far_prediction_doubles_its_step_either_way(threshold):
    search = walk(threshold, 0.6, trim.RESOLUTION)
    assert search.threshold == pytest.approx(threshold, abs=trim.RESOLUTION / 2)
    assert search.probes <= 14


def test_walk_is_bounded_by_its_count():
    # A comparator that always reads high has no threshold to find
    search = trim.Walk(0.6, trim.RESOLUTION)
    with pytest.raises(wf.MeasureError):
        for _ in range(trim.WALK_PROBES + 1):
            search.record(search.probe(), True)


def test_walk_rejects_a_decision_that_is_no_level_and_has_no_threshold_before_it_ends():
    search = trim.Walk(0.6, 1e-3)
    with pytest.raises(wf.MeasureError):
        search.threshold
    with pytest.raises(wf.MeasureError):
        search.record(0.6, 1.7)
    with pytest.raises(wf.MeasureError):
        trim.Walk(0.6, 0.0)


class FakeAboveSpice(FakeSpice):
    """The same comparator, read after a lead-in from above: the lead-in cycle is high,
    and the threshold sits 1 mV lower."""

    def values(self, commands, names):
        result = super().values(commands, names)
        for name in names:
            if name.startswith("lead"):
                result[name] = 1.8
            elif name.startswith("decision"):
                n = int(name[len("decision"):])
                result[name] = 1.8 if self.sources[f"vbase{n}"] > self.threshold(n) - 1e-3 else 0.0
        return result

    def threshold(self, n):
        sign = self.sources.get(f"vsign{n}", 0) > 0.9
        magnitude = sum(1 << bit for bit in range(4) if self.sources.get(f"vmag{n}_{bit}", 0) > 0.9)
        return self.taps[n] + 0.7e-3 * n + self.step * trim.units((int(sign), magnitude))


def test_search_after_a_lead_in_from_above():
    taps = {7: 1.1987}
    thresholds = trim.search(FakeAboveSpice(taps), [7], 1.8, direction="above")
    figures = trim.slice_figures(thresholds[7])
    assert figures["threshold"] == pytest.approx(4.9 - 1.0, abs=0.1)


def test_search_after_a_lead_in_from_above_that_read_low_fails():
    with pytest.raises(wf.MeasureError):
        trim.search(FakeSpice({1: 0.6}), [1], 1.8, direction="above")


def test_unknown_lead_in_direction_fails():
    with pytest.raises(wf.MeasureError):
        trim.lead_source("sideways")
    with pytest.raises(wf.MeasureError):
        trim.search(FakeSpice({1: 0.6}), [1], 1.8, direction="sideways")


@pytest.mark.parametrize("text, value", [("50f", 50e-15), ("1.2p", 1.2e-12), ("3e-15", 3e-15), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert trim.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(wf.MeasureError):
        trim.spice_number("fifty")


ANALOG_WIRES = """.subckt wf_analog VDD VSS VIN CLK
xclk VDD VSS CLK CLKC wf_clkbuf
cwvin VIN VSS 50f
cwclk CLKC VSS 62f $ wire
.ends wf_analog
"""


def test_wire_loads_are_read_from_the_analog_top(tmp_path):
    path = tmp_path / "wf_analog.spice"
    path.write_text(ANALOG_WIRES)
    assert trim.wire_load("CLKC", str(path)) == pytest.approx(62e-15)
    assert trim.wire_load("VIN", str(path)) == pytest.approx(50e-15)
    lines = trim.clock_lines(["VDD", "VSS", "CLK", "CLKC"], str(path))
    assert "xclk vdd 0 clk clkc wf_clkbuf" in lines and "cwclk clkc 0 6.2e-14" in lines


def test_a_missing_or_doubled_wire_load_fails(tmp_path):
    path = tmp_path / "wf_analog.spice"
    path.write_text(ANALOG_WIRES.replace("cwclk CLKC VSS 62f $ wire\n", ""))
    with pytest.raises(wf.MeasureError):
        trim.wire_load("CLKC", str(path))
    path.write_text(ANALOG_WIRES + "cwclk2 CLKC VSS 5f\n")
    with pytest.raises(wf.MeasureError):
        trim.wire_load("CLKC", str(path))


def test_unknown_clock_buffer_port_fails(tmp_path):
    path = tmp_path / "wf_analog.spice"
    path.write_text(ANALOG_WIRES)
    with pytest.raises(wf.MeasureError):
        trim.clock_lines(["VDD", "VSS", "CLK", "CLKC", "EN"], str(path))


def deck_files(tmp_path):
    analog = tmp_path / "wf_analog.spice"
    analog.write_text(ANALOG_WIRES)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(
        f".subckt wf_slice{n} VDD VSS VIN TAP CLKC CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 OUT\n.ends\n"
        for n in range(1, 8)) + ".subckt wf_clkbuf VDD VSS CLK CLKC\n.ends\n")
    return str(analog), str(cells), {n: (f"wf_slice{n}", {}) for n in range(1, 8)}


def test_deck_holds_every_slice_on_the_clock_buffer(tmp_path):
    analog, cells, slices = deck_files(tmp_path)
    deck = tmp_path / "trim.sp"
    trim.write_deck(str(deck), "header.spice", cells, [1, 7], slices, direction="above", analog=analog)
    text = deck.read_text()
    assert all(f" wf_slice{n}" in text for n in range(1, 8))
    assert "xclk vdd 0 clk clkc wf_clkbuf" in text and "rclk clksource clk 50" in text
    assert "vbase1 base1 lead dc 0" in text and "vbase7 base7 lead dc 0" in text
    assert "vbase4 base4 0 dc 0.800" in text
    assert "0.2n 0.1 3.2n 0.1" in text
    assert "cwin3 vin3 0 7.143e-15" in text


# Idle slices replayed by their recorded pin currents

def records(idle, times=(0.0, 1e-9, 2e-9)):
    return {(n, pin): (list(times), [1e-6 * n, -2e-6, 0.0][:len(times)]) for n in idle for pin in trim.SENSED}


def test_idle_slices_are_sensed_at_their_pins_in_the_whole_deck(tmp_path):
    analog, cells, slices = deck_files(tmp_path)
    deck = tmp_path / "trim.sp"
    trim.write_deck(str(deck), "header.spice", cells, [1, 7], slices, analog=analog)
    text = deck.read_text()
    assert "vsense4_tap tap4 tap4_4 0" in text and "vsense4_clkc clkc clkc_4 0" in text
    assert "vsense4_cal_en cal_en cal_en_4 0" in text
    assert "xs4 vdd 0 vin4 tap4_4 clkc_4 cal_en_4 " in text
    assert "xs7 vdd 0 vin7 tap7 clkc cal_en " in text and "vsense7" not in text
    assert trim.sense_names([2, 3]) == ["i(vsense2_tap)", "i(vsense2_clkc)", "i(vsense2_cal_en)",
                                        "i(vsense3_tap)", "i(vsense3_clkc)", "i(vsense3_cal_en)"]


def test_replay_deck_keeps_the_searched_slices_and_replays_the_others(tmp_path):
    analog, cells, slices = deck_files(tmp_path)
    deck = tmp_path / "replay.sp"
    trim.write_deck(str(deck), "header.spice", cells, [1, 7], slices, analog=analog,
                    currents=records([2, 3, 4, 5, 6]))
    text = deck.read_text()
    assert " wf_slice1" in text and " wf_slice7" in text
    assert not any(f" wf_slice{n}" in text for n in range(2, 7))
    assert "xclk vdd 0 clk clkc wf_clkbuf" in text
    # A slice draws its recorded current out of the node it is on
    assert "bidle4_tap tap4 0 i = pwl(time, 0.000000e+00, 4.000000e-06, 1.000000e-09, -2.000000e-06," in text
    assert "bidle2_clkc clkc 0 i = pwl(time, " in text and "bidle6_cal_en cal_en 0 i = pwl(time, " in text


def test_replay_records_that_do_not_match_the_idle_slices_fail(tmp_path):
    analog, cells, slices = deck_files(tmp_path)
    deck = tmp_path / "replay.sp"
    with pytest.raises(wf.MeasureError):
        trim.write_deck(str(deck), "header.spice", cells, [1, 7], slices, analog=analog,
                        currents=records([2, 3, 4, 5]))
    partial = records([2, 3, 4, 5, 6])
    del partial[(5, "CAL_EN")]
    with pytest.raises(wf.MeasureError):
        trim.write_deck(str(deck), "header.spice", cells, [1, 7], slices, analog=analog, currents=partial)


def test_a_record_whose_time_does_not_advance_fails():
    with pytest.raises(wf.MeasureError):
        trim.replay_lines(records([2], times=(0.0, 1e-9, 1e-9)))


class FakeRecorder:
    """Writes the record that a wrdata command asks for, with the values given."""

    def __init__(self, values, taps, times=(0.0, 1e-9, 8.5e-9)):
        self.values_given, self.taps, self.times = values, taps, times

    def values(self, commands, names):
        return {name: self.taps[int(name[5])] for name in names}

    def run(self, commands):
        command = next(c for c in commands if c.startswith("wrdata"))
        path, names = command.split()[1], command.split()[2:]
        with open(path, "w") as handle:
            handle.write("time " + " ".join(names) + "\n")
            for index, time in enumerate(self.times):
                handle.write(f"{time} " + " ".join(str(self.values_given[index]) for _ in names) + "\n")
        return []


def test_idle_currents_are_read_back_from_their_record(tmp_path):
    currents = trim.record_idle(FakeRecorder([0.0, 3e-6, -1e-6], {1: 0.6, 7: 1.2}), [1, 7], [4], 1.8, "below",
                                str(tmp_path / "idle.dat"))
    assert currents[(4, "CLKC")] == ([0.0, 1e-9, 8.5e-9], [0.0, 3e-6, -1e-6])
    assert sorted(currents) == [(4, pin) for pin in sorted(trim.SENSED)]


def test_a_garbled_idle_record_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        trim.record_idle(FakeRecorder([0.0, "nan", 1e-6], {1: 0.6}), [1], [4], 1.8, "below",
                         str(tmp_path / "idle.dat"))


class Searched:
    def __init__(self, intervals):
        self.intervals = intervals


@pytest.mark.parametrize("shift", [0.0, 0.6e-3, -0.6e-3])
def test_replay_check_finds_a_threshold_that_the_converter_does_not_share(shift):
    # The converter is the stand-in comparator; slice 7's replayed +15 is moved by shift
    taps = {1: 0.6, 7: 1.2}
    spice = FakeSpice(taps)
    searches = {}
    for n in (1, 7):
        true = {code: taps[n] + 0.7e-3 * n + 2.5e-3 * trim.units(code) for code in trim.CHECKED}
        searches[n] = Searched({code: (value - 0.1e-3, value + 0.1e-3) for code, value in true.items()})
    low, high = searches[7].intervals[(1, 15)]
    searches[7].intervals[(1, 15)] = (low + shift, high + shift)
    checks, misses = trim.check_replay(spice, searches, 1.8, "below")
    assert checks == 2 * 2 * len(trim.CHECKED)
    assert misses == ([] if shift == 0 else [(7, (1, 15))])


def test_the_code_after_the_first_follows_a_guessed_unit():
    centre, step = trim.search_start((0, 0), {(1, 0): 0.601}, 0.6)
    assert centre == pytest.approx(0.601 - trim.GUESS_UNIT)
    assert step > trim.RESOLUTION


def test_a_single_bit_code_doubles_the_bit_below_it():
    found = {(1, 0): 0.601, (0, 0): 0.599, (1, 1): 0.6031, (1, 2): 0.6049, (1, 3): 0.6070}
    centre, step = trim.search_start((1, 4), found, 0.6)
    assert centre == pytest.approx(0.601 + 2 * 0.0039)
    assert step == pytest.approx(trim.SINGLE_STEP)


def test_a_code_searched_again_starts_from_the_value_given():
    # As after a replay miss: one code of slice 7, from a start 2 mV off
    taps = {7: 1.2}
    spice = FakeSpice(taps)
    true = taps[7] + 0.7e-3 * 7 + 2.5e-3 * trim.units((1, 15))
    again = trim.search_slices(spice, [7], 1.8, codes={7: [(1, 15)]},
                               starts={7: lambda code, found, tap: (true + 2e-3, 1e-3)})
    assert list(again[7].thresholds()) == [(1, 15)]
    assert again[7].thresholds()[(1, 15)] + taps[7] == pytest.approx(true, abs=trim.RESOLUTION / 2)


def test_an_idle_record_that_stops_short_of_the_transient_fails(tmp_path):
    # A replayed source holds its last value, so a record cut short would replay a flat current
    with pytest.raises(wf.MeasureError):
        trim.record_idle(FakeRecorder([0.0, 3e-6, -1e-6], {1: 0.6}, times=(0.0, 1e-9, 2e-9)), [1], [4], 1.8,
                         "below", str(tmp_path / "idle.dat"))


def test_walk_refuses_decisions_that_cross():
    search = trim.Walk(0.6, trim.RESOLUTION)
    search.record(0.6, True)
    with pytest.raises(wf.MeasureError):
        search.record(0.61, False)
