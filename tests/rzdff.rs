// ============================================================================
// rzdff.rs  lu_rzdff_1 run over a fixed sequence of cycles
// ============================================================================

use lutile::cycles::{self, Cycle, Data, Sequence};
use lutile::spice;
use lutile::source::CellSource;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{decide, misses};

const CELL:      &str = "cells/lu_rzdff_1.toml";
const SEQUENCE:  &str = "tests/cases/rzdff_sequence.toml";
const LATE_CASE: &str = "rzdff_late_rail_in_the_low_phase";

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn flip_flop() -> CellSource {
    let file = root().join(CELL);
    assert!(file.exists(), "{} is missing, so lu_rzdff_1 cannot be run", file.display());
    CellSource::read(&file).unwrap_or_else(|e| panic!("{e}"))
}

fn sequence() -> Sequence {
    Sequence::read(&root().join(SEQUENCE)).unwrap_or_else(|e| panic!("{e}"))
}

fn table(sequence: &Sequence) -> Vec<[bool; 2]> {
    sequence.cycle.iter().map(|c| c.expected()).collect()
}

/// Empty run folder of one bench under build/.  It is kept after the run to look at.
fn run_folder(name: &str) -> PathBuf {
    let dir = root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap_or_else(|e| panic!("cannot make {}: {e}", dir.display()));
    dir
}

fn write(dir: &Path, name: &str, text: &str) {
    let path = dir.join(name);
    std::fs::write(&path, text).unwrap_or_else(|e| panic!("cannot write {}: {e}", path.display()));
}

