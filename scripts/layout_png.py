#!/usr/bin/env python3
# Drawn core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["medro_ota", "medro_rarray", "medro_bias"]
LAYERS = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
          (86, 20), (89, 44)]
GAP_UM = 20.0


def main():
    layout_dir = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/medro_core.png"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    # place the drawn cells side by side in one layout
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("medro_core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(layout_dir, name + ".gds")
        if not os.path.exists(path):
            print(f"layout_png: {name} is not drawn, left out")
            continue
        part = db.Layout()
        part.read(path)
        cell = core.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"layout_png: {name} {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP_UM

    # show only the device and routing layers, with the kit's colours
    view = lay.LayoutView()
    view.show_layout(core, False)
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    wanted = {f"{layer}/{datatype}" for layer, datatype in LAYERS}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        source = node.source.split("@")[0]
        node.visible = source in wanted
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(out, 1200, 700)
    print(f"layout_png: wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main()
