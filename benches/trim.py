#!/usr/bin/env python3
"""Trim search of the calibrated slices"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
ANALOG = os.path.join(ROOT, "cells", "wf_analog.spice")

# Codes as (sign, magnitude), every one of both signs, searched outwards from code 0.
# In conversion the half unit follows TRIM_S, so +0 and -0 sit one step apart and the
# threshold at code 0 is their mean.
CODES = [(sign, magnitude) for magnitude in range(16) for sign in (1, 0)]
ADJACENT = [(magnitude, magnitude + 1) for magnitude in range(15)]

RESOLUTION = 0.1e-3
STEP_LIMIT_MV = 3.0
FIRST_SPAN = 60e-3
GUESS_STEP = 3e-3
SEARCH_SPAN = 30e-3
SUPERPOSED_HALF = 0.5e-3
EXPANSIONS = 4
ROUNDS = 1200

# Each decision is one transient: a lead-in cycle 100 mV beyond the probed level sets
# OUT to the other decision, then the probed level is decided at the second rising edge
# and read after CLK falls. The lead-in starts after the operating point, so that VIN
# sits near its tap there and the off calibration switch leaks nothing onto the tap.
CLOCK = "pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)"
LEADS = {"below": -0.1, "above": 0.1}
LEAD_READ = "5.4n"
TAP_READ = "5.45n"
DECISION_READ = "8.4n"
STOP = "8.5n"

# A 100 ps step moved the largest step by 0.3 mV against 20 ps; 50 ps is within 0.01 mV.
STEP = "50p"


def lead_source(direction):
    """Lead-in offset from the probed level, held over the first clock edge."""
    if direction not in LEADS:
        raise wf.MeasureError(f"no lead-in direction '{direction}'")
    level = LEADS[direction]
    return f"pwl(0 0 0.1n 0 0.2n {level} 3.2n {level} 3.3n 0)"


def code_name(code):
    sign, magnitude = code
    return f"{'+' if sign else '-'}{magnitude}"


def units(code):
    """Correction in trim units, half unit included."""
    sign, magnitude = code
    return (magnitude + 0.5) * (1 if sign else -1)


# Threshold search

class Bisection:
    """Bisection of a monotonic decision between low and high.

    A bracket that never saw one of the two decisions is widened on that side, at most
    EXPANSIONS times.
    """

    def __init__(self, low, high, resolution=RESOLUTION, expansions=EXPANSIONS):
        if not high > low or resolution <= 0:
            raise wf.MeasureError(f"bad bracket {low} to {high}")
        self.low, self.high = low, high
        self.resolution = resolution
        self.expansions = expansions
        self.low_known = self.high_known = False
        self.widening = 2 * (high - low)
        self.probes = 0

    @property
    def done(self):
        return self.high - self.low <= self.resolution and self.low_known and self.high_known

    @property
    def threshold(self):
        if not self.done:
            raise wf.MeasureError("threshold asked for before the search converged")
        return 0.5 * (self.low + self.high)

    def probe(self):
        return 0.5 * (self.low + self.high)

    def record(self, level, above):
        """Record one decision: above is True when the comparator read the input high."""
        if not isinstance(above, bool):
            raise wf.MeasureError(f"decision {above!r} is not a level")
        self.probes += 1
        if above:
            self.high, self.high_known = level, True
        else:
            self.low, self.low_known = level, True
        if self.high - self.low > self.resolution or (self.low_known and self.high_known):
            return
        if self.expansions == 0:
            raise wf.MeasureError(f"no threshold found near VIN = {1e3 * level:.1f} mV")
        self.expansions -= 1
        if self.high_known:
            self.low -= self.widening
        else:
            self.high += self.widening


def bracket(code, found, tap, first_span=FIRST_SPAN, floor=1e-3, spread=0.5, first_spread=None):
    """Search bracket for a code from the thresholds already found, in volts.

    The half width is floor plus spread times the predicted distance; first_spread
    takes the place of spread while only one code has been found.
    """
    if not found:
        return tap - first_span, tap + first_span
    position = units(code)
    nearest = min(found, key=lambda other: abs(units(other) - position))
    if len(found) > 1:
        ends = sorted(found, key=units)
        slope = (found[ends[-1]] - found[ends[0]]) / (units(ends[-1]) - units(ends[0]))
    else:
        slope = GUESS_STEP
    distance = position - units(nearest)
    centre = found[nearest] + distance * slope
    if first_spread is not None and len(found) == 1:
        spread = first_spread
    half = floor + spread * abs(distance * slope)
    return centre - half, centre + half


def search_bracket(code, found, tap):
    """Bracket of the trim search. Where the code's sign at magnitude 0 and each of its
    set bits alone are known, the threshold is predicted by adding their shifts;
    otherwise it follows the nearest code and the measured slope."""
    sign, magnitude = code
    bits = [1 << bit for bit in range(4) if magnitude >> bit & 1]
    base = (sign, 0)
    if len(bits) > 1 and base in found and all((sign, bit) in found for bit in bits):
        centre = found[base] + sum(found[(sign, bit)] - found[base] for bit in bits)
        return centre - SUPERPOSED_HALF, centre + SUPERPOSED_HALF
    return bracket(code, found, tap, first_span=SEARCH_SPAN, floor=0.3e-3, spread=0.3)


# Figures

def slice_figures(thresholds):
    """Step, ranges and code-0 threshold of one slice, in mV, from thresholds in volts
    relative to the tap, keyed by code."""
    missing = [code_name(code) for code in CODES if code not in thresholds]
    if missing:
        raise wf.MeasureError(f"no threshold at codes {missing}")
    for code, value in thresholds.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise wf.MeasureError(f"threshold at code {code_name(code)} is {value!r}")
    pairs = [((1, 0), (0, 0))]
    for sign in (1, 0):
        pairs += [((sign, low), (sign, high)) for low, high in ADJACENT]
    steps = [1e3 * abs(thresholds[a] - thresholds[b]) for a, b in pairs]
    over = sum(1 for step in steps if step > STEP_LIMIT_MV)
    reversed_steps = sum(1 for a, b in pairs
                         if (thresholds[a] - thresholds[b]) * (units(a) - units(b)) <= 0)
    zero = 0.5 * (thresholds[(1, 0)] + thresholds[(0, 0)])
    return {
        "step": max(steps),
        "range_up": 1e3 * (thresholds[(1, 15)] - zero),
        "range_down": 1e3 * (zero - thresholds[(0, 15)]),
        "threshold": 1e3 * zero,
        "reversed": reversed_steps,
        "over": over,
    }


def worst(figures):
    """Largest step and smallest range either way over the slices run."""
    if not figures:
        raise wf.MeasureError("no slice was measured")
    step = max(entry["step"] for entry in figures.values())
    span = min(min(entry["range_up"], entry["range_down"]) for entry in figures.values())
    return step, span


# Circuit

def slice_parameters(path=ANALOG):
    """Cell and parameters of each tap's slice, from the instances in the analog top."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no analog top {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    slices = {}
    for line in lines:
        fields = line.split()
        match = re.fullmatch(r"xs([1-7])", fields[0].lower())
        cells = [index for index, field in enumerate(fields) if re.fullmatch(r"wf_slice\d?", field.lower())]
        if not match or not cells:
            continue
        parameters = {}
        for field in fields[cells[-1] + 1:]:
            name, equals, value = field.partition("=")
            if not equals:
                raise wf.MeasureError(f"{path}: cannot read '{field}' of {fields[0]}")
            parameters[name] = value
        slices[int(match.group(1))] = (fields[cells[-1]].lower(), parameters)
    if sorted(slices) != list(range(1, 8)):
        raise wf.MeasureError(f"{path}: slices {sorted(slices)} found, 1 to 7 expected")
    return slices


