// ============================================================================
// skew.rs  Clock skew that a receiving flip-flop tolerates
// ============================================================================

use crate::cycles::{ONE_ABOVE, ZERO_BELOW};
use std::collections::BTreeMap;

/// One step of the sweep: the receiving clock's offset in ps (positive: later) and whether
/// every bit of every path was captured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub skew_ps: i64,
    pub captured: bool,
}

/// Levels read at the sample points of one path: Q and Q_N, one value per bit.
#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub q: Vec<f64>,
    pub q_n: Vec<f64>,
}

/// Whether the levels carry `bits`: Q above ONE_ABOVE of `vdd` where the bit is 1 and below
/// ZERO_BELOW where it is 0, Q_N the other way.
pub fn carries(levels: &Levels, bits: &[bool], vdd: f64) -> Result<bool, String> {
    if levels.q.len() != bits.len() || levels.q_n.len() != bits.len() {
        return Err(format!("{} and {} levels for {} bits", levels.q.len(), levels.q_n.len(), bits.len()));
    }
    let high = |v: f64| v > ONE_ABOVE * vdd;
    let low = |v: f64| v < ZERO_BELOW * vdd;
    Ok(bits.iter().zip(levels.q.iter().zip(&levels.q_n)).all(|(b, (q, qn))| if *b { high(*q) && low(*qn) } else { low(*q) && high(*qn) }))
}

/// What the bench states before its steps: the supply, the bits, the receiving paths and
/// the sweep of the receiving clock in ps (first, last and step).
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub vdd: f64,
    pub bits: Vec<bool>,
    pub paths: Vec<String>,
    pub sweep: Vec<i64>,
}

/// The header from the bench's lines "vdd = V", "bits = B ...", "paths = P ..." and
/// "sweep = FIRST LAST STEP".
pub fn header(output: &str) -> Result<Header, String> {
    let value = |key: &str| output.lines().find_map(|l| l.trim().strip_prefix(key).map(|r| r.trim().to_string()));
    let vdd: f64 = value("vdd =").and_then(|v| v.parse().ok()).filter(|v: &f64| *v > 0.0).ok_or("the bench printed no line 'vdd = V'")?;
    let bits = value("bits =").ok_or("the bench printed no line 'bits = B ...'")?;
    let bits: Vec<bool> = bits
        .split_whitespace()
        .map(|w| match w {
            "0" => Ok(false),
            "1" => Ok(true),
            other => Err(format!("bit '{other}' is neither 0 nor 1")),
        })
        .collect::<Result<_, _>>()?;
    if bits.is_empty() {
        return Err("the bench printed no bits".into());
    }
    let paths: Vec<String> = value("paths =").ok_or("the bench printed no line 'paths = P ...'")?.split_whitespace().map(|w| w.to_string()).collect();
    if paths.is_empty() {
        return Err("the bench printed no path".into());
    }
    let sweep = value("sweep =").ok_or("the bench printed no line 'sweep = FIRST LAST STEP'")?;
    let numbers: Vec<i64> = sweep.split_whitespace().map(|w| w.parse::<i64>().map_err(|_| format!("sweep value '{w}' is not a whole number of ps"))).collect::<Result<_, _>>()?;
    let [first, last, step] = numbers.as_slice() else {
        return Err(format!("the sweep '{sweep}' is not FIRST LAST STEP"));
    };
    if *step <= 0 || first > last || (last - first) % step != 0 {
        return Err(format!("the sweep '{sweep}' does not run from FIRST to LAST in whole steps"));
    }
    let sweep = (0..=(last - first) / step).map(|k| first + k * step).collect();
    Ok(Header { vdd, bits, paths, sweep })
}

