// ============================================================================
// blocksta.rs  Timing figures of the routed block from flow/block/sta.tcl
// ============================================================================

use std::collections::BTreeMap;

/// The kit's OpenRCX rules of each process: nominal wires at tt, the slowest at ss and the
/// fastest at ff.
pub fn rcx_rules(process: &str) -> Result<&'static str, String> {
    match process {
        "tt" => Ok("sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre"),
        "ss" => Ok("sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre"),
        "ff" => Ok("sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre"),
        other => Err(format!("no OpenRCX rules for the process '{other}'")),
    }
}

/// One endpoint of a setup or hold report and its slack in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Endpoint {
    pub pin: String,
    pub slack: f64,
}

/// What the script printed at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub corner: String,
    pub setup: Vec<Endpoint>,
    pub hold: Vec<Endpoint>,
    /// Latest clock arrival at each clocked cell's clock pin, rise and fall, in ns.
    pub arrivals: BTreeMap<String, [f64; 2]>,
    /// Clocked cell and the flip-flop whose data input it drives directly.
    pub feeds: Vec<(String, String)>,
    /// Pins over a slew or load limit.
    pub violations: Vec<String>,
}

/// The clock skew of one driving cell and the flip-flop it feeds, on one edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Skew {
    pub from: String,
    pub to: String,
    pub edge: &'static str,
    pub ps: f64,
}

const SECTIONS: [&str; 5] = ["setup", "hold", "arrivals", "feeds", "limits"];

/// Reads the script's output.  Lines outside its sections (the tool's own messages) are
/// passed over; within a section every line must be read, and every section, the corner
/// line and the closing line must be there.
pub fn read(text: &str, corner: &str) -> Result<Report, String> {
    let mut found_corner = None;
    let mut done = false;
    let mut sections: BTreeMap<&str, Vec<(usize, &str)>> = BTreeMap::new();
    let mut open: Option<&str> = None;
    for (k, line) in text.lines().enumerate() {
        let n = k + 1;
        if let Some(rest) = line.strip_prefix("@@ ") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            match (open, words.as_slice()) {
                (None, ["corner", name]) => found_corner = Some(name.to_string()),
                (None, ["begin", name]) => {
                    let name = SECTIONS.iter().find(|s| *s == name).ok_or_else(|| format!("line {n}: unknown section '{name}'"))?;
                    if sections.insert(name, Vec::new()).is_some() {
                        return Err(format!("line {n}: section {name} stands twice"));
                    }
                    open = Some(name);
                }
                (Some(current), ["end", name]) if *name == current => open = None,
                (None, ["done"]) => done = true,
                (Some(current), _) => return Err(format!("line {n}: section {current} has no end before '{line}'")),
                _ => return Err(format!("line {n}: unreadable '{line}'")),
            }
        } else if let Some(current) = open {
            sections.get_mut(current).unwrap().push((n, line));
        }
    }
    if let Some(current) = open {
        return Err(format!("section {current} has no end"));
    }
    let found_corner = found_corner.ok_or("no corner line: the script did not run to its first report")?;
    if found_corner != corner {
        return Err(format!("the report is of {found_corner}, and {corner} was asked for"));
    }
    for name in SECTIONS {
        if !sections.contains_key(name) {
            return Err(format!("no {name} section"));
        }
    }
    if !done {
        return Err("the script stopped before its end".into());
    }
    let setup = endpoints(&sections["setup"], "setup")?;
    let hold = endpoints(&sections["hold"], "hold")?;
    let mut arrivals = BTreeMap::new();
    for (n, line) in &sections["arrivals"] {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["arrival", name, rise, fall] => {
                let number = |w: &str| w.parse::<f64>().map_err(|_| format!("line {n}: '{w}' is not a time"));
                if arrivals.insert(name.to_string(), [number(rise)?, number(fall)?]).is_some() {
                    return Err(format!("line {n}: {name} has two arrivals"));
                }
            }
            [] => {}
            _ => return Err(format!("line {n}: unreadable '{line}'")),
        }
    }
    let mut feeds = Vec::new();
    for (n, line) in &sections["feeds"] {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["feeds", from, to, _pin] => {
                let pair = (from.to_string(), to.to_string());
                if !feeds.contains(&pair) {
                    feeds.push(pair);
                }
            }
            [] => {}
            _ => return Err(format!("line {n}: unreadable '{line}'")),
        }
    }
    let violations = limit_violations(&sections["limits"])?;
    Ok(Report { corner: found_corner, setup, hold, arrivals, feeds, violations })
}

