import random, math, sys
N = {"MIM":("D","SM","VGND"), "MRM":("ZS","M","VGND"), "MRX":("ZS_N","M","VGND"), "MOM":("M","MB","VGND"),
 "MDS":("M","YS","FS"), "MFS":("CLK","FS","VGND"), "MZS":("YS","ZS","VGND"), "MHS":("ZS","YS","FS"), "MOS":("YS","Q","VGND")}
P = {"PRM":("MB","SM","HM"), "PDM":("SM","M","HM"), "PFM":("CLK","HM","VPWR"), "POM":("M","MB","VPWR"),
 "PKM":("MB","M","VPWR"), "PPS":("CLK","YS","VPWR"), "PZS":("YS","ZS","VPWR"), "PKS":("ZS","YS","VPWR"),
 "POS":("YS","Q","VPWR"), "POS2":("YS","Q","VPWR")}
def evaluate(cols):
    # cols: list of (n or None, p or None); greedy slot assignment and orientation
    state={"n":None,"p":None}  # (slot, right net)
    slot=-1; breaks=0; out=[]
    for n,p in cols:
        need=slot+1
        choice={}
        for row,dev,table in (("n",n,N),("p",p,P)):
            if not dev: continue
            g,a,b=table[dev]
            last=state[row]
            if last is None:
                choice[row]=(b if True else a, a, b)  # left=a right=b
                continue
            ls,rn=last
            if rn==a: choice[row]=(b,a,b)
            elif rn==b: choice[row]=(a,b,a)
            else:
                need=max(need, ls+2); choice[row]=(b,a,b); breaks+=1
        slot=need
        for row,dev in (("n",n),("p",p)):
            if dev:
                right,left,_=choice[row]
                state[row]=(slot,right)
        out.append((slot,n,p,{r:(c[1],c[0]) for r,c in choice.items()}))
    return slot+1, breaks, out
def random_cols():
    ns=list(N); ps=list(P); random.shuffle(ns); random.shuffle(ps)
    cols=[]
    # random pairing of same gate nets
    usedp=set()
    for n in ns:
        g=N[n][0]
        cands=[p for p in ps if P[p][0]==g and p not in usedp]
        if cands and random.random()<0.8:
            p=random.choice(cands); usedp.add(p); cols.append((n,p))
        else: cols.append((n,None))
    for p in ps:
        if p not in usedp: cols.append((None,p))
    random.shuffle(cols)
    return cols
def mutate(cols):
    c=list(cols)
    r=random.random()
    if r<0.5:
        i,j=random.sample(range(len(c)),2); c[i],c[j]=c[j],c[i]
    elif r<0.75:
        i=random.randrange(len(c)); x=c.pop(i); c.insert(random.randrange(len(c)+1),x)
    else:
        # split or merge a pair
        i=random.randrange(len(c)); n,p=c[i]
        if n and p:
            c[i]=(n,None); c.insert(random.randrange(len(c)+1),(None,p))
        else:
            # try merge with a same-net single of the other row
            if n:
                g=N[n][0]; js=[j for j,(nn,pp) in enumerate(c) if nn is None and pp and P[pp][0]==g]
                if js:
                    j=random.choice(js); pp=c[j][1]; c[i]=(n,pp); c.pop(j)
            elif p:
                g=P[p][0]; js=[j for j,(nn,pp) in enumerate(c) if pp is None and nn and N[nn][0]==g]
                if js:
                    j=random.choice(js); nn=c[j][0]; c[i]=(nn,p); c.pop(j)
    return c
random.seed(int(sys.argv[1]) if len(sys.argv)>1 else 1)
best=None
for restart in range(30):
    cur=random_cols(); cs,_,_=evaluate(cur)
    T=2.0
    for it in range(20000):
        nxt=mutate(cur); ns_,_,_=evaluate(nxt)
        if ns_<=cs or random.random()<math.exp((cs-ns_)/T):
            cur,cs=nxt,ns_
        T*=0.9997
    if best is None or cs<best[0]:
        best=(cs,cur); print(cs, flush=True)
cs,cur=best
slots,breaks,out=evaluate(cur)
print("slots",slots,"breaks",breaks)
for o in out: print(o)
