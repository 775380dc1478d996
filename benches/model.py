#!/usr/bin/env python3
"""Model characterisation and agreement"""

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "cells"))
import spectrum
import trim
import wfmeasure as wf
from wf_slices import TAPS

SLICES = list(range(1, 8))
VREFP, VREFN = 1.3, 0.5
PERIOD = 5e-9

# Codes of the threshold search
# The arrays are complementary, so the weights are taken on the raising side (+1, +2,
# +4, +8) and used for both. Code -8 is left out of the fit and checks that.
WEIGHT_CODES = [(1, 0), (0, 0), (1, 1), (1, 2), (1, 4), (1, 8)]
CHECK_CODES = [(0, 8)]
SEARCH_CODES = WEIGHT_CODES + CHECK_CODES

# Overdrives of the clock-to-output run, in mV
# The fit uses FIT_OVERDRIVES; the model is judged at CHECK_OVERDRIVES, which lie between.
FIT_OVERDRIVES = [2.0, 10.0, 20.0, 100.0, 300.0]
CHECK_OVERDRIVES = [5.0, 50.0]
OVERDRIVES = sorted(FIT_OVERDRIVES + CHECK_OVERDRIVES)
DELAY_CODE = (1, 0)

# Clock-to-output run timing
# The first edge reads a lead-in level far below every threshold; each overdrive then
# takes two cycles, above (rising output) and below (falling output). The input moves
# 0.3 ns after the clock falls, while the slices reset.
FIRST_EDGE = 0.5e-9
EDGE_TIME = 0.1e-9
HIGH_TIME = 2.4e-9
INPUT_DELAY = 2.8e-9
LEAD_MV = -200.0
TRANSIENT_STEP = "20p"

# Threshold search
# Each probe is one transient from the operating point, which is the reset state, and
# the decision is read on the latch's own nodes just before the clock falls. Brackets
# after the first code are narrow, because the step is known by then.
# The first high phase is held for 4.4 ns so that the latch resolves before it is
# read: at ff_cold the latches of taps 2 to 5 were still regenerating 2.3 ns after
# the edge for nearly every probe. The threshold is set before the latch is released,
# so the longer phase does not move it.
RESOLUTION = 0.06e-3
FIRST_SPAN = 20e-3
SEARCH_CLOCK = "pulse(0 {vdd} 0.5n 100p 100p 4.4n 10n)"
SEARCH_STEP = "50p"
SEARCH_READ = "4.8n"
SEARCH_STOP = "4.9n"
SEARCH_ROUNDS = 300


# Deck

def cell_nodes(ports, nodes, cell):
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise wf.MeasureError(f"{cell} ports {unknown} have no bench node")
    return " ".join(nodes[port.upper()] for port in ports)


def slice_lines(number, ports, sign=0, magnitude=None, vdd_level="{vdd}"):
    """The trim search's sources, code buffers, slice and output load for one schematic
    slice on its own tap, with a supply of its own and the code's levels in place."""
    lines = trim.slice_lines(number, "wf_slice", TAPS[number], ports, supply=f"vdds{number}")
    levels = {f"vsign{number} signsource{number} 0": sign}
    for bit in range(4):
        levels[f"vmag{number}_{bit} magsource{number}_{bit} 0"] = magnitude[bit] if magnitude else 0
    for index, line in enumerate(lines):
        for source, level in levels.items():
            if line == f"{source} dc 0":
                lines[index] = f"{source} dc {level}"
    return [f"vdds{number} vdds{number} 0 {vdd_level}"] + lines


