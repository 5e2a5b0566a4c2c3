# Layout aid: writes runs/cells/lu_rzdff_1.toml, the whole redrawn flip-flop (the circuit of
# circuit.toml with MRM and MRX at L = 0.15 and PKS at 0.61/0.50), both halves by mirror and
# the centre drawn once.  python3 full.py; lutile cell lu_rzdff_1 --cells runs/cells -o runs/out
import os
C = 9.2
dev = [("MIM","nfet","SM","D","VGND",.55,.18),("PRM","pfet","SM","MB","HM",.42,.15),("PFM","pfet","HM","CLK","VPWR",.61,.15),
 ("PDM","pfet","M","SM","HM",.61,.18),("PKM","pfet","M","MB","VPWR",.61,.25),("MRM","nfet","M","ZS","VGND",.55,.15),
 ("MRX","nfet","M","ZS_N","VGND",.55,.15),("MOM","nfet","MB","M","VGND",.55,.18),("POM","pfet","MB","M","VPWR",.61,.18),
 ("PPS","pfet","YS","CLK","VPWR",.61,.15),("MDS","nfet","YS","M","FS",.55,.18),("MFS","nfet","FS","CLK","VGND",.55,.15),
 ("MHS","nfet","YS","ZS","FS",.55,.18),("PKS","pfet","YS","ZS","VPWR",.61,.50),("MZS","nfet","ZS","YS","VGND",.55,.18),
 ("PZS","pfet","ZS","YS","VPWR",.61,.18),("MOS","nfet","Q","YS","VGND",.55,.18),("POS","pfet","Q","YS","VPWR",.61,.18),
 ("POS2","pfet","Q","YS","VPWR",.61,.18)]
pairs = [("D","D_N"),("SM","SM_N"),("HM","HM_N"),("M","M_N"),("MB","MB_N"),("YS","YS_N"),("ZS","ZS_N"),("Q","Q_N")]
sw = dict(pairs); sw.update({b: a for a, b in pairs})
S = lambda n: sw.get(n, n)
f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
def path(p): return "[" + ", ".join(f"[{f(a)}, {f(b)}]" for a, b in p) + "]"
M = ", mirror = true"
L = []
L.append('[cell]\nname        = "lu_rzdff_1"\nkit         = "sky130"\nkind        = "dcvs"\nsites       = 40\nclock       = "CLK"')
L.append('inputs      = ["CLK", "D", "D_N"]\noutputs     = ["Q", "Q_N"]')
L.append('description = "Dual-rail flip-flop, D captured at the falling CLK edge, Q and Q_N 0 while CLK = 0"\n')
L.append('[cell.function]\nQ   = "CLK & IQ"\nQ_N = "CLK & IQN"\n')
L.append('[cell.register]\nclocked_on = "!CLK"\nnext_state = "D"\ncomplement = "D_N"\nmaster     = ["M", "M_N"]\n')
L.append('[circuit]\nnets = [\n  "SM", "SM_N", "HM", "HM_N", "M", "M_N", "MB", "MB_N", "YS", "YS_N", "FS", "ZS", "ZS_N",\n]\ndevices = [')
for side in (0, 1):
    for n, m, d, g, s, w, l in dev:
        if side: n, d, g, s = n + "N", S(d), S(g), S(s)
        b = "VNB" if m == "nfet" else "VPB"
        L.append(f'  {{ name = "{n}",{" "*(6-len(n))}model = "{m}_01v8", d = "{d}",{" "*(5-len(d))}g = "{g}",{" "*(5-len(g))}s = "{s}",{" "*(5-len(s))}b = "{b}", w = {w:.2f}, l = {l:.2f} }},')
L.append(']\n')
L.append('held = [\n  { net = "SM",   high_while = "!D",   phase = "cycle" },\n  { net = "SM_N", high_while = "!D_N", phase = "cycle" },\n  { net = "YS",   high_while = "!Q",   phase = "high" },\n  { net = "YS_N", high_while = "!Q_N", phase = "high" },\n]\n')
L.append('[layout]\nswap = [\n' + ",\n".join("  " + ", ".join(f'["{a}", "{b}"]' for a, b in chunk) for chunk in [pairs[i:i+6] for i in range(0, len(pairs), 6)] + [[(d[0], d[0]+"N") for d in dev][i:i+6] for i in range(0, len(dev), 6)]) + ",\n]\n")
# ---------------------------------------------------------------- strips (left half, mirrored)
strips = [
 ("n", ["SM@0.30", "MIM@0.69", "VGND@0.92"]),
 ("n", ["VGND@3.46", "MOM@3.69", "MB@4.03"]),
 ("p", ["SM@0.30", "PRM@1.13", "HM@1.35"]),
 ("p", ["VPWR@1.87", "PKM@2.14", "M@2.41", "PDM@2.64", "HM@2.88", "PFM@3.12", "VPWR@3.36", "POM@3.69", "MB@4.03"]),
 ("n", ["VGND@4.55", "MFS@4.77", "FS@4.99", "MDS@5.25", "YS@5.59", "MHS@5.98", "FS@6.21"]),
 ("p", ["VPWR@4.55", "PPS@4.77", "YS@5.59", "PKS@5.98", "VPWR@6.37"]),
 ("n", ["ZS@6.89", "MZS@7.12", "VGND@7.35", "MOS@7.58", "Q@7.81"]),
 ("p", ["ZS@6.89", "PZS@7.12", "VPWR@7.35", "POS@7.58", "Q@7.81", "POS2@8.04", "VPWR@8.27"]),
 ("n", ["VGND@8.34", "MRM@8.555", "M@8.77", "MRX@8.985", "VGND@9.2"]),
]
L.append("strips = [")
for k, it in strips:
    L.append(f'  {{ type = "{k}", mirror = true, items = [{", ".join(chr(34)+i+chr(34) for i in it)}] }},')
