// ============================================================================
// cycles.rs  Clocked cells run cycle by cycle
// ============================================================================

use crate::corner::Corner;
use crate::spice::{is_error, pwl, EDGE, FIRST_RISE, HIGH, PERIOD};
use crate::source::{expression_names, CellSource, Edge};
use serde::Deserialize;
use std::path::Path;

// ----------------------------------------------------------------------------
// Bench timing
// ----------------------------------------------------------------------------

// Times in ns between ramp starts.  DATA_RISE and SAMPLE follow the clock's rise,
// DATA_FALL and the late ramps follow its fall.  ngspice takes STEP as its largest
// time step as well as its print step.
pub const DATA_RISE:  f64 = 0.15;
pub const DATA_FALL:  f64 = 0.07;
pub const LATE_RISE:  f64 = 0.50;
pub const LATE_FALL:  f64 = 1.50;
pub const SAMPLE:     f64 = 1.80;
pub const STEP:       f64 = 0.01;
pub const LOAD_FF:    f64 = 5.0;

// levels read as bits, as fractions of VDD
pub const ONE_ABOVE:  f64 = 0.9;
pub const ZERO_BELOW: f64 = 0.1;

/// Start of cycle k's clock rise.  Cycle -1 is a lead-in with neither rail high, so that
/// neither model starts cycle 0 from its power-up state.
pub fn rise(k: isize) -> f64 {
    FIRST_RISE + (k + 1) as f64 * PERIOD
}

