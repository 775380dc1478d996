"""Tests of the cross-temperature calibration and its figures"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cross_temperature as cross
import trim
import wfmeasure as wf

STEP_MV = 2.8


def comparator(offsets_mv):
    """Decisions of comparators on their taps: OUT is high while the trimmed threshold
    sits below the tap, and a positive code raises the threshold."""
    def decide(codes):
        return {n: offsets_mv[n] + STEP_MV * trim.units(code) - 0.5 * STEP_MV * (1 if code[0] else -1) < 0
                for n, code in codes.items()}
    return decide


@pytest.mark.parametrize("offset, expected", [(-20.0, (1, 7)), (20.0, (0, 7)), (-1.0, (1, 0)), (1.0, (0, 0)),
                                               (-60.0, (1, 15)), (60.0, (0, 15))])
def test_search_codes_give_the_known_code(offset, expected):
    assert cross.search_codes(comparator({3: offset}), [3]) == {3: expected}


def test_search_codes_keep_slices_apart():
    codes = cross.search_codes(comparator({1: -9.0, 7: 31.0}), [1, 7])
    assert codes == {1: (1, 3), 7: (0, 11)}


def test_header_switches_mismatch_on_with_the_seed_and_temperature():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"}
    text = cross.header_text(corner, 85, 4, "/kit")
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=4" in text
    assert ".temp 85" in text and ".temp 0" not in text
    assert ".param vdd=1.62" in text
    assert "parameters_fet_ss.spice" in text and "rescap/res_high__cap_high.spice" in text


def test_typical_header_takes_the_nominal_passives():
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    text = cross.header_text(corner, 0, 1, "/kit")
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical__lin.spice" in text


def test_recalibration_step_of_a_linear_drift():
    # 1 mV at the own temperature, 7 mV at the other: 4 mV is reached after half the span
    assert cross.recalibration_step(1.0, 7.0) == pytest.approx(42.5)
    assert cross.recalibration_step(-1.0, -7.0) == pytest.approx(42.5)


def test_recalibration_step_is_none_when_the_limit_is_never_reached():
    assert cross.recalibration_step(1.0, 3.0) is None
    assert cross.recalibration_step(1.0, 1.0) is None


def test_recalibration_step_is_zero_when_already_over():
    assert cross.recalibration_step(4.5, 5.0) == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_takes_the_largest_magnitude_in_either_order(order):
    entries = [{"error_mv": 3.1, "slice": 1}, {"error_mv": -5.2, "slice": 7}]
    results = [entries[index] for index in order]
    assert cross.worst_error(results)["slice"] == 7


def test_worst_error_of_nothing_fails():
    with pytest.raises(wf.MeasureError):
        cross.worst_error([])


def test_seed_list_is_read(tmp_path):
    path = tmp_path / "seeds.txt"
    path.write_text("# seeds\n1 2\n3\n")
    assert cross.read_seeds(str(path)) == [1, 2, 3]


@pytest.mark.parametrize("text", ["1 two 3\n", "# nothing\n", "0 1\n"])
def test_garbled_seed_list_fails(tmp_path, text):
    path = tmp_path / "seeds.txt"
    path.write_text(text)
    with pytest.raises(wf.MeasureError):
        cross.read_seeds(str(path))


def test_missing_seed_list_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        cross.read_seeds(str(tmp_path / "none.txt"))


def test_unknown_corner_fails():
    with pytest.raises(wf.MeasureError):
        cross.read_corner("nokit_corner")


def test_committed_seeds_are_five():
    assert cross.read_seeds() == [1, 2, 3, 4, 5]
