# ----------------------------------------------------------------------------
# comparator.py    placement and wiring of the comparator
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from fenland_sizer import kit

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402

TOP = "comparator"


def um(value):
    return round(value * 1000)


def grid(value):
    """Snap a position in nm to the kit's 5 nm drawing grid."""
    return 5 * round(value / 5)


# ----------------------------------------------------------------------------
# Design rules (from the kit's rule tables)
# ----------------------------------------------------------------------------

ACTIV_SPACE = um(0.21)   # Act.b
CONT        = um(0.16)   # Cnt.a
CONT_SPACE  = um(0.20)   # Cnt.b, with margin
CONT_INSIDE = um(0.07)   # Cnt.c
TGO_ACTIV   = um(0.27)   # TGO.a and TGO.b
TGO_GATE    = um(0.34)   # TGO.c
NWELL_TIE   = um(0.24)   # NW.e
NWELL_PTAP  = um(0.24)   # NW.f
PSD_TAP     = um(0.03)   # pSD.c1
PSD_SIDE    = um(0.18)   # pSD.c
PSD_END     = um(0.30)   # pSD.i
POLY_SPACE  = um(0.18)   # Gat.b
M1_SPACE    = um(0.18)   # M1.b
MX_SPACE    = um(0.21)   # M2.b to M5.b
WIRE        = um(0.20)   # M2.a
VIA         = um(0.19)   # V1.a to V4.a
VIA_PAD     = um(0.29)   # V1.c1 and M2.c1 endcaps all round
STACK_PAD   = um(0.38)   # M2.d to M5.d for a lone pad
SHORTEST    = um(0.72)   # M2.d for a wire of WIRE
TOPVIA      = um(0.42)   # TV1.a
TOPVIA_M5   = um(0.10)   # TV1.c
TOPVIA_TM1  = um(0.42)   # TV1.d
TM1_WIDTH   = um(1.64)   # TM1.a

# Vias sit on contact strips and columns of 0.16 um, so their Metal1 pad is
# trimmed across the strip to keep 0.18 um from the diffusion contacts, and
# drawn long enough along it to meet M1.d on a short strip.
STRIP_PAD   = um(0.21)
STRIP_LONG  = um(0.43)   # M1.d, 0.09 um2
COLUMN_PAD  = um(0.35)   # M1.d with a column of 0.26 um square
SHORT       = um(0.35)   # columns below this height take COLUMN_PAD

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------

