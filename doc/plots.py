#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wfmeasure as wf

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PLOTS = ["tcq_overdrive", "trim_transfer", "ramp_codes", "model_spectrum"]
TRIM_SLICES = [1, 7]
TCQ_SLICE = 1
EDGES = ["rise", "fall"]
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.2, 100
RUN_NAMES = {}


class PlotError(Exception):
    pass


# Run folders

def corner_folder(run, bench, corner):
    """The folder that sign-off keeps for one bench at one corner."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} run at {corner} (missing {folder})")
    return folder


def netlist_kind(folder):
    """Whether a run simulated the slices' extraction or their schematic, from sign-off's cell list."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"no cell list {path}, so schematic and extracted cannot be told apart")
    with open(path) as handle:
        lines = handle.readlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise PlotError(f"{path}: does not start with sign-off's cell list")
    names = []
    for line in lines[1:]:
        if not line.startswith("* "):
            break
        names.append(line[2:].strip())
    slices = [name for name in names if name.startswith("wf_slice")]
    if not slices:
        raise PlotError(f"{path}: lists no slice cell")
    if all(", extracted" in name for name in slices):
        return "extracted"
    if not any(", extracted" in name for name in slices):
        return "schematic"
    return "schematic and extracted"


def joined_kind(kinds):
    distinct = sorted(set(kinds))
    return distinct[0] if len(distinct) == 1 else " and ".join(distinct)


# Readers

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: line {line}: '{text}' is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {line}: '{text}' is not finite")
    return value


def integer(text, path, line):
    try:
        return int(text)
    except ValueError:
        raise PlotError(f"{path}: line {line}: '{text}' is not an integer")


