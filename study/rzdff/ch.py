# Scratch: the charge of every cycle of the spread sequence.  python3 ch.py FF7-JSON corner [sharedfs]
import ff, sys, os
if "sharedfs" in sys.argv: ff.SW.pop("FS"); ff.SW.pop("FS_N")
if "sharedhm" in sys.argv: ff.SW.pop("HM"); ff.SW.pop("HM_N")
os.environ["FF7"] = sys.argv[1]
bits=(1,0,0,1,1,0,1,0,0,0,1,1,1,0)
r = ff.run({"final":7}, sys.argv[2], tag="ch"+sys.argv[2], bits=bits)
print(r["spread"]); print(list(zip(bits, r["charges"])))
