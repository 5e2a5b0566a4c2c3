// ============================================================================
// lib.rs  lutile: precharged DCVS cells for SKY130
// ============================================================================

pub mod block;
pub mod blocksta;
pub mod cellpair;
pub mod characterise;
pub mod charge;
pub mod corner;
pub mod cycles;
pub mod datasheet;
pub mod decks;
pub mod extracted;
pub mod gds;
pub mod generate;
pub mod geom;
pub mod lef;
pub mod liberty;
pub mod logic;
pub mod margins;
pub mod mag;
pub mod netlist;
pub mod skew;
pub mod source;
pub mod spice;
pub mod sweep;
pub mod template;
pub mod verilog;
pub mod views;
pub mod wave;
