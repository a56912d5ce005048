use axle::replica::*;
use std::path::Path;
fn main() {
    let kit = axle::kit::Kit::open("sky130").unwrap();
    let source = Source::load(&kit.macro_spice(), Path::new("build/extract")).unwrap();
    let e = source.elaborate().unwrap();
    let pat = std::env::args().nth(1).unwrap();
    for i in e.instances.iter().filter(|i| i.path.contains(&pat)).take(3) {
        println!("{} [{}]", i.path, i.cell);
        for (p, n) in i.ports.iter().zip(&i.nets) { println!("   {p} = {n}"); }
    }
}
