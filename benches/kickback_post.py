#!/usr/bin/env python3
"""Kickback bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

SIGNALS = ["v(xadc.tap4)", "v(xadc.tap5)", "v(xadc.clkc)", "v(out4)", "v(out5)"]


def tap_errors_mv(time, table, rest, when):
    """Error of taps 4 and 5 at one instant against their undisturbed values, in mV."""
    errors = []
    for name in ("v(xadc.tap4)", "v(xadc.tap5)"):
        errors.append(1e3 * abs(wf.value_at(time, table[name], when) - wf.value_at(time, table[name], rest)))
    return errors


def measure(folder):
    vdd = wf.corner_vdd()
    times = wf.read_parameters(os.path.join(folder, "kickback.par"),
                               ["rest", "first", "second", "steady", "clock_edges"])
    table = wf.read_table(os.path.join(folder, "kickback.dat"), SIGNALS)
    time = table["time"]
    rest = times["rest"][0]

    # Every clock edge up to the last reading must have reached the slices
    needed = int(times["clock_edges"][0])
    edges = [t for t in wf.crossings(time, table["v(xadc.clkc)"], vdd / 2) if t <= max(times["steady"])]
    if len(edges) < needed:
        raise wf.MeasureError(f"{len(edges)} clock edges reached the slices, {needed} expected")

    # The slices must be deciding: VIN is 5 mV above tap 4 and far below tap 5
    for when in times["steady"]:
        decided = (wf.logic_at(time, table["v(out4)"], when, vdd), wf.logic_at(time, table["v(out5)"], when, vdd))
        if decided != (1, 0):
            raise wf.MeasureError(f"slices 4 and 5 read {decided} at {when:.3g} s, not (1, 0)")

    # Errors after CAL_EN falls and in steady state
    first = max(tap_errors_mv(time, table, rest, times["first"][0]))
    second = max(tap_errors_mv(time, table, rest, times["second"][0]))
    steady = [tap_errors_mv(time, table, rest, when) for when in times["steady"]]
    tap4 = max(errors[0] for errors in steady)
    tap5 = max(errors[1] for errors in steady)

    wf.report("kick_first_mv", first, 4)
    wf.report("kick_second_mv", second, 4)
    wf.report("kick_tap4_mv", tap4, 4)
    wf.report("kick_tap5_mv", tap5, 4)
    wf.report("kick_mv", max(tap4, tap5), 4)


if __name__ == "__main__":
    wf.run(measure, "kickback")
