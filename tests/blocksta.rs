// ============================================================================
// blocksta.rs  The block timing bench's reader, its skew and its judgement of the rows
// ============================================================================

use lutile::blocksta::{judge, read, rows, skew, worst, Report};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;

const FIXTURE: &str = "tests/fixtures/blocksta_ss_100C_1v60.txt";
const CORNER: &str = "ss_100C_1v60";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn fixture() -> String {
    std::fs::read_to_string(root().join(FIXTURE)).unwrap()
}

fn report(text: &str) -> Report {
    read(text, CORNER).unwrap_or_else(|e| panic!("{e}"))
}

/// The lines of one section of the fixture, and the text before and after them.
fn split(text: &str, section: &str) -> (String, Vec<String>, String) {
    let begin = format!("@@ begin {section}\n");
    let end = format!("@@ end {section}\n");
    let (head, rest) = text.split_once(&begin).unwrap();
    let (body, tail) = rest.split_once(&end).unwrap();
    (format!("{head}{begin}"), body.lines().map(String::from).collect(), format!("{end}{tail}"))
}

fn join(head: &str, lines: &[String], tail: &str) -> String {
    format!("{head}{}\n{tail}", lines.join("\n"))
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

#[test]
fn fixture_gives_the_figures_of_its_run() {
    let r = report(&fixture());
    assert_eq!(r.corner, CORNER);
    let setup = worst(&r.setup);
    assert_eq!((setup.pin.as_str(), setup.slack), ("r2_s3/D_N", 0.208));
    assert_eq!(worst(&r.hold).slack, 0.487);
    assert_eq!(r.arrivals.len(), 33);
    assert!(r.violations.is_empty());
}

/// The worst pair, read by hand from the fixture's arrivals: m_s2 at 0.773743 ns and r2_s2
/// at 0.752374 ns on the clock's rise, 21.369 ps apart.
#[test]
fn skew_agrees_with_a_hand_reading_of_two_arrivals() {
    let s = skew(&report(&fixture())).unwrap();
    assert_eq!((s.from.as_str(), s.to.as_str(), s.edge), ("m_s2", "r2_s2", "rise"));
    assert!((s.ps - 21.369).abs() < 1e-6, "{}", s.ps);
}

#[test]
fn worst_setup_path_first_or_last_gives_the_same_slack() {
    let text = fixture();
    let (head, lines, tail) = split(&text, "setup");
    let at = lines.iter().position(|l| l.starts_with("r2_s3/D_N ")).unwrap();
    let mut last = lines.clone();
    let row = last.remove(at);
    last.push(row);
    let mut first = lines.clone();
    let row = first.remove(at);
    let table = first.iter().position(|l| l.starts_with("---")).unwrap();
    first.insert(table + 1, row);
    for order in [first, last] {
        let r = report(&join(&head, &order, &tail));
        assert_eq!(worst(&r.setup).slack, 0.208);
    }
}

#[test]
fn negative_slack_stays_negative() {
    let text = fixture().replace("2.506    2.298    0.208 (MET)", "2.506    2.626   -0.120 (VIOLATED)");
    let r = report(&text);
    assert_eq!(worst(&r.setup).slack, -0.120);
    // printed negative on the command line too
    let dir = root().join("build/tests/blocksta_negative");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("sta.txt");
    std::fs::write(&path, &text).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_lutile")).args(["blocksta", "--corner", "ss", "--report"]).arg(&path).output().unwrap();
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success() && stdout.contains("setup_slack_ns = -0.12\n"), "{stdout}");
}

#[test]
fn skew_is_found_whether_the_receiver_is_early_or_late() {
    let text = fixture();
    let early = report(&text);
    // the receiver late instead: the two arrivals exchanged
    let late = text
        .replace("arrival m_s2 0.773743 2.649187", "arrival m_s2 SWAP")
        .replace("arrival r2_s2 0.752374 2.635582", "arrival r2_s2 0.773743 2.649187")
        .replace("arrival m_s2 SWAP", "arrival m_s2 0.752374 2.635582");
    let late = report(&late);
    let (a, b) = (skew(&early).unwrap(), skew(&late).unwrap());
    assert_eq!((a.from, a.to), (b.from.clone(), b.to.clone()));
    assert!((a.ps - b.ps).abs() < 1e-9);
    // and the feeds in the other order give the same pair
    let mut reversed = early.clone();
    reversed.feeds.reverse();
    assert_eq!(skew(&reversed).unwrap().ps, a.ps);
}

#[test]
fn limit_violations_count_each_pin_once() {
    let section = "max slew\n\nPin                                    Limit    Slew   Slack\n------------------------------------------------------------\nb_ck0_0/Y                               0.500   0.512  -0.012 (VIOLATED)\n\nmax capacitance\n\nPin                                    Limit     Cap   Slack\n------------------------------------------------------------\nb_ck0_0/Y                               0.240   0.250  -0.010 (VIOLATED)\nr0_a0/Q                                 0.060   0.061  -0.001 (VIOLATED)\n";
    let text = fixture().replace("@@ begin limits\n@@ end limits\n", &format!("@@ begin limits\n{section}@@ end limits\n"));
    assert_eq!(report(&text).violations, vec!["b_ck0_0/Y".to_string(), "r0_a0/Q".to_string()]);
}

