"""Tests of the clock-to-output bench on the converter's clock"""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import slice_delay as bench
import trim
import wfmeasure as wf

VDD = 1.62
CYCLES = bench.schedule()


def points(text):
    values = [float(field) for field in text.split()]
    return values[0::2], values[1::2]


def level_at_edge(text, cycle):
    times, levels = points(text)
    return wf.value_at(times + [1.0], levels + [levels[-1]], bench.edge(cycle) + 0.05e-9)


# Schedule and sources

def test_every_probe_follows_a_lead_in_on_the_other_side():
    probes = {(code, side): 0.6 + 0.001 * index for index, (code, side) in
              enumerate((code, side) for code in bench.CODES for side in ("rise", "fall"))}
    levels = bench.input_levels(CYCLES, probes)
    for index, (kind, code, side) in enumerate(CYCLES):
        if kind == "probe":
            assert CYCLES[index - 1] == ("lead", code, side)
            assert levels[index] == probes[(code, side)]
            beyond = levels[index - 1] - levels[index]
            assert beyond == pytest.approx(-0.1 if side == "rise" else 0.1)


def test_lead_in_without_its_probe_fails():
    with pytest.raises(wf.MeasureError):
        bench.input_levels([("lead", (0, 0), "rise")], {((0, 0), "rise"): 0.6})


def test_source_holds_each_level_over_its_edge():
    levels = [0.5, 0.61, 0.7, 0.59]
    text = bench.pwl(levels)
    for cycle, level in enumerate(levels):
        assert level_at_edge(text, cycle) == pytest.approx(level)
    times, _ = points(text)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_code_lines_follow_each_cycle():
    cycles = [("lead", (1, 15), "rise"), ("probe", (0, 6), "rise")]
    lines = bench.code_levels(cycles, VDD)
    assert lines["sign"] == [VDD, 0.0]
    assert [lines[f"mag_{bit}"][1] for bit in range(4)] == [0.0, VDD, VDD, 0.0]
    assert all(lines[f"mag_{bit}"][0] == VDD for bit in range(4))


def test_code_out_of_range_fails():
    with pytest.raises(wf.MeasureError):
        bench.code_levels([("lead", (1, 16), "rise")], VDD)


# Decisions

def readings(decisions):
    """OUT at the end of each cycle of the schedule, with the lead-ins right."""
    values = []
    for kind, code, side in CYCLES:
        if kind == "lead":
            values.append(VDD if side == "fall" else 0.0)
        else:
            values.append(VDD if decisions[(code, side)] else 0.0)
    return values


def test_decisions_are_read_from_the_probes():
    wanted = {(code, side): (index % 3 == 0) for index, (code, side) in
              enumerate((code, side) for code in bench.CODES for side in ("rise", "fall"))}
    assert bench.read_decisions(CYCLES, readings(wanted), VDD) == wanted


@pytest.mark.parametrize("level", [VDD, 0.8])
def test_a_lead_in_that_did_not_set_its_level_fails(level):
    values = readings({(code, side): True for code in bench.CODES for side in ("rise", "fall")})
    values[0] = level
    with pytest.raises(wf.MeasureError):
        bench.read_decisions(CYCLES, values, VDD)


def test_a_missing_or_garbled_reading_fails():
    values = readings({(code, side): True for code in bench.CODES for side in ("rise", "fall")})
    with pytest.raises(wf.MeasureError):
        bench.read_decisions(CYCLES, values[:-1], VDD)
    values[1] = float("nan")
    with pytest.raises(wf.MeasureError):
        bench.read_decisions(CYCLES, values, VDD)


# Trip point search through a stand-in simulator

