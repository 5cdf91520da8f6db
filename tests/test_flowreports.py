"""Figures from the correlator's flow reports"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flowreports as fr

DRC = """violation type: Short
	srcs: net:clk net:VDD
	bbox = (1.3600, 128.4200) - (1.5400, 128.6200) on Layer Metal3
violation type: Metal2.MinStp
	srcs: net:_12_
	bbox = (10.0, 20.0) - (10.2, 20.1) on Layer Metal2
"""

STA = """sta: setup_slack_slow_ns 1998.435303 matched/RESET_B
sta: setup_slack_slow_ns 1998.426636 wake/D
sta: hold_slack_slow_ns 500.001953 samples[26]/RESET_B
sta: hold_slack_slow_ns 0.218091 samples[57]/D
sta: setup_slack_fast_ns 1999.218628 matched/RESET_B
sta: setup_slack_fast_ns 1999.240845 wake/D
sta: hold_slack_fast_ns 0.061768 samples[57]/D
sta: hold_slack_fast_ns 499.946808 samples[26]/RESET_B
sta: derate_path samples[9]/Q wake/D
sta: arrival_derated_ns 2.1
sta: arrival_plain_ns 2.0
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 77, "detailedroute__route__drc_errors": count})


def test_route_violations_known_answer():
    assert fr.route_violations(metrics(2), DRC) == 2
    assert fr.route_violations(metrics(0), "") == 0


def test_route_reports_that_disagree_or_lack_the_count_fail():
    with pytest.raises(fr.ReportError):
        fr.route_violations(metrics(0), DRC)
    with pytest.raises(fr.ReportError):
        fr.route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), "")
    with pytest.raises(fr.ReportError):
        fr.route_violations("{not json", "")


def test_timing_known_answer():
    print("Timing: worst slack of each check and corner; derate from 2.1 against 2.0 ns")
    slacks, derate = fr.timing(STA)
    assert slacks == {"setup_slack_slow_ns": 1998.426636, "hold_slack_slow_ns": 0.218091,
                      "setup_slack_fast_ns": 1999.218628, "hold_slack_fast_ns": 0.061768}
    assert derate == pytest.approx(5.0)


def test_worst_slack_in_either_order():
    lines = STA.splitlines()
    reordered = "\n".join(lines[1::-1] + lines[3:1:-1] + lines[4:]) + "\n"
    assert fr.timing(reordered)[0] == fr.timing(STA)[0]


def test_swapped_arrivals_give_no_derate():
    swapped = STA.replace("arrival_derated_ns 2.1", "arrival_derated_ns 2.0").replace(
        "arrival_plain_ns 2.0", "arrival_plain_ns 2.1")
    assert fr.timing(swapped)[1] == pytest.approx(-4.7619, abs=1e-3)
    unapplied = STA.replace("arrival_derated_ns 2.1", "arrival_derated_ns 2.0")
    assert fr.timing(unapplied)[1] == pytest.approx(0.0)


def test_missing_or_garbled_timing_fails():
    with pytest.raises(fr.ReportError):
        fr.timing(STA.replace("sta: hold_slack_fast_ns 0.061768 samples[57]/D\n", "").replace(
            "sta: hold_slack_fast_ns 499.946808 samples[26]/RESET_B\n", ""))
    with pytest.raises(fr.ReportError):
        fr.timing(STA.replace("0.218091", "0.2x8"))
    with pytest.raises(fr.ReportError):
        fr.timing(STA.replace("sta: arrival_plain_ns 2.0\n", ""))
    with pytest.raises(fr.ReportError):
        fr.timing(STA.replace("arrival_plain_ns 2.0", "arrival_plain_ns 0"))
