// ============================================================================
// charge.rs  Per-cycle charge, cell pair capacitance and the command line
// ============================================================================

use lutile::cellpair;
use lutile::charge::{self, read_wave};
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn lutile(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lutile")).args(args).current_dir(root()).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr))
}

/// A wrdata text of square current pulses, one per cycle of 4 ns: `charges[k]` C drawn from
/// the source in cycle k, as a 1 ns pulse starting 1 ns into the cycle, sampled every 10 ps.
fn pulse_train(charges: &[f64]) -> String {
    let mut text = String::new();
    let steps = charges.len() * 400;
    for s in 0..=steps {
        let t = s as f64 * 10e-12;
        let k = (s / 400).min(charges.len() - 1);
        let inside = s % 400 >= 100 && s % 400 < 200;
        let current = if inside { -charges[k] / 1e-9 } else { 0.0 };
        text += &format!(" {t:.6e}  {current:.6e}\n");
    }
    text
}

// ----------------------------------------------------------------------------
// Per-cycle charge
// ----------------------------------------------------------------------------

#[test]
fn known_pulse_train_gives_its_charges() {
    let charges = [50e-15, 51e-15, 49.5e-15, 50.5e-15];
    let samples = read_wave(&pulse_train(&charges)).unwrap();
    let c = charge::cycles(&samples, 0.0, 4e-9, 4).unwrap();
    for (got, want) in c.charges.iter().zip(charges) {
        assert!((got - want).abs() < 0.02e-15, "{got} against {want}");
    }
    assert_eq!((c.least, c.greatest), (2, 1));
    assert!((c.spread_pct - 100.0 * 1.5 / 50.25).abs() < 0.05, "{}", c.spread_pct);
}

#[test]
fn spread_on_each_side_of_a_limit() {
    // 2.0 % is the limit of the test: 1.98 % and 2.02 % of a 50 fC mean
    for (spread, over) in [(1.98, false), (2.02, true)] {
        let half = 50e-15 * spread / 200.0;
        let samples = read_wave(&pulse_train(&[50e-15 - half, 50e-15 + half, 50e-15])).unwrap();
        let c = charge::cycles(&samples, 0.0, 4e-9, 3).unwrap();
        assert_eq!(c.spread_pct > 2.0, over, "spread {} for {spread}", c.spread_pct);
    }
}

#[test]
fn least_and_greatest_in_either_order() {
    for (charges, least, greatest) in [([48e-15, 52e-15, 50e-15], 0, 1), ([52e-15, 48e-15, 50e-15], 1, 0)] {
        let samples = read_wave(&pulse_train(&charges)).unwrap();
        let c = charge::cycles(&samples, 0.0, 4e-9, 3).unwrap();
        assert_eq!((c.least, c.greatest), (least, greatest));
    }
}

#[test]
fn bad_waveforms_fail() {
    assert!(read_wave(" 0 1e-6\n 1e-9 2e-6 7\n").unwrap_err().contains("garbled"));
    assert!(read_wave(" 0 1e-6\n 1e-9 abc\n").unwrap_err().contains("garbled"));
    assert!(read_wave(" 0 1e-6\n").unwrap_err().contains("fewer than two"));
    assert!(read_wave(" 1e-9 1e-6\n 0 1e-6\n").unwrap_err().contains("backwards"));
    let samples = read_wave(&pulse_train(&[50e-15, 50e-15])).unwrap();
    let error = charge::cycles(&samples, 0.0, 4e-9, 3).unwrap_err();
    assert!(error.contains("short of the 3 cycles"), "{error}");

    let (ok, text) = lutile(&["charge", "build/tests/no_such_wave.txt", "--log", "build/tests/no_such_log.txt", "--start", "0", "--period", "4", "--cycles", "2"]);
    assert!(!ok && text.contains("cannot read"), "{text}");
    let (ok, text) = lutile(&["charge", "build/tests/no_such_wave.txt", "--start", "0", "--period", "4", "--cycles", "2"]);
    assert!(!ok && text.contains("--log"), "{text}");
}

// ----------------------------------------------------------------------------
// The deck's own window
// ----------------------------------------------------------------------------

