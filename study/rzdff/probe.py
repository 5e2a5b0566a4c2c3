import ff, subprocess, os, sys, json, bisect
p=json.loads(sys.argv[1]) if len(sys.argv)>1 else {}
corner=sys.argv[2] if len(sys.argv)>2 else 'tt'
def devs():
    out=[]
    for side in (0,1):
        for (n,t,d,g,s,w,l) in ff.devices(p):
            if side: n,d,g,s=n+"N",ff.SW.get(d,d),ff.SW.get(g,g),ff.SW.get(s,s)
            out.append((n,t,d,g,s,w,l))
    out+= [tuple(x) for x in ff.SHARED]
    return out
def deck(bits):
    text, vdd, n = ff.deck(p, corner, 0.04, 5, bits)
    # rewrite subckt: each device whose d or s is VPWR gets its own source
    lines=text.split("\n"); new=[]; probes=[]
    for ln in lines:
        if ln.startswith("X") and "sky130_fd_pr" in ln:
            f=ln.split(); name=f[0][1:]
            for k in (1,3):
                if f[k]=="VPWR":
                    f[k]=f"VP_{name}"; probes.append(name)
                    new.append(f"V_{name} VPWR VP_{name} 0")
            new.append(" ".join(f))
        else: new.append(ln)
    text="\n".join(new)
    text=text.replace("wrdata wave.txt v(clk)", "wrdata cur.txt " + " ".join(f"i(v_{x})" for x in probes) + "\nwrdata wave.txt v(clk)")
    return text, probes
res={}
for name,bits in (("same",[1,1,1,1,1,1,1,1]),("diff",[1,0,1,0,1,0,1,0])):
    text,probes=deck(bits)
    d=f"run_probe_{name}"; os.makedirs(d,exist_ok=True)
    open(d+"/.spiceinit","w").write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    # subckt vsources need x1 prefix in i(): use i(x1.v_name)? keep top-level by flattening not needed
    import re; text=re.sub(r"i\(v_(\w+)\)", r"v.x1.v_\1#branch", text)
    open(d+"/d.sp","w").write(text)
    r=subprocess.run(["ngspice","-b","d.sp"],cwd=d,capture_output=True,text=True)
    rows=[list(map(float,l.split())) for l in open(d+"/cur.txt") if l.strip()]
    T=[r[0]*1e9 for r in rows]
    # cycle 5: from 1+5*4 to 1+6*4
    i0,i1=bisect.bisect_left(T,21.0),bisect.bisect_left(T,25.0)
    q={}
    for j,pn in enumerate(probes):
        s=0
        for i in range(i0,i1): s+=rows[i][j+1]*(T[i+1]-T[i])*1e-9
        q[pn]=s*1e15
    res[name]=q
for pn in res["same"]:
    a,b=res["same"][pn],res["diff"][pn]
    print(f"{pn:7s} same {a:8.3f} diff {b:8.3f} d {b-a:7.3f}")
print("total", sum(res["same"].values()), sum(res["diff"].values()))
