// ============================================================================
// margins.rs  The margins bench: bisection, worst over cells, judgements of a run
// ============================================================================

use lutile::margins::{self, bisect, Arrival, longest_search, worst, worst_droop, CellFigure, Cycle, Dut, Longest, Passes, Schedule, Wave};
use lutile::source::CellSource;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn source(cell: &str) -> CellSource {
    CellSource::read(&root().join("cells").join(format!("{cell}.toml"))).unwrap_or_else(|e| panic!("{e}"))
}

// ----------------------------------------------------------------------------
// Bisection
// ----------------------------------------------------------------------------

#[test]
fn bisection_finds_a_known_threshold_within_one_step() {
    for threshold in [0.437, 0.051, 1.999, 1.0] {
        let mut judge = |t: f64| Ok(t >= threshold);
        let f = bisect(0.05, 2.0, 8, Passes::Above, &mut judge).unwrap();
        assert!((f.step - 1.95 / 256.0).abs() < 1e-12, "{f:?}");
        assert!(f.value >= threshold && f.value - threshold <= f.step, "{threshold}: {f:?}");
        assert_eq!(f.trials.len(), 10);
    }
    // a longest phase: values below the threshold pass
    let mut judge = |t: f64| Ok(t <= 3.3);
    let f = bisect(2.0, 5.0, 6, Passes::Below, &mut judge).unwrap();
    assert!(f.value <= 3.3 && 3.3 - f.value <= f.step, "{f:?}");
}

#[test]
fn threshold_just_outside_the_bounds_fails() {
    // every value fails: the upper end does not pass
    let mut judge = |t: f64| Ok(t >= 2.001);
    let e = bisect(0.05, 2.0, 8, Passes::Above, &mut judge).unwrap_err();
    assert!(e.contains("do not bracket") && e.contains("2 fails"), "{e}");
    // every value passes: the lower end passes too
    let mut judge = |t: f64| Ok(t >= 0.049);
    let e = bisect(0.05, 2.0, 8, Passes::Above, &mut judge).unwrap_err();
    assert!(e.contains("0.05 passes"), "{e}");
    // the same for a longest phase
    let mut judge = |t: f64| Ok(t <= 1.999);
    assert!(bisect(2.0, 5.0, 6, Passes::Below, &mut judge).is_err());
    let mut judge = |t: f64| Ok(t <= 5.001);
    assert!(bisect(2.0, 5.0, 6, Passes::Below, &mut judge).is_err());
    // bounds out of order or not numbers
    let mut judge = |_: f64| Ok(true);
    assert!(bisect(2.0, 0.05, 8, Passes::Above, &mut judge).is_err());
    assert!(bisect(f64::NAN, 2.0, 8, Passes::Above, &mut judge).is_err());
}

#[test]
fn unreadable_answer_fails_the_search() {
    let mut judge = |t: f64| if t < 1.0 { Err("garbled waveform".to_string()) } else { Ok(t >= 0.5) };
    let e = bisect(0.05, 2.0, 8, Passes::Above, &mut judge).unwrap_err();
    assert!(e.contains("garbled"), "{e}");
    // the answer read from a waveform that cannot be read
    assert!(Wave::read("0 1.8 0\n1e-9 1.8 oops\n", &["x".into(), "x_n".into()]).is_err());
    assert!(Wave::read("0 1.8 0\n1e-9 1.8\n", &["x".into(), "x_n".into()]).is_err());
    assert!(Wave::read("", &["x".into()]).is_err());
    assert!(Wave::read("1e-9 0\n0 0\n", &["x".into()]).is_err());
}

#[test]
fn longest_search_takes_the_bound_or_bisects() {
    // a threshold inside the bounds: within one step of the logarithm
    let mut judge = |t: f64| Ok(t <= 3000.0);
    let Longest::Found(f) = longest_search(2.0, 100_000.0, 8, &mut judge).unwrap() else { panic!("no search") };
    assert!(f.value <= 3000.0 && 3000.0 - f.value <= f.step, "{f:?}");
    assert_eq!(f.trials[0], (100_000.0, false));
    assert_eq!(f.trials.len(), 10, "the upper bound is judged once: {f:?}");
    // the upper bound passes: it is the figure, and nothing else is judged
    let mut count = 0;
    let mut judge = |_: f64| {
        count += 1;
        Ok(true)
    };
    assert_eq!(longest_search(2.0, 100_000.0, 8, &mut judge).unwrap(), Longest::AtBound(100_000.0));
    assert_eq!(count, 1);
    // just past the lower bound: the nominal phase fails too
    let mut judge = |t: f64| Ok(t < 1.99);
    assert!(longest_search(2.0, 100_000.0, 8, &mut judge).is_err());
    // an answer that cannot be read, and bounds that make no search
    let mut judge = |_: f64| Err("no waveform".to_string());
    assert!(longest_search(2.0, 100_000.0, 8, &mut judge).unwrap_err().contains("no waveform"));
    let mut judge = |_: f64| Ok(true);
    assert!(longest_search(0.0, 100.0, 8, &mut judge).is_err());
    assert!(longest_search(100.0, 2.0, 8, &mut judge).is_err());
}

