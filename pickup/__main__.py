import argparse
import sys

from . import cells, draw, magic, netlist


def main():
    parser = argparse.ArgumentParser(prog="python3 -m pickup", description="Draws the library's cells.")
    parser.add_argument("cells", nargs="*", help="default: every cell the configuration lists")
    parser.add_argument("--config", default="signoff/library.toml")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    try:
        names = arguments.cells or cells.library_cells(arguments.config)
        for path in cells.build(names, arguments.netlists, arguments.devices, arguments.out):
            print(f"wrote {path}")
    except (cells.CellError, netlist.NetlistError, magic.DeviceError, draw.DrawError) as error:
        sys.exit(f"error: {error}")


main()
