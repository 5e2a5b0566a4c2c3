// ============================================================================
// deck.rs  ngspice runs of the characterisation
// ============================================================================

use super::plan::{Arc, ArcKind, Check, Constraint, Plan, Sense, State};
use crate::corner::Corner;
use crate::cycles::ZERO_BELOW;
use crate::logic::Values;
use std::collections::BTreeMap;
use std::fmt::Write;

// ----------------------------------------------------------------------------
// Timing of the runs, in ns
// ----------------------------------------------------------------------------

// A table's slew runs from 20 % to 80 % of the swing, so a straight ramp of the
// whole swing lasts slew / RAMP_SHARE.
pub const RAMP_SHARE: f64 = 0.6;
pub const LEAD: f64 = 0.5;
pub const SETTLE: f64 = 1.0;
pub const SETTLE_PER_FF: f64 = 0.05;
/// Low phase of a register between capture and the measured rise, beyond the ramp.
pub const REGISTER_LOW: f64 = 1.5;
/// A register's rails return to zero this long after the capturing edge ends, and rise again
/// this long after the measured rise ends, as a precharged driver's outputs do.
pub const REGISTER_RETURN: f64 = 0.07;
pub const REGISTER_RISE: f64 = 0.15;
/// Clock slew of the data arcs, of the constraint runs' first edge and of the leakage runs.
pub const CLOCK_SLEW: f64 = 0.05;
/// Wait from the clock's rise to a data edge.
pub const DATA_WAIT: f64 = 0.6;
/// Load on the outputs of runs that no table indexes by load.
pub const QUIET_LOAD: f64 = 2.0;
pub const LEAKAGE_TIME: f64 = 6.0;
/// Window of a pin's own charge after its ramp ends.
pub const PIN_TAIL: f64 = 0.2;

// Constraint search over the pin's offset from the clock edge.  Where the offset at
// SEARCH_LOW passes too, that end is the result: the true limit lies beyond it.  The
// high phase is the block's 2 ns less a ramp, so that a return to zero up to 1 ns before
// the capturing edge, which the block's input registers meet, is searched.
pub const HIGH_PHASE: f64 = 1.9;
pub const SEARCH_LOW: f64 = -1.0;
pub const SEARCH_HIGH: f64 = 0.5;
pub const SEARCH_STEPS: u32 = 8;
/// Low phase before the opening edge, long enough for a pin to rise the search's whole
/// range before that edge.
pub const OPENING_LOW: f64 = 1.9;
/// Length of a search run after the clock edge.
pub const SEARCH_TAIL: f64 = 0.9;
// The searches run at ngspice's default trtol: on the flip-flop's grid it gave the same
// setup times as the tables' 0.15, in less than half the time.
const SEARCH_OPTIONS: &str = "option trtol=7";
const TABLE_OPTIONS: &str = "option trtol=0.15";
/// A stored value is late once the master's output comes this much later than with early data.
pub const PUSHOUT: f64 = 1.1;
/// Least time, ns, between a point that follows a shifted one and the point before it.
pub const NOT_BEFORE_GAP: f64 = 0.001;

pub fn ramp(slew: f64) -> f64 {
    slew / RAMP_SHARE
}

pub fn settle(load: f64) -> f64 {
    SETTLE + SETTLE_PER_FF * load
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

/// A time in ns, a time shifted by the searched offset, or, after a shifted point, a time
/// that follows the point before it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum At {
    Fixed(f64),
    Shifted(f64),
    /// This time, or just after the point before where that comes later.
    NotBefore(f64),
    /// This long after the point before.
    After(f64),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub points: Vec<(At, f64)>,
}

impl Wave {
    pub fn level(level: bool) -> Wave {
        Wave { points: vec![(At::Fixed(0.0), if level { 1.0 } else { 0.0 })] }
    }

