import numpy as np
import pytest

from redac import chain
from redac.ngspice import SimulationError

VDD = 1.8
LSB = VDD / 1024


def write_table(path, node, vout, settle):
    times = 10e-6 * np.arange(1, len(node) + 1) + 9.6875e-6
    rows = [f"{t:.10e} {n:.10e} {t:.10e} {v:.10e} {t:.10e} {s:.10e}" for t, n, v, s in zip(times, node, vout, settle)]
    path.write_text("\n".join(rows) + "\n")
    return path


def levels():
    return np.linspace(0.2, VDD - 0.3, 16)


def test_known_bow_gain_and_offset(tmp_path):
    node = levels()
    bump = np.zeros(16)
    bump[5] = 2 * LSB
    settle = np.zeros(16)
    settle[3] = -0.5 * LSB
    table = write_table(tmp_path / "chain.txt", node, 0.99 * node + 0.010 + bump, settle)
    figures = chain.measure(table, VDD)

    # a lone bump of 2 LSB keeps 2 (1 - 1/16 - d^2/sum d^2) of itself after the best line
    spread = (np.arange(16) - 7.5) ** 2
    assert figures["error_lsb"] == pytest.approx(2 * (1 - 1 / 16 - spread[5] / spread.sum()), rel=1e-6)
    assert figures["settle_lsb"] == pytest.approx(0.5, rel=1e-6)
    # the bump below the middle also tilts the best line by 2 LSB (5 - 7.5) / (pitch sum d^2)
    pitch = node[1] - node[0]
    assert figures["gain"] == pytest.approx(0.99 + 2 * LSB * (5 - 7.5) / (pitch * spread.sum()), rel=1e-6)
    tilt = 2 * LSB * (5 - 7.5) / (pitch * spread.sum())
    assert figures["offset_mv"] == pytest.approx(1e3 * (0.010 + 2 * LSB / 16 - tilt * node.mean()), rel=1e-6)


def test_straight_chain_has_no_error(tmp_path):
    node = levels()
    table = write_table(tmp_path / "chain.txt", node, 1.002 * node - 0.0004, np.zeros(16))
    assert chain.measure(table, VDD)["error_lsb"] < 1e-4


def test_worst_in_both_orders(tmp_path):
    node = levels()
    bow = np.zeros(16)
    bow[2], bow[12] = 1.0 * LSB, -3.0 * LSB
    settle = np.zeros(16)
    settle[1], settle[9] = 0.2 * LSB, -0.7 * LSB
    forward = chain.measure(write_table(tmp_path / "forward.txt", node, node + bow, settle), VDD)
    backward = chain.measure(write_table(tmp_path / "backward.txt", node[::-1], (node + bow)[::-1], settle[::-1]), VDD)
    assert forward["error_lsb"] == pytest.approx(backward["error_lsb"], rel=1e-9)
    assert forward["error_lsb"] > 2.0
    assert forward["settle_lsb"] == backward["settle_lsb"] == pytest.approx(0.7, rel=1e-6)


def test_lsb_follows_supply(tmp_path):
    node = levels()
    bump = np.zeros(16)
    bump[0] = 1e-3
    table = write_table(tmp_path / "chain.txt", node, node + bump, np.zeros(16))
    assert chain.measure(table, 0.9)["error_lsb"] == pytest.approx(2 * chain.measure(table, 1.8)["error_lsb"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        chain.measure(tmp_path / "chain.txt", VDD)


def test_garbled_table_fails(tmp_path):
    table = write_table(tmp_path / "chain.txt", levels(), levels(), np.zeros(16))
    table.write_text(table.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(SimulationError):
        chain.measure(table, VDD)


def test_short_table_fails(tmp_path):
    table = write_table(tmp_path / "chain.txt", levels()[:15], levels()[:15], np.zeros(15))
    with pytest.raises(SimulationError):
        chain.measure(table, VDD)


def test_empty_table_fails(tmp_path):
    (tmp_path / "chain.txt").write_text("")
    with pytest.raises(SimulationError):
        chain.measure(tmp_path / "chain.txt", VDD)


def test_non_finite_level_fails(tmp_path):
    vout = levels().copy()
    vout[4] = np.nan
    with pytest.raises(ValueError):
        chain.measure(write_table(tmp_path / "chain.txt", levels(), vout, np.zeros(16)), VDD)


def test_bad_supply_fails(tmp_path):
    table = write_table(tmp_path / "chain.txt", levels(), levels(), np.zeros(16))
    with pytest.raises(ValueError):
        chain.measure(table, 0.0)
    with pytest.raises(ValueError):
        chain.measure(table, "1.8V")


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert chain.main() == 2

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert chain.main() == 1

    write_table(tmp_path / chain.TABLE, levels(), levels(), np.zeros(16))
    capsys.readouterr()
    assert chain.main() == 0
    printed = capsys.readouterr().out
    assert "error_lsb = " in printed and "settle_lsb = " in printed


def test_offsets_at_the_ends_and_middle(tmp_path):
    node = levels()
    # 1 mV at 0 V, rising 2 mV per volt, levels written top first
    vout = node + 0.001 + 0.002 * node
    figures = chain.measure(write_table(tmp_path / "chain.txt", node[::-1], vout[::-1], np.zeros(16)), VDD)
    assert figures["offset_low_mv"] == pytest.approx(1.4, rel=1e-6)
    assert figures["offset_middle_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["offset_high_mv"] == pytest.approx(1.0 + 2 * (VDD - 0.3), rel=1e-6)


def test_offsets_need_levels_around_the_middle(tmp_path):
    node = np.linspace(0.2, 0.9, 16)
    with pytest.raises(ValueError):
        chain.measure(write_table(tmp_path / "chain.txt", node, node, np.zeros(16)), VDD)
