# klayout -zz -rd gds=build/layout/eritau_core.gds -rd png=doc/eritau_core_layout.png -r layout/render.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# the kit's layer table is not loaded, so every layer gets a plain outline and a light fill
colours = ["#4f81bd", "#c0504d", "#9bbb59", "#8064a2", "#4bacc6", "#f79646", "#7f7f7f", "#2c4d75"]
index = 0
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.fill_color = int(colours[index % len(colours)][1:], 16)
    props.frame_color = props.fill_color
    props.dither_pattern = 5
    layer.current().assign(props)
    index += 1
    layer.next()

view.save_image(png, 900, 480)