def spice_number(text):
    """A SPICE value such as 50f or 1.2meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.lower())
    if not match:
        raise wf.MeasureError(f"cannot read the value '{text}'")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def wire_load(node, path=ANALOG):
    """Capacitance that the analog top puts on one of its nets to VSS, in farads."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no analog top {path}")
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if len(fields) == 4 and re.fullmatch(r"c\w*", fields[0].lower()) \
                    and node.upper() in (fields[1].upper(), fields[2].upper()) \
                    and "VSS" in (fields[1].upper(), fields[2].upper()):
                found.append(spice_number(fields[3]))
    if len(found) != 1:
        raise wf.MeasureError(f"{path}: {len(found)} wire loads on {node}, one expected")
    return found[0]


def clock_lines(ports, analog=ANALOG):
    """CLK through 50 ohm into the clock buffer, with the CLKC wire of the analog top."""
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "CLKC": "clkc"}
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise wf.MeasureError(f"wf_clkbuf ports {unknown} have no bench node")
    return [f"vclk clksource 0 {CLOCK}",
            "rclk clksource clk 50",
            f"xclk {' '.join(nodes[port.upper()] for port in ports)} wf_clkbuf",
            f"cwclk clkc 0 {wire_load('CLKC', analog):.4g}"]


def cell_ports(netlist, cell):
    """Port list of a cell as the netlist under test writes it; netlist may be a list
    of files."""
    text = ""
    for path in [netlist] if isinstance(netlist, str) else netlist:
        if not os.path.isfile(path):
            raise wf.MeasureError(f"no netlist {path}")
        with open(path) as handle:
            text += handle.read().replace("\n+", " ") + "\n"
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise wf.MeasureError(f"{netlist}: no {cell}")
    return [field for field in match.group(1).split() if "=" not in field]


