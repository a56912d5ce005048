use axle::replica::*;
use std::path::Path;
fn main() {
    let kit = axle::kit::Kit::open("sky130").unwrap();
    let source = Source::load(&kit.macro_spice(), Path::new("build/extract")).unwrap();
    let e = source.elaborate().unwrap();
    let caps = e.flat.net_capacitance();
    let counts = e.flat.terminal_counts();
    for n in std::env::args().skip(1) {
        // split by other end
        let mut by: std::collections::BTreeMap<String, f64> = Default::default();
        for c in &e.flat.capacitors { if c.a == n { *by.entry(c.b.chars().take(40).collect()).or_default() += c.value; } else if c.b == n { *by.entry(c.a.chars().take(40).collect()).or_default() += c.value; } }
        let mut v: Vec<_> = by.into_iter().collect(); v.sort_by(|a,b| b.1.total_cmp(&a.1));
        println!("{n}: {:.1} fF, {} terminals; top: {:?}", caps.get(&n).copied().unwrap_or(0.0)*1e15, counts.get(&n).copied().unwrap_or(0), v.iter().take(6).map(|(k,x)| format!("{k}={:.1}", x*1e15)).collect::<Vec<_>>());
    }
}
