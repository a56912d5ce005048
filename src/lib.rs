pub mod kit;
pub mod netlist;
pub mod extract;
