import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("frame_stimulus", ROOT / "scripts/frame_stimulus.py")
frame_stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(frame_stimulus)


def deck(codes_line):
    return "\n".join(["Title", "* CONVERSIONS", frame_stimulus.BEGIN, codes_line, frame_stimulus.END, ".end"])


def source_text(text, name):
    """The PWL text of one source in a rewritten deck, its continuation lines joined."""
    lines = text.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(f"V{name} "))
    body = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    return " ".join(body)


def test_code_one_drives_bit_zero_in_period_three():
    text = frame_stimulus.rewrite(deck("* codes 1"))
    bit = source_text(text, "bit")
    assert "1.875000e-06 0 1.875500e-06 {vdd}" in bit
    assert "2.500000e-06 {vdd} 2.500500e-06 0" in bit
    assert bit.count("{vdd}") == 2


def test_sampling_follows_the_frame():
    samp = source_text(frame_stimulus.rewrite(deck("* codes 0")), "samp")
    assert "8.125000e-06 0 8.125500e-06 {vdd}" in samp
    assert "9.687500e-06 {vdd} 9.688000e-06 0" in samp
    rel = source_text(frame_stimulus.rewrite(deck("* codes 0")), "rel")
    assert "8.125000e-06 0 8.125500e-06 {vdd}" in rel


def test_frames_keep_their_order():
    first = source_text(frame_stimulus.rewrite(deck("* codes 2 0")), "bit")
    second = source_text(frame_stimulus.rewrite(deck("* codes 0 2")), "bit")
    # bit 1 of code 2 is high in period 4 of its own frame
    assert "2.500000e-06 0 2.500500e-06 {vdd}" in first
    assert "1.250000e-05 0 1.250050e-05 {vdd}" not in first
    assert "1.250000e-05 0 1.250050e-05 {vdd}" in second
    assert "2.500000e-06 0 2.500500e-06 {vdd}" not in second


def test_buffers_are_kit_cells_on_vdda_behind_a_resistor():
    text = frame_stimulus.rewrite(deck("* codes 5"))
    for name in ("bit", "rel", "samp"):
        assert f"R{name} {name}_src {name}_in 1k" in text
        assert f"X{name} {name}_in 0 0 VDDA VDDA {name} sky130_fd_sc_hd__buf_2" in text


def test_rewrite_is_stable():
    once = frame_stimulus.rewrite(deck("* codes 1023 118 0"))
    assert frame_stimulus.rewrite(once) == once


@pytest.mark.parametrize("line", ["* codes 1024", "* codes -1", "* codes 12x", "* codes", "* code 5"])
def test_garbled_codes_fail(line):
    with pytest.raises(ValueError):
        frame_stimulus.rewrite(deck(line))


def test_missing_markers_fail():
    with pytest.raises(frame_stimulus.StimulusError):
        frame_stimulus.rewrite("Title\n* codes 1\n.end")
    with pytest.raises(frame_stimulus.StimulusError):
        frame_stimulus.rewrite(deck("* codes 1") + "\n" + frame_stimulus.BEGIN)


def test_two_codes_lines_fail():
    text = deck("* codes 1").replace("* codes 1", "* codes 1\n* codes 2")
    with pytest.raises(frame_stimulus.StimulusError):
        frame_stimulus.rewrite(text)


def test_level_other_than_a_rail_fails():
    with pytest.raises(frame_stimulus.StimulusError):
        frame_stimulus.symbolic("pwl(0 0 1e-6 0.5)")


def test_check_finds_a_stale_deck(tmp_path):
    stale = tmp_path / "stale.sp"
    stale.write_text(deck("* codes 3"))
    assert frame_stimulus.main(["--check", str(stale)]) == 1
    assert frame_stimulus.main([str(stale)]) == 0
    assert frame_stimulus.main(["--check", str(stale)]) == 0


def test_unreadable_deck_fails(tmp_path):
    assert frame_stimulus.main([str(tmp_path / "missing.sp")]) == 1


@pytest.mark.parametrize("name", ["held.sp", "range.sp"])
def test_bench_stimulus_is_current(name):
    assert frame_stimulus.main(["--check", str(ROOT / "benches" / name)]) == 0
