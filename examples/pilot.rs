use axle::deck::*;
use axle::kit::*;
use std::path::Path;
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let kit = Kit::open("sky130").unwrap();
    let spec = Spec::read(Path::new("signoff/sram1k_sample.limits.toml")).unwrap();
    let corner = spec.corner(&a[1]).unwrap();
    let phases = Phases { high_ns: a[2].parse().unwrap(), low_ns: a[3].parse().unwrap(), tail_ns: a[4].parse().unwrap() };
    let netlist = std::path::absolute("build/replica/replica_A.sp").unwrap();
    let nodesets: Vec<(String, bool)> = std::fs::read_to_string("build/replica/replica_A.nodesets").unwrap_or_default().lines().filter_map(|l| { let mut it = l.split_whitespace(); Some((it.next()?.to_string(), it.next()? == "1")) }).collect();
    let history = if a.get(5).map(|s| s.as_str()) == Some("cycle") { History::Cycle } else { History::Window };
    let deck = read_deck(&kit, corner, axle::worst::Scenario::A, &netlist, &nodesets, &[Point { slew: 5e-12, load: 6.89e-15 }], &phases, history, 20e-12).unwrap();
    std::fs::write(&a[6], &deck.job.deck).unwrap();
    eprintln!("fall {:e} rise {:e} stop {:e}", deck.timings[0].fall, deck.timings[0].rise, deck.timings[0].stop);
}
