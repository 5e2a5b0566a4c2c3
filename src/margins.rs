// ============================================================================
// margins.rs  Dynamic margins of the extracted cells: charge-sharing droop, the
//             shortest clock phases and the longest evaluate phase
// ============================================================================
//
// Every figure comes from transients of one cell with 5 fF on each output, its inputs
// driven by straight ramps.  A cycle starts with the clock's rise; its high phase and the
// low phase after it take their lengths from a Schedule, and times are those of the 50 %
// points of the ramps.  The phase searches are bisections with a fixed number of steps
// between stated bounds.

use crate::characterise::plan::{functions, pairs};
use crate::cycles::{ONE_ABOVE, ZERO_BELOW};
use crate::spice::{de_bruijn, EDGE, FIRST_RISE, HIGH};
use crate::logic::{Expr, Values};
use crate::source::{CellSource, Phase};
pub use crate::wave::Wave;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const LOAD_FF: f64 = 5.0;
/// A late input rises this fraction of the high phase after the clock.
pub const LATE: f64 = 0.6;
/// Bounds of the shortest-phase searches, ns: a phase of one ramp, and the nominal phase.
pub const PHASE_BOUNDS: (f64, f64) = (EDGE, HIGH);
pub const PHASE_STEPS: u32 = 8;
/// Bounds of the longest-evaluate search, ns.  Its steps halve the ratio of the bounds.
pub const LONGEST_BOUNDS: (f64, f64) = (HIGH, 100_000.0);
pub const LONGEST_STEPS: u32 = 8;

// ----------------------------------------------------------------------------
// Bisection
// ----------------------------------------------------------------------------

/// Side of the answer on which a search's judge passes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Passes {
    /// Every value above the answer passes (a shortest phase).
    Above,
    /// Every value below the answer passes (a longest phase).
    Below,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    /// The passing end of the last bracket.
    pub value: f64,
    /// Width of the last bracket.
    pub step: f64,
    /// Every value judged, in order, and whether it passed.
    pub trials: Vec<(f64, bool)>,
}

/// Bisection between `lo` and `hi` in `steps` halvings.  The end on the passing side must
/// pass and the other end must fail, or the search fails; so does any judgement that
/// cannot be read.
pub fn bisect(lo: f64, hi: f64, steps: u32, passes: Passes, judge: &mut dyn FnMut(f64) -> Result<bool, String>) -> Result<Found, String> {
    if !(lo.is_finite() && hi.is_finite() && lo < hi) {
        return Err(format!("bounds {lo} and {hi} are not two finite values in order"));
    }
    let (mut pass, mut fail) = match passes {
        Passes::Above => (hi, lo),
        Passes::Below => (lo, hi),
    };
    let mut trials = Vec::new();
    let ok = judge(pass)?;
    trials.push((pass, ok));
    if !ok {
        return Err(format!("the bounds do not bracket the answer: {pass} fails"));
    }
    let ok = judge(fail)?;
    trials.push((fail, ok));
    if ok {
        return Err(format!("the bounds do not bracket the answer: {fail} passes"));
    }
    for _ in 0..steps {
        let middle = (pass + fail) / 2.0;
        let ok = judge(middle)?;
        trials.push((middle, ok));
        if ok {
            pass = middle;
        } else {
            fail = middle;
        }
    }
    Ok(Found { value: pass, step: (pass - fail).abs(), trials })
}

// ----------------------------------------------------------------------------
// Worst over cells
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct CellFigure {
    pub cell: String,
    pub value: f64,
    pub detail: String,
}

/// The worst figure: the greatest when `larger_is_worse`, else the least.  Of equal values
/// the first is kept.  No figure, or one that is not a number, is an error.
pub fn worst(figures: &[CellFigure], larger_is_worse: bool) -> Result<&CellFigure, String> {
    let mut best: Option<&CellFigure> = None;
    for figure in figures {
        if !figure.value.is_finite() {
            return Err(format!("{}: the figure {} is not a number", figure.cell, figure.value));
        }
        let worse = match best {
            None => true,
            Some(b) if larger_is_worse => figure.value > b.value,
            Some(b) => figure.value < b.value,
        };
        if worse {
            best = Some(figure);
        }
    }
    best.ok_or_else(|| "no cell gave the figure".to_string())
}

