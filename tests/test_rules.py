# Tests of the layout rule check

import os
import re
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import rules  # noqa: E402
from layers import kit_layers  # noqa: E402

LAYERS = kit_layers()


def box(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name + ".drawing"]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def write(path, draw):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    draw(cell)
    library.write_gds(str(path))
    return str(path)


def tie(cell, x, height=1):
    box(cell, "Activ", x, 0, x + 1, height)
    box(cell, "pSD", x - 0.1, -0.1, x + 1.1, height + 0.1)
    box(cell, "Cont", x + 0.42, 0.42, x + 0.58, 0.58)


def nplus(cell, far):
    """An N+ area whose farthest part lies far um right of the tie at x 0 to 1."""
    box(cell, "Activ", far, 0, far + 1, 1)


def run(path, capsys):
    code = rules.main([path])
    text = capsys.readouterr().out
    print(text)
    return code, text


def figure(text, pattern):
    match = re.search(pattern, text)
    assert match, f"no '{pattern}' in output"
    return float(match.group(1))


# Latch-up
@pytest.mark.parametrize("far, passes", [(19, True), (21, False)])
def test_tie_distance(tmp_path, capsys, far, passes):
    print(f"test: N+ {far} um from a tie")
    path = write(tmp_path / "lu.gds", lambda cell: (tie(cell, 0), nplus(cell, far)))
    code, text = run(path, capsys)
    assert (code == 0) == passes
    assert figure(text, r"farthest N\+ ([\d.]+) um") == pytest.approx(far, abs=0.01)


@pytest.mark.parametrize("order", [(5, 21), (21, 5)])
def test_worst_of_two_areas(tmp_path, capsys, order):
    print(f"test: N+ areas at {order} um")

    def draw(cell):
        tie(cell, 0, height=7)
        for k, far in enumerate(order):
            box(cell, "Activ", far, 3 * k, far + 1, 3 * k + 1)

    code, text = run(write(tmp_path / "two.gds", draw), capsys)
    assert code == 1
    assert figure(text, r"farthest N\+ ([\d.]+) um") == pytest.approx(21.0, abs=0.01)
    assert "1 violations" in text


def test_well_hides_nplus(tmp_path, capsys):
    print("test: N+ inside an n-well 30 um away")

    def draw(cell):
        tie(cell, 0)
        box(cell, "Activ", 29, 0, 30, 1)
        box(cell, "NWell", 28, -1, 31, 2)

    code, _ = run(write(tmp_path / "well.gds", draw), capsys)
    assert code == 0


def test_no_tie(tmp_path, capsys):
    print("test: N+ with no tie at all")
    code, _ = run(write(tmp_path / "lonely.gds", lambda cell: nplus(cell, 2)), capsys)
    assert code == 1


# Wide-line spacing
def metal_pair(name, width, space, run_length, offset=0.0):
    def draw(cell):
        box(cell, name, 0, 0, run_length, width)
        box(cell, name, offset, width + space, offset + run_length, 2 * width + space)
    return draw


@pytest.mark.parametrize("space, passes", [(0.21, False), (0.23, True)])
def test_metal1_wide(tmp_path, capsys, space, passes):
    print(f"test: wide Metal1 lines {space} um apart")
    code, text = run(write(tmp_path / "m1.gds", metal_pair("Metal1", 0.4, space, 5)), capsys)
    assert (code == 0) == passes
    assert figure(text, r"Metal1 wider than 0.3 um .*least space ([\d.]+) um") == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("order", [(0.21, 0.23), (0.23, 0.21)])
def test_metal1_least_of_two(tmp_path, capsys, order):
    print(f"test: wide Metal1 gaps {order}")

    def draw(cell):
        box(cell, "Metal1", 0, 0, 5, 0.4)
        box(cell, "Metal1", 0, 0.4 + order[0], 5, 0.8 + order[0])
        box(cell, "Metal1", 0, 0.8 + order[0] + order[1], 5, 1.2 + order[0] + order[1])

    code, text = run(write(tmp_path / "three.gds", draw), capsys)
    assert code == 1
    assert figure(text, r"Metal1 wider than 0.3 um .*least space ([\d.]+) um") == pytest.approx(0.21, abs=1e-3)


def test_narrow_metal1_ignored(tmp_path, capsys):
    print("test: narrow Metal1 lines 0.2 um apart")
    code, _ = run(write(tmp_path / "narrow.gds", metal_pair("Metal1", 0.25, 0.2, 5)), capsys)
    assert code == 0


@pytest.mark.parametrize("run_length, passes", [(0.9, True), (1.1, False)])
def test_metal2_run_decides(tmp_path, capsys, run_length, passes):
    print(f"test: wide Metal2 lines 0.22 um apart over {run_length} um")
    draw = metal_pair("Metal2", 0.5, 0.22, 3.0, offset=3.0 - run_length)
    code, _ = run(write(tmp_path / "m2.gds", draw), capsys)
    assert (code == 0) == passes


@pytest.mark.parametrize("space, passes", [(0.5, False), (0.7, True)])
def test_very_wide_metal3(tmp_path, capsys, space, passes):
    print(f"test: 12 um Metal3 plates {space} um apart")
    code, _ = run(write(tmp_path / "m3.gds", metal_pair("Metal3", 12, space, 20)), capsys)
    assert (code == 0) == passes


@pytest.mark.parametrize("run_length, passes", [(49, True), (51, False)])
def test_top_metal2(tmp_path, capsys, run_length, passes):
    print(f"test: 6 um TopMetal2 lines 4 um apart over {run_length} um")
    draw = metal_pair("TopMetal2", 6, 4, 60, offset=60 - run_length)
    code, _ = run(write(tmp_path / "tm2.gds", draw), capsys)
    assert (code == 0) == passes


# Unreadable input
def test_missing_gds(tmp_path, capsys):
    print("test: missing GDS")
    code, text = run(str(tmp_path / "absent.gds"), capsys)
    assert code == 1 and "error" in text


def test_garbled_gds(tmp_path, capsys):
    print("test: garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, text = run(str(path), capsys)
    assert code == 1 and "error" in text


def test_empty_gds(tmp_path, capsys):
    print("test: GDS with no shapes")
    code, text = run(write(tmp_path / "empty.gds", lambda cell: None), capsys)
    assert code == 1 and "error" in text
