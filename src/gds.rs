// ============================================================================
// gds.rs  GDS view through gds21
// ============================================================================

use crate::geom::{CellLayout, Layer, Rect};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// The GDS library of one cell.  Dates are fixed so that a rebuild gives the same bytes.
pub fn library(cell: &CellLayout) -> GdsLibrary {
    let date = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    let dates = GdsDateTimes { modified: date, accessed: date };
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates.clone();
    for layer in Layer::ALL {
        for shape in cell.layer_shapes(layer) {
            top.elems.push(boundary(layer.gds(), &shape.rect));
        }
    }
    for label in &cell.labels {
        let (l, t) = label.layer.gds_label();
        let r = label.rect;
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: l,
            texttype: t,
            xy: GdsPoint::new(((r.x0 + r.x1) / 2) as i32, ((r.y0 + r.y1) / 2) as i32),
            ..Default::default()
        }));
        top.elems.push(boundary(label.layer.gds_pin(), &r));
    }
    let mut lib = GdsLibrary::new("lutile");
    lib.dates = dates;
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(top);
    lib
}

pub fn write(cell: &CellLayout, path: &Path) -> Result<(), String> {
    library(cell).save(path).map_err(|e| format!("gds21 failed: {e:?}"))
}

/// Reads the shapes of one GDS layer back, for the tests and the fallback check.
pub fn read_rects(path: &Path, layer: Layer) -> Result<Vec<Rect>, String> {
    let lib = GdsLibrary::load(path).map_err(|e| format!("cannot read {}: {e:?}", path.display()))?;
    let (l, d) = layer.gds();
    let mut rects = Vec::new();
    for s in &lib.structs {
        for e in &s.elems {
            if let GdsElement::GdsBoundary(b) = e {
                if b.layer == l && b.datatype == d {
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    if b.xy.len() != 5 {
                        return Err(format!("{}: a boundary on {l}/{d} is not a rectangle", path.display()));
                    }
                    rects.push(Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()));
                }
            }
        }
    }
    Ok(rects)
}
