#!/usr/bin/env python3
"""Ramp bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

THERM = [f"v(therm{k})" for k in range(1, 8)]
SIGNALS = ["v(clk)", "v(rst_n)", "v(done)", "v(vin)", "v(vdd)", "i(vdd)",
           "v(vrefp)", "i(vrefp_source)", "v(vrefn)", "i(vrefn_source)"] + THERM + wf.TRIM_LINES


def measure(folder):
    parameters = wf.read_parameters(os.path.join(folder, "ramp.par"), ["ramp_start"])
    vdd = wf.corner_vdd()
    table = wf.read_table(os.path.join(folder, "ramp.dat"), SIGNALS)
    time = table["time"]

    # Calibration
    cycles, done_time = wf.cal_cycles(time, table["v(clk)"], table["v(rst_n)"], table["v(done)"], vdd)
    print(f"calibration done at {done_time * 1e9:.2f} ns after {cycles} cycles")
    ramp_start = parameters["ramp_start"][0]
    if done_time >= ramp_start:
        raise wf.MeasureError("calibration had not finished when the ramp started")

    # Conversion
    edges = wf.sample_edges(time, table["v(clk)"], vdd, ramp_start, wf.SAMPLES)
    therm = [table[name] for name in THERM]
    errors, judged, wrong = wf.code_errors(time, table["v(vin)"], therm, edges, vdd)
    print(f"{judged} of {wf.SAMPLES} samples lie at least 10 mV from a tap")
    for index, sample, bits in wrong:
        print(f"wrong code at sample {index}: vin {sample:.4f} V, therm {bits}")
    if judged < 100:
        raise wf.MeasureError(f"only {judged} samples judged")

    # Power over the conversion window
    supplies = [(table["v(vdd)"], table["i(vdd)"]),
                (table["v(vrefp)"], table["i(vrefp_source)"]),
                (table["v(vrefn)"], table["i(vrefn_source)"])]
    power = wf.power_mw(time, supplies, edges[0], edges[-1])

    # Codes found by calibration
    for number, code in enumerate(wf.trim_codes(time, table, edges[0], vdd), start=1):
        wf.report(f"trim_code_{number}", code)

    wf.report("cal_cycles", cycles)
    wf.report("code_errors", errors)
    wf.report("judged_samples", judged)
    wf.report("power_mw", power, 4)


if __name__ == "__main__":
    wf.run(measure, "ramp")
