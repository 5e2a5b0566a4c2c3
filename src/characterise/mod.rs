// ============================================================================
// mod.rs  Characterisation of the cells on their extracted netlists
// ============================================================================

pub mod deck;
pub mod measure;
pub mod plan;
pub mod table;

use crate::corner::{kit_models, model_lines, Corner, MODELS};
use crate::cycles::{ONE_ABOVE, ZERO_BELOW};
use crate::logic::Values;
use crate::source::CellSource;
use deck::{Builder, Purpose, Run};
use measure::Figures;
use plan::{Arc, ArcKind, Constraint, Plan, Sense};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;
use table::{Sample, Table};

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct EdgeTables {
    pub delay: Table,
    pub slew: Table,
    /// Internal energy in fJ, where the arc has it.
    pub energy: Option<Table>,
}

#[derive(Debug, Clone)]
pub struct ArcResult {
    pub arc: Arc,
    /// Tables of the output's rise and of its fall.
    pub rise: Option<EdgeTables>,
    pub fall: Option<EdgeTables>,
}

#[derive(Debug, Clone, Default)]
pub struct PinResult {
    /// Charge over swing of the pin's rise and fall, in fF.
    pub rise_cap: f64,
    pub fall_cap: f64,
    /// Energy of the pin's own rise and fall, in fJ, over input slew.
    pub energy: Option<(Vec<f64>, Vec<f64>, Vec<f64>)>,
}

#[derive(Debug, Clone)]
pub struct ConstraintResult {
    pub constraint: Constraint,
    pub table: Table,
    /// Entries at the end of the searched range, where the pin was still stored: the true
    /// limit lies beyond them.
    pub bounds: Vec<Vec<bool>>,
}

/// The value in ns of one constraint search and whether it is the search's bound.  A search
/// whose safe end did not store the pin has no value.
pub fn constraint_value(figures: &Figures) -> Result<(f64, bool), String> {
    let flag = |name: &str| match figures.get(name) {
        Some(v) if *v == 1.0 => Ok(true),
        Some(v) if *v == 0.0 => Ok(false),
        Some(v) => Err(format!("{name} is {v}, neither 0 nor 1")),
        None => Err(format!("{name} is missing")),
    };
    if !flag("safe_passes")? {
        return Err(format!(
            "the search's safe end ({} ns from the clock edge) did not store the pin, so no offset is known to work",
            deck::SEARCH_HIGH
        ));
    }
    let value = figures.get("value").ok_or("value is missing")?;
    Ok((value * 1e9, flag("low_passes")?))
}

#[derive(Debug, Clone)]
pub struct CellResult {
    pub cell: String,
    pub arcs: Vec<ArcResult>,
    pub pins: BTreeMap<String, PinResult>,
    /// Leakage of each listed input state, in pW.
    pub leakage: Vec<(Values, f64)>,
    pub constraints: Vec<ConstraintResult>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub runs: usize,
    pub seconds: f64,
}

impl CellResult {
    pub fn mean_leakage(&self) -> f64 {
        if self.leakage.is_empty() {
            return 0.0;
        }
        self.leakage.iter().map(|(_, v)| v).sum::<f64>() / self.leakage.len() as f64
    }
}

// ----------------------------------------------------------------------------
// Running ngspice
// ----------------------------------------------------------------------------

pub struct Job<'a> {
    pub source: &'a CellSource,
    pub plan: &'a Plan,
    pub corner: &'static Corner,
    pub netlist: PathBuf,
    pub models: PathBuf,
    pub folder: PathBuf,
}

