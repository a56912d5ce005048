use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{bail, Result};

use crate::liberty::ReadArcs;
use crate::unseen::time_limit;
use crate::whole::{Figures, Table};

/// The committed figures of the whole-macro runs, by corner.
pub fn figures_file(corner: &str) -> String {
    format!("tests/cases/whole/read_{corner}.txt")
}

/// One figure of the tables against the whole macro, as the library is used: at each port and
/// load, the latest read of the bits and scenarios, the earliest return to zero, and the
/// largest transition.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub port: usize,
    pub arc: &'static str,
    pub load: f64,
    pub ours: f64,
    pub whole: f64,
    pub limit: f64,
}

impl Row {
    pub fn ratio(&self) -> f64 {
        (self.ours - self.whole).abs() / self.limit
    }
}

/// The judged figure of the whole macro at one port and load: the latest (`late`) or earliest
/// of every bit and scenario there.
fn judged(table: &Table, port: usize, load: f64, pick: fn(&Figures) -> f64, late: bool) -> Result<f64> {
    let values: Vec<f64> = table
        .iter()
        .filter(|((_, p, bit), _)| *p == port && (crate::whole::load(*bit) - load).abs() < 1e-18)
        .map(|(_, figures)| pick(figures))
        .collect();
    if values.is_empty() {
        bail!("the whole macro has no bit of port {port} at {:.4} fF", load * 1e15);
    }
    let fold = if late { f64::max } else { f64::min };
    Ok(values.into_iter().reduce(fold).unwrap_or(f64::NAN))
}

/// Sets the tables at the whole macro's clock transition against its judged figures, at every
/// load its bits carry.
pub fn compare(arcs: &[ReadArcs; 2], slew: f64, table: &Table, pct: f64, ps: f64) -> Result<Vec<Row>> {
    let mut loads: Vec<f64> = table.keys().map(|(_, _, bit)| crate::whole::load(*bit)).collect();
    loads.sort_by(f64::total_cmp);
    loads.dedup();
    let mut rows = Vec::new();
    for (port, arcs) in arcs.iter().enumerate() {
        for &load in &loads {
            let cases: [(&'static str, &crate::liberty::Table, fn(&Figures) -> f64, bool); 4] = [
                ("cell_rise", &arcs.cell_rise, |f| f.read, true),
                ("rise_transition", &arcs.rise_transition, |f| f.rise, true),
                ("cell_fall", &arcs.cell_fall, |f| f.ret, false),
                ("fall_transition", &arcs.fall_transition, |f| f.fall, true),
            ];
            for (arc, tables, pick, late) in cases {
                let whole = judged(table, port, load, pick, late)?;
                // Tables hold ns against ns and pF; the figures are in seconds and farads.
                let ours = tables.at(snap(slew * 1e9, &tables.index_1), snap(load * 1e12, &tables.index_2))? * 1e-9;
                rows.push(Row { port, arc, load, ours, whole, limit: time_limit(whole, pct, ps) });
            }
        }
    }
    Ok(rows)
}

/// An index point that a value only misses in its last digits, so that a grid point read back
/// from seconds and farads stays on the grid.
fn snap(value: f64, index: &[f64]) -> f64 {
    index.iter().copied().find(|point| (point - value).abs() <= 1e-9 * point.abs()).unwrap_or(value)
}

pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().max_by(|a, b| a.ratio().total_cmp(&b.ratio()))
}

pub fn report(corner: &str, run: &str, source: &str, rows: &[Row], pct: f64, ps: f64) -> String {
    let mut text = format!(
        "# Tables against the whole macro, {corner}\n\nRun {run}. The written tables at the whole macro's clock transition against its transistor-level run ({source}), as the library is used: at each port and load, the latest read of the bits and scenarios A and B at that load, the earliest return to zero and the largest transition. The limit is the larger of {pct} % and {ps} ps. Times in ns.\n\n| Port | Arc | Load (fF) | Tables | Whole macro | Error | Limit | Error over limit |\n|---|---|---|---|---|---|---|---|\n"
    );
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} |",
            row.port,
            row.arc,
            row.load * 1e15,
            row.ours * 1e9,
            row.whole * 1e9,
            (row.ours - row.whole) * 1e9,
            row.limit * 1e9,
            row.ratio()
        );
    }
    text
}

