#!/usr/bin/env python3
"""Trim codes carried across temperature, with mismatch"""

import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim
import wfmeasure as wf

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIMITS = os.path.join(ROOT, "signoff", "wispflash.limits.toml")
SEEDS = os.path.join(ROOT, "tests", "cases", "cross_temperature_seeds.txt")
CELLS = [os.path.join(ROOT, "cells", name)
         for name in ("wf_slice.spice", "wf_slices.spice", "wf_ladder.spice", "wf_clkbuf.spice")]
SLICES = list(range(1, 8))
COLD, HOT = 0, 85
LIMIT_MV = 4.0

MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors"]


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise wf.MeasureError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A")


def read_corner(name, path=LIMITS):
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no limits file {path}")
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise wf.MeasureError(f"no corner {name} in {path}")
    return corners[name]


def read_seeds(path=SEEDS):
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no seed list {path}")
    with open(path) as handle:
        fields = [field for line in handle if not line.startswith("#") for field in line.split()]
    try:
        seeds = [int(field) for field in fields]
    except ValueError:
        raise wf.MeasureError(f"{path}: seeds must be whole numbers")
    if not seeds or any(seed < 1 for seed in seeds):
        raise wf.MeasureError(f"{path}: no usable seeds")
    return seeds


def header_text(corner, temp, seed, kit):
    """Model header as signoff writes it for a mismatch sample: the corner's files,
    MC_MM_SWITCH=1 and the sample's seed."""
    process = corner["process"]
    res = {None: "nom", "high": "high", "low": "low"}[corner.get("res")]
    cap = {None: "nom", "high": "high", "low": "low"}[corner.get("cap")]
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    combined = os.path.join(kit, "libs.tech", "combined")
    lines = [f"* {corner['name']} at {temp} C, seed {seed}",
             ".param MC_MM_SWITCH=1",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{process}.spice",
             f".include {combined}/continuous/parameters_res_{res}.spice",
             f".include {combined}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              f".option seed={seed}",
              f".temp {temp}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist_text(kit):
    cells = os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    return "".join(f".include {path}\n" for path in cell_files() + [cells])


def cell_files():
    return [path for path in CELLS if os.path.isfile(path)]


# Calibration

def search_codes(decide, numbers):
    """Sign and four magnitude bits by successive approximation, as the controller
    runs them; decide maps {slice: code} to {slice: True when OUT is high}."""
    first = decide({n: (0, 0) for n in numbers})
    sign = {n: int(first[n]) for n in numbers}
    magnitude = {n: 8 for n in numbers}
    for bit in (3, 2, 1, 0):
        read = decide({n: (sign[n], magnitude[n]) for n in numbers})
        for n in numbers:
            if int(read[n]) != sign[n]:
                magnitude[n] &= ~(1 << bit)
            if bit:
                magnitude[n] |= 1 << (bit - 1)
    return {n: (sign[n], magnitude[n]) for n in numbers}


def calibrate(spice, numbers, vdd, applied):
    """Codes found with every comparator's input on its own tap."""

    def decide(codes):
        commands = []
        for n in numbers:
            commands += trim.code_commands(n, codes[n], vdd, applied)
        commands.append(f"tran {trim.STEP} {trim.STOP}")
        commands += [f"meas tran decision{n} find v(out{n}) at={trim.DECISION_READ}" for n in numbers]
        commands.append("destroy all")
        read = spice.values(commands, [f"decision{n}" for n in numbers])
        return {n: read[f"decision{n}"] > 0.5 * vdd for n in numbers}

    spice.run([f"alter vcal dc = {vdd}"])
    codes = search_codes(decide, numbers)
    spice.run(["alter vcal dc = 0"])
    return codes


# Figures

def recalibration_step(error_at_own, error_at_other, span=HOT - COLD, limit=LIMIT_MV):
    """Temperature change at which the threshold error reaches the limit, taking the
    error as linear in temperature between the two runs; None if it never does."""
    drift = (error_at_other - error_at_own) / span
    if abs(error_at_own) >= limit:
        return 0.0
    if drift == 0:
        return None
    reach = ((limit if drift > 0 else -limit) - error_at_own) / drift
    return reach if reach <= span else None


def worst_error(results):
    """Largest threshold error with codes from the other temperature, and where."""
    if not results:
        raise wf.MeasureError("no result to judge")
    return max(results, key=lambda entry: abs(entry["error_mv"]))


# Runs

def run_temperature(folder, corner, temp, seed, kit, numbers, carried):
    """One ngspice run: calibrate at temp, then thresholds at its own codes and at each
    set of carried codes. Returns the codes found and the thresholds in mV."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(header_text(corner, temp, seed, kit))
    with open(netlist, "w") as handle:
        handle.write(netlist_text(kit))
    deck = os.path.join(folder, "trim.sp")
    trim.write_deck(deck, header, netlist, numbers, trim.slice_parameters(), port_source=cell_files())
    vdd = float(corner["vdd"])

    spice = trim.Ngspice(deck, folder, os.path.join(folder, "trim.log"))
    try:
        spice.run(["option noinit", "save " + " ".join(f"v(out{n}) v(tap{n})" for n in numbers)])
        applied = {}
        own = calibrate(spice, numbers, vdd, applied)
        thresholds = {}
        for label, codes in [("own", own)] + list(carried.items()):
            found = trim.search(spice, numbers, vdd, codes={n: [codes[n]] for n in numbers}, applied=applied)
            thresholds[label] = {n: 1e3 * found[n][codes[n]] for n in numbers}
    finally:
        spice.close()
    return own, thresholds


def measure(out, corner_name, numbers):
    kit = kit_folder()
    corner = read_corner(corner_name)
    seeds = read_seeds()
    results, rows = [], []
    for seed in seeds:
        print(f"cross_temperature: {corner_name}, seed {seed}", flush=True)
        folder = os.path.join(out, f"seed{seed}")
        cold_codes, cold = run_temperature(os.path.join(folder, "cold"), corner, COLD, seed, kit, numbers, {})
        hot_codes, hot = run_temperature(os.path.join(folder, "hot"), corner, HOT, seed, kit, numbers,
                                         {"carried": cold_codes})
        _, cold_again = run_temperature(os.path.join(folder, "cold_again"), corner, COLD, seed, kit, numbers,
                                        {"carried": hot_codes})
        for n in numbers:
            for direction, own, carried, codes in (
                    ("cold to hot", cold["own"][n], hot["carried"][n], cold_codes[n]),
                    ("hot to cold", hot["own"][n], cold_again["carried"][n], hot_codes[n])):
                step = recalibration_step(own, carried)
                results.append({"seed": seed, "slice": n, "direction": direction, "error_mv": carried,
                                "own_mv": own, "code": trim.code_name(codes), "step": step})
                rows.append(f"{seed},{n},{direction},{trim.code_name(codes)},{own:.4f},{carried:.4f},"
                            f"{'' if step is None else f'{step:.1f}'}")
            print(f"  slice {n}: codes {trim.code_name(cold_codes[n])} cold, {trim.code_name(hot_codes[n])} hot;"
                  f" error {cold['own'][n]:.3f} -> {hot['carried'][n]:.3f} mV cold to hot,"
                  f" {hot['own'][n]:.3f} -> {cold_again['carried'][n]:.3f} mV hot to cold", flush=True)

    with open(os.path.join(out, "cross_temperature.csv"), "w") as handle:
        handle.write("seed,slice,direction,code,error_own_mv,error_carried_mv,degrees_to_4mv\n")
        handle.write("\n".join(rows) + "\n")

    worst = worst_error(results)
    print(f"worst: seed {worst['seed']}, slice {worst['slice']}, {worst['direction']}, code {worst['code']}")
    wf.report("worst_error_mv", abs(worst["error_mv"]), 4)
    wf.report("worst_own_error_mv", max(abs(entry["own_mv"]) for entry in results), 4)
    steps = [entry["step"] for entry in results if entry["step"] is not None]
    if steps:
        wf.report("recalibrate_after_degrees", min(steps), 3)
    else:
        print("the error stays under 4 mV from 0 C to 85 C")


def main():
    parser = argparse.ArgumentParser(description="Trim codes carried across temperature, with mismatch")
    parser.add_argument("--corner", default="tt", help="corner of the locked limits whose process, supply and "
                                                       "resistor corner are used at 0 C and 85 C")
    parser.add_argument("--out", required=True)
    parser.add_argument("--slices", type=int, nargs="+", default=SLICES)
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    try:
        measure(os.path.abspath(arguments.out), arguments.corner, sorted(set(arguments.slices)))
    except wf.MeasureError as error:
        print(f"cross_temperature failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