#[test]
fn held_nodes_must_name_inner_nets_and_pins() {
    let path = root().join("cells/lu_dcvsmux2_1.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let good = r#"{ net = "D",   high_while = "X",   phase = "high" }"#;
    assert!(text.contains(good));
    for (bad, says) in [
        (r#"{ net = "DX",  high_while = "X",   phase = "high" }"#, "not an inner net"),
        (r#"{ net = "D",   high_while = "Y",   phase = "high" }"#, "neither an input nor an output"),
        (r#"{ net = "D",   high_while = "X &", phase = "high" }"#, "held net 'D'"),
        (r#"{ net = "D",   high_while = "X",   phase = "late" }"#, "bad TOML"),
    ] {
        let e = CellSource::parse(&text.replace(good, bad), &path).unwrap_err().to_string();
        assert!(e.contains(says), "{bad}: {e}");
    }
}

// ----------------------------------------------------------------------------
// Worst over cells
// ----------------------------------------------------------------------------

fn figure(cell: &str, value: f64) -> CellFigure {
    CellFigure { cell: cell.into(), value, detail: String::new() }
}

#[test]
fn larger_droop_wins_in_either_order() {
    let a = [figure("lu_dcvsmux2_1", 3.0), figure("lu_rzdff_1", 5.0)];
    let b = [figure("lu_rzdff_1", 5.0), figure("lu_dcvsmux2_1", 3.0)];
    assert_eq!(worst(&a, true).unwrap().cell, "lu_rzdff_1");
    assert_eq!(worst(&b, true).unwrap().cell, "lu_rzdff_1");
    // the least, for the longest phase
    assert_eq!(worst(&a, false).unwrap().cell, "lu_dcvsmux2_1");
    assert_eq!(worst(&b, false).unwrap().cell, "lu_dcvsmux2_1");
    assert!(worst(&[], true).is_err());
    assert!(worst(&[figure("lu_rzdff_1", f64::NAN), figure("lu_dcvsmux2_1", 1.0)], true).is_err());
}

// ----------------------------------------------------------------------------
// Judgements of a run
// ----------------------------------------------------------------------------

const VDD: f64 = 1.8;

/// A wave of the MUX over `cycles`: X and X_N at the levels of `highs` at the end of each
/// high phase, 0 elsewhere; D and D_N at VDD less `droop` in each high phase.
fn mux_wave(schedule: &Schedule, highs: &[(f64, f64)], droop: &[(f64, f64)]) -> Wave {
    let nets: Vec<String> = ["x", "x_n", "xdut.d", "xdut.d_n"].iter().map(|s| s.to_string()).collect();
    let mut wave = Wave { time: Vec::new(), nets, values: vec![Vec::new(); 4] };
    let mut push = |t: f64, v: [f64; 4]| {
        wave.time.push(t * 1e-9);
        for (c, x) in wave.values.iter_mut().zip(v) {
            c.push(x);
        }
    };
    push(0.0, [0.0, 0.0, VDD, VDD]);
    for (k, ((x, xn), (d, dn))) in highs.iter().zip(droop).enumerate() {
        let (r, f) = (schedule.rise(k), schedule.fall(k));
        push(r, [0.0, 0.0, VDD, VDD]);
        push((r + f) / 2.0, [x / 2.0, xn / 2.0, VDD - d, VDD - dn]);
        push(f, [*x, *xn, VDD, VDD]);
        push(f + 0.1, [0.0, 0.0, VDD, VDD]);
    }
    push(schedule.stop() + 1.0, [0.0, 0.0, VDD, VDD]);
    wave
}

/// Three judged MUX cycles after two lead-in cycles: S A0 A1 = 011 (X = 1), 000 (X_N = 1), 111.
fn mux_cycles(dut: &Dut) -> Vec<Cycle> {
    let cycle = |bits: [bool; 3], judged| Cycle { bits: bits.to_vec(), arrival: vec![margins::Arrival::AtRise; 3], order: "test".into(), judged };
    let _ = dut;
    vec![
        cycle([false, false, false], false),
        cycle([false, false, false], false),
        cycle([false, true, true], true),
        cycle([false, false, false], true),
        cycle([true, true, true], true),
    ]
}

#[test]
fn outputs_judged_just_inside_and_just_past_each_limit() {
    let mux = source("lu_dcvsmux2_1");
    let dut = Dut::new(&mux).unwrap();
    let cycles = mux_cycles(&dut);
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let none = vec![(0.0, 0.0); 5];
    let good = [(0.0, 0.0), (0.0, 0.0), (VDD, 0.0), (0.0, VDD), (VDD, 0.0)];
    let wave = mux_wave(&schedule, &good, &none);
    assert!(margins::wrong_outputs(&dut, &cycles, &schedule, &wave, VDD).unwrap().is_empty());

    // the rising output at 90 % of VDD at the end of the phase, just under and just over
    let mut highs = good;
    highs[3] = (0.0, 0.9 * VDD - 0.002);
    let wrong = margins::wrong_outputs(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &none), VDD).unwrap();
    assert_eq!(wrong.len(), 1, "{wrong:?}");
    assert!(wrong[0].starts_with("cycle 3: X_N"), "{wrong:?}");
    highs[3] = (0.0, 0.9 * VDD + 0.002);
    assert!(margins::wrong_outputs(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &none), VDD).unwrap().is_empty());

    // the output that stays low, at 10 % of VDD
    let mut highs = good;
    highs[2] = (VDD, 0.1 * VDD + 0.002);
    let wrong = margins::wrong_outputs(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &none), VDD).unwrap();
    assert!(wrong.iter().any(|w| w.starts_with("cycle 2: X_N reaches")), "{wrong:?}");
    highs[2] = (VDD, 0.1 * VDD - 0.002);
    assert!(margins::wrong_outputs(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &none), VDD).unwrap().is_empty());

    // the swapped rails of a wrong evaluation
    let mut highs = good;
    highs[4] = (0.0, VDD);
    assert_eq!(margins::wrong_outputs(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &none), VDD).unwrap().len(), 2);

    // a wave that ends before the last low phase cannot be judged
    let mut short = mux_wave(&schedule, &good, &none);
    short.time.truncate(10);
    for c in short.values.iter_mut() {
        c.truncate(10);
    }
    assert!(margins::wrong_outputs(&dut, &cycles, &schedule, &short, VDD).is_err());
}

