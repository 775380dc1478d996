#!/usr/bin/env python3
"""Clock-to-output of the drawn slices on the converter's clock"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim
import wfmeasure as wf

SLICES = list(range(1, 8))

# Codes as (sign, magnitude): code 0 and both ends, where one side carries the whole trim
CODES = [(0, 0), (1, 15), (0, 15)]

OVERDRIVE = 5e-3
LEAD = 0.1
RESOLUTION = 0.2e-3
OFFSET_SPAN = 6e-3
UNIT_SHIFTS = (1.0e-3, 2.2e-3)
EXPANSIONS = 4
ROUNDS = 20

# Every cycle starts at a rising edge of the CLK pin source. Inputs and codes change
# 0.8 ns after CLK falls, while the slices reset, and each decision is read 0.2 ns
# before the next rising edge, once the slice has had the whole cycle.
FIRST_EDGE = 0.5e-9
PERIOD = 5e-9
CHANGE = 3.3e-9
CHANGE_TIME = 0.1e-9
READ = 4.8e-9
# With a 50 ps step slice 7 decided about 60 ps sooner at ss_cold than with 25 ps
# (design notes, Ladder and clock buffer); the cause was not studied.
STEP = trim.STEP


# Schedule

def schedule(codes=CODES):
    """Cycles of one transient as (kind, code, side). Each probe follows a lead-in
    cycle 100 mV beyond it on the other side, so OUT must change at the probe."""
    cycles = []
    for code in codes:
        cycles += [("lead", code, "rise"), ("probe", code, "rise"),
                   ("lead", code, "fall"), ("probe", code, "fall")]
    return cycles


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def stop_time(cycles):
    return edge(len(cycles) - 1) + READ + 0.1e-9


def pwl(levels):
    """Piecewise-linear source that holds each cycle's level over its clock edge."""
    if not levels:
        raise wf.MeasureError("no cycle to write")
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        change = edge(cycle - 1) + CHANGE
        points += [(change, levels[cycle - 1]), (change + CHANGE_TIME, levels[cycle])]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def input_levels(cycles, probes):
    """Input of one slice in each cycle, in volts; probes maps (code, side) to a level."""
    levels = []
    for index, (kind, code, side) in enumerate(cycles):
        if kind == "probe":
            levels.append(probes[(code, side)])
            continue
        following = cycles[index + 1] if index + 1 < len(cycles) else None
        if not following or following[0] != "probe" or following[1:] != (code, side):
            raise wf.MeasureError(f"lead-in cycle {index} is not followed by its probe")
        levels.append(probes[(code, side)] + (-LEAD if side == "rise" else LEAD))
    return levels


def code_levels(cycles, vdd):
    """Sign and magnitude line levels in each cycle, by source name suffix."""
    lines = {"sign": [], **{f"mag_{bit}": [] for bit in range(4)}}
    for _, (sign, magnitude), _ in cycles:
        if sign not in (0, 1) or magnitude not in range(16):
            raise wf.MeasureError(f"no trim code {(sign, magnitude)}")
        lines["sign"].append(vdd * sign)
        for bit in range(4):
            lines[f"mag_{bit}"].append(vdd * ((magnitude >> bit) & 1))
    return lines


# Deck

def slice_lines(number, cell, parameters, ports, cycles, vdd, wire):
    """Input, code lines through kit buffers, slice and its standard-cell load."""
    nodes = {"VDD": "vdd", "VSS": "0", "VIN": f"vin{number}", "TAP": f"tap{number}", "CLKC": "clkc",
             "CAL_EN": "cal_en", "TRIM_S": f"sign{number}", "OUT": f"out{number}"}
    nodes.update({f"TRIM_M{bit}": f"mag{number}_{bit}" for bit in range(4)})
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise wf.MeasureError(f"{cell} ports {unknown} have no bench node")
    tap = 0.5 + 0.1 * number
    lines = [f"vbase{number} base{number} 0 pwl(0 {tap - LEAD:.4f})",
             f"rin{number} base{number} vin{number} 50",
             f"cwin{number} vin{number} 0 {wire:.4g}"]
    for name, levels in code_levels(cycles, vdd).items():
        node = "sign" if name == "sign" else "mag"
        suffix = "" if name == "sign" else f"_{name[4:]}"
        lines += [f"v{name}{number} {name}source{number} 0 pwl({pwl(levels)})",
                  f"xb{name}{number} {name}source{number} 0 0 vddd vddd {node}{number}{suffix} sky130_fd_sc_hd__buf_2"]
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    lines.append(f"xs{number} {' '.join(nodes[port.upper()] for port in ports)} {cell} {settings}".rstrip())
    lines.append(f"xload{number} out{number} 0 0 vddd vddd load{number} sky130_fd_sc_hd__buf_1")
    return lines


