// ============================================================================
// nrz.rs  Flip-flop data swapped without returning to zero
// ============================================================================

use lutile::corner::{kit_models, model_lines};
use lutile::cycles::{rise, DATA_FALL, DATA_RISE, LOAD_FF, ONE_ABOVE, STEP, ZERO_BELOW};
use lutile::spice::{self, EDGE, HIGH, PERIOD};
use lutile::wave::Wave;
use std::path::{Path, PathBuf};

mod common;
use common::{decide, misses, read_misses};

const CASE:   &str = "nrz_swap_without_return_to_zero";
const VDD:    f64  = 1.8;
const TEMP:   f64  = 25.0;

// swap times in ns after the clock's rise in cycle 0
const SWAPS: [f64; 3] = [0.4, 0.8, 1.2];

// largest change of a judged level, as a fraction of VDD, when the step is halved
const STEP_SHIFT: f64 = 0.1;

// cycles after the lead-in: the swap cycle, D = 1, D = 0, and one to show it
const CYCLES: isize = 4;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// ----------------------------------------------------------------------------
// Listed misses
// ----------------------------------------------------------------------------

#[test]
fn listed_misses_decide_the_outcome() {
    let listed = read_misses("# header\n\nnrz_case   fails on the present cell\n").unwrap();
    let empty = read_misses("# header only\n").unwrap();

    let line = decide("nrz_case", Some("q = 1.8 V q_n = 1.8 V"), &listed).unwrap().expect("a line to print");
    assert!(line.starts_with("listed miss: nrz_case (q = 1.8 V q_n = 1.8 V)") && line.contains("present cell"), "{line}");

    let error = decide("nrz_case", Some("q = 1.8 V q_n = 1.8 V"), &empty).unwrap_err();
    assert!(error.contains("q = 1.8 V q_n = 1.8 V"), "{error}");

    let error = decide("nrz_case", None, &listed).unwrap_err();
    assert!(error.contains("drop its row"), "{error}");

    assert_eq!(decide("nrz_case", None, &empty), Ok(None));
    assert_eq!(decide("other_case", None, &listed), Ok(None));
}

#[test]
fn garbled_misses_file_fails() {
    for text in ["nrz_case\n", "nrz_case   \n", "Nrz-case   a reason\n", "nrz_case   one\nnrz_case   two\n"] {
        assert!(read_misses(text).is_err(), "'{text}' was read");
    }
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

/// One flip-flop of the bench: the control keeps D at 1 through the high phase, the others
/// swap D to D_N this many ns after the clock's rise.
#[derive(Debug, Clone, Copy)]
struct Instance {
    swap: Option<f64>,
}

impl Instance {
    fn name(&self) -> String {
        match self.swap {
            None => "control".into(),
            Some(at) => format!("swap{:.0}", at * 1000.0),
        }
    }

    fn label(&self) -> String {
        match self.swap {
            None => "control".into(),
            Some(at) => format!("swap at {at} ns"),
        }
    }

    /// Ramp starts of D and D_N, each with the level after it.
    fn data(&self) -> [Vec<(f64, bool)>; 2] {
        let fall = |k: isize| rise(k) + HIGH + DATA_FALL;
        let mut d = vec![(rise(0) + DATA_RISE, true)];
        let mut d_n = Vec::new();
        match self.swap {
            None => d.push((fall(0), false)),
            Some(at) => {
                // both ramps start together, so the rails cross at their middles
                d.push((rise(0) + at, false));
                d_n.push((rise(0) + at, true));
                d_n.push((fall(0), false));
            }
        }
        d.push((rise(1) + DATA_RISE, true));
        d.push((fall(1), false));
        d_n.push((rise(2) + DATA_RISE, true));
        d_n.push((fall(2), false));
        [d, d_n]
    }

    fn nets(&self) -> [String; 2] {
        let name = self.name();
        [format!("q_{name}"), format!("q_n_{name}")]
    }

    /// Values allowed in the high phase of each cycle.  Cycle 0 shows the lead-in, cycle 1
    /// the swap cycle, and cycles 2 and 3 the data of cycles 1 and 2.
    fn allowed(&self, cycle: isize) -> &'static [Value] {
        match (cycle, self.swap) {
            (0, _) => &[Value::Neither],
            (1, None) => &[Value::One],
            (1, Some(_)) => &[Value::One, Value::Zero],
            (2, _) => &[Value::One],
            _ => &[Value::Zero],
        }
    }
}

fn instances() -> Vec<Instance> {
    let mut all = vec![Instance { swap: None }];
    all.extend(SWAPS.iter().map(|at| Instance { swap: Some(*at) }));
    all
}

