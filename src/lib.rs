pub mod cache;
pub mod kit;
pub mod measure;
pub mod netlist;
pub mod pool;
pub mod replica;
pub mod worst;
