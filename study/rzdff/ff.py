#!/usr/bin/env python3
"""Scratch exploration of a redrawn flip-flop: schematic transient, judged per cycle."""
import subprocess, sys, os, re, itertools, json
CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "ff": (1.95, 100)}
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

def devices(p):
    if p.get('final'):
        import importlib, ffnew, ffnew2, ffnew3, ffnew4, ffnew5, ffnew6, ffnew7; importlib.reload(ffnew7); return {1: ffnew, 2: ffnew2, 3: ffnew3, 4: ffnew4, 5: ffnew5, 6: ffnew6, 7: ffnew7}[p['final']].DEVICES
    # name, model, d, g, s, w, l ; true side, mirrored by the caller
    return [
      ("MIM", "n", "SM", "D", "VGND" if p.get("nomem") else "EM", .55, .18),
      ("MEM", "n", "EM", "MB", "VGND", .55, .18) if not p.get("nomem") else ("PRC", "p", "RM", "CLK", "VPWR", .55, .15) if p.get("orderA") else ("PRC", "p", "SM", "CLK", "RM", .55, .15),
      ("PHM", "p", "SM", "SM_N", "VPWR", .55, p.get("lphm", .5)),
      ("PRM", "p", "SM", "MB", "VPWR", .55, p.get("lprm", .18)) if not p.get("nomem") else ("PRM", "p", "SM", "MB", "RM", .55, p.get("lprm", .18)) if p.get("orderA") else ("PRM", "p", "RM", "MB", "VPWR", .55, p.get("lprm", .18)),
      ("PDM", "p", "M", "SM", "HM", .61, .18),
      ("MRM", "n", "M", "ZS", "VGND", .55, .18),
      ("MRX", "n", "M", "ZS_N", "VGND", .55, .18),
      ("MOM", "n", "MB", "M", "VGND", .55, .18),
      ("POM", "p", "MB", "M", "VPWR", .61, .18),
      ("PKM", "p", "M", "MB", "VPWR", .55, p.get("lpkm", .5)) if not p.get("nopkm") else ("POM", "p", "MB", "M", "VPWR", .61, .18),
      ("PPS", "p", "YS", "CLK", "VPWR", .61, .15),
      ("MDS", "n", "YS", "M", "FS", .55, .18),
      ("MZS", "n", "ZS", "YS", "VGND", .55, p.get("lmzs", .18)),
      ("PZS", "p", "ZS", "YS", "VPWR", .61, .18),
      ("MHS", "n", "YS", "ZS", "FS", .55, p.get("lmhs", .5)),
      ("PKS", "p", "YS", "ZS", "VPWR", .55, p.get("lpks", .5)),
      ("MOS", "n", "Q", "YS", "VGND", .55, .18),
      ("POS", "p", "Q", "YS", "VPWR", .61, .18),
      ("POS2", "p", "Q", "YS", "VPWR", .61, .18) if not p.get("nopos2") else ("POS", "p", "Q", "YS", "VPWR", .61, .18),
    ]

SHARED = [
      ("PFM", "p", "HM", "CLK", "VPWR", .61, .15),
      ("MFS", "n", "FS", "CLK", "VGND", .55, .15),
]
SPLIT = [
      ("PFM1", "p", "HM", "CLK", "VPWR", .61, .15),
      ("PFM2", "p", "HM", "CLK", "VPWR", .61, .15),
      ("MFS1", "n", "FS", "CLK", "VGND", .55, .15),
      ("MFS2", "n", "FS", "CLK", "VGND", .55, .15),
]

PAIRS = {"D": "D_N", "SM": "SM_N", "EM": "EM_N", "RM": "RM_N", "HM": "HM_N", "FS": "FS_N", "MB": "MB_N", "M": "M_N", "YS": "YS_N", "EM": "EM_N", "RM": "RM_N", "HM": "HM_N", "FS": "FS_N", "ZS": "ZS_N", "Q": "Q_N"}
SW = {**PAIRS, **{v: k for k, v in PAIRS.items()}}

def subckt(p):
    lines = [".subckt ff CLK D D_N Q Q_N VPWR VGND VPB VNB"]
    for side in (0, 1):
        seen = set()
        for (n, t, d, g, s, w, l) in devices(p):
            if n in seen: continue
            seen.add(n)
            if side:
                n, d, g, s = n + "N", SW.get(d, d), SW.get(g, g), SW.get(s, s)
            model = "sky130_fd_pr__nfet_01v8" if t == "n" else "sky130_fd_pr__pfet_01v8"
            b = "VNB" if t == "n" else "VPB"
            a = 0.29 * w; pr = 2 * (0.29 + w)
            lines.append(f"X{n} {d} {g} {s} {b} {model} w={w} l={l} ad={a:.4f} as={a:.4f} pd={pr:.4f} ps={pr:.4f}")
    for (n, t, d, g, s_, w, l) in (__import__({1:"ffnew",2:"ffnew2",3:"ffnew3",4:"ffnew4",5:"ffnew5",6:"ffnew6",7:"ffnew7"}[p["final"]]).SHARED if p.get('final') else SPLIT if p.get("split") else SHARED):
        model = "sky130_fd_pr__nfet_01v8" if t == "n" else "sky130_fd_pr__pfet_01v8"
        b = "VNB" if t == "n" else "VPB"
        a = 0.29 * w; pr = 2 * (0.29 + w)
        lines.append(f"X{n} {d} {g} {s_} {b} {model} w={w} l={l} ad={a:.4f} as={a:.4f} pd={pr:.4f} ps={pr:.4f}")
    lines.append(".ends")
    return "\n".join(lines)

