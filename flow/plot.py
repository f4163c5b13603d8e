# Routed sequencer image
#
# klayout -zz -rd gds=build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds -rd png=doc/plots/sequencer_layout.png -r flow/plot.py

import os

import pya

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LAYERS = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.lyp")
SIZE = 640

# Load the final GDS with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# Save a small image
view.save_image(png, SIZE, SIZE)
print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)", flush=True)
