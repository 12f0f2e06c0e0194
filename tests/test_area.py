import pytest

from buckhold import layout


def test_area_known_answer(tmp_path):
    import klayout.db as db
    drawing = db.Layout()
    drawing.dbu = 0.005
    top = drawing.create_cell("top")
    metal = drawing.layer(68, 20)
    top.shapes(metal).insert(db.DBox(-10.0, 0.5, 20.0, 4.5))
    top.shapes(metal).insert(db.DBox(0.0, -1.5, 2.0, 0.0))
    path = str(tmp_path / "top.gds")
    drawing.write(path)
    width, height = layout.area(path)
    assert width == pytest.approx(30.0)
    assert height == pytest.approx(6.0)


def test_area_missing_file_fails(tmp_path, capsys):
    assert layout.main(["area", str(tmp_path / "none.gds")]) == 1
    assert "area:" in capsys.readouterr().err