impl Job<'_> {
    fn place(&self) -> String {
        self.corner.name.to_string()
    }

    /// The register's inner nets that every transient starts from, as the cell source gives them.
    fn start(&self) -> Vec<(String, bool)> {
        let register = self.source.cell.register.as_ref();
        register.map(|r| r.start.iter().map(|(net, level)| (net.clone(), *level == 1)).collect()).unwrap_or_default()
    }

    /// Runs one deck of runs in the job's folder and reads its figures.
    fn simulate(&self, stage: &str, runs: &[Run]) -> Result<BTreeMap<String, Figures>, String> {
        if runs.is_empty() {
            return Ok(BTreeMap::new());
        }
        self.run_deck(stage, runs, &|setup| deck::render(setup, runs))
    }

    fn netlist_text(&self) -> Result<String, String> {
        std::fs::read_to_string(&self.netlist).map_err(|e| format!("cannot read {}: {e}", self.netlist.display()))
    }

    fn run_deck(&self, stage: &str, runs: &[Run], text: &dyn Fn(&deck::Setup) -> String) -> Result<BTreeMap<String, Figures>, String> {
        let ports = self.source.ports();
        let netlist = self.netlist.display().to_string();
        let models = model_lines(&self.models, self.corner.process)?;
        let setup = deck::Setup { cell: &self.source.cell.name, ports: &ports, supplies: self.source.supplies(), netlist: &netlist, models: &models, corner: self.corner, start: self.start() };
        let text = crate::spice::run(&self.folder, stage, &text(&setup)).map_err(|e| format!("{} at {}: {e}", self.source.cell.name, self.place()))?;
        measure::parse(&text, runs, &self.place())
    }
}

fn value(figures: &Figures, name: &str) -> f64 {
    figures[name]
}

/// Supply energy of a window in fJ, from the charges NAME_pwr and NAME_pb.
fn supply_energy(figures: &Figures, name: &str, vdd: f64) -> f64 {
    -vdd * (value(figures, &format!("{name}_pwr")) + value(figures, &format!("{name}_pb"))) * 1e15
}

// ----------------------------------------------------------------------------
// One cell at one corner
// ----------------------------------------------------------------------------

/// Four corners of the base grid, where every side state of every arc is run.
fn probes(plan: &Plan) -> Vec<(f64, f64)> {
    let (s, l) = (&plan.slews, &plan.loads);
    vec![(s[0], l[0]), (s[0], l[l.len() - 1]), (s[s.len() - 1], l[0]), (s[s.len() - 1], l[l.len() - 1])]
}

struct Collected {
    runs: Vec<Run>,
    figures: BTreeMap<String, Figures>,
}

impl Collected {
    fn add(&mut self, runs: Vec<Run>, figures: BTreeMap<String, Figures>) {
        self.runs.extend(runs);
        self.figures.extend(figures);
    }

    fn of(&self, purpose: Purpose, item: usize) -> impl Iterator<Item = (&Run, &Figures)> {
        self.runs.iter().filter(move |r| r.point.purpose == purpose && r.point.item == item).map(move |r| (r, &self.figures[&r.id]))
    }
}

/// The state with the greatest score at most probe points, ties going to the larger total.
/// `scores[p][s]` is state s at probe point p, where it was run.
pub fn most_wins(scores: &[Vec<Option<f64>>]) -> usize {
    let states = scores.iter().map(|row| row.len()).max().unwrap_or(0);
    let mut wins = vec![0usize; states];
    let mut totals = vec![0.0f64; states];
    for row in scores {
        let mut best: Option<(f64, usize)> = None;
        for (s, value) in row.iter().enumerate() {
            let Some(v) = value else { continue };
            totals[s] += v;
            if best.map(|(b, _)| *v > b).unwrap_or(true) {
                best = Some((*v, s));
            }
        }
        if let Some((_, s)) = best {
            wins[s] += 1;
        }
    }
    (0..states).max_by(|&a, &b| wins[a].cmp(&wins[b]).then(totals[a].total_cmp(&totals[b]))).unwrap_or(0)
}

