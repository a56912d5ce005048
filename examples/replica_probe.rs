use axle::replica::*;
use std::collections::BTreeMap;
use std::path::Path;
fn main() {
    let kit = axle::kit::Kit::open("sky130").unwrap();
    let source = Source::load(&kit.macro_spice(), Path::new("build/extract")).unwrap();
    let replica = build(&source, Scenario::A).unwrap();
    let depth: usize = std::env::args().nth(1).map(|a| a.parse().unwrap()).unwrap_or(3);
    let mut counts: BTreeMap<String, (usize, f64)> = BTreeMap::new();
    for d in &replica.reduced.flat.devices {
        let key = d.path.split('/').take(depth).collect::<Vec<_>>().join("/").replace("sky130_sram_1kbyte_1rw1r_32x256_8_", "~");
        let e = counts.entry(key).or_default(); e.0 += 1; e.1 += d.device.m;
    }
    for (k, (n, m)) in counts { if n > 20 { println!("{k}: {n} lines, {m} devices"); } }
}
