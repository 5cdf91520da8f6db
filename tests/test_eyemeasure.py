"""Slicing eye measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import eyemeasure as em

BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
START = 20e-6
DELAY = 1e-6


def square(bits, space, mark, delay=DELAY, step=0.05e-6):
    """Slicer levels that switch exactly at the delayed bit edges"""
    time = np.arange(0, START + (len(bits) + 2) * em.BIT_TIME, step)
    index = np.floor((time - START - delay) / em.BIT_TIME).astype(int)
    inside = (index >= 0) & (index < len(bits))
    values = np.full(time.shape, float(space))
    chosen = np.array(bits)[np.clip(index, 0, len(bits) - 1)]
    values[inside & (chosen == 1)] = mark
    return time, values


def test_prbs9_period_and_balance():
    print("PRBS-9: period 511 with 256 ones")
    bits = em.prbs9(1022)
    assert bits[:511] == bits[511:]
    assert sum(bits[:511]) == 256
    assert any(bits[:20]) and not all(bits[:20])


def test_prbs9_refuses_zero_state():
    with pytest.raises(em.MeasureError):
        em.prbs9(10, state=0)


def test_eye_of_a_square_wave():
    print("eye: spaces at -10 mV, marks at +30 mV, trips +1 and -1 mV")
    time, slicer = square(BITS, -10.0, 30.0)
    eyes = em.eye(time, slicer, BITS, START, DELAY, 1.0, -1.0, 1, len(BITS))
    assert eyes == pytest.approx([11.0] * 4, abs=1e-9)


def test_eye_uses_the_rising_trip_for_spaces_and_the_falling_trip_for_marks():
    print("eye: a mark 3 mV above a falling trip of 2 mV, spaces far below")
    time, slicer = square(BITS, -50.0, 5.0)
    eyes = em.eye(time, slicer, BITS, START, DELAY, 4.0, 2.0, 1, len(BITS))
    assert eyes == pytest.approx([3.0] * 4, abs=1e-9)


@pytest.mark.parametrize("space, mark, expected", [(-10.0, 30.0, (11.0, 31.0)), (-30.0, 10.0, (31.0, 11.0))])
def test_eye_classes_keep_spaces_and_marks_apart(space, mark, expected):
    print(f"eye classes: spaces at {space} mV, marks at {mark} mV")
    time, slicer = square(BITS, space, mark)
    classes = em.eye_classes(time, slicer, BITS, START, DELAY, 1.0, -1.0, 1, len(BITS))
    assert classes == [pytest.approx(expected)] * 4


def test_eye_scales_with_the_swing():
    time, slicer = square(BITS, -10.0, 30.0)
    small = em.eye(time, slicer / 2, BITS, START, DELAY, 0.0, 0.0, 1, len(BITS))
    large = em.eye(time, slicer, BITS, START, DELAY, 0.0, 0.0, 1, len(BITS))
    assert small == pytest.approx([5.0] * 4)
    assert large == pytest.approx([10.0] * 4)


def test_eye_counts_a_wrong_side_as_negative():
    print("eye: every space above the rising trip")
    time, slicer = square(BITS, 3.0, 30.0)
    eyes = em.eye(time, slicer, BITS, START, DELAY, 1.0, -1.0, 1, len(BITS))
    assert eyes == pytest.approx([-2.0] * 4)


def test_eye_takes_the_second_best_of_three():
    print("eye: one bad sample in a space is forgiven, two are not")
    time, slicer = square(BITS, -10.0, 30.0)
    offset = em.PHASE_OFFSETS[0]
    moment = START + 3 * em.BIT_TIME + DELAY + offset
    spike = np.abs(time - moment) < 0.1e-6
    once = slicer.copy()
    once[spike] = 20.0
    assert em.eye(time, once, BITS, START, DELAY, 0.0, 0.0, 1, len(BITS))[0] == pytest.approx(10.0)
    twice = once.copy()
    twice[np.abs(time - moment - em.CLOCK_PERIOD) < 0.1e-6] = 20.0
    assert em.eye(time, twice, BITS, START, DELAY, 0.0, 0.0, 1, len(BITS))[0] == pytest.approx(-20.0)


def test_latest_phase_sees_the_next_bit():
    print("eye: a slicer 4.5 us early spoils the latest phase only")
    time, slicer = square(BITS, -10.0, 30.0, delay=DELAY - 4.5e-6)
    eyes = em.eye(time, slicer, BITS, START, DELAY, 0.0, 0.0, 1, len(BITS) - 1)
    assert eyes[:3] == pytest.approx([10.0] * 3)
    assert eyes[3] < 0


def test_swapped_trips_fail():
    time, slicer = square(BITS, -10.0, 30.0)
    with pytest.raises(em.MeasureError):
        em.eye(time, slicer, BITS, START, DELAY, -1.0, 1.0, 1, len(BITS))


def test_bits_beyond_the_waveform_fail():
    time, slicer = square(BITS, -10.0, 30.0)
    with pytest.raises(em.MeasureError):
        em.eye(time[: len(time) // 2], slicer[: len(time) // 2], BITS, START, DELAY, 1.0, -1.0, 1, len(BITS))


@pytest.mark.parametrize("eyes, phase", [([5.0, 3.0, 4.0, 6.0], 1), ([3.0, 5.0, 6.0, 4.0], 0), ([6.0, 5.0, 4.0, 3.0], 3)])
def test_worst_phase_in_any_order(eyes, phase):
    assert em.worst_phase(eyes) == (phase, 3.0)


def test_worst_phase_of_nothing_fails():
    with pytest.raises(em.MeasureError):
        em.worst_phase([])


def test_edge_delay_rising_and_falling_apart():
    print("delay: dout rises 1.2 us and falls 3.4 us after the source's edges")
    time = np.arange(0, START + (len(BITS) + 1) * em.BIT_TIME, 0.01e-6)
    dout = np.zeros_like(time)
    for index, bit in enumerate(BITS):
        if bit:
            begin = START + index * em.BIT_TIME + (1.2e-6 if index == 0 or not BITS[index - 1] else 0)
            end = START + (index + 1) * em.BIT_TIME + 3.4e-6
            dout[(time >= begin) & (time < end)] = 1.2
    rise, fall = em.edge_delay(time, dout, BITS, START, 0.6, 1, len(BITS))
    assert rise == pytest.approx(1.2e-6, abs=0.02e-6)
    assert fall == pytest.approx(3.4e-6, abs=0.02e-6)


def test_edge_delay_without_edges_fails():
    time = np.arange(0, 200e-6, 0.1e-6)
    with pytest.raises(em.MeasureError):
        em.edge_delay(time, np.zeros_like(time), BITS, START, 0.6, 1, len(BITS))


def test_ramp_trips_read_the_slicer_at_the_edges():
    print("trips: dout rises at 7 mV on the up-ramp and falls at 5 mV on the way down")
    time = np.linspace(0, 1e-3, 100001)
    slicer = np.where(time < 0.5e-3, -20 + 80 * time / 0.5e-3, 60 - 80 * (time - 0.5e-3) / 0.5e-3)
    dout = np.where((time < 0.5e-3) & (slicer > 7), 1.2, 0.0)
    dout = np.where((time >= 0.5e-3) & (slicer > 5), 1.2, dout)
    rise, fall = em.ramp_trips(time, slicer, dout, 0.6, 0.0, 0.5e-3, 1e-3)
    assert rise == pytest.approx(7.0, abs=0.01)
    assert fall == pytest.approx(5.0, abs=0.01)


def test_ramp_without_a_fall_fails():
    time = np.linspace(0, 1e-3, 1001)
    slicer = 40 * time / 1e-3
    dout = np.where(slicer > 7, 1.2, 0.0)
    with pytest.raises(em.MeasureError):
        em.ramp_trips(time, slicer, dout, 0.6, 0.0, 0.5e-3, 1e-3)


def test_levels_and_errors():
    time, slicer = square(BITS, -10.0, 30.0)
    assert em.levels(time, slicer, BITS, START, DELAY, 1, len(BITS)) == pytest.approx((-10.0, 30.0))
    dout = np.where(slicer > 0, 1.2, 0.0)
    assert em.decision_errors(time, dout, 0.6, BITS, START, DELAY, em.PHASE_OFFSETS[0], 1, len(BITS)) == 0
    inverted = 1.2 - dout
    assert em.decision_errors(time, inverted, 0.6, BITS, START, DELAY, em.PHASE_OFFSETS[0], 1, len(BITS)) == len(BITS) - 1


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    rows = "\n".join(f"{i * 1e-6:e} {i * 0.1:e} {1.2 * (i % 2):e}" for i in range(20))
    path.write_text("time slicer v(dout)\n" + rows + "\n")
    columns = em.read_columns(path, ["time", "slicer", "v(dout)"])
    assert columns["slicer"][10] == pytest.approx(1.0)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(em.MeasureError):
        em.read_columns(tmp_path / "absent.txt", ["time"])


def test_read_columns_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time slicer\n" + "\n".join(f"{i} {i}" for i in range(20)) + "\n")
    with pytest.raises(em.MeasureError):
        em.read_columns(path, ["time", "v(dout)"])


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{i} {i}" for i in range(20)]
    rows[7] = "7 nonsense"
    path.write_text("time slicer\n" + "\n".join(rows) + "\n")
    with pytest.raises(em.MeasureError):
        em.read_columns(path, ["time", "slicer"])


def test_read_columns_truncated(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time slicer\n0 1\n1 2\n")
    with pytest.raises(em.MeasureError):
        em.read_columns(path, ["time", "slicer"])


def test_read_columns_drops_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{i} {i * 0.5}" for i in range(20)]
    rows.insert(5, "4 9.0")
    path.write_text("time slicer\n" + "\n".join(rows) + "\n")
    columns = em.read_columns(path, ["time", "slicer"])
    assert len(columns["time"]) == 20
    assert columns["slicer"][4] == pytest.approx(9.0)


def test_read_columns_backwards_time_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{i} {i}" for i in range(20)]
    rows[10] = "3 3"
    path.write_text("time slicer\n" + "\n".join(rows) + "\n")
    with pytest.raises(em.MeasureError):
        em.read_columns(path, ["time", "slicer"])
