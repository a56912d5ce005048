pub mod kit;
pub mod netlist;
pub mod replica;
