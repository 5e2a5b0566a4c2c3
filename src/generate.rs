// ============================================================================
// generate.rs  Cell source and row template to drawn shapes
// ============================================================================

use crate::geom::{nm, CellLayout, Label, LabelLayer, Layer, Pin, PinUse, Rect, Shape};
use crate::source::{strip_items, CellKind, CellSource, Item, StripType, Wire};
use crate::template::*;

struct Builder {
    shapes: Vec<Shape>,
}

impl Builder {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|s| s.to_string()) });
    }
}

fn point(at: &[f64; 2]) -> Result<(i64, i64), String> {
    Ok((nm(at[0])?, nm(at[1])?))
}

pub fn generate(source: &CellSource) -> Result<CellLayout, String> {
    let width = source.cell.sites as i64 * SITE_W;
    let mut b = Builder { shapes: Vec::new() };

    // ------------------------------------------------------------------
    // Template
    // ------------------------------------------------------------------

    b.add(Layer::Boundary, Rect::new(0, 0, width, ROW_H), None);
    b.add(Layer::AreaidSc, Rect::new(0, 0, width, ROW_H), None);
    b.add(Layer::Nwell, Rect::new(-WELL_OVER, NWELL_Y0, width + WELL_OVER, ROW_H + WELL_OVER), None);
    // The tap cell keeps strips of the logic cells' implants at its top and bottom edges, and
    // leaves 0.38 um to them at its sides, so that no implant meets another at a corner.
    if source.cell.kind == CellKind::Tap {
        b.add(Layer::Nsdm, Rect::new(0, -WELL_OVER, width, TAP_PSDM.0), None);
        b.add(Layer::Psdm, Rect::new(0, TAP_PSDM.0, width, TAP_PSDM.1), None);
        b.add(Layer::Nsdm, Rect::new(0, TAP_NSDM.0, width, TAP_NSDM.1), None);
        b.add(Layer::Psdm, Rect::new(0, TAP_NSDM.1, width, ROW_H + WELL_OVER), None);
    } else {
        b.add(Layer::Nsdm, Rect::new(0, -WELL_OVER, width, NSDM_Y1), None);
        b.add(Layer::Psdm, Rect::new(0, PSDM_Y0, width, ROW_H + WELL_OVER), None);
    }
    if !source.layout.pc.is_empty() {
        b.add(Layer::Npc, Rect::new(0, NPC_Y0, width, NPC_Y1), None);
    }

    // rails
    for (net, y) in [("VGND", 0), ("VPWR", ROW_H)] {
        b.add(Layer::Met1, Rect::new(0, y - RAIL_HALF, width, y + RAIL_HALF), Some(net));
        b.add(Layer::Li, Rect::new(0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF), Some(net));
        let mut x = RAIL_MCON_X0;
        while x < width {
            b.add(Layer::Mcon, Rect::centred(x, y, CUT / 2, CUT / 2), Some(net));
            x += SITE_W;
        }
    }

    // ------------------------------------------------------------------
    // Diffusion strips
    // ------------------------------------------------------------------

    for strip in &source.layout.strips {
        let items = strip_items(&strip.items, source)?;
        let span = |w: i64| -> (i64, i64) {
            match strip.kind {
                StripType::N => (NDIFF_Y0, NDIFF_Y0 + w),
                StripType::P => (PDIFF_Y1 - w, PDIFF_Y1),
            }
        };
        let gate = |item: &Item| -> Option<(i64, i64, i64, String)> {
            if let Item::Gate { device, x } = item {
                let d = source.device(device).unwrap();
                Some((nm(*x).ok()?, nm(d.w).ok()?, nm(d.l).ok()?, d.g.clone()))
            } else {
                None
            }
        };
        for (k, item) in items.iter().enumerate() {
            match item {
                Item::Gate { x, .. } => {
                    let (xg, w, l, net) = gate(item).ok_or(format!("gate at {x} um is off the grid"))?;
                    let (y0, y1) = span(w);
                    b.add(Layer::Diff, Rect::new(xg - l / 2, y0, xg + l / 2, y1), None);
                    b.add(Layer::Poly, Rect::new(xg - l / 2, y0 - ENDCAP, xg + l / 2, y1 + ENDCAP), Some(&net));
                }
                Item::Contact { net, x, y } => {
                    let xc = nm(*x)?;
                    let before = if k > 0 { gate(&items[k - 1]) } else { None };
                    let after = items.get(k + 1).and_then(|i| gate(i));
                    let w = before.iter().chain(after.iter()).map(|g| g.1).max().ok_or("a contact with no gate beside it")?;
                    let (y0, y1) = span(w);
                    let left = before.map(|g| g.0 + g.2 / 2).unwrap_or(xc - CUT / 2 - DIFF_PAST_CUT);
                    let right = after.map(|g| g.0 - g.2 / 2).unwrap_or(xc + CUT / 2 + DIFF_PAST_CUT);
                    b.add(Layer::Diff, Rect::new(left, y0, right, y1), None);
                    if let Some(net) = net {
                        let yc = match y {
                            Some(y) => nm(*y)?,
                            None => (y0 + y1) / 2 / 5 * 5,
                        };
                        let cut = Rect::centred(xc, yc, CUT / 2, CUT / 2);
                        if cut.y0 < y0 + DIFF_PAST_CUT || cut.y1 > y1 - DIFF_PAST_CUT {
                            return Err(format!("contact of '{net}' at x = {x} um is not inside its diffusion"));
                        }
                        b.add(Layer::Licon, cut, Some(net));
                        b.add(Layer::Li, Rect::centred(xc, yc, LI_W / 2, CUT / 2 + LI_PAST_CUT), Some(net));
                    }
                }
            }
        }
    }

    // ------------------------------------------------------------------
    // Taps
    // ------------------------------------------------------------------

    for tap in &source.layout.taps {
        let (x, y) = point(&tap.at)?;
        b.add(Layer::Tap, Rect::centred(x, y, 95, 205), None);
        b.add(Layer::Licon, Rect::centred(x, y, CUT / 2, CUT / 2), Some(&tap.net));
        b.add(Layer::Li, Rect::centred(x, y, LI_W / 2, CUT / 2 + LI_PAST_CUT), Some(&tap.net));
        let _ = tap.kind;
    }

    // ------------------------------------------------------------------
    // Poly contacts, mcons and wires
    // ------------------------------------------------------------------

    for pc in &source.layout.pc {
        let (x, y) = point(&pc.at)?;
        let across = pc.orient.as_deref() == Some("h");
        let (pw, ph) = if across { (CUT / 2 + 80, CUT / 2 + PC_POLY_PAST) } else { (CUT / 2 + PC_POLY_PAST, CUT / 2 + 80) };
        let (lw, lh) = if across { (CUT / 2 + LI_PAST_CUT, CUT / 2) } else { (CUT / 2, CUT / 2 + LI_PAST_CUT) };
        b.add(Layer::Licon, Rect::centred(x, y, CUT / 2, CUT / 2), Some(&pc.net));
        b.add(Layer::Poly, Rect::centred(x, y, pw, ph), Some(&pc.net));
        b.add(Layer::Li, Rect::centred(x, y, lw, lh), Some(&pc.net));
        // a poly contact off the band between the diffusions takes nitride poly cut of its own
        if y - CUT / 2 - NPC_PAST_CUT < NPC_Y0 || y + CUT / 2 + NPC_PAST_CUT > NPC_Y1 {
            let half = CUT / 2 + NPC_PAST_CUT;
            b.add(Layer::Npc, Rect::new(x - half, (y - half).min(NPC_Y0), x + half, (y + half).max(NPC_Y1)), None);
        }
    }
    for m in &source.layout.mcon {
        let (x, y) = point(&m.at)?;
        let upright = m.orient.as_deref() == Some("v");
        let (mw, mh) = if upright { (CUT / 2 + 30, CUT / 2 + M1_PAST_CUT) } else { (CUT / 2 + M1_PAST_CUT, CUT / 2 + 30) };
        b.add(Layer::Mcon, Rect::centred(x, y, CUT / 2, CUT / 2), Some(&m.net));
        b.add(Layer::Li, Rect::centred(x, y, CUT / 2, CUT / 2), Some(&m.net));
        b.add(Layer::Met1, Rect::centred(x, y, mw, mh), Some(&m.net));
    }
    // half sizes of a via's metal pad, longer along its orientation
    let pad = |orient: &Option<String>, cut: i64, past: (i64, i64)| {
        let (along, across) = (cut / 2 + past.0, cut / 2 + past.1);
        if orient.as_deref() == Some("v") { (across, along) } else { (along, across) }
    };
    for v in &source.layout.via {
        let (x, y) = point(&v.at)?;
        let (pw, ph) = pad(&v.orient, VIA_CUT, VIA_PAST);
        b.add(Layer::Via, Rect::centred(x, y, VIA_CUT / 2, VIA_CUT / 2), Some(&v.net));
        b.add(Layer::Met1, Rect::centred(x, y, pw, ph), Some(&v.net));
        b.add(Layer::Met2, Rect::centred(x, y, pw, ph), Some(&v.net));
    }
    for v in &source.layout.via2 {
        let (x, y) = point(&v.at)?;
        let (pw, ph) = pad(&v.orient, VIA2_CUT, VIA2_M2_PAST);
        b.add(Layer::Via2, Rect::centred(x, y, VIA2_CUT / 2, VIA2_CUT / 2), Some(&v.net));
        b.add(Layer::Met2, Rect::centred(x, y, pw, ph), Some(&v.net));
        b.add(Layer::Met3, Rect::centred(x, y, VIA2_CUT / 2 + VIA2_M3_PAST, VIA2_CUT / 2 + VIA2_M3_PAST), Some(&v.net));
    }
    for (layer, wires, default) in [
        (Layer::Li, &source.layout.li, LI_W),
        (Layer::Met1, &source.layout.m1, M1_W),
        (Layer::Met2, &source.layout.m2, M2_W),
        (Layer::Met3, &source.layout.m3, M3_W),
        (Layer::Poly, &source.layout.poly, POLY_W),
    ] {
        for wire in wires {
            draw_wire(&mut b, layer, wire, default)?;
        }
    }

    for patch in &source.layout.rects {
        let layer = match patch.layer.as_str() {
            "li" => Layer::Li,
            "m1" => Layer::Met1,
            "m2" => Layer::Met2,
            "m3" => Layer::Met3,
            _ => Layer::Poly,
        };
        let [x0, y0, x1, y1] = patch.rect;
        b.add(layer, Rect::new(nm(x0)?, nm(y0)?, nm(x1)?, nm(y1)?), Some(&patch.net));
    }

    // ------------------------------------------------------------------
    // Labels and pins
    // ------------------------------------------------------------------

    let mut labels = Vec::new();
    let mut pins = Vec::new();
    let mark = Rect::centred(RAIL_MCON_X0, 0, CUT / 2, CUT / 2);
    labels.push(Label { layer: LabelLayer::Met1, text: "VGND".into(), rect: mark });
    let top = Rect::centred(RAIL_MCON_X0, ROW_H, CUT / 2, CUT / 2);
    labels.push(Label { layer: LabelLayer::Met1, text: "VPWR".into(), rect: top });
    pins.push(Pin { name: "VPWR".into(), role: PinUse::Power, clock: false });
    pins.push(Pin { name: "VGND".into(), role: PinUse::Ground, clock: false });
    if source.cell.kind != CellKind::Tap {
        labels.push(Label { layer: LabelLayer::Nwell, text: "VPB".into(), rect: top });
        labels.push(Label { layer: LabelLayer::Pwell, text: "VNB".into(), rect: mark });
        pins.push(Pin { name: "VPB".into(), role: PinUse::Power, clock: false });
        pins.push(Pin { name: "VNB".into(), role: PinUse::Ground, clock: false });
    }
    for pin in &source.layout.pins {
        let (x, y) = point(&pin.at)?;
        let on_li = b
            .shapes
            .iter()
            .any(|s| s.layer == Layer::Li && s.net.as_deref() == Some(pin.net.as_str()) && s.rect.encloses(&Rect::centred(x, y, CUT / 2, CUT / 2)));
        if !on_li {
            return Err(format!("pin '{}' at ({}, {}) um is not on li1 of its net", pin.net, pin.at[0], pin.at[1]));
        }
        labels.push(Label { layer: LabelLayer::Li, text: pin.net.clone(), rect: Rect::centred(x, y, CUT / 2, CUT / 2) });
        if !pins.iter().any(|p| p.name == pin.net) {
            let role = if source.cell.outputs.contains(&pin.net) { PinUse::Output } else { PinUse::Input };
            pins.push(Pin { name: pin.net.clone(), role, clock: source.cell.clock.as_deref() == Some(pin.net.as_str()) });
        }
    }

    // order pins as the ports of the source
    let order = source.ports();
    pins.sort_by_key(|p| order.iter().position(|o| o == &p.name).unwrap_or(usize::MAX));

    // nothing may stray off the 5 nm grid
    for s in &b.shapes {
        let r = s.rect;
        if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % 5 != 0) {
            return Err(format!("a {:?} shape at {:?} um is off the 5 nm grid", s.layer, r.um()));
        }
    }

    Ok(CellLayout { name: source.cell.name.clone(), width, height: ROW_H, shapes: b.shapes, labels, pins })
}

fn draw_wire(b: &mut Builder, layer: Layer, wire: &Wire, default: i64) -> Result<(), String> {
    let width = match wire.width {
        Some(w) => nm(w)?,
        None => default,
    };
    if width % 10 != 0 {
        return Err(format!("wire width {} um of '{}' is not a whole number of 10 nm", width as f64 / 1000.0, wire.net));
    }
    let half = width / 2;
    let points: Vec<(i64, i64)> = wire.path.iter().map(point).collect::<Result<_, _>>()?;
    if points.len() == 1 {
        let (x, y) = points[0];
        b.add(layer, Rect::centred(x, y, half, half), Some(&wire.net));
    }
    for pair in points.windows(2) {
        let (a, c) = (pair[0], pair[1]);
        if a.0 != c.0 && a.1 != c.1 {
            return Err(format!("wire of '{}' has a diagonal segment", wire.net));
        }
        b.add(layer, Rect::new(a.0.min(c.0) - half, a.1.min(c.1) - half, a.0.max(c.0) + half, a.1.max(c.1) + half), Some(&wire.net));
    }
    Ok(())
}
