import pytest

from redac import frames


def test_bits_are_lsb_first():
    assert frames.bits_of(1) == [1] + [0] * 9
    assert frames.bits_of(512) == [0] * 9 + [1]


@pytest.mark.parametrize("code", [-1, 1024, 3.5])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        frames.bits_of(code)


def test_levels_follow_the_frame():
    bit, rel, samp = frames.levels([512])
    high = [time for time, value in bit if value == 1]
    assert high == [pytest.approx(12 * frames.PERIOD)]
    assert (13 * frames.PERIOD, 1) in rel
    assert samp[-2] == (pytest.approx(15.5 * frames.PERIOD), 0)


def test_pwl_edges():
    text = frames.pwl([(1e-6, 1), (2e-6, 0)], 1.8)
    assert text.startswith("pwl(0.000000e+00 0.0 1.000000e-06 0")
    assert "1.000500e-06 1.8" in text


def test_sample_time_is_in_hold():
    assert frames.sample_time(2) == pytest.approx(20e-6 + 15.4 * frames.PERIOD)
    assert 13 * frames.PERIOD < frames.sample_time(0) < 15.5 * frames.PERIOD
