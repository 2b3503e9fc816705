import numpy as np
import pytest

from redac import frames, function
from redac.ngspice import SimulationError

VDD = 1.8
LSB = VDD / 1024


def held_levels(trim=100, bow=0.0, step=1.0):
    """Ideal held levels, with a bow at the middle chain code and a chosen mid-code step."""
    held = []
    for code in (511, 511, 512) + function.CHAIN_CODES:
        level = code * LSB + 0.01
        if code == 512:
            level = 511 * LSB + 0.01 + step * LSB
        if code == function.CHAIN_CODES[4]:
            level += bow * LSB
        held.append((code, trim, level))
    return held


def test_search_finds_the_crossing():
    trim, history = function.search(lambda trim: trim - 1234.5)
    assert trim == 1234
    assert len(history) == 12 and history[0][0] == 2048


def test_search_sign():
    assert function.search(lambda trim: 1234.5 - trim)[0] == 4095
    assert function.search(lambda trim: 1.0)[0] == 0
    assert function.search(lambda trim: -1.0)[0] == 4095


NODE = (0.9, 0.9 + 0.6 * LSB)


def test_figures_known_answer():
    result = function.figures(held_levels(bow=0.8, step=1.3), 100, VDD, NODE)
    assert result["error_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert result["midcode_step_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert result["node_step_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert result["step_agreement_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_figures_step_agreement_is_a_magnitude():
    result = function.figures(held_levels(step=0.6), 100, VDD, (0.9, 0.9 + 1.3 * LSB))
    assert result["node_step_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert result["step_agreement_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_figures_error_is_a_magnitude():
    assert function.figures(held_levels(bow=-0.8), 100, VDD, NODE)["error_lsb"] == pytest.approx(0.8, abs=1e-6)


def test_figures_trim_change():
    held = held_levels()
    held[0] = (511, 100, held[0][2] + 0.5 * LSB)
    assert function.figures(held, 100, VDD, NODE)["trim_change_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_figures_other_trim_fails():
    with pytest.raises(SimulationError):
        function.figures(held_levels(trim=7), 100, VDD, NODE)


def test_figures_missing_code_fails():
    with pytest.raises(SimulationError):
        function.figures([row for row in held_levels() if row[0] != 512], 100, VDD, NODE)


def test_figures_falling_levels_fail():
    held = [(code, trim, 1.0 - level) for code, trim, level in held_levels()]
    with pytest.raises(SimulationError):
        function.figures(held, 100, VDD, NODE)


def synthetic_table(code, trim, level):
    """Time, valid, vout, bit and trim rows of one sampled frame followed by its valid pulse."""
    period = frames.PERIOD
    time = np.arange(0, 34 * period, period / 20)
    bit = np.zeros_like(time)
    for k in range(10):
        inside = (time >= (3 + k) * period) & (time < (4 + k) * period)
        bit[inside] = VDD * (code >> k & 1)
    valid = np.where((time >= 16 * period) & (time < 17 * period), VDD, 0.0)
    vout = np.where(time >= 15 * period, level, 0.0)
    trims = [np.full_like(time, VDD * (trim >> k & 1)) for k in range(12)]
    return [time, valid, vout, bit] + trims


def test_read_frames_decodes_code_and_trim():
    assert function.read_frames(synthetic_table(613, 1234, 1.07), VDD) == [(613, 1234, pytest.approx(1.07))]


def test_read_frames_without_valid_fails():
    table = synthetic_table(613, 1234, 1.07)
    table[1] = np.zeros_like(table[0])
    with pytest.raises(SimulationError):
        function.read_frames(table, VDD)


def test_kit_cells_adds_what_the_deck_and_leaves_use(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
                       ".subckt leaf a b\nX1 a 0 0 b b n sky130_fd_sc_hd__inv_1\n.ends\n")
    text = function.kit_cells(netlist, "X2 a 0 0 v v b sky130_fd_sc_hd__buf_1\nX3 a 0 0 v v c sky130_fd_sc_hd__buf_2")
    assert ".subckt sky130_fd_sc_hd__buf_1 " in text
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text
    assert "buf_2" not in text


def test_kit_cells_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(SimulationError):
        function.kit_cells(netlist, "X1 a b sky130_fd_sc_hd__nothere_1")


def test_kit_cells_missing_library_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(OSError):
        function.kit_cells(netlist, "X1 a b sky130_fd_sc_hd__buf_1", tmp_path / "nokit.spice")


def test_without_defined_drops_what_the_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt redac_core a b\nR1 a b 1\n.ends redac_core\n")
    body = ".subckt redac_core a b\nXleaf a b leaf\n.ends redac_core\n.subckt redac_top a\nXcore a 0 redac_core\n.ends\nV1 a 0 1\n"
    kept = function.without_defined(body, netlist)
    assert "Xleaf" not in kept
    assert "Xcore a 0 redac_core" in kept and "V1 a 0 1" in kept


def test_without_defined_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        function.without_defined("V1 a 0 1", tmp_path / "none.spice")
