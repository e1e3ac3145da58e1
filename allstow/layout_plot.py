"""Picture of a drawn cell, from its GDS, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=900, help="width of the picture in pixels")
    args = parser.parse_args(argv)
    try:
        import klayout.lay as lay
    except ImportError:
        print("layout_plot: needs the klayout module ($PYTHON_EXE has it)", file=sys.stderr)
        return 1
    if not args.gds.is_file():
        print(f"layout_plot: no {args.gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(args.gds), 0)
    view.load_layer_props(str(layers))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(1, round(args.size * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
