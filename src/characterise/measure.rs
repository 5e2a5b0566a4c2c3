// ============================================================================
// measure.rs  Reading the characterisation runs' output
// ============================================================================

use super::deck::Run;
use crate::spice::is_error;
use std::collections::BTreeMap;

pub type Figures = BTreeMap<String, f64>;

/// Figures of every run, from the lines "@@ begin ID" and "@@ ID NAME=VALUE ...".  An error
/// line is charged to the run that was last begun.  `place` names the cell's corner.
pub fn parse(output: &str, runs: &[Run], place: &str) -> Result<BTreeMap<String, Figures>, String> {
    let labels: BTreeMap<&str, &str> = runs.iter().map(|r| (r.id.as_str(), r.label.as_str())).collect();
    let at = |id: &str| format!("{} at {place}", labels.get(id).copied().unwrap_or(id));
    let mut found: BTreeMap<String, Figures> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in output.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix("@@ ") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            if words.first() == Some(&"begin") {
                let id = words.get(1).ok_or_else(|| format!("{place}: garbled line '{line}'"))?;
                current = Some(id.to_string());
                continue;
            }
            let id = words.first().ok_or_else(|| format!("{place}: garbled line '{line}'"))?;
            if !labels.contains_key(id) {
                return Err(format!("{place}: a line for an unknown run: '{line}'"));
            }
            if current.as_deref() != Some(*id) {
                return Err(format!("{}: a result line outside its run: '{line}'", at(id)));
            }
            let mut figures = Figures::new();
            for word in &words[1..] {
                let (name, value) = word.split_once('=').ok_or_else(|| format!("{}: garbled line '{line}'", at(id)))?;
                let number: f64 = value
                    .parse()
                    .ok()
                    .filter(|v: &f64| v.is_finite())
                    .ok_or_else(|| format!("{}: measurement {name} gave no number ('{value}')", at(id)))?;
                figures.insert(name.to_string(), number);
            }
            if found.insert(id.to_string(), figures).is_some() {
                return Err(format!("{}: a second result line", at(id)));
            }
            current = None;
        } else if is_error(line) {
            let whose = current.as_deref().map(at).unwrap_or_else(|| place.to_string());
            return Err(format!("{whose}: ngspice: {line}"));
        }
    }
    for run in runs {
        let Some(figures) = found.get(&run.id) else {
            return Err(format!("{}: no result in the run's output", at(&run.id)));
        };
        let expected: Vec<&str> = if run.search.is_some() {
            vec!["value", "reference", "low_passes", "safe_passes"]
        } else {
            run.measures.iter().map(|(n, _)| n.as_str()).collect()
        };
        for name in expected {
            if !figures.contains_key(name) {
                return Err(format!("{}: measurement {name} is missing", at(&run.id)));
            }
        }
    }
    Ok(found)
}
