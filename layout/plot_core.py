# Renders the core GDS to a PNG with the PDK's layer colours:
#   klayout -zz -rd gds=build/layout/abecol_core.gds -rd png=doc/abecol_core.png -r layout/plot_core.py
import os
import pya

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 400, 800)