def deck_lines(header, netlist, lead, slices, clock=trim.CLOCK):
    """Common part of both decks: supplies, ladder, clock through the clock buffer, and
    the seven schematic slices on their taps."""
    ports = trim.cell_ports(netlist, "wf_slice")
    buffer_ports = trim.cell_ports(netlist, "wf_clkbuf")
    lines = ["* wispflash model characterisation",
             f".include {header}",
             f".include {netlist}",
             "vddd vddd 0 {vdd}",
             "vddc vddc 0 {vdd}",
             f"vrefp vrefp 0 {VREFP}",
             f"vrefn vrefn 0 {VREFN}",
             "xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder",
             f"vclk clksource 0 {clock}",
             "rclk clksource clk 50",
             "xclk " + cell_nodes(buffer_ports, {"VDD": "vddc", "VSS": "0", "CLK": "clk", "CLKC": "clkc"},
                                  "wf_clkbuf") + " wf_clkbuf",
             "cwclk clkc 0 50f",
             "vcal calsource 0 dc 0",
             "xbcal calsource 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2",
             f"vlead lead 0 {lead}"]
    for number in SLICES:
        lines += slices(number, ports)
    return lines


def edge_time(cycle):
    """Time of a clock edge at the clock pin source, mid-rise."""
    return FIRST_EDGE + cycle * PERIOD + 0.5 * EDGE_TIME


def delay_schedule():
    """Cycles of the clock-to-output run: (overdrive in mV, signed level in mV, edge)."""
    schedule = [(None, LEAD_MV, "lead")]
    for overdrive in OVERDRIVES:
        schedule += [(overdrive, overdrive, "rise"), (overdrive, -overdrive, "fall")]
    return schedule


def pattern(schedule):
    """Piecewise-linear input offset that holds each cycle's level over its edge."""
    points = [(0.0, 0.0), (0.1e-9, 0.0), (0.2e-9, schedule[0][1] * 1e-3)]
    for cycle in range(1, len(schedule)):
        change = FIRST_EDGE + (cycle - 1) * PERIOD + INPUT_DELAY
        points += [(change, schedule[cycle - 1][1] * 1e-3), (change + EDGE_TIME, schedule[cycle][1] * 1e-3)]
    return "pwl(" + " ".join(f"{time:.4e} {level:.6f}" for time, level in points) + ")"


def delay_stop(schedule):
    return edge_time(len(schedule) - 1) + 0.5 * PERIOD


# Clock-to-output

def delay_figures(table, schedule, vdd):
    """Clock-to-output of each slice and cycle, in ns, keyed by (slice, overdrive, edge).

    A measured cycle moves the output the expected way before the next edge, or not at
    all (None: unresolved, or decided the wrong way); the lead-in cycle must leave it
    low.
    """
    time = table["time"]
    clock = wf.crossings(time, table["v(clk)"], 0.5 * vdd, rising=True)
    if len(clock) < len(schedule):
        raise wf.MeasureError(f"{len(clock)} clock edges in the record, {len(schedule)} expected")
    results = {}
    for number in SLICES:
        output = table[f"v(out{number})"]
        if wf.logic_at(time, output, clock[0] + 0.5 * PERIOD - 0.1e-9, vdd) != 0:
            raise wf.MeasureError(f"slice {number} did not read the lead-in cycle low")
        for cycle, (overdrive, _, edge) in enumerate(schedule):
            if overdrive is None:
                continue
            start, stop = clock[cycle], clock[cycle] + PERIOD
            found = [moment for moment in wf.crossings(time, output, 0.5 * vdd, rising=edge == "rise")
                     if start < moment < stop]
            if len(found) > 1:
                raise wf.MeasureError(f"slice {number} gave {len(found)} {edge} edges at "
                                      f"{overdrive:g} mV in the cycle at {start * 1e9:.2f} ns")
            results[(number, overdrive, edge)] = (found[0] - start) * 1e9 if found else None
    return results


def model_delay(parameters, overdrive):
    a, b, c = parameters
    return a + b * math.log(1.0 + c / overdrive)