fn pwl(changes: &[(f64, bool)]) -> String {
    spice::pwl(false, changes, EDGE, &VDD.to_string())
}

fn stop() -> f64 {
    rise(CYCLES - 1) + PERIOD
}

/// Transient deck of every instance on one clock, with the largest step in ns.
fn deck(netlist: &Path, models: &str, step: f64) -> String {
    let mut t = format!("* lu_rzdff_1 with D swapped without returning to zero\n{models}.temp {TEMP}\n");
    t += &format!(".include {}\n.option klu\n", netlist.display());
    t += &format!("vvpwr vpwr 0 {VDD}\nvvgnd vgnd 0 0\n");

    let mut clock = Vec::new();
    for k in -1..CYCLES {
        clock.push((rise(k), true));
        clock.push((rise(k) + HIGH, false));
    }
    t += &format!("vclk clk 0 {}\n", pwl(&clock));

    for instance in instances() {
        let name = instance.name();
        let [q, q_n] = instance.nets();
        let [d, d_n] = instance.data();
        t += &format!("\nx{name} clk d_{name} d_n_{name} {q} {q_n} vpwr vgnd vpwr vgnd lu_rzdff_1\n");
        t += &format!("vd_{name} d_{name} 0 {}\nvd_n_{name} d_n_{name} 0 {}\n", pwl(&d), pwl(&d_n));
        t += &format!("c{q} {q} 0 {LOAD_FF}f\nc{q_n} {q_n} 0 {LOAD_FF}f\n");
    }

    let vectors: Vec<String> = probes().iter().map(|p| format!("v({p})")).collect();
    t += "\n.control\nset wr_singlescale\n";
    t += &format!("tran {step:.4}n {:.3}n 0 {step:.4}n\n", stop());
    t += &format!("wrdata wave.txt {}\nquit\n.endc\n.end\n", vectors.join(" "));
    t
}

fn probes() -> Vec<String> {
    instances().iter().flat_map(|i| i.nets()).collect()
}