const STATED: &str = "window_start_ns = 8.5\nwindow_period_ns = 4\nwindow_cycles = 64\nfirst_cycle_integral = -3.7e-14\n";

#[test]
fn window_must_be_the_decks() {
    let stated = charge::stated(STATED).unwrap();
    assert_eq!((stated.start_ns, stated.period_ns, stated.cycles), (8.5, 4.0, 64));
    assert!(charge::agrees(&stated, 8.5, 4.0, 64, 37e-15).is_ok());
    for (start, period, cycles) in [(8.0, 4.0, 64), (8.5, 2.0, 64), (8.5, 4.0, 63), (8.5, 4.0, 65)] {
        let error = charge::agrees(&stated, start, period, cycles, 37e-15).unwrap_err();
        assert!(error.contains("differs from the deck's"), "{error}");
    }
}

#[test]
fn first_cycle_within_one_percent_of_the_decks_integral() {
    let stated = charge::stated(STATED).unwrap();
    // 37 fC from the deck: 0.99 % off passes and 1.01 % fails, on either side
    for (ours, ok) in [(37e-15 / 1.0099, true), (37e-15 / 0.9901, true), (37e-15 / 1.0101, false), (37e-15 / 0.9899, false)] {
        assert_eq!(charge::agrees(&stated, 8.5, 4.0, 64, ours).is_ok(), ok, "{ours}");
    }
    // the current of another source, drawing nothing in the cycle, or a sign turned round
    assert!(charge::agrees(&stated, 8.5, 4.0, 64, 0.0).is_err());
    assert!(charge::agrees(&stated, 8.5, 4.0, 64, -37e-15).unwrap_err().contains("another source"));
}

#[test]
fn missing_or_garbled_statement_fails() {
    for line in ["window_start_ns = 8.5\n", "window_period_ns = 4\n", "window_cycles = 64\n", "first_cycle_integral = -3.7e-14\n"] {
        let error = charge::stated(&STATED.replace(line, "")).unwrap_err();
        assert!(error.contains("no line"), "{error}");
    }
    assert!(charge::stated(&STATED.replace("= 64", "= 6.4")).unwrap_err().contains("whole number"));
    assert!(charge::stated(&STATED.replace("-3.7e-14", "nan")).unwrap_err().contains("not a number"));
    assert!(charge::stated(&(STATED.to_string() + "window_cycles = 16\n")).unwrap_err().contains("2 times"));
}

/// The committed decks state the window that signoff/lutile.toml gives lutile charge.
#[test]
fn committed_decks_state_the_configured_window() {
    let config = std::fs::read_to_string(root().join("signoff/lutile.toml")).unwrap();
    for (deck, window) in lutile::decks::charge_decks() {
        let name = deck.path.trim_start_matches("charge/").trim_end_matches(".sp");
        let post = config.lines().find(|l| l.starts_with("post") && l.contains(&format!("{name}.txt"))).unwrap_or_else(|| panic!("no post line of {name}"));
        let expected = format!("--start {} --period {} --cycles {}", window.start_ns, window.period_ns, window.cycles);
        assert!(post.contains(&expected) && post.contains("--log"), "{post} against {expected}");
    }
}

/// One cycle of a real run against ngspice's own integral of the same current.
#[test]
fn cycle_charge_matches_ngspice_integral() {
    let dir = root().join("build/tests/charge_integral");
    let _ = std::fs::remove_dir_all(&dir);
    // an RC load switched by a clocked switch, drawing from vdd every cycle
    let deck = "* integral check\nvdd vdd 0 1.8\nvclk clk 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)\n\
                s1 vdd a clk 0 sw\n.model sw sw(vt=0.9 ron=1k roff=1e9)\nc1 a 0 20f\nr1 a 0 20k\n\
                .control\nset wr_singlescale\ntran 5p 14n\nwrdata wave.txt i(vdd)\n\
                meas tran q integ i(vdd) from=5n to=9n\necho \"@@ $&q\"\n.endc\n.end\n";
    let text = lutile::spice::run_clean(&dir, "run", deck).unwrap_or_else(|e| panic!("{e}"));
    let line = text.lines().find(|l| l.starts_with("@@ ")).unwrap_or_else(|| panic!("no result:\n{text}"));
    let spice: f64 = line[3..].trim().parse().unwrap();
    let samples = read_wave(&std::fs::read_to_string(dir.join("wave.txt")).unwrap()).unwrap();
    let ours = charge::cycles(&samples, 5e-9, 4e-9, 1).unwrap().charges[0];
    assert!(ours > 0.0 && ((ours + spice) / ours).abs() < 0.01, "lutile {ours} C against ngspice {} C", -spice);
}

