// ============================================================================
// characterise.rs  Characterisation plan, output reader and tables
// ============================================================================

use lutile::characterise::deck::{self, Builder, Run};
use lutile::characterise::plan::{self, ArcKind, Check, Plan};
use lutile::characterise::table::{self, Sample};
use lutile::characterise::measure;
use lutile::corner::model_lines;
use lutile::source::CellSource;
use std::path::{Path, PathBuf};

const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn source(cell: &str) -> CellSource {
    CellSource::read(&root().join("cells").join(format!("{cell}.toml"))).unwrap_or_else(|e| panic!("{e}"))
}

fn inverter_run() -> (Plan, Run) {
    let s = source("lu_inv_1");
    let plan = plan::plan(&s).unwrap();
    let builder = Builder { plan: &plan, inputs: &s.cell.inputs, outputs: &s.cell.outputs, vdd: 1.8 };
    let run = builder.arc(0, &plan.arcs[0], 0, 0.04, 2.0);
    (plan.clone(), run)
}

/// A result line holding every measure of the run, with the given text in place of one.
fn result_line(run: &Run, replace: Option<(&str, &str)>) -> String {
    let words: Vec<String> = run
        .measures
        .iter()
        .map(|(name, _)| match replace {
            Some((n, text)) if n == name => text.to_string(),
            _ => format!("{name}=1.5E-11"),
        })
        .collect();
    format!("@@ {} {}", run.id, words.join(" "))
}

fn assert_names_point(error: &str) {
    for part in ["lu_inv_1", CORNER, "slew 0.04 ns", "load 2 fF"] {
        assert!(error.contains(part), "the message does not name {part}: {error}");
    }
}

// ----------------------------------------------------------------------------
// Plans
// ----------------------------------------------------------------------------

#[test]
fn mux_plan_has_clock_and_data_arcs() {
    let plan = plan::plan(&source("lu_dcvsmux2_1")).unwrap();
    let clock: Vec<_> = plan.arcs.iter().filter(|a| a.kind == ArcKind::Clock).collect();
    let data: Vec<_> = plan.arcs.iter().filter(|a| a.kind == ArcKind::Data).collect();
    assert_eq!(clock.len(), 2);
    assert_eq!(data.len(), 8);
    // the selected rail high, the other pair in any of its three legal states
    assert!(clock.iter().all(|a| a.states.len() == 6), "clock arc states: {:?}", clock.iter().map(|a| a.states.len()).collect::<Vec<_>>());
    assert!(data.iter().all(|a| a.states.len() == 3));
    assert_eq!(plan.leakage.len(), 16);
    for arc in &plan.arcs {
        for state in &arc.states {
            for (a, b) in [("S", "S_N"), ("A0", "A0_N"), ("A1", "A1_N")] {
                assert!(!(state.values.get(a) == Some(&true) && state.values.get(b) == Some(&true)), "{} has both {a} and {b} high", arc.name());
            }
        }
    }
}

#[test]
fn flip_flop_plan_has_edges_and_checks() {
    let plan = plan::plan(&source("lu_rzdff_1")).unwrap();
    assert_eq!(plan.arcs.len(), 2);
    assert!(plan.arcs.iter().all(|a| a.kind == ArcKind::Register && a.states.len() == 2));
    let checks: Vec<(String, Check)> = plan.constraints.iter().map(|c| (c.pin.clone(), c.check)).collect();
    for pin in ["D", "D_N"] {
        assert!(checks.contains(&(pin.to_string(), Check::Setup)) && checks.contains(&(pin.to_string(), Check::Hold)), "{checks:?}");
        assert!(checks.contains(&(pin.to_string(), Check::Opening)), "{checks:?}");
    }
    // the opening check watches the output that shows the pin's rail
    let watched: Vec<(&str, &str)> = plan.constraints.iter().filter(|c| c.check == Check::Opening).map(|c| (c.pin.as_str(), c.stores.as_str())).collect();
    assert_eq!(watched, vec![("D", "Q"), ("D_N", "Q_N")]);
    assert_eq!(plan.loads, table::REGISTER_LOADS.to_vec());
}

/// A static cell's loads are the base grid's times its drive: 4 for the buffer, 1 for the
/// inverter.
#[test]
fn loads_follow_the_drive() {
    let buffer = plan::plan(&source("lu_buf_4")).unwrap();
    assert_eq!(buffer.loads, vec![2.0, 8.0, 28.0, 80.0, 240.0]);
    assert_eq!(plan::plan(&source("lu_inv_1")).unwrap().loads, table::LOADS.to_vec());
}

