// ============================================================================
// sweep.rs  Flip-flop load and clock slew limits from sweep points
// ============================================================================

use std::collections::BTreeMap;

/// Points file that make dffdrive writes, relative to the project root.
pub const POINTS: &str = "benches/dffdrive/points.txt";

/// Clock slew of the load figures and load of the slew figures.
pub const FIGURE_SLEW_NS: f64 = 0.04;
pub const FIGURE_LOAD_FF: f64 = 5.0;

/// One grid point: the equal load on Q and Q_N, the clock slew (20 % to 80 %) and whether
/// the outputs were correct in every judged cycle.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub load_ff: f64,
    pub slew_ns: f64,
    pub pass: bool,
}

/// The largest passing value along one axis, below the first loss.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limit {
    pub value: f64,
    /// The smallest failing value, or None where the value is the grid's end.
    pub lost_at: Option<f64>,
    /// Whether a point above the first loss passes again.
    pub passes_again: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerLimits {
    pub corner: String,
    /// Largest load at the given clock slew.
    pub load: Limit,
    /// Slowest clock slew at the given load.
    pub slew: Limit,
}

// ----------------------------------------------------------------------------
// Points file
// ----------------------------------------------------------------------------

/// Points from lines "corner load_ff slew_ns verdict", verdict pass or fail.
pub fn read(text: &str) -> Result<Vec<Point>, String> {
    let mut points = Vec::new();
    let mut seen: BTreeMap<(String, u64, u64), usize> = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let [corner, load, slew, verdict] = words.as_slice() else {
            return Err(format!("line {number}: '{}' is not 'corner load_ff slew_ns verdict'", line.trim()));
        };
        let value = |word: &str, what: &str| {
            word.parse::<f64>()
                .ok()
                .filter(|v| v.is_finite() && *v > 0.0)
                .ok_or_else(|| format!("line {number}: {what} '{word}' is not a positive number"))
        };
        let load_ff = value(load, "load")?;
        let slew_ns = value(slew, "slew")?;
        let pass = match *verdict {
            "pass" => true,
            "fail" => false,
            other => return Err(format!("line {number}: verdict '{other}' is neither pass nor fail")),
        };
        if let Some(first) = seen.insert((corner.to_string(), load_ff.to_bits(), slew_ns.to_bits()), number) {
            return Err(format!("line {number}: {corner} {load_ff} fF {slew_ns} ns repeats line {first}"));
        }
        points.push(Point { corner: corner.to_string(), load_ff, slew_ns, pass });
    }
    if points.is_empty() {
        return Err("the file holds no point".into());
    }
    Ok(points)
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

/// The largest passing value of one axis, below its smallest failing value.
pub fn largest_passing(points: &[(f64, bool)]) -> Result<Limit, String> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    if sorted.is_empty() {
        return Err("no point".into());
    }
    if let Some(w) = sorted.windows(2).find(|w| w[0].0 == w[1].0) {
        return Err(format!("{} appears twice", w[0].0));
    }
    match sorted.iter().position(|(_, pass)| !pass) {
        Some(0) => Err(format!("fails at the smallest point, {}", sorted[0].0)),
        Some(first) => Ok(Limit {
            value: sorted[first - 1].0,
            lost_at: Some(sorted[first].0),
            passes_again: sorted[first + 1..].iter().any(|(_, pass)| *pass),
        }),
        None => Ok(Limit { value: sorted[sorted.len() - 1].0, lost_at: None, passes_again: false }),
    }
}

