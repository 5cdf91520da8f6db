# Sizing tables and lookup

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import tables  # noqa: E402

UT = 0.025865  # 27 C


def write_synthetic(folder, kind="nmos", corner="tt", n=1.25, ispec=8e-7, reverse=False):
    """Tables that follow the EKV form exactly, with VA = 10 V x L/um and Cgg/W = 1 nF/m."""
    ut = tables.thermal_voltage(tables.CORNERS[corner][1])
    ic = np.logspace(-3, 2, 60)
    if reverse:
        ic = ic[::-1]
    columns = {name: [] for name in tables.COLUMNS}
    fit = {"l": [], "n": [], "ispec_sq": []}
    for length in (1e-6, 4e-6):
        for vds in (0.2, 0.6):
            columns["l"].append(np.full(ic.size, length))
            columns["vds"].append(np.full(ic.size, vds))
            columns["vgs"].append(0.3 + 2 * n * ut * np.log(np.exp(np.sqrt(ic)) - 1))
            columns["id_sq"].append(ic * ispec)
            columns["gm_id"].append(tables.gm_id_ekv(ic, n, ut))
            columns["va"].append(np.full(ic.size, 10.0 * length / 1e-6 * (1 + vds)))
            columns["cgg_w"].append(np.full(ic.size, 1e-9 * length / 1e-6))
            columns["vth"].append(np.full(ic.size, 0.3))
            columns["vdsat"].append(np.full(ic.size, 0.1))
        fit["l"].append(length)
        fit["n"].append(n)
        fit["ispec_sq"].append(ispec)
    data = {name: np.concatenate(parts) for name, parts in columns.items()}
    tables.write_csv(tables.table_path(kind, corner, folder), tables.COLUMNS, data, "synthetic")
    tables.write_csv(tables.fit_path(kind, corner, folder), tables.FIT_COLUMNS, fit, "synthetic")


# Check the EKV form against hand values (n = 1.3, UT = 25.865 mV)
@pytest.mark.parametrize("ic, expected", [(0.1, 27.24), (1.0, 18.38), (10.0, 8.03)])
def test_gm_id_hand_values(ic, expected):
    value = float(tables.gm_id_ekv(ic, 1.3, UT))
    print(f"IC {ic}: gm/ID {value:.2f} 1/V, hand {expected}")
    assert value == pytest.approx(expected, rel=0.01)


def test_gm_id_inverse():
    for ic in (0.01, 0.3, 1.0, 7.0):
        assert tables.ic_from_gm_id(tables.gm_id_ekv(ic, 1.2, UT), 1.2, UT) == pytest.approx(ic, rel=1e-9)


def test_thermal_voltage():
    assert tables.thermal_voltage(27.0) == pytest.approx(UT, rel=1e-4)


# Interpolate in both orders
@pytest.mark.parametrize("reverse", [False, True])
def test_interpolate_both_orders(reverse):
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 30.0, 20.0])
    if reverse:
        x, y = x[::-1], y[::-1]
    assert tables.interpolate(1.5, x, y) == pytest.approx(20.0)
    assert tables.interpolate(3.0, x, y) == pytest.approx(25.0)


def test_interpolate_refuses_extrapolation():
    with pytest.raises(tables.TableError, match="outside"):
        tables.interpolate(5.0, [1.0, 2.0, 4.0], [1.0, 2.0, 3.0])


# Size from a synthetic table in both orders
@pytest.mark.parametrize("reverse", [False, True])
def test_size_device_synthetic(tmp_path, reverse):
    write_synthetic(tmp_path, reverse=reverse)
    result = tables.size_device("nmos", 1e-6, 0.8e-6, ic=1.0, directory=tmp_path, vds=0.2)
    print(f"W {result['w']:.3g} m, gm/ID {result['gm_id']:.2f} 1/V, VA {result['va']:.3g} V")
    assert result["w"] == pytest.approx(1e-6, rel=1e-3)
    assert result["gm_id"] == pytest.approx(float(tables.gm_id_ekv(1.0, 1.25, UT)), rel=2e-3)
    assert result["va"] == pytest.approx(12.0, rel=1e-6)
    assert result["cgg"] == pytest.approx(1e-15, rel=1e-6)

    # Ask by width and expect the same IC back
    again = tables.size_device("nmos", 1e-6, 0.8e-6, w=0.25e-6, directory=tmp_path, vds=0.2)
    assert again["ic"] == pytest.approx(4.0, rel=1e-6)


def test_interpolate_between_lengths_and_vds(tmp_path):
    write_synthetic(tmp_path)
    result = tables.size_device("nmos", 2e-6, 1e-7, ic=0.5, directory=tmp_path, vds=0.4)
    assert result["va"] == pytest.approx(20.0 * 1.4, rel=1e-6)
    assert result["cgg"] == pytest.approx(2e-9 * result["w"], rel=1e-6)


def test_fit_recovers_slope_and_ispec():
    ut = tables.thermal_voltage(27.0)
    ic = np.logspace(-3, 2, 200)
    n, ispec = tables.extract_fit(tables.gm_id_ekv(ic, 1.3, ut), ic * 5e-7, ut)
    assert n == pytest.approx(1.3, rel=0.01)
    assert ispec == pytest.approx(5e-7, rel=0.05)


# Fail on a missing or garbled table
def test_missing_table(tmp_path):
    with pytest.raises(tables.TableError, match="missing table"):
        tables.DeviceTable("nmos", "tt", tmp_path)


def test_garbled_number(tmp_path):
    write_synthetic(tmp_path)
    path = tables.table_path("nmos", "tt", tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.DeviceTable("nmos", "tt", tmp_path)


def test_garbled_header(tmp_path):
    write_synthetic(tmp_path)
    path = tables.table_path("nmos", "tt", tmp_path)
    path.write_text(path.read_text().replace("gm_id", "gmid"))
    with pytest.raises(tables.TableError, match="garbled"):
        tables.DeviceTable("nmos", "tt", tmp_path)


def test_truncated_row(tmp_path):
    write_synthetic(tmp_path)
    path = tables.fit_path("nmos", "tt", tmp_path)
    path.write_text(path.read_text() + "1e-6,1.2\n")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.DeviceTable("nmos", "tt", tmp_path)


def test_needs_exactly_one_of_ic_and_w(tmp_path):
    write_synthetic(tmp_path)
    with pytest.raises(tables.TableError, match="exactly one"):
        tables.size_device("nmos", 1e-6, 1e-7, ic=1.0, w=1e-6, directory=tmp_path)

