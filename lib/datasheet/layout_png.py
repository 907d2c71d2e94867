"""Render one cell of a GDS to PNG with the kit's layer properties (KLayout in batch).

usage: klayout -zz -r layout_png.py -rd gds=X.gds -rd cell=TOP -rd png=X.png -rd lyp=sky130A.lyp
                                    [-rd width=640 -rd height=480 -rd texts=0|1]
Draws every hierarchy level, white background, no grid; the view is fitted to the cell.
"""
import pya  # noqa: F401  (KLayout's own module, present inside `klayout -r`)

w = int(globals().get("width", 640))
h = int(globals().get("height", 480))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if str(globals().get("texts", "1")) != "0" else "false")
idx = view.load_layout(gds, False)  # noqa: F821  (gds, cell, png, lyp come from -rd)
if lyp:  # noqa: F821
    view.load_layer_props(lyp)  # noqa: F821
ly = view.cellview(idx).layout()
top = ly.cell(cell)  # noqa: F821
if top is None:
    raise SystemExit(f"layout_png: no cell {cell} in {gds}")  # noqa: F821
view.select_cell(top.cell_index(), idx)
view.max_hier()
view.zoom_fit()
# the picture takes the cell's aspect ratio inside width x height
bb = top.dbbox()
if bb.width() > 0 and bb.height() > 0:
    a = bb.width() / bb.height()
    if a < w / h:
        w = max(120, int(h * a * 1.1))
    else:
        h = max(120, int(w / a * 1.1))
view.zoom_fit()
view.save_image(png, w, h)  # noqa: F821
print(f"RENDERED {png} {bb.width():.3f} x {bb.height():.3f} um")  # noqa: F821
