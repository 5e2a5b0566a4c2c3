// ============================================================================
// skew.rs  Skew tolerance of the receiving flip-flops
// ============================================================================

use lutile::corner::model_lines;
use lutile::spice;
use lutile::skew::{self, Step};
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const SWEEP: [i64; 11] = [-50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50];
const HEADER: &str = "vdd = 1.8\nbits = 0 1 1 0\npaths = b c\nsweep = -50 50 10\n";

/// Bench lines of one path: the bits 0 1 1 0 captured at the listed skews and lost at those
/// of `lost`.
fn path_lines(path: &str, skews: &[i64], lost: &[i64]) -> String {
    let mut t = String::new();
    for s in skews {
        if lost.contains(s) {
            t += &format!("skew = {s} {path} q = 0 0 1.8 0 q_n = 1.8 1.8 0 1.8\n");
        } else {
            t += &format!("skew = {s} {path} q = 0 1.8 1.8 0 q_n = 1.8 0 0 1.8\n");
        }
    }
    t
}

/// The stated header and both paths over the whole sweep, path b lost at `lost`.
fn lines(skews: &[i64], lost: &[i64]) -> String {
    format!("{HEADER}{}{}", path_lines("b", skews, lost), path_lines("c", skews, &[]))
}

fn tolerance(text: &str) -> Result<skew::Tolerance, String> {
    let header = skew::header(text)?;
    skew::tolerance(&skew::read(text, &header)?)
}

#[test]
fn first_loss_on_either_side() {
    // lost from 40 ps late: 30 ps holds both ways
    let t = tolerance(&lines(&SWEEP, &[40, 50])).unwrap();
    assert_eq!((t.symmetric_ps, t.early_ps, t.late_ps, t.bounded), (30, 50, 30, false));
    // lost from 20 ps early
    let t = tolerance(&lines(&SWEEP, &[-50, -40, -30, -20])).unwrap();
    assert_eq!((t.symmetric_ps, t.early_ps, t.late_ps), (10, 10, 50));
    // a loss inside the range counts, even with good steps beyond it
    let t = tolerance(&lines(&SWEEP, &[-30])).unwrap();
    assert_eq!(t.symmetric_ps, 20);
    assert!(!t.bounded);
    // no loss at all: the sweep's bound, marked as such
    let t = tolerance(&lines(&SWEEP, &[])).unwrap();
    assert_eq!((t.symmetric_ps, t.bounded), (50, true));
}

#[test]
fn order_of_the_lines_does_not_matter() {
    let mut reversed = SWEEP;
    reversed.reverse();
    for order in [SWEEP, reversed] {
        let t = tolerance(&lines(&order, &[-50, 50])).unwrap();
        assert_eq!(t.symmetric_ps, 40);
    }
}

#[test]
fn every_path_must_capture() {
    // path c loses from 30 ps late while path b holds, and the other way round
    let text = format!("{HEADER}{}{}", path_lines("b", &SWEEP, &[]), path_lines("c", &SWEEP, &[30, 40, 50]));
    assert_eq!(tolerance(&text).unwrap().symmetric_ps, 20);
    let text = format!("{HEADER}{}{}", path_lines("b", &SWEEP, &[30, 40, 50]), path_lines("c", &SWEEP, &[]));
    assert_eq!(tolerance(&text).unwrap().symmetric_ps, 20);
}

#[test]
fn a_missing_path_fails() {
    // only path b, where the deck states b and c
    let text = format!("{HEADER}{}", path_lines("b", &SWEEP, &[]));
    let error = tolerance(&text).unwrap_err();
    assert!(error.contains("path c has no line"), "{error}");
    // one step of path c left out
    let text = format!("{HEADER}{}{}", path_lines("b", &SWEEP, &[]), path_lines("c", &[-50, -40, -30, -20, -10, 0, 20, 30, 40, 50], &[]));
    assert!(tolerance(&text).unwrap_err().contains("path c has no line at 10 ps"));
    // a path that the deck does not state
    let text = lines(&SWEEP, &[]) + &path_lines("d", &[0], &[]);
    assert!(tolerance(&text).unwrap_err().contains("not one of the stated paths"));
}

