# Datasheet plot readers

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import DataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

EXTRACTED_CORE = """* cells
.subckt core rfin det rep out mir vgb vbn vbp vpr vdd vss
X13 det xdet_gate xdet_rail vss sg13_lv_nmos w=5u l=1u
C1 det vss 1f
.ends core
.subckt bias vbn vbp vgb vref vthr vpr vdd vss
xm1 vbn vbn vss vss sg13_lv_nmos w=1u l=10u
.ends bias
"""
SCHEMATIC_CORE = """.subckt core rfin det rep out mir vgb vbn vbp vpr vdd vss
xdet rfin det vgb vbn vpr hold vdd vss envdet
xrep vss rep vgb vbn vpr hold vdd vss envdet
xpre det rep out mir vbp vdd vss preamp
.ends core
"""


def write_curve(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Wrdata columns

def test_columns_are_taken_by_name():
    print("datasheet: gain curve with chain before preamp")
    curve = plot_datasheet.read_columns(CASES / "gain_curve.txt", ["frequency", "preamp", "chain"])
    assert list(curve["frequency"]) == [1e3, 1e4, 1e5]
    assert list(curve["preamp"]) == [52.0, 51.0, 36.0]
    assert list(curve["chain"]) == [48.0, 47.0, 20.0]


def test_missing_curve_fails(tmp_path):
    print("datasheet: no curve file")
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.read_columns(tmp_path / "gain_curve.txt", ["frequency", "preamp"])


def test_missing_column_fails():
    print("datasheet: curve without the asked column")
    with pytest.raises(DataError, match="no column rejection"):
        plot_datasheet.read_columns(CASES / "gain_curve.txt", ["frequency", "rejection"])


@pytest.mark.parametrize("body", [
    " 1.0e+03  4.8e+01  5.2e+01 \n 1.0e+04  garbled  5.1e+01 \n",
    " 1.0e+03  4.8e+01  5.2e+01 \n 1.0e+04  4.7e+01 \n",
    " 1.0e+03  4.8e+01  5.2e+01 \n 1.0e+04  nan  5.1e+01 \n",
    " 1.0e+03  4.8e+01  5.2e+01 \n",
])
def test_garbled_curve_fails(tmp_path, body):
    print("datasheet: garbled, short or ragged curve")
    path = tmp_path / "gain_curve.txt"
    path.write_text(" frequency chain preamp\n" + body)
    with pytest.raises(DataError):
        plot_datasheet.read_columns(path, ["frequency", "preamp", "chain"])


# Signoff values

def test_samples_come_in_sample_order():
    print("datasheet: offset samples 1, 2 and 10 at tt")
    values = plot_datasheet.read_values(CASES / "values.csv")
    assert plot_datasheet.samples(values, "offset", "tt") == [0.42, -0.93, 1.75]
    assert plot_datasheet.samples(values, "offset", "slow") == [0.61]
    assert values["noise"] == {"tt": 32.96, "slow temp=70": 33.5}


def test_row_without_samples_fails():
    print("datasheet: a row with no samples at a corner")
    values = plot_datasheet.read_values(CASES / "values.csv")
    with pytest.raises(DataError, match="no mismatch sample"):
        plot_datasheet.samples(values, "offset", "fast")
    with pytest.raises(DataError, match="no mismatch sample"):
        plot_datasheet.samples(values, "noise", "tt")
    with pytest.raises(DataError, match="no row"):
        plot_datasheet.samples(values, "psrr", "tt")


def test_missing_values_fail(tmp_path):
    print("datasheet: no values file")
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value\noffset,tt sample 1,0.4x\n",
    "row,place,value\noffset,tt sample 1,0.4\n",
    "row,where,value\noffset,,0.4\n",
    "row,where,value\noffset,tt sample 1,inf\n",
    "row,where,value\n",
])
def test_garbled_values_fail(tmp_path, text):
    print("datasheet: garbled values file")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DataError):
        plot_datasheet.read_values(path)


# Bit error rate sweep

