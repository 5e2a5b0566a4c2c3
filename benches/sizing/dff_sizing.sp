lu_rzdff_1 sizing testbench
* ==================================================================
* dff_sizing.sp - lu_rzdff_1 schematic sizing bench
* ==================================================================

* ------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------
* Select a corner by changing the .lib section and the vdd and tempc values together
* (tt 1.80 25, ss 1.60 100, ff 1.95 100); run.sh rewrites both lines per corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.80 tempc=25
.options temp={tempc}

* The model defaults AD = AS = 0 drop the junction capacitance, so every
* terminal gets a contacted diffusion of 0.29 um until extraction replaces it.
.param ldiff=0.29
.func area(w) {ldiff*w}
.func perimeter(w) {2*(ldiff + w)}

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------
.subckt lu_rzdff_1 CLK D D_N Q Q_N VPWR VGND VPB VNB
* master input stage
XMIM   SM     D      VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPRM   SM     MB     HM    VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={area(0.42)} as={area(0.42)} pd={perimeter(0.42)} ps={perimeter(0.42)}
XMIMN  SM_N   D_N    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPRMN  SM_N   MB_N   HM_N  VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={area(0.42)} as={area(0.42)} pd={perimeter(0.42)} ps={perimeter(0.42)}

* master output stage
XPFM   HM     CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPDM   M      SM     HM    VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKM   M      MB     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.25 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMRM   M      ZS     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMRX   M      ZS_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHD   HM     D      VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMOM   MB     M      VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOM   MB     M      VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPFMN  HM_N   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPDMN  M_N    SM_N   HM_N  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKMN  M_N    MB_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.25 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMRMN  M_N    ZS_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMRXN  M_N    ZS     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHDN  HM_N   D_N    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMOMN  MB_N   M_N    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOMN  MB_N   M_N    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}

* slave
* MFS and MFSN share one foot FS, so the rail that evaluates discharges
* through both feet.
XPPS   YS     CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMDS   YS     M      FS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFS   FS     CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHS   YS     ZS     FS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPKS   YS     ZS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.50 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMZS   ZS     YS     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPZS   ZS     YS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMOS   Q      YS     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOS   Q      YS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPOS2  Q      YS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPPSN  YS_N   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMDSN  YS_N   M_N    FS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFSN  FS     CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHSN  YS_N   ZS_N   FS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPKSN  YS_N   ZS_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.50 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMZSN  ZS_N   YS_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPZSN  ZS_N   YS_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMOSN  Q_N    YS_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOSN  Q_N    YS_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPOS2N Q_N    YS_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}

.ends lu_rzdff_1

* ------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------
XDUT CLK D D_N Q Q_N VPWR 0 VPWR 0 lu_rzdff_1

VPWR     VPWR          0 {vdd}
VCLK     CLK           0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)

CQ       Q             0 5f
CQN      Q_N           0 5f

* Return-to-zero data as a chain delivers it: the rail rises 150 ps after the
* CLK rise and falls 70 ps after the CLK fall. The control block writes both
* waves from the bit sequence.
VD       D             0 PWL(0 0 1 0)
VDN      D_N           0 PWL(0 0 1 0)

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* Figures print as name = number. Times are in ps, charge in fC, levels in
* percent of VDD.
.control
set noaskquit

op
let vsupply = v(vpwr)

* constants
setplot const
let vdd    = op1.vsupply
let vhalf  = vdd/2
let vlow   = 0.1*vdd
let period = 4n
let tfirst = 2n
let thigh  = 2n
let tedge  = 50p
let drise  = 150p
let dfall  = 70p

* bit sequence
* Cycle 0 sets the first state, and cycles 1 to 16 hold every transition of
* the data at least twice. The bit of cycle k is captured at its CLK fall and
* shown on Q in cycle k + 1. Cycle 17 has no data, so the charge is taken
* over cycles 3 to 16.
compose bits values 1 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0
let cycles = length(bits)
let first_charge_cycle = 3

let wave_d  = 0*vector(2 + 8*cycles)
let wave_dn = 0*vector(2 + 8*cycles)
let k = 0
while k < cycles
  let i = 2 + 8*k
  let tk = tfirst + k*period
  let wave_d[i]    = tk + drise
  let wave_d[i+2]  = tk + drise + tedge
  let wave_d[i+3]  = vdd*bits[k]
  let wave_d[i+4]  = tk + thigh + dfall
  let wave_d[i+5]  = vdd*bits[k]
  let wave_d[i+6]  = tk + thigh + dfall + tedge
  let wave_dn[i]   = wave_d[i]
  let wave_dn[i+2] = wave_d[i+2]
  let wave_dn[i+3] = vdd*(1 - bits[k])
  let wave_dn[i+4] = wave_d[i+4]
  let wave_dn[i+5] = vdd*(1 - bits[k])
  let wave_dn[i+6] = wave_d[i+6]
  let k = k + 1
end
let tstop = tfirst + cycles*period + period

* clocked run
alter vd  pwl = wave_d
alter vdn pwl = wave_dn
tran 1p $&tstop 0 5p
set transient = $curplot

