# ============================================================================
# layout_plot.py       picture of the drawn Gilbert core
# ============================================================================
# klayout -zz -r doc/layout_plot.py -rd gds=GDS -rd png=PNG

import pya

# Arguments, with the project's defaults
gds = globals().get("gds", "build/layout/ilmix_core.gds")
png = globals().get("png", "doc/plots/layout.png")
size = int(globals().get("size", "900"))

# View with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Only the layers that show the floorplan
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (67, 0), (126, 0), (128, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown or node.source_datatype == 25
    layer.next()

# Picture of the whole cell
box = view.active_cellview().cell.dbbox()
view.zoom_box(box)
view.save_image(png, size, int(size * box.height() / box.width()))
