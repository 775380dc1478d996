#!/usr/bin/env python3
"""Stress bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

TERMINALS = {"m": ("d", "g", "s", "b"), "c": ("p", "n"), "r": ("p", "n"), "d": ("a", "k")}
GROUNDS = ("0", "gnd")


def read_plan(path):
    """Slice instance and the named phases of the run, as written by the deck."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no plan {path}")
    plan = {"slice": None, "phases": []}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                if fields[0] == "slice" and len(fields) == 2:
                    plan["slice"] = fields[1].lower()
                elif fields[0] == "phase" and len(fields) == 4:
                    start, stop = float(fields[2]), float(fields[3])
                    if not start < stop:
                        raise ValueError
                    plan["phases"].append((fields[1], start, stop))
                else:
                    raise ValueError
            except (IndexError, ValueError):
                raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
    if plan["slice"] is None or not plan["phases"]:
        raise wf.MeasureError(f"{path}: the plan needs the slice instance and its phases")
    return plan


def read_devices(path, instance):
    """Devices under one top-level instance, from ngspice's expanded listing.

    A flattened device is named letter.instance.path, and its terminals follow the name.
    Every device kind that the instance holds must be known, so nothing is skipped.
    """
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no listing {path}")
    devices, wires = [], 0
    with open(path, errors="replace") as handle:
        for line in handle:
            number, separator, text = line.partition(":")
            if not separator or not number.strip().isdigit():
                continue
            fields = text.split()
            if not fields or fields[0][0] in ".*+":
                continue
            parts = fields[0].lower().split(".")
            if len(parts) < 3 or parts[1] != instance:
                continue
            kind = parts[0]

            # Skip wiring: a capacitor placed in the slice's own netlist is the extraction's
            # coupling between two wires, not a device; a MIM sits one level down, in its cell.
            if kind == "c" and len(parts) == 3:
                wires += 1
                continue
            if kind not in TERMINALS:
                raise wf.MeasureError(f"{path}: device {fields[0]} is of a kind that this bench cannot judge")
            count = len(TERMINALS[kind])
            if len(fields) < count + 1:
                raise wf.MeasureError(f"{path}: device {fields[0]} has fewer than {count} terminals")
            devices.append((fields[0], kind, [node.lower() for node in fields[1:count + 1]]))
    if not devices:
        raise wf.MeasureError(f"{path}: no device under instance {instance}")
    print(f"stress: {len(devices)} devices judged, {wires} wiring capacitors left out")
    return devices


def read_raw(path):
    """Node voltages from an ngspice binary raw file of a transient."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise wf.MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    variables, points, names, reading = None, None, [], False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise wf.MeasureError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading:
            fields = line.split()
            if len(fields) >= 3:
                names.append((fields[1].lower(), fields[2].lower()))
    if variables is None or points is None or len(names) != variables:
        raise wf.MeasureError(f"{path}: header is incomplete")
    body = data[marker + len("Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise wf.MeasureError(f"{path}: {len(body)} bytes of data, {8 * variables * points} expected")
    values = numpy.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    if points < 2 or names[0][0] != "time":
        raise wf.MeasureError(f"{path}: no transient record")
    if not numpy.all(numpy.isfinite(values)):
        raise wf.MeasureError(f"{path}: the record holds a non-finite value")
    time = values[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise wf.MeasureError(f"{path}: time does not increase")
    nodes = {}
    for index, (name, kind) in enumerate(names[1:], start=1):
        if kind == "voltage":
            nodes[name[2:-1] if name.startswith("v(") else name] = values[:, index]
    return time, nodes


def worst_pairs(devices, time, nodes):
    """Largest voltage across every terminal pair of every device, worst first."""
    zero = numpy.zeros_like(time)
    found = []
    for name, kind, terminals in devices:
        waves = []
        for node in terminals:
            if node in GROUNDS:
                waves.append(zero)
            elif node in nodes:
                waves.append(nodes[node])
            else:
                raise wf.MeasureError(f"node {node} of {name} is not in the record")
        labels = TERMINALS[kind]
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                if terminals[first] == terminals[second]:
                    continue
                across = numpy.abs(waves[first] - waves[second])
                index = int(numpy.argmax(across))
                found.append((float(across[index]), float(time[index]), name,
                              f"{labels[first]}-{labels[second]}", terminals[first], terminals[second],
                              waves[first] - waves[second]))
    if not found:
        raise wf.MeasureError("no terminal pair to judge")
    found.sort(key=lambda item: item[0], reverse=True)
    return found


def held_peak(time, across, hold):
    """Largest voltage that a pair holds for at least hold seconds, on a 5 ps grid."""
    grid = numpy.arange(time[0], time[-1], 5e-12)
    width = int(round(hold / 5e-12)) + 1
    if len(grid) < width:
        raise wf.MeasureError("the record is shorter than the hold time")
    resampled = numpy.interp(grid, time, across)
    return float(numpy.max(numpy.lib.stride_tricks.sliding_window_view(resampled, width).min(axis=1)))


def measure(folder):
    plan = read_plan(os.path.join(folder, "stress.par"))
    devices = read_devices(os.path.join(folder, "stress.lst"), plan["slice"])
    print(f"stress: {len(devices)} devices under {plan['slice']}")
    time, nodes = read_raw(os.path.join(folder, "stress.raw"))
    if time[-1] < max(stop for _, _, stop in plan["phases"]):
        raise wf.MeasureError("the record ends before the last phase")
    found = worst_pairs(devices, time, nodes)

    # Report the worst of each phase
    for phase, start, stop in plan["phases"]:
        window = (time >= start) & (time <= stop)
        worst = max(float(numpy.max(numpy.abs(item[6][window]))) for item in found)
        wf.report(f"max_v_{phase}", worst, 4)

    # Report the worst voltage held for 100 ps
    # Inverter outputs overshoot their rails for some tens of picoseconds on every
    # edge, while a kicked floating node holds its voltage until it is driven again.
    best = None
    for item in found:
        if best is not None and item[0] <= best[0]:
            break
        value = held_peak(time, numpy.abs(item[6]), 100e-12)
        if best is None or value > best[0]:
            best = (value, item)
    print(f"stress: held {best[0]:.4f} V {best[1][3]} of {best[1][2]} ({best[1][4]}, {best[1][5]})")
    wf.report("max_v_held", best[0], 4)

    # Name the worst devices of the run
    for peak, when, name, pair, first, second, _ in found[:5]:
        print(f"stress: {peak:.4f} V {pair} of {name} ({first}, {second}) at {when * 1e9:.3f} ns")
    wf.report("devices", len(devices))
    wf.report("max_v", found[0][0], 4)


if __name__ == "__main__":
    wf.run(measure, "stress")
