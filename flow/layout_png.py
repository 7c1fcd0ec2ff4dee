"""The routed byte's GDS drawn to a small PNG: klayout -zz -r flow/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LYP"""

import math

import klayout.db as db
import klayout.lay as lay

for name in ("gds", "png", "lyp"):
    if name not in globals():
        raise SystemExit(f"layout_png: -rd {name}=... is missing")

# signal routing on M3 and M4; M1 and M2 hide everything at this scale, and the power grid's M5 and M6
# stripes would hide the routing
COLOURS = {30: 0xff3070d0, 40: 0xffd04040}
PIXELS = 640

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = COLOURS.get(props.source_layer) if props.source_datatype == 0 else None
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()

# scale bar below the die: a round length near a fifth of its width
box = view.active_cellview().cell.dbbox()
length = 10 ** math.floor(math.log10(box.width() / 5))
for step in (5, 2):
    if step * length <= box.width() / 5:
        length *= step
        break
below = box.height() * 0.04
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, box.bottom - below)
bar.p2 = db.DPoint(box.left + length, box.bottom - below)
bar.style = lay.Annotation.StyleRuler
bar.fmt = f"{length:g} um"
view.insert_annotation(bar)

view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.08))
view.save_image(png, PIXELS, PIXELS)
