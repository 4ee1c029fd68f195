import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
source = os.environ.get("GDS", os.path.join(root, "build", "layout", "wincomp.gds"))
target = os.environ.get("PNG", os.path.join(root, "doc", "wincomp_layout.png"))

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(os.environ.get("WIDTH", "1600"))
view.save_image(target, width, int(width * box.height() / box.width()) + 1)
print(f"wrote {target}")