#[test]
fn register_without_master_nets_is_refused() {
    let mut s = source("lu_rzdff_1");
    s.cell.register.as_mut().unwrap().master = None;
    let error = plan::plan(&s).unwrap_err();
    assert!(error.contains("master"), "{error}");
}

#[test]
fn inverter_is_negative_unate() {
    let plan = plan::plan(&source("lu_inv_1")).unwrap();
    assert_eq!(plan.arcs.len(), 1);
    assert_eq!(plan.arcs[0].kind, ArcKind::Static(plan::Sense::Negative));
    assert!(plan::plan(&source("lu_tap_1")).unwrap().arcs.is_empty());
}

// ----------------------------------------------------------------------------
// Output reader
// ----------------------------------------------------------------------------

#[test]
fn complete_output_is_read() {
    let (_, run) = inverter_run();
    let text = format!("@@ begin {}\n{}\n", run.id, result_line(&run, None));
    let figures = measure::parse(&text, std::slice::from_ref(&run), CORNER).unwrap();
    assert_eq!(figures[&run.id]["d_first"], 1.5e-11);
}

#[test]
fn missing_measurement_fails() {
    let (_, run) = inverter_run();
    let line = result_line(&run, None).replace(" s_first=1.5E-11", "");
    let text = format!("@@ begin {}\n{line}\n", run.id);
    let error = measure::parse(&text, std::slice::from_ref(&run), CORNER).unwrap_err();
    assert!(error.contains("s_first is missing"), "{error}");
    assert_names_point(&error);
}

#[test]
fn missing_result_line_fails() {
    let (_, run) = inverter_run();
    let error = measure::parse(&format!("@@ begin {}\n", run.id), std::slice::from_ref(&run), CORNER).unwrap_err();
    assert!(error.contains("no result"), "{error}");
    assert_names_point(&error);
}

#[test]
fn garbled_line_fails() {
    let (_, run) = inverter_run();
    let text = format!("@@ begin {}\n{}\n", run.id, result_line(&run, Some(("d_first", "d_first1.5E-11"))));
    let error = measure::parse(&text, std::slice::from_ref(&run), CORNER).unwrap_err();
    assert!(error.contains("garbled"), "{error}");
    assert_names_point(&error);

    let text = format!("@@ begin {}\n{}\n", run.id, result_line(&run, Some(("d_first", "d_first=1.5E-1x"))));
    let error = measure::parse(&text, std::slice::from_ref(&run), CORNER).unwrap_err();
    assert!(error.contains("d_first gave no number"), "{error}");
}

#[test]
fn failed_measure_fails() {
    let (_, run) = inverter_run();
    let failed = " meas tran d_first trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!";
    let text = format!("@@ begin {}\n{failed}\nError: &d_first: no such variable.\n{}\n", run.id, result_line(&run, Some(("d_first", "d_first="))));
    let error = measure::parse(&text, std::slice::from_ref(&run), CORNER).unwrap_err();
    assert!(error.contains("failed"), "{error}");
    assert_names_point(&error);
}

#[test]
fn levels_just_either_side_of_the_thresholds() {
    use lutile::characterise::judge_levels;
    let figures = |name: &str, v: f64| [(name.to_string(), v)].into_iter().collect::<measure::Figures>();
    // 90 % and 10 % of 1.8 V are 1.62 V and 0.18 V
    assert!(judge_levels(&figures("v_high", 1.621), 1.8).is_ok());
    assert!(judge_levels(&figures("v_high", 1.619), 1.8).unwrap_err().contains("reached only 1.619"));
    for name in ["other_x_n", "v_before", "max_x"] {
        assert!(judge_levels(&figures(name, 0.179), 1.8).is_ok(), "{name}");
        assert!(judge_levels(&figures(name, 0.181), 1.8).unwrap_err().contains("0.181"), "{name}");
    }
}

/// A search's result line, as the deck echoes it.
fn constraint(value: &str, low_passes: &str, safe_passes: &str) -> measure::Figures {
    [("value", value), ("reference", "1e-10"), ("low_passes", low_passes), ("safe_passes", safe_passes)]
        .iter()
        .map(|(k, v)| (k.to_string(), v.parse::<f64>().unwrap()))
        .collect()
}

