import importlib.util
import json
import os
import sys
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_times", Path(__file__).parent.parent / "scripts/bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)
TICKS = bench_times.TICKS
Reading = bench_times.Reading


def make_run(folder, deck, log, seconds):
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("log\n")
    os.utime(folder / deck, (1000, 1000))
    os.utime(folder / log, (1000 + seconds, 1000 + seconds))


def make_record(path, cpu, parts, **more):
    record = {"configuration": "redac", "wall_seconds": 600.0, "cpu_seconds": cpu, "parts": parts,
              "interval": 0.2, "samples": 10, "processes": 3, "sampler_seconds": 1.0, "error": None}
    record.update(more)
    path.write_text(json.dumps(record))
    return path


# WALL TIME
def test_runs_known_answer(tmp_path):
    make_run(tmp_path / "spec/chain/tt", "run.sp", "run.log", 120)
    make_run(tmp_path / "spec/function/ss_cold", "header.spice", "command.log", 300)
    found = sorted(bench_times.runs(tmp_path / "spec"))
    assert found == [("chain", "tt", pytest.approx(120)), ("function", "ss_cold", pytest.approx(300))]


def test_wall_totals(tmp_path):
    make_run(tmp_path / "spec/chain/tt", "run.sp", "run.log", 120)
    make_run(tmp_path / "spec/chain/tt/1", "run.sp", "run.log", 60)
    assert "bench time chain, all runs: 3.0 min on one thread each" in bench_times.wall_lines(tmp_path / "spec")


def test_wall_without_runs_fails(tmp_path):
    (tmp_path / "spec/chain/tt").mkdir(parents=True)
    (tmp_path / "spec/chain/tt/run.sp").write_text("* deck without its log\n")
    with pytest.raises(bench_times.AccountingError):
        bench_times.wall_lines(tmp_path / "spec")
    with pytest.raises(bench_times.AccountingError):
        bench_times.wall_lines(tmp_path / "nothing/spec")


# STAT LINES
def test_stat_known_answer():
    fields = ["S", "41"] + ["0"] * 9 + ["1500", "300", "40", "10"] + ["0"] * 4 + ["777"] + ["0"] * 30
    reading = bench_times.parse_stat("1234 (ngspice (b) x) " + " ".join(fields) + "\n")
    assert reading == Reading(1234, 41, 777, 1800, 50, "ngspice (b) x")
    assert reading.own / TICKS == pytest.approx(1800 / os.sysconf("SC_CLK_TCK"))


@pytest.mark.parametrize("text", ["", "1234 (ngspice) S 41 0 0", "1234 ngspice S", "x (ngspice) " + "a " * 50])
def test_garbled_stat_fails(text):
    with pytest.raises(bench_times.AccountingError):
        bench_times.parse_stat(text)


# ATTRIBUTION
def place_of(places):
    return lambda pid: places.get(pid)


def reading(pid, ppid, own, children=0, command="ngspice"):
    return Reading(pid, ppid, 1, own, children, command)


@pytest.mark.parametrize("first, second", [(500, 200), (200, 500)])
def test_benches_apart(tmp_path, first, second):
    places = {20: tmp_path / "spec/droop/tt", 30: tmp_path / "faults/swapped/spec/droop/tt"}
    sampler = bench_times.Sampler(tmp_path, 10, place_of(places))
    shell = reading(10, 1, 0, command="sh")
    signoff = reading(11, 10, 50, command="python3")
    sampler.take({10: shell, 11: signoff, 20: reading(20, 11, first - 20), 30: reading(30, 11, second)})

    # the droop run reaped with 20 ticks after its last reading
    sampler.take({10: shell, 11: reading(11, 10, 60, first, "python3"), 30: reading(30, 11, second)})
    sampler.take({10: shell, 11: reading(11, 10, 70, first, "python3")})
    assert sampler.seconds() == {"spec/droop": pytest.approx(first / TICKS), "faults/swapped": pytest.approx(second / TICKS),
                                 "other:python3": pytest.approx(70 / TICKS), "other:sh": 0}


def test_reaped_child_counted_once(tmp_path):
    sampler = bench_times.Sampler(tmp_path, 10, place_of({20: tmp_path / "spec/function/tt"}))
    shell = reading(10, 1, 0, command="sh")
    sampler.take({10: shell, 20: reading(20, 10, 30, 0, "python3"), 21: reading(21, 20, 100)})
    sampler.take({10: shell, 20: reading(20, 10, 40, 150, "python3")})
    sampler.take({10: shell, 20: reading(20, 10, 45, 150, "python3"), 22: reading(22, 20, 300)})
    assert sampler.seconds()["spec/function"] == pytest.approx(495 / TICKS)


def test_outside_the_folder_is_not_a_bench(tmp_path):
    sampler = bench_times.Sampler(tmp_path / "redac", 10, place_of({20: tmp_path / "redac_core/spec/core/tt"}))
    sampler.take({10: reading(10, 1, 0), 20: reading(20, 10, 100), 99: reading(99, 1, 100)})
    assert sampler.seconds() == {"other:ngspice": pytest.approx(100 / TICKS)}


