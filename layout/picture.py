# ==============================================================================
# picture.py        PNG of the drawn word, row and sense amplifier
# ==============================================================================
"""Render a drawn word as two stacked strips: the 16 cells, then ml_sense.

Run with the Python that carries the klayout module:
    $PYTHON_EXE layout/picture.py build/layout/word.gds doc/word_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1800        # pixels of each strip
MARGIN = 6          # pixels between strips
ROW_EDGE = 73.6     # um, right edge of the 16 cells


def render(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox())


def main(gds, png):
    if not os.path.exists(gds):
        sys.exit(f"no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    bbox = top.dbbox()
    if bbox.right <= ROW_EDGE:
        sys.exit(f"{gds} ends at {bbox.right} um, before the sense amplifier")

    strips = [db.DBox(bbox.left, bbox.bottom, ROW_EDGE, bbox.top),
              db.DBox(ROW_EDGE, bbox.bottom, bbox.right, bbox.top)]
    span = max(strip.width() for strip in strips)
    height = int(WIDTH * bbox.height() / span) + 4
    images = [render(view, db.DBox(strip.left, strip.bottom, strip.left + span, strip.top),
                     WIDTH, height) for strip in strips]

    # stack the strips on a white sheet
    sheet = lay.PixelBuffer(WIDTH, 2 * height + MARGIN)
    sheet.fill(0xffffffff)
    for index, image in enumerate(images):
        offset = index * (height + MARGIN)
        for y in range(height):
            for x in range(WIDTH):
                sheet.set_pixel(x, offset + y, image.pixel(x, y))
    sheet.write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
