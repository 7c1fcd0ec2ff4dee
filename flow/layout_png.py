"""The routed byte's GDS drawn to a small PNG: klayout -zz -r flow/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LYP"""

import klayout.db as db
import klayout.lay as lay

for name in ("gds", "png", "lyp"):
    if name not in globals():
        raise SystemExit(f"layout_png: -rd {name}=... is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