// ----------------------------------------------------------------------------
// Cell pair capacitance
// ----------------------------------------------------------------------------

const NETLIST: &str = "* test cell\n.subckt t D D_N VPWR VGND\nC0 D VGND 1.0f\nC1 D D_N 0.5f\nC2 D_N VPWR 0.9e-15\nC3 VPWR VGND 3f\n.ends\n";

#[test]
fn pair_mismatch_in_either_order() {
    let caps = cellpair::capacitances(NETLIST).unwrap();
    // D: 1.0 + 0.5, D_N: 0.5 + 0.9, counted by hand from the lines above
    assert!((caps["D"] - 1.5e-15).abs() < 1e-21 && (caps["D_N"] - 1.4e-15).abs() < 1e-21, "{caps:?}");
    let by_hand = 100.0 * 0.1 / 1.45;
    for pair in [("D", "D_N"), ("D_N", "D")] {
        let f = cellpair::mismatches(&caps, &[(pair.0.to_string(), pair.1.to_string())]).unwrap();
        assert!((f[0].pct - by_hand).abs() < 0.01 * by_hand, "{f:?}");
    }
}

#[test]
fn worst_pair_comes_first() {
    let text = "C0 A VGND 1f\nC1 A_N VGND 1.1f\nC2 B VGND 1f\nC3 B_N VGND 1.3f\n";
    let caps = cellpair::capacitances(text).unwrap();
    for pairs in [vec![("A", "A_N"), ("B", "B_N")], vec![("B", "B_N"), ("A", "A_N")]] {
        let pairs: Vec<(String, String)> = pairs.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
        assert_eq!(cellpair::mismatches(&caps, &pairs).unwrap()[0].a, "B");
    }
}

#[test]
fn missing_partner_and_garbled_capacitor_fail() {
    let caps = cellpair::capacitances(NETLIST).unwrap();
    let error = cellpair::mismatches(&caps, &[("C1".into(), "C2".into())]).unwrap_err();
    assert!(error.contains("C1 has no capacitor"), "{error}");
    assert!(cellpair::capacitances("C0 D VGND\n").unwrap_err().contains("garbled"));
    assert!(cellpair::capacitances("C0 D VGND 1x\n").unwrap_err().contains("not a number"));
}

#[test]
fn dual_rail_cell_without_a_pair_fails() {
    let dir = root().join("build/tests/cellpair_no_pair");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(root().join("tests/cases/dcvs_no_pair.toml"), dir.join("dcvs_no_pair.toml")).unwrap();
    std::fs::copy(root().join("cells/lu_inv_1.toml"), dir.join("lu_inv_1.toml")).unwrap();
    let (ok, text) = lutile(&["cellpair", "build/extracted", "--cells", dir.to_str().unwrap()]);
    assert!(!ok && text.contains("dcvs_no_pair is a dual-rail cell, but no net of it has a partner"), "{text}");
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

#[test]
fn help_and_unknown_options() {
    let (ok, text) = lutile(&["--help"]);
    assert!(ok && text.contains("Usage: lutile") && text.contains("charge"), "{text}");
    for command in ["cell", "lib", "char", "block", "cellpair", "charge"] {
        let (ok, text) = lutile(&[command, "--help"]);
        assert!(ok && text.contains(&format!("Usage: lutile {command}")), "{command}: {text}");
    }
    let (ok, text) = lutile(&["cell", "all", "-o", "build/tests/x", "--bogus"]);
    assert!(!ok && text.contains("--bogus"), "{text}");
}

/// The decks under benches/ are the ones that lutile decks writes.
#[test]
fn committed_decks_are_the_generated_ones() {
    for deck in lutile::decks::all() {
        let path = root().join("benches").join(&deck.path);
        let committed = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
        assert!(committed == deck.text, "{} differs from what lutile decks writes; run it again", path.display());
    }
}
