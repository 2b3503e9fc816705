import numpy as np
import pytest

from redac import frames, function, ngspice
from redac.ngspice import SimulationError

VDD = 1.8
LSB = VDD / 1024


def held_levels(trim=100, bow=0.0, step=1.0, step_after_1023=1.0):
    """Ideal held levels after a code 0, with a bow at the middle chain code and chosen mid-code steps."""
    held = []
    for code in function.CHAIN_CODES:
        level = code * LSB + 0.01 + (bow * LSB if code == function.CHAIN_CODES[4] else 0.0)
        held.append((code, trim, 0, 0, level))
    for successor, rise in ((0, step), (1023, step_after_1023)):
        held.append((511, trim, 0, successor, 511 * LSB + 0.01))
        held.append((512, trim, 0, successor, 511 * LSB + 0.01 + rise * LSB))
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
    result = function.figures(held_levels(bow=0.8, step=1.3, step_after_1023=0.9), 100, VDD, NODE)
    assert result["error_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert result["midcode_step_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert result["midcode_step_after_0_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert result["midcode_step_after_1023_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert result["midcode_successor_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert result["node_step_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert result["step_agreement_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert "trim_change_lsb" not in result


def test_figures_successor_is_a_magnitude():
    result = function.figures(held_levels(step=0.9, step_after_1023=1.3), 100, VDD, NODE)
    assert result["midcode_step_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert result["midcode_successor_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_figures_step_agreement_is_a_magnitude():
    result = function.figures(held_levels(step=0.6), 100, VDD, (0.9, 0.9 + 1.3 * LSB))
    assert result["node_step_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert result["step_agreement_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_figures_error_is_a_magnitude():
    assert function.figures(held_levels(bow=-0.8), 100, VDD, NODE)["error_lsb"] == pytest.approx(0.8, abs=1e-6)


def test_figures_line_takes_levels_before_a_code_0():
    held = held_levels(bow=0.8)
    held += [(code, 100, 0, 1023, level + 3 * LSB) for code, _, _, _, level in held[:8]]
    result = function.figures(held, 100, VDD, NODE)
    assert result["error_lsb"] == pytest.approx(0.8, abs=1e-6)


def test_figures_other_trim_fails():
    with pytest.raises(SimulationError):
        function.figures(held_levels(trim=7), 100, VDD, NODE)


def test_figures_missing_code_fails():
    with pytest.raises(SimulationError):
        function.figures([row for row in held_levels() if row[0] != 512], 100, VDD, NODE)


def test_figures_missing_successor_fails():
    with pytest.raises(SimulationError):
        function.figures([row for row in held_levels() if row[3] != 1023], 100, VDD, NODE)


def test_figures_other_predecessor_fails():
    held = [(code, trim, 1023 if code == 511 else before, after, level)
            for code, trim, before, after, level in held_levels()]
    with pytest.raises(SimulationError):
        function.figures(held, 100, VDD, NODE)
    held = [(code, trim, None if code == 128 else before, after, level)
            for code, trim, before, after, level in held_levels()]
    with pytest.raises(SimulationError):
        function.figures(held, 100, VDD, NODE)


def test_figures_falling_levels_fail():
    held = [(code, trim, before, after, 1.0 - level) for code, trim, before, after, level in held_levels()]
    with pytest.raises(SimulationError):
        function.figures(held, 100, VDD, NODE)


def test_top_codes_control_both_neighbours():
    codes = function.top_codes()
    for code in function.CHAIN_CODES + function.MID_CODES:
        places = [index for index, value in enumerate(codes) if value == code]
        assert all(codes[index - 1] == 0 for index in places)
        assert any(codes[index + 1] == 0 for index in places)
    for code in function.MID_CODES:
        assert any(codes[index - 1] == 0 and index + 1 < len(codes) and codes[index + 1] == 1023
                   for index, value in enumerate(codes) if value == code)


def synthetic_table(codes, trim, levels, close_early=False):
    """Time, valid, vout, bit, samp and trim rows of frames of the given codes from t = 0.

    Each frame's valid pulse opens the next frame, and its level is held from its own period 13 to the
    next frame's period 13."""
    period, frame = frames.PERIOD, frames.PERIODS * frames.PERIOD
    time = np.arange(0, (len(codes) * frames.PERIODS + 1) * period, period / 20)
    bit, valid, samp, vout = (np.zeros_like(time) for _ in range(4))
    for index, code in enumerate(codes):
        begin = index * frame
        for k in range(10):
            inside = (time >= begin + (3 + k) * period) & (time < begin + (4 + k) * period)
            bit[inside] = VDD * (code >> k & 1)
        valid[(time >= begin + frame) & (time < begin + frame + period)] = VDD
        closes = 12 if close_early and index == 1 else 13
        samp[(time >= begin + closes * period) & (time < begin + 15.5 * period)] = VDD
        if index < len(levels):
            vout[(time >= begin + 13 * period) & (time < begin + 29 * period)] = levels[index]
    trims = [np.full_like(time, VDD * (trim >> k & 1)) for k in range(12)]
    return [time, valid, vout, bit, samp] + trims


def test_read_frames_decodes_codes_and_trim():
    found = function.read_frames(synthetic_table((0, 613, 1023), 1234, (0.01, 1.07)), VDD)
    assert found == [(0, 1234, None, 613, pytest.approx(0.01)), (613, 1234, 0, 1023, pytest.approx(1.07))]


def test_read_frames_reads_late_in_the_hold():
    table = synthetic_table((0, 613, 1023), 1234, (0.01, 1.07))
    period = frames.PERIOD
    late = (table[0] >= (32 + 12.6) * period) & (table[0] < (32 + 13) * period)
    table[2] = np.where(late, 1.08, table[2])
    assert function.read_frames(table, VDD)[1][4] == pytest.approx(1.08)


def test_read_frames_unsampled_successor_is_none():
    table = synthetic_table((0, 613, 1023), 1234, (0.01, 1.07))
    table[4] = np.where(table[0] >= 40 * frames.PERIOD, 0.0, table[4])
    assert function.read_frames(table, VDD)[1][3] is None


def test_read_frames_switch_closed_in_hold_fails():
    with pytest.raises(SimulationError):
        function.read_frames(synthetic_table((0, 613, 1023), 1234, (0.01, 1.07), close_early=True), VDD)


def test_read_frames_without_valid_fails():
    table = synthetic_table((0, 613, 1023), 1234, (0.01, 1.07))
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


def test_search_deck_reads_each_frame_late_in_its_hold():
    deck = function.search_deck((0, 511, 512, 513), 1595, VDD, "20n")
    assert " redac_analog" in deck and "Esecond" not in deck
    assert "Cload vout 0 5p" in deck
    assert ".tran 10n 4.000000e-05 0 20n" in deck
    for frame in range(4):
        assert f".meas tran node{frame} find v(node) at={frames.sample_time(frame):.6e}" in deck
    trims = [line for line in deck.splitlines() if line.startswith("Vt")]
    assert [line.split()[-1] for line in trims] == [str(VDD if 1595 >> k & 1 else 0) for k in range(12)]
    control = deck[deck.index(".control"):]
    assert "\nrun" not in control


def test_search_deck_bad_code_fails():
    with pytest.raises(ValueError):
        function.search_deck((0, 1024), 1595, VDD)
    with pytest.raises(ValueError):
        function.search_deck((0, 511.5), 1595, VDD)


def pwl_level(text, time):
    """A PWL source's level at a time."""
    numbers = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_top_deck_sets_each_code_before_its_frame():
    codes = (0, 613, 0, 402)
    deck = function.top_deck(1234, VDD, codes)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    first, frame = function.FIRST_FRAME * frames.PERIOD, frames.frame_length()
    for index, code in enumerate(codes):
        start = first + (index + 1) * frame
        found = sum(int(pwl_level(sources[f"Vcode{k}"], start) > VDD / 2) << k for k in range(10))
        assert found == code
    assert [sources[f"Vtrim{k}"].split()[-1] for k in range(12)] == [str(VDD if 1234 >> k & 1 else 0) for k in range(12)]
    assert pwl_level(sources["Vload"], 6 * frames.PERIOD) == pytest.approx(VDD)
    assert pwl_level(sources["Vload"], 8 * frames.PERIOD) == pytest.approx(0)


def test_top_deck_logic_inputs_have_no_bench_buffers():
    deck = function.top_deck(1234, VDD, (0, 613))
    assert not [line for line in deck.splitlines() if line.startswith("X") and " VDDD VDDD " in line]
    assert "Vclk clk_bit 0 pwl(" in deck
    assert "Xtop " in deck and "Cload vout 0 5p" in deck


def clock_points(text):
    body = text.split("pwl(", 1)[1].rstrip(")")
    numbers = [float(word) for line in body.splitlines() for word in line.removeprefix("+ ").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_clock_edges_cross_the_threshold_at_a_corner():
    period = frames.PERIOD
    points = clock_points(function.clock_source("Vclk clk_bit 0", 2.75 * period, VDD))
    times = [time for time, _ in points]
    assert times == sorted(times)
    # first rise at half a period, first fall a period in
    assert points[1:4] == [(pytest.approx(period / 2), 0.0), (pytest.approx(period / 2 + 0.25e-9), pytest.approx(VDD / 2 + 1e-3)),
                           (pytest.approx(period / 2 + 0.5e-9), VDD)]
    assert points[4:7] == [(pytest.approx(period), VDD), (pytest.approx(period + 0.25e-9), pytest.approx(VDD / 2 - 1e-3)),
                           (pytest.approx(period + 0.5e-9), 0.0)]
    edges = (len(points) - 1) // 3
    assert edges == 5


def test_clock_corners_keep_their_spacing_late_in_a_run():
    late = clock_points(function.clock_source("Vclk clk_bit 0", 420 * frames.PERIOD, VDD))[-3:]
    assert late[1][0] - late[0][0] == pytest.approx(0.25e-9, abs=1e-15)
    assert late[2][0] - late[1][0] == pytest.approx(0.25e-9, abs=1e-15)


def test_clock_without_a_period_fails():
    with pytest.raises(ValueError):
        function.clock_source("Vclk clk_bit 0", frames.PERIOD / 2, VDD)


def test_top_deck_bad_code_fails():
    with pytest.raises(ValueError):
        function.top_deck(1234, VDD, (0, -1))


def test_second_difference_known_answer_and_step():
    decks = []

    def simulate(body, name, wanted):
        decks.append((name, body))
        log = "node0 = -0.0017\nnode1 = 0.8628\nnode2 = 0.8647\nnode3 = 0.8663\n"
        return ngspice.values(log, wanted)

    value, levels = function.second_difference(1595, VDD, simulate, "5n", "node")
    assert value == pytest.approx(0.8628 - 2 * 0.8647 + 0.8663, abs=1e-12)
    assert value == pytest.approx(-0.3e-3, abs=1e-9)
    assert levels == [0.8628, 0.8647, 0.8663]
    assert decks[0][0] == "node_1595" and " 0 5n\n" in decks[0][1]
    assert function.second_difference(1595, VDD, simulate)[0] == pytest.approx(value)
    assert decks[1][0] == "search_1595" and f" 0 {function.STEP}\n" in decks[1][1]


def test_second_difference_missing_level_fails():
    def simulate(body, name, wanted):
        return ngspice.values("node0 = 0\nnode1 = 0.86\nnode3 = 0.87\n", wanted)

    with pytest.raises(SimulationError):
        function.second_difference(1595, VDD, simulate)


def test_top_deck_runs_at_the_fine_step():
    deck = function.top_deck(1234, VDD, (0, 613))
    assert [line for line in deck.splitlines() if line.startswith(".tran")][0].endswith(f" 0 {function.FINE_STEP}")
