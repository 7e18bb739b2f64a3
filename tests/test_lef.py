# ----------------------------------------------------------------------------
# test_lef.py    LEF abstract of small drawn layouts
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from fenland_sizer import kit, lef


def sketch(tmp_path, labels):
    """A cell with one Metal1 strip for each port, labelled as given: {port: (x, y)} in um."""
    layers = kit.layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")
    metal = layout.layer(*layers["Metal1.drawing"])
    text = layout.layer(*layers["Metal1.text"])
    for index, port in enumerate(lef.PORTS):
        cell.shapes(metal).insert(db.DBox(index * 2.0, 0, index * 2.0 + 0.5, 3.0))
    cell.shapes(metal).insert(db.DBox(0, 5.0, 12.0, 5.5))
    for name, (x, y) in labels.items():
        cell.shapes(text).insert(db.DText(name, db.DTrans(x, y)))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


def on_metal():
    return {port.name: (index * 2.0 + 0.25, 1.5) for index, port in enumerate(lef.PORTS)}


def test_every_port_is_a_pin_and_the_rest_is_obstruction(tmp_path):
    text = lef.abstract(sketch(tmp_path, on_metal()))
    assert "CLASS BLOCK ;" in text and "SIZE 12 BY 5.5 ;" in text
    for port in lef.PORTS:
        assert f"  PIN {port.name}\n    DIRECTION {port.direction} ;\n    USE {port.use} ;" in text
    assert "USE POWER ;" in text.split("PIN pc")[1].split("END pc")[0]
    obstruction = text.split("  OBS\n")[1]
    assert "RECT 0 5 12 5.5 ;" in obstruction and "RECT 0 0 0.5 3 ;" not in obstruction


def test_port_with_its_label_off_metal_is_refused(tmp_path):
    labels = on_metal()
    labels["inp"] = (2.9, 1.5)
    with pytest.raises(lef.LefError, match="the label inp at .* lies on no Metal1"):
        lef.abstract(sketch(tmp_path, labels))


def test_port_without_a_label_is_refused(tmp_path):
    labels = on_metal()
    del labels["outn"]
    with pytest.raises(lef.LefError, match="no label on metal for the port outn"):
        lef.abstract(sketch(tmp_path, labels))


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.abstract(tmp_path / "none.gds")
