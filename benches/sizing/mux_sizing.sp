lu_dcvsmux2_1 sizing testbench
* ==================================================================
* mux_sizing.sp - lu_dcvsmux2_1 schematic sizing bench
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

* ------------------------------------------------------------------
* Sizes
* ------------------------------------------------------------------
.param wfoot=0.55         lfoot=0.15
.param wtree=0.55         ltree=0.18
.param wpre_dynamic=0.61  wpre_tree=0.42  lpre=0.15
.param wkeep=0.55         lkeep=0.18
.param wnout=0.55         wpout=0.61      lout=0.18

* The model defaults AD = AS = 0 drop the junction capacitance, so every
* terminal gets a contacted diffusion of 0.29 um until extraction replaces it.
.param ldiff=0.29
.func area(w) {ldiff*w}
.func perimeter(w) {2*(ldiff + w)}

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------
.subckt lu_dcvsmux2_1 CLK S S_N A0 A0_N A1 A1_N X X_N VPWR VGND VPB VNB

* precharge
XPD    D    CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_dynamic}  l={lpre}  ad={area(wpre_dynamic)} as={area(wpre_dynamic)} pd={perimeter(wpre_dynamic)} ps={perimeter(wpre_dynamic)}
XPDN   D_N  CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_dynamic}  l={lpre}  ad={area(wpre_dynamic)} as={area(wpre_dynamic)} pd={perimeter(wpre_dynamic)} ps={perimeter(wpre_dynamic)}
XPC1   C1   CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_tree}     l={lpre}  ad={area(wpre_tree)} as={area(wpre_tree)} pd={perimeter(wpre_tree)} ps={perimeter(wpre_tree)}
XPC2   C2   CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_tree}     l={lpre}  ad={area(wpre_tree)} as={area(wpre_tree)} pd={perimeter(wpre_tree)} ps={perimeter(wpre_tree)}
XPC3   C3   CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_tree}     l={lpre}  ad={area(wpre_tree)} as={area(wpre_tree)} pd={perimeter(wpre_tree)} ps={perimeter(wpre_tree)}
XPC4   C4   CLK  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpre_tree}     l={lpre}  ad={area(wpre_tree)} as={area(wpre_tree)} pd={perimeter(wpre_tree)} ps={perimeter(wpre_tree)}

* keepers
XPK    D    D_N  VPWR VPB sky130_fd_pr__pfet_01v8 w={wkeep}         l={lkeep} ad={area(wkeep)} as={area(wkeep)} pd={perimeter(wkeep)} ps={perimeter(wkeep)}
XPKN   D_N  D    VPWR VPB sky130_fd_pr__pfet_01v8 w={wkeep}         l={lkeep} ad={area(wkeep)} as={area(wkeep)} pd={perimeter(wkeep)} ps={perimeter(wkeep)}

* clocked feet
XMFA   FA   CLK  VGND VNB sky130_fd_pr__nfet_01v8 w={wfoot}         l={lfoot} ad={area(wfoot)} as={area(wfoot)} pd={perimeter(wfoot)} ps={perimeter(wfoot)}
XMFB   FB   CLK  VGND VNB sky130_fd_pr__nfet_01v8 w={wfoot}         l={lfoot} ad={area(wfoot)} as={area(wfoot)} pd={perimeter(wfoot)} ps={perimeter(wfoot)}
XMFC   FC   CLK  VGND VNB sky130_fd_pr__nfet_01v8 w={wfoot}         l={lfoot} ad={area(wfoot)} as={area(wfoot)} pd={perimeter(wfoot)} ps={perimeter(wfoot)}
XMFD   FD   CLK  VGND VNB sky130_fd_pr__nfet_01v8 w={wfoot}         l={lfoot} ad={area(wfoot)} as={area(wfoot)} pd={perimeter(wfoot)} ps={perimeter(wfoot)}

* data pairs
XMA0N  C4   A0_N FA   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMA1N  C2   A1_N FB   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMA1   C1   A1   FC   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMA0   C3   A0   FD   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}

* select pair
XMSN0  D    S_N  C4   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMS0   D    S    C2   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMS1   D_N  S    C1   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}
XMSN1  D_N  S_N  C3   VNB sky130_fd_pr__nfet_01v8 w={wtree}         l={ltree} ad={area(wtree)} as={area(wtree)} pd={perimeter(wtree)} ps={perimeter(wtree)}

