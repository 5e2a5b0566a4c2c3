# ============================================================================
# add4.sdc  Clock and port timing of the adder block
# ============================================================================
# The block's inputs and outputs are dual-rail and return to zero: one rail of a pair
# rises after the clock's rise and both are 0 after its fall.  The inputs are stated as
# flip-flops of this library drive them from behind a clock tree like this block's:
# their rails rise the tree's insertion delay at the input registers plus lu_rzdff_1's
# CLK to Q after the port's rise, and return to zero the same after its fall.  A rail
# that rose at CLK to Q after the port's own edge would reach an input register while
# its clock is still low, which the flip-flop's input rule forbids.  The outputs are taken
# at the clock's fall with the flip-flop's largest setup, 94 ps.

if {[info exists ::env(CORNER)]} {
    set corner $::env(CORNER)
} else {
    set corner tt_025C_1v80
}
# rise and return to zero of a data rail after the port's edges, in ns: the input
# registers' clock arrival (rise 0.51, 0.76 and 0.36 ns, fall 0.42, 0.64 and 0.31 ns at
# tt, ss and ff, lutile blocksta on the block of commit 96ecebc) plus CLK to Q at 2 fF
# (rise 0.137, 0.212 and 0.108 ns, return to zero 0.189, 0.266 and 0.135 ns, the
# flip-flop's datasheet)
set drive {tt_025C_1v80 {0.647 0.609} ss_100C_1v60 {0.972 0.906} ff_100C_1v95 {0.468 0.445}}
lassign [dict get $drive $corner] rise fall

create_clock -name clk -period 4.0 [get_ports CLK]
set_propagated_clock [all_clocks]
# jitter of the clock at the port, on setup and hold alike
set_clock_uncertainty 0.05 [all_clocks]
set_driving_cell -lib_cell lu_buf_4 -pin Y [get_ports CLK]

set data [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell lu_rzdff_1 -pin Q $data
set_input_delay -clock clk -rise $rise $data
set_input_delay -clock clk -clock_fall -fall $fall $data -add_delay

# every output drives one flip-flop's D and its wire, and is taken at the clock's fall
set_load 0.002 [all_outputs]
set_output_delay -clock clk -clock_fall -max 0.094 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