// ----------------------------------------------------------------------------
// Clock schedule and input orders
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Schedule {
    pub high: f64,
    pub low: f64,
    pub cycles: usize,
}

impl Schedule {
    pub fn rise(&self, k: usize) -> f64 {
        // the margins bench times the 50 % points, so its first rise is centred on FIRST_RISE
        FIRST_RISE + k as f64 * (self.high + self.low)
    }
    pub fn fall(&self, k: usize) -> f64 {
        self.rise(k) + self.high
    }
    pub fn stop(&self) -> f64 {
        self.rise(self.cycles) + EDGE
    }
    /// Start and end of a phase of cycle k.
    pub fn window(&self, k: usize, phase: Phase) -> (f64, f64) {
        match phase {
            Phase::High => (self.rise(k), self.fall(k)),
            Phase::Low => (self.fall(k), self.rise(k + 1)),
            Phase::Cycle => (self.rise(k), self.rise(k + 1)),
        }
    }
}

/// When the rail of an input pair that carries the cycle's value rises.  It falls with the
/// clock.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Arrival {
    /// With the clock's rise.
    AtRise,
    /// LATE of the high phase after the rise.
    Late,
    /// In the middle of the low phase before.
    Early,
    /// With the rise, after the other rail has risen and fallen in the low phase before.
    AfterPulse,
    /// Neither rail rises: a cycle without data.
    Never,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cycle {
    /// The value of each input pair, true for its first rail.
    pub bits: Vec<bool>,
    pub arrival: Vec<Arrival>,
    pub order: String,
    /// Whether the outputs of the cycle are judged.
    pub judged: bool,
}

fn bits_of(vector: usize, pairs: usize) -> Vec<bool> {
    (0..pairs).map(|i| vector >> (pairs - 1 - i) & 1 == 1).collect()
}

// ----------------------------------------------------------------------------
// The cell under test
// ----------------------------------------------------------------------------

pub struct Dut<'a> {
    pub source: &'a CellSource,
    pub clock: String,
    pub pairs: Vec<(String, String)>,
    functions: Vec<(String, Expr)>,
}

