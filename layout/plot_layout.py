"""Generates the layout plots of docs/plots: a whole-block view of one or more drawn blocks,
rendered headless by KLayout's LayoutView from the GDS that their scripts write (build/layout/),
in the kit's layer colours, main layers only (n-well, diffusion, tap, poly, poly-resistor marker,
rpm, met1, met2, met3). Several blocks are placed side by side, left to right in the order given,
bottoms aligned, GAP_UM apart, at one scale.

Usage: $PYTHON_EXE layout/plot_layout.py OUTPUT.png LAYOUT.gds [LAYOUT.gds ...]
  make layout-plot writes docs/plots/layout_tx_sst_half.png (tx_sst_half) and
  docs/plots/layout_path.png (tx_clkbuf, tx_mux4to1, tx_predrv).
"""
import tempfile
import os
import sys

import klayout.db as pya
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (86, 20), (68, 20), (69, 20), (70, 20)}
WIDTH = 1800
GAP_UM = 5.0


def side_by_side(paths, out):
    """One GDS with the top cell of each input placed left to right; returns its top's name."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plot")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: no GDS at {path} (run make layout)")
        block = pya.Layout()
        block.read(path)
        if len(block.top_cells()) != 1:
            sys.exit(f"plot_layout: {path} has {len(block.top_cells())} top cells, not one")
        src = block.top_cell()
        box = src.dbbox()
        if box.empty():
            sys.exit(f"plot_layout: {path} is empty")
        cell = layout.create_cell(src.name)
        cell.copy_tree(src)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(out)
    return "plot"


def main(png, gds_paths):
    with tempfile.TemporaryDirectory() as tmp:
        gds = gds_paths[0]
        if len(gds_paths) > 1:
            gds = os.path.join(tmp, "side_by_side.gds")
            side_by_side(gds_paths, gds)
        elif not os.path.isfile(gds):
            sys.exit(f"plot_layout: no GDS at {gds} (run make layout)")
        render(gds, png, ", ".join(gds_paths))


def render(gds, png, source):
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
        sys.exit(f"plot_layout: {source} is empty")
    margin = 0.01 * box.width()
    view.zoom_box(box.enlarged(margin, margin))
    height = int(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin)) + 1
    view.save_image(png, WIDTH, height)
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um, from {source}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUTPUT.png LAYOUT.gds [LAYOUT.gds ...]")
    main(sys.argv[1], sys.argv[2:])
