import pytest

from gabrine.stimulus import code_centre, coherent_tone, pwl_text, ramp, seeded_pwl, staircase


def test_code_centres():
    assert code_centre(0) == pytest.approx(0.725)
    assert code_centre(15) == pytest.approx(1.475)


def test_staircase_levels_and_times():
    points = staircase([0, 1, 2], start=100e-9, hold=60e-9, edge=1e-9)
    assert points[0] == (0.0, pytest.approx(0.725))
    assert points[2] == (pytest.approx(160e-9), pytest.approx(0.725))
    assert points[3] == (pytest.approx(161e-9), pytest.approx(0.775))
    assert points[-1] == (pytest.approx(280e-9), pytest.approx(0.825))


def test_ramp_rises():
    points = ramp(0.675, 1.525, 50e-9, 1e-6)
    assert points[-1] == (pytest.approx(1.05e-6), 1.525)


def test_coherent_tone_near_nyquist():
    frequency, cycles = coherent_tone(100e6, 64)
    assert cycles == 31
    assert frequency == pytest.approx(48.4375e6)
    frequency, cycles = coherent_tone(100e6, 100)
    assert cycles == 49


def test_coherent_tone_rejects_tiny_records():
    with pytest.raises(ValueError):
        coherent_tone(100e6, 2)


def test_seeded_pwl_repeats():
    first = seeded_pwl(7, 10, 1e-9, 0.01)
    assert first == seeded_pwl(7, 10, 1e-9, 0.01)
    assert first != seeded_pwl(8, 10, 1e-9, 0.01)


def test_pwl_text_refuses_falling_time():
    assert pwl_text([(0, 0.7), (1e-9, 0.8)]) == "pwl(0 0.7 1e-09 0.8)"
    with pytest.raises(ValueError):
        pwl_text([(0, 0.7), (0, 0.8)])