    /// Edges as (start, ramp, to level), with levels as shares of the supply.
    pub fn edges(start: bool, edges: &[(f64, f64, bool)]) -> Wave {
        let mut w = Wave::level(start);
        let mut level = start;
        for &(at, ramp, to) in edges {
            if to == level {
                continue;
            }
            w.points.push((At::Fixed(at), level as u8 as f64));
            w.points.push((At::Fixed(at + ramp), to as u8 as f64));
            level = to;
        }
        w
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Purpose {
    Arc,
    Quiet,
    Leakage,
    Constraint,
}

/// Where a run sits in the plan, for tables and for messages.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub purpose: Purpose,
    /// Index of the arc, quiet pin, leakage state or constraint.
    pub item: usize,
    pub state: usize,
    pub slew: f64,
    pub load: f64,
}

#[derive(Debug, Clone)]
pub struct Search {
    /// 1 when the offset counts before the edge (setup), -1 when after it (hold).
    pub sign: f64,
    pub net: String,
    pub other: String,
    /// Times of the reference edge's 50 % point and of the reference measure's trigger.
    pub edge_mid: f64,
    /// For the opening check, the end of the phase in which `net` must stay below a tenth
    /// of the supply; a trial then passes on that alone.
    pub quiet_until: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Run {
    pub id: String,
    pub label: String,
    pub point: Point,
    pub waves: BTreeMap<String, Wave>,
    pub loads: BTreeMap<String, f64>,
    pub stop: f64,
    pub step: f64,
    /// Name and the text after "meas tran NAME".
    pub measures: Vec<(String, String)>,
    pub search: Option<Search>,
}

fn run_label(plan: &Plan, what: &str, point: &Point, state: Option<&State>) -> String {
    let mut text = format!("{} {what}, slew {} ns, load {} fF", plan.cell, point.slew, point.load);
    if let Some(s) = state {
        text += &format!(", state {}", s.describe());
    }
    text
}

fn max_step(slew: f64) -> f64 {
    (ramp(slew) / 4.0).clamp(0.005, 0.1)
}

// ----------------------------------------------------------------------------
// Measures
// ----------------------------------------------------------------------------

struct Probes {
    vdd: f64,
    list: Vec<(String, String)>,
}

impl Probes {
    fn edge(rise: bool) -> &'static str {
        if rise {
            "rise"
        } else {
            "fall"
        }
    }

    fn delay(&mut self, name: &str, from: &str, from_rise: bool, to: &str, to_rise: bool, after: f64) {
        let half = self.vdd / 2.0;
        self.list.push((
            name.into(),
            format!(
                "trig v({from}) val={half} {}=1 td={after}n targ v({to}) val={half} {}=1 td={after}n",
                Self::edge(from_rise),
                Self::edge(to_rise)
            ),
        ));
    }

    fn slew(&mut self, name: &str, pin: &str, rise: bool, after: f64) {
        let (low, high) = (0.2 * self.vdd, 0.8 * self.vdd);
        let (first, second) = if rise { (low, high) } else { (high, low) };
        let e = Self::edge(rise);
        self.list.push((name.into(), format!("trig v({pin}) val={first} {e}=1 td={after}n targ v({pin}) val={second} {e}=1 td={after}n")));
    }

    fn charge(&mut self, name: &str, source: &str, from: f64, to: f64) {
        self.list.push((name.into(), format!("integ i({source}) from={from}n to={to}n")));
    }

    fn max(&mut self, name: &str, pin: &str, from: f64, to: f64) {
        self.list.push((name.into(), format!("max v({pin}) from={from}n to={to}n")));
    }

    fn at(&mut self, name: &str, pin: &str, at: f64) {
        self.list.push((name.into(), format!("find v({pin}) at={at}n")));
    }

    fn supplies(&mut self, name: &str, from: f64, to: f64) {
        self.charge(&format!("{name}_pwr"), "vvpwr", from, to);
        self.charge(&format!("{name}_pb"), "vvpb", from, to);
    }

    /// An output that rises after the input's rise at `up`, falls after its fall at `down`,
    /// and has settled at `stop`.
    fn pulse(&mut self, from: &str, to: &str, [up, down, stop]: [f64; 3], ramp: f64) {
        self.delay("d_rise", from, true, to, true, up);
        self.slew("s_rise", to, true, up);
        self.at("v_high", to, down);
        self.delay("d_fall", from, false, to, false, down);
        self.slew("s_fall", to, false, down);
        self.supplies("e_rise", up, down);
        self.supplies("e_fall", down, stop);
        self.charge("pin_rise", &format!("v{from}"), up, up + ramp + PIN_TAIL);
        self.charge("pin_fall", &format!("v{from}"), down, down + ramp + PIN_TAIL);
    }

