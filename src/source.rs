// ============================================================================
// source.rs  Cell source files: reading and checking
// ============================================================================

use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

pub const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
pub const KIT: &str = "sky130";
pub const STATES: [&str; 2] = ["IQ", "IQN"];
/// The Verilog model of a register keeps the clock's last level under this name.
pub const CLOCK_WAS: &str = "CLOCK_WAS";
/// Names of the register model's record of each rail rising in the open phase.
pub const RISEN: [&str; 2] = ["RISEN", "RISEN_N"];

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug)]
pub struct SourceError {
    pub file: PathBuf,
    pub message: String,
}

impl fmt::Display for SourceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.file.display(), self.message)
    }
}

impl std::error::Error for SourceError {}

// ----------------------------------------------------------------------------
// File format
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSource {
    pub cell: CellHeader,
    #[serde(default)]
    pub circuit: Circuit,
    pub layout: Recipe,
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Circuit {
    #[serde(default)]
    pub nets: Vec<String>,
    #[serde(default)]
    pub devices: Vec<Device>,
    /// Dynamic nodes that must stay high in some phases, for the margins bench.
    #[serde(default)]
    pub held: Vec<Held>,
}

/// A dynamic node that must stay high in `phase` of every cycle in which `high_while` holds.
/// The expression names the cycle's input rails and the outputs' values in its high phase.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Held {
    pub net: String,
    pub high_while: String,
    pub phase: Phase,
}

/// Part of a cycle, which starts with the clock's rise: its high phase, the low phase that
/// follows it, or both.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Phase {
    High,
    Low,
    Cycle,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum CellKind {
    Static,
    Dcvs,
    Tap,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellHeader {
    pub name: String,
    pub kit: String,
    pub kind: CellKind,
    pub sites: u32,
    #[serde(default)]
    pub inputs: Vec<String>,
    #[serde(default)]
    pub outputs: Vec<String>,
    #[serde(default)]
    pub clock: Option<String>,
    #[serde(default)]
    pub function: BTreeMap<String, String>,
    #[serde(default)]
    pub register: Option<Register>,
    #[serde(default)]
    pub description: String,
    /// Drive strength: the characterisation's loads are the base grid's times this.
    #[serde(default = "unit_drive")]
    pub drive: u32,
}

fn unit_drive() -> u32 {
    1
}

/// A register's state IQ takes `next_state` at the edge of `clocked_on`.  IQN takes the
/// `complement` rail rather than !IQ, so that a cycle with neither rail high stores neither.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Register {
    pub clocked_on: String,
    pub next_state: String,
    pub complement: String,
    /// Inner nets that the first latch drives from next_state and from complement.  Setup and
    /// hold are judged on them.
    #[serde(default)]
    pub master: Option<[String; 2]>,
    /// Inner nets and the level (0 or 1) that the characterisation decks give them at the
    /// start of every transient, where the cell's own operating point leaves them floating.
    #[serde(default)]
    pub start: BTreeMap<String, u8>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rising,
    Falling,
}

impl Register {
    /// The rule that the register's rails must keep: each rises at most once in the phase
    /// before the capturing edge, and both are 0 in the other phase.
    pub fn input_rule(&self) -> Option<String> {
        let (clock, edge) = self.clock_edge()?;
        let (open, shut) = if edge == Edge::Falling { (1, 0) } else { (0, 1) };
        Some(format!(
            "each of {} and {} rises at most once while {clock} = {open}, and both are 0 while {clock} = {shut}",
            self.next_state, self.complement
        ))
    }

