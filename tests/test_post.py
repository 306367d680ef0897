import pytest

from gabrine import post
from gabrine.measure import MeasureError
from gabrine.stimulus import LSB, VREFL
import numpy as np

from gabrine.spicelog import read_tables
from synthetic import (ROOT, converter_log, deck_params, encoder_input_log, ramp_input, staircase_input, table_log,
                       write_run)

VDD = 1.8
FCLK = 100e6


def staircase_run(tmp_path, **options):
    params = deck_params("adc_function")
    stop = params["tstart"] + 16 * params["thold"] + 30e-9
    write_run(tmp_path, converter_log(params, staircase_input(params), stop, **options))
    return post.Run("adc_function", tmp_path, VDD, FCLK, root=ROOT)


def ramp_run(tmp_path, bench="adc_ramp", **options):
    params = deck_params(bench)
    stop = params["tstart"] + params["tramp"] + 40e-9
    write_run(tmp_path, encoder_input_log(params, ramp_input(params), stop, **options))
    return post.ReplayRun(bench, tmp_path, VDD, FCLK, root=ROOT)


def replayed_staircase_run(tmp_path, **options):
    params = deck_params("adc_function")
    stop = params["tstart"] + 16 * params["thold"] + 30e-9
    write_run(tmp_path, encoder_input_log(params, staircase_input(params), stop, **options))
    return post.ReplayRun("adc_function", tmp_path, VDD, FCLK, root=ROOT)


def test_staircase_replayed_through_the_rtl_has_no_errors(tmp_path):
    figures = post.function(replayed_staircase_run(tmp_path))
    assert figures["code_errors"] == 0
    assert figures["checked_codes"] == 16 * per_level()


def test_replayed_staircase_counts_a_cleared_thermometer_line(tmp_path):
    # level 9 holds from conversion 9 + tstart/period on; clearing its top line makes it read 8
    params = deck_params("adc_function")
    conversion = round((params["tstart"] + 9 * params["thold"] + 20e-9 - params["tclock0"]) * FCLK)
    figures = post.function(replayed_staircase_run(tmp_path, bubble=(conversion, 8)))
    assert figures["code_errors"] == 1


def per_level():
    return round(deck_params("adc_function")["thold"] * FCLK)


def test_staircase_at_the_stated_latency_has_no_errors(tmp_path):
    figures = post.function(staircase_run(tmp_path, latency=2))
    assert figures["code_errors"] == 0
    assert figures["checked_codes"] == 16 * per_level()


@pytest.mark.parametrize("latency", [1, 3, 4])
def test_staircase_catches_a_wrong_latency(tmp_path, latency):
    figures = post.function(staircase_run(tmp_path, latency=latency))
    assert figures["code_errors"] >= 15 * min(abs(latency - 2), 2)


def test_staircase_catches_swapped_code_bits(tmp_path):
    figures = post.function(staircase_run(tmp_path, bits=(1, 0, 2, 3)))
    # codes whose two low bits differ read wrong: 1, 2, 5, 6, 9, 10, 13 and 14
    assert figures["code_errors"] == 8 * per_level()


def test_staircase_without_valid_is_all_wrong(tmp_path):
    figures = post.function(staircase_run(tmp_path, valid_from=1.0))
    assert figures["code_errors"] == figures["checked_codes"]


def test_log_without_a_valid_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="valid"):
        staircase_run(tmp_path, columns=("v(code0)", "v(code1)", "v(code2)", "v(code3)"))


def test_ideal_ramp(tmp_path):
    figures = post.ramp(ramp_run(tmp_path))
    assert figures["missing_codes"] == 0
    assert figures["dnl_resolution_lsb"] == pytest.approx(1 / deck_params("adc_ramp")["per_lsb"])
    assert figures["dnl_histogram_lsb"] <= figures["dnl_resolution_lsb"] + 1e-9
    assert figures["dnl_lsb"] == pytest.approx(figures["dnl_histogram_lsb"] + figures["dnl_resolution_lsb"])
    assert figures["conversions"] == round(deck_params("adc_ramp")["tramp"] * FCLK)