/// Steps from the bench's lines "skew = S PATH q = V ... q_n = V ...", one line for each path
/// at each step of the stated sweep, every path judged against the stated bits.  A path or
/// a step that is missing, repeated or not stated fails.
pub fn read(output: &str, header: &Header) -> Result<Vec<Step>, String> {
    let mut seen: BTreeMap<(i64, String), bool> = BTreeMap::new();
    for line in output.lines().filter(|l| l.trim_start().starts_with("skew =")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let garbled = || format!("garbled line '{line}'");
        let skew: i64 = words.get(2).and_then(|w| w.parse().ok()).ok_or_else(garbled)?;
        let path = words.get(3).ok_or_else(garbled)?.to_string();
        if !header.paths.contains(&path) {
            return Err(format!("path '{path}' is not one of the stated paths ({}) in '{line}'", header.paths.join(" ")));
        }
        if !header.sweep.contains(&skew) {
            return Err(format!("skew {skew} ps is not a step of the stated sweep in '{line}'"));
        }
        let q_at = words.iter().position(|w| *w == "q").ok_or_else(garbled)?;
        let q_n_at = words.iter().position(|w| *w == "q_n").ok_or_else(garbled)?;
        if q_at != 4 || words.get(q_at + 1) != Some(&"=") || words.get(q_n_at + 1) != Some(&"=") || q_n_at < q_at {
            return Err(garbled());
        }
        let number = |w: &&str| w.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(garbled);
        let q: Vec<f64> = words[q_at + 2..q_n_at].iter().map(number).collect::<Result<_, _>>()?;
        let q_n: Vec<f64> = words[q_n_at + 2..].iter().map(number).collect::<Result<_, _>>()?;
        let ok = carries(&Levels { q, q_n }, &header.bits, header.vdd).map_err(|e| format!("{e} in '{line}'"))?;
        if seen.insert((skew, path.clone()), ok).is_some() {
            return Err(format!("path {path} at {skew} ps is printed twice"));
        }
    }
    let mut steps = Vec::new();
    for &skew in &header.sweep {
        let mut captured = true;
        for path in &header.paths {
            let ok = seen.get(&(skew, path.clone())).ok_or_else(|| format!("path {path} has no line at {skew} ps; the run stops short of the stated sweep or left the path out"))?;
            captured &= *ok;
        }
        steps.push(Step { skew_ps: skew, captured });
    }
    Ok(steps)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    /// Largest s such that every step from -s to +s captured.
    pub symmetric_ps: i64,
    /// Largest early and late offsets reached before the first failure on that side.
    pub early_ps: i64,
    pub late_ps: i64,
    /// Whether the side that sets the figure ran to the sweep's end without a loss, so that
    /// the figure is only a lower bound.
    pub bounded: bool,
}

/// The tolerance of a sweep.  The steps must be evenly spaced and hold zero skew, which must
/// capture.
pub fn tolerance(steps: &[Step]) -> Result<Tolerance, String> {
    let mut sorted = steps.to_vec();
    sorted.sort_by_key(|s| s.skew_ps);
    let zero = sorted.iter().position(|s| s.skew_ps == 0).ok_or("the sweep has no step at zero skew")?;
    if !sorted[zero].captured {
        return Err("the flip-flop loses bits at zero skew".into());
    }
    let spacing: Vec<i64> = sorted.windows(2).map(|w| w[1].skew_ps - w[0].skew_ps).collect();
    if spacing.iter().any(|d| *d != spacing[0] || *d <= 0) {
        return Err("the sweep's steps are not evenly spaced".into());
    }
    let late = sorted[zero..].iter().take_while(|s| s.captured).last().map(|s| s.skew_ps).unwrap_or(0);
    let early = -sorted[..=zero].iter().rev().take_while(|s| s.captured).last().map(|s| s.skew_ps).unwrap_or(0);
    // the figure is a bound where the side that sets it ran to the sweep's end unbroken
    let early_end = early == -sorted[0].skew_ps;
    let late_end = late == sorted[sorted.len() - 1].skew_ps;
    let bounded = match early.cmp(&late) {
        std::cmp::Ordering::Less => early_end,
        std::cmp::Ordering::Greater => late_end,
        std::cmp::Ordering::Equal => early_end && late_end,
    };
    Ok(Tolerance { symmetric_ps: early.min(late), early_ps: early, late_ps: late, bounded })
}