/// The largest load along the row at `slew_ns` and the slowest slew along the column at
/// `load_ff`, at one corner.
pub fn limits(points: &[Point], corner: &str, slew_ns: f64, load_ff: f64) -> Result<CornerLimits, String> {
    let at_corner: Vec<&Point> = points.iter().filter(|p| p.corner == corner).collect();
    if at_corner.is_empty() {
        return Err(format!("no point at corner {corner}"));
    }

    // every load of the corner in the row, every slew in the column
    let row: Vec<(f64, bool)> = at_corner.iter().filter(|p| p.slew_ns == slew_ns).map(|p| (p.load_ff, p.pass)).collect();
    let column: Vec<(f64, bool)> = at_corner.iter().filter(|p| p.load_ff == load_ff).map(|p| (p.slew_ns, p.pass)).collect();
    if row.is_empty() {
        return Err(format!("{corner} has no point at a clock slew of {slew_ns} ns"));
    }
    if column.is_empty() {
        return Err(format!("{corner} has no point at a load of {load_ff} fF"));
    }
    if let Some(p) = at_corner.iter().find(|p| !row.iter().any(|(load, _)| *load == p.load_ff)) {
        return Err(format!("{corner} has a point at {} fF but none at {} fF and {slew_ns} ns", p.load_ff, p.load_ff));
    }
    if let Some(p) = at_corner.iter().find(|p| !column.iter().any(|(slew, _)| *slew == p.slew_ns)) {
        return Err(format!("{corner} has a point at {} ns but none at {load_ff} fF and {} ns", p.slew_ns, p.slew_ns));
    }

    let load = largest_passing(&row).map_err(|e| format!("{corner}, loads in fF at a clock slew of {slew_ns} ns: {e}"))?;
    let slew = largest_passing(&column).map_err(|e| format!("{corner}, clock slews in ns at a load of {load_ff} fF: {e}"))?;
    Ok(CornerLimits { corner: corner.to_string(), load, slew })
}

/// The limits of every corner of the specification, in its order.
pub fn corner_limits(points: &[Point], slew_ns: f64, load_ff: f64) -> Result<Vec<CornerLimits>, String> {
    crate::corner::CORNERS.iter().map(|c| limits(points, c.process, slew_ns, load_ff)).collect()
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

/// A limit as the report states it.
fn report_entry(limit: &Limit, unit: &str) -> String {
    match limit.lost_at {
        None => format!("at least {} {unit}, no loss up to the grid end", limit.value),
        Some(lost) if limit.passes_again => format!("{} {unit}, lost at {lost} {unit}, passing again further on", limit.value),
        Some(lost) => format!("{} {unit}, lost at {lost} {unit}", limit.value),
    }
}

/// A limit as a datasheet entry.
fn datasheet_entry(limit: &Limit, unit: &str) -> String {
    match limit.lost_at {
        None => format!("at least {} {unit}", limit.value),
        Some(lost) if limit.passes_again => format!("{} {unit} (lost at {lost} {unit}, passes again above)", limit.value),
        Some(lost) => format!("{} {unit} (lost at {lost} {unit})", limit.value),
    }
}

/// The limits of each corner as the report's plain text table.
pub fn table(limits: &[CornerLimits], slew_ns: f64, load_ff: f64) -> String {
    let mut rows = vec![["corner".to_string(), format!("largest load at {slew_ns} ns"), format!("slowest slew at {load_ff} fF")]];
    for l in limits {
        rows.push([l.corner.clone(), report_entry(&l.load, "fF"), report_entry(&l.slew, "ns")]);
    }
    let width = rows.iter().map(|r| r[1].len()).max().unwrap_or(0) + 2;
    rows.iter().map(|[corner, load, slew]| format!("{corner:<8} {load:<width$} {slew}\n")).collect()
}

/// The limits of each corner as a datasheet's grid table, each corner by its full name.
pub fn rst(limits: &[CornerLimits], slew_ns: f64, load_ff: f64) -> String {
    let head = ["corner".to_string(), format!("largest load at {slew_ns} ns"), format!("slowest clock slew at {load_ff} fF")];
    let rows: Vec<Vec<String>> = limits
        .iter()
        .map(|l| {
            let name = crate::corner::corner(&l.corner).map(|c| c.name.to_string()).unwrap_or_else(|| l.corner.clone());
            vec![name, datasheet_entry(&l.load, "fF"), datasheet_entry(&l.slew, "ns")]
        })
        .collect();
    crate::datasheet::grid(&head, &rows)
}
