# ----------------------------------------------------------------------------
# comparator.py    drawing of the comparator's placement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from fenland_sizer import kit, placement
from fenland_sizer.placement import PSD_TAP, TAP, Box, Run, Stack, centred

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402

TOP     = "comparator"
SIGNALS = ("inp", "vref", "dn", "dp", "s", "outn", "outp")    # drawn from their routes alone

# ----------------------------------------------------------------------------
# Design rules (from the kit's rule tables)
# ----------------------------------------------------------------------------

CONT        = 160    # Cnt.a
CONT_SPACE  = 200    # Cnt.b, with margin
CONT_INSIDE = 70     # Cnt.c
VIA         = 190    # V1.a to V4.a

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------

BAR         = 130    # half height of a Metal1 bar along a row
STUB        = 300    # from a dummy's gate contact to its tap
CORNER      = 120    # keeps a side's contacts clear of the corners'


class LayoutError(Exception):
    pass


def box_text(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"


def boxes_text(boxes):
    return ", ".join(box_text(box) for box in boxes) if boxes else "none"


def plain(box):
    """A klayout box as the placement's Box."""
    return Box(box.left, box.bottom, box.right, box.top)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers

    def index(self, name):
        return self.layout.layer(*self.layers[name])

    def box(self, name, box):
        self.cell.shapes(self.index(f"{name}.drawing")).insert(db.Box(box.left, box.bottom, box.right, box.top))

    def region(self, name):
        """Everything drawn so far on a layer in the top cell, merged."""
        return db.Region(self.cell.shapes(self.index(f"{name}.drawing"))).merged()

    def text(self, metal, string, x, y):
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(string, db.Trans(x, y)))

    def bar(self, x0, x1, y, half=BAR):
        self.box("Metal1", Box(min(x0, x1), y - half, max(x0, x1), y + half))

    def route(self, items):
        """Via stacks, wires and patches of the placement."""
        for item in items:
            if isinstance(item, Stack):
                for level in range(item.low, item.high):
                    self.box(f"Via{level}", centred(item.x, item.y, VIA, VIA))
                for level, pad in item.pads():
                    self.box(f"Metal{level}", pad)
            elif isinstance(item, Run):
                for piece in item.boxes():
                    self.box(f"Metal{item.metal}", piece)
            else:
                self.box(f"Metal{item.metal}", item.box)

    def tap(self, box, ptype, along):
        """A tap of one contact row: Activ, Metal1 and contacts, and pSD for the substrate."""
        self.box("Activ", box)
        self.box("Metal1", box)
        if ptype:
            self.box("pSD", box.enlarged(PSD_TAP))
        horizontal = box.width > box.height
        length = box.width if horizontal else box.height
        usable = length - 2 * along
        count = max(1, (usable + CONT_SPACE) // (CONT + CONT_SPACE))
        start = along + placement.grid((usable - count * CONT - (count - 1) * CONT_SPACE) / 2)
        for n in range(count):
            offset = start + n * (CONT + CONT_SPACE)
            if horizontal:
                self.box("Cont", Box(box.left + offset, box.bottom + CONT_INSIDE, box.left + offset + CONT, box.top - CONT_INSIDE))
            else:
                self.box("Cont", Box(box.left + CONT_INSIDE, box.bottom + offset, box.right - CONT_INSIDE, box.bottom + offset + CONT))

    def ring(self, sides, ptype):
        """Tap sides given as boxes: horizontal ones run through the corners."""
        for side in sides:
            horizontal = side.width > side.height
            self.tap(side, ptype, CONT_INSIDE if horizontal else CONT_INSIDE + CORNER)


# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

def import_cell(layout, name, path):
    """Copy a Magic GDS into the layout as one flat cell without labels."""
    if not Path(path).is_file():
        raise LayoutError(f"{name}: no cell was drawn at {path}")
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    top.flatten(True)
    for index in source.layer_indexes():
        top.shapes(index).clear(db.Shapes.STexts)
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell


def region(cell, layers, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[f"{name}.drawing"]))).merged()


