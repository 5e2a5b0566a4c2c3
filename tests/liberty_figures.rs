// ============================================================================
// liberty_figures.rs  Committed Liberty figures against second calculations
// ============================================================================

use lutile::characterise::deck;
use lutile::corner::model_lines;
use lutile::verilog::{SPECIFY_LOAD, SPECIFY_SLEW};
use std::path::{Path, PathBuf};

const TYPICAL: &str = "lib/lutile__tt_025C_1v80.lib";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

/// The text of a group `head` (such as "cell (lu_inv_1)") from its opening brace to its end.
fn group<'a>(text: &'a str, head: &str) -> &'a str {
    let start = text.find(head).unwrap_or_else(|| panic!("no {head} in the Liberty text"));
    let open = start + text[start..].find('{').expect("an opening brace");
    let mut depth = 0;
    for (i, c) in text[open..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return &text[start..open + i + 1];
                }
            }
            _ => {}
        }
    }
    panic!("{head} is not closed");
}

fn numbers(text: &str, key: &str) -> Vec<f64> {
    let start = text.find(&format!("{key} (")).unwrap_or_else(|| panic!("no {key} in {text}"));
    let end = start + text[start..].find(");").expect("a closed list");
    text[start + key.len() + 2..end]
        .replace(['"', '\\', '\n'], " ")
        .split([',', ' '])
        .filter(|w| !w.trim().is_empty())
        .map(|w| w.trim().parse().unwrap_or_else(|_| panic!("'{w}' is not a number")))
        .collect()
}

/// Value of a table at one index point, which must be on the index.
fn table_at(table: &str, x: f64, y: f64) -> f64 {
    let i1 = numbers(table, "index_1");
    let i2 = numbers(table, "index_2");
    let values = numbers(table, "values");
    let i = i1.iter().position(|v| (v - x).abs() < 1e-9).unwrap_or_else(|| panic!("{x} is not on index_1 {i1:?}"));
    let j = i2.iter().position(|v| (v - y).abs() < 1e-9).unwrap_or_else(|| panic!("{y} is not on index_2 {i2:?}"));
    values[i * i2.len() + j]
}

/// The timing group of `pin` related to `related` whose text holds `kind`.
fn timing<'a>(lib: &'a str, cell: &str, pin: &str, related: &str, kind: &str) -> &'a str {
    let cell = group(lib, &format!("cell ({cell})"));
    let pin = group(cell, &format!("pin ({pin})"));
    let mut rest = pin;
    while let Some(at) = rest.find("timing ()") {
        let g = group(&rest[at..], "timing ()");
        if g.contains(&format!("related_pin : \"{related}\"")) && g.contains(kind) {
            return g;
        }
        rest = &rest[at + g.len()..];
    }
    panic!("no timing of {related} with {kind}");
}

fn ngspice(dir: &Path, deck: &str) -> String {
    lutile::spice::run_clean(dir, "run", deck).unwrap_or_else(|e| panic!("{e}"))
}

fn results(text: &str) -> Vec<f64> {
    let line = text.lines().find(|l| l.starts_with("@@ ")).unwrap_or_else(|| panic!("no result line in:\n{text}"));
    line[3..].split_whitespace().map(|w| w.parse().unwrap_or_else(|_| panic!("'{w}' in '{line}' is not a number"))).collect()
}

fn models() -> String {
    model_lines(&lutile::corner::kit_models(), "tt").unwrap_or_else(|e| panic!("{e}"))
}

/// The netlist that `signoff extract` wrote for the cell, which make char characterised.
fn extracted(cell: &str) -> PathBuf {
    let path = root().join("build/extracted").join(format!("{cell}.spice"));
    assert!(path.exists(), "{} is missing: run make char first, which extracts every cell", path.display());
    path
}

// ----------------------------------------------------------------------------
// Inverter delay against a hand estimate
// ----------------------------------------------------------------------------

