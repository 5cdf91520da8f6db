# Operating-point guess tests

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import nodesets  # noqa: E402

SOLUTIONS = {"slow": {"xdut.det": 0.19}, "high": {"xdut.det": 0.215}, "tt": {"xdut.det": 0.1925}}


def pick(expression, vdd):
    """Value that ngspice's ternary would take at one supply"""
    body = expression.strip("{}").replace("vdd", repr(vdd))
    low, rest = body.split(" ? ", 1)
    slow, rest = rest.split(" : ", 1)
    high_test, rest = rest.split(" ? ", 1)
    high, typical = rest.split(" : ", 1)
    if eval(low):
        return float(slow)
    return float(high) if eval(high_test) else float(typical)


@pytest.mark.parametrize("vdd, corner", [(1.08, "slow"), (1.2, "tt"), (1.32, "high"), (1.14, "tt"), (1.26, "tt")])
def test_each_supply_takes_its_own_solution(vdd, corner):
    print(f"nodesets: guess at {vdd} V")
    assert pick(nodesets.guess("xdut.det", SOLUTIONS), vdd) == pytest.approx(SOLUTIONS[corner]["xdut.det"])


def test_solutions_are_not_swapped():
    print("nodesets: slow and high guesses in both orders")
    swapped = {"slow": SOLUTIONS["high"], "high": SOLUTIONS["slow"], "tt": SOLUTIONS["tt"]}
    assert pick(nodesets.guess("xdut.det", swapped), 1.08) == pytest.approx(0.215)
    assert pick(nodesets.guess("xdut.det", swapped), 1.32) == pytest.approx(0.19)


def test_missing_solution_fails():
    print("nodesets: a node without a high solution")
    with pytest.raises(KeyError):
        nodesets.guess("xdut.det", {"slow": {"xdut.det": 0.19}, "tt": {"xdut.det": 0.19}, "high": {}})


def test_expression_parses_in_ngspice(tmp_path):
    print("nodesets: the guess expression in ngspice")
    deck = tmp_path / "guess.sp"
    deck.write_text("* guess expression\n.param vdd=1.32\n"
                    f"v1 a 0 dc {nodesets.guess('xdut.det', SOLUTIONS)}\nr1 a 0 1k\n"
                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "v(a) = 2.150000e-01" in done.stdout
