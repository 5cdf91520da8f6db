"""Settling length of the eye bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import eye
from eyemeasure import MeasureError


def test_default_settle():
    assert eye.settle_bits(None) == eye.SETTLE_BITS == 400


def test_longer_settle():
    assert eye.settle_bits("1000") == 1000


def test_settle_garbled():
    with pytest.raises(MeasureError):
        eye.settle_bits("1e3x")


def test_settle_empty():
    with pytest.raises(MeasureError):
        eye.settle_bits("")


def test_settle_shorter_than_row():
    with pytest.raises(MeasureError):
        eye.settle_bits("200")


def test_settle_too_long():
    with pytest.raises(MeasureError):
        eye.settle_bits("100000")