class FakeSpice:
    """Slices whose trip points sit 2 mV a unit from the tap, 1.5 mV apart for the
    rising and falling decisions, plus 0.3 mV a slice."""

    def __init__(self, taps, broken_lead=None):
        self.taps, self.broken_lead = taps, broken_lead
        self.inputs = {}

    def trip(self, number, code, side):
        centre = self.taps[number] + 2e-3 * trim.units(code) + 0.3e-3 * number
        return centre + (0.75e-3 if side == "rise" else -0.75e-3)

    def values(self, commands, names):
        for command in commands:
            match = re.match(r"alter @vbase(\d)\[pwl\] = \[ (.*) \]", command)
            if match:
                self.inputs[int(match.group(1))] = match.group(2)
        result = {}
        for name in names:
            number, cycle = map(int, re.fullmatch(r"out(\d)_(\d+)", name).groups())
            kind, code, side = CYCLES[cycle]
            if kind == "lead":
                high = side == "fall"
                if self.broken_lead == number:
                    high = not high
            else:
                high = level_at_edge(self.inputs[number], cycle) > self.trip(number, code, side)
            result[name] = VDD if high else 0.0
        return result


def test_search_recovers_both_trip_points_of_every_code():
    taps = {n: 0.5 + 0.1 * n + 0.2e-3 for n in (1, 4, 7)}
    spice = FakeSpice(taps)
    searches = bench.search(spice, [1, 4, 7], taps, VDD, CYCLES)
    for n in (1, 4, 7):
        trips = searches[n].trips()
        for code in bench.CODES:
            for side in ("rise", "fall"):
                assert trips[(code, side)] == pytest.approx(spice.trip(n, code, side), abs=bench.RESOLUTION)


def test_search_outside_the_first_bracket_widens_it():
    taps = {7: 1.2}
    spice = FakeSpice(taps)
    spice.trip = lambda number, code, side: 1.2 + 4e-3 * trim.units(code)
    trips = bench.search(spice, [7], taps, VDD, CYCLES)[7].trips()
    assert trips[((1, 15), "rise")] == pytest.approx(1.2 + 62e-3, abs=bench.RESOLUTION)


def test_search_with_a_wrong_lead_in_fails():
    taps = {1: 0.6}
    with pytest.raises(wf.MeasureError):
        bench.search(FakeSpice(taps, broken_lead=1), [1], taps, VDD, CYCLES)


def test_search_is_bounded_by_its_count():
    taps = {1: 0.6}
    with pytest.raises(wf.MeasureError):
        bench.search(FakeSpice(taps), [1], taps, VDD, CYCLES, rounds=3)


# Clock-to-output from a record

