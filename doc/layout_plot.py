"""Core layout picture with the input pair's centroid marked: $PYTHON_EXE doc/layout_plot.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# Centroid of XM1 and XM2 in the OTA half, which sits at the core's origin
PAIR_CENTROID_UM = (14.18, 26.72)
MARK_LAYER = (255, 0)
MARK_UM = 6.0


def main(argv):
    if len(argv) != 3:
        print("usage: layout_plot.py GDS PNG", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    mark = layout.layer(*MARK_LAYER)
    x, y = (round(value / layout.dbu) for value in PAIR_CENTROID_UM)
    half = round(MARK_UM / 2 / layout.dbu)
    width = round(0.6 / layout.dbu)
    top.shapes(mark).insert(db.Box(x - half, y - width, x + half, y + width))
    top.shapes(mark).insert(db.Box(x - width, y - half, x + width, y + half))
    marked = argv[2] + ".gds"
    layout.write(marked)

    view = lay.LayoutView()
    view.load_layout(marked, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    for properties in view.each_layer():
        if properties.source_layer == MARK_LAYER[0]:
            properties.fill_color = properties.frame_color = 0xff0000
            properties.dither_pattern = 0
            properties.width = 3
    view.zoom_fit()
    view.save_image(argv[2], 900, 560)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
