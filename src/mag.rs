// ============================================================================
// mag.rs  Magic view, painted with the kit's Magic layer types
// ============================================================================

use crate::geom::{CellLayout, Layer, PinUse, Raster, Rect};
use std::collections::BTreeMap;

/// Magic units are 5 nm (magscale 1 2 on sky130A).
const UNIT: i64 = 5;

/// Magic's via1 and via2 types reach this far past their cuts on every side.
const VIA_AREA_PAST: i64 = 55;
const VIA2_AREA_PAST: i64 = 40;

// ----------------------------------------------------------------------------
// Layer types
// ----------------------------------------------------------------------------

/// The Magic type at a point, from the drawn layers there.
fn active_type(has: &dyn Fn(Layer) -> bool) -> Option<&'static str> {
    let n = has(Layer::Nsdm);
    let p = has(Layer::Psdm);
    let cut = has(Layer::Licon);
    if has(Layer::Diff) {
        return Some(match (cut, has(Layer::Poly), n, p) {
            (true, _, true, _) => "ndiffc",
            (true, _, _, true) => "pdiffc",
            (false, true, true, _) => "nmos",
            (false, true, _, true) => "pmos",
            (false, false, true, _) => "ndiff",
            (false, false, _, true) => "pdiff",
            _ => return None,
        });
    }
    if has(Layer::Tap) {
        return Some(match (cut, n, p) {
            (true, true, _) => "nsubdiffcont",
            (true, _, true) => "psubdiffcont",
            (false, true, _) => "nsubdiff",
            (false, _, true) => "psubdiff",
            _ => return None,
        });
    }
    if has(Layer::Poly) {
        return Some(if cut { "polycont" } else { "poly" });
    }
    None
}

pub const TYPES: [&str; 21] = [
    "nwell",
    "nmos",
    "pmos",
    "ndiff",
    "pdiff",
    "ndiffc",
    "pdiffc",
    "nsubdiff",
    "psubdiff",
    "nsubdiffcont",
    "psubdiffcont",
    "poly",
    "polycont",
    "locali",
    "viali",
    "metal1",
    "via1",
    "metal2",
    "via2",
    "metal3",
    "unknown_active",
];

