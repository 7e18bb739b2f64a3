# ----------------------------------------------------------------------------
# footprint.py    area model of the comparator's layout
# ----------------------------------------------------------------------------

import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fenland_sizer import comparator
from fenland_sizer.specification import read_toml

# The model follows layout/comparator.py step by step in nm, as the script
# does, but from the sizing alone: each device cell's Activ and extent come
# from the kit generator's own rules instead of from the drawn cells.

# ----------------------------------------------------------------------------
# Spacing of the layout script, in nm
# ----------------------------------------------------------------------------

# The layout folder is a script, not a package, so its constants are
# stated again here; tests/test_footprint.py holds the two in step.
ACTIV_SPACE  = 210    # comparator.py design rules, Act.b
TGO_ACTIV    = 270    # comparator.py design rules, TGO.a and TGO.b
TGO_GATE     = 340    # comparator.py design rules, TGO.c
NWELL_TIE    = 240    # comparator.py design rules, NW.e
NWELL_PTAP   = 240    # comparator.py design rules, NW.f
PSD_TAP      = 30     # comparator.py design rules, pSD.c1
POLY_SPACE   = 180    # comparator.py design rules, Gat.b
M1_SPACE     = 180    # comparator.py design rules, M1.b
MX_SPACE     = 210    # comparator.py design rules, M2.b to M5.b
WIRE         = 200    # comparator.py design rules, M2.a
TOPVIA       = 420    # comparator.py design rules, TV1.a
TOPVIA_M5    = 100    # comparator.py design rules, TV1.c
TOPVIA_TM1   = 420    # comparator.py design rules, TV1.d
STRIP_PAD    = 210    # comparator.py via pads on contacts
STRIP_LONG   = 430    # comparator.py via pads on contacts
COLUMN_PAD   = 350    # comparator.py via pads on contacts
SHORT        = 350    # comparator.py via pads on contacts
TAP          = 300    # comparator.py drawing choices
OUTPUT_GAP   = 400    # comparator.py drawing choices
ISLANDS      = ("right", "below")    # comparator.py drawing choices
INPUT_FINGER_MIN = 1800    # devices.py INPUT_FINGER_MIN
SINGLE_WIDTH_MIN = 290     # devices.py SINGLE_WIDTH_MIN

# ----------------------------------------------------------------------------
# Kit generator rules, in nm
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
PLATE_SURROUND   = 600    # bottom plate past the MIM, bot_surround

SINGLES = ("RN", "RP", "P3", "P4", "N3", "N4")


class FootprintError(Exception):
    pass


def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000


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


def read(sizing):
    if isinstance(sizing, Mapping):
        return sizing
    return read_toml(sizing, FootprintError, "sizing ")


def entry(sizing, name):
    devices = sizing.get("device")
    if not isinstance(devices, Mapping) or not isinstance(devices.get(name), Mapping):
        raise FootprintError(f"device {name}: missing from the sizing")
    return devices[name]


def checked(name, device, capacitor=False):
    """The checks of the sizing equations, which every size must pass first."""
    try:
        return comparator.part(device, f"device {name}", capacitor)
    except comparator.EquationError as error:
        raise FootprintError(str(error)) from None


def mos(sizing, name):
    part = checked(name, entry(sizing, name))
    if nm(part.w / part.fingers) < FINGER_WIDTH_MIN:
        raise FootprintError(f"device {name}: w = {part.w:g} um over {part.fingers} fingers is below "
                             f"the generator's {um(FINGER_WIDTH_MIN):g} um a finger")
    return Part(name, part.model, part.w, part.l, part.fingers)


def members(sizing, group):
    """The two parts of a matched group and its dummy count."""
    groups = sizing.get("match")
    table = groups.get(group) if isinstance(groups, Mapping) else None
    if not isinstance(table, Mapping):
        raise FootprintError(f"match.{group}: missing from the sizing")
    names, dummies = table.get("devices"), table.get("dummies")
    if not isinstance(names, list) or len(names) != 2 or not all(isinstance(name, str) for name in names):
        raise FootprintError(f"match.{group}: devices must name two devices")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise FootprintError(f"match.{group}: dummies = {dummies!r} is not a whole number")
    first, second = (mos(sizing, name) for name in names)
    return first, second, dummies


def matched(sizing, group):
    """The part that both devices of a matched group share, and its dummy count."""
    first, second, dummies = members(sizing, group)
    if (first.model, first.w, first.l, first.fingers) != (second.model, second.w, second.l, second.fingers):
        raise FootprintError(f"match.{group}: {first.name} and {second.name} must have one size to be drawn as a matched group")
    return first, dummies


def input_pair(sizing):
    """Both input parts, which may differ in width alone, and their dummy count."""
    first, second, dummies = members(sizing, "input")
    differ = [key for key in ("model", "l", "fingers") if getattr(first, key) != getattr(second, key)]
    if differ:
        raise FootprintError(f"match.input: {first.name} and {second.name} differ in {' and '.join(differ)}, but the "
                             f"input row draws them with one model, length and finger count")
    return first, second, dummies


