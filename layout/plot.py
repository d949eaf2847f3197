# Generates doc/plots/comparator_layout.png from the drawn GDS:
# klayout -zz -r layout/plot.py -rd gds=build/gds/comparator.gds -rd out=doc/plots/comparator_layout.png
import os
import pya

GDS = globals().get("gds", "build/gds/comparator.gds")
OUT = globals().get("out", "doc/plots/comparator_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(OUT, 420, 1000)
print(f"wrote {OUT}")