// ----------------------------------------------------------------------------
// Sequence file
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Data {
    #[serde(rename = "1")]
    One,
    #[serde(rename = "0")]
    Zero,
    #[serde(rename = "none")]
    Neither,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cycle {
    pub n: usize,
    pub data: Data,
    #[serde(default)]
    pub late: bool,
    pub q: u8,
    pub q_n: u8,
}

impl Cycle {
    pub fn expected(&self) -> [bool; 2] {
        [self.q == 1, self.q_n == 1]
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sequence {
    pub cycle: Vec<Cycle>,
}

impl Sequence {
    pub fn read(path: &Path) -> Result<Sequence, String> {
        let fail = |message: String| format!("{}: {message}", path.display());
        let text = std::fs::read_to_string(path).map_err(|e| fail(format!("cannot read: {e}")))?;
        let sequence: Sequence = toml::from_str(&text).map_err(|e| fail(format!("bad TOML: {e}")))?;
        if sequence.cycle.is_empty() {
            return Err(fail("no cycle".into()));
        }
        for (k, cycle) in sequence.cycle.iter().enumerate() {
            if cycle.n != k {
                return Err(fail(format!("cycle {} stands at place {k}, cycles are numbered from 0 in order", cycle.n)));
            }
            if cycle.q > 1 || cycle.q_n > 1 {
                return Err(fail(format!("cycle {k}: q and q_n are 0 or 1")));
            }
            if cycle.late && cycle.data == Data::Neither {
                return Err(fail(format!("cycle {k}: late data needs a rail, 1 or 0")));
            }
        }
        Ok(sequence)
    }

    /// One message per cycle whose bits differ from the table.
    pub fn mismatches(&self, found: &[[bool; 2]]) -> Vec<String> {
        let bit = u8::from;
        let mut messages = Vec::new();
        if found.len() != self.cycle.len() {
            messages.push(format!("{} cycles found, {} in the sequence", found.len(), self.cycle.len()));
        }
        for (cycle, [q, q_n]) in self.cycle.iter().zip(found) {
            let [want_q, want_q_n] = cycle.expected();
            if (*q, *q_n) != (want_q, want_q_n) {
                messages.push(format!(
                    "cycle {}: q = {} q_n = {}, expected q = {} q_n = {}",
                    cycle.n,
                    bit(*q),
                    bit(*q_n),
                    bit(want_q),
                    bit(want_q_n)
                ));
            }
        }
        messages
    }
}

// ----------------------------------------------------------------------------
// Pins and waves
// ----------------------------------------------------------------------------

/// Pins that a bench drives and reads, found from the cell's register and functions.
#[derive(Debug, Clone)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub complement: String,
    pub q: String,
    pub q_n: String,
}

impl Pins {
    pub fn of(source: &CellSource) -> Result<Pins, String> {
        let cell = &source.cell;
        let register = cell.register.as_ref().ok_or_else(|| format!("{} has no [cell.register]", cell.name))?;
        let Some((clock, Edge::Falling)) = register.clock_edge() else {
            return Err(format!("{}: the bench drives registers clocked on a falling edge only", cell.name));
        };
        let output = |state: &str| {
            let names = |o: &String| cell.function.get(o).map(|f| expression_names(f)).unwrap_or_default();
            cell.outputs
                .iter()
                .find(|o| names(o).iter().any(|w| w == state))
                .cloned()
                .ok_or_else(|| format!("{}: no output function names {state}", cell.name))
        };
        Ok(Pins {
            clock,
            data: register.next_state.clone(),
            complement: register.complement.clone(),
            q: output("IQ")?,
            q_n: output("IQN")?,
        })
    }
}

/// Level changes of one pin, as the start of each ramp in ns and the level after it.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub pin: String,
    pub changes: Vec<(f64, bool)>,
}

/// Clock, data and complement of the lead-in and every cycle.
pub fn waves(sequence: &Sequence, pins: &Pins) -> [Wave; 3] {
    let mut clock = Wave { pin: pins.clock.clone(), changes: Vec::new() };
    let mut data = Wave { pin: pins.data.clone(), changes: Vec::new() };
    let mut complement = Wave { pin: pins.complement.clone(), changes: Vec::new() };
    for k in -1..sequence.cycle.len() as isize {
        clock.changes.push((rise(k), true));
        clock.changes.push((rise(k) + HIGH, false));
    }
    for cycle in &sequence.cycle {
        let start = rise(cycle.n as isize);
        let wave = match cycle.data {
            Data::One => &mut data,
            Data::Zero => &mut complement,
            Data::Neither => continue,
        };
        let (up, down) = if cycle.late {
            (start + HIGH + LATE_RISE, start + HIGH + LATE_FALL)
        } else {
            (start + DATA_RISE, start + HIGH + DATA_FALL)
        };
        wave.changes.push((up, true));
        wave.changes.push((down, false));
    }
    [clock, data, complement]
}

pub fn sample(k: usize) -> f64 {
    rise(k as isize) + SAMPLE
}

pub fn stop(sequence: &Sequence) -> f64 {
    rise(sequence.cycle.len() as isize - 1) + PERIOD
}

// ----------------------------------------------------------------------------
// Benches
// ----------------------------------------------------------------------------

/// Transient deck of the cell's CDL, with a line "cycle N q = V q_n = V" per cycle.
pub fn spice_deck(source: &CellSource, sequence: &Sequence, cdl: &str, models: &Path, corner: &Corner) -> Result<String, String> {
    let pins = Pins::of(source)?;
    let name = &source.cell.name;
    let vdd = corner.vdd;
    let mut t = format!("* {name}_cycles.sp  generated by lutile, do not edit\n");
    t += &format!(".lib {} {}\n", models.display(), corner.process);
    t += &format!(".include {cdl}\n");
    t += &format!(".temp {}\n\n", corner.temp);

    // cell and supplies
    t += &format!("XDUT {} {name}\n", source.ports().join(" "));
    for supply in source.supplies() {
        let level = if *supply == "VPWR" || *supply == "VPB" { vdd } else { 0.0 };
        t += &format!("V{supply} {supply} 0 {level}\n");
    }
    for output in [&pins.q, &pins.q_n] {
        t += &format!("C{output} {output} 0 {LOAD_FF}f\n");
    }
    for wave in waves(sequence, &pins) {
        t += &format!("V{} {} 0 {}\n", wave.pin, wave.pin, pwl(false, &wave.changes, EDGE, &vdd.to_string()));
    }

    // one line per cycle
    t += "\n.control\n";
    t += &format!("tran {STEP}n {:.3}n\n", stop(sequence));
    for k in 0..sequence.cycle.len() {
        t += &format!("meas tran q{k} find v({}) at={:.3}n\n", pins.q, sample(k));
        t += &format!("meas tran qn{k} find v({}) at={:.3}n\n", pins.q_n, sample(k));
        t += &format!("echo cycle {k} q = $&q{k} q_n = $&qn{k}\n");
    }
    t += ".endc\n.end\n";
    Ok(t)
}

/// Delay from `from` to `to`, both in ns, written in whole ps so that delays add up exactly.
fn delay(from: f64, to: f64) -> String {
    let ps = ((to * 1000.0).round() - (from * 1000.0).round()) as i64;
    format!("#{}.{:03}", ps / 1000, ps % 1000)
}

/// Icarus test bench of the cell's Verilog model, with a line "cycle N q = B q_n = B" per cycle.
/// Levels change at the middle of each ramp of the spice bench.
pub fn verilog_bench(source: &CellSource, sequence: &Sequence) -> Result<String, String> {
    let pins = Pins::of(source)?;
    let name = &source.cell.name;
    let bench = format!("{name}_cycles");
    let mut events: Vec<(f64, String)> = Vec::new();
    for wave in waves(sequence, &pins) {
        for &(at, high) in &wave.changes {
            events.push((at + EDGE / 2.0, format!("{} = {};", wave.pin, u8::from(high))));
        }
    }
    for k in 0..sequence.cycle.len() {
        events.push((sample(k), format!("$display(\"cycle %0d q = %b q_n = %b\", {k}, {}, {});", pins.q, pins.q_n)));
    }
    events.sort_by(|a, b| a.0.total_cmp(&b.0));

    let mut t = format!("// {bench}.v  generated by lutile, do not edit\n");
    t += "`timescale 1ns / 1ps\n";
    t += &format!("module {bench};\n");
    for pin in [&pins.clock, &pins.data, &pins.complement] {
        t += &format!("    reg  {pin} = 0;\n");
    }
    t += &format!("    wire {}, {};\n", pins.q, pins.q_n);
    let connected = [&pins.clock, &pins.data, &pins.complement, &pins.q, &pins.q_n];
    let connections: Vec<String> = connected.iter().map(|p| format!(".{p}({p})")).collect();
    t += &format!("    {name} dut ({});\n\n", connections.join(", "));
    t += "    initial begin\n";
    let mut now = 0.0;
    for (at, action) in &events {
        t += &format!("        {} {action}\n", delay(now, *at));
        now = *at;
    }
    t += &format!("        {} $finish;\n", delay(now, stop(sequence)));
    t += "    end\nendmodule\n";
    Ok(t)
}

// ----------------------------------------------------------------------------
// Bench output
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub q: f64,
    pub q_n: f64,
}

