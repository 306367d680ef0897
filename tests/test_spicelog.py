from pathlib import Path

import pytest

from gabrine.spicelog import LogError, read_deck_params, read_tables, read_values, spice_number

CASES = Path(__file__).parent / "cases"


def test_two_tables_join_by_index():
    record = read_tables((CASES / "print_tables.log").read_text())
    assert record["time"][5] == pytest.approx(5e-9)
    assert record["v(a)"][5] == pytest.approx(0.5)
    assert record["v(d)"][10] == pytest.approx(0.09999561)
    assert record["v(a)-v(b)"][0] == pytest.approx(-1.0)
    assert len(record["v(d)"]) == 11


def test_meas_values():
    values = read_values((CASES / "print_tables.log").read_text())
    assert values["va"] == pytest.approx(0.4006658)


def test_truncated_table_fails():
    text = (CASES / "print_tables.log").read_text()
    cut = text[: text.rindex("10\t")]
    with pytest.raises(LogError):
        read_tables(cut)


def test_garbled_row_fails():
    text = (CASES / "print_tables.log").read_text().replace("5.993342e-01", "garbage", 1)
    with pytest.raises(LogError):
        read_tables(text)


def test_log_without_table_fails():
    with pytest.raises(LogError):
        read_tables("no tables here\n")


def test_deck_params_and_numbers():
    params = read_deck_params(".param hold=60n levels=16\n.param gap={2*hold}\n")
    assert params == {"hold": pytest.approx(60e-9), "levels": 16.0}
    assert spice_number("3meg") == pytest.approx(3e6)
    assert spice_number("2.5ns") == pytest.approx(2.5e-9)
    with pytest.raises(ValueError):
        spice_number("abc")


def test_names_cut_to_the_same_column_fail():
    text = (CASES / "print_tables.log").read_text().replace("v(b)            v(c)", "v(xcore.xslice8 v(xcore.xslice8")
    with pytest.raises(LogError, match="same name"):
        read_tables(text)
