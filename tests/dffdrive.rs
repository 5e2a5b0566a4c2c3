// ============================================================================
// dffdrive.rs  Flip-flop load limit simulated again
// ============================================================================

use lutile::corner::{kit_models, model_lines, named, Corner};
use lutile::cycles::{rise, DATA_FALL, DATA_RISE, ONE_ABOVE, STEP, ZERO_BELOW};
use lutile::spice::{self, EDGE, HIGH};
use lutile::sweep::{limits, read, FIGURE_LOAD_FF, FIGURE_SLEW_NS, POINTS};
use lutile::wave::Wave;
use std::path::{Path, PathBuf};

// corner whose load limit is lost inside the grid
const CORNER: &str = "ss";

// D in the cycles after the lead-in, each shown on Q and Q_N in the next high phase
const BITS: [bool; 5] = [true, false, false, true, true];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Clock ramp in ns for a slew in ns.  Each clock edge is a straight ramp over the whole
/// swing, so the 20 % to 80 % slew is 0.6 of it.
fn ramp(slew_ns: f64) -> f64 {
    slew_ns / 0.6
}

/// Middle of cycle k's clock rise, whose ramp starts at rise(k).
fn middle(k: isize, slew_ns: f64) -> f64 {
    rise(k) + ramp(slew_ns) / 2.0
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

/// One flip-flop with equal loads on Q and Q_N, named by its place in the limit.
struct Instance {
    name: &'static str,
    load_ff: f64,
}

impl Instance {
    fn nets(&self) -> [String; 2] {
        [format!("q_{}", self.name), format!("q_n_{}", self.name)]
    }
}

fn probes(instances: &[Instance]) -> Vec<String> {
    instances.iter().flat_map(|i| i.nets()).collect()
}

fn stop(slew_ns: f64) -> f64 {
    middle(BITS.len() as isize + 1, slew_ns)
}

/// Transient deck of every instance on one clock and one pair of data rails.
fn deck(netlist: &Path, models: &str, corner: &Corner, slew_ns: f64, instances: &[Instance]) -> String {
    let vdd = corner.vdd.to_string();
    let mut t = format!("* lu_rzdff_1 at the sweep's load limit\n{models}.temp {}\n", corner.temp);
    t += &format!(".include {}\n.option klu\n.options method=gear\n", netlist.display());
    t += &format!("vvpwr vpwr 0 {vdd}\n");

    // clock and data
    let mut clock = Vec::new();
    for k in -1..=BITS.len() as isize + 1 {
        clock.push((rise(k), true));
        clock.push((rise(k) + HIGH, false));
    }
    let rail = |level: bool| {
        let mut changes = Vec::new();
        for k in (0..BITS.len()).filter(|k| BITS[*k] == level) {
            let middle = middle(k as isize, slew_ns);
            changes.push((middle + DATA_RISE, true));
            changes.push((middle + HIGH + DATA_FALL, false));
        }
        spice::pwl(false, &changes, EDGE, &vdd)
    };
    t += &format!("vclk clk 0 {}\n", spice::pwl(false, &clock, ramp(slew_ns), &vdd));
    t += &format!("vd d 0 {}\nvd_n d_n 0 {}\n", rail(true), rail(false));

    // flip-flops
    for instance in instances {
        let [q, q_n] = instance.nets();
        t += &format!("\nx{} clk d d_n {q} {q_n} vpwr 0 vpwr 0 lu_rzdff_1\n", instance.name);
        t += &format!("c{q} {q} 0 {}f\nc{q_n} {q_n} 0 {}f\n", instance.load_ff, instance.load_ff);
    }

    let vectors: Vec<String> = probes(instances).iter().map(|p| format!("v({p})")).collect();
    t += "\n.control\nset wr_singlescale\n";
    t += &format!("tran 1p {:.4}n 0 {:.4}n\n", stop(slew_ns), STEP);
    t += &format!("wrdata wave.txt {}\nquit\n.endc\n.end\n", vectors.join(" "));
    t
}

/// Runs one deck in its own folder under build/tests/dffdrive, so that tests running at
/// the same time never share one.
fn simulate(folder: &str, deck: &str, instances: &[Instance]) -> Wave {
    let dir = root().join("build/tests/dffdrive").join(folder);
    let _ = std::fs::remove_dir_all(&dir);
    spice::run_clean(&dir, "run", deck).unwrap_or_else(|e| panic!("{e}"));
    let text = std::fs::read_to_string(dir.join("wave.txt")).unwrap_or_else(|e| panic!("no waveform in {}: {e}", dir.display()));
    Wave::read(&text, &probes(instances)).unwrap_or_else(|e| panic!("{}/wave.txt: {e}", dir.display()))
}

// ----------------------------------------------------------------------------
// Judgement
// ----------------------------------------------------------------------------

/// Levels of one high phase: the rail that must rise where CLK starts to fall, the peak of
/// the other from the start of the CLK rise to the end of the CLK fall, and the higher rail
/// where CLK starts to rise again.
struct Phase {
    high: f64,
    low_peak: f64,
    rest: f64,
}

impl Phase {
    fn read(wave: &Wave, instance: &Instance, cycle: isize, slew_ns: f64) -> Phase {
        let [q, q_n] = instance.nets();
        let (high, low) = if BITS[cycle as usize - 1] { (&q, &q_n) } else { (&q_n, &q) };
        let at = |net: &str, t: f64| wave.at(net, t).unwrap_or_else(|e| panic!("{e}"));
        let high_level = at(high, rise(cycle) + HIGH);
        let low_peak = wave.range(low, rise(cycle), rise(cycle) + HIGH + ramp(slew_ns)).unwrap_or_else(|e| panic!("{e}")).1;
        let rest = at(&q, rise(cycle + 1)).max(at(&q_n, rise(cycle + 1)));
        Phase { high: high_level, low_peak, rest }
    }

    fn passes(&self, vdd: f64) -> bool {
        self.high > ONE_ABOVE * vdd && self.low_peak < ZERO_BELOW * vdd && self.rest < ZERO_BELOW * vdd
    }
}

// ----------------------------------------------------------------------------
// Extracted flip-flop
// ----------------------------------------------------------------------------

/// Runs the instances at one clock slew and prints every judged high phase; returns the
/// number of failing phases of each instance.
fn judge(folder: &str, corner: &Corner, slew_ns: f64, instances: &[Instance]) -> Vec<usize> {
    let netlist = root().join("build/extracted/lu_rzdff_1.spice");
    assert!(netlist.exists(), "{} is missing: run make char first, which extracts every cell", netlist.display());
    let models = model_lines(&kit_models(), corner.process).unwrap_or_else(|e| panic!("{e}"));
    let wave = simulate(folder, &deck(&netlist, &models, corner, slew_ns, instances), instances);

    // five judged high phases per instance
    let mut failing = Vec::new();
    for instance in instances {
        let mut failed = 0;
        for cycle in 1..=BITS.len() as isize {
            let phase = Phase::read(&wave, instance, cycle, slew_ns);
            let verdict = if phase.passes(corner.vdd) { "pass" } else { "fail" };
            println!(
                "{} {slew_ns} ns {:>4} fF  cycle {cycle}  D = {}  high {:.3} V ({:.1} %)  low peak {:.3} V ({:.1} %)  rest {:.3} V  {verdict}",
                corner.name,
                instance.load_ff,
                u8::from(BITS[cycle as usize - 1]),
                phase.high,
                100.0 * phase.high / corner.vdd,
                phase.low_peak,
                100.0 * phase.low_peak / corner.vdd,
                phase.rest,
            );
            failed += usize::from(!phase.passes(corner.vdd));
        }
        failing.push(failed);
    }
    failing
}

fn committed_points() -> Vec<lutile::sweep::Point> {
    let path = root().join(POINTS);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e} (make dffdrive writes it)", path.display()));
    read(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

#[test]
fn load_limit_at_ss_holds_in_its_own_transient() {
    let corner = named(CORNER).unwrap_or_else(|e| panic!("{e}"));
    let points = committed_points();
    let limit = limits(&points, corner.process, FIGURE_SLEW_NS, FIGURE_LOAD_FF).unwrap_or_else(|e| panic!("{POINTS}: {e}")).load;

    // largest passing load and first failing one
    let mut instances = vec![Instance { name: "pass", load_ff: limit.value }];
    match limit.lost_at {
        Some(lost) => instances.push(Instance { name: "loss", load_ff: lost }),
        None => {
            let end = points.iter().filter(|p| p.corner == corner.process && p.slew_ns == FIGURE_SLEW_NS).map(|p| p.load_ff).fold(0.0, f64::max);
            println!("{}: at least {} fF at {FIGURE_SLEW_NS} ns, no loss up to the grid end", corner.name, limit.value);
            assert_eq!(limit.value, end, "a limit without a loss must be the grid's largest load");
        }
    }
    let failing = judge("load", corner, FIGURE_SLEW_NS, &instances);
    assert_eq!(failing[0], 0, "{} fF, the sweep's largest passing load, fails in {} high phases", limit.value, failing[0]);
    if let Some(lost) = limit.lost_at {
        assert!(failing[1] > 0, "{lost} fF, where the sweep loses Q, passes in every high phase");
    }
}

/// At the grid's largest load the sweep loses Q at ss along the clock slew.  The slowest
/// passing slew and the first failing one are run again, each in a transient of its own.
#[test]
fn slew_limit_at_ss_and_the_largest_load_holds_in_its_own_transient() {
    let corner = named(CORNER).unwrap_or_else(|e| panic!("{e}"));
    let points = committed_points();
    let load = points.iter().filter(|p| p.corner == corner.process).map(|p| p.load_ff).fold(0.0, f64::max);
    let limit = limits(&points, corner.process, FIGURE_SLEW_NS, load).unwrap_or_else(|e| panic!("{POINTS}: {e}")).slew;
    let lost = limit.lost_at.unwrap_or_else(|| panic!("{POINTS}: no clock slew loses Q at {} and {load} fF", corner.name));

    let instance = [Instance { name: "pass", load_ff: load }];
    let passing = judge("slew_pass", corner, limit.value, &instance);
    assert_eq!(passing[0], 0, "{} ns, the sweep's slowest passing slew at {load} fF, fails in {} high phases", limit.value, passing[0]);
    let failing = judge("slew_loss", corner, lost, &instance);
    assert!(failing[0] > 0, "{lost} ns, where the sweep loses Q at {load} fF, passes in every high phase");
}
