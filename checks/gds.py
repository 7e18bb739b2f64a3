# ----------------------------------------------------------------------------
# gds.py    the kit's layers of a built layout, for the own checks
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from fenland_sizer import kit


class CheckError(Exception):
    pass


class Layers:
    """The merged shapes of the kit's layers in the one top cell of a GDS."""

    def __init__(self, path, layer_map=None, required=()):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot be read ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckError(f"{path}: the top cell {self.top.name} is empty")
        self.map = layer_map or kit.layer_map()
        self.path = path
        missing = [name for name in required if self.index(name) is None]
        if missing:
            raise CheckError(f"{path}: no shape on {', '.join(missing)}")

    def index(self, name, purpose="drawing"):
        """The layout's layer index of a kit layer, or None where the layout has no such layer."""
        key = f"{name}.{purpose}"
        if key not in self.map:
            raise CheckError(f"the kit's layer map has no {key}")
        return self.layout.find_layer(*self.map[key])

    def region(self, name, purpose="drawing"):
        index = self.index(name, purpose)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu(self, value):
        return round(value / self.layout.dbu)


def verdict(name, findings):
    """Print each finding and the last line of a check; return its exit status."""
    for text in findings:
        print(f"{name}: FAIL {text}")
    count = f"{len(findings)} finding" + ("s" if len(findings) > 1 else "")
    print(f"{name}: PASS" if not findings else f"{name}: FAIL ({count})")
    return 0 if not findings else 1
