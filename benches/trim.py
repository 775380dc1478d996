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

RESOLUTION = 0.2e-3
STEP_LIMIT_MV = 3.0
FIRST_SPAN = 60e-3
GUESS_STEP = 3e-3
FIRST_STEP = 1e-3
GUESS_UNIT = 1.8e-3
SINGLE_STEP = 0.3e-3
EXPANSIONS = 4
WALK_PROBES = 40
ROUNDS = 1200

# The replayed idle slices are checked against the whole converter at both ends of the
# range: each found threshold must lie within CHECK_MARGIN of the converter's.
CHECKED = [(1, 15), (0, 15)]
CHECK_MARGIN = 0.3e-3
SENSED = ("TAP", "CLKC", "CAL_EN")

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

# At ss_cold, slice 7's threshold at +15 on the converter's clock came out 1.4 mV lower
# with a 50 ps step than with 25 ps, or with 50 ps and reltol 1e-4, which agree within
# 0.12 mV; at code 0 all three agree within 0.08 mV.
STEP = "25p"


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

class Interval:
    """A search that ends with the threshold between its last low and high decisions."""

    @property
    def threshold(self):
        if not self.done:
            raise wf.MeasureError("threshold asked for before the search converged")
        return 0.5 * (self.low + self.high)


class Bisection(Interval):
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


class Walk(Interval):
    """Search of a monotonic decision from a predicted level.

    The first probe is at the prediction. While every decision falls on one side, the
    probe steps away from it, twice as far each time; once both sides are known, the
    interval is halved down to the resolution. The count of probes is bounded.
    """

    def __init__(self, centre, step, resolution=RESOLUTION, limit=WALK_PROBES):
        if not step > 0 or resolution <= 0:
            raise wf.MeasureError(f"bad search start {centre} by {step}")
        self.centre, self.step = centre, max(step, resolution)
        self.resolution, self.limit = resolution, limit
        self.low = self.high = None
        self.probes = 0

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.resolution

    def probe(self):
        if self.low is None and self.high is None:
            return self.centre
        if self.low is None:
            return self.high - self.step
        if self.high is None:
            return self.low + self.step
        return 0.5 * (self.low + self.high)

    def record(self, level, above):
        """Record one decision: above is True when the comparator read the input high."""
        if not isinstance(above, bool):
            raise wf.MeasureError(f"decision {above!r} is not a level")
        self.probes += 1
        if self.probes > self.limit:
            raise wf.MeasureError(f"no threshold within {self.limit} probes of {1e3 * self.centre:.2f} mV")
        walking = self.low is None or self.high is None
        if above:
            self.high = level if self.high is None else min(self.high, level)
        else:
            self.low = level if self.low is None else max(self.low, level)
        if walking and self.probes > 1 and (self.low is None or self.high is None):
            self.step *= 2
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise wf.MeasureError(f"decisions are not monotonic near {1e3 * level:.2f} mV")


def superposed(code, found):
    """Threshold of a code with two or more magnitude bits set, as code 0 of its sign plus
    the shift of each set bit alone; None where one of them is not found yet."""
    sign, magnitude = code
    bits = [1 << bit for bit in range(4) if magnitude >> bit & 1]
    base = (sign, 0)
    if len(bits) < 2 or base not in found or not all((sign, bit) in found for bit in bits):
        return None
    return found[base] + sum(found[(sign, bit)] - found[base] for bit in bits)


