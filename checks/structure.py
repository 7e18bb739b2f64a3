# ----------------------------------------------------------------------------
# structure.py    dummies of the matched rows and closed guard rings
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fenland_sizer import comparator, kit

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gds import CheckError, Layers, verdict  # noqa: E402

GDS = Path("build/gds/comparator.gds")
SIZING = Path("sizing/comparator.toml")
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
METALS = 5
TOLERANCE = 0.001     # um, on a gate's length, width and place


@dataclass(frozen=True)
class Transistor:
    kind: str             # NMOS or PMOS
    l: float              # um
    w: float              # um
    x: float              # um, middle of the gate
    y: float
    nets: tuple           # cluster ids of S, G, D and B

    @property
    def dummy(self):
        """Source, gate, drain and body all on one net."""
        return len(set(self.nets)) == 1

    def same_size(self, l, w):
        return abs(self.l - l) <= TOLERANCE and abs(self.w - w) <= TOLERANCE

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f})"


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def transistors(layers):
    """Every MOS of the layout with its size, place and nets, from the drawn layers alone."""
    layout, top = layers.layout, layers.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, purpose="drawing"):
        index = layers.index(name, purpose)
        return l2n.make_layer(index, f"{name}_{purpose}") if index is not None else l2n.make_layer(f"{name}_{purpose}")

    active, poly, select, well, contact = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    metals = [layer(f"Metal{index}") for index in range(1, METALS + 1)]
    vias = [layer(f"Via{index}") for index in range(1, METALS)]
    substrate = l2n.make_layer("substrate")
    substrate.insert(db.Polygon(top.bbox().enlarged(1, 1)))
    substrate -= well

    pactive, nactive = active & select, active - select
    ngate, pgate = (nactive & poly) - well, pactive & poly & well
    nsd, psd = (nactive - poly) - well, (pactive - poly) & well
    ptap, ntap = pactive - well, (nactive - poly) & well

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly, "W": well})
    for conductor in (poly, nsd, psd, ptap, ntap, well, substrate, *metals):
        l2n.connect(conductor)
    for conductor in (poly, nsd, psd, ptap, ntap, metals[0]):
        l2n.connect(contact, conductor)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(ptap, substrate)
    l2n.connect(ntap, well)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        terminals = {definition.name: device.net_for_terminal(definition.id())
                     for definition in device.device_class().terminal_definitions()}
        nets = tuple(terminals[name].cluster_id if terminals[name] else None for name in ("S", "G", "D", "B"))
        place = device.trans.disp
        found.append(Transistor(device.device_class().name, device.parameter("L"), device.parameter("W"),
                                place.x, place.y, nets))
    return found


# ----------------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    l: float
    w: float              # of one finger
    fingers: int          # of the matched devices together


def rows(cell):
    """The matched rows of the cell, from its sizing."""
    pair, latch = cell["N1"], cell["P1"]
    return (Row("input pair (N1, N2)", "NMOS", pair.l, pair.w / pair.fingers, 2 * pair.fingers),
            Row("latch PMOS (P1, P2)", "PMOS", latch.l, latch.w / latch.fingers, 2 * latch.fingers))