/// The states of an arc that the rest of the grid runs: the slowest, and the one that
/// draws the most energy where the arc has energy.
fn chosen_states(plan: &Plan, arc: &Arc, index: usize, collected: &Collected, vdd: f64) -> Vec<usize> {
    let score = |f: &dyn Fn(&Figures) -> Option<f64>| {
        let scores: Vec<Vec<Option<f64>>> = probes(plan)
            .into_iter()
            .map(|(x, y)| {
                let mut row = vec![None; arc.states.len()];
                for (run, figures) in collected.of(Purpose::Arc, index) {
                    if run.point.slew == x && run.point.load == y {
                        row[run.point.state] = f(figures);
                    }
                }
                row
            })
            .collect();
        most_wins(&scores)
    };
    let delay = |f: &Figures| f.iter().filter(|(k, _)| k.starts_with("d_")).map(|(_, v)| *v).reduce(f64::max);
    let energy = |f: &Figures| {
        let names = ["e_rise", "e_fall", "e_first", "e_second"];
        let present: Vec<f64> = names.iter().filter(|n| f.contains_key(&format!("{n}_pwr"))).map(|n| supply_energy(f, n, vdd)).collect();
        (!present.is_empty()).then(|| present.iter().sum())
    };
    let mut states = vec![score(&delay)];
    if arc.kind != ArcKind::Data {
        let heaviest = score(&energy);
        if !states.contains(&heaviest) {
            states.push(heaviest);
        }
    }
    states
}

/// The levels that a run's figures must keep: other outputs and outputs in precharge below
/// ZERO_BELOW of `vdd`, an evaluated output above ONE_ABOVE before the clock falls.
pub fn judge_levels(figures: &Figures, vdd: f64) -> Result<(), String> {
    for (name, v) in figures {
        if name.starts_with("other_") && *v > ZERO_BELOW * vdd {
            return Err(format!("output {} rose to {v:.3} V, where it must stay low", &name[6..]));
        }
        if name == "v_high" && *v < ONE_ABOVE * vdd {
            return Err(format!("the output reached only {v:.3} V before the clock fell; the phase is too short"));
        }
        if name == "v_before" && *v > ZERO_BELOW * vdd {
            return Err(format!("the output was {v:.3} V before the data rose"));
        }
        if name.starts_with("max_") && *v > ZERO_BELOW * vdd {
            return Err(format!("output {} rose to {v:.3} V in precharge", &name[4..]));
        }
    }
    Ok(())
}

