"""Time to the first correct mark"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import powerup
from eyemeasure import MeasureError

TIMING = {"origin_us": 0.0, "release_us": 100.0, "first_us": 200.0, "period_us": 100.0, "mark_count": 20}
LOG = "\n".join(f"{name} = {value:.10e}" for name, value in TIMING.items()) + "\n"


def waveform(stuck_until, delay=2e-6, missed=()):
    """dout held high until stuck_until, then reading each 10 us mark late by delay"""
    time = np.arange(0, 2.3e-3, 0.1e-6)
    dout = np.zeros_like(time)
    dout[time < stuck_until] = 1.2
    for index in range(TIMING["mark_count"]):
        if index in missed:
            continue
        start = 200e-6 + index * 100e-6
        if start > stuck_until:
            dout[(time >= start + delay) & (time < start + 10e-6 + delay)] = 1.2
    return time, dout


def test_schedule_is_read_from_the_log():
    assert powerup.schedule(LOG) == TIMING


def test_schedule_missing_entry_fails():
    with pytest.raises(MeasureError):
        powerup.schedule(LOG.replace("period_us", "periods"))


def test_schedule_garbled_entry_fails():
    with pytest.raises(MeasureError):
        powerup.schedule(LOG.replace("first_us = 2.0000000000e+02", "first_us = 2.0.0"))


def test_recovery_after_a_stuck_start():
    print("power-up: dout stuck high until 0.755 ms, then every mark read")
    time, dout = waveform(0.755e-3)
    figures = powerup.recovery(time, dout, 0.6, TIMING)
    assert figures["dout_fall_ms"] == pytest.approx(0.755, abs=1e-3)
    assert figures["first_mark_ms"] == pytest.approx(0.8, abs=1e-6)
    assert figures["marks_read"] == 14


def test_glitches_do_not_count_as_a_fall():
    print("power-up: dout dips low for 2 us at 0.3 ms and stays high until 0.755 ms")
    time, dout = waveform(0.755e-3)
    dout[(time > 0.3e-3) & (time < 0.302e-3)] = 0.0
    figures = powerup.recovery(time, dout, 0.6, TIMING)
    assert figures["dout_fall_ms"] == pytest.approx(0.755, abs=1e-3)


def test_recovery_is_the_first_mark_after_the_last_miss():
    print("power-up: a miss at mark 12 moves the first correct mark to mark 13")
    time, dout = waveform(0.255e-3, missed=(12,))
    figures = powerup.recovery(time, dout, 0.6, TIMING)
    assert figures["first_mark_ms"] == pytest.approx(1.5, abs=1e-6)
    assert figures["marks_read"] == 18


def test_recovery_scales_with_the_stuck_time():
    early = powerup.recovery(*waveform(0.455e-3), 0.6, TIMING)["first_mark_ms"]
    late = powerup.recovery(*waveform(0.955e-3), 0.6, TIMING)["first_mark_ms"]
    assert (early, late) == pytest.approx((0.5, 1.0), abs=1e-6)


def test_recovery_counts_from_the_origin():
    timing = dict(TIMING, origin_us=50.0)
    figures = powerup.recovery(*waveform(0.755e-3), 0.6, timing)
    assert figures["first_mark_ms"] == pytest.approx(0.75, abs=1e-6)


def test_stuck_high_gives_no_figures():
    print("power-up: dout never falls, so neither figure is printed and the rows fail")
    time = np.arange(0, 2.3e-3, 0.1e-6)
    figures = powerup.recovery(time, np.full_like(time, 1.2), 0.6, TIMING)
    assert "dout_fall_ms" not in figures and "first_mark_ms" not in figures
    assert figures["marks_read"] == 0


def test_inverted_dout_reads_no_mark():
    time, dout = waveform(0.255e-3)
    figures = powerup.recovery(time, 1.2 - dout, 0.6, TIMING)
    assert figures["marks_read"] == 0
    assert "first_mark_ms" not in figures


def test_run_shorter_than_the_first_mark_fails():
    time = np.arange(0, 150e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        powerup.recovery(time, np.zeros_like(time), 0.6, TIMING)