* output inverters
XMX    X    D_N  VGND VNB sky130_fd_pr__nfet_01v8 w={wnout}         l={lout}  ad={area(wnout)} as={area(wnout)} pd={perimeter(wnout)} ps={perimeter(wnout)}
XPX    X    D_N  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpout}         l={lout}  ad={area(wpout)} as={area(wpout)} pd={perimeter(wpout)} ps={perimeter(wpout)}
XPX2   X    D_N  VPWR VPB sky130_fd_pr__pfet_01v8 w={wpout}         l={lout}  ad={area(wpout)} as={area(wpout)} pd={perimeter(wpout)} ps={perimeter(wpout)}
XMXN   X_N  D    VGND VNB sky130_fd_pr__nfet_01v8 w={wnout}         l={lout}  ad={area(wnout)} as={area(wnout)} pd={perimeter(wnout)} ps={perimeter(wnout)}
XPXN   X_N  D    VPWR VPB sky130_fd_pr__pfet_01v8 w={wpout}         l={lout}  ad={area(wpout)} as={area(wpout)} pd={perimeter(wpout)} ps={perimeter(wpout)}
XPXN2  X_N  D    VPWR VPB sky130_fd_pr__pfet_01v8 w={wpout}         l={lout}  ad={area(wpout)} as={area(wpout)} pd={perimeter(wpout)} ps={perimeter(wpout)}

.ends lu_dcvsmux2_1

* ------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------
XDUT CLK S S_N A0 A0_N A1 A1_N X X_N VPWR 0 VPWR 0 lu_dcvsmux2_1

VPWR     VPWR          0 {vdd}
VCLK     CLK           0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)

CX       X             0 3f
CXN      X_N           0 3f

* Return-to-zero inputs, rebuilt for every run by the control block. They are
* plain PWL sources because behavioural sources stalled the time step at an
* input edge in one of the sizing variants.
VS       S             0 PWL(0 0 1 0)
VSN      S_N           0 PWL(0 0 1 0)
VA1      A1            0 PWL(0 0 1 0)
VA1N     A1_N          0 PWL(0 0 1 0)
VA0      A0            0 PWL(0 0 1 0)
VA0N     A0_N          0 PWL(0 0 1 0)

* Gear integration at reltol 1e-5 is used because the default trapezoidal
* rule left about 0.1 percent of numerical scatter in the per-cycle charge.
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* Figures print as name = number. Times are in ps unless named _ns, charge
* in fC, droop, spread and levels in percent of VDD.
.control
set noaskquit

op
let vsupply = v(vpwr)

* constants
setplot const
let vdd    = op1.vsupply
let vhalf  = vdd/2
let v95    = 0.95*vdd
let period = 4n
let tfirst = 2n
let thigh  = 2n
let tedge  = 50p

* vector sequence
* Cycle 0 settles, cycles 1 to 8 apply vectors 0 to 7 (S A1 A0 = bits 2 1 0),
* and cycles 9 to 73 hold a de Bruijn sequence of the vectors closed on its
* first vector, so cycles 10 to 73 take every transition exactly once.
compose sequence values 7 0 1 2 3 4 5 6 7 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 0
let cycles = length(sequence)
let first_charge_cycle = 10

* input sources in the order VS VSN VA1 VA1N VA0 VA0N
set inputs = ( vs vsn va1 va1n va0 va0n )
compose weight   values 4 4 2 2 1 1
compose polarity values 1 0 1 0 1 0
compose is_data  values 0 0 1 1 1 1

* run table
* The select and data groups rise at the offsets below from the CLK rise,
* 200 ps early when ready, and every input falls at its offset from the CLK
* fall. The per-vector charge figures come from the last run, charge_3f.
set runs = ( ready_2f ready_3f ready_4f ready_6f ready_8f ready_10f sel_late_3f sel_late_10f data_late_3f data_late_10f charge_fall0_3f charge_fall200_3f charge_3f )
compose load        values 2f 3f 4f 6f 8f 10f 3f 10f 3f 10f 3f 3f 3f
compose select_rise values (-200p) (-200p) (-200p) (-200p) (-200p) (-200p) 200p 200p (-200p) (-200p) 100p 100p 100p
compose data_rise   values (-200p) (-200p) (-200p) (-200p) (-200p) (-200p) (-200p) (-200p) 200p 200p 100p 100p 100p
compose input_fall  values 100p 100p 100p 100p 100p 100p 100p 100p 100p 100p 0 200p 100p
compose last_cycle  values 8 8 8 8 8 8 8 8 8 8 73 73 73

