"""Layout plot of the drawn front-end core."""
import sys

import klayout.lay as lay

# Layers shown, GDS layer/datatype: diffusion, poly, li, m1 to m4, MIM top plate
LAYERS = ["65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def main(gds, png, lyp):
    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in LAYERS

    # Draw the whole top cell
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 700)
    print(f"plot: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png LAYERS.lyp")
    main(*sys.argv[1:])
