"""Tests of the datasheet plots' readers on small records with known contents"""

import importlib.util
import math
import os
import struct

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

TCQ_HEADER = "slice,edge,overdrive_mv,schematic_ns,model_ns,use\n"
TCQ_ROWS = "1,rise,5,1.25,1.24,check\n1,fall,20,1.10,1.11,fit\n7,rise,2,1.60,1.58,fit\n"
PARAMS = """# comparator clock-to-output
corner 0 tt
rise_a_ns 1 0.9
rise_b_ns 1 0.12
rise_c_mv 1 40
fall_a_ns 1 1.0
fall_b_ns 1 0.15
fall_c_mv 1 30
threshold_mv 1 0.4
"""
TRIM = "slice,code,threshold_mv\n1,+0,0.72\n1,-0,-1.29\n1,+15,31.1\n7,-15,-23.3\n7,+1,1.05\n"
SPECTRUM = "# sndr_db = 18.9\nbin,frequency_mhz,power_dbfs\n0,0.0,-0.5\n1,0.78,-60\n2,1.56,-1.0\n3,2.34,-55\n"
CELLS_EXTRACTED = "* The cells of bench ramp\n* wf_slice1, extracted by Magic\n* wf_slice7, extracted by Magic\n* wf_ladder\n.subckt a\n"
CELLS_SCHEMATIC = "* The cells of bench ramp\n* wf_slice1\n* wf_slice7\n* wf_ladder\n.subckt a\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


# Model bench records

def test_model_tcq_known_rows(tmp_path):
    points = plots.read_model_tcq(write(tmp_path / "model_tcq.csv", TCQ_HEADER + TCQ_ROWS))
    assert len(points) == 3
    assert points[0] == {"slice": 1, "edge": "rise", "use": "check", "overdrive_mv": 5.0,
                         "schematic_ns": 1.25, "model_ns": 1.24}
    assert points[1]["edge"] == "fall" and points[1]["use"] == "fit"
    assert points[2]["slice"] == 7


def test_model_tcq_columns_in_any_order(tmp_path):
    text = "use,model_ns,schematic_ns,overdrive_mv,edge,slice\nfit,1.11,1.10,20,fall,1\n"
    points = plots.read_model_tcq(write(tmp_path / "model_tcq.csv", text))
    assert points[0]["overdrive_mv"] == 20.0 and points[0]["schematic_ns"] == 1.10


@pytest.mark.parametrize("text", [
    "",
    TCQ_HEADER,
    "slice,edge,overdrive_mv,schematic_ns,use\n1,rise,5,1.25,check\n",
    TCQ_HEADER + "1,rise,5,1.25,check\n",
    TCQ_HEADER + "1,rise,five,1.25,1.24,check\n",
    TCQ_HEADER + "1,up,5,1.25,1.24,check\n",
    TCQ_HEADER + "1,rise,5,1.25,1.24,maybe\n",
    TCQ_HEADER + "8,rise,5,1.25,1.24,fit\n",
    TCQ_HEADER + "1,rise,0,1.25,1.24,fit\n",
    TCQ_HEADER + "1,rise,5,nan,1.24,fit\n",
    TCQ_HEADER + "1,rise,5,,1.24,fit\n",
])
def test_model_tcq_bad_input_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_model_tcq(write(tmp_path / "model_tcq.csv", text))


def test_model_tcq_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no file"):
        plots.read_model_tcq(str(tmp_path / "model_tcq.csv"))


def test_model_params_and_curve(tmp_path):
    path = write(tmp_path / "model.params", PARAMS)
    params = plots.read_model_params(path)
    assert params[("threshold_mv", 1)][1] == "0.4"
    assert params[("corner", 0)][1] == "tt"
    rise = plots.tcq_terms(params, 1, "rise", path)
    fall = plots.tcq_terms(params, 1, "fall", path)
    assert rise == [0.9, 0.12, 40.0]
    # At an overdrive equal to c the log term is ln 2
    assert plots.model_tcq(rise, 40) == pytest.approx(0.9 + 0.12 * math.log(2))
    assert plots.model_tcq(fall, 5) == pytest.approx(1.0 + 0.15 * math.log(7))
    assert plots.model_tcq(rise, 1) > plots.model_tcq(rise, 300)


