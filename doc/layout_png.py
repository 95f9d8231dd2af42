# klayout -zz -r doc/layout_png.py -rd gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 460)