/// Runs a tool in `dir`; gives whether it succeeded and what it printed.  A tool that
/// cannot start stops the test.
fn run(tool: &str, args: &[&str], dir: &Path) -> (bool, String) {
    let output = Command::new(tool)
        .args(args)
        .current_dir(dir)
        .output()
        .unwrap_or_else(|e| panic!("{tool} could not be started ({e}), and this test needs it"));
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

fn assert_table(found: &[[bool; 2]], sequence: &Sequence, bench: &str) {
    let wrong = sequence.mismatches(found);
    assert!(wrong.is_empty(), "{bench} differs from {SEQUENCE}:\n{}", wrong.join("\n"));
}

// ----------------------------------------------------------------------------
// Sequence and table
// ----------------------------------------------------------------------------

/// Outputs by the capture rule.  Each cycle shows the rail captured at the end of the
/// cycle before, and the lead-in captures neither.
fn rule(sequence: &Sequence) -> Vec<[bool; 2]> {
    let mut stored = [false, false];
    let mut outputs = Vec::new();
    for cycle in &sequence.cycle {
        outputs.push(stored);
        stored = captured(cycle);
    }
    outputs
}

/// Rails captured at the end of a cycle.
fn captured(cycle: &Cycle) -> [bool; 2] {
    match (cycle.data, cycle.late) {
        (Data::One, false) => [true, false],
        (Data::Zero, false) => [false, true],
        _ => [false, false],
    }
}

#[test]
fn table_follows_the_capture_rule() {
    let sequence = sequence();
    assert_table(&rule(&sequence), &sequence, "the capture rule");
}

#[test]
fn sequence_holds_every_kind_of_cycle() {
    let sequence = sequence();
    let cycles = &sequence.cycle;
    assert_eq!(cycles.len(), 32, "cycles in the sequence");
    assert!(cycles.iter().any(|c| c.late && c.data == Data::One), "no late D");
    assert!(cycles.iter().any(|c| c.data == Data::Neither), "no cycle without data");

    // longest runs of equal and of alternating data in time
    let on_time: Vec<Option<Data>> = cycles.iter().map(|c| (!c.late && c.data != Data::Neither).then_some(c.data)).collect();
    let longest = |same: bool| {
        let (mut best, mut run) = (1, 1);
        for pair in on_time.windows(2) {
            let joined = match (pair[0], pair[1]) {
                (Some(a), Some(b)) => (a == b) == same,
                _ => false,
            };
            run = if joined { run + 1 } else { 1 };
            best = best.max(run);
        }
        best
    };
    assert!(longest(true) >= 3, "no run of three equal data");
    assert!(longest(false) >= 4, "no run of four alternating data");
}

#[test]
fn table_catches_a_one_cycle_shift() {
    let sequence = sequence();
    let table = table(&sequence);
    let last = table.len() - 1;
    let early: Vec<[bool; 2]> = table[1..].iter().copied().chain([table[last]]).collect();
    let late: Vec<[bool; 2]> = [[false, false]].into_iter().chain(table[..last].iter().copied()).collect();
    for (name, shifted) in [("one cycle early", early), ("one cycle late", late)] {
        let wrong = sequence.mismatches(&shifted);
        assert!(!wrong.is_empty(), "outputs read {name} match the table");
    }
}

// ----------------------------------------------------------------------------
// Bench waves
// ----------------------------------------------------------------------------

#[test]
fn waves_keep_the_return_to_zero_rules() {
    let source = flip_flop();
    let sequence = sequence();
    let pins = cycles::Pins::of(&source).unwrap_or_else(|e| panic!("{e}"));
    let [clock, data, complement] = cycles::waves(&sequence, &pins);
    let level = |wave: &cycles::Wave, at: f64| wave.changes.iter().take_while(|(t, _)| *t <= at).last().map(|c| c.1).unwrap_or(false);

    for cycle in &sequence.cycle {
        let rise = cycles::rise(cycle.n as isize);
        let fall = rise + spice::HIGH;
        let next = cycles::rise(cycle.n as isize + 1);
        let k = cycle.n;
        assert!(level(&clock, cycles::sample(k)) && cycles::sample(k) + spice::EDGE < fall, "cycle {k}: sample outside the high phase");
        assert!(!level(&clock, next - spice::EDGE), "cycle {k}: clock high before the next rise");
        for at in [rise, fall + spice::EDGE, next] {
            assert!(!(level(&data, at) && level(&complement, at)), "cycle {k}: both rails high at {at} ns");
        }
        let edge = fall + spice::EDGE / 2.0;
        assert_eq!([level(&data, edge), level(&complement, edge)], captured(cycle), "cycle {k}: rails at the falling edge");
        assert!(!level(&data, next) && !level(&complement, next), "cycle {k}: a rail still high at the next rise");
    }
}

// ----------------------------------------------------------------------------
// Verilog model
// ----------------------------------------------------------------------------

#[test]
fn verilog_model_follows_the_table() {
    let source = flip_flop();
    let sequence = sequence();
    let dir = run_folder("rzdff_verilog");
    write(&dir, "lu_rzdff_1.v", &lutile::verilog::render(&source, CELL));
    write(&dir, "lu_rzdff_1_cycles.v", &cycles::verilog_bench(&source, &sequence).unwrap_or_else(|e| panic!("{e}")));

    let (ok, output) = run("iverilog", &["-g2005", "-o", "bench.vvp", "lu_rzdff_1_cycles.v", "lu_rzdff_1.v"], &dir);
    assert!(ok, "iverilog failed in {}:\n{output}", dir.display());
    let (ok, output) = run("vvp", &["-n", "bench.vvp"], &dir);
    assert!(ok, "vvp failed in {}:\n{output}", dir.display());

    let levels = cycles::levels(&output, sequence.cycle.len()).unwrap_or_else(|e| panic!("vvp in {}: {e}", dir.display()));
    let found = cycles::bits(&levels, 1.0).unwrap_or_else(|e| panic!("vvp in {}: {e}", dir.display()));
    assert_table(&found, &sequence, "the Verilog model");
}

// ----------------------------------------------------------------------------
// Schematic
// ----------------------------------------------------------------------------

/// The schematic of the cell source through a sequence at tt, in its own run folder; gives
/// the outputs of every cycle.
fn schematic_outputs(folder: &str, sequence: &Sequence) -> Vec<[bool; 2]> {
    let source = flip_flop();
    let corner = lutile::corner::named("tt").unwrap_or_else(|e| panic!("{e}"));
    let models = lutile::corner::kit_models();
    assert!(models.exists(), "the kit's models are not at {}", models.display());

    let dir = run_folder(folder);
    let deck = cycles::spice_deck(&source, sequence, "lu_rzdff_1.cdl", &models, corner).unwrap_or_else(|e| panic!("{e}"));
    write(&dir, "lu_rzdff_1.cdl", &lutile::netlist::render(&source, CELL));
    let log = spice::run(&dir, "lu_rzdff_1_cycles", &deck).unwrap_or_else(|e| panic!("{e}"));
    let levels = cycles::levels(&log, sequence.cycle.len()).unwrap_or_else(|e| panic!("ngspice in {}: {e}", dir.display()));
    cycles::bits(&levels, corner.vdd).unwrap_or_else(|e| panic!("ngspice in {}: {e}", dir.display()))
}

/// The sequence with every late rail taken out.  A late rail rises while CLK = 0, which the
/// input rule forbids, so its cycle carries no data here.  The capture rule gives a late
/// rail and no rail the same outputs, so the table stands as it is.
fn within_the_input_rule(sequence: &Sequence) -> Sequence {
    let mut kept = sequence.clone();
    for cycle in kept.cycle.iter_mut().filter(|c| c.late) {
        cycle.data = Data::Neither;
        cycle.late = false;
    }
    kept
}

#[test]
fn sequence_within_the_input_rule_keeps_the_table() {
    let kept = within_the_input_rule(&sequence());
    assert!(kept.cycle.iter().all(|c| !c.late), "a late rail is left");
    assert_table(&rule(&kept), &kept, "the capture rule without late rails");
}

#[test]
fn schematic_follows_the_table() {
    let sequence = within_the_input_rule(&sequence());
    assert_table(&schematic_outputs("rzdff_spice", &sequence), &sequence, "the schematic");
}

/// The whole sequence, late rails included, on the schematic.  The first drawing's master
/// closed its input stage while CLK = 0 and ignored a late rail; the redrawn master stores
/// a rail whenever it rises, so a late rail is stored and shown in the next cycle.  The
/// input rule forbids the case, which stays as a listed miss.
#[test]
fn late_rails_on_the_schematic() {
    let sequence = sequence();
    let wrong = sequence.mismatches(&schematic_outputs("rzdff_spice_late", &sequence));
    let measured = wrong.join("; ");
    match decide(LATE_CASE, (!wrong.is_empty()).then_some(measured.as_str()), &misses()) {
        Ok(Some(line)) => println!("{line}"),
        Ok(None) => {}
        Err(message) => panic!("{message}"),
    }
}
