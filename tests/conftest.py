# ----------------------------------------------------------------------------
# conftest.py    runs a bench against a stand-in comparator
# ----------------------------------------------------------------------------

import copy
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from fenland_sizer import kit, lookup, pelgrom

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s+at=.*)?\s*$")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        pytest.fail(f"no ngspice models under {models}")
    return models


def xschem_deck(bench):
    """The deck that xschem wrote of a bench in make decks."""
    return built(f"build/benches/{bench}.spice")


def run_bench(tmp_path, bench, standin, params=None, seed=True, section="mos_tt"):
    """Figures that a bench prints with the stand-in as its comparator, and the log.

    A bench named by its file (probes/flip.sp) is a hand-written deck under
    benches/; any other is the deck that xschem wrote.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = kit_models()
    path = ROOT / "benches" / bench if bench.endswith(".sp") else xschem_deck(bench)
    body = kit.deck_body(path.read_text())
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    lines = [
        f"* {bench} against {standin}",
        f".lib {models / 'models' / 'cornerMOShv.lib'} {section}",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} {section}",
        ".option seed=1" if seed else "* no seed option",
        f".include {CASES / 'benches' / standin}",
    ]
    lines += body
    lines += [f".param {name} = {value}" for name, value in (params or {}).items()]
    lines.append(".end")
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, log


def built(relative):
    """A product of make tables or make pelgrom, which the tests do not build."""
    path = ROOT / relative
    if not path.exists():
        pytest.fail(f"{relative} is not built; run 'make tables pelgrom netlist decks' first")
    return path


@pytest.fixture(scope="session")
def tables():
    """The device tables of make tables."""
    built("build/tables/sg13_hv_nmos.npz")
    return lookup.Tables(ROOT / "build" / "tables")


@pytest.fixture(scope="session")
def coefficients():
    """The Pelgrom coefficients of make pelgrom."""
    return pelgrom.load(built("build/tables/pelgrom.json"))


# ----------------------------------------------------------------------------
# Sizings of the layout tests
# ----------------------------------------------------------------------------

FIRST_CUT = CASES / "sizing" / "first_cut.toml"


@pytest.fixture(scope="module")
def first_cut():
    with open(FIRST_CUT, "rb") as file:
        return tomllib.load(file)


def altered(sizing, changes):
    """A copy of a sizing with {(device, key): value} changed; None removes the device."""
    sizing = copy.deepcopy(sizing)
    for (name, key), value in changes.items():
        if value is None:
            del sizing["device"][name]
        else:
            sizing["device"][name][key] = value
    return sizing