#[test]
fn droop_counts_only_the_node_that_must_stay_high() {
    let mux = source("lu_dcvsmux2_1");
    let dut = Dut::new(&mux).unwrap();
    let cycles = mux_cycles(&dut);
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let good = [(0.0, 0.0), (0.0, 0.0), (VDD, 0.0), (0.0, VDD), (VDD, 0.0)];
    let windows = dut.held_windows(&cycles, &schedule).unwrap();
    // D stays high where X = 1 (cycles 2 and 4), D_N where X_N = 1 (cycle 3)
    let mut held: Vec<(String, usize)> = windows.iter().map(|(n, k, _, _)| (n.clone(), *k)).collect();
    held.sort();
    assert_eq!(held, vec![("D".into(), 2), ("D".into(), 4), ("D_N".into(), 3)]);

    // D_N falls in cycle 2 by design and counts for nothing; D droops by 0.18 V in cycle 4
    let droop = [(0.0, 0.0), (0.0, 0.0), (0.0, VDD), (0.0, 0.0), (0.18, 0.0)];
    let d = worst_droop(&windows, &mux_wave(&schedule, &good, &droop), VDD).unwrap();
    assert_eq!((d.net.as_str(), d.cycle), ("D", 4));
    assert!((d.pct - 10.0).abs() < 1e-9, "{d:?}");
    // the larger of two droops, in either order of the cycles
    let droop = [(0.0, 0.0), (0.0, 0.0), (0.09, 0.0), (0.0, 0.27), (0.0, 0.0)];
    let d = worst_droop(&windows, &mux_wave(&schedule, &good, &droop), VDD).unwrap();
    assert_eq!((d.net.as_str(), d.cycle), ("D_N", 3));
    let droop = [(0.0, 0.0), (0.0, 0.0), (0.27, 0.0), (0.0, 0.09), (0.0, 0.0)];
    let d = worst_droop(&windows, &mux_wave(&schedule, &good, &droop), VDD).unwrap();
    assert_eq!((d.net.as_str(), d.cycle), ("D", 2));
    // a run without the held net's waveform cannot give a droop
    let mut wave = mux_wave(&schedule, &good, &droop);
    wave.nets[2] = "xdut.other".into();
    assert!(worst_droop(&windows, &wave, VDD).is_err());
    assert!(worst_droop(&[], &wave, VDD).is_err());
}

#[test]
fn droop_run_with_a_wrong_output_fails() {
    let mux = source("lu_dcvsmux2_1");
    let dut = Dut::new(&mux).unwrap();
    let cycles = mux_cycles(&dut);
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let good = [(0.0, 0.0), (0.0, 0.0), (VDD, 0.0), (0.0, VDD), (VDD, 0.0)];
    // D_N, held in cycle 3, droops by 5 % of VDD, well under the 15 % of the row
    let droop = [(0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.09), (0.0, 0.0)];
    let d = margins::judge_droop(&dut, &cycles, &schedule, &mux_wave(&schedule, &good, &droop), VDD).unwrap();
    assert!((d.pct - 5.0).abs() < 1e-9 && d.net == "D_N", "{d:?}");
    // X rises just past 10 % of VDD in that cycle, where X_N is the output that is 1
    let mut highs = good;
    highs[3] = (0.1 * VDD + 0.002, VDD);
    let error = margins::judge_droop(&dut, &cycles, &schedule, &mux_wave(&schedule, &highs, &droop), VDD).unwrap_err();
    assert!(error.contains("1 wrong output") && error.contains("cycle 3: X reaches"), "{error}");
}

#[test]
fn register_outputs_follow_the_cycle_before() {
    let dff = source("lu_rzdff_1");
    let dut = Dut::new(&dff).unwrap();
    let cycles = dut.phase_cycles();
    // two lead-in cycles, the eight of the sequence, one trailer
    assert_eq!(cycles.len(), 11);
    let expected = dut.expected(&cycles).unwrap();
    assert!(expected[0].is_none());
    for k in 1..cycles.len() {
        let q = expected[k].as_ref().unwrap()["Q"];
        assert_eq!(q, cycles[k - 1].bits[0], "cycle {k}");
        assert_eq!(expected[k].as_ref().unwrap()["Q_N"], !q);
    }
    // the trailer shows the sequence's last bit
    assert!(cycles[10].judged && !cycles[0].judged && !cycles[1].judged);
}

