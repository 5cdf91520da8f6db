"""Correlator reset test"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import reset

LOG = """reset: 1662 samples checked, 0 wakes in the 70 clocks after release
unknown_outputs = 3
benches/reset_tb.sv:97: $finish called at 4147500000 (1ps)
"""

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def test_count_known_answer():
    assert reset.unknown_outputs(LOG) == 3


def test_missing_repeated_or_garbled_count_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(LOG.replace("unknown_outputs = 3\n", ""))
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(LOG + "unknown_outputs = 0\n")
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(LOG.replace("= 3", "= x"))
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(LOG.replace("$finish called", "stopped"))


@needs_icarus
def test_product_has_no_unknown_output(tmp_path):
    print("Reset test on rtl/correlator.sv")
    assert reset.unknown_outputs(reset.run(tmp_path)) == 0


@needs_icarus
def test_register_left_out_of_reset_is_counted(tmp_path):
    print("Reset test on a copy whose wake register has no reset")
    source = (ROOT / "rtl" / "correlator.sv").read_text()
    broken = source.replace("      wake <= 1'b0;\n", "", 1)
    assert broken != source
    copy = tmp_path / "correlator.sv"
    copy.write_text(broken)
    count = reset.unknown_outputs(reset.run(tmp_path, [copy, ROOT / "benches" / "reset_tb.sv"]))
    assert count > 0


@needs_icarus
def test_compile_error_fails(tmp_path):
    copy = tmp_path / "correlator.sv"
    copy.write_text((ROOT / "rtl" / "correlator.sv").read_text().replace("endmodule", ""))
    with pytest.raises(reset.ResetError):
        reset.run(tmp_path, [copy, ROOT / "benches" / "reset_tb.sv"])