def bias_lines(ports):
    """The bias block on the ladder, and the node that feeds each slice's VB."""
    nodes = {"VDD": "vdd", "VSS": "0", "VREFP": "vrefp", "VREFN": "vrefn", "CLKC": "clkc", "VB": "vb"}
    for number in range(1, 8):
        nodes.update({f"TAP{number}": f"tap{number}", f"VB{number}": f"vb{number}"})
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise wf.MeasureError(f"wf_bias ports {unknown} have no bench node")
    feeds = {number: f"vb{number}" if f"VB{number}" in [port.upper() for port in ports] else "vb"
             for number in range(1, 8)}
    return [f"xbias {' '.join(nodes[port.upper()] for port in ports)} wf_bias"], feeds


def slice_lines(number, cell, parameters, ports, bias=None, supply="vdd", idle=None, wire=0.0):
    """Sources, buffers, slice and output load for one slice on its own tap.

    An idle slice's input sits at the level given, clear of the lead-in, and wire is
    the input's share of the VIN wire.
    """
    nodes = {"VDD": supply, "VSS": "0", "VIN": f"vin{number}", "TAP": f"tap{number}",
             "CLKC": "clkc", "CAL_EN": "cal_en", "TRIM_S": f"sign{number}", "OUT": f"out{number}"}
    if bias:
        nodes["VB"] = bias
    for bit in range(4):
        nodes[f"TRIM_M{bit}"] = f"mag{number}_{bit}"
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise wf.MeasureError(f"{cell} ports {unknown} have no bench node")
    source = f"vbase{number} base{number} lead dc 0" if idle is None else f"vbase{number} base{number} 0 dc {idle}"
    lines = [source,
             f"rin{number} base{number} vin{number} 50",
             f"vsign{number} signsource{number} 0 dc 0",
             f"xbsign{number} signsource{number} 0 0 vddd vddd sign{number} sky130_fd_sc_hd__buf_2"]
    if wire:
        lines.append(f"cwin{number} vin{number} 0 {wire:.4g}")
    for bit in range(4):
        lines += [f"vmag{number}_{bit} magsource{number}_{bit} 0 dc 0",
                  f"xbmag{number}_{bit} magsource{number}_{bit} 0 0 vddd vddd mag{number}_{bit} sky130_fd_sc_hd__buf_2"]
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    lines.append(f"xs{number} {' '.join(nodes[port.upper()] for port in ports)} {cell} {settings}".rstrip())
    lines.append(f"xload{number} out{number} 0 0 vddd vddd load{number} sky130_fd_sc_hd__buf_1")
    return lines


