// ============================================================================
// sweep.rs  Flip-flop load and clock slew limits
// ============================================================================

use lutile::source::CellSource;
use lutile::sweep::{largest_passing, limits, read, Point};
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn lutile(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lutile")).args(args).current_dir(root()).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr))
}

fn committed() -> Result<Vec<Point>, String> {
    read(&std::fs::read_to_string(root().join(lutile::sweep::POINTS)).unwrap())
}

// ----------------------------------------------------------------------------
// One axis
// ----------------------------------------------------------------------------

#[test]
fn input_order_does_not_matter() {
    let failing_last = [(2.0, true), (5.0, true), (8.0, false), (12.0, false)];
    let mut failing_first = failing_last;
    failing_first.reverse();
    for points in [failing_last, failing_first] {
        assert_eq!(largest_passing(&points).unwrap(), lutile::sweep::Limit { value: 5.0, lost_at: Some(8.0), passes_again: false });
    }
}

#[test]
fn smallest_point_failing_is_a_failure() {
    assert!(largest_passing(&[(5.0, true), (2.0, false), (8.0, true)]).is_err());
    assert!(largest_passing(&[(2.0, false), (5.0, false)]).is_err());
    assert!(largest_passing(&[]).is_err());
}

#[test]
fn passing_again_above_the_loss_is_flagged() {
    let l = largest_passing(&[(12.0, false), (8.0, true), (2.0, true), (5.0, false)]).unwrap();
    assert_eq!((l.value, l.lost_at, l.passes_again), (2.0, Some(5.0), true));
}

#[test]
fn no_loss_gives_the_grid_end() {
    let l = largest_passing(&[(0.25, true), (1.0, true), (0.04, true)]).unwrap();
    assert_eq!((l.value, l.lost_at, l.passes_again), (1.0, None, false));
}

// ----------------------------------------------------------------------------
// Points file
// ----------------------------------------------------------------------------

#[test]
fn garbled_line_fails_with_its_number() {
    for line in ["tt 5 0.04", "tt 5 0.04 pass 1", "tt five 0.04 pass", "tt 5 0.04 passed", "tt -5 0.04 pass", "tt 5 0 fail"] {
        let e = read(&format!("# points\n\ntt 2 0.04 pass\n{line}\n")).unwrap_err();
        assert!(e.contains("line 4"), "{line}: {e}");
    }
}

#[test]
fn empty_file_fails() {
    assert!(read("").is_err());
    assert!(read("# no points\n\n").is_err());
}

#[test]
fn repeated_point_fails() {
    let e = read("tt 5 0.04 pass\ntt 8 0.04 pass\ntt 5.0 0.040 fail\n").unwrap_err();
    assert!(e.contains("line 3") && e.contains("line 1"), "{e}");
}

#[test]
fn missing_corner_or_row_fails() {
    let points = read("tt 2 0.04 pass\ntt 5 0.04 pass\ntt 5 0.1 fail\ntt 2 0.1 pass\n").unwrap();
    assert!(limits(&points, "tt", 0.04, 5.0).is_ok());
    assert!(limits(&points, "ss", 0.04, 5.0).is_err());
    assert!(limits(&points, "tt", 0.25, 5.0).is_err());
    assert!(limits(&points, "tt", 0.04, 8.0).is_err());
}

#[test]
fn missing_file_fails_on_the_command_line() {
    let (ok, text) = lutile(&["sweep", "benches/dffdrive/no_points.txt", "--slew", "0.04", "--load", "5"]);
    assert!(!ok && text.contains("cannot read"), "{text}");
}

// ----------------------------------------------------------------------------
// Committed sweep
// ----------------------------------------------------------------------------

#[test]
fn committed_points_agree_with_the_report() {
    let tt = limits(&committed().unwrap(), "tt", 0.04, 5.0).unwrap();
    assert_eq!((tt.load.value, tt.load.lost_at), (60.0, None));
    assert_eq!((tt.slew.value, tt.slew.lost_at), (1.0, None));

    // every line of the table stands in the report's limits
    let (ok, table) = lutile(&["sweep", lutile::sweep::POINTS, "--slew", "0.04", "--load", "5"]);
    let report = std::fs::read_to_string(root().join("benches/dffdrive/report.txt")).unwrap();
    assert!(ok, "{table}");
    for line in table.lines() {
        assert!(report.lines().any(|l| l == line), "not in report.txt: {line}");
    }
}

#[test]
fn register_datasheet_needs_the_points() {
    let source = |name: &str| CellSource::read(&root().join(format!("cells/{name}.toml"))).unwrap();
    let text = lutile::datasheet::render(&source("lu_rzdff_1"), &[], "a test.", &committed()).unwrap();
    assert!(text.contains("from benches/dffdrive/points.txt, written by make dffdrive"), "{text}");
    assert!(text.contains("| tt_025C_1v80 | at least 60 fF"), "{text}");

    let missing = Err("cannot read benches/dffdrive/points.txt".to_string());
    let e = lutile::datasheet::render(&source("lu_rzdff_1"), &[], "a test.", &missing).unwrap_err();
    assert!(e.contains("lu_rzdff_1") && e.contains("cannot read"), "{e}");
    assert!(lutile::datasheet::render(&source("lu_inv_1"), &[], "a test.", &missing).is_ok());
}
