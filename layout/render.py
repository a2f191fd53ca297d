# seitia core layout picture
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours.")
parser.add_argument("gds", nargs="?", default="build/gds/seitia_core.gds")
parser.add_argument("png", nargs="?", default="doc/plots/seitia_core_layout.png")
parser.add_argument("--width", type=int, default=1000)
args = parser.parse_args()

# Load the layout with the kit's layer properties
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(args.gds):
    raise SystemExit(f"render: {args.gds} is missing; run make layout first")
view = lay.LayoutView()
view.load_layout(args.gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the layers that only mark devices, so the wiring shows
hidden = ("HeatTrans", "HeatRes", "TEXT", "Substrate", "EXTBlock", "nBuLay")
for layer in view.each_layer():
    if layer.name.split(".")[0] in hidden or layer.name.split(" ")[0] in hidden:
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(args.width * box.height() / box.width())
os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
print(f"render: {args.png} from {args.gds}, {args.width} by {height} pixels")
