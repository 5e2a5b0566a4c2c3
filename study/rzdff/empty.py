# Scratch: Q and Q_N in each high phase of a sequence with an empty cycle (None), on the
# ffnew7 circuit with the feet joined.  python3 empty.py FF7-JSON corner
import ff, sys, os, bisect
ff.SW.pop("FS"); ff.SW.pop("FS_N")
os.environ["FF7"] = sys.argv[1]
corner = sys.argv[2]
bits = [1, 0, None, 1, None, 0, 1, None, None, 0, 0]
r = ff.run({"final": 7}, corner, tag="empty" + corner, bits=bits)
rows = [list(map(float, l.split())) for l in open(f"runs/run_empty{corner}/wave.txt") if l.strip()]
T = [x[0] * 1e9 for x in rows]
vdd = ff.CORNERS[corner][0]
for k, b in enumerate(bits):
    t0 = 1.0 + (k + 1) * 4.0
    i0, i1 = bisect.bisect_left(T, t0), bisect.bisect_left(T, t0 + 2.0)
    q = max(rows[i][2] for i in range(i0, i1)) / vdd * 100
    qn = max(rows[i][3] for i in range(i0, i1)) / vdd * 100
    m = max(rows[i][5] for i in range(i0, i1)) / vdd * 100
    mn = max(rows[i][6] for i in range(i0, i1)) / vdd * 100
    print(f"cycle {k+1} shows {b}: Q {q:5.1f} %  Q_N {qn:5.1f} %   M max {m:5.1f} %  M_N max {mn:5.1f} %")