def drawn_features(cell, layers):
    """What the placement models of a transistor cell, moved so that its Activ starts at the origin."""
    activ, poly, metal1 = (region(cell, layers, name) for name in ("Activ", "GatPoly", "Metal1"))
    if activ.is_empty():
        return None
    origin = activ.bbox()

    def placed(boxes):
        return sorted(plain(box).moved(-origin.left, -origin.bottom) for box in boxes)

    return {
        "Activ":               placed([activ.bbox()]),
        "extent":              placed([(activ + poly + metal1).bbox()]),
        "gates":               placed(polygon.bbox() for polygon in (poly & activ).each()),
        "contact columns":     placed(polygon.bbox() for polygon in metal1.interacting(activ).each()),
        "gate contact strips": placed(polygon.bbox() for polygon in metal1.not_interacting(activ).each()),
    }


def check_device(cell, model, layers):
    """The generator must have drawn a transistor cell as the placement models it."""
    drawn = drawn_features(cell, layers)
    if drawn is None:
        raise LayoutError(f"{model.name} ({model.devices}): the generator drew no Activ")
    expected = {
        "Activ":               [model.activ],
        "extent":              [model.extent],
        "gates":               sorted(model.gates),
        "contact columns":     sorted(model.columns),
        "gate contact strips": sorted(model.strips),
    }
    for feature, boxes in expected.items():
        if drawn[feature] != boxes:
            raise LayoutError(f"{model.name} ({model.devices}): the generator drew its {feature} at "
                              f"{boxes_text(drawn[feature])}, but the placement has {boxes_text(boxes)}")


def check_plate(cell, model, layers):
    """The generator must have drawn the capacitor's plates where the placement has them."""
    expected = {"cell": model.box, "top plate": model.top_metal}
    drawn = {"cell": plain(cell.bbox()), "top plate": plain(region(cell, layers, "TopMetal1").bbox())}
    for feature, box in expected.items():
        if drawn[feature] != box:
            raise LayoutError(f"{model.name}: the generator drew its {feature} at {box_text(drawn[feature])}, "
                              f"but the placement has {box_text(box)}")


def import_cells(layout, folder, plan, layers):
    """Every cell that Magic drew, checked against the placement's model of it."""
    cells = {}
    for name, model in plan.cells.items():
        cells[name] = import_cell(layout, name, devices.gds(folder, name))
        if isinstance(model, placement.PlateCell):
            check_plate(cells[name], model, layers)
        else:
            check_device(cells[name], model, layers)
    return cells


def insert(drawing, cells, device):
    """A device cell, turned as placed and moved so that its Activ lands on the placement's."""
    cell = cells[device.cell.name]
    turned = region(cell, drawing.layers, "Activ").bbox().transformed(db.Trans(device.rotation, device.mirror, 0, 0))
    trans = db.Trans(device.rotation, device.mirror, device.activ.left - turned.left, device.activ.bottom - turned.bottom)
    drawing.cell.insert(db.CellInstArray(cell.cell_index(), trans))


# ----------------------------------------------------------------------------
# Rows, wells and rings
# ----------------------------------------------------------------------------

def draw_input_row(drawing, cells, plan):
    for device in plan.row:
        insert(drawing, cells, device)


def draw_latch_stack(drawing, cells, plan):
    for device in plan.latch:
        insert(drawing, cells, device)


def draw_singles(drawing, cells, plan):
    """Reset devices and output NMOS below the input row, output PMOS beside the latch."""
    for device in plan.singles.values():
        insert(drawing, cells, device)


def draw_wells(drawing, plan):
    drawing.box("NWell", plan.nwell)
    drawing.box("pSD", plan.pmos_select)
    for box in plan.thick_oxide:
        drawing.box("ThickGateOx", box)


def draw_rings(drawing, plan):
    drawing.ring(plan.substrate_ring, ptype=True)
    drawing.ring(plan.nwell_ring, ptype=False)


# ----------------------------------------------------------------------------
# Wiring by net
# ----------------------------------------------------------------------------

def wire_dummies(drawing, group, ring_x):
    """Dummies with gate, drain and source tied to the substrate ring.

    Each dummy's outer contact column runs the device's height to its gate
    contacts, while the inner one is reached by a bar across the gate, so
    that little vss metal faces the drain of the input device beside it.
    """
    reach = ring_x
    for device in sorted(group, key=lambda device: abs(device.activ.centre_x - ring_x)):
        outer, inner = sorted((device.columns[0], device.columns[-1]), key=lambda column: abs(column.centre_x - ring_x))
        top, bottom = device.strip("top"), device.strip("bottom")
        drawing.box("Metal1", Box(outer.left, bottom.bottom, outer.right, top.top))
        for strip in (top, bottom):
            drawing.box("Metal1", Box(min(outer.left, strip.left), strip.bottom, max(outer.right, strip.right), strip.top))
        drawing.bar(reach, inner.centre_x, device.centre)
        reach = inner.centre_x


