import numpy as np
import pytest

from redac import calibration

VDD = 1.8


def table(trims, busy, done, fail, step=1e-6):
    """A saved table: time, busy, done, fail and the twelve trim bits, one row per step."""
    time = calibration.START + step * np.arange(len(trims))
    columns = [time, np.asarray(busy) * VDD, np.asarray(done) * VDD, np.asarray(fail) * VDD]
    columns += [np.array([(trim >> k & 1) * VDD for trim in trims]) for k in range(12)]
    return [list(column) for column in columns]


def test_search_known_answer():
    trims = [0, 2048, 2048, 1024, 1536, 1536, 1536]
    found = calibration.read_search(table(trims, [0, 1, 1, 1, 1, 0, 0], [0, 0, 0, 0, 0, 1, 1], [0] * 7), VDD)
    assert found == (1536, 3, pytest.approx(5e-6), "done")


def test_failure_reported():
    found = calibration.read_search(table([5, 2048, 5], [1, 1, 0], [0, 0, 0], [0, 0, 1]), VDD)
    assert found[0] == 5 and found[3] == "fail"


def test_never_started_fails():
    with pytest.raises(ValueError):
        calibration.read_search(table([0, 0], [0, 0], [0, 0], [0, 0]), VDD)


def test_never_ended_fails():
    with pytest.raises(ValueError):
        calibration.read_search(table([0, 2048], [1, 1], [0, 0], [0, 0]), VDD)


def test_progress_of_unfinished_run():
    trims = [0, 2048, 2048, 3072, 1024]
    reached, trim, changes, busy = calibration.read_progress(table(trims, [0, 1, 1, 1, 1], [0] * 5, [0] * 5), VDD)
    assert trim == 1024 and changes == 3 and busy
    assert reached == pytest.approx(calibration.START + 4e-6)


def test_progress_before_start_fails():
    with pytest.raises(ValueError):
        calibration.read_progress(table([0, 0, 0], [0, 0, 0], [0] * 3, [0] * 3), VDD)


def test_deck_runs_in_chunks_and_stops_at_the_end():
    deck = calibration.calibration_deck(VDD, end=1e-3)
    assert deck.count("wrdata calibration.txt") == 2
    assert "repeat 3" in deck
    assert f"stop when v(cal_done) > {VDD / 2}" in deck
