# ----------------------------------------------------------------------------
# placement.py    placement of the comparator's layout, in nm
# ----------------------------------------------------------------------------

from collections.abc import Mapping
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from typing import NamedTuple

from fenland_sizer import comparator
from fenland_sizer.specification import read_toml

# Each device cell is modelled from the kit generator's own rules, so the
# placement needs the sizing alone. layout/comparator.py checks every cell
# that Magic drew against its model before it draws the placement.

# ----------------------------------------------------------------------------
# Design rules (from the kit's rule tables)
# ----------------------------------------------------------------------------

ACTIV_SPACE = 210     # Act.b
TGO_ACTIV   = 270     # TGO.a and TGO.b
TGO_GATE    = 340     # TGO.c
NWELL_TIE   = 240     # NW.e
NWELL_PTAP  = 240     # NW.f
PSD_TAP     = 30      # pSD.c1
PSD_SIDE    = 180     # pSD.c
PSD_END     = 300     # pSD.i
POLY_SPACE  = 180     # Gat.b
M1_SPACE    = 180     # M1.b
MX_SPACE    = 210     # M2.b to M5.b
WIRE        = 200     # M2.a
VIA_PAD     = 290     # V1.c1 and M2.c1 endcaps all round
STACK_PAD   = 380     # M2.d to M5.d for a lone pad
SHORTEST    = 720     # M2.d for a wire of WIRE
TOPVIA      = 420     # TV1.a
TOPVIA_M5   = 100     # TV1.c
TOPVIA_TM1  = 420     # TV1.d
TM1_WIDTH   = 1640    # TM1.a

# Vias sit on contact strips and columns of 0.16 um, so their Metal1 pad is
# trimmed across the strip to keep 0.18 um from the diffusion contacts, and
# drawn long enough along it to meet M1.d on a short strip.
STRIP_PAD   = 210
STRIP_LONG  = 430     # M1.d, 0.09 um2
COLUMN_PAD  = 350     # M1.d with a column of 0.26 um square
SHORT       = 350     # columns below this height take COLUMN_PAD

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------

TAP         = 300           # one row of contacts
RING_PAD    = (480, 300)    # M2.d to M4.d on a tap
TRACK       = 300           # Metal2 track along the input row
TRACK_STEP  = 600           # between the dn, s and dp tracks
OUTPUT_GAP  = 400           # between a reset device and N3 or N4, room for both drain via stacks
PLATE_TIE   = 1000          # substrate vias in from the plate's ends
CAP_STEP    = 50            # search step for the capacitor's place
ISLANDS     = ("right", "below")    # sides of the plate for the top plate's via
DUMMY_COVER = 20            # % of an input dummy's diffusion contacts

# The dn, s and dp tracks cross every input finger in Metal2, with their via
# pads clear of the gate strips. A finger of 1.8 um was drawn DRC clean and
# one of 1.75 um was not (M1.b and M2.b), so narrower ones are refused.
INPUT_FINGER_MIN = 1800

# The latch units and the single devices of the reset row and the output
# stage take a via strip on their narrow diffusion contacts. Drawn at
# 0.29 um, as the latch pair and as the reset pair, the cell was DRC clean,
# and at 0.28 um it was not (M1.b), so narrower ones are refused.
SINGLE_WIDTH_MIN = 290

# ----------------------------------------------------------------------------
# Kit generator rules
# ----------------------------------------------------------------------------

# From sg13g2::ruleset in libs.tech/magic/ihp-sg13g2.tcl
CONTACT          = 160
DIFF_SURROUND    = 70
POLY_SURROUND    = 70
METAL_SURROUND   = 50
GATE_TO_DIFFCONT = 190
GATE_TO_POLYCONT = 220
GATE_EXTENSION   = 180
DIFF_POLY_SPACE  = 70

# Limits that the generators clamp to without failing, so a size past
# them would be drawn other than the sizing says
# (ihp-sg13g2-fet.tcl wmin, ihp-sg13g2-cap.tcl cap_cmim and cap_cmim_draw)
FINGER_WIDTH_MIN = 150
PLATE_MIN        = 2000
PLATE_MAX        = 30000
PLATE_SURROUND   = 600     # bottom plate past the MIM, bot_surround
CAP_SURROUND     = 200     # MIM past the top plate, cap_surround

SINGLES = ("RN", "RP", "P3", "P4", "N3", "N4")
NETS    = ("vss", "pc", "inp", "vref", "dn", "dp", "s", "outp", "outn")


class PlacementError(Exception):
    pass


class NoPlace(PlacementError):
    """The capacitor's via stack found no room on the side asked for."""


def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000


def finger_width(w, fingers):
    """Width in nm that the generator draws for one of a device's fingers.

    The generator grows each finger's diffusion by half its width on both
    sides of its centre, on Magic's 5 nm grid with halves rounded up, so
    a finger of 2.755 um is drawn 2.76 um wide.
    """
    exact = round(w * 1000 / fingers, 3)
    return 10 * int(exact / 10 + 0.5)


def grid(value):
    """Snap a position in nm to the kit's 5 nm drawing grid."""
    return 5 * round(value / 5)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

