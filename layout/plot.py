"""Layout plot of a drawn cell with its pin names and a scale bar"""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, GDS layer/datatype: diffusion, poly, li, m1 to m5, MIM top plate
LAYERS = ["65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"]
PIN_LAYERS = [(70, 5), (71, 5), (72, 5)]
LABEL_PITCH_UM = {"left": 9, "right": 9, "top": 30, "bottom": 30}
LABEL_REACH_UM = 24
SUPPLIES = ("vdd", "vss")


def annotate(view, start, end, text, style):
    mark = lay.Annotation()
    mark.p1, mark.p2 = start, end
    mark.style = style
    mark.fmt, mark.fmt_x, mark.fmt_y = text, "", ""
    mark.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(mark)


def pins(layout, top):
    """Each pin name once, at its first label in the top cell."""
    found = {}
    for layer, datatype in PIN_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.dtext.string, shape.dtext.position())
    if not found:
        sys.exit(f"no pin labels in {top.name}")
    return found


def nearest_edge(box, place):
    distances = {"left": place.x - box.left, "right": box.right - place.x,
                 "bottom": place.y - box.bottom, "top": box.top - place.y}
    return min(distances, key=distances.get)


def main(gds, png, lyp):
    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in LAYERS

    # Fan the pin names out from the edge each pin is nearest, the supplies from the left
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    sides = {}
    for name, place in pins(layout, top).items():
        side = "left" if name in SUPPLIES else nearest_edge(box, place)
        sides.setdefault(side, []).append((place, name))
    for side, marks in sides.items():
        along = "x" if side in ("top", "bottom") else "y"
        marks.sort(key=lambda mark: getattr(mark[0], along))
        pitch = LABEL_PITCH_UM[side]
        floor = (box.left if along == "x" else box.bottom) - pitch
        for place, name in marks:
            floor = max(getattr(place, along), floor + pitch)
            if side == "left":
                end = db.DPoint(box.left - LABEL_REACH_UM, floor)
            elif side == "right":
                end = db.DPoint(box.right + LABEL_REACH_UM, floor)
            elif side == "top":
                end = db.DPoint(floor, box.top + LABEL_REACH_UM)
            else:
                end = db.DPoint(floor, box.bottom - LABEL_REACH_UM)
            annotate(view, place, end, name, lay.Annotation.StyleArrowStart)

    # Scale bar under the cell, a round length near a sixth of its width
    scale = 50 if box.width() > 200 else 10
    left = db.DPoint(box.left, box.bottom - 0.45 * LABEL_REACH_UM)
    annotate(view, left, db.DPoint(box.left + scale, left.y), f"{scale} um", lay.Annotation.StyleRuler)

    # Draw the whole top cell
    view.max_hier()
    view.zoom_box(box.enlarged(2 * LABEL_REACH_UM, 1.5 * LABEL_REACH_UM))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.save_image(png, 1000, 1000 if box.height() > 0.8 * box.width() else 700)
    print(f"plot: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png LAYERS.lyp")
    main(*sys.argv[1:])