* worst figures over every run
let droop         = 0
let vector_droop  = 0*vector(8)
let precharge     = 0*vector(6)
let cycle_charge  = 0*vector(cycles)

* Vectors that must outlive a run are assigned in the const plot by name,
* because a plain let after tran lands in the new transient plot.
let r = 0
foreach run $runs
  setplot const
  let cload = load[r]
  let j = 0
  foreach input $inputs
    let rise = select_rise[r] + is_data[j]*(data_rise[r] - select_rise[r])
    let wave = 0*vector(2 + 8*(last_cycle[r] + 1))
    let k = 0
    while k <= last_cycle[r]
      let vec = sequence[k]
      let on  = floor(vec/weight[j]) - 2*floor(vec/(2*weight[j]))
      let on  = vdd*(polarity[j]*on + (1 - polarity[j])*(1 - on))
      let i   = 2 + 8*k
      let wave[i]   = tfirst + k*period + rise
      let wave[i+2] = tfirst + k*period + rise + tedge
      let wave[i+3] = on
      let wave[i+4] = tfirst + k*period + thigh + input_fall[r]
      let wave[i+5] = on
      let wave[i+6] = tfirst + k*period + thigh + input_fall[r] + tedge
      let k = k + 1
    end
    alter $input pwl = wave
    let j = j + 1
  end
  alter cx  = $&cload
  alter cxn = $&cload
  let tstop = tfirst + (last_cycle[r] + 1)*period
  tran 1p $&tstop 0 10p

  let vhigh     = (v(xdut.d) + v(xdut.d_n) + abs(v(xdut.d) - v(xdut.d_n)))/2
  let tinput    = tedge/2 + max(0, max(select_rise[r], data_rise[r]))
  let evaluate  = 0
  let arrival   = 0
  let rtz       = 0
  let run_droop = 0

  let k = 1
  while k <= last_cycle[r]
    let tk      = tfirst + k*period
    let tfall   = tk + thigh
    let tend    = tk + thigh - tedge
    let vec     = sequence[k]
    let select  = floor(vec/4)
    let x_rises = select*(floor(vec/2) - 2*select) + (1 - select)*(vec - 2*floor(vec/2))

    * output edges
    if x_rises > 0.5
      meas tran trise when v(x)=$&vhalf rise=1 td=$&tk
      meas tran tback when v(x)=$&vhalf fall=1 td=$&tfall
    else
      meas tran trise when v(x_n)=$&vhalf rise=1 td=$&tk
      meas tran tback when v(x_n)=$&vhalf fall=1 td=$&tfall
    end
    let evaluate = max(evaluate, trise - tk - tedge/2)
    let arrival  = max(arrival, trise - tk - tinput)
    let rtz      = max(rtz, tback - tfall - tedge/2)
    unlet trise
    unlet tback

    * droop of the higher dynamic node
    meas tran vlow min vhigh from=$&tk to=$&tend
    let run_droop = max(run_droop, 100*(1 - vlow/vdd))
    let const.droop = max(droop, run_droop)
    let const.vector_droop[vec] = max(vector_droop[vec], 100*(1 - vlow/vdd))
    unlet vlow

    * precharge of every node pulled below 95 percent
    let n = 0
    foreach node xdut.d xdut.d_n xdut.c1 xdut.c2 xdut.c3 xdut.c4
      meas tran vstart find v($node) at=$&tfall
      if vstart < v95
        meas tran tcharged when v($node)=$&v95 rise=1 td=$&tfall
        let const.precharge[n] = max(precharge[n], tcharged - tfall - tedge/2)
        unlet tcharged
      end
      unlet vstart
      let n = n + 1
    end

    * supply charge per period
    let tnext = tk + period
    meas tran qsupply integ i(vpwr) from=$&tk to=$&tnext
    let const.cycle_charge[k] = -qsupply
    unlet qsupply

    let k = k + 1
  end

  let evaluate = evaluate*1e12
  let arrival  = arrival*1e12
  let rtz      = rtz*1e12
  echo "droop_$run = $&run_droop"
  if max(select_rise[r], data_rise[r]) < 0
    echo "eval_$run = $&evaluate"
    echo "rtz_$run = $&rtz"
  else
    echo "arrival_$run = $&arrival"
  end
  if last_cycle[r] > first_charge_cycle
    let qcharge = 1e15*mean(cycle_charge[first_charge_cycle,last_cycle[r]])
    echo "charge_mean_$run = $&qcharge"
  end
  let const.r = r + 1
end