def write_deck(path, header, netlist, slices, cycles, vdd, analog=trim.ANALOG):
    """The ladder, the clock buffer and the seven slices as the analog top connects them,
    each slice with an input of its own so that all seven are searched at once."""
    lines = trim.converter_lines("wispflash slice clock-to-output on the converter's clock", header, netlist,
                                 analog=analog)
    wire = trim.wire_load("VIN", analog) / len(slices)
    for number in sorted(slices):
        cell, parameters = slices[number]
        lines += slice_lines(number, cell, parameters, trim.cell_ports(netlist, cell), cycles, vdd, wire)
    lines.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Trip points

def first_bracket(code, tap):
    """Search bracket of a code's trip point: the offset before trim either way, and a
    trim shift between the smallest and largest unit seen over the corners."""
    shifts = sorted(trim.units(code) * unit for unit in UNIT_SHIFTS)
    return tap + shifts[0] - OFFSET_SPAN, tap + shifts[1] + OFFSET_SPAN


class TripSearch:
    """Both trip points of every code of one slice, by bisection."""

    def __init__(self, number, tap, codes=CODES, resolution=RESOLUTION):
        self.number, self.tap = number, tap
        self.searches = {(code, side): trim.Bisection(*first_bracket(code, tap), resolution=resolution,
                                                      expansions=EXPANSIONS)
                         for code in codes for side in ("rise", "fall")}

    @property
    def done(self):
        return all(search.done for search in self.searches.values())

    def probes(self):
        return {key: search.probe() if not search.done else search.threshold
                for key, search in self.searches.items()}

    def record(self, levels, decisions):
        for key, search in self.searches.items():
            if not search.done:
                search.record(levels[key], decisions[key])

    def trips(self):
        return {key: search.threshold for key, search in self.searches.items()}


def read_decisions(cycles, readings, vdd):
    """Decisions of one slice's probes, after checking every lead-in cycle.

    readings holds OUT, in volts, at the end of each cycle.
    """
    if len(readings) != len(cycles):
        raise wf.MeasureError(f"{len(readings)} readings for {len(cycles)} cycles")
    decisions = {}
    for (kind, code, side), level in zip(cycles, readings):
        if level is None or not -0.5 < level < vdd + 0.5:
            raise wf.MeasureError(f"output reading {level!r} is not a level")
        high = level > 0.5 * vdd
        if kind == "lead":
            if high != (side == "fall") or 0.2 * vdd < level < 0.8 * vdd:
                raise wf.MeasureError(f"lead-in before the {side} probe at code {trim.code_name(code)} "
                                      f"read {level:.3f} V")
        else:
            decisions[(code, side)] = high
    return decisions


def round_commands(numbers, cycles, levels):
    """Alter every slice's input, run the transient and read OUT at the end of each cycle."""
    commands = [f"alter @vbase{n}[pwl] = [ {pwl(levels[n])} ]" for n in numbers]
    commands.append(f"tran {STEP} {stop_time(cycles):.4e}")
    names = []
    for n in numbers:
        for index in range(len(cycles)):
            name = f"out{n}_{index}"
            commands.append(f"meas tran {name} find v(out{n}) at={edge(index) + READ:.4e}")
            names.append(name)
    return commands, names


def search(spice, numbers, taps, vdd, cycles, rounds=ROUNDS):
    """Rising and falling trip points of every code of every slice, as each slice's
    TripSearch."""
    searches = {n: TripSearch(n, taps[n], sorted({code for _, code, _ in cycles})) for n in numbers}
    for _ in range(rounds):
        if all(item.done for item in searches.values()):
            return searches
        probes = {n: item.probes() for n, item in searches.items()}
        levels = {n: input_levels(cycles, probes[n]) for n in numbers}
        commands, names = round_commands(numbers, cycles, levels)
        commands.append("destroy all")
        read = spice.values(commands, names)
        for n in numbers:
            decisions = read_decisions(cycles, [read[f"out{n}_{index}"] for index in range(len(cycles))], vdd)
            searches[n].record(probes[n], decisions)
    raise wf.MeasureError(f"the trip point searches did not finish in {rounds} transients")


# Clock-to-output

