#!/usr/bin/env python3
"""Kick charge figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf


def signals(tap):
    return [f"v(source{tap})", f"v(vin{tap})", f"i(vtap{tap})", f"v(xs{tap}.xcomp.qp)", f"v(xs{tap}.xcomp.qn)"]


def charge(time, current, start, stop):
    """Charge that a current carries over [start, stop]."""
    return wf.average(time, current, start, stop) * (stop - start)


def cycle_charges(time, clock, table, tap, ohm, start, stop, vdd):
    """Charge pushed into VIN and into the tap up to latch release and over the high phase, in fC."""
    rises = [t for t in wf.crossings(time, clock, vdd / 2, rising=True) if start <= t < stop]
    if len(rises) != 1:
        raise wf.MeasureError(f"{len(rises)} rising clock edges in the measured cycle, 1 expected")
    rise = rises[0]
    falls = [t for t in wf.crossings(time, clock, vdd / 2, rising=False) if rise < t < stop]
    if not falls:
        raise wf.MeasureError("the clock does not fall in the measured cycle")
    fall = falls[0]

    # VIN charge flows back out through the source resistor; tap charge is what the slice pushes out
    into_vin = [(node - source) / ohm for node, source in zip(table[f"v(vin{tap})"], table[f"v(source{tap})"])]
    into_tap = [-current for current in table[f"i(vtap{tap})"]]
    figures = {
        "vin_high_fc": 1e15 * charge(time, into_vin, rise, fall),
        "tap_high_fc": 1e15 * charge(time, into_tap, rise, fall),
    }

    # Latch release, when QP and QN part by half the supply
    split = [abs(p - n) for p, n in zip(table[f"v(xs{tap}.xcomp.qp)"], table[f"v(xs{tap}.xcomp.qn)"])]
    releases = [t for t in wf.crossings(time, split, vdd / 2, rising=True) if rise < t < fall]
    if releases:
        release = releases[0]
        figures["release_ps"] = 1e12 * (release - rise)
        figures["vin_release_fc"] = 1e15 * charge(time, into_vin, rise, release)
        figures["tap_release_fc"] = 1e15 * charge(time, into_tap, rise, release)
    return figures


def measure(folder):
    vdd = wf.corner_vdd()
    plan = wf.read_parameters(os.path.join(folder, "kick_charge.par"), ["cycle", "source_ohm", "taps"])
    if len(plan["cycle"]) != 2 or plan["source_ohm"][0] <= 0:
        raise wf.MeasureError("kick_charge.par: cycle needs a start and a stop, source_ohm must be positive")
    taps = [int(tap) for tap in plan["taps"]]
    names = ["v(clkc)"] + sum((signals(tap) for tap in taps), [])
    table = wf.read_table(os.path.join(folder, "kick_charge.dat"), names)
    time = table["time"]
    start, stop = plan["cycle"]

    # Print each tap's charges, then the largest before release
    largest, unreleased = 0.0, []
    for tap in taps:
        print(f"kick_charge: slice {tap}")
        figures = cycle_charges(time, table["v(clkc)"], table, tap, plan["source_ohm"][0], start, stop, vdd)
        for name, value in figures.items():
            wf.report(f"{name}_tap{tap}", value, 4)
        if "release_ps" not in figures:
            unreleased.append(tap)
            continue
        largest = max(largest, abs(figures["vin_release_fc"]))
    if unreleased:
        raise wf.MeasureError(f"slices {unreleased} do not release their latch in the measured cycle")
    wf.report("vin_release_fc", largest, 4)


if __name__ == "__main__":
    wf.run(measure, "kick_charge")
