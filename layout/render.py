# klayout -zz -rd gds=build/layout/eritau_core.gds -rd png=doc/eritau_core_layout.png -r layout/render.py
import pya

# the kit's layer table is not loaded, so the drawn layers get their own colours here, and contacts,
# vias, implants and markers are left out
drawn = [
    ((64, 20), 0xe8e0b8),
    ((65, 20), 0x40a040),
    ((65, 44), 0x40a040),
    ((66, 20), 0xd03030),
    ((68, 20), 0x3070e0),
    ((69, 20), 0xc050c0),
    ((70, 20), 0xe89030),
    ((89, 44), 0x808080),
    ((71, 20), 0x209090),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in drawn:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.frame_brightness = -40
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(png, 1600, 880, 0, 2, 0, pya.DBox(), False)
