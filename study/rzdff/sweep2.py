from ff import run
import json, sys
from concurrent.futures import ProcessPoolExecutor
cases=[json.loads(a) for a in sys.argv[1:]] or [{}]
points=[(0.04,5),(0.5,30),(0.5,60),(1.0,30),(1.0,60),(0.04,60),(1.5,10)]
def job(a):
    p, corner, slew, load = a
    return (json.dumps(p), corner, slew, load, run(p, corner, slew=slew, load=load, tag=f"{abs(hash((json.dumps(p),corner,slew,load)))}"))
args=[(p,c,s,l) for p in cases for c in ("tt","ss","ff") for (s,l) in points]
with ProcessPoolExecutor(6) as ex:
    for r in ex.map(job,args): print(*r)
