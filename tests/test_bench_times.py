import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_times", Path(__file__).parent.parent / "scripts/bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def make_run(folder, deck, log, seconds):
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("log\n")
    os.utime(folder / deck, (1000, 1000))
    os.utime(folder / log, (1000 + seconds, 1000 + seconds))


def test_runs_known_answer(tmp_path):
    make_run(tmp_path / "spec/chain/tt", "run.sp", "run.log", 120)
    make_run(tmp_path / "spec/function/ss_cold", "header.spice", "command.log", 300)
    found = sorted(bench_times.runs(tmp_path / "spec"))
    assert found == [("chain", "tt", pytest.approx(120)), ("function", "ss_cold", pytest.approx(300))]


def test_main_prints_totals(tmp_path, capsys):
    make_run(tmp_path / "spec/chain/tt", "run.sp", "run.log", 120)
    make_run(tmp_path / "spec/chain/tt/1", "run.sp", "run.log", 60)
    assert bench_times.main([str(tmp_path)]) == 0
    assert "bench time chain, all runs: 3.0 min" in capsys.readouterr().out


def test_main_without_runs_fails(tmp_path):
    (tmp_path / "spec/chain/tt").mkdir(parents=True)
    (tmp_path / "spec/chain/tt/run.sp").write_text("* deck without its log\n")
    assert bench_times.main([str(tmp_path)]) == 1
    assert bench_times.main([str(tmp_path / "nothing")]) == 1
