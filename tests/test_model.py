"""Model bench measurements and the compiled model"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model
import modelparams as mp
from eyemeasure import BIT_TIME, MeasureError, prbs9

PARAMS = {
    "gmatch": 5.97, "kdet": 6.17, "tau_rise": 130e-9, "tau_fall": 130e-9, "a1": 52.8, "f1": 96e3,
    "share": 0.99, "psr": 0.0018, "vdd0": 1.2, "cc": 1.84, "cin": 0.05, "t": 10.6e-3, "i0": 1.99,
    "vt": 0.026, "ioff": 0.058, "i0n": 1.98, "vtn": 0.026, "ioffn": 0.061, "nstrongp": 12, "nstrongn": 10,
    "ileakp": 1.77, "ileakn": 1.84, "dleakp": -1.34, "dleakn": 0.77, "wleakp": 0.10, "wleakn": 0.05,
    "a2": 109.3, "f2": 136e3, "vth": 0.0, "hyst": 0.045, "loop": 20.0, "tau_cmp": 77e-9, "x0": 0.0,
    "lhi": 0.2, "llo": 0.12, "qhi": 3.7, "qlo": 3.3, "khi": 0.48, "klo": 0.52, "cunit": 0.6e-3,
}
QUIET = dict(ileakp=0, ileakn=0, dleakp=0, dleakn=0, ioff=0, ioffn=0)


# Gain comparison

def test_worst_difference_both_orders():
    first = [100.0, 1000.0, 50.0]
    second = [100.0, 500.0, 55.0]
    assert model.worst_difference_db(first, second) == pytest.approx(20 * math.log10(2))
    assert model.worst_difference_db(second, first) == pytest.approx(20 * math.log10(2))


def test_worst_difference_last_point():
    assert model.worst_difference_db([10.0, 10.0, 10.0], [10.0, 11.0, 5.0]) == pytest.approx(20 * math.log10(2))
    assert model.worst_difference_db([10.0, 11.0, 5.0], [10.0, 10.0, 10.0]) == pytest.approx(20 * math.log10(2))


def test_worst_difference_broken_gain_fails():
    with pytest.raises(MeasureError):
        model.worst_difference_db([10.0, 0.0], [10.0, 10.0])
    with pytest.raises(MeasureError):
        model.worst_difference_db([10.0, float("nan")], [10.0, 10.0])
    with pytest.raises(MeasureError):
        model.worst_difference_db([10.0], [10.0, 10.0])


# Chain sweep

def test_before_flip_stops_at_the_comparator():
    sweep = np.arange(0.010, -0.002, -0.0005)
    stage = -100 * (sweep - 0.001)
    stage[sweep < 0.0] = -0.25
    kept, values, end = model.before_flip(sweep, stage)
    assert np.all(np.diff(kept) > 0)
    assert kept[0] == pytest.approx(sweep[end - 1])
    assert mp.crossing(kept, values) == pytest.approx(0.001)
    assert values[0] > model.FLIP_GUARD


def test_next_stop_short_of_the_trip():
    sweep = np.array([0.0010, 0.0011, 0.0012])
    stage = -100 * (sweep - 0.0005)
    stop = model.next_stop(sweep, stage, 0.002)
    assert stop == pytest.approx(0.0005 - model.NEAR_END)


def test_next_stop_from_saturation():
    sweep = np.array([0.0100, 0.0101])
    stage = np.array([-0.2, -0.2001])
    assert model.next_stop(sweep, stage, 0.002) == pytest.approx(0.0100 - model.SATURATED_STEP)


def test_before_flip_upward_sweep_fails():
    with pytest.raises(MeasureError):
        model.before_flip(np.arange(0, 0.01, 0.001), np.zeros(10))


# Data pattern and levels

def test_level_pattern_follows_bits():
    bits = [0, 1, 1, 0, 1, 0]
    text = model.level_pattern(bits, 20e-6)
    numbers = [float(value) for value in text.split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) >= 0)
    middles = 20e-6 + (np.arange(len(bits)) + 0.5) * BIT_TIME
    read = np.interp(middles, times, values)
    assert list(read) == [model.MARK_DBM if bit else model.SPACE_DBM for bit in bits]


def slicer_wave(space, mark, delay, bits, start):
    time = np.arange(0, start + len(bits) * BIT_TIME + 20e-6, 0.1e-6)
    index = np.floor((time - start - delay) / BIT_TIME).astype(int)
    inside = (index >= 0) & (index < len(bits))
    state = np.zeros_like(time)
    state[inside] = np.array(bits)[index[inside]]
    slicer = np.where(state > 0, mark, space)
    return time, slicer, 1.2 * state, np.full_like(time, 1.2)


def test_read_levels_known():
    bits = prbs9(120)
    time, slicer, output, supply = slicer_wave(-24.7, 21.5, 2.4e-6, bits, 20e-6)
    space, mark, delay = model.read_levels(time, slicer, output, supply, bits, 20e-6, 20, 120)
    assert space == pytest.approx(-24.7)
    assert mark == pytest.approx(21.5)
    assert delay == pytest.approx(2.4e-6, abs=0.1e-6)


def test_read_levels_swapped_sign_fails():
    bits = prbs9(120)
    time, slicer, output, supply = slicer_wave(21.5, -24.7, 2.4e-6, bits, 20e-6)
    with pytest.raises(MeasureError):
        model.read_levels(time, slicer, output, supply, bits, 20e-6, 20, 120)


def test_read_levels_silent_output_fails():
    bits = prbs9(120)
    time, slicer, output, supply = slicer_wave(-24.7, 21.5, 2.4e-6, bits, 20e-6)
    with pytest.raises(MeasureError):
        model.read_levels(time, slicer, np.zeros_like(output), supply, bits, 20e-6, 20, 120)


# Model card

def test_model_lines_maps_force():
    lines = mp.model_lines(PARAMS, force=0, tshift=-0.002)
    assert "forced=0" in lines and "tshift=-0.002" in lines
    assert re.search(r"(?m)^xmodel level noise vdd det slicer comp dout xmodel_wrap$", lines)


def test_model_lines_unknown_parameter_fails():
    with pytest.raises(MeasureError):
        mp.model_lines(PARAMS, threshold=0.01)


def test_model_lines_bad_name_or_value_fails():
    with pytest.raises(MeasureError):
        mp.model_lines(PARAMS, name="nmodel")
    with pytest.raises(MeasureError):
        mp.model_lines(PARAMS, tshift=float("nan"))
    with pytest.raises(MeasureError):
        mp.model_lines(PARAMS, nodes="level noise vdd det")


# Compiled model in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return mp.compile_model(tmp_path_factory.mktemp("osdi"))


def run_model(osdi, folder, body, **overrides):
    return model.run_model(osdi, PARAMS, body, "check.sp", folder, **overrides)


def test_model_rest_sits_at_threshold(osdi, tmp_path):
    body = "op\nlet slicer_mv = 1000*v(slicer)\nlet det_uv = 1e6*v(det)\nprint slicer_mv det_uv"
    values = run_model(osdi, tmp_path, body, force=0, tshift=-0.002, **QUIET)
    assert values["slicer_mv"] == pytest.approx(-8.6, abs=1e-3)
    assert abs(values["det_uv"]) < 1e-3


def test_model_gain_at_50k(osdi, tmp_path):
    body = "ac lin 1 50k 50k\nlet gain = mag(v(comp)/v(det))\nprint gain"
    values = run_model(osdi, tmp_path, body, force=0, tshift=-PARAMS["t"], **QUIET)
    frequency = 50e3
    expected = (PARAMS["a1"] / abs(1 + 1j * frequency / PARAMS["f1"]) * PARAMS["cc"] / (PARAMS["cc"] + PARAMS["cin"])
                * PARAMS["a2"] / abs(1 + 1j * frequency / PARAMS["f2"]))
    assert values["gain"] == pytest.approx(expected, rel=0.01)


def test_model_step_follows_power(osdi, tmp_path):
    body = "op\nlet det_mv = 1000*v(det)\nprint det_mv"
    values = run_model(osdi, tmp_path, body, level="dc -50")
    step = PARAMS["kdet"] * (PARAMS["gmatch"] * 1e3 * math.sqrt(8 * 50 * 1e-8)) ** 2 * 1e-3
    assert values["det_mv"] == pytest.approx(step, rel=1e-3)
    values = run_model(osdi, tmp_path, body, level="dc -53")
    assert values["det_mv"] == pytest.approx(step / 10 ** 0.3, rel=1e-3)


def test_model_comparator_trips(osdi, tmp_path):
    # Open space paths pass a slow ramp at the input through to the comparator
    body = "\n".join([
        "tran 0.2u 4m 0 0.2u", "let stage = v(comp)", "let output = v(dout)",
        "meas tran t_rise when output=0.6 rise=1", "meas tran t_fall when output=0.6 fall=1",
        "meas tran rise_v find stage at=t_rise",
        "meas tran fall_v find stage at=t_fall", "let trip_rise_mv = 1000*rise_v",
        "let trip_fall_mv = 1000*fall_v", "print trip_rise_mv trip_fall_mv"])
    values = run_model(osdi, tmp_path, body, force=1, tshift=-PARAMS["t"],
                       noise="pwl(0 -1m 2m 1m 4m -1m)")
    assert values["trip_rise_mv"] == pytest.approx(22.5, abs=1.5)
    assert values["trip_fall_mv"] == pytest.approx(-22.5, abs=1.5)


def test_model_deck_error_fails(osdi, tmp_path):
    with pytest.raises(MeasureError):
        run_model(osdi, tmp_path, "op\nprint v(nothing)")