impl<'a> Dut<'a> {
    pub fn new(source: &'a CellSource) -> Result<Dut<'a>, String> {
        let cell = &source.cell;
        let clock = cell.clock.clone().ok_or_else(|| format!("{}: the margins bench needs a clocked cell", cell.name))?;
        let data: Vec<String> = cell.inputs.iter().filter(|i| **i != clock).cloned().collect();
        let pairs = pairs(&data);
        if pairs.is_empty() || pairs.len() * 2 != data.len() {
            return Err(format!("{}: the margins bench needs inputs in rail pairs beside the clock", cell.name));
        }
        if source.circuit.held.is_empty() {
            return Err(format!("{}: the source names no held node", cell.name));
        }
        Ok(Dut { source, clock, pairs, functions: functions(source)? })
    }

    pub fn name(&self) -> &str {
        &self.source.cell.name
    }

    fn register(&self) -> bool {
        self.source.cell.register.is_some()
    }

    /// Values of the input rails in a cycle's high phase: both 0 for a pair without data.
    fn rails(&self, cycle: &Cycle) -> Values {
        let mut values = Values::new();
        for (((t, c), bit), arrival) in self.pairs.iter().zip(&cycle.bits).zip(&cycle.arrival) {
            let data = *arrival != Arrival::Never;
            values.insert(t.clone(), data && *bit);
            values.insert(c.clone(), data && !*bit);
        }
        values
    }

    /// The outputs' values in the high phase of each cycle, where they are known: a
    /// register's state is the first pair's value of the cycle before, and neither IQ nor
    /// IQN after a cycle without data on that pair.
    pub fn expected(&self, cycles: &[Cycle]) -> Result<Vec<Option<Values>>, String> {
        let mut out = Vec::new();
        for (k, cycle) in cycles.iter().enumerate() {
            let mut values = self.rails(cycle);
            values.insert(self.clock.clone(), true);
            if self.register() {
                let Some(before) = k.checked_sub(1).map(|j| &cycles[j]) else {
                    out.push(None);
                    continue;
                };
                let data = before.arrival[0] != Arrival::Never;
                values.insert("IQ".into(), data && before.bits[0]);
                values.insert("IQN".into(), data && !before.bits[0]);
            }
            let mut outputs = Values::new();
            for (name, f) in &self.functions {
                outputs.insert(name.clone(), f.eval(&values)?);
            }
            out.push(Some(outputs));
        }
        Ok(out)
    }

    /// Cycles of the droop deck: every order over the cell's vectors.  A single pair goes
    /// through all four of its transitions in each order, several pairs through their
    /// vectors in counting order.  Orders: each pair with the clock and the rest late, each
    /// pair late and the rest with the clock, every rail in the low phase before, and every
    /// rail after its partner has pulsed in the low phase before.  A register takes only the
    /// first orders, because its input rule keeps its rails at zero while the clock is low.
    pub fn share_cycles(&self) -> Vec<Cycle> {
        let n = self.pairs.len();
        let mut orders: Vec<(String, Vec<Arrival>)> = Vec::new();
        if n == 1 {
            orders.push(("with the clock".into(), vec![Arrival::AtRise]));
            orders.push(("late".into(), vec![Arrival::Late]));
        } else {
            for (i, (name, _)) in self.pairs.iter().enumerate() {
                let mut a = vec![Arrival::Late; n];
                a[i] = Arrival::AtRise;
                orders.push((format!("{name} with the clock, the rest late"), a));
                let mut a = vec![Arrival::AtRise; n];
                a[i] = Arrival::Late;
                orders.push((format!("{name} late, the rest with the clock"), a));
            }
        }
        // a register's rails must stay at zero while its clock is low (its input rule)
        if !self.register() {
            orders.push(("every rail in the low phase before".into(), vec![Arrival::Early; n]));
            orders.push(("after the other rail's pulse in the low phase before".into(), vec![Arrival::AfterPulse; n]));
        }
        let vectors: Vec<usize> = if n == 1 { de_bruijn(2, 2) } else { (0..1 << n).collect() };
        let mut cycles = Vec::new();
        for (order, arrival) in &orders {
            for &v in &vectors {
                cycles.push(Cycle { bits: bits_of(v, n), arrival: arrival.clone(), order: order.clone(), judged: true });
            }
        }
        self.with_lead(cycles)
    }

    /// Cycles of the phase decks: every input with the clock, through every transition
    /// between two vectors (a de Bruijn sequence), three of a single pair.
    pub fn phase_cycles(&self) -> Vec<Cycle> {
        let n = self.pairs.len();
        let vectors = if n == 1 { de_bruijn(2, 3) } else { de_bruijn(1 << n, 2) };
        let cycles = vectors
            .iter()
            .map(|&v| Cycle { bits: bits_of(v, n), arrival: vec![Arrival::AtRise; n], order: "with the clock".into(), judged: true })
            .collect();
        self.with_lead(cycles)
    }

    /// Cycles of the longest-evaluate deck: every vector once, with the clock.  A register
    /// takes 1, 0, 1, then a cycle without data, 1, another cycle without data and 0, so
    /// that each rail also rises with the clock in a high phase in which the slave holds
    /// nothing from the cycle before.
    pub fn long_cycles(&self) -> Vec<Cycle> {
        let n = self.pairs.len();
        let with_clock = |v: usize| Cycle { bits: bits_of(v, n), arrival: vec![Arrival::AtRise; n], order: "with the clock".into(), judged: true };
        if self.register() && n == 1 {
            let none = Cycle { bits: vec![false], arrival: vec![Arrival::Never], order: "without data".into(), judged: true };
            let cycles = vec![with_clock(1), with_clock(0), with_clock(1), none.clone(), with_clock(1), none, with_clock(0)];
            return self.with_lead(cycles);
        }
        let vectors: Vec<usize> = if n == 1 { vec![1, 0, 1] } else { (0..1 << n).collect() };
        self.with_lead(vectors.into_iter().map(with_clock).collect())
    }

    /// Two unjudged cycles before, which repeat the sequence's last two, so that the first
    /// judged cycle starts from the state that a repeating sequence leaves; and after a
    /// register's sequence one more cycle, whose outputs show its last value.  Those cycles
    /// take their rails with the clock, and a pair without data stays without data.
    fn with_lead(&self, cycles: Vec<Cycle>) -> Vec<Cycle> {
        let with_clock = |arrival: &[Arrival]| -> Vec<Arrival> {
            arrival.iter().map(|a| if *a == Arrival::Never { Arrival::Never } else { Arrival::AtRise }).collect()
        };
        let mut out: Vec<Cycle> = cycles.iter().rev().take(2).rev().cloned().map(|mut c| {
            c.judged = false;
            c.arrival = with_clock(&c.arrival);
            c.order = "lead-in".into();
            c
        }).collect();
        let first = cycles.first().cloned();
        out.extend(cycles);
        if self.register() {
            if let Some(mut c) = first {
                c.arrival = with_clock(&c.arrival);
                c.order = "trailer".into();
                out.push(c);
            }
        }
        out
    }

    /// Windows in which each held net must stay high: (net, cycle, start, end).
    pub fn held_windows(&self, cycles: &[Cycle], schedule: &Schedule) -> Result<Vec<(String, usize, f64, f64)>, String> {
        let expected = self.expected(cycles)?;
        let mut out = Vec::new();
        for held in &self.source.circuit.held {
            let f = Expr::parse(&held.high_while)?;
            for (k, cycle) in cycles.iter().enumerate() {
                if !cycle.judged {
                    continue;
                }
                let Some(outputs) = &expected[k] else { continue };
                let mut values = self.rails(cycle);
                values.extend(outputs.clone());
                if f.eval(&values)? {
                    let (a, b) = schedule.window(k, held.phase);
                    out.push((held.net.clone(), k, a, b));
                }
            }
        }
        Ok(out)
    }
}

// ----------------------------------------------------------------------------
// Waves
// ----------------------------------------------------------------------------

/// Level changes of the clock and of every input rail, by pin name.
pub fn changes(dut: &Dut, cycles: &[Cycle], schedule: &Schedule) -> Result<BTreeMap<String, Vec<(f64, bool)>>, String> {
    let mut out: BTreeMap<String, Vec<(f64, bool)>> = BTreeMap::new();
    let clock = out.entry(dut.clock.clone()).or_default();
    for k in 0..cycles.len() {
        clock.push((schedule.rise(k), true));
        clock.push((schedule.fall(k), false));
    }
    for (t, c) in &dut.pairs {
        out.entry(t.clone()).or_default();
        out.entry(c.clone()).or_default();
    }
    for (k, cycle) in cycles.iter().enumerate() {
        let rise = schedule.rise(k);
        for (i, (t, c)) in dut.pairs.iter().enumerate() {
            let (on, off) = if cycle.bits[i] { (t, c) } else { (c, t) };
            let up = match cycle.arrival[i] {
                Arrival::AtRise | Arrival::AfterPulse => rise,
                Arrival::Late => rise + LATE * schedule.high,
                Arrival::Early => rise - schedule.low / 2.0,
                Arrival::Never => continue,
            };
            if cycle.arrival[i] == Arrival::AfterPulse {
                let pulse = out.get_mut(off).unwrap();
                pulse.push((rise - 0.75 * schedule.low, true));
                pulse.push((rise - 0.25 * schedule.low, false));
            }
            let rail = out.get_mut(on).unwrap();
            rail.push((up, true));
            rail.push((schedule.fall(k), false));
        }
    }
    for (pin, list) in out.iter_mut() {
        list.sort_by(|a, b| a.0.total_cmp(&b.0));
        if list.first().is_some_and(|c| c.0 < EDGE) {
            return Err(format!("{pin} changes at {} ns, before the run starts", list[0].0));
        }
        for w in list.windows(2) {
            if w[1].0 - w[0].0 < EDGE - 1e-9 || w[0].1 == w[1].1 {
                return Err(format!("{pin}: changes at {} ns and {} ns overlap", w[0].0, w[1].0));
            }
        }
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Judgements
// ----------------------------------------------------------------------------

/// Wrong outputs of the judged cycles.  In each high phase an output that is 1 must stand
/// above ONE_ABOVE of VDD at the phase's end, and one that is 0 below ZERO_BELOW of VDD
/// throughout; at the end of each low phase every output is below ZERO_BELOW of VDD.
pub fn wrong_outputs(dut: &Dut, cycles: &[Cycle], schedule: &Schedule, wave: &Wave, vdd: f64) -> Result<Vec<String>, String> {
    let expected = dut.expected(cycles)?;
    let mut wrong = Vec::new();
    for (k, cycle) in cycles.iter().enumerate() {
        if !cycle.judged {
            continue;
        }
        let Some(outputs) = &expected[k] else { continue };
        for (output, one) in outputs {
            let net = output.to_ascii_lowercase();
            if *one {
                let v = wave.at(&net, schedule.fall(k))?;
                if v < ONE_ABOVE * vdd {
                    wrong.push(format!("cycle {k}: {output} = {v:.3} V at the end of the high phase, below {:.0} % of VDD", ONE_ABOVE * 100.0));
                }
            } else {
                let (_, v) = wave.range(&net, schedule.rise(k), schedule.fall(k))?;
                if v > ZERO_BELOW * vdd {
                    wrong.push(format!("cycle {k}: {output} reaches {v:.3} V in the high phase, above {:.0} % of VDD", ZERO_BELOW * 100.0));
                }
            }
            let v = wave.at(&net, schedule.rise(k + 1))?;
            if v > ZERO_BELOW * vdd {
                wrong.push(format!("cycle {k}: {output} = {v:.3} V at the end of the low phase, above {:.0} % of VDD", ZERO_BELOW * 100.0));
            }
        }
    }
    Ok(wrong)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Droop {
    pub net: String,
    pub cycle: usize,
    pub pct: f64,
}

/// The greatest droop below VDD of any held net in a window where it must stay high, in
/// percent of VDD.  Of equal droops the first is kept.
pub fn worst_droop(windows: &[(String, usize, f64, f64)], wave: &Wave, vdd: f64) -> Result<Droop, String> {
    let mut worst: Option<Droop> = None;
    for (net, k, a, b) in windows {
        let (lo, _) = wave.range(&format!("xdut.{}", net.to_ascii_lowercase()), *a, *b)?;
        let pct = (vdd - lo) / vdd * 100.0;
        if worst.as_ref().map_or(true, |w| pct > w.pct) {
            worst = Some(Droop { net: net.clone(), cycle: *k, pct });
        }
    }
    worst.ok_or_else(|| "no window in which a held net must stay high".into())
}

/// The droop of a droop run.  A wrong output in any judged cycle fails the run, because a
/// node that droops into a false evaluation may still droop less than the limit.
pub fn judge_droop(dut: &Dut, cycles: &[Cycle], schedule: &Schedule, wave: &Wave, vdd: f64) -> Result<Droop, String> {
    let wrong = wrong_outputs(dut, cycles, schedule, wave, vdd)?;
    if !wrong.is_empty() {
        return Err(format!("{} wrong output(s) in the droop run: {}", wrong.len(), wrong.join("; ")));
    }
    worst_droop(&dut.held_windows(cycles, schedule)?, wave, vdd)
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

/// Where the models and the cells come from, and the corner's supply.
pub struct Setup {
    /// Models, temperature and parameters, as lines of a deck.
    pub header: String,
    /// Extracted netlist of each cell.
    pub netlists: BTreeMap<String, PathBuf>,
    pub vdd: f64,
    pub corner: String,
}

/// A header given by signoff must be of the corner asked for: its temperature, its vdd
/// parameter and the process of its model section (the kit's parameters_fet_PROCESS file).
/// ss and ff run at the same temperature, so each of the three is required.
pub fn check_header(text: &str, corner: &crate::corner::Corner) -> Result<(), String> {
    let mut temp = None;
    let mut vdd = None;
    let mut processes = Vec::new();
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if let Some(rest) = lower.strip_prefix(".temp") {
            temp = Some(rest.trim().parse::<f64>().map_err(|_| format!("unreadable temperature line '{line}'"))?);
        } else if let Some(rest) = lower.strip_prefix(".param") {
            let joined = rest.split('=').map(|part| part.trim()).collect::<Vec<_>>().join("=");
            for assignment in joined.split_whitespace() {
                if let Some(value) = assignment.strip_prefix("vdd=") {
                    vdd = Some(value.parse::<f64>().map_err(|_| format!("unreadable supply line '{line}'"))?);
                }
            }
        } else if lower.starts_with(".include") || lower.starts_with(".lib") {
            if let Some(at) = lower.find("parameters_fet_") {
                let process: String = lower[at + "parameters_fet_".len()..].chars().take_while(|c| c.is_ascii_alphanumeric()).collect();
                processes.push(process);
            }
        }
    }
    match temp {
        Some(t) if (t - corner.temp).abs() < 1e-9 => {}
        Some(t) => return Err(format!("temperature {t} C differs from {} C of {}", corner.temp, corner.name)),
        None => return Err("no .temp line".into()),
    }
    match vdd {
        Some(v) if (v - corner.vdd).abs() < 1e-9 => {}
        Some(v) => return Err(format!("vdd {v} V differs from {} V of {}", corner.vdd, corner.name)),
        None => return Err("no vdd parameter".into()),
    }
    if processes.is_empty() {
        return Err("no model section of the kit (no parameters_fet file is included)".into());
    }
    if let Some(other) = processes.iter().find(|p| **p != corner.process) {
        return Err(format!("the models are of process {other}, not {} of {}", corner.process, corner.name));
    }
    Ok(())
}

/// The deck of one run: the cell, its loads and sources, and a wrdata of the outputs and
/// held nets.
pub fn deck(setup: &Setup, dut: &Dut, cycles: &[Cycle], schedule: &Schedule, what: &str, probes: &[String]) -> Result<String, String> {
    let cell = dut.name();
    let netlist = setup.netlists.get(cell).ok_or_else(|| format!("{cell}: no extracted netlist"))?;
    let vdd = setup.vdd;
    let mut t = format!("* {cell} margins: {what} at {}, generated by lutile margins\n", setup.corner);
    t += &setup.header;
    if !t.ends_with('\n') {
        t.push('\n');
    }
    let _ = writeln!(t, ".include {}", netlist.display());
    t += ".option klu\n";
    let ports: Vec<String> = dut.source.ports().iter().map(|p| p.to_ascii_lowercase()).collect();
    let _ = writeln!(t, "xdut {} {cell}", ports.join(" "));
    for supply in dut.source.supplies() {
        let level = if *supply == "VPWR" || *supply == "VPB" { vdd } else { 0.0 };
        let _ = writeln!(t, "v{0} {0} 0 {level}", supply.to_ascii_lowercase());
    }
    for output in &dut.source.cell.outputs {
        let _ = writeln!(t, "c{0} {0} 0 {LOAD_FF}f", output.to_ascii_lowercase());
    }
    for (pin, list) in changes(dut, cycles, schedule)? {
        // the changes are the ramps' middles
        let starts: Vec<(f64, bool)> = list.iter().map(|&(at, high)| (at - EDGE / 2.0, high)).collect();
        let _ = writeln!(t, "v{0} {0} 0 {1}", pin.to_ascii_lowercase(), crate::spice::pwl(false, &starts, EDGE, &vdd.to_string()));
    }
    // The ramps' corners are breakpoints and the truncation error sets the step on the
    // edges; between them the step may grow to 1/200 of the longer phase, and to no more
    // than 10 ps in the nominal and shorter phases.
    let max_step = (schedule.high.max(schedule.low) / 200.0).max(0.01);
    t += ".control\nset wr_singlescale\n";
    let _ = writeln!(t, "tran 10p {:.4}n 0 {:.4}n", schedule.stop(), max_step);
    let vectors: Vec<String> = probes.iter().map(|p| format!("v({p})")).collect();
    let _ = writeln!(t, "wrdata wave.txt {}", vectors.join(" "));
    t += "quit\n.endc\n.end\n";
    Ok(t)
}

/// Runs one deck in `folder` on one thread and reads its waveform.
pub fn simulate(folder: &Path, text: &str, probes: &[String]) -> Result<Wave, String> {
    let _ = std::fs::remove_file(folder.join("wave.txt"));
    crate::spice::run_clean(folder, "margins", text)?;
    let text = std::fs::read_to_string(folder.join("wave.txt")).map_err(|e| format!("{}: no waveform: {e}", folder.display()))?;
    Wave::read(&text, probes).map_err(|e| format!("{}/wave.txt: {e}", folder.display()))
}

/// Nets written by a run: the outputs, then the held nets inside the cell.
pub fn probes(dut: &Dut) -> Vec<String> {
    let mut out: Vec<String> = dut.source.cell.outputs.iter().map(|o| o.to_ascii_lowercase()).collect();
    for held in &dut.source.circuit.held {
        let net = format!("xdut.{}", held.net.to_ascii_lowercase());
        if !out.contains(&net) {
            out.push(net);
        }
    }
    out
}

// ----------------------------------------------------------------------------
// Figures of one cell
// ----------------------------------------------------------------------------

pub struct CellMargins {
    pub droop: Droop,
    pub droop_order: String,
    pub min_precharge: Found,
    pub min_evaluate: Found,
    /// The longest high phase, where it was asked for: found by bisection, or the upper
    /// bound when that passes.
    pub longest: Option<Longest>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Longest {
    Found(Found),
    /// No false evaluation at the upper bound, the one value judged.
    AtBound(f64),
}

impl Longest {
    pub fn value(&self) -> f64 {
        match self {
            Longest::Found(f) => f.value,
            Longest::AtBound(b) => *b,
        }
    }
}

/// The longest passing value from `lo` to `hi`.  `hi` is judged first, and where it passes
/// it is the answer, a bound of the search.  Otherwise the logarithm of the value is
/// bisected in `steps` halvings, which fails unless `lo` passes.
pub fn longest_search(lo: f64, hi: f64, steps: u32, judge: &mut dyn FnMut(f64) -> Result<bool, String>) -> Result<Longest, String> {
    if !(lo > 0.0 && lo.is_finite() && hi.is_finite() && lo < hi) {
        return Err(format!("bounds {lo} and {hi} are not two positive values in order"));
    }
    if judge(hi)? {
        return Ok(Longest::AtBound(hi));
    }
    let top = hi.log10();
    let mut log = |x: f64| if x == top { Ok(false) } else { judge(10f64.powf(x)) };
    let found = bisect(lo.log10(), top, steps, Passes::Below, &mut log)?;
    let to_ns = |x: f64| 10f64.powf(x);
    let mut trials = vec![(hi, false)];
    trials.extend(found.trials.iter().filter(|(x, _)| *x != top).map(|(x, ok)| (to_ns(*x), *ok)));
    Ok(Longest::Found(Found { value: to_ns(found.value), step: to_ns(found.value + found.step) - to_ns(found.value), trials }))
}

/// Whether the cell gives correct outputs in every judged cycle of `schedule`.
fn phase_passes(setup: &Setup, dut: &Dut, cycles: &[Cycle], schedule: &Schedule, folder: &Path, what: &str) -> Result<bool, String> {
    let probes = probes(dut);
    let text = deck(setup, dut, cycles, schedule, what, &probes)?;
    let wave = simulate(folder, &text, &probes)?;
    let wrong = wrong_outputs(dut, cycles, schedule, &wave, setup.vdd)?;
    std::fs::write(folder.join("wrong.txt"), wrong.join("\n") + "\n").map_err(|e| e.to_string())?;
    Ok(wrong.is_empty())
}

fn ps_folder(root: &Path, what: &str, ns: f64) -> PathBuf {
    root.join(what).join(format!("{:.1}ps", ns * 1000.0))
}

pub fn cell_margins(setup: &Setup, dut: &Dut, root: &Path, longest: bool) -> Result<CellMargins, String> {
    let root = root.join(dut.name());

    // droop, at the nominal phases
    let cycles = dut.share_cycles();
    let schedule = Schedule { high: HIGH, low: HIGH, cycles: cycles.len() };
    let probes = probes(dut);
    let text = deck(setup, dut, &cycles, &schedule, "charge sharing", &probes)?;
    let wave = simulate(&root.join("share"), &text, &probes)?;
    let droop = judge_droop(dut, &cycles, &schedule, &wave, setup.vdd).map_err(|e| format!("{} share_droop: {e}", dut.name()))?;
    let droop_order = cycles[droop.cycle].order.clone();

    // shortest phases
    let cycles = dut.phase_cycles();
    let (lo, hi) = PHASE_BOUNDS;
    let mut low = |t: f64| {
        let s = Schedule { high: HIGH, low: t, cycles: cycles.len() };
        phase_passes(setup, dut, &cycles, &s, &ps_folder(&root, "precharge", t), "low phase")
    };
    let min_precharge = bisect(lo, hi, PHASE_STEPS, Passes::Above, &mut low).map_err(|e| format!("{} min_precharge: {e}", dut.name()))?;
    let mut high = |t: f64| {
        let s = Schedule { high: t, low: HIGH, cycles: cycles.len() };
        phase_passes(setup, dut, &cycles, &s, &ps_folder(&root, "evaluate", t), "high phase")
    };
    let min_evaluate = bisect(lo, hi, PHASE_STEPS, Passes::Above, &mut high).map_err(|e| format!("{} min_evaluate: {e}", dut.name()))?;

    // longest high phase, on a scale of the logarithm
    let cycles = dut.long_cycles();
    let long = |t: f64| {
        let s = Schedule { high: t, low: HIGH, cycles: cycles.len() };
        phase_passes(setup, dut, &cycles, &s, &root.join("longest").join(format!("{t:.0}ns")), "long high phase")
    };
    let longest = if longest {
        let (lo, hi) = LONGEST_BOUNDS;
        let mut judge = long;
        Some(longest_search(lo, hi, LONGEST_STEPS, &mut judge).map_err(|e| format!("{} longest_evaluate: {e}", dut.name()))?)
    } else {
        None
    };
    Ok(CellMargins { droop, droop_order, min_precharge, min_evaluate, longest })
}

/// One line of a search's trials, in ps or ns.
pub fn trials_text(found: &Found, scale: f64, unit: &str) -> String {
    found.trials.iter().map(|(x, ok)| format!("{:.1} {unit} {}", x * scale, if *ok { "passes" } else { "fails" })).collect::<Vec<_>>().join(", ")
}
