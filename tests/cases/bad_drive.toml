# bad_drive.toml  a static cell of drive 0
[cell]
name     = "bad_drive"
kit      = "sky130"
kind     = "static"
sites    = 3
inputs   = ["A"]
outputs  = ["Y"]
function = { Y = "!A" }
drive    = 0

[circuit]
devices = [
  { name = "MN", model = "nfet_01v8", d = "Y", g = "A", s = "VGND", b = "VNB", w = 0.55, l = 0.15 },
  { name = "MP", model = "pfet_01v8", d = "Y", g = "A", s = "VPWR", b = "VPB", w = 0.61, l = 0.15 },
]

[layout]
strips = [
  { type = "n", items = ["VGND@0.35", "MN@0.69", "Y@1.03"] },
  { type = "p", items = ["VPWR@0.35", "MP@0.69", "Y@1.03"] },
]
pc   = [{ net = "A", at = [0.69, 1.115] }]
poly = [{ net = "A", path = [[0.69, 0.90], [0.69, 1.35]] }]
li = [
  { net = "VGND", path = [[0.35, 0.54], [0.35, 0.0]] },
  { net = "VPWR", path = [[0.35, 1.745], [0.35, 2.38]] },
  { net = "A",    path = [[0.69, 0.51], [0.69, 1.87]] },
  { net = "Y",    path = [[1.03, 0.54], [1.03, 1.745]] },
  { net = "Y",    path = [[1.15, 0.51], [1.15, 1.87]] },
]
pins = [
  { net = "A", at = [0.69, 1.19] },
  { net = "Y", at = [1.15, 1.19] },
]
