// ============================================================================
// main.rs  lutile command line
// ============================================================================

use clap::{Args, Parser, Subcommand};
use lutile::source::CellSource;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "lutile", version, about = "Precharged DCVS cells for SKY130 and the tool that draws them")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Every view of one cell or of all cells, and lu_site.lef
    Cell(CellArgs),
    /// Liberty files of the three corners, without timing
    Lib(OutArgs),
    /// Liberty files characterised on the extracted cells, the Verilog views' specify blocks
    /// and the datasheets
    Char(CharArgs),
    /// Structural Verilog of the adder that a description gives
    Block(BlockArgs),
    /// Capacitance mismatch of the true/complement net pairs of the extracted dual-rail cells
    Cellpair(CellpairArgs),
    /// Per-cycle supply charge of a current waveform written by ngspice
    Charge(ChargeArgs),
    /// Clock skew that the receiving flip-flops of the rzhold bench tolerate
    Skew(SkewArgs),
    /// Dynamic margins of the extracted cells at one corner: charge-sharing droop, the
    /// shortest clock phases and the longest high phase
    Margins(MarginsArgs),
    /// The charge and rzhold bench decks
    Decks(DecksArgs),
    /// Largest load and slowest clock slew at which the flip-flop's Q rises, from the points
    /// of the load and clock slew sweep
    Sweep(SweepArgs),
    /// Setup and hold slack, clock skew and limit violations of the routed block at one
    /// corner, from OpenRCX and OpenSTA
    Blocksta(BlockstaArgs),
}

#[derive(Args)]
struct BlockstaArgs {
    /// Folder of the routed block that make block writes
    #[arg(default_value = "build/block")]
    block: PathBuf,
    /// Corner, by process or full name
    #[arg(long)]
    corner: String,
    /// Folder for the run's parasitics and report
    #[arg(long, default_value = "build/blocksta")]
    dir: PathBuf,
    /// Read this report of flow/block/sta.tcl instead of running it
    #[arg(long)]
    report: Option<PathBuf>,
    /// Judge the figures against the rows of this limits file whose figure is blocksta.NAME,
    /// and fail when one misses
    #[arg(long)]
    limits: Option<PathBuf>,
}

#[derive(Args)]
struct SweepArgs {
    /// Points file, one grid point a line: corner, load in fF, clock slew in ns, pass or fail
    points: PathBuf,
    /// Clock slew of the load figures, in ns
    #[arg(long)]
    slew: f64,
    /// Load of the clock slew figures, in fF
    #[arg(long)]
    load: f64,
}

#[derive(Args)]
struct DecksArgs {
    /// Folder of the benches
    #[arg(short, long, default_value = "benches")]
    out: PathBuf,
}

#[derive(Args)]
struct CellArgs {
    /// Cell name, or "all"
    name: String,
    /// Output folder
    #[arg(short, long)]
    out: PathBuf,
    /// Folder of the cell sources
    #[arg(long, default_value = "cells")]
    cells: PathBuf,
}

#[derive(Args)]
struct OutArgs {
    /// Output folder
    #[arg(short, long)]
    out: PathBuf,
    /// Folder of the cell sources
    #[arg(long, default_value = "cells")]
    cells: PathBuf,
}

#[derive(Args)]
struct CharArgs {
    /// Output folder of the Liberty files
    #[arg(short, long)]
    out: PathBuf,
    /// Folder of the cell sources
    #[arg(long, default_value = "cells")]
    cells: PathBuf,
    /// Corners, by process or full name, separated by commas or spaces
    #[arg(long, default_value = "tt,ss,ff")]
    corners: String,
    /// ngspice runs at a time (default: the cores)
    #[arg(long, value_parser = clap::value_parser!(u16).range(1..))]
    jobs: Option<u16>,
    /// Folder of the Verilog views that take the specify blocks
    #[arg(long, default_value = "build/cells")]
    views: PathBuf,
    /// Sign-off configuration, for signoff extract
    #[arg(long, default_value = "signoff/lutile.toml")]
    config: PathBuf,
    /// Folder for the datasheets
    #[arg(long)]
    datasheets: Option<PathBuf>,
}

#[derive(Args)]
struct BlockArgs {
    /// Adder description
    case: PathBuf,
    /// Output folder
    #[arg(short, long)]
    out: PathBuf,
    /// Folder of the cell sources
    #[arg(long, default_value = "cells")]
    cells: PathBuf,
}

