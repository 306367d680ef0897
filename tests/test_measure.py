import numpy as np
import pytest

from gabrine.measure import MeasureError, code_errors, missing_codes, ramp_linearity, sndr, wakeup_time


def ramp_codes(counts):
    return np.repeat(np.arange(16), counts)


def test_ideal_ramp_has_no_dnl():
    result = ramp_linearity(ramp_codes([20] * 16))
    assert result.worst_dnl == pytest.approx(0.0)
    assert result.worst_inl == pytest.approx(0.0)
    assert result.missing == []


@pytest.mark.parametrize("wide, narrow", [(5, 6), (6, 5)])
def test_wide_and_narrow_code(wide, narrow):
    counts = [20] * 16
    counts[wide] = 32
    counts[narrow] = 8
    result = ramp_linearity(ramp_codes(counts))
    assert result.dnl[wide - 1] == pytest.approx(0.6)
    assert result.dnl[narrow - 1] == pytest.approx(-0.6)
    assert result.worst_dnl == pytest.approx(0.6)


@pytest.mark.parametrize("width, fails", [(1.55, True), (1.40, False)])
def test_dnl_bound_catches_a_code_just_over_half_an_lsb(width, fails):
    # 12 conversions per LSB, with the wide code starting just above a conversion
    per_lsb = 12
    edges = np.concatenate(([0.0], np.cumsum([2.0] + [1.0] * 4 + [width] + [1.0] * 9 + [2.0])))
    levels = (np.arange(1, edges[-1] * per_lsb) - 0.001 * per_lsb) / per_lsb
    codes = np.searchsorted(edges, levels, side="right") - 1
    result = ramp_linearity(np.clip(codes, 0, 15))
    assert result.worst_dnl <= 0.5 + 1e-9
    assert (result.dnl_bound > 0.5) == fails


@pytest.mark.parametrize("order", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_dnl_picks_the_larger_magnitude_in_either_order(order):
    counts = [20] * 16
    counts[3] = round(20 * (1 + order[0]))
    counts[10] = round(20 * (1 + order[1]))
    counts[12] += 20 - counts[3] + 20 - counts[10]
    result = ramp_linearity(ramp_codes(counts))
    assert result.dnl[2] == pytest.approx(order[0])
    assert result.dnl[9] == pytest.approx(order[1])
    assert result.worst_dnl == pytest.approx(0.5)


def test_missing_code_reads_minus_one():
    counts = [20] * 16
    counts[9] = 0
    counts[8] = 40
    result = ramp_linearity(ramp_codes(counts))
    assert result.missing == [9]
    assert result.dnl[8] == pytest.approx(-1.0)
    assert result.dnl[7] == pytest.approx(1.0)


def test_inl_accumulates_with_sign():
    counts = [20] * 16
    counts[2] = 30
    counts[13] = 10
    result = ramp_linearity(ramp_codes(counts))
    assert result.inl[1] == pytest.approx(0.25)
    assert result.inl[5] == pytest.approx(0.5)
    assert result.inl[12] == pytest.approx(0.25)


@pytest.mark.parametrize("codes", [[], [1, 2, 16], [-1, 2, 3], [1.5, 2], [np.nan, 1]])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasureError):
        ramp_linearity(codes)


@pytest.mark.parametrize("end, neighbour", [(15, 14), (0, 1)])
def test_missing_end_code_gives_no_dnl(end, neighbour):
    counts = [20] * 16
    counts[neighbour] = 40
    counts[end] = 0
    with pytest.raises(MeasureError, match=f"code {end} never comes"):
        ramp_linearity(ramp_codes(counts))
    assert missing_codes(ramp_codes(counts)) == [end]


def test_resolution_is_one_conversion_per_code():
    assert ramp_linearity(ramp_codes([20] * 16)).resolution == pytest.approx(0.05)
    assert ramp_linearity(ramp_codes([100] * 16)).resolution == pytest.approx(0.01)


def test_too_short_ramp_fails():
    with pytest.raises(MeasureError, match="too few"):
        ramp_linearity(ramp_codes([2] * 16))


