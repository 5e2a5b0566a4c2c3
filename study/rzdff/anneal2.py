import random, math, sys
exec(open('/tmp/pl/anneal.py').read().split("random.seed(")[0])
CENTRE_NETS={"ZS","ZS_N","CLK"}
def layout(cols):
    state={"n":None,"p":None}; slot=-1; out=[]; terms={}
    def add(net,x):
        terms.setdefault(net,[]).append(x)
    for n,p in cols:
        need=slot+1; choice={}
        for row,dev,table in (("n",n,N),("p",p,P)):
            if not dev: continue
            g,a,b=table[dev]; last=state[row]
            if last is None: choice[row]=(a,b); continue
            ls,rn=last
            if rn==a: choice[row]=(a,b)
            elif rn==b: choice[row]=(b,a)
            else: need=max(need,ls+2); choice[row]=(a,b)
        slot=need
        for row,dev,table in (("n",n,N),("p",p,P)):
            if not dev: continue
            g,a,b=table[dev]; left,right=choice[row]
            last=state[row]
            if last is not None and last[1]==left:
                add(left,(last[0]+slot)/2)   # shared contact between
            else:
                if last is not None: add(last[1],last[0]+0.5)  # end contact of previous strip
                add(left,slot-0.5)
            add(g,slot)
            state[row]=(slot,right)
        out.append((slot,n,p,choice))
    for row in ("n","p"):
        if state[row]: add(state[row][1],state[row][0]+0.5)
    width=slot+1
    for net in CENTRE_NETS: add(net,width)
    spans={}
    for net,xs in terms.items():
        if net in ("VGND","VPWR"): continue
        spans[net]=(min(xs),max(xs))
    # density
    dens=0
    for k in range(int(width*2)+1):
        x=k/2
        d=sum(1 for a,b in spans.values() if a< x <b)
        dens=max(dens,d)
    wl=sum(b-a for a,b in spans.values())
    return width,wl,dens,out,spans
def cost(cols):
    w,wl,d,_,_=layout(cols)
    return w*4 + wl*0.5 + max(0,d-4)*6
random.seed(int(sys.argv[1]))
best=None
for restart in range(20):
    cur=random_cols(); cc=cost(cur); T=5.0
    for it in range(30000):
        nxt=mutate(cur); nc=cost(nxt)
        if nc<=cc or random.random()<math.exp((cc-nc)/T): cur,cc=nxt,nc
        T*=0.9997
    if best is None or cc<best[0]: best=(cc,cur)
cc,cur=best
w,wl,d,out,spans=layout(cur)
print("cost",cc,"width",w,"wirelength",wl,"density",d)
for o in out: print(o)
for k,v in sorted(spans.items(), key=lambda t:t[1]): print(k,v)