/// The extracted netlists of the cells and their sources.
#[derive(Args)]
struct NetlistArgs {
    /// Folder of the netlists that signoff extract wrote
    #[arg(default_value = "build/extracted")]
    netlists: PathBuf,
    /// Folder of the cell sources
    #[arg(long, default_value = "cells")]
    cells: PathBuf,
    /// A netlist to read in place of its cell's file in the folder (the cell is its .subckt)
    #[arg(long)]
    netlist: Vec<PathBuf>,
}

#[derive(Args)]
struct CellpairArgs {
    #[command(flatten)]
    cells: NetlistArgs,
}

#[derive(Args)]
struct MarginsArgs {
    #[command(flatten)]
    cells: NetlistArgs,
    /// Corner, by process or full name
    #[arg(long)]
    corner: String,
    /// Models, temperature and parameters to include (signoff's header); without it, the
    /// kit's models of the corner
    #[arg(long)]
    header: Option<PathBuf>,
    /// Folder of the runs
    #[arg(long, default_value = "build/margins")]
    dir: PathBuf,
    /// Search the longest high phase too
    #[arg(long)]
    longest: bool,
}

#[derive(Args)]
struct SkewArgs {
    /// Output of the rzhold bench
    log: PathBuf,
}

#[derive(Args)]
struct ChargeArgs {
    /// wrdata file: time and the current into the supply source
    wave: PathBuf,
    /// Output of the deck's run, which states its window and its own integral of the first
    /// counted cycle
    #[arg(long)]
    log: PathBuf,
    /// Start of the first counted cycle, in ns
    #[arg(long)]
    start: f64,
    /// Clock period, in ns
    #[arg(long)]
    period: f64,
    /// Number of cycles counted
    #[arg(long)]
    cycles: usize,
}

fn sources(dir: &Path) -> Result<Vec<PathBuf>, String> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| format!("cannot read {}: {e}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map(|x| x == "toml").unwrap_or(false))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(format!("{} holds no cell source", dir.display()));
    }
    Ok(files)
}

fn cell(args: &CellArgs) -> Result<(), String> {
    let target = args.name.clone();
    let files = if target == "all" {
        sources(&args.cells)?
    } else {
        let file = args.cells.join(format!("{target}.toml"));
        if !file.exists() {
            return Err(format!("unknown cell '{target}': there is no {}", file.display()));
        }
        vec![file]
    };
    let mut failed = Vec::new();
    for file in &files {
        let built = CellSource::read(file).and_then(|s| lutile::views::build(&s, file));
        match built {
            Ok(views) => {
                lutile::views::write(&views, &args.out)?;
                println!("{}: views written to {}", views.name, args.out.display());
            }
            Err(e) => {
                eprintln!("error: {e}");
                failed.push(file.display().to_string());
            }
        }
    }
    let site = lutile::lef::render_site()?;
    std::fs::create_dir_all(&args.out).map_err(|e| format!("cannot make {}: {e}", args.out.display()))?;
    std::fs::write(args.out.join("lu_site.lef"), format!("# lu_site.lef  generated by lutile, do not edit\n{site}")).map_err(|e| e.to_string())?;
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("{} cell source(s) failed: {}", failed.len(), failed.join(", ")))
    }
}

fn lib(args: &OutArgs) -> Result<(), String> {
    let mut all = Vec::new();
    for file in sources(&args.cells)? {
        all.push(CellSource::read(&file).map_err(|e| e.to_string())?);
    }
    std::fs::create_dir_all(&args.out).map_err(|e| e.to_string())?;
    for corner in &lutile::corner::CORNERS {
        let path = args.out.join(format!("lutile__{}.lib", corner.name));
        std::fs::write(&path, lutile::liberty::render(&all, corner, None)).map_err(|e| e.to_string())?;
        println!("{} written", path.display());
    }
    Ok(())
}

