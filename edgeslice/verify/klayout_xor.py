# KLayout batch: XOR one edgeslice cell against every cell of a reference GDS (the kit) in all
# 8 orientations, both aligned at the lower-left of the compared layers' bounding box.
# usage: klayout -b -r xor_kit.py -rd a=OURS.gds -rd acell=CELL -rd b=KIT.gds [-rd layers=65/20,...]
# Prints 'XOR_CLOSEST: <kit cell> shapes=<n> area_frac=<f>' where area_frac is the XOR area over
# our own drawn area (summed over the compared layers) for the closest kit cell and orientation.
import pya

g = globals()
LAYERS = [tuple(int(v) for v in s.split("/")) for s in
          g.get("layers", "65/20,65/44,66/20,66/44,67/20,67/44,68/20").split(",")]
KEEP = []   # a Layout must outlive the Regions taken from it


def regions(ly, cell):
    out = {}
    for (l, d) in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region()
        if li is not None:
            r.insert(cell.begin_shapes_rec(li))
        r.merge()
        out[(l, d)] = r
    return out


def aligned(regs, t):
    out = {k: v.transformed(t) for k, v in regs.items()}
    bb = pya.Box()
    for r in out.values():
        bb += r.bbox()
    if bb.empty():
        return out
    s = pya.Trans(-bb.left, -bb.bottom)
    return {k: v.transformed(s) for k, v in out.items()}


la = pya.Layout(); la.read(g["a"]); KEEP.append(la)
ca = la.cell(g["acell"])
if ca is None:
    raise RuntimeError("cell %s not in %s" % (g["acell"], g["a"]))
ra = aligned(regions(la, ca), pya.Trans())
own = sum(r.area() for r in ra.values())
lb = pya.Layout(); lb.read(g["b"]); KEEP.append(lb)
trans = [pya.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
best = None
for cb in lb.each_cell():
    rb0 = regions(lb, cb)
    for t in trans:
        rb = aligned(rb0, t)
        area, shapes = 0, 0
        for k in LAYERS:
            x = ra[k] ^ rb[k]
            area += x.area()
            shapes += x.count()
        if best is None or area < best[0]:
            best = (area, shapes, cb.name)
print("XOR_CELLS_COMPARED: %d" % lb.cells())
print("XOR_CLOSEST: %s shapes=%d area_frac=%.4f" % (best[2], best[1], best[0] / own if own else 0.0))
