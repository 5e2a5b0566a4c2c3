# ============================================================================
# add4_unknown_cell.toml  Adder description naming a cell that has no source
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
mux      = "lu_nothing_1"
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
# of buffers, whose levels drive these many buffers and, the last, clocked cells.

[clock]
fanout = [11, 3]