def converter_lines(title, header, netlist, port_source=None, analog=ANALOG, sources=()):
    """Supplies, references, the ladder, CAL_EN held low through a kit buffer, the
    bench's own sources, and CLK through the clock buffer with its wire, as the analog
    top connects them."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             "vdd vdd 0 {vdd}",
             "vddd vddd 0 {vdd}",
             "vrefp vrefp 0 1.3",
             "vrefn vrefn 0 0.5",
             "xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder",
             "vcal calsource 0 dc 0",
             "xbcal calsource 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2"] + list(sources)
    return lines + clock_lines(cell_ports(port_source or netlist, "wf_clkbuf"), analog)


def write_deck(path, header, netlist, numbers, slices, port_source=None, direction="below", analog=ANALOG):
    """Write the search deck: the ladder, the clock buffer and all seven slices, as the
    analog top connects them, with an input of its own for each slice. Slices outside
    numbers sit 100 mV below their taps. port_source is the file that defines the cells,
    where the netlist only includes them."""
    lines = converter_lines("wispflash trim search", header, netlist, port_source, analog,
                            [f"vlead lead 0 {lead_source(direction)}"])
    everyone = sorted(slices)
    ports = {number: cell_ports(port_source or netlist, slices[number][0]) for number in everyone}
    feeds = {}
    if any("VB" in [port.upper() for port in ports[number]] for number in everyone):
        bias, feeds = bias_lines(cell_ports(port_source or netlist, "wf_bias"))
        lines += bias
    wire = wire_load("VIN", analog) / len(everyone)
    for number in everyone:
        cell, parameters = slices[number]
        idle = None if number in numbers else f"{0.5 + 0.1 * number - 0.1:.3f}"
        lines += slice_lines(number, cell, parameters, ports[number], feeds.get(number), idle=idle, wire=wire)
    lines.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Simulator

class Ngspice:
    """ngspice in pipe mode; each batch of commands is read back up to a marker."""

    FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence")

    PROGRAM = ["stdbuf", "-oL", "ngspice", "-p"]

    def __init__(self, deck, folder, log, program=None):
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\noption klu\n")
        self.log = open(log, "w")
        self.process = subprocess.Popen((program or self.PROGRAM) + [deck], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.batches = 0

    def run(self, commands):
        """Send commands and return the lines that they printed."""
        self.batches += 1
        marker = f"@@batch{self.batches}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise wf.MeasureError("ngspice ended before the batch finished")
        for line in lines:
            text = line.lower()
            if "->" not in text and any(word in text for word in self.FAILURES):
                raise wf.MeasureError(f"ngspice: {line.strip()}")
        return lines

    def values(self, commands, names):
        """Run commands and read 'name = value' for each name."""
        found = {}
        for line in self.run(commands):
            match = re.match(r"^\s*([\w().]+)\s*=\s*(\S+)", line)
            if match and match.group(1).lower() in names:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise wf.MeasureError(f"cannot read '{line.strip()}'")
        missing = [name for name in names if name not in found]
        if missing:
            raise wf.MeasureError(f"ngspice printed no {missing}")
        return found

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


class SliceSearch:
    """The code sequence of one slice, one bisection at a time."""

    def __init__(self, number, tap, codes=CODES, bracket_of=bracket, resolution=RESOLUTION):
        self.number, self.tap, self.codes = number, tap, list(codes)
        self.bracket_of, self.resolution = bracket_of, resolution
        self.found, self.relative = {}, {}
        self.tap_reading = tap
        self.index = 0
        self.search = self.start()

    def start(self):
        return Bisection(*self.bracket_of(self.code, self.found, self.tap), resolution=self.resolution)

    @property
    def active(self):
        return self.index < len(self.codes)

    @property
    def code(self):
        return self.codes[self.index]

    def record(self, level, above, tap_reading):
        """Record a decision and the tap's level at its clock edge."""
        self.search.record(level, above)
        self.tap_reading = tap_reading
        if self.search.done:
            self.found[self.code] = self.search.threshold
            self.relative[self.code] = self.search.threshold - tap_reading
            self.index += 1
            if self.active:
                self.search = self.start()

    def thresholds(self):
        return dict(self.relative)


def code_commands(number, code, vdd, applied):
    """Alter the trim lines of one slice that differ from what is applied."""
    sign, magnitude = code
    if sign not in (0, 1) or magnitude not in range(16):
        raise wf.MeasureError(f"slice {number}: no trim code {code}")
    levels = {f"vsign{number}": sign}
    levels.update({f"vmag{number}_{bit}": (magnitude >> bit) & 1 for bit in range(4)})
    commands = []
    for source, bit in levels.items():
        if applied.get(source) != bit:
            commands.append(f"alter {source} dc = {vdd * bit}")
            applied[source] = bit
    return commands


def tap_levels(spice, numbers):
    names = [f"v(tap{n})" for n in numbers]
    taps = spice.values(["op", "print " + " ".join(names)], names)
    return {n: taps[f"v(tap{n})"] for n in numbers}


