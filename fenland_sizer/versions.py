# ----------------------------------------------------------------------------
# versions.py    versions of the tools and packages of a run
# ----------------------------------------------------------------------------

import importlib.metadata
import os
import re
import shutil
import subprocess
from pathlib import Path

# Each tool, the command that prints its version and the pattern of the
# version in what it prints
TOOLS = (
    ("ngspice", ["ngspice", "--version"], r"ngspice-(\S+)"),
    ("xschem",  ["xschem", "--version"], r"XSCHEM V(\S+)"),
    ("magic",   ["magic", "--version"], r"^(\d+\.\d+\.\d+)"),
    ("netgen",  ["netgen", "-batch"], r"Netgen (\S+)"),
    ("klayout", ["klayout", "-v"], r"KLayout (\S+)"),
    ("openvaf", ["openvaf", "--version"], r"(OpenVAF\S* \S+)"),
    ("signoff", ["signoff", "--version"], r"signoff (\S+)"),
)

PACKAGES = ("numpy", "scipy", "jinja2", "spicelib", "klayout", "matplotlib", "pytest")
KIT = "ihp-sg13g2"
CHANGELOG_HEADING = re.compile(r"^## (\[.+)$", re.MULTILINE)


class VersionError(Exception):
    pass


def parsed(name, text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        first = text.strip().splitlines()[0] if text.strip() else "nothing"
        raise VersionError(f"{name}: no version in what it printed ({first!r})")
    return match[1]


def tool_version(name, command, pattern):
    if shutil.which(command[0]) is None:
        raise VersionError(f"{name}: {command[0]} is not on PATH")
    # netgen -batch reads commands from its input, and an empty input ends it
    result = subprocess.run(command, input="", capture_output=True, text=True, timeout=60)
    return parsed(name, result.stdout + result.stderr, pattern)


def kit_version(root=None):
    """The kit's commit where its folder is a git clone, else the first heading of its change log."""
    root = Path(root or os.environ.get("PDK_ROOT", "")) / KIT
    if not root.is_dir():
        raise VersionError(f"{KIT}: no folder {root}")
    if (root / ".git").exists():
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True)
        if result.returncode == 0:
            return f"commit {result.stdout.strip()}"
    changelog = root / "CHANGELOG.md"
    if not changelog.is_file():
        raise VersionError(f"{KIT}: neither a git clone nor a CHANGELOG.md in {root}")
    heading = CHANGELOG_HEADING.search(changelog.read_text())
    if not heading:
        raise VersionError(f"{KIT}: {changelog} has no version heading")
    return f"no commit recorded, change log at {heading[1]}"


def package_versions(names=PACKAGES):
    found = {}
    for name in names:
        try:
            found[name] = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            raise VersionError(f"Python package {name} is not installed") from None
    return found


def run(out=None):
    lines = [f"{name:10s} {tool_version(name, command, pattern)}" for name, command, pattern in TOOLS]
    lines.append(f"{KIT:10s} {kit_version()}")
    lines += [f"{name:10s} {version} (Python)" for name, version in package_versions().items()]
    for line in lines:
        print(f"versions: {line}", file=out)
    return lines