def test_model_params_missing_key_fails(tmp_path):
    path = write(tmp_path / "model.params", PARAMS.replace("fall_c_mv 1 30\n", ""))
    params = plots.read_model_params(path)
    plots.tcq_terms(params, 1, "rise", path)
    with pytest.raises(plots.PlotError, match="fall_c_mv"):
        plots.tcq_terms(params, 1, "fall", path)
    with pytest.raises(plots.PlotError, match="comparator 7"):
        plots.tcq_terms(params, 7, "rise", path)


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "rise_a_ns 1\n",
    "rise_a_ns one 0.9\n",
    "rise_a_ns 1 0.9 ns\n",
    "rise_a_ns 1 0.9\nrise_a_ns 1 0.8\n",
])
def test_model_params_bad_input_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_model_params(write(tmp_path / "model.params", text))


@pytest.mark.parametrize("value", ["0.9x", "nan", "fast"])
def test_model_params_garbled_value_fails(tmp_path, value):
    path = write(tmp_path / "model.params", PARAMS.replace("rise_a_ns 1 0.9", f"rise_a_ns 1 {value}"))
    params = plots.read_model_params(path)
    plots.tcq_terms(params, 1, "fall", path)
    with pytest.raises(plots.PlotError, match="rise_a_ns|line"):
        plots.tcq_terms(params, 1, "rise", path)


def test_model_params_nonpositive_c_fails(tmp_path):
    path = write(tmp_path / "model.params", PARAMS.replace("rise_c_mv 1 40", "rise_c_mv 1 -4"))
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.tcq_terms(plots.read_model_params(path), 1, "rise", path)


# Trim records

def test_trim_known_rows(tmp_path):
    table = plots.read_trim(write(tmp_path / "trim.csv", TRIM))
    assert table[1] == [("+0", 0.72), ("-0", -1.29), ("+15", 31.1)]
    assert table[7] == [("-15", -23.3), ("+1", 1.05)]


def test_code_positions_keep_sign_of_zero():
    assert plots.code_position("+0") == 0.5
    assert plots.code_position("-0") == -0.5
    assert plots.code_position("+15") == 15.5
    assert plots.code_position("-15") == -15.5


def test_trim_takes_the_lead_in_from_below(tmp_path):
    text = "lead,slice,code,threshold_mv\nbelow,1,+0,0.72\nabove,1,+0,0.31\nbelow,1,-0,-1.29\nabove,1,-0,-1.8\n"
    table = plots.read_trim(write(tmp_path / "trim.csv", text))
    assert table == {1: [("+0", 0.72), ("-0", -1.29)]}
    assert plots.read_trim(str(tmp_path / "trim.csv"), lead="above") == {1: [("+0", 0.31), ("-0", -1.8)]}


@pytest.mark.parametrize("text", [
    "",
    "slice,code,threshold_mv\n",
    "slice,code\n1,+0\n",
    TRIM + "1,15,30.0\n",
    TRIM + "1,+16,30.0\n",
    TRIM + "1,+x,30.0\n",
    TRIM + "1,+0,0.9\n",
    TRIM + "1,+3\n",
    TRIM + "1,+3,3.0,extra\n",
    TRIM + "1,+3,3 mV\n",
])
def test_trim_bad_input_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_trim(write(tmp_path / "trim.csv", text))


# Model spectrum

def test_spectrum_known_rows(tmp_path):
    bins, sndr = plots.read_spectrum(write(tmp_path / "model_spectrum.csv", SPECTRUM))
    assert sndr == 18.9
    assert bins[2] == (2, 1.56, -1.0)
    # DC is the largest bin here and must not be taken for the tone
    assert plots.tone_bin(bins) == (2, 1.56, -1.0)


