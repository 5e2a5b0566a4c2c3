# ============================================================================
# add4.toml  4-bit ripple-carry adder in two pipeline stages
# ============================================================================

[adder]
name    = "add4"
bits    = 4
stages  = 2
latency = 3

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

[cells]
mux      = "lu_dcvsmux2_1"
register = "lu_rzdff_1"
inverter = "lu_inv_1"
buffer   = "lu_buf_4"

# ----------------------------------------------------------------------------
# Full adder
# ----------------------------------------------------------------------------
# Three MUXes, X = S ? A1 : A0, every signal a pair of rails.  "!" names the
# pair with its rails exchanged.  A, B and CI are the bit's operands and carry
# in, and P is the first MUX's output.

[full_adder]
p     = { s = "A", a0 = "B",  a1 = "!B" }
sum   = { s = "P", a0 = "CI", a1 = "!CI" }
carry = { s = "P", a0 = "A",  a1 = "CI" }

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The clock port enters through a pair of inverters and drives the root of a tree
# of buffers.  The root drives fanout[0] buffers, each of those fanout[1] more, and
# each buffer of the last level fanout[n - 1] clocked cells, so that every buffer
# of a level drives as many as its siblings.  The product must be the number of
# clocked cells, here 21 registers and 12 MUXes.

[clock]
fanout = [11, 3]
