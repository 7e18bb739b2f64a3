# ----------------------------------------------------------------------------
# devices.py    device cells drawn from the sizing
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

from fenland_sizer import placement

# Contacts only: the placement puts every via in with the wiring.
BARE = {"viasrc": 0, "viadrn": 0, "viagate": 0}


@dataclasses.dataclass(frozen=True)
class Cell:
    name:       str
    generator:  str
    parameters: dict

    def words(self):
        return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in self.parameters.items())


def parameters(cell):
    """The generator's parameters of one cell of the placement."""
    if isinstance(cell, placement.PlateCell):
        return {"w": placement.um(cell.w), "l": placement.um(cell.l)}
    found = {"w": placement.um(cell.w), "l": placement.um(cell.l), "nf": cell.fingers}
    # The two gates of a pair cell are N1's and N2's.
    if cell.fingers == 2:
        found["conn_gates"] = 0
    if cell.cover != 100:
        found["diffcov"] = cell.cover
    if not cell.bottom:
        found["botc"] = 0
    return found | BARE


def cells(sizing):
    """Every device cell of the comparator, by name; a placement.PlacementError where the layout cannot draw the sizing."""
    found = placement.cells(placement.sizes(sizing))
    return {name: Cell(name, cell.model, parameters(cell)) for name, cell in found.items()}


def gds(folder, name):
    return Path(folder) / f"{name}.gds"
