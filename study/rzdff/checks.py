import ff, sys, json
from concurrent.futures import ProcessPoolExecutor
p = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}
B=(0,0,0,1,0,1,1,1,0)
jobs=[]
for c in ("tt","ss","ff"):
    for low in (0.2,0.25,0.3,0.35,0.4,0.5):
        jobs.append((f"{c} low={low}", dict(corner=c, low=low, bits=B)))
    for high in (0.2,0.25,0.3,0.35,0.4,0.5):
        jobs.append((f"{c} high={high}", dict(corner=c, high=high, bits=B, d_rise=0.0)))
    for s in (-0.1,-0.05,0.05,0.1):
        # receiver clock s late: data rise tcq - s after its rise, fall trz - s after its fall
        jobs.append((f"{c} skew={s}", dict(corner=c, bits=B, d_rise=0.14 - s, d_fall=0.14 - s)))
def job(a):
    name, kw = a
    return name, ff.run(p, tag=name.replace(" ","_").replace("=","_"), **kw)
with ProcessPoolExecutor(7) as ex:
    for name, r in ex.map(job, jobs): print(name, r)
