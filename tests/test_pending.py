# ----------------------------------------------------------------------------
# test_pending.py    met/pending check on the cases in tests/cases
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from fenland_sizer import cli, pending

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).parent.parent


def check(met, pending_list):
    return pending.main([str(CASES / met), str(CASES / pending_list)])


# met row standing in pending
@pytest.mark.parametrize("pending_list", [
    "pending_offset",
    "pending_wildcard",
    "pending_wildcard_edge",
    "pending_wildcard_name",
])
def test_met_row_in_pending_fails(pending_list, capsys):
    assert check("met_offset", pending_list) == 1
    out = capsys.readouterr().out
    assert "comparator:spec:offset_sigma is in" in out
    assert out.rstrip().endswith("FAIL")


# rows just past a match
@pytest.mark.parametrize("pending_list", [
    "pending_unrelated",
    "pending_prefix",
    "pending_wildcard_past",
    "pending_case",
    "pending_comments",
    "pending_empty",
])
def test_unrelated_rows_pass(pending_list, capsys):
    assert check("met_offset", pending_list) == 0
    assert "PASS (1 met" in capsys.readouterr().out


# A schematic item's key holds a slash, as sign-off names the item
def test_met_schematic_item_in_pending_fails(capsys):
    assert check("met_schematic", "pending_schematic") == 1
    assert "frontend:spec:hold_droop/schematic is in" in capsys.readouterr().out


def test_extracted_item_is_not_the_schematic_one(capsys):
    assert check("met_schematic", "pending_extracted") == 0
    assert "PASS (1 met, 1 pending)" in capsys.readouterr().out


def test_empty_met_list_passes(capsys):
    assert check("met_empty", "pending_wildcard") == 0
    assert "PASS (0 met, 1 pending)" in capsys.readouterr().out


# garbled or missing input
@pytest.mark.parametrize("garbled", [
    "garbled_key",
    "garbled_no_key",
    "garbled_no_reason",
    "garbled_comma",
])
def test_garbled_file_fails(garbled, capsys):
    assert check(garbled, "pending_unrelated") == 1
    assert check("met_offset", garbled) == 1
    err = capsys.readouterr().err
    assert f"{garbled}:1:" in err


def test_wildcard_in_met_fails(capsys):
    assert check("met_wildcard", "pending_unrelated") == 1
    assert "without *" in capsys.readouterr().err


@pytest.mark.parametrize("met, pending_list", [
    ("absent", "pending_unrelated"),
    ("met_offset", "absent"),
])
def test_missing_file_fails(met, pending_list, capsys):
    assert not (CASES / "absent").exists()
    assert check(met, pending_list) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_wrong_argument_count_fails():
    assert pending.main([str(CASES / "met_offset")]) == 1


def test_parsed_rows():
    rows = pending.read_list(CASES / "pending_comments")
    assert rows == [
        ("faults:n1_width_halved", "fault runs are not set up yet"),
        ("csa:*", "the amplifier is not in this project"),
    ]


# command line entries
def test_module_entry_exit_codes():
    def run(met, pending_list):
        return subprocess.run(
            [sys.executable, "-m", "fenland_sizer.pending",
             str(CASES / met), str(CASES / pending_list)],
            cwd=ROOT, capture_output=True, text=True).returncode

    assert run("met_offset", "pending_unrelated") == 0
    assert run("met_offset", "pending_offset") == 1
    assert run("met_offset", "absent") == 1


def test_console_script_subcommand():
    assert cli.main(["pending-check", str(CASES / "met_offset"),
                     str(CASES / "pending_unrelated")]) == 0
    assert cli.main(["pending-check", str(CASES / "met_offset"),
                     str(CASES / "pending_wildcard")]) == 1
