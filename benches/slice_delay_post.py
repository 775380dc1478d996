#!/usr/bin/env python3
"""Slice delay bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

SIGNALS = ["v(clkc)", "v(out)", "v(xs.xcomp.vs)", "v(xs.xcomp.qp)", "v(xs.xcomp.qn)"]
LATCH_SIDES = {"qp": "v(xs.xcomp.qp)", "qn": "v(xs.xcomp.qn)"}


def drawn_name(name):
    """An inner node as the extracted slice names it (v(xs.xcomp_vs) for v(xs.xcomp.vs))."""
    path = name[2:-1].split(".")
    return name if len(path) < 3 else f"v({path[0]}.{'_'.join(path[1:])})"


def read_record(path):
    """The record under the schematic's names, whether the slice was drawn or not."""
    header = []
    if os.path.isfile(path):
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
    if all(name in header for name in SIGNALS):
        return wf.read_table(path, SIGNALS)
    table = wf.read_table(path, [drawn_name(name) for name in SIGNALS])
    return {name: table[drawn_name(name)] for name in SIGNALS} | {"time": table["time"]}


def read_plan(path):
    """Cases, pump window and latch releases written by the deck."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no case plan {path}")
    plan = {"case": [], "pump": [], "release": []}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                if fields[0] == "case" and len(fields) == 6 and fields[3] in ("rise", "fall"):
                    plan["case"].append((fields[1], int(fields[2]), fields[3] == "rise",
                                         float(fields[4]), float(fields[5])))
                elif fields[0] == "pump" and len(fields) == 3:
                    plan["pump"].append((float(fields[1]), float(fields[2])))
                elif fields[0] == "release" and len(fields) == 4 and fields[1] in LATCH_SIDES:
                    plan["release"].append((fields[1], float(fields[2]), float(fields[3])))
                else:
                    raise ValueError
            except (IndexError, ValueError):
                raise wf.MeasureError(f"{path}: cannot read '{line.strip()}'")
    if not plan["case"] or len(plan["pump"]) != 1 or not plan["release"]:
        raise wf.MeasureError(f"{path}: the plan needs cases, one pump window and the releases")
    return plan


def case_delay(time, table, vdd, edge_number, rising, start, stop):
    """Clock-to-output of one case, in ns, or the reason it has none.

    The output must sit at the other level just after start and reach the expected one
    before stop, and its crossing must follow the clock edge that starts the decision.
    """
    edges = wf.crossings(time, table["v(clkc)"], vdd / 2, rising=True)
    if len(edges) < edge_number:
        return None, f"clock edge {edge_number} is missing"
    clock = edges[edge_number - 1]
    before = wf.logic_at(time, table["v(out)"], start + 0.1e-9, vdd)
    after = wf.logic_at(time, table["v(out)"], stop - 0.1e-9, vdd)
    if before != (0 if rising else 1) or after != (1 if rising else 0):
        return None, f"output read {before} then {after}"
    crossings = [t for t in wf.crossings(time, table["v(out)"], vdd / 2, rising=rising) if start < t < stop]
    if not crossings or crossings[0] <= clock:
        return None, "the output did not switch after the clock edge"
    return 1e9 * (crossings[0] - clock), None


def measure(folder):
    vdd = wf.corner_vdd()
    plan = read_plan(os.path.join(folder, "slice_delay.par"))
    table = read_record(os.path.join(folder, "slice_delay.dat"))
    time = table["time"]

    # Time every case
    delays, failures = [], []
    for name, edge_number, rising, start, stop in plan["case"]:
        delay, reason = case_delay(time, table, vdd, edge_number, rising, start, stop)
        if delay is None:
            failures.append(f"{name}: {reason}")
        else:
            delays.append(delay)
            wf.report(f"tcq_{name}_ns", delay, 4)

    # VS after the pump, and at latch release
    start, stop = plan["pump"][0]
    pump = [v for t, v in zip(time, table["v(xs.xcomp.vs)"]) if start <= t <= stop]
    if not pump:
        raise wf.MeasureError("no VS sample in the pump window")
    wf.report("vs_pump_mv", 1e3 * min(pump), 4)
    levels = []
    for side, start, stop in plan["release"]:
        rises = [t for t in wf.crossings(time, table[LATCH_SIDES[side]], vdd / 2) if start < t < stop]
        if not rises:
            raise wf.MeasureError(f"latch side {side} did not resolve between {start:.3g} and {stop:.3g} s")
        levels.append(wf.value_at(time, table["v(xs.xcomp.vs)"], rises[0]))
    wf.report("vs_release_mv", 1e3 * max(levels), 4)

    if failures:
        raise wf.MeasureError("wrong or missing decisions: " + "; ".join(failures))
    wf.report("tcq_ns", max(delays), 4)


if __name__ == "__main__":
    wf.run(measure, "slice_delay")