def test_top_transition_on_the_fast_part_of_the_ramp_fails(tmp_path):
    params = deck_params("adc_ramp")
    stop = params["tstart"] + params["tramp"] + 40e-9
    ramp = ramp_input(params)
    write_run(tmp_path, encoder_input_log(params, lambda time: ramp(time) - 1.2 * LSB, stop))
    with pytest.raises(MeasureError, match="fast part"):
        post.ramp(post.ReplayRun("adc_ramp", tmp_path, VDD, FCLK, root=ROOT))


def ramp_levels(run, first, last):
    params = deck_params("adc_ramp")
    edges = np.array([run.edge(n) for n in range(first, last + 1)])
    return np.clip(np.floor((ramp_input(params)(edges) - VREFL) / LSB), 0, 15).astype(int)


def test_replay_gives_each_conversion_its_code_after_the_latency(tmp_path):
    run = ramp_run(tmp_path)
    first, last = run.edges_between(run.param("tstart"), run.param("tstart") + run.param("tramp"))
    _, codes, valid = run.conversions(first, last)
    assert valid.all()
    assert np.array_equal(codes, ramp_levels(run, first, last))
    assert set(codes) == set(range(16))


def test_replay_one_cycle_early_reads_the_previous_conversion(tmp_path, monkeypatch):
    run = ramp_run(tmp_path)
    first, last = run.edges_between(run.param("tstart"), run.param("tstart") + run.param("tramp"))
    monkeypatch.setattr(post, "LATENCY", 1)
    _, codes, _ = run.conversions(first, last)
    assert np.array_equal(codes[1:], ramp_levels(run, first, last)[:-1])


def test_majority_filter_removes_a_single_bubble(tmp_path):
    params = deck_params("adc_ramp")
    conversion = 150
    level = int(np.floor((ramp_input(params)(params["tclock0"] + conversion * 1e-8) - VREFL) / LSB))
    assert 3 <= level <= 14
    run = ramp_run(tmp_path, bubble=(conversion, level - 3))
    _, codes, _ = run.conversions(conversion, conversion)
    assert codes[0] == level


def test_replay_without_a_thermometer_column_fails(tmp_path):
    columns = [name for name in post.ENCODER_INPUTS if name != "v(therm7)"]
    with pytest.raises(MeasureError, match="therm7"):
        ramp_run(tmp_path, columns=columns)


def test_replay_without_its_image_fails(tmp_path):
    params = deck_params("adc_ramp")
    write_run(tmp_path, encoder_input_log(params, ramp_input(params), 300e-9))
    with pytest.raises(MeasureError, match="replay image"):
        post.ReplayRun("adc_ramp", tmp_path, VDD, FCLK, root=ROOT, image=tmp_path / "missing.vvp")


def late_line_codes(tmp_path, rows_after_fall):
    """Codes of a ramp record whose lowest line still low rises a few print rows after a clock fall."""
    params = deck_params("adc_ramp")
    write_run(tmp_path, encoder_input_log(params, ramp_input(params), 300e-9))
    run = post.ReplayRun("adc_ramp", tmp_path, VDD, FCLK, root=ROOT)
    first, last = run.edges_between(run.param("tstart"), 250e-9)
    _, before, _ = run.conversions(first, last)
    record = run.record
    clock = record["v(clk_logic)"] > 0.9
    fall = np.nonzero(clock[:-1] & ~clock[1:])[0][15]
    columns = {name: record[name].copy() for name in post.ENCODER_INPUTS}
    line = next(name for name in post.ENCODER_INPUTS[::-1][:15] if columns[name][fall] < 0.9)
    start = fall + rows_after_fall
    columns[line][start:start + 4] = 1.8
    write_run(tmp_path, table_log(record["time"], columns))
    run = post.ReplayRun("adc_ramp", tmp_path, VDD, FCLK, root=ROOT)
    _, after, _ = run.conversions(first, last)
    return before, after


def test_decision_before_the_clock_fall_is_taken(tmp_path):
    before, after = late_line_codes(tmp_path, 0)
    assert np.count_nonzero(after != before) == 1
    assert np.all(after - before >= 0) and np.max(after - before) == 1


def test_decision_after_the_clock_fall_is_not_taken(tmp_path):
    before, after = late_line_codes(tmp_path, 2)
    assert np.array_equal(before, after)


def test_ramp_without_valid_fails(tmp_path):
    run = ramp_run(tmp_path, release=1e-6)
    with pytest.raises(MeasureError, match="without valid"):
        post.ramp(run)


