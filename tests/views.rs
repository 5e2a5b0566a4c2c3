// ============================================================================
// views.rs  Written views of every cell checked against its source
// ============================================================================

use lutile::geom::{Layer, Raster, Rect};
use lutile::source::{strip_items, CellSource, Item};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const SITE_W: i64 = 460;
const ROW_H: i64 = 2380;
const TRACKS: [i64; 5] = [510, 850, 1190, 1530, 1870];

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sources() -> Vec<(PathBuf, CellSource)> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().map(|x| x == "toml").unwrap_or(false))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "cells/ holds no source");
    files
        .into_iter()
        .map(|f| {
            let source = CellSource::read(&f).unwrap_or_else(|e| panic!("{e}"));
            (f, source)
        })
        .collect()
}

/// Writes the views of every cell into a folder of this test's own.
fn written(test: &str) -> PathBuf {
    let out = std::env::temp_dir().join(format!("lutile-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let output = Command::new(env!("CARGO_BIN_EXE_lutile"))
        .args(["cell", "all", "-o"])
        .arg(&out)
        .arg("--cells")
        .arg(root().join("cells"))
        .output()
        .unwrap();
    assert!(output.status.success(), "lutile cell all failed:\n{}", String::from_utf8_lossy(&output.stderr));
    out
}

/// Removes the folder of a test that passed; a failed test leaves it to look at.
fn clean(out: &Path) {
    let _ = std::fs::remove_dir_all(out);
}

fn read(out: &Path, name: &str, ext: &str) -> String {
    std::fs::read_to_string(out.join(format!("{name}.{ext}"))).unwrap()
}

fn nm(word: &str) -> i64 {
    let value: f64 = word.parse().unwrap_or_else(|_| panic!("'{word}' is not a number"));
    (value * 1000.0).round() as i64
}

// ----------------------------------------------------------------------------
// LEF reading
// ----------------------------------------------------------------------------

struct Abstract {
    size: Option<(i64, i64)>,
    /// Pin name to its (layer, rectangle) pairs.
    pins: BTreeMap<String, Vec<(String, Rect)>>,
}

fn parse_lef(text: &str) -> Abstract {
    let mut found = Abstract { size: None, pins: BTreeMap::new() };
    let mut pin: Option<String> = None;
    let mut layer = String::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["SIZE", w, "BY", h, ..] => found.size = Some((nm(w), nm(h))),
            ["PIN", name] => {
                pin = Some(name.to_string());
                found.pins.entry(name.to_string()).or_default();
            }
            ["END", name] if pin.as_deref() == Some(*name) => pin = None,
            ["OBS"] => pin = None,
            ["LAYER", name, ..] => layer = name.to_string(),
            ["RECT", x0, y0, x1, y1, ..] => {
                if let Some(name) = &pin {
                    let rect = Rect::new(nm(x0), nm(y0), nm(x1), nm(y1));
                    found.pins.get_mut(name).unwrap().push((layer.clone(), rect));
                }
            }
            _ => {}
        }
    }
    found
}

// ----------------------------------------------------------------------------
// LEF size and pin access
// ----------------------------------------------------------------------------

#[test]
fn lef_size_is_the_boundary_in_whole_sites() {
    let out = written("lef_size");
    for (file, source) in sources() {
        let name = &source.cell.name;
        let lef = parse_lef(&read(&out, name, "lef"));
        let (width, height) = lef.size.unwrap_or_else(|| panic!("{name}.lef has no SIZE"));

        let layout = lutile::generate::generate(&source).unwrap();
        assert_eq!(Rect::new(0, 0, width, height), layout.boundary(), "{name}: SIZE against the generated layout");
        let drawn = lutile::gds::read_rects(&out.join(format!("{name}.gds")), Layer::Boundary).unwrap();
        assert_eq!(drawn, vec![Rect::new(0, 0, width, height)], "{name}: SIZE against the GDS boundary");

        assert_eq!(height, ROW_H, "{name}: height");
        assert_eq!(width % SITE_W, 0, "{name}: width {width} nm is not whole sites");
        assert_eq!(width / SITE_W, source.cell.sites as i64, "{name}: sites against {}", file.display());
    }
    clean(&out);
}

