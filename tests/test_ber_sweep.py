"""Tests of the sweep's reading of ber runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ber_sweep
from eyemeasure import MeasureError

LOG = """ber: deciding the bits
prf_dbm = -52
ripple_mv = 10
tshift_mv = 0
errors = 3
bits = 20000
ber = 0.00015
noise_ratio = 1.02
"""


def test_figures_read_by_name():
    values = ber_sweep.figures_of(LOG, ["ber", "bits", "prf_dbm"])
    assert values == {"ber": 0.00015, "bits": 20000, "prf_dbm": -52}
    with pytest.raises(MeasureError):
        ber_sweep.figures_of(LOG, ["ber", "eye"])
    with pytest.raises(MeasureError):
        ber_sweep.figures_of("ber = nan-ish\n", ["ber"])


def test_corner_from_header():
    assert ber_sweep.corner_of("* slow prf_dbm=-50 ripple_mv=10\n.lib x\n") == "slow"
    with pytest.raises(MeasureError):
        ber_sweep.corner_of(".lib x\n")


def test_collect_keeps_failed_runs(tmp_path):
    for name, corner, log in [("tt_a", "tt", LOG), ("fast_a", "fast", "ber: crashed\n")]:
        run = tmp_path / "spec" / "ber" / name
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* {corner} prf_dbm=-52\n")
        (run / "command.log").write_text(log)
    rows = ber_sweep.collect(tmp_path)
    assert [row["corner"] for row in rows] == ["fast", "tt"]
    assert rows[0]["status"].startswith("failed")
    assert rows[1]["ber"] == 0.00015 and rows[1]["status"] == "ran"
    with pytest.raises(MeasureError):
        ber_sweep.collect(tmp_path / "empty")


def test_failed_run_keeps_its_settings_and_reason(tmp_path):
    run = tmp_path / "spec" / "ber" / "tt_b"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* tt prf_dbm=-58.0 ripple_mv=10.0\n.lib x\n")
    (run / "command.log").write_text("ber: deciding the bits\nber: dout has no rising edge\n")
    (row,) = ber_sweep.collect(tmp_path)
    assert row["prf_dbm"] == -58 and row["ripple_mv"] == 10
    assert row["status"] == "failed: dout has no rising edge"
    assert ber_sweep.reason_of("") == "the bench printed nothing"
