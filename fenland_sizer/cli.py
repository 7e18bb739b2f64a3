# ----------------------------------------------------------------------------
# cli.py    fenland-sizer command line
# ----------------------------------------------------------------------------

import argparse
import sys

from fenland_sizer import pending


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fenland-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("pending-check",
                                help="fail when a met row stands in the pending list")
    check.add_argument("met")
    check.add_argument("pending")

    args = parser.parse_args(argv)
    return pending.main([args.met, args.pending])


if __name__ == "__main__":
    sys.exit(main())