/// The flip-flop's long run holds a cycle without data before each value, whose next high
/// phase must show neither output, and neither rail of that cycle rises.
#[test]
fn register_long_run_holds_cycles_without_data() {
    let dff = source("lu_rzdff_1");
    let dut = Dut::new(&dff).unwrap();
    let cycles = dut.long_cycles();
    let data = |c: &Cycle| if c.arrival[0] == Arrival::Never { None } else { Some(c.bits[0]) };
    let sequence: Vec<Option<bool>> = cycles.iter().map(data).collect();
    // lead-in (the last two), 1 0 1 - 1 - 0, trailer (the first)
    let (t, f) = (Some(true), Some(false));
    assert_eq!(sequence, vec![None, f, t, f, t, None, t, None, f, t]);
    assert!(!cycles[0].judged && !cycles[1].judged && cycles[2..].iter().all(|c| c.judged));
    let expected = dut.expected(&cycles).unwrap();
    for k in 1..cycles.len() {
        let out = expected[k].as_ref().unwrap();
        let (q, q_n) = match sequence[k - 1] {
            Some(b) => (b, !b),
            None => (false, false),
        };
        assert_eq!((out["Q"], out["Q_N"]), (q, q_n), "cycle {k}");
    }
    // a rail rises with the clock in each cycle with data, and in no other
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let changes = margins::changes(&dut, &cycles, &schedule).unwrap();
    for (k, want) in sequence.iter().enumerate() {
        let rises = |pin: &str| changes[pin].iter().any(|&(at, up)| up && (at - schedule.rise(k)).abs() < 1e-9);
        assert_eq!((rises("D"), rises("D_N")), (*want == t, *want == f), "cycle {k}");
    }
}

#[test]
fn input_ramps_never_overlap_and_follow_the_clock() {
    let mux = source("lu_dcvsmux2_1");
    let dut = Dut::new(&mux).unwrap();
    let cycles = dut.share_cycles();
    // eight orders of eight vectors after two lead-in cycles
    assert_eq!(cycles.len(), 66);
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let changes = margins::changes(&dut, &cycles, &schedule).unwrap();
    // the two rails of a pair are never high together in a high phase
    for k in 0..cycles.len() {
        let t = schedule.rise(k) + 1.9;
        let level = |pin: &str| changes[pin].iter().take_while(|c| c.0 <= t).last().map(|c| c.1).unwrap_or(false);
        for (a, b) in &dut.pairs {
            assert!(level(a) != level(b), "cycle {k}: {a} and {b}");
        }
    }
    // at the shortest phase the ramps meet but do not overlap
    let cycles = dut.phase_cycles();
    let schedule = Schedule { high: lutile::spice::EDGE, low: 2.0, cycles: cycles.len() };
    assert!(margins::changes(&dut, &cycles, &schedule).is_ok());
}

/// The flip-flop's droop cycles keep its input rule: no rail is high while CLK is low.
#[test]
fn register_droop_cycles_keep_the_input_rule() {
    let dff = source("lu_rzdff_1");
    let dut = Dut::new(&dff).unwrap();
    let cycles = dut.share_cycles();
    assert!(cycles.iter().all(|c| c.arrival.iter().all(|a| matches!(a, Arrival::AtRise | Arrival::Late))), "{cycles:?}");
    let schedule = Schedule { high: 2.0, low: 2.0, cycles: cycles.len() };
    let changes = margins::changes(&dut, &cycles, &schedule).unwrap();
    for k in 0..cycles.len() {
        for t in [schedule.fall(k) + 0.1, schedule.fall(k) + 1.0, schedule.fall(k) + 1.9] {
            for (a, b) in &dut.pairs {
                for pin in [a, b] {
                    let high = changes[pin].iter().take_while(|c| c.0 <= t).last().map(|c| c.1).unwrap_or(false);
                    assert!(!high, "cycle {k}: {pin} is high at {t} ns, while CLK is low");
                }
            }
        }
    }
}

/// A header in the form that signoff writes: the model section's lines, the seed, the
/// temperature and the supply.
fn header(process: &str, temp: f64, supply: &str) -> String {
    format!(
        "* {process}\n.param MC_MM_SWITCH=0\n.include /kit/continuous/parameters_fet_{process}.spice\n\
         .include /kit/continuous/models_fet.spice\n.include /kit/corners/{process}.spice\n.option seed=1\n.temp {temp}\n{supply}\n"
    )
}

