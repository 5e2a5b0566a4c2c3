# ============================================================================
# add4.sdc  Clock and port timing of the adder block
# ============================================================================
# The block's inputs and outputs are dual-rail and return to zero: one rail of a pair
# rises after the clock's rise and both are 0 after its fall.  They are stated as a
# flip-flop of this library drives them and takes them: lu_rzdff_1's CLK to Q at 2 fF
# is 108 to 212 ps for the rise and 135 to 266 ps for the return to zero (ff to ss,
# its datasheet), and its setup before the capturing fall is at most 94 ps.

create_clock -name clk -period 4.0 [get_ports CLK]
set_propagated_clock [all_clocks]
# jitter of the clock at the port, on setup and hold alike
set_clock_uncertainty 0.05 [all_clocks]
set_driving_cell -lib_cell lu_buf_4 -pin Y [get_ports CLK]

set data [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell lu_rzdff_1 -pin Q $data
# a rail's rise after the clock's rise
set_input_delay -clock clk -rise -max 0.212 $data
set_input_delay -clock clk -rise -min 0.108 $data
# its return to zero after the clock's fall
set_input_delay -clock clk -clock_fall -fall -max 0.266 $data -add_delay
set_input_delay -clock clk -clock_fall -fall -min 0.135 $data -add_delay

# every output drives one flip-flop's D and its wire, and is taken at the clock's fall
set_load 0.002 [all_outputs]
set_output_delay -clock clk -clock_fall -max 0.094 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
