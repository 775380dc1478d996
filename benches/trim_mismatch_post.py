#!/usr/bin/env python3
"""trim_mismatch bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_schedule
import wfmeasure as wf

SLICES = range(1, 8)
OUTPUTS = [f"v(out{k})" for k in SLICES]
SIGNALS = ["v(clk)", "v(rst_n)", "v(done)", "v(vin)"] + OUTPUTS + wf.TRIM_LINES

# The per-tap trim units are chosen for about this step at tt. The offset
# before trim is read from the code with it, so it holds to about half a step
# at tt and less closely at the other corners.
NOMINAL_STEP_MV = 2.8


def offset_before_trim_mv(code, sign, step_mv):
    """Offset that the code found, with the half unit on the TRIM_S side: the code cancels it."""
    if sign not in (0, 1) or abs(code) > 15 or (code > 0 and not sign) or (code < 0 and sign):
        raise wf.MeasureError(f"code {code} does not agree with TRIM_S {sign}")
    shift = (abs(code) + 0.5) * step_mv
    return -shift if sign else shift


# The input is read just before each decision's edge, where it has settled from the
# step at the falling edge and the slices have not kicked it yet.
INPUT_READ_BEFORE_EDGE = 0.3e-9
TAP_WINDOW = 0.020
PAIR_WINDOW = 1.5e-3


def check_stimulus(time, vin, slots, edges):
    """The record's input must follow the schedule: near the scheduled tap at each
    decision, and stepping by the scheduled offset between decisions at one tap."""
    levels = [wf.value_at(time, vin, edge - INPUT_READ_BEFORE_EDGE) for edge in edges[:len(slots)]]
    for (slot, number, offset, _), level in zip(slots, levels):
        nominal = wf.TAPS[number - 1] + offset * 1e-3
        if abs(level - nominal) > TAP_WINDOW:
            raise wf.MeasureError(f"decision {slot}: VIN is {level:.4f} V where the schedule puts "
                                  f"{nominal:.4f} V (slice {number}, {offset:+d} mV)")
    for (slot, number, offset, _), (_, later_number, later_offset, _), level, later in zip(
            slots, slots[1:], levels, levels[1:]):
        if number == later_number and abs((later - level) - (later_offset - offset) * 1e-3) > PAIR_WINDOW:
            raise wf.MeasureError(f"decisions {slot} and {slot + 1}: VIN stepped {(later - level) * 1e3:+.2f} mV "
                                  f"where the schedule steps {later_offset - offset:+d} mV")


def measure(folder, schedule_name="judged"):
    vdd = wf.corner_vdd()
    table = wf.read_table(os.path.join(folder, "trim.dat"), SIGNALS)
    time = table["time"]

    # Calibration
    cycles, done_time = wf.cal_cycles(time, table["v(clk)"], table["v(rst_n)"], table["v(done)"], vdd)
    print(f"calibration done at {done_time * 1e9:.2f} ns after {cycles} cycles")
    if done_time >= trim_schedule.FIRST_EDGE - trim_schedule.PERIOD:
        raise wf.MeasureError("calibration had not finished when the decisions started")

    # Decisions
    slots = trim_schedule.schedule(schedule_name)
    edges = wf.sample_edges(time, table["v(clk)"], vdd, trim_schedule.FIRST_EDGE - 1e-9, len(slots))
    plan = [(edges[slot], edges[slot + 1] - edges[slot], number - 1, expected)
            for slot, number, _, expected in slots]
    check_stimulus(time, table["v(vin)"], slots, edges)
    results = wf.decisions(time, [table[name] for name in OUTPUTS], plan, vdd)
    sizes = sorted({abs(offset) for _, _, offset, _ in slots})
    if 4 not in sizes:
        raise wf.MeasureError(f"schedule {schedule_name} has no decision at 4 mV")
    wrong = {size: 0 for size in sizes}
    for (slot, number, offset, expected), (_, _, _, level, correct) in zip(slots, results):
        if not correct:
            wrong[abs(offset)] += 1
            print(f"slice {number}, {offset:+d} mV: OUT read {level}, expected {expected}")

    # Codes found by calibration, and the offsets that they cancel
    codes = wf.trim_codes(time, table, edges[0], vdd)
    signs = [wf.logic_at(time, table[name], edges[0], vdd) for name in wf.TRIM_SIGNS]

    for number, code in zip(SLICES, codes):
        wf.report(f"trim_code_{number}", code)
    for number, code, sign in zip(SLICES, codes, signs):
        wf.report(f"offset_before_trim_mv_{number}", offset_before_trim_mv(code, sign, NOMINAL_STEP_MV), 4)
    for size in [size for size in sizes if size != 4]:
        wf.report(f"wrong_{size}mv", wrong[size])
    wf.report("cal_cycles", cycles)
    wf.report("wrong_decisions", wrong[4])


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--schedule", choices=sorted(trim_schedule.SCHEDULES), default="judged")
    schedule_name = parser.parse_args().schedule
    wf.run(lambda folder: measure(folder, schedule_name), "trim_mismatch")
