#!/usr/bin/env python3
"""Noise estimate figures"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

PARAMETERS = ["window_start", "window_stop", "vs_middle", "output_middle", "pair_current", "held_current"]
LOW_HZ = 1e3
SHORTEST_WINDOW = 50e-12
LONGEST_WINDOW = 2.5e-9


def read_spectrum(path):
    """Read a wrdata table of frequency and one noise density, in increasing frequency."""
    if not os.path.isfile(path):
        raise wf.MeasureError(f"no spectrum file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header[:1] != ["frequency"] or len(header) != 2:
        raise wf.MeasureError(f"{path}: header is not 'frequency' and one density")
    frequency, density = [], []
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise wf.MeasureError(f"{path}: line {number} is not numeric")
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise wf.MeasureError(f"{path}: line {number} is not a frequency and a density")
        if values[0] <= 0 or values[1] <= 0:
            raise wf.MeasureError(f"{path}: line {number} holds a value that is not positive")
        frequency.append(values[0])
        density.append(values[1])
    if len(frequency) < 2:
        raise wf.MeasureError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise wf.MeasureError(f"{path}: frequency does not increase")
    return frequency, density


def integrated_rms(frequency, density, low, high):
    """Root of the density squared integrated from low to high.

    Each segment is taken as a power law in frequency, which is exact for white
    and flicker noise on a logarithmic sweep.
    """
    if not frequency[0] <= low < high <= frequency[-1]:
        raise wf.MeasureError(f"band {low:.4g} Hz to {high:.4g} Hz lies outside the sweep")
    total = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        p1, p2 = density[index - 1] ** 2, density[index] ** 2
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        level = p1 / f1 ** slope
        if abs(slope + 1) < 1e-9:
            total += level * math.log(stop / start)
        else:
            total += level * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return math.sqrt(total)


def measure(folder):
    values = wf.read_parameters(os.path.join(folder, "noise.par"), PARAMETERS)
    value = {name: values[name][0] for name in PARAMETERS}

    # Check the window
    window = value["window_stop"] - value["window_start"]
    if not SHORTEST_WINDOW < window < LONGEST_WINDOW:
        raise wf.MeasureError(f"integration window {window * 1e12:.1f} ps is out of range")
    print(f"window {window * 1e12:.1f} ps; VS held at {value['vs_middle'] * 1e3:.1f} mV, "
          f"DP and DN at {value['output_middle'] * 1e3:.1f} mV")

    # Check the freeze
    # Both holds must carry the pair's current, or one of them missed its node.
    pair, held = value["pair_current"], value["held_current"]
    if pair < 10e-6:
        raise wf.MeasureError(f"frozen pair carries {pair * 1e6:.2f} uA into VS")
    if abs(held - pair) > 0.02 * pair:
        raise wf.MeasureError(f"DP and DN holds carry {held * 1e6:.2f} uA against {pair * 1e6:.2f} uA into VS")
    print(f"frozen pair current {pair * 1e6:.1f} uA")

    # Integrate over the window's bandwidth
    band = 1 / (2 * window)
    frequency, density = read_spectrum(os.path.join(folder, "noise.dat"))
    rms = integrated_rms(frequency, density, LOW_HZ, band)

    wf.report("noise_window_ps", window * 1e12, 4)
    wf.report("noise_band_mhz", band * 1e-6, 4)
    wf.report("noise_uv_rms", rms * 1e6, 4)


if __name__ == "__main__":
    wf.run(measure, "noise")
