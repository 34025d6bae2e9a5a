# KLayout batch (klayout -zz): a PNG picture of one cell with the kit's layer colours.
# usage: klayout -zz -r png.py -rd gds=CELL.gds -rd cell=NAME -rd lyp=sky130A.lyp -rd out=CELL.png [-rd width=800]
import pya

g = globals()
w = int(g.get("width", "800"))
view = pya.LayoutView()
view.load_layout(g["gds"], True)
if g.get("lyp"):
    view.load_layer_props(g["lyp"])
ly = view.cellview(0).layout()
c = ly.cell(g["cell"])
view.select_cell(c.cell_index(), 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if str(g.get("text", "1")) == "1" else "false")
view.max_hier()
view.zoom_fit()
bb = c.dbbox()
h = int(w * bb.height() / bb.width()) if bb.width() else w
view.save_image(g["out"], w, max(h, 200))
print("PNG_OK")
