# ==========================================================================
# layout_picture.py   PNG of a window of a drawn cell, KLayout
# ==========================================================================

# Usage: $PYTHON_EXE scripts/layout_picture.py GDS PNG X0 Y0 X1 Y1 [WIDTH]
# Coordinates in um of the top cell. Run with a Python that has the klayout
# module, such as $PYTHON_EXE on the design machine.

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype: fill colour, stipple (1 solid, 5 hatched)
STYLE = {
    (1, 0):   (0x00c000, 1),    # Activ
    (5, 0):   (0xd00000, 1),    # GatPoly
    (8, 0):   (0x2040ff, 1),    # Metal1
    (10, 0):  (0x8080ff, 1),    # Metal2
    (30, 0):  (0x00b0b0, 1),    # Metal3
    (50, 0):  (0xff8000, 1),    # Metal4
    (67, 0):  (0xc000c0, 1),    # Metal5
    (36, 0):  (0xffff00, 5),    # MIM
    (126, 0): (0x806000, 5),    # TopMetal1
    (134, 0): (0x505050, 5),    # TopMetal2
    (31, 0):  (0x909090, 5),    # NWell
    (16, 0):  (0x00ffff, 5),    # DigiBnd
}


def main(argv):
    if len(argv) not in (7, 8):
        sys.exit("usage: layout_picture.py GDS PNG X0 Y0 X1 Y1 [WIDTH]")
    gds, png = argv[1], argv[2]
    x0, y0, x1, y1 = (float(value) for value in argv[3:7])
    width = int(argv[7]) if len(argv) == 8 else 1200
    if x1 <= x0 or y1 <= y0:
        sys.exit("the window is empty")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, stipple) in STYLE.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    view.save_image(png, width, int(width * (y1 - y0) / (x1 - x0)))


if __name__ == "__main__":
    main(sys.argv)