#[test]
fn header_of_another_corner_fails() {
    let corner = |name: &str| lutile::corner::named(name).unwrap();
    let (tt, ss, ff) = (corner("tt"), corner("ss"), corner("ff"));
    // the supply with or without spaces around =
    for supply in [".param vdd=1.8", ".param vdd = 1.8", ".PARAM vdd =1.8", ".param corner=1 vdd= 1.8"] {
        assert!(margins::check_header(&header("tt", 25.0, supply), tt).is_ok(), "{supply}");
    }
    assert!(margins::check_header(&header("ss", 100.0, ".param vdd=1.6"), ss).is_ok());
    assert!(margins::check_header(&header("ff", 100.0, ".param vdd = 1.95"), ff).is_ok());
    // no supply line, or another supply, with or without spaces
    assert!(margins::check_header(&header("tt", 25.0, ""), tt).unwrap_err().contains("no vdd"));
    assert!(margins::check_header(&header("tt", 25.0, ".param vdd = 1.6"), tt).unwrap_err().contains("vdd 1.6"));
    assert!(margins::check_header(&header("ss", 100.0, ".param vdd=1.95"), ss).unwrap_err().contains("vdd 1.95"));
    // ss and ff share 100 C: the model section tells them apart, in both directions
    assert!(margins::check_header(&header("ff", 100.0, ".param vdd=1.6"), ss).unwrap_err().contains("process ff"));
    assert!(margins::check_header(&header("ss", 100.0, ".param vdd=1.95"), ff).unwrap_err().contains("process ss"));
    assert!(margins::check_header(".temp 25\n.param vdd=1.8\n", tt).unwrap_err().contains("no model section"));
    // temperature
    assert!(margins::check_header(&header("tt", 100.0, ".param vdd=1.8"), tt).unwrap_err().contains("temperature"));
    assert!(margins::check_header(".param vdd=1.8\n", tt).unwrap_err().contains("no .temp"));
    assert!(margins::check_header(".temp hot\n", tt).is_err());
    assert!(margins::check_header(&header("tt", 25.0, ".param vdd=high"), tt).unwrap_err().contains("unreadable supply"));
    // the kit's own section, as lutile writes it without signoff
    let own = lutile::corner::header(tt).unwrap() + ".param vdd=1.8\n";
    assert!(margins::check_header(&own, tt).is_ok());
    assert!(margins::check_header(&own, ff).is_err());
}

/// A folder of cell sources: the named cells and the named test cases.
fn cell_folder(name: &str, cells: &[&str], cases: &[&str]) -> PathBuf {
    let dir = root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    for cell in cells {
        std::fs::copy(root().join("cells").join(format!("{cell}.toml")), dir.join(format!("{cell}.toml"))).unwrap();
    }
    for case in cases {
        std::fs::copy(root().join("tests/cases").join(format!("{case}.toml")), dir.join(format!("{case}.toml"))).unwrap();
    }
    dir
}

#[test]
fn clocked_cell_without_held_nodes_fails() {
    // register is clocked and names no held node; it was left out before, now it stops the run
    let cells = cell_folder("margins_no_held", &["lu_dcvsmux2_1", "lu_inv_1"], &["register"]);
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_lutile"))
        .args(["margins", "build/extracted", "--corner", "tt", "--dir", "build/tests/margins_no_held_runs", "--cells"])
        .arg(&cells)
        .current_dir(root())
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && err.contains("register: the source names no held node"), "{err}");
    assert!(!root().join("build/tests/margins_no_held_runs").exists(), "a run started before the source was refused");
}