def test_ramp_without_the_top_code_prints_no_dnl(tmp_path, monkeypatch, capsys):
    params = deck_params("adc_ramp")
    stop = params["tstart"] + params["tramp"] + 40e-9
    ramp = ramp_input(params)
    write_run(tmp_path, encoder_input_log(params, lambda time: np.minimum(ramp(time), VREFL + 14.5 * LSB), stop))
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FCLK", str(FCLK))
    assert post.main(["adc_ramp"]) == 1
    printed = capsys.readouterr()
    assert "dnl_lsb" not in printed.out
    assert "missing_codes = 1" in printed.out
    assert "code 15 never comes" in printed.err


def test_fine_ramp_resolves_a_hundredth(tmp_path):
    params = deck_params("adc_ramp_fine")
    stop = params["tstart"] + params["tramp"] + 40e-9
    write_run(tmp_path, encoder_input_log(params, ramp_input(params), stop, step=1e-9))
    figures = post.ramp(post.ReplayRun("adc_ramp_fine", tmp_path, VDD, FCLK, root=ROOT))
    assert figures["dnl_resolution_lsb"] == pytest.approx(0.01)
    assert figures["conversions"] == 2000


def ladder_log(tmp_path, tau, end=500e-9):
    release = deck_params("chk_ladder")["trelease"]
    times = np.arange(0.0, end, 0.1e-9)
    columns = {}
    for tap in range(1, 16):
        final = 0.7 + tap * 0.05
        start = 0.7 if tap < 8 else 1.5
        decay = np.exp(-np.clip(times - release, 0, None) / tau)
        columns[f"v(tap{tap})"] = final + (start - final) * decay
    write_run(tmp_path, table_log(times, columns))


def test_ladder_settling_of_a_known_time_constant(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    ladder_log(tmp_path, tau=5e-9)
    figures = post.ladder_settling(tmp_path)
    # tap 8 starts 0.4 V from its final value, the farthest of all
    assert figures["slowest_tap"] == 8
    assert figures["settle_ns"] == pytest.approx(5 * np.log(0.4 / 0.01), abs=0.15)


def test_ladder_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    ladder_log(tmp_path, tau=100e-9)
    with pytest.raises(MeasureError, match="not settled"):
        post.ladder_settling(tmp_path)


def tone_run(tmp_path, **options):
    params = deck_params("adc_dynamic")
    fin = FCLK * params["cycles"] / params["samples"]
    middle, swing = (VREFL + 16 * LSB + VREFL) / 2, 8 * LSB

    def vin(time):
        return middle + swing * np.sin(2 * np.pi * fin * np.clip(time - params["tsettle"], 0, None))

    stop = params["tsettle"] + (params["samples"] + 3) / FCLK
    pins = read_tables(converter_log(params, vin, stop, step=0.5e-9, **options))
    inputs = read_tables(encoder_input_log(params, vin, stop))
    columns = {name: wave for name, wave in {**inputs, **pins}.items() if name != "time"}
    write_run(tmp_path, table_log(inputs["time"], columns))
    return post.ReplayRun("adc_dynamic", tmp_path, VDD, FCLK, root=ROOT)


def test_routed_codes_that_match_the_replay_give_no_disagreement(tmp_path):
    figures = post.dynamic(tone_run(tmp_path))
    assert figures["routed_disagreements"] == 0
    assert figures["sndr_db"] > 20


def test_routed_codes_with_swapped_bits_disagree_where_the_bits_differ(tmp_path):
    run = tone_run(tmp_path, bits=(1, 0, 2, 3))
    first, _ = run.edges_between(run.param("tsettle"), run.param("tsettle") + run.period)
    _, codes, _ = run.conversions(first, first + int(run.param("samples")) - 1)
    differing = np.count_nonzero((codes & 1) != ((codes >> 1) & 1))
    assert differing > 10
    assert post.dynamic(run)["routed_disagreements"] == differing


def test_routed_codes_one_cycle_late_disagree(tmp_path):
    assert post.dynamic(tone_run(tmp_path, latency=3))["routed_disagreements"] > 30


def test_tone_without_the_routed_encoders_pins_fails(tmp_path):
    run = tone_run(tmp_path)
    del run.record["v(code2)"]
    with pytest.raises(MeasureError, match="code2"):
        post.dynamic(run)
