"""Render cells of a GDS to PNG.
  klayout -zz -r render.py -rd gds=.. -rd cell=.. -rd out=..          (our colours, 900 x 1100)
  klayout -zz -r render.py -rd gds=.. -rd cell=a,b,c -rd outdir=DIR -rd lyp=<kit .lyp> -rd size=WxH
With `lyp` the kit's own layer properties (colours, patterns) are loaded; with `outdir` each of
the (comma-separated) cells goes to DIR/<cell>.png."""
import os

import pya

COLOURS = {(1, 0): 0x00cc66, (5, 0): 0xd03030, (6, 0): 0x202020, (8, 0): 0x3070ff,
           (14, 0): 0xffaa00, (31, 0): 0x909090, (44, 0): 0xb080ff, (189, 0): 0x000000,
           (10, 0): 0xe020e0, (19, 0): 0x600060}


def own_layers(view):
    view.clear_layers()
    for (l, d), c in COLOURS.items():
        p = pya.LayerPropertiesNode()
        p.source = f"{l}/{d}@1"
        p.fill_color = p.frame_color = c
        # 0 solid, 1 hollow, hatches for the rest
        p.dither_pattern = {(6, 0): 0, (189, 0): 1, (31, 0): 9, (44, 0): 1, (14, 0): 13, (10, 0): 3,
                            (19, 0): 0}.get((l, d), 5)
        p.width = 1
        view.insert_layer(view.end_layers(), p)
    p = pya.LayerPropertiesNode()
    p.source = "8/25@1"
    view.insert_layer(view.end_layers(), p)


def setup(gds_path, lyp_path):
    view = pya.LayoutView()
    view.load_layout(gds_path, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    if lyp_path:
        view.load_layer_props(lyp_path)
    else:
        own_layers(view)
    return view


def render(view, name, png, w, h):
    view.active_cellview().cell_name = name
    view.zoom_fit()
    view.max_hier()
    view.save_image(png, w, h)


_lyp = globals().get("lyp", "")
_w, _h = (int(v) for v in globals().get("size", "900x1100").split("x"))
_view = setup(gds, _lyp)  # noqa: F821 (set by -rd)
_dir = globals().get("outdir")
for _n in cell.split(","):  # noqa: F821
    render(_view, _n, os.path.join(_dir, f"{_n}.png") if _dir else out, _w, _h)  # noqa: F821