#[test]
fn constraint_search_whose_safe_end_fails_has_no_value() {
    use lutile::characterise::constraint_value;
    // every trial failed, the start value stood: refused, since the safe end failed too
    let error = constraint_value(&constraint("0.5e-9", "0", "0")).unwrap_err();
    assert!(error.contains("safe end"), "{error}");
    // a found value, and the search's bound marked as one
    assert_eq!(constraint_value(&constraint("0.075e-9", "0", "1")).unwrap(), (0.075, false));
    assert_eq!(constraint_value(&constraint("-1e-9", "1", "1")).unwrap(), (-1.0, true));
    // a flag that is neither 0 nor 1, or missing
    assert!(constraint_value(&constraint("0.075e-9", "0.5", "1")).is_err());
    let mut missing = constraint("0.075e-9", "0", "1");
    missing.remove("safe_passes");
    assert!(constraint_value(&missing).unwrap_err().contains("safe_passes is missing"));
}

/// A search deck judges its safe end as every trial is, and prints the flag.
#[test]
fn search_deck_judges_its_safe_end() {
    let source = source("lu_rzdff_1");
    let plan = lutile::characterise::plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    let run = builder.constraint(0, &plan.constraints[0], 0.1, 0.1);
    let corner = lutile::corner::named("tt").unwrap();
    let ports = source.ports();
    let setup = lutile::characterise::deck::Setup { cell: "lu_rzdff_1", ports: &ports, supplies: source.supplies(), netlist: "x.spice", models: "", corner, start: Vec::new() };
    let text = lutile::characterise::deck::render(&setup, std::slice::from_ref(&run));
    let before_search = &text[..text.find("let const.lo =").unwrap()];
    assert!(before_search.contains("let const.safe_passes ="), "{text}");
    assert!(text.contains("safe_passes=$&safe_passes"), "{text}");
}

/// Level of a wave at a time, in shares of the supply, between its corner points.
fn level_at(wave: &deck::Wave, time: f64) -> f64 {
    let points: Vec<(f64, f64)> = wave
        .points
        .iter()
        .map(|(at, v)| match at {
            deck::At::Fixed(t) => (*t, *v),
            deck::At::Shifted(_) | deck::At::NotBefore(_) | deck::At::After(_) => panic!("a register arc has no searched edge"),
        })
        .collect();
    let mut value = points[0].1;
    for pair in points.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        if time >= t1 {
            value = v1;
        } else if time > t0 {
            value = v0 + (v1 - v0) * (time - t0) / (t1 - t0);
        }
    }
    value
}

/// Times at which a wave starts to rise.
fn rises(wave: &deck::Wave) -> Vec<f64> {
    wave.points
        .windows(2)
        .filter(|pair| pair[1].1 > pair[0].1)
        .map(|pair| match pair[0].0 {
            deck::At::Fixed(t) => t,
            deck::At::Shifted(_) | deck::At::NotBefore(_) | deck::At::After(_) => panic!("a register arc has no searched edge"),
        })
        .collect()
}

/// A setup run starts to return the pin to zero at the 50 % point of the clock's falling
/// edge, or just after the pin's own rise where that ends later, at the pin's slew; the
/// deck computes that time from the searched offset in every run.
#[test]
fn setup_run_returns_the_pin_to_zero_after_the_edge() {
    let source = source("lu_rzdff_1");
    let plan = plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    let index = plan.constraints.iter().position(|c| c.check == Check::Setup).expect("a setup constraint");
    let (clock_slew, pin_slew) = (0.1, 0.25);
    let run = builder.constraint(index, &plan.constraints[index], clock_slew, pin_slew);
    let clock = &run.waves["CLK"];
    // the clock's last two points are the start and end of its falling edge
    let n = clock.points.len();
    let (deck::At::Fixed(fall), deck::At::Fixed(fall_end)) = (clock.points[n - 2].0, clock.points[n - 1].0) else { panic!("the clock has fixed points") };
    let middle = (fall + fall_end) / 2.0;
    let pin = &run.waves[&plan.constraints[index].pin];
    let rd = deck::ramp(pin_slew);
    let near = |a: f64, b: f64| (a - b).abs() < 1e-9;
    match pin.points[3..] {
        [(deck::At::NotBefore(at), 1.0), (deck::At::After(ramp), 0.0)] => {
            assert!(near(at, middle) && near(ramp, rd), "{pin:?}: return at {at} ns over {ramp} ns, not at {middle} ns over {rd} ns")
        }
        _ => panic!("{pin:?} does not end in a return to zero that follows the clock"),
    }
    let corner = lutile::corner::named("tt").unwrap();
    let ports = source.ports();
    let setup = lutile::characterise::deck::Setup { cell: "lu_rzdff_1", ports: &ports, supplies: source.supplies(), netlist: "x.spice", models: "", corner, start: Vec::new() };
    let text = lutile::characterise::deck::render(&setup, std::slice::from_ref(&run));
    // one clamp and one return per alter: the safe end, the low end and the loop
    let clamp = format!("if at3 lt {:.6e}", middle * 1e-9);
    assert_eq!(text.matches(&clamp).count(), 3, "{text}");
    assert_eq!(text.matches(&format!("let const.at4 = at3 + {:.6e}", rd * 1e-9)).count(), 3, "{text}");
}

