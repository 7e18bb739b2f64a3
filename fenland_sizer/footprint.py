# ----------------------------------------------------------------------------
# footprint.py    area of the comparator's layout
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fenland_sizer import placement

# limits of the layout, which the sizer searches within
from fenland_sizer.placement import INPUT_FINGER_MIN, PLATE_MAX, PLATE_MIN, SINGLE_WIDTH_MIN  # noqa: F401

FootprintError = placement.PlacementError
read = placement.read


@dataclass(frozen=True)
class Footprint:
    width:       float    # um
    height:      float    # um
    area:        float    # um2
    island:      str      # side of the plate for the top plate's via
    width_from:  str      # part that sets the width
    height_from: str      # part that sets the height


def largest(candidates):
    """The name and size of the largest of {name: size}; the first named wins a tie."""
    return max(candidates.items(), key=lambda item: item[1])


def footprint(sizing):
    """The bounding box that layout/comparator.py draws for a sizing (path or parsed TOML)."""
    # The layout keeps the island that gives the smaller box, the right one
    # on a tie. It refuses an island whose via stack finds no room among the
    # wires, which only the wired placement sees, so the floor plans assume
    # that both fit: the sizer calls this for every point it tries.
    plan = min(placement.floor_plans(sizing), key=lambda plan: plan.box.area)
    box = plan.box
    return Footprint(placement.um(box.width), placement.um(box.height), box.area / 1e6, plan.island,
                     largest(plan.widths)[0], largest(plan.heights)[0])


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
