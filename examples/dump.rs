use axle::netlist::*;
use std::path::Path;
fn main() {
    let args: Vec<String> = std::env::args().collect();
    let netlist = Netlist::read(Path::new(&args[1]), Units::Si).unwrap();
    let e = netlist.elaborate(&args[2]).unwrap();
    let pattern = &args[3];
    let short = |s: &str| s.replace("sky130_sram_1kbyte_1rw1r_32x256_8_", "~");
    for i in &e.instances {
        if short(&i.path).contains(pattern.as_str()) || short(&i.cell) == *pattern {
            let mut pairs: Vec<String> = i.ports.iter().zip(&i.nets).map(|(p, n)| format!("{}={}", p, short(n))).collect();
            pairs.sort();
            println!("{} [{}]\n   {}", short(&i.path), short(&i.cell), pairs.join("\n   "));
        }
    }
}
