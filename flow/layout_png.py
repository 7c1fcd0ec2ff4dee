"""The routed byte's GDS drawn to a small PNG: klayout -zz -r flow/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LYP"""

import klayout.lay as lay

for name in ("gds", "png", "lyp"):
    if name not in globals():
        raise SystemExit(f"layout_png: -rd {name}=... is missing")

# signal routing on M3 and M4; M1 and M2 hide everything at this scale, and the power grid's M5 and M6
# stripes would hide the routing
COLOURS = {30: 0xff3070d0, 40: 0xffd04040}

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
view.zoom_fit()
view.save_image(png, 640, 640)
