DEVICES = [
  ("MIM", "n", "SM", "D", "VGND", .55, .18),

  ("PRM", "p", "SM", "MB", "HM", .61, .25),
  ("PDM", "p", "M", "SM", "HM", .61, .18),
  ("PFM", "p", "HM", "CLK", "VPWR", .61, .15),
  ("MRM", "n", "M", "ZS", "VGND", .55, .18),
  ("MRX", "n", "M", "ZS_N", "VGND", .55, .18),
  ("MOM", "n", "MB", "M", "VGND", .55, .18),
  ("POM", "p", "MB", "M", "VPWR", .61, .18),
  ("PKM", "p", "M", "MB", "VPWR", .61, .30),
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
SHARED = []