def test_names():
    assert bench_times.name("spec/model") == "bench model"
    assert bench_times.name("faults/follower_pair_not_native") == "fault follower_pair_not_native"
    assert bench_times.name("drc") == "check drc"
    assert bench_times.name("cells") == "check extraction and lvs"
    assert bench_times.place("/b/redac", "/b/redac/faults/x/spec/startup/tt") == "faults/x"
    assert bench_times.place("/b/redac", "/b/redac_core/spec/core") is None


# RECORDS AND LINES
def test_lines_known_answer(tmp_path):
    record = make_record(tmp_path / "redac.json", 900.0, {"spec/model": 600.0, "faults/swapped": 240.0, "other:python3": 30.0})
    lines = bench_times.cpu_lines(record)
    assert lines[:3] == ["cpu bench model: 10.0 min (600 s)", "cpu fault swapped: 4.0 min (240 s)",
                         "cpu signoff own and other: 1.0 min (60 s), of which python3 30 s, unsampled 30 s"]
    assert "cpu spec check redac: 10.0 min (600 s)" in lines
    assert "cpu configuration redac: 15.0 min (900 s) (wall 10.0 min)" in lines
    assert bench_times.total_lines([record, record]) == ["cpu total: 30.0 min (1800 s) (wall 20.0 min) over redac, redac"]


@pytest.mark.parametrize("text", ["", "{", "[]", '{"configuration": "redac"}'])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "redac.json").write_text(text)
    with pytest.raises(bench_times.AccountingError):
        bench_times.cpu_lines(tmp_path / "redac.json")
    assert bench_times.main(["total", str(tmp_path / "redac.json")]) == 1


def test_no_process_or_sampler_error_fails(tmp_path):
    with pytest.raises(bench_times.AccountingError):
        bench_times.cpu_lines(make_record(tmp_path / "a.json", 10.0, {"other:python3": 10.0}))
    with pytest.raises(bench_times.AccountingError):
        bench_times.cpu_lines(make_record(tmp_path / "b.json", 10.0, {"spec/x": 5.0}, error="garbled stat line"))
    assert bench_times.main(["total"]) == 1
    assert bench_times.main(["print", str(tmp_path / "nothing"), str(tmp_path / "nothing.json")]) == 1


# A LIVE COMMAND
def test_run_measures_a_busy_child(tmp_path, capsys):
    folder = tmp_path / "redac"
    make_run(folder / "spec/busy/tt", "run.sp", "run.log", 1)
    busy = ("import os, subprocess, sys, time\n"
            "os.environ['SIGNOFF_DIR'] = sys.argv[1]\n"
            "code = 'import time\\nwhile time.process_time() < 0.6: pass'\n"
            "subprocess.run([sys.executable, '-c', code], check=True)\n")
    command = [sys.executable, "-c", busy, str(folder / "spec/busy/tt")]
    assert bench_times.main(["run", str(folder), str(tmp_path / "redac.json"), "--", *command]) == 0
    parts = json.loads((tmp_path / "redac.json").read_text())["parts"]
    assert 0.5 < parts["spec/busy"] < 0.9
    assert "cpu bench busy: 0.0 min (1 s)" in capsys.readouterr().out


def test_run_passes_the_failure_on(tmp_path):
    assert bench_times.main(["run", str(tmp_path), str(tmp_path / "x.json"), "--", sys.executable, "-c", "exit(3)"]) == 3


def test_fault_build_in_a_copy(tmp_path):
    folder = tmp_path / "build/signoff/redac_core"
    (folder / "faults/dummies").mkdir(parents=True)
    (folder / "faults/dummies/build.log.cmd").write_text(f"cd {tmp_path}/copy/h_cpu && bash -eo pipefail -c 'make layout'\n")
    (folder / "faults/other/").mkdir(parents=True)
    (folder / "faults/other/run.log.cmd").write_text(f"cd {tmp_path} && signoff run\n")
    places = {11: tmp_path, 20: tmp_path / "copy/h_cpu", 21: tmp_path / "copy/h_cpu/layout"}
    sampler = bench_times.Sampler(folder, 10, place_of(places))
    sampler.take({10: reading(10, 1, 0), 11: reading(11, 10, 40, command="python3"),
                  20: reading(20, 11, 10, command="bash"), 21: reading(21, 11, 300, command="magic")})
    assert sampler.seconds() == {"faults/dummies": pytest.approx(310 / TICKS), "other:python3": pytest.approx(40 / TICKS),
                                 "other:ngspice": 0}


def test_parent_placed_after_its_child(tmp_path):
    places = {20: None, 21: tmp_path / "faults/dummies/run/cells/core"}
    sampler = bench_times.Sampler(tmp_path, 10, lambda pid: places[pid])
    sampler.take({10: reading(10, 1, 0), 20: reading(20, 10, 50, command="python3"), 21: reading(21, 20, 100)})
    places[20] = tmp_path / "faults/dummies/run"
    sampler.take({10: reading(10, 1, 0), 20: reading(20, 10, 60, command="python3"), 21: reading(21, 20, 200)})
    assert sampler.seconds() == {"faults/dummies": pytest.approx(260 / TICKS), "other:ngspice": 0}
