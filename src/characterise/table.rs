// ============================================================================
// table.rs  Grids, tables and their bends
// ============================================================================

// base grid: input slew (20 % to 80 %) in ns and output load in fF
pub const SLEWS: [f64; 5] = [0.01, 0.04, 0.15, 0.5, 1.5];
pub const LOADS: [f64; 5] = [0.5, 2.0, 7.0, 20.0, 60.0];
// The flip-flop's grid stops at 0.5 ns of clock slew and 60 fF: the sweep of
// benches/dffdrive lost Q first at 0.7 ns with 60 fF at ss.
pub const REGISTER_SLEWS: [f64; 4] = [0.01, 0.04, 0.15, 0.5];
pub const REGISTER_LOADS: [f64; 5] = [0.5, 2.0, 7.0, 20.0, 60.0];
/// Clock slew and pin slew of the setup and hold tables, in ns.
pub const CONSTRAINT_SLEWS: [f64; 4] = [0.02, 0.1, 0.25, 0.5];

// A table bends sharply where a straight line between two neighbouring points misses the
// parabola through them and a third neighbour by more than BEND_SHARE of the value and
// BEND_NS.  At most BENDS_PER_AXIS midpoints are added to each index.
pub const BEND_SHARE: f64 = 0.02;
pub const BEND_NS: f64 = 0.002;
pub const BENDS_PER_AXIS: usize = 2;

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i] and index_2[j]
    pub values: Vec<Vec<f64>>,
}

/// One measured value at one grid point in one side state.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub x: f64,
    pub y: f64,
    pub state: usize,
    pub value: f64,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-12)
}

/// Position of `x` on `index`.  A value off the index, past its ends included, is refused.
pub fn position(index: &[f64], x: f64, what: &str) -> Result<usize, String> {
    if let Some(k) = index.iter().position(|v| same(*v, x)) {
        return Ok(k);
    }
    let (first, last) = (index.first().copied().unwrap_or(f64::NAN), index.last().copied().unwrap_or(f64::NAN));
    if x > last || x < first {
        Err(format!("{what} {x} lies past the end of the index ({first} to {last})"))
    } else {
        Err(format!("{what} {x} is not a point of the index"))
    }
}

impl Table {
    pub fn at(&self, x: f64, y: f64) -> Result<f64, String> {
        let i = position(&self.index_1, x, "index_1 value")?;
        let j = position(&self.index_2, y, "index_2 value")?;
        Ok(self.values[i][j])
    }
}

/// The table of the slowest side state: at each grid point the greatest value over the states
/// measured there.  Also gives the state that set each point.
pub fn slowest(index_1: &[f64], index_2: &[f64], samples: &[Sample]) -> Result<(Table, Vec<Vec<usize>>), String> {
    let mut best: Vec<Vec<Option<(f64, usize)>>> = vec![vec![None; index_2.len()]; index_1.len()];
    for s in samples {
        let i = position(index_1, s.x, "index_1 value")?;
        let j = position(index_2, s.y, "index_2 value")?;
        let cell = &mut best[i][j];
        if cell.map(|(v, _)| s.value > v).unwrap_or(true) {
            *cell = Some((s.value, s.state));
        }
    }
    let mut values = Vec::new();
    let mut states = Vec::new();
    for (i, row) in best.iter().enumerate() {
        let mut v = Vec::new();
        let mut st = Vec::new();
        for (j, cell) in row.iter().enumerate() {
            let (value, state) = cell.ok_or_else(|| format!("no value at {} and {}", index_1[i], index_2[j]))?;
            v.push(value);
            st.push(state);
        }
        values.push(v);
        states.push(st);
    }
    Ok((Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }, states))
}

/// Linear interpolation error at the middle of [x1, x2], against the parabola through the
/// three points.
fn midpoint_error(points: [(f64, f64); 3], x1: f64, x2: f64) -> (f64, f64) {
    let m = (x1 + x2) / 2.0;
    let parabola = |x: f64| {
        let mut sum = 0.0;
        for i in 0..3 {
            let mut term = points[i].1;
            for j in 0..3 {
                if i != j {
                    term *= (x - points[j].0) / (points[i].0 - points[j].0);
                }
            }
            sum += term;
        }
        sum
    };
    let y1 = parabola(x1);
    let y2 = parabola(x2);
    let line = (y1 + y2) / 2.0;
    ((parabola(m) - line).abs(), line.abs())
}

/// Midpoints to add to `index`, given series of values along it (one per row of the other
/// axis), largest error first.
pub fn bends(index: &[f64], series: &[Vec<f64>]) -> Vec<f64> {
    let n = index.len();
    let mut found: Vec<(f64, f64)> = Vec::new();
    for k in 0..n.saturating_sub(1) {
        let mut worst = 0.0f64;
        for s in series {
            let mut triples = Vec::new();
            if k >= 1 {
                triples.push([k - 1, k, k + 1]);
            }
            if k + 2 < n {
                triples.push([k, k + 1, k + 2]);
            }
            for t in triples {
                let points = t.map(|i| (index[i], s[i]));
                let (error, level) = midpoint_error(points, index[k], index[k + 1]);
                if error > BEND_SHARE * level && error > BEND_NS {
                    worst = worst.max(error);
                }
            }
        }
        if worst > 0.0 {
            found.push(((index[k] + index[k + 1]) / 2.0, worst));
        }
    }
    found.sort_by(|a, b| b.1.total_cmp(&a.1));
    found.into_iter().take(BENDS_PER_AXIS).map(|(m, _)| round(m)).collect()
}

/// Index values kept to four significant figures.
pub fn round(x: f64) -> f64 {
    if x == 0.0 {
        return 0.0;
    }
    let scale = 10f64.powi(3 - x.abs().log10().floor() as i32);
    (x * scale).round() / scale
}

pub fn merged(index: &[f64], extra: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = index.iter().chain(extra.iter()).copied().collect();
    all.sort_by(|a, b| a.total_cmp(b));
    all.dedup_by(|a, b| same(*a, *b));
    all
}
