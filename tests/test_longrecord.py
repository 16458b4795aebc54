import json

import pytest

from rovref import longrecord
from rovref.model import ModelError, ReferenceModel
from tests.test_model import ideal_edges, known_rational
from tests.test_reference_noise import single_pole


def write_corner(folder, text):
    folder.mkdir()
    (folder / "model_parameters.json").write_text(text)


def test_saved_parameters_load(tmp_path):
    model = ReferenceModel(known_rational(), ideal_edges())
    write_corner(tmp_path / "typical", json.dumps({"offset_mv": 0.1, **model.to_dict()}))
    folders = longrecord.corner_folders(str(tmp_path))
    assert [folder.split("/")[-1] for folder in folders] == ["typical"]
    assert longrecord.load(folders[0]).edges.conductance == pytest.approx(model.edges.conductance)


def test_saved_noise_loads(tmp_path):
    model = ReferenceModel(known_rational(), ideal_edges())
    noise = single_pole(2e6)
    write_corner(tmp_path / "typical", json.dumps({**model.to_dict(), "reference_noise": noise.to_dict()}))
    assert longrecord.load_noise(str(tmp_path / "typical")).cycle_rms(4096) == pytest.approx(noise.cycle_rms(4096))
    write_corner(tmp_path / "slow_cold", json.dumps(model.to_dict()))
    assert longrecord.load_noise(str(tmp_path / "slow_cold")) is None


def test_run_with_noise(tmp_path, capsys):
    model = ReferenceModel(known_rational(), ideal_edges())
    write_corner(tmp_path / "typical", json.dumps({**model.to_dict(), "reference_noise": single_pole(2e6).to_dict()}))
    assert longrecord.main([str(tmp_path), "--points", "16384"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("ideal: sndr_db = ")
    assert lines[1].startswith("typical: sndr_db = ") and "sndr_noise_db = " in lines[1]


def test_garbled_noise_fails(tmp_path):
    model = ReferenceModel(known_rational(), ideal_edges())
    noise = single_pole(2e6).to_dict()
    noise["density"][3] = "nan"
    write_corner(tmp_path / "typical", json.dumps({**model.to_dict(), "reference_noise": noise}))
    with pytest.raises(ModelError):
        longrecord.load_noise(str(tmp_path / "typical"))
    assert longrecord.main([str(tmp_path), "--points", "16384"]) == 1


def test_no_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        longrecord.corner_folders(str(tmp_path))
    assert longrecord.main([str(tmp_path), "--points", "4096"]) == 1


def test_garbled_parameters_fail(tmp_path):
    write_corner(tmp_path / "typical", '{"impedance": {"poles": [[-1e6, 0]],')
    with pytest.raises(ModelError):
        longrecord.load(str(tmp_path / "typical"))