@pytest.mark.parametrize("powers, tone", [((-60, -1.0, -55), 2), ((-1.0, -60, -55), 1), ((-60, -55, -1.0), 3)])
def test_tone_in_any_place(powers, tone):
    bins = [(0, 0.0, -90.0)] + [(index, index * 0.78, power) for index, power in enumerate(powers, start=1)]
    assert plots.tone_bin(bins)[0] == tone


@pytest.mark.parametrize("text", [
    "",
    SPECTRUM.replace("# sndr_db = 18.9\n", ""),
    "# sndr_db = 18.9\n" + SPECTRUM,
    SPECTRUM.replace("18.9", "high"),
    SPECTRUM.replace("power_dbfs", "power"),
    SPECTRUM.replace("2,1.56,-1.0", "2,0.5,-1.0"),
    SPECTRUM.replace("2,1.56,-1.0", "2,1.56"),
    "# sndr_db = 18.9\nbin,frequency_mhz,power_dbfs\n0,0.0,-3.0\n1,0.78,-60\n",
])
def test_spectrum_bad_input_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(write(tmp_path / "model_spectrum.csv", text))


# Run folders

def test_netlist_kind(tmp_path):
    assert plots.netlist_kind(os.path.dirname(write(tmp_path / "a" / "cells.spice", CELLS_EXTRACTED))) == "extracted"
    assert plots.netlist_kind(os.path.dirname(write(tmp_path / "b" / "cells.spice", CELLS_SCHEMATIC))) == "schematic"
    mixed = CELLS_SCHEMATIC.replace("* wf_slice7\n", "* wf_slice7, extracted by Magic\n")
    assert plots.netlist_kind(os.path.dirname(write(tmp_path / "c" / "cells.spice", mixed))) == "schematic and extracted"
    assert plots.joined_kind(["schematic", "extracted"]) == plots.joined_kind(["extracted", "schematic"])


@pytest.mark.parametrize("text", [None, "", "* some other file\n* wf_slice1\n", "* The cells of bench ramp\n* wf_ladder\n"])
def test_netlist_kind_unknown_fails(tmp_path, text):
    if text is not None:
        write(tmp_path / "cells.spice", text)
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(str(tmp_path))


def test_missing_corner_folder_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "tt").mkdir(parents=True)
    assert plots.corner_folder(str(tmp_path), "trim", "tt").endswith(os.path.join("trim", "tt"))
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.corner_folder(str(tmp_path), "trim", "ss_cold")


# Ramp record

RAMP_START = 20e-9
STEP = 0.25e-9
FIRST_EDGE = 22.625e-9
WRONG, UNDECIDED = 50, 70


def ramp_vin(t):
    return 0.5025 + 0.005 * (t - FIRST_EDGE) / 5e-9


def ramp_record(folder):
    """Clock rising through half supply at 2.625 ns + 5 ns k; THERM shows sample k from edge k + 1 + 1 ns."""
    vdd = 1.8
    edges = [FIRST_EDGE + 5e-9 * k for k in range(162)]
    rows = [" time v(clk) v(vin) v(vdd) " + " ".join(f"v(therm{k})" for k in range(1, 8))]
    for index in range(int(860e-9 / STEP) + 1):
        t = index * STEP
        phase = (index - 10) % 20
        clock = vdd if index > 10 and 1 <= phase <= 10 else 0.0
        shown = max((k for k, edge in enumerate(edges) if t >= edge + 5e-9 + 1e-9), default=None)
        bits = [0] * 7
        level = None
        if shown is not None:
            bits = plots.wf.ideal_bits(ramp_vin(edges[shown]))
            if shown == WRONG:
                bits[bits.index(0)] = 1
            if shown == UNDECIDED:
                level = 0.9
        values = [vdd * bit for bit in bits]
        if level is not None:
            values[6] = level
        rows.append(f" {t:.6e} {clock:.4f} {ramp_vin(t):.6f} {vdd} " + " ".join(f"{value:.4f}" for value in values))
    (folder / "ramp.dat").write_text("\n".join(rows) + "\n")
    (folder / "ramp.par").write_text(f"ramp_start {RAMP_START:.4E}\n")
    return edges


