# Scratch: charge per cycle, its spread and CLK to Q at the three corners, and the shortest high phase
# on a 50 ps grid.  python3 sp.py FF7-JSON [sharedfs] [sharedhm]
import ff, sys, os, json
from concurrent.futures import ProcessPoolExecutor
v = sys.argv[1]; shared = "sharedfs" in sys.argv
if shared: ff.SW.pop("FS"); ff.SW.pop("FS_N")
if "sharedhm" in sys.argv: ff.SW.pop("HM"); ff.SW.pop("HM_N"); shared = "hm"
os.environ["FF7"] = v
def job(a):
    c, kind, h = a
    if kind == "sp": r = ff.run({"final":7}, c, tag=f"sp{c}{shared}", bits=(1,0,0,1,1,0,1,0,0,0,1,1,1,0)); return c, kind, h, (r["spread"], r["charge"], r["tcq"], r["wrong"])
    r = ff.run({"final":7}, c, tag=f"mh{c}{h}{shared}", bits=(0,0,0,1,0,1,1,1,0), high=h, d_rise=0.0, d_fall=0.0); return c, kind, h, r["wrong"]
jobs = [(c, "sp", 0) for c in ("tt","ss","ff")] + [(c, "mh", h) for c in ("tt","ss","ff") for h in (0.25,0.3,0.35,0.4)]
with ProcessPoolExecutor(6) as ex:
    for r in ex.map(job, jobs): print(*r)