#[test]
fn signal_pins_reach_two_access_points() {
    let out = written("pin_access");
    for (_, source) in sources() {
        let name = &source.cell.name;
        let lef = parse_lef(&read(&out, name, "lef"));
        let width = lef.size.unwrap().0;
        let points: Vec<(i64, i64)> = (0..)
            .map(|i| 230 + SITE_W * i)
            .take_while(|&x| x < width)
            .flat_map(|x| TRACKS.map(|y| (x, y)))
            .collect();

        for signal in source.cell.inputs.iter().chain(&source.cell.outputs) {
            let shapes = lef.pins.get(signal).unwrap_or_else(|| panic!("{name}.lef has no pin {signal}"));
            let reached = points
                .iter()
                .filter(|&&(x, y)| shapes.iter().any(|(layer, r)| (layer == "li1" || layer == "met1") && r.contains(x, y)))
                .count();
            assert!(reached >= 2, "{name}: pin {signal} reaches {reached} access points");
        }
    }
    clean(&out);
}

// ----------------------------------------------------------------------------
// CDL against the circuit
// ----------------------------------------------------------------------------

#[derive(Debug, PartialEq)]
struct Card {
    terminals: [String; 4],
    model: String,
    w: String,
    l: String,
}

/// Lengths in um, written with three decimals so that 0.5 and 0.500 compare equal.
fn length(value: f64) -> String {
    format!("{value:.3}")
}

#[test]
fn cdl_holds_exactly_the_devices() {
    let out = written("cdl");
    for (_, source) in sources() {
        let name = &source.cell.name;

        // expected
        let mut wanted = BTreeMap::new();
        for d in &source.circuit.devices {
            let card = Card {
                terminals: [d.d.clone(), d.g.clone(), d.s.clone(), d.b.clone()],
                model: format!("sky130_fd_pr__{}", d.model),
                w: length(d.w),
                l: length(d.l),
            };
            wanted.insert(format!("X{}", d.name), card);
        }

        // written
        let mut found = BTreeMap::new();
        for line in read(&out, name, "cdl").lines() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('*') || line.starts_with('.') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 8, "{name}.cdl: card '{line}'");
            let parameter = |word: &str, key: &str| {
                let value = word.strip_prefix(key).unwrap_or_else(|| panic!("{name}.cdl: '{word}' is not {key}"));
                length(value.parse().unwrap())
            };
            let card = Card {
                terminals: [1, 2, 3, 4].map(|i| words[i].to_string()),
                model: words[5].to_string(),
                w: parameter(words[6], "w="),
                l: parameter(words[7], "l="),
            };
            assert!(found.insert(words[0].to_string(), card).is_none(), "{name}.cdl: {} appears twice", words[0]);
        }
        assert_eq!(found, wanted, "{name}.cdl against the source");
    }
    clean(&out);
}

// ----------------------------------------------------------------------------
// Magic against GDS
// ----------------------------------------------------------------------------

/// Differences in covered area and piece count, layer by layer, between a .mag text and a GDS file.
fn mismatches(mag: &str, gds: &Path) -> Vec<String> {
    let types = lutile::mag::parse(mag).unwrap();
    let mut found = Vec::new();
    for magic_type in types.keys() {
        if lutile::mag::layers_of(magic_type).is_empty() {
            found.push(format!("type {magic_type} stands for no layer"));
        }
    }
    for layer in Layer::ALL.into_iter().filter(|l| l.painted()) {
        let painted: Vec<Rect> = types
            .iter()
            .filter(|(t, _)| lutile::mag::layers_of(t).contains(&layer))
            .flat_map(|(_, rects)| rects.iter().copied())
            .collect();
        let streamed = lutile::gds::read_rects(gds, layer).unwrap();
        let raster = Raster::new(painted.iter().chain(streamed.iter()));
        let from_mag = raster.cover(painted.iter());
        let from_gds = raster.cover(streamed.iter());
        let (area_mag, area_gds) = (raster.area(&from_mag), raster.area(&from_gds));
        let (pieces_mag, pieces_gds) = (raster.pieces(&from_mag), raster.pieces(&from_gds));
        if area_mag != area_gds {
            found.push(format!("{layer:?}: area {area_mag} in .mag, {area_gds} in GDS"));
        }
        if pieces_mag != pieces_gds {
            found.push(format!("{layer:?}: {pieces_mag} pieces in .mag, {pieces_gds} in GDS"));
        }
    }
    found
}

