"""Correlator wake bench on its digital stand-in"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wake

needs_tools = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                                 reason="Icarus or ngspice is not installed")

SLIPS = {
    "dropped_sync": ("samples <= {samples[Samples-2:0], sync[1]};", "samples <= {samples[Samples-2:0], sync[0]};"),
    "holdoff_short": ("holdoff <= 7'(HoldOff);", "holdoff <= 7'(HoldOff - 1);"),
    "holdoff_long": ("holdoff <= 7'(HoldOff);", "holdoff <= 7'(HoldOff + 1);"),
}


def run_stand_in(folder, rtl=None):
    command = [sys.executable, str(ROOT / "scripts" / "wake.py"), "--stand-in"]
    if rtl:
        command += ["--rtl", str(rtl)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    return int(figures["failures"]), int(figures["cases"]), done.stdout


def test_case_marks_known_answer():
    marks, end = wake.runs([10e-6] * 4, [1, 1, 0, 1], 1e-6)
    assert [list(mark) for mark in marks] == [pytest.approx([1e-6, 21e-6]), pytest.approx([31e-6, 41e-6])]
    assert end == pytest.approx(41e-6)
    gapped = wake.cut(marks, 5e-6, 7.5e-6)
    assert [list(mark) for mark in gapped] == [pytest.approx(pair) for pair in ([1e-6, 5e-6], [7.5e-6, 21e-6],
                                                                               [31e-6, 41e-6])]


def test_repeat_cases_space_their_patterns():
    listed = {case.name: case for case in wake.cases()}
    for spacing in (63, 64, 65):
        case = listed[f"repeat{spacing}"]
        assert case.ends[0] == pytest.approx(wake.CLOCK_PERIOD / 8 + 160e-6 + (spacing - 64) * wake.CLOCK_PERIOD)
        assert case.wakes == (2 if spacing == 65 else 1)


@needs_tools
def test_product_passes(tmp_path):
    print("Stand-in wake bench on rtl/correlator.sv")
    failures, cases, _ = run_stand_in(tmp_path)
    assert failures == 0
    assert cases == len(wake.cases())


@needs_tools
@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_slips_fail(tmp_path, slip):
    print(f"Stand-in wake bench on a copy with {slip}")
    old, new = SLIPS[slip]
    source = (ROOT / "rtl" / "correlator.sv").read_text()
    assert old in source
    copy = tmp_path / "correlator.sv"
    copy.write_text(source.replace(old, new))
    failures, _, output = run_stand_in(tmp_path / "run", copy)
    assert failures > 0, output