/// Each edge of lu_inv_1 at a 10 ps input slew and 60 fF is estimated as C * VDD / 2 / I,
/// where C is the load and the wiring capacitance of Y in the extracted netlist, and I is the
/// mean of the pulling device's current at VDS = VDD and VDD / 2 with VGS = VDD, from ngspice
/// on the lone device.  The table must lie within 15 % of it, and the estimates of the two
/// edges differ by more than that, so swapped edges fail too.
#[test]
fn inverter_delay_matches_a_hand_estimate() {
    let lib = read(&root().join(TYPICAL));
    let fall = table_at(group(timing(&lib, "lu_inv_1", "Y", "A", "cell_fall"), "cell_fall"), 0.01, 0.06);
    let rise = table_at(group(timing(&lib, "lu_inv_1", "Y", "A", "cell_rise"), "cell_rise"), 0.01, 0.06);

    // wiring capacitance of Y, each capacitor counted once; the one to A twice, since A moves
    // the other way
    let mut wiring = 0.0;
    for line in read(&extracted("lu_inv_1")).lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 4 && words[0].starts_with('C') && (words[1] == "Y" || words[2] == "Y") {
            let value: f64 = words[3].parse().unwrap();
            let other = if words[1] == "Y" { words[2] } else { words[1] };
            wiring += if other == "A" { 2.0 * value } else { value };
        }
    }
    assert!(wiring > 0.0 && wiring < 5e-15, "wiring capacitance of Y: {wiring}");

    let deck = format!(
        "* device currents\n{}.temp 25\nvd d 0 1.8\nvg g 0 1.8\nvdp dp 0 0\nvgp gp 0 0\nvs s 0 1.8\n\
         xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nxp dp gp s s sky130_fd_pr__pfet_01v8 w=0.61 l=0.15\n\
         .control\nlet in1 = 0\nlet in2 = 0\nlet ip1 = 0\nlet ip2 = 0\nop\nlet const.in1 = -i(vd)\nlet const.ip1 = i(vdp)\n\
         alter vd dc 0.9\nalter vdp dc 0.9\nop\nlet const.in2 = -i(vd)\nlet const.ip2 = i(vdp)\n\
         echo \"@@ $&in1 $&in2 $&ip1 $&ip2\"\n.endc\n.end\n",
        models()
    );
    let out = ngspice(&root().join("build/tests/inv_hand"), &deck);
    let r = results(&out);
    let (n_mean, p_mean) = ((r[0] + r[1]) / 2.0, (r[2] + r[3]) / 2.0);
    let c = 60e-15 + wiring;
    let fall_estimate = c * 0.9 / n_mean * 1e9;
    let rise_estimate = c * 0.9 / p_mean * 1e9;

    let near = |table: f64, estimate: f64| (table / estimate - 1.0).abs() < 0.15;
    assert!(near(fall, fall_estimate), "cell_fall {fall} ns against the estimate {fall_estimate} ns");
    assert!(near(rise, rise_estimate), "cell_rise {rise} ns against the estimate {rise_estimate} ns");
    assert!(!near(rise, fall_estimate) && !near(fall, rise_estimate), "the estimates cannot tell the edges apart");
}

// ----------------------------------------------------------------------------
// Flip-flop setup against a second simulation
// ----------------------------------------------------------------------------

