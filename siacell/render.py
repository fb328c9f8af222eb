"""A PNG of a layout, in the kit's KLayout layer colours.

    python3 -m siacell.render build/dac9/dac9.gds doc/dac9_layout.png --width 1200
"""

import argparse
import sys
from pathlib import Path

from .spice import kit_file


def render(gds, png, width=1200):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_file("libs.tech", "klayout", "tech", "sky130A.lyp")))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds} holds no shapes")
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.render", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width)
    except (FileNotFoundError, ValueError) as error:
        print(f"siacell.render: {error}", file=sys.stderr)
        return 2
    print(f"{args.png}: {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
