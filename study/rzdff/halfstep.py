# Scratch: the spread sequence of sp.py at the normal 10 ps step and at half of it, on the ffnew7 circuit
# with the feet joined.  python3 halfstep.py FF7-JSON [STEP-ns ...]
import ff, sys, os
from concurrent.futures import ProcessPoolExecutor
ff.SW.pop("FS"); ff.SW.pop("FS_N")
os.environ["FF7"] = sys.argv[1]
STEPS = [float(s) for s in sys.argv[2:]] or [0.01, 0.005]
def job(a):
    c, step = a
    r = ff.run({"final": 7}, c, tag=f"hs{c}{step}", step=step, bits=(1,0,0,1,1,0,1,0,0,0,1,1,1,0))
    return c, step, r["spread"], r["charge"], r["tcq"], r["wrong"]
with ProcessPoolExecutor(6) as ex:
    for r in ex.map(job, [(c, s) for c in ("tt", "ss", "ff") for s in STEPS]): print(*r)
