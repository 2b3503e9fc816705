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


def test_bank_share_known_answers():
    assert crossings.bank_share(0) == 0
    assert crossings.bank_share(4095) == pytest.approx(1)
    # the largest weight alone is 1623.42 fF of the 3398.0 fF span
    assert crossings.bank_share(2048) == pytest.approx(1623.42 / 3398.0, rel=1e-4)
    assert crossings.bank_share(1) == pytest.approx(1.094 / 3398.0, rel=1e-3)
    assert crossings.bank_share(1) < crossings.bank_share(2) < crossings.bank_share(2048)
    with pytest.raises(ValueError):
        crossings.bank_share(4096)


def test_share_without_overlap_needs_more_bank():
    # about 132 fF more on a 3000 fF span plus 4.2% on every weight: near 8.8% more at mid-bank
    low = crossings.bank_share(1500)
    assert crossings.share_without_overlap(1500, "low") == pytest.approx(
        (low * 3392 * 0.885 + crossings.OVERLAP_FIXED_FF) * 1.04202 / (3392 * 0.885), rel=1e-4)
    assert crossings.share_without_overlap(1500, "low") > crossings.share_without_overlap(1500, "high") > low


def test_headroom_flags_either_end():
    lines = crossings.headroom({"ss_rc_low_cold": 3891, "ff_rc_high_hot": 151})
    assert "under 5%" in lines[2] and "under 5%" in lines[3]
    assert "| ss_rc_low_cold | 3891 |" in lines[2]
    lines = crossings.headroom({"ff_rc_high_hot": 2000})
    assert "under" not in lines[2]


def test_read_trim(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("search trim 2048: second difference -1 mV\ntrim_code = 3891\nnode at trim 3891\n")
    assert crossings.read_trim(log) == 3891
    log.write_text("error: ngspice failed\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_trim(log)
    with pytest.raises(crossings.CrossingError):
        crossings.read_trim(tmp_path / "missing.log")