fn characterise(args: &CharArgs) -> Result<(), String> {
    use lutile::characterise::{run_all, Options};
    let mut all = Vec::new();
    for file in sources(&args.cells)? {
        all.push(CellSource::read(&file).map_err(|e| e.to_string())?);
    }
    let mut corners = Vec::new();
    for name in args.corners.split([',', ' ']).filter(|w| !w.is_empty()) {
        corners.push(lutile::corner::named(name)?);
    }
    if corners.is_empty() {
        return Err("no corner to characterise".into());
    }
    let jobs = match args.jobs {
        Some(n) => n as usize,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };

    // Every datasheet is rendered once here, so that a register cell without its sweep
    // limits stops char before the characterisation runs rather than after them.
    let points = std::fs::read_to_string(lutile::sweep::POINTS)
        .map_err(|e| format!("cannot read {}: {e}", lutile::sweep::POINTS))
        .and_then(|text| lutile::sweep::read(&text).map_err(|e| format!("{}: {e}", lutile::sweep::POINTS)));
    if args.datasheets.is_some() {
        for source in &all {
            lutile::datasheet::render(source, &[], "", &points)?;
        }
    }

    let options = Options { sources: all.clone(), corners: corners.clone(), config: args.config.clone(), work: PathBuf::from("build/char"), jobs };
    let results = run_all(&options)?;

    // Liberty of each corner, then the Verilog views from the typical one
    std::fs::create_dir_all(&args.out).map_err(|e| e.to_string())?;
    let run = lutile::characterise::describe_run();
    let none = std::collections::BTreeMap::new();
    for corner in &corners {
        let characterised = lutile::liberty::Characterised { results: results.get(corner.name).unwrap_or(&none), run: run.clone() };
        let path = args.out.join(format!("lutile__{}.lib", corner.name));
        std::fs::write(&path, lutile::liberty::render(&all, corner, Some(&characterised))).map_err(|e| e.to_string())?;
        println!("{} written", path.display());
    }
    if let Some(dir) = &args.datasheets {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
        for source in &all {
            let per_corner: Vec<_> = corners.iter().map(|c| (*c, results.get(c.name).and_then(|r| r.get(&source.cell.name)))).collect();
            let path = dir.join(format!("{}.rst", source.cell.name));
            std::fs::write(&path, lutile::datasheet::render(source, &per_corner, &run, &points)?).map_err(|e| e.to_string())?;
            println!("{} written", path.display());
        }
    }
    let typical = lutile::corner::CORNERS[0].name;
    let Some(typical_results) = results.get(typical) else {
        println!("the Verilog views keep no specify block: {typical} was not characterised");
        return Ok(());
    };
    for source in &all {
        let origin = format!("cells/{}.toml and the {typical} characterisation", source.cell.name);
        let block = match typical_results.get(&source.cell.name) {
            Some(r) => Some(lutile::verilog::specify(r, source.cell.clock.as_deref().unwrap_or("CLK"))?),
            None => None,
        };
        let path = args.views.join(format!("{}.v", source.cell.name));
        std::fs::write(&path, lutile::verilog::render_with(source, &origin, block.as_deref())).map_err(|e| e.to_string())?;
        println!("{} written", path.display());
    }
    Ok(())
}

fn block(args: &BlockArgs) -> Result<(), String> {
    let adder = lutile::block::Adder::read(&args.case, &args.cells)?;
    let netlist = lutile::block::netlist(&adder, &args.case.display().to_string());
    std::fs::create_dir_all(&args.out).map_err(|e| format!("cannot make {}: {e}", args.out.display()))?;
    let path = args.out.join(format!("{}.v", adder.adder.name));
    std::fs::write(&path, &netlist.text).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
    println!(
        "{} written: {} MUXes, {} registers, {} clock inverters, {} clock buffers",
        path.display(),
        netlist.muxes,
        netlist.registers,
        netlist.inverters,
        netlist.buffers
    );
    Ok(())
}