    /// The other outputs of the cell, which must stay low.
    fn others(&mut self, outputs: &[String], from: f64, to: f64) {
        for other in outputs {
            self.max(&format!("other_{}", spice(other)), &spice(other), from, to);
        }
    }
}

fn spice(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

// ----------------------------------------------------------------------------
// Run builders
// ----------------------------------------------------------------------------

pub struct Builder<'a> {
    pub plan: &'a Plan,
    pub inputs: &'a [String],
    pub outputs: &'a [String],
    pub vdd: f64,
}

impl Builder<'_> {
    fn probes(&self) -> Probes {
        Probes { vdd: self.vdd, list: Vec::new() }
    }

    fn loads(&self, load: f64) -> BTreeMap<String, f64> {
        self.outputs.iter().map(|o| (o.clone(), load)).collect()
    }

    fn waves(&self, values: &Values) -> BTreeMap<String, Wave> {
        self.inputs.iter().map(|i| (i.clone(), Wave::level(*values.get(i).unwrap_or(&false)))).collect()
    }

    fn others(&self, output: &str) -> Vec<String> {
        self.outputs.iter().filter(|o| *o != output).cloned().collect()
    }

    /// One run of an arc at one grid point in one side state.
    pub fn arc(&self, index: usize, arc: &Arc, state: usize, slew: f64, load: f64) -> Run {
        let point = Point { purpose: Purpose::Arc, item: index, state, slew, load };
        let label = run_label(self.plan, &arc.name(), &point, Some(&arc.states[state]));
        let id = format!("a{index}s{state}r{slew}l{load}");
        let values = &arc.states[state].values;
        let r = ramp(slew);
        let s = settle(load);
        let from = spice(&arc.from);
        let to = spice(&arc.to);
        let mut p = self.probes();
        let mut waves = self.waves(values);
        let stop;
        match arc.kind {
            ArcKind::Static(sense) => {
                let (up, down) = (LEAD, LEAD + r + s);
                stop = down + r + s;
                waves.insert(arc.from.clone(), Wave::edges(false, &[(up, r, true), (down, r, false)]));
                let out_rises_first = sense == Sense::Positive;
                p.delay("d_first", &from, true, &to, out_rises_first, 0.0);
                p.slew("s_first", &to, out_rises_first, 0.0);
                p.delay("d_second", &from, false, &to, !out_rises_first, down);
                p.slew("s_second", &to, !out_rises_first, down);
                p.supplies("e_first", up, down);
                p.supplies("e_second", down, stop);
                p.charge("pin_rise", &format!("v{from}"), up, up + r + PIN_TAIL);
                p.charge("pin_fall", &format!("v{from}"), down, down + r + PIN_TAIL);
            }
            ArcKind::Clock => {
                let (up, down) = (LEAD, LEAD + r + s);
                stop = down + r + s;
                waves.insert(arc.from.clone(), Wave::edges(false, &[(up, r, true), (down, r, false)]));
                p.pulse(&from, &to, [up, down, stop], r);
                p.others(&self.others(&arc.to), 0.0, stop);
            }
            ArcKind::Data => {
                let clock = self.plan.clock.clone().expect("data arcs belong to clocked cells");
                let clock_ramp = ramp(CLOCK_SLEW);
                let edge = LEAD + clock_ramp + DATA_WAIT;
                stop = edge + r + s;
                waves.insert(clock.clone(), Wave::edges(false, &[(LEAD, clock_ramp, true)]));
                waves.insert(arc.from.clone(), Wave::edges(false, &[(edge, r, true)]));
                p.delay("d_rise", &from, true, &to, true, edge - 0.01);
                p.slew("s_rise", &to, true, edge - 0.01);
                p.at("v_before", &to, edge);
                p.charge("pin_rise", &format!("v{from}"), edge, edge + r + PIN_TAIL);
                p.others(&self.others(&arc.to), 0.0, stop);
            }
            ArcKind::Register => {
                let clock = &arc.from;
                let (capture, up) = (LEAD, LEAD + r + REGISTER_LOW + r);
                let down = up + r + s;
                stop = down + r + s;
                waves.insert(clock.clone(), Wave::edges(true, &[(capture, r, false), (up, r, true), (down, r, false)]));
                // The rails keep the input rule: they return to zero in the low phase and rise
                // again in the measured high phase, with the other value when the state changes.
                let (zero, again) = (capture + r + REGISTER_RETURN, up + r + REGISTER_RISE);
                let fast = ramp(CLOCK_SLEW);
                let changes = arc.states[state].changes;
                for (pin, level) in values {
                    let next = *level != changes;
                    waves.insert(pin.clone(), Wave::edges(*level, &[(zero, fast, false), (again, fast, next), (down + r + REGISTER_RETURN, fast, false)]));
                }
                p.pulse(&from, &to, [up, down, stop], r);
                p.others(&self.others(&arc.to), up, stop);
            }
        }
        Run { id, label, point, waves, loads: self.loads(load), stop, step: max_step(slew), measures: p.list, search: None }
    }

