"""Tests of the noise estimate on spectra with known integrals"""

import math

import pytest

import post_runner

VDD = 1.8
WINDOW = 400e-12
BAND = 1 / (2 * WINDOW)


def parameters(window=WINDOW, pair=300e-6, held=None):
    held = pair if held is None else held
    return (f"window_start 7.6e-09\nwindow_stop {7.6e-9 + window:.6e}\nvs_middle -0.117\n"
            f"output_middle 0.783\npair_current {pair:.6e}\nheld_current {held:.6e}\n")


def spectrum(white=6.5e-9, corner=0.0, points=20):
    """Logarithmic sweep from 1 kHz to 10 GHz of a white floor with a flicker corner."""
    lines = [" frequency         inoise_spectrum"]
    for index in range(7 * points + 1):
        frequency = 1e3 * 10 ** (index / points)
        density = white * math.sqrt(1 + corner / frequency)
        lines.append(f" {frequency:.10e} {density:.10e}")
    return "\n".join(lines) + "\n"


def record(folder, par=None, dat=None):
    (folder / "noise.par").write_text(parameters() if par is None else par)
    (folder / "noise.dat").write_text(spectrum() if dat is None else dat)


def figures(folder):
    return post_runner.figures("noise_post.py", folder, VDD)


def test_white_floor(tmp_path):
    record(tmp_path)
    code, values = figures(tmp_path)
    assert code == 0
    assert values["noise_window_ps"] == pytest.approx(400, rel=1e-3)
    assert values["noise_band_mhz"] == pytest.approx(1250, rel=1e-3)
    expected = 6.5e-9 * math.sqrt(BAND - 1e3) * 1e6
    assert values["noise_uv_rms"] == pytest.approx(expected, rel=1e-3)


def test_window_sets_band(tmp_path):
    record(tmp_path, par=parameters(window=2 * WINDOW))
    code, values = figures(tmp_path)
    assert code == 0
    assert values["noise_band_mhz"] == pytest.approx(625, rel=1e-3)
    assert values["noise_uv_rms"] == pytest.approx(6.5e-9 * math.sqrt(BAND / 2 - 1e3) * 1e6, rel=1e-3)


def test_flicker_adds_log_term(tmp_path):
    corner = 1e6
    record(tmp_path, dat=spectrum(corner=corner, points=40))
    code, values = figures(tmp_path)
    assert code == 0
    power = 6.5e-9 ** 2 * ((BAND - 1e3) + corner * math.log(BAND / 1e3))
    assert values["noise_uv_rms"] == pytest.approx(math.sqrt(power) * 1e6, rel=5e-3)


@pytest.mark.parametrize("pair, held", [(300e-6, 150e-6), (150e-6, 300e-6), (0.0, 0.0)])
def test_freeze_that_missed_a_node_fails(tmp_path, pair, held):
    record(tmp_path, par=parameters(pair=pair, held=held))
    code, values = figures(tmp_path)
    assert code != 0
    assert "noise_uv_rms" not in values


@pytest.mark.parametrize("window", [-WINDOW, 10e-12, 5e-9])
def test_window_out_of_range_fails(tmp_path, window):
    record(tmp_path, par=parameters(window=window))
    code, values = figures(tmp_path)
    assert code != 0
    assert "noise_uv_rms" not in values


def test_band_beyond_sweep_fails(tmp_path):
    short = "\n".join(spectrum().splitlines()[:100]) + "\n"
    record(tmp_path, dat=short)
    code, _ = figures(tmp_path)
    assert code != 0


@pytest.mark.parametrize("damage", ["missing_par", "missing_dat", "empty_dat", "garbled_row", "no_header",
                                    "missing_name", "negative_density", "decreasing"])
def test_bad_input_fails(tmp_path, damage):
    record(tmp_path)
    rows = spectrum().splitlines()
    if damage == "missing_par":
        (tmp_path / "noise.par").unlink()
    elif damage == "missing_dat":
        (tmp_path / "noise.dat").unlink()
    elif damage == "empty_dat":
        (tmp_path / "noise.dat").write_text("")
    elif damage == "garbled_row":
        rows[50] = " 3.16e+05 nan?"
        (tmp_path / "noise.dat").write_text("\n".join(rows) + "\n")
    elif damage == "no_header":
        (tmp_path / "noise.dat").write_text("\n".join(rows[1:]) + "\n")
    elif damage == "missing_name":
        text = parameters().replace("held_current", "held")
        (tmp_path / "noise.par").write_text(text)
    elif damage == "negative_density":
        rows[60] = rows[60].split()[0] + " -6.5e-09"
        (tmp_path / "noise.dat").write_text("\n".join(rows) + "\n")
    elif damage == "decreasing":
        rows[30], rows[31] = rows[31], rows[30]
        (tmp_path / "noise.dat").write_text("\n".join(rows) + "\n")
    code, values = figures(tmp_path)
    assert code != 0
    assert "noise_uv_rms" not in values