#[test]
fn mag_and_gds_hold_the_same_shapes() {
    let out = written("mag_gds");
    for (_, source) in sources() {
        let name = &source.cell.name;
        let found = mismatches(&read(&out, name, "mag"), &out.join(format!("{name}.gds")));
        assert!(found.is_empty(), "{name}:\n{}", found.join("\n"));
    }
    clean(&out);
}

#[test]
fn mag_and_gds_differ_when_a_shape_is_dropped() {
    let out = written("mag_gds_dropped");
    let mag = read(&out, "lu_inv_1", "mag");
    let gds = out.join("lu_inv_1.gds");
    assert!(mismatches(&mag, &gds).is_empty(), "lu_inv_1 differs before any shape is dropped");

    // drop the first poly rectangle
    let lines: Vec<&str> = mag.lines().collect();
    let section = lines.iter().position(|l| *l == "<< poly >>").expect("lu_inv_1.mag has no poly");
    let dropped: Vec<&str> = lines.iter().enumerate().filter(|&(i, _)| i != section + 1).map(|(_, l)| *l).collect();
    assert!(lines[section + 1].starts_with("rect "));
    let found = mismatches(&dropped.join("\n"), &gds);
    assert!(found.iter().any(|m| m.starts_with("Poly:")), "no poly mismatch found: {found:?}");
    clean(&out);
}

// ----------------------------------------------------------------------------
// Mirror of lu_dcvsmux2_1
// ----------------------------------------------------------------------------

fn partner(source: &CellSource, name: &str) -> String {
    source.swapped(name)
}

#[test]
fn mux_labels_mirror() {
    let out = written("mux_labels");
    let source = CellSource::read(&root().join("cells/lu_dcvsmux2_1.toml")).unwrap();
    let width = source.cell.sites as i64 * SITE_W;
    let signals: Vec<&String> = source.cell.inputs.iter().chain(&source.cell.outputs).collect();

    // labels as (net, doubled centre x, doubled centre y) in nm
    let mut labels = Vec::new();
    for line in read(&out, "lu_dcvsmux2_1", "mag").lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"flabel") {
            continue;
        }
        let net = words.last().unwrap().to_string();
        if !signals.contains(&&net) {
            continue;
        }
        let unit = |i: usize| words[i].parse::<i64>().unwrap() * 5;
        labels.push((net, unit(3) + unit(5), unit(4) + unit(6)));
    }
    assert!(!labels.is_empty(), "lu_dcvsmux2_1.mag has no signal label");

    for (net, x2, y2) in &labels {
        let mirrored = (partner(&source, net), 2 * width - x2, *y2);
        assert!(
            labels.contains(&mirrored),
            "label {net} at x = {} nm has no {} at x = {} nm",
            x2 / 2,
            mirrored.0,
            mirrored.1 / 2
        );
    }
    clean(&out);
}

#[test]
fn mux_devices_mirror() {
    let source = CellSource::read(&root().join("cells/lu_dcvsmux2_1.toml")).unwrap();
    let width = source.cell.sites as i64 * SITE_W;

    // gate centres in nm
    let mut gates = BTreeMap::new();
    for strip in &source.layout.strips {
        for item in strip_items(&strip.items, &source).unwrap() {
            if let Item::Gate { device, x } = item {
                gates.insert(device, (x * 1000.0).round() as i64);
            }
        }
    }

    let left: Vec<(&String, &i64)> = gates.iter().filter(|(_, &x)| 2 * x < width).collect();
    assert!(!left.is_empty(), "no device in the left half");
    for (name, &x) in left {
        let device = source.device(name).unwrap();
        let other = partner(&source, name);
        let mate = source.device(&other).unwrap_or_else(|| panic!("{name} has no partner {other}"));
        assert_eq!(gates.get(&other), Some(&(width - x)), "{other} is not at the mirror of {name}");
        assert_eq!((mate.w, mate.l), (device.w, device.l), "W and L of {name} and {other}");
        assert_eq!(mate.model, device.model, "model of {name} and {other}");
        let swapped: Vec<String> = [&device.d, &device.g, &device.s, &device.b].iter().map(|n| partner(&source, n)).collect();
        assert_eq!(vec![&mate.d, &mate.g, &mate.s, &mate.b], swapped.iter().collect::<Vec<_>>(), "terminals of {other}");
    }
}
