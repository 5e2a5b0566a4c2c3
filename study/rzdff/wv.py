# Scratch: prints chosen node voltages and PFM's current over a time window.
# python3 wv.py FF7-JSON corner [sharedfs] BITS SIGNALS T0 T1 DT
import ff, sys, os, subprocess, re
if "sharedfs" in sys.argv: ff.SW.pop("FS"); ff.SW.pop("FS_N"); sys.argv.remove("sharedfs")
if "sharedhm" in sys.argv: ff.SW.pop("HM"); ff.SW.pop("HM_N"); sys.argv.remove("sharedhm")
os.environ["FF7"]=sys.argv[1]; corner=sys.argv[2]; bits=[int(b) for b in sys.argv[3]]
text, vdd, n = ff.deck({"final":7}, corner, 0.04, 5, bits)
# probe PFM current
text = re.sub(r"^(XPFM )(\S+) (\S+) VPWR", r"\1\2 \3 VPP", text, flags=re.M)
text = text.replace(".ends", "VPFM VPWR VPP 0\n.ends")
sig = sys.argv[4].split(",")
text = re.sub(r"wrdata wave.txt .*", "wrdata w2.txt " + " ".join(sig), text)
d="run_wv"; os.makedirs(d, exist_ok=True)
open(d+"/.spiceinit","w").write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
open(d+"/d.sp","w").write(text)
subprocess.run(["ngspice","-b","d.sp"],cwd=d,capture_output=True)
rows=[list(map(float,l.split())) for l in open(d+"/w2.txt") if l.strip()]
t0,t1,dt=float(sys.argv[5]),float(sys.argv[6]),float(sys.argv[7])
nxt=t0; q=0; prev=None
print("t", *sig)
for r in rows:
    t=r[0]*1e9
    if t>=nxt and t<=t1:
        print(f"{t:6.2f}", *[f"{v:7.3f}" for v in r[1:]]); nxt+=dt
