# Layout picture: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG [-rd lyp=LYP]
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