def single(sizing, name):
    part = mos(sizing, name)
    if part.fingers != 1:
        raise FootprintError(f"device {name}: fingers = {part.fingers} but the layout draws one finger")
    return part


def plate(sizing, name="CS"):
    """The MIM capacitor's (w, l) in nm."""
    capacitor = checked(name, entry(sizing, name), capacitor=True)
    sides = []
    for key in ("w", "l"):
        value = nm(getattr(capacitor, key))
        if not PLATE_MIN <= value <= PLATE_MAX:
            raise FootprintError(f"device {name}: {key} = {um(value):g} um is outside the generator's "
                                 f"{um(PLATE_MIN):g} to {um(PLATE_MAX):g} um")
        sides.append(value)
    return tuple(sides)


# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    """A device cell as the kit's generator draws it, in nm."""
    width:  int    # Activ across
    height: int    # Activ up
    above:  int    # extent past the Activ on the gate contact's side
    below:  int    # extent past the Activ on the other side
    column: int    # width of a diffusion contact's Metal1 via pad

    @property
    def extent(self):
        return self.height + self.above + self.below


def device_cell(w, l, fingers=1, bottom_contact=True):
    """One cell of fingers, each of width w and length l in um, gate contacts on top and optionally below."""
    w, l = nm(w), nm(l)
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
    finger = l + 2 * (to_diffusion_contact + pad // 2)
    width = fingers * finger - (fingers - 1) * pad
    height = max(w, pad)
    margin = (height - w) // 2
    contacted = to_poly_contact + poly_pad // 2 - margin
    bare = GATE_EXTENSION - margin

    # via pad on the leftmost contact column (column_pad in comparator.py)
    column_width = CONTACT + 2 * METAL_SURROUND
    column_height = max(CONTACT, w - 2 * DIFF_SURROUND)
    if column_width > column_height:
        column = STRIP_LONG
    elif column_height < SHORT:
        column = COLUMN_PAD
    else:
        column = STRIP_PAD
    return Cell(width, height, contacted, contacted if bottom_contact else bare, column)


# ----------------------------------------------------------------------------
# Footprint
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Block:
    width:  float    # um
    height: float    # um


@dataclass(frozen=True)
class Footprint:
    width:       float    # um
    height:      float    # um
    area:        float    # um2
    blocks:      dict     # name: Block
    island:      str      # side of the plate for the top plate's via
    width_from:  str      # block that sets the width
    height_from: str      # block that sets the height


def largest(candidates):
    """The name and size of the largest of {name: size}; the first named wins a tie."""
    return max(candidates.items(), key=lambda item: item[1])


def place(sizing, island):
    """The bounding box with the top plate's island on one side."""
    first, second, input_dummies = input_pair(sizing)
    latch, latch_dummies = matched(sizing, "latch")
    if latch.fingers != 1:
        raise FootprintError(f"device {latch.name}: fingers = {latch.fingers} but the latch is drawn with one finger")
    rn, rp, p3, p4, n3, n4 = (single(sizing, name) for name in SINGLES)
    plate_w, plate_l = plate(sizing)

    for part in (latch, rn, rp, p3, p4, n3, n4):
        if nm(part.w / part.fingers) < SINGLE_WIDTH_MIN:
            raise FootprintError(f"device {part.name}: w = {part.w:g} um is narrower than the "
                                 f"{um(SINGLE_WIDTH_MIN):g} um that its contact strip is drawn clean at")
    for part in (first, second):
        if nm(part.w / part.fingers) < INPUT_FINGER_MIN:
            raise FootprintError(f"device {part.name}: fingers of {part.w / part.fingers:g} um are narrower than the "
                                 f"{um(INPUT_FINGER_MIN):g} um that the tracks across the input row need")

    # A pair cell holds a finger of each device, and every other one is
    # mirrored. Devices of two widths have a cell for each finger instead.
    fingers = first.fingers
    if first.w == second.w:
        pair = [device_cell(first.w / fingers, first.l, fingers=2)]
    else:
        pair = [device_cell(part.w / fingers, part.l) for part in (first, second)]
    inputs = (pair + pair[::-1]) * (fingers // 2) + pair * (fingers % 2)
    dummy_cell = device_cell(max(first.w, second.w) / fingers, first.l)
    unit = device_cell(latch.w, latch.l, bottom_contact=False)
    reset_n, reset_p, output_p3, output_p4, output_n3, output_n4 = (
        device_cell(part.w, part.l, bottom_contact=False) for part in (rn, rp, p3, p4, n3, n4))

    # across: input row, reset row, n-well and plate
    kinds = [dummy_cell] * input_dummies + inputs + [dummy_cell] * input_dummies
    row_x = TAP + 2 * TGO_ACTIV
    row = sum(kind.width for kind in kinds) + ACTIV_SPACE * (len(kinds) - 1)

    # pc strap between the latch and each output PMOS, clear of the via pads
    overhang = max(0, unit.column // 2 - (CONTACT // 2 + DIFF_SURROUND))
    side = max(2 * TGO_ACTIV, 2 * (overhang + M1_SPACE) + WIRE)
    nwell_width = (NWELL_TIE + TAP + 2 * TGO_ACTIV + output_p4.width + side + unit.width + side
                   + output_p3.width + 2 * TGO_ACTIV + TAP + NWELL_TIE)

    bottom_row = (reset_n.width + output_n4.width + ACTIV_SPACE + output_n3.width + reset_p.width + 2 * OUTPUT_GAP)
    tab = MX_SPACE + TOPVIA + TOPVIA_M5 + TOPVIA_TM1
    across = tab if island == "right" else 0
    plate_width, plate_height = plate_w + 2 * PLATE_SURROUND, plate_l + 2 * PLATE_SURROUND

    widths = {
        "input row": row_x + row + 2 * TGO_ACTIV + TAP,
        "reset row": row_x + bottom_row + 2 * TGO_ACTIV + TAP,
        "MIM":       plate_width + across - 2 * PSD_TAP,
        "n-well":    nwell_width,
    }
    width_from, width = largest(widths)

    # up: reset row, input row, substrate band, n-well
    reset_y = TAP + TGO_ACTIV + TGO_GATE
    # N3 is mirrored, so its bare side faces the input row
    reset_top = max(max(part.height + part.above for part in (reset_n, reset_p, output_n4)),
                    output_n3.height + output_n3.below)
    row_y = reset_y + reset_top + POLY_SPACE
    # cells of two widths share their Activ centre
    lift = max(kind.below + kind.height // 2 for kind in kinds)
    row_top = row_y + lift + max(kind.height - kind.height // 2 for kind in kinds)
    band_y = row_top + TGO_GATE + TGO_ACTIV
    nwell_y = band_y + TAP + NWELL_PTAP
    ntap_y = nwell_y + NWELL_TIE

    # latch stack from the bottom: dummies, B (mirrored), A, dummies
    units = 2 + 2 * latch_dummies
    step = unit.extent + POLY_SPACE
    bottom = ntap_y + TAP + M1_SPACE
    centre_b = bottom + latch_dummies * step + unit.above + unit.height // 2
    reach_p3 = output_p3.height // 2 + TGO_GATE + TGO_ACTIV
    reach_p4 = output_p4.height // 2 + TGO_GATE + TGO_ACTIV
    rise = max(0, (ntap_y + TAP) - (centre_b - reach_p3))
    bottom += rise
    centre_a = bottom + (latch_dummies + 1) * step + unit.below + unit.height // 2
    top = bottom + units * unit.extent + (units - 1) * POLY_SPACE
    ntap_top = max(top + M1_SPACE, centre_a + reach_p4)
    nwell_top = ntap_top + TAP + NWELL_TIE

    # The ring's pSD and the plate's lower edge both sit PSD_TAP below 0.
    cap_bottom = -PSD_TAP + (tab if island == "below" else 0)
    heights = {
        "n-well": nwell_top + PSD_TAP,
        "MIM":    cap_bottom + plate_height + PSD_TAP,
    }
    height_from, height = largest(heights)

    reset_height = max(part.extent for part in (reset_n, reset_p, output_n3, output_n4))
    blocks = {
        "input row":      Block(um(row), um(lift + max(kind.height - kind.height // 2 + kind.above for kind in kinds))),
        "reset row":      Block(um(bottom_row), um(reset_height)),
        "latch stack":    Block(um(unit.width), um(top - bottom)),
        "n-well":         Block(um(nwell_width), um(nwell_top - nwell_y)),
        "substrate ring": Block(um(width), um(band_y + TAP)),
        "MIM":            Block(um(plate_width + across), um(plate_height + cap_bottom + PSD_TAP)),
    }
    width += 2 * PSD_TAP
    return Footprint(um(width), um(height), width * height / 1e6, blocks, island, width_from, height_from)


def footprint(sizing):
    """The bounding box that layout/comparator.py draws for a sizing (path or parsed TOML)."""
    sizing = read(sizing)

    # The layout script draws both islands and keeps the smaller cell, the
    # right one on a tie. It refuses an island whose via stack finds no room
    # among the wires, which the model cannot see, so both are assumed to fit.
    found = [place(sizing, island) for island in ISLANDS]
    return min(found, key=lambda result: nm(result.width) * nm(result.height))


# ----------------------------------------------------------------------------
# Drawn layout
# ----------------------------------------------------------------------------

def layout_area(gds_path, cell="comparator"):
    """Bounding-box area of a cell of a built GDS, in um2."""
    path = Path(gds_path)
    if not path.is_file():
        raise FootprintError(f"{path}: no GDS to measure")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FootprintError(f"{path}: GDS cannot be read ({error})") from error
    if not layout.has_cell(cell):
        raise FootprintError(f"{path}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FootprintError(f"{path}: cell {cell} is empty")
    return box.width() * box.height()