/// The setup of D at a 20 ps clock slew and a 250 ps D slew is checked in a plain transient
/// of the extracted flip-flop: with D's 50 % point twice the setup before the clock's, the
/// master's output M rises within 10 % of its time with early data, and with half the setup
/// it does not.  In these runs D starts to return to zero at the clock's 50 % point, or
/// right after its own rise where that ends later, as in the characterisation's setup runs.  The hold's bound, D returning to zero that long before
/// the edge, stores too.
/// Every run starts from the register's start levels of the cell source, as the
/// characterisation's runs do, since the operating point leaves SM and SM_N floating.
#[test]
fn flip_flop_setup_holds_in_a_second_simulation() {
    let lib = read(&root().join(TYPICAL));
    let setup = table_at(group(timing(&lib, "lu_rzdff_1", "D", "CLK", "setup_falling"), "rise_constraint"), 0.02, 0.25);
    let hold = table_at(group(timing(&lib, "lu_rzdff_1", "D", "CLK", "hold_falling"), "fall_constraint"), 0.02, 0.25);
    assert!(setup > 0.02, "setup {setup} ns is too small to be told from half of it");

    // clock high at 0.2 ns, falling edge's 50 % point at 2.0 ns; D ramps over 250 ps / 0.6
    let d_ramp = 0.25 / deck::RAMP_SHARE;
    let clock_ramp = 0.02 / deck::RAMP_SHARE;
    let edge = 2.0;
    // the hold case rises 1.5 ns before the edge, 1.3 ns after the clock's rise, so that it
    // can return to zero at the hold's bound of -1 ns
    let cases = [("early", 1.0, None), ("twice", 2.0 * setup, None), ("half", setup / 2.0, None), ("hold", 1.5, Some(hold))];
    // results are kept in the const plot, since each run makes a new plot
    let mut control = String::from(".control\n");
    for (name, _, _) in cases {
        control += &format!("let r_{name} = 0\nlet s_{name} = 0\n");
    }
    for (name, before, fall) in cases {
        let rise = edge - before - d_ramp / 2.0;
        let mut d = format!("0 0 {rise}n 0 {}n 1.8", rise + d_ramp);
        // as in the characterisation's setup runs, D starts to fall at the clock's 50 % point,
        // or right after its own rise where that ends later
        let down = match fall {
            Some(after) => edge + after - d_ramp / 2.0,
            None => edge.max(rise + d_ramp + deck::NOT_BEFORE_GAP),
        };
        assert!(down > rise + d_ramp, "{name}: D would return to zero before it has risen");
        d += &format!(" {down}n 1.8 {}n 0", down + d_ramp);
        control += &format!(
            "alter @vd[pwl] = [ {} ]\ntran 2p 3.5n\nmeas tran t_{name} when v(xdut.m)=0.9 rise=1 td={}n\nmeas tran n_{name} max v(xdut.m_n) from={}n to=3.5n\n\
             let const.r_{name} = t_{name}\nlet const.s_{name} = n_{name}\n",
            d.replace('n', "e-9"),
            edge - 0.1,
            edge
        );
    }
    control += "echo \"@@ $&r_early $&r_twice $&r_half $&r_hold $&s_early $&s_twice $&s_half $&s_hold\"\n.endc\n.end\n";
    let deck = format!(
        "* setup of lu_rzdff_1\n{}.temp 25\n.include {}\n.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n\
         xdut clk d d_n q q_n vpwr vgnd vpb vnb lu_rzdff_1\nvvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvvpb vpb 0 1.8\nvvnb vnb 0 0\n\
         vclk clk 0 pwl(0 0 0.2n 0 0.25n 1.8 {}n 1.8 {}n 0)\nvd d 0 pwl(0 0 1 0)\nvd_n d_n 0 0\ncq q 0 2f\ncqn q_n 0 2f\n{control}",
        models(),
        extracted("lu_rzdff_1").display(),
        edge - clock_ramp / 2.0,
        edge + clock_ramp / 2.0
    );
    let source = lutile::source::CellSource::read(&root().join("cells/lu_rzdff_1.toml")).unwrap_or_else(|e| panic!("{e}"));
    let start = &source.cell.register.as_ref().expect("lu_rzdff_1 is a register").start;
    assert!(!start.is_empty(), "lu_rzdff_1 gives no start levels");
    let ic: String = start.iter().map(|(net, level)| format!(".ic v(xdut.{})={}\n", net.to_lowercase(), 1.8 * f64::from(*level))).collect();
    let deck = deck.replacen("vclk clk 0", &format!("{ic}vclk clk 0"), 1);
    let out = ngspice(&root().join("build/tests/dff_setup"), &deck);
    let r = results(&out);
    let delay = |t: f64| t - edge * 1e-9;
    let reference = delay(r[0]);
    for (k, name) in ["early", "twice", "half", "hold"].iter().enumerate() {
        assert!(r[4 + k] < 0.18, "{name}: M_N rose to {} V", r[4 + k]);
    }
    assert!(delay(r[1]) <= 1.1 * reference, "D twice the setup ahead: M after {} s against {reference} s", delay(r[1]));
    assert!(delay(r[3]) <= 1.1 * reference, "D returning to zero at the hold: M after {} s against {reference} s", delay(r[3]));
    assert!(delay(r[2]) > 1.1 * reference, "D half the setup ahead: M after {} s, within 10 % of {reference} s", delay(r[2]));
}

