"""Layout pictures: $PYTHON_EXE doc/layout_plot.py core|dac GDS PNG"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# Centroid of XM1 and XM2 in the OTA half, which sits at the core's origin
PAIR_CENTROID_UM = (14.18, 26.72)
MARK_LAYER = (255, 0)
MARK_UM = 6.0

# The DAC's device rows lie inside this box (um); the strips stand to their right
ROWS_BOX_UM = (0.0, 0.0, 47.0, 10.5)
GAP_UM = 4.0


def core_sheet(layout, top):
    """The core with a cross on the input pair's centroid."""
    mark = layout.layer(*MARK_LAYER)
    x, y = (round(value / layout.dbu) for value in PAIR_CENTROID_UM)
    half = round(MARK_UM / 2 / layout.dbu)
    width = round(0.6 / layout.dbu)
    top.shapes(mark).insert(db.Box(x - half, y - width, x + half, y + width))
    top.shapes(mark).insert(db.Box(x - width, y - half, x + width, y + half))
    return top, (900, 560)


def dac_sheet(layout, top):
    """The whole slice, and its device rows clipped and enlarged to the same width below."""
    whole = top.dbbox()
    rows_box = db.DBox(*ROWS_BOX_UM)
    rows = layout.clip(top.cell_index(), rows_box)
    magnify = whole.width() / rows_box.width()
    sheet = layout.create_cell("sheet")
    sheet.insert(db.DCellInstArray(top.cell_index(), db.DTrans(0, 0)))
    shift_x = whole.left - rows_box.left * magnify
    shift_y = whole.bottom - GAP_UM - rows_box.top * magnify
    sheet.insert(db.DCellInstArray(rows, db.DCplxTrans(magnify, 0, False, shift_x, shift_y)))
    return sheet, (1000, 600)


def main(argv):
    sheets = {"core": core_sheet, "dac": dac_sheet}
    if len(argv) != 4 or argv[1] not in sheets:
        print("usage: layout_plot.py core|dac GDS PNG", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[2])
    sheet, size = sheets[argv[1]](layout, layout.top_cell())
    handle, drawn = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    layout.write(drawn)

    view = lay.LayoutView()
    view.load_layout(drawn, True)
    view.select_cell(layout.cell(sheet.name).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    # one ruler would be wrong for one of the DAC's two scales
    view.set_config("grid-show-ruler", "false")
    view.set_config("grid-visible", "false")
    for properties in view.each_layer():
        if properties.source_layer == MARK_LAYER[0]:
            properties.fill_color = properties.frame_color = 0xff0000
            properties.dither_pattern = 0
            properties.width = 3
    view.zoom_fit()
    view.save_image(argv[3], *size)
    os.remove(drawn)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
