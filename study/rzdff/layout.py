# drafting aid: writes the [layout] section of the redrawn lu_rzdff_1
C = 9.2
def f(x): return f"{x:.3f}".rstrip('0').rstrip('.')
strips = []
def strip(kind, items, mirror=True):
    strips.append((kind, items, mirror))
# n strips (left half)
strip("n", [("MB:0.69",0.26),("MOM",0.60),("VGND",0.83),("MIM",1.575),("SM",1.915)])
strip("n", [("YS",3.075),("MDS",3.415),("FS",3.655),("MFS",3.995),("VGND",4.335),("MOS",4.575),("Q",4.915)])
strip("n", [("YS",5.435),("MHS",5.775),("FS",6.115)])
strip("n", [("VGND",6.795),("MZS",7.035),("ZS",7.375)])
strip("n", [("VGND",7.895),("MRM",8.135),("M",8.475),("MRX",8.815),("VGND",9.2),("MRXN",9.585),("M_N",9.925),("MRMN",10.265),("VGND",10.505)], mirror=False)
# p strips (left half)
strip("p", [("MB",0.26),("POM",0.60),("VPWR",0.83),("PKM",1.095),("M",1.36)])
strip("p", [("SM",1.915),("PRM",2.255),("HM:1.62",2.495),("PDM",2.735),("M",2.975)])
strip("p", [("HM:1.62",3.755),("PFM",3.995),("VPWR",4.335),("POS",4.575),("Q",4.915),("POS2",5.155),("VPWR",5.395),
            ("PKS",5.775),("YS",6.115),("PPS",6.455),("VPWR",6.695),("PZS",7.035),("ZS:1.62",7.375)])
L = {"MOM":.18,"POM":.18,"PKM":.25,"MIM":.18,"PRM":.18,"PDM":.18,"MDS":.18,"MFS":.15,"PFM":.15,"MOS":.18,"POS":.18,
     "POS2":.18,"MHS":.18,"PKS":.30,"PPS":.15,"MZS":.18,"PZS":.18,"MRM":.18,"MRX":.18}
pads = []   # (net, x, n gate L or None, p gate L or None)
pads += [("M",0.60,.18,.18),("MB",1.095,None,.25),("D",1.575,.18,None),("MB",2.255,None,.18),("SM",2.735,None,.18),
         ("M",3.415,.18,None),("CLK",3.995,.15,.15),("YS",4.575,.18,.18),("ZS",5.775,.18,.30),("CLK",6.455,None,.15),
         ("YS",7.035,.18,.18),("ZS",8.135,.18,None),("ZS_N",8.815,.18,None)]
pc, poly, li, mcon, m1, pins = [], [], [], [], [], []
for net, x, ln, lp in pads:
    mirror = True
    pc.append((net, x, 1.115, mirror))
    if ln: poly.append((net, [(x,0.90),(x,1.115)], ln, mirror))
    if lp: poly.append((net, [(x,1.115),(x,1.40)], lp, mirror))
poly.append(("YS", [(5.155,1.40),(5.155,1.29),(4.575,1.29)], 0.15, True))
NY, PY = 0.54, 1.745
# rails
for x in (0.83, 4.335, 6.795, 7.895):
    li.append(("VGND", [(x,NY),(x,0.0)], True))
for x in (0.83, 4.335, 5.395, 6.695):
    li.append(("VPWR", [(x,PY),(x,2.38)], True))
li.append(("VGND", [(C,NY),(C,0.0)], False))
# through-li and contact extensions
for net, x, y0, y1 in (("MB",0.26,0.69,PY),("SM",1.915,NY,PY),("Q",4.915,NY,PY),("ZS",7.375,NY,1.955)):
    li.append((net, [(x,y0),(x,y1)], True))
li.append(("M", [(8.475,NY),(8.475,1.625)], True))
for x in (1.36, 2.975):
    li.append(("M", [(x,PY),(x,1.455)], True))
for x in (2.495, 3.755):
    li.append(("HM", [(x,1.62),(x,1.955)], True))
for x in (3.075, 5.435):
    li.append(("YS", [(x,NY),(x,1.275)], True))
