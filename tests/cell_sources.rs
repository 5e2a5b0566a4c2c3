// ============================================================================
// cell_sources.rs  Bad cell sources refused by the command line
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const VIEWS: [&str; 5] = ["mag", "gds", "lef", "cdl", "v"];

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Empty cells and output folders of one test.
fn scratch(test: &str) -> (PathBuf, PathBuf) {
    let base = std::env::temp_dir().join(format!("lutile-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&base);
    let cells = base.join("cells");
    let out = base.join("out");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::create_dir_all(&out).unwrap();
    (cells, out)
}

/// Removes the folders of a test that passed; a failed test leaves them to look at.
fn clean(cells: &Path) {
    let _ = std::fs::remove_dir_all(cells.parent().unwrap());
}

/// Copies a source into the cells folder and gives its new path.
fn place(from: &Path, cells: &Path) -> PathBuf {
    let to = cells.join(from.file_name().unwrap());
    std::fs::copy(from, &to).unwrap();
    to
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(format!("{name}.toml"))
}

/// Runs lutile; gives whether it succeeded and what it printed on stderr.
fn run(args: &[&str], cells: &Path, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lutile"))
        .args(args)
        .arg("-o")
        .arg(out)
        .arg("--cells")
        .arg(cells)
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// Files in the output folder that belong to the cell.
fn views_of(out: &Path, cell: &str) -> Vec<String> {
    let Ok(entries) = std::fs::read_dir(out) else {
        return Vec::new();
    };
    entries
        .filter_map(|e| e.ok())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|f| f.starts_with(&format!("{cell}.")))
        .collect()
}

/// One bad source, asked for by name, must fail with the file and every fault named.
fn refused(name: &str, faults: &[&str]) {
    let (cells, out) = scratch(name);
    let file = place(&case(name), &cells);
    let (ok, stderr) = run(&["cell", name], &cells, &out);
    assert!(!ok, "{name}: lutile succeeded on a bad source");
    assert!(stderr.contains(&file.display().to_string()), "{name}: message does not name the file:\n{stderr}");
    for fault in faults {
        assert!(stderr.contains(fault), "{name}: message does not name the fault '{fault}':\n{stderr}");
    }
    assert_eq!(views_of(&out, name), Vec::<String>::new(), "{name}: views of a bad cell were written");
    clean(&cells);
}

// ----------------------------------------------------------------------------
// One bad source each
// ----------------------------------------------------------------------------

#[test]
fn garbled_toml_is_refused() {
    refused("bad_toml", &["bad TOML"]);
}

#[test]
fn undefined_net_is_refused() {
    refused("bad_net", &["MN", "undefined net 'NOWHERE'"]);
}

#[test]
fn unknown_model_is_refused() {
    refused("bad_model", &["MN", "unknown model 'nofet'"]);
}

#[test]
fn unknown_kit_is_refused() {
    refused("bad_kit", &["unknown kit 'nokit'"]);
}

#[test]
fn unknown_cell_is_refused() {
    let (cells, out) = scratch("unknown_cell");
    place(&root().join("cells/lu_inv_1.toml"), &cells);
    let (ok, stderr) = run(&["cell", "lu_nothing"], &cells, &out);
    assert!(!ok, "lutile succeeded on an unknown cell");
    assert!(stderr.contains("unknown cell 'lu_nothing'"), "message does not name the cell:\n{stderr}");
    assert_eq!(views_of(&out, "lu_nothing"), Vec::<String>::new());
    assert_eq!(views_of(&out, "lu_inv_1"), Vec::<String>::new(), "a cell that was not asked for was written");
    clean(&cells);
}

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

#[test]
fn register_of_unknown_pin_is_refused() {
    refused("bad_register_pin", &["register next_state names 'E'", "not an input"]);
}

#[test]
fn pin_with_a_name_of_the_register_model_is_refused() {
    refused("bad_register_name", &["pin 'CLOCK_WAS'", "register's Verilog model"]);
}

#[test]
fn register_clocked_on_an_output_is_refused() {
    refused("bad_register_clock", &["register clocked_on names 'Y'", "not an input"]);
}

#[test]
fn register_clocked_on_an_expression_is_refused() {
    refused("bad_register_edge", &["register clocked_on 'CLK & A_N'", "not one input or its inverse"]);
}

#[test]
fn register_complement_equal_to_next_state_is_refused() {
    refused("bad_register_complement", &["register complement 'A'", "next_state too"]);
}

#[test]
fn register_start_of_an_unknown_net_is_refused() {
    refused("bad_register_start_net", &["register start names 'Z'", "not an inner net"]);
}

#[test]
fn register_start_level_other_than_0_or_1_is_refused() {
    refused("bad_register_start_level", &["register start gives 'Y' the level 2", "0 or 1"]);
}

#[test]
fn drive_of_zero_is_refused() {
    refused("bad_drive", &["drive 0 is given", "1 or more"]);
}

#[test]
fn state_without_register_is_refused() {
    refused("bad_register_missing", &["function of 'Y'", "state 'IQ'", "no [cell.register]"]);
}

#[test]
fn register_is_written_to_verilog_and_liberty() {
    let (cells, out) = scratch("register");
    place(&case("register"), &cells);
    let (ok, stderr) = run(&["cell", "register"], &cells, &out);
    assert!(ok, "lutile cell failed on a good register:\n{stderr}");
    let verilog = std::fs::read_to_string(out.join("register.v")).unwrap();
    for line in [
        "reg IQ, IQN, CLOCK_WAS, RISEN, RISEN_N;",
        "always @(posedge A) if (CLK === 1'b0) RISEN <= 1'b1;",
        "always @(posedge A_N) if (CLK === 1'b0) RISEN_N <= 1'b1;",
        "always @(CLK) begin",
        "if (CLOCK_WAS === 1'b0 && CLK === 1'b1) begin",
        "IQ  <= A | RISEN;",
        "IQN <= A_N | RISEN_N;",
        "if (CLK === 1'b0 && CLOCK_WAS !== 1'b0) begin",
        "assign Y = CLK & IQN;",
    ] {
        assert!(verilog.contains(line), "register.v has no '{line}':\n{verilog}");
    }

    let (ok, stderr) = run(&["lib"], &cells, &out);
    assert!(ok, "lutile lib failed on a good register:\n{stderr}");
    let liberty = std::fs::read_to_string(out.join("lutile__tt_025C_1v80.lib")).unwrap();
    let ff = "        ff (IQ, IQN) {\n            clocked_on : \"CLK\";\n            next_state : \"A\";\n        }\n";
    assert!(liberty.contains(ff), "no ff group in the Liberty file:\n{liberty}");
    assert!(liberty.contains("function : \"CLK & IQN\";"), "no function of Y in the Liberty file:\n{liberty}");
    clean(&cells);
}

// ----------------------------------------------------------------------------
// Good and bad together
// ----------------------------------------------------------------------------

#[test]
fn all_writes_good_cells_and_fails_on_bad() {
    let (cells, out) = scratch("good_and_bad");
    place(&root().join("cells/lu_inv_1.toml"), &cells);
    let bad = place(&case("bad_net"), &cells);
    let (ok, stderr) = run(&["cell", "all"], &cells, &out);
    assert!(!ok, "lutile succeeded with a bad source in the folder");
    assert!(stderr.contains(&bad.display().to_string()), "message does not name the bad file:\n{stderr}");

    let mut written = views_of(&out, "lu_inv_1");
    written.sort();
    let mut wanted: Vec<String> = VIEWS.iter().map(|ext| format!("lu_inv_1.{ext}")).collect();
    wanted.sort();
    assert_eq!(written, wanted, "views of the good cell");
    assert_eq!(views_of(&out, "bad_net"), Vec::<String>::new(), "views of the bad cell were written");
    clean(&cells);
}

/// The last error printed should still say which source failed when the output folder
/// was never made, because no cell got as far as making it.
#[test]
fn failure_summary_survives_missing_output_folder() {
    let (cells, out) = scratch("missing_out");
    std::fs::remove_dir_all(&out).unwrap();
    let file = place(&case("bad_kit"), &cells);
    let (ok, stderr) = run(&["cell", "all"], &cells, &out);
    assert!(!ok);
    let last = stderr.lines().rev().find(|l| l.starts_with("error:")).unwrap_or("");
    assert!(last.contains(&file.display().to_string()), "last error does not name the failed source: '{last}'");
    clean(&cells);
}