// INPUT PINS

pub fn pins_file(corner: &str) -> String {
    format!("tests/cases/whole/pins_{corner}.txt")
}

/// Share of the whole macro's pin capacitance within which the pin deck must lie.
pub const PIN_SHARE: f64 = 0.05;

/// The text of the pins file: the header's lines as comments, then one `pin fF` line a pin in
/// the order given.
pub fn pins_text(header: &str, capacitance: &[(String, f64)]) -> String {
    let mut text: String = header.lines().map(|line| format!("# {line}\n")).collect();
    for (pin, farads) in capacitance {
        let _ = writeln!(text, "{pin} {:.3}", farads * 1e15);
    }
    text
}

/// Reads `pin fF` lines; `#` starts a comment.
pub fn parse_pins(text: &str) -> Result<BTreeMap<String, f64>> {
    let mut pins = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [pin, value] = words[..] else { bail!("line {}: not a pin and a capacitance: {line}", index + 1) };
        let femtofarads: f64 = value.parse().map_err(|_| anyhow::anyhow!("line {}: {value} is not a number of fF", index + 1))?;
        if !(femtofarads > 0.0 && femtofarads.is_finite()) || pins.insert(pin.to_string(), femtofarads * 1e-15).is_some() {
            bail!("line {}: {line} is not a new pin with a positive capacitance", index + 1);
        }
    }
    if pins.is_empty() {
        bail!("no pins");
    }
    Ok(pins)
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinRow {
    pub pin: String,
    pub ours: f64,
    pub whole: f64,
}

impl PinRow {
    pub fn ratio(&self) -> f64 {
        (self.ours - self.whole).abs() / (PIN_SHARE * self.whole)
    }
}

/// Each pin of the whole macro's run against the pin deck's value of that bit (`bits` in pF).
pub fn compare_pins(bits: &BTreeMap<String, f64>, whole: &BTreeMap<String, f64>) -> Result<Vec<PinRow>> {
    whole
        .iter()
        .map(|(pin, farads)| {
            let ours = bits.get(pin).ok_or_else(|| anyhow::anyhow!("the pin deck has no {pin}"))? * 1e-12;
            Ok(PinRow { pin: pin.clone(), ours, whole: *farads })
        })
        .collect()
}

pub fn pins_report(rows: &[PinRow]) -> String {
    let mut text = String::from("\n## Input pins\n\nThe pin deck's capacitance of each bit against the whole macro's, within 5 %.\n\n| Pin | Pin deck (fF) | Whole macro (fF) | Error | Error over limit |\n|---|---|---|---|---|\n");
    for row in rows {
        let _ = writeln!(text, "| {} | {:.3} | {:.3} | {:+.1} % | {:.2} |", row.pin, row.ours * 1e15, row.whole * 1e15, (row.ours / row.whole - 1.0) * 100.0, row.ratio());
    }
    text
}