def fit_delay(points):
    """Fit t = a + b ln(1 + c / od) to (od in mV, t in ns) by least squares in relative error.

    For each c on a log grid, a and b follow from a weighted linear fit; the grid is
    refined around the best c. Returns (a, b, c) and the largest relative residual in %.
    """
    if len(points) < 4:
        raise wf.MeasureError(f"{len(points)} points are too few for a three-parameter fit")
    for overdrive, delay in points:
        if not (overdrive > 0 and delay > 0 and math.isfinite(overdrive) and math.isfinite(delay)):
            raise wf.MeasureError(f"cannot fit the point ({overdrive}, {delay})")

    def linear(c):
        rows = [(1.0 / t, math.log(1.0 + c / od) / t, 1.0) for od, t in points]
        s11 = sum(r[0] * r[0] for r in rows)
        s12 = sum(r[0] * r[1] for r in rows)
        s22 = sum(r[1] * r[1] for r in rows)
        y1 = sum(r[0] for r in rows)
        y2 = sum(r[1] for r in rows)
        determinant = s11 * s22 - s12 * s12
        if abs(determinant) < 1e-300:
            return None
        a = (y1 * s22 - y2 * s12) / determinant
        b = (s11 * y2 - s12 * y1) / determinant
        if b < 0:
            return None
        error = sum((model_delay((a, b, c), od) / t - 1.0) ** 2 for od, t in points)
        return error, a, b

    best = None
    low, high = math.log(0.01), math.log(1e5)
    for _ in range(6):
        steps = 60
        for index in range(steps + 1):
            c = math.exp(low + (high - low) * index / steps)
            fitted = linear(c)
            if fitted and (best is None or fitted[0] < best[0]):
                best = (fitted[0], fitted[1], fitted[2], c)
        if best is None:
            raise wf.MeasureError("no fit with a clock-to-output that falls with overdrive")
        span = (high - low) / steps
        low, high = math.log(best[3]) - 2 * span, math.log(best[3]) + 2 * span
    _, a, b, c = best
    residual = max(abs(model_delay((a, b, c), od) / t - 1.0) for od, t in points) * 100.0
    return (a, b, c), residual


def agreement(model, schematic):
    """Largest error of the model against the schematic, in %, over matching keys."""
    if not schematic:
        raise wf.MeasureError("no schematic clock-to-output to compare with")
    missing = [key for key in schematic if key not in model]
    if missing:
        raise wf.MeasureError(f"the model gave no clock-to-output for {missing}")
    return max(abs(model[key] / schematic[key] - 1.0) * 100.0 for key in schematic)


# Trim

def trim_weights(thresholds):
    """Offset, half unit and bit weights of one slice, in mV, from thresholds in volts
    relative to the tap, keyed by code."""
    missing = [trim.code_name(code) for code in WEIGHT_CODES if code not in thresholds]
    if missing:
        raise wf.MeasureError(f"no threshold at codes {missing}")
    mv = {code: 1e3 * value for code, value in thresholds.items()}
    weights = {"offset_mv": 0.5 * (mv[(1, 0)] + mv[(0, 0)]),
               "half_mv": 0.5 * (mv[(1, 0)] - mv[(0, 0)])}
    for bit in range(4):
        weights[f"up_w{bit}_mv"] = mv[(1, 1 << bit)] - mv[(1, 0)]
        weights[f"down_w{bit}_mv"] = weights[f"up_w{bit}_mv"]
    return weights


def predicted_threshold(weights, code):
    """Threshold relative to the tap in conversion, in mV, from the weights."""
    sign, magnitude = code
    side = "up" if sign else "down"
    shift = weights["half_mv"] + sum(weights[f"{side}_w{bit}_mv"] for bit in range(4) if magnitude >> bit & 1)
    return weights["offset_mv"] + (shift if sign else -shift)


def trim_figures(weights):
    """Largest step between adjacent codes and smallest range each way, in mV, and the
    steps that go backwards (their number and the largest, in mV, 0 when there is none),
    over the whole code line -15 to +15 that the weights predict."""
    line = [(0, magnitude) for magnitude in range(15, -1, -1)] + [(1, magnitude) for magnitude in range(16)]
    levels = [predicted_threshold(weights, code) for code in line]
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    zero = weights["offset_mv"]
    span = min(levels[-1] - zero, zero - levels[0])
    backward = [-step for step in steps if step <= 0]
    return max(abs(step) for step in steps), span, len(backward), max(backward, default=0.0)


