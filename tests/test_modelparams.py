"""Block-run fits of the front-end model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import modelparams as mp
from eyemeasure import MeasureError

SHAPE = {"x0": 0.3e-3, "lhi": 0.2, "llo": 0.12, "qhi": 3.6, "qlo": 3.3, "khi": 0.48, "klo": 0.52}


# Unit I-V

def unit_current(voltage, level, slope, leak, offset=0.0):
    return level * (np.exp((voltage + offset) / slope) - math.exp(offset / slope)) + leak


def test_unit_fit_known_exponential():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    level, slope, leak, worst = mp.unit_fit(voltage, unit_current(voltage, 2.0, 0.026, 0.06))
    assert level == pytest.approx(2.0, rel=1e-3)
    assert slope == pytest.approx(0.026, rel=1e-3)
    assert leak == pytest.approx(0.06, abs=1e-3)
    assert worst < 1e-3


def test_unit_fit_against_shifted_return():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    current = unit_current(voltage, 2.0, 0.026, 0.0, offset=0.0106)
    level, slope, _, _ = mp.unit_fit(voltage, current, 0.0106)
    assert level == pytest.approx(2.0, rel=1e-3)
    assert slope == pytest.approx(0.026, rel=1e-3)


def test_unit_fit_tells_double_current():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    level, _, _, _ = mp.unit_fit(voltage, unit_current(voltage, 4.0, 0.026, 0.0))
    assert level == pytest.approx(4.0, rel=1e-3)


def test_unit_fit_with_leakage_out_of_the_unit():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    level, slope, leak, _ = mp.unit_fit(voltage, unit_current(voltage, 3.0, 0.029, -1.34))
    assert level == pytest.approx(3.0, rel=1e-3)
    assert leak == pytest.approx(-1.34, rel=1e-3)


def test_unit_fit_swapped_sign_fails():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    with pytest.raises(MeasureError):
        mp.unit_fit(voltage, -unit_current(voltage, 2.0, 0.026, 0.0))


def test_unit_fit_short_sweep_fails():
    voltage = np.arange(-0.01, 0.0101, 0.002)
    with pytest.raises(MeasureError):
        mp.unit_fit(voltage, unit_current(voltage, 2.0, 0.026, 0.0))


def test_unit_fit_garbled_fails():
    voltage = np.arange(-0.06, 0.0601, 0.002)
    current = unit_current(voltage, 2.0, 0.026, 0.0)
    current[5] = np.nan
    with pytest.raises(MeasureError):
        mp.unit_fit(voltage, current)


# Detector settling

def test_settle_fit_known_step():
    starts = np.arange(43) * mp.WINDOW
    means = 0.9 * mp.window_means(130e-9, starts, mp.WINDOW, 15e-9)
    level, tau, edge = mp.settle_fit(starts, means, mp.WINDOW)
    assert level == pytest.approx(0.9, rel=1e-3)
    assert tau == pytest.approx(130e-9, rel=1e-3)
    assert edge == pytest.approx(15e-9, abs=1e-10)


def test_settle_fit_tells_double_tau():
    starts = np.arange(43) * mp.WINDOW
    means = 0.9 * mp.window_means(65e-9, starts, mp.WINDOW, 15e-9)
    assert mp.settle_fit(starts, means, mp.WINDOW)[1] == pytest.approx(65e-9, rel=1e-3)


def test_settle_fit_known_level():
    starts = np.arange(19) * mp.WINDOW
    means = 0.9 * mp.window_means(130e-9, starts, mp.WINDOW, 15e-9)
    level, tau, _ = mp.settle_fit(starts, means, mp.WINDOW, 0.9)
    assert level == 0.9
    assert tau == pytest.approx(130e-9, rel=1e-3)


def test_settle_fit_unsettled_fails():
    starts = np.arange(19) * mp.WINDOW
    means = mp.window_means(2e-6, starts, mp.WINDOW, 15e-9)
    with pytest.raises(MeasureError):
        mp.settle_fit(starts, means, mp.WINDOW)


def test_settle_fit_falling_fails():
    starts = np.arange(43) * mp.WINDOW
    with pytest.raises(MeasureError):
        mp.settle_fit(starts, -mp.window_means(130e-9, starts, mp.WINDOW, 15e-9), mp.WINDOW)


def test_settle_fit_missing_fails():
    with pytest.raises(MeasureError):
        mp.settle_fit([0, 1e-8], [0.5, 1.0], mp.WINDOW)


# Preamplifier

def preamp_response(frequency, gain, pole, loop):
    high = 1j * frequency / loop
    return gain * high / (1 + high) / (1 + 1j * frequency / pole)


def test_preamp_fit_known():
    frequency = np.logspace(3, np.log10(120e3), 22)
    gain, pole, loop = mp.preamp_fit(frequency, preamp_response(frequency, 48.8, 127e3, 370.0))
    assert gain == pytest.approx(48.8, rel=1e-6)
    assert pole == pytest.approx(127e3, rel=1e-6)
    assert loop == pytest.approx(370.0, rel=1e-6)


def test_preamp_fit_slow_loop():
    frequency = np.logspace(3, np.log10(120e3), 22)
    gain, pole, loop = mp.preamp_fit(frequency, preamp_response(frequency, 52.8, 96e3, 16.0))
    assert gain == pytest.approx(52.8, rel=1e-4)
    assert pole == pytest.approx(96e3, rel=1e-4)


def test_preamp_fit_high_pass_fails():
    frequency = np.logspace(3, np.log10(120e3), 22)
    with pytest.raises(MeasureError):
        mp.preamp_fit(frequency, 52.0 / (1 - 1j * 95e3 / frequency))


def test_preamp_fit_garbled_fails():
    frequency = np.logspace(3, np.log10(120e3), 22)
    response = preamp_response(frequency, 52.8, 96e3, 16.0)
    response[3] = np.nan
    with pytest.raises(MeasureError):
        mp.preamp_fit(frequency, response)


# Gainstage

def test_stage_shape_slope_and_sign():
    small = 1e-6
    assert float(mp.stage_shape(small, SHAPE)) == pytest.approx(small, rel=1e-3)
    assert float(mp.stage_shape(-0.5, SHAPE)) < 0 < float(mp.stage_shape(0.5, SHAPE))


def test_stage_inverse_round_trip():
    for level in (-0.1, -0.02, 0.0225, 0.15):
        assert float(mp.stage_shape(mp.stage_inverse(level, SHAPE), SHAPE)) == pytest.approx(level, abs=1e-9)


def test_stage_inverse_beyond_range_fails():
    with pytest.raises(MeasureError):
        mp.stage_inverse(50.0, SHAPE)


def test_stage_fit_known_transfer():
    slicer = np.arange(-0.03, 0.03, 5e-5)
    stage = mp.stage_shape(110 * (slicer - SHAPE["x0"]), SHAPE)
    shape, worst = mp.stage_fit(slicer, stage, 110)
    assert shape["x0"] == pytest.approx(SHAPE["x0"], abs=1e-6)
    assert worst < 1e-3


def test_stage_fit_without_crossing_fails():
    slicer = np.arange(-0.03, 0.03, 5e-5)
    with pytest.raises(MeasureError):
        mp.stage_fit(slicer, np.full_like(slicer, -0.2), 110)


def test_corner_frequency_known():
    frequency = np.logspace(2, 7, 51)
    magnitude = 100 / np.abs(1 + 1j * frequency / 136e3)
    assert mp.corner_frequency(frequency, magnitude) == pytest.approx(136e3, rel=0.02)


def test_corner_frequency_flat_fails():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(MeasureError):
        mp.corner_frequency(frequency, np.full_like(frequency, 100.0))


# Threshold at the slicer

def params_for_threshold(vth=0.0):
    shape = {"x0": 0.0, "lhi": 0.2, "llo": 0.2, "qhi": 3.0, "qlo": 3.0, "khi": 0.5, "klo": 0.5}
    return dict(shape, t=10.6e-3, a2=110.0, vth=vth, hyst=0.045)


def test_threshold_is_t_for_centred_trips():
    assert mp.slicer_threshold(params_for_threshold()) == pytest.approx(10.6e-3, abs=1e-9)


def test_threshold_follows_gainstage_offset():
    params = params_for_threshold()
    params["x0"] = -2e-3
    assert mp.slicer_threshold(params) == pytest.approx(8.6e-3, abs=1e-9)


def test_threshold_follows_comparator_trip():
    high = mp.slicer_threshold(params_for_threshold(vth=0.01))
    assert 10.6e-3 + 0.5 * 0.01 / 110 < high < 10.6e-3 + 2 * 0.01 / 110


# Comparator

def comparator_wave(trip_rise, trip_fall, delay):
    points = mp.comparator_ramp(0.08, 600e-6, 0.1, 20e-6, 50e-6)
    time = np.arange(0, points[-1][0], 2e-8)
    drive = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    output = np.zeros_like(time)
    state = 0.0
    for index, value in enumerate(drive):
        if state == 0 and value > trip_rise:
            state = 1.2
        elif state > 0 and value < trip_fall:
            state = 0.0
        output[index] = state
    shift = int(round(delay / 2e-8))
    output = np.concatenate([np.zeros(shift), output[:-shift]])
    return time, drive, output, np.full_like(time, 1.2), points


def test_comparator_figures_known():
    time, drive, output, supply, points = comparator_wave(0.0225, -0.0215, 0.2e-6)
    rise, fall, up, down = mp.comparator_figures(time, drive, output, supply, points)
    assert rise == pytest.approx(0.0225, abs=1e-4)
    assert fall == pytest.approx(-0.0215, abs=1e-4)
    assert up == pytest.approx(0.2e-6, abs=3e-8)
    assert down == pytest.approx(0.2e-6, abs=3e-8)


def test_comparator_figures_silent_output_fails():
    time, drive, output, supply, points = comparator_wave(0.0225, -0.0215, 0.2e-6)
    with pytest.raises(MeasureError):
        mp.comparator_figures(time, drive, np.zeros_like(output), supply, points)


def test_decision_delay_scales_with_tau():
    assert mp.decision_delay(0.045, 0.1, tau=2.0) == pytest.approx(2 * mp.decision_delay(0.045, 0.1), rel=1e-3)


def test_decision_delay_large_step():
    # With the input far past the trip the state follows tau dy/dt = 1 - y from its low level
    fold = math.sqrt(1 - 1 / mp.LOOP)
    low = -fold
    state = -1.0
    gain = mp.LOOP / (0.5 * 0.045 / (fold - math.atanh(fold) / mp.LOOP))
    feedback = mp.LOOP / gain
    for _ in range(200):
        state = math.tanh(gain * (-100 + feedback * state))
    assert state < low
    assert mp.decision_delay(0.045, 100.0) == pytest.approx(math.log(1 - state), rel=1e-3)


# Gainstage leakage

def test_leak_fit_known():
    slicer = np.arange(-0.03, 0.03, 5e-5)
    leak = 1.78 - 1.3 * np.tanh(slicer / 0.1)
    base, swing, width, worst = mp.leak_fit(slicer, leak)
    assert base == pytest.approx(1.78, rel=1e-4)
    assert swing == pytest.approx(-1.3, rel=1e-3)
    assert width == pytest.approx(0.1, rel=1e-3)
    assert worst < 1e-6


def test_leak_fit_sign_of_swing():
    slicer = np.arange(-0.03, 0.03, 5e-5)
    _, swing, _, _ = mp.leak_fit(slicer, 1.84 + 0.77 * np.tanh(slicer / 0.05))
    assert swing == pytest.approx(0.77, rel=1e-3)


def test_leak_fit_garbled_fails():
    slicer = np.arange(-0.03, 0.03, 5e-5)
    leak = 1.78 + 0 * slicer
    leak[7] = np.inf
    with pytest.raises(MeasureError):
        mp.leak_fit(slicer, leak)


# Raw files and guesses

RAW = """Title: * chain
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(xdut.outn)\tvoltage
\t2\ti(vsup)\tcurrent
\t3\tv(n.xdut.x1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t2.0e-3
\t0.430
\t-1e-6
\t0.1

 1\t1.0e-3
\t0.429
\t-1e-6
\t0.1

 2\t0.0
\t0.428
\t-1e-6
\t0.1
"""


def test_read_raw_and_guesses(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    vectors = mp.read_raw(path)
    assert list(vectors["v(xdut.outn)"]) == [0.430, 0.429, 0.428]
    text = mp.solution_guesses(vectors, "v(v-sweep)", 0.5e-3)
    assert text.strip() == ".nodeset v(xdut.outn)=0.4285"


def test_read_raw_short_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW.rsplit(" 2\t", 1)[0])
    with pytest.raises(MeasureError):
        mp.read_raw(path)


def test_read_raw_garbled_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW.replace("0.429", "0.4x9"))
    with pytest.raises(MeasureError):
        mp.read_raw(path)


def test_guesses_without_sweep_fails():
    with pytest.raises(MeasureError):
        mp.solution_guesses({"v(xdut.outn)": np.zeros(3)}, "v(v-sweep)", 0.0)


# Sweeps and ngspice output

def test_crossing_rising_and_falling():
    sweep = np.linspace(-1, 1, 21)
    assert mp.crossing(sweep, 3 * (sweep - 0.33)) == pytest.approx(0.33)
    assert mp.crossing(sweep, -3 * (sweep - 0.33)) == pytest.approx(0.33)


def test_crossing_none_or_two_fails():
    sweep = np.linspace(-1, 1, 21)
    with pytest.raises(MeasureError):
        mp.crossing(sweep, sweep + 5)
    with pytest.raises(MeasureError):
        mp.crossing(sweep, sweep ** 2 - 0.25)


def test_crossing_garbled_fails():
    sweep = np.linspace(-1, 1, 21)
    values = sweep.copy()
    values[4] = np.nan
    with pytest.raises(MeasureError):
        mp.crossing(sweep, values)


def test_figures_skip_garbled_values():
    values = mp.figures("step_mv = 0.85\ngate_mv = -\nnoise = 1e-3 V\nt_mv = 1.06e+01\n")
    assert values == {"step_mv": 0.85, "t_mv": 10.6}


def test_need_missing_fails():
    with pytest.raises(MeasureError):
        mp.need({"step_mv": 0.85}, ["step_mv", "gate_mv"], "deck")


def test_need_nan_fails():
    with pytest.raises(MeasureError):
        mp.need({"step_mv": float("nan")}, ["step_mv"], "deck")


def test_ngspice_failures():
    assert mp.ngspice_failed("Error: no such vector stage\n")
    assert mp.ngspice_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert mp.ngspice_failed("Note: Transient op started\n")
    assert not mp.ngspice_failed("Note: Transient op started\n", fallback=True)
    assert not mp.ngspice_failed("No. of Data Rows : 201\nt_mv = 10.6\n")


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep stage\n 0.1 2\n 0.0 x\n -0.1 4\n")
    with pytest.raises(MeasureError):
        mp.read_table(path, ["v-sweep", "stage"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        mp.read_table(tmp_path / "none.txt", ["v-sweep"])
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep stage\n 0.1 2\n 0.0 3\n -0.1 4\n")
    with pytest.raises(MeasureError):
        mp.read_table(path, ["v-sweep", "slicer"])


def test_read_table_downward(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep stage\n 0.1 2\n 0.0 3\n -0.1 4\n")
    assert list(mp.read_table(path, ["v-sweep", "stage"])["stage"]) == [2, 3, 4]


def test_run_deck_error_fails(tmp_path):
    with pytest.raises(MeasureError):
        mp.run_deck("* broken\nv1 a 0 1\nxmissing a nothing\n.control\nop\n.endc\n.end\n", "broken.sp", tmp_path)


# Chain netlist

def test_chain_netlist_edits():
    text = mp.chain_netlist((mp.ROOT / "ip" / "instar_afe.sp").read_text())
    assert ".subckt instar_chain rfin vdd vss dout cmpout vret vref vthr" in text
    assert "vref vret vpr vbn dout spaceon" in text
    assert "xcmp gout gmir cmpout" in text
    assert ".include" not in text


def test_chain_netlist_missing_line_fails():
    with pytest.raises(MeasureError):
        mp.chain_netlist(".subckt instar_afe rfin vdd vss dout\n.ends instar_afe\n")
