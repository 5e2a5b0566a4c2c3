// ============================================================================
// skew.rs  Skew tolerance of the receiving flip-flops
// ============================================================================

use lutile::characterise::model_lines;
use lutile::skew::{self, Step};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Bench lines for one path: the bits 0 1 1 0 captured at the listed skews and lost elsewhere.
fn lines(skews: &[i64], lost: &[i64]) -> String {
    let mut t = String::from("vdd = 1.8\nbits = 0 1 1 0\n");
    for s in skews {
        if lost.contains(s) {
            t += &format!("skew = {s} b q = 0 0 1.8 0 q_n = 1.8 1.8 0 1.8\n");
        } else {
            t += &format!("skew = {s} b q = 0 1.8 1.8 0 q_n = 1.8 0 0 1.8\n");
        }
    }
    t
}

fn tolerance(text: &str) -> Result<skew::Tolerance, String> {
    let (vdd, bits) = skew::header(text)?;
    skew::tolerance(&skew::read(text, &bits, vdd)?)
}

const SWEEP: [i64; 11] = [-50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50];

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
    // path c loses at 30 ps late while path b holds
    let mut text = lines(&SWEEP, &[]);
    text += &lines(&SWEEP, &[30, 40, 50]).lines().skip(2).map(|l| l.replace(" b ", " c ") + "\n").collect::<String>();
    assert_eq!(tolerance(&text).unwrap().symmetric_ps, 20);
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
    assert!(tolerance("vdd = 1.8\nbits = 0 1\n").unwrap_err().contains("no skew step"));
    let short = good.replacen("q = 0 1.8 1.8 0 q_n = 1.8 0 0 1.8", "q = 0 1.8 1.8 q_n = 1.8 0 0", 1);
    assert!(tolerance(&short).is_err());
    let uneven: Vec<Step> = [-20, 0, 10].iter().map(|s| Step { skew_ps: *s, captured: true }).collect();
    assert!(skew::tolerance(&uneven).unwrap_err().contains("evenly"));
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
    let kit = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let models = model_lines(&Path::new(&kit).join(lutile::characterise::MODELS), "tt").unwrap();
    let bits = [0, 1, 1, 0];
    let mut deck = format!(
        "* skew check\n{models}.temp 25\n.include {}\n.option klu\nvpwr vpwr 0 1.8\nvgnd vgnd 0 0\n\
         vclk clk 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)\nvclkr clkr 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)\n",
        extracted("lu_rzdff_1").display()
    );
    // the driver's D holds bit k through the high phase of cycle k + 1
    let mut pwl = vec!["0 0".to_string()];
    for (k, b) in bits.iter().enumerate() {
        let t = 1.0 + (k + 1) as f64 * 4.0 - 1.0;
        pwl.push(format!("{t}n {}", if k == 0 { 0.0 } else { 1.8 * bits[k - 1] as f64 }));
        pwl.push(format!("{}n {}", t + 0.05, 1.8 * *b as f64));
    }
    let complement: Vec<String> = pwl
        .iter()
        .map(|p| {
            let (t, v) = p.split_once(' ').unwrap();
            format!("{t} {}", 1.8 - v.parse::<f64>().unwrap())
        })
        .collect();
    deck += &format!("vd d 0 pwl({})\nvd_n d_n 0 pwl({})\n", pwl.join(" "), complement.join(" "));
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
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), lutile::cycles::SPICE_INIT).unwrap();
    std::fs::write(dir.join("run.sp"), &deck).unwrap();
    let output = Command::new("ngspice").args(["-b", "run.sp"]).current_dir(&dir).output().expect("ngspice is needed by this test");
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "ngspice failed in {}:\n{text}", dir.display());
    let (vdd, b) = skew::header(&text).unwrap();
    let steps = skew::read(&text, &b, vdd).unwrap_or_else(|e| panic!("{e}\n{text}"));
    let captured = |s: i64| steps.iter().find(|x| x.skew_ps == s).map(|x| x.captured).unwrap();
    assert!(captured(-100) && captured(100), "lost at the sweep's bound: {steps:?}");
    assert!(!captured(2100), "still captured 2.1 ns late, so the check cannot see a loss: {steps:?}");
}
