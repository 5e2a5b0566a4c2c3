# Layout aid: renders one cell's GDS to a PNG with the nets of its strips and poly contacts written on.
# $PYTHON_EXE render.py CELL.gds CELL.toml OUT.png [x0 x1]
import sys, re, tomllib
import klayout.db as db, klayout.lay as lay
gds, src, png = sys.argv[1:4]
x0 = float(sys.argv[4]) if len(sys.argv) > 4 else None
x1 = float(sys.argv[5]) if len(sys.argv) > 5 else None
ly = db.Layout(); ly.read(gds); top = ly.top_cell()
t = tomllib.load(open(src, "rb"))
L = t["layout"]; C = t["cell"]["sites"] * 0.46 / 2
swap = {}
for a, b in L.get("swap", []): swap[a] = b; swap[b] = a
txt = ly.layer(200, 0)
def lab(s, x, y):
    top.shapes(txt).insert(db.DText(s, db.DTrans(db.DVector(x, y))))
def put(net, x, y, mirror):
    lab(net, x, y)
    if mirror: lab(swap.get(net, net), 2 * C - x, y)
for s in L["strips"]:
    for it in s["items"]:
        m = re.match(r"([^@]+)@([0-9.]+)(?::([0-9.]+))?", it)
        net, x = m.group(1), float(m.group(2))
        y = float(m.group(3)) if m.group(3) else (0.54 if s["type"] == "n" else 1.745)
        if net == "-": continue
        put(net, x, y - 0.12 if s["type"] == "n" else y + 0.1, s.get("mirror", False))
for p in L.get("pc", []):
    put(p["net"], p["at"][0], p["at"][1], p.get("mirror", False))
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("text-font", "0"); v.set_config("default-text-size", "0.1")
v.set_config("text-color", "#000000")
ci = v.load_layout(gds) if False else None
v.show_layout(ly, False)
v.clear_layers()
for (l, d, col, pat) in [(64,20,"#e0e0ff",1),(65,20,"#20a020",0),(66,20,"#ff2020",0),(67,20,"#a050ff",0),(66,44,"#000000",0),(67,44,"#202020",0),(68,20,"#2060ff",0),(235,4,"#808080",1),(200,0,"#000000",0)]:
    p = lay.LayerPropertiesNode(); p.source = f"{l}/{d}@1"; p.fill_color = int(col[1:],16); p.frame_color = int(col[1:],16)
    p.dither_pattern = {0:5, 1:1}[pat] if l not in (66,67) or d != 44 else 0
    if l == 68: p.dither_pattern = 3
    if l == 67 and d == 20: p.dither_pattern = 7
    v.insert_layer(v.end_layers(), p)
bb = top.dbbox()
if x0 is not None: bb = db.DBox(x0, bb.bottom, x1, bb.top)
v.zoom_box(bb); v.max_hier()
w = int(bb.width() * 200); h = int(bb.height() * 200)
v.save_image(png, w, h)