def probe_delay(time, clock, output, start, stop, rising, vdd):
    """Clock-to-output of one probe cycle, from CLKC's rising mid-point to OUT's.

    OUT must hold the other level at the clock edge and reach the expected one by stop.
    """
    edges = [t for t in wf.crossings(time, clock, vdd / 2, rising=True) if start <= t < stop]
    if not edges:
        raise wf.MeasureError(f"no CLKC edge between {start:.4g} and {stop:.4g} s")
    clock_edge = edges[0]
    before = wf.logic_at(time, output, clock_edge, vdd)
    after = wf.logic_at(time, output, stop, vdd)
    if before != (0 if rising else 1) or after != (1 if rising else 0):
        raise wf.MeasureError(f"output read {before} at the edge and {after} at the end of the cycle "
                              f"at {start:.4g} s")
    crossings = [t for t in wf.crossings(time, output, vdd / 2, rising=rising) if clock_edge < t <= stop]
    if not crossings:
        raise wf.MeasureError(f"the output did not switch after the edge at {clock_edge:.4g} s")
    return crossings[0] - clock_edge


def slice_delays(time, clock, output, cycles, vdd):
    """Clock-to-output of every probe of one slice, in ns, keyed by (code, side)."""
    delays = {}
    for index, (kind, code, side) in enumerate(cycles):
        if kind == "probe":
            start = edge(index)
            delays[(code, side)] = 1e9 * probe_delay(time, clock, output, start, start + READ, side == "rise", vdd)
    return delays


def worst_delay(delays):
    """Longest clock-to-output over slices, codes and edges, and where it lies."""
    entries = [(value, number, key) for number, table in delays.items() for key, value in table.items()]
    if not entries:
        raise wf.MeasureError("no clock-to-output was measured")
    return max(entries, key=lambda entry: entry[0])


def edge_times(time, clock, vdd, start, stop):
    """10% to 90% rise and 90% to 10% fall of the first CLKC pulse after start, in ps."""
    def first(level, rising, after):
        found = [t for t in wf.crossings(time, clock, level, rising=rising) if after <= t < stop]
        if not found:
            raise wf.MeasureError(f"CLKC does not cross {level:.3f} V between {after:.4g} and {stop:.4g} s")
        return found[0]
    low, high = 0.1 * vdd, 0.9 * vdd
    rise_start = first(low, True, start)
    rise_end = first(high, True, rise_start)
    fall_start = first(high, False, rise_end)
    fall_end = first(low, False, fall_start)
    return 1e12 * (rise_end - rise_start), 1e12 * (fall_end - fall_start)


def clock_lag(time, pin, clock, vdd, start, stop):
    """Delay from the CLK pin's rising mid-point to CLKC's, in the first cycle after start."""
    found = []
    for wave in (pin, clock):
        edges = [t for t in wf.crossings(time, wave, vdd / 2, rising=True) if start <= t < stop]
        if not edges:
            raise wf.MeasureError(f"no rising edge between {start:.4g} and {stop:.4g} s")
        found.append(edges[0])
    return found[1] - found[0]


def inner_nodes(netlist, cell, nodes=("vs", "qp", "qn")):
    """Inner comparator nodes of a slice cell as the netlist names them, drawn
    (xcomp_vs) or not (xcomp.vs)."""
    text = ""
    for path in [netlist] if isinstance(netlist, str) else netlist:
        if not os.path.isfile(path):
            raise wf.MeasureError(f"no netlist {path}")
        with open(path) as handle:
            text += handle.read()
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise wf.MeasureError(f"{netlist}: no {cell}")
    drawn = all(re.search(rf"\bxcomp_{node}\b", body.group(1), re.IGNORECASE) for node in nodes)
    return {node: f"xcomp_{node}" if drawn else f"xcomp.{node}" for node in nodes}


def pump_figures(time, vs, latch, cycles, vdd):
    """VS at its lowest after the pump, and at latch release, in the first probe of code 0;
    latch holds the two latch outputs."""
    index = cycles.index(("probe", (0, 0), "rise"))
    start = edge(index)
    window = [v for t, v in zip(time, vs) if start <= t <= start + 1.5e-9]
    if not window:
        raise wf.MeasureError("no VS sample after the probe edge")
    releases = [t for side in latch for t in wf.crossings(time, side, vdd / 2) if start < t < start + READ]
    if not releases:
        raise wf.MeasureError("the latch did not resolve in its first probe")
    return 1e3 * min(window), 1e3 * wf.value_at(time, vs, min(releases))


# Bench

