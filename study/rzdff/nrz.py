# Scratch: the non-return-to-zero swap of tests/nrz.rs on the schematic (D swaps to D_N while CLK = 1).
import ff, sys, os, json
p = json.loads(sys.argv[1])
for t in (0.4, 0.8, 1.2):
    r = ff.run(p, "tt", tag=f"nrz{t}", bits=(1,0,1,1,0,0), swap=(2, t))
    print(t, r["wrong"], r["low"], r["charges"])
