# =============================================================================
# render.py    Layout picture of the drawn core for the documents
# =============================================================================
"""Renders a GDS file to a small PNG with KLayout's default layer colours.

Usage: python3 layout/render.py build/layout/pd_core.gds doc/figures/pd_core_layout.png
"""
import sys

import klayout.lay as lay

WIDTH_PX = 600


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box)
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, height_px)
    print(f"{png}: {WIDTH_PX} x {height_px} px, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