/// The rows by arc, for a summary line.
pub fn by_arc(rows: &[Row]) -> BTreeMap<&'static str, f64> {
    let mut worst: BTreeMap<&'static str, f64> = BTreeMap::new();
    for row in rows {
        let entry = worst.entry(row.arc).or_insert(0.0);
        *entry = entry.max(row.ratio());
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Table as Lut;
    use crate::worst::Scenario;

    // A table whose four corners all differ, on the kit's clock transitions and loads.
    fn lut(base: f64) -> Lut {
        Lut {
            index_1: vec![0.00125, 0.005, 0.04],
            index_2: vec![0.0017225, 0.00689, 0.02756],
            values: vec![vec![base, base + 0.1, base + 0.4], vec![base + 0.01, base + 0.12, base + 0.43], vec![base + 0.05, base + 0.15, base + 0.47]],
        }
    }

    fn arcs() -> [ReadArcs; 2] {
        let one = ReadArcs { cell_rise: lut(3.5), rise_transition: lut(1.0), cell_fall: lut(2.0), fall_transition: lut(0.3) };
        [one.clone(), one]
    }

    // Two bits at 1.7225 fF (bits 0 and 1) and two at 27.56 fF (8 and 9), in both scenarios.
    fn figures(read: [f64; 2], ret: [f64; 2]) -> Table {
        let mut table = Table::new();
        for scenario in [Scenario::A, Scenario::B] {
            for port in 0..2 {
                for (slot, bit) in [0usize, 1, 8, 9].into_iter().enumerate() {
                    let heavy = if bit >= 8 { 0.4 } else { 0.0 };
                    let which = slot % 2;
                    let f = Figures { read: (read[which] + heavy) * 1e-9, ret: (ret[which] + heavy) * 1e-9, rise: (1.01 + heavy) * 1e-9, fall: (0.31 + heavy) * 1e-9 };
                    table.insert((scenario, port, bit), f);
                }
            }
        }
        table
    }

    #[test]
    fn the_latest_read_and_the_earliest_return_are_judged_in_either_order() {
        for (read, ret) in [([3.51, 3.45], [2.01, 2.05]), ([3.45, 3.51], [2.05, 2.01])] {
            let rows = compare(&arcs(), 5e-12, &figures(read, ret), 5.0, 2.0).unwrap();
            let at = |arc: &str, load: f64| rows.iter().find(|row| row.arc == arc && row.port == 0 && (row.load - load).abs() < 1e-18).unwrap();
            assert!((at("cell_rise", 1.7225e-15).whole - 3.51e-9).abs() < 1e-15);
            assert!((at("cell_fall", 1.7225e-15).whole - 2.01e-9).abs() < 1e-15);
            // At 5 ps the table's row is base + 0.01 at the first load and base + 0.43 at the last.
            assert!((at("cell_rise", 27.56e-15).ours - 3.93e-9).abs() < 1e-15);
            assert!((at("cell_rise", 27.56e-15).whole - 3.91e-9).abs() < 1e-15);
        }
    }

    #[test]
    fn errors_just_inside_and_just_past_the_limit() {
        // The table gives 3.51 ns at 5 ps and 1.7225 fF; 5 % of the whole macro's value bounds it.
        for (whole, passes) in [(3.35, true), (3.34, false), (3.69, true), (3.70, false)] {
            let rows = compare(&arcs(), 5e-12, &figures([whole, whole], [2.02, 2.02]), 5.0, 2.0).unwrap();
            let row = rows.iter().find(|row| row.arc == "cell_rise" && row.port == 1 && row.load < 2e-15).unwrap();
            assert_eq!(row.ratio() <= 1.0, passes, "{whole}: {row:?}");
        }
    }

    /// The read arcs of both dout buses of a library that AXLE wrote, read back as the shipped
    /// Liberty is read.
    fn written_arcs(path: &std::path::Path) -> [ReadArcs; 2] {
        let library = crate::liberty::KitLiberty::read(path).unwrap();
        [0, 1].map(|port| {
            let pin = library.port(&format!("dout{port}")).unwrap();
            let table = |edge: &str, kind: &str| {
                let arc = pin.arcs.iter().find(|arc| arc.timing_type == edge).unwrap();
                arc.tables.iter().find(|table| table.kind == kind).unwrap().table.clone()
            };
            use crate::liberty::{READ_EDGE, RETURN_EDGE};
            ReadArcs {
                cell_rise: table(READ_EDGE, "cell_rise"),
                rise_transition: table(READ_EDGE, "rise_transition"),
                cell_fall: table(RETURN_EDGE, "cell_fall"),
                fall_transition: table(RETURN_EDGE, "fall_transition"),
            }
        })
    }

    /// The library of lib/ before the wiring of the whole macro (commit a8d5fdd, run
    /// 1fb5b048f72a, kept under tests/cases/whole/before_wiring/) misses the
    /// whole macro where issue 31 found it missing; the committed library meets it.
    #[test]
    fn the_library_before_the_wiring_misses_the_whole_macro_and_the_committed_one_meets_it() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let figures = crate::whole::parse_figures(&std::fs::read_to_string(root.join(figures_file("ff_n40C_1v95"))).unwrap()).unwrap();
        let library = "sky130_sram_1kbyte_1rw1r_32x256_8_FF_1p95V_n40C.lib";
        let before = compare(&written_arcs(&root.join("tests/cases/whole/before_wiring").join(library)), crate::whole::SLEW, &figures, 5.0, 2.0).unwrap();
        let missed: Vec<(usize, &str, u32)> = before.iter().filter(|row| row.ratio() > 1.0).map(|row| (row.port, row.arc, (row.load * 1e17).round() as u32)).collect();
        eprintln!("misses of the library before the wiring (port, arc, load in 0.01 fF): {missed:?}");
        for expected in [(1, "cell_fall", 2756), (0, "cell_fall", 2756), (0, "fall_transition", 172), (0, "rise_transition", 2756), (0, "rise_transition", 172)] {
            assert!(missed.contains(&expected), "{expected:?} not among the misses {missed:?}");
        }
        let now = compare(&written_arcs(&root.join("lib").join(library)), crate::whole::SLEW, &figures, 5.0, 2.0).unwrap();
        assert_eq!(now.len(), 32);
        let worst = worst(&now).unwrap();
        assert!(worst.ratio() <= 1.0, "{worst:?}");
    }

    #[test]
    fn the_pins_file_reads_back_what_was_written() {
        let text = pins_text("made here\nrun x", &[("addr0[7]".to_string(), 12.256e-15), ("clk1".to_string(), 4.979e-15)]);
        assert!(text.starts_with("# made here\n# run x\naddr0[7] 12.256\n"), "{text}");
        let pins = parse_pins(&text).unwrap();
        assert_eq!(pins.len(), 2);
        assert!((pins["clk1"] - 4.979e-15).abs() < 1e-21);
    }

    #[test]
    fn pins_just_inside_and_just_past_five_percent_and_garbled_files_fail() {
        let whole = parse_pins("# test\naddr0[7] 10\nclk0 6\n").unwrap();
        for (ours, passes) in [(0.01049, true), (0.01051, false), (0.00951, true), (0.00949, false)] {
            let bits = BTreeMap::from([("addr0[7]".to_string(), ours), ("clk0".to_string(), 0.006)]);
            let rows = compare_pins(&bits, &whole).unwrap();
            let worst = rows.iter().map(PinRow::ratio).fold(0.0, f64::max);
            assert_eq!(worst <= 1.0, passes, "{ours}: {rows:?}");
        }
        let missing = BTreeMap::from([("addr0[7]".to_string(), 0.01)]);
        assert!(compare_pins(&missing, &whole).unwrap_err().to_string().contains("clk0"));
        for text in ["clk0\n", "clk0 x\n", "clk0 -1\n", "clk0 1\nclk0 2\n", "# none\n"] {
            assert!(parse_pins(text).is_err(), "{text}");
        }
    }

    #[test]
    fn a_load_with_no_bit_or_outside_the_table_fails() {
        let mut table = figures([3.5, 3.5], [2.0, 2.0]);
        table.retain(|(_, port, _), _| *port == 0);
        assert!(compare(&arcs(), 5e-12, &table, 5.0, 2.0).unwrap_err().to_string().contains("port 1"));
        assert!(compare(&arcs(), 1e-9, &figures([3.5, 3.5], [2.0, 2.0]), 5.0, 2.0).is_err());
    }
}
