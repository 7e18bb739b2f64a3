# ----------------------------------------------------------------------------
# test_layout.py    drawing of the placement and its own checks
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, altered
from fenland_sizer import footprint, kit, placement



@pytest.fixture(scope="module")
def script():
    """layout/comparator.py, which puts its own folder on sys.path for devices.py."""
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("layout_comparator", ROOT / "layout" / "comparator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sys.path[:] = saved
    return module


@pytest.fixture(scope="module")
def layers():
    return kit.layer_map()


def sketch(model, layers, shift=(0, 0)):
    """A transistor cell drawn from the placement's model of it, its first column moved by shift, and its layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(model.name)

    def put(name, box):
        cell.shapes(layout.layer(*layers[f"{name}.drawing"])).insert(db.Box(*box))

    pad = placement.CONTACT + 2 * placement.DIFF_SURROUND
    gate = model.gates[0]
    put("Activ", (0, gate.bottom, model.activ.right, gate.top))
    for number, column in enumerate(model.columns):
        put("Activ", (column.centre_x - pad // 2, 0, column.centre_x + pad - pad // 2, model.activ.top))
        put("Metal1", column.moved(*shift) if number == 0 else column)
    for gate in model.gates:
        put("GatPoly", (gate.left, model.extent.bottom, gate.right, model.extent.top))
    for strip in model.strips:
        put("Metal1", strip)
    return cell, layout


# ----------------------------------------------------------------------------
# Device cells against the placement
# ----------------------------------------------------------------------------

def test_cell_as_placed(script, layers, first_cut):
    model = placement.cells(placement.sizes(first_cut))["RN"]
    cell, _ = sketch(model, layers)
    script.check_device(cell, model, layers)


@pytest.mark.parametrize("shift", [(5, 0), (0, -5)])
def test_cell_drawn_otherwise(script, layers, first_cut, shift):
    model = placement.cells(placement.sizes(first_cut))["RN"]
    cell, _ = sketch(model, layers, shift)
    with pytest.raises(script.LayoutError, match=r"RN \(RN\): the generator drew its contact columns at"):
        script.check_device(cell, model, layers)


def test_cell_without_activ(script, layers, first_cut):
    model = placement.cells(placement.sizes(first_cut))["latch_unit"]
    layout = db.Layout()
    cell = layout.create_cell("latch_unit")
    with pytest.raises(script.LayoutError, match=r"latch_unit \(P1, P2 and the latch's dummies\): .* no Activ"):
        script.check_device(cell, model, layers)


def test_plate_drawn_otherwise(script, layers):
    model = placement.plate_cell("CS", "cap_cmim", 14000, 13450)
    layout = db.Layout()
    cell = layout.create_cell("CS")
    cell.shapes(layout.layer(*layers["Metal5.drawing"])).insert(db.Box(*model.box))
    cell.shapes(layout.layer(*layers["TopMetal1.drawing"])).insert(db.Box(*model.top_metal))
    script.check_plate(cell, model, layers)
    cell.shapes(layout.layer(*layers["TopMetal1.drawing"])).insert(db.Box(*model.top_metal.enlarged(5)))
    with pytest.raises(script.LayoutError, match="CS: the generator drew its top plate at"):
        script.check_plate(cell, model, layers)


def test_missing_cell(script, tmp_path):
    with pytest.raises(script.LayoutError, match="N3: no cell was drawn at"):
        script.import_cell(db.Layout(), "N3", tmp_path / "N3.gds")


def test_climbs_drawn_otherwise(script, layers, first_cut):
    found = placement.place(first_cut)
    layout = db.Layout()
    drawing = script.Drawing(layout, layout.create_cell("comparator"), layers)
    for items in found.routes.values():
        drawing.route(items)
    script.check_climbs(drawing, found)
    drawing.box("Metal4", placement.Box(0, 0, 100, 100))
    with pytest.raises(script.LayoutError, match="Metal4 is drawn other than placed"):
        script.check_climbs(drawing, found)


# ----------------------------------------------------------------------------
# Built layouts
# ----------------------------------------------------------------------------

def build(sizing, folder):
    """The layout of a sizing, as make layout builds it, into its own folder."""
    if not os.environ.get("PDK_ROOT") or shutil.which("magic") is None:
        pytest.fail("the layout needs magic on PATH and PDK_ROOT set")
    path = folder / "sizing.toml"
    path.write_text(toml(sizing))
    gds = folder / "comparator.gds"
    run = subprocess.run([sys.executable, "layout/build.py", "--sizing", str(path), "--devices", str(folder / "devices"),
                          "--gds", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return gds


def toml(sizing):
    """The sizing tables that the layout reads, as TOML."""
    lines = []
    for group in ("device", "match"):
        for name, table in sizing[group].items():
            lines.append(f"[{group}.{name}]")
            for key, value in table.items():
                lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
    return "\n".join(lines).replace("'", '"') + "\n"


def drawn_box(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return placement.Box(*(getattr(layout.cell("comparator").bbox(), side) for side in ("left", "bottom", "right", "top")))


@pytest.fixture(scope="module")
def built(first_cut, tmp_path_factory):
    """The first cut and the first cut with wider input devices, each built into its own folder."""
    wider = altered(first_cut, {("N1", "w"): 11.0, ("N2", "w"): 11.0})
    return {name: (sizing, build(sizing, tmp_path_factory.mktemp(name)))
            for name, sizing in (("first_cut", first_cut), ("wider_input", wider))}


def test_drawn_box_is_the_placement_box(built):
    for sizing, gds in built.values():
        assert drawn_box(gds) == placement.place(sizing).box
        assert footprint.layout_area(gds) == pytest.approx(footprint.footprint(sizing).area, abs=1e-6)


def test_one_width_moves_drawn_and_predicted_box_alike(built):
    (before, before_gds), (after, after_gds) = built["first_cut"], built["wider_input"]
    drawn = drawn_box(after_gds).height - drawn_box(before_gds).height
    predicted = placement.place(after).box.height - placement.place(before).box.height
    assert drawn > 0
    assert drawn == predicted


def test_generator_drew_otherwise(script, built, layers, tmp_path):
    sizing, gds = built["first_cut"]
    folder = tmp_path / "devices"
    shutil.copytree(gds.parent / "devices", folder)
    shutil.copy(folder / "RN.gds", folder / "N3.gds")
    with pytest.raises(script.LayoutError, match=r"N3 \(N3\): the generator drew its Activ at"):
        script.build(placement.place(sizing), folder, layers)


@pytest.mark.parametrize("grow", [0, 1])
def test_box_other_than_drawn(script, built, layers, grow):
    sizing, gds = built["first_cut"]
    found = placement.place(sizing)
    found.box = found.box.enlarged(grow, 0)
    if grow == 0:
        assert script.build(found, gds.parent / "devices", layers).top_cell().bbox().width() == found.box.width
    else:
        with pytest.raises(script.LayoutError, match="the cell is drawn .* but the placement's box is"):
            script.build(found, gds.parent / "devices", layers)
