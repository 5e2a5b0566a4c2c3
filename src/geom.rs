// ============================================================================
// geom.rs  Layers, rectangles and the drawn cell
// ============================================================================

use std::collections::BTreeSet;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Nsdm,
    Psdm,
    Npc,
    AreaidSc,
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 17] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::AreaidSc,
        Layer::Boundary,
    ];

    /// GDS layer and datatype of the kit.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::AreaidSc => (81, 4),
            Layer::Boundary => (235, 4),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    /// Layers that Magic holds as paint; the others it derives when it writes GDS.  Magic holds
    /// a via1 as the square that its metals overlap around the cut, and cuts it when it writes.
    pub fn painted(self) -> bool {
        matches!(
            self,
            Layer::Nwell | Layer::Diff | Layer::Tap | Layer::Poly | Layer::Licon | Layer::Li | Layer::Mcon | Layer::Met1 | Layer::Met2 | Layer::Met3
        )
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, half_w: i64, half_h: i64) -> Rect {
        Rect::new(x - half_w, y - half_h, x + half_w, y + half_h)
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn encloses(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }

    pub fn um(&self) -> [f64; 4] {
        [self.x0 as f64 / 1000.0, self.y0 as f64 / 1000.0, self.x1 as f64 / 1000.0, self.y1 as f64 / 1000.0]
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// Label layers, named as in Magic.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LabelLayer {
    Li,
    Met1,
    Nwell,
    Pwell,
}

impl LabelLayer {
    /// GDS label and pin layers of the kit.
    pub fn gds_label(self) -> (i16, i16) {
        match self {
            LabelLayer::Li => (67, 5),
            LabelLayer::Met1 => (68, 5),
            LabelLayer::Nwell => (64, 5),
            LabelLayer::Pwell => (64, 59),
        }
    }

    pub fn gds_pin(self) -> (i16, i16) {
        match self {
            LabelLayer::Li => (67, 16),
            LabelLayer::Met1 => (68, 16),
            LabelLayer::Nwell => (64, 16),
            LabelLayer::Pwell => (122, 16),
        }
    }

    pub fn magic(self) -> &'static str {
        match self {
            LabelLayer::Li => "locali",
            LabelLayer::Met1 => "metal1",
            LabelLayer::Nwell => "nwell",
            LabelLayer::Pwell => "pwell",
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: LabelLayer,
    pub text: String,
    pub rect: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub role: PinUse,
    pub clock: bool,
}

#[derive(Debug, Clone)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
}

impl CellLayout {
    pub fn layer_shapes(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    pub fn nets(&self) -> BTreeSet<String> {
        self.shapes.iter().filter_map(|s| s.net.clone()).collect()
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }
}

/// Converts um to nm, refusing points off the 5 nm grid of the kit.
pub fn nm(value: f64) -> Result<i64, String> {
    let scaled = (value * 1000.0).round();
    if ((value * 1000.0) - scaled).abs() > 1e-6 {
        return Err(format!("{value} um is finer than 1 nm"));
    }
    let n = scaled as i64;
    if n % 5 != 0 {
        return Err(format!("{value} um is off the 5 nm grid"));
    }
    Ok(n)
}

/// Cuts a set of rectangles into the unit cells of the grid made by all their edges.
pub struct Raster {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
}

impl Raster {
    pub fn new<'a>(rects: impl Iterator<Item = &'a Rect>) -> Raster {
        let mut xs = BTreeSet::new();
        let mut ys = BTreeSet::new();
        for r in rects {
            xs.insert(r.x0);
            xs.insert(r.x1);
            ys.insert(r.y0);
            ys.insert(r.y1);
        }
        Raster { xs: xs.into_iter().collect(), ys: ys.into_iter().collect() }
    }

    /// Marks the grid cells covered by the rectangles, as [row][column].
    pub fn cover<'a>(&self, rects: impl Iterator<Item = &'a Rect>) -> Vec<Vec<bool>> {
        let mut grid = vec![vec![false; self.xs.len().saturating_sub(1)]; self.ys.len().saturating_sub(1)];
        for r in rects {
            let i0 = self.xs.binary_search(&r.x0).unwrap();
            let i1 = self.xs.binary_search(&r.x1).unwrap();
            let j0 = self.ys.binary_search(&r.y0).unwrap();
            let j1 = self.ys.binary_search(&r.y1).unwrap();
            for row in grid.iter_mut().take(j1).skip(j0) {
                for cell in row.iter_mut().take(i1).skip(i0) {
                    *cell = true;
                }
            }
        }
        grid
    }

    /// Merges marked grid cells into rectangles: runs along x, then equal runs stacked along y.
    pub fn rects(&self, grid: &[Vec<bool>]) -> Vec<Rect> {
        let mut open: Vec<(usize, usize, usize)> = Vec::new(); // (i0, i1, j0)
        let mut out = Vec::new();
        for j in 0..=grid.len() {
            let mut runs = Vec::new();
            if j < grid.len() {
                let row = &grid[j];
                let mut i = 0;
                while i < row.len() {
                    if row[i] {
                        let start = i;
                        while i < row.len() && row[i] {
                            i += 1;
                        }
                        runs.push((start, i));
                    } else {
                        i += 1;
                    }
                }
            }
            let mut next = Vec::new();
            for (i0, i1, j0) in open.drain(..) {
                if runs.contains(&(i0, i1)) {
                    next.push((i0, i1, j0));
                } else {
                    out.push(Rect::new(self.xs[i0], self.ys[j0], self.xs[i1], self.ys[j]));
                }
            }
            for (i0, i1) in runs {
                if !next.iter().any(|&(a, b, _)| a == i0 && b == i1) {
                    next.push((i0, i1, j));
                }
            }
            open = next;
        }
        out.sort();
        out
    }

    pub fn area(&self, grid: &[Vec<bool>]) -> i64 {
        let mut total = 0;
        for (j, row) in grid.iter().enumerate() {
            for (i, &on) in row.iter().enumerate() {
                if on {
                    total += (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j]);
                }
            }
        }
        total
    }

    /// Number of connected pieces, counting edge contact as connected.
    pub fn pieces(&self, grid: &[Vec<bool>]) -> usize {
        let rows = grid.len();
        let cols = if rows > 0 { grid[0].len() } else { 0 };
        let mut seen = vec![vec![false; cols]; rows];
        let mut count = 0;
        for j in 0..rows {
            for i in 0..cols {
                if grid[j][i] && !seen[j][i] {
                    count += 1;
                    let mut stack = vec![(j, i)];
                    seen[j][i] = true;
                    while let Some((a, b)) = stack.pop() {
                        let mut next = Vec::new();
                        if a > 0 {
                            next.push((a - 1, b));
                        }
                        if a + 1 < rows {
                            next.push((a + 1, b));
                        }
                        if b > 0 {
                            next.push((a, b - 1));
                        }
                        if b + 1 < cols {
                            next.push((a, b + 1));
                        }
                        for (c, d) in next {
                            if grid[c][d] && !seen[c][d] {
                                seen[c][d] = true;
                                stack.push((c, d));
                            }
                        }
                    }
                }
            }
        }
        count
    }
}
