pub mod kit;
pub mod netlist;
