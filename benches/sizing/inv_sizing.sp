lu_inv_1 sizing testbench
* ==================================================================
* inv_sizing.sp - lu_inv_1 schematic sizing bench
* ==================================================================

* ------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------
* Select a corner by changing the .lib section and the vdd and tempc values together
* (tt 1.80 25, ss 1.60 100, ff 1.95 100); run.sh rewrites both lines per corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.80 tempc=25
.options temp={tempc}

* The combined library sets .option scale=1.0u itself, so W, L, PD and PS
* are in um and AD and AS in um2 with no scale option here.

* The model defaults AD = AS = 0 drop the junction capacitance, so every
* terminal gets a contacted diffusion of 0.29 um until extraction replaces it.
.param ldiff=0.29
.func area(w) {ldiff*w}
.func perimeter(w) {2*(ldiff + w)}

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------
.subckt lu_inv_1 A Y VPWR VGND VPB VNB wn=0.42 wp=0.61 lg=0.15
XMN    Y    A    VGND VNB sky130_fd_pr__nfet_01v8 w={wn}    l={lg}    ad={area(wn)} as={area(wn)} pd={perimeter(wn)} ps={perimeter(wn)}
XMP    Y    A    VPWR VPB sky130_fd_pr__pfet_01v8 w={wp}    l={lg}    ad={area(wp)} as={area(wp)} pd={perimeter(wp)} ps={perimeter(wp)}
.ends lu_inv_1

* ------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------
* XDUT has the drawn sizes. The two wider nfets are kept beside it to show
* the balance that the 0.61 um pfet limit leaves.
XDUT     A Y      VPWR 0 VPWR 0 lu_inv_1
XWN050   A WN050  VPWR 0 VPWR 0 lu_inv_1 wn=0.50
XWN055   A WN055  VPWR 0 VPWR 0 lu_inv_1 wn=0.55

VPWR     VPWR     0 {vdd}
VA       A        0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
CY       Y        0 5f
CWN050   WN050    0 5f
CWN055   WN055    0 5f

* same integration settings as mux_sizing.sp
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* Delays are 50 to 50 percent and transitions 20 to 80 percent, in ps.
.control
set noaskquit

tran 1p 10n 0 2p

let vdd   = v(vpwr)[0]
let vhalf = vdd/2
let vlow  = 0.2*vdd
let vhigh = 0.8*vdd

foreach output y wn050 wn055
  meas tran tfall_delay trig v(a) val=$&vhalf rise=2 targ v($output) val=$&vhalf fall=2
  meas tran trise_delay trig v(a) val=$&vhalf fall=2 targ v($output) val=$&vhalf rise=2
  meas tran tfall_slew  trig v($output) val=$&vhigh fall=2 targ v($output) val=$&vlow fall=2
  meas tran trise_slew  trig v($output) val=$&vlow rise=2  targ v($output) val=$&vhigh rise=2
  let tphl = tfall_delay*1e12
  let tplh = trise_delay*1e12
  let tf   = tfall_slew*1e12
  let tr   = trise_slew*1e12
  let skew = 100*(tplh - tphl)/((tplh + tphl)/2)
  set suffix = ""
  if $output ne y
    set suffix = "_$output"
  end
  echo "inv_tphl$suffix = $&tphl"
  echo "inv_tplh$suffix = $&tplh"
  echo "inv_tf$suffix = $&tf"
  echo "inv_tr$suffix = $&tr"
  echo "inv_skew_pct$suffix = $&skew"
  unlet tfall_delay trise_delay tfall_slew trise_slew
end
.endc

.end
