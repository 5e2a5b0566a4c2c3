# bad_register_start_net.toml  register start names Z, which is no inner net
[cell]
name     = "bad_register_start_net"
kit      = "sky130"
kind     = "dcvs"
sites    = 5
clock    = "CLK"
inputs   = ["CLK", "A", "A_N"]
outputs  = ["Y"]
function = { Y = "CLK & IQN" }
register = { clocked_on = "CLK", next_state = "A", complement = "A_N", start = { Z = 1 } }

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
  { net = "CLK",  path = [[1.61, 0.51], [1.61, 1.87]] },
  { net = "A_N",  path = [[2.07, 0.51], [2.07, 1.87]] },
]
pins = [
  { net = "A",   at = [0.69, 1.19] },
  { net = "Y",   at = [1.15, 1.19] },
  { net = "CLK", at = [1.61, 1.19] },
  { net = "A_N", at = [2.07, 1.19] },
]
