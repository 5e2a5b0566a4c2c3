// ============================================================================
// block.rs  Adder description, block netlist and its Icarus run
// ============================================================================

use lutile::block::{self, Adder};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

const CASE: &str = "tests/cases/add4.toml";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn adder() -> Adder {
    Adder::read(&root().join(CASE), &root().join("cells")).unwrap_or_else(|e| panic!("{e}"))
}

fn run_folder(name: &str) -> PathBuf {
    let dir = root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Runs lutile block on a case; gives whether it succeeded and what it printed.
fn lutile_block(case: &str, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lutile"))
        .args(["block", case, "-o"])
        .arg(out)
        .current_dir(root())
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr))
}

// ----------------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------------

#[test]
fn bad_descriptions_write_no_netlist() {
    for (case, expected) in [
        ("tests/cases/add4_no_bits.toml", "missing field `bits`"),
        ("tests/cases/add4_three_stages.toml", "3 stages do not divide 4 bits"),
        ("tests/cases/add4_unknown_cell.toml", "unknown cell 'lu_nothing_1'"),
        ("tests/cases/missing_adder.toml", "cannot read"),
    ] {
        let out = run_folder("block_refused");
        let (ok, text) = lutile_block(case, &out);
        assert!(!ok && text.contains(expected), "{case}: {text}");
        assert!(std::fs::read_dir(&out).unwrap().next().is_none(), "{case} wrote into {}", out.display());
    }
}

