Flip-flop load and clock slew testbench
* ==================================================================
* dffdrive.sp  Flip-flop load and clock slew sweep
* ==================================================================

* ------------------------------------------------------------------
* Corner and cell
* ------------------------------------------------------------------
* run.sh rewrites the corner, netlist, cell, step and load lines for
* each run folder and checks that every one of them was found.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.80 tempc=25
.options temp={tempc}
.include ../../extracted/lu_rzdff_1.spice

* ------------------------------------------------------------------
* Testbench
* ------------------------------------------------------------------
XDUT     CLK D D_N Q Q_N VPWR 0 VPWR 0 lu_rzdff_1

VPWR     VPWR          0 {vdd}
VCLK     CLK           0 PWL(0 0 1 0)
VD       D             0 PWL(0 0 1 0)
VDN      D_N           0 PWL(0 0 1 0)

CQ       Q             0 2f
CQN      Q_N           0 2f

.option klu
.options method=gear

* ------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------
* Every grid point prints high_min_pct, low_max_pct and rest_max_pct
* with its load in fF and clock slew in ps in the name, levels in
* percent of VDD.
.control
set noaskquit

op
let vsupply = v(vpwr)

* constants
setplot const
let vdd     = op1.vsupply
let period  = 4n
let tfirst  = 2n
let thigh   = 2n
let tedge   = 50p
let drise   = 150p
let dfall   = 70p
let maxstep = 10p

* grid
set loads = ( 2 5 8 12 16 20 24 30 40 60 )
set slews = ( 40 100 250 400 500 600 700 850 1000 )

* data
* Cycle 0 has neither rail high. The bits of cycles 1 to 5 are captured at
* their CLK falls and shown on Q and Q_N in cycles 2 to 6, and cycles 6 and
* 7 again carry no data.
compose d_bits  values 0 1 0 0 1 1 0 0
compose dn_bits values 0 0 1 1 0 0 0 0
let cycles = length(d_bits)
let first_judged = 2
let last_judged  = 6
let tstop = tfirst + (last_judged + 1)*period

let wave_d  = 0*vector(2 + 8*cycles)
let wave_dn = 0*vector(2 + 8*cycles)
let k = 0
while k < cycles
  let i = 2 + 8*k
  let tk = tfirst + k*period
  let wave_d[i]    = tk + drise
  let wave_d[i+2]  = tk + drise + tedge
  let wave_d[i+3]  = vdd*d_bits[k]
  let wave_d[i+4]  = tk + thigh + dfall
  let wave_d[i+5]  = vdd*d_bits[k]
  let wave_d[i+6]  = tk + thigh + dfall + tedge
  let wave_dn[i]   = wave_d[i]
  let wave_dn[i+2] = wave_d[i+2]
  let wave_dn[i+3] = vdd*dn_bits[k]
  let wave_dn[i+4] = wave_d[i+4]
  let wave_dn[i+5] = vdd*dn_bits[k]
  let wave_dn[i+6] = wave_d[i+6]
  let k = k + 1
end
alter vd  pwl = wave_d
alter vdn pwl = wave_dn

* grid points
* The clock is a straight ramp of slew / 0.6 over the whole swing, centred
* on the 50 % times of a 50 % duty cycle, so a ramp may not exceed thigh.
foreach load $loads
  setplot const
  let cload = $load*1e-15
  alter cq  = $&cload
  alter cqn = $&cload
  foreach slew $slews
    setplot const
    let ramp = $slew*1e-12/0.6
    let wave_clk = 0*vector(2 + 8*cycles)
    let k = 0
    while k < cycles
      let i = 2 + 8*k
      let tk = tfirst + k*period
      let wave_clk[i]   = tk - ramp/2
      let wave_clk[i+2] = tk + ramp/2
      let wave_clk[i+3] = vdd
      let wave_clk[i+4] = tk + thigh - ramp/2
      let wave_clk[i+5] = vdd
      let wave_clk[i+6] = tk + thigh + ramp/2
      let k = k + 1
    end
    alter vclk pwl = wave_clk
    tran 1p $&tstop 0 $&maxstep
    set transient = $curplot

    * judged cycles
    setplot const
    let high_min = vdd
    let low_max  = 0
    let rest_max = 0
    setplot $transient
    let k = const.first_judged
    while k <= const.last_judged
      let tk       = const.tfirst + k*const.period
      let tend     = tk + const.thigh - const.ramp/2
      let tfrom    = tk - const.ramp/2
      let tto      = tk + const.thigh + const.ramp/2
      let trest    = tk + const.period - const.ramp/2
      if const.d_bits[k - 1] > 0.5
        let qhigh = v(q)
        let qlow  = v(q_n)
      else
        let qhigh = v(q_n)
        let qlow  = v(q)
      end
      meas tran vhigh find qhigh at=$&tend
      meas tran vlow max qlow from=$&tfrom to=$&tto
      meas tran vrest find v(q) at=$&trest
      meas tran vrest_n find v(q_n) at=$&trest
      let const.high_min = min(const.high_min, vhigh)
      let const.low_max  = max(const.low_max, vlow)
      let const.rest_max = max(const.rest_max, max(vrest, vrest_n))
      unlet vhigh vlow vrest vrest_n
      let k = k + 1
    end

    setplot const
    let high_pct = 100*high_min/vdd
    let low_pct  = 100*low_max/vdd
    let rest_pct = 100*rest_max/vdd
    echo "high_min_pct_{$load}f_{$slew}p = $&high_pct"
    echo "low_max_pct_{$load}f_{$slew}p = $&low_pct"
    echo "rest_max_pct_{$load}f_{$slew}p = $&rest_pct"
    destroy $transient
  end
end
.endc
.end
