# Layout aid: writes cells/lu_ftest_1.toml, the master and slave of the redrawn flip-flop without
# MRM, MRX and the centre (both halves by mirror), as a fragment cell for DRC, into runs/cells (never the repository's cells/).
# python3 master.py; lutile cell lu_ftest_1 --cells runs/cells -o runs/out
C = 9.2
dev = [("MIM","nfet","SM","D","VGND",.55,.18),("PRM","pfet","SM","MB","HM",.42,.15),("PFM","pfet","HM","CLK","VPWR",.61,.15),
 ("PDM","pfet","M","SM","HM",.61,.18),("PKM","pfet","M","MB","VPWR",.61,.25),("MOM","nfet","MB","M","VGND",.55,.18),("POM","pfet","MB","M","VPWR",.61,.18),
 ("PPS","pfet","YS","CLK","VPWR",.61,.15),("MDS","nfet","YS","M","FS",.55,.18),("MFS","nfet","FS","CLK","VGND",.55,.15),
 ("MHS","nfet","YS","ZS","FS",.55,.18),("PKS","pfet","YS","ZS","VPWR",.61,.50),("MZS","nfet","ZS","YS","VGND",.55,.18),
 ("PZS","pfet","ZS","YS","VPWR",.61,.18),("MOS","nfet","Q","YS","VGND",.55,.18),("POS","pfet","Q","YS","VPWR",.61,.18),
 ("POS2","pfet","Q","YS","VPWR",.61,.18)]
sw = {"D":"D_N","SM":"SM_N","HM":"HM_N","M":"M_N","MB":"MB_N","YS":"YS_N","ZS":"ZS_N","Q":"Q_N"}
sw.update({v:k for k,v in list(sw.items())})
S = lambda n: sw.get(n, n)
L = []
L.append('[cell]\nname = "lu_ftest_1"\nkit = "sky130"\nkind = "dcvs"\nsites = 40\nclock = "CLK"\ninputs = ["CLK", "D", "D_N"]\noutputs = ["Q", "Q_N", "M", "M_N"]\ndescription = "master test"\n')
L.append('[cell.function]\nM = "D"\nM_N = "D_N"\nQ = "D"\nQ_N = "D_N"\n')
L.append('[circuit]\nnets = ["SM","SM_N","HM","HM_N","MB","MB_N","YS","YS_N","FS","ZS","ZS_N"]\ndevices = [')
for n,m,d,g,s,w,l in dev:
    b = "VNB" if m=="nfet" else "VPB"
    L.append(f'  {{ name = "{n}", model = "{m}_01v8", d = "{d}", g = "{g}", s = "{s}", b = "{b}", w = {w}, l = {l} }},')
    L.append(f'  {{ name = "{n}N", model = "{m}_01v8", d = "{S(d)}", g = "{S(g)}", s = "{S(s)}", b = "{b}", w = {w}, l = {l} }},')
L.append(']\n')
L.append('[layout]\nswap = [' + ", ".join(f'["{a}", "{b}"]' for a,b in [("D","D_N"),("SM","SM_N"),("HM","HM_N"),("M","M_N"),("MB","MB_N"),("YS","YS_N"),("ZS","ZS_N"),("Q","Q_N")] + [(d[0], d[0]+"N") for d in dev]) + ']')
strips = [
 ("n", ["SM@0.30", "MIM@0.69", "VGND@0.92"]),
 ("n", ["VGND@3.46", "MOM@3.69", "MB@4.03"]),
 ("p", ["SM@0.30", "PRM@1.13", "HM@1.35"]),
 ("p", ["VPWR@1.87", "PKM@2.14", "M@2.41", "PDM@2.64", "HM@2.88", "PFM@3.12", "VPWR@3.36", "POM@3.69", "MB@4.03"]),
 ("n", ["VGND@4.55", "MFS@4.77", "FS@4.99", "MDS@5.25", "YS@5.59", "MHS@5.98", "FS@6.21"]),
 ("p", ["VPWR@4.55", "PPS@4.77", "YS@5.59", "PKS@5.98", "VPWR@6.37"]),
 ("n", ["ZS@6.89", "MZS@7.12", "VGND@7.35", "MOS@7.58", "Q@7.81"]),
 ("p", ["ZS@6.89", "PZS@7.12", "VPWR@7.35", "POS@7.58", "Q@7.81", "POS2@8.04", "VPWR@8.27"]),
]
L.append("strips = [")
for k, it in strips:
    L.append(f'  {{ type = "{k}", mirror = true, items = [{", ".join(chr(34)+i+chr(34) for i in it)}] }},')