def test_ramp_codes_known(tmp_path):
    edges = ramp_record(tmp_path)
    samples = plots.read_ramp(str(tmp_path))
    assert len(samples) == 160
    for k, (vin, code, ideal, decided) in enumerate(samples):
        expected_vin = ramp_vin(edges[k])
        assert vin == pytest.approx(expected_vin, abs=1e-6)
        assert ideal == sum(1 for tap in plots.wf.TAPS if expected_vin > tap)
        assert code == ideal + (1 if k == WRONG else 0)
        assert decided == (k != UNDECIDED)
    assert samples[0][2] == 0 and samples[-1][2] == 7


@pytest.mark.parametrize("damage", ["no_dat", "no_par", "empty_dat", "no_column", "garbled"])
def test_ramp_bad_input_fails(tmp_path, damage):
    ramp_record(tmp_path)
    dat = tmp_path / "ramp.dat"
    if damage == "no_dat":
        dat.unlink()
    elif damage == "no_par":
        (tmp_path / "ramp.par").unlink()
    elif damage == "empty_dat":
        dat.write_text("")
    elif damage == "no_column":
        dat.write_text(dat.read_text().replace("v(therm7)", "v(other)"))
    elif damage == "garbled":
        lines = dat.read_text().splitlines()
        lines[40] = lines[40].rsplit(" ", 1)[0] + " x"
        dat.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_ramp(str(tmp_path))


# Command line

def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "png")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_missing_corner_fails_before_drawing(tmp_path, capsys):
    for corner in ["tt", "ss_cold", "ss_hot"]:
        write(tmp_path / "spec" / "trim" / corner / "trim.csv", TRIM)
        write(tmp_path / "spec" / "trim" / corner / "cells.spice", CELLS_EXTRACTED)
    code = plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "png"), "--only", "trim_transfer"])
    assert code == 1
    assert "no trim run at ff_cold" in capsys.readouterr().err
    assert not (tmp_path / "png" / "trim_transfer.png").exists()


def test_every_missing_record_is_named(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "png")]) == 1
    err = capsys.readouterr().err
    assert "4 of the plots failed" in err
    for name in plots.PLOTS:
        assert f"{name} not drawn" in err


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    return struct.unpack(">II", header[16:24])


def test_draws_every_plot(tmp_path):
    # CI and the plots target install matplotlib; without it this test fails
    run = tmp_path / "run"
    tcq = TCQ_HEADER + "".join(f"1,{edge},{od},{1 + 0.1 * math.log(1 + 40 / od):.4f},1.0,fit\n"
                               for edge in ("rise", "fall") for od in (1, 5, 50, 300))
    for corner in plots.CORNERS:
        folder = run / "spec" / "model" / corner
        write(folder / "model_tcq.csv", tcq)
        write(folder / "model.params", PARAMS)
        write(folder / "cells.spice", CELLS_SCHEMATIC)
        write(run / "spec" / "trim" / corner / "trim.csv", TRIM)
        write(run / "spec" / "trim" / corner / "cells.spice", CELLS_EXTRACTED)
    write(run / "spec" / "model" / "tt" / "model_spectrum.csv", SPECTRUM)
    ramp = run / "spec" / "ramp" / "tt"
    ramp.mkdir(parents=True)
    ramp_record(ramp)
    write(ramp / "cells.spice", CELLS_EXTRACTED)
    out = tmp_path / "png"
    assert plots.main(["--run", str(run), "--out", str(out)]) == 0
    for name in plots.PLOTS:
        assert png_size(out / f"{name}.png") == (640, 420)