#[test]
fn a_log_cut_short_fails() {
    // the run stopped after +20 ps: the figure would have read 20 as the sweep's bound
    let cut = [-50, -40, -30, -20, -10, 0, 10, 20];
    let text = format!("{HEADER}{}{}", path_lines("b", &cut, &[]), path_lines("c", &cut, &[]));
    let error = tolerance(&text).unwrap_err();
    assert!(error.contains("at 30 ps") && error.contains("stops short"), "{error}");
    // and a step off the stated sweep
    let text = lines(&SWEEP, &[]) + &path_lines("b", &[60], &[]);
    assert!(tolerance(&text).unwrap_err().contains("not a step of the stated sweep"));
}

#[test]
fn loss_at_zero_skew_is_a_failure() {
    let error = tolerance(&lines(&SWEEP, &[0])).unwrap_err();
    assert!(error.contains("zero skew"), "{error}");
}

#[test]
fn garbled_or_missing_lines_fail() {
    let good = lines(&SWEEP, &[]);
    for (from, to) in [("q_n = 1.8 0 0 1.8", "q_n 1.8 0 0 1.8"), ("skew = 0 b", "skew = zero b"), ("q = 0 1.8 1.8 0 q_n", "q = 0 1.8 1.8x 0 q_n")] {
        let text = good.replacen(from, to, 1);
        assert!(tolerance(&text).is_err(), "{to} was read");
    }
    assert!(tolerance(&good.replace("vdd = 1.8\n", "")).unwrap_err().contains("vdd"));
    assert!(tolerance(&good.replace("paths = b c\n", "")).unwrap_err().contains("paths"));
    assert!(tolerance(&good.replace("sweep = -50 50 10\n", "")).unwrap_err().contains("sweep"));
    assert!(tolerance(&good.replace("sweep = -50 50 10", "sweep = -50 55 10")).unwrap_err().contains("whole steps"));
    assert!(tolerance(&good.replace("sweep = -50 50 10", "sweep = -50 50")).unwrap_err().contains("FIRST LAST STEP"));
    assert!(tolerance(HEADER).unwrap_err().contains("has no line"));
    let short = good.replacen("q = 0 1.8 1.8 0 q_n = 1.8 0 0 1.8", "q = 0 1.8 1.8 q_n = 1.8 0 0", 1);
    assert!(tolerance(&short).is_err());
    let twice = good.clone() + &path_lines("b", &[0], &[]);
    assert!(tolerance(&twice).unwrap_err().contains("twice"));
    let uneven: Vec<Step> = [-20, 0, 10].iter().map(|s| Step { skew_ps: *s, captured: true }).collect();
    assert!(skew::tolerance(&uneven).unwrap_err().contains("evenly"));
}

#[test]
fn levels_just_either_side_of_the_thresholds() {
    // 90 % and 10 % of 1.8 V are 1.62 V and 0.18 V
    let levels = |q: f64, q_n: f64| skew::Levels { q: vec![q], q_n: vec![q_n] };
    assert!(skew::carries(&levels(1.621, 0.179), &[true], 1.8).unwrap());
    assert!(!skew::carries(&levels(1.619, 0.179), &[true], 1.8).unwrap());
    assert!(!skew::carries(&levels(1.621, 0.181), &[true], 1.8).unwrap());
    assert!(skew::carries(&levels(0.179, 1.621), &[false], 1.8).unwrap());
    assert!(!skew::carries(&levels(0.181, 1.621), &[false], 1.8).unwrap());
    assert!(!skew::carries(&levels(0.179, 1.619), &[false], 1.8).unwrap());
}

#[test]
fn committed_deck_states_its_paths_and_sweep() {
    let text = std::fs::read_to_string(root().join("benches/rzhold/rzhold.sp")).unwrap();
    assert!(text.contains("echo \"paths = b c\"") && text.contains("echo \"sweep = -100 100 10\""), "{text}");
}

// ----------------------------------------------------------------------------
// Second simulation
// ----------------------------------------------------------------------------