def trim_residual(weights, thresholds):
    """Largest difference between the prediction and the thresholds left out of the fit."""
    errors = []
    for code in CHECK_CODES:
        if code not in thresholds:
            raise wf.MeasureError(f"no threshold at code {trim.code_name(code)}")
        errors.append(abs(predicted_threshold(weights, code) - 1e3 * thresholds[code]))
    return max(errors)


# Parameters

PARAMETER_KEYS = (["tap_error_mv", "offset_mv", "half_mv"]
                  + [f"up_w{bit}_mv" for bit in range(4)] + [f"down_w{bit}_mv" for bit in range(4)]
                  + ["cal_shift_mv", "rise_a_ns", "rise_b_ns", "rise_c_mv", "fall_a_ns", "fall_b_ns",
                     "fall_c_mv", "charge_fc"])


def write_parameters(path, corner, globals_, per_slice):
    lines = ["# wispflash model parameters",
             f"# Generated by benches/model.py from the schematic slices at corner {corner}; do not edit.",
             "# cal_shift_mv is not characterised by this bench and is written as 0.",
             f"corner 0 {corner}"]
    for key, value in globals_.items():
        lines.append(f"{key} 0 {value:.6g}")
    for number in SLICES:
        entry = per_slice[number]
        missing = [key for key in PARAMETER_KEYS if key not in entry]
        if missing:
            raise wf.MeasureError(f"slice {number} has no {missing}")
        for key in PARAMETER_KEYS:
            lines.append(f"{key} {number} {entry[key]:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Runs

def bracket(code, found, tap):
    """Search bracket for a code, in volts: wide for the first code, then about the
    level that the nearest code and the step so far predict."""
    return trim.bracket(code, found, tap, first_span=FIRST_SPAN, floor=0.3e-3, spread=0.25, first_spread=0.6)


def decide(spice, searches, vdd, applied):
    """One transient: every active slice decides its probe level at the first edge."""
    commands, names, levels = [], [], {}
    for item in searches:
        n = item.number
        commands += trim.code_commands(n, item.code, vdd, applied)
        levels[n] = item.search.probe()
        commands.append(f"alter vbase{n} dc = {levels[n]:.9f}")
        names += [f"qp{n}", f"qn{n}"]
    commands.append(f"tran {SEARCH_STEP} {SEARCH_STOP}")
    for item in searches:
        n = item.number
        commands.append(f"meas tran qp{n} find v(xs{n}.xcomp.qp) at={SEARCH_READ}")
        commands.append(f"meas tran qn{n} find v(xs{n}.xcomp.qn) at={SEARCH_READ}")
    commands.append("destroy all")
    read = spice.values(commands, names)
    decisions = {}
    for item in searches:
        qp, qn = read[f"qp{item.number}"], read[f"qn{item.number}"]
        decisions[item.number] = (levels[item.number], qp > qn, max(qp, qn) > 0.5 * vdd)
    return decisions


def check_resolution(tallies):
    """Each slice must have latched fully at least once each way during its search.

    A probe near the threshold may still be regenerating when it is read, and its sign
    is used, but a latch that never fires would leave every probe unresolved and the
    bisection would still converge on noise. tallies maps a slice to its counts of
    resolved decisions above and below and of unresolved ones.
    """
    for number, (above, below, _) in sorted(tallies.items()):
        if above == 0 or below == 0:
            raise wf.MeasureError(f"slice {number} latched {above} times above and {below} times below "
                                  "its threshold in the search, so its decisions cannot be trusted")
    return sum(unresolved for _, _, unresolved in tallies.values())


def search_thresholds(folder, header, netlist, vdd, rounds=SEARCH_ROUNDS):
    """Thresholds of every slice at the search codes, relative to its tap, the tap levels
    and the ladder current, by bisection."""
    deck = os.path.join(folder, "model_search.sp")
    lines = deck_lines(header, netlist, "dc 0", slice_lines, clock=SEARCH_CLOCK) + [".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    spice = trim.Ngspice(deck, folder, os.path.join(folder, "model_search.log"))
    try:
        spice.run(["option noinit", "save " + " ".join(f"v(xs{n}.xcomp.qp) v(xs{n}.xcomp.qn) v(tap{n})" for n in SLICES)
                   + " i(vrefp)"])
        operating = spice.values(["op", "print " + " ".join(f"v(tap{n})" for n in SLICES) + " i(vrefp)"],
                                 [f"v(tap{n})" for n in SLICES] + ["i(vrefp)"])
        taps = {n: operating[f"v(tap{n})"] for n in SLICES}
        searches = [trim.SliceSearch(n, taps[n], SEARCH_CODES, bracket_of=bracket, resolution=RESOLUTION)
                    for n in SLICES]
        applied = {}
        tallies = {n: [0, 0, 0] for n in SLICES}
        for _ in range(rounds):
            active = [item for item in searches if item.active]
            if not active:
                break
            for number, (level, above, resolved) in decide(spice, active, vdd, applied).items():
                searches[number - 1].record(level, above, taps[number])
                tallies[number][(0 if above else 1) if resolved else 2] += 1
        else:
            raise wf.MeasureError(f"the searches did not finish in {rounds} decisions")
    finally:
        spice.close()
    unresolved = check_resolution(tallies)
    print(f"model: {unresolved} probes were still regenerating when read, their sign was used", flush=True)
    return {item.number: item.thresholds() for item in searches}, taps, operating["i(vrefp)"]


def run_delays(folder, header, netlist, vdd, taps, thresholds):
    """Clock-to-output of every slice at each overdrive about its own threshold."""
    schedule = delay_schedule()
    sign, magnitude = DELAY_CODE

    def slices(number, ports):
        lines = slice_lines(number, ports, sign=vdd * sign,
                            magnitude=[vdd * (magnitude >> bit & 1) for bit in range(4)])
        level = taps[number] + thresholds[number][DELAY_CODE]
        return [line.replace(f"vbase{number} base{number} lead dc 0",
                             f"vbase{number} base{number} lead dc {level:.7f}") for line in lines]

    stop = delay_stop(schedule)
    supplies = " ".join(f"i(vdds{n})" for n in SLICES)
    outputs = " ".join(f"v(out{n})" for n in SLICES)
    lines = deck_lines(header, netlist, pattern(schedule), slices)
    lines += [".control",
              "set num_threads=1",
              f"save v(clk) {outputs} {supplies} i(vddc)",
              f"tran {TRANSIENT_STEP} {stop:.4e}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata model_delay.dat v(clk) {outputs} {supplies} i(vddc)",
              ".endc",
              ".end"]
    deck = os.path.join(folder, "model_delay.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "model_delay.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "model_delay.log")).read().lower()
    if result.returncode != 0 or "error" in text or "timestep too small" in text:
        raise wf.MeasureError("the clock-to-output run failed; see model_delay.log")
    names = ["v(clk)"] + [f"v(out{n})" for n in SLICES] + [f"i(vdds{n})" for n in SLICES] + ["i(vddc)"]
    table = wf.read_table(os.path.join(folder, "model_delay.dat"), names)
    delays = delay_figures(table, schedule, vdd)

    # Charge per cycle over the measured cycles
    start, stop_window = edge_time(1) - 0.2e-9, edge_time(len(schedule) - 1) - 0.2e-9
    time = table["time"]
    charges = {}
    for name in [f"vdds{n}" for n in SLICES] + ["vddc"]:
        current = wf.average(time, table[f"i({name})"], start, stop_window)
        charges[name] = -current * PERIOD * 1e15
        if not charges[name] > 0:
            raise wf.MeasureError(f"{name} delivered {charges[name]:.4g} fC a cycle, not a positive charge")
    return delays, charges


# Model runs

def run_model(folder, parameters, checks_path):
    """Run the model's own bench in Icarus; return its clock-to-output and codes."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    image = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, "tb", "wf_model_tb.sv"), os.path.join(ROOT, "model", "wispflash_model.sv"),
               os.path.join(ROOT, "rtl", "wf_ctrl.sv"), os.path.join(kit, "primitives.v"),
               os.path.join(kit, "sky130_fd_sc_hd.v")]
    for path in sources:
        if not os.path.isfile(path):
            raise wf.MeasureError(f"no source {path}")
    built = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "wf_model_tb", "-o", image]
                           + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise wf.MeasureError(f"the model bench did not compile: {built.stderr.strip()[:500]}")
    log_path = os.path.join(folder, "model_tb.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", image, f"+wf_model_params={parameters}",
                                 f"+wf_model_checks={checks_path}",
                                 f"+wf_model_codes={os.path.join(folder, 'model_codes.txt')}"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise wf.MeasureError("the model bench stopped; see model_tb.log")
    return read_model_log(log_path), read_codes(os.path.join(folder, "model_codes.txt"))


def read_model_log(path):
    """Clock-to-output lines 'tcq SLICE OVERDRIVE EDGE NS' of the model's bench."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no model log {path}")
    delays, finished = {}, False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["tcq"]:
                try:
                    number, overdrive, edge, value = int(fields[1]), float(fields[2]), fields[3], float(fields[4])
                except (IndexError, ValueError):
                    raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
                if edge not in ("rise", "fall") or number not in SLICES or not math.isfinite(value):
                    raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
                delays[(number, overdrive, edge)] = value
            elif fields[:1] == ["model_bench_done"]:
                finished = True
            elif fields[:1] == ["FAIL"]:
                raise wf.MeasureError(f"{path}: {line.strip()}")
    if not finished:
        raise wf.MeasureError(f"{path}: the model bench did not finish")
    return delays


def read_codes(path, length=64):
    """Codes 'INDEX VIN CODE' of the model's tone record, in sample order."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no code record {path}")
    codes = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                index, level, code = int(fields[0]), float(fields[1]), int(fields[2])
            except (IndexError, ValueError):
                raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
            if len(fields) != 3 or not 0 <= code <= 7 or index in codes or not math.isfinite(level):
                raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
            codes[index] = code
    if sorted(codes) != list(range(length)):
        raise wf.MeasureError(f"{path}: {len(codes)} samples, {length} expected in order 0 to {length - 1}")
    return [codes[index] for index in range(length)]


# Bench

TONE_BIN = 31
TONE_LENGTH = 64


def measure(folder):
    vdd = wf.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wf.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # Find thresholds and trim weights
    print(f"model: threshold search of slices 1 to 7 at {len(SEARCH_CODES)} codes", flush=True)
    thresholds, taps, ladder_current = search_thresholds(folder, header, netlist, vdd)
    per_slice, steps, spans, residuals, reversed_steps, backsteps = {}, [], [], [], 0, []
    for number in SLICES:
        weights = trim_weights(thresholds[number])
        step, span, backwards, backstep = trim_figures(weights)
        steps.append(step)
        spans.append(span)
        reversed_steps += backwards
        backsteps.append(backstep)
        residuals.append(trim_residual(weights, thresholds[number]))
        wf.report(f"slice{number}_trim_step_mv", step, 4)
        weights["tap_error_mv"] = 1e3 * (taps[number] - (VREFN + number * (VREFP - VREFN) / 8))
        weights["cal_shift_mv"] = 0.0
        per_slice[number] = weights
    with open(os.path.join(folder, "model_thresholds.csv"), "w") as handle:
        handle.write("slice,code,threshold_mv\n")
        for number in SLICES:
            for code in SEARCH_CODES:
                handle.write(f"{number},{trim.code_name(code)},{1e3 * thresholds[number][code]:.4f}\n")

    # Measure clock-to-output and charge
    print(f"model: clock-to-output at {', '.join(f'{value:g}' for value in OVERDRIVES)} mV", flush=True)
    schematic, charges = run_delays(folder, header, netlist, vdd, taps, thresholds)
    unresolved = sorted(key for key, value in schematic.items() if value is None)
    for number, overdrive, edge in unresolved:
        print(f"model: slice {number} did not resolve a {edge} at {overdrive:g} mV within the cycle", flush=True)
    missing = [key for key in unresolved if key[1] in CHECK_OVERDRIVES]
    if missing:
        raise wf.MeasureError(f"no schematic clock-to-output to compare with at {missing}")
    schematic = {key: value for key, value in schematic.items() if value is not None}
    fit_residuals = []
    for number in SLICES:
        for edge in ("rise", "fall"):
            points = [(od, schematic[(number, od, edge)]) for od in FIT_OVERDRIVES
                      if (number, od, edge) in schematic]
            (a, b, c), residual = fit_delay(points)
            fit_residuals.append(residual)
            per_slice[number].update({f"{edge}_a_ns": a, f"{edge}_b_ns": b, f"{edge}_c_mv": c})
        per_slice[number]["charge_fc"] = charges[f"vdds{number}"]
    if not abs(ladder_current) > 1e-9:
        raise wf.MeasureError(f"the ladder draws {ladder_current} A from VREFP")
    globals_ = {"vdd_v": vdd, "ladder_ohm": (VREFP - VREFN) / abs(ladder_current),
                "clock_charge_fc": charges["vddc"]}
    parameters = os.path.join(folder, "model.params")
    write_parameters(parameters, corner, globals_, per_slice)

    # Run the model at the check overdrives and the tone
    checks = os.path.join(folder, "model_checks.txt")
    with open(checks, "w") as handle:
        handle.write(" ".join(f"{value:g}" for value in CHECK_OVERDRIVES) + "\n")
    print("model: model bench in Icarus", flush=True)
    model, codes = run_model(folder, parameters, checks)
    compared = {key: value for key, value in schematic.items() if key[1] in CHECK_OVERDRIVES}
    with open(os.path.join(folder, "model_tcq.csv"), "w") as handle:
        handle.write("slice,edge,overdrive_mv,schematic_ns,model_ns,use\n")
        for (number, overdrive, edge), value in sorted(schematic.items()):
            entry = per_slice[number]
            fitted = model_delay((entry[f"{edge}_a_ns"], entry[f"{edge}_b_ns"], entry[f"{edge}_c_mv"]), overdrive)
            modelled = model.get((number, overdrive, edge), fitted)
            use = "check" if overdrive in CHECK_OVERDRIVES else "fit"
            handle.write(f"{number},{edge},{overdrive:g},{value:.5f},{modelled:.5f},{use}\n")
    value, power = spectrum.sndr_db(codes, TONE_BIN)
    full_scale = (4.0 * TONE_LENGTH) ** 2 / 2
    with open(os.path.join(folder, "model_spectrum.csv"), "w") as handle:
        handle.write(f"# sndr_db = {value:.3f}\nbin,frequency_mhz,power_dbfs\n")
        for index, level in enumerate(spectrum.power_dbfs(power, full_scale)):
            handle.write(f"{index},{index * 200.0 / TONE_LENGTH:.4f},{level:.3f}\n")

    # Report
    for overdrive, name in ((5.0, "error_5mv_pct"), (50.0, "error_50mv_pct")):
        chosen = {key: item for key, item in compared.items() if key[1] == overdrive}
        wf.report(name, agreement(model, chosen), 4)
    wf.report("fit_residual_pct", max(fit_residuals), 4)
    wf.report("unresolved_points", len(unresolved))
    wf.report("tcq_5mv_ns", max(value for key, value in schematic.items() if key[1] == 5.0), 4)
    wf.report("tcq_300mv_min_ns", min(value for key, value in schematic.items() if key[1] == 300.0), 4)
    wf.report("trim_step_mv", max(steps), 4)
    wf.report("trim_reversed_steps", reversed_steps)
    wf.report("trim_backstep_mv", max(backsteps), 4)
    wf.report("trim_range_mv", min(spans), 4)
    wf.report("trim_fit_residual_mv", max(residuals), 4)
    wf.report("sndr_db", value, 4)


def main():
    wf.run(measure, "model")


if __name__ == "__main__":
    main()