/// Paints the cell into Magic types; each type maps to its merged rectangles.
pub fn paint(cell: &CellLayout) -> Result<BTreeMap<&'static str, Vec<Rect>>, String> {
    let painted: Vec<&Rect> = cell.shapes.iter().filter(|s| s.layer.painted()).map(|s| &s.rect).collect();
    // Magic's via1 is the 0.26 um square around the 0.15 um cut
    let vias: Vec<Rect> = cell
        .layer_shapes(Layer::Via)
        .map(|s| Rect::new(s.rect.x0 - VIA_AREA_PAST, s.rect.y0 - VIA_AREA_PAST, s.rect.x1 + VIA_AREA_PAST, s.rect.y1 + VIA_AREA_PAST))
        .collect();
    let vias2: Vec<Rect> = cell
        .layer_shapes(Layer::Via2)
        .map(|s| Rect::new(s.rect.x0 - VIA2_AREA_PAST, s.rect.y0 - VIA2_AREA_PAST, s.rect.x1 + VIA2_AREA_PAST, s.rect.y1 + VIA2_AREA_PAST))
        .collect();
    let raster = Raster::new(painted.iter().copied().chain(cell.shapes.iter().map(|s| &s.rect)).chain(vias.iter()).chain(vias2.iter()));
    let mut cover = BTreeMap::new();
    for layer in Layer::ALL {
        if layer == Layer::Via {
            cover.insert(layer, raster.cover(vias.iter()));
        } else if layer == Layer::Via2 {
            cover.insert(layer, raster.cover(vias2.iter()));
        } else {
            cover.insert(layer, raster.cover(cell.layer_shapes(layer).map(|s| &s.rect)));
        }
    }
    let rows = raster.ys.len().saturating_sub(1);
    let cols = raster.xs.len().saturating_sub(1);
    let mut grids: BTreeMap<&'static str, Vec<Vec<bool>>> = BTreeMap::new();
    for t in TYPES {
        grids.insert(t, vec![vec![false; cols]; rows]);
    }
    for j in 0..rows {
        for i in 0..cols {
            let has = |l: Layer| cover[&l][j][i];
            let mut set = |t: &'static str| grids.get_mut(t).unwrap()[j][i] = true;
            if has(Layer::Nwell) {
                set("nwell");
            }
            let active = active_type(&has);
            match active {
                Some(t) => set(t),
                None if has(Layer::Diff) || has(Layer::Tap) => set("unknown_active"),
                None => {}
            }
            if has(Layer::Mcon) {
                set("viali");
            } else if has(Layer::Li) && !has(Layer::Licon) {
                set("locali");
            }
            if has(Layer::Met1) && !has(Layer::Mcon) && !has(Layer::Via) {
                set("metal1");
            }
            if has(Layer::Via) {
                set("via1");
            } else if has(Layer::Met2) && !has(Layer::Via2) {
                set("metal2");
            }
            if has(Layer::Via2) {
                set("via2");
            } else if has(Layer::Met3) {
                set("metal3");
            }
        }
    }
    for bad in ["unknown_active"] {
        let rects = raster.rects(&grids[bad]);
        if let Some(r) = rects.first() {
            return Err(format!("{}: {} at {:?} um", cell.name, bad.replace('_', " "), r.um()));
        }
    }
    let mut out = BTreeMap::new();
    for t in TYPES.iter().take(20) {
        out.insert(*t, raster.rects(&grids[t]));
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

pub fn render(cell: &CellLayout) -> Result<String, String> {
    let painted = paint(cell)?;
    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for t in TYPES.iter().take(20) {
        let rects = &painted[t];
        if rects.is_empty() {
            continue;
        }
        text += &format!("<< {t} >>\n");
        for r in rects {
            text += &format!("rect {} {} {} {}\n", r.x0 / UNIT, r.y0 / UNIT, r.x1 / UNIT, r.y1 / UNIT);
        }
    }
    text += "<< labels >>\n";
    for label in &cell.labels {
        let r = label.rect;
        let index = cell.pins.iter().position(|p| p.name == label.text).map(|i| i + 1).unwrap_or(0);
        let pin = cell.pins.iter().find(|p| p.name == label.text);
        text += &format!(
            "flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\n",
            label.layer.magic(),
            r.x0 / UNIT,
            r.y0 / UNIT,
            r.x1 / UNIT,
            r.y1 / UNIT,
            label.text
        );
        if let Some(pin) = pin {
            let kind = match pin.role {
                PinUse::Input => "signal input",
                PinUse::Output => "signal output",
                PinUse::Power => "power bidirectional",
                PinUse::Ground => "ground bidirectional",
            };
            text += &format!("port {index} nsew {kind}\n");
        }
    }
    text += "<< properties >>\n";
    text += &format!("string FIXED_BBOX 0 0 {} {}\n", cell.width / UNIT, cell.height / UNIT);
    text += "string LEFclass CORE\n";
    text += &format!("string LEFsite {}\n", crate::template::SITE_NAME);
    text += "string LEFsymmetry X Y\n";
    text += "<< end >>\n";
    Ok(text)
}

/// Reads the rectangles of a .mag file, by type, in nm.
pub fn parse(text: &str) -> Result<BTreeMap<String, Vec<Rect>>, String> {
    let mut out: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut current: Option<String> = None;
    let mut lines = text.lines();
    if lines.next() != Some("magic") {
        return Err("not a Magic file".into());
    }
    for line in lines {
        if let Some(rest) = line.strip_prefix("<< ") {
            let name = rest.trim_end_matches(" >>").to_string();
            current = if ["labels", "properties", "end"].contains(&name.as_str()) { None } else { Some(name) };
            continue;
        }
        if let (Some(t), Some(rest)) = (&current, line.strip_prefix("rect ")) {
            let v: Vec<i64> = rest.split_whitespace().map(|w| w.parse::<i64>().map_err(|_| format!("bad rect line '{line}'"))).collect::<Result<_, _>>()?;
            if v.len() != 4 {
                return Err(format!("bad rect line '{line}'"));
            }
            out.entry(t.clone()).or_default().push(Rect::new(v[0] * UNIT, v[1] * UNIT, v[2] * UNIT, v[3] * UNIT));
        }
    }
    Ok(out)
}

/// The GDS layers that each Magic type stands for at its own area.
pub fn layers_of(magic_type: &str) -> &'static [Layer] {
    match magic_type {
        "nwell" => &[Layer::Nwell],
        "nmos" | "pmos" => &[Layer::Diff, Layer::Poly],
        "ndiff" | "pdiff" => &[Layer::Diff],
        "ndiffc" | "pdiffc" => &[Layer::Diff, Layer::Licon, Layer::Li],
        "nsubdiff" | "psubdiff" => &[Layer::Tap],
        "nsubdiffcont" | "psubdiffcont" => &[Layer::Tap, Layer::Licon, Layer::Li],
        "poly" => &[Layer::Poly],
        "polycont" => &[Layer::Poly, Layer::Licon, Layer::Li],
        "locali" => &[Layer::Li],
        "viali" => &[Layer::Li, Layer::Mcon, Layer::Met1],
        "metal1" => &[Layer::Met1],
        "via1" => &[Layer::Met1, Layer::Met2],
        "metal2" => &[Layer::Met2],
        "via2" => &[Layer::Met2, Layer::Met3],
        "metal3" => &[Layer::Met3],
        _ => &[],
    }
}
