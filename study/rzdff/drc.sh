#!/bin/bash
# Layout aid: Magic DRC (drc(full)) of one GDS, printing every marker.  drc.sh CELL.gds CELL
gds=$(readlink -f $1); cell=$2; d=$(mktemp -d)
cat > $d/d.tcl <<TCL
crashbackups stop
drc off
gds read $gds
load $cell
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
units microns print
foreach {why boxes} [drc listall why] {
    foreach box \$boxes { puts "MARK [lmap value \$box { format %.3f [string trimright \$value um] }] \$why" }
}
quit -noprompt
TCL
cd $d && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc d.tcl 2>&1 | grep MARK
rm -rf $d
