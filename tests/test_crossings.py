import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).parent.parent / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Driver pull-low | at least 14 | 13.2 | ns | ff_hot_low_supply | 13.2 | 13.2 | missed on the schematic |
| Driver leakage | at most 0.5 | 0.0207522 | nA | ff_hot_low_supply | 0.0207522 | 0.0207522 | met on the schematic |
"""


def test_read_table_known_answer(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.read_table(path)
    assert rows[0] == ("Driver pull-low", "at least 14", 13.2, "ns", "missed on the schematic")
    assert rows[1][2] == pytest.approx(0.0207522)
    assert rows[1][4] == "met on the schematic"


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(tmp_path / "table.md")


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| ns | ff_hot_low_supply | 13.2 ", "| ns "))
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)
    path.write_text("ngspice stopped\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_document_lists_a_run_without_figures():
    text = crossings.document([("calsign", "ss_rc_low_cold", [], "exit 1: no table")])
    assert "| calsign | ss_rc_low_cold | | | no figure | | exit 1: no table |" in text
