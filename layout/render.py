# Renders a GDS to PNG with the kit's layer colours: klayout -zz -r layout/render.py
# -rd gds=FILE -rd lyp=FILE -rd png=FILE
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 560)
