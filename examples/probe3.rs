use axle::replica::*;
use std::path::Path;
fn main() {
    let kit = axle::kit::Kit::open("sky130").unwrap();
    let source = Source::load(&kit.macro_spice(), Path::new("build/extract")).unwrap();
    let replica = build(&source, Scenario::A).unwrap();
    let pat = std::env::args().nth(1).unwrap();
    for d in replica.reduced.flat.devices.iter().filter(|d| d.path.contains(&pat)).take(14) {
        println!("{} {:?} m={}", d.path.replace("sky130_sram_1kbyte_1rw1r_32x256_8_","~"), d.device.nodes, d.device.m);
    }
}