    /// A data pin of a precharged cell rising and falling while the clock is low.
    pub fn quiet(&self, index: usize, slew: f64) -> Run {
        let (pin, values) = &self.plan.quiet_pins[index];
        let point = Point { purpose: Purpose::Quiet, item: index, state: 0, slew, load: QUIET_LOAD };
        let label = run_label(self.plan, &format!("{pin} in precharge"), &point, None);
        let r = ramp(slew);
        let (up, down) = (LEAD, LEAD + r + SETTLE);
        let stop = down + r + SETTLE;
        let mut waves = self.waves(values);
        waves.insert(pin.clone(), Wave::edges(false, &[(up, r, true), (down, r, false)]));
        let mut p = self.probes();
        p.supplies("e_rise", up, down);
        p.supplies("e_fall", down, stop);
        p.charge("pin_rise", &format!("v{}", spice(pin)), up, up + r + PIN_TAIL);
        p.charge("pin_fall", &format!("v{}", spice(pin)), down, down + r + PIN_TAIL);
        for output in self.outputs {
            p.max(&format!("max_{}", spice(output)), &spice(output), 0.0, stop);
        }
        let id = format!("q{index}r{slew}");
        Run { id, label, point, waves, loads: self.loads(QUIET_LOAD), stop, step: max_step(slew), measures: p.list, search: None }
    }

    /// A static state reached by a transient, whose end gives the node voltages that the
    /// leakage operating point starts from.
    pub fn leakage(&self, index: usize, nodes: &[String]) -> Run {
        let values = &self.plan.leakage[index];
        let point = Point { purpose: Purpose::Leakage, item: index, state: 0, slew: CLOCK_SLEW, load: QUIET_LOAD };
        let when: Vec<String> = values.iter().map(|(k, v)| format!("{k}={}", *v as u8)).collect();
        let label = format!("{} leakage, state {}", self.plan.cell, when.join(" "));
        let mut waves = self.waves(values);
        let fast = ramp(CLOCK_SLEW);
        if let Some(clock) = &self.plan.clock {
            let high = values[clock];
            let wave = if self.plan.constraints.is_empty() {
                // precharged logic evaluates once
                Wave::edges(false, &[(LEAD, fast, high)])
            } else {
                // A register captures first, its rails keeping the input rule: the state's
                // rails, or the first rail where the state ends with the clock low, are high
                // in the capturing phase, 0 in the low phase and back at the state's levels
                // in a last high phase.
                let again = LEAD + fast + REGISTER_LOW;
                let held: Vec<String> = values.keys().filter(|p| *p != clock).cloned().collect();
                let none_high = held.iter().all(|p| !values[p]);
                for (k, pin) in held.iter().enumerate() {
                    let captured = if none_high { k == 0 } else { values[pin] };
                    let edges = [(LEAD + fast + REGISTER_RETURN, fast, false), (again + fast + REGISTER_RISE, fast, values[pin])];
                    waves.insert(pin.clone(), Wave::edges(captured, &edges));
                }
                Wave::edges(true, &[(LEAD, fast, false), (again, fast, high)])
            };
            waves.insert(clock.clone(), wave);
        }
        let mut p = self.probes();
        for node in nodes {
            p.at(&format!("n_{}", node.replace('.', "_")), node, LEAKAGE_TIME - 0.01);
        }
        let id = format!("k{index}");
        Run { id, label, point, waves, loads: self.loads(QUIET_LOAD), stop: LEAKAGE_TIME, step: 0.05, measures: p.list, search: None }
    }

