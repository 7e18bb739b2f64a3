# ----------------------------------------------------------------------------
# frontend_views.py    xschem views of the front end's cells
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from fenland_sizer import frontend_cells, schematic
from fenland_sizer.frontend_cells import CELL_PORTS, CELLS, INSTANCES, NETS, PORTS, TERMINALS, CellError

COMMAND = "make frontend-views"
NETLIST = Path("build/netlist/frontend.spice")

TITLES = {
    "csa":      "folded-cascode charge-sensitive amplifier",
    "shaper":   "CR-RC2 shaper",
    "hold":     "peak and hold",
    "frontend": "charge-sensitive front end",
}

# Pin places of the kit's symbols, unrotated
PINS = {
    "n":        {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p":        {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rhigh":    {"p": (0, -30), "m": (0, 30)},
}

# Grid of the devices on a cell's sheet
COLUMNS = 6
PITCH   = (200, 200)

# Direction of each port, which picks its pin symbol and its side
DIRECTIONS = {"vdd": "inout", "vss": "inout", "in": "in", "rst": "in", "clr": "in", "ibias": "in", "vbl": "in",
              "out": "out", "ibs": "out", "ibh": "out"}
PIN_SYMBOLS = {"inout": "iopin", "in": "ipin", "out": "opin"}


class ViewError(Exception):
    pass


@dataclass(frozen=True)
class Place:
    device: frontend_cells.Device
    symbol: str
    kind: str       # key of PINS
    x: int
    y: int

    def pin(self, terminal):
        dx, dy = PINS[self.kind][terminal]
        return (self.x + dx, self.y + dy)


def um(value):
    return f"{value:g}u"


def place_kind(device):
    if device.kind == "mos":
        return f"sg13g2_pr/{device.model}.sym", "p" if device.model.endswith("pmos") else "n"
    return f"sg13g2_pr/{device.kind}.sym", device.kind


def stub(point, terminal, kind):
    """The end of a short wire from a pin, and whether its label reads to the right."""
    x, y = point
    if terminal == "g":
        return (x - 20, y), False
    if terminal == "b":
        return (x + 20, y), True
    upper = {"n": "d", "p": "s", "cap_cmim": "c0", "rhigh": "p"}[kind]
    return (x, y - 20 if terminal == upper else y + 20), True


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def cell_drawing(cell, devices):
    places, wires, labels = [], [], []
    for index, (name, nets) in enumerate(NETS[cell].items()):
        device = devices[name]
        symbol, kind = place_kind(device)
        column, row = index % COLUMNS, index // COLUMNS
        place = Place(device, symbol, kind, column * PITCH[0], row * PITCH[1] - 160)
        places.append(place)
        for terminal, net in zip(TERMINALS[device.kind], nets):
            pin = place.pin(terminal)
            end, right = stub(pin, terminal, kind)
            wires.append((net, pin, end))
            labels.append((net, end, right))
    return places, wires, labels


def cell_schematic(cell, devices):
    places, wires, labels = cell_drawing(cell, devices)
    pins = [(number, port, PIN_SYMBOLS[DIRECTIONS[port]]) for number, port in enumerate(CELL_PORTS[cell], 1)]
    return schematic.TEMPLATES.get_template("frontend_cell.sch").render(
        cell=cell, title=TITLES[cell], command=COMMAND, places=places, wires=wires, labels=labels, pins=pins,
        captions=(), um=um)


def symbol_pins(ports):
    """Pin places of a cell's symbol: vdd on top, vss below, inputs left, outputs right."""
    left = [port for port in ports if DIRECTIONS[port] == "in"]
    right = [port for port in ports if DIRECTIONS[port] == "out"]
    height = 20 * max(len(left), len(right), 2) + 20
    found = {}
    for side, names, x, edge in (("left", left, -140, -100), ("right", right, 140, 100)):
        for number, port in enumerate(names):
            y = -20 * (len(names) - 1) + 40 * number
            found[port] = ((x, y), (edge, y), side)
    found["vdd"] = ((0, -height - 40), (0, -height), "top")
    found["vss"] = ((0, height + 40), (0, height), "bottom")
    return found, height


def cell_symbol(cell, ports):
    places, height = symbol_pins(ports)
    pins = [(port, *places[port], DIRECTIONS[port]) for port in ports]
    return schematic.TEMPLATES.get_template("frontend_cell.sym").render(
        cell=cell, title=TITLES[cell], command=COMMAND, pins=pins, height=height)


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def top_schematic():
    instances = []
    for number, (name, cell, connections) in enumerate(INSTANCES):
        x = 400 * number
        places, _ = symbol_pins(CELL_PORTS[cell])
        wires, labels = [], []
        for port in CELL_PORTS[cell]:
            (px, py), _, side = places[port]
            step = {"left": (-20, 0), "right": (20, 0), "top": (0, -20), "bottom": (0, 20)}[side]
            start, end = (x + px, py), (x + px + step[0], py + step[1])
            wires.append((connections[port], start, end))
            labels.append((connections[port], end, side != "left"))
        instances.append({"name": name, "cell": cell, "x": x, "wires": wires, "labels": labels})
    pins = [(number, port, PIN_SYMBOLS[DIRECTIONS[port]]) for number, port in enumerate(PORTS, 1)]
    return schematic.TEMPLATES.get_template("frontend_top.sch").render(command=COMMAND, instances=instances,
                                                                        pins=pins)


def write_views(sizing_path, folder):
    devices = frontend_cells.read_sizing(sizing_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {}
    for cell in CELLS:
        texts[f"{cell}.sch"] = cell_schematic(cell, devices[cell])
        texts[f"{cell}.sym"] = cell_symbol(cell, CELL_PORTS[cell])
    texts["frontend.sch"] = top_schematic()
    texts["frontend.sym"] = cell_symbol("frontend", PORTS)
    written = []
    for name, text in texts.items():
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


# ----------------------------------------------------------------------------
# Netlist by xschem
# ----------------------------------------------------------------------------

def subcircuit_lines(text, name):
    """The instance lines of one .subckt of a netlist, continuation lines joined."""
    lines, inside, header = [], False, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
            if inside:
                header = tuple(words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside:
            lines.append(words)
    if header is None:
        raise ViewError(f"the netlist has no .subckt {name}")
    return header, lines


def netlist_against_sizing(devices, text):
    """What xschem's netlist gives otherwise than the sizing and the cells' nets, one line a difference."""
    differences = []
    for cell in CELLS:
        header, lines = subcircuit_lines(text, cell)
        if header != CELL_PORTS[cell]:
            differences.append(f"{cell} has the ports {' '.join(header)}, not {' '.join(CELL_PORTS[cell])}")
        found = {}
        for words in lines:
            if not words[0].lower().startswith("x"):
                differences.append(f"{cell}: '{' '.join(words)}' is not an instance of a kit device")
                continue
            found[words[0][1:]] = words
        for name in sorted(set(found) - set(NETS[cell])):
            differences.append(f"{cell}: {name} is not in the sizing")
        for name, device in devices[cell].items():
            if name not in found:
                differences.append(f"{cell}: {name} is missing")
                continue
            words = found[name]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            nets = list(NETS[cell][name]) + (["vss"] if device.kind == "rhigh" else [])
            model = positional[-1] if positional else ""
            try:
                w = schematic.micrometres(values["w"], name)
                l = schematic.micrometres(values["l"], name)
                ng = int(values.get("ng", "1"))
            except (KeyError, ValueError, schematic.SchematicError) as error:
                differences.append(f"{cell}: {name} lacks a readable w, l or ng ({error})")
                continue
            if positional[:-1] != nets:
                differences.append(f"{cell}: {name} joins {' '.join(positional[:-1])}, the cell {' '.join(nets)}")
            if model != device.model or not math.isclose(w, device.w, rel_tol=1e-9) \
                    or not math.isclose(l, device.l, rel_tol=1e-9) or ng != device.fingers:
                differences.append(f"{cell}: {name} is {model} w={w:g} l={l:g} ng={ng}, the sizing "
                                   f"{device.model} w={device.w:g} l={device.l:g} ng={device.fingers}")
    header, lines = subcircuit_lines(text, "frontend")
    if header != PORTS:
        differences.append(f"frontend has the ports {' '.join(header)}, not {' '.join(PORTS)}")
    wanted = {name: [connections[port] for port in CELL_PORTS[cell]] + [cell] for name, cell, connections in INSTANCES}
    found = {words[0]: words[1:] for words in lines}
    for name in sorted(set(found) | set(wanted)):
        if found.get(name) != wanted.get(name):
            differences.append(f"frontend: {name} is {' '.join(found.get(name, ['missing']))}, "
                               f"the cells give {' '.join(wanted.get(name, ['nothing']))}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fenland_sizer.frontend_views",
                                     description="xschem views and netlist of the front end")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="schematics and symbols of csa, shaper, hold and frontend")
    views.add_argument("--sizing", type=Path, default=frontend_cells.SIZING)
    views.add_argument("--out", type=Path, default=Path("cells"))
    written = commands.add_parser("netlist", help="the netlist that xschem writes, held against the sizing")
    written.add_argument("--sizing", type=Path, default=frontend_cells.SIZING)
    written.add_argument("--views", type=Path, default=Path("cells"))
    written.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            for path in write_views(args.sizing, args.out):
                print(f"frontend views: wrote {path}")
            return 0
        devices = frontend_cells.read_sizing(args.sizing)
        path = schematic.export(args.views / "frontend.sch", args.out, cell=("frontend", PORTS))
        differences = netlist_against_sizing(devices, path.read_text())
        if differences:
            for line in differences:
                print(f"frontend netlist: {line}", file=sys.stderr)
            print(f"frontend netlist: FAIL, {path} differs from {args.sizing}", file=sys.stderr)
            return 1
        print(f"frontend netlist: xschem wrote {path}, every device of {args.sizing} in it with its nets and sizes")
        return 0
    except (CellError, ViewError, schematic.SchematicError) as error:
        print(f"frontend {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