* per cycle
setplot const
let tcq          = 0
let rtz          = 0
let capture      = 1
let master_reset = 1
let low_out      = 0
let wrong        = 0
let cycle_charge = 0*vector(cycles + 1)
setplot $transient
let k = 1
while k <= cycles
  let tk    = const.tfirst + k*const.period
  let tfall = tk + const.thigh
  let tprev = tk - const.thigh
  let tend  = tk + const.thigh - const.tedge
  let bit   = const.bits[k - 1]
  let vh    = const.vhalf
  let vl    = const.vlow
  if bit > 0.5
    let qhigh = v(q)
    let qlow  = v(q_n)
    let mout  = v(xdut.m)
    let ys    = v(xdut.ys)
    let sm    = v(xdut.sm)
  else
    let qhigh = v(q_n)
    let qlow  = v(q)
    let mout  = v(xdut.m_n)
    let ys    = v(xdut.ys_n)
    let sm    = v(xdut.sm_n)
  end

  * captured bit at the end of the high phase
  meas tran vhi find qhigh at=$&tend
  meas tran vlo max qlow from=$&tk to=$&tend
  if vhi < 0.9*const.vdd
    let const.wrong = const.wrong + 1
  end
  if vlo > 0.1*const.vdd
    let const.wrong = const.wrong + 1
  end
  let const.low_out = max(const.low_out, vlo)

  * output edges of the slave
  meas tran tq when qhigh=$&vh rise=1 td=$&tk
  meas tran tz when qhigh=$&vh fall=1 td=$&tfall
  let const.tcq = max(const.tcq, tq - tk - const.tedge/2)
  let const.rtz = max(const.rtz, tz - tfall - const.tedge/2)

  * falling edge: M resolves before PRM resets SM
  meas tran tm when mout=$&vh rise=1 td=$&tprev
  meas tran tsm when sm=$&vh rise=1 td=$&tprev
  let const.master_reset = min(const.master_reset, tsm - tm)

  * rising edge: M stays until YS is down
  meas tran tys when ys=$&vl fall=1 td=$&tk
  meas tran tmz when mout=$&vh fall=1 td=$&tk
  let const.capture = min(const.capture, tmz - tys)

  * supply charge per period
  let tnext = tk + const.period
  meas tran qsupply integ i(vpwr) from=$&tk to=$&tnext
  let const.cycle_charge[k] = -qsupply

  unlet vhi vlo tq tz tm tsm tys tmz qsupply
  let k = k + 1
end

setplot const
let tcq          = tcq*1e12
let rtz          = rtz*1e12
let capture      = capture*1e12
let master_reset = master_reset*1e12
let low_out      = 100*low_out/vdd
echo "dff_wrong_bits = $&wrong"
echo "dff_tcq = $&tcq"
echo "dff_rtz = $&rtz"
echo "dff_capture_margin = $&capture"
echo "dff_master_margin = $&master_reset"
echo "dff_low_output_pct = $&low_out"

* supply charge
let qmin = 1
let qmax = 0
let qsum = 0
let k = first_charge_cycle
while k < cycles
  let qmin = min(qmin, cycle_charge[k])
  let qmax = max(qmax, cycle_charge[k])
  let qsum = qsum + cycle_charge[k]
  let k = k + 1
end
let qmean  = qsum/(cycles - first_charge_cycle)
let spread = 100*(qmax - qmin)/qmean
let qmean  = qmean*1e15
echo "dff_charge_mean = $&qmean"
echo "dff_charge_spread_pct = $&spread"

* ------------------------------------------------------------------
* Stopped clock
* ------------------------------------------------------------------
* D is captured once, then CLK stays high for 1000 ns and low for 1000 ns.
* While CLK is high the slave holds YS low and YS_N high, and SM_N floats
* high. While CLK is low PKM holds M high and M_N floats low. The lowest
* level of each high node and the highest of each low node are printed.
setplot const
let ys_held  = 0
let ysn_held = 0
let smn_held = 0
let m_held   = 0
let mn_held  = 0
compose clock_held values 0 0 2n 0 2.05n $&vdd 4n $&vdd 4.05n 0 6n 0 6.05n $&vdd 1006n $&vdd 1006.05n 0 2006n 0
compose data_held  values 0 0 2.15n 0 2.2n $&vdd 4.07n $&vdd 4.12n 0 6.15n 0 6.2n $&vdd 1006.07n $&vdd 1006.12n 0
compose zero_held  values 0 0 1 0
alter vclk pwl = clock_held
alter vd   pwl = data_held
alter vdn  pwl = zero_held
tran 1n 2006n 0 10n
meas tran vysheld max v(xdut.ys) from=10n to=1005n
meas tran vysnheld min v(xdut.ys_n) from=10n to=1005n
meas tran vsmnheld min v(xdut.sm_n) from=10n to=1005n
meas tran vmheld min v(xdut.m) from=1012n to=2005n
meas tran vmnheld max v(xdut.m_n) from=1012n to=2005n
let const.ys_held  = 100*vysheld/const.vdd
let const.ysn_held = 100*vysnheld/const.vdd
let const.smn_held = 100*vsmnheld/const.vdd
let const.m_held   = 100*vmheld/const.vdd
let const.mn_held  = 100*vmnheld/const.vdd
setplot const
echo "hold_high_ys_max_pct = $&ys_held"
echo "hold_high_ys_n_min_pct = $&ysn_held"
echo "hold_high_sm_n_min_pct = $&smn_held"
echo "hold_low_m_min_pct = $&m_held"
echo "hold_low_m_n_max_pct = $&mn_held"
.endc

.end