    /// The clock pin and its edge, when `clocked_on` is one name or its inverse.
    pub fn clock_edge(&self) -> Option<(String, Edge)> {
        let text = self.clocked_on.trim();
        let (name, edge) = match text.strip_prefix('!') {
            Some(rest) => (rest.trim(), Edge::Falling),
            None => (text, Edge::Rising),
        };
        let word = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        word.then(|| (name.to_string(), edge))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Model {
    #[serde(rename = "nfet_01v8")]
    Nfet,
    #[serde(rename = "pfet_01v8")]
    Pfet,
}

impl Model {
    pub fn spice_name(self) -> &'static str {
        match self {
            Model::Nfet => "sky130_fd_pr__nfet_01v8",
            Model::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w: f64,
    pub l: f64,
}

impl Device {
    pub fn kind(&self) -> Model {
        match self.model.as_str() {
            "nfet_01v8" => Model::Nfet,
            _ => Model::Pfet,
        }
    }
}

#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Recipe {
    #[serde(default)]
    pub strips: Vec<Strip>,
    #[serde(default)]
    pub taps: Vec<TapSpec>,
    #[serde(default)]
    pub pc: Vec<Point>,
    #[serde(default)]
    pub mcon: Vec<Point>,
    #[serde(default)]
    pub li: Vec<Wire>,
    #[serde(default)]
    pub m1: Vec<Wire>,
    /// via1 cuts, each with its met1 and met2 pads
    #[serde(default)]
    pub via: Vec<Point>,
    #[serde(default)]
    pub m2: Vec<Wire>,
    /// via2 cuts, each with its met2 and met3 pads
    #[serde(default)]
    pub via2: Vec<Point>,
    #[serde(default)]
    pub m3: Vec<Wire>,
    #[serde(default)]
    pub poly: Vec<Wire>,
    #[serde(default)]
    pub rects: Vec<Patch>,
    #[serde(default)]
    pub pins: Vec<Point>,
    /// Pairs of names exchanged by the mirror about the cell's vertical centre line.
    #[serde(default)]
    pub swap: Vec<[String; 2]>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum StripType {
    N,
    P,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Strip {
    #[serde(rename = "type")]
    pub kind: StripType,
    pub items: Vec<String>,
    #[serde(default)]
    pub mirror: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TapSpec {
    #[serde(rename = "type")]
    pub kind: StripType,
    pub net: String,
    pub at: [f64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub net: String,
    pub at: [f64; 2],
    #[serde(default)]
    pub orient: Option<String>,
    #[serde(default)]
    pub mirror: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    pub net: String,
    pub path: Vec<[f64; 2]>,
    #[serde(default)]
    pub width: Option<f64>,
    #[serde(default)]
    pub mirror: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Patch {
    pub layer: String,
    pub net: String,
    #[serde(rename = "box")]
    pub rect: [f64; 4],
    #[serde(default)]
    pub mirror: bool,
}

/// One parsed strip item: a contact (or a bare diffusion when the net is "-") or a gate.
#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Contact { net: Option<String>, x: f64, y: Option<f64> },
    Gate { device: String, x: f64 },
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

impl CellSource {
    pub fn read(path: &Path) -> Result<CellSource, SourceError> {
        let fail = |message: String| SourceError { file: path.to_path_buf(), message };
        let text = std::fs::read_to_string(path).map_err(|e| fail(format!("cannot read: {e}")))?;
        CellSource::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<CellSource, SourceError> {
        let fail = |message: String| SourceError { file: path.to_path_buf(), message };
        let mut source: CellSource = toml::from_str(text).map_err(|e| fail(format!("bad TOML: {e}")))?;
        source.expand_mirror().map_err(fail)?;
        source.check().map_err(fail)?;
        Ok(source)
    }

    // ------------------------------------------------------------------------
    // Mirror
    // ------------------------------------------------------------------------

    /// The name that the mirror gives to `name`.
    pub fn swapped(&self, name: &str) -> String {
        for [a, b] in &self.layout.swap {
            if name == a {
                return b.clone();
            }
            if name == b {
                return a.clone();
            }
        }
        name.to_string()
    }

    /// Adds the mirror image of every element marked `mirror = true`, about the cell's vertical
    /// centre line, with the names of `swap` exchanged.
    fn expand_mirror(&mut self) -> Result<(), String> {
        let width = self.width_um();
        let flip = |x: f64| ((width - x) * 1000.0).round() / 1000.0;
        let mut seen = BTreeSet::new();
        for [a, b] in &self.layout.swap {
            if a == b || !seen.insert(a.clone()) || !seen.insert(b.clone()) {
                return Err(format!("swap pair {a}:{b} repeats a name"));
            }
        }
        let mut strips = Vec::new();
        for strip in self.layout.strips.iter().filter(|s| s.mirror) {
            let mut items = Vec::new();
            for item in parse_items(&strip.items)?.into_iter().rev() {
                let Item::Contact { net, x, y } = item else { unreachable!("gates are told apart later") };
                let name = net.map(|n| self.swapped(&n)).unwrap_or_else(|| "-".into());
                let height = y.map(|y| format!(":{y}")).unwrap_or_default();
                items.push(format!("{name}@{}{height}", flip(x)));
            }
            strips.push(Strip { kind: strip.kind, items, mirror: false });
        }
        let point = |p: &Point, me: &Self| Point { net: me.swapped(&p.net), at: [flip(p.at[0]), p.at[1]], orient: p.orient.clone(), mirror: false };
        let wire = |w: &Wire, me: &Self| Wire {
            net: me.swapped(&w.net),
            path: w.path.iter().map(|p| [flip(p[0]), p[1]]).collect(),
            width: w.width,
            mirror: false,
        };
        let l = &self.layout;
        let pc: Vec<Point> = l.pc.iter().filter(|p| p.mirror).map(|p| point(p, self)).collect();
        let mcon: Vec<Point> = l.mcon.iter().filter(|p| p.mirror).map(|p| point(p, self)).collect();
        let pins: Vec<Point> = l.pins.iter().filter(|p| p.mirror).map(|p| point(p, self)).collect();
        let li: Vec<Wire> = l.li.iter().filter(|w| w.mirror).map(|w| wire(w, self)).collect();
        let m1: Vec<Wire> = l.m1.iter().filter(|w| w.mirror).map(|w| wire(w, self)).collect();
        let via: Vec<Point> = l.via.iter().filter(|p| p.mirror).map(|p| point(p, self)).collect();
        let m2: Vec<Wire> = l.m2.iter().filter(|w| w.mirror).map(|w| wire(w, self)).collect();
        let via2: Vec<Point> = l.via2.iter().filter(|p| p.mirror).map(|p| point(p, self)).collect();
        let m3: Vec<Wire> = l.m3.iter().filter(|w| w.mirror).map(|w| wire(w, self)).collect();
        let poly: Vec<Wire> = l.poly.iter().filter(|w| w.mirror).map(|w| wire(w, self)).collect();
        let rects: Vec<Patch> = l
            .rects
            .iter()
            .filter(|r| r.mirror)
            .map(|r| Patch {
                layer: r.layer.clone(),
                net: self.swapped(&r.net),
                rect: [flip(r.rect[2]), r.rect[1], flip(r.rect[0]), r.rect[3]],
                mirror: false,
            })
            .collect();
        let l = &mut self.layout;
        l.strips.extend(strips);
        l.pc.extend(pc);
        l.mcon.extend(mcon);
        l.pins.extend(pins);
        l.li.extend(li);
        l.m1.extend(m1);
        l.via.extend(via);
        l.m2.extend(m2);
        l.via2.extend(via2);
        l.m3.extend(m3);
        l.poly.extend(poly);
        l.rects.extend(rects);
        Ok(())
    }

    /// Port order of every view: inputs, outputs, then the supplies.  The tap cell has
    /// VPWR and VGND only, as the kit's tap cell has, because it ties the wells to them.
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = self.cell.inputs.clone();
        ports.extend(self.cell.outputs.iter().cloned());
        ports.extend(self.supplies().iter().map(|s| s.to_string()));
        ports
    }

    pub fn supplies(&self) -> &'static [&'static str] {
        if self.cell.kind == CellKind::Tap {
            &SUPPLIES[..2]
        } else {
            &SUPPLIES[..]
        }
    }

    pub fn all_nets(&self) -> BTreeSet<String> {
        let mut nets: BTreeSet<String> = self.ports().into_iter().collect();
        nets.extend(self.circuit.nets.iter().cloned());
        nets
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.circuit.devices.iter().find(|d| d.name == name)
    }

    pub fn width_um(&self) -> f64 {
        self.cell.sites as f64 * crate::template::SITE_W as f64 / 1000.0
    }

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    fn check(&self) -> Result<(), String> {
        let cell = &self.cell;
        if cell.kit != KIT {
            return Err(format!("unknown kit '{}': lutile draws for '{}' only", cell.kit, KIT));
        }
        if cell.name.is_empty() || !cell.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("bad cell name '{}'", cell.name));
        }
        if cell.sites == 0 {
            return Err("a cell is at least one site wide".into());
        }
        if cell.drive == 0 || (cell.drive != 1 && cell.kind != CellKind::Static) {
            return Err(format!("drive {} is given, where a static cell's drive is 1 or more and other cells take none", cell.drive));
        }

        // nets
        let nets = self.all_nets();
        let mut seen = BTreeSet::new();
        for net in self.ports().iter().chain(self.circuit.nets.iter()) {
            if !seen.insert(net.clone()) {
                return Err(format!("net '{net}' is declared twice"));
            }
        }
        if let Some(clock) = &cell.clock {
            if !cell.inputs.contains(clock) {
                return Err(format!("clock '{clock}' is not an input"));
            }
        }

        // register
        if let Some(register) = &cell.register {
            let Some((clock, _)) = register.clock_edge() else {
                return Err(format!("register clocked_on '{}' is not one input or its inverse", register.clocked_on));
            };
            for (key, pin) in [("clocked_on", &clock), ("next_state", &register.next_state), ("complement", &register.complement)] {
                if !cell.inputs.contains(pin) {
                    return Err(format!("register {key} names '{pin}', which is not an input"));
                }
            }
            if register.complement == register.next_state {
                return Err(format!("register complement '{}' is its next_state too", register.complement));
            }
            for net in register.master.iter().flatten() {
                if !self.circuit.nets.contains(net) {
                    return Err(format!("register master names '{net}', which is not an inner net of the circuit"));
                }
            }
            for (net, level) in &register.start {
                if *level > 1 {
                    return Err(format!("register start gives '{net}' the level {level}, where 0 or 1 is meant"));
                }
                if !self.circuit.nets.contains(net) {
                    return Err(format!("register start names '{net}', which is not an inner net of the circuit"));
                }
            }
            for port in self.ports() {
                if STATES.contains(&port.as_str()) || RISEN.contains(&port.as_str()) || port == CLOCK_WAS {
                    return Err(format!("pin '{port}' has a name that the register's Verilog model uses"));
                }
            }
        }

        // nodes held high, for the margins bench
        for held in &self.circuit.held {
            if !self.circuit.nets.contains(&held.net) {
                return Err(format!("held net '{}' is not an inner net of the circuit", held.net));
            }
            crate::logic::Expr::parse(&held.high_while).map_err(|e| format!("held net '{}': {e}", held.net))?;
            for word in expression_names(&held.high_while) {
                if !cell.inputs.contains(&word) && !cell.outputs.contains(&word) {
                    return Err(format!("held net '{}' names '{word}', which is neither an input nor an output", held.net));
                }
            }
        }

        // functions
        for (output, expr) in &cell.function {
            if !cell.outputs.contains(output) {
                return Err(format!("function given for '{output}', which is not an output"));
            }
            crate::logic::Expr::parse(expr).map_err(|e| format!("function of '{output}': {e}"))?;
            for word in expression_names(expr) {
                let state = STATES.contains(&word.as_str());
                if cell.inputs.contains(&word) || (state && cell.register.is_some()) {
                    continue;
                }
                if state {
                    return Err(format!("function of '{output}' names the state '{word}', but the cell has no [cell.register]"));
                }
                return Err(format!("function of '{output}' names '{word}', which is not an input"));
            }
        }
        for output in &cell.outputs {
            if !cell.function.contains_key(output) {
                return Err(format!("output '{output}' has no function"));
            }
        }

        // devices
        let mut names = BTreeSet::new();
        for device in &self.circuit.devices {
            if !names.insert(device.name.clone()) {
                return Err(format!("device '{}' is declared twice", device.name));
            }
            if nets.contains(&device.name) {
                return Err(format!("device '{}' has the name of a net", device.name));
            }
            if device.model != "nfet_01v8" && device.model != "pfet_01v8" {
                return Err(format!(
                    "device '{}' has unknown model '{}' (known: nfet_01v8, pfet_01v8)",
                    device.name, device.model
                ));
            }
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
                if !nets.contains(net) {
                    return Err(format!("device '{}' terminal {terminal} is on undefined net '{net}'", device.name));
                }
            }
            let body = if device.kind() == Model::Nfet { "VNB" } else { "VPB" };
            if device.b != body {
                return Err(format!("device '{}' body must be {body}", device.name));
            }
            if !(0.42..=crate::template::max_width_um(device.kind())).contains(&device.w) {
                return Err(format!(
                    "device '{}' W = {} um is outside 0.42 to {} um",
                    device.name,
                    device.w,
                    crate::template::max_width_um(device.kind())
                ));
            }
            if !(0.15..=1.0).contains(&device.l) {
                return Err(format!("device '{}' L = {} um is outside 0.15 to 1.0 um", device.name, device.l));
            }
        }

        // layout recipe
        let mut placed = BTreeMap::new();
        for strip in &self.layout.strips {
            let items = strip_items(&strip.items, self)?;
            let mut last = f64::NEG_INFINITY;
            for item in &items {
                let x = match item {
                    Item::Contact { net, x, .. } => {
                        if let Some(net) = net {
                            if !nets.contains(net) {
                                return Err(format!("strip item '{net}' is neither a device nor a defined net"));
                            }
                        }
                        *x
                    }
                    Item::Gate { device, x } => {
                        let Some(dev) = self.device(device) else {
                            return Err(format!("strip names '{device}', which is neither a device nor a net"));
                        };
                        let want = if strip.kind == StripType::N { Model::Nfet } else { Model::Pfet };
                        if dev.kind() != want {
                            return Err(format!("device '{device}' is placed in a strip of the other type"));
                        }
                        if placed.insert(device.clone(), *x).is_some() {
                            return Err(format!("device '{device}' is placed twice"));
                        }
                        *x
                    }
                };
                if x <= last {
                    return Err(format!("strip items must go left to right (at x = {x})"));
                }
                last = x;
            }
            for pair in items.windows(2) {
                let gates = pair.iter().filter(|i| matches!(i, Item::Gate { .. })).count();
                if gates != 1 {
                    return Err("strip items must alternate between contacts and gates".into());
                }
            }
        }
        for device in &self.circuit.devices {
            if !placed.contains_key(&device.name) {
                return Err(format!("device '{}' is not placed in any strip", device.name));
            }
        }
        let wires = self.layout.li.iter().chain(&self.layout.m1).chain(&self.layout.m2).chain(&self.layout.m3).chain(&self.layout.poly);
        for wire in wires {
            if !nets.contains(&wire.net) {
                return Err(format!("wire on undefined net '{}'", wire.net));
            }
            if wire.path.is_empty() {
                return Err(format!("wire of net '{}' has no points", wire.net));
            }
        }
        for patch in &self.layout.rects {
            if !nets.contains(&patch.net) {
                return Err(format!("rectangle on undefined net '{}'", patch.net));
            }
            if !["li", "m1", "m2", "m3", "poly"].contains(&patch.layer.as_str()) {
                return Err(format!("rectangle on layer '{}' (known: li, m1, m2, m3, poly)", patch.layer));
            }
        }
        let points = self.layout.pc.iter().chain(&self.layout.mcon).chain(&self.layout.via).chain(&self.layout.via2).chain(&self.layout.pins);
        for point in points {
            if !nets.contains(&point.net) {
                return Err(format!("contact or pin on undefined net '{}'", point.net));
            }
        }
        for tap in &self.layout.taps {
            if !nets.contains(&tap.net) {
                return Err(format!("tap on undefined net '{}'", tap.net));
            }
        }
        for pin in cell.inputs.iter().chain(&cell.outputs) {
            if !self.layout.pins.iter().any(|p| &p.net == pin) {
                return Err(format!("signal '{pin}' has no pin in the layout"));
            }
        }
        Ok(())
    }
}

/// Names used in a Liberty-style boolean expression.
pub fn expression_names(expr: &str) -> Vec<String> {
    let mut names = Vec::new();
    let mut word = String::new();
    for c in expr.chars().chain(std::iter::once(' ')) {
        if c.is_ascii_alphanumeric() || c == '_' {
            word.push(c);
        } else if !word.is_empty() {
            if !(word == "0" || word == "1") {
                names.push(std::mem::take(&mut word));
            }
            word.clear();
        }
    }
    names
}

/// Items are written "NET@x", "NET@x:y" (contact, licon centre at y), "-@x" (bare diffusion)
/// or "DEVICE@x" (gate).  Whether a name is a device is decided by the caller's device list.
pub fn parse_items(raw: &[String]) -> Result<Vec<Item>, String> {
    raw.iter().map(|s| parse_item(s)).collect()
}

fn parse_item(text: &str) -> Result<Item, String> {
    let (name, place) = text.split_once('@').ok_or_else(|| format!("strip item '{text}' has no '@x'"))?;
    let (x, y) = match place.split_once(':') {
        Some((x, y)) => (x, Some(y)),
        None => (place, None),
    };
    let x: f64 = x.parse().map_err(|_| format!("strip item '{text}' has a bad x"))?;
    let y: Option<f64> = match y {
        Some(y) => Some(y.parse().map_err(|_| format!("strip item '{text}' has a bad y"))?),
        None => None,
    };
    // Gates are told from contacts by classify(), against the device list.
    if name == "-" {
        return Ok(Item::Contact { net: None, x, y });
    }
    Ok(Item::Contact { net: Some(name.to_string()), x, y })
}

/// Parses a strip and turns items named after a device into gates.
pub fn strip_items(raw: &[String], source: &CellSource) -> Result<Vec<Item>, String> {
    parse_items(raw)?
        .into_iter()
        .map(|item| match item {
            Item::Contact { net: Some(name), x, y } if source.device(&name).is_some() => {
                if y.is_some() {
                    return Err(format!("gate '{name}' cannot take a contact height"));
                }
                Ok(Item::Gate { device: name, x })
            }
            other => Ok(other),
        })
        .collect()
}
