# Scratch: probe.py on the ffnew7 circuit, VPWR charge of one cycle split by device, same rail against
# alternating rails.  python3 probe2.py FF7-JSON corner [sharedfs] [sharedhm]
import ff, sys, os
if "sharedfs" in sys.argv: ff.SW.pop("FS"); ff.SW.pop("FS_N")
if "sharedhm" in sys.argv: ff.SW.pop("HM"); ff.SW.pop("HM_N")
os.environ["FF7"]=sys.argv[1]
sys.argv=[sys.argv[0], '{"final":7}', sys.argv[2]]
exec(open("probe.py").read().replace("import ff, subprocess","import subprocess"))
