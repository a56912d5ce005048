pub mod kit;
pub mod liberty;
pub mod netlist;
pub mod report;
