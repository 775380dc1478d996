#!/usr/bin/env python3
"""Kickback bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

SIGNALS = ["v(xadc.tap4)", "v(xadc.tap5)", "v(xadc.clkc)", "v(cal_en)", "v(out4)", "v(out5)"]


def tap_errors_mv(time, table, rest, when):
    """Error of taps 4 and 5 at one instant against their undisturbed values, in mV."""
    errors = []
    for name in ("v(xadc.tap4)", "v(xadc.tap5)"):
        errors.append(1e3 * abs(wf.value_at(time, table[name], when) - wf.value_at(time, table[name], rest)))
    return errors


def measure(folder):
    vdd = wf.corner_vdd()
    plan = wf.read_parameters(os.path.join(folder, "kickback.par"), ["rest", "steady_edges", "conversion_edges"])
    table = wf.read_table(os.path.join(folder, "kickback.dat"), SIGNALS)
    time = table["time"]
    rest = plan["rest"][0]
    steady_count = int(plan["steady_edges"][0])
    needed = int(plan["conversion_edges"][0])
    if steady_count < 1 or needed < steady_count + 2:
        raise wf.MeasureError("kickback.par: too few steady or conversion edges")

    # Conversion starts when calibration releases CAL_EN
    releases = wf.crossings(time, table["v(cal_en)"], vdd / 2, rising=False)
    if not releases:
        raise wf.MeasureError("CAL_EN never falls, so calibration did not finish")
    release = releases[0]
    print(f"kickback: calibration released at {release * 1e9:.2f} ns")
    edges = [t for t in wf.crossings(time, table["v(xadc.clkc)"], vdd / 2) if t > release]
    if len(edges) < needed:
        raise wf.MeasureError(f"{len(edges)} clock edges after calibration, {needed} expected")
    steady = edges[-steady_count:]

    # The slices must be deciding: VIN is 5 mV above tap 4 and far below tap 5
    for when in steady:
        decided = (wf.logic_at(time, table["v(out4)"], when, vdd), wf.logic_at(time, table["v(out5)"], when, vdd))
        if decided != (1, 0):
            raise wf.MeasureError(f"slices 4 and 5 read {decided} at {when:.3g} s, not (1, 0)")

    # Errors at the first two sampling edges of conversion and in steady state
    first = max(tap_errors_mv(time, table, rest, edges[0]))
    second = max(tap_errors_mv(time, table, rest, edges[1]))
    readings = [tap_errors_mv(time, table, rest, when) for when in steady]
    tap4 = max(errors[0] for errors in readings)
    tap5 = max(errors[1] for errors in readings)

    wf.report("kick_first_mv", first, 4)
    wf.report("kick_second_mv", second, 4)
    wf.report("kick_tap4_mv", tap4, 4)
    wf.report("kick_tap5_mv", tap5, 4)
    wf.report("kick_mv", max(tap4, tap5), 4)


if __name__ == "__main__":
    wf.run(measure, "kickback")