/// lu_rzdff_1 receiving from lu_rzdff_1, in a plain transient of the extracted cells with the
/// receiving clock 100 ps early and late, the bound of the rzhold sweep, where it must
/// capture, and 2.1 ns late, past the driver's return to zero, where it must lose the bits.
#[test]
fn receiver_captures_at_the_sweep_bound_in_a_second_simulation() {
    let extracted = |cell: &str| {
        let path = root().join("build/extracted").join(format!("{cell}.spice"));
        assert!(path.exists(), "{} is missing: run make char first, which extracts every cell", path.display());
        path
    };
    let models = model_lines(&lutile::corner::kit_models(), "tt").unwrap();
    let bits = [false, true, true, false];
    let mut deck = format!(
        "* skew check\n{models}.temp 25\n.include {}\n.option klu\nvpwr vpwr 0 1.8\nvgnd vgnd 0 0\n\
         vclk clk 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)\nvclkr clkr 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)\n",
        extracted("lu_rzdff_1").display()
    );
    // bit k rises on its rail of the driver's D 150 ps into the high phase of cycle k + 1 and
    // returns to zero 70 ps after that phase ends, as a chain delivers it and as the input
    // rule asks
    let mut rails: [Vec<(f64, bool)>; 2] = [Vec::new(), Vec::new()];
    for (k, b) in bits.iter().enumerate() {
        let rise = 1.0 + (k + 1) as f64 * 4.0;
        rails[usize::from(!*b)].extend([(rise + 0.15, true), (rise + 2.0 + 0.07, false)]);
    }
    deck += &format!("vd d 0 {}\nvd_n d_n 0 {}\n", spice::pwl(false, &rails[0], spice::EDGE, "1.8"), spice::pwl(false, &rails[1], spice::EDGE, "1.8"));
    deck += "xa clk d d_n qa qa_n vpwr vgnd vpwr vgnd lu_rzdff_1\nxb clkr qa qa_n qb qb_n vpwr vgnd vpwr vgnd lu_rzdff_1\ncqb qb 0 5f\ncqb_n qb_n 0 5f\n";
    deck += ".control\necho \"vdd = 1.8\"\necho \"bits = 0 1 1 0\"\n";
    for k in 0..4 {
        deck += &format!("let v{k} = 0\nlet w{k} = 0\nlet t{k} = 0\n");
    }
    for skew in [-100i64, 100, 2100] {
        deck += &format!("alter @vclkr[pulse] = [ 0 1.8 {} 50e-12 50e-12 1.95e-9 4e-9 ]\ntran 10p 36n 0 50p\n", (1000 + skew) as f64 * 1e-12);
        for k in 0..4 {
            // bit k of D reaches the receiver's Q in the high phase of cycle k + 3
            let at = (1000.0 + (k as f64 + 3.0) * 4000.0 + 1600.0 + skew as f64) * 1e-12;
            deck += &format!("meas tran x{k} find v(qb) at={at:e}\nlet const.v{k} = x{k}\nmeas tran y{k} find v(qb_n) at={at:e}\nlet const.w{k} = y{k}\n");
        }
        deck += &format!("echo \"skew = {skew} b q = $&v0 $&v1 $&v2 $&v3 q_n = $&w0 $&w1 $&w2 $&w3\"\ndestroy all\n");
    }
    deck += ".endc\n.end\n";

    let dir = root().join("build/tests/skew_second");
    let _ = std::fs::remove_dir_all(&dir);
    let text = spice::run_clean(&dir, "run", &deck).unwrap_or_else(|e| panic!("{e}"));
    // three chosen steps of path b, not a sweep
    let header = skew::Header { vdd: 1.8, bits: bits.to_vec(), paths: vec!["b".into()], sweep: vec![-100, 100, 2100] };
    let steps = skew::read(&text, &header).unwrap_or_else(|e| panic!("{e}\n{text}"));
    let captured = |s: i64| steps.iter().find(|x| x.skew_ps == s).map(|x| x.captured).unwrap();
    assert!(captured(-100) && captured(100), "lost at the sweep's bound: {steps:?}");
    assert!(!captured(2100), "still captured 2.1 ns late, so the check cannot see a loss: {steps:?}");
}
