# Renders the built core GDS to a PNG with the kit's layer colours.
# klayout -zz -rd gds=GDS -rd png=PNG -rd lyp=LYP -r layout/plot.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 20)