L.append("]")
pc = [("D",0.69),("MB",1.64),("SM",2.64),("CLK",3.12),("M",3.69),("CLK",4.77),("M",5.25),("ZS",5.98),("YS",7.35)]
L.append("pc = [" + ", ".join(f'{{ net = "{n}", at = [{x}, 1.115], mirror = true }}' for n,x in pc) + "]")
poly = [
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
L.append("poly = [")
for n,p,w in poly:
    L.append(f'  {{ net = "{n}", path = [{", ".join(f"[{a}, {b}]" for a,b in p)}], width = {w}, mirror = true }},')
L.append("]")
li = [
 ("SM", [(0.30,0.54),(0.30,1.745)]), ("MB", [(4.03,0.54),(4.03,1.745)]),
 ("VGND", [(0.92,0.54),(0.92,0.0)]), ("VGND", [(3.46,0.54),(3.46,0.0)]),
 ("VPWR", [(1.87,1.745),(1.87,2.38)]), ("VPWR", [(3.36,1.745),(3.36,2.38)]),
 ("SM", [(2.64,1.115),(2.64,0.51)]), ("CLK", [(3.12,1.115),(3.12,0.51)]),
 ("M", [(2.41,1.745),(2.41,1.54)]),
 ("VGND", [(4.55,0.54),(4.55,0.0)]), ("VPWR", [(4.55,1.745),(4.55,2.38)]),
 ("YS", [(5.59,0.54),(5.59,1.745)]), ("VPWR", [(6.37,1.745),(6.37,2.38)]),
 ("ZS", [(6.89,0.54),(6.89,1.87)]), ("ZS", [(5.98,1.115),(6.89,1.115)]),
 ("VGND", [(7.35,0.54),(7.35,0.0)]), ("VPWR", [(7.35,1.745),(7.35,2.38)]),
 ("Q", [(7.81,0.54),(7.81,1.745)]), ("Q", [(7.81,0.51),(8.05,0.51)]), ("VPWR", [(8.27,1.745),(8.27,2.38)]), ("HM", [(1.35,1.745),(1.35,1.87)]), ("M", [(3.69,1.115),(3.69,1.25)]), ("M", [(5.25,1.115),(5.25,1.25)]), ("HM", [(2.88,1.745),(2.88,1.87)]),
]
L.append("li = [")
for n,p in li:
    L.append(f'  {{ net = "{n}", path = [{", ".join(f"[{a}, {b}]" for a,b in p)}], mirror = true }},')
L.append("]")
mcon = [("SM",0.30,0.51),("SM",2.64,0.51),("MB",1.64,1.19),("MB",4.03,0.85),("M",2.41,1.54),("M",3.69,1.25),("HM",1.35,1.87),("HM",2.88,1.87),("CLK",3.12,0.51),("CLK",4.77,1.19),("FS",4.99,0.51),("FS",6.21,0.51),("M",5.25,1.25),("YS",5.59,0.85),("YS",7.35,1.19),("ZS",6.89,1.87)]
L.append("mcon = [" + ", ".join(f'{{ net = "{n}", at = [{x}, {y}], mirror = true }}' for n,x,y in mcon) + "]")
m1 = [("SM", [(0.30,0.51),(2.64,0.51)]), ("MB", [(1.64,1.19),(1.64,0.85),(4.03,0.85)]), ("M", [(2.41,1.54),(3.69,1.54),(3.69,1.25)]),
      ("HM", [(1.35,1.87),(2.88,1.87)]), ("CLK", [(3.12,0.51),(4.40,0.51),(4.40,1.19),(4.77,1.19)]),
      ("FS", [(4.99,0.51),(6.21,0.51)]), ("M", [(3.69,1.54),(5.25,1.54),(5.25,1.25)]), ("YS", [(5.59,0.85),(7.35,0.85),(7.35,1.19)])]
L.append("m1 = [")
for n,p in m1:
    L.append(f'  {{ net = "{n}", path = [{", ".join(f"[{a}, {b}]" for a,b in p)}], mirror = true }},')
L.append("]")
L.append('rects = [{ layer = "m1", net = "M", box = [3.545, 1.135, 3.835, 1.61], mirror = true }, { layer = "m1", net = "M", box = [5.105, 1.135, 5.395, 1.61], mirror = true }, { layer = "poly", net = "ZS", box = [5.73, 1.20, 6.23, 1.37], mirror = true }, { layer = "poly", net = "YS", box = [7.03, 0.95, 7.67, 1.31], mirror = true }]')
L.append('pins = [{ net = "D", at = [0.69, 1.19], mirror = true }, { net = "CLK", at = [3.12, 0.85] }, { net = "M", at = [3.69, 1.19] }, { net = "M_N", at = [14.71, 1.19] }, { net = "Q", at = [8.05, 0.51], mirror = true }]')
import os
os.makedirs("runs/cells", exist_ok=True)
open("runs/cells/lu_ftest_1.toml","w").write("\n".join(L) + "\n")
