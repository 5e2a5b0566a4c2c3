// ============================================================================
// extracted.rs  Netlists that signoff extract writes
// ============================================================================

/// The cell of a flat extracted netlist: its ports, the nodes of each device and every
/// capacitor.  Names keep the netlist's case.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    /// Drain, gate, source and body of each transistor instance.
    pub devices: Vec<[String; 4]>,
    /// Both nets and the value in F.
    pub capacitors: Vec<(String, String, f64)>,
}

impl Netlist {
    /// Reads the first .subckt of `text`.  A capacitor line other than "C a b value" fails.
    pub fn read(text: &str) -> Result<Netlist, String> {
        let mut netlist = Netlist::default();
        let mut seen = false;
        for (k, line) in text.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let first = first.to_ascii_lowercase();
            if first == ".subckt" {
                if seen {
                    break;
                }
                seen = true;
                netlist.cell = words.get(1).ok_or_else(|| format!("line {}: .subckt without a name", k + 1))?.to_string();
                netlist.ports = words[2..].iter().map(|w| w.to_string()).collect();
            } else if first.starts_with('x') && words.len() >= 6 {
                netlist.devices.push([0, 1, 2, 3].map(|i| words[i + 1].to_string()));
            } else if first.starts_with('c') {
                let [_, a, b, value] = words.as_slice() else {
                    return Err(format!("line {}: garbled capacitor '{line}'", k + 1));
                };
                let farad = number(value).ok_or_else(|| format!("line {}: capacitor value '{value}' is not a number", k + 1))?;
                netlist.capacitors.push((a.to_string(), b.to_string(), farad));
            }
        }
        Ok(netlist)
    }

    /// The name of the first .subckt, or an error.
    pub fn cell_of(text: &str) -> Result<String, String> {
        let netlist = Netlist::read(text)?;
        if netlist.cell.is_empty() {
            return Err("the netlist holds no .subckt".into());
        }
        Ok(netlist.cell)
    }
}

/// A SPICE number with an optional scale suffix (f, p, n, u, m).
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = match lower.chars().last()? {
        'f' => (&lower[..lower.len() - 1], 1e-15),
        'p' => (&lower[..lower.len() - 1], 1e-12),
        'n' => (&lower[..lower.len() - 1], 1e-9),
        'u' => (&lower[..lower.len() - 1], 1e-6),
        'm' => (&lower[..lower.len() - 1], 1e-3),
        _ => (lower.as_str(), 1.0),
    };
    digits.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}
