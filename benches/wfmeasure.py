"""Converter measurements from ngspice wrdata tables"""

import math
import os
import sys

TAPS = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
GUARD = 0.010
SAMPLES = 160
TRIM_SIGNS = [f"v(trim_s{k})" for k in range(1, 8)]
TRIM_MAGNITUDES = [[f"v(trim_m{k}_{bit})" for bit in (3, 2, 1, 0)] for k in range(1, 8)]
TRIM_LINES = TRIM_SIGNS + sum(TRIM_MAGNITUDES, [])


class MeasureError(Exception):
    pass


# Inputs

def corner_vdd():
    """Supply of the corner under run, as signoff sets it for a post script."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}")
    if not 1.0 < value < 2.5:
        raise MeasureError(f"SIGNOFF_VDD is out of range: {value}")
    return value


def read_parameters(path, required):
    """Read 'name value [value ...]' lines; every required name needs a value."""
    if not os.path.isfile(path):
        raise MeasureError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                values[fields[0]] = [float(field) for field in fields[1:]]
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: cannot read '{line.strip()}'")
    for name in required:
        if not values.get(name):
            raise MeasureError(f"{path}: no {name}")
    return values


def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with time")
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = {"time": []}
    for name in names:
        table[name] = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        table["time"].append(values[0])
        for name in names:
            table[name].append(values[columns[name.lower()]])
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


# Waveform primitives

def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at one instant inside the record."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"instant {when:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (when - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def logic_at(time, values, when, vdd):
    """Logic level at one instant; a level between 20 and 80% of vdd is no level."""
    level = value_at(time, values, when)
    if level >= 0.8 * vdd:
        return 1
    if level <= 0.2 * vdd:
        return 0
    return None


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


# Converter figures

def ideal_bits(vin):
    return [1 if vin > tap else 0 for tap in TAPS]


def cal_cycles(time, clk, rst_n, done, vdd):
    """Clock periods from reset release to done, with a partial period counted whole."""
    releases = crossings(time, rst_n, vdd / 2, rising=True)
    if not releases:
        raise MeasureError("reset is never released")
    release = releases[0]
    done_rises = [t for t in crossings(time, done, vdd / 2, rising=True) if t > release]
    if not done_rises:
        raise MeasureError("done never rises after reset release")
    finish = done_rises[0]
    edges = crossings(time, clk, vdd / 2, rising=True)
    if len([t for t in edges if release < t <= finish]) < 2:
        raise MeasureError("fewer than two clock edges between reset release and done")
    spacings = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    period = spacings[len(spacings) // 2]
    return math.ceil((finish - release) / period - 1e-6), finish


def sample_edges(time, clk, vdd, start, count):
    """The first count rising clock edges at or after start."""
    edges = [t for t in crossings(time, clk, vdd / 2, rising=True) if t >= start]
    if len(edges) < count + 1:
        raise MeasureError(f"only {len(edges)} clock edges after {start:.4g} s, {count + 1} needed")
    return edges[: count + 1]


def code_errors(time, vin, therm, edges, vdd):
    """Wrong THERM codes on samples at least GUARD from an ideal tap.

    A decision taken at edge n is captured at edge n + 1 and read half a period later.
    """
    if len(therm) != len(TAPS):
        raise MeasureError(f"{len(therm)} THERM bits, {len(TAPS)} expected")
    errors, judged, wrong = 0, 0, []
    for index in range(len(edges) - 1):
        sample = value_at(time, vin, edges[index])
        if min(abs(sample - tap) for tap in TAPS) < GUARD:
            continue
        judged += 1
        period = edges[index + 1] - edges[index]
        read = edges[index + 1] + 0.5 * period
        bits = [logic_at(time, bit, read, vdd) for bit in therm]
        if bits != ideal_bits(sample):
            errors += 1
            wrong.append((index, sample, bits))
    return errors, judged, wrong


def trim_code(time, table, slice_index, when, vdd):
    """Signed trim code of one slice: plus when TRIM_S raises the threshold."""
    sign = logic_at(time, table[TRIM_SIGNS[slice_index]], when, vdd)
    bits = [logic_at(time, table[name], when, vdd) for name in TRIM_MAGNITUDES[slice_index]]
    if sign is None or None in bits:
        raise MeasureError(f"trim lines of slice {slice_index + 1} are not at a logic level")
    magnitude = 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]
    return magnitude if sign else -magnitude


def trim_codes(time, table, when, vdd):
    return [trim_code(time, table, index, when, vdd) for index in range(7)]


def power_mw(time, supplies, start, stop):
    """Net power delivered by (voltage, source current) pairs, in mW.

    ngspice gives a source's current flowing into its positive node, so the power that
    the source delivers is minus v times i.
    """
    total = 0.0
    for voltage, current in supplies:
        product = [-v * i for v, i in zip(voltage, current)]
        total += average(time, product, start, stop)
    return total * 1e3


def decisions(time, outputs, schedule, vdd):
    """Check each scheduled decision (edge time, slice index, expected level).

    The output is read 80% of a period after its edge, before the next decision.
    """
    results = []
    for edge, period, slice_index, expected in schedule:
        level = logic_at(time, outputs[slice_index], edge + 0.8 * period, vdd)
        results.append((edge, slice_index, expected, level, level == expected))
    return results


def run(measure, bench):
    """Run a bench's measurement on its run folder; any failure exits non-zero."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure(folder)
    except MeasureError as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