def test_sweep_is_sorted_by_power_at_each_corner():
    print("datasheet: ber sweep written out of order")
    sweep = plot_datasheet.read_ber(CASES / "ber_sweep.csv")
    assert sorted(sweep) == ["fast", "tt"]
    power, ber, bits = sweep["tt"]
    assert list(power) == [-54, -52, -50, -48]
    assert list(ber) == [3.2e-3, 4.5e-4, 5e-5, 0]
    assert list(bits) == [20000] * 4
    power, ber, _ = sweep["fast"]
    assert list(power) == [-52, -50]
    assert list(ber) == [1.9e-3, 2.5e-4]


def test_zero_errors_are_drawn_at_one_over_bits():
    print("datasheet: no error in 20000 bits")
    marks, counted = plot_datasheet.ber_marks(np.array([2e-4, 0.0]), np.array([20000, 20000]))
    assert list(counted) == [True, False]
    assert marks[0] == 2e-4
    assert marks[1] == pytest.approx(5e-5)


def test_missing_sweep_fails(tmp_path):
    print("datasheet: no ber sweep")
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.read_ber(tmp_path / "ber_sweep.csv")


@pytest.mark.parametrize("text", [
    "prf_dbm,corner,ber\n-50,tt,1e-4\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1e-4x,20000\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1.5,20000\n",
    "prf_dbm,corner,ber,bits\n-50,tt,-1e-4,20000\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1e-4,0\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1e-4,2000.5\n",
    "prf_dbm,corner,ber,bits\n-50,,1e-4,20000\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1e-4,20000\n-50,tt,2e-4,20000\n",
    "prf_dbm,corner,ber,bits\n-50,tt,1e-4\n",
    "prf_dbm,corner,ber,bits\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    print("datasheet: garbled ber sweep")
    path = tmp_path / "ber_sweep.csv"
    path.write_text(text)
    with pytest.raises(DataError):
        plot_datasheet.read_ber(path)


# Run folders

def test_sample_runs_come_in_sample_order(tmp_path):
    print("datasheet: psrr runs 1, 2 and 10 at tt")
    for name in ["tt_sample_10", "tt_sample_2", "tt_sample_1", "slow_sample_3", "tt"]:
        (tmp_path / "psrr" / name).mkdir(parents=True)
    runs = plot_datasheet.sample_runs(tmp_path, "psrr", "tt")
    assert [run.name for run in runs] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    with pytest.raises(DataError, match="no mismatch run"):
        plot_datasheet.sample_runs(tmp_path, "psrr", "fast")


def test_missing_nominal_run_fails(tmp_path):
    print("datasheet: no run at fast")
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    assert plot_datasheet.nominal_run(tmp_path, "noise", "tt") == tmp_path / "noise" / "tt"
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.nominal_run(tmp_path, "noise", "fast")


def test_view_comes_from_the_core(tmp_path):
    print("datasheet: extracted and schematic core")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "cells.spice").write_text(EXTRACTED_CORE)
    (tmp_path / "schematic").mkdir()
    (tmp_path / "schematic" / "cells.spice").write_text(EXTRACTED_CORE.split(".subckt core")[0] + SCHEMATIC_CORE)
    assert plot_datasheet.view_of(tmp_path / "extracted") == "extracted"
    assert plot_datasheet.view_of(tmp_path / "schematic") == "schematic"


def test_run_without_core_fails(tmp_path):
    print("datasheet: cells without a core")
    (tmp_path / "cells.spice").write_text(".subckt bias vbn vdd vss\n.ends bias\n")
    with pytest.raises(DataError, match="no core"):
        plot_datasheet.view_of(tmp_path)
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.view_of(tmp_path / "none")


# Whole script

def make_runs(spec, samples=3):
    frequency = np.logspace(1, 7, 25)
    for corner in plot_datasheet.CORNERS:
        for bench in ("noise", "preamp"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED_CORE)
        write_curve(spec / "preamp" / corner / "gain_curve.txt", ["frequency", "preamp", "chain"],
                    [(f, 50 / (1 + f / 1e5), 48 / (1 + f / 1e5)) for f in frequency])
        write_curve(spec / "noise" / corner / "noise_input.txt", ["frequency", "referred", "gain"],
                    [(f, 1e-7, 50.0) for f in np.linspace(1e3, 1e5, 11)])
        write_curve(spec / "noise" / corner / "noise_slicer.txt", ["frequency", "onoise_spectrum"],
                    [(f, 5e-6 / (1 + f / 1e5)) for f in frequency])
        for sample in range(1, samples + 1):
            folder = spec / "psrr" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            write_curve(folder / "psrr_curve.txt", ["frequency", "rejection", "signal", "supply_gain"],
                        [(f, 70 - 10 * np.log10(f / 1e4), 50.0, 0.01) for f in np.logspace(4, 5.3, 5)])
    rows = ["row,where,value,unit,netlist"]
    rows += [f"offset,{corner} sample {sample},{0.3 * sample},mV,schematic"
             for corner in plot_datasheet.CORNERS for sample in range(1, samples + 1)]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


def test_script_draws_small_plots(tmp_path):
    print("datasheet: every plot from a small run tree")
    make_runs(tmp_path / "spec")
    plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--ber", str(CASES / "ber_sweep.csv"),
                         "--out", str(tmp_path / "doc")])
    for name in ["gain.png", "noise.png", "psrr.png", "offset_spread.png", "ber.png"]:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 5_000 < size < 80_000, name