    /// Search for a setup or hold time at one clock slew and one pin slew.
    pub fn constraint(&self, index: usize, constraint: &Constraint, clock_slew: f64, pin_slew: f64) -> Run {
        let clock = self.plan.clock.clone().expect("registers have a clock");
        let point = Point { purpose: Purpose::Constraint, item: index, state: 0, slew: clock_slew, load: pin_slew };
        let what = match constraint.check {
            Check::Setup => "setup",
            Check::Hold => "hold",
            Check::Opening => "opening",
        };
        if constraint.check == Check::Opening {
            return self.opening(index, constraint, clock_slew, pin_slew, &clock, point, what);
        }
        let label = format!("{} {what} of {}, clock slew {clock_slew} ns, {} slew {pin_slew} ns", self.plan.cell, constraint.pin, constraint.pin);
        let (rc, rd) = (ramp(clock_slew), ramp(pin_slew));
        let fast = ramp(CLOCK_SLEW);
        let fall = LEAD + fast + HIGH_PHASE;
        let fall_mid = fall + rc / 2.0;
        let stop = fall + rc + SEARCH_TAIL;
        let mut waves = self.waves(&Values::new());
        waves.insert(clock.clone(), Wave::edges(false, &[(LEAD, fast, true), (fall, rc, false)]));
        let wave = match constraint.check {
            // the pin's 50 % point lies the searched offset before the clock's, and the pin
            // starts to return to zero at the clock's 50 % point (or right after its own rise,
            // when that ends later), since the input rule keeps the rails at zero while the
            // clock is low: a rail that stays high holds lu_rzdff_1's master head low, and a
            // later return would credit the cell with a rail that breaks the rule
            Check::Setup => Wave {
                points: vec![
                    (At::Fixed(0.0), 0.0),
                    (At::Shifted(-rd / 2.0), 0.0),
                    (At::Shifted(rd / 2.0), 1.0),
                    (At::NotBefore(fall_mid), 1.0),
                    (At::After(rd), 0.0),
                ],
            },
            // the pin rises early and returns to zero the searched offset after the clock's
            Check::Hold => {
                let up = LEAD + fast + 0.05;
                Wave {
                    points: vec![
                        (At::Fixed(0.0), 0.0),
                        (At::Fixed(up), 0.0),
                        (At::Fixed(up + fast), 1.0),
                        (At::Shifted(-rd / 2.0), 1.0),
                        (At::Shifted(rd / 2.0), 0.0),
                    ],
                }
            }
            Check::Opening => unreachable!("the opening check has its own runs"),
        };
        waves.insert(constraint.pin.clone(), wave);
        let id = format!("c{index}r{clock_slew}p{pin_slew}");
        let sign = if constraint.check == Check::Setup { 1.0 } else { -1.0 };
        let search = Search { sign, net: format!("xdut.{}", spice(&constraint.stores)), other: format!("xdut.{}", spice(&constraint.other)), edge_mid: fall_mid, quiet_until: None };
        Run { id, label, point, waves, loads: self.loads(QUIET_LOAD), stop, step: max_step(clock_slew.min(pin_slew)), measures: Vec::new(), search: Some(search) }
    }

    /// Search for the earliest rise of a pin against the clock's opening edge.  A high phase
    /// with both rails at zero and a low phase of OPENING_LOW ns come first; the opening edge
    /// then rises at the clock slew, and the pin's 50 % point lies the searched offset after
    /// it.  The output that shows the pin's rail must stay below a tenth of the supply from
    /// the opening edge to the end of its high phase.
    #[allow(clippy::too_many_arguments)]
    fn opening(&self, index: usize, constraint: &Constraint, clock_slew: f64, pin_slew: f64, clock: &str, point: Point, what: &str) -> Run {
        let label = format!("{} {what} of {}, clock slew {clock_slew} ns, {} slew {pin_slew} ns", self.plan.cell, constraint.pin, constraint.pin);
        let (rc, rd) = (ramp(clock_slew), ramp(pin_slew));
        let fast = ramp(CLOCK_SLEW);
        let down = LEAD + fast + REGISTER_LOW;
        let open = down + fast + OPENING_LOW;
        let open_mid = open + rc / 2.0;
        let close = open + rc + HIGH_PHASE;
        let stop = close + fast + SEARCH_TAIL;
        let mut waves = self.waves(&Values::new());
        waves.insert(clock.to_string(), Wave::edges(false, &[(LEAD, fast, true), (down, fast, false), (open, rc, true), (close, fast, false)]));
        waves.insert(constraint.pin.clone(), Wave { points: vec![(At::Fixed(0.0), 0.0), (At::Shifted(-rd / 2.0), 0.0), (At::Shifted(rd / 2.0), 1.0)] });
        let id = format!("c{index}r{clock_slew}p{pin_slew}");
        let search = Search { sign: -1.0, net: spice(&constraint.stores), other: spice(&constraint.other), edge_mid: open_mid, quiet_until: Some(close) };
        Run { id, label, point, waves, loads: self.loads(QUIET_LOAD), stop, step: max_step(clock_slew.min(pin_slew)), measures: Vec::new(), search: Some(search) }
    }
}