/// A point that follows the one before must come after a point that moves with the offset;
/// after a fixed point, or first, the deck would read a time that no run wrote.
#[test]
#[should_panic(expected = "follows no point that moves with the offset")]
fn following_point_after_a_fixed_one_is_refused() {
    let source = source("lu_rzdff_1");
    let plan = plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    let index = plan.constraints.iter().position(|c| c.check == Check::Setup).expect("a setup constraint");
    let mut run = builder.constraint(index, &plan.constraints[index], 0.1, 0.1);
    let pin = plan.constraints[index].pin.clone();
    run.waves.get_mut(&pin).unwrap().points = vec![(deck::At::Fixed(0.0), 0.0), (deck::At::After(0.1), 0.0), (deck::At::Shifted(0.0), 1.0)];
    let corner = lutile::corner::named("tt").unwrap();
    let ports = source.ports();
    let setup = lutile::characterise::deck::Setup { cell: "lu_rzdff_1", ports: &ports, supplies: source.supplies(), netlist: "x.spice", models: "", corner, start: Vec::new() };
    let _ = lutile::characterise::deck::render(&setup, std::slice::from_ref(&run));
}

/// The register's rails are 0 while the clock is low and rise at most once in each high
/// phase, the other rail in the measured phase when the state changes.
#[test]
fn register_arc_keeps_the_input_rule() {
    let source = source("lu_rzdff_1");
    let plan = plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    let arc = &plan.arcs[0];
    for state in 0..arc.states.len() {
        let run = builder.arc(0, arc, state, 0.1, 2.0);
        let clock = &run.waves["CLK"];
        let (stored, other) = if arc.states[state].values["D"] { ("D", "D_N") } else { ("D_N", "D") };
        // the rails return to zero a driver's delay after the clock's fall
        let settle = deck::REGISTER_RETURN + deck::CLOCK_SLEW / deck::RAMP_SHARE;
        let mut low = Vec::new();
        let mut low_since = None;
        let mut t = 0.0;
        while t < run.stop {
            if level_at(clock, t) == 0.0 {
                let since = *low_since.get_or_insert(t);
                low.push(t);
                if t > since + settle + 1e-9 {
                    for pin in ["D", "D_N"] {
                        assert_eq!(level_at(&run.waves[pin], t), 0.0, "state {state}: {pin} is high at {t} ns while CLK is low");
                    }
                }
            } else {
                low_since = None;
            }
            t += 0.005;
        }
        let measured = *rises(clock).last().unwrap();
        assert!(!low.is_empty());
        let high_again = if arc.states[state].changes { other } else { stored };
        assert_eq!(rises(&run.waves[high_again]).iter().filter(|&&r| r > measured).count(), 1, "state {state}: {high_again} does not rise once in the measured phase");
        let quiet = if arc.states[state].changes { stored } else { other };
        assert!(rises(&run.waves[quiet]).iter().all(|&r| r < measured), "state {state}: {quiet} rises in the measured phase");
    }
}

