"""Tests of the calibration-to-conversion threshold study's own arithmetic"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cal_conv
import wfmeasure as wf

SLICE = """.subckt wf_slice3 VDD VSS VIN TAP CLKC CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 OUT
xcalsw VDD VSS VIN TAP CAL_EN INP wf_slices_calsw
xcomp VDD VSS INP TAP CLKC DP DN OUT wf_slices_comparator reservoir=0.65 kick=2.66
xtrim VDD VSS DP DN CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 wf_slices_trim unit=0.55 load=0
.ends wf_slice3
"""


def log(values):
    return "\n".join(f"result {mode} {tap} {value}" for (mode, tap), value in values.items()) + "\n"


def test_probe_moves_only_the_switch_tap_and_holds_the_trim():
    lines = cal_conv.probe_subcircuit(SLICE, 3)
    assert lines[0].endswith("OUT TAPCAL")
    assert lines[1] == "xcalsw VDD VSS VIN TAPCAL CAL_EN INP wf_slices_calsw"
    assert lines[2].startswith("xcomp VDD VSS INP TAP ")
    assert lines[3].startswith("xtrim VDD VSS DP DN VDD ")
    assert lines[-1] == ".ends probe3"


@pytest.mark.parametrize("text", ["", SLICE.replace("wf_slices_calsw", "wf_slices_switch"),
                                  SLICE.replace("VIN TAP CAL_EN INP", "VIN CAL_EN TAP INP"),
                                  SLICE.replace("DN CAL_EN TRIM_S", "DN TRIM_S CAL_EN")])
def test_unexpected_slice_fails(text):
    with pytest.raises(wf.MeasureError):
        cal_conv.probe_subcircuit(text, 3)


def test_difference_is_conversion_minus_calibration():
    found = cal_conv.thresholds(log({("conversion", 1): -3.0, ("calibration", 1): 1.0,
                                     ("conversion", 4): 2.0, ("calibration", 4): 1.5}), [1, 4])
    per_tap, worst, tap = cal_conv.differences(found, [1, 4])
    assert per_tap == {1: -4.0, 4: 0.5}
    assert (worst, tap) == (-4.0, 1)


@pytest.mark.parametrize("first, second, expected", [(2.5, -0.5, 1), (-0.5, 2.5, 7)])
def test_largest_difference_in_either_order(first, second, expected):
    found = cal_conv.thresholds(log({("conversion", 1): first, ("calibration", 1): 0.0,
                                     ("conversion", 7): second, ("calibration", 7): 0.0}), [1, 7])
    assert cal_conv.differences(found, [1, 7])[2] == expected


@pytest.mark.parametrize("text", ["", "result conversion 1 -3.0\n", "result conversion 1 x\nresult calibration 1 0\n",
                                  "result sideways 1 0\nresult conversion 1 0\nresult calibration 1 0\n"])
def test_missing_or_garbled_results_fail(text):
    with pytest.raises(wf.MeasureError):
        cal_conv.thresholds(text, [1])


def test_run_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "cal_conv.py")],
                            env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "difference_mv" not in result.stdout
