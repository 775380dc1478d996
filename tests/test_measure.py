"""Tests of the converter measurements on signals with known answers"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import wfmeasure as wf

VDD = 1.8
PERIOD = 5e-9
STEP = 10e-12


def clock(time, delay=0.0):
    """Square clock with 100 ps edges, high in the first half of each period."""
    values = []
    for t in time:
        phase = (t - delay) % PERIOD
        if t < delay:
            values.append(0.0)
        elif phase < 100e-12:
            values.append(VDD * phase / 100e-12)
        elif phase < PERIOD / 2:
            values.append(VDD)
        elif phase < PERIOD / 2 + 100e-12:
            values.append(VDD * (1 - (phase - PERIOD / 2) / 100e-12))
        else:
            values.append(0.0)
    return values


def step(time, when, low=0.0, high=VDD):
    return [high if t >= when else low for t in time]


def grid(stop):
    count = int(round(stop / STEP))
    return [index * STEP for index in range(count + 1)]


# Primitives

def test_crossings_rising_and_falling_differ():
    time = grid(20e-9)
    clk = clock(time)
    rising = wf.crossings(time, clk, VDD / 2, rising=True)
    falling = wf.crossings(time, clk, VDD / 2, rising=False)
    assert rising[0] == pytest.approx(50e-12, abs=1e-12)
    assert falling[0] == pytest.approx(2.55e-9, abs=1e-12)
    assert len(rising) == 4


def test_average_of_a_ramp():
    time = grid(10e-9)
    values = [t * 1e9 for t in time]
    assert wf.average(time, values, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-9)


def test_logic_level_between_rails_is_none():
    time = [0.0, 1e-9]
    assert wf.logic_at(time, [0.9, 0.9], 0.5e-9, VDD) is None
    assert wf.logic_at(time, [1.7, 1.7], 0.5e-9, VDD) == 1
    assert wf.logic_at(time, [0.1, 0.1], 0.5e-9, VDD) == 0


def test_value_outside_record_fails():
    with pytest.raises(wf.MeasureError):
        wf.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


# Calibration cycles

def test_cal_cycles_counts_edges_to_done():
    time = grid(400e-9)
    clk = clock(time)
    release = 12e-9
    rst_n = step(time, release)
    # done follows the 58th rising edge after release by 0.3 ns
    edges = [t for t in wf.crossings(time, clk, VDD / 2) if t > release]
    done = step(time, edges[57] + 0.3e-9)
    cycles, finish = wf.cal_cycles(time, clk, rst_n, done, VDD)
    assert cycles == 58
    assert finish == pytest.approx(edges[57] + 0.3e-9, abs=2 * STEP)


def test_cal_cycles_without_done_fails():
    time = grid(100e-9)
    with pytest.raises(wf.MeasureError):
        wf.cal_cycles(time, clock(time), step(time, 12e-9), [0.0] * len(time), VDD)


def test_cal_cycles_without_release_fails():
    time = grid(100e-9)
    with pytest.raises(wf.MeasureError):
        wf.cal_cycles(time, clock(time), [0.0] * len(time), step(time, 50e-9), VDD)


# Codes

def converter(time, edges, vin, flip=None, order=None, lag=1):
    """THERM waveforms of an ideal converter: the decision of edge n shows from edge n + lag."""
    bits = [[0.0] * len(time) for _ in wf.TAPS]
    for index in range(len(edges) - lag):
        code = wf.ideal_bits(wf.value_at(time, vin, edges[index]))
        if flip is not None and flip[0] == index:
            code[flip[1]] ^= 1
        start = edges[index + lag] + 0.2e-9
        stop = edges[index + lag + 1] + 0.2e-9 if index + lag + 1 < len(edges) else time[-1] + 1
        for k, bit in enumerate(code):
            for position, t in enumerate(time):
                if start <= t < stop:
                    bits[k][position] = VDD * bit
    if order is not None:
        bits = [bits[k] for k in order]
    return bits


def ramp_case(samples=20):
    time = grid((samples + 3) * PERIOD)
    clk = clock(time)
    edges = wf.sample_edges(time, clk, VDD, 0.0, samples)
    # 40 mV a sample from 0.505 V, so samples fall near and far from the taps
    vin = []
    for t in time:
        vin.append(0.505 + 0.04 * (t - edges[0]) / PERIOD)
    return time, edges, vin


def test_ideal_converter_has_no_errors():
    time, edges, vin = ramp_case()
    errors, judged, _ = wf.code_errors(time, vin, converter(time, edges, vin), edges, VDD)
    assert errors == 0
    assert judged == 17


def test_one_flipped_bit_is_one_error():
    time, edges, vin = ramp_case()
    errors, _, wrong = wf.code_errors(time, vin, converter(time, edges, vin, flip=(11, 3)), edges, VDD)
    assert errors == 1
    assert wrong[0][0] == 11


def test_flip_near_a_tap_is_not_judged():
    time, edges, vin = ramp_case()
    # sample 15 lies at 1.105 V, 5 mV from tap 6
    assert abs(wf.value_at(time, vin, edges[15]) - 1.105) < 1e-9
    errors, _, _ = wf.code_errors(time, vin, converter(time, edges, vin, flip=(15, 5)), edges, VDD)
    assert errors == 0


def test_reversed_bit_order_is_caught():
    time, edges, vin = ramp_case()
    reversed_bits = converter(time, edges, vin, order=list(reversed(range(7))))
    errors, judged, _ = wf.code_errors(time, vin, reversed_bits, edges, VDD)
    assert errors > judged // 2


def test_codes_read_one_edge_late_are_caught():
    time, edges, vin = ramp_case()
    # a converter whose code shows one edge later than it should
    late = converter(time, edges, vin, lag=2)
    errors, _, _ = wf.code_errors(time, vin, late, edges, VDD)
    assert errors >= 4


def test_missing_edges_fail():
    time, edges, vin = ramp_case(samples=5)
    with pytest.raises(wf.MeasureError):
        wf.sample_edges(time, clock(time), VDD, 0.0, 160)


# Power

def test_power_of_supply_and_reference_pins():
    time = grid(20e-9)
    vdd = [1.8] * len(time)
    supply = [-0.5e-3] * len(time)
    vrefp = [1.3] * len(time)
    into_vrefp = [-100e-6] * len(time)
    vrefn = [0.5] * len(time)
    into_vrefn = [100e-6] * len(time)
    power = wf.power_mw(time, [(vdd, supply), (vrefp, into_vrefp), (vrefn, into_vrefn)], 5e-9, 15e-9)
    assert power == pytest.approx(0.9 + 0.08, rel=1e-9)


def test_power_sign_follows_source_current():
    time = grid(10e-9)
    charging = wf.power_mw(time, [([1.8] * len(time), [1e-3] * len(time))], 1e-9, 9e-9)
    assert charging == pytest.approx(-1.8)


# Decisions

def test_decisions_read_after_the_edge():
    time = grid(30e-9)
    out = [step(time, 5.3e-9), [0.0] * len(time)]
    schedule = [(5e-9, PERIOD, 0, 1), (5e-9, PERIOD, 1, 0), (0.0, PERIOD, 0, 0)]
    results = wf.decisions(time, out, schedule, VDD)
    assert [ok for *_, ok in results] == [True, True, True]
    swapped = wf.decisions(time, list(reversed(out)), schedule, VDD)
    assert [ok for *_, ok in swapped] == [False, False, True]


# Tables

def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "a.dat"
    write(path, " time v(a) v(B)\n 0 1 2\n 1e-9 3 4\n")
    table = wf.read_table(str(path), ["v(b)", "v(a)"])
    assert table["v(b)"] == [2.0, 4.0]
    assert table["v(a)"] == [1.0, 3.0]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n",
    " time v(c)\n 0 1\n 1e-9 2\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " v(a) time\n 1 0\n 2 1e-9\n",
    "",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    write(path, text)
    with pytest.raises(wf.MeasureError):
        wf.read_table(str(path), ["v(a)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        wf.read_table(str(tmp_path / "none.dat"), ["v(a)"])


def test_ramp_post_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "ramp_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_errors" not in result.stdout


@pytest.mark.parametrize("text", [None, "", "abc", "18"])
def test_corner_vdd_rejects_bad_values(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(wf.MeasureError):
        wf.corner_vdd()


def test_corner_vdd_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert wf.corner_vdd() == 1.62


def test_cal_cycles_counts_a_partial_period_whole():
    time = grid(200e-9)
    clk = clock(time)
    # done 20.2 periods after release reads 21, and 19.9 periods reads 20
    assert wf.cal_cycles(time, clk, step(time, 12e-9), step(time, 12e-9 + 20.2 * PERIOD), VDD)[0] == 21
    assert wf.cal_cycles(time, clk, step(time, 12e-9), step(time, 12e-9 + 19.9 * PERIOD), VDD)[0] == 20


def test_cal_cycles_uses_the_clock_period():
    time = grid(400e-9)
    slow = [clock([t / 2 for t in time])[0]] + clock([t / 2 for t in time])[1:]
    # the same done time is half as many periods of a clock twice as slow
    fast_count = wf.cal_cycles(time, clock(time), step(time, 12e-9), step(time, 212e-9), VDD)[0]
    slow_count = wf.cal_cycles(time, slow, step(time, 12e-9), step(time, 212e-9), VDD)[0]
    assert fast_count == 40
    assert slow_count == 20


def test_parameters_read_lists_of_values(tmp_path):
    path = tmp_path / "a.par"
    write(path, "start 3e-9\nsteady 1e-9 2e-9\n")
    values = wf.read_parameters(str(path), ["start", "steady"])
    assert values == {"start": [3e-9], "steady": [1e-9, 2e-9]}


@pytest.mark.parametrize("text", ["", "start\n", "start x\n", "other 1\n"])
def test_garbled_or_missing_parameters_fail(tmp_path, text):
    path = tmp_path / "a.par"
    write(path, text)
    with pytest.raises(wf.MeasureError):
        wf.read_parameters(str(path), ["start"])