// ----------------------------------------------------------------------------
// Deck text
// ----------------------------------------------------------------------------

pub struct Setup<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub supplies: &'a [&'a str],
    pub netlist: &'a str,
    pub models: &'a str,
    pub corner: &'a Corner,
    /// Inner nets held at a level (true: VDD) in the operating point of every transient.
    pub start: Vec<(String, bool)>,
}

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

fn pwl_fixed(wave: &Wave, vdd: f64) -> Vec<String> {
    let mut out = Vec::new();
    for (at, level) in &wave.points {
        let At::Fixed(t) = at else { unreachable!("points that move with the offset are written by the search") };
        out.push(format!("{} {}", number(t * 1e-9), level * vdd));
    }
    out.push(format!("1 {}", wave.points.last().map(|p| p.1).unwrap_or(0.0) * vdd));
    out
}

/// Title, models, temperature, the extracted cell and the options of a deck.
fn head(setup: &Setup, what: &str, options: &str) -> String {
    let mut t = format!("* {} {what} at {}, generated by lutile char\n", setup.cell, setup.corner.name);
    t += setup.models;
    let _ = writeln!(t, ".temp {}", setup.corner.temp);
    let _ = writeln!(t, ".include {}", setup.netlist);
    let _ = writeln!(t, ".option {options}");
    t
}

fn high_supply(supply: &str) -> bool {
    supply == "VPWR" || supply == "VPB"
}

/// The deck: one ngspice process runs every run of one cell at one corner.
pub fn render(setup: &Setup, runs: &[Run]) -> String {
    let vdd = setup.corner.vdd;
    let mut t = head(setup, "characterisation", "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12");
    let ports: Vec<String> = setup.ports.iter().map(|p| spice(p)).collect();
    let _ = writeln!(t, "xdut {} {}", ports.join(" "), setup.cell);
    for supply in setup.supplies {
        let level = if high_supply(supply) { vdd } else { 0.0 };
        let _ = writeln!(t, "v{} {} 0 {level}", spice(supply), spice(supply));
    }
    for (net, high) in &setup.start {
        let _ = writeln!(t, ".ic v(xdut.{})={}", spice(net), if *high { vdd } else { 0.0 });
    }
    let first = &runs[0];
    for (pin, _) in &first.waves {
        let _ = writeln!(t, "v{} {} 0 pwl(0 0 1 0)", spice(pin), spice(pin));
    }
    for (output, load) in &first.loads {
        let _ = writeln!(t, "cload_{} {} 0 {}f", spice(output), spice(output), load);
    }
    t += ".control\n";
    if runs.iter().any(|r| r.search.is_some()) {
        // The search's vectors live in the const plot, so that "destroy all" keeps them.
        let names = ["sign", "offset", "limit", "reference_time", "lo", "hi", "middle", "step", "low_passes", "safe_passes", "at0", "at1", "at2", "at3", "at4", "at5"];
        for name in names {
            let _ = writeln!(t, "let {name} = 0");
        }
    }
    for run in runs {
        let _ = writeln!(t, "echo \"@@ begin {}\"", run.id);
        for (pin, wave) in &run.waves {
            if wave.points.iter().all(|(at, _)| matches!(at, At::Fixed(_))) {
                let _ = writeln!(t, "alter @v{}[pwl] = [ {} ]", spice(pin), pwl_fixed(wave, vdd).join(" "));
            }
        }
        for (output, load) in &run.loads {
            let _ = writeln!(t, "alter cload_{} = {}", spice(output), number(load * 1e-15));
        }
        match &run.search {
            None => {
                let _ = writeln!(t, "tran {} {} 0 {}", number(run.step * 1e-9), number(run.stop * 1e-9), number(run.step * 1e-9));
                let mut names = Vec::new();
                for (name, body) in &run.measures {
                    let _ = writeln!(t, "meas tran {name} {body}");
                    names.push(format!("{name}=$&{name}"));
                }
                let _ = writeln!(t, "echo \"@@ {} {}\"", run.id, names.join(" "));
                t += "destroy all\n";
            }
            Some(search) => {
                let _ = writeln!(t, "{SEARCH_OPTIONS}");
                t += &search_text(run, search, vdd);
                let _ = writeln!(t, "{TABLE_OPTIONS}");
            }
        }
    }
    t += "quit\n.endc\n.end\n";
    t
}

