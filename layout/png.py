# Layout picture for the datasheet
import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
width = int(globals().get("width", "800"))

# Show the drawing layers, not the fill and text layers
shown = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1", "NWell", "pSD", "PolyRes"}

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()

node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = props.name.split(".")[0].split(" ")[0] in shown if props.name else False
    view.set_layer_properties(node, props)
    node.next()

# Frame the top cell with a small margin
box = view.active_cellview().layout().top_cell().dbbox()
box = box.enlarged(0.03 * box.width(), 0.03 * box.height())
height = max(1, round(width * box.height() / box.width()))
print(f"png: {png} at {width} x {height} pixels from {gds}")
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