def test_code_errors_counts_mismatches():
    assert code_errors([0, 1, 2, 3], [0, 1, 2, 3]) == 0
    assert code_errors([0, 1, 5, 3], [0, 1, 2, 4]) == 2
    with pytest.raises(MeasureError):
        code_errors([0, 1], [0, 1, 2])


def test_sndr_of_a_tone_and_a_spur():
    samples = 64
    n = np.arange(samples)
    tone = np.sin(2 * np.pi * 31 * n / samples)
    spur = 0.1 * np.sin(2 * np.pi * 7 * n / samples)
    ratio, enob = sndr(tone + spur, 31)
    assert ratio == pytest.approx(20.0, abs=1e-9)
    assert enob == pytest.approx((20.0 - 1.76) / 6.02)
    ratio, _ = sndr(tone + 2 * spur, 31)
    assert ratio == pytest.approx(20.0 - 20 * np.log10(2), abs=1e-9)


def test_sndr_looks_at_the_named_bin():
    samples = 64
    n = np.arange(samples)
    record = np.sin(2 * np.pi * 31 * n / samples) + 0.1 * np.sin(2 * np.pi * 7 * n / samples)
    ratio, _ = sndr(record, 7)
    assert ratio == pytest.approx(-20.0, abs=1e-9)


def test_sndr_of_an_ideal_four_bit_quantiser():
    samples = 4096
    n = np.arange(samples)
    analog = 7.999 * np.sin(2 * np.pi * 2011 * n / samples) + 8.0
    ratio, enob = sndr(np.floor(analog), 2011)
    assert ratio == pytest.approx(6.02 * 4 + 1.76, abs=1.0)
    assert enob == pytest.approx(4.0, abs=0.2)


@pytest.mark.parametrize("record, cycles", [([1.0] * 4, 1), (np.ones(64), 40), (np.full(64, np.nan), 3)])
def test_sndr_rejects_bad_records(record, cycles):
    with pytest.raises(MeasureError):
        sndr(record, cycles)


def wake_record(codes_by_time, valid_from, end=200):
    times = np.arange(0, end, 1.0)
    codes = np.zeros(times.size, dtype=int)
    for start, code in codes_by_time:
        codes[times >= start] = code
    valid = (times >= valid_from).astype(int)
    return times, codes, valid


def test_wakeup_waits_for_valid():
    times, codes, valid = wake_record([(40, 7), (60, 8)], valid_from=80)
    wake, first_error = wakeup_time(times, codes, valid, release=10)
    assert wake == pytest.approx(70)
    assert first_error == 0


def test_wakeup_waits_for_a_close_code():
    times, codes, valid = wake_record([(40, 3), (90, 7), (120, 8)], valid_from=60)
    wake, first_error = wakeup_time(times, codes, valid, release=10)
    assert wake == pytest.approx(80)
    assert first_error == 5


def test_wakeup_takes_the_last_excursion():
    times, codes, valid = wake_record([(30, 8), (50, 2), (55, 8)], valid_from=20)
    wake, _ = wakeup_time(times, codes, valid, release=10)
    assert wake == pytest.approx(45)


def test_wakeup_sign_of_the_first_error_does_not_matter():
    for wrong in (6, 10):
        times, codes, valid = wake_record([(40, wrong), (90, 8)], valid_from=60)
        _, first_error = wakeup_time(times, codes, valid, release=10)
        assert first_error == 2


def test_wakeup_fails_when_never_settled():
    times, codes, valid = wake_record([(40, 8), (199, 3)], valid_from=60)
    with pytest.raises(MeasureError, match="not settled"):
        wakeup_time(times, codes, valid, release=10, settled=8)


def test_wakeup_fails_on_garbled_input():
    times, codes, valid = wake_record([(40, 8)], valid_from=60)
    with pytest.raises(MeasureError):
        wakeup_time(times[:-1], codes, valid, release=10)
    with pytest.raises(MeasureError):
        wakeup_time(times, codes, valid, release=500)
    with pytest.raises(MeasureError):
        wakeup_time(times[::-1], codes, valid, release=10)