/// Nets of the extracted cell that its sources do not drive: inner nets and outputs, as the
/// deck names them.
pub fn driven_nodes(netlist: &str, inputs: &[String], supplies: &[&str]) -> Result<Vec<String>, String> {
    let netlist = crate::extracted::Netlist::read(netlist)?;
    let fixed: Vec<String> = inputs.iter().map(|s| spice(s)).chain(supplies.iter().map(|s| spice(s))).collect();
    let ports: Vec<String> = netlist.ports.iter().map(|p| spice(p)).collect();
    let mut nodes = std::collections::BTreeSet::new();
    for device in &netlist.devices {
        nodes.extend(device.iter().map(|n| spice(n)));
    }
    for (a, b, _) in &netlist.capacitors {
        nodes.insert(spice(a));
        nodes.insert(spice(b));
    }
    Ok(nodes
        .into_iter()
        .filter(|n| !fixed.contains(n) && n != "0")
        .map(|n| if ports.contains(&n) { n } else { format!("xdut.{n}") })
        .collect())
}

/// One operating point for every leakage state: each state is its own copy of the cell and
/// its sources, started from the node voltages that its transient ended with.  Prints the
/// power of all sources of each state.
pub fn leakage_deck(setup: &Setup, states: &[(String, Values, BTreeMap<String, f64>)]) -> String {
    let vdd = setup.corner.vdd;
    let mut t = head(setup, "leakage", "klu abstol=1e-15 itl1=1000");
    let ports: Vec<String> = setup.ports.iter().map(|p| spice(p)).collect();
    let mut powers = Vec::new();
    for (k, (_, values, nodes)) in states.iter().enumerate() {
        let _ = writeln!(t, ".subckt state{k}");
        let _ = writeln!(t, "xdut {} {}", ports.join(" "), setup.cell);
        let mut terms = Vec::new();
        let levels = setup.supplies.iter().map(|s| (s.to_string(), high_supply(s))).chain(values.iter().map(|(p, v)| (p.clone(), *v)));
        for (pin, high) in levels {
            let level = if high { vdd } else { 0.0 };
            let _ = writeln!(t, "v{} {} 0 {level}", spice(&pin), spice(&pin));
            terms.push(format!("- ({level}) * i(v.x{k}.v{})", spice(&pin)));
        }
        let _ = writeln!(t, ".ends\nx{k} state{k}");
        for (node, v) in nodes {
            let _ = writeln!(t, ".nodeset v(x{k}.{node})={v}");
        }
        powers.push(terms.join(" "));
    }
    t += ".control\nop\n";
    for (k, (id, _, _)) in states.iter().enumerate() {
        let _ = writeln!(t, "let power{k} = {}", powers[k]);
        let _ = writeln!(t, "echo \"@@ begin {id}\"\necho \"@@ {id} power=$&power{k}\"");
    }
    t += "quit\n.endc\n.end\n";
    t
}

