import copy
import json
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.edges import MeasureError
from measure.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params_tt.json"
F_REF = 250e6
F_OUT = 4e9
N = 16


def load():
    return json.loads(PARAMS.read_text())


def sawtooth(error, periods=8, start=1.3e-9):
    """Edges of an MDLL whose injected cycle is long by error, so the time error ramps and drops back."""
    index = np.arange(periods * N)
    free = 1 / F_OUT - error / N
    times = start + index * free + error * (index // N)
    return times


# SPUR

def test_spur_of_a_sawtooth():
    error = 2e-12
    assert model.spur_dbc(sawtooth(error), F_REF, F_OUT) == pytest.approx(20 * np.log10(F_OUT * error), abs=0.5)


def test_spur_twice_the_error_is_6_db_up():
    small = model.spur_dbc(sawtooth(1e-12), F_REF, F_OUT)
    large = model.spur_dbc(sawtooth(2e-12), F_REF, F_OUT)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_sign_of_the_error_does_not_matter():
    assert model.spur_dbc(sawtooth(-1e-12), F_REF) == pytest.approx(model.spur_dbc(sawtooth(1e-12), F_REF), abs=0.01)


def test_spur_takes_f_out_from_the_edges():
    assert model.spur_dbc(sawtooth(1e-12), F_REF) == pytest.approx(model.spur_dbc(sawtooth(1e-12), F_REF, F_OUT),
                                                                   abs=0.01)


@pytest.mark.parametrize("times", [[1e-9, 2e-9, 1.5e-9, 3e-9, 4e-9], [1e-9, 2e-9, float("nan"), 4e-9], [1e-9, 2e-9]])
def test_spur_refuses_bad_edges(times):
    with pytest.raises(MeasureError):
        model.spur_dbc(times, F_REF)


def test_spur_refuses_a_short_record_and_a_wrong_reference():
    with pytest.raises(MeasureError):
        model.spur_dbc(sawtooth(1e-12)[:N + 3], F_REF)
    with pytest.raises(MeasureError):
        model.spur_dbc(sawtooth(1e-12), 0.3e9)
    with pytest.raises(MeasureError):
        model.spur_dbc(sawtooth(1e-12), "250 MHz")


# PARAMETERS

def test_parameters_of_the_case_pass_and_write(tmp_path):
    path = model.write_parameters(load(), tmp_path / "biome_params.sv")
    text = path.read_text()
    assert "package biome_params;" in text
    assert "localparam real D_REF = 4.077e-11;" in text


@pytest.mark.parametrize("key", ["d_ref", "band_hz", "icp_track", "runs", "corner"])
def test_a_missing_key_raises(key, tmp_path):
    params = load()
    del params[key]
    with pytest.raises(MeasureError):
        model.check_parameters(params)
    with pytest.raises(MeasureError):
        model.write_parameters(params, tmp_path / "biome_params.sv")
    assert not (tmp_path / "biome_params.sv").exists()


@pytest.mark.parametrize("change", [
    lambda p: p.__setitem__("flip", "39.86p"),
    lambda p: p.__setitem__("r", float("nan")),
    lambda p: p.__setitem__("c1", -25e-12),
    lambda p: p["band_hz"][8].__setitem__(1, "fast"),
    lambda p: p["band_hz"].pop(),
    lambda p: p["strobe"].append(72e-12),
    lambda p: p["icp_track"].__setitem__("high", [20e-6]),
    lambda p: p.__setitem__("vctrl_points", [0.2, 0.3, 0.45]),
    lambda p: p["runs"].pop("kick"),
    lambda p: p.__setitem__("spare", 1.0),
    lambda p: p.__setitem__("generated", ""),
    lambda p: p.__setitem__("generated", 3),
])
def test_a_garbled_value_raises(change):
    params = load()
    change(params)
    with pytest.raises(MeasureError):
        model.check_parameters(params)


def test_a_committed_file_may_name_its_generator():
    params = load()
    params["generated"] = "make model-params"
    assert model.check_parameters(params) is params


# OUTPUT AND FILES

def test_output_needs_its_figures_and_closing_line():
    found = model.parse_output("cold_start_us = 7.75\nstate_history = HOLD 0.0, SEARCH 0.8\nassert_failures = 0\n",
                               ["cold_start_us"])
    assert found["cold_start_us"] == 7.75 and found["assert_failures"] == 0
    with pytest.raises(ModelError):
        model.parse_output("cold_start_us = 7.75\n", ["cold_start_us"])
    with pytest.raises(ModelError):
        model.parse_output("assert_failures = 0\ncold_start_us = 7.75\n", ["cold_start_us"])
    with pytest.raises(ModelError):
        model.parse_output("locked = 1\nassert_failures = 0\n", ["cold_start_us"])
    with pytest.raises(ModelError):
        model.parse_output("assert_failures = many\n")


def test_step_track_reads_and_refuses_garbage():
    lag, vctrl = model.read_step(CASES / "model_step.txt")
    assert lag.size == 11 and lag[0] == pytest.approx(374.103e-12) and vctrl[0] == pytest.approx(0.3332)
    with pytest.raises(MeasureError):
        model.read_step(CASES / "model_step_garbled.txt", least=1)
    with pytest.raises(MeasureError):
        model.read_step(CASES / "no_such_track.txt")


def test_edges_refuse_garbage():
    with pytest.raises(MeasureError):
        model.read_edges(CASES / "model_edges_garbled.txt")


# END TO END

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model")
    params_file = model.write_parameters(load(), workdir / "biome_params.sv")
    return workdir, model.build("cold_start_tb", params_file, workdir)


def test_cold_start_locks_at_16(built):
    workdir, image = built
    found = model.run(image, workdir, {"ndiv": 16}, ["cold_start_us", "locked", "band"])
    assert found["assert_failures"] == 0, found["asserts"]
    assert found["locked"] == 1
    assert 1.0 < found["cold_start_us"] < 20.0
    assert found["band"] == 8


def test_non_monotonic_strobe_fires_the_trim_assertion(tmp_path):
    params = load()
    params["strobe"][20], params["strobe"][21] = params["strobe"][21], params["strobe"][20]
    params_file = model.write_parameters(params, tmp_path / "biome_params.sv")
    image = model.build("cold_start_tb", params_file, tmp_path)
    found = model.run(image, tmp_path, {"ndiv": 16}, ["cold_start_us"])
    assert found["assert_failures"] > 0
    assert any(line.startswith("ASSERT trim:") and "monotonic" in line for line in found["asserts"])


def test_step_run_writes_its_track(tmp_path):
    params_file = model.write_parameters(load(), tmp_path / "biome_params.sv")
    image = model.build("step_tb", params_file, tmp_path)
    found = model.run(image, tmp_path, {"band": 8, "trim": 35, "vctrl": 0.3332, "track": "track.txt"},
                      ["lock_cycles", "cycles_written"])
    assert found["assert_failures"] == 0, found["asserts"]
    lag, vctrl = model.read_step(tmp_path / "track.txt")
    assert lag.size == 60
    assert lag[0] == pytest.approx(4e-9 / 12 + 40.77e-12, abs=5e-12)
    assert abs(lag[-1]) < 2e-12


def test_a_moved_flip_moves_the_settled_error_with_it(tmp_path):
    params_file = model.write_parameters(load(), tmp_path / "biome_params.sv")
    image = model.build("lock_tb", params_file, tmp_path)
    settled = {}
    for shift in (0.0, 0.5):
        found = model.run(image, tmp_path, {"edges": f"edges_{shift}.txt", "flip_shift_ps": shift},
                          ["mean_error_ps", "lock_dropped", "flip_shift_ps"])
        assert found["assert_failures"] == 0 and found["lock_dropped"] == 0
        assert found["flip_shift_ps"] == pytest.approx(shift)
        settled[shift] = found["mean_error_ps"]
    assert settled[0.5] - settled[0.0] == pytest.approx(0.5, abs=0.1)


def test_a_build_error_fails_loudly(tmp_path):
    with pytest.raises(ModelError):
        model.build("cold_start_tb", tmp_path / "missing.sv", tmp_path)
    broken = tmp_path / "biome_params.sv"
    broken.write_text("package biome_params;\n  localparam real VDD = ;\nendpackage\n")
    with pytest.raises(ModelError):
        model.build("cold_start_tb", broken, tmp_path)


# COMMITTED COPY

def test_commit_copy_names_its_generator(tmp_path):
    source = tmp_path / "params.json"
    source.write_text(json.dumps(load()))
    target = model.commit_copy(source, tmp_path / "params" / "tt.json", "make model-params CORNER=tt")
    written = json.loads(target.read_text())
    assert written["generated"] == "make model-params CORNER=tt"
    assert written["d_ref"] == load()["d_ref"]


def test_commit_copy_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model.commit_copy(tmp_path / "none.json", tmp_path / "tt.json", "make model-params")
    garbled = tmp_path / "params.json"
    garbled.write_text("{\"corner\": \"tt\",")
    with pytest.raises(MeasureError):
        model.commit_copy(garbled, tmp_path / "tt.json", "make model-params")
    params = load()
    del params["flip"]
    garbled.write_text(json.dumps(params))
    with pytest.raises(MeasureError):
        model.commit_copy(garbled, tmp_path / "tt.json", "make model-params")
    assert not (tmp_path / "tt.json").exists()
