import numpy as np
import pytest

from gabrine.modelbench import BenchError, staircase_transitions
from gabrine.modelfit import FitError, charge_between, charge_spread, charge_tables, crossing, fit_regeneration
from gabrine.spiceraw import RawError, read_raw

OVERDRIVES = np.array([0.002, -0.002, 0.005, -0.005, 0.01, -0.01, 0.02, -0.02, 0.05, -0.05, 0.1, -0.1,
                       0.2, -0.2, 0.4, -0.4, 0.7, -0.7])


def test_crossing_rising_and_falling():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time < 4e-9, 0.0, 1.8)
    values[40] = 0.9
    assert crossing(time, values, 0.9, 0, rising=True) == pytest.approx(4e-9, abs=1e-10)
    falling = 1.8 - values
    assert crossing(time, falling, 0.9, 0, rising=True) is None
    assert crossing(time, falling, 0.9, 0, rising=False) == pytest.approx(4e-9, abs=1e-10)
    assert crossing(time, values, 0.9, 5e-9) is None


def test_charge_between_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 2e-9), 1e-3, 0.0)
    assert charge_between(time, current, 0, 4e-9) == pytest.approx(1e-12, rel=1e-2)
    assert charge_between(time, current, 1.5e-9, 4e-9) == pytest.approx(0.5e-12, rel=1e-2)
    with pytest.raises(FitError):
        charge_between(time, current, 2e-9, 1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_charge_spread_finds_the_late_packet(sign):
    # 1 fC at 1 ns and 9 fC at 2 ns: 90% of the charge is in by 2 ns, 10% by 1 ns
    time = np.linspace(0, 3e-9, 3001)
    current = sign * (np.where(np.abs(time - 1e-9) < 0.05e-9, 1e-5, 0.0) + np.where(np.abs(time - 2e-9) < 0.05e-9, 9e-5, 0.0))
    assert charge_spread(time, current, 0, 3e-9) == pytest.approx(2.04e-9, abs=0.02e-9)
    assert charge_spread(time, current, 0, 3e-9, share=0.1) == pytest.approx(1.05e-9, abs=0.02e-9)


def test_charge_tables_sort_by_overdrive():
    cycles = [{"overdrive": d, "edge": d * 1e-15, "integrate": 2 * d * 1e-15, "decide": -d * 1e-15, "reset": 0.0,
               "delay": 2e-9 - abs(d) * 1e-9} for d in OVERDRIVES]
    tables = charge_tables(cycles)
    assert [tables[f"overdrive_{m}"] for m in range(1, 19)] == sorted(OVERDRIVES)
    assert tables["overdrive_1"] == -0.7 and tables["integrate_charge_1"] == pytest.approx(-1.4e-15)
    assert tables["decide_charge_18"] == pytest.approx(-0.7e-15)
    assert tables["decision_time_18"] == pytest.approx(1.3e-9)
    with pytest.raises(FitError):
        charge_tables(cycles[:-1])


def test_regeneration_fit_recovers_the_law():
    overdrive = np.array([0.004, -0.005, 0.01, -0.02, 0.05, 0.1])
    gain = 8.0
    delay = 0.5e-9 + 0.12e-9 * np.log(0.9 / (gain * np.abs(overdrive)))
    t0, tau = fit_regeneration(overdrive, delay, 1.8, gain)
    assert t0 == pytest.approx(0.5e-9, rel=1e-6)
    assert tau == pytest.approx(0.12e-9, rel=1e-6)
    with pytest.raises(FitError):
        fit_regeneration(overdrive, delay[::-1], 1.8, gain)
    with pytest.raises(FitError):
        fit_regeneration(overdrive[:2], delay[:2], 1.8, gain)


def test_staircase_transitions_per_window():
    levels = [0.0, 1.0, 2.0, 3.0] * 2
    codes = [0, 0, 1, 1, 1, 2, 2, 2]
    assert staircase_transitions(codes, levels, 4) == [1.5, 0.5]
    with pytest.raises(BenchError):
        staircase_transitions([1, 1, 1, 1], levels[:4], 4)
    with pytest.raises(BenchError):
        staircase_transitions([0, 0, 0, 0], levels[:4], 4)


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_reader(tmp_path):
    table = [[0.0, 1.0, -1.0], [1e-9, 2.0, -2.0], [2e-9, 3.0, -3.0]]
    write_raw(tmp_path / "good.raw", ["time", "v(a)", "i(vmeter)"], table)
    vectors = read_raw(tmp_path / "good.raw")
    assert list(vectors["v(a)"]) == [1.0, 2.0, 3.0]
    assert list(vectors["i(vmeter)"]) == [-1.0, -2.0, -3.0]

    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(RawError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "text.raw")
