"""Render a GDS cell to PNG with KLayout (for datasheets and review)."""
import sys
import klayout.db as db
import klayout.lay as lay
import os

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, top=None, px=800):
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.load_layout(gds, True)
    if os.path.exists(LYP):
        lv.load_layer_props(LYP)
    if top:
        lv.select_cell(lv.active_cellview().layout().cell(top).cell_index(), 0)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png, px, px)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
