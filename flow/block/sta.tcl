# ============================================================================
# sta.tcl  Timing of the routed block at one corner, for lutile blocksta
# ============================================================================
# Reads the routed database that make block writes, extracts its wires with the
# kit's OpenRCX rules of the corner, and times it in OpenSTA with the corner's
# Liberty and the block's SDC.  It prints sections that lutile blocksta reads:
# the corner, the setup and hold endpoints, each clocked cell's clock arrival,
# the flip-flop inputs that a clocked cell drives directly, and the slew and
# load checks.

set design  $::env(DESIGN)
set odb     $::env(ODB)
set lib     $::env(LIBERTY)
set sdc     $::env(SDC)
set rules   $::env(RCX_RULES)
set corner  $::env(CORNER)
set spef    $::env(SPEF)
set sdf     $::env(SDF)

read_db $odb
read_liberty $lib
read_sdc $sdc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $spef
read_spef $spef
write_sdf -digits 4 -include_typ $sdf

puts "@@ corner $corner"

# every endpoint, so that the reader takes the worst itself
puts "@@ begin setup"
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3
puts "@@ end setup"
puts "@@ begin hold"
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -digits 3
puts "@@ end hold"

# clock arrival at each clocked cell's clock pin, latest, rise and fall, in ns
set block [ord::get_db_block]
set clocked {}
foreach inst [$block getInsts] {
    set clk [$inst findITerm CLK]
    if {$clk ne "NULL"} {
        lappend clocked [$inst getName]
    }
}
puts "@@ begin arrivals"
foreach name [lsort $clocked] {
    set pin [get_pins $name/CLK]
    puts "arrival $name [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]"
}
puts "@@ end arrivals"

# flip-flop data inputs driven directly by a clocked cell
puts "@@ begin feeds"
foreach inst [$block getInsts] {
    set d [$inst findITerm D]
    if {$d eq "NULL"} {
        continue
    }
    foreach term {D D_N} {
        set net [[$inst findITerm $term] getNet]
        foreach it [$net getITerms] {
            if {[$it isOutputSignal]} {
                set driver [$it getInst]
                if {[$driver findITerm CLK] ne "NULL"} {
                    puts "feeds [$driver getName] [$inst getName] $term"
                }
            }
        }
    }
}
puts "@@ end feeds"

puts "@@ begin limits"
report_check_types -max_slew -max_capacitance -violators
puts "@@ end limits"
puts "@@ done"
