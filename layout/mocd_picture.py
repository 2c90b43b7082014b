# MOCD layout picture
import klayout.db as db
import klayout.lay as lay

WIDTH = 1400
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD"}

print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# show the drawing layers only
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = bool(props.name) and props.name.split(".")[0].split(" ")[0] in SHOWN
    view.set_layer_properties(node, props)
    node.next()

# frame the top cell with a small margin
box = view.active_cellview().layout().top_cell().dbbox()
box = box.enlarged(0.01 * box.width(), 0.01 * box.width())
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"wrote {png}, {WIDTH} x {height} pixels")