fn level(word: &str, output: &str, cycle: usize) -> Result<f64, String> {
    let value: Option<f64> = word.parse().ok();
    value.filter(|v| v.is_finite()).ok_or_else(|| format!("cycle {cycle}: {output} level '{word}' is not a number"))
}

/// Levels from the lines "cycle N q = V q_n = V" of a bench run, cycles 0 to `cycles` - 1 in
/// order.  An error line is charged to the cycle whose line is due next, because ngspice
/// prints a failed measurement just before the line that uses it.
pub fn levels(output: &str, cycles: usize) -> Result<Vec<Levels>, String> {
    let mut found = Vec::new();
    for line in output.lines() {
        let line = line.trim();
        let k = found.len();
        if is_error(line) {
            return Err(format!("cycle {k}: the run printed an error before its line: {line}"));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"cycle") {
            continue;
        }
        let number: usize = words.get(1).and_then(|w| w.parse().ok()).ok_or_else(|| format!("cycle {k}: garbled line '{line}'"))?;
        if number > k {
            return Err(format!("cycle {k}: no line, the next line is for cycle {number}"));
        }
        if number < k {
            return Err(format!("cycle {number}: a second line '{line}'"));
        }
        if k >= cycles {
            return Err(format!("cycle {k}: a line beyond the {cycles} cycles of the sequence"));
        }
        let ["cycle", _, "q", "=", q, "q_n", "=", q_n] = words.as_slice() else {
            return Err(format!("cycle {k}: garbled line '{line}'"));
        };
        found.push(Levels { q: level(q, "q", k)?, q_n: level(q_n, "q_n", k)? });
    }
    if found.len() < cycles {
        return Err(format!("cycle {}: no line in the run's output", found.len()));
    }
    Ok(found)
}

/// Bits of each cycle.  A level above ONE_ABOVE of `vdd` reads as 1 and one below ZERO_BELOW
/// as 0.  A level between them is an error.
pub fn bits(levels: &[Levels], vdd: f64) -> Result<Vec<[bool; 2]>, String> {
    let bit = |value: f64, output: &str, cycle: usize| {
        if value > ONE_ABOVE * vdd {
            Ok(true)
        } else if value < ZERO_BELOW * vdd {
            Ok(false)
        } else {
            Err(format!(
                "cycle {cycle}: {output} = {value} V lies between {:.0} % and {:.0} % of {vdd} V",
                ZERO_BELOW * 100.0,
                ONE_ABOVE * 100.0
            ))
        }
    };
    levels.iter().enumerate().map(|(k, l)| Ok([bit(l.q, "q", k)?, bit(l.q_n, "q_n", k)?])).collect()
}
