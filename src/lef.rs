// ============================================================================
// lef.rs  LEF abstracts through lef21
// ============================================================================

use crate::geom::{CellLayout, Layer, PinUse, Raster, Rect};
use crate::source::CellKind;
use crate::template::{ROW_H, SITE_NAME, SITE_W, WELL_OVER, NWELL_Y0};
use lef21::*;

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// Merged rectangles of one layer, for the shapes that pass the filter.
fn merged(cell: &CellLayout, which: Layer, keep: impl Fn(Option<&str>) -> bool) -> Vec<Rect> {
    let rects: Vec<Rect> = cell.layer_shapes(which).filter(|s| keep(s.net.as_deref())).map(|s| s.rect).collect();
    if rects.is_empty() {
        return rects;
    }
    let raster = Raster::new(rects.iter());
    raster.rects(&raster.cover(rects.iter()))
}

fn site() -> LefSite {
    LefSite {
        name: SITE_NAME.to_string(),
        class: LefSiteClass::Core,
        size: (dec(SITE_W), dec(ROW_H)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    }
}

pub fn site_library() -> LefLibrary {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.sites.push(site());
    lib
}

pub fn cell_library(cell: &CellLayout, kind: CellKind) -> LefLibrary {
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Core { tp: if kind == CellKind::Tap { Some(LefCoreClassType::WellTap) } else { None } });
    m.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: Default::default() });
    m.origin = Some(LefPoint::new(dec(0), dec(0)));
    m.size = Some((dec(cell.width), dec(cell.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(SITE_NAME.to_string());

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    for pin in &cell.pins {
        let mut layers = Vec::new();
        match pin.name.as_str() {
            "VPB" => {
                let nwell = Rect::new(-WELL_OVER, NWELL_Y0, cell.width + WELL_OVER, cell.height + WELL_OVER);
                layers.push(layer("nwell", &[nwell]));
            }
            "VNB" => {
                let mark = cell.labels.iter().find(|l| l.text == "VNB").map(|l| l.rect).unwrap();
                layers.push(layer("pwell", &[mark]));
            }
            name => {
                for (which, lef_name) in [(Layer::Li, "li1"), (Layer::Met1, "met1"), (Layer::Met2, "met2"), (Layer::Met3, "met3")] {
                    let rects = merged(cell, which, |n| n == Some(name));
                    if !rects.is_empty() {
                        layers.push(layer(lef_name, &rects));
                    }
                }
            }
        }
        let (direction, use_) = match pin.role {
            PinUse::Input => (LefPinDirection::Input, if pin.clock { LefPinUse::Clock } else { LefPinUse::Signal }),
            PinUse::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            PinUse::Power => (LefPinDirection::Inout, LefPinUse::Power),
            PinUse::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        let shape = if pin.name == "VPWR" || pin.name == "VGND" { Some(LefPinShape::Abutment) } else { None };
        m.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ..Default::default()
        });
    }

    // everything on li1 and met1 that no pin holds
    for (which, lef_name) in [(Layer::Li, "li1"), (Layer::Met1, "met1"), (Layer::Met2, "met2"), (Layer::Met3, "met3")] {
        let rects = merged(cell, which, |n| !n.map(|n| names.contains(&n)).unwrap_or(false));
        if !rects.is_empty() {
            m.obs.push(layer(lef_name, &rects));
        }
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    lib
}

pub fn render_cell(cell: &CellLayout, kind: CellKind) -> Result<String, String> {
    cell_library(cell, kind).to_string().map(|t| mend(&t)).map_err(|e| format!("lef21 failed: {e:?}"))
}

pub fn render_site() -> Result<String, String> {
    site_library().to_string().map(|t| mend(&t)).map_err(|e| format!("lef21 failed: {e:?}"))
}

/// lef21 0.2 ends the MACRO and SITE headers and their END lines with a semicolon, and
/// writes "CLASS CORE;" without a space.  LEF readers refuse both, so they are mended here.
pub fn mend(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let trimmed = line.trim_end();
        let top = !line.starts_with(' ');
        let fixed = if top && (trimmed.starts_with("MACRO ") || trimmed.starts_with("SITE ") || trimmed.starts_with("END ")) {
            trimmed.trim_end_matches(';').trim_end().to_string()
        } else if trimmed.ends_with(';') && !trimmed.ends_with(" ;") {
            format!("{} ;", trimmed.trim_end_matches(';'))
        } else {
            trimmed.to_string()
        };
        out += &fixed;
        out.push('\n');
    }
    out
}
