# ============================================================================
# rzdff_sequence.toml  Cycles of lu_rzdff_1 and its expected outputs
# ============================================================================
# data is the rail that rises while CLK = 1: "1" for D, "0" for D_N, "none" for
# neither.  With late = true the rail rises after the falling edge instead and
# returns to zero before the next rise, so it is not captured.  q and q_n are the
# outputs in the cycle's high phase, from the data captured at the end of the
# cycle before.  The benches run one lead-in cycle with neither rail before
# cycle 0, so cycle 0 expects neither output.

cycle = [
  # a run of 1, a run of 0
  { n =  0, data = "1",                 q = 0, q_n = 0 },
  { n =  1, data = "1",                 q = 1, q_n = 0 },
  { n =  2, data = "1",                 q = 1, q_n = 0 },
  { n =  3, data = "1",                 q = 1, q_n = 0 },
  { n =  4, data = "0",                 q = 1, q_n = 0 },
  { n =  5, data = "0",                 q = 0, q_n = 1 },
  { n =  6, data = "0",                 q = 0, q_n = 1 },

  # alternating
  { n =  7, data = "1",                 q = 0, q_n = 1 },
  { n =  8, data = "0",                 q = 1, q_n = 0 },
  { n =  9, data = "1",                 q = 0, q_n = 1 },
  { n = 10, data = "0",                 q = 1, q_n = 0 },
  { n = 11, data = "1",                 q = 0, q_n = 1 },

  # no data, late data
  { n = 12, data = "none",              q = 1, q_n = 0 },
  { n = 13, data = "1",                 q = 0, q_n = 0 },
  { n = 14, data = "1",    late = true, q = 1, q_n = 0 },
  { n = 15, data = "0",                 q = 0, q_n = 0 },
  { n = 16, data = "0",    late = true, q = 0, q_n = 1 },
  { n = 17, data = "1",                 q = 0, q_n = 0 },
  { n = 18, data = "none",              q = 1, q_n = 0 },
  { n = 19, data = "none",              q = 0, q_n = 0 },
  { n = 20, data = "0",                 q = 0, q_n = 0 },
  { n = 21, data = "1",                 q = 0, q_n = 1 },
  { n = 22, data = "1",                 q = 1, q_n = 0 },
  { n = 23, data = "0",                 q = 1, q_n = 0 },
  { n = 24, data = "1",    late = true, q = 0, q_n = 1 },
  { n = 25, data = "1",    late = true, q = 0, q_n = 0 },
  { n = 26, data = "1",                 q = 0, q_n = 0 },

  # alternating again
  { n = 27, data = "0",                 q = 1, q_n = 0 },
  { n = 28, data = "1",                 q = 0, q_n = 1 },
  { n = 29, data = "0",                 q = 1, q_n = 0 },
  { n = 30, data = "1",                 q = 0, q_n = 1 },
  { n = 31, data = "0",                 q = 1, q_n = 0 },
]
