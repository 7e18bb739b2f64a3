# ----------------------------------------------------------------------------
# test_versions.py    versions of the tools, the kit and the packages
# ----------------------------------------------------------------------------

import pytest

from fenland_sizer import versions


@pytest.mark.parametrize("name, text, pattern, expected", [
    ("ngspice", "******\n** ngspice-45 : Circuit level simulation program\n", r"ngspice-(\S+)", "45"),
    ("magic", "8.3.629\n", r"^(\d+\.\d+\.\d+)", "8.3.629"),
    ("netgen", "Netgen 1.5.321 compiled on Thu Jan  1\n", r"Netgen (\S+)", "1.5.321"),
])
def test_version_is_read_from_what_a_tool_prints(name, text, pattern, expected):
    assert versions.parsed(name, text, pattern) == expected


@pytest.mark.parametrize("text", ["", "command not found\n", "ngspice 45\n"])
def test_output_without_a_version_is_refused(text):
    with pytest.raises(versions.VersionError, match="ngspice: no version"):
        versions.parsed("ngspice", text, r"ngspice-(\S+)")


def test_missing_tool_is_refused():
    with pytest.raises(versions.VersionError, match="notool is not on PATH"):
        versions.tool_version("notool", ["notool", "--version"], r"(\S+)")


def test_kit_version_from_its_change_log(tmp_path):
    folder = tmp_path / versions.KIT
    folder.mkdir()
    (folder / "CHANGELOG.md").write_text("# Changelog\n\n## [Unreleased] - 2024-10-14\n\n## [0.2.0]\n")
    assert versions.kit_version(tmp_path) == "no commit recorded, change log at [Unreleased] - 2024-10-14"


@pytest.mark.parametrize("changelog, message", [(None, "neither a git clone nor"),
                                                ("# Changelog\nno heading\n", "has no version heading")])
def test_kit_without_a_version_is_refused(tmp_path, changelog, message):
    folder = tmp_path / versions.KIT
    folder.mkdir()
    if changelog is not None:
        (folder / "CHANGELOG.md").write_text(changelog)
    with pytest.raises(versions.VersionError, match=message):
        versions.kit_version(tmp_path)


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(versions.VersionError, match="no folder"):
        versions.kit_version(tmp_path)


def test_missing_package_is_refused():
    assert versions.package_versions(("numpy",))["numpy"]
    with pytest.raises(versions.VersionError, match="nopackage is not installed"):
        versions.package_versions(("numpy", "nopackage"))
