"""The column's layout as a small PNG: $PYTHON_EXE meas/column_png.py GDS LYP PNG

The column (4 um by 85 um) is turned on its side, foot at the left, and cut
into two bands stacked top to bottom, each drawn with the kit's layer
colours (LYP); a 10 um scale bar sits under the last band.
"""

import sys

import klayout.db as db
import klayout.lay as lay

BANDS = 2
GAP_UM = 2.0
WIDTH_PX = 900


def main(gds, lyp, png):
    src = db.Layout()
    src.read(gds)
    top = src.top_cell()
    box = top.dbbox()
    band = box.height() / BANDS
    out = db.Layout()
    out.dbu = src.dbu
    cell = out.create_cell("column_bands")
    for li in src.layer_indexes():
        shapes = db.Region(top.begin_shapes_rec(li))
        dst = out.layer(src.get_info(li))
        for i in range(BANDS):
            y0 = box.bottom + i * band
            win = db.DBox(box.left, y0, box.right, y0 + band).to_itype(src.dbu)
            # rotate by 270 degrees: (x, y) -> (y, -x); band i moves left and down
            t = db.DCplxTrans(1, 270, False, -(y0 - box.bottom), -i * (box.width() + GAP_UM))
            cell.shapes(dst).insert((shapes & db.Region(win)).transformed(t.to_itrans(src.dbu)))
    view = lay.LayoutView()
    view.show_layout(out, False)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    bottom = -BANDS * (box.width() + GAP_UM) + GAP_UM
    scale = lay.Annotation()
    scale.p1 = db.DPoint(0, bottom - 1.0)
    scale.p2 = db.DPoint(10, bottom - 1.0)
    scale.fmt = "10 um"
    view.insert_annotation(scale)
    frame = db.DBox(-1, bottom - 3.5, band + 1, 1)
    height = round(WIDTH_PX * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, frame, False)


if __name__ == "__main__":
    main(*sys.argv[1:4])