#[test]
fn command_line_errors() {
    let run = |args: &[&str]| {
        let out = std::process::Command::new(env!("CARGO_BIN_EXE_lutile")).args(args).current_dir(root()).output().unwrap();
        (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
    };
    let (ok, err) = run(&["margins", "--corner", "nokit"]);
    assert!(!ok && err.contains("unknown corner 'nokit'"), "{err}");
    let dir = std::env::temp_dir().join("lutile-margins-missing");
    let (ok, err) = run(&["margins", dir.to_str().unwrap(), "--corner", "tt", "--dir", dir.to_str().unwrap()]);
    assert!(!ok && err.contains("no extracted netlist"), "{err}");
    let (ok, err) = run(&["margins", "--corner", "tt", "--header", "/nonexistent/header.spice"]);
    assert!(!ok && err.contains("cannot read"), "{err}");
}

// ----------------------------------------------------------------------------
// Second simulation of the phase figures
// ----------------------------------------------------------------------------

/// The kit's models of a corner's process, as deck lines.
fn models(process: &str) -> String {
    lutile::corner::model_lines(&lutile::corner::kit_models(), process).unwrap()
}

/// The netlist that signoff extract wrote for the cell, which make char characterised.
fn extracted(cell: &str) -> PathBuf {
    let netlist = root().join("build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.exists(), "{} is missing: run make char first, which extracts every cell", netlist.display());
    netlist
}

/// A source of 0 and `vdd` with a pulse from `up` to `down` ns for each pair, as the 50 %
/// points of 50 ps ramps.
fn pulses(list: &[(f64, f64)], vdd: f64) -> String {
    use lutile::spice::EDGE;
    let changes: Vec<(f64, bool)> = list.iter().flat_map(|&(up, down)| [(up - EDGE / 2.0, true), (down - EDGE / 2.0, false)]).collect();
    lutile::spice::pwl(false, &changes, EDGE, &vdd.to_string())
}

/// Runs a deck in build/tests/margins/RUN on one thread and gives its output.
fn ngspice(run: &str, deck: &str) -> String {
    lutile::spice::run_clean(&root().join("build/tests/margins").join(run), "run", deck).unwrap_or_else(|e| panic!("{e}"))
}

/// Figures of the margins bench at tt_025C_1v80 (the signoff run named in doc/spec.rst 8):
/// min_precharge_ps, set by lu_rzdff_1, and each cell's own min_evaluate, which is the same
/// for both.
const MIN_PRECHARGE_PS: f64 = 316.6;
const MIN_EVALUATE_PS: f64 = 278.5;
const MUX_MIN_EVALUATE_PS: f64 = 278.5;

/// Corner of a plain transient: process, temperature in C, supply in V and the largest time
/// step in ns.
struct Plain {
    process: &'static str,
    temp: f64,
    vdd: f64,
    step: f64,
}

const TYPICAL: Plain = Plain { process: "tt", temp: 25.0, vdd: 1.8, step: 0.005 };

/// A plain transient of an extracted cell at tt with 5 fF on each output, its clock high for
/// `high` and low for `low` ns.  Each input rail that is 1 in a cycle rises with the clock and
/// falls with it.  It gives the judged cycles whose outputs are wrong: the output that is 1
/// below 90 % of VDD at the end of its high phase, the other above 10 % in it, or either above
/// 10 % at the end of the low phase.
fn plain_wrong_cycles(run: &str, cell: &str, ports: &str, rails: &[(&str, Vec<u8>)], outputs: &[(&str, Vec<Option<u8>>)], high: f64, low: f64) -> Vec<usize> {
    plain_wrong_cycles_at(&TYPICAL, run, cell, ports, rails, outputs, high, low)
}

/// The same at another corner and step.
#[allow(clippy::too_many_arguments)]
fn plain_wrong_cycles_at(at: &Plain, run: &str, cell: &str, ports: &str, rails: &[(&str, Vec<u8>)], outputs: &[(&str, Vec<Option<u8>>)], high: f64, low: f64) -> Vec<usize> {
    let (models, netlist) = (models(at.process), extracted(cell));
    let cycles = rails[0].1.len();
    let (vdd, period) = (at.vdd, high + low);
    let rise = |k: usize| 1.0 + k as f64 * period;
    let ramp = |cycles_high: Vec<usize>| pulses(&cycles_high.iter().map(|&k| (rise(k), rise(k) + high)).collect::<Vec<_>>(), vdd);
    let mut deck = format!("* {cell} plain transient\n{models}.temp {}\n.include {}\n", at.temp, netlist.display());
    deck += &format!("xdut {ports} {cell}\nvpwr vpwr 0 {vdd}\nvgnd vgnd 0 0\n");
    deck += &format!("vclk clk 0 {}\n", ramp((0..cycles).collect()));
    for (pin, bits) in rails {
        deck += &format!("v{pin} {pin} 0 {}\n", ramp((0..cycles).filter(|&k| bits[k] == 1).collect()));
    }
    for (out, _) in outputs {
        deck += &format!("c{out} {out} 0 5f\n");
    }
    deck += &format!(".control\ntran 5p {:.3}n 0 {:.4}n\n", rise(cycles) + 0.1, at.step);
    let judged: Vec<usize> = (0..cycles).filter(|&k| outputs.iter().all(|(_, e)| e[k].is_some())).collect();
    for &k in &judged {
        let (r, f, next) = (rise(k), rise(k) + high, rise(k + 1));
        let mut names = Vec::new();
        for (i, (out, _)) in outputs.iter().enumerate() {
            deck += &format!("meas tran e{i}_{k} find v({out}) at={f:.4}n\n");
            deck += &format!("meas tran m{i}_{k} max v({out}) from={r:.4}n to={f:.4}n\n");
            deck += &format!("meas tran r{i}_{k} find v({out}) at={next:.4}n\n");
            names.push(format!("$&e{i}_{k} $&m{i}_{k} $&r{i}_{k}"));
        }
        deck += &format!("echo \"@@ {k} {}\"\n", names.join(" "));
    }
    deck += ".endc\n.end\n";

    let text = ngspice(run, &deck);
    let mut wrong = Vec::new();
    let mut seen = 0;
    for line in text.lines().filter_map(|l| l.strip_prefix("@@ ")) {
        let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap_or_else(|_| panic!("'{w}' in '{line}'"))).collect();
        let k = v[0] as usize;
        let mut ok = true;
        for (i, (_, expected)) in outputs.iter().enumerate() {
            let (end, max, next) = (v[1 + 3 * i], v[2 + 3 * i], v[3 + 3 * i]);
            ok &= if expected[k] == Some(1) { end >= 0.9 * vdd } else { max <= 0.1 * vdd };
            ok &= next <= 0.1 * vdd;
        }
        if !ok {
            wrong.push(k);
        }
        seen += 1;
    }
    assert_eq!(seen, judged.len(), "result lines in:\n{text}");
    wrong
}

/// lu_rzdff_1 over the data 0 0 0 1 0 1 1 1 after two cycles of 1, and one more cycle.
fn dff_wrong_cycles(run: &str, high: f64, low: f64) -> Vec<usize> {
    dff_wrong_cycles_at(&TYPICAL, run, &[1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0], high, low)
}

/// A cycle of `dff_wrong_cycles_at` in which neither D nor D_N rises.
const NONE: u8 = 2;

/// lu_rzdff_1 over the data `d`, the first two cycles not judged and each cycle's output
/// showing the cycle before: Q and Q_N both 0 after a cycle without data (NONE).
fn dff_wrong_cycles_at(at: &Plain, run: &str, d: &[u8], high: f64, low: f64) -> Vec<usize> {
    let rail = |b: &u8, one: u8| if *b == one { 1 } else { 0 };
    let (d_t, d_n): (Vec<u8>, Vec<u8>) = (d.iter().map(|b| rail(b, 1)).collect(), d.iter().map(|b| rail(b, 0)).collect());
    let shown = |rails: &[u8]| (0..d.len()).map(|k| if k < 2 { None } else { Some(rails[k - 1]) }).collect::<Vec<Option<u8>>>();
    let (q, q_n) = (shown(&d_t), shown(&d_n));
    plain_wrong_cycles_at(at, run, "lu_rzdff_1", "clk d d_n q q_n vpwr vgnd vpwr vgnd", &[("d", d_t), ("d_n", d_n)], &[("q", q), ("q_n", q_n)], high, low)
}

/// lu_dcvsmux2_1 over its eight vectors of S, A0 and A1 in counting order after two cycles of
/// 111.
fn mux_wrong_cycles(run: &str, high: f64, low: f64) -> Vec<usize> {
    let vectors: Vec<u8> = [7, 7].into_iter().chain(0..8).collect();
    let bit = |i: u8| vectors.iter().map(move |v| (v >> i) & 1).collect::<Vec<u8>>();
    let (s, a0, a1) = (bit(2), bit(1), bit(0));
    let x: Vec<u8> = (0..vectors.len()).map(|k| if s[k] == 1 { a1[k] } else { a0[k] }).collect();
    let lead = |bits: &[u8]| bits.iter().enumerate().map(|(k, b)| if k < 2 { None } else { Some(*b) }).collect::<Vec<_>>();
    let not = |bits: &[u8]| bits.iter().map(|b| 1 - b).collect::<Vec<u8>>();
    let rails = [("s", s.clone()), ("s_n", not(&s)), ("a0", a0.clone()), ("a0_n", not(&a0)), ("a1", a1.clone()), ("a1_n", not(&a1))];
    plain_wrong_cycles(run, "lu_dcvsmux2_1", "clk s s_n a0 a0_n a1 a1_n x x_n vpwr vgnd vpwr vgnd", &rails, &[("x", lead(&x)), ("x_n", lead(&not(&x)))], high, low)
}

#[test]
fn shortest_low_phase_in_a_plain_transient() {
    let at = MIN_PRECHARGE_PS / 1000.0;
    assert_eq!(dff_wrong_cycles("precharge_at", 2.0, at), Vec::<usize>::new(), "wrong at {MIN_PRECHARGE_PS} ps");
    assert!(!dff_wrong_cycles("precharge_less", 2.0, at - 0.02).is_empty(), "correct 20 ps under {MIN_PRECHARGE_PS} ps");
}

#[test]
fn shortest_high_phase_in_a_plain_transient() {
    let at = MIN_EVALUATE_PS / 1000.0;
    assert_eq!(dff_wrong_cycles("evaluate_at", at, 2.0), Vec::<usize>::new(), "wrong at {MIN_EVALUATE_PS} ps");
    assert!(!dff_wrong_cycles("evaluate_less", at - 0.02, 2.0).is_empty(), "correct 20 ps under {MIN_EVALUATE_PS} ps");
}

#[test]
fn mux_shortest_high_phase_in_a_plain_transient() {
    let at = MUX_MIN_EVALUATE_PS / 1000.0;
    assert_eq!(mux_wrong_cycles("mux_evaluate_at", at, 2.0), Vec::<usize>::new(), "wrong at {MUX_MIN_EVALUATE_PS} ps");
    assert!(!mux_wrong_cycles("mux_evaluate_less", at - 0.02, 2.0).is_empty(), "correct 20 ps under {MUX_MIN_EVALUATE_PS} ps");
}

/// longest_evaluate_ns at ff, set by lu_rzdff_1 (the run named in doc/spec.rst 8).
const LONGEST_EVALUATE_NS: f64 = 2996.0;

/// The flip-flop at ff in a plain transient of its own, over the data of the bench's long
/// run (lead-in of a cycle without data and 0, then 1 0 1, a cycle without data, 1, another
/// without data, 0, and one cycle to show the last bit), with every high phase a tenth
/// shorter than the figure and a tenth longer.  The first run must be right in every
/// judged cycle and the second wrong in one.  The largest step is a 200th of the high
/// phase, as in the bench.
#[test]
fn longest_high_phase_in_a_plain_transient() {
    let data = [NONE, 0, 1, 0, 1, NONE, 1, NONE, 0, 1];
    let run = |name: &str, high: f64| {
        let fast = Plain { process: "ff", temp: 100.0, vdd: 1.95, step: high / 200.0 };
        dff_wrong_cycles_at(&fast, name, &data, high, 2.0)
    };
    let (short, long) = (0.9 * LONGEST_EVALUATE_NS, 1.1 * LONGEST_EVALUATE_NS);
    assert_eq!(run("longest_less", short), Vec::<usize>::new(), "wrong with a high phase of {short:.0} ns");
    assert!(!run("longest_more", long).is_empty(), "right with a high phase of {long:.0} ns");
}

/// share_droop_pct at tt, set by lu_dcvsmux2_1 on D_N in cycle 35 of its droop run: the
/// vector S A0 A1 = 001 with A1 rising with the clock and S and A0 60 % of the high phase
/// later, after 000 in the same order and 111 with A0 late (the run named in doc/spec.rst 8).
const SHARE_DROOP_PCT: f64 = 5.81;

/// The same cycles in a transient written here: D_N's lowest level in the high phase of the
/// last cycle, as a droop in percent of VDD, lies within 10 % of the figure.
#[test]
fn worst_droop_in_a_plain_transient() {
    let (models, netlist) = (models("tt"), extracted("lu_dcvsmux2_1"));
    let (vdd, late) = (1.8, 1.2);
    let rise = |k: usize| 1.0 + 4.0 * k as f64;
    // (cycle, delay after the rise) of each rail's high pulses; every pulse ends at the fall
    let rails: [(&str, Vec<(usize, f64)>); 6] = [
        ("s", vec![(0, 0.0), (1, 0.0), (2, 0.0)]),
        ("s_n", vec![(3, late), (4, late)]),
        ("a0", vec![(0, 0.0), (1, 0.0), (2, late)]),
        ("a0_n", vec![(3, late), (4, late)]),
        ("a1", vec![(0, 0.0), (1, 0.0), (2, 0.0), (4, 0.0)]),
        ("a1_n", vec![(3, 0.0)]),
    ];
    let pulse = |list: &[(usize, f64)]| pulses(&list.iter().map(|&(k, delay)| (rise(k) + delay, rise(k) + 2.0)).collect::<Vec<_>>(), vdd);
    let clock: Vec<(usize, f64)> = (0..5).map(|k| (k, 0.0)).collect();
    let mut deck = format!("* lu_dcvsmux2_1 droop\n{models}.temp 25\n.include {}\n", netlist.display());
    deck += "xdut clk s s_n a0 a0_n a1 a1_n x x_n vpwr vgnd vpwr vgnd lu_dcvsmux2_1\nvpwr vpwr 0 1.8\nvgnd vgnd 0 0\ncx x 0 5f\ncxn x_n 0 5f\n";
    deck += &format!("vclk clk 0 {}\n", pulse(&clock));
    for (pin, pulses) in &rails {
        deck += &format!("v{pin} {pin} 0 {}\n", pulse(pulses));
    }
    deck += &format!(".control\ntran 5p 21n 0 5p\nmeas tran low min v(xdut.d_n) from={:.3}n to={:.3}n\n", rise(4), rise(4) + 2.0);
    deck += &format!("meas tran xn find v(x_n) at={:.3}n\necho \"@@ $&low $&xn\"\n.endc\n.end\n", rise(4) + 2.0);

    let text = ngspice("droop", &deck);
    let line = text.lines().find_map(|l| l.strip_prefix("@@ ")).unwrap_or_else(|| panic!("no result in:\n{text}"));
    let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap()).collect();
    let droop = (vdd - v[0]) / vdd * 100.0;
    assert!(v[1] > 0.9 * vdd, "X_N does not rise in the cycle: {line}");
    assert!((droop - SHARE_DROOP_PCT).abs() <= 0.1 * SHARE_DROOP_PCT, "droop {droop:.2} % against {SHARE_DROOP_PCT} %");
}

