# Preamp output-resistance bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "preamp_ro.sp"
CELLS = ["bias", "envdet", "preamp"]

def kit_lines():
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        raise RuntimeError("the bench test needs ngspice and the IHP kit under PDK_ROOT")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]


def run_bench(folder, edit=None):
    """Run the bench at tt on the schematic cells and return its figures."""
    cells = {name: (ROOT / "ip" / f"{name}.sp").read_text() for name in CELLS}
    if edit:
        cells = edit(cells)
    body = BENCH.read_text().replace(".include nodesets_blocks.sp",
                                     f".include {ROOT / 'benches' / 'nodesets_blocks.sp'}")
    # Drop the bench's own includes of the cells, which are pasted in above
    body = "\n".join(line for line in body.split("\n") if not line.startswith(".include ../ip/"))
    title, rest = body.split("\n", 1)
    deck = "\n".join([title] + kit_lines() + list(cells.values()) + [rest])
    (folder / "bench.sp").write_text(deck)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    print(f"running {BENCH.name} at tt in {folder}", file=sys.stderr)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=environment)
    return done.returncode, parse(done.stdout)


def parse(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        figures[name] = float(value)
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError(f"bench printed no {', '.join(missing)}")
    return [figures[name] for name in names]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    code, figures = run_bench(tmp_path_factory.mktemp("tt"))
    assert code == 0
    return figures


def test_stack_formula_matches_injected_current(typical):
    ro2, ro4, rout = require(typical, "ro2_meg", "ro4_meg", "rout_meg")
    combined = ro2 * ro4 / (ro2 + ro4)
    # Dropping the lower device's degeneration term, or halving either resistance,
    # moves the parallel value by more than 10%.
    assert combined == pytest.approx(rout, rel=0.02)


def test_ratio_is_pair_over_mirror(typical):
    ro2, ro4, ratio = require(typical, "ro2_meg", "ro4_meg", "ro_ratio")
    assert ro2 != pytest.approx(ro4, rel=0.05)
    assert ratio == pytest.approx(ro2 / ro4, rel=1e-3)
    assert ratio != pytest.approx(ro4 / ro2, rel=0.05)


def test_gain_agrees_with_gm_times_rout(typical):
    gm1, rout, gain_db = require(typical, "gm1_us", "rout_meg", "adm_1k_db")
    assert 10 ** (gain_db / 20) == pytest.approx(gm1 * rout, rel=0.1)


def test_missing_mirror_device_fails(tmp_path):
    def drop_lower_device(cells):
        cells["preamp"] = re.sub(r"(?m)^xm4b .*$", "", cells["preamp"])
        return cells

    code, figures = run_bench(tmp_path, drop_lower_device)
    with pytest.raises(KeyError):
        require(figures, "ro4_meg", "ro_ratio")


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("ro2_meg = 29.9\nro4_meg = nan(\n")
    figures = parse("ro2_meg = 29.9\nro_ratio 5.8\n")
    with pytest.raises(KeyError):
        require(figures, "ro_ratio")
