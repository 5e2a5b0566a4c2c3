# Scratch: one schematic run at a corner, printing the times after CLK's rise at which YS, ZS, Q and M cross.
# python3 tim.py FF7-JSON [corner] [high-ns]
import ff, json, sys, os, bisect
os.environ["FF7"]=sys.argv[1] if len(sys.argv)>1 else "{}"
corner=sys.argv[2] if len(sys.argv)>2 else "ss"
high=float(sys.argv[3]) if len(sys.argv)>3 else 2.0
r=ff.run({"final":7},corner,tag="tim"+corner,bits=(1,0,1,1,0),high=high,d_rise=0.0,d_fall=0.0)
rows=[list(map(float,l.split())) for l in open("runs/run_tim"+corner+"/wave.txt") if l.strip() and not l.startswith(" t")]
cols=["t","clk","q","qn","i","m","mn","ys","ysn","sm","smn","zs","mb"]
T=[x[0]*1e9 for x in rows]; vdd={"tt":1.8,"ss":1.6,"ff":1.95}[corner]
def cross(c,t0,lvl,rise):
    i0=bisect.bisect_left(T,t0)
    for i in range(i0,len(T)):
        v=rows[i][cols.index(c)]
        if (rise and v>lvl*vdd) or (not rise and v<lvl*vdd): return round((T[i]-t0)*1000)
t0=1.0+4.0+2.0+high-2.0 if False else None
per=high+2.0
t0=1.0+3*per  # cycle showing bit index 2 (1)
print(r["wrong"],r["tcq"],"YS50",cross("ys",t0,.5,False),"ZS50",cross("zs",t0,.5,True),"Q50",cross("q",t0,.5,True),"Q90",cross("q",t0,.9,True),"M50fall",cross("m",t0,.5,False))
