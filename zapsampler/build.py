# ============================================================================
# build.py                        Every view of every cell into build/
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import cells, leaves, lef
from .kit import KitError
from .layout import Canvas


def build_cell(name, primitive, leaf_paths, out):
    canvas = Canvas(name)
    primitive.draw(canvas, leaf_paths, name)
    canvas.finish()
    canvas.write(out / "gds" / f"{name}.gds")
    lef.write(canvas, primitive.ports, out / "lef" / f"{name}.lef")
    spice = out / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(primitive.spice(name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zapsampler.build")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    arguments = parser.parse_args(argv)
    catalogue = cells.primitives()
    unknown = [name for name in arguments.names if name not in catalogue]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    chosen = {name: catalogue[name] for name in arguments.names or catalogue}
    try:
        leaf_paths = leaves.make([leaf for primitive in chosen.values() for leaf in primitive.leaves()],
                                 arguments.out / "leaves")
    except (KitError, leaves.LeafError) as problem:
        sys.exit(f"build: {problem}")
    for name, primitive in chosen.items():
        build_cell(name, primitive, leaf_paths, arguments.out)
        print(f"built {name}")


if __name__ == "__main__":
    main()
