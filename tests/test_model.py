import subprocess

import pytest

from gabrine import model
from gabrine.model import ModelError, parse_conversions, read_params, write_params


def ideal_params():
    params = {"vdd": 1.8, "rsource": 200.0, "bus_capacitance": 45e-15, "integrate_span": 0.5e-9, "decide_span": 0.3e-9, "reset_span": 2.5e-9}
    for key in model.SLICE_KEYS:
        params[key] = [0.0] * model.SLICES
    params["tap"] = [0.7 + 0.05 * k for k in range(1, 16)]
    params["release"] = [0.5e-9] * 15
    params["aperture"] = [1.2e-9] * 15
    params["t0"] = [1.0e-9] * 15
    params["tau"] = [0.1e-9] * 15
    params["gain"] = [5.0] * 15
    params["input_capacitance"] = [20e-15] * 15
    for point in range(1, model.POINTS + 1):
        params[f"overdrive_{point}"] = [-0.5 + point * 0.05] * 15
        params[f"decision_time_{point}"] = [1.5e-9] * 15
    return params


def with_charge(params, phase, charge):
    for point in range(1, model.POINTS + 1):
        params[f"{phase}_charge_{point}"] = [charge] * 15
    return params


def test_params_round_trip(tmp_path):
    params = ideal_params()
    params["offset"][4] = -3e-3
    write_params(tmp_path / "a.params", params, "test")
    read = read_params(tmp_path / "a.params")
    assert set(read) == set(params)
    for key, value in params.items():
        assert read[key] == pytest.approx(value, rel=1e-8)


def test_params_refuse_missing_and_unknown(tmp_path):
    params = ideal_params()
    del params["gain"]
    with pytest.raises(ModelError):
        write_params(tmp_path / "a.params", params)
    params = ideal_params()
    params["trim"] = 1.0
    with pytest.raises(ModelError):
        write_params(tmp_path / "a.params", params)
    params = ideal_params()
    params["tap"] = params["tap"][:14]
    with pytest.raises(ModelError):
        write_params(tmp_path / "a.params", params)


def test_conversions_parse_and_refuse_garbage():
    assert parse_conversions("x\nconversion 0 1.100000 8 1\nconversion 1 1.2 10 1\n") == [(1.1, 8), (1.2, 10)]
    with pytest.raises(ModelError):
        parse_conversions("nothing here\n")
    with pytest.raises(ModelError):
        parse_conversions("conversion 0 1.1 8 0\n")
    with pytest.raises(ModelError):
        parse_conversions("conversion 0 1.1\n")


needs_image = pytest.mark.skipif(not model.BENCH.exists(), reason="make model builds the image")


@needs_image
def test_ideal_model_reads_code_centres(tmp_path):
    write_params(tmp_path / "a.params", ideal_params())
    levels = [0.7 + (code + 0.5) * 0.05 for code in range(16)]
    (tmp_path / "levels").write_text("".join(f"{level}\n" for level in levels))
    pairs = model.run(tmp_path / "a.params", f"+levels={tmp_path / 'levels'}")
    assert [code for _, code in pairs] == list(range(16))


@needs_image
def test_offset_moves_its_own_transition(tmp_path):
    # slice 8 with +10 mV reads 1.105 V low, its neighbours are untouched
    params = ideal_params()
    params["offset"][7] = 0.01
    write_params(tmp_path / "a.params", params)
    (tmp_path / "levels").write_text("1.095\n1.105\n1.115\n1.155\n")
    pairs = model.run(tmp_path / "a.params", f"+levels={tmp_path / 'levels'}")
    assert [code for _, code in pairs] == [7, 7, 8, 9]


@needs_image
@pytest.mark.parametrize("charge, codes", [(0.0, [8, 8]), (20e-15, [7, 8])])
def test_charge_before_the_aperture_lowers_the_input(tmp_path, charge, codes):
    # 300 fC over 0.5 ns through 200 ohm holds the 345 fF bus 120 mV low at release, and that
    # decays with 69 ps, so an aperture 0.1 ns later reads the input about 28 mV low
    params = ideal_params()
    params["aperture"] = [0.6e-9] * 15
    with_charge(params, "edge", charge)
    write_params(tmp_path / "a.params", params)
    (tmp_path / "levels").write_text("1.120\n1.140\n")
    pairs = model.run(tmp_path / "a.params", f"+levels={tmp_path / 'levels'}")
    assert [code for _, code in pairs] == codes


@needs_image
@pytest.mark.parametrize("text", ["vdd 1.8 extra words here\n", "vdd one\n", "tap 16 0.75\n", "colour 3\n", ""])
def test_model_stops_on_bad_params(tmp_path, text):
    params_path = tmp_path / "a.params"
    write_params(params_path, ideal_params())
    if text:
        params_path.write_text(params_path.read_text() + text)
    else:
        params_path.write_text("\n".join(params_path.read_text().splitlines()[1:]) + "\n")
    (tmp_path / "levels").write_text("1.1\n")
    result = subprocess.run([str(model.BENCH), f"+params={params_path}", f"+levels={tmp_path / 'levels'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


@needs_image
def test_model_stops_on_missing_file(tmp_path):
    (tmp_path / "levels").write_text("1.1\n")
    with pytest.raises(ModelError):
        model.run(tmp_path / "none.params", f"+levels={tmp_path / 'levels'}")
