"""PNG of the left end of the drawn delay line, from the GDS that make layout writes."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
CELLS = 6
PITCH = 1.96


def main(gds, layers, png):
    for path in (gds, layers):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # the dummy and the first cells, rails and well included
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    window = db.DBox(box.left, box.bottom, box.left + CELLS * PITCH, box.top)
    height = round(WIDTH * window.height() / window.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, window, False)
    if not Path(png).is_file():
        raise RuntimeError(f"KLayout wrote no {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py GDS LAYER_PROPERTIES PNG")
    try:
        main(*sys.argv[1:])
    except (FileNotFoundError, RuntimeError) as error:
        sys.exit(f"picture: {error}")