L.append("]\n")
# ---------------------------------------------------------------- poly contacts
pcm = [("D",0.69),("MB",1.64),("SM",2.64),("CLK",3.12),("M",3.69),("CLK",4.77),("M",5.25),("ZS",5.98),("YS",7.35)]
pcc = [("ZS",8.555,1.115),("ZS",9.415,1.115),("ZS_N",9.415,1.90)]
L.append("pc = [")
for n, x in pcm: L.append(f'  {{ net = "{n}", at = [{f(x)}, 1.115]{M} }},')
for n, x, y in pcc: L.append(f'  {{ net = "{n}", at = [{f(x)}, {f(y)}] }},')
L.append("]\n")
# ---------------------------------------------------------------- poly
polym = [
 ("D", [(0.69,0.90),(0.69,1.115)], 0.18),
 ("MB", [(1.13,1.55),(1.13,1.115),(2.14,1.115)], 0.15),
 ("MB", [(2.14,1.115),(2.14,1.40)], 0.25),
 ("SM", [(2.64,1.115),(2.64,1.40)], 0.18),
 ("CLK", [(3.12,1.115),(3.12,1.40)], 0.15),
 ("M", [(3.69,0.90),(3.69,1.40)], 0.18),
 ("CLK", [(4.77,0.90),(4.77,1.40)], 0.15),
 ("M", [(5.25,0.90),(5.25,1.115)], 0.18),
 ("ZS", [(5.98,0.90),(5.98,1.115)], 0.18),
 ("YS", [(7.12,0.90),(7.12,1.40)], 0.18),
 ("YS", [(7.58,0.90),(7.58,1.40)], 0.18),
 ("YS", [(8.04,1.115),(8.04,1.40)], 0.18),
 ("YS", [(7.12,1.115),(8.04,1.115)], 0.15),
]
polyc = [
 ("ZS", [(8.555,0.90),(8.555,1.115)], 0.15),
 ("ZS", [(9.415,0.90),(9.415,1.115)], 0.15),
 ("ZS_N", [(8.985,0.90),(8.985,1.90),(9.845,1.90),(9.845,0.90)], 0.15),
]
L.append("poly = [")
for n, p, w in polym: L.append(f'  {{ net = "{n}", path = {path(p)}, width = {f(w)}{M} }},')
for n, p, w in polyc: L.append(f'  {{ net = "{n}", path = {path(p)}, width = {f(w)} }},')
L.append("]\n")
# ---------------------------------------------------------------- li1
lim = [
 ("SM", [(0.30,0.54),(0.30,1.745)]), ("MB", [(4.03,0.54),(4.03,1.745)]),
 ("VGND", [(0.92,0.54),(0.92,0.0)]), ("VGND", [(3.46,0.54),(3.46,0.0)]),
 ("VPWR", [(1.87,1.745),(1.87,2.38)]), ("VPWR", [(3.36,1.745),(3.36,2.38)]),
 ("SM", [(2.64,1.115),(2.64,0.51)]), ("CLK", [(3.12,1.115),(3.12,0.51)]),
 ("M", [(2.41,1.745),(2.41,1.54)]), ("HM", [(1.35,1.745),(1.35,1.87)]), ("HM", [(2.88,1.745),(2.88,1.87)]),
 ("M", [(3.69,1.115),(3.69,1.25)]),
 ("VGND", [(4.55,0.54),(4.55,0.0)]), ("VPWR", [(4.55,1.745),(4.55,2.38)]),
 ("M", [(5.25,1.115),(5.25,1.60)]),
 ("YS", [(5.59,0.54),(5.59,1.745)]), ("VPWR", [(6.37,1.745),(6.37,2.38)]),
 ("ZS", [(6.89,0.54),(6.89,1.87)]), ("ZS", [(5.98,1.115),(6.89,1.115)]),
 ("VGND", [(7.35,0.54),(7.35,0.0)]), ("VPWR", [(7.35,1.745),(7.35,2.38)]),
 ("Q", [(7.81,0.54),(7.81,1.745)]), ("Q", [(7.81,1.19),(8.05,1.19)]), ("VPWR", [(8.27,1.745),(8.27,2.38)]),
 ("VGND", [(8.34,0.54),(8.34,0.0)]), ("VGND", [(9.2,0.54),(9.2,0.0)]),
]
lic = [("ZS", [(8.555,1.115),(9.415,1.115)]), ("ZS", [(8.45,1.19),(8.555,1.19)])]
L.append("li = [")
for n, p in lim: L.append(f'  {{ net = "{n}", path = {path(p)}{M} }},')
for e in lic:
    w = f", width = {f(e[2])}" if len(e) > 2 else ""
    L.append(f'  {{ net = "{e[0]}", path = {path(e[1])}{w} }},')