def check_row(row, found, out):
    """Failures of one matched row, one line each."""
    matched = [device for device in found if device.kind == row.kind and device.same_size(row.l, row.w)
               and not device.dummy]
    if len(matched) != row.fingers:
        return [f"{row.name}: {len(matched)} working gates of {row.w:g}/{row.l:g} um, the sizing has {row.fingers}"]
    xs, ys = {round(device.x, 3) for device in matched}, {round(device.y, 3) for device in matched}
    if len(ys) == 1:
        along, across, line = (lambda device: device.x), (lambda device: device.y), ys.pop()
    elif len(xs) == 1:
        along, across, line = (lambda device: device.y), (lambda device: device.x), xs.pop()
    else:
        return [f"{row.name}: the working gates do not stand in one row or one column"]
    members = sorted((device for device in found if device.kind == row.kind
                      and abs(across(device) - line) <= TOLERANCE), key=along)
    working = [index for index, device in enumerate(members) if device in matched]
    first, last = working[0], working[-1]
    failures = []
    for side, index in (("first", first - 1), ("last", last + 1)):
        if index < 0 or index >= len(members):
            failures.append(f"{row.name}: no dummy beyond the {side} working gate at "
                            f"{members[first if side == 'first' else last].where()}")
            continue
        dummy = members[index]
        if not dummy.dummy:
            failures.append(f"{row.name}: the gate beyond the {side} working gate at {dummy.where()} is not tied "
                            f"as a dummy")
        elif not dummy.same_size(row.l, row.w):
            failures.append(f"{row.name}: the {side} dummy at {dummy.where()} is {dummy.w:g}/{dummy.l:g} um, "
                            f"not the row's {row.w:g}/{row.l:g} um")
        else:
            print(f"structure: {row.name:20s} {side:5s} dummy {dummy.w:g}/{dummy.l:g} um at {dummy.where()}",
                  file=out)
    between = [device for device in members[first:last + 1] if device not in matched]
    if between:
        failures.append(f"{row.name}: {len(between)} other gates among the working ones, the first at "
                        f"{between[0].where()}")
    if not failures:
        print(f"structure: {row.name:20s} {len(matched)} working gates of {row.w:g}/{row.l:g} um between its "
              f"dummies", file=out)
    return failures


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def check_ring(name, taps, channels, layers, out):
    """The tap ring must be one closed band whose opening holds every channel of its kind."""
    if channels.is_empty():
        return [f"{name}: no device to guard"]
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if channels.not_(opening).is_empty():
                box = polygon.bbox()
                print(f"structure: {name:20s} closed, ({box.left * layers.layout.dbu:.3f}, "
                      f"{box.bottom * layers.layout.dbu:.3f}) to ({box.right * layers.layout.dbu:.3f}, "
                      f"{box.top * layers.layout.dbu:.3f})", file=out)
                return []
    box = channels.bbox()
    return [f"{name}: no closed ring around the devices from ({box.left * layers.layout.dbu:.3f}, "
            f"{box.bottom * layers.layout.dbu:.3f}) to ({box.right * layers.layout.dbu:.3f}, "
            f"{box.top * layers.layout.dbu:.3f})"]


def rings(layers, out):
    active, poly = layers.region("Activ"), layers.region("GatPoly")
    select, well = layers.region("pSD"), layers.region("NWell")
    ptap = active.and_(select).not_(well)
    ntap = active.not_(select).and_(well).not_(poly)
    nchannels = active.not_(select).and_(poly).not_(well)
    pchannels = active.and_(select).and_(poly).and_(well)
    return (check_ring("substrate ring", ptap, nchannels, layers, out)
            + check_ring("n-well ring", ntap, pchannels, layers, out))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def check(path, sizing=SIZING, out=sys.stdout, layer_map=None):
    """Print what was found; return what is missing, one line each."""
    layers = Layers(path, layer_map, REQUIRED)
    try:
        cell = comparator.Cell.from_sizing(sizing)
    except comparator.EquationError as error:
        raise CheckError(str(error)) from None
    found = transistors(layers)
    failures = []
    for row in rows(cell):
        failures += check_row(row, found, out)
    return failures + rings(layers, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="structure", description="dummies and guard rings of a GDS")
    parser.add_argument("gds", type=Path, nargs="?", default=GDS)
    parser.add_argument("--sizing", type=Path, default=SIZING)
    args = parser.parse_args(argv)
    try:
        failures = check(args.gds, args.sizing)
    except (CheckError, kit.KitError) as error:
        failures = [str(error)]
    return verdict("structure", failures)


if __name__ == "__main__":
    sys.exit(main())
