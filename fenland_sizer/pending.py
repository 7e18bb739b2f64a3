# ----------------------------------------------------------------------------
# pending.py    met rows that stand in the pending list again
# ----------------------------------------------------------------------------

import re
import sys
from fnmatch import fnmatchcase
from pathlib import Path

KEY = re.compile(r"[A-Za-z0-9_.:*/-]+")


class ListError(Exception):
    pass


def read_list(path, wildcards=True):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ListError(f"{path}: cannot be read ({error.strerror})") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace():
            raise ListError(f"{where}: row has no key in its first column")
        fields = line.split(None, 1)
        key = fields[0]
        if not KEY.fullmatch(key):
            raise ListError(f"{where}: key '{key}' may hold only letters, digits and _ - . : * /")
        if "*" in key and not wildcards:
            raise ListError(f"{where}: key '{key}' must name one item, without *")
        if len(fields) < 2:
            raise ListError(f"{where}: key '{key}' has no text after it")
        rows.append((key, fields[1].strip()))
    return rows


def clashes(met_rows, pending_rows):
    return [(met_key, pending_key)
            for met_key, _ in met_rows
            for pending_key, _ in pending_rows
            if fnmatchcase(met_key, pending_key)]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m fenland_sizer.pending MET PENDING", file=sys.stderr)
        return 1
    met_path, pending_path = args

    # Met keys are read without wildcards, because a pattern on both
    # sides could overlap without either one matching the other.
    try:
        met = read_list(met_path, wildcards=False)
        pending = read_list(pending_path)
    except ListError as error:
        print(f"pending check: {error}", file=sys.stderr)
        print("pending check: FAIL")
        return 1

    found = clashes(met, pending)
    for met_key, pending_key in found:
        print(f"pending check: {met_key} is in {met_path} and stands in {pending_path} as {pending_key}")
    if found:
        print("pending check: FAIL")
        return 1
    print(f"pending check: PASS ({len(met)} met, {len(pending)} pending)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
