"""Devices of one side for ff.py {"final": 7}, with overrides read from the FF7 environment
variable: {"NAME": [w, l]} resizes a device, {"NAME": null} drops it, and "add" appends
devices as (name, type, d, g, s, w, l)."""
import json, os
_p = json.loads(os.environ.get("FF7", "{}"))
BASE = [
  ("MIM", "n", "SM", "D", "VGND", .55, .18),
  ("PRM", "p", "SM", "MB", "HM", .61, .18),
  ("PDM", "p", "M", "SM", "HM", .61, .18),
  ("PFM", "p", "HM", "CLK", "VPWR", .61, .15),
  ("MRM", "n", "M", "ZS", "VGND", .55, .18),
  ("MRX", "n", "M", "ZS_N", "VGND", .55, .18),
  ("MOM", "n", "MB", "M", "VGND", .55, .18),
  ("POM", "p", "MB", "M", "VPWR", .61, .18),
  ("PKM", "p", "M", "MB", "VPWR", .61, .25),
  ("PPS", "p", "YS", "CLK", "VPWR", .61, .15),
  ("MDS", "n", "YS", "M", "FS", .55, .18),
  ("MFS", "n", "FS", "CLK", "VGND", .55, .15),
  ("MZS", "n", "ZS", "YS", "VGND", .55, .18),
  ("PZS", "p", "ZS", "YS", "VPWR", .61, .18),
  ("MHS", "n", "YS", "ZS", "FS", .55, .18),
  ("PKS", "p", "YS", "ZS", "VPWR", .61, .30),
  ("MOS", "n", "Q", "YS", "VGND", .55, .18),
  ("POS", "p", "Q", "YS", "VPWR", .61, .18),
  ("POS2", "p", "Q", "YS", "VPWR", .61, .18),
]
# the keys of the first sizing pass (lpkm, lmzs, lpks) still set those lengths
for key, dev in (("lpkm", "PKM"), ("lmzs", "MZS"), ("lpks", "PKS")):
    if key in _p:
        w = [d for d in BASE if d[0] == dev][0][5]
        _p.setdefault(dev, [w, _p[key]])
DEVICES = []
for d in BASE:
    if d[0] in _p:
        o = _p[d[0]]
        if o is None: continue
        d = d[:5] + (o[0], o[1])
    DEVICES.append(d)
for extra in _p.get("add", []):
    DEVICES.append(tuple(extra))
SHARED = []
