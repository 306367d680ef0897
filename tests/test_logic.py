import math
import sys

import pytest

from gabrine import logic, model
from gabrine.logic import LogicError


def script(tmp_path, text, status=0):
    path = tmp_path / "image.py"
    path.write_text(f"import sys\nprint({text!r})\nsys.exit({status})\n")
    return [sys.executable, str(path)]


def test_figure_is_read():
    assert logic.read_figure("levels = 16\nfailures = 3\nchecks = 250\n", "failures") == 3


def test_figure_ignores_longer_names():
    assert logic.read_figure("failures_shown = 9\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", [
    "checks = 250\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures=2\n",
    "failures = 2 of 250\n",
])
def test_missing_twice_or_garbled_figure_fails(text):
    with pytest.raises(LogicError):
        logic.read_figure(text, "failures")


def test_run_without_checks_fails():
    with pytest.raises(LogicError):
        logic.read_run("checks = 0\nfailures = 0\n", "failures")
    assert logic.read_run("checks = 12\nunknown_outputs = 4\n", "unknown_outputs") == (4, 12)


def test_failing_image_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run_image(script(tmp_path, "checks = 5\nfailures = 0", status=1), tmp_path / "run.log")
    assert (tmp_path / "run.log").read_text().startswith("checks = 5")


def test_image_output_is_returned(tmp_path):
    text = logic.run_image(script(tmp_path, "checks = 5\nfailures = 2"), tmp_path / "run.log")
    assert logic.read_run(text, "failures") == (2, 5)


def test_single_bubble_case_moves_its_slices_between_neighbours():
    case = next(case for case in logic.CASES if case.name == "single_bubbles")
    params = case.params()
    transition = [tap + offset for tap, offset in zip(params["tap"], params["offset"])]
    assert transition[0] == pytest.approx(0.82)
    assert transition[1] == pytest.approx(0.80)
    # slice 4 lands between slices 5 and 6, slice 15 between 13 and 14
    assert transition[4] < transition[3] < transition[5]
    assert transition[12] < transition[14] < transition[13]


def test_cases_draw_no_charge_from_vin():
    for case in logic.CASES:
        params = case.params()
        for phase in model.PHASES:
            for point in range(1, model.POINTS + 1):
                assert params[f"{phase}_charge_{point}"] == [0.0] * 15


def test_decision_time_follows_the_regeneration_law():
    params = logic.CASES[0].params()
    expected = 0.5e-9 + 50e-12 * math.log(0.9 / (5.0 * 0.005))
    assert logic.decision_time(params, 0.005) == pytest.approx(expected, rel=1e-9)
    assert logic.decision_time(params, -0.005) == pytest.approx(expected, rel=1e-9)
    assert logic.decision_time(params, 0.010) == pytest.approx(expected - 50e-12 * math.log(2), rel=1e-9)


def test_slow_slice_is_refused():
    params = logic.CASES[0].params()
    logic.check_timing(params)
    params["tau"][7] = 1e-9
    with pytest.raises(LogicError):
        logic.check_timing(params)
