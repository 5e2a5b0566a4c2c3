// ============================================================================
// corner.rs  Process corners and their device models
// ============================================================================

use std::path::{Path, PathBuf};

pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "tt_025C_1v80", process: "tt", vdd: 1.80, temp: 25.0 },
    Corner { name: "ss_100C_1v60", process: "ss", vdd: 1.60, temp: 100.0 },
    Corner { name: "ff_100C_1v95", process: "ff", vdd: 1.95, temp: 100.0 },
];

/// The corner of a full name or a process name.
pub fn corner(name: &str) -> Option<&'static Corner> {
    CORNERS.iter().find(|c| c.name == name || c.process == name)
}

/// The corner of a name, or an error that lists the known ones.
pub fn named(name: &str) -> Result<&'static Corner, String> {
    corner(name).ok_or_else(|| format!("unknown corner '{name}' (known: tt, ss, ff)"))
}

// ----------------------------------------------------------------------------
// Device models
// ----------------------------------------------------------------------------

pub const MODELS: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

pub fn kit_models() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join(MODELS)
}

/// The lines of a process's section of the kit's combined library, with absolute includes.
/// Reading the section's files directly takes a fraction of a second where `.lib` on the
/// whole library takes several.
pub fn model_lines(library: &Path, process: &str) -> Result<String, String> {
    let text = std::fs::read_to_string(library).map_err(|e| format!("cannot read {}: {e}", library.display()))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut out = String::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if name.eq_ignore_ascii_case(process) => inside = true,
            [".endl", ..] if inside => return Ok(out),
            [".include", file] if inside => {
                let file = file.trim_matches('"');
                out += &format!(".include {}\n", folder.join(file).display());
            }
            _ if inside && !line.trim().is_empty() && !line.starts_with('*') => {
                out += line;
                out += "\n";
            }
            _ => {}
        }
    }
    Err(format!("{} has no section '{process}'", library.display()))
}

/// The kit's models of a corner's process with its temperature, as deck lines.
pub fn header(corner: &Corner) -> Result<String, String> {
    Ok(format!("{}.temp {}\n", model_lines(&kit_models(), corner.process)?, corner.temp))
}
