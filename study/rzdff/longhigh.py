import ff, json, sys
from concurrent.futures import ProcessPoolExecutor
p=json.loads(sys.argv[1])
jobs=[(c,h) for c in ("ff","tt") for h in (100.0, 1000.0, 10000.0)]
def job(a):
    c,h=a
    step = max(0.01, h/2000)
    r=ff.run(p,c,tag=f"lh{c}{h}",bits=(1,0,1,0,1),high=h,step=step)
    return c,h,r['wrong'],r['low']
with ProcessPoolExecutor(6) as ex:
    for c,h,w,l in ex.map(job,jobs): print(c,h,'ns wrong',w,'low',l)
