use axle::netlist::*;
use std::path::Path;
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let t = std::time::Instant::now();
    let hier = Netlist::read(Path::new(&a[1]), Units::Si).unwrap();
    let fh = hier.flatten(&a[2], &mut |_, _| Keep::All).unwrap();
    eprintln!("hier flatten {:?} devices {}", t.elapsed(), fh.devices.len());
    let flat = Netlist::read(Path::new(&a[3]), Units::Scaled).unwrap();
    let ff = flat.flatten(&a[4], &mut |_, _| Keep::All).unwrap();
    let (ch, cf) = (fh.net_capacitance(), ff.net_capacitance());
    let gh: f64 = fh.capacitors.iter().map(|c| c.value).sum();
    let gf: f64 = ff.capacitors.iter().map(|c| c.value).sum();
    eprintln!("total C hier {:.2} fF flat {:.2} fF", gh*1e15, gf*1e15);
    for n in a[5..].iter() { eprintln!("{n}: hier {:.3} fF flat {:.3} fF", ch.get(n).copied().unwrap_or(0.0)*1e15, cf.get(n).copied().unwrap_or(0.0)*1e15); }
    let neg = fh.capacitors.iter().filter(|c| c.value < 0.0).count();
    eprintln!("negative caps in hier: {neg}");
}
