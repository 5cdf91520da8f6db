"""Tests of the bit error rate bench's own measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ber
from eyemeasure import BIT_TIME, MeasureError


def test_noise_sigma_from_density():
    assert ber.noise_sigma(100e-9, 0.5e-6) == pytest.approx(1e-4, rel=1e-9)
    assert ber.noise_sigma(100e-9, 2e-6) == pytest.approx(0.5e-4, rel=1e-9)
    for density, step in [(0, 1e-6), (-1e-9, 1e-6), (1e-9, 0)]:
        with pytest.raises(MeasureError):
            ber.noise_sigma(density, step)


def test_noise_agreement_both_ways():
    assert ber.noise_agrees(2.1, 2.0)
    assert ber.noise_agrees(1.9, 2.0)
    assert not ber.noise_agrees(2.3, 2.0)
    assert not ber.noise_agrees(1.7, 2.0)
    assert not ber.noise_agrees(4.0, 2.0)
    with pytest.raises(MeasureError):
        ber.noise_agrees(0, 2.0)
    with pytest.raises(MeasureError):
        ber.noise_agrees(2.0, float("nan"))


def test_level_points_follow_the_bits():
    points = ber.level_points([0, 1, 1, 0, 1], 1e-6, -50, -200, 0.2e-6)
    marks = [(1e-6 + BIT_TIME, -200), (1.2e-6 + BIT_TIME, -50),
             (1e-6 + 3 * BIT_TIME, -50), (1.2e-6 + 3 * BIT_TIME, -200),
             (1e-6 + 4 * BIT_TIME, -200), (1.2e-6 + 4 * BIT_TIME, -50),
             (1e-6 + 5 * BIT_TIME, -50), (1.2e-6 + 5 * BIT_TIME, -200)]
    assert points[0] == (0.0, -200)
    assert len(points) == len(marks) + 1
    for (time, level), (expected_time, expected_level) in zip(points[1:], marks):
        assert time == pytest.approx(expected_time) and level == expected_level
    with pytest.raises(MeasureError):
        ber.level_points([1], 0, -200, -50)


def test_ripple_phase_is_continuous_and_stepped():
    frequencies, starts = [10e3, 20e3, 50e3], [0.0, 1e-3, 3e-3]
    assert ber.phase_cycles(0.5e-3, frequencies, starts) == pytest.approx(5)
    assert ber.phase_cycles(2e-3, frequencies, starts) == pytest.approx(10 + 20)
    assert ber.phase_cycles(4e-3, frequencies, starts) == pytest.approx(10 + 40 + 50)
    for boundary in starts[1:]:
        assert ber.phase_cycles(boundary - 1e-12, frequencies, starts) == pytest.approx(
            ber.phase_cycles(boundary + 1e-12, frequencies, starts), abs=1e-6)
    text = ber.ripple_phase(frequencies, starts)
    for time in [0.2e-3, 1.5e-3, 3.7e-3]:
        assert eval(text, {"min": min, "max": max, "time": time}) == pytest.approx(
            ber.phase_cycles(time, frequencies, starts))
    with pytest.raises(MeasureError):
        ber.ripple_phase([10e3, 20e3], [1e-3, 0.0])
    with pytest.raises(MeasureError):
        ber.ripple_phase([10e3], [0.0, 1e-3])


def dout_of(bits, start, delay, flipped=()):
    time = np.arange(0, start + (len(bits) + 2) * BIT_TIME, 0.05e-6)
    index = np.floor((time - start - delay) / BIT_TIME).astype(int)
    dout = np.zeros_like(time)
    inside = (index >= 0) & (index < len(bits))
    values = np.array(bits)
    for bit in flipped:
        values[bit] ^= 1
    dout[inside] = 1.2 * values[index[inside]]
    return time, dout


def test_step_errors_place_each_error():
    bits = ber.data_bits(40, 3)
    time, dout = dout_of(bits, 20e-6, 3e-6, flipped=[25, 33])
    table = ber.step_errors(time, dout, 0.6, bits, 20e-6, 3e-6, 0, 40, 4)
    assert table == [[0, 0, 1, 1]] * 4
    table = ber.step_errors(time, dout, 0.6, bits, 20e-6, 3e-6, 20, 40, 2)
    assert table == [[1, 1]] * 4
    with pytest.raises(MeasureError):
        ber.step_errors(time, dout, 0.6, bits, 20e-6, 3e-6, 0, 40, 3)


def test_step_errors_miss_a_swapped_delay():
    bits = ber.data_bits(40, 3)
    time, dout = dout_of(bits, 20e-6, 3e-6)
    late = ber.step_errors(time, dout, 0.6, bits, 20e-6, 3e-6 + BIT_TIME, 0, 38, 2)
    assert sum(late[0]) > 5


def test_worst_phase_either_order():
    assert ber.worst_errors([1, 3, 2, 0]) == 1
    assert ber.worst_errors([0, 2, 3, 1]) == 2
    with pytest.raises(MeasureError):
        ber.worst_errors([])


def test_data_bits_are_seeded():
    assert ber.data_bits(50, 7) == ber.data_bits(50, 7)
    assert ber.data_bits(50, 7) != ber.data_bits(50, 8)
    assert 15 < sum(ber.data_bits(50, 7)) < 35
    with pytest.raises(MeasureError):
        ber.data_bits(0, 7)


def test_equivalent_density_through_the_gain():
    frequency = np.linspace(0, 1000, 101)
    flat = np.full_like(frequency, 4.0)
    noise = 2 * 50e-9 * math.sqrt(1000)
    assert ber.equivalent_density(noise, frequency, flat) == pytest.approx(50e-9, rel=1e-9)
    assert ber.equivalent_density(noise, frequency, flat / 4) == pytest.approx(100e-9, rel=1e-9)
    half = np.where(frequency <= 500, 4.0, 0.0)
    assert ber.equivalent_density(noise, frequency, half) == pytest.approx(50e-9 * math.sqrt(2), rel=0.02)
    with pytest.raises(MeasureError):
        ber.equivalent_density(noise, frequency[::-1], flat)
    with pytest.raises(MeasureError):
        ber.equivalent_density(noise, frequency, -flat)
    with pytest.raises(MeasureError):
        ber.equivalent_density(0.0, frequency, flat)
    with pytest.raises(MeasureError):
        ber.equivalent_density(noise, frequency[:5], flat[:5])