def ramp(t, start, low, high, width=100e-12):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def record(delays, step=10e-12):
    """CLKC crossing mid-rail 0.1 ns after each cycle's start; OUT moves at each probe by delays,
    keyed by probe order, and follows its lead-in otherwise."""
    stop = bench.stop_time(CYCLES)
    time = [index * step for index in range(int(stop / step) + 1)]
    clock, output = [], []
    probes = [index for index, cycle in enumerate(CYCLES) if cycle[0] == "probe"]
    for t in time:
        cycle = max(0, min(len(CYCLES) - 1, int((t - bench.FIRST_EDGE) // bench.PERIOD)))
        start = bench.edge(cycle)
        phase = t - start
        clock.append(min(ramp(phase, 0.05e-9, 0.0, VDD), ramp(phase, 2.55e-9, VDD, 0.0)) if t >= start else 0.0)
        level = 0.0
        for index, (kind, code, side) in enumerate(CYCLES[:cycle + 1]):
            target = VDD if side == "fall" else 0.0
            if kind == "probe":
                target = VDD - target
            at = bench.edge(index) + 0.1e-9 + (delays[probes.index(index)] if kind == "probe" else 0.5e-9)
            level = ramp(t, at - 50e-12, level, target)
        output.append(level)
    return time, clock, output


def test_delays_of_a_known_record():
    wanted = [1.2e-9, 1.9e-9, 0.8e-9, 1.5e-9, 1.0e-9, 2.2e-9]
    time, clock, output = record(wanted)
    delays = bench.slice_delays(time, clock, output, CYCLES, VDD)
    probes = [(code, side) for kind, code, side in CYCLES if kind == "probe"]
    for key, value in zip(probes, wanted):
        assert delays[key] == pytest.approx(1e9 * value, abs=0.003)


def test_an_output_that_moves_the_wrong_way_fails():
    time, clock, output = record([1.2e-9] * 6)
    start = bench.edge(1)
    with pytest.raises(wf.MeasureError):
        bench.probe_delay(time, clock, output, start, start + bench.READ, False, VDD)


def test_an_output_that_never_switches_fails():
    time, clock, output = record([1.2e-9] * 6)
    flat = [0.0] * len(time)
    start = bench.edge(1)
    with pytest.raises(wf.MeasureError):
        bench.probe_delay(time, clock, flat, start, start + bench.READ, True, VDD)


def test_a_missing_clock_edge_fails():
    time, _, output = record([1.2e-9] * 6)
    start = bench.edge(1)
    with pytest.raises(wf.MeasureError):
        bench.probe_delay(time, [0.0] * len(time), output, start, start + bench.READ, True, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_is_the_longest_in_either_order(order):
    delays = {1: {((0, 0), "rise"): 1.5, ((0, 0), "fall"): 1.9}, 7: {((0, 15), "fall"): 2.3, ((1, 15), "rise"): 1.1}}
    items = list(delays.items())[::order]
    assert bench.worst_delay(dict(items)) == (2.3, 7, ((0, 15), "fall"))


def test_no_delay_fails():
    with pytest.raises(wf.MeasureError):
        bench.worst_delay({})


def test_clock_edge_times_of_a_known_pulse():
    step = 5e-12
    time = [index * step for index in range(2000)]
    clock = [min(ramp(t, 1e-9, 0.0, VDD, 200e-12), ramp(t, 4e-9, VDD, 0.0, 300e-12)) for t in time]
    rise, fall = bench.edge_times(time, clock, VDD, 0.5e-9, 9e-9)
    assert rise == pytest.approx(160, abs=2)
    assert fall == pytest.approx(240, abs=2)


def test_clock_lag_of_a_known_pair_and_a_missing_edge():
    step = 5e-12
    time = [index * step for index in range(2000)]
    pin = [ramp(t, 1e-9, 0.0, VDD) for t in time]
    clock = [ramp(t, 1.2e-9, 0.0, VDD, 150e-12) for t in time]
    assert bench.clock_lag(time, pin, clock, VDD, 0.5e-9, 9e-9) == pytest.approx(0.225e-9, abs=2e-12)
    with pytest.raises(wf.MeasureError):
        bench.clock_lag(time, pin, [0.0] * len(time), VDD, 0.5e-9, 9e-9)


def test_pump_and_release_levels_of_a_known_record():
    step = 10e-12
    time = [index * step for index in range(int(bench.stop_time(CYCLES) / step))]
    probe = bench.edge(CYCLES.index(("probe", (0, 0), "rise")))
    vs = [-0.21 if probe + 0.3e-9 <= t < probe + 0.6e-9 else (-0.04 if probe + 0.6e-9 <= t < probe + 1.6e-9 else 0.0)
          for t in time]
    qp = [ramp(t, probe + 1.0e-9, 0.0, VDD) if t < probe + 2.5e-9 else 0.0 for t in time]
    qn = [0.0] * len(time)
    pump, release = bench.pump_figures(time, vs, [qp, qn], CYCLES, VDD)
    assert pump == pytest.approx(-210, abs=1)
    assert release == pytest.approx(-40, abs=1)


# Netlist

def test_inner_nodes_are_named_as_drawn_or_as_schematic(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt wf_slice1 VDD\nX1 xcomp_vs xcomp_qp xcomp_qn VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt wf_slice1 VDD\nxcomp VDD INP wf_slices_comparator\n.ends\n")
    assert bench.inner_nodes(str(drawn), "wf_slice1")["vs"] == "xcomp_vs"
    assert bench.inner_nodes(str(schematic), "wf_slice1")["qp"] == "xcomp.qp"
    with pytest.raises(wf.MeasureError):
        bench.inner_nodes(str(drawn), "wf_slice2")


def test_bench_without_its_netlist_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.62")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "slice_delay.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "tcq_ns" not in result.stdout


@pytest.mark.parametrize("text, code", [("+15", (1, 15)), ("-0", (0, 0)), ("+3", (1, 3))])
def test_code_names_are_read(text, code):
    assert bench.parse_code(text) == code


@pytest.mark.parametrize("text", ["15", "+16", "-x"])
def test_garbled_code_name_fails(text):
    with pytest.raises(wf.MeasureError):
        bench.parse_code(text)
