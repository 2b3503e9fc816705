import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("layout_report", Path(__file__).parent.parent / "scripts/layout_report.py")
layout_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_report)


def make_runs(root, cap, trim):
    """A signoff output folder with the core and function logs at the three corners."""
    for corner in layout_report.CORNERS:
        core = root / "core/spec/core" / f"{corner}_temp_85"
        core.mkdir(parents=True)
        (core / "run.log").write_text(f"droop_lsb = 0.02\nnode_cap_clear_pf = {cap}\nnode_cap_set_pf = {2 * cap}\n")
        function = root / "function/spec/function" / corner
        function.mkdir(parents=True)
        (function / "command.log").write_text(f"search trim 2048: x\ntrim_code = {trim}\nmidcode_step_lsb = 1.0\n")
    return root


def make_report(path):
    path.write_text(json.dumps({"figures": {"redac_core.area_um2": 9000.0, "redac_core.wiring_fF": 250.0}}))
    return path


def test_read_figure_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 12\nother = 3\ntrim_code = 1569\n")
    assert layout_report.read_figure(log, "trim_code") == 1569


def test_read_figure_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 15x9\n")
    with pytest.raises(layout_report.ReportError):
        layout_report.read_figure(log, "trim_code")


def test_read_figure_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim = 1569\n")
    with pytest.raises(layout_report.ReportError):
        layout_report.read_figure(log, "trim_code")


def test_table_differences_have_the_right_sign(tmp_path):
    schematic = make_runs(tmp_path / "schematic", 3.8, 1569)
    extracted = make_runs(tmp_path / "extracted", 4.0, 1500)
    rows = layout_report.table(schematic, extracted)
    assert "| node capacitance, bank all off | tt | 3.800 pF | 4.000 pF | +0.200 pF |" in rows
    assert "| trim code the search picks | ff_hot | 1569 | 1500 | -69 |" in rows
    # the other way round, the signs turn
    rows = layout_report.table(extracted, schematic)
    assert "| node capacitance, bank all on | ss_cold | 8.000 pF | 7.600 pF | -0.400 pF |" in rows


def test_missing_corner_fails(tmp_path):
    schematic = make_runs(tmp_path / "schematic", 3.8, 1569)
    extracted = make_runs(tmp_path / "extracted", 4.0, 1500)
    (extracted / "function/spec/function/ss_cold/command.log").unlink()
    with pytest.raises(layout_report.ReportError):
        layout_report.table(schematic, extracted)


def test_write_states_area_and_wiring(tmp_path):
    schematic = make_runs(tmp_path / "schematic", 3.8, 1569)
    extracted = make_runs(tmp_path / "extracted", 4.0, 1500)
    out = tmp_path / "layout.md"
    layout_report.write(schematic, extracted, make_report(tmp_path / "report.json"), out)
    text = out.read_text()
    assert "9000 um2" in text and "250 fF" in text


def test_report_without_wiring_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"redac_core.area_um2": 9000.0}}))
    with pytest.raises(layout_report.ReportError):
        layout_report.core_figures(report)