/// The register's leakage and quiet-pin runs keep the input rule as its arcs do.
#[test]
fn register_leakage_and_quiet_runs_keep_the_input_rule() {
    let source = source("lu_rzdff_1");
    let plan = plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    assert_eq!(plan.leakage.len(), 3);
    for (k, values) in plan.leakage.iter().enumerate() {
        if !values["CLK"] {
            assert!(!values["D"] && !values["D_N"], "state {k} holds a rail high with CLK low: {values:?}");
        }
        let run = builder.leakage(k, &[]);
        let clock = &run.waves["CLK"];
        let settle = deck::REGISTER_RETURN + deck::CLOCK_SLEW / deck::RAMP_SHARE;
        let mut low_since = None;
        let mut captured = false;
        let mut t = 0.0;
        while t < run.stop {
            if level_at(clock, t) == 0.0 {
                let since = *low_since.get_or_insert(t);
                if t > since + settle + 1e-9 {
                    for pin in ["D", "D_N"] {
                        assert_eq!(level_at(&run.waves[pin], t), 0.0, "state {k}: {pin} is high at {t} ns while CLK is low");
                    }
                }
            } else {
                low_since = None;
                captured |= level_at(&run.waves["D"], t) > 0.0 || level_at(&run.waves["D_N"], t) > 0.0;
            }
            t += 0.005;
        }
        assert!(captured, "state {k}: no rail is high in a high phase, so nothing is captured");
        for pin in ["D", "D_N"] {
            assert_eq!(level_at(&run.waves[pin], run.stop), values[pin] as u8 as f64, "state {k}: {pin} does not end at its state");
        }
    }
    for (pin, values) in &plan.quiet_pins {
        assert!(values["CLK"], "{pin} switches with CLK low");
    }
}