pub fn characterise(job: &Job) -> Result<CellResult, String> {
    let start = Instant::now();
    let plan = job.plan;
    let builder = Builder { plan, inputs: &job.source.cell.inputs, outputs: &job.source.cell.outputs, vdd: job.corner.vdd };
    let mut collected = Collected { runs: Vec::new(), figures: BTreeMap::new() };

    // every side state at the probe points, leakage, precharge pins and constraints
    let mut first = Vec::new();
    for (i, arc) in plan.arcs.iter().enumerate() {
        for s in 0..arc.states.len() {
            for (x, y) in probes(plan) {
                first.push(builder.arc(i, arc, s, x, y));
            }
        }
    }
    let nodes = deck::driven_nodes(&job.netlist_text()?, &job.source.cell.inputs, job.source.supplies()).map_err(|e| format!("{}: {e}", job.netlist.display()))?;
    for k in 0..plan.leakage.len() {
        first.push(builder.leakage(k, &nodes));
    }
    for k in 0..plan.quiet_pins.len() {
        for &slew in &plan.slews {
            first.push(builder.quiet(k, slew));
        }
    }
    for (k, c) in plan.constraints.iter().enumerate() {
        for &rc in &table::CONSTRAINT_SLEWS {
            for &rd in &table::CONSTRAINT_SLEWS {
                first.push(builder.constraint(k, c, rc, rd));
            }
        }
    }
    let figures = job.simulate("probe", &first)?;
    collected.add(first, figures);

    // the slowest state over the rest of the base grid
    let states: Vec<Vec<usize>> = plan.arcs.iter().enumerate().map(|(i, a)| chosen_states(plan, a, i, &collected, job.corner.vdd)).collect();
    let grid_runs = |slews: &[f64], loads: &[f64], skip: &dyn Fn(f64, f64) -> bool| {
        let mut runs = Vec::new();
        for (i, arc) in plan.arcs.iter().enumerate() {
            for &x in slews {
                for &y in loads {
                    if !skip(x, y) {
                        for &s in &states[i] {
                            runs.push(builder.arc(i, arc, s, x, y));
                        }
                    }
                }
            }
        }
        runs
    };
    let corners = probes(plan);
    let second = grid_runs(&plan.slews, &plan.loads, &|x, y| corners.contains(&(x, y)));
    let figures = job.simulate("grid", &second)?;
    collected.add(second, figures);

    // bends
    let (mut slews, mut loads) = (plan.slews.clone(), plan.loads.clone());
    let delays = arc_tables(job, &collected, &slews, &loads, "d_")?;
    let mut new_slews = Vec::new();
    let mut new_loads = Vec::new();
    for t in &delays {
        let columns: Vec<Vec<f64>> = (0..t.index_2.len()).map(|j| t.values.iter().map(|row| row[j]).collect()).collect();
        new_slews.extend(table::bends(&t.index_1, &columns));
        new_loads.extend(table::bends(&t.index_2, &t.values));
    }
    let new_slews = table::merged(&[], &new_slews).into_iter().take(table::BENDS_PER_AXIS).collect::<Vec<_>>();
    let new_loads = table::merged(&[], &new_loads).into_iter().take(table::BENDS_PER_AXIS).collect::<Vec<_>>();
    if !new_slews.is_empty() || !new_loads.is_empty() {
        slews = table::merged(&slews, &new_slews);
        loads = table::merged(&loads, &new_loads);
        let done: Vec<(f64, f64)> = collected.runs.iter().filter(|r| r.point.purpose == Purpose::Arc).map(|r| (r.point.slew, r.point.load)).collect();
        let third = grid_runs(&slews, &loads, &|x, y| done.contains(&(x, y)));
        let figures = job.simulate("bends", &third)?;
        collected.add(third, figures);
    }

    for run in &collected.runs {
        judge_levels(&collected.figures[&run.id], job.corner.vdd).map_err(|e| format!("{} at {}: {e}", run.label, job.place()))?;
    }

    // leakage at the operating points that the transients ended in
    let mut states = Vec::new();
    let mut dc_runs = Vec::new();
    for (k, values) in plan.leakage.iter().enumerate() {
        let (run, figures) = collected.of(Purpose::Leakage, k).next().ok_or_else(|| format!("{}: no leakage run {k}", plan.cell))?;
        let start: BTreeMap<String, f64> = nodes.iter().map(|n| (n.clone(), figures[&format!("n_{}", n.replace('.', "_"))])).collect();
        let id = format!("dc{k}");
        states.push((id.clone(), values.clone(), start));
        let mut dc = run.clone();
        dc.id = id;
        dc.measures = vec![("power".into(), String::new())];
        dc_runs.push(dc);
    }
    let figures = job.run_deck("leakage", &dc_runs, &|setup| deck::leakage_deck(setup, &states))?;
    collected.add(dc_runs, figures);
    let runs = collected.runs.len();
    let mut result = assemble(job, &collected, &slews, &loads)?;
    result.runs = runs;
    result.seconds = start.elapsed().as_secs_f64();
    Ok(result)
}

/// Delay tables of every arc and edge, for the bend search.
fn arc_tables(job: &Job, collected: &Collected, slews: &[f64], loads: &[f64], prefix: &str) -> Result<Vec<Table>, String> {
    let mut out = Vec::new();
    for (i, arc) in job.plan.arcs.iter().enumerate() {
        let names: Vec<String> = collected.of(Purpose::Arc, i).flat_map(|(_, f)| f.keys().filter(|k| k.starts_with(prefix)).cloned().collect::<Vec<_>>()).collect();
        let mut names = names;
        names.sort();
        names.dedup();
        for name in names {
            let samples = samples(collected, i, &name, |_, v| v);
            let (t, _) = table::slowest(slews, loads, &samples).map_err(|e| format!("{} {} at {}: {e}", job.plan.cell, arc.name(), job.place()))?;
            out.push(t);
        }
    }
    Ok(out)
}