* ------------------------------------------------------------------
* Supply charge
* ------------------------------------------------------------------
setplot const
let vector_charge = 0*vector(8)
let vector_count  = 0*vector(8)
let qmin = 1
let qmax = 0
let qsum = 0
let k = first_charge_cycle
while k < cycles
  let vec = sequence[k]
  let vector_charge[vec] = vector_charge[vec] + cycle_charge[k]
  let vector_count[vec]  = vector_count[vec] + 1
  let qmin = min(qmin, cycle_charge[k])
  let qmax = max(qmax, cycle_charge[k])
  let qsum = qsum + cycle_charge[k]
  let k = k + 1
end
let qmean         = qsum/(cycles - first_charge_cycle)
let vector_charge = vector_charge/vector_count
let spread        = 100*(qmax - qmin)/qmean
let vector_spread = 100*(vecmax(vector_charge) - vecmin(vector_charge))/qmean
let k = 0
while k < 8
  let q = vector_charge[k]*1e15
  echo "charge_v$&k = $&q"
  let k = k + 1
end
let qmean = qmean*1e15
let qmin  = qmin*1e15
let qmax  = qmax*1e15
echo "charge_mean = $&qmean"
echo "charge_min = $&qmin"
echo "charge_max = $&qmax"
echo "charge_spread_pct = $&spread"
echo "charge_vector_spread_pct = $&vector_spread"

* ------------------------------------------------------------------
* Precharge and droop, worst over every run
* ------------------------------------------------------------------
let n = 0
foreach node d d_n c1 c2 c3 c4
  let t = precharge[n]*1e12
  echo "precharge_$node = $&t"
  let n = n + 1
end
echo "droop_pct = $&droop"
let k = 0
while k < 8
  let d = vector_droop[k]
  echo "droop_v$&k = $&d"
  let k = k + 1
end

* ------------------------------------------------------------------
* Hold with CLK high
* ------------------------------------------------------------------
* CLK rises once at 2 ns and stays high. With every input at 0 both dynamic
* nodes float for 1 ms, and the time for D to leak to VDD/2 is measured if it
* gets there at all.
setplot const
compose clock_once values 0 $&vdd 2n 50p 50p 1 2
compose input_zero values 0 0 1 0
alter @vclk[pulse] = clock_once
foreach input $inputs
  alter $input pwl = input_zero
end
alter cx  = 3f
alter cxn = 3f
tran 10n 1m 0 1u
meas tran vfloat min v(xdut.d) from=100n to=1m
if vfloat < vhalf
  meas tran tfloat when v(xdut.d)=$&vhalf fall=1
  let tfloat = (tfloat - tfirst - tedge/2)*1e9
  echo "hold_float_half_ns = $&tfloat"
  echo "hold_float_half_reached = 1"
else
  echo "hold_float_half_reached = 0"
end
let vfloat = 100*vfloat/vdd
echo "hold_float_d_min_pct = $&vfloat"

* Each legal vector is held for 1000 ns after the CLK rise. The node that
* stays high must not fall to VDD/2 and the low output must not rise to it.
setplot const
let held_min    = vdd
let output_max  = 0
let false_count = 0
let k = 0
while k < 8
  setplot const
  let j = 0
  foreach input $inputs
    let on = floor(k/weight[j]) - 2*floor(k/(2*weight[j]))
    let on = vdd*(polarity[j]*on + (1 - polarity[j])*(1 - on))
    compose input_held values 0 0 2.1n 0 2.15n $&on 1 $&on
    alter $input pwl = input_held
    let j = j + 1
  end
  tran 1n 1002n 0 20n
  let vhigh = (v(xdut.d) + v(xdut.d_n) + abs(v(xdut.d) - v(xdut.d_n)))/2
  let vlow  = (v(x) + v(x_n) - abs(v(x) - v(x_n)))/2
  meas tran vheld min vhigh from=4n to=1002n
  meas tran vout max vlow from=4n to=1002n
  let const.held_min   = min(held_min, vheld)
  let const.output_max = max(output_max, vout)
  if vheld < vhalf
    let const.false_count = false_count + 1
  end
  if vout > vhalf
    let const.false_count = false_count + 1
  end
  unlet vheld
  unlet vout
  let const.k = k + 1
end
setplot const
let held_min   = 100*held_min/vdd
let output_max = 100*output_max/vdd
echo "hold_held_min_pct = $&held_min"
echo "hold_low_output_max_pct = $&output_max"
echo "hold_false_count = $&false_count"
.endc

.end
