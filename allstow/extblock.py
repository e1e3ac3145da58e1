"""Add the EXTBlock marker (111/0) over the rppd resistors of a GDS that Magic wrote.

Magic's GDS output gives a poly resistor its PolyRes marker (128/0) but no EXTBlock, and the
kit's LVS and DRC decks recognise the resistor only where both lie. The marker covers each
resistor's body and its poly heads, by 0.18 um (Rppd.d).
"""

import argparse
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path, help="rewritten in place")
    args = parser.parse_args(argv)
    try:
        import klayout.db as db
    except ImportError:
        print("extblock: needs the klayout module ($PYTHON_EXE has it)", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    resistors = (poly.interacting(marker) + marker).merged()
    if marker.is_empty():
        print(f"extblock: {args.gds} has no poly resistor")
        return 0
    grow = round(0.18 / layout.dbu)
    block = db.Region([db.Box(shape.bbox()).enlarged(grow, grow) for shape in resistors.each_merged()])
    top.shapes(layout.layer(111, 0)).insert(block.merged())
    layout.write(str(args.gds))
    print(f"extblock: {block.count()} EXTBlock shapes added to {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
