import klayout.db as db
import pytest

from siacell import render


def layout(path, box=None):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("part")
    if box is not None:
        top.shapes(ly.layer(68, 20)).insert(box)
    ly.write(str(path))
    return path


def test_picture_keeps_the_aspect(tmp_path):
    gds = layout(tmp_path / "part.gds", db.Box(0, 0, 20000, 10000))
    width, height = render.render(gds, tmp_path / "part.png", 400)
    # a margin of 2% of the longer side all round: 20.8 x 10.8 um
    assert (width, height) == (400, 208)
    assert (tmp_path / "part.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_layout(tmp_path):
    with pytest.raises(FileNotFoundError):
        render.render(tmp_path / "none.gds", tmp_path / "none.png")
    assert render.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 2


def test_empty_layout(tmp_path):
    gds = layout(tmp_path / "empty.gds")
    with pytest.raises(ValueError, match="no shapes"):
        render.render(gds, tmp_path / "empty.png")
