"""Draws the drawn cells of ccf_pa side by side into one small PNG.

Usage: layout_plot.py OUT.png GDS [GDS ...]

Each GDS is read with KLayout and drawn with the kit's layer colours
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp), its top cell's name
and size under it. Every GDS named must exist: a missing one is an error, never
skipped. Run it with a Python that has KLayout's module (klayout.db and
klayout.lay), such as $PYTHON_EXE; `make layout-plot` does.
"""

import os
import sys

WIDTH = 1200       # pixels, at most
GAP = 0.08         # space after each cell: 8% of its width, 4 um at least
MARGIN = 5.0       # um around the whole


def fail(message):
    sys.exit(f"layout_plot: {message}")


def main(argv):
    if len(argv) < 3:
        fail("usage: layout_plot.py OUT.png GDS [GDS ...]")
    out, sources = argv[1], argv[2:]
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        fail(f"missing GDS: {', '.join(missing)} (build it with `make layout`)")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        fail(f"{sys.executable} has no KLayout module; run it with $PYTHON_EXE")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        fail(f"missing layer colours {layers}")

    # One layout holding every drawn cell, placed left to right
    whole = db.Layout()
    whole.dbu = 0.001
    top = whole.create_cell("drawn")
    x, titles = 0.0, []
    for path in sources:
        part = db.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, not one")
        cell = whole.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        if box.empty():
            fail(f"{path}: its top cell {tops[0].name} is empty")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        titles.append((f"{tops[0].name}  {box.width():.0f} x {box.height():.0f} um", x))
        x += box.width() + GAP * max(box.width(), 50.0)
    # Titles under the cells, on a layer of their own
    size = max(2.0, top.dbbox().height() / 25)
    for title, left in titles:
        text = db.DText(title, left, -1.5 * size)
        text.size = size
        top.shapes(whole.layer(db.LayerInfo(1000, 0))).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    index = view.show_layout(whole, False)
    view.active_cellview_index = index
    view.load_layer_props(layers)
    view.add_missing_layers()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    box = top.dbbox()
    box = db.DBox(box.left, -2.5 * size, box.right, box.top).enlarged(MARGIN, MARGIN)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(out, WIDTH, height, 0, 0, 0, box, False)
    print(f"layout_plot: {out}, {WIDTH} x {height} px, {len(sources)} cells")


if __name__ == "__main__":
    main(sys.argv)