/// The deck holds the register's inner nets at the levels that its source gives.
#[test]
fn register_deck_starts_from_the_source_levels() {
    let source = source("lu_rzdff_1");
    let plan = plan::plan(&source).unwrap();
    let builder = Builder { plan: &plan, inputs: &source.cell.inputs, outputs: &source.cell.outputs, vdd: 1.8 };
    let run = builder.arc(0, &plan.arcs[0], 0, 0.1, 2.0);
    let corner = lutile::corner::named("tt").unwrap();
    let ports = source.ports();
    let start: Vec<(String, bool)> = source.cell.register.as_ref().unwrap().start.iter().map(|(n, l)| (n.clone(), *l == 1)).collect();
    assert!(!start.is_empty());
    let setup = deck::Setup { cell: "lu_rzdff_1", ports: &ports, supplies: source.supplies(), netlist: "x.spice", models: "", corner, start };
    let text = deck::render(&setup, std::slice::from_ref(&run));
    for line in [".ic v(xdut.sm)=1.8", ".ic v(xdut.sm_n)=1.8", ".ic v(xdut.m)=0", ".ic v(xdut.m_n)=0", ".ic v(xdut.ys)=1.8"] {
        assert!(text.contains(line), "no '{line}' in\n{text}");
    }
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

#[test]
fn point_past_the_index_is_refused() {
    let last = *table::LOADS.last().unwrap();
    let error = table::position(&table::LOADS, last * 1.001, "load").unwrap_err();
    assert!(error.contains("past the end"), "{error}");
    let error = table::position(&table::LOADS, table::LOADS[0] * 0.999, "load").unwrap_err();
    assert!(error.contains("past the end"), "{error}");
    assert!(table::position(&table::LOADS, 3.0, "load").unwrap_err().contains("not a point"));
    assert_eq!(table::position(&table::LOADS, last, "load").unwrap(), table::LOADS.len() - 1);

    let samples = [Sample { x: 0.04, y: last * 1.001, state: 0, value: 0.1 }];
    let error = table::slowest(&[0.04], &[last], &samples).unwrap_err();
    assert!(error.contains("past the end"), "{error}");
}

#[test]
fn slowest_side_state_is_taken_in_either_order() {
    let fast = Sample { x: 0.04, y: 2.0, state: 0, value: 0.100 };
    let slow = Sample { x: 0.04, y: 2.0, state: 1, value: 0.130 };
    for samples in [[fast, slow], [slow, fast]] {
        let (t, states) = table::slowest(&[0.04], &[2.0], &samples).unwrap();
        assert_eq!(t.values[0][0], 0.130);
        assert_eq!(states[0][0], 1);
    }
}

#[test]
fn point_without_a_value_fails() {
    let samples = [Sample { x: 0.04, y: 2.0, state: 0, value: 0.1 }];
    let error = table::slowest(&[0.04], &[2.0, 7.0], &samples).unwrap_err();
    assert!(error.contains("no value"), "{error}");
}

#[test]
fn bends_are_found_where_the_slope_turns() {
    let index = [0.0, 1.0, 2.0, 3.0, 4.0];
    // a straight line has no bend, a knee at 2 has one on each side of it
    assert!(table::bends(&index, &[vec![0.1, 0.2, 0.3, 0.4, 0.5]]).is_empty());
    let knee = vec![0.1, 0.1, 0.1, 0.5, 0.9];
    let found = table::bends(&index, &[knee.clone()]);
    assert!(!found.is_empty() && found.iter().all(|m| (1.0..=3.0).contains(m)), "{found:?}");

    // the larger bend comes first, whichever series holds it
    let small = vec![0.1, 0.1, 0.1, 0.13, 0.16];
    let large = vec![0.1, 0.1, 0.1, 0.9, 1.7];
    let a = table::bends(&index, &[small.clone(), large.clone()]);
    let b = table::bends(&index, &[large, small]);
    assert_eq!(a, b);
}

#[test]
fn bend_just_under_the_share_is_left() {
    // a parabola whose midpoint error is 1.9 % and then 2.1 % of the value, both over BEND_NS
    let index = [0.0, 1.0, 2.0];
    let under = vec![1.0, 1.0 + 4.0 * 0.019 * 1.0, 1.0];
    let over = vec![1.0, 1.0 + 4.0 * 0.021 * 1.05, 1.0];
    assert!(table::bends(&index, &[under]).is_empty());
    assert!(!table::bends(&index, &[over]).is_empty());
}

// ----------------------------------------------------------------------------
// Kit models
// ----------------------------------------------------------------------------

#[test]
fn model_section_is_read() {
    let dir = root().join("build/tests/char_models");
    std::fs::create_dir_all(&dir).unwrap();
    let lib = dir.join("models.lib.spice");
    std::fs::write(&lib, "* kit\n.lib tt\n.param a=1\n.include sub/fet_tt.spice\n.endl tt\n.lib ss\n.include sub/fet_ss.spice\n.endl ss\n").unwrap();
    let text = model_lines(&lib, "ss").unwrap();
    assert!(text.contains(&format!(".include {}", Path::new(&dir).join("sub/fet_ss.spice").display())), "{text}");
    assert!(!text.contains("fet_tt"));
    assert!(model_lines(&lib, "nokit").unwrap_err().contains("no section"));
    assert!(model_lines(&dir.join("missing.spice"), "tt").is_err());
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

#[test]
fn unknown_corner_and_bad_job_count_are_refused() {
    let out = root().join("build/tests/char_refused");
    let _ = std::fs::remove_dir_all(&out);
    for (args, expected) in [(vec!["--corners", "nokit"], "unknown corner 'nokit'"), (vec!["--jobs", "0"], "invalid value '0' for '--jobs")] {
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_lutile"))
            .arg("char")
            .args(&args)
            .arg("-o")
            .arg(&out)
            .current_dir(root())
            .output()
            .unwrap();
        let text = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && text.contains(expected), "{args:?}: {text}");
        assert!(!out.exists(), "{args:?} wrote {}", out.display());
    }
}

#[test]
fn side_state_with_most_wins_is_chosen_in_either_order() {
    use lutile::characterise::most_wins;
    // state "slow" is greatest at three of the four probe points
    let slow = [0.30, 0.31, 0.29, 0.20];
    let fast = [0.28, 0.30, 0.27, 0.25];
    let rows = |a: &[f64; 4], b: &[f64; 4]| (0..4).map(|p| vec![Some(a[p]), Some(b[p])]).collect::<Vec<_>>();
    assert_eq!(most_wins(&rows(&slow, &fast)), 0);
    assert_eq!(most_wins(&rows(&fast, &slow)), 1);

    // two wins each: the larger total decides
    let a = [0.30, 0.30, 0.10, 0.10];
    let b = [0.20, 0.20, 0.15, 0.15];
    assert_eq!(most_wins(&rows(&a, &b)), 0);
    assert_eq!(most_wins(&rows(&b, &a)), 1);

    // a state not run at a point takes no part there
    let sparse = vec![vec![Some(0.1), None], vec![None, Some(0.2)], vec![Some(0.3), None]];
    assert_eq!(most_wins(&sparse), 0);
}
