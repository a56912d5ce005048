use axle::netlist::*;
use axle::replica::*;
use std::collections::BTreeMap;
use std::path::Path;
fn main() {
    let t = std::time::Instant::now();
    let netlist = Netlist::read(Path::new("/tmp/mx2/sky130_sram_1kbyte_1rw1r_32x256_8.spice"), Units::Si).unwrap();
    eprintln!("read {:?}", t.elapsed());
    for scenario in [Scenario::A, Scenario::B] {
        let replica = build(&netlist, scenario).unwrap();
        eprintln!("{:?}: {} devices {} caps {} groups {} nodesets, {:?}", scenario, replica.reduced.flat.devices.len(), replica.reduced.flat.capacitors.len(), replica.reduced.groups.len(), replica.nodesets.len(), t.elapsed());
        for (n, c) in path_counts(&replica.reduced.flat, &replica.path_nets()) { eprintln!("  {n}: {c}"); }
        eprintln!("  neighbours {:?}", &replica.neighbours[..6.min(replica.neighbours.len())]);
        eprintln!("  states {:?} bits {} {}", replica.neighbour_states, replica.ports[0].bit, replica.ports[1].bit);
        let mut named = BTreeMap::new();
        for (p, port) in replica.ports.iter().enumerate() {
            for (k, v) in [("clk", &port.clk), ("dout", &port.dout), ("clk_buf", &port.clk_buf), ("wl_en", &port.wl_en), ("s_en", &port.s_en), ("p_en_bar", &port.p_en_bar), ("rbl_bl", &port.rbl_bl), ("rbl_wl", &port.rbl_wl), ("wl", &port.wordline), ("bl", &port.bl), ("br", &port.br)] {
                named.insert(v.clone(), format!("{k}{p}"));
            }
        }
        for p in 0..2 { named.insert(replica.ports[p].clk.clone(), format!("clk{p}")); }
        let (text, names) = replica.spice(&named);
        // gate-only nets
        let mut sd = std::collections::HashSet::new(); let mut gates = std::collections::BTreeSet::new();
        for d in &replica.reduced.flat.devices { sd.insert(d.device.nodes[0].clone()); sd.insert(d.device.nodes[2].clone()); gates.insert(d.device.nodes[1].clone()); }
        for g in gates.iter().filter(|g| !sd.contains(*g)) { eprintln!("  gate only: {} -> {:?}", g, names.get(g)); }
        let mut map: Vec<_> = names.iter().map(|(k, v)| format!("{v} {k}")).collect(); map.sort();
        std::fs::write(format!("/work/scratch/probe/names_{}.txt", scenario.name()), map.join("\n")).unwrap();
        let mut ns = String::new();
        for n in &replica.nodesets { if let Some(s) = names.get(&n.net) { ns.push_str(&format!(".nodeset v({})={}\n", s, if n.high { "{vdd}" } else { "0" })); } }
        std::fs::write(format!("/work/scratch/probe/replica_{}.sp", scenario.name()), text).unwrap();
        std::fs::write(format!("/work/scratch/probe/nodeset_{}.sp", scenario.name()), ns).unwrap();
        let mut counts: BTreeMap<String, usize> = BTreeMap::new();
        for d in &replica.reduced.flat.devices { *counts.entry(d.path.split('/').take(2).collect::<Vec<_>>().join("/").replace("sky130_sram_1kbyte_1rw1r_32x256_8_","~")).or_default() += 1; }
        for (k, v) in counts { eprintln!("    {k}: {v}"); }
    }
}
