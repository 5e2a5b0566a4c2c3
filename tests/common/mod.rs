// ============================================================================
// common/mod.rs  Listed misses: test cases that fail on the present design
// ============================================================================

use std::collections::BTreeMap;
use std::path::PathBuf;

pub const MISSES: &str = "tests/misses";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Rows of a misses file, case name against reason.
pub fn read_misses(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut rows = BTreeMap::new();
    for (k, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (name, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            return Err(format!("line {}: '{name}' is not a case name", k + 1));
        }
        if reason.is_empty() {
            return Err(format!("line {}: {name} has no reason", k + 1));
        }
        if rows.insert(name.to_string(), reason.to_string()).is_some() {
            return Err(format!("line {}: {name} is listed twice", k + 1));
        }
    }
    Ok(rows)
}

pub fn misses() -> BTreeMap<String, String> {
    let path = root().join(MISSES);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    read_misses(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// What a case's outcome means for the test.  A listed failure passes with a line to print,
/// an unlisted failure fails, and a listed case that passes fails until its row is dropped.
pub fn decide(case: &str, failure: Option<&str>, misses: &BTreeMap<String, String>) -> Result<Option<String>, String> {
    match (failure, misses.get(case)) {
        (Some(measured), Some(reason)) => Ok(Some(format!("listed miss: {case} ({measured}), {reason}"))),
        (Some(measured), None) => Err(format!("{case} fails: {measured}")),
        (None, Some(_)) => Err(format!("{case} passes but is listed in {MISSES}: drop its row")),
        (None, None) => Ok(None),
    }
}