/// The MUX's longest_evaluate_ns is the search's upper bound at every corner.  The limit of a high
/// phase that never ends is the operating point with CLK high: there the MUX at ff, after
/// evaluating S A0 A1 = 111, must keep D at VDD and X_N at 0 while D_N and X settle at 0
/// and VDD.  With A1 = 0 the same point keeps D_N high instead, so the check reads the side
/// that the inputs evaluate and not one fixed answer.
#[test]
fn held_node_stays_high_with_the_clock_stopped_high() {
    let (models, netlist) = (models("ff"), extracted("lu_dcvsmux2_1"));
    let run = |name: &str, a1: f64| {
        let a1_n = 1.95 - a1;
        let deck = format!(
            "* lu_dcvsmux2_1 clock stopped high\n{models}.temp 100\n.include {}\n\
             xdut clk s s_n a0 a0_n a1 a1_n x x_n vpwr vgnd vpwr vgnd lu_dcvsmux2_1\n\
             vpwr vpwr 0 1.95\nvgnd vgnd 0 0\nvclk clk 0 1.95\nvs s 0 1.95\nvsn s_n 0 0\nva0 a0 0 1.95\nva0n a0_n 0 0\n\
             va1 a1 0 {a1}\nva1n a1_n 0 {a1_n}\ncx x 0 5f\ncxn x_n 0 5f\n\
             .nodeset v(xdut.d)={} v(xdut.d_n)={}\n\
             .control\nop\necho \"@@ $&v(xdut.d) $&v(xdut.d_n) $&v(x) $&v(x_n)\"\n.endc\n.end\n",
            netlist.display(),
            if a1 > 0.0 { 1.95 } else { 0.0 },
            if a1 > 0.0 { 0.0 } else { 1.95 }
        );
        let text = ngspice(name, &deck);
        let line = text.lines().find_map(|l| l.strip_prefix("@@ ")).unwrap_or_else(|| panic!("no result in:\n{text}"));
        line.split_whitespace().map(|w| w.parse().unwrap()).collect::<Vec<f64>>()
    };
    // S = 1 and A1 = 1: D_N discharges, D is held
    let v = run("stopped_a1", 1.95);
    assert!(v[0] > 0.99 * 1.95 && v[1] < 0.05 && v[2] > 0.99 * 1.95 && v[3] < 0.05, "D D_N X X_N = {v:?}");
    // S = 1 and A1 = 0: the other side
    let v = run("stopped_a1_n", 0.0);
    assert!(v[1] > 0.99 * 1.95 && v[0] < 0.05 && v[3] > 0.99 * 1.95 && v[2] < 0.05, "D D_N X X_N = {v:?}");
}