def test_script_fails_on_a_missing_curve(tmp_path):
    print("datasheet: a run tree without the slicer density at slow")
    make_runs(tmp_path / "spec")
    (tmp_path / "spec" / "noise" / "slow" / "noise_slicer.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    assert "noise_slicer.txt is missing" in str(stop.value.code)


def test_script_fails_on_mixed_views(tmp_path):
    print("datasheet: a run tree with a schematic core at fast")
    make_runs(tmp_path / "spec")
    (tmp_path / "spec" / "noise" / "fast" / "cells.spice").write_text(SCHEMATIC_CORE)
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    assert "mixes views" in str(stop.value.code)


def test_script_fails_on_a_garbled_sweep(tmp_path):
    print("datasheet: a ber sweep without its bits column")
    make_runs(tmp_path / "spec")
    sweep = tmp_path / "ber.csv"
    shutil.copy(CASES / "ber_sweep.csv", sweep)
    sweep.write_text(sweep.read_text().replace(",bits", ",count"))
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--ber", str(sweep), "--out", str(tmp_path / "doc")])
    assert "no columns" in str(stop.value.code)


def test_gain_is_in_decibels_of_amplitude():
    print("datasheet: gains of 10 and 50")
    assert plot_datasheet.decibels(np.array([10.0, 50.0])) == pytest.approx([20.0, 33.9794], abs=1e-4)


def test_script_fails_on_a_lost_sample(tmp_path):
    print("datasheet: offset without its third sample at slow")
    make_runs(tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("offset,slow sample 3,")) + "\n")
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    assert "unequal numbers of samples" in str(stop.value.code)


def test_script_fails_on_a_lost_psrr_run(tmp_path):
    print("datasheet: psrr without its second run at fast")
    make_runs(tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "psrr" / "fast_sample_2")
    with pytest.raises(SystemExit) as stop:
        plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    assert "differ in their number of samples" in str(stop.value.code)


def test_ber_sweep_skips_comments_failures_and_shifts(tmp_path):
    path = tmp_path / "ber_sweep.csv"
    path.write_text("# Written by scripts/ber_sweep.py\n"
                    "corner,prf_dbm,ripple_mv,tshift_mv,errors,bits,ber,noise_ratio,status\n"
                    "tt,-50,10,0,0,20000,0,0.95,ran\n"
                    "tt,-54,10,0,9000,20000,0.45,0.95,ran\n"
                    "tt,-50,10,1.86,3,20000,0.00015,0.95,ran\n"
                    "tt,-58,,,,,,,failed: dout has no rising edge\n")
    sweep = plot_datasheet.read_ber(path)
    power, ber, bits = sweep["tt"]
    assert list(power) == [-54, -50]
    assert list(ber) == [0.45, 0]
