"""Output spectrum and SNDR of a converter record"""

import cmath
import math

import wfmeasure as wf


def window(name, length):
    """Window weights: rect for a coherent record, hann otherwise."""
    if length < 2:
        raise wf.MeasureError(f"a window of {length} points")
    if name == "rect":
        return [1.0] * length
    if name == "hann":
        return [0.5 - 0.5 * math.cos(2.0 * math.pi * n / length) for n in range(length)]
    raise wf.MeasureError(f"no window named {name!r}")


def fft(values):
    """Radix-2 decimation-in-time transform; the length must be a power of two."""
    length = len(values)
    if length == 0 or length & (length - 1):
        raise wf.MeasureError(f"a record of {length} points is not a power of two")
    if length == 1:
        return [complex(values[0])]
    even = fft(values[0::2])
    odd = fft(values[1::2])
    result = [0j] * length
    for k in range(length // 2):
        twiddle = cmath.exp(-2j * math.pi * k / length) * odd[k]
        result[k] = even[k] + twiddle
        result[k + length // 2] = even[k] - twiddle
    return result


def power_spectrum(samples, window_name="rect"):
    """One-sided power of each bin 0 to N/2, with the mean removed."""
    length = len(samples)
    for index, value in enumerate(samples):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise wf.MeasureError(f"sample {index} is {value!r}")
    weights = window(window_name, length)
    mean = sum(samples) / length
    spectrum = fft([(value - mean) * weight for value, weight in zip(samples, weights)])
    power = [abs(spectrum[k]) ** 2 for k in range(length // 2 + 1)]
    return [power[0]] + [2.0 * value for value in power[1:length // 2]] + [power[length // 2]]


def signal_bins(signal_bin, window_name, length):
    """Bins that hold the tone: one for a coherent rect record, three for hann."""
    spread = {"rect": 0, "hann": 1}[window_name]
    bins = [k for k in range(signal_bin - spread, signal_bin + spread + 1) if 0 < k <= length // 2]
    return bins


def sndr_db(samples, signal_bin, window_name="rect"):
    """Signal to noise and distortion of a record whose tone lies in signal_bin.

    Every bin from 1 to N/2 outside the tone's own bins counts as noise and distortion.
    """
    length = len(samples)
    if not 0 < signal_bin < length // 2:
        raise wf.MeasureError(f"tone bin {signal_bin} lies outside 1 to {length // 2 - 1}")
    power = power_spectrum(samples, window_name)
    tone = signal_bins(signal_bin, window_name, length)
    signal = sum(power[k] for k in tone)
    rest = sum(power[k] for k in range(1, length // 2 + 1) if k not in tone)
    if signal <= 1e-9 * sum(power[1:]):
        raise wf.MeasureError(f"the record holds no tone in bin {signal_bin}")
    if rest <= 0.0:
        raise wf.MeasureError("the record holds no noise, so its SNDR is unbounded")
    return 10.0 * math.log10(signal / rest), power


def power_dbfs(power, full_scale_power):
    """Bin powers in dB relative to a full-scale tone's power; empty bins floor at -200 dB."""
    return [10.0 * math.log10(value / full_scale_power) if value > 0 else -200.0 for value in power]
