import ff, json, sys, os
from concurrent.futures import ProcessPoolExecutor
variants=[json.loads(a) for a in sys.argv[1:]]
def job(a):
    v,h=a
    os.environ["FF7"]=json.dumps(v)
    r=ff.run({"final":7},"ss",tag="mh"+str(abs(hash(json.dumps(v))))+str(h),bits=(0,0,0,1,0,1,1,1,0),high=h,d_rise=0.0,d_fall=0.0)
    return json.dumps(v),h,r['wrong']
def spread(v):
    os.environ["FF7"]=json.dumps(v)
    out=[]
    for c in ("tt","ss","ff"):
        r=ff.run({"final":7},c,tag="sp"+str(abs(hash(json.dumps(v))))+c,bits=(1,0,0,1,1,0,1,0,0,0,1,1,1,0)); out.append(r['spread'])
    return json.dumps(v),out
jobs=[(v,h) for v in variants for h in (0.35,0.375,0.4,0.425,0.45)]
with ProcessPoolExecutor(6) as ex:
    res={}
    for v,h,w in ex.map(job,jobs): res.setdefault(v,[]).append((h,w))
    for v,out in ex.map(spread,variants): print(v,"spread",out,"minhigh",[h for h,w in sorted(res[v]) if w==0][:1], sorted(res[v]))
