import numpy as np
import pytest

from rovref import nodeset
from tests.test_transient import write_raw


def test_hints_take_the_last_point_below_the_top():
    vectors = {"time": np.array([0.0, 1.0]), "v(xdut.xcore.vset)": np.array([0.0, 0.54]),
               "v(xdut.pd)": np.array([1.2, 0.0]), "v(vref)": np.array([0.0, 1.2]),
               "v(xdut.xdac.s1)": np.array([0.0, 1.2]), "v(xdut.xbias.xr.dt)": np.array([0.0, 0.1]),
               "v(xdut.xdecap.xc1.1)": np.array([0.0, 1.2])}
    assert nodeset.hints(vectors) == {"xdut.xcore.vset": 0.54, "xdut.pd": 0.0}


@pytest.mark.parametrize("prefix,expected", [("xdut.", "v(xdut.xcore.vset)=0.5400"), ("", "v(xcore.vset)=0.5400")])
def test_prefix_is_replaced(prefix, expected):
    lines = nodeset.deck_lines({"xdut.xcore.vset": 0.54}, prefix)
    assert lines == [f".nodeset {expected}"]


def raws(tmp_path, vectors):
    paths = []
    for corner, level in (("typical", 0.25), ("slow_cold", 0.5), ("fast_hot", 0.75)):
        write_raw(tmp_path / f"{corner}.raw", dict(vectors, **{"v(xdut.pd)": np.array([1.2, level])}))
        paths.append(f"{corner}={tmp_path / (corner + '.raw')}")
    return paths


def test_each_corner_gets_its_own_hints(tmp_path, capsys):
    assert nodeset.main(raws(tmp_path, {"time": np.array([0.0, 1.0])})) == 0
    lines = capsys.readouterr().out.splitlines()
    body = lines[lines.index(".if (vdig < 1.14)"):]
    assert body == [".if (vdig < 1.14)", ".nodeset v(xdut.pd)=0.5000", ".elseif (vdig > 1.26)",
                    ".nodeset v(xdut.pd)=0.7500", ".else", ".nodeset v(xdut.pd)=0.2500", ".endif"]


def test_crossings_are_chosen_by_hint_in_order(tmp_path, capsys):
    paths = raws(tmp_path, {"time": np.array([0.0, 1.0])})
    for name, level in (("ss_cold_high", 0.1), ("ff_hot_low", 0.9)):
        write_raw(tmp_path / f"{name}.raw", {"time": np.array([0.0, 1.0]), "v(xdut.pd)": np.array([1.2, level])})
        paths.append(f"{name}={tmp_path / (name + '.raw')}")
    assert nodeset.main(paths) == 0
    lines = capsys.readouterr().out.splitlines()
    body = lines[lines.index(".if (hint == 1)"):]
    assert body[:6] == [".if (hint == 1)", ".nodeset v(xdut.pd)=0.1000", ".elseif (hint == 2)",
                        ".nodeset v(xdut.pd)=0.9000", ".elseif (vdig < 1.14)", ".nodeset v(xdut.pd)=0.5000"]


def test_signoff_corners_must_come_first(tmp_path):
    paths = raws(tmp_path, {"time": np.array([0.0, 1.0])})
    assert nodeset.main([paths[1], paths[0], paths[2]]) == 1


def test_missing_corner_fails(tmp_path):
    paths = raws(tmp_path, {"time": np.array([0.0, 1.0])})
    assert nodeset.main([paths[0], paths[0], paths[1]]) == 1


@pytest.mark.parametrize("vectors", [None, {"time": np.array([0.0, 1.0]), "v(vref)": np.array([0.0, 1.2])}])
def test_missing_input_fails(tmp_path, vectors):
    paths = raws(tmp_path, {"time": np.array([0.0, 1.0])})
    if vectors:
        write_raw(tmp_path / "typical.raw", vectors)
    else:
        (tmp_path / "typical.raw").unlink()
    assert nodeset.main(paths) == 1
