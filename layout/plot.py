"""Layout plot of the drawn front-end core."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, GDS layer/datatype: diffusion, poly, li, m1 to m4, MIM top plate
LAYERS = ["65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]
PIN_LAYER = (70, 5)
SCALE_UM = 50
LABEL_PITCH_UM = 9
LABEL_REACH_UM = 24


def annotate(view, start, end, text, style):
    mark = lay.Annotation()
    mark.p1, mark.p2 = start, end
    mark.style = style
    mark.fmt, mark.fmt_x, mark.fmt_y = text, "", ""
    mark.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(mark)


def main(gds, png, lyp):
    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in LAYERS

    # Pin names from the top cell's labels
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    label_layer = layout.find_layer(*PIN_LAYER)
    pins = sorted((shape.dtext.position(), shape.dtext.string)
                  for shape in top.shapes(label_layer).each(db.Shapes.STexts))
    pins.sort(key=lambda pin: pin[0].y)
    for left_side in (True, False):
        # Fan the names out, since pins sit a few um apart
        floor = box.bottom
        for place, name in pins:
            if (place.x < box.center().x) != left_side:
                continue
            floor = max(place.y, floor + LABEL_PITCH_UM)
            reach = -LABEL_REACH_UM if left_side else LABEL_REACH_UM
            annotate(view, place, db.DPoint(place.x + reach, floor), name, lay.Annotation.StyleArrowStart)

    # Scale bar under the cell
    left = db.DPoint(box.left, box.bottom - 8)
    annotate(view, left, db.DPoint(box.left + SCALE_UM, box.bottom - 8), f"{SCALE_UM} um", lay.Annotation.StyleRuler)

    # Draw the whole top cell
    view.max_hier()
    view.zoom_box(box.enlarged(40, 16))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.save_image(png, 1000, 700)
    print(f"plot: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png LAYERS.lyp")
    main(*sys.argv[1:])