/// Runs one deck in its own folder under build/tests and reads the outputs' waveforms.
fn simulate(folder: &str, deck: &str) -> Wave {
    let dir = root().join("build/tests").join(folder);
    let _ = std::fs::remove_dir_all(&dir);
    spice::run_clean(&dir, "run", deck).unwrap_or_else(|e| panic!("{e}"));
    let text = std::fs::read_to_string(dir.join("wave.txt")).unwrap_or_else(|e| panic!("no waveform in {}: {e}", dir.display()));
    Wave::read(&text, &probes()).unwrap_or_else(|e| panic!("{}/wave.txt: {e}", dir.display()))
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Value {
    One,
    Zero,
    Neither,
    Both,
    Illegal,
}

/// Levels of Q and Q_N in one high phase: at its end, and the greatest through it.
#[derive(Debug, Clone, Copy)]
struct Phase {
    q_end: f64,
    q_peak: f64,
    q_n_end: f64,
    q_n_peak: f64,
}

impl Phase {
    fn read(wave: &Wave, instance: &Instance, cycle: isize) -> Phase {
        let [q, q_n] = instance.nets();
        let (start, end) = (rise(cycle), rise(cycle) + HIGH);
        let level = |net: &str| wave.at(net, end).unwrap_or_else(|e| panic!("{e}"));
        let peak = |net: &str| wave.range(net, start, end).unwrap_or_else(|e| panic!("{e}")).1;
        Phase { q_end: level(&q), q_peak: peak(&q), q_n_end: level(&q_n), q_n_peak: peak(&q_n) }
    }

    fn value(&self) -> Value {
        let one = ONE_ABOVE * VDD;
        let zero = ZERO_BELOW * VDD;
        match (self.q_end > one, self.q_peak < zero, self.q_n_end > one, self.q_n_peak < zero) {
            (true, _, _, true) => Value::One,
            (_, true, true, _) => Value::Zero,
            (_, true, _, true) => Value::Neither,
            (true, _, true, _) => Value::Both,
            _ => Value::Illegal,
        }
    }

    fn levels(&self) -> [f64; 4] {
        [self.q_end, self.q_peak, self.q_n_end, self.q_n_peak]
    }

    fn describe(&self) -> String {
        format!(
            "q = {:.3} V q_n = {:.3} V at the end, peaks {:.3} V and {:.3} V",
            self.q_end, self.q_n_end, self.q_peak, self.q_n_peak
        )
    }
}

/// Phases of every instance in cycles 0 to CYCLES - 1.
fn phases(wave: &Wave) -> Vec<(Instance, Vec<Phase>)> {
    instances().into_iter().map(|i| (i, (0..CYCLES).map(|k| Phase::read(wave, &i, k)).collect())).collect()
}

/// One message per high phase whose value is not allowed.
fn wrong(instance: &Instance, phases: &[Phase]) -> Vec<String> {
    let mut messages = Vec::new();
    for (k, phase) in phases.iter().enumerate() {
        let allowed = instance.allowed(k as isize);
        if !allowed.contains(&phase.value()) {
            messages.push(format!("{}, cycle {k}: {:?} ({}), allowed {allowed:?}", instance.label(), phase.value(), phase.describe()));
        }
    }
    messages
}

#[test]
fn value_of_a_phase_follows_the_thresholds() {
    let phase = |q_end: f64, q_peak: f64, q_n_end: f64, q_n_peak: f64| Phase { q_end, q_peak, q_n_end, q_n_peak };
    let high = (ONE_ABOVE + 0.01) * VDD;
    let low = (ZERO_BELOW - 0.01) * VDD;
    let middle = (ONE_ABOVE + ZERO_BELOW) / 2.0 * VDD;
    assert_eq!(phase(high, high, 0.0, low).value(), Value::One);
    assert_eq!(phase(0.0, low, high, high).value(), Value::Zero);
    assert_eq!(phase(0.0, low, 0.0, low).value(), Value::Neither);
    assert_eq!(phase(high, high, high, high).value(), Value::Both);
    assert_eq!(phase(high, high, middle, middle).value(), Value::Illegal);
    assert_eq!(phase(high, high, 0.0, middle).value(), Value::Illegal);
    assert_eq!(phase(middle, middle, 0.0, low).value(), Value::Illegal);
}

// ----------------------------------------------------------------------------
// Extracted flip-flop
// ----------------------------------------------------------------------------

/// The case runs at the bench step and at half of it.  The control must pass in both runs,
/// both runs must agree on every value, and no judged level may move by more than
/// STEP_SHIFT of VDD between them, or the bench itself is in doubt and the test fails.
#[test]
fn swap_without_return_to_zero_on_the_extracted_flip_flop() {
    let misses = misses();
    let netlist = root().join("build/extracted/lu_rzdff_1.spice");
    assert!(netlist.exists(), "{} is missing: run make char first, which extracts every cell", netlist.display());
    let models = model_lines(&kit_models(), "tt").unwrap_or_else(|e| panic!("{e}"));

    // two runs
    let runs: Vec<(f64, Vec<(Instance, Vec<Phase>)>)> = [(STEP, "nrz"), (STEP / 2.0, "nrz_half_step")]
        .iter()
        .map(|(step, folder)| (*step, phases(&simulate(folder, &deck(&netlist, &models, *step)))))
        .collect();
    for (step, found) in &runs {
        for (instance, phases) in found {
            for (k, phase) in phases.iter().enumerate() {
                println!("step {:.0} ps  {:<14} cycle {k}  {:<8} {}", step * 1000.0, instance.label(), format!("{:?}", phase.value()), phase.describe());
            }
        }
    }

    // step check
    let (coarse, fine) = (&runs[0].1, &runs[1].1);
    let mut shift: f64 = 0.0;
    for ((instance, a), (_, b)) in coarse.iter().zip(fine) {
        for (k, (x, y)) in a.iter().zip(b).enumerate() {
            assert_eq!(x.value(), y.value(), "{}, cycle {k}: the value changes when the step is halved", instance.label());
            for (u, v) in x.levels().iter().zip(y.levels()) {
                shift = shift.max((u - v).abs());
            }
        }
    }
    println!("largest shift of a judged level with half the step: {shift:.4} V");
    assert!(shift <= STEP_SHIFT * VDD, "halving the step moves a judged level by {shift:.3} V, more than {} V", STEP_SHIFT * VDD);

    // control, then the case
    let (control, control_phases) = &coarse[0];
    let broken = wrong(control, control_phases);
    assert!(broken.is_empty(), "the control fails, so the bench cannot judge the case:\n{}", broken.join("\n"));

    let mut failures = Vec::new();
    for (instance, phases) in &coarse[1..] {
        println!("{}: stored {:?}", instance.label(), phases[1].value());
        failures.extend(wrong(instance, phases));
    }
    let measured = failures.join("; ");
    match decide(CASE, (!failures.is_empty()).then_some(measured.as_str()), &misses) {
        Ok(Some(line)) => println!("{line}"),
        Ok(None) => {}
        Err(message) => panic!("{message}"),
    }
}