def search_start(code, found, tap):
    """Predicted threshold of a code and the first step of its search, in volts.

    A composite code adds the shifts of its bits, corrected by what the same addition
    missed at the largest composite code of its sign found so far, and starts at the
    resolution. A code of one bit doubles the shift of the bit below it. Other codes
    follow the nearest code and the measured slope, or a unit of GUESS_UNIT while only
    one code is known.
    """
    if not found:
        return tap, FIRST_STEP
    prediction = superposed(code, found)
    if prediction is not None:
        sign, magnitude = code
        earlier = [other for other in found if other[0] == sign and other[1] < magnitude
                   and superposed(other, found) is not None]
        if earlier:
            last = max(earlier, key=lambda other: other[1])
            prediction += found[last] - superposed(last, found)
        return prediction, RESOLUTION
    sign, magnitude = code
    half = (sign, magnitude // 2)
    if magnitude in (2, 4, 8) and (sign, 0) in found and half in found:
        return 2 * found[half] - found[(sign, 0)], SINGLE_STEP
    if len(found) == 1:
        (only, value), = found.items()
        return value + (units(code) - units(only)) * GUESS_UNIT, 0.5e-3
    low, high = bracket(code, found, tap, floor=0.3e-3, spread=0.3)
    return 0.5 * (low + high), max(RESOLUTION, 0.1 * (high - low))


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

    An idle slice's input sits at the level given, clear of the lead-in, and its TAP,
    CLKC and CAL_EN pins are reached through 0 V sources that measure its currents;
    wire is the input's share of the VIN wire.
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
    if idle is not None:
        for pin in SENSED:
            lines.append(f"vsense{number}_{pin.lower()} {nodes[pin]} {nodes[pin]}_{number} 0")
            nodes[pin] = f"{nodes[pin]}_{number}"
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


def write_deck(path, header, netlist, numbers, slices, port_source=None, direction="below", analog=ANALOG,
               currents=None):
    """Write the search deck: the ladder, the clock buffer and all seven slices, as the
    analog top connects them, with an input of its own for each slice. Slices outside
    numbers sit 100 mV below their taps. With currents, the replay deck: each slice
    outside numbers is replaced by the currents recorded at its TAP, CLKC and CAL_EN
    pins. port_source is the file that defines the cells, where the netlist only
    includes them."""
    lines = converter_lines("wispflash trim search" + (", idle slices replayed" if currents else ""),
                            header, netlist, port_source, analog, [f"vlead lead 0 {lead_source(direction)}"])
    everyone = sorted(slices)
    ports = {number: cell_ports(port_source or netlist, slices[number][0]) for number in everyone}
    feeds = {}
    if any("VB" in [port.upper() for port in ports[number]] for number in everyone):
        bias, feeds = bias_lines(cell_ports(port_source or netlist, "wf_bias"))
        lines += bias
    wire = wire_load("VIN", analog) / len(everyone)
    for number in everyone:
        cell, parameters = slices[number]
        if currents is not None and number not in numbers:
            continue
        idle = None if number in numbers else f"{0.5 + 0.1 * number - 0.1:.3f}"
        lines += slice_lines(number, cell, parameters, ports[number], feeds.get(number), idle=idle, wire=wire)
    if currents is not None:
        replayed = sorted({n for n, _ in currents})
        if replayed != [n for n in everyone if n not in numbers] or len(currents) != len(replayed) * len(SENSED):
            raise wf.MeasureError(f"current records of slices {replayed} do not match the idle slices")
        lines += replay_lines(currents)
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
    """The code sequence of one slice, one search at a time."""

    def __init__(self, number, tap, codes=CODES, bracket_of=None, resolution=RESOLUTION, start_of=search_start):
        self.number, self.tap, self.codes = number, tap, list(codes)
        self.bracket_of, self.start_of, self.resolution = bracket_of, start_of, resolution
        self.found, self.relative, self.intervals = {}, {}, {}
        self.tap_reading = tap
        self.index = 0
        self.search = self.start()

    def start(self):
        """A bisection within bracket_of's bracket where one is given, else a walk from
        start_of's prediction."""
        if self.bracket_of:
            return Bisection(*self.bracket_of(self.code, self.found, self.tap), resolution=self.resolution)
        return Walk(*self.start_of(self.code, self.found, self.tap), resolution=self.resolution)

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
            self.intervals[self.code] = (self.search.low, self.search.high)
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


def decide(spice, levels, codes, vdd, applied, direction):
    """One transient: every slice in levels decides its level at its code after a
    lead-in from the given direction. Returns each slice's decision and its tap's level
    at the clock edge."""
    commands, names = [], []
    for n, level in levels.items():
        commands += code_commands(n, codes[n], vdd, applied)
        commands.append(f"alter vbase{n} dc = {level:.9f}")
        names += [f"lead{n}", f"decision{n}", f"tap{n}"]
    commands.append(f"tran {STEP} {STOP}")
    for n in levels:
        commands.append(f"meas tran lead{n} find v(out{n}) at={LEAD_READ}")
        commands.append(f"meas tran decision{n} find v(out{n}) at={DECISION_READ}")
        commands.append(f"meas tran tap{n} find v(tap{n}) at={TAP_READ}")
    commands.append("destroy all")
    read = spice.values(commands, names)
    decisions, taps = {}, {}
    for n in levels:
        lead = read[f"lead{n}"]
        if lead > 0.2 * vdd if direction == "below" else lead < 0.8 * vdd:
            raise wf.MeasureError(f"slice {n} did not read the lead-in cycle from {direction}")
        decisions[n] = read[f"decision{n}"] > 0.5 * vdd
        taps[n] = read[f"tap{n}"]
    return decisions, taps


def search(spice, numbers, vdd, rounds=ROUNDS, codes=None, applied=None, direction="below"):
    """Thresholds of every slice at each of its codes, in volts from its tap, each after a
    lead-in decision from the given direction."""
    searches = search_slices(spice, numbers, vdd, rounds, codes, applied, direction)
    return {n: item.thresholds() for n, item in searches.items()}


def search_slices(spice, numbers, vdd, rounds=ROUNDS, codes=None, applied=None, direction="below", starts=None):
    """The searches behind search(), whose thresholds() and intervals hold what was
    found; starts may replace search_start for some slices."""
    if direction not in LEADS:
        raise wf.MeasureError(f"no lead-in direction '{direction}'")
    taps = tap_levels(spice, numbers)
    codes = codes or {n: CODES for n in numbers}
    slices = [SliceSearch(n, taps[n], codes[n], start_of=(starts or {}).get(n, search_start)) for n in numbers]
    applied = {} if applied is None else applied
    for _ in range(rounds):
        active = [item for item in slices if item.active]
        if not active:
            return {item.number: item for item in slices}
        levels = {item.number: item.search.probe() for item in active}
        decisions, tap_readings = decide(spice, levels, {item.number: item.code for item in active},
                                         vdd, applied, direction)
        for item in active:
            item.record(levels[item.number], decisions[item.number], tap_readings[item.number])
    raise wf.MeasureError(f"the searches did not finish in {rounds} decisions")


# Idle slices replayed

def sense_names(idle):
    """Current probes of the idle slices' pins in the whole converter deck."""
    return [f"i(vsense{n}_{pin.lower()})" for n in idle for pin in SENSED]


def record_idle(spice, numbers, idle, vdd, direction, path):
    """Currents that the idle slices draw from CLKC, their taps and CAL_EN over one
    search transient of the whole converter, with the searched slices at code +0 on
    their taps. Returns {(slice, pin): (times, amperes)}."""
    taps = tap_levels(spice, numbers)
    names = sense_names(idle)
    commands = []
    applied = {}
    for n in numbers:
        commands += code_commands(n, (1, 0), vdd, applied)
        commands.append(f"alter vbase{n} dc = {taps[n]:.9f}")
    commands += [f"tran {STEP} {STOP}", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {path} {' '.join(names)}", "destroy all"]
    spice.run(commands)
    table = wf.read_table(path, names)
    times = list(table["time"])
    stop = spice_number(STOP)
    if not times or times[0] != 0.0 or times[-1] < stop * (1 - 1e-6):
        raise wf.MeasureError(f"the idle current record does not span 0 to {STOP}")
    currents = {}
    for n in idle:
        for pin in SENSED:
            values = table[f"i(vsense{n}_{pin.lower()})"]
            if len(values) < 2 or not all(math.isfinite(value) for value in values):
                raise wf.MeasureError(f"no current record of slice {n} {pin}")
            currents[(n, pin)] = (times, list(values))
    return currents


def replay_lines(currents):
    """Each recorded pin current as a behavioural source, which sets no breakpoints."""
    nodes = {"TAP": "tap{n}", "CLKC": "clkc", "CAL_EN": "cal_en"}
    lines = []
    for (n, pin), (times, values) in sorted(currents.items()):
        if len(times) != len(values) or any(b <= a for a, b in zip(times, times[1:])):
            raise wf.MeasureError(f"current record of slice {n} {pin} is not a waveform")
        points = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in zip(times, values))
        lines.append(f"bidle{n}_{pin.lower()} {nodes[pin].format(n=n)} 0 i = pwl(time, {points})")
    return lines


def check_replay(spice, searches, vdd, direction, codes=CHECKED):
    """Decisions of the whole converter CHECK_MARGIN outside each replayed threshold's
    interval at the checked codes. Returns the checks made and the (slice, code) pairs
    where the converter decided otherwise."""
    applied, misses, checks = {}, set(), 0
    for code in codes:
        for outside, expected in ((-CHECK_MARGIN, False), (CHECK_MARGIN, True)):
            levels = {n: item.intervals[code][1 if expected else 0] + outside for n, item in searches.items()}
            decisions, _ = decide(spice, levels, {n: code for n in searches}, vdd, applied, direction)
            for n in searches:
                checks += 1
                if decisions[n] != expected:
                    misses.add((n, code))
    return checks, sorted(misses)


def measure(folder, numbers, directions):
    vdd = wf.corner_vdd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wf.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    slices = slice_parameters()
    idle = [n for n in sorted(slices) if n not in numbers]
    deck = os.path.join(folder, "trim.sp")
    write_deck(deck, header, netlist, numbers, slices, direction=directions[0])
    print(f"trim: slices {' '.join(map(str, numbers))}, {len(CODES)} codes each, "
          f"lead-in from {' and '.join(directions)}"
          + (f", slices {' '.join(map(str, idle))} replayed" if idle else ""), flush=True)

    # Search after each lead-in direction, on the replay deck where slices are idle
    spice = Ngspice(deck, folder, os.path.join(folder, "trim.log"))
    thresholds, checks = {}, {}
    try:
        spice.run(["option noinit", "save " + " ".join(f"v(out{n}) v(tap{n})" for n in numbers)
                   + "".join(f" {name}" for name in sense_names(idle))])
        for direction in directions:
            spice.run([f"alter @vlead[pwl] = [ {lead_source(direction)[4:-1]} ]"])
            if not idle:
                searches = search_slices(spice, numbers, vdd, direction=direction)
            else:
                currents = record_idle(spice, numbers, idle, vdd, direction,
                                       os.path.join(folder, f"idle_{direction}.dat"))
                replay = os.path.join(folder, f"trim_replay_{direction}.sp")
                write_deck(replay, header, netlist, numbers, slices, direction=direction, currents=currents)
                copy = Ngspice(replay, folder, os.path.join(folder, f"trim_replay_{direction}.log"))
                try:
                    copy.run(["option noinit", "save " + " ".join(f"v(out{n}) v(tap{n})" for n in numbers)])
                    searches = search_slices(copy, numbers, vdd, direction=direction)
                finally:
                    copy.close()
                made, misses = check_replay(spice, searches, vdd, direction)
                checks[direction] = (made, misses)
                # Where the converter disagrees, that code is searched again on it
                for n, code in misses:
                    print(f"trim: slice {n} at code {code_name(code)} searched again on the whole converter",
                          flush=True)
                    again = search_slices(spice, [n], vdd, codes={n: [code]}, direction=direction,
                                   starts={n: lambda c, f, t, found=searches[n].found[code]: (found, 1e-3)})
                    searches[n].relative[code] = again[n].relative[code]
            thresholds[direction] = {n: item.thresholds() for n, item in searches.items()}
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
        suffix = "" if len(directions) == 1 else f"_{direction}"
        if direction in checks:
            made, misses = checks[direction]
            wf.report(f"replay_checks{suffix}", made)
            wf.report(f"replay_misses{suffix}", len(misses))
        for n in numbers:
            entry = slice_figures(thresholds[direction][n])
            figures[(direction, n)] = entry
            label = f"slice{n}{suffix}"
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
