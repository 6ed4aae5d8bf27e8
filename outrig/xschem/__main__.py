import argparse
import sys
from pathlib import Path

from outrig.hand.sizing import committed_sizing
from outrig.xschem import bias, core, pair, reference, top
from outrig.xschem.drawing import ROOT
from outrig.xschem.netlist import SchematicError, write_netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m outrig.xschem",
                                     description="Schematics of the squarer core, the balanced pair, the "
                                                 "reference, the bias block and the top from the hand sizing")
    parser.add_argument("--write", action="store_true",
                        help="rewrite " + ", ".join(str(path.relative_to(ROOT)) for path in
                                                (core.SCHEMATIC, pair.SCHEMATIC, pair.SYMBOL, reference.SCHEMATIC,
                                                 reference.SYMBOL, bias.SCHEMATIC, bias.SYMBOL, top.SCHEMATIC,
                                                 top.SYMBOL)))
    parser.add_argument("--netlist", type=Path, metavar="DIR",
                        help="netlist every schematic with xschem into DIR/<cell>.spice and check it")
    args = parser.parse_args(argv)
    sizing = committed_sizing("schematic")
    if sizing is None:
        return 1

    texts = {core.SCHEMATIC: core.schematic(sizing), pair.SCHEMATIC: pair.schematic(sizing),
             pair.SYMBOL: pair.symbol(), reference.SCHEMATIC: reference.schematic(),
             reference.SYMBOL: reference.symbol(), bias.SYMBOL: bias.symbol(), top.SYMBOL: top.symbol()}
    if args.write:
        for path, text in texts.items():
            path.write_text(text)
        # The block schematics place the symbols just written.
        later = {bias.SCHEMATIC: bias.schematic(sizing), top.SCHEMATIC: top.schematic()}
        for path, text in later.items():
            path.write_text(text)
    elif not args.netlist:
        print(texts[core.SCHEMATIC], end="")
    if not args.netlist:
        return 0

    status = 0
    checks = {core: lambda text: core.check_netlist(text, sizing), pair: lambda text: pair.check_netlist(text, sizing),
              reference: reference.check_netlist, bias: lambda text: bias.check_netlist(text, sizing),
              top: lambda text: top.check_netlist(text, sizing)}
    for cell, check in checks.items():
        try:
            netlist = write_netlist(cell.SCHEMATIC, args.netlist, frame=cell.frame_problems)
        except SchematicError as error:
            print(f"schematic: {error}", file=sys.stderr)
            status = 1
            continue
        problems = check(netlist.read_text())
        for problem in problems:
            print(f"schematic: {cell.CELL}: {problem}", file=sys.stderr)
        if problems:
            status = 1
        else:
            print(f"{cell.CELL}: {netlist}")
    return status


if __name__ == "__main__":
    sys.exit(main())
