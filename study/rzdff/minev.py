import ff, json, sys
from concurrent.futures import ProcessPoolExecutor
p=json.loads(sys.argv[1])
jobs=[(c,h) for c in ("ss","tt","ff") for h in (0.3,0.35,0.4,0.45,0.5)]+[(c,-l) for c in ("ss","tt","ff") for l in (0.25,0.3,0.35,0.4)]
def job(a):
    c,h=a
    if h>0: r=ff.run(p,c,tag=f"mv{c}{h}",bits=(0,0,0,1,0,1,1,1,0),high=h,d_rise=0.0,d_fall=0.0)
    else: r=ff.run(p,c,tag=f"mp{c}{h}",bits=(0,0,0,1,0,1,1,1,0),low=-h,d_rise=0.0,d_fall=0.0)
    return c,h,r['wrong']
res={}
with ProcessPoolExecutor(7) as ex:
    for c,h,w in ex.map(job,jobs): res.setdefault(c,[]).append((h,w))
for c in res: print(c, "evaluate", [h for h,w in res[c] if h>0 and w==0][:1], "precharge", [-h for h,w in res[c] if h<0 and w==0][:1], res[c])
