#!/usr/bin/env python3
"""Draws the GDS of every drawn cell side by side into doc/layout.png.

The drawn cells are the [[cell]] entries with a layout in the main sign-off
configuration. Run `make layout` first, then this script with a Python that
has the klayout module ($PYTHON_EXE here).
"""

import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/rowan_biquad.toml"
OUTPUT = ROOT / "doc/layout.png"
WIDTH_PX = 900
GAP_UM = 40.0
NAME_LAYER = (83, 44)


def drawn_cells():
    config = tomllib.loads(CONFIG.read_text())
    cells = [(entry["name"], ROOT / entry["layout"])
             for entry in config.get("cell", []) if entry.get("layout")]
    if not cells:
        sys.exit(f"plot_layout: no [[cell]] with a layout in {CONFIG.relative_to(ROOT)}")
    return cells


def merged_layout(cells):
    layout = db.Layout()
    top = layout.create_cell("drawn")
    text_layer = layout.layer(*NAME_LAYER)
    x_offset = 0.0
    for name, path in cells:
        if not path.exists():
            sys.exit(f"plot_layout: {path.relative_to(ROOT)} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            sys.exit(f"plot_layout: {path.relative_to(ROOT)} has no cell {name}")
        layout.dbu = source.dbu
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))
        box = target.dbbox()
        shift = db.DTrans(x_offset - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = db.DText(name, db.DTrans(x_offset, box.height() + 10.0))
        label.size = 30.0
        top.shapes(text_layer).insert(label)
        x_offset += box.width() + GAP_UM
    return layout, top


def main():
    cells = drawn_cells()
    layout, top = merged_layout(cells)
    merged = ROOT / "build/layout/drawn.gds"
    merged.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(merged))

    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    layer_properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if layer_properties.exists():
        view.load_layer_props(str(layer_properties))
        view.add_missing_layers()

    # the kit's properties hide the text layer that carries the cell names
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source_layer == NAME_LAYER[0] and layer.current().source_datatype == NAME_LAYER[1]:
            properties = layer.current().dup()
            properties.visible = True
            view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.max_hier()

    # room above the cells for their names
    box = top.dbbox().enlarged(GAP_UM / 2, GAP_UM / 2)
    box.top += 40.0
    view.zoom_box(box)
    height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(OUTPUT), WIDTH_PX, height_px)
    size = OUTPUT.stat().st_size
    print(f"plot_layout: {', '.join(name for name, _ in cells)} -> "
          f"{OUTPUT.relative_to(ROOT)} ({WIDTH_PX} x {height_px} px, {size // 1024} kB)")


if __name__ == "__main__":
    main()
