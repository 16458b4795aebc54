import json

import pytest

from rovref import longrecord
from rovref.model import ModelError, ReferenceModel
from tests.test_model import ideal_edges, known_rational


def write_corner(folder, text):
    folder.mkdir()
    (folder / "model_parameters.json").write_text(text)


def test_saved_parameters_load(tmp_path):
    model = ReferenceModel(known_rational(), ideal_edges())
    write_corner(tmp_path / "typical", json.dumps({"offset_mv": 0.1, **model.to_dict()}))
    folders = longrecord.corner_folders(str(tmp_path))
    assert [folder.split("/")[-1] for folder in folders] == ["typical"]
    assert longrecord.load(folders[0]).edges.conductance == pytest.approx(model.edges.conductance)


def test_no_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        longrecord.corner_folders(str(tmp_path))
    assert longrecord.main([str(tmp_path), "--points", "4096"]) == 1


def test_garbled_parameters_fail(tmp_path):
    write_corner(tmp_path / "typical", '{"impedance": {"poles": [[-1e6, 0]],')
    with pytest.raises(ModelError):
        longrecord.load(str(tmp_path / "typical"))
