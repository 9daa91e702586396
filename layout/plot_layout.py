"""Generates docs/plots/layout_tx_sst_half.png: a whole-block view of the drawn tx_sst_half,
rendered headless by KLayout's LayoutView from the GDS that layout/tx_sst_half.py writes
(build/layout/tx_sst_half.gds), in the kit's layer colours, main layers only (n-well,
diffusion, tap, poly, poly-resistor marker, rpm, met1, met2, met3).

Usage: $PYTHON_EXE layout/plot_layout.py build/layout/tx_sst_half.gds docs/plots/layout_tx_sst_half.png
"""
import os
import sys

import klayout.db as pya
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (86, 20), (68, 20), (69, 20), (70, 20)}
WIDTH = 1800


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no GDS at {gds} (run make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"plot_layout: no layer properties at {props} (PDK_ROOT)")
    view.load_layer_props(props)
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
        it.next()
    if not shown:
        sys.exit("plot_layout: none of the main layers is in the layer properties")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} is empty")
    margin = 0.01 * box.width()
    view.zoom_box(box.enlarged(margin, margin))
    height = int(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin)) + 1
    view.save_image(png, WIDTH, height)
    print(f"{png}: {cell.name}, {box.width():.2f} x {box.height():.2f} um, from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
