# ----------------------------------------------------------------------------
# devices.py    device cells drawn from the sizing
# ----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

# Contacts only: the wiring in comparator.py places every via itself.
BARE = {"viasrc": 0, "viadrn": 0, "viagate": 0}

# The dn, s and dp tracks cross every input finger in Metal2, with their via
# pads clear of the gate strips. A finger of 1.8 um was drawn DRC clean and
# one of 1.75 um was not (M1.b and M2.b), so narrower ones are refused.
INPUT_FINGER_MIN = 1.8

# The latch units and the single devices of the reset row and the output
# stage take a via strip on their narrow diffusion contacts. Drawn at
# 0.29 um, as the latch pair and as the reset pair, the cell was DRC clean,
# and at 0.28 um it was not (M1.b), so narrower ones are refused.
SINGLE_WIDTH_MIN = 0.29


@dataclasses.dataclass(frozen=True)
class Cell:
    name:       str
    generator:  str
    parameters: dict

    def words(self):
        return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in self.parameters.items())


def read_sizing(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def matched(sizing, group):
    """The size that both devices of a matched group share, and its dummy count."""
    names = sizing["match"][group]["devices"]
    first, second = (sizing["device"][name] for name in names)
    if first != second:
        raise ValueError(f"{' and '.join(names)} must have one size to be drawn as the matched group {group}")
    return first, sizing["match"][group]["dummies"]


def input_pair(sizing):
    """The two input devices by name, which may differ in width alone, and their dummy count."""
    names = sizing["match"]["input"]["devices"]
    first, second = (sizing["device"][name] for name in names)
    differ = sorted(key for key in first.keys() | second.keys() if key != "w" and first.get(key) != second.get(key))
    if differ:
        raise ValueError(f"{' and '.join(names)} differ in {' and '.join(differ)}, but the input row draws them "
                         f"with one model, length and finger count")
    return dict(zip(names, (first, second))), sizing["match"]["input"]["dummies"]


def single(device, **options):
    if device.get("fingers", 1) != 1:
        raise ValueError("the reset and output devices are drawn with one finger")
    return {"w": device["w"], "l": device["l"], "nf": 1} | options | BARE


def cells(sizing):
    """Every device cell of the comparator, by name."""
    devices = sizing["device"]
    pair, _ = input_pair(sizing)
    latch, _ = matched(sizing, "latch")
    first, second = pair.values()
    for name, device in pair.items():
        if device["w"] / device["fingers"] < INPUT_FINGER_MIN - 1e-9:
            raise ValueError(f"{name} has fingers of {device['w'] / device['fingers']:g} um, narrower than the "
                             f"{INPUT_FINGER_MIN:g} um that the tracks across the input row need")
    for name in ("P1", "P2", "RN", "RP", "P3", "P4", "N3", "N4"):
        if devices[name]["w"] < SINGLE_WIDTH_MIN - 1e-9:
            raise ValueError(f"{name} is {devices[name]['w']:g} um wide, narrower than the {SINGLE_WIDTH_MIN:g} um "
                             f"that its contact strip is drawn clean at")
    unit_width = max(device["w"] / device["fingers"] for device in pair.values())
    if first["w"] == second["w"]:
        # An input cell holds one finger of each device around a shared source.
        row = [Cell("input_pair", first["model"], {"w": unit_width, "l": first["l"], "nf": 2, "conn_gates": 0} | BARE)]
    else:
        # Fingers of two widths cannot share a source diffusion, so each has a cell of its own.
        row = [Cell(f"input_{name}", device["model"], {"w": device["w"] / device["fingers"], "l": device["l"], "nf": 1} | BARE)
               for name, device in pair.items()]
    found = [
        *row,
        # The dummies' short contacts keep their vss metal away from the dn drains beside them.
        # They take the row's gate length and the wider finger's width, so that the edge
        # fingers see the same neighbour as the fingers in the middle of the row.
        Cell("input_dummy", first["model"], {"w": unit_width, "l": first["l"], "nf": 1, "diffcov": 20} | BARE),
        # Stacked units and the devices beside them have one gate contact each.
        Cell("latch_unit",  latch["model"], {"w": latch["w"] / latch["fingers"], "l": latch["l"], "nf": 1, "botc": 0} | BARE),
        *(Cell(name, devices[name]["model"], single(devices[name], botc=0)) for name in ("RN", "RP", "P3", "P4", "N3", "N4")),
        Cell("CS", devices["CS"]["model"], {"w": devices["CS"]["w"], "l": devices["CS"]["l"]}),
    ]
    return {cell.name: cell for cell in found}


def gds(folder, name):
    return Path(folder) / f"{name}.gds"
