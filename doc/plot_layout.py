import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.image as image  # noqa: E402

PIXELS_PER_UM = 4.0
MARGIN_UM = 1.0


def render(gds, png):
    """One block at a fixed scale, so that the blocks of the figure compare by size."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(db.DVector(MARGIN_UM, MARGIN_UM))
    view.zoom_box(box)
    view.save_image(str(png), round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))
    return box.width() - 2 * MARGIN_UM, box.height() - 2 * MARGIN_UM


def main(png, layouts):
    pictures = []
    with tempfile.TemporaryDirectory() as folder:
        for gds in layouts:
            picture = Path(folder) / (Path(gds).stem + ".png")
            width, height = render(gds, picture)
            pictures.append((Path(gds).stem, width, height, image.imread(picture)))

    # one row, bottoms aligned, every block at the same scale
    tallest = max(height for _, _, height, _ in pictures)
    figure, axes = plt.subplots(1, len(pictures), figsize=(12, 6.5), squeeze=False,
                                gridspec_kw={"width_ratios": [width for _, width, _, _ in pictures]})
    for axis, (name, width, height, picture) in zip(axes[0], pictures):
        axis.imshow(picture, extent=(0, width + 2 * MARGIN_UM, 0, height + 2 * MARGIN_UM))
        axis.set_xlim(0, width + 2 * MARGIN_UM)
        axis.set_ylim(0, tallest + 2 * MARGIN_UM)
        axis.set_title(f"{name}\n{width:.1f} x {height:.1f} um", fontsize=10)
        axis.set_xticks([])
        axis.set_yticks([])
        for side in axis.spines.values():
            side.set_visible(False)
    figure.tight_layout(rect=(0, 0, 1, 0.96))
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUT.png LAYOUT.gds [LAYOUT.gds ...]")
    main(sys.argv[1], sys.argv[2:])
