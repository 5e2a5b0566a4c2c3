// ============================================================================
// logic.rs  Cell functions read as Liberty reads them
// ============================================================================

use lutile::logic::{assignments, Expr};
use lutile::source::CellSource;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn xor_beside_and_or_or_is_refused() {
    for text in ["A & B ^ C", "A ^ B & C", "A | B ^ C", "!A ^ B | C", "(A ^ B) & C ^ A"] {
        let error = Expr::parse(text).unwrap_err();
        assert!(error.contains("without parentheses"), "{text}: {error}");
    }
    for text in ["(A & B) ^ C", "A & (B ^ C)", "A ^ B ^ C", "!(A ^ B) & C", "(A | B) ^ (B & C)"] {
        assert!(Expr::parse(text).is_ok(), "{text}");
    }
}

#[test]
fn cell_source_with_mixed_operators_is_refused() {
    let error = CellSource::read(&root().join("tests/cases/bad_xor_precedence.toml")).unwrap_err().to_string();
    assert!(error.contains("function of 'Y'") && error.contains("without parentheses"), "{error}");
}

/// Every assignment of A, B and C gives the same value in lutile as in Yosys, which reads
/// Liberty's function strings with ^ bound before &.  The pairs of functions tell the two
/// orders apart: they differ at A = 0, B = 1, C = 1.
#[test]
fn parenthesised_functions_read_as_liberty_reads_them() {
    let functions = ["(A & B) ^ C", "A & (B ^ C)", "(A | B) ^ C", "A | (B ^ C)"];
    let dir = root().join("build/tests/precedence");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let pins: String = ["A", "B", "C"].iter().map(|p| format!("    pin ({p}) {{ direction : input; }}\n")).collect();
    let outputs: String = functions.iter().enumerate().map(|(k, f)| format!("    pin (Y{k}) {{ direction : output; function : \"{f}\"; }}\n")).collect();
    let lib = format!("library (precedence) {{\n  cell (t) {{\n    area : 1;\n{pins}{outputs}  }}\n}}\n");
    std::fs::write(dir.join("precedence.lib"), lib).unwrap();

    let names: Vec<String> = ["A", "B", "C"].iter().map(|s| s.to_string()).collect();
    let mut differ = false;
    for values in assignments(&names) {
        let set: Vec<String> = values.iter().map(|(k, v)| format!("-set {k} {}", *v as u8)).collect();
        let show: Vec<String> = (0..functions.len()).map(|k| format!("-show Y{k}")).collect();
        let script = format!("read_liberty precedence.lib; eval {} {} t", set.join(" "), show.join(" "));
        let out = Command::new("yosys").args(["-p", &script]).current_dir(&dir).output().expect("yosys, which this test needs");
        let text = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
        assert!(out.status.success(), "yosys failed: {text}");
        let mut found = Vec::new();
        for (k, f) in functions.iter().enumerate() {
            let line = text.lines().find(|l| l.contains(&format!("\\Y{k} = "))).unwrap_or_else(|| panic!("no value of Y{k} in:\n{text}"));
            let liberty = line.trim_end_matches('.').ends_with("1'1");
            let ours = Expr::parse(f).unwrap().eval(&values).unwrap();
            assert_eq!(ours, liberty, "{f} at {values:?}: lutile {ours}, Yosys {liberty}");
            found.push(ours);
        }
        differ |= found[0] != found[1] || found[2] != found[3];
    }
    assert!(differ, "no assignment told the two orders apart");
}