L.append("]\n")
# ---------------------------------------------------------------- mcon
mconm = [("SM",0.30,0.51),("SM",2.64,0.51),("MB",1.64,1.19),("MB",4.03,0.85),("M",2.41,1.54),("M",3.69,1.25),
         ("HM",1.35,1.87),("HM",2.88,1.87),("CLK",3.12,0.51),("CLK",4.77,1.19),("FS",4.99,0.51),("FS",6.21,0.51),
         ("M",5.25,1.60),("YS",5.59,1.19),("YS",7.35,1.19),("ZS",6.89,1.87),("M",8.77,0.51)]
mconc = [("ZS",8.45,1.19),("ZS_N",9.415,1.87)]
L.append("mcon = [")
for n, x, y in mconm: L.append(f'  {{ net = "{n}", at = [{f(x)}, {f(y)}]{M} }},')
for n, x, y in mconc: L.append(f'  {{ net = "{n}", at = [{f(x)}, {f(y)}] }},')
L.append("]\n")
# ---------------------------------------------------------------- met1
m1m = [("SM", [(0.30,0.51),(2.64,0.51)]), ("MB", [(1.64,1.19),(1.64,0.85),(4.03,0.85)]),
       ("M", [(2.41,1.54),(2.41,1.53),(3.69,1.53),(3.69,1.25)]), ("HM", [(1.35,1.87),(2.88,1.87)]),
       ("CLK", [(3.12,0.51),(4.40,0.51),(4.40,0.85)]), ("CLK", [(4.77,1.19),(4.77,0.85)]),
       ("FS", [(4.99,0.51),(7.90,0.51)]), ("M", [(3.69,1.53),(5.25,1.53),(5.25,1.60)]), ("M", [(5.25,1.53),(8.95,1.53),(8.95,1.40)]),
       ("YS", [(5.59,1.19),(7.35,1.19)]), ("ZS", [(6.89,1.87),(8.45,1.87)]), ("M", [(8.77,0.51),(8.95,0.51)])]
m1c = [("CLK", [(4.40,0.85),(14.00,0.85)]), ("ZS", [(8.45,1.19),(8.555,1.19)]), ("ZS_N", [(9.415,1.87),(9.95,1.87)])]
L.append("m1 = [")
for n, p in m1m: L.append(f'  {{ net = "{n}", path = {path(p)}{M} }},')
for n, p in m1c: L.append(f'  {{ net = "{n}", path = {path(p)} }},')
L.append("]\n")
# ---------------------------------------------------------------- via1 and met2
viam = [("FS",7.90,0.51,"h"),("M",8.95,1.40,"h"),("M",8.95,0.51,"h")]
viac = [("ZS",8.45,1.87,"h"),("ZS",8.45,1.19,"h")]
L.append("via = [")
for n, x, y, o in viam: L.append(f'  {{ net = "{n}", at = [{f(x)}, {f(y)}], orient = "{o}"{M} }},')
for n, x, y, o in viac: L.append(f'  {{ net = "{n}", at = [{f(x)}, {f(y)}], orient = "{o}" }},')
L.append("]\n")
m2m = [("M", [(8.95,0.51),(8.95,1.40)])]
m2c = [("FS", [(7.90,0.51),(7.90,2.21),(10.50,2.21),(10.50,0.51)]), ("ZS", [(8.45,1.87),(8.45,1.19)])]
L.append("m2 = [")
for n, p in m2m: L.append(f'  {{ net = "{n}", path = {path(p)}{M} }},')
for n, p in m2c: L.append(f'  {{ net = "{n}", path = {path(p)} }},')
L.append("]\n")
rects = [("m1","M",[3.545,1.135,3.835,1.61]), ("poly","ZS",[5.73,1.20,6.23,1.37]), ("poly","YS",[7.03,0.95,7.67,1.31])]
L.append("rects = [")
for ly, n, b in rects: L.append(f'  {{ layer = "{ly}", net = "{n}", box = [{", ".join(f(v) for v in b)}]{M} }},')
L.append("]\n")
L.append('pins = [\n  { net = "D",   at = [0.69, 1.19], mirror = true },\n  { net = "Q",   at = [8.05, 1.19], mirror = true },\n  { net = "CLK", at = [3.12, 0.85] },\n]')
os.makedirs("runs/cells", exist_ok=True)
open("runs/cells/lu_rzdff_1.toml", "w").write("\n".join(L) + "\n")
