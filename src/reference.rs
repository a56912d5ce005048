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
                let ours = tables.at(slew * 1e9, load * 1e12)? * 1e-9;
                rows.push(Row { port, arc, load, ours, whole, limit: time_limit(whole, pct, ps) });
            }
        }
    }
    Ok(rows)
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

/// The rows by arc, for a summary line.
pub fn by_arc(rows: &[Row]) -> BTreeMap<&'static str, f64> {
    let mut worst: BTreeMap<&'static str, f64> = BTreeMap::new();
    for row in rows {
        let entry = worst.entry(row.arc).or_insert(0.0);
        *entry = entry.max(row.ratio());
    }
    worst
}
