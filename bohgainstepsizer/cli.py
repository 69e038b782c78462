import argparse
import sys

from . import design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bohgainstepsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render the block's SPICE netlist from a design file")
    render.add_argument("design")
    render.add_argument("-o", "--output", default="build/netlist/fine_vga.spice")
    layout = commands.add_parser("layout", help="draw the block's cells as GDS")
    layout.add_argument("design")
    layout.add_argument("-o", "--output", default="build/gds")
    layout.add_argument("--bbox", action="store_true", help="print each cell's bounding box and write no GDS")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            print(netlist.write(arguments.design, arguments.output))
        elif arguments.command == "layout":
            from .layout import top
            top.main(arguments.design, arguments.output, arguments.bbox)
    except design.DesignError as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