/// Bisection of the pin's offset inside the control block.  The first run, at the safe end,
/// gives the master's reference time; each later run passes when the stored net is past half
/// the supply by PUSHOUT times that time and the other net stayed below a tenth.
fn search_text(run: &Run, search: &Search, vdd: f64) -> String {
    let (pin, wave) = run.waves.iter().find(|(_, w)| w.points.iter().any(|(a, _)| matches!(a, At::Shifted(_)))).expect("a search shifts one pin");
    // a point that follows the one before reads that point's time from the deck, which only
    // a point that moves with the offset writes
    for (k, (at, _)) in wave.points.iter().enumerate() {
        if matches!(at, At::NotBefore(_) | At::After(_)) {
            assert!(k > 0 && !matches!(wave.points[k - 1].0, At::Fixed(_)), "{}: point {k} of {pin} follows no point that moves with the offset", run.id);
        }
    }
    let mut t = String::new();
    let alter = |t: &mut String| {
        let mut words = Vec::new();
        for (k, (at, level)) in wave.points.iter().enumerate() {
            match at {
                At::Fixed(x) => words.push(format!("{} {}", number(x * 1e-9), level * vdd)),
                At::Shifted(dx) => {
                    let _ = writeln!(t, "let const.at{k} = {} - offset + {}", number(search.edge_mid * 1e-9), number(dx * 1e-9));
                    words.push(format!("$&at{k} {}", level * vdd));
                }
                At::NotBefore(x) => {
                    let _ = writeln!(t, "let const.at{k} = at{} + {}", k - 1, number(NOT_BEFORE_GAP * 1e-9));
                    let _ = writeln!(t, "if at{k} lt {}\nlet const.at{k} = {}\nend", number(x * 1e-9), number(x * 1e-9));
                    words.push(format!("$&at{k} {}", level * vdd));
                }
                At::After(dx) => {
                    let _ = writeln!(t, "let const.at{k} = at{} + {}", k - 1, number(dx * 1e-9));
                    words.push(format!("$&at{k} {}", level * vdd));
                }
            }
        }
        words.push(format!("1 {}", wave.points.last().unwrap().1 * vdd));
        let _ = writeln!(t, "alter @v{}[pwl] = [ {} ]", spice(pin), words.join(" "));
    };
    let tran = format!("tran {} {} 0 {}", number(run.step * 1e-9), number(run.stop * 1e-9), number(run.step * 1e-9));
    let half = vdd / 2.0;
    let edge = number(search.edge_mid * 1e-9);
    let net = &search.net;
    let other = &search.other;
    let low = ZERO_BELOW * vdd;
    let search_low = number(SEARCH_LOW * 1e-9);
    let high = number(SEARCH_HIGH * 1e-9);

    // a trial's measures and the condition under which it passes
    let (measures, passes) = match search.quiet_until {
        None => (
            format!("meas tran stored find v({net}) at=$&limit\nmeas tran leaked max v({other}) from={edge} to=$&limit"),
            format!("(stored gt {half}) and (leaked lt {low})"),
        ),
        Some(until) => (format!("meas tran shown max v({net}) from={edge} to={}", number(until * 1e-9)), format!("(shown lt {low})")),
    };
    let _ = writeln!(t, "let const.sign = {}", search.sign);
    let _ = writeln!(t, "let const.offset = sign * {high}");
    alter(&mut t);
    let _ = writeln!(t, "{tran}");
    match search.quiet_until {
        None => {
            let _ = writeln!(t, "meas tran reference trig at={edge} targ v({net}) val={half} rise=1 td={edge}");
            let _ = writeln!(t, "let const.reference_time = reference");
            let _ = writeln!(t, "let const.limit = {edge} + {PUSHOUT} * reference");
        }
        // no reference: the opening check judges quiet outputs alone
        Some(_) => t += "let const.reference_time = 0\n",
    }
    // the safe end is judged as every trial is, so that a search in which nothing stores
    // fails rather than giving its start value
    let _ = writeln!(t, "{measures}");
    let _ = writeln!(t, "let const.safe_passes = {passes}");
    t += "destroy all\n";
    let _ = writeln!(t, "let const.lo = {search_low}");
    let _ = writeln!(t, "let const.hi = {high}");
    let _ = writeln!(t, "let const.offset = sign * lo");
    alter(&mut t);
    let _ = writeln!(t, "{tran}");
    let _ = writeln!(t, "{measures}");
    let _ = writeln!(t, "let const.low_passes = {passes}");
    t += "if low_passes\n  let const.hi = lo\nend\n";
    t += "destroy all\n";
    let _ = writeln!(t, "let const.step = 0\nwhile (step lt {}) and (low_passes eq 0)", SEARCH_STEPS);
    t += "  let const.middle = (lo + hi) / 2\n  let const.offset = sign * middle\n";
    alter(&mut t);
    let _ = writeln!(t, "  {tran}");
    for line in measures.lines() {
        let _ = writeln!(t, "  {line}");
    }
    let _ = writeln!(t, "  if {passes}\n    let const.hi = middle\n  else\n    let const.lo = middle\n  end");
    t += "  destroy all\n  let const.step = step + 1\nend\n";
    let _ = writeln!(t, "echo \"@@ {} value=$&hi reference=$&reference_time low_passes=$&low_passes safe_passes=$&safe_passes\"", run.id);
    t
}