/// The opening check of D at a 20 ps clock slew and a 250 ps D slew, in a plain transient of
/// the extracted flip-flop from the register's start levels: a first high phase, a low
/// phase, then the opening rise of CLK.  The table gives the search's bound, -1.0 ns, since
/// MHD holds the master's head low while a rail that rose in the low phase stays high.  With
/// D's 50 % point at that bound, and 0.5 ns earlier, Q stays below a tenth of VDD in the
/// phase that the edge opens; a control run whose D rises in the first high phase and
/// returns to zero after its fall shows Q in that phase, so the run can tell.
#[test]
fn flip_flop_opening_holds_in_a_second_simulation() {
    let lib = read(&root().join(TYPICAL));
    let opening = table_at(group(timing(&lib, "lu_rzdff_1", "D", "CLK", "hold_rising"), "rise_constraint"), 0.02, 0.25);
    assert!((opening - deck::SEARCH_LOW).abs() < 1e-9, "opening {opening} ns is not the search's bound of {} ns", deck::SEARCH_LOW);
    let d_ramp = 0.25 / deck::RAMP_SHARE;
    let clock_ramp = 0.02 / deck::RAMP_SHARE;
    let open = 3.0; // 50 % point of the opening edge
    let source = lutile::source::CellSource::read(&root().join("cells/lu_rzdff_1.toml")).unwrap_or_else(|e| panic!("{e}"));
    let start = &source.cell.register.as_ref().expect("lu_rzdff_1 is a register").start;
    let ic: String = start.iter().map(|(net, level)| format!(".ic v(xdut.{})={}\n", net.to_lowercase(), 1.8 * f64::from(*level))).collect();
    // D's pwl points: the two runs at and before the bound rise in the low phase and stay
    // high; the control rises in the first high phase and returns to zero 70 ps after its end
    let rise_at = |mid: f64| (mid - d_ramp / 2.0, mid + d_ramp / 2.0);
    let (b0, b1) = rise_at(open + opening);
    let (e0, e1) = rise_at(open + opening - 0.5);
    let (c0, c1) = rise_at(0.5);
    let (c2, c3) = (1.2 + clock_ramp + 0.07, 1.2 + clock_ramp + 0.07 + d_ramp);
    let cases = [
        ("bound", format!("0 0 {:e} 0 {:e} 1.8", b0 * 1e-9, b1 * 1e-9)),
        ("earlier", format!("0 0 {:e} 0 {:e} 1.8", e0 * 1e-9, e1 * 1e-9)),
        ("control", format!("0 0 {:e} 0 {:e} 1.8 {:e} 1.8 {:e} 0", c0 * 1e-9, c1 * 1e-9, c2 * 1e-9, c3 * 1e-9)),
    ];
    assert!(e0 > 1.2 + clock_ramp, "the earlier run's D must rise after the first fall");
    let mut control = String::from(".control\nlet s_bound = 0\nlet s_earlier = 0\nlet s_control = 0\n");
    for (name, pwl) in &cases {
        control += &format!(
            "alter @vd[pwl] = [ {pwl} ]\ntran 2p 5n\nmeas tran q_{name} max v(q) from={:e} to={:e}\nlet const.s_{name} = q_{name}\n",
            (open - clock_ramp / 2.0) * 1e-9,
            (open + 0.95) * 1e-9
        );
    }
    control += "echo \"@@ $&s_bound $&s_earlier $&s_control\"\n.endc\n.end\n";
    let deck = format!(
        "* opening of lu_rzdff_1\n{}.temp 25\n.include {}\n.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n\
         xdut clk d d_n q q_n vpwr vgnd vpb vnb lu_rzdff_1\nvvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvvpb vpb 0 1.8\nvvnb vnb 0 0\n{ic}\
         vclk clk 0 pwl(0 0 0.2n 0 {}n 1.8 1.2n 1.8 {}n 0 {}n 0 {}n 1.8 {}n 1.8 {}n 0)\nvd d 0 pwl(0 0 1 0)\nvd_n d_n 0 0\ncq q 0 2f\ncqn q_n 0 2f\n{control}",
        models(),
        extracted("lu_rzdff_1").display(),
        0.2 + clock_ramp,
        1.2 + clock_ramp,
        open - clock_ramp / 2.0,
        open + clock_ramp / 2.0,
        open + 1.0,
        open + 1.0 + clock_ramp
    );
    let out = ngspice(&root().join("build/tests/dff_opening"), &deck);
    let r = results(&out);
    assert!(r[0] < 0.18, "D rising at the opening bound: Q reached {} V in the opened phase", r[0]);
    assert!(r[1] < 0.18, "D rising 0.5 ns before the opening bound: Q reached {} V in the opened phase", r[1]);
    assert!(r[2] > 0.9 * 1.8, "D captured in the first high phase: Q stayed at {} V in the opened phase, so the run cannot tell", r[2]);
}

