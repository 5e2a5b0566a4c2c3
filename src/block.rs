// ============================================================================
// block.rs  Adder description and its structural netlist
// ============================================================================

use crate::source::CellSource;
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

// ----------------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Adder {
    pub adder: Header,
    pub cells: Cells,
    pub full_adder: FullAdder,
    pub clock: Clock,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Header {
    pub name: String,
    pub bits: u32,
    pub stages: u32,
    pub latency: u32,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cells {
    pub mux: String,
    pub register: String,
    pub inverter: String,
    pub buffer: String,
}

/// X = S ? A1 : A0 over rail pairs.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mux {
    pub s: String,
    pub a0: String,
    pub a1: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FullAdder {
    pub p: Mux,
    pub sum: Mux,
    pub carry: Mux,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Clock {
    /// Loads of each level of the buffer tree, from the root's: the root drives
    /// `fanout[0]` buffers, each of those `fanout[1]`, and each last buffer `fanout[n - 1]`
    /// clocked cells.
    pub fanout: Vec<u32>,
}

/// Pins that each cell of the adder must have.
const MUX_PINS: [&str; 9] = ["CLK", "S", "S_N", "A0", "A0_N", "A1", "A1_N", "X", "X_N"];
const REGISTER_PINS: [&str; 5] = ["CLK", "D", "D_N", "Q", "Q_N"];
const INVERTER_PINS: [&str; 2] = ["A", "Y"];
const BUFFER_PINS: [&str; 2] = ["A", "Y"];
const OPERANDS: [&str; 3] = ["A", "B", "CI"];

impl Adder {
    pub fn read(path: &Path, cells: &Path) -> Result<Adder, String> {
        let fail = |message: String| format!("{}: {message}", path.display());
        let text = std::fs::read_to_string(path).map_err(|e| fail(format!("cannot read: {e}")))?;
        let adder: Adder = toml::from_str(&text).map_err(|e| fail(format!("bad adder description: {e}")))?;
        adder.check(cells).map_err(fail)?;
        Ok(adder)
    }

    pub fn per_stage(&self) -> u32 {
        self.adder.bits / self.adder.stages
    }

    fn check(&self, cells: &Path) -> Result<(), String> {
        let h = &self.adder;
        if h.name.is_empty() || !h.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("bad adder name '{}'", h.name));
        }
        if h.bits == 0 || h.stages == 0 {
            return Err("bits and stages must be at least 1".into());
        }
        if h.bits % h.stages != 0 {
            return Err(format!("{} stages do not divide {} bits", h.stages, h.bits));
        }
        // a rank of registers before each stage and one after the last
        if h.latency != h.stages + 1 {
            return Err(format!("latency {} differs from the {} cycles that {} stages between register ranks take", h.latency, h.stages + 1, h.stages));
        }
        if self.clock.fanout.is_empty() || self.clock.fanout.contains(&0) {
            return Err(format!("clock fanout {:?} needs one or more levels of at least 1", self.clock.fanout));
        }
        for (role, name, pins) in [
            ("mux", &self.cells.mux, &MUX_PINS[..]),
            ("register", &self.cells.register, &REGISTER_PINS[..]),
            ("inverter", &self.cells.inverter, &INVERTER_PINS[..]),
            ("buffer", &self.cells.buffer, &BUFFER_PINS[..]),
        ] {
            let file = cells.join(format!("{name}.toml"));
            if !file.exists() {
                return Err(format!("unknown cell '{name}' for the {role}: there is no {}", file.display()));
            }
            let source = CellSource::read(&file).map_err(|e| e.to_string())?;
            let have: BTreeSet<&str> = source.cell.inputs.iter().chain(source.cell.outputs.iter()).map(|s| s.as_str()).collect();
            let wanted: BTreeSet<&str> = pins.iter().copied().collect();
            if have != wanted {
                return Err(format!("{name} cannot be the {role}: its pins are {have:?}, and the {role} needs {wanted:?}"));
            }
            if role == "register" && source.cell.register.is_none() {
                return Err(format!("{name} cannot be the register: it has no [cell.register]"));
            }
        }
        for (name, mux, allowed) in [("p", &self.full_adder.p, &OPERANDS[..2]), ("sum", &self.full_adder.sum, &["P", "CI"][..]), ("carry", &self.full_adder.carry, &["P", "A", "CI"][..])] {
            for signal in [&mux.s, &mux.a0, &mux.a1] {
                let bare = signal.trim_start_matches('!');
                if !allowed.contains(&bare) {
                    return Err(format!("full adder {name} reads '{signal}', where it may read {allowed:?}, each with or without '!'"));
                }
            }
        }
        // every buffer of a level drives as many as its siblings, and the last level reaches
        // every clocked cell
        let clocked = logic(self).clocked.len();
        let leaves: u64 = self.clock.fanout.iter().map(|f| *f as u64).product();
        if leaves != clocked as u64 {
            return Err(format!("clock fanout {:?} reaches {leaves} clocked cells, and the adder has {clocked}", self.clock.fanout));
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

/// The true and complement rails of one signal.
#[derive(Debug, Clone, PartialEq)]
struct Pair {
    t: String,
    n: String,
}

impl Pair {
    fn net(name: &str) -> Pair {
        Pair { t: name.to_string(), n: format!("{name}_n") }
    }

    fn port(name: &str, bit: Option<u32>) -> Pair {
        match bit {
            Some(i) => Pair { t: format!("{name}[{i}]"), n: format!("{name}_N[{i}]") },
            None => Pair { t: name.to_string(), n: format!("{name}_N") },
        }
    }

    fn flipped(&self) -> Pair {
        Pair { t: self.n.clone(), n: self.t.clone() }
    }
}

struct Writer {
    lines: Vec<String>,
    wires: BTreeSet<String>,
    /// Clocked instances, in the order written, for the clock tree.
    clocked: Vec<String>,
    muxes: usize,
    registers: usize,
}

impl Writer {
    fn wire(&mut self, p: &Pair) {
        for net in [&p.t, &p.n] {
            if !net.contains('[') {
                self.wires.insert(net.clone());
            }
        }
    }

    fn register(&mut self, cell: &str, name: &str, d: &Pair, q: &Pair) {
        self.wire(q);
        self.clocked.push(name.to_string());
        self.registers += 1;
        self.lines.push(format!("    {cell} {name} (.CLK(clk_{name}), .D({}), .D_N({}), .Q({}), .Q_N({}));", d.t, d.n, q.t, q.n));
    }

    fn mux(&mut self, cell: &str, name: &str, s: &Pair, a0: &Pair, a1: &Pair, x: &Pair) {
        self.wire(x);
        self.clocked.push(name.to_string());
        self.muxes += 1;
        self.lines.push(format!(
            "    {cell} {name} (.CLK(clk_{name}), .S({}), .S_N({}), .A0({}), .A0_N({}), .A1({}), .A1_N({}), .X({}), .X_N({}));",
            s.t, s.n, a0.t, a0.n, a1.t, a1.n, x.t, x.n
        ));
    }
}

/// The netlist and its counts.
pub struct Netlist {
    pub text: String,
    pub muxes: usize,
    pub registers: usize,
    pub inverters: usize,
    pub buffers: usize,
}

fn pick(map: &BTreeMap<&str, Pair>, signal: &str) -> Pair {
    let bare = signal.trim_start_matches('!');
    let pair = map[bare].clone();
    if signal.starts_with('!') {
        pair.flipped()
    } else {
        pair
    }
}

/// Register ranks and full adders, each clocked cell on a clock net of its own name.
fn logic(adder: &Adder) -> Writer {
    let h = &adder.adder;
    let per_stage = adder.per_stage();
    let c = &adder.cells;
    let mut w = Writer { lines: Vec::new(), wires: BTreeSet::new(), clocked: Vec::new(), muxes: 0, registers: 0 };

    // operands through the ranks up to their stage
    let mut operand: BTreeMap<(String, u32), Pair> = BTreeMap::new();
    for i in 0..h.bits {
        let stage = i / per_stage;
        for name in ["A", "B"] {
            let mut d = Pair::port(name, Some(i));
            for rank in 0..=stage {
                let q = Pair::net(&format!("{}{i}_q{rank}", name.to_lowercase()));
                w.register(&c.register, &format!("r{rank}_{}{i}", name.to_lowercase()), &d, &q);
                d = q;
            }
            operand.insert((name.to_string(), i), d);
        }
    }
    let ci = Pair::net("ci_q0");
    w.register(&c.register, "r0_ci", &Pair::port("CI", None), &ci);

    // full adders, stage by stage
    let mut carry = ci;
    let mut sums: Vec<(u32, u32, Pair)> = Vec::new();
    for i in 0..h.bits {
        let stage = i / per_stage;
        if i > 0 && i % per_stage == 0 {
            let q = Pair::net(&format!("c{i}_q{stage}"));
            w.register(&c.register, &format!("r{stage}_c{i}"), &carry, &q);
            carry = q;
        }
        let mut map: BTreeMap<&str, Pair> = BTreeMap::new();
        map.insert("A", operand[&("A".to_string(), i)].clone());
        map.insert("B", operand[&("B".to_string(), i)].clone());
        map.insert("CI", carry.clone());
        let fa = &adder.full_adder;
        let p = Pair::net(&format!("p{i}"));
        w.mux(&c.mux, &format!("m_p{i}"), &pick(&map, &fa.p.s), &pick(&map, &fa.p.a0), &pick(&map, &fa.p.a1), &p);
        map.insert("P", p);
        let s = Pair::net(&format!("s{i}"));
        w.mux(&c.mux, &format!("m_s{i}"), &pick(&map, &fa.sum.s), &pick(&map, &fa.sum.a0), &pick(&map, &fa.sum.a1), &s);
        let next = Pair::net(&format!("c{}", i + 1));
        w.mux(&c.mux, &format!("m_c{}", i + 1), &pick(&map, &fa.carry.s), &pick(&map, &fa.carry.a0), &pick(&map, &fa.carry.a1), &next);
        sums.push((i, stage, s));
        carry = next;
    }

    // sums and the carry out through the ranks to the outputs
    let last = h.stages;
    for (i, stage, s) in sums {
        let mut d = s;
        for rank in stage + 1..=last {
            let q = if rank == last { Pair::port("S", Some(i)) } else { Pair::net(&format!("s{i}_q{rank}")) };
            w.register(&c.register, &format!("r{rank}_s{i}"), &d, &q);
            d = q;
        }
    }
    w.register(&c.register, &format!("r{last}_co"), &carry, &Pair::port("CO", None));

    w
}

/// Structural Verilog of the adder: register ranks, full adders and the clock tree.  The
/// clock port enters through a pair of inverters, which loads the port with one small input,
/// and drives the root of a tree of buffers whose levels have the fanouts of the description,
/// the last level's buffers each driving that many clocked cells.
pub fn netlist(adder: &Adder, origin: &str) -> Netlist {
    let h = &adder.adder;
    let c = &adder.cells;
    let mut w = logic(adder);

    let mut tree = Vec::new();
    w.wires.insert("clk_in_m".into());
    w.wires.insert("clk_in".into());
    tree.push(format!("    {} i_clk_a (.A(CLK), .Y(clk_in_m));", c.inverter));
    tree.push(format!("    {} i_clk_b (.A(clk_in_m), .Y(clk_in));", c.inverter));
    w.wires.insert("ck0_0".into());
    tree.push(format!("    {} b_ck0_0 (.A(clk_in), .Y(ck0_0));", c.buffer));
    let mut buffers = 1;
    let mut nets = vec!["ck0_0".to_string()];
    let (last, inner) = adder.clock.fanout.split_last().expect("the fanout has a level, as read");
    for (depth, fanout) in inner.iter().enumerate() {
        let mut next = Vec::new();
        for net in &nets {
            for _ in 0..*fanout {
                let out = format!("ck{}_{}", depth + 1, next.len());
                tree.push(format!("    {} b_{out} (.A({net}), .Y({out}));", c.buffer));
                w.wires.insert(out.clone());
                next.push(out);
                buffers += 1;
            }
        }
        nets = next;
    }
    // each last net drives `last` clocked cells, in the order they were written
    for (k, name) in w.clocked.iter().enumerate() {
        let net = &nets[k / *last as usize];
        let own = format!(".CLK(clk_{name})");
        let line = w.lines.iter_mut().find(|l| l.contains(&own)).expect("every clocked cell has a line");
        *line = line.replace(&own, &format!(".CLK({net})"));
    }

    let n = h.bits - 1;
    let mut t = format!("// {}.v  generated by lutile block from {origin}, do not edit\n", h.name);
    let _ = writeln!(t, "module {} (CLK, A, A_N, B, B_N, CI, CI_N, S, S_N, CO, CO_N);", h.name);
    let _ = writeln!(t, "    input CLK;\n    input [{n}:0] A, A_N, B, B_N;\n    input CI, CI_N;");
    let _ = writeln!(t, "    output [{n}:0] S, S_N;\n    output CO, CO_N;\n");
    for net in &w.wires {
        let _ = writeln!(t, "    wire {net};");
    }
    t += "\n    // register ranks and full adders\n";
    for line in &w.lines {
        let _ = writeln!(t, "{line}");
    }
    t += "\n    // clock tree\n";
    for line in &tree {
        let _ = writeln!(t, "{line}");
    }
    t += "endmodule\n";
    Netlist { text: t, muxes: w.muxes, registers: w.registers, inverters: 2, buffers }
}

// ----------------------------------------------------------------------------
// Operand patterns
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Operands {
    pub a: u32,
    pub b: u32,
    pub ci: u32,
}

/// Sixteen cycles of a sampled sine: A(k) = round(7.5 + 7.5 sin(2 pi k / 16)),
/// B(k) = A(k + 4) xor 0101b and CI(k) = k mod 2, for a 4-bit adder.
pub fn sine() -> Vec<Operands> {
    let a: Vec<u32> = (0..16).map(|k| (7.5 + 7.5 * (2.0 * std::f64::consts::PI * k as f64 / 16.0).sin()).round() as u32).collect();
    (0..16).map(|k| Operands { a: a[k], b: a[(k + 4) % 16] ^ 0b0101, ci: k as u32 % 2 }).collect()
}

/// The 5-bit maximal-length sequence x(n) = x(n - 3) xor x(n - 5), from the seed 1, 0, 0, 1, 0.
pub fn prbs_bits() -> Vec<u32> {
    let mut x = vec![1, 0, 0, 1, 0];
    while x.len() < 31 {
        let n = x.len();
        x.push(x[n - 3] ^ x[n - 5]);
    }
    x
}

/// Thirty-one cycles: A(k) is x(k) to x(k + 3), B(k) x(k + 4) to x(k + 7), least significant
/// bit first, and CI(k) = x(k + 8), indices modulo 31.
pub fn prbs() -> Vec<Operands> {
    let x = prbs_bits();
    let word = |k: usize, from: usize| (0..4).map(|j| x[(k + from + j) % 31] << j).sum::<u32>();
    (0..31).map(|k| Operands { a: word(k, 0), b: word(k, 4), ci: x[(k + 8) % 31] }).collect()
}

// ----------------------------------------------------------------------------
// Icarus bench
// ----------------------------------------------------------------------------

// ns: 250 MHz, the data of a cycle valid from 150 ps after the clock port's rise to
// 1 ns after its fall, and the outputs read 1.8 ns after the rise.  The input registers
// see the clock through the port's inverter pair and two buffers, so their data must stay
// past its delay.
pub const PERIOD: f64 = 4.0;
pub const DATA_RISE: f64 = 0.15;
pub const DATA_FALL: f64 = 1.0;
pub const SAMPLE: f64 = 1.8;

/// When the bench's data rails move, in ns: the rise after the clock port's rise and the
/// return to zero after its fall.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    pub rise: f64,
    pub fall: f64,
}

/// A bench that drives the operands one cycle each, then `latency` cycles of no data, and
/// prints a line "cycle K s = BITS s_n = BITS co = B co_n = B" in each cycle.
pub fn testbench(adder: &Adder, operands: &[Operands]) -> String {
    testbench_with(adder, operands, Drive { rise: DATA_RISE, fall: DATA_FALL }, None)
}

/// The same with the data moving at `drive`, and with the delays of an SDF file annotated
/// onto the block where one is named.
pub fn testbench_with(adder: &Adder, operands: &[Operands], drive: Drive, sdf: Option<&str>) -> String {
    let h = &adder.adder;
    let n = h.bits - 1;
    let half = PERIOD / 2.0;
    let mut t = String::from("`timescale 1ns / 1ps\nmodule bench;\n");
    let _ = writeln!(t, "    reg CLK = 0;\n    reg [{n}:0] A = 0, A_N = 0, B = 0, B_N = 0;\n    reg CI = 0, CI_N = 0;");
    let _ = writeln!(t, "    wire [{n}:0] S, S_N;\n    wire CO, CO_N;");
    let _ = writeln!(t, "    {} dut (.CLK(CLK), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .CI(CI), .CI_N(CI_N), .S(S), .S_N(S_N), .CO(CO), .CO_N(CO_N));", h.name);
    let _ = writeln!(t, "    always #{half} CLK = ~CLK;");
    if let Some(file) = sdf {
        let _ = writeln!(t, "    initial $sdf_annotate(\"{file}\", dut);");
    }
    let cycles = operands.len() + h.latency as usize;
    let mask = (1u32 << h.bits) - 1;
    t += "    initial begin\n";
    for (k, o) in operands.iter().enumerate() {
        let rise = half + k as f64 * PERIOD;
        let _ = writeln!(t, "        #({:.3} - $realtime) ;", rise + drive.rise);
        let _ = writeln!(
            t,
            "        A = {bits}'d{}; A_N = {bits}'d{}; B = {bits}'d{}; B_N = {bits}'d{}; CI = {}; CI_N = {};",
            o.a,
            !o.a & mask,
            o.b,
            !o.b & mask,
            o.ci,
            1 - o.ci,
            bits = h.bits
        );
        let _ = writeln!(t, "        #({:.3} - $realtime) ;", rise + half + drive.fall);
        t += "        A = 0; A_N = 0; B = 0; B_N = 0; CI = 0; CI_N = 0;\n";
    }
    t += "    end\n";
    t += "    integer k;\n    initial begin\n";
    let _ = writeln!(t, "        for (k = 0; k < {cycles}; k = k + 1) begin");
    let _ = writeln!(t, "            #({half} + k * {PERIOD} + {SAMPLE} - $realtime) ;");
    t += "            $display(\"cycle %0d s = %b s_n = %b co = %b co_n = %b\", k, S, S_N, CO, CO_N);\n";
    t += "        end\n        $finish;\n    end\nendmodule\n";
    t
}

/// Outputs of one cycle as printed by the bench; None where a rail is x or z.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub s: Option<u32>,
    pub s_n: Option<u32>,
    pub co: Option<u32>,
    pub co_n: Option<u32>,
}

/// The bench's lines, cycle 0 on, in order.
pub fn samples(output: &str) -> Result<Vec<Sample>, String> {
    let bits = |w: &str| -> Option<u32> { u32::from_str_radix(w, 2).ok() };
    let mut found = Vec::new();
    for line in output.lines().filter(|l| l.starts_with("cycle ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["cycle", k, "s", "=", s, "s_n", "=", s_n, "co", "=", co, "co_n", "=", co_n] = words.as_slice() else {
            return Err(format!("garbled line '{line}'"));
        };
        if k.parse::<usize>().ok() != Some(found.len()) {
            return Err(format!("line '{line}' comes out of order"));
        }
        found.push(Sample { s: bits(s), s_n: bits(s_n), co: bits(co), co_n: bits(co_n) });
    }
    if found.is_empty() {
        return Err("the bench printed no cycle".into());
    }
    Ok(found)
}

/// Mismatches between the samples and the operands' sums taken `latency` cycles earlier.
/// Every operand's cycle must have been sampled.
pub fn mismatches(operands: &[Operands], found: &[Sample], bits: u32, latency: usize) -> Vec<String> {
    let mask = (1u32 << bits) - 1;
    let mut errors = Vec::new();
    for (k, o) in operands.iter().enumerate() {
        let cycle = k + latency;
        let Some(got) = found.get(cycle) else {
            errors.push(format!("cycle {cycle}: not sampled"));
            continue;
        };
        let sum = o.a + o.b + o.ci;
        let expected = Sample { s: Some(sum & mask), s_n: Some(!sum & mask), co: Some(sum >> bits), co_n: Some(1 - (sum >> bits)) };
        if *got != expected {
            errors.push(format!("cycle {cycle}: {} + {} + {} gave {got:?}", o.a, o.b, o.ci));
        }
    }
    errors
}
