import argparse
import sys
from pathlib import Path

from outrig.hand.sizing import committed_sizing
from outrig.xschem import core, pair
from outrig.xschem.drawing import ROOT
from outrig.xschem.netlist import SchematicError, write_netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m outrig.xschem",
                                     description="Schematics of the squarer core and the balanced pair from the "
                                                 "hand sizing")
    parser.add_argument("--write", action="store_true",
                        help=f"rewrite {core.SCHEMATIC.relative_to(ROOT)}, {pair.SCHEMATIC.relative_to(ROOT)} and "
                             f"{pair.SYMBOL.relative_to(ROOT)}")
    parser.add_argument("--netlist", type=Path, metavar="DIR",
                        help=f"netlist both schematics with xschem into DIR/{core.CELL}.spice and "
                             f"DIR/{pair.CELL}.spice and check them")
    args = parser.parse_args(argv)
    sizing = committed_sizing("schematic")
    if sizing is None:
        return 1

    texts = {core.SCHEMATIC: core.schematic(sizing), pair.SCHEMATIC: pair.schematic(sizing),
             pair.SYMBOL: pair.symbol()}
    if args.write:
        for path, text in texts.items():
            path.write_text(text)
    elif not args.netlist:
        print(texts[core.SCHEMATIC], end="")
    if not args.netlist:
        return 0

    status = 0
    for cell in (core, pair):
        try:
            netlist = write_netlist(cell.SCHEMATIC, args.netlist, frame=cell.frame_problems)
        except SchematicError as error:
            print(f"schematic: {error}", file=sys.stderr)
            status = 1
            continue
        problems = cell.check_netlist(netlist.read_text(), sizing)
        for problem in problems:
            print(f"schematic: {cell.CELL}: {problem}", file=sys.stderr)
        if problems:
            status = 1
        else:
            print(f"{cell.CELL}: {netlist}")
    return status


if __name__ == "__main__":
    sys.exit(main())
