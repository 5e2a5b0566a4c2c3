// ============================================================================
// plan.rs  Arcs, side states and constraints of a cell
// ============================================================================

use super::table;
use crate::logic::{assignments, Expr, Values};
use crate::source::{CellKind, CellSource, Edge};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    /// Static logic: both edges of the input move the output.
    Static(Sense),
    /// Precharged logic: the clock's rise evaluates the output, its fall returns it to zero.
    Clock,
    /// Precharged logic: a data input rising while the clock is high raises the output.
    Data,
    /// Register output: rises at the clock's rise and returns to zero at its fall.
    Register,
}

/// One side state: the level of every other input, and for a register whether the data
/// changes after the capture (so that the evaluated output differs from the pins' state).
#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub values: Values,
    pub changes: bool,
}

impl State {
    pub fn describe(&self) -> String {
        let mut words: Vec<String> = self.values.iter().map(|(k, v)| format!("{k}={}", *v as u8)).collect();
        if self.changes {
            words.push("then changes".into());
        }
        words.join(" ")
    }
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub kind: ArcKind,
    pub states: Vec<State>,
}

impl Arc {
    pub fn name(&self) -> String {
        format!("{}-{}", self.from, self.to)
    }

    /// Whether the arc has tables for the output's rise and for its fall.
    pub fn edges(&self) -> (bool, bool) {
        match self.kind {
            ArcKind::Data => (true, false),
            _ => (true, true),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Check {
    /// Latest rise of the pin before the capturing edge that still stores it.
    Setup,
    /// Earliest return to zero of the pin after the capturing edge that still stores it.
    Hold,
    /// Earliest rise of the pin against the clock's opening edge, the one before the
    /// capturing edge, that the outputs do not show in the phase that the edge opens.  A
    /// rail that rises earlier, while the clock is low, is taken a cycle early.
    Opening,
}

#[derive(Debug, Clone)]
pub struct Constraint {
    pub pin: String,
    pub check: Check,
    /// Inner net that must rise when the pin is stored, and the one that must stay low.
    pub stores: String,
    pub other: String,
}

#[derive(Debug, Clone)]
pub struct Plan {
    pub cell: String,
    pub arcs: Vec<Arc>,
    pub constraints: Vec<Constraint>,
    pub clock: Option<String>,
    /// Static input states whose leakage the Liberty lists.
    pub leakage: Vec<Values>,
    /// Inputs whose own energy is measured, with the state that holds the outputs still.
    pub quiet_pins: Vec<(String, Values)>,
    /// Base grid of the tables: input slew in ns and output load in fF.
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Rail pairs among the inputs: X and X_N.
pub fn pairs(inputs: &[String]) -> Vec<(String, String)> {
    inputs
        .iter()
        .filter_map(|i| {
            let partner = format!("{i}_N");
            inputs.contains(&partner).then(|| (i.clone(), partner))
        })
        .collect()
}

/// A dual-rail input state is legal when no pair has both rails high.
fn legal(values: &Values, pairs: &[(String, String)]) -> bool {
    pairs.iter().all(|(a, b)| !(values.get(a) == Some(&true) && values.get(b) == Some(&true)))
}

pub fn functions(source: &CellSource) -> Result<Vec<(String, Expr)>, String> {
    let cell = &source.cell;
    cell.outputs
        .iter()
        .map(|o| {
            let text = cell.function.get(o).ok_or_else(|| format!("{}: output {o} has no function", cell.name))?;
            Ok((o.clone(), Expr::parse(text).map_err(|e| format!("{}: function of {o}: {e}", cell.name))?))
        })
        .collect()
}

fn with(values: &Values, pin: &str, level: bool) -> Values {
    let mut v = values.clone();
    v.insert(pin.to_string(), level);
    v
}

pub fn plan(source: &CellSource) -> Result<Plan, String> {
    let cell = &source.cell;
    let mut plan = Plan {
        cell: cell.name.clone(),
        arcs: Vec::new(),
        constraints: Vec::new(),
        clock: cell.clock.clone(),
        leakage: Vec::new(),
        quiet_pins: Vec::new(),
        slews: table::SLEWS.to_vec(),
        loads: table::LOADS.to_vec(),
    };
    if cell.kind == CellKind::Tap || cell.outputs.is_empty() {
        return Ok(plan);
    }
    let funcs = functions(source)?;
    match (&cell.kind, &cell.register, &cell.clock) {
        (CellKind::Static, None, None) => {
            static_arcs(source, &funcs, &mut plan)?;
            plan.loads = table::LOADS.iter().map(|l| l * cell.drive as f64).collect();
        }
        (CellKind::Dcvs, None, Some(clock)) => dcvs_arcs(source, &funcs, clock, &mut plan)?,
        (CellKind::Dcvs, Some(_), Some(_)) => {
            register_arcs(source, &mut plan)?;
            plan.slews = table::REGISTER_SLEWS.to_vec();
            plan.loads = table::REGISTER_LOADS.to_vec();
        }
        _ => return Err(format!("{}: no characterisation is planned for this kind of cell", cell.name)),
    }
    Ok(plan)
}

fn static_arcs(source: &CellSource, funcs: &[(String, Expr)], plan: &mut Plan) -> Result<(), String> {
    let inputs = &source.cell.inputs;
    for (output, f) in funcs {
        for input in inputs {
            let others: Vec<String> = inputs.iter().filter(|i| *i != input).cloned().collect();
            let mut states = Vec::new();
            let mut senses = Vec::new();
            for values in assignments(&others) {
                let low = f.eval(&with(&values, input, false))?;
                let high = f.eval(&with(&values, input, true))?;
                if low != high {
                    senses.push(if high { Sense::Positive } else { Sense::Negative });
                    states.push(State { values, changes: false });
                }
            }
            if states.is_empty() {
                continue;
            }
            if senses.iter().any(|s| *s != senses[0]) {
                return Err(format!("{}: {input} to {output} is not unate", plan.cell));
            }
            plan.arcs.push(Arc { from: input.clone(), to: output.clone(), kind: ArcKind::Static(senses[0]), states });
        }
    }
    plan.leakage = assignments(inputs);
    Ok(())
}

fn dcvs_arcs(source: &CellSource, funcs: &[(String, Expr)], clock: &str, plan: &mut Plan) -> Result<(), String> {
    let inputs = &source.cell.inputs;
    let data: Vec<String> = inputs.iter().filter(|i| *i != clock).cloned().collect();
    let pairs = pairs(&data);
    let high = |values: &Values| with(values, clock, true);
    for (output, f) in funcs {
        // clock arcs, from every legal state that evaluates the output high
        let mut states = Vec::new();
        for values in assignments(&data) {
            if legal(&values, &pairs) && f.eval(&high(&values))? && !f.eval(&with(&values, clock, false))? {
                states.push(State { values, changes: false });
            }
        }
        if states.is_empty() {
            return Err(format!("{}: no input state raises {output}", plan.cell));
        }
        plan.arcs.push(Arc { from: clock.to_string(), to: output.clone(), kind: ArcKind::Clock, states });

        // data arcs, one input rising while the clock is high
        for input in &data {
            let others: Vec<String> = data.iter().filter(|i| *i != input).cloned().collect();
            let mut states = Vec::new();
            for values in assignments(&others) {
                let before = with(&values, input, false);
                let after = with(&values, input, true);
                if legal(&after, &pairs) && !f.eval(&high(&before))? && f.eval(&high(&after))? {
                    states.push(State { values, changes: false });
                }
            }
            if !states.is_empty() {
                plan.arcs.push(Arc { from: input.clone(), to: output.clone(), kind: ArcKind::Data, states });
            }
        }
    }

    // leakage with every pair holding a value, in both clock phases
    let full: Vec<Values> = assignments(&pairs.iter().map(|(a, _)| a.clone()).collect::<Vec<_>>())
        .into_iter()
        .map(|v| {
            let mut all = Values::new();
            for (a, b) in &pairs {
                all.insert(a.clone(), v[a]);
                all.insert(b.clone(), !v[a]);
            }
            all
        })
        .collect();
    for phase in [false, true] {
        for v in &full {
            plan.leakage.push(with(v, clock, phase));
        }
    }

    // data pins switching in precharge, with the other rails low
    for input in &data {
        let quiet: Values = inputs.iter().map(|i| (i.clone(), false)).collect();
        plan.quiet_pins.push((input.clone(), quiet));
    }
    Ok(())
}

fn register_arcs(source: &CellSource, plan: &mut Plan) -> Result<(), String> {
    let cell = &source.cell;
    let register = cell.register.as_ref().expect("register cells are sent here");
    let (clock, edge) = register.clock_edge().ok_or_else(|| format!("{}: bad clocked_on", cell.name))?;
    if edge != Edge::Falling {
        return Err(format!("{}: only registers that capture at the clock's fall are characterised", cell.name));
    }
    let [master, master_n] = register
        .master
        .clone()
        .ok_or_else(|| format!("{}: the register names no master nets, so setup and hold cannot be judged", cell.name))?;
    let (d, d_n) = (&register.next_state, &register.complement);
    for output in &cell.outputs {
        let function = &cell.function[output];
        let stores = if function.contains("IQN") {
            d_n
        } else if function.contains("IQ") {
            d
        } else {
            return Err(format!("{}: output {output} reads neither IQ nor IQN", cell.name));
        };
        let other = if stores == d { d_n } else { d };
        let states = [false, true]
            .into_iter()
            .map(|changes| {
                let values: Values = [(stores.clone(), true), (other.clone(), false)].into_iter().collect();
                State { values, changes }
            })
            .collect();
        plan.arcs.push(Arc { from: clock.clone(), to: output.clone(), kind: ArcKind::Register, states });
    }
    for (pin, stores, other) in [(d, &master, &master_n), (d_n, &master_n, &master)] {
        for check in [Check::Setup, Check::Hold] {
            plan.constraints.push(Constraint { pin: pin.clone(), check, stores: stores.clone(), other: other.clone() });
        }
    }
    // the opening check watches the output that shows the pin's rail, and the other one
    let shows = |rail: &String| cell.outputs.iter().find(|o| (cell.function[*o].contains("IQN")) == (rail == d_n)).cloned();
    for (pin, rail_of_other) in [(d, d_n), (d_n, d)] {
        let (Some(output), Some(other)) = (shows(pin), shows(rail_of_other)) else {
            return Err(format!("{}: no output shows the rail {pin}", cell.name));
        };
        plan.constraints.push(Constraint { pin: pin.clone(), check: Check::Opening, stores: output, other });
    }
    // leakage states keep the input rule: both rails are 0 while the clock is low
    let rails = |clock_high: bool, level: bool| -> Values {
        [(clock.clone(), clock_high), (d.clone(), clock_high && level), (d_n.clone(), clock_high && !level)].into_iter().collect()
    };
    plan.leakage.push(rails(false, false));
    for level in [false, true] {
        plan.leakage.push(rails(true, level));
    }

    // data pins switching while the clock is high, where the rule lets them rise
    for pin in [d, d_n] {
        let quiet: Values = cell.inputs.iter().map(|i| (i.clone(), i == &clock)).collect();
        plan.quiet_pins.push((pin.clone(), quiet));
    }
    Ok(())
}
