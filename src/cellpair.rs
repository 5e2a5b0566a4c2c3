// ============================================================================
// cellpair.rs  Capacitance of true/complement net pairs in extracted cells
// ============================================================================

use crate::extracted::Netlist;
use crate::source::{CellSource, SUPPLIES};
use std::collections::BTreeMap;

/// Total capacitance of each net in F: every capacitor of the netlist counted in full on
/// each of its nets, the supplies taken as ground.  Net names are kept in upper case.
pub fn capacitances(netlist: &str) -> Result<BTreeMap<String, f64>, String> {
    let supply = |n: &str| SUPPLIES.iter().any(|s| s.eq_ignore_ascii_case(n)) || n == "0";
    let mut total: BTreeMap<String, f64> = BTreeMap::new();
    for (a, b, value) in Netlist::read(netlist)?.capacitors {
        for net in [a, b] {
            if !supply(&net) {
                *total.entry(net.to_ascii_uppercase()).or_default() += value;
            }
        }
    }
    Ok(total)
}

/// The net pairs of a dual-rail cell: each net X with a net X_N, and the nets that the
/// layout's mirror exchanges.
pub fn pairs(source: &CellSource) -> Vec<(String, String)> {
    let nets = source.all_nets();
    let mut found: Vec<(String, String)> = Vec::new();
    let mut add = |a: &str, b: &str| {
        let (a, b) = (a.to_string(), b.to_string());
        if !found.iter().any(|(x, y)| (x == &a && y == &b) || (x == &b && y == &a)) {
            found.push((a, b));
        }
    };
    for net in &nets {
        let partner = format!("{net}_N");
        if nets.contains(&partner) {
            add(net, &partner);
        }
    }
    for [a, b] in &source.layout.swap {
        if nets.contains(a) && nets.contains(b) {
            add(a, b);
        }
    }
    found
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairFigure {
    pub a: String,
    pub b: String,
    pub ca: f64,
    pub cb: f64,
    /// |a - b| / mean, in percent
    pub pct: f64,
}

/// Every pair's mismatch, largest first.  A pair whose net has no capacitor fails.
pub fn mismatches(caps: &BTreeMap<String, f64>, pairs: &[(String, String)]) -> Result<Vec<PairFigure>, String> {
    let mut out = Vec::new();
    for (a, b) in pairs {
        let get = |n: &str| caps.get(&n.to_ascii_uppercase()).copied().ok_or_else(|| format!("pair {a}/{b}: {n} has no capacitor in the netlist"));
        let (ca, cb) = (get(a)?, get(b)?);
        let mean = (ca + cb) / 2.0;
        out.push(PairFigure { a: a.clone(), b: b.clone(), ca, cb, pct: 100.0 * (ca - cb).abs() / mean });
    }
    out.sort_by(|x, y| y.pct.total_cmp(&x.pct));
    Ok(out)
}
