import sys
from pathlib import Path

from followerclock.cells import CELLS
from followerclock.lef import LefError, write_lef
from followerclock.row import site_lef


def cells(names, folder="build/gds"):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        CELLS[name].draw().write(Path(folder, f"{name}.gds"))


def lefs(names, gds="build/gds", folder="build/lef"):
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, "fc_site.lef").write_text(site_lef())
    for name in names:
        write_lef(Path(gds, f"{name}.gds"), name, CELLS[name].PORTS, Path(folder, f"{name}.lef"))


def main(argv):
    if not argv or argv[0] not in ("cells", "lef"):
        sys.exit("usage: python3 -m followerclock.build cells|lef [CELL ...]")
    names = argv[1:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"build: no cell {', '.join(unknown)}")
    try:
        (cells if argv[0] == "cells" else lefs)(names)
    except (LefError, ValueError) as error:
        sys.exit(f"build: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
