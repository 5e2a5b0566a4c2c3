# Scratch: runs another study script (minev.py, sweep2.py, checks.py, longhigh.py, nrz.py) on the ffnew7
# circuit given as FF7-JSON, with FS (sharedfs) or HM (sharedhm) joined between the sides.
# python3 w.py FF7-JSON SCRIPT [sharedfs] [sharedhm]
import ff, sys, os
if "sharedfs" in sys.argv: ff.SW.pop("FS"); ff.SW.pop("FS_N"); sys.argv.remove("sharedfs")
if "sharedhm" in sys.argv: ff.SW.pop("HM"); ff.SW.pop("HM_N"); sys.argv.remove("sharedhm")
os.environ["FF7"] = sys.argv[1]
script = sys.argv[2]
sys.argv = [script, '{"final":7}']
exec(open(script).read())
