import struct

import klayout.db as db
import pytest

from swathbank import picture, rules


def write_cell(path, boxes):
    layout = db.Layout()
    layout.dbu = rules.DBU
    cell = layout.create_cell("case")
    for name, box in boxes:
        cell.shapes(rules.layer(layout, name)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_picture_keeps_the_cell_aspect(tmp_path):
    gds = write_cell(tmp_path / "case.gds", [("boundary", (0, 0, 4.6, 2.72)), ("met1", (0.5, 0.5, 4.0, 0.8))])
    width, height = picture.draw(gds, tmp_path / "case.png", width=460)
    assert png_size(tmp_path / "case.png") == (width, height) == (460, round(460 * 2.72 * 1.1 / (4.6 * 1.02)))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such GDS"):
        picture.draw(tmp_path / "none.gds", tmp_path / "none.png")


def test_empty_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "empty.gds", [])
    with pytest.raises(picture.PictureError, match="empty"):
        picture.draw(gds, tmp_path / "empty.png")


def test_command_line_reports_an_error(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), "-o", str(tmp_path / "none.png")]) == 1
    assert "no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()