/// The rise of Q from the CLK rise holds for both rails at zero, as the input rule has them
/// while CLK is low, and names that state to SDF in the Verilog form that Icarus reads.
#[test]
fn flip_flop_rise_names_its_state_for_sdf() {
    let lib = read(&root().join(TYPICAL));
    let rise = timing(&lib, "lu_rzdff_1", "Q", "CLK", "rising_edge");
    assert!(rise.contains("when : \"!D & !D_N\";"), "{rise}");
    assert!(rise.contains("sdf_cond : \"D == 1'b0 && D_N == 1'b0\";"), "{rise}");
}

// ----------------------------------------------------------------------------
// Verilog specify delays
// ----------------------------------------------------------------------------

/// Each specify delay of the committed Verilog views is the typical table's entry at the
/// specify point, rise first.
#[test]
fn specify_delays_are_the_typical_entries() {
    let lib = read(&root().join(TYPICAL));
    let verilog = read(&root().join("verilog/lu_inv_1.v"));
    let line = verilog.lines().find(|l| l.contains("(A => Y)")).expect("a specify path of lu_inv_1");
    let inner = &line[line.find("= (").unwrap() + 3..line.rfind(')').unwrap()];
    let values: Vec<f64> = inner.split(',').map(|w| w.trim().parse().unwrap()).collect();
    let rise = table_at(group(timing(&lib, "lu_inv_1", "Y", "A", "cell_rise"), "cell_rise"), SPECIFY_SLEW, SPECIFY_LOAD / 1000.0);
    let fall = table_at(group(timing(&lib, "lu_inv_1", "Y", "A", "cell_fall"), "cell_fall"), SPECIFY_SLEW, SPECIFY_LOAD / 1000.0);
    assert!((values[0] - rise).abs() < 0.0006 && (values[1] - fall).abs() < 0.0006, "specify {values:?}, tables rise {rise} fall {fall}");
}