#[test]
fn latency_must_follow_the_stages() {
    let path = run_folder("block_latency").join("add4.toml");
    let text = std::fs::read_to_string(root().join(CASE)).unwrap().replace("latency = 3", "latency = 2");
    std::fs::write(&path, text).unwrap();
    let error = Adder::read(&path, &root().join("cells")).unwrap_err();
    assert!(error.contains("latency 2"), "{error}");
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

#[test]
fn netlist_holds_the_planned_cells_and_every_output_is_read() {
    let a = adder();
    let netlist = block::netlist(&a, CASE);
    assert_eq!(netlist.muxes, 12);
    assert_eq!(netlist.registers, 21);
    let text = &netlist.text;
    assert_eq!(text.matches("    lu_dcvsmux2_1 ").count(), 12);
    assert_eq!(text.matches("    lu_rzdff_1 ").count(), 21);

    // every net that a register or MUX drives is read by a cell or is a port
    let mut driven = Vec::new();
    let mut read = BTreeSet::new();
    for line in text.lines().filter(|l| l.trim_start().starts_with("lu_")) {
        for connection in line.split(".").skip(1) {
            let (pin, rest) = connection.split_once('(').unwrap();
            let net = rest.split(')').next().unwrap().to_string();
            if ["Q", "Q_N", "X", "X_N", "Y"].contains(&pin) {
                if line.trim_start().starts_with("lu_rzdff_1") || line.trim_start().starts_with("lu_dcvsmux2_1") {
                    driven.push(net);
                }
            } else {
                read.insert(net);
            }
        }
    }
    assert_eq!(driven.len(), 2 * (12 + 21));
    for net in driven {
        let port = ["S[", "S_N[", "CO"].iter().any(|p| net.starts_with(p));
        assert!(port || read.contains(&net), "{net} drives nothing");
    }
}

#[test]
fn clock_tree_reaches_every_clocked_cell() {
    let netlist = block::netlist(&adder(), CASE);
    let text = &netlist.text;
    let mut loads: std::collections::BTreeMap<String, usize> = Default::default();
    for line in text.lines().filter(|l| l.contains(".CLK(")) {
        let net = line.split(".CLK(").nth(1).unwrap().split(')').next().unwrap();
        let drivers: Vec<&str> = text.lines().filter(|l| l.contains(&format!(".Y({net})"))).collect();
        assert_eq!(drivers.len(), 1, "{net} has no single driver");
        assert!(drivers[0].trim_start().starts_with("lu_buf_4 "), "{net} is driven by {}", drivers[0]);
        *loads.entry(net.to_string()).or_default() += 1;
    }
    // eleven last buffers of three clocked cells each, under one root, behind the port's pair
    assert_eq!(loads.len(), 11, "{loads:?}");
    assert!(loads.values().all(|n| *n == 3), "{loads:?}");
    assert_eq!((netlist.buffers, netlist.inverters), (12, 2));
    assert_eq!(text.matches(".A(ck0_0)").count(), 11);
    assert_eq!(text.matches(".A(CLK)").count(), 1);
    assert_eq!(text.matches("    lu_inv_1 ").count(), 2);
}

#[test]
fn clock_fanout_must_reach_every_clocked_cell() {
    let dir = run_folder("block_fanout");
    for (fanout, expected) in [("[11, 2]", "reaches 22 clocked cells, and the adder has 33"), ("[12, 3]", "reaches 36"), ("[]", "one or more levels"), ("[33, 0]", "one or more levels")] {
        let path = dir.join("add4.toml");
        let text = std::fs::read_to_string(root().join(CASE)).unwrap().replace("fanout = [11, 3]", &format!("fanout = {fanout}"));
        std::fs::write(&path, text).unwrap();
        let error = Adder::read(&path, &root().join("cells")).unwrap_err();
        assert!(error.contains(expected), "{fanout}: {error}");
    }
    // one level of 33 reads
    let path = dir.join("add4.toml");
    std::fs::write(&path, std::fs::read_to_string(root().join(CASE)).unwrap().replace("fanout = [11, 3]", "fanout = [33]")).unwrap();
    let flat = block::netlist(&Adder::read(&path, &root().join("cells")).unwrap(), "flat");
    assert_eq!((flat.buffers, flat.text.matches(".CLK(ck0_0)").count()), (1, 33));
}

// ----------------------------------------------------------------------------
// Patterns
// ----------------------------------------------------------------------------

#[test]
fn patterns_are_the_specified_ones() {
    let a: Vec<u32> = block::sine().iter().map(|o| o.a).collect();
    assert_eq!(a, vec![8, 10, 13, 14, 15, 14, 13, 10, 8, 5, 2, 1, 0, 1, 2, 5]);
    let b: Vec<u32> = block::sine().iter().map(|o| o.b).collect();
    assert_eq!(b, vec![10, 11, 8, 15, 13, 0, 7, 4, 5, 4, 7, 0, 13, 15, 8, 11]);
    let x: String = block::prbs_bits().iter().map(|b| b.to_string()).collect();
    assert_eq!(x, "1001011001111100011011101010000");
    // every full adder sees all eight combinations of its inputs over the PRBS
    assert_eq!(block::prbs().len(), 31);
}

// ----------------------------------------------------------------------------
// Icarus run
// ----------------------------------------------------------------------------

/// vvp's messages about an SDF that leave every delay read: the header's voltage and
/// temperature, which OpenSTA writes as min::max without the typical value that vvp takes,
/// and the timing checks, which Icarus does not simulate from the Verilog views either.
fn harmless(message: &str, sdf: &str) -> bool {
    if message.contains("TIMINGCHECK not supported") {
        return true;
    }
    let Some((line, what)) = message.strip_prefix("SDF ERROR: add4.sdf:").and_then(|r| r.split_once(':')) else { return false };
    let header = line.parse::<usize>().ok().and_then(|n| sdf.lines().nth(n - 1)).map(|l| l.trim_start()).unwrap_or("");
    what.trim() == "Chosen value not defined." && (header.starts_with("(VOLTAGE") || header.starts_with("(TEMPERATURE"))
}

#[test]
fn only_header_and_timing_check_messages_are_harmless() {
    let sdf = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (VOLTAGE 1.600::1.600)\n (IOPATH A Y (0.1::0.2))\n";
    assert!(harmless("SDF ERROR: add4.sdf:3: Chosen value not defined.", sdf));
    assert!(!harmless("SDF ERROR: add4.sdf:4: Chosen value not defined.", sdf));
    assert!(!harmless("SDF ERROR: add4.sdf:3: Invalid/malformed COND", sdf));
    assert!(harmless("SDF WARNING: add4.sdf:547: TIMINGCHECK not supported.", sdf));
    assert!(!harmless("Error: Could not find net. Did you run iverilog with '-ginterconnect'?", sdf));
}

fn icarus(name: &str, operands: &[block::Operands]) -> Vec<block::Sample> {
    icarus_with(name, operands, None)
}

/// The Icarus run, with the data moving at a drive and the delays of an SDF file where one
/// is given.
fn icarus_with(name: &str, operands: &[block::Operands], timed: Option<(block::Drive, &Path)>) -> Vec<block::Sample> {
    let a = adder();
    let dir = run_folder(name);
    let netlist = block::netlist(&a, CASE);
    std::fs::write(dir.join("add4.v"), &netlist.text).unwrap();
    let bench = match timed {
        None => block::testbench(&a, operands),
        Some((drive, sdf)) => {
            std::fs::copy(sdf, dir.join("add4.sdf")).unwrap_or_else(|e| panic!("{}: {e} (make blocksta writes it)", sdf.display()));
            block::testbench_with(&a, operands, drive, Some("add4.sdf"))
        }
    };
    std::fs::write(dir.join("bench.v"), bench).unwrap();
    let mut args: Vec<String> = vec!["-g2005".into(), "-gspecify".into(), "-o".into(), "bench.vvp".into(), "bench.v".into(), "add4.v".into()];
    if timed.is_some() {
        // the SDF's INTERCONNECT delays need it
        args.insert(2, "-ginterconnect".into());
    }
    for cell in ["lu_dcvsmux2_1", "lu_rzdff_1", "lu_inv_1", "lu_buf_4"] {
        args.push(root().join("verilog").join(format!("{cell}.v")).display().to_string());
    }
    let compile = Command::new("iverilog").args(&args).current_dir(&dir).output().expect("iverilog is needed by this test");
    assert!(compile.status.success(), "iverilog in {}: {}", dir.display(), String::from_utf8_lossy(&compile.stderr));
    let run = Command::new("vvp").args(["-n", "bench.vvp"]).current_dir(&dir).output().expect("vvp is needed by this test");
    let text = String::from_utf8_lossy(&run.stdout).into_owned();
    let errors = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(run.status.success(), "vvp in {}: {text}{errors}", dir.display());
    // an SDF that vvp cannot apply in full is a failed run, not a run without those delays
    let sdf = std::fs::read_to_string(dir.join("add4.sdf")).unwrap_or_default();
    let complaints: Vec<&str> = text
        .lines()
        .chain(errors.lines())
        .filter(|l| (l.contains("Error") || l.contains("ERROR") || l.contains("SDF") || l.contains("Warning")) && !harmless(l, &sdf))
        .collect();
    assert!(complaints.is_empty(), "vvp in {}:\n{}", dir.display(), complaints.join("\n"));
    block::samples(&text).unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
}

#[test]
fn block_adds_the_sine_and_the_prbs_with_its_latency() {
    let latency = adder().adder.latency as usize;
    for (name, operands) in [("block_sine", block::sine()), ("block_prbs", block::prbs())] {
        let found = icarus(name, &operands);
        let errors = block::mismatches(&operands, &found, 4, latency);
        assert!(errors.is_empty(), "{name}: {}", errors.join("\n"));
        // one cycle early or late must not pass
        for shifted in [latency - 1, latency + 1] {
            assert!(!block::mismatches(&operands, &found, 4, shifted).is_empty(), "{name} also passes with a latency of {shifted}");
        }
    }
}

/// The data rails' rise and return to zero after the port's edges at a corner, from the
/// SDC's `set drive {CORNER {RISE FALL} ...}` line.
fn sdc_drive(sdc: &str, corner: &str) -> block::Drive {
    let line = sdc.lines().find(|l| l.starts_with("set drive {")).expect("the SDC has no 'set drive' line");
    let at = line.find(&format!("{corner} {{")).unwrap_or_else(|| panic!("the SDC's drive names no {corner}"));
    let rest = &line[at + corner.len() + 2..];
    let values: Vec<f64> = rest[..rest.find('}').unwrap()].split_whitespace().map(|w| w.parse().unwrap()).collect();
    assert_eq!(values.len(), 2, "{line}");
    block::Drive { rise: values[0], fall: values[1] }
}

/// The routed block with the delays that OpenSTA writes from its extracted wires at ss and
/// ff (make blocksta), the data moving as the SDC states at that corner: the sums come out
/// with the latency at both corners.
#[test]
fn timed_block_adds_with_the_delays_of_ss_and_ff() {
    let latency = adder().adder.latency as usize;
    let sdc = std::fs::read_to_string(root().join("flow/block/add4.sdc")).unwrap();
    for corner in ["ss_100C_1v60", "ff_100C_1v95"] {
        let drive = sdc_drive(&sdc, corner);
        let sdf = root().join("build/blocksta").join(corner).join("add4.sdf");
        for (name, operands) in [("sine", block::sine()), ("prbs", block::prbs())] {
            let found = icarus_with(&format!("block_{name}_{corner}"), &operands, Some((drive, &sdf)));
            let errors = block::mismatches(&operands, &found, 4, latency);
            assert!(errors.is_empty(), "{name} at {corner}: {}", errors.join("\n"));
        }
    }
}

#[test]
fn garbled_bench_output_fails() {
    assert!(block::samples("cycle 0 s = 0101 s_n = 1010 co = 0\n").is_err());
    assert!(block::samples("cycle 1 s = 0101 s_n = 1010 co = 0 co_n = 1\n").is_err());
    assert!(block::samples("").is_err());
    let found = block::samples("cycle 0 s = 0x01 s_n = 1010 co = 0 co_n = 1\n").unwrap();
    assert_eq!(found[0].s, None);
}
