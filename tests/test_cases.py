import json

import numpy as np
import pytest

from wandqs import cases
from wandqs.model import Parameters


def run_folder(tmp_path, corners=cases.CORNERS):
    run = tmp_path / "run"
    for corner in corners:
        folder = run / "blocks" / corner
        folder.mkdir(parents=True)
        Parameters.nominal(corner).to_json(folder / "params.json")
    return run


def test_generated_sets_name_their_run_and_load_back(tmp_path):
    run = run_folder(tmp_path)
    written = cases.generate(run, tmp_path / "out")
    assert [path.name for path in written] == ["params_tt.json", "params_ss.json", "params_ff.json"]
    data = json.loads((tmp_path / "out" / "params_ss.json").read_text())
    assert data["generated_by"] == "python3 -m wandqs.cases"
    assert data["run"] == str(run) and data["corner"] == "ss"
    for corner in cases.CORNERS:
        loaded = cases.measured(corner, tmp_path / "out")
        original = Parameters.nominal(corner)
        assert loaded.temp == original.temp and loaded.path_offset == original.path_offset
        assert np.array_equal(loaded.pulse_victim, original.pulse_victim)
        assert np.array_equal(loaded.deskew_delay, original.deskew_delay)


def test_a_missing_corner_writes_nothing(tmp_path):
    run = run_folder(tmp_path, ("tt", "ff"))
    with pytest.raises(FileNotFoundError):
        cases.generate(run, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line_on_one_corner(tmp_path, capsys):
    run = run_folder(tmp_path, ("tt",))
    assert cases.main([str(run), "--out", str(tmp_path / "out"), "--corners", "tt"]) == 0
    assert "params_tt.json" in capsys.readouterr().out
    assert cases.measured("tt", tmp_path / "out").ui == pytest.approx(625e-12)


@pytest.fixture
def generated(tmp_path):
    cases.generate(run_folder(tmp_path, ("tt",)), tmp_path / "out", ("tt",))
    path = tmp_path / "out" / "params_tt.json"
    return path, json.loads(path.read_text())


def test_garbled_sets_fail(generated):
    path, data = generated
    changes = [
        lambda d: d.pop("generated_by"),
        lambda d: d.update(generated_by="by hand"),
        lambda d: d.update(run=""),
        lambda d: d.update(extra=1),
        lambda d: d["parameters"].pop("cmp_offset_fall"),
        lambda d: d["parameters"].update(unknown=1.0),
        lambda d: d["parameters"].update(ui="fast"),
        lambda d: d.update(parameters=[1, 2]),
    ]
    for change in changes:
        copy = json.loads(json.dumps(data))
        change(copy)
        path.write_text(json.dumps(copy))
        with pytest.raises(ValueError):
            cases.load(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        cases.load(path)


def test_a_set_of_another_corner_fails(generated):
    path, data = generated
    path.write_text(json.dumps(dict(data, corner="ss")))
    with pytest.raises(ValueError):
        cases.measured("tt", path.parent)
    with pytest.raises(ValueError):
        cases.measured("sf", path.parent)


@pytest.mark.parametrize("name", ["rx_rise_delays", "strobe_edge_error"])
def test_a_set_without_the_start_up_tables_fails(generated, name):
    path, data = generated
    del data["parameters"][name]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        cases.load(path)


@pytest.mark.parametrize("corner", cases.CORNERS)
def test_committed_sets_hold_the_first_edges(corner):
    params = cases.measured(corner)
    assert params.rx_rise_positions[0] == 0 and params.rx_rise_positions.size > 20
    assert params.rx_fall_positions[0] > 0 and params.rx_fall_positions.size > 20
    assert params.strobe_edge_error.size == 32