/// Rows of `report_checks -format end`: endpoint, cell or port, required, actual, slack and
/// its verdict.  The group and table headings are the only other lines allowed.
fn endpoints(lines: &[(usize, &str)], what: &str) -> Result<Vec<Endpoint>, String> {
    let mut found = Vec::new();
    for (n, line) in lines {
        let t = line.trim();
        if t.is_empty() || t.starts_with("max_delay/setup group") || t.starts_with("min_delay/hold group") || t.starts_with("Required") || t.starts_with("Endpoint") || t.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = t.split_whitespace().collect();
        let verdict_ok = matches!(words.last(), Some(&"(MET)") | Some(&"(VIOLATED)"));
        if words.len() != 6 || !verdict_ok || !words[1].starts_with('(') || words[2..4].iter().any(|w| w.parse::<f64>().is_err()) {
            return Err(format!("{what} report, line {n}: unreadable '{line}'"));
        }
        let slack: f64 = words[4].parse().map_err(|_| format!("{what} report, line {n}: '{}' is not a slack", words[4]))?;
        let violated = words[5] == "(VIOLATED)";
        if violated != (slack < 0.0) {
            return Err(format!("{what} report, line {n}: slack {slack} is marked {}", words[5]));
        }
        found.push(Endpoint { pin: words[0].to_string(), slack });
    }
    if found.is_empty() {
        return Err(format!("the {what} report holds no endpoint"));
    }
    Ok(found)
}

/// Pins that `report_check_types -violators` lists under its max slew and max capacitance
/// headings.  An empty section means no violation.
fn limit_violations(lines: &[(usize, &str)]) -> Result<Vec<String>, String> {
    let mut pins: Vec<String> = Vec::new();
    for (n, line) in lines {
        let t = line.trim();
        if t.is_empty() || t == "max slew" || t == "max capacitance" || t.starts_with("Pin ") || t.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = t.split_whitespace().collect();
        if words.len() != 5 || words[4] != "(VIOLATED)" || words[1..4].iter().any(|w| w.parse::<f64>().is_err()) {
            return Err(format!("limits report, line {n}: unreadable '{line}'"));
        }
        if !pins.iter().any(|p| p == words[0]) {
            pins.push(words[0].to_string());
        }
    }
    Ok(pins)
}

/// The worst slack of a report, with its endpoint.
pub fn worst(endpoints: &[Endpoint]) -> &Endpoint {
    endpoints.iter().fold(&endpoints[0], |w, e| if e.slack < w.slack { e } else { w })
}

/// The largest clock arrival difference, on one edge, between a clocked cell and a flip-flop
/// that it feeds.  A cell without an arrival, or a report without a feed, fails.
pub fn skew(report: &Report) -> Result<Skew, String> {
    let mut best: Option<Skew> = None;
    for (from, to) in &report.feeds {
        let arrival = |name: &str| report.arrivals.get(name).ok_or_else(|| format!("{name} feeds or is fed, and has no clock arrival"));
        let (a, b) = (arrival(from)?, arrival(to)?);
        for (k, edge) in ["rise", "fall"].into_iter().enumerate() {
            let ps = (a[k] - b[k]).abs() * 1000.0;
            if best.as_ref().is_none_or(|s| ps > s.ps) {
                best = Some(Skew { from: from.clone(), to: to.clone(), edge, ps });
            }
        }
    }
    best.ok_or_else(|| "no flip-flop is fed directly by a clocked cell, so no skew can be taken".into())
}

// ----------------------------------------------------------------------------
// The specification's rows, judged here while signoff cannot run this bench
// ----------------------------------------------------------------------------

/// A row of the specification whose figure this bench prints.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

/// The rows of a limits file whose figure is `blocksta.NAME`.  A limits file without one
/// fails, as does a row with neither bound.
pub fn rows(text: &str) -> Result<Vec<Row>, String> {
    let value: toml::Value = toml::from_str(text).map_err(|e| format!("bad limits file: {e}"))?;
    let specs = value.get("spec").and_then(|s| s.as_array()).ok_or("the limits file has no [[spec]] rows")?;
    let mut found = Vec::new();
    for spec in specs {
        let Some(figure) = spec.get("figure").and_then(|f| f.as_str()) else { continue };
        let Some(figure) = figure.strip_prefix("blocksta.") else { continue };
        let name = spec.get("name").and_then(|n| n.as_str()).ok_or_else(|| format!("a row of blocksta.{figure} has no name"))?;
        let bound = |key: &str| spec.get(key).map(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)).ok_or_else(|| format!("{name}: {key} is not a number"))).transpose();
        let (min, max) = (bound("min")?, bound("max")?);
        if min.is_none() && max.is_none() {
            return Err(format!("{name}: the row has neither min nor max"));
        }
        found.push(Row { name: name.to_string(), figure: figure.to_string(), min, max });
    }
    if found.is_empty() {
        return Err("the limits file has no row of a blocksta figure".into());
    }
    Ok(found)
}

/// One line for each row, and whether every row holds.  A row whose figure was not printed
/// fails.
pub fn judge(figures: &BTreeMap<String, f64>, rows: &[Row]) -> (Vec<String>, bool) {
    let mut lines = Vec::new();
    let mut all = true;
    for row in rows {
        let verdict = match figures.get(&row.figure) {
            None => Err(format!("{} has no value", row.figure)),
            Some(v) => match (row.min, row.max) {
                (Some(min), _) if *v < min => Err(format!("{} = {v} is below {min}", row.figure)),
                (_, Some(max)) if *v > max => Err(format!("{} = {v} is above {max}", row.figure)),
                _ => Ok(format!("{} = {v}", row.figure)),
            },
        };
        match verdict {
            Ok(text) => lines.push(format!("pass {}: {text}", row.name)),
            Err(text) => {
                all = false;
                lines.push(format!("fail {}: {text}", row.name));
            }
        }
    }
    (lines, all)
}
