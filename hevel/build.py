import argparse
import sys
from pathlib import Path

from . import cells, lef, library, row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.build")
    parser.add_argument("--gds", default="build/gds", help="folder for the GDS views")
    parser.add_argument("--lef", default="build/lef", help="folder for the LEF views")
    parser.add_argument("names", nargs="*", type=library.known,
                        help="cells to build (default: every cell of the cell table)")
    args = parser.parse_args(argv)

    names = args.names or library.names()
    try:
        for name in names:
            cells.generator(name)
    except library.LibraryError as error:
        parser.error(str(error))
    gds_folder, lef_folder = Path(args.gds), Path(args.lef)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        drawing = cells.draw(name)
        drawing.write(gds_folder / f"{name}.gds")
        (lef_folder / f"{name}.lef").write_text(lef.cell_lef(drawing))
        print(f"{name}: {drawing.width:.2f} x {row.HEIGHT:.2f} um")
    (lef_folder / "site.lef").write_text(lef.site_lef())
    return 0


if __name__ == "__main__":
    sys.exit(main())