fn samples(collected: &Collected, arc: usize, name: &str, convert: impl Fn(&Run, f64) -> f64) -> Vec<Sample> {
    collected
        .of(Purpose::Arc, arc)
        .filter_map(|(r, f)| f.get(name).map(|v| Sample { x: r.point.slew, y: r.point.load, state: r.point.state, value: convert(r, *v) }))
        .collect()
}

fn assemble(job: &Job, collected: &Collected, slews: &[f64], loads: &[f64]) -> Result<CellResult, String> {
    let plan = job.plan;
    let vdd = job.corner.vdd;
    let place = |what: &str| format!("{} {what} at {}", plan.cell, job.place());

    // leakage first: the energies are net of it
    let mut leakage = Vec::new();
    for (k, values) in plan.leakage.iter().enumerate() {
        let (_, f) = collected.of(Purpose::Leakage, k).find(|(r, _)| r.id.starts_with("dc")).ok_or_else(|| place("leakage run"))?;
        leakage.push((values.clone(), value(f, "power") * 1e12));
    }
    let mean_leakage = if leakage.is_empty() { 0.0 } else { leakage.iter().map(|(_, v)| v).sum::<f64>() / leakage.len() as f64 };
    // pW over ns is 1e-21 J, 1e-6 fJ
    let leak = |ns: f64| mean_leakage * ns * 1e-6;

    let mut arcs = Vec::new();
    let mut caps: BTreeMap<String, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    for (i, arc) in plan.arcs.iter().enumerate() {
        let tables = |name: &str, convert: &dyn Fn(&Run, f64) -> f64| -> Result<Table, String> {
            let s = samples(collected, i, name, convert);
            table::slowest(slews, loads, &s).map(|(t, _)| t).map_err(|e| place(&format!("{} {name}: {e}", arc.name())))
        };
        let ns = |_: &Run, v: f64| v * 1e9;
        let energy = |name: &str, output_rises: bool| {
            let name = name.to_string();
            move |r: &Run, _: f64| {
                let f = &collected.figures[&r.id];
                let load_cv2 = if output_rises { r.point.load * vdd * vdd } else { 0.0 };
                supply_energy(f, &name, vdd) - load_cv2 - leak(deck::ramp(r.point.slew) + deck::settle(r.point.load))
            }
        };
        let (rise, fall) = match arc.kind {
            ArcKind::Static(sense) => {
                // the first window holds the input's rise
                let (rise_key, fall_key) = if sense == Sense::Positive { ("first", "second") } else { ("second", "first") };
                let rise = EdgeTables {
                    delay: tables(&format!("d_{rise_key}"), &ns)?,
                    slew: tables(&format!("s_{rise_key}"), &ns)?,
                    energy: Some(tables(&format!("e_{rise_key}_pwr"), &energy(&format!("e_{rise_key}"), true))?),
                };
                let fall = EdgeTables {
                    delay: tables(&format!("d_{fall_key}"), &ns)?,
                    slew: tables(&format!("s_{fall_key}"), &ns)?,
                    energy: Some(tables(&format!("e_{fall_key}_pwr"), &energy(&format!("e_{fall_key}"), false))?),
                };
                (Some(rise), Some(fall))
            }
            ArcKind::Clock | ArcKind::Register => {
                let rise = EdgeTables { delay: tables("d_rise", &ns)?, slew: tables("s_rise", &ns)?, energy: Some(tables("e_rise_pwr", &energy("e_rise", true))?) };
                let fall = EdgeTables { delay: tables("d_fall", &ns)?, slew: tables("s_fall", &ns)?, energy: Some(tables("e_fall_pwr", &energy("e_fall", false))?) };
                (Some(rise), Some(fall))
            }
            ArcKind::Data => (Some(EdgeTables { delay: tables("d_rise", &ns)?, slew: tables("s_rise", &ns)?, energy: None }), None),
        };
        arcs.push(ArcResult { arc: arc.clone(), rise, fall });

        // the driving pin's charge over swing
        let entry = caps.entry(arc.from.clone()).or_default();
        for (_, f) in collected.of(Purpose::Arc, i) {
            if let Some(q) = f.get("pin_rise") {
                entry.0.push(-q / vdd * 1e15);
            }
            if let Some(q) = f.get("pin_fall") {
                entry.1.push(q / vdd * 1e15);
            }
        }
    }

    // pins that switch in precharge
    let mut pins: BTreeMap<String, PinResult> = BTreeMap::new();
    for (k, (pin, _)) in plan.quiet_pins.iter().enumerate() {
        let mut index = Vec::new();
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        let entry = caps.entry(pin.clone()).or_default();
        for (r, f) in collected.of(Purpose::Quiet, k) {
            index.push(r.point.slew);
            rise.push(supply_energy(f, "e_rise", vdd));
            fall.push(supply_energy(f, "e_fall", vdd));
            entry.0.push(-value(f, "pin_rise") / vdd * 1e15);
            entry.1.push(value(f, "pin_fall") / vdd * 1e15);
        }
        pins.entry(pin.clone()).or_default().energy = Some((index, rise, fall));
    }
    let mean = |v: &[f64]| if v.is_empty() { f64::NAN } else { v.iter().sum::<f64>() / v.len() as f64 };
    for (pin, (rise, fall)) in caps {
        let p = pins.entry(pin.clone()).or_default();
        p.rise_cap = mean(&rise);
        p.fall_cap = if fall.is_empty() { p.rise_cap } else { mean(&fall) };
        if !p.rise_cap.is_finite() || p.rise_cap <= 0.0 || p.fall_cap <= 0.0 {
            return Err(place(&format!("pin {pin}: no positive capacitance was measured")));
        }
    }
    for input in &job.source.cell.inputs {
        if !pins.contains_key(input) {
            return Err(place(&format!("pin {input}: no run measured its capacitance")));
        }
    }

    // setup and hold
    let mut constraints = Vec::new();
    for (k, c) in plan.constraints.iter().enumerate() {
        let what = || {
            let check = match c.check {
                plan::Check::Setup => "setup",
                plan::Check::Hold => "hold",
                plan::Check::Opening => "opening",
            };
            format!("{check} of {}", c.pin)
        };
        let mut samples = Vec::new();
        let mut bounds = vec![vec![false; table::CONSTRAINT_SLEWS.len()]; table::CONSTRAINT_SLEWS.len()];
        for (r, f) in collected.of(Purpose::Constraint, k) {
            let (v, bound) = constraint_value(f).map_err(|e| place(&format!("{} at clock slew {} ns and pin slew {} ns: {e}", what(), r.point.slew, r.point.load)))?;
            samples.push(Sample { x: r.point.slew, y: r.point.load, state: 0, value: v });
            let i = table::position(&table::CONSTRAINT_SLEWS, r.point.slew, "clock slew").map_err(|e| place(&e))?;
            let j = table::position(&table::CONSTRAINT_SLEWS, r.point.load, "pin slew").map_err(|e| place(&e))?;
            bounds[i][j] = bound;
        }
        let (t, _) = table::slowest(&table::CONSTRAINT_SLEWS, &table::CONSTRAINT_SLEWS, &samples).map_err(|e| place(&format!("{}: {e}", what())))?;
        constraints.push(ConstraintResult { constraint: c.clone(), table: t, bounds });
    }

    Ok(CellResult { cell: plan.cell.clone(), arcs, pins, leakage, constraints, slews: slews.to_vec(), loads: loads.to_vec(), runs: 0, seconds: 0.0 })
}