def read_csv(path, columns):
    """Rows of a comma-separated table as (line, {column: text}); every named column is required.

    Lines that start with # are comments and are returned apart.
    """
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as handle:
        lines = list(enumerate(handle.read().splitlines(), start=1))
    comments = [text for _, text in lines if text.startswith("#")]
    content = [(line, text) for line, text in lines if text.strip() and not text.startswith("#")]
    if not content:
        raise PlotError(f"{path}: empty")
    header = [name.strip() for name in content[0][1].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for line, text in content[1:]:
        fields = [field.strip() for field in text.split(",")]
        if len(fields) != len(header) or not all(fields):
            raise PlotError(f"{path}: line {line} has {len(fields)} fields or an empty one, header has {len(header)}")
        rows.append((line, dict(zip(header, fields))))
    if not rows:
        raise PlotError(f"{path}: header only")
    return rows, comments


def read_model_tcq(path):
    """Clock-to-output points of the model bench, as dicts with numbers."""
    columns = ["slice", "edge", "overdrive_mv", "schematic_ns", "model_ns", "use"]
    rows, _ = read_csv(path, columns)
    points = []
    for line, row in rows:
        point = {"slice": integer(row["slice"], path, line), "edge": row["edge"], "use": row["use"]}
        for name in ("overdrive_mv", "schematic_ns", "model_ns"):
            point[name] = number(row[name], path, line)
        if point["slice"] not in range(1, 8):
            raise PlotError(f"{path}: line {line}: slice {point['slice']} is not 1 to 7")
        if point["edge"] not in EDGES:
            raise PlotError(f"{path}: line {line}: edge '{point['edge']}' is not rise or fall")
        if point["use"] not in ("fit", "check"):
            raise PlotError(f"{path}: line {line}: use '{point['use']}' is not fit or check")
        if point["overdrive_mv"] <= 0 or point["schematic_ns"] <= 0:
            raise PlotError(f"{path}: line {line}: overdrive and clock-to-output must be positive")
        points.append(point)
    return points


def read_model_params(path):
    """Model parameters as {(key, index): text} from 'KEY INDEX VALUE' lines.

    Values stay text here, because some keys (the corner) are names; tcq_terms reads
    the ones that the plot needs as numbers.
    """
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    values = {}
    with open(path) as handle:
        for line, text in enumerate(handle, start=1):
            text = text.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 3:
                raise PlotError(f"{path}: line {line} is not KEY INDEX VALUE")
            key = (fields[0], integer(fields[1], path, line))
            if key in values:
                raise PlotError(f"{path}: line {line} repeats {fields[0]} {fields[1]}")
            values[key] = (line, fields[2])
    if not values:
        raise PlotError(f"{path}: holds no parameter")
    return values


def tcq_terms(params, slice_number, edge, path):
    """The a, b and c of one comparator's edge; all three must be there as numbers."""
    terms = []
    for term in ("a_ns", "b_ns", "c_mv"):
        key = (f"{edge}_{term}", slice_number)
        if key not in params:
            raise PlotError(f"{path}: no {key[0]} for comparator {slice_number}")
        line, text = params[key]
        terms.append(number(text, path, line))
    if terms[2] <= 0:
        raise PlotError(f"{path}: {edge}_c_mv of comparator {slice_number} is not positive")
    return terms


def model_tcq(terms, overdrive_mv):
    a, b, c = terms
    return a + b * math.log(1 + c / overdrive_mv)


def read_trim(path, lead="below"):
    """Thresholds of each slice as {slice: [(code, threshold_mv)]}, codes as the bench names them.

    Where the table has a lead column, only the searches after a lead-in from that
    direction are taken.
    """
    rows, _ = read_csv(path, ["slice", "code", "threshold_mv"])
    table = {}
    for line, row in rows:
        if row.get("lead", lead) != lead:
            continue
        code = row["code"]
        if code[:1] not in "+-" or not code[1:].isdigit() or int(code[1:]) > 15:
            raise PlotError(f"{path}: line {line}: code '{code}' is not a sign and 0 to 15")
        entries = table.setdefault(integer(row["slice"], path, line), [])
        if code in [known for known, _ in entries]:
            raise PlotError(f"{path}: line {line} repeats code {code}")
        entries.append((code, number(row["threshold_mv"], path, line)))
    return table


def code_position(code):
    """Place a signed code on the axis; +0 and -0 differ by the half unit, so they sit at +0.5 and -0.5."""
    magnitude = int(code[1:]) + 0.5
    return magnitude if code[0] == "+" else -magnitude


def read_spectrum(path):
    """Bins of the model's output spectrum and the SNDR that the comment line gives."""
    rows, comments = read_csv(path, ["bin", "frequency_mhz", "power_dbfs"])
    sndr = []
    for comment in comments:
        name, separator, value = comment.lstrip("#").partition("=")
        if separator and name.strip() == "sndr_db":
            sndr.append(number(value.strip(), path, "# sndr_db"))
    if len(sndr) != 1:
        raise PlotError(f"{path}: needs exactly one '# sndr_db = X' line, has {len(sndr)}")
    bins = []
    for line, row in rows:
        bins.append((integer(row["bin"], path, line), number(row["frequency_mhz"], path, line),
                     number(row["power_dbfs"], path, line)))
    frequencies = [frequency for _, frequency, _ in bins]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: frequency does not increase")
    if len(bins) < 3:
        raise PlotError(f"{path}: fewer than three bins")
    return bins, sndr[0]


def tone_bin(bins):
    """The strongest bin above DC."""
    return max(bins[1:], key=lambda entry: entry[2])


def read_ramp(folder):
    """Samples of the ramp as (input V, output code, ideal code, decided)."""
    therm = [f"v(therm{k})" for k in range(1, 8)]
    try:
        parameters = wf.read_parameters(os.path.join(folder, "ramp.par"), ["ramp_start"])
        table = wf.read_table(os.path.join(folder, "ramp.dat"), ["v(clk)", "v(vin)", "v(vdd)"] + therm)
        time = table["time"]
        supply = sorted(table["v(vdd)"])[len(time) // 2]
        edges = wf.sample_edges(time, table["v(clk)"], supply, parameters["ramp_start"][0], wf.SAMPLES)
        samples = []
        for index in range(len(edges) - 1):
            vin = wf.value_at(time, table["v(vin)"], edges[index])
            period = edges[index + 1] - edges[index]
            read = edges[index + 1] + 0.5 * period
            bits = [wf.logic_at(time, table[name], read, supply) for name in therm]
            code = sum(1 for bit in bits if bit == 1)
            samples.append((vin, code, sum(wf.ideal_bits(vin)), None not in bits))
    except wf.MeasureError as error:
        raise PlotError(str(error))
    return samples


# Drawing

def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def finish(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def corner_colors():
    return dict(zip(CORNERS, ["tab:blue", "tab:orange", "tab:red", "tab:green"]))


def legend_key(axis, colors):
    """One entry for each corner's colour and each line or marker style."""
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=colors[corner], linewidth=2) for corner in CORNERS]
    labels = list(CORNERS)
    handles += [Line2D([], [], color="0.2", linestyle="-", marker="o", markersize=4),
                Line2D([], [], color="0.2", linestyle="--", marker="o", markersize=4, markerfacecolor="none"),
                Line2D([], [], color="0.2", linestyle="", marker="s", markersize=4)]
    labels += ["rise: model, fit points", "fall: model, fit points", "5 and 50 mV checks"]
    axis.legend(handles, labels, ncol=2, loc="upper right")


def draw_tcq_overdrive(run, out):
    data, kinds = {}, []
    for corner in CORNERS:
        folder = corner_folder(run, "model", corner)
        kinds.append(netlist_kind(folder))
        points = read_model_tcq(os.path.join(folder, "model_tcq.csv"))
        params_path = os.path.join(folder, "model.params")
        params = read_model_params(params_path)
        curves = {}
        for edge in EDGES:
            chosen = [p for p in points if p["slice"] == TCQ_SLICE and p["edge"] == edge]
            if not chosen:
                raise PlotError(f"{folder}: model_tcq.csv has no {edge} points of slice {TCQ_SLICE}")
            curves[edge] = (chosen, tcq_terms(params, TCQ_SLICE, edge, params_path))
        data[corner] = curves

    figure, (axis,) = new_figure()
    colors = corner_colors()
    overdrives = [10 ** (index / 50) for index in range(0, 125)]
    for corner in CORNERS:
        for edge, style in zip(EDGES, ["-", "--"]):
            points, terms = data[corner][edge]
            axis.plot(overdrives, [model_tcq(terms, od) for od in overdrives], style, color=colors[corner],
                      linewidth=1, label=f"{corner} {edge}, model")
            for use, marker in (("fit", "o"), ("check", "s")):
                chosen = [p for p in points if p["use"] == use]
                axis.plot([p["overdrive_mv"] for p in chosen], [p["schematic_ns"] for p in chosen], marker,
                          color=colors[corner], markersize=4, markerfacecolor="none" if edge == "fall" else colors[corner])
    axis.set_xscale("log")
    axis.set_xlim(1, 300)
    axis.set_xticks([1, 3, 10, 30, 100, 300], ["1", "3", "10", "30", "100", "300"])
    axis.set_xlabel("Overdrive (mV)")
    axis.set_ylabel("Clock-to-output (ns)")
    axis.set_title(f"Slice {TCQ_SLICE} clock-to-output against overdrive")
    axis.grid(True, which="both", linewidth=0.3)
    legend_key(axis, colors)
    kind = joined_kind(kinds)
    finish(figure, f"Run {RUN_NAMES.get(run, run)}; points from the {kind} slice, lines from the model's fit",
           os.path.join(out, "tcq_overdrive.png"))


def draw_trim_transfer(run, out):
    data, kinds = {}, []
    for corner in CORNERS:
        folder = corner_folder(run, "trim", corner)
        kinds.append(netlist_kind(folder))
        path = os.path.join(folder, "trim.csv")
        table = read_trim(path)
        for slice_number in TRIM_SLICES:
            if len(table.get(slice_number, [])) < 2:
                raise PlotError(f"{path}: fewer than two codes of slice {slice_number}")
        if not table:
            raise PlotError(f"{path}: no search after a lead-in from below")
        data[corner] = table

    figure, axes = new_figure(columns=len(TRIM_SLICES))
    colors = corner_colors()
    for axis, slice_number in zip(axes, TRIM_SLICES):
        for corner in CORNERS:
            entries = sorted(data[corner][slice_number], key=lambda entry: code_position(entry[0]))
            axis.plot([code_position(code) for code, _ in entries], [value for _, value in entries], "o-",
                      color=colors[corner], markersize=3, linewidth=1, label=corner)
        ticks = [-15, -8, -4, 0, 4, 8, 15]
        axis.set_xticks(ticks, [f"{tick:+d}" if tick else "\u00b10" for tick in ticks])
        axis.set_xlabel("Trim code")
        axis.set_ylabel("Threshold from the tap (mV)")
        axis.set_title(f"Slice {slice_number}")
        axis.grid(True, linewidth=0.3)
        axis.legend()
    kind = joined_kind(kinds)
    finish(figure, f"Run {RUN_NAMES.get(run, run)}; {kind} slices on the ladder, +0 and -0 differ by the half unit",
           os.path.join(out, "trim_transfer.png"))


def draw_ramp_codes(run, out):
    folder = corner_folder(run, "ramp", "tt")
    kind = netlist_kind(folder)
    samples = read_ramp(folder)

    figure, (axis,) = new_figure()
    inputs = [vin for vin, _, _, _ in samples]
    axis.step(inputs, [ideal for _, _, ideal, _ in samples], where="post", color="0.6", linewidth=2.5,
              label="ideal code")
    axis.step(inputs, [code for _, code, _, _ in samples], where="post", color="tab:blue", linewidth=1,
              label="THERM code")
    wrong = [(vin, code) for vin, code, ideal, decided in samples
             if decided and code != ideal and min(abs(vin - tap) for tap in wf.TAPS) >= wf.GUARD]
    undecided = [(vin, code) for vin, code, _, decided in samples if not decided]
    if wrong:
        axis.plot(*zip(*wrong), "x", color="tab:red", label="wrong code")
    if undecided:
        axis.plot(*zip(*undecided), "o", color="tab:purple", markerfacecolor="none", label="undecided bit")
    for tap in wf.TAPS:
        axis.axvline(tap, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Input at the sampling edge (V)")
    axis.set_ylabel("Output code (ones in THERM)")
    axis.set_yticks(range(8))
    axis.plot([], [], ":", color="0.5", linewidth=0.8, label="ideal taps")
    axis.set_title(f"Ramp at tt after calibration, {len(samples)} samples")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="upper left")
    finish(figure, f"Run {RUN_NAMES.get(run, run)}; ramp at tt on the {kind} slices", os.path.join(out, "ramp_codes.png"))


def draw_model_spectrum(run, out):
    folder = corner_folder(run, "model", "tt")
    kind = netlist_kind(folder)
    bins, sndr = read_spectrum(os.path.join(folder, "model_spectrum.csv"))
    tone = tone_bin(bins)

    figure, (axis,) = new_figure()
    # Clip the axis at -155 dBFS, below which the bench writes its empty bins
    powers = [power for _, _, power in bins]
    lowest = min(powers[1:])
    axis.plot([frequency for _, frequency, _ in bins], powers, "o-", color="tab:blue", linewidth=0.8,
              markersize=2.5)
    axis.set_ylim(max(lowest, -150) - 5, 5)
    axis.plot([tone[1]], [tone[2]], "v", color="tab:red", markersize=6)
    axis.annotate(f"tone, {tone[1]:.2f} MHz", (tone[1], tone[2]), textcoords="offset points", xytext=(-8, -2),
                  ha="right", va="top", color="tab:red")
    axis.text(0.02, 0.95, f"SNDR {sndr:.2f} dB", transform=axis.transAxes, ha="left", va="top", fontsize=10,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title("Model output spectrum at tt")
    axis.grid(True, linewidth=0.3)
    finish(figure, f"Run {RUN_NAMES.get(run, run)}; real-number model, parameters from the {kind} slices",
           os.path.join(out, "model_spectrum.png"))


DRAWERS = {"tcq_overdrive": draw_tcq_overdrive, "trim_transfer": draw_trim_transfer,
           "ramp_codes": draw_ramp_codes, "model_spectrum": draw_model_spectrum}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("--run", required=True, help="folder of a signoff run or signoff sim")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--only", choices=PLOTS, help="draw one plot")
    parser.add_argument("--name", help="words that name the run in each caption, in place of its folder")
    options = parser.parse_args(arguments)
    if options.name:
        RUN_NAMES[options.run] = options.name
    if not os.path.isdir(os.path.join(options.run, "spec")):
        print(f"plots: {options.run} holds no spec folder of a sign-off run", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)

    # Draw each plot, and fail at the end if any could not be drawn
    failed = []
    for name in [options.only] if options.only else PLOTS:
        print(f"plots: drawing {name}", flush=True)
        try:
            DRAWERS[name](options.run, options.out)
        except PlotError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of the plots failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
