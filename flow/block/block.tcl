# ============================================================================
# block.tcl  Floorplan, power grid, placement and routing of the adder block
# ============================================================================

set root   $::env(ROOT)
set out    $::env(BLOCK_DIR)
set design $::env(DESIGN)

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

read_lef $::env(TECH_LEF)
read_lef $root/build/cells/lu_site.lef
foreach lef [lsort [glob $root/build/cells/lu_*.lef]] {
    if {[file tail $lef] ne "lu_site.lef"} {
        read_lef $lef
    }
}
# the slow corner beside the typical one, so that the clock nets are repaired for both
define_corners tt ss
read_liberty -corner tt $root/build/lib/lutile__tt_025C_1v80.lib
read_liberty -corner ss $root/build/lib/lutile__ss_100C_1v60.lib
read_verilog $out/$design.v
link_design $design

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

initialize_floorplan -site lu_site -utilization 60 -aspect_ratio 1.0 -core_space 4.76
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2

# Tap columns: the checkerboard puts a tap in each row every 2 x distance, and a
# row cell may lie at most 13.8 um from a tap in its own row (specification 1.5).
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master lu_tap_1

# ----------------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------------

add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.6 -offset 6.9
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 6.8
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

global_placement -density 0.55 -skip_initial_place
detailed_placement

# The clock tree is the balanced one that lutile block writes.  Its nets are repaired
# against the slew and load limits of both corners with wires estimated from the
# placement; the data nets are left alone, because a buffer on one rail of a pair would
# break the pair's symmetry.
read_sdc $root/flow/block/$design.sdc
set_wire_rc -clock -layer met3
set_wire_rc -signal -layer met2
estimate_parasitics -placement
repair_clock_nets
report_check_types -max_slew -max_capacitance -violators
detailed_placement
# lu_fill_1 is not drawn yet, and the one-site tap fills the gaps in its place
filler_placement lu_tap_1
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal met1-met4
global_route -allow_congestion
detailed_route -output_drc $out/route_drc.rpt -verbose 0

write_def $out/$design.def
write_db $out/$design.odb
write_verilog $out/${design}_final.v

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
puts [format "core area: %.2f um x %.2f um" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts [format "die area: %.2f um x %.2f um" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
foreach master {lu_dcvsmux2_1 lu_rzdff_1 lu_inv_1 lu_buf_4 lu_tap_1} {
    set count 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $master} {
            incr count
        }
    }
    puts "instances of $master: $count"
}
report_design_area

# ----------------------------------------------------------------------------
# Timing at the typical and slow corners, with wires estimated from the placement
# ----------------------------------------------------------------------------

report_checks -path_delay min -group_path_count 3 -format end > $out/timing.rpt
report_checks -path_delay max -group_path_count 3 -format end >> $out/timing.rpt
report_clock_skew >> $out/timing.rpt
report_worst_slack -min
report_worst_slack -max
