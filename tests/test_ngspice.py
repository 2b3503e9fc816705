import pytest

from redac import ngspice


def test_values_reads_last_value():
    log = "a = 1\nnode0 = 2.5e-3\n  node0 = -4.0E+00 \njunk line\n"
    assert ngspice.values(log, ["node0", "a"]) == {"a": 1.0, "node0": -4.0}


def test_missing_value_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("a = 1\nb = oops\n", ["b"])


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0 1 0 4\n 1e-9 2 1e-9 5\n")
    assert ngspice.read_table(path, 2) == [[0.0, 1e-9], [1.0, 2.0], [4.0, 5.0]]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice.read_table(tmp_path / "none.txt", 2)


def test_failed_run_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("R1 a 0 1k\nVx a 0 1\n.tran 1n 10n\n.control\nrun\nmeas tran x find v(nothere) at=5n\n.endc",
                    tmp_path, "bad")


def test_signoff_files_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_files()
