"""Draws the routed trim controller from make flow into doc/trim_sar_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/sar_flow/results/sky130hd/trim_sar/base/6_final.gds"
OUTPUT = ROOT / "doc/trim_sar_layout.png"
SIZE_PX = 500
MAX_BYTES = 100_000
SHOWN = {(64, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    if not GDS.exists():
        sys.exit(f"plot_trim_sar: {GDS.relative_to(ROOT)} is missing; run make flow first")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    layer_properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.exists():
        sys.exit(f"plot_trim_sar: no layer properties at {layer_properties}")
    view.load_layer_props(str(layer_properties))

    # the n-well rows and the five metals; the cells' inner layers would hide the routing
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUTPUT), SIZE_PX, SIZE_PX)

    size = OUTPUT.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"plot_trim_sar: {OUTPUT.relative_to(ROOT)} is {size // 1024} kB, over {MAX_BYTES // 1000} kB")
    print(f"plot_trim_sar: {OUTPUT.relative_to(ROOT)} ({SIZE_PX} x {SIZE_PX} px, {size // 1024} kB)")


if __name__ == "__main__":
    main()
