"""Render one cell of a GDS to PNG (run with: klayout -zz -r render.py -rd gds=.. -rd cell=.. -rd out=..)."""
import pya

COLOURS = {(1, 0): 0x00cc66, (5, 0): 0xd03030, (6, 0): 0x202020, (8, 0): 0x3070ff,
           (14, 0): 0xffaa00, (31, 0): 0x909090, (44, 0): 0xb080ff, (189, 0): 0x000000}

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
lv = view.active_cellview()
lv.cell_name = cell  # noqa: F821
view.clear_layers()
for (l, d), c in COLOURS.items():
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = p.frame_color = c
    # 0 solid, 1 hollow, hatches for the rest
    p.dither_pattern = {(6, 0): 0, (189, 0): 1, (31, 0): 9, (44, 0): 1, (14, 0): 13}.get((l, d), 5)
    p.width = 1
    view.insert_layer(view.end_layers(), p)
p = pya.LayerPropertiesNode()
p.source = "8/25@1"
view.insert_layer(view.end_layers(), p)
view.set_config("text-color", "#000000")
view.zoom_fit()
view.max_hier()
view.save_image(out, 900, 1100)  # noqa: F821