def pwl(changes, v):
    pts = ["0 0"]
    for (t, lvl, ramp) in changes:
        pts.append(f"{t:.4f}n {pts[-1].split()[1]}")
        pts.append(f"{t+ramp:.4f}n {v if lvl else 0}")
    return "PWL(" + " ".join(pts) + ")"

def deck(p, corner, slew, load, bits, step=0.01, skew_d=0.0, high=2.0, low=2.0, d_rise=0.15, d_fall=0.07, swap=None):
    vdd, temp = CORNERS[corner]
    ramp = slew / 0.6
    per, first = high + low, 1.0
    n = len(bits) + 2
    clk = []
    for k in range(n):
        t = first + k * per
        clk.append((t - ramp / 2, 1, ramp)); clk.append((t + high - ramp / 2, 0, ramp))
    d, dn = [], []
    for k, b in enumerate(bits):
        t = first + k * per
        rail = d if b == 1 else dn
        if b is None: continue
        if swap is not None and k == swap[0]:
            d.append((t + d_rise, 1, 0.05)); d.append((t + swap[1], 0, 0.05)); dn.append((t + swap[1], 1, 0.05)); dn.append((t + high + d_fall, 0, 0.05)); continue
        rail.append((t + d_rise + skew_d, 1, 0.05)); rail.append((t + high + d_fall + skew_d, 0, 0.05))
    stop = first + n * per
    t = f"* ff\n.lib {LIB} {corner}\n.temp {temp}\n.option klu\n{subckt(p)}\n"
    t += f"X1 CLK D D_N Q Q_N VPWR 0 VPWR 0 ff\nVPWR VPWR 0 {vdd}\n"
    t += f"VCLK CLK 0 {pwl(clk, vdd)}\nVD D 0 {pwl(d, vdd)}\nVDN D_N 0 {pwl(dn, vdd)}\n"
    t += f"CQ Q 0 {load}f\nCQN Q_N 0 {load}f\n"
    if p.get("ic", 1):
        t += f".ic v(x1.m)=0 v(x1.m_n)=0 v(x1.mb)={vdd} v(x1.mb_n)={vdd} v(x1.sm)={vdd} v(x1.sm_n)={vdd}\n"
    t += ".control\nset wr_singlescale\n"
    t += f"tran {step}n {stop}n 0 {step}n\n"
    t += "wrdata wave.txt v(clk) v(q) v(q_n) i(vpwr) v(x1.m) v(x1.m_n) v(x1.ys) v(x1.ys_n) v(x1.sm) v(x1.sm_n) v(x1.zs) v(x1.mb)\nquit\n.endc\n.end\n"
    return t, vdd, n

def run(p, corner="tt", slew=0.04, load=5, bits=(1,0,0,1,1,0,1,0), step=0.01, tag="r", skew_d=0.0, high=2.0, low=2.0, d_rise=0.15, d_fall=0.07, swap=None):
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "runs", f"run_{tag}")
    os.makedirs(folder, exist_ok=True)
    open(folder + "/.spiceinit", "w").write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text, vdd, n = deck(p, corner, slew, load, list(bits), step, skew_d, high, low, d_rise, d_fall, swap)
    open(folder + "/d.sp", "w").write(text)
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True)
    rows = [list(map(float, l.split())) for l in open(folder + "/wave.txt") if l.strip() and not l.startswith(" t")]
    cols = ["t", "clk", "q", "qn", "i", "m", "mn", "ys", "ysn", "sm", "smn", "zs", "mb"]
    import bisect
    T = [r[0] * 1e9 for r in rows]
    def at(c, t):
        i = bisect.bisect_left(T, t); i = min(i, len(T) - 1); return rows[i][cols.index(c)]
    def rng(c, a, b):
        i, j = bisect.bisect_left(T, a), bisect.bisect_left(T, b)
        vals = [rows[k][cols.index(c)] for k in range(i, max(j, i + 1))]
        return min(vals), max(vals)
    wrong = 0; tcq = 0; charges = []; worst_low = 0
    for k, b in enumerate(bits):
        c = k + 1  # shown in cycle k+1
        per = high + low
        t0 = 1.0 + c * per
        ramp = slew / 0.6
        hi, lo = ("q", "qn") if b == 1 else ("qn", "q")
        end = t0 + high - ramp / 2
        ok = at(hi, end) > 0.9 * vdd and rng(lo, t0 - ramp / 2, t0 + high + ramp / 2)[1] < 0.1 * vdd and at("q", t0 + per - ramp / 2) < 0.1 * vdd and at("qn", t0 + per - ramp / 2) < 0.1 * vdd
        worst_low = max(worst_low, rng(lo, t0 - ramp / 2, t0 + high + ramp / 2)[1] / vdd)
        if not ok: wrong += 1
        # clk to q
        for i in range(bisect.bisect_left(T, t0), len(T)):
            if rows[i][cols.index(hi)] > vdd / 2:
                tcq = max(tcq, (T[i] - t0) * 1000); break
        # charge per cycle
        i0, i1 = bisect.bisect_left(T, t0), bisect.bisect_left(T, t0 + per)
        q = 0
        for i in range(i0, i1):
            q += -rows[i][4] * (T[i + 1] - T[i]) * 1e-9
        charges.append(q * 1e15)
    ch = charges[1:-1] if len(charges) > 3 else charges
    spread = 100 * (max(ch) - min(ch)) / (sum(ch) / len(ch))
    return dict(charges=[round(c,2) for c in charges], wrong=wrong, tcq=round(tcq, 1), charge=round(sum(ch) / len(ch), 2), spread=round(spread, 3), low=round(100*worst_low, 2))

if __name__ == "__main__":
    p = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}
    for corner in ("tt", "ss", "ff"):
        print(corner, run(p, corner, tag=corner))
