import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

LIMITS = {"droop": ("droop.droop_lsb", None, 0.5, False), "margin": ("calsign.sign", 1, None, False),
          "linearity": ("chain.error_lsb", None, 1.0, False), "sinad": ("model.sinad_db", 50, None, False)}


def test_table_known_answer():
    values = [("droop", "tt temp=85", 0.1, "LSB"), ("droop", "ff_hot temp=85", 0.7, "LSB"),
              ("sinad", "tt vdd=1.62", 55.0, "dB")]
    rows = datasheet.table(values, LIMITS, "run")
    assert "| droop | temp=85 | at most 0.5 | LSB | 0.1 |  | 0.7 | missed | extracted core, other blocks from schematics | run |" in rows
    assert "| sinad | vdd=1.62 | at least 50 | dB | 55 |  |  | met | model | run |" in rows


def test_worst_sample_in_both_orders():
    for order in (1, -1):
        samples = [("linearity", "tt sample 1", 0.2, "LSB"), ("linearity", "tt sample 2", 0.4, "LSB")][::order]
        rows = datasheet.table(samples, LIMITS, "run")
        assert any(row.startswith("| linearity | worst mismatch sample |") and "| 0.4 |" in row for row in rows)
        samples = [("margin", "tt sample 1", 3, "counts"), ("margin", "tt sample 2", 2, "counts")][::order]
        rows = datasheet.table(samples, LIMITS, "run")
        assert any(row.startswith("| margin | worst mismatch sample |") and "| 2 |" in row for row in rows)


def test_unknown_row_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table([("other", "tt", 1.0, "V")], LIMITS, "run")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ndroop,tt,abc,LSB,layout\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_search_trace(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("search trim 2048: second difference +62.8289 mV\nsearch trim 1024: second difference -1.5 mV\n")
    assert datasheet.search_trace(log) == [(2048, 62.8289), (1024, -1.5)]
    log.write_text("trim_code = 3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_trace(log)


def test_rows_need_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_rows(sheet, ["| a |"])
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    datasheet.write_rows(sheet, ["| a |"])
    assert sheet.read_text() == f"head\n{datasheet.BEGIN}\n| a |\n{datasheet.END}\ntail\n"


def chain_run(tmp_path, fits):
    """A run folder with a chain log per corner and per sample; fits maps folder name to (gain, offset_mv)."""
    for folder, (gain, offset) in fits.items():
        path = tmp_path / "spec" / "chain" / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"error_lsb = 0.1\ngain = {gain}\noffset_mv = {offset}\n")
    return tmp_path


def test_chain_fit_known_answer(tmp_path):
    run = chain_run(tmp_path, {"tt": (1.002, -3.0)})
    offset, gain_error = datasheet.chain_fit(run / "spec/chain/tt/post.log")
    # -3 mV at 0 V plus 0.2% of 0.9 V
    assert offset == pytest.approx(-1.2)
    assert gain_error == pytest.approx(0.2)


def test_output_spread(tmp_path):
    run = chain_run(tmp_path, {"tt": (1.0, 1.0), "ss_cold": (1.0, 2.0), "ff_hot": (1.0, 3.0),
                               "tt_sample_1": (1.0, -4.0), "tt_sample_2": (1.0, 6.0)})
    lines = datasheet.output_lines(run)
    assert lines[2].startswith("| Offset at VDD/2 (mV) | +1.00 | +2.00 | +3.00 | +1.00 | 7.07 | -4.00 | +6.00 |")


def test_output_needs_samples_and_figures(tmp_path):
    run = chain_run(tmp_path, {"tt": (1.0, 1.0), "ss_cold": (1.0, 2.0), "ff_hot": (1.0, 3.0)})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_lines(run)
    (run / "spec/chain/ff_hot/post.log").write_text("chain: a measure failed\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.chain_fit(run / "spec/chain/ff_hot/post.log")


def test_worst_sample_with_a_condition():
    samples = [("droop", "tt temp=85 sample 1", 0.3, "LSB"), ("droop", "tt temp=85 sample 2", 0.1, "LSB")]
    rows = datasheet.table(samples, LIMITS, "run")
    assert any(row.startswith("| droop | temp=85 worst mismatch sample |") and "| 0.3 |" in row for row in rows)
    assert not any("sample 2" in row for row in rows)
