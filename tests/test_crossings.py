# Crossing table tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CONFIG = {
    "corner": [
        {"name": "cold", "process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs"},
        {"name": "hot", "process": "ff", "vdd": 1.08, "temp": 70, "res": "bcs"},
    ],
    "spec": [
        {"name": "gain", "figure": "preamp.adm_db", "min": 30},
        {"name": "corner_hz", "figure": "accouple_ac.corner_hz", "max": 200},
    ],
}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 30 | 31 | dB | hot | 31 | 35 | met on the schematic |
| corner | at most 200 | 221 | Hz | hot | 90 | 221 | missed on the schematic |
"""


def write(folder, values, table=TABLE):
    (folder / "values.csv").write_text(values)
    (folder / "table.md").write_text(table)


def test_figures_land_in_their_corner_columns(tmp_path):
    print("crossings: two rows at two crossings")
    write(tmp_path, "row,where,value,unit,netlist\ngain,cold,35.0,dB,schematic\ngain,hot,31.0,dB,schematic\n"
                    "corner_hz,cold,90,Hz,schematic\ncorner_hz,hot,221,Hz,schematic\n")
    text = crossings.document(CONFIG, crossings.read_values(tmp_path / "values.csv"),
                              crossings.read_statuses(tmp_path / "table.md"), "SIGNOFF FAIL", "2026-12-25")
    assert "| gain | at least 30 | 35 dB | 31 dB | met on the schematic |" in text
    assert "| corner_hz | at most 200 | 90 Hz | 221 Hz | missed on the schematic |" in text
    assert "| cold | ss, 1.32 V, 0 C, passives wcs |" in text


def test_missing_corner_is_written_as_no_figure(tmp_path):
    print("crossings: a crossing without a figure")
    write(tmp_path, "row,where,value,unit,netlist\ngain,hot,31.0,dB,schematic\ncorner_hz,cold,90,Hz,schematic\n")
    text = crossings.document(CONFIG, crossings.read_values(tmp_path / "values.csv"),
                              crossings.read_statuses(tmp_path / "table.md"), "SIGNOFF FAIL", "2026-12-25")
    assert "| gain | at least 30 | no figure | 31 dB |" in text


def test_missing_values_fail(tmp_path):
    print("crossings: no values file")
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    print("crossings: a value that is not a number")
    write(tmp_path, "row,where,value,unit,netlist\ngain,cold,nan-ish,dB,schematic\n")
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "values.csv")


def test_garbled_table_fails(tmp_path):
    print("crossings: a table line with too few cells")
    write(tmp_path, "row,where,value,unit,netlist\ngain,cold,35,dB,schematic\n",
          table="| Row | Limit |\n|---|---|\n| gain | at least 30 |\n")
    with pytest.raises(ValueError):
        crossings.read_statuses(tmp_path / "table.md")


def test_row_count_mismatch_fails(tmp_path):
    print("crossings: a status missing for a row")
    write(tmp_path, "row,where,value,unit,netlist\ngain,cold,35,dB,schematic\n",
          table=TABLE.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        crossings.document(CONFIG, crossings.read_values(tmp_path / "values.csv"),
                           crossings.read_statuses(tmp_path / "table.md"), "SIGNOFF FAIL", "2026-12-25")