li.append(("YS", [(6.115,PY),(6.115,1.105)], True))
# FS feet that keep its mcons clear of CLK's
li.append(("FS", [(3.655,0.51),(3.48,0.51)], True))
li.append(("FS", [(6.115,0.51),(5.94,0.51)], True))
# pad stubs
li.append(("D",   [(1.575,1.115),(1.575,0.425)], True))
li.append(("MB",  [(2.255,1.115),(2.255,0.415)], True))
li.append(("SM",  [(2.735,1.115),(2.735,0.765)], True))
li.append(("M",   [(3.415,1.115),(3.415,1.625)], True))
li.append(("CLK", [(3.995,1.115),(3.995,0.765)], True))
li.append(("CLK", [(6.455,1.115),(6.455,0.765)], True))
li.append(("ZS",  [(5.775,1.115),(5.775,1.955)], True))
li.append(("ZS",  [(8.135,1.115),(8.135,1.955)], True))
li.append(("ZS_N",[(8.815,1.115),(8.815,1.87),(9.00,1.87)], False))
li.append(("ZS",  [(9.585,1.115),(9.585,1.54),(9.40,1.54)], False) if False else None)
li = [w for w in li if w]
# mcons (h unless noted)
for net, x, y in (("MB",0.26,0.50),("MB",2.255,0.50),("MB",1.095,1.19),("M",0.60,1.19),("SM",1.915,0.85),("SM",2.735,0.85),
                  ("M",1.36,1.54),("M",2.975,1.54),("M",3.415,1.54),("M",8.475,1.54),("HM",2.495,1.87),("HM",3.755,1.87),
                  ("YS",3.075,1.19),("YS",4.575,1.19),("YS",5.435,1.19),("YS",6.115,1.19),("YS",7.035,1.19),
                  ("FS",3.48,0.51),("FS",5.94,0.51),("CLK",3.995,0.85),("CLK",6.455,0.85),
                  ("ZS",5.775,1.87),("ZS",7.375,1.87),("ZS",8.135,1.87),("ZS",8.135,1.19)):
    mcon.append((net, x, y, True))
mcon.append(("ZS", 9.585, 1.19, False))
mcon.append(("ZS_N", 9.00, 1.87, False))
# met1
m1.append(("MB", [(0.26,0.50),(2.255,0.50)], True))
m1.append(("MB", [(1.095,0.50),(1.095,1.19)], True))
m1.append(("M",  [(0.60,1.19),(0.60,1.54),(8.475,1.54)], True))
m1.append(("SM", [(1.915,0.85),(2.735,0.85)], True))
m1.append(("HM", [(2.495,1.87),(3.755,1.87)], True))
m1.append(("YS", [(3.075,1.19),(7.035,1.19)], True))
m1.append(("FS", [(3.48,0.51),(5.94,0.51)], True))
m1.append(("CLK",[(3.995,0.85),(C,0.85)], True))
m1.append(("ZS", [(5.775,1.87),(8.135,1.87)], True))
m1.append(("ZS", [(8.135,1.19),(9.585,1.19)], False))
m1.append(("ZS_N",[(9.00,1.87),(2*C-8.135,1.87)], False))
pins = [("D",1.575,1.115,True),("Q",4.915,1.19,True),("CLK",3.995,1.115,False)]
swap = [["D","D_N"],["SM","SM_N"],["HM","HM_N"],["M","M_N"],["MB","MB_N"],["YS","YS_N"],["FS","FS_N"],["ZS","ZS_N"],["Q","Q_N"]]
devs = ["MIM","PRM","PFM","PDM","PKM","MRM","MRX","MOM","POM","PPS","MDS","MFS","MHS","PKS","MZS","PZS","MOS","POS","POS2"]
swap += [[d, d+"N"] for d in devs]
out = []
out.append("[layout]")
out.append("swap = [\n" + ",\n".join("  " + ", ".join(f'["{a}", "{b}"]' for a,b in swap[i:i+6]) for i in range(0,len(swap),6)) + ",\n]\n")
out.append("strips = [")
for kind, items, mirror in strips:
    it = ", ".join((f'"{n.split(":")[0]}@{f(x)}:{n.split(":")[1]}"' if ":" in n else f'"{n}@{f(x)}"') for n,x in items)
    out.append(f'  {{ type = "{kind}", {"mirror = true, " if mirror else ""}items = [{it}] }},')
out.append("]\n")
out.append("pc = [")
for net,x,y,mirror in pc:
    out.append(f'  {{ net = "{net}", at = [{f(x)}, {f(y)}]{", mirror = true" if mirror else ""} }},')
out.append("]\n")
def path(p): return "[" + ", ".join(f"[{f(a)}, {f(b)}]" for a,b in p) + "]"
out.append("poly = [")
for net,p,w,mirror in poly:
    out.append(f'  {{ net = "{net}", path = {path(p)}, width = {f(w)}{", mirror = true" if mirror else ""} }},')
out.append("]\n")
out.append("li = [")
for net,p,mirror in li:
    out.append(f'  {{ net = "{net}", path = {path(p)}{", mirror = true" if mirror else ""} }},')
out.append("]\n")
out.append("mcon = [")
for net,x,y,mirror in mcon:
    out.append(f'  {{ net = "{net}", at = [{f(x)}, {f(y)}]{", mirror = true" if mirror else ""} }},')
out.append("]\n")
out.append("m1 = [")
for net,p,mirror in m1:
    out.append(f'  {{ net = "{net}", path = {path(p)}{", mirror = true" if mirror else ""} }},')
out.append("]\n")
out.append("pins = [")
for net,x,y,mirror in pins:
    out.append(f'  {{ net = "{net}", at = [{f(x)}, {f(y)}]{", mirror = true" if mirror else ""} }},')
out.append("]")
print("\n".join(out))