// ----------------------------------------------------------------------------
// Every cell at every corner
// ----------------------------------------------------------------------------

pub struct Options {
    pub sources: Vec<CellSource>,
    pub corners: Vec<&'static Corner>,
    pub config: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
}

/// Runs `signoff extract` for one cell and gives the netlist it wrote.
pub fn extract(config: &Path, cell: &str) -> Result<PathBuf, String> {
    let netlist = PathBuf::from("build/extracted").join(format!("{cell}.spice"));
    let _ = std::fs::remove_file(&netlist);
    let output = Command::new("signoff")
        .args(["extract", &config.display().to_string(), cell])
        .output()
        .map_err(|e| format!("{cell}: cannot run signoff extract: {e}"))?;
    if !output.status.success() || !netlist.exists() {
        return Err(format!("{cell}: signoff extract failed: {}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)));
    }
    std::fs::canonicalize(&netlist).map_err(|e| e.to_string())
}

/// One line naming the run for the Liberty header: the command, the grid and ngspice.
pub fn describe_run() -> String {
    let version = Command::new("ngspice")
        .arg("--version")
        .output()
        .ok()
        .and_then(|o| {
            let text = String::from_utf8_lossy(&o.stdout).into_owned();
            let line = text.lines().find(|l| l.contains("ngspice-"))?.to_string();
            let start = line.find("ngspice-")?;
            line[start..].split_whitespace().next().map(|w| w.to_string())
        })
        .unwrap_or_else(|| "ngspice".into());
    format!(
        "make char (lutile char) on the netlists of signoff extract,\n   {version}, models {MODELS}."
    )
}

/// Results by corner name and cell name.
pub type Results = BTreeMap<String, BTreeMap<String, CellResult>>;

pub fn run_all(options: &Options) -> Result<Results, String> {
    let models = kit_models();
    if !models.exists() {
        return Err(format!("no device models at {}", models.display()));
    }
    let mut plans = Vec::new();
    for source in &options.sources {
        let plan = plan::plan(source)?;
        if !plan.arcs.is_empty() {
            plans.push((source, plan));
        }
    }

    // extraction, one cell at a time: signoff extract shares its work folder
    let mut netlists = BTreeMap::new();
    for (source, _) in &plans {
        netlists.insert(source.cell.name.clone(), extract(&options.config, &source.cell.name)?);
    }

    // the largest cells first, so that the cores stay busy to the end
    let mut jobs: Vec<Job> = Vec::new();
    for (source, plan) in &plans {
        for corner in &options.corners {
            jobs.push(Job {
                source,
                plan,
                corner,
                netlist: netlists[&source.cell.name].clone(),
                models: models.clone(),
                folder: options.work.join(&source.cell.name).join(corner.name),
            });
        }
    }
    jobs.sort_by_key(|j| std::cmp::Reverse(j.source.circuit.devices.len()));
    let queue = Mutex::new(jobs.iter().collect::<Vec<_>>().into_iter().rev().collect::<Vec<_>>());
    let results: Mutex<Vec<Result<(String, String, CellResult), String>>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..options.jobs.max(1) {
            scope.spawn(|| loop {
                let Some(job) = queue.lock().unwrap().pop() else { break };
                let outcome = characterise(job).map(|r| (job.corner.name.to_string(), job.source.cell.name.clone(), r));
                if let Ok((corner, cell, r)) = &outcome {
                    println!("{cell} at {corner}: {} runs in {:.0} s", r.runs, r.seconds);
                }
                results.lock().unwrap().push(outcome);
            });
        }
    });
    let mut out: Results = BTreeMap::new();
    let mut errors = Vec::new();
    for outcome in results.into_inner().unwrap() {
        match outcome {
            Ok((corner, cell, r)) => {
                out.entry(corner).or_default().insert(cell, r);
            }
            Err(e) => errors.push(e),
        }
    }
    if !errors.is_empty() {
        errors.sort();
        return Err(errors.join("\n"));
    }
    Ok(out)
}