/// Netlists given on the command line, by the cell that each one's .subckt names.
fn given_netlists(paths: &[PathBuf]) -> Result<std::collections::BTreeMap<String, PathBuf>, String> {
    let mut given = std::collections::BTreeMap::new();
    for path in paths {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let cell = lutile::extracted::Netlist::cell_of(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        given.insert(cell, path.clone());
    }
    Ok(given)
}

fn cellpair(args: &CellpairArgs) -> Result<(), String> {
    let args = &args.cells;
    let netlists = &args.netlists;
    let given = given_netlists(&args.netlist)?;
    let mut worst: Option<(String, lutile::cellpair::PairFigure)> = None;
    for file in sources(&args.cells)? {
        let source = CellSource::read(&file).map_err(|e| e.to_string())?;
        if source.cell.kind != lutile::source::CellKind::Dcvs {
            continue;
        }
        let name = &source.cell.name;
        let pairs = lutile::cellpair::pairs(&source);
        if pairs.is_empty() {
            return Err(format!("{name} is a dual-rail cell, but no net of it has a partner (X and X_N, or a swap pair of its layout)"));
        }
        let path = given.get(name).cloned().unwrap_or_else(|| netlists.join(format!("{name}.spice")));
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{name}: cannot read {}: {e}", path.display()))?;
        let caps = lutile::cellpair::capacitances(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let figures = lutile::cellpair::mismatches(&caps, &pairs).map_err(|e| format!("{}: {e}", path.display()))?;
        for f in &figures {
            println!("{name} {}/{}: {:.3} fF and {:.3} fF, {:.2} %", f.a, f.b, f.ca * 1e15, f.cb * 1e15, f.pct);
        }
        if let Some(f) = figures.first() {
            if worst.as_ref().map(|(_, w)| f.pct > w.pct).unwrap_or(true) {
                worst = Some((name.clone(), f.clone()));
            }
        }
    }
    let (cell, f) = worst.ok_or("no cell source is a dual-rail cell")?;
    println!("worst pair: {cell} {}/{}", f.a, f.b);
    println!("worst_pct = {:.3}", f.pct);
    Ok(())
}

fn charge(args: &ChargeArgs) -> Result<(), String> {
    let text = std::fs::read_to_string(&args.wave).map_err(|e| format!("cannot read {}: {e}", args.wave.display()))?;
    let samples = lutile::charge::read_wave(&text).map_err(|e| format!("{}: {e}", args.wave.display()))?;
    let c = lutile::charge::cycles(&samples, args.start * 1e-9, args.period * 1e-9, args.cycles).map_err(|e| format!("{}: {e}", args.wave.display()))?;
    let log = std::fs::read_to_string(&args.log).map_err(|e| format!("cannot read {}: {e}", args.log.display()))?;
    let stated = lutile::charge::stated(&log).map_err(|e| format!("{}: {e}", args.log.display()))?;
    lutile::charge::agrees(&stated, args.start, args.period, args.cycles, c.charges[0])?;
    println!("window and first-cycle charge agree with the deck ({:.4} fC against ngspice's {:.4} fC)", c.charges[0] * 1e15, -stated.first_cycle_integral * 1e15);
    for (k, q) in c.charges.iter().enumerate() {
        println!("cycle {k}: {:.4} fC", q * 1e15);
    }
    println!("least cycle: {}, greatest cycle: {}", c.least, c.greatest);
    println!("charge_mean_fc = {:.4}", c.mean * 1e15);
    println!("charge_min_fc = {:.4}", c.charges[c.least] * 1e15);
    println!("charge_max_fc = {:.4}", c.charges[c.greatest] * 1e15);
    println!("spread_pct = {:.4}", c.spread_pct);
    Ok(())
}

fn skew(args: &SkewArgs) -> Result<(), String> {
    let text = std::fs::read_to_string(&args.log).map_err(|e| format!("cannot read {}: {e}", args.log.display()))?;
    let fail = |e: String| format!("{}: {e}", args.log.display());
    let header = lutile::skew::header(&text).map_err(fail)?;
    let steps = lutile::skew::read(&text, &header).map_err(fail)?;
    for s in &steps {
        println!("skew {} ps: {}", s.skew_ps, if s.captured { "captured" } else { "lost" });
    }
    let t = lutile::skew::tolerance(&steps).map_err(fail)?;
    if t.bounded {
        println!("the sweep ends before the first loss on one side, so the figure is a lower bound");
    }
    println!("skew_early_ps = {}", t.early_ps);
    println!("skew_late_ps = {}", t.late_ps);
    println!("skew_ps = {}", t.symmetric_ps);
    Ok(())
}

fn blocksta(args: &BlockstaArgs) -> Result<(), String> {
    use lutile::blocksta::{rcx_rules, read, skew, worst};
    let corner = lutile::corner::named(&args.corner)?;
    let text = match &args.report {
        Some(path) => std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?,
        None => {
            let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
            let rules = Path::new(&pdk).join(rcx_rules(corner.process)?);
            let odb = args.block.join("add4.odb");
            let liberty = PathBuf::from(format!("build/lib/lutile__{}.lib", corner.name));
            let sdc = PathBuf::from("flow/block/add4.sdc");
            for (what, path) in [("routed block (make block)", &odb), ("Liberty (make char)", &liberty), ("SDC", &sdc), ("OpenRCX rules", &rules)] {
                if !path.exists() {
                    return Err(format!("no {what} at {}", path.display()));
                }
            }
            let dir = args.dir.join(corner.name);
            std::fs::create_dir_all(&dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
            let output = std::process::Command::new("openroad")
                .args(["-exit", "-no_init", "-threads", "1", "flow/block/sta.tcl"])
                .env("DESIGN", "add4")
                .env("ODB", &odb)
                .env("LIBERTY", &liberty)
                .env("SDC", &sdc)
                .env("RCX_RULES", &rules)
                .env("CORNER", corner.name)
                .env("SPEF", dir.join("add4.spef"))
                .env("SDF", dir.join("add4.sdf"))
                .output()
                .map_err(|e| format!("cannot run openroad: {e}"))?;
            let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
            let log = dir.join("sta.txt");
            std::fs::write(&log, &text).map_err(|e| format!("cannot write {}: {e}", log.display()))?;
            if !output.status.success() {
                return Err(format!("openroad failed ({}), see {}", output.status, log.display()));
            }
            text
        }
    };
    let report = read(&text, corner.name)?;
    let (setup, hold) = (worst(&report.setup), worst(&report.hold));
    let skew = skew(&report)?;
    println!("worst setup endpoint: {} at {:.3} ns", setup.pin, setup.slack);
    println!("worst hold endpoint: {} at {:.3} ns", hold.pin, hold.slack);
    println!("largest skew: {} to {} on the clock's {}, {:.1} ps", skew.from, skew.to, skew.edge, skew.ps);
    for pin in &report.violations {
        println!("over a slew or load limit: {pin}");
    }
    let figures: std::collections::BTreeMap<String, f64> = [
        ("setup_slack_ns", (setup.slack * 1000.0).round() / 1000.0),
        ("hold_slack_ns", (hold.slack * 1000.0).round() / 1000.0),
        ("skew_ps", (skew.ps * 10.0).round() / 10.0),
        ("slew_violations", report.violations.len() as f64),
    ]
    .into_iter()
    .map(|(k, v)| (k.to_string(), v))
    .collect();
    for (name, value) in &figures {
        println!("{name} = {value}");
    }
    if let Some(path) = &args.limits {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let rows = lutile::blocksta::rows(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let (lines, all) = lutile::blocksta::judge(&figures, &rows);
        for line in &lines {
            println!("{} {line}", corner.name);
        }
        if !all {
            return Err(format!("the block misses a row of {} at {}", path.display(), corner.name));
        }
    }
    Ok(())
}

fn margins(args: &MarginsArgs) -> Result<(), String> {
    use lutile::margins::{cell_margins, trials_text, worst, CellFigure, Dut, Longest, Setup};
    let corner = lutile::corner::named(&args.corner)?;
    let header = match &args.header {
        Some(path) => {
            let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
            lutile::margins::check_header(&text, corner).map_err(|e| format!("{}: {e}", path.display()))?;
            format!(".include {}\n", std::fs::canonicalize(path).map_err(|e| e.to_string())?.display())
        }
        None => lutile::corner::header(corner)?,
    };
    let given = given_netlists(&args.cells.netlist)?;
    let mut clocked = Vec::new();
    for file in sources(&args.cells.cells)? {
        let source = CellSource::read(&file).map_err(|e| e.to_string())?;
        if source.cell.clock.is_some() {
            clocked.push(source);
        }
    }
    if clocked.is_empty() {
        return Err(format!("no cell in {} has a clock", args.cells.cells.display()));
    }
    // every clocked cell is judged, so one that the bench cannot run stops it before any run
    let duts = clocked.iter().map(Dut::new).collect::<Result<Vec<_>, _>>()?;
    let mut netlists = std::collections::BTreeMap::new();
    for source in &clocked {
        let name = &source.cell.name;
        let path = given.get(name).cloned().unwrap_or_else(|| args.cells.netlists.join(format!("{name}.spice")));
        if !path.exists() {
            return Err(format!("{name}: no extracted netlist at {}", path.display()));
        }
        netlists.insert(name.clone(), std::fs::canonicalize(&path).map_err(|e| e.to_string())?);
    }
    let setup = Setup { header, netlists, vdd: corner.vdd, corner: corner.name.to_string() };
    let dir = args.dir.join(corner.name);
    let (mut droops, mut precharges, mut evaluates, mut longests) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for dut in &duts {
        let name = dut.name().to_string();
        let m = cell_margins(&setup, dut, &dir, args.longest)?;
        println!("{name} share_droop: {:.2} % of VDD on {} in cycle {} ({})", m.droop.pct, m.droop.net, m.droop.cycle, m.droop_order);
        println!("{name} outputs in the droop run: correct in every judged cycle");
        droops.push(CellFigure { cell: name.clone(), value: m.droop.pct, detail: m.droop.net.clone() });
        for (what, found, list) in [("min_precharge", &m.min_precharge, &mut precharges), ("min_evaluate", &m.min_evaluate, &mut evaluates)] {
            println!("{name} {what}: {:.1} ps, last bracket {:.1} ps; {}", found.value * 1000.0, found.step * 1000.0, trials_text(found, 1000.0, "ps"));
            list.push(CellFigure { cell: name.clone(), value: found.value * 1000.0, detail: String::new() });
        }
        match &m.longest {
            Some(Longest::Found(found)) => {
                println!("{name} longest_evaluate: {:.0} ns, last bracket {:.0} ns; {}", found.value, found.step, trials_text(found, 1.0, "ns"));
                longests.push(CellFigure { cell: name.clone(), value: found.value, detail: String::new() });
            }
            Some(Longest::AtBound(bound)) => {
                println!("{name} longest_evaluate: no false evaluation in a high phase of {bound:.0} ns, the search's upper bound; the figure is that bound");
                longests.push(CellFigure { cell: name.clone(), value: *bound, detail: String::new() });
            }
            None => {}
        }
    }
    // every cell at the worst value, where cells are equal
    let setters = |all: &[CellFigure], w: &CellFigure| {
        let cells: Vec<&str> = all.iter().filter(|f| f.value == w.value).map(|f| f.cell.as_str()).collect();
        if cells.len() > 1 { format!("{} (equal)", cells.join(" and ")) } else { w.cell.clone() }
    };
    let d = worst(&droops, true)?;
    println!("share_droop set by {} on {}", setters(&droops, d), d.detail);
    let p = worst(&precharges, true)?;
    println!("min_precharge set by {}", setters(&precharges, p));
    let e = worst(&evaluates, true)?;
    println!("min_evaluate set by {}", setters(&evaluates, e));
    let l = if args.longest { Some(worst(&longests, false)?) } else { None };
    if let Some(l) = l {
        println!("longest_evaluate set by {}", setters(&longests, l));
    }
    println!("share_droop_pct = {:.2}", d.value);
    println!("min_precharge_ps = {:.1}", p.value);
    println!("min_evaluate_ps = {:.1}", e.value);
    if let Some(l) = l {
        println!("longest_evaluate_ns = {:.0}", l.value);
    }
    Ok(())
}

fn sweep(args: &SweepArgs) -> Result<(), String> {
    let text = std::fs::read_to_string(&args.points).map_err(|e| format!("cannot read {}: {e}", args.points.display()))?;
    let fail = |e: String| format!("{}: {e}", args.points.display());
    let points = lutile::sweep::read(&text).map_err(fail)?;
    let limits = lutile::sweep::corner_limits(&points, args.slew, args.load).map_err(fail)?;
    print!("{}", lutile::sweep::table(&limits, args.slew, args.load));
    Ok(())
}

fn decks(args: &DecksArgs) -> Result<(), String> {
    for deck in lutile::decks::all() {
        let path = args.out.join(&deck.path);
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        }
        std::fs::write(&path, &deck.text).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        println!("{} written", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Cell(a) => cell(a),
        Command::Lib(a) => lib(a),
        Command::Char(a) => characterise(a),
        Command::Block(a) => block(a),
        Command::Cellpair(a) => cellpair(a),
        Command::Charge(a) => charge(a),
        Command::Skew(a) => skew(a),
        Command::Margins(a) => margins(a),
        Command::Blocksta(a) => blocksta(a),
        Command::Decks(a) => decks(a),
        Command::Sweep(a) => sweep(a),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::FAILURE
        }
    }
}