def measure(folder, numbers, codes=CODES):
    vdd = wf.corner_vdd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wf.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cycles = schedule(codes)
    deck = os.path.join(folder, "slice_delay.sp")
    write_deck(deck, header, netlist, trim.slice_parameters(), cycles, vdd)
    print(f"slice_delay: slices {' '.join(map(str, numbers))}, codes "
          f"{' '.join(trim.code_name(code) for code in codes)}, {len(cycles)} cycles a transient", flush=True)

    inner = {node: f"v(xs1.{name})" for node, name in inner_nodes(netlist, trim.slice_parameters()[1][0]).items()}
    record = os.path.join(folder, "slice_delay.dat")
    saved = ["v(clk)", "v(clkc)"] + [f"v(out{n})" for n in numbers] + list(inner.values())
    taps_saved = [f"v(tap{n})" for n in numbers]
    spice = trim.Ngspice(deck, folder, os.path.join(folder, "slice_delay.log"))
    try:
        spice.run(["option noinit", "save " + " ".join(saved + taps_saved)])
        taps = trim.tap_levels(spice, numbers)

        # Find both trip points of every code
        searches = search(spice, numbers, taps, vdd, cycles)
        trips = {n: item.trips() for n, item in searches.items()}
        for n in numbers:
            for code in codes:
                rise, fall = trips[n][(code, "rise")], trips[n][(code, "fall")]
                print(f"slice_delay: slice {n} trips at {1e3 * (rise - taps[n]):+.2f} mV rising and "
                      f"{1e3 * (fall - taps[n]):+.2f} mV falling at code {trim.code_name(code)}", flush=True)

        # Decide 5 mV beyond each trip point and keep the record
        probes = {n: {(code, side): level + (OVERDRIVE if side == "rise" else -OVERDRIVE)
                      for (code, side), level in trips[n].items()} for n in numbers}
        levels = {n: input_levels(cycles, probes[n]) for n in numbers}
        commands, names = round_commands(numbers, cycles, levels)
        read = spice.values(commands, names)
        for n in numbers:
            read_decisions(cycles, [read[f"out{n}_{index}"] for index in range(len(cycles))], vdd)
        spice.run(["set wr_singlescale", "set wr_vecnames", f"wrdata {record} {' '.join(saved)}"])
    finally:
        spice.close()
    table = wf.read_table(record, saved)
    time = table["time"]

    # Time every probe
    delays = {n: slice_delays(time, table["v(clkc)"], table[f"v(out{n})"], cycles, vdd) for n in numbers}
    for n in numbers:
        for (code, side), value in sorted(delays[n].items()):
            wf.report(f"slice{n}_{side}_{'plus' if code[0] else 'minus'}{code[1]}_ns", value, 4)
        wf.report(f"slice{n}_tcq_ns", max(delays[n].values()), 4)
        wf.report(f"slice{n}_hysteresis_mv", max(1e3 * (trips[n][(code, "rise")] - trips[n][(code, "fall")])
                                                for code in codes), 3)
    rise_ps, fall_ps = edge_times(time, table["v(clkc)"], vdd, edge(1), edge(2))
    wf.report("clkc_rise_ps", rise_ps, 4)
    wf.report("clkc_fall_ps", fall_ps, 4)
    wf.report("clkc_lag_ps", 1e12 * clock_lag(time, table["v(clk)"], table["v(clkc)"], vdd, edge(1), edge(2)), 4)
    if 1 in numbers and (0, 0) in codes:
        pump, release = pump_figures(time, table[inner["vs"]], [table[inner["qp"]], table[inner["qn"]]], cycles, vdd)
        wf.report("vs_pump_mv", pump, 4)
        wf.report("vs_release_mv", release, 4)
    value, number, (code, side) = worst_delay(delays)
    wf.report("tcq_worst_slice", number)
    wf.report("tcq_ns", value, 4)
    print(f"slice_delay: longest is slice {number}, code {trim.code_name(code)}, output {side}", flush=True)


def parse_code(text):
    """A code name such as +15 or -0 as (sign, magnitude)."""
    match = re.fullmatch(r"([+-])(\d+)", text.strip())
    if not match or int(match.group(2)) > 15:
        raise wf.MeasureError(f"no trim code '{text}'")
    return (1 if match.group(1) == "+" else 0, int(match.group(2)))


def main():
    parser = argparse.ArgumentParser(description="Clock-to-output of the drawn slices on the converter's clock")
    parser.add_argument("--slices", type=int, nargs="+", default=SLICES)
    parser.add_argument("--codes", nargs="+", default=[trim.code_name(code) for code in CODES])
    arguments = parser.parse_args()
    if not arguments.slices or any(n not in SLICES for n in arguments.slices):
        print(f"slice_delay: slices must be 1 to 7, not {arguments.slices}", file=sys.stderr)
        sys.exit(2)
    try:
        codes = list(dict.fromkeys(parse_code(text) for text in arguments.codes))
    except wf.MeasureError as error:
        print(f"slice_delay: {error}", file=sys.stderr)
        sys.exit(2)
    wf.run(lambda folder: measure(folder, sorted(set(arguments.slices)), codes), "slice_delay")


if __name__ == "__main__":
    main()