class Box(NamedTuple):
    """A rectangle in nm."""
    left:   int
    bottom: int
    right:  int
    top:    int

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def area(self):
        return self.width * self.height

    @property
    def centre_x(self):
        return (self.left + self.right) // 2

    @property
    def centre_y(self):
        return (self.bottom + self.top) // 2

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def enlarged(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __or__(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def within(self, other):
        return (other.left <= self.left and self.right <= other.right
                and other.bottom <= self.bottom and self.top <= other.top)

    def overlaps(self, other):
        """Whether the two share an area, not just an edge."""
        return (self.left < other.right and other.left < self.right
                and self.bottom < other.top and other.bottom < self.top)

    def oriented(self, rotation, mirror):
        """Mirrored about the x axis, then turned by quarter turns about the origin."""
        box = Box(self.left, -self.top, self.right, -self.bottom) if mirror else self
        for _ in range(rotation % 4):
            box = Box(-box.top, box.left, -box.bottom, box.right)
        return box


def centred(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def union(boxes):
    boxes = list(boxes)
    found = boxes[0]
    for box in boxes[1:]:
        found |= box
    return found


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name:    str
    model:   str
    w:       float
    l:       float
    fingers: int


@dataclass(frozen=True)
class Sizes:
    """The checked sizes that the layout draws."""
    pair:           tuple    # N1 and N2
    input_dummies:  int
    latch:          Part     # P1, shared with P2
    latch_dummies:  int
    singles:        dict     # name: Part
    plate:          tuple    # MIM (w, l) in nm


def read(sizing):
    if isinstance(sizing, Mapping):
        return sizing
    return read_toml(sizing, PlacementError, "sizing ")


def entry(sizing, name):
    devices = sizing.get("device")
    if not isinstance(devices, Mapping) or not isinstance(devices.get(name), Mapping):
        raise PlacementError(f"device {name}: missing from the sizing")
    return devices[name]


def checked(name, device, capacitor=False):
    """The checks of the sizing equations, which every size must pass first."""
    try:
        return comparator.part(device, f"device {name}", capacitor)
    except comparator.EquationError as error:
        raise PlacementError(str(error)) from None


def mos(sizing, name):
    part = checked(name, entry(sizing, name))
    if nm(part.w / part.fingers) < FINGER_WIDTH_MIN:
        raise PlacementError(f"device {name}: w = {part.w:g} um over {part.fingers} fingers is below "
                             f"the generator's {um(FINGER_WIDTH_MIN):g} um a finger")
    return Part(name, part.model, part.w, part.l, part.fingers)


def members(sizing, group):
    """The two parts of a matched group and its dummy count."""
    groups = sizing.get("match")
    table = groups.get(group) if isinstance(groups, Mapping) else None
    if not isinstance(table, Mapping):
        raise PlacementError(f"match.{group}: missing from the sizing")
    names, dummies = table.get("devices"), table.get("dummies")
    if not isinstance(names, list) or len(names) != 2 or not all(isinstance(name, str) for name in names):
        raise PlacementError(f"match.{group}: devices must name two devices")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PlacementError(f"match.{group}: dummies = {dummies!r} is not a whole number")
    first, second = (mos(sizing, name) for name in names)
    return first, second, dummies


def plate(sizing, name="CS"):
    """The MIM capacitor's (w, l) in nm."""
    capacitor = checked(name, entry(sizing, name), capacitor=True)
    sides = []
    for key in ("w", "l"):
        value = nm(getattr(capacitor, key))
        if not PLATE_MIN <= value <= PLATE_MAX:
            raise PlacementError(f"device {name}: {key} = {um(value):g} um is outside the generator's "
                                 f"{um(PLATE_MIN):g} to {um(PLATE_MAX):g} um")
        sides.append(value)
    return tuple(sides)


def sizes(sizing):
    """Every size that the layout draws, refused where the layout cannot draw it as the sizing says."""
    sizing = read(sizing)
    first, second, input_dummies = members(sizing, "input")
    differ = [key for key in ("model", "l", "fingers") if getattr(first, key) != getattr(second, key)]
    if differ:
        raise PlacementError(f"match.input: {first.name} and {second.name} differ in {' and '.join(differ)}, but the "
                             f"input row draws them with one model, length and finger count")
    latch, other, latch_dummies = members(sizing, "latch")
    if (latch.model, latch.w, latch.l, latch.fingers) != (other.model, other.w, other.l, other.fingers):
        raise PlacementError(f"match.latch: {latch.name} and {other.name} must have one size to be drawn as a matched group")
    # P3's gate reaches B's contact strip past the dp line, which more
    # fingers would extend into its way.
    if latch.fingers != 1:
        raise PlacementError(f"device {latch.name}: fingers = {latch.fingers} but the latch is drawn with one finger")
    singles = {}
    for name in SINGLES:
        singles[name] = mos(sizing, name)
        if singles[name].fingers != 1:
            raise PlacementError(f"device {name}: fingers = {singles[name].fingers} but the layout draws one finger")
    sides = plate(sizing)

    for part in (latch, *singles.values()):
        if nm(part.w / part.fingers) < SINGLE_WIDTH_MIN:
            raise PlacementError(f"device {part.name}: w = {part.w:g} um is narrower than the "
                                 f"{um(SINGLE_WIDTH_MIN):g} um that its contact strip is drawn clean at")
    for part in (first, second):
        if nm(part.w / part.fingers) < INPUT_FINGER_MIN:
            raise PlacementError(f"device {part.name}: fingers of {part.w / part.fingers:g} um are narrower than the "
                                 f"{um(INPUT_FINGER_MIN):g} um that the tracks across the input row need")
    return Sizes((first, second), input_dummies, latch, latch_dummies, singles, sides)


# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    """A device cell as the kit's generator draws it, with its Activ's lower left corner at the origin."""
    name:     str
    model:    str
    devices:  str      # the sizing's devices that it draws
    w:        int      # of a finger
    l:        int
    fingers:  int
    bottom:   bool     # gate contacts below as well as above
    cover:    int      # % of the diffusion contacts' length
    activ:    Box
    extent:   Box      # Activ, GatPoly and Metal1
    gates:    tuple
    columns:  tuple    # Metal1 of the diffusion contacts
    strips:   tuple    # Metal1 of the gate contacts


# The sizer asks for the same transistor cells for every plate it tries.
@lru_cache(maxsize=4096)
def device_cell(name, model, devices, w, l, fingers=1, bottom=True, cover=100):
    """One cell of fingers, each of width w and length l in nm, gate contacts on top and optionally below."""
    pad = CONTACT + 2 * DIFF_SURROUND
    poly_pad = CONTACT + 2 * POLY_SURROUND

    # Narrow fingers take a dogbone diffusion contact, moved out to keep
    # the poly clear of it, and a short gate on a narrow finger moves its
    # poly contact out as well. The generator's rule for short gates alone
    # adds nothing at the kit's rules.
    to_diffusion_contact = GATE_TO_DIFFCONT
    to_poly_contact = GATE_TO_POLYCONT
    if w < pad:
        to_diffusion_contact += max(0, DIFF_POLY_SPACE - (GATE_TO_DIFFCONT - pad // 2))
        if l < poly_pad:
            to_poly_contact += (poly_pad - w) // 2

    # fingers side by side share a contact
    pitch = l + 2 * to_diffusion_contact
    height = max(w, pad)
    margin = (height - w) // 2
    activ = Box(0, 0, fingers * (pitch + pad) - (fingers - 1) * pad, height)
    gates = tuple(Box(pad // 2 + to_diffusion_contact + n * pitch, margin,
                      pad // 2 + to_diffusion_contact + n * pitch + l, margin + w) for n in range(fingers))

    # A partly covered contact is centred on its diffusion, on the 5 nm grid.
    reach = height - 2 * DIFF_SURROUND
    half = reach // 2 if cover == 100 else 5 * round(reach * cover / 1000)
    columns = tuple(centred(pad // 2 + n * pitch, height // 2, CONTACT + 2 * METAL_SURROUND, 2 * half)
                    for n in range(fingers + 1))

    strip_width = max(l - 2 * POLY_SURROUND, CONTACT) + 2 * METAL_SURROUND
    strips, poly = [], []
    for gate in gates:
        middle = gate.left + l // 2
        strips.append(centred(middle, gate.top + to_poly_contact, strip_width, CONTACT))
        top = gate.top + to_poly_contact + poly_pad // 2
        bottom_end = gate.bottom - GATE_EXTENSION
        if bottom:
            strips.append(centred(middle, gate.bottom - to_poly_contact, strip_width, CONTACT))
            bottom_end = gate.bottom - to_poly_contact - poly_pad // 2
        poly.append(Box(gate.left, bottom_end, gate.right, top))
    extent = union([activ, *poly, *columns, *strips])
    return Cell(name, model, devices, w, l, fingers, bottom, cover, activ, extent, gates, columns, tuple(strips))


@dataclass(frozen=True)
class PlateCell:
    """The MIM capacitor as the cmim generator draws it, the bottom plate's lower left corner at the origin."""
    name:      str
    model:     str
    w:         int
    l:         int
    box:       Box
    top_metal: Box


def plate_cell(name, model, w, l):
    box = Box(0, 0, w + 2 * PLATE_SURROUND, l + 2 * PLATE_SURROUND)
    inner = box.enlarged(-PLATE_SURROUND - CAP_SURROUND)
    # The generator widens a narrow top plate about its middle to TM1.a.
    grow_x, grow_y = (max(0, TM1_WIDTH - side) / 2 for side in (inner.width, inner.height))
    top_metal = Box(round(inner.left - grow_x), round(inner.bottom - grow_y),
                    round(inner.right + grow_x), round(inner.top + grow_y))
    return PlateCell(name, model, w, l, box, top_metal)


def cells(sizes):
    """Every cell that the generators draw, by name, the capacitor last."""
    first, second = sizes.pair
    fingers = first.fingers
    unit_width = max(finger_width(part.w, fingers) for part in sizes.pair)
    if first.w == second.w:
        # An input cell holds one finger of each device around a shared source.
        row = [device_cell("input_pair", first.model, f"{first.name} and {second.name}", unit_width, nm(first.l), fingers=2)]
    else:
        # Fingers of two widths cannot share a source diffusion, so each has a cell of its own.
        row = [device_cell(f"input_{part.name}", part.model, part.name, finger_width(part.w, fingers), nm(part.l))
               for part in sizes.pair]
    latch = sizes.latch
    found = [
        *row,
        # The dummies' short contacts keep their vss metal away from the dn drains beside them.
        # They take the row's gate length and the wider finger's width, so that the edge
        # fingers see the same neighbour as the fingers in the middle of the row.
        device_cell("input_dummy", first.model, "the dummies of the input row", unit_width, nm(first.l),
                    cover=DUMMY_COVER),
        # Stacked units and the devices beside them have one gate contact each.
        device_cell("latch_unit", latch.model, "P1, P2 and the latch's dummies", nm(latch.w), nm(latch.l), bottom=False),
        *(device_cell(name, part.model, name, nm(part.w), nm(part.l), bottom=False)
          for name, part in sizes.singles.items()),
        plate_cell("CS", "cap_cmim", *sizes.plate),
    ]
    return {cell.name: cell for cell in found}


def column_pad(column):
    """The Metal1 pad of a via on a diffusion contact column, (width, height)."""
    if column.width > column.height:
        return STRIP_LONG, STRIP_PAD
    if column.height < SHORT:
        return COLUMN_PAD, min(column.height, VIA_PAD)
    return STRIP_PAD, VIA_PAD


# ----------------------------------------------------------------------------
# Placed devices and wires
# ----------------------------------------------------------------------------

class Device:
    """A cell as placed: columns and gates from left to right, gate contact strips by gate and side."""

    def __init__(self, cell, x, y, rotation=0, mirror=False, anchor="activ", role="", nets=(), gate_nets=()):
        self.cell, self.rotation, self.mirror = cell, rotation, mirror
        self.role, self.nets, self.gate_nets = role, nets, gate_nets
        activ = cell.activ.oriented(rotation, mirror)
        self.shift = (x - activ.left, y - getattr(cell, anchor).oriented(rotation, mirror).bottom)
        self.activ = activ.moved(*self.shift)
        self.extent = self.placed(cell.extent)

    def placed(self, box):
        return box.oriented(self.rotation, self.mirror).moved(*self.shift)

    @cached_property
    def gates(self):
        return sorted((self.placed(gate) for gate in self.cell.gates), key=lambda box: box.left)

    @cached_property
    def columns(self):
        return sorted((self.placed(column) for column in self.cell.columns), key=lambda box: box.left)

    @cached_property
    def strips(self):
        found = {}
        for strip in self.cell.strips:
            box = self.placed(strip)
            gate = next(n for n, gate in enumerate(self.gates) if gate.left <= box.centre_x <= gate.right)
            found[gate, "top" if box.centre_y > self.activ.centre_y else "bottom"] = box
        return found

    def strip(self, side=None, gate=0):
        """A gate's contact strip; with one strip only, the side may be left out."""
        if side is None:
            return next(box for (number, _), box in self.strips.items() if number == gate)
        return self.strips[gate, side]

    @property
    def centre(self):
        return self.activ.centre_y


@dataclass(frozen=True)
class Stack:
    """Vias at one point from Metal low up to Metal high: its pad on Metal low, lone pads between and the top pad."""
    x:     int
    y:     int
    low:   int
    high:  int
    below: tuple = (VIA_PAD, VIA_PAD)
    pad:   tuple = (STACK_PAD, STACK_PAD)
    top:   tuple = (VIA_PAD, VIA_PAD)

    def pads(self):
        """(metal level, box) of every pad."""
        sizes = [self.below] + [self.pad] * (self.high - self.low - 1) + [self.top]
        return [(level, centred(self.x, self.y, *size)) for level, size in zip(range(self.low, self.high + 1), sizes)]


@dataclass(frozen=True)
class Run:
    """A wire through points, ending half its width past each."""
    metal:  int
    points: tuple
    width:  int = WIRE

    def boxes(self):
        half = self.width // 2
        return [Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                for (x0, y0), (x1, y1) in zip(self.points, self.points[1:])]


@dataclass(frozen=True)
class Patch:
    """Metal drawn as a box."""
    metal: int
    box:   Box


def wire(metal, x0, y0, x1, y1, width=WIRE):
    return Run(metal, ((x0, y0), (x1, y1)), width)


def column_via(column, y, high=2):
    return Stack(column.centre_x, y, 1, high, below=column_pad(column))


def strip_via(strip, x):
    """Via1 on a horizontal gate contact strip."""
    return Stack(x, strip.centre_y, 1, 2, below=(STRIP_LONG, STRIP_PAD))


def via2(x, y):
    return Stack(x, y, 2, 3, below=(STACK_PAD, STACK_PAD))


def metal_boxes(items, levels):
    """{metal level: [box]} of the stacks, runs and patches on those levels."""
    found = {level: [] for level in levels}
    for item in items:
        if isinstance(item, Stack):
            pieces = item.pads()
        elif isinstance(item, Run):
            pieces = [(item.metal, box) for box in item.boxes()]
        else:
            pieces = [(item.metal, item.box)]
        for level, box in pieces:
            if level in found:
                found[level].append(box)
    return found


def free(drawn, shapes):
    """Whether shapes, {metal level: [box]}, keep MX_SPACE from every box drawn on their level."""
    return not any(box.overlaps(shape.enlarged(MX_SPACE)) for level, group in shapes.items()
                   for shape in group for box in drawn[level])


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Label:
    net:   str
    metal: int
    x:     int
    y:     int


@dataclass
class Plate:
    box:       Box      # bottom plate
    island:    str      # side of the top plate's via
    via:       tuple    # (x, y) of TopVia1
    top_metal: Box      # of the capacitor cell, as placed
    reach:     Box      # TopMetal1 from the top plate to the via
    via_pad:   Box      # Metal5 under TopVia1
    cut:       Box      # TopVia1


@dataclass
class Placement:
    island:         str
    box:            Box       # bounding box of the drawn cell
    widths:         dict      # ring width that each part needs
    heights:        dict      # box height that each part needs
    cells:          dict      # name: Cell or PlateCell
    row:            list      # input row from left to right, dummies at both ends
    dummies:        int       # at each end of the input row
    latch:          list      # latch stack from the top down
    singles:        dict      # name: Device
    nwell:          Box
    substrate_ring: list      # tap sides, the horizontal ones through the corners
    nwell_ring:     list
    straps:         tuple     # x of the pc straps beside the latch
    cap_bottom:     int
    tracks:         dict = field(default_factory=dict)    # y of each net's track along the input row
    routes:         dict = field(default_factory=dict)    # net: stacks, runs and patches
    labels:         list = field(default_factory=list)
    plate:          Plate = None

    @property
    def inputs(self):
        return self.row[self.dummies:len(self.row) - self.dummies]

    @property
    def left_dummies(self):
        return self.row[:self.dummies]

    @property
    def right_dummies(self):
        return self.row[len(self.row) - self.dummies:]

    @property
    def pmos_select(self):
        """pSD over the PMOS."""
        pmos = union(device.activ for device in self.latch + [self.singles["P3"], self.singles["P4"]])
        return Box(pmos.left - PSD_SIDE, pmos.bottom - PSD_END, pmos.right + PSD_SIDE, pmos.top + PSD_END)

    @property
    def thick_oxide(self):
        """One box over the input and reset rows, and one over each output PMOS."""
        rows = self.row + [self.singles[name] for name in ("RN", "RP", "N3", "N4")]
        return [union(thick_oxide(device) for device in rows), thick_oxide(self.singles["P3"]),
                thick_oxide(self.singles["P4"])]

    @property
    def width(self):
        """Of the substrate ring."""
        return self.substrate_ring[0].width

    @property
    def band_y(self):
        """Bottom of the substrate ring's upper side."""
        return self.substrate_ring[1].bottom

    @property
    def ntap(self):
        """The n-well ring's lower and upper sides."""
        return self.nwell_ring[0], self.nwell_ring[1]


def input_order(cells, sizes):
    """The input cells from left to right, each with the nets of its contact columns and of its gates.

    A pair cell is drain, source, drain, and every other one swaps its nets.
    Single-finger cells of N1 and N2 stand in for a pair cell in the same order.
    """
    if "input_pair" in cells:
        units = [(cells["input_pair"], ("dn", "s", "dp"), ("inp", "vref"))]
    else:
        first, second = (cells[f"input_{part.name}"] for part in sizes.pair)
        units = [(first, ("dn", "s"), ("inp",)), (second, ("s", "dp"), ("vref",))]
    order = []
    for number in range(sizes.pair[0].fingers):
        if number % 2 == 0:
            order += units
        else:
            order += [(cell, nets[::-1], gate_nets[::-1]) for cell, nets, gate_nets in reversed(units)]
    return order


def net_columns(inputs, net):
    """The contact columns of the input cells on one net, from left to right."""
    return [column for device in inputs for column, name in zip(device.columns, device.nets) if name == net]


def floor_plan(sizes, found, island):
    """Devices, wells, rings and the box for one side of the top plate's island, before any wire."""
    dummy, unit, plate = found["input_dummy"], found["latch_unit"], found["CS"]
    rn, rp, p3, p4, n3, n4 = (found[name] for name in SINGLES)

    # The substrate ring runs round the input row, the reset devices and N3
    # and N4 between them. The n-well above holds the latch between P4 on its
    # left and P3 on its right.
    order = input_order(found, sizes)
    kinds = [dummy] * sizes.input_dummies + [cell for cell, _, _ in order] + [dummy] * sizes.input_dummies
    row_x = TAP + 2 * TGO_ACTIV
    row_right = row_x + sum(kind.activ.width for kind in kinds) + ACTIV_SPACE * (len(kinds) - 1)

    # A pc strap in Metal1 runs down each gap between the latch and an output
    # PMOS, clear of the via pads on the latch's short contact columns.
    column = unit.columns[0]
    overhang = max(0, column_pad(column)[0] // 2 - (column.centre_x - unit.activ.left))
    side = max(2 * TGO_ACTIV, 2 * (overhang + M1_SPACE) + WIRE)
    latch_left = NWELL_TIE + TAP + 2 * TGO_ACTIV + p4.activ.width + side
    nwell_width = latch_left + unit.activ.width + side + p3.activ.width + 2 * TGO_ACTIV + TAP + NWELL_TIE

    bottom_row = rn.activ.width + n4.activ.width + ACTIV_SPACE + n3.activ.width + rp.activ.width + 2 * OUTPUT_GAP
    tab = MX_SPACE + TOPVIA + TOPVIA_M5 + TOPVIA_TM1
    widths = {
        "input row": row_right + 2 * TGO_ACTIV + TAP,
        "reset row": row_x + bottom_row + 2 * TGO_ACTIV + TAP,
        "MIM":       plate.box.width + (tab if island == "right" else 0) - 2 * PSD_TAP,
        "n-well":    nwell_width,
    }
    width = max(widths.values())

    # The n-well moves right, as far as the cell allows, to centre the latch
    # over the input row.
    centring = grid((row_x + row_right - unit.activ.width) / 2) - latch_left
    nwell_left = max(0, min(centring, width - nwell_width))
    latch_x = nwell_left + latch_left

    singles = reset_row(found, width, row_x)
    row = input_row(kinds, order, sizes.input_dummies, row_x,
                    max(device.extent.top for device in singles.values()) + POLY_SPACE)

    band_y = max(device.activ.top for device in row) + TGO_GATE + TGO_ACTIV
    nwell_y = band_y + TAP + NWELL_PTAP
    ntap_y = nwell_y + NWELL_TIE
    latch, ntap_top = latch_stack(unit, sizes.latch_dummies, latch_x, ntap_y, p3, p4)
    first_a = next(device for device in latch if device.role == "A")
    last_b = next(device for device in reversed(latch) if device.role == "B")
    singles["P4"] = Device(p4, nwell_left + NWELL_TIE + TAP + 2 * TGO_ACTIV, first_a.centre - p4.activ.height // 2)
    singles["P3"] = Device(p3, latch_x + unit.activ.width + side, last_b.centre - p3.activ.height // 2, rotation=2)
    nwell_top = ntap_top + TAP + NWELL_TIE

    # The ring's pSD and the plate's lower edge both sit PSD_TAP below 0,
    # and the island below the plate raises the plate by a tab.
    cap_bottom = -PSD_TAP + (tab if island == "below" else 0)
    heights = {
        "n-well": nwell_top + PSD_TAP,
        "MIM":    cap_bottom + plate.box.height + PSD_TAP,
    }
    ntap_left = nwell_left + NWELL_TIE
    ntap_right = singles["P3"].activ.right + 2 * TGO_ACTIV
    return Placement(
        island=island,
        box=Box(-PSD_TAP, -PSD_TAP, width + PSD_TAP, max(heights.values()) - PSD_TAP),
        widths=widths,
        heights=heights,
        cells=found,
        row=row,
        dummies=sizes.input_dummies,
        latch=latch,
        singles=singles,
        nwell=Box(nwell_left, nwell_y, nwell_left + nwell_width, nwell_top),
        substrate_ring=ring(Box(0, 0, width, band_y + TAP)),
        nwell_ring=ring(Box(ntap_left, ntap_y, ntap_right + TAP, ntap_top + TAP)),
        straps=(latch_x - side // 2, latch_x + unit.activ.width + side // 2),
        cap_bottom=cap_bottom,
        labels=[Label("vss", 1, TAP // 2, band_y // 2), Label("pc", 1, ntap_left + TAP // 2, (ntap_y + ntap_top) // 2)],
    )


def ring(outline):
    """Tap sides within an outline, lower, upper, left and right: the horizontal ones run through the corners."""
    left, bottom, right, top = outline
    return [Box(left, bottom, right, bottom + TAP), Box(left, top - TAP, right, top),
            Box(left, bottom + TAP, left + TAP, top - TAP), Box(right - TAP, bottom + TAP, right, top - TAP)]


def reset_row(found, width, row_x):
    """RN and RP at the ends of the row below the input row, N4 and N3 back to back in the middle, sources inward.

    N3 is mirrored, so that its gate contact lies below it and N4's above.
    """
    reset_y = TAP + TGO_ACTIV + TGO_GATE
    rp, n4 = found["RP"], found["N4"]
    middle = grid(width / 2)
    return {
        "RN": Device(found["RN"], row_x, reset_y),
        "RP": Device(rp, width - TAP - 2 * TGO_ACTIV - rp.activ.width, reset_y),
        "N4": Device(n4, middle - ACTIV_SPACE // 2 - n4.activ.width, reset_y),
        "N3": Device(found["N3"], middle + ACTIV_SPACE // 2, reset_y, mirror=True),
    }


def input_row(kinds, order, dummies, row_x, row_y):
    """The input cells between their dummies, left to right, each with its nets."""
    # Cells of two widths line up on their Activ centres, so that the
    # tracks along the row cross every one of them.
    lifts = {kind.name: kind.activ.bottom - kind.extent.bottom + kind.activ.height / 2 for kind in kinds}
    nets = [((), ())] * dummies + [(columns, gates) for _, columns, gates in order] + [((), ())] * dummies
    row, x = [], row_x
    for kind, (columns, gates) in zip(kinds, nets):
        device = Device(kind, x, row_y + grid(max(lifts.values()) - lifts[kind.name]), anchor="extent",
                        nets=columns, gate_nets=gates)
        row.append(device)
        x = device.activ.right + ACTIV_SPACE
    return row


def latch_stack(unit, dummies, x, ntap_y, p3, p4):
    """The latch units from the top down, and the bottom of the n-well ring's upper side.

    P1 (A) and the units above it have their gate contact on top, P2 (B)
    and those below are mirrored. A drains on the left and B on the right,
    so that dn and dp each climb one side.
    """
    roles = ["D"] * dummies + ["A", "B"] + ["D"] * dummies
    lower = dummies + 1

    def stack(bottom):
        units, y = [], bottom
        for index in reversed(range(len(roles))):
            device = Device(unit, x, y, mirror=index >= lower, anchor="extent", role=roles[index])
            units.insert(0, device)
            y = device.extent.top + POLY_SPACE
        return units, y - POLY_SPACE

    # P4 sits level with A and P3 with B. The stack moves up, or the tap
    # above it, where their thick oxide would come too near the tap.
    first_a, last_b = roles.index("A"), roles.index("B")
    reach_p3 = p3.activ.height // 2 + TGO_GATE + TGO_ACTIV
    reach_p4 = p4.activ.height // 2 + TGO_GATE + TGO_ACTIV
    bottom = ntap_y + TAP + M1_SPACE
    latch, top = stack(bottom)
    low = latch[last_b].centre - reach_p3 - (ntap_y + TAP)
    if low < 0:
        latch, top = stack(bottom - low)
    return latch, max(top + M1_SPACE, latch[first_a].centre + reach_p4)


def thick_oxide(device):
    """ThickGateOx over a device: past its Activ by TGO.a and past its gates by TGO.c."""
    return union([device.activ.enlarged(TGO_ACTIV), *(gate.enlarged(TGO_GATE) for gate in device.gates)])


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

# Every via and every wire from Metal2 up is placed here, since the plate's
# via stack must find room among them. The layout script itself draws only
# the Metal1 ties at the devices.

def route_row(placement):
    """Metal2 tracks along the input row, and the gate nets inp and vref."""
    inputs, routes, labels = placement.inputs, placement.routes, placement.labels
    reset_n, reset_p = placement.singles["RN"], placement.singles["RP"]
    middle = inputs[0].centre
    tracks = placement.tracks
    tracks.update(dn=middle + TRACK_STEP, s=middle, dp=middle - TRACK_STEP)

    # dn and dp run the same length, from the reset device on one end to the other
    left, right = reset_n.columns[0].centre_x, reset_p.columns[-1].centre_x
    for net in ("dn", "dp"):
        routes[net].append(wire(2, left, tracks[net], right, tracks[net], TRACK))
        routes[net] += [column_via(column, tracks[net]) for column in net_columns(inputs, net)]
    sources = net_columns(inputs, "s")
    routes["s"].append(wire(2, sources[0].centre_x, tracks["s"], sources[-1].centre_x, tracks["s"], TRACK))
    routes["s"] += [column_via(column, tracks["s"]) for column in sources]

    # inp on the upper gate contacts, vref on the lower ones and on the reset gates
    for net, side in (("inp", "top"), ("vref", "bottom")):
        strips = [device.strip(side, gate) for device in inputs for gate, name in enumerate(device.gate_nets) if name == net]
        y = tracks[net] = strips[0].centre_y
        xs = [strip.centre_x for strip in strips]
        if net == "vref":
            for reset in (reset_n, reset_p):
                strip = reset.strip()
                routes[net] += [strip_via(strip, strip.centre_x), wire(2, strip.centre_x, strip.centre_y, strip.centre_x, y)]
                xs.append(strip.centre_x)
        middle = (min(xs) + max(xs)) // 2
        routes[net].append(wire(2, min(min(xs), middle - SHORTEST // 2), y, max(max(xs), middle + SHORTEST // 2), y))
        routes[net] += [strip_via(strip, strip.centre_x) for strip in strips]
        labels.append(Label(net, 2, strips[0].centre_x, y))
    labels += [Label(net, 2, sources[0].centre_x, tracks[net]) for net in ("dn", "dp", "s")]


def route_resets(placement):
    """Sources up to the dn and dp tracks in Metal3; drains in Metal4 to the corners of the n-well tap."""
    reset_n, reset_p = placement.singles["RN"], placement.singles["RP"]
    tracks, routes = placement.tracks, placement.routes
    ntap = placement.ntap[0]
    corners = (ntap.left + TAP // 2, ntap.right - TAP // 2)
    top = ntap.bottom + TAP // 2
    for reset, source, drain, net, corner in ((reset_n, reset_n.columns[0], reset_n.columns[-1], "dn", corners[0]),
                                              (reset_p, reset_p.columns[-1], reset_p.columns[0], "dp", corners[1])):
        x, y = source.centre_x, reset.centre
        routes[net] += [column_via(source, y, high=3), wire(3, x, y, x, tracks[net]), via2(x, tracks[net])]
        x = drain.centre_x
        routes["pc"] += [column_via(drain, y, high=4), Run(4, ((x, y), (x, top), (corner, top)), VIA_PAD),
                         Stack(corner, top, 1, 4, below=(VIA_PAD, STRIP_PAD))]


def route_latch(placement):
    """Cross-coupled latch and the output PMOS; returns where dn and dp meet Metal3."""
    latch, routes = placement.latch, placement.routes
    p3, p4 = placement.singles["P3"], placement.singles["P4"]

    # Narrow units have contact columns shorter than a via pad, so the gate
    # vias stand far enough in from the strip's ends to clear the column
    # pads beside them.
    column, strip = latch[0].columns[0], latch[0].strip()
    inset = column.centre_x + column_pad(column)[0] // 2 + M1_SPACE + STRIP_LONG // 2 - strip.left

    first_a = next(device for device in latch if device.role == "A")
    last_b = next(device for device in reversed(latch) if device.role == "B")
    points = {"dn": [], "dp": []}
    for device in latch:
        left, right, strip, y = device.columns[0], device.columns[-1], device.strip(), device.centre
        if device.role == "A":
            vias = {"dn": column_via(left, y), "dp": strip_via(strip, strip.right - inset)}
        elif device.role == "B":
            vias = {"dp": column_via(right, y), "dn": strip_via(strip, strip.left + inset)}
        else:
            continue
        for net, via in vias.items():
            routes[net].append(via)
            points[net].append((via.x, via.y))

    # P4 by the first A: source dn from A's drain, gate dp from A's contact.
    # P3 mirrors it by the last B.
    for output, partner, inner, line, net, gate_net, reach in (
            (p4, first_a, p4.columns[-1], first_a.columns[0], "dn", "dp", first_a.strip().left + inset),
            (p3, last_b, p3.columns[0], last_b.columns[-1], "dp", "dn", last_b.strip().right - inset)):
        y = max(inner.bottom + VIA_PAD // 2, min(partner.centre, inner.top - VIA_PAD // 2))
        routes[net] += [column_via(inner, y), wire(2, inner.centre_x, y, line.centre_x, y, VIA_PAD)]
        points[net].append((line.centre_x, y))
        own, partner_y = output.strip(), partner.strip().centre_y
        routes[gate_net] += [strip_via(own, own.centre_x), strip_via(partner.strip(), reach),
                             Run(2, ((own.centre_x, own.centre_y), (reach, own.centre_y), (reach, partner_y)), VIA_PAD)]

    # dn down the left side and dp down the right, with a stub to each point
    ends = {}
    for net, column in (("dn", latch[0].columns[0]), ("dp", latch[0].columns[-1])):
        x = column.centre_x
        routes[net] += [wire(2, x, y, px, y, VIA_PAD) for px, y in points[net]]
        ys = [y for _, y in points[net]]
        routes[net].append(wire(2, x, min(ys), x, max(ys), VIA_PAD))
        # The Metal3 via keeps its wider pad level with the lowest via's bottom.
        ends[net] = (x, min(ys) + (STACK_PAD - VIA_PAD) // 2)
    return ends


def risers(placement):
    """x of the dn and dp risers across the input row.

    dn and dp cross the input row as mirror images about its centre, so
    that both pass over the same devices, and climb straight to the
    latch's sides, or jog over the ring where the latch could not be
    centred.
    """
    row, top = placement.row, placement.latch[0]
    line_dn, line_dp = top.columns[0].centre_x, top.columns[-1].centre_x
    shift = grid((row[0].activ.left + row[-1].activ.right - line_dn - line_dp) / 2)
    return {"dn": line_dn + shift, "dp": line_dp + shift}


def route_risers(placement, ends):
    tracks, routes = placement.tracks, placement.routes
    jog_y = max(placement.band_y + TAP // 2, tracks["inp"] + VIA_PAD // 2 + MX_SPACE + STACK_PAD // 2)
    for net, riser in risers(placement).items():
        x, y = ends[net]
        # A jog shorter than a via pad would overlap its two vias (V2.a), so
        # the riser moves along its track to the latch's side instead.
        if abs(riser - x) < VIA_PAD:
            riser = x
        routes[net] += [via2(riser, tracks[net]), via2(x, y)]
        if riser == x:
            routes[net].append(wire(3, x, tracks[net], x, y))
            continue
        routes[net] += [via2(riser, jog_y), via2(x, jog_y), wire(3, riser, tracks[net], riser, jog_y),
                        wire(2, riser, jog_y, x, jog_y, VIA_PAD), wire(3, x, jog_y, x, y)]


def route_outputs(placement):
    """N3 and N4 cross-coupled below the row; outn and outp climb in Metal4 to the drains of P4 and P3."""
    singles, routes, labels = placement.singles, placement.routes, placement.labels
    n3, n4 = singles["N3"], singles["N4"]
    n4_drain, n3_drain = n4.columns[0], n3.columns[-1]

    # outn: N4 drain to N3's gate contact below in Metal2
    outn = x, y = n4_drain.centre_x, n4_drain.centre_y
    strip = n3.strip()
    gate_x, gate_y = strip.centre_x, strip.centre_y
    routes["outn"] += [column_via(n4_drain, y, high=4), strip_via(strip, gate_x),
                       Run(2, ((x, y), (x, gate_y), (gate_x, gate_y)), STACK_PAD)]
    labels.append(Label("outn", 2, x, gate_y))

    # outp: N3 drain to N4's gate contact above in Metal1, with its via
    # stack on the way up, clear of the outn wire below and vref above.
    strip = n4.strip()
    column = Box(n3_drain.left, n3_drain.bottom, n3_drain.right, strip.top)
    y = gate_y + STACK_PAD + MX_SPACE
    if y + STACK_PAD // 2 + MX_SPACE + WIRE // 2 > placement.tracks["vref"]:
        raise PlacementError("device N3: no room for the outp via stack between N3 and the vref track")
    routes["outp"] += [Patch(1, column), Patch(1, Box(strip.left, strip.bottom, n3_drain.right, strip.top)),
                       column_via(column, y, high=4)]
    outp = (column.centre_x, y)
    labels.append(Label("outp", 2, *outp))

    # outn turns left at A's height to P4, and outp right at B's to P3, so
    # the two Metal4 runs never cross.
    for net, (x, y), drain in (("outn", outn, singles["P4"].columns[0]), ("outp", outp, singles["P3"].columns[-1])):
        top_x, top_y = drain.centre_x, drain.centre_y
        routes[net] += [column_via(drain, top_y, high=4), Run(4, ((x, y), (x, top_y), (top_x, top_y)))]


# ----------------------------------------------------------------------------
# Sampling capacitor over the devices
# ----------------------------------------------------------------------------

def plate_ties(placement, left):
    """Substrate ring to the bottom plate, near each end of the plate."""
    plate = placement.cells["CS"]
    ties = []
    for x in (left + PLATE_TIE, left + plate.box.width - PLATE_TIE):
        ties.append(Stack(x, TAP // 2, 1, 5, below=(VIA_PAD, STRIP_PAD), pad=RING_PAD))
        # A raised plate no longer covers the ring, so Metal5 reaches up to it.
        if placement.island == "below":
            ties.append(wire(5, x, TAP // 2, x, placement.cap_bottom + VIA_PAD, VIA_PAD))
    return ties


def drawn(placement, levels):
    return metal_boxes((item for items in placement.routes.values() for item in items), levels)


def square(x, y, size):
    return centred(x, y, size, size)


def place_plate(placement):
    """The plate over the devices, centred over the dn and dp risers, and its top plate's via.

    The top plate reaches s through a Metal5 island past the bottom plate's
    right edge, or past its lower edge with the plate raised above the
    island. Either via stack keeps clear of the Metal3 to Metal5 placed
    before it.
    """
    plate, tracks, routes = placement.cells["CS"], placement.tracks, placement.routes
    tab = MX_SPACE + TOPVIA + TOPVIA_M5 + TOPVIA_TM1
    across = tab if placement.island == "right" else 0
    line_dn, line_dp = placement.latch[0].columns[0].centre_x, placement.latch[0].columns[-1].centre_x
    riser = risers(placement)
    covered = (min(line_dn, riser["dn"]) + max(line_dp, riser["dp"])) / 2
    lowest, highest = -PSD_TAP, placement.width + PSD_TAP - plate.box.width - across
    ideal = max(lowest, min(grid(covered - plate.box.width / 2), highest))
    sources = [column.centre_x for column in net_columns(placement.inputs, "s")]
    track = tracks["s"]

    if placement.island == "right":
        offset = plate.box.width + MX_SPACE + TOPVIA // 2 + TOPVIA_M5
        metal = drawn(placement, (3, 4))
        candidates = sorted(range(lowest, highest + 1, CAP_STEP), key=lambda left: abs(left - ideal))
        cap_left = next((left for left in candidates if free(metal, {level: [square(left + offset, track, STACK_PAD)]
                                                                     for level in (3, 4)})), None)
        if cap_left is None:
            raise NoPlace("no place for the capacitor's via stack clear of the wires across the input row")
        via = (cap_left + offset, track)
        routes["vss"] += plate_ties(placement, cap_left)
    else:
        cap_left = ideal
        routes["vss"] += plate_ties(placement, cap_left)
        via_y = -PSD_TAP + TOPVIA_TM1 + TOPVIA // 2
        metal = drawn(placement, (3, 4, 5))

        def shapes(x):
            return {3: [square(x, track, STACK_PAD), square(x, via_y, STACK_PAD),
                        Box(x - WIRE // 2, via_y, x + WIRE - WIRE // 2, track)],
                    4: [square(x, via_y, STACK_PAD)],
                    5: [square(x, via_y, TOPVIA + 2 * TOPVIA_M5)]}

        middle = grid((min(sources) + max(sources)) / 2)
        candidates = sorted(range(min(sources), max(sources) + 1, CAP_STEP), key=lambda x: (abs(x - middle), x))
        via_x = next((x for x in candidates if free(metal, shapes(x))), None)
        if via_x is None:
            raise NoPlace("no place for the capacitor's via stack below the plate clear of the wires across the reset row")
        via = (via_x, via_y)
    route_plate(placement, cap_left, via, min(sources, key=lambda x: abs(x - via[0])))


def route_plate(placement, cap_left, via, track_end):
    """The top plate reaches out past the bottom plate to a Metal5 island, and s climbs to it from its track."""
    plate, track, routes = placement.cells["CS"], placement.tracks["s"], placement.routes
    top_metal = plate.top_metal.moved(cap_left, placement.cap_bottom)
    via_x, via_y = via
    reach = TOPVIA // 2 + TOPVIA_TM1
    if placement.island == "right":
        island = Box(top_metal.right - TM1_WIDTH, via_y - TM1_WIDTH // 2, via_x + reach, via_y + TM1_WIDTH - TM1_WIDTH // 2)
        routes["s"] += [wire(2, track_end, track, via_x, track, TRACK),
                        Stack(via_x, via_y, 2, 5, below=(STACK_PAD, STACK_PAD))]
    else:
        island = Box(via_x - TM1_WIDTH // 2, via_y - reach, via_x + TM1_WIDTH - TM1_WIDTH // 2, top_metal.bottom + TM1_WIDTH)
        routes["s"] += [Stack(via_x, track, 2, 3, below=(STACK_PAD, STACK_PAD), top=(STACK_PAD, STACK_PAD)),
                        wire(3, via_x, via_y, via_x, track), Stack(via_x, via_y, 3, 5, below=(STACK_PAD, STACK_PAD))]
    placement.plate = Plate(plate.box.moved(cap_left, placement.cap_bottom), placement.island, via, top_metal, island,
                            square(via_x, via_y, TOPVIA + 2 * TOPVIA_M5), square(via_x, via_y, TOPVIA))


# ----------------------------------------------------------------------------
# Both islands
# ----------------------------------------------------------------------------

def floor_plans(sizing):
    """The floor plan for each side of the island, without the wires."""
    checked_sizes = sizes(sizing)
    found = cells(checked_sizes)
    return [floor_plan(checked_sizes, found, island) for island in ISLANDS]


def wired(placement):
    """A floor plan with its wires, the plate and its island; NoPlace where the island's via finds no room."""
    placement.routes = {net: [] for net in NETS}
    route_row(placement)
    route_resets(placement)
    ends = route_latch(placement)
    route_risers(placement, ends)
    route_outputs(placement)
    place_plate(placement)
    check_inside(placement)
    return placement


def check_inside(placement):
    """Every wire must lie within the box of the floor plan, which the footprint gives for the cell."""
    outline = placement.box
    for net, items in placement.routes.items():
        for boxes in metal_boxes(items, range(1, 6)).values():
            for box in boxes:
                if not box.within(outline):
                    raise PlacementError(f"net {net} reaches ({um(box.left):g}, {um(box.bottom):g}) to "
                                         f"({um(box.right):g}, {um(box.top):g}) um, past the cell's box of "
                                         f"({um(outline.left):g}, {um(outline.bottom):g}) to "
                                         f"({um(outline.right):g}, {um(outline.top):g}) um")


def place(sizing):
    """The placement that the layout draws: the island that gives the smaller box, the right one on a tie."""
    placed, refusals = [], []
    for plan in floor_plans(sizing):
        try:
            placed.append(wired(plan))
        except NoPlace as refusal:
            refusals.append(refusal)
    if not placed:
        raise refusals[0]
    return min(placed, key=lambda placement: placement.box.area)
