"""Tests of the idle bench's own counts"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import idle
from wakemeasure import MeasureError


def test_ripple_steps_split_the_record():
    assert idle.idle_steps(20e-6, 10e-3, 5) == pytest.approx([0, 2.02e-3, 4.02e-3, 6.02e-3, 8.02e-3])
    with pytest.raises(MeasureError):
        idle.idle_steps(20e-6, 10e-3, 0)


def test_counts_start_after_release():
    wake = [(0.0, "x"), (1e-6, "0"), (5e-6, "1"), (7.5e-6, "0"), (30e-6, "1"), (32.5e-6, "0"), (40e-6, "1")]
    assert idle.count_after(wake, 20e-6) == (2, 2)
    assert idle.count_after(wake, 2e-6) == (3, 3)
    assert idle.count_after(wake, 50e-6) == (0, 0)
    with pytest.raises(MeasureError):
        idle.count_after([], 0)
