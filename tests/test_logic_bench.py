import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parent.parent / "scripts/logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

LOG = """search nominal RC: trim 65c, best 65c
FAIL 12 ns reset: 2 unknown outputs with clocks stopped
clk_bit periods = 95791
failures = {failures}
unknown_outputs = {unknown}
end of bench
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_known_answer_both_orders(tmp_path):
    first = write(tmp_path, "a.log", LOG.format(failures=3, unknown=0))
    second = write(tmp_path, "b.log", LOG.format(failures=0, unknown=2))
    assert logic_bench.read_log(first) == (3, 0)
    assert logic_bench.read_log(second) == (0, 2)


@pytest.mark.parametrize("text", [
    LOG.format(failures="x", unknown=0),
    LOG.format(failures="-1", unknown=0),
    LOG.format(failures=0, unknown=0).replace("unknown_outputs = 0\n", ""),
    LOG.format(failures=0, unknown=0) + "failures = 0\n",
    LOG.format(failures=0, unknown=0).replace("end of bench\n", ""),
    "cycle limit reached after 200000 clk_bit periods in reset\n" + LOG.format(failures=0, unknown=0),
    "",
])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_log(write(tmp_path, "bench.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_log(tmp_path / "none.log")


def test_crash_without_failures_fails(tmp_path):
    clean = write(tmp_path, "clean.log", LOG.format(failures=0, unknown=0))
    failing = write(tmp_path, "failing.log", LOG.format(failures=4, unknown=0))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge(1, clean)
    assert logic_bench.judge(1, failing) == (4, 0)
    assert logic_bench.judge(0, clean) == (0, 0)


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/" + tool)
    assert logic_bench.main(["--out", "/nonexistent/never"]) == 1
    assert "failures =" not in capsys.readouterr().out