#[test]
fn broken_reports_fail() {
    let text = fixture();
    let (head, lines, tail) = split(&text, "setup");
    let headings: Vec<String> = lines.iter().filter(|l| !l.contains("(MET)")).cloned().collect();
    let mut garbled = lines.clone();
    garbled.insert(6, "r9_x/D (lu_rzdff_1)   2.5   oops   0.1 (MET)".into());
    for (case, broken, expected) in [
        ("no corner line", text.replace("@@ corner ss_100C_1v60\n", ""), "no corner line"),
        ("another corner", text.replace("@@ corner ss_100C_1v60", "@@ corner tt_025C_1v80"), "tt_025C_1v80"),
        ("empty setup report", join(&head, &headings, &tail), "holds no endpoint"),
        ("unreadable row", join(&head, &garbled, &tail), "unreadable"),
        ("no hold section", text.replace("@@ begin hold\n", "").replace("@@ end hold\n", ""), "no hold section"),
        ("no feeds section", text.replace("@@ begin feeds\n", "@@ begin nothing\n"), "unknown section"),
        ("stopped early", text.replace("@@ done\n", ""), "before its end"),
        ("section left open", text.replace("@@ end limits\n", ""), "no end"),
        ("a slack marked wrong", text.replace("0.208 (MET)", "0.208 (VIOLATED)"), "marked"),
        ("an arrival that is not a time", text.replace("arrival m_s2 0.773743", "arrival m_s2 x0.77"), "not a time"),
    ] {
        let error = read(&broken, CORNER).expect_err(case);
        assert!(error.contains(expected), "{case}: {error}");
    }
    // a feed of a cell without an arrival, and no feed at all
    let r = report(&text.replace("arrival r2_s2 0.752374 2.635582\n", ""));
    assert!(skew(&r).unwrap_err().contains("r2_s2"));
    let mut none = report(&text);
    none.feeds.clear();
    assert!(skew(&none).unwrap_err().contains("no flip-flop"));
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

fn limits_file() -> String {
    std::fs::read_to_string(root().join("signoff/lutile.limits.toml")).unwrap()
}

fn figures(setup: f64, hold: f64, skew_ps: f64, violations: f64) -> BTreeMap<String, f64> {
    [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("skew_ps", skew_ps), ("slew_violations", violations)].into_iter().map(|(k, v)| (k.to_string(), v)).collect()
}

#[test]
fn rows_of_the_specification_are_read() {
    let found = rows(&limits_file()).unwrap();
    let names: Vec<&str> = found.iter().map(|r| r.name.as_str()).collect();
    assert_eq!(names, vec!["block_setup_slack", "block_hold_slack", "block_clock_skew", "block_slew_violations"]);
}

#[test]
fn figures_just_past_each_limit_fail() {
    let found = rows(&limits_file()).unwrap();
    assert!(judge(&figures(0.0, 0.0, 50.0, 0.0), &found).1, "the limits themselves pass");
    for (case, f) in [
        ("setup", figures(-0.001, 0.0, 50.0, 0.0)),
        ("hold", figures(0.0, -0.001, 50.0, 0.0)),
        ("skew", figures(0.0, 0.0, 50.1, 0.0)),
        ("violations", figures(0.0, 0.0, 50.0, 1.0)),
    ] {
        let (lines, all) = judge(&f, &found);
        assert!(!all, "{case}: {lines:?}");
        assert_eq!(lines.iter().filter(|l| l.starts_with("fail")).count(), 1, "{case}: {lines:?}");
    }
    let mut missing = figures(0.0, 0.0, 50.0, 0.0);
    missing.remove("skew_ps");
    let (lines, all) = judge(&missing, &found);
    assert!(!all && lines.iter().any(|l| l.contains("skew_ps has no value")), "{lines:?}");
}

#[test]
fn limits_without_rows_fail() {
    assert!(rows("kind = \"cells\"\n").unwrap_err().contains("no [[spec]]"));
    assert!(rows("[[spec]]\nname = \"x\"\nfigure = \"charge.x\"\nmax = 1\n").unwrap_err().contains("no row of a blocksta"));
    assert!(rows("[[spec]]\nname = \"x\"\nfigure = \"blocksta.skew_ps\"\n").unwrap_err().contains("neither min nor max"));
    assert!(rows("[[spec]\n").is_err());
}

#[test]
fn command_fails_when_a_row_is_missed() {
    let dir = root().join("build/tests/blocksta_rows");
    std::fs::create_dir_all(&dir).unwrap();
    let tight = dir.join("tight.limits.toml");
    std::fs::write(&tight, "[[spec]]\nname = \"block_clock_skew\"\nfigure = \"blocksta.skew_ps\"\nmax = 20\n").unwrap();
    let run = |limits: &PathBuf| Command::new(env!("CARGO_BIN_EXE_lutile")).args(["blocksta", "--corner", "ss", "--report", FIXTURE, "--limits"]).arg(limits).current_dir(root()).output().unwrap();
    let pass = run(&root().join("signoff/lutile.limits.toml"));
    assert!(pass.status.success(), "{}", String::from_utf8_lossy(&pass.stderr));
    let fail = run(&tight);
    let text = String::from_utf8_lossy(&fail.stdout).into_owned() + &String::from_utf8_lossy(&fail.stderr);
    assert!(!fail.status.success() && text.contains("fail block_clock_skew"), "{text}");
}