TAP         = um(0.30)   # one row of contacts
RING_PAD    = (um(0.48), um(0.30))   # M2.d to M4.d on a tap
TRACK       = um(0.30)   # Metal2 track along the input row
TRACK_STEP  = um(0.60)   # between the dn, s and dp tracks
BAR         = um(0.13)   # half height of a Metal1 bar along a row
STUB        = um(0.30)   # from a dummy's gate contact to its tap
CORNER      = um(0.12)   # keeps a side's contacts clear of the corners'
OUTPUT_GAP  = um(0.40)   # between a reset device and N3 or N4, room for both drain via stacks
PLATE_TIE   = um(1.00)   # substrate vias in from the plate's ends
CAP_STEP    = um(0.05)   # search step for the capacitor's place
ISLANDS     = ("right", "below")   # sides of the plate for the top plate's via


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def column_pad(column):
    """The Metal1 pad of a via on a diffusion contact column, (width, height)."""
    if column.width() > column.height():
        return STRIP_LONG, STRIP_PAD
    if column.height() < SHORT:
        return COLUMN_PAD, min(column.height(), VIA_PAD)
    return STRIP_PAD, VIA_PAD


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Drawing:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers

    def index(self, name):
        return self.layout.layer(*self.layers[name])

    def box(self, name, box):
        self.cell.shapes(self.index(f"{name}.drawing")).insert(box)

    def region(self, name):
        """Everything drawn so far on a layer in the top cell, merged."""
        return db.Region(self.cell.shapes(self.index(f"{name}.drawing"))).merged()

    def text(self, metal, string, x, y):
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(string, db.Trans(x, y)))

    def wire(self, metal, x0, y0, x1, y1, width=WIRE):
        """A straight wire between two points, ending half its width past each."""
        half = width // 2
        self.box(metal, db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def path(self, metal, points, width=WIRE):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.wire(metal, x0, y0, x1, y1, width)

    def via(self, level, x, y, below=(VIA_PAD, VIA_PAD), above=(VIA_PAD, VIA_PAD)):
        """Via level n joins Metal n and Metal n+1."""
        self.box(f"Via{level}", centred(x, y, VIA, VIA))
        self.box(f"Metal{level}", centred(x, y, *below))
        self.box(f"Metal{level + 1}", centred(x, y, *above))

    def stack(self, x, y, low, high, below=(VIA_PAD, VIA_PAD), pad=(STACK_PAD, STACK_PAD)):
        """Vias from Metal low up to Metal high, with lone pads between."""
        for level in range(low, high):
            self.via(level, x, y, below if level == low else pad, pad if level + 1 < high else (VIA_PAD, VIA_PAD))

    def strip_via(self, strip, x):
        """Via1 on a horizontal gate contact strip, returning its centre."""
        y = strip.center().y
        self.via(1, x, y, below=(STRIP_LONG, STRIP_PAD))
        return x, y

    def column_via(self, column, y, high=2):
        """Vias on a diffusion contact column, up to Metal high, returning the centre."""
        x = column.center().x
        self.stack(x, y, 1, high, below=column_pad(column))
        return x, y

    def tap(self, box, ptype, along):
        """A tap of one contact row: Activ, Metal1 and contacts, and pSD for the substrate."""
        self.box("Activ", box)
        self.box("Metal1", box)
        if ptype:
            self.box("pSD", box.enlarged(PSD_TAP, PSD_TAP))
        horizontal = box.width() > box.height()
        length = box.width() if horizontal else box.height()
        usable = length - 2 * along
        count = max(1, (usable + CONT_SPACE) // (CONT + CONT_SPACE))
        start = along + grid((usable - count * CONT - (count - 1) * CONT_SPACE) / 2)
        for n in range(count):
            offset = start + n * (CONT + CONT_SPACE)
            if horizontal:
                self.box("Cont", db.Box(box.left + offset, box.bottom + CONT_INSIDE, box.left + offset + CONT, box.top - CONT_INSIDE))
            else:
                self.box("Cont", db.Box(box.left + CONT_INSIDE, box.bottom + offset, box.right - CONT_INSIDE, box.bottom + offset + CONT))

    def ring(self, sides, ptype):
        """Tap sides given as boxes: horizontal ones run through the corners."""
        for side in sides:
            horizontal = side.width() > side.height()
            self.tap(side, ptype, CONT_INSIDE if horizontal else CONT_INSIDE + CORNER)


# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

def import_cell(layout, name, path):
    """Copy a Magic GDS into the layout as one flat cell without labels."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    top.flatten(True)
    for index in source.layer_indexes():
        top.shapes(index).clear(db.Shapes.STexts)
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    return cell


class Device:
    """A transistor cell and the features that the wiring reaches, in its own coordinates."""

    def __init__(self, cell, layers):
        layout = cell.layout()

        def region(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layers[f"{name}.drawing"]))).merged()

        activ, poly, metal1 = region("Activ"), region("GatPoly"), region("Metal1")
        self.cell = cell
        self.activ = activ.bbox()
        self.gates = [polygon.bbox() for polygon in (poly & activ).each()]
        self.columns = [polygon.bbox() for polygon in metal1.interacting(activ).each()]
        self.strips = [polygon.bbox() for polygon in metal1.not_interacting(activ).each()]
        self.extent = (activ + poly + metal1).bbox()


class Placed:
    """A device as placed: columns and gates from left to right, gate contact strips by gate and side."""

    def __init__(self, device, trans):
        self.trans = trans
        self.activ = device.activ.transformed(trans)
        self.extent = device.extent.transformed(trans)
        self.gates = sorted((gate.transformed(trans) for gate in device.gates), key=lambda box: box.left)
        self.columns = sorted((column.transformed(trans) for column in device.columns), key=lambda box: box.left)
        self.strips = {}
        for strip in device.strips:
            box = strip.transformed(trans)
            gate = next(n for n, gate in enumerate(self.gates) if gate.left <= box.center().x <= gate.right)
            self.strips[gate, "top" if box.center().y > self.activ.center().y else "bottom"] = box

    def strip(self, side=None, gate=0):
        """A gate's contact strip; with one strip only, the side may be left out."""
        if side is None:
            return next(box for (number, _), box in self.strips.items() if number == gate)
        return self.strips[gate, side]

    @property
    def centre(self):
        return self.activ.center().y


def place(drawing, device, x, y, rotation=0, mirror=False, anchor="activ", insert=True):
    """Place a device with the left of its Activ at x and the bottom of its Activ (or extent) at y."""
    turned = db.Trans(rotation, mirror, 0, 0)
    left = device.activ.transformed(turned).left
    bottom = getattr(device, anchor).transformed(turned).bottom
    trans = db.Trans(rotation, mirror, x - left, y - bottom)
    if insert:
        drawing.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


def tgo_box(placed):
    """ThickGateOx over a device: past its Activ by TGO.a and past its gates by TGO.c."""
    box = placed.activ.enlarged(TGO_ACTIV, TGO_ACTIV)
    for gate in placed.gates:
        box += gate.enlarged(TGO_GATE, TGO_GATE)
    return box


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def bar(drawing, x0, x1, y, half=BAR):
    drawing.box("Metal1", db.Box(min(x0, x1), y - half, max(x0, x1), y + half))


class NoPlace(ValueError):
    """The capacitor's via stack found no room on the side asked for."""


def build(sizing, folder, layers, island):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, layout.create_cell(TOP), layers)
    named = {name: Device(import_cell(layout, name, devices.gds(folder, name)), layers)
             for name in devices.cells(sizing) if name != "CS"}
    cap = import_cell(layout, "CS", devices.gds(folder, "CS"))
    cap_box = cap.bbox()

    input_pair, input_dummies = devices.input_pair(sizing)
    latch_size, latch_dummies = devices.matched(sizing, "latch")
    dummy, unit = named["input_dummy"], named["latch_unit"]
    rn, rp, p3, p4, n3, n4 = (named[name] for name in ("RN", "RP", "P3", "P4", "N3", "N4"))
    # P3's gate reaches B's contact strip past the dp line, which more
    # fingers would extend into its way.
    if latch_size["fingers"] != 1:
        raise ValueError("the latch is drawn with one finger of P1 and one of P2")

    # ------------------------------------------------------------------------
    # Floor plan across
    # ------------------------------------------------------------------------

    # The substrate ring runs round the input row, the reset devices and N3
    # and N4 between them. The n-well above holds the latch between P4 on its
    # left and P3 on its right.
    order = input_order(named, input_pair)
    kinds = [dummy] * input_dummies + [kind for kind, _, _ in order] + [dummy] * input_dummies
    row_x = TAP + 2 * TGO_ACTIV
    row_right = row_x + sum(kind.activ.width() for kind in kinds) + ACTIV_SPACE * (len(kinds) - 1)

    # A pc strap in Metal1 runs down each gap between the latch and an output
    # PMOS, clear of the via pads on the latch's short contact columns.
    overhang = max(0, column_pad(unit.columns[0])[0] // 2 - (unit.columns[0].center().x - unit.activ.left))
    side = max(2 * TGO_ACTIV, 2 * (overhang + M1_SPACE) + WIRE)
    latch_left = NWELL_TIE + TAP + 2 * TGO_ACTIV + p4.activ.width() + side
    nwell_width = latch_left + unit.activ.width() + side + p3.activ.width() + 2 * TGO_ACTIV + TAP + NWELL_TIE

    bottom_row = rn.activ.width() + n4.activ.width() + ACTIV_SPACE + n3.activ.width() + rp.activ.width() + 2 * OUTPUT_GAP
    width = max(row_right, row_x + bottom_row) + 2 * TGO_ACTIV + TAP
    tab = MX_SPACE + TOPVIA + TOPVIA_M5 + TOPVIA_TM1
    across = tab if island == "right" else 0
    width = max(width, cap_box.width() + across - 2 * PSD_TAP, nwell_width)

    # The n-well moves right, as far as the cell allows, to centre the latch
    # over the input row.
    centring = grid((row_x + row_right - unit.activ.width()) / 2) - latch_left
    nwell_left = max(0, min(centring, width - nwell_width))
    nwell_right = nwell_left + nwell_width
    p4_x = nwell_left + NWELL_TIE + TAP + 2 * TGO_ACTIV
    latch_x = nwell_left + latch_left
    p3_x = latch_x + unit.activ.width() + side
    ntap_right = p3_x + p3.activ.width() + 2 * TGO_ACTIV

    # ------------------------------------------------------------------------
    # Reset devices, output NMOS and input row
    # ------------------------------------------------------------------------

    # N4 and N3 sit back to back in the middle, sources inward. N3 is
    # mirrored, so that its gate contact lies below it and N4's above.
    reset_y = TAP + TGO_ACTIV + TGO_GATE
    reset_n = place(drawing, rn, row_x, reset_y)
    reset_p = place(drawing, rp, width - TAP - 2 * TGO_ACTIV - rp.activ.width(), reset_y)
    middle = grid(width / 2)
    output_n4 = place(drawing, n4, middle - ACTIV_SPACE // 2 - n4.activ.width(), reset_y)
    output_n3 = place(drawing, n3, middle + ACTIV_SPACE // 2, reset_y, mirror=True)

    row_y = max(placed.extent.top for placed in (reset_n, reset_p, output_n3, output_n4)) + POLY_SPACE
    # Cells of two widths line up on their Activ centres, so that the
    # tracks along the row cross every one of them.
    lifts = {kind: kind.activ.bottom - kind.extent.bottom + kind.activ.height() / 2 for kind in kinds}
    row, x = [], row_x
    for kind in kinds:
        placed = place(drawing, kind, x, row_y + grid(max(lifts.values()) - lifts[kind]), anchor="extent")
        row.append(placed)
        x = placed.activ.right + ACTIV_SPACE
    left_dummies, inputs, right_dummies = row[:input_dummies], row[input_dummies:len(row) - input_dummies], row[len(row) - input_dummies:]
    row_top = max(placed.activ.top for placed in row)
    for placed, (_, nets, gate_nets) in zip(inputs, order):
        placed.nets, placed.gate_nets = nets, gate_nets

    # ------------------------------------------------------------------------
    # N-well: latch stack and output PMOS
    # ------------------------------------------------------------------------

    band_y = row_top + TGO_GATE + TGO_ACTIV
    nwell_y = band_y + TAP + NWELL_PTAP
    ntap_y = nwell_y + NWELL_TIE

    # P1 (A) and the units above it have their gate contact on top, P2 (B)
    # and those below are mirrored. A drains on the left and B on the right,
    # so that dn and dp each climb one side.
    names = ["D"] * latch_dummies + ["A", "B"] + ["D"] * latch_dummies
    lower = latch_dummies + 1

    def stack(bottom):
        units, y = [], bottom
        for index in reversed(range(len(names))):
            placed = place(drawing, unit, latch_x, y, mirror=index >= lower, anchor="extent", insert=False)
            placed.name = names[index]
            units.insert(0, placed)
            y = placed.extent.top + POLY_SPACE
        return units, y - POLY_SPACE

    # P4 sits level with A and P3 with B. The stack moves up, or the tap
    # above it, where their thick oxide would come too near the tap.
    first_a, last_b = names.index("A"), names.index("B")
    reach_p3 = p3.activ.height() // 2 + TGO_GATE + TGO_ACTIV
    reach_p4 = p4.activ.height() // 2 + TGO_GATE + TGO_ACTIV
    bottom = ntap_y + TAP + M1_SPACE
    latch, top = stack(bottom)
    low = latch[last_b].centre - reach_p3 - (ntap_y + TAP)
    if low < 0:
        latch, top = stack(bottom - low)
    ntap_top = max(top + M1_SPACE, latch[first_a].centre + reach_p4)
    nwell_top = ntap_top + TAP + NWELL_TIE
    for placed in latch:
        drawing.cell.insert(db.CellInstArray(unit.cell.cell_index(), placed.trans))
    output_p4 = place(drawing, p4, p4_x, latch[first_a].centre - p4.activ.height() // 2)
    output_p3 = place(drawing, p3, p3_x, latch[last_b].centre - p3.activ.height() // 2, rotation=2)

    # ------------------------------------------------------------------------
    # Wells, implants and thick oxide
    # ------------------------------------------------------------------------

    drawing.box("NWell", db.Box(nwell_left, nwell_y, nwell_right, nwell_top))
    pmos = db.Box()
    for placed in latch + [output_p3, output_p4]:
        pmos += placed.activ
    drawing.box("pSD", db.Box(pmos.left - PSD_SIDE, pmos.bottom - PSD_END, pmos.right + PSD_SIDE, pmos.top + PSD_END))

    row_tgo = db.Box()
    for placed in row + [reset_n, reset_p, output_n3, output_n4]:
        row_tgo += tgo_box(placed)
    drawing.box("ThickGateOx", row_tgo)
    for placed in (output_p3, output_p4):
        drawing.box("ThickGateOx", tgo_box(placed))

    # ------------------------------------------------------------------------
    # Guard rings
    # ------------------------------------------------------------------------

    drawing.ring([
        db.Box(0, 0, width, TAP),
        db.Box(0, band_y, width, band_y + TAP),
        db.Box(0, TAP, TAP, band_y),
        db.Box(width - TAP, TAP, width, band_y),
    ], ptype=True)
    ntap_left = nwell_left + NWELL_TIE
    drawing.ring([
        db.Box(ntap_left, ntap_y, ntap_right + TAP, ntap_y + TAP),
        db.Box(ntap_left, ntap_top, ntap_right + TAP, ntap_top + TAP),
        db.Box(ntap_left, ntap_y + TAP, ntap_left + TAP, ntap_top),
        db.Box(ntap_right, ntap_y + TAP, ntap_right + TAP, ntap_top),
    ], ptype=False)
    drawing.text("Metal1", "vss", TAP // 2, band_y // 2)
    drawing.text("Metal1", "pc", ntap_left + TAP // 2, (ntap_y + ntap_top) // 2)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # dn and dp cross the input row as mirror images about its centre, so
    # that both pass over the same devices, and climb straight to the latch's
    # sides, or jog over the ring where the latch could not be centred. The
    # bottom plate is centred over both.
    line_dn, line_dp = latch[0].columns[0].center().x, latch[0].columns[-1].center().x
    shift = grid((row[0].activ.left + row[-1].activ.right - line_dn - line_dp) / 2)
    risers = {"dn": line_dn + shift, "dp": line_dp + shift}
    covered = (min(line_dn, risers["dn"]) + max(line_dp, risers["dp"])) / 2
    lowest, highest = -PSD_TAP, width + PSD_TAP - cap_box.width() - across
    ideal = max(lowest, min(grid(covered - cap_box.width() / 2), highest))

    wire_dummies(drawing, left_dummies, TAP)
    wire_dummies(drawing, right_dummies, width - TAP)
    tracks = wire_row(drawing, inputs, reset_n, reset_p)
    wire_resets(drawing, reset_n, reset_p, tracks, db.Box(ntap_left, ntap_y, ntap_right + TAP, ntap_y + TAP))
    straps = (latch_x - side // 2, latch_x + unit.activ.width() + side // 2)
    for x in straps:
        drawing.wire("Metal1", x, ntap_y + TAP, x, ntap_top)
    dn_end, dp_end = wire_latch(drawing, latch, output_p3, output_p4, straps, (ntap_y + TAP, ntap_top))
    jog_y = max(band_y + TAP // 2, tracks["inp"] + VIA_PAD // 2 + MX_SPACE + STACK_PAD // 2)
    for net, (x, y) in (("dn", dn_end), ("dp", dp_end)):
        riser = risers[net]
        # A jog shorter than a via pad would overlap its two vias (V2.a), so
        # the riser moves along its track to the latch's side instead.
        if abs(riser - x) < VIA_PAD:
            riser = x
        drawing.via(2, riser, tracks[net], below=(STACK_PAD, STACK_PAD))
        drawing.via(2, x, y, below=(STACK_PAD, STACK_PAD))
        if riser == x:
            drawing.wire("Metal3", x, tracks[net], x, y)
            continue
        for point in ((riser, jog_y), (x, jog_y)):
            drawing.via(2, *point, below=(STACK_PAD, STACK_PAD))
        drawing.wire("Metal3", riser, tracks[net], riser, jog_y)
        drawing.wire("Metal2", riser, jog_y, x, jog_y, VIA_PAD)
        drawing.wire("Metal3", x, jog_y, x, y)
    wire_outputs(drawing, output_p3, output_p4, output_n3, output_n4, tracks["vref"])

    # ------------------------------------------------------------------------
    # Sampling capacitor over the devices
    # ------------------------------------------------------------------------

    # The top plate reaches s through a Metal5 island past the bottom
    # plate's right edge, or past its lower edge with the plate raised above
    # the island. Either via stack keeps clear of the Metal3 to Metal5 drawn
    # before it.
    def free(shapes):
        """A test of an x for the stack's shapes, {metal level: shape at x}."""
        drawn = {level: drawing.region(f"Metal{level}") for level in shapes}
        return lambda x: all((drawn[level] & shape(x).sized(MX_SPACE)).is_empty() for level, shape in shapes.items())

    def plate_ties(left):
        """Substrate ring to the bottom plate, near each end of the plate."""
        for x in (left + PLATE_TIE, left + cap_box.width() - PLATE_TIE):
            drawing.stack(x, TAP // 2, 1, 5, below=(VIA_PAD, STRIP_PAD), pad=RING_PAD)
            # A raised plate no longer covers the ring, so Metal5 reaches up to it.
            if island == "below":
                drawing.wire("Metal5", x, TAP // 2, x, cap_bottom + VIA_PAD, VIA_PAD)

    def square(y, size):
        return lambda x: db.Region(centred(x, y, size, size))

    sources = [column.center().x for column in net_columns(inputs, "s")]
    if island == "right":
        cap_bottom = -PSD_TAP
        offset = cap_box.width() + MX_SPACE + TOPVIA // 2 + TOPVIA_M5
        clear = free({3: square(tracks["s"], STACK_PAD), 4: square(tracks["s"], STACK_PAD)})
        candidates = sorted(range(lowest, highest + 1, CAP_STEP), key=lambda left: abs(left - ideal))
        cap_left = next((left for left in candidates if clear(left + offset)), None)
        if cap_left is None:
            raise NoPlace("no place for the capacitor's via stack clear of the wires across the input row")
        via = (cap_left + offset, tracks["s"])
        plate_ties(cap_left)
    else:
        cap_bottom = -PSD_TAP + tab
        cap_left = ideal
        plate_ties(cap_left)
        via_y = -PSD_TAP + TOPVIA_TM1 + TOPVIA // 2
        descent = lambda x: db.Region(db.Box(x - WIRE // 2, via_y, x + WIRE - WIRE // 2, tracks["s"]))
        clear = free({
            3: lambda x: square(tracks["s"], STACK_PAD)(x) + square(via_y, STACK_PAD)(x) + descent(x),
            4: square(via_y, STACK_PAD),
            5: square(via_y, TOPVIA + 2 * TOPVIA_M5),
        })
        middle = grid((min(sources) + max(sources)) / 2)
        candidates = sorted(range(min(sources), max(sources) + 1, CAP_STEP), key=lambda x: (abs(x - middle), x))
        via_x = next((x for x in candidates if clear(x)), None)
        if via_x is None:
            raise NoPlace("no place for the capacitor's via stack below the plate clear of the wires across the reset row")
        via = (via_x, via_y)

    shift = (cap_left - cap_box.left, cap_bottom - cap_box.bottom)
    drawing.cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(*shift)))
    wire_cap(drawing, cap, shift, island, via, tracks["s"], min(sources, key=lambda x: abs(x - via[0])))

    return layout


def input_order(named, pair):
    """The input cells from left to right, each with the nets of its contact columns and of its gates.

    A pair cell is drain, source, drain, and every other one swaps its nets.
    Single-finger cells of N1 and N2 stand in for a pair cell in the same order.
    """
    if "input_pair" in named:
        cells = [(named["input_pair"], ("dn", "s", "dp"), ("inp", "vref"))]
    else:
        first, second = (named[f"input_{name}"] for name in pair)
        cells = [(first, ("dn", "s"), ("inp",)), (second, ("s", "dp"), ("vref",))]
    fingers = next(iter(pair.values()))["fingers"]
    order = []
    for number in range(fingers):
        if number % 2 == 0:
            order += cells
        else:
            order += [(kind, nets[::-1], gate_nets[::-1]) for kind, nets, gate_nets in reversed(cells)]
    return order


def net_columns(inputs, net):
    """The contact columns of the input cells on one net, from left to right."""
    return [column for placed in inputs for column, name in zip(placed.columns, placed.nets) if name == net]


def wire_dummies(drawing, group, ring_x):
    """Dummies with gate, drain and source tied to the substrate ring.

    Each dummy's outer contact column runs the device's height to its gate
    contacts, while the inner one is reached by a bar across the gate, so
    that little vss metal faces the drain of the input device beside it.
    """
    reach = ring_x
    for placed in sorted(group, key=lambda placed: abs(placed.activ.center().x - ring_x)):
        outer, inner = sorted((placed.columns[0], placed.columns[-1]), key=lambda column: abs(column.center().x - ring_x))
        top, bottom = placed.strip("top"), placed.strip("bottom")
        drawing.box("Metal1", db.Box(outer.left, bottom.bottom, outer.right, top.top))
        for strip in (top, bottom):
            drawing.box("Metal1", db.Box(min(outer.left, strip.left), strip.bottom, max(outer.right, strip.right), strip.top))
        bar(drawing, reach, inner.center().x, placed.centre)
        reach = inner.center().x


def wire_row(drawing, inputs, reset_n, reset_p):
    """Metal2 tracks along the input row; returns each net's track height."""
    middle = inputs[0].centre
    tracks = {"dn": middle + TRACK_STEP, "s": middle, "dp": middle - TRACK_STEP}

    # dn and dp run the same length, from the reset device on one end to the other
    left, right = reset_n.columns[0].center().x, reset_p.columns[-1].center().x
    for net in ("dn", "dp"):
        drawing.wire("Metal2", left, tracks[net], right, tracks[net], TRACK)
        for column in net_columns(inputs, net):
            drawing.column_via(column, tracks[net])
    sources = net_columns(inputs, "s")
    drawing.wire("Metal2", sources[0].center().x, tracks["s"], sources[-1].center().x, tracks["s"], TRACK)
    for column in sources:
        drawing.column_via(column, tracks["s"])

    # inp on the upper gate contacts, vref on the lower ones and on the reset gates
    for net, side in (("inp", "top"), ("vref", "bottom")):
        strips = [placed.strip(side, gate) for placed in inputs for gate, name in enumerate(placed.gate_nets) if name == net]
        y = tracks[net] = strips[0].center().y
        xs = [strip.center().x for strip in strips]
        if net == "vref":
            for reset in (reset_n, reset_p):
                x, low = drawing.strip_via(reset.strip(), reset.strip().center().x)
                drawing.wire("Metal2", x, low, x, y)
                xs.append(x)
        middle = (min(xs) + max(xs)) // 2
        drawing.wire("Metal2", min(min(xs), middle - SHORTEST // 2), y, max(max(xs), middle + SHORTEST // 2), y)
        for strip in strips:
            drawing.strip_via(strip, strip.center().x)
        drawing.text("Metal2", net, strips[0].center().x, y)
    for net in ("dn", "dp", "s"):
        drawing.text("Metal2", net, sources[0].center().x, tracks[net])
    return tracks


def wire_resets(drawing, reset_n, reset_p, tracks, ntap):
    """Sources up to the dn and dp tracks in Metal3; drains in Metal4 to the corners of the n-well tap."""
    corners = (ntap.left + TAP // 2, ntap.right - TAP // 2)
    for reset, source, drain, net, corner in ((reset_n, reset_n.columns[0], reset_n.columns[-1], "dn", corners[0]),
                                              (reset_p, reset_p.columns[-1], reset_p.columns[0], "dp", corners[1])):
        x, y = drawing.column_via(source, reset.centre, high=3)
        drawing.wire("Metal3", x, y, x, tracks[net])
        drawing.via(2, x, tracks[net], below=(STACK_PAD, STACK_PAD))
        x, y = drawing.column_via(drain, reset.centre, high=4)
        top = ntap.bottom + TAP // 2
        drawing.path("Metal4", [(x, y), (x, top), (corner, top)], VIA_PAD)
        drawing.stack(corner, top, 1, 4, below=(VIA_PAD, STRIP_PAD))


def wire_latch(drawing, latch, p3, p4, straps, rings):
    """Cross-coupled latch, its dummies and the output PMOS; returns where dn and dp meet Metal3.

    straps are the x of the pc straps beside the latch, rings the inner edges of the n-well tap below and above it.
    """
    left_strap, right_strap = straps

    # Narrow units have contact columns shorter than a via pad, so their bars
    # keep to the column's height, and the gate vias stand far enough in
    # from the strip's ends to clear the column pads beside them.
    column, strip = latch[0].columns[0], latch[0].strip()
    half = min(BAR, column.height() // 2)
    inset = column.center().x + column_pad(column)[0] // 2 + M1_SPACE + STRIP_LONG // 2 - strip.left

    first_a = next(placed for placed in latch if placed.name == "A")
    last_b = next(placed for placed in reversed(latch) if placed.name == "B")
    dn_points, dp_points = [], []
    for placed in latch:
        left, right = placed.columns[0], placed.columns[-1]
        strip = placed.strip()
        y = placed.centre
        if placed.name == "D":
            bar(drawing, left_strap, left.right, y, half)
            bar(drawing, right.left, right_strap, y, half)
            x = strip.center().x
            ring_y = rings[1] if strip.center().y > y else rings[0]
            drawing.box("Metal1", db.Box(x - STUB // 2, min(strip.bottom, ring_y), x + STUB // 2, max(strip.top, ring_y)))
        elif placed.name == "A":
            bar(drawing, right.left, right_strap, y, half)
            dn_points.append(drawing.column_via(left, y))
            dp_points.append(drawing.strip_via(strip, strip.right - inset))
        else:
            bar(drawing, left_strap, left.right, y, half)
            dp_points.append(drawing.column_via(right, y))
            dn_points.append(drawing.strip_via(strip, strip.left + inset))

    # P4 by the first A: source dn from A's drain, gate dp from A's contact.
    # P3 mirrors it by the last B.
    for output, partner, inner, line, points, reach in (
            (p4, first_a, p4.columns[-1], first_a.columns[0], dn_points, first_a.strip().left + inset),
            (p3, last_b, p3.columns[0], last_b.columns[-1], dp_points, last_b.strip().right - inset)):
        y = max(inner.bottom + VIA_PAD // 2, min(partner.centre, inner.top - VIA_PAD // 2))
        drawing.column_via(inner, y)
        drawing.wire("Metal2", inner.center().x, y, line.center().x, y, VIA_PAD)
        points.append((line.center().x, y))
        own = output.strip()
        gate_x, gate_y = drawing.strip_via(own, own.center().x)
        partner_y = partner.strip().center().y
        drawing.strip_via(partner.strip(), reach)
        drawing.path("Metal2", [(gate_x, gate_y), (reach, gate_y), (reach, partner_y)], VIA_PAD)

    # dn down the left side and dp down the right, with a stub to each point
    ends = []
    for points, column in ((dn_points, latch[0].columns[0]), (dp_points, latch[0].columns[-1])):
        x = column.center().x
        for px, py in points:
            drawing.wire("Metal2", x, py, px, py, VIA_PAD)
        ys = [py for _, py in points]
        drawing.wire("Metal2", x, min(ys), x, max(ys), VIA_PAD)
        # The Metal3 via keeps its wider pad level with the lowest via's bottom.
        ends.append((x, min(ys) + (STACK_PAD - VIA_PAD) // 2))
    return ends


def wire_outputs(drawing, p3, p4, n3, n4, vref_y):
    """N3 and N4 cross-coupled below the row; outn and outp climb in Metal4 to the drains of P4 and P3."""
    n4_drain, n4_source = n4.columns[0], n4.columns[-1]
    n3_source, n3_drain = n3.columns[0], n3.columns[-1]

    # sources to the ring below N4
    drawing.box("Metal1", db.Box(n4_source.left, n4_source.bottom, n3_source.right, n4_source.top))
    drawing.box("Metal1", db.Box(n4_source.left, TAP, n4_source.right, n4_source.top))

    # outn: N4 drain to N3's gate contact below in Metal2
    outn = x, y = drawing.column_via(n4_drain, n4_drain.center().y, high=4)
    strip = n3.strip()
    gate_x, gate_y = drawing.strip_via(strip, strip.center().x)
    drawing.path("Metal2", [(x, y), (x, gate_y), (gate_x, gate_y)], STACK_PAD)
    drawing.text("Metal2", "outn", x, gate_y)

    # outp: N3 drain to N4's gate contact above in Metal1, with its via
    # stack on the way up, clear of the outn wire below and vref above.
    strip = n4.strip()
    column = db.Box(n3_drain.left, n3_drain.bottom, n3_drain.right, strip.top)
    drawing.box("Metal1", column)
    drawing.box("Metal1", db.Box(strip.left, strip.bottom, n3_drain.right, strip.top))
    y = gate_y + STACK_PAD + MX_SPACE
    if y + STACK_PAD // 2 + MX_SPACE + WIRE // 2 > vref_y:
        raise ValueError("no room for the outp via stack between N3 and the vref track")
    outp = drawing.column_via(column, y, high=4)
    drawing.text("Metal2", "outp", *outp)

    # outn turns left at A's height to P4, and outp right at B's to P3, so
    # the two Metal4 runs never cross.
    for (x, y), drain in ((outn, p4.columns[0]), (outp, p3.columns[-1])):
        top_x, top_y = drawing.column_via(drain, drain.center().y, high=4)
        drawing.path("Metal4", [(x, y), (x, top_y), (top_x, top_y)])


def wire_cap(drawing, cap, shift, island, via, track_y, track_end):
    """The top plate reaches out past the bottom plate to a Metal5 island, and s climbs to it from its track."""
    layout = cap.layout()
    top_metal = db.Region(cap.begin_shapes_rec(layout.layer(*drawing.layers["TopMetal1.drawing"]))).bbox().moved(*shift)
    via_x, via_y = via
    reach = TOPVIA // 2 + TOPVIA_TM1
    drawing.box("Metal5", centred(via_x, via_y, TOPVIA + 2 * TOPVIA_M5, TOPVIA + 2 * TOPVIA_M5))
    drawing.box("TopVia1", centred(via_x, via_y, TOPVIA, TOPVIA))

    # island on the s track
    if island == "right":
        drawing.box("TopMetal1", db.Box(top_metal.right - TM1_WIDTH, via_y - TM1_WIDTH // 2, via_x + reach, via_y + TM1_WIDTH - TM1_WIDTH // 2))
        drawing.wire("Metal2", track_end, track_y, via_x, track_y, TRACK)
        drawing.stack(via_x, via_y, 2, 5, below=(STACK_PAD, STACK_PAD))
        return

    # island below the plate, reached in Metal3
    drawing.box("TopMetal1", db.Box(via_x - TM1_WIDTH // 2, via_y - reach, via_x + TM1_WIDTH - TM1_WIDTH // 2, top_metal.bottom + TM1_WIDTH))
    drawing.via(2, via_x, track_y, below=(STACK_PAD, STACK_PAD), above=(STACK_PAD, STACK_PAD))
    drawing.wire("Metal3", via_x, via_y, via_x, track_y)
    drawing.stack(via_x, via_y, 3, 5, below=(STACK_PAD, STACK_PAD))


def main():
    sizing_path, folder, target = sys.argv[1:4]
    sizing = devices.read_sizing(sizing_path)
    layers = kit.layer_map()

    # The island goes where it makes the smaller cell, on the right if
    # both are the same.
    drawn, refusals = [], []
    for island in ISLANDS:
        try:
            drawn.append(build(sizing, folder, layers, island))
        except NoPlace as refusal:
            refusals.append(refusal)
    if not drawn:
        raise refusals[0]
    layout = min(drawn, key=lambda layout: layout.top_cell().bbox().area())
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(target, options)


if __name__ == "__main__":
    main()