def search(spice, numbers, vdd, rounds=ROUNDS, codes=None, applied=None, direction="below"):
    """Thresholds of every slice at each of its codes, in volts from its tap, each after a
    lead-in decision from the given direction."""
    if direction not in LEADS:
        raise wf.MeasureError(f"no lead-in direction '{direction}'")
    taps = tap_levels(spice, numbers)
    codes = codes or {n: CODES for n in numbers}
    slices = [SliceSearch(n, taps[n], codes[n], bracket_of=search_bracket) for n in numbers]
    applied = {} if applied is None else applied
    for _ in range(rounds):
        active = [item for item in slices if item.active]
        if not active:
            return {item.number: item.thresholds() for item in slices}
        commands, names, levels = [], [], {}
        for item in active:
            n = item.number
            commands += code_commands(n, item.code, vdd, applied)
            levels[n] = item.search.probe()
            commands.append(f"alter vbase{n} dc = {levels[n]:.9f}")
            names += [f"lead{n}", f"decision{n}", f"tap{n}"]
        commands.append(f"tran {STEP} {STOP}")
        for item in active:
            n = item.number
            commands.append(f"meas tran lead{n} find v(out{n}) at={LEAD_READ}")
            commands.append(f"meas tran decision{n} find v(out{n}) at={DECISION_READ}")
            commands.append(f"meas tran tap{n} find v(tap{n}) at={TAP_READ}")
        commands.append("destroy all")
        read = spice.values(commands, names)
        for item in active:
            n = item.number
            lead = read[f"lead{n}"]
            if lead > 0.2 * vdd if direction == "below" else lead < 0.8 * vdd:
                raise wf.MeasureError(f"slice {n} did not read the lead-in cycle from {direction}")
            item.record(levels[n], read[f"decision{n}"] > 0.5 * vdd, read[f"tap{n}"])
    raise wf.MeasureError(f"the searches did not finish in {rounds} decisions")


def measure(folder, numbers, directions):
    vdd = wf.corner_vdd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wf.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = os.path.join(folder, "trim.sp")
    write_deck(deck, header, netlist, numbers, slice_parameters(), direction=directions[0])
    print(f"trim: slices {' '.join(map(str, numbers))}, {len(CODES)} codes each, "
          f"lead-in from {' and '.join(directions)}", flush=True)

    # Search after each lead-in direction
    spice = Ngspice(deck, folder, os.path.join(folder, "trim.log"))
    thresholds = {}
    try:
        spice.run(["option noinit", "save " + " ".join(f"v(out{n}) v(tap{n})" for n in numbers)])
        for direction in directions:
            spice.run([f"alter @vlead[pwl] = [ {lead_source(direction)[4:-1]} ]"])
            thresholds[direction] = search(spice, numbers, vdd, direction=direction)
            print(f"trim: searches after a lead-in from {direction} done", flush=True)
    finally:
        spice.close()

    # Write every threshold for the notes
    with open(os.path.join(folder, "trim.csv"), "w") as handle:
        handle.write("lead,slice,code,threshold_mv\n")
        for direction in directions:
            for n in numbers:
                for code in CODES:
                    handle.write(f"{direction},{n},{code_name(code)},{1e3 * thresholds[direction][n][code]:.4f}\n")

    figures = {}
    for direction in directions:
        for n in numbers:
            entry = slice_figures(thresholds[direction][n])
            figures[(direction, n)] = entry
            label = f"slice{n}" if len(directions) == 1 else f"slice{n}_{direction}"
            wf.report(f"{label}_step_mv", entry["step"], 4)
            wf.report(f"{label}_range_up_mv", entry["range_up"], 4)
            wf.report(f"{label}_range_down_mv", entry["range_down"], 4)
            wf.report(f"{label}_threshold_mv", entry["threshold"], 4)
            wf.report(f"{label}_steps_over_3mv", entry["over"])
            if entry["reversed"]:
                wf.report(f"{label}_reversed_steps", entry["reversed"])
    step, span = worst(figures)
    wf.report("step_mv", step, 4)
    wf.report("range_mv", span, 4)


def main():
    parser = argparse.ArgumentParser(description="Trim search of the calibrated slices")
    parser.add_argument("--slices", type=int, nargs="+", default=[1, 7])
    parser.add_argument("--leads", nargs="+", default=["below"])
    arguments = parser.parse_args()
    chosen = os.environ.get("TRIM_SLICES")
    numbers = [int(n) for n in chosen.split()] if chosen else arguments.slices
    leads = os.environ.get("TRIM_LEADS", "").split() or arguments.leads
    if not numbers or any(n not in range(1, 8) for n in numbers):
        print(f"trim: slices must be 1 to 7, not {numbers}", file=sys.stderr)
        sys.exit(2)
    if any(lead not in LEADS for lead in leads):
        print(f"trim: lead-in directions must be {' or '.join(LEADS)}, not {leads}", file=sys.stderr)
        sys.exit(2)
    wf.run(lambda folder: measure(folder, sorted(set(numbers)), list(dict.fromkeys(leads))), "trim")


if __name__ == "__main__":
    main()
