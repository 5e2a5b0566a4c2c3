# Scratch: tim.py with the two feet joined into one node FS (argument 'sharedfs').
import ff, sys
if "sharedfs" in sys.argv[4:]:
    ff.SW.pop("FS"); ff.SW.pop("FS_N")
sys.argv = sys.argv[:4]
exec(open("tim.py").read().replace("import ff, json, sys, os, bisect","import json, os, bisect"))
