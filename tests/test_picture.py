"""Tests of the layout picture."""

import klayout.db as db
import pytest

from duibias.layout import picture, tech


def write_cell(path, layer):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(0, 0, 5000, 2000))
    layout.write(str(path))


def test_picture_is_written(tmp_path):
    write_cell(tmp_path / "a.gds", "Metal1")
    picture.render(tmp_path / "a.gds", tmp_path / "a.png", 200, 100)
    assert (tmp_path / "a.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        picture.render(tmp_path / "none.gds", tmp_path / "none.png")
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 2


def test_layout_without_pictured_layers_fails(tmp_path):
    write_cell(tmp_path / "b.gds", "TopMetal2")
    with pytest.raises(ValueError):
        picture.render(tmp_path / "b.gds", tmp_path / "b.png")
