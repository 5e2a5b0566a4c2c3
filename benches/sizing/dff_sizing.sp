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

* MOM and MOMN set how late M and M_N return to zero after the CLK rise. The
* second run of the control block shortens them to find whether the slave
* still captures when M falls earlier than drawn.
.param lmom=0.35
.func area(w) {ldiff*w}
.func perimeter(w) {2*(ldiff + w)}

* ------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------
.subckt lu_rzdff_1 CLK D D_N Q Q_N VPWR VGND VPB VNB
* clock inverters
XMCB1  CLKB   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMCB2  CLKB   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMCB3  CLKB   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMCB4  CLKB   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPCB1  CLKB   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPCB2  CLKB   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPCB3  CLKB   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPCB4  CLKB   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMCD   CLKDT  CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPCD   CLKDT  CLKB   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMCDN  CLKDC  CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPCDN  CLKDC  CLKB   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}

* master input stage
XMIM   SM     D      EM    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMEM   EM     CLKDT  VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPRM   SM     YM     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.27 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPHM   SM     VM     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMVM   VM     SM     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPVM   VM     SM     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMIMN  SM_N   D_N    EM_N  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMEMN  EM_N   CLKDC  VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPRMN  SM_N   YM_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.27 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPHMN  SM_N   VM_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMVMN  VM_N   SM_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPVMN  VM_N   SM_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}

* master output stage
XMDM   YM     VM     FM    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFM   FM     CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHM   YM     M      GM    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMGM   GM     CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPPM   YM     CLKB   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKM   YM     M      VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.5 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMOM   M      YM     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l={lmom} ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOM   M      YM     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPOM2  M      YM     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMDMN  YM_N   VM_N   FM_N  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFMN  FM_N   CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHMN  YM_N   M_N    GM_N  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMGMN  GM_N   CLKB   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPPMN  YM_N   CLKB   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKMN  YM_N   M_N    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.5 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMOMN  M_N    YM_N   VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l={lmom} ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOMN  M_N    YM_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPOM2N M_N    YM_N   VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}

* slave
XMDS   YS     M      FS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFS   FS     CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHS   YS     Q      GS    VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMGS   GS     CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPPS   YS     CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKS   YS     Q      VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.5 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMOS   Q      YS     VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPOS   Q      YS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPOS2  Q      YS     VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XMDSN  YS_N   M_N    FS_N  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMFSN  FS_N   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMHSN  YS_N   Q_N    GS_N  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XMGSN  GS_N   CLK    VGND  VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad={area(0.55)} as={area(0.55)} pd={perimeter(0.55)} ps={perimeter(0.55)}
XPPSN  YS_N   CLK    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.15 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
XPKSN  YS_N   Q_N    VPWR  VPB sky130_fd_pr__pfet_01v8 w=0.61 l=0.5 ad={area(0.61)} as={area(0.61)} pd={perimeter(0.61)} ps={perimeter(0.61)}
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

* runs
* The first run shortens MOM and MOMN to 0.15 um and gives its wrong bits and race
* margin only. The second holds the drawn circuit, and the figures that its
* loop leaves in the const plot are printed after both.
set runs = ( fast_return drawn )
compose mom_length values 0.15 0.35
let r = 0
foreach run $runs
  setplot const
  let length_now = mom_length[r]
  alterparam lmom = $&length_now
  reset
  alter vd  pwl = wave_d
  alter vdn pwl = wave_dn
  tran 1p $&tstop 0 5p
  set transient = $curplot

  * per cycle
  setplot const
  let tcq       = 0
  let rtz       = 0
  let master    = 0
  let race_rise = 1
  let race_fall = 1
  let m_after   = 1
  let low_out   = 0
  let wrong     = 0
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
      let ym    = v(xdut.ym)
      let vm    = v(xdut.vm)
    else
      let qhigh = v(q_n)
      let qlow  = v(q)
      let mout  = v(xdut.m_n)
      let ys    = v(xdut.ys_n)
      let ym    = v(xdut.ym_n)
      let vm    = v(xdut.vm_n)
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

    * master edge at the CLK fall before
    meas tran tm when mout=$&vh rise=1 td=$&tprev
    let const.master = max(const.master, tm - tprev - const.tedge/2)

    * rising edge: M must stay until the slave node is down
    meas tran tys when ys=$&vl fall=1 td=$&tk
    meas tran tmz when mout=$&vh fall=1 td=$&tk
    let const.race_rise = min(const.race_rise, tmz - tys)
    let const.m_after   = min(const.m_after, tmz - tk - const.tedge/2)

    * falling edge: the master's data device stays on until its node is down
    meas tran tym when ym=$&vl fall=1 td=$&tprev
    meas tran tvm when vm=$&vh fall=1 td=$&tprev
    let const.race_fall = min(const.race_fall, tvm - tym)

    * supply charge per period
    let tnext = tk + const.period
    meas tran qsupply integ i(vpwr) from=$&tk to=$&tnext
    let const.cycle_charge[k] = -qsupply

    unlet vhi vlo tq tz tm tys tmz tym tvm qsupply
    let k = k + 1
  end

  setplot const
  let race_rise = race_rise*1e12
  echo "dff_wrong_bits_$run = $&wrong"
  echo "dff_race_rise_$run = $&race_rise"
  let r = r + 1
end

setplot const
let tcq       = tcq*1e12
let rtz       = rtz*1e12
let master    = master*1e12
let race_fall = race_fall*1e12
let m_after   = m_after*1e12
let low_out   = 100*low_out/vdd
echo "dff_tcq = $&tcq"
echo "dff_rtz = $&rtz"
echo "dff_master = $&master"
echo "dff_race_fall = $&race_fall"
echo "dff_m_after_clk = $&m_after"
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
* D is captured once, then CLK stays high for 1000 ns (the slave holds Q) and
* low for 1000 ns (the master holds M). The lowest held level and the highest
* low level are printed.
setplot const
let q_held  = 0
let qn_held = 0
let m_held  = 0
let mn_held = 0
compose clock_held values 0 0 2n 0 2.05n $&vdd 4n $&vdd 4.05n 0 6n 0 6.05n $&vdd 1006n $&vdd 1006.05n 0 2006n 0
compose data_held  values 0 0 2.15n 0 2.2n $&vdd 4.07n $&vdd 4.12n 0 6.15n 0 6.2n $&vdd 1006.07n $&vdd 1006.12n 0
compose zero_held  values 0 0 1 0
alter vclk pwl = clock_held
alter vd   pwl = data_held
alter vdn  pwl = zero_held
tran 1n 2006n 0 10n
meas tran vqheld min v(q) from=10n to=1005n
meas tran vqnheld max v(q_n) from=10n to=1005n
meas tran vmheld min v(xdut.m) from=1012n to=2005n
meas tran vmnheld max v(xdut.m_n) from=1012n to=2005n
let const.q_held  = 100*vqheld/const.vdd
let const.qn_held = 100*vqnheld/const.vdd
let const.m_held  = 100*vmheld/const.vdd
let const.mn_held = 100*vmnheld/const.vdd
setplot const
echo "hold_high_q_min_pct = $&q_held"
echo "hold_high_q_n_max_pct = $&qn_held"
echo "hold_low_m_min_pct = $&m_held"
echo "hold_low_m_n_max_pct = $&mn_held"
.endc

.end
