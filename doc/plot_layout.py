import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT = 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # keep the drawing's aspect ratio
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    width = max(1, round(HEIGHT * box.width() / box.height()))
    view.zoom_box(box.enlarged(db.DVector(1.0, 1.0)))
    view.save_image(png, width, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