def wire_vss(drawing, plan):
    """Input dummies and the sources of N3 and N4 to the substrate ring, and the ring to the bottom plate."""
    wire_dummies(drawing, plan.left_dummies, TAP)
    wire_dummies(drawing, plan.right_dummies, plan.width - TAP)

    # sources to the ring below N4
    n4_source, n3_source = plan.singles["N4"].columns[-1], plan.singles["N3"].columns[0]
    drawing.box("Metal1", Box(n4_source.left, n4_source.bottom, n3_source.right, n4_source.top))
    drawing.box("Metal1", Box(n4_source.left, TAP, n4_source.right, n4_source.top))
    drawing.route(plan.routes["vss"])


def wire_pc(drawing, plan):
    """Latch sources and dummies to the pc straps and the n-well ring, and the reset drains to its corners."""
    lower, upper = plan.ntap
    left_strap, right_strap = plan.straps
    for x in plan.straps:
        drawing.route([placement.wire(1, x, lower.top, x, upper.bottom)])

    # Narrow units have contact columns shorter than a via pad, so their
    # bars keep to the column's height.
    half = min(BAR, plan.latch[0].columns[0].height // 2)
    for device in plan.latch:
        left, right = device.columns[0], device.columns[-1]
        y = device.centre
        if device.role != "B":
            drawing.bar(right.left, right_strap, y, half)
        if device.role != "A":
            drawing.bar(left_strap, left.right, y, half)
        if device.role == "D":
            strip = device.strip()
            ring_y = upper.bottom if strip.centre_y > y else lower.top
            drawing.box("Metal1", Box(strip.centre_x - STUB // 2, min(strip.bottom, ring_y),
                                      strip.centre_x + STUB // 2, max(strip.top, ring_y)))
    drawing.route(plan.routes["pc"])


def check_climbs(drawing, plan):
    """Metal3 to Metal5 must be drawn as placed, since the plate's via was placed clear of it."""
    placed = placement.metal_boxes((item for items in plan.routes.values() for item in items), (3, 4, 5))
    for level, boxes in placed.items():
        expected = db.Region([db.Box(box.left, box.bottom, box.right, box.top) for box in boxes]).merged()
        if not (drawing.region(f"Metal{level}") ^ expected).is_empty():
            raise LayoutError(f"Metal{level} is drawn other than placed, but the capacitor's via was kept clear "
                              f"of the placed wires alone")


def draw_mim(drawing, cell, plan):
    """The capacitor over the devices, and its top plate's via on its island."""
    plate = plan.plate
    origin = cell.bbox()
    drawing.cell.insert(db.CellInstArray(cell.cell_index(),
                                         db.Trans(plate.box.left - origin.left, plate.box.bottom - origin.bottom)))
    drawing.box("Metal5", plate.via_pad)
    drawing.box("TopVia1", plate.cut)
    drawing.box("TopMetal1", plate.reach)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def build(plan, folder, layers):
    """The layout of a placement, from the device cells that Magic drew into folder."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, layout.create_cell(TOP), layers)
    cells = import_cells(layout, folder, plan, layers)

    draw_input_row(drawing, cells, plan)
    draw_latch_stack(drawing, cells, plan)
    draw_singles(drawing, cells, plan)
    draw_wells(drawing, plan)
    draw_rings(drawing, plan)

    wire_vss(drawing, plan)
    wire_pc(drawing, plan)
    for net in SIGNALS:
        drawing.route(plan.routes[net])
    check_climbs(drawing, plan)
    draw_mim(drawing, cells["CS"], plan)
    for label in plan.labels:
        drawing.text(f"Metal{label.metal}", label.net, label.x, label.y)

    box = plain(drawing.cell.bbox())
    if box != plan.box:
        raise LayoutError(f"the cell is drawn {box_text(box)}, but the placement's box is {box_text(plan.box)}")
    return layout


def main():
    sizing, folder, target = sys.argv[1:4]
    try:
        layout = build(placement.place(sizing), folder, kit.layer_map())
    except (placement.PlacementError, LayoutError, kit.KitError) as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        return 1
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(target, options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
