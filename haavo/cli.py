# ==============================================================================
# cli.py
# Command line of the haavo tool
# ==============================================================================
import argparse
import sys

from haavo.design import DesignError


def _views(args):
    from haavo.views import spice

    print(f"wrote {spice.write()}")


def _layout(args):
    from haavo.layout import amplifier

    print(f"wrote {amplifier.build()}")


COMMANDS = {"views": _views, "layout": _layout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haavo")
    parser.add_argument("command", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except DesignError as error:
        print(f"haavo: {error}", file=sys.stderr)
        return 2
    return 0
