# Renders a committed picture of a layout from the GDS that `make layout` builds.
# `make layout-picture` runs it with -rd gds=, png=, lyp=, width= and height=.
import pya

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(width), int(height))
