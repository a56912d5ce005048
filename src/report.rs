use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use crate::liberty::{CornerLibrary, KitLiberty, Table};

const DELAY_AND_SLEW: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Lower edges of the histogram bins, in percent.
const BINS: [f64; 9] = [0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0];

/// Pin, related pin, timing type and table kind that pair a table of ours with a shipped one.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct TableKey {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub kind: String,
}

impl TableKey {
    fn new(pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> TableKey {
        TableKey {
            pin: pin.into(),
            related_pin: related_pin.into(),
            timing_type: timing_type.into(),
            kind: kind.into(),
        }
    }
}

/// One shipped index point.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub slew: f64,
    pub load: f64,
    pub ours: f64,
    pub kit: f64,
    pub error_pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TableComparison {
    pub key: TableKey,
    pub entries: Vec<Entry>,
}

impl TableComparison {
    pub fn median_pct(&self) -> f64 {
        median(self.entries.iter().map(|entry| entry.error_pct).collect())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Ours,
    Kit,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NotCompared {
    pub key: TableKey,
    pub side: Side,
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct MedianReport {
    pub kit_file: PathBuf,
    pub corner: String,
    pub limit_pct: f64,
    pub tables: Vec<TableComparison>,
    pub not_compared: Vec<NotCompared>,
}

/// Compares our read tables with the shipped ones at the shipped index points.
pub fn kit_median(kit_lib: &Path, ours: &CornerLibrary, limit_pct: f64) -> Result<MedianReport> {
    let kit = KitLiberty::read(kit_lib)?;
    compare(&kit, ours, limit_pct).with_context(|| format!("kit median check against {}", kit_lib.display()))
}

pub fn compare(kit: &KitLiberty, ours: &CornerLibrary, limit_pct: f64) -> Result<MedianReport> {
    ensure!(limit_pct.is_finite() && limit_pct > 0.0, "the limit {limit_pct} % is not a positive number");
    let corner = &ours.corner;
    let file_name = kit.path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    ensure!(
        file_name.ends_with(&format!("_{}.lib", corner.liberty_tag())),
        "{file_name} is not a library of corner {corner} ({})",
        corner.liberty_tag()
    );
    ensure!(
        kit.nom_voltage == corner.vdd && kit.nom_temperature == corner.temp,
        "{file_name} is at {} V and {} C, corner {corner} at {} V and {} C",
        kit.nom_voltage,
        kit.nom_temperature,
        corner.vdd,
        corner.temp
    );

    // shipped delay and slew tables
    let mut shipped: Vec<(TableKey, &Table)> = Vec::new();
    for port in &kit.ports {
        for arc in &port.arcs {
            for table in arc.tables.iter().filter(|table| DELAY_AND_SLEW.contains(&table.kind.as_str())) {
                let key = TableKey::new(&port.name, &arc.related_pin, &arc.timing_type, &table.kind);
                shipped.push((key, &table.table));
            }
        }
    }

    let mut tables = Vec::new();
    let mut not_compared = Vec::new();
    for (pin, related_pin, arcs) in ours.ports() {
        for (timing_type, kind, table) in arcs.tables() {
            let key = TableKey::new(&pin, &related_pin, timing_type, kind);
            match shipped.iter().find(|(other, _)| *other == key) {
                Some((_, kit_table)) => tables.push(compare_table(key, table, kit_table)?),
                None => {
                    let reason = match shipped.iter().find(|(other, _)| other.pin == pin && other.kind == kind) {
                        Some((other, _)) => format!(
                            "the shipped {kind} of {pin} is on the {} arc, ours on the {timing_type} arc",
                            other.timing_type
                        ),
                        None => format!("the shipped file has no {kind} on {pin}"),
                    };
                    not_compared.push(NotCompared { key, side: Side::Ours, reason });
                }
            }
        }
    }
    for (key, _) in &shipped {
        if tables.iter().any(|table: &TableComparison| table.key == *key) {
            continue;
        }
        let ours_elsewhere = ours.ports().find_map(|(pin, _, arcs)| {
            (pin == key.pin)
                .then(|| arcs.tables().into_iter().find(|(_, kind, _)| *kind == key.kind).map(|(timing_type, _, _)| timing_type))
                .flatten()
        });
        let reason = match ours_elsewhere {
            Some(timing_type) => format!(
                "we write {} on the {timing_type} arc, because dout falls only after the next rising edge",
                key.kind
            ),
            None => format!("we characterise no {} on {}", key.kind, key.pin),
        };
        not_compared.push(NotCompared { key: key.clone(), side: Side::Kit, reason });
    }
    ensure!(!tables.is_empty(), "no table of ours has a shipped counterpart, so nothing was compared");

    Ok(MedianReport {
        kit_file: kit.path.clone(),
        corner: corner.name.clone(),
        limit_pct,
        tables,
        not_compared,
    })
}

fn compare_table(key: TableKey, ours: &Table, kit: &Table) -> Result<TableComparison> {
    let place = format!("{} of {}, {} of {}", key.kind, key.pin, key.timing_type, key.related_pin);
    let mut entries = Vec::new();
    for (row, &slew) in kit.index_1.iter().enumerate() {
        for (column, &load) in kit.index_2.iter().enumerate() {
            let kit_value = kit.values[row][column];
            let ours_value = ours
                .at(slew, load)
                .with_context(|| format!("our {place} at the shipped point slew {slew} ns, load {load} pF"))?;
            if kit_value == 0.0 {
                bail!("shipped {place} is zero at slew {slew} ns, load {load} pF, so its relative error is undefined");
            }
            let error_pct = 100.0 * (ours_value - kit_value).abs() / kit_value.abs();
            entries.push(Entry { slew, load, ours: ours_value, kit: kit_value, error_pct });
        }
    }
    Ok(TableComparison { key, entries })
}

/// Median; the mean of the two middle values for an even count.
pub fn median(mut values: Vec<f64>) -> f64 {
    if values.is_empty() {
        return f64::NAN;
    }
    values.sort_by(|a, b| a.total_cmp(b));
    let middle = values.len() / 2;
    if values.len() % 2 == 1 {
        values[middle]
    } else {
        (values[middle - 1] + values[middle]) / 2.0
    }
}

impl MedianReport {
    /// Median over every compared delay and slew entry.
    pub fn pooled_median_pct(&self) -> f64 {
        median(self.entries().map(|entry| entry.error_pct).collect())
    }

    pub fn entries(&self) -> impl Iterator<Item = &Entry> {
        self.tables.iter().flat_map(|table| table.entries.iter())
    }

    /// A report with no entry never passes.
    pub fn passed(&self) -> bool {
        let pooled = self.pooled_median_pct();
        pooled.is_finite() && pooled <= self.limit_pct
    }

    pub fn histogram(&self) -> Vec<(String, usize)> {
        let mut counts = vec![0; BINS.len()];
        for entry in self.entries() {
            let bin = BINS.iter().rposition(|&low| entry.error_pct >= low).unwrap_or(0);
            counts[bin] += 1;
        }
        BINS.iter()
            .enumerate()
            .map(|(bin, low)| match BINS.get(bin + 1) {
                Some(high) => (format!("{low} to {high} %"), counts[bin]),
                None => (format!("{low} % and above"), counts[bin]),
            })
            .collect()
    }

    pub fn markdown(&self, run: &str) -> String {
        let kit_file = self
            .kit_file
            .file_name()
            .map(|name| name.to_string_lossy().into_owned())
            .unwrap_or_else(|| self.kit_file.display().to_string());
        let verdict = if self.passed() { "pass" } else { "miss" };
        let mut text = String::new();
        let _ = writeln!(text, "# Kit median check at {}\n", self.corner);
        let _ = writeln!(
            text,
            "These results come from run `{run}`. Our read tables are compared with the shipped `{kit_file}` at the shipped index points, \
             and ours are interpolated where the grids differ. The error of each entry is |ours - kit| / kit.\n"
        );
        let _ = writeln!(
            text,
            "**Result: {verdict}.** The pooled median error is {:.2} % over {} entries, against a limit of {} %.\n",
            self.pooled_median_pct(),
            self.entries().count(),
            self.limit_pct
        );
        let _ = writeln!(
            text,
            "Note that the shipped tables come from the analytical delay model of OpenRAM, not from simulation, \
             as the macro maintainers state in efabless/sky130_sram_macros_old issues 9 and 10. A miss is expected here.\n"
        );

        let _ = writeln!(text, "## Compared tables\n");
        let _ = writeln!(text, "| Pin | Related pin | Timing type | Table | Entries | Median error (%) |");
        let _ = writeln!(text, "| --- | --- | --- | --- | ---: | ---: |");
        for table in &self.tables {
            let key = &table.key;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.2} |",
                key.pin,
                key.related_pin,
                key.timing_type,
                key.kind,
                table.entries.len(),
                table.median_pct()
            );
        }
        let _ = writeln!(
            text,
            "| pooled | | | | {} | {:.2} |\n",
            self.entries().count(),
            self.pooled_median_pct()
        );

        if !self.not_compared.is_empty() {
            let _ = writeln!(text, "## Not compared\n");
            let _ = writeln!(text, "| Pin | Related pin | Timing type | Table | Written by | Reason |");
            let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- |");
            for item in &self.not_compared {
                let side = match item.side {
                    Side::Ours => "us",
                    Side::Kit => "the kit",
                };
                let key = &item.key;
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {} | {side} | {} |",
                    key.pin, key.related_pin, key.timing_type, key.kind, item.reason
                );
            }
            let _ = writeln!(text);
        }

        let _ = writeln!(text, "## Error histogram\n");
        let _ = writeln!(text, "Each bin counts the entries from its lower edge up to, but not including, its upper edge.\n");
        let _ = writeln!(text, "```");
        for (label, count) in self.histogram() {
            let line = format!("{label:>16} {count:>5} {}", "#".repeat(count.min(60)));
            let _ = writeln!(text, "{}", line.trim_end());
        }
        let _ = writeln!(text, "```");
        text
    }

    pub fn write(&self, path: &Path, run: &str) -> Result<()> {
        if let Some(dir) = path.parent().filter(|dir| !dir.as_os_str().is_empty()) {
            std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
        }
        std::fs::write(path, self.markdown(run)).with_context(|| format!("cannot write {}", path.display()))
    }
}

// PENDING LIST

/// Keys of the accuracy gates; a corner that misses one is left out and listed by its own key.
pub const ACCURACY_GATES: [&str; 3] = ["axle:kit_median", "axle:unseen_points", "axle:timed_paths"];

/// Rows of the pending list, by key.
#[derive(Debug)]
pub struct Pending {
    pub keys: Vec<String>,
    pub reasons: Vec<String>,
}

impl Pending {
    pub fn read(path: &Path) -> Result<Pending> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let mut keys = Vec::new();
        let mut reasons = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (key, reason) = line.split_once(char::is_whitespace).with_context(|| format!("{} line {}: a key without its reason", path.display(), number + 1))?;
            if reason.split_whitespace().count() < 3 {
                bail!("{} line {}: the reason of {key} needs three words or more", path.display(), number + 1);
            }
            if ACCURACY_GATES.contains(&key) {
                bail!("{} line {}: {key} is an accuracy gate, which fails the run when missed and never stands on the list", path.display(), number + 1);
            }
            if keys.iter().any(|existing| existing == key) {
                bail!("{} line {}: {key} stands on the list twice", path.display(), number + 1);
            }
            keys.push(key.to_string());
            reasons.push(reason.trim().to_string());
        }
        Ok(Pending { keys, reasons })
    }

    pub fn has(&self, key: &str) -> bool {
        self.keys.iter().any(|existing| existing == key)
    }

    pub fn reason(&self, key: &str) -> Option<&str> {
        self.keys.iter().position(|existing| existing == key).map(|index| self.reasons[index].as_str())
    }
}

#[cfg(test)]
mod pending_tests {
    use super::*;

    fn read(text: &str) -> Result<Pending> {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("pending");
        std::fs::write(&path, text).unwrap();
        Pending::read(&path)
    }

    #[test]
    fn rows_are_read_by_key() {
        let pending = read("# comment\naxle:corner:tt  left out: kit median 4200 %\n\nsram1k:logic  not built yet here\n").unwrap();
        assert!(pending.has("axle:corner:tt"));
        assert!(pending.has("sram1k:logic"));
        assert!(!pending.has("axle:corner:ss"));
    }

    #[test]
    fn an_accuracy_gate_may_not_stand_on_the_list() {
        let error = format!("{:#}", read("axle:kit_median  missed by a lot here\n").unwrap_err());
        assert!(error.contains("accuracy gate"), "{error}");
    }

    #[test]
    fn a_row_needs_a_reason_of_three_words() {
        assert!(read("axle:corner:tt  too short\n").is_err());
        assert!(read("axle:corner:tt\n").is_err());
        assert!(read("axle:corner:tt  now it is long\n").is_ok());
    }

    #[test]
    fn a_missing_list_is_an_error() {
        assert!(Pending::read(Path::new("/nonexistent/pending")).is_err());
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Corner, MACRO};
    use crate::liberty::{ReadArcs, READ_EDGE, RETURN_EDGE};

    fn kit_lib() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/fixtures/liberty/{MACRO}_TT_1p8V_25C.lib"))
    }

    fn typical() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    fn shipped(kit: &KitLiberty, pin: &str, kind: &str) -> Table {
        let arc = kit.port(pin).unwrap().arcs.iter().find(|arc| arc.timing_type == READ_EDGE).unwrap();
        arc.tables.iter().find(|table| table.kind == kind).unwrap().table.clone()
    }

    fn scaled(table: &Table, factor: impl Fn(usize, usize) -> f64) -> Table {
        let values = table
            .values
            .iter()
            .enumerate()
            .map(|(i, row)| row.iter().enumerate().map(|(j, value)| value * factor(i, j)).collect())
            .collect();
        Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values }
    }

    /// Ours as the shipped read tables times a factor per entry; the fall tables are unrelated.
    fn ours_from_kit(kit: &KitLiberty, factor: impl Fn(&str, usize, usize) -> f64) -> CornerLibrary {
        let arcs = |pin: &str| ReadArcs {
            cell_rise: scaled(&shipped(kit, pin, "cell_rise"), |i, j| factor(pin, i, j)),
            rise_transition: scaled(&shipped(kit, pin, "rise_transition"), |i, j| factor(pin, i, j)),
            cell_fall: scaled(&shipped(kit, pin, "cell_fall"), |_, _| 3.0),
            fall_transition: scaled(&shipped(kit, pin, "fall_transition"), |_, _| 3.0),
        };
        CornerLibrary {
            corner: typical(),
            arcs: [arcs("dout0"), arcs("dout1")],
            capacitance: Default::default(),
            header: vec!["test".into()],
            pulse_width: None,
        }
    }

    #[test]
    fn just_past_the_limit_misses() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let report = compare(&kit, &ours_from_kit(&kit, |_, _, _| 1.1001), 10.0).unwrap();
        assert!((report.pooled_median_pct() - 10.01).abs() < 1e-6);
        assert!(!report.passed());
        assert!(report.markdown("run-a").contains("**Result: miss.**"));
    }

    #[test]
    fn just_inside_the_limit_passes() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let report = compare(&kit, &ours_from_kit(&kit, |_, _, _| 0.9001), 10.0).unwrap();
        assert!((report.pooled_median_pct() - 9.99).abs() < 1e-6);
        assert!(report.passed());
        assert!(report.markdown("run-a").contains("**Result: pass.**"));
    }

    #[test]
    fn pairs_tables_by_pin_arc_and_kind() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let report = compare(&kit, &ours_from_kit(&kit, |_, _, _| 1.0), 10.0).unwrap();
        let compared: Vec<(&str, &str, &str)> = report
            .tables
            .iter()
            .map(|table| (table.key.pin.as_str(), table.key.timing_type.as_str(), table.key.kind.as_str()))
            .collect();
        assert_eq!(
            compared,
            [
                ("dout0", READ_EDGE, "cell_rise"),
                ("dout0", READ_EDGE, "rise_transition"),
                ("dout1", READ_EDGE, "cell_rise"),
                ("dout1", READ_EDGE, "rise_transition"),
            ]
        );
        assert_eq!(report.pooled_median_pct(), 0.0);
        assert_eq!(report.entries().count(), 36);
        assert_eq!(report.not_compared.len(), 8);
        for item in &report.not_compared {
            match item.side {
                Side::Ours => assert_eq!(item.key.timing_type, RETURN_EDGE),
                Side::Kit => assert_eq!(item.key.timing_type, READ_EDGE),
            }
            assert!(item.key.kind.contains("fall"), "{item:?}");
            assert!(!item.reason.is_empty());
        }
        let text = report.markdown("run-b");
        assert!(text.contains("## Not compared") && text.contains("run-b"));
    }

    /// dout0 errs by 1, 2 and 3 % along the load axis, dout1 by 10 to 60 %, and then the other way round.
    #[test]
    fn pooled_median_is_over_entries_in_either_order() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let small = |j: usize| 1.0 + 0.01 * (j + 1) as f64;
        let large = |i: usize, j: usize| 1.0 + 0.10 * (i * 3 + j + 1) as f64;
        for (first, second) in [("dout0", "dout1"), ("dout1", "dout0")] {
            let ours = ours_from_kit(&kit, |pin, i, j| if pin == first { small(j) } else { large(i, j) });
            let mut report = compare(&kit, &ours, 10.0).unwrap();
            // keep the delay tables only: 9 entries of 1 to 3 % and 9 of 10 to 90 %
            report.tables.retain(|table| table.key.kind == "cell_rise");
            let first_table = report.tables.iter().find(|table| table.key.pin == first).unwrap();
            let second_table = report.tables.iter().find(|table| table.key.pin == second).unwrap();
            assert!((first_table.median_pct() - 2.0).abs() < 1e-9);
            assert!((second_table.median_pct() - 50.0).abs() < 1e-9);
            // 18 entries: the middle two are 3 % and 10 %, while the mean of the table medians would be 26 %
            assert!((report.pooled_median_pct() - 6.5).abs() < 1e-9, "{}", report.pooled_median_pct());
            assert!(report.passed());
        }
    }

    #[test]
    fn median_of_even_and_odd_counts() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(vec![4.0, 1.0, 3.0, 2.0]), 2.5);
        assert_eq!(median(vec![2.0, 1.0]), 1.5);
        assert_eq!(median(vec![1.0, 2.0]), 1.5);
        assert!(median(Vec::new()).is_nan());
    }

    #[test]
    fn histogram_counts_every_entry() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let report = compare(&kit, &ours_from_kit(&kit, |_, _, j| [1.005, 1.3, 4.0][j]), 10.0).unwrap();
        let histogram = report.histogram();
        assert_eq!(histogram.iter().map(|(_, count)| count).sum::<usize>(), 36);
        assert_eq!(histogram[0].1, 12);
        assert_eq!(histogram[5].1, 12);
        assert_eq!(histogram[8].1, 12);
        assert!(report.markdown("run-c").contains("200 % and above"));
    }

    #[test]
    fn missing_kit_liberty_names_the_file() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let ours = ours_from_kit(&kit, |_, _, _| 1.0);
        let error = format!("{:#}", kit_median(Path::new("/nonexistent/nokit_TT_1p8V_25C.lib"), &ours, 10.0).unwrap_err());
        assert!(error.contains("/nonexistent/nokit_TT_1p8V_25C.lib"), "{error}");
        let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/truncated_TT_1p8V_25C.lib");
        let error = format!("{:#}", kit_median(&garbled, &ours, 10.0).unwrap_err());
        assert!(error.contains("truncated_TT_1p8V_25C.lib"), "{error}");
    }

    #[test]
    fn other_corner_is_refused() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let mut ours = ours_from_kit(&kit, |_, _, _| 1.0);
        ours.corner = Corner { name: "ss_n40C_1v40".into(), process: "ss".into(), vdd: 1.4, temp: -40.0 };
        let error = format!("{:#}", kit_median(&kit_lib(), &ours, 10.0).unwrap_err());
        assert!(error.contains("ss_n40C_1v40"), "{error}");
    }

    #[test]
    fn shipped_point_outside_our_grid_is_named() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let mut ours = ours_from_kit(&kit, |_, _, _| 1.0);
        let table = &mut ours.arcs[1].rise_transition;
        table.index_2[2] = 0.02;
        let error = format!("{:#}", compare(&kit, &ours, 10.0).unwrap_err());
        assert!(error.contains("rise_transition of dout1") && error.contains("0.027559999999999998"), "{error}");
    }

    #[test]
    fn zero_shipped_value_is_an_error() {
        let mut kit = KitLiberty::read(&kit_lib()).unwrap();
        let ours = ours_from_kit(&kit, |_, _, _| 1.0);
        let dout0 = kit.ports.iter_mut().find(|port| port.name == "dout0").unwrap();
        dout0.arcs[0].tables[0].table.values[1][2] = 0.0;
        let error = format!("{:#}", compare(&kit, &ours, 10.0).unwrap_err());
        assert!(error.contains("zero at slew 0.005"), "{error}");
    }

    #[test]
    fn bad_limit_is_refused() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let ours = ours_from_kit(&kit, |_, _, _| 1.0);
        assert!(compare(&kit, &ours, f64::NAN).is_err());
        assert!(compare(&kit, &ours, 0.0).is_err());
    }

    #[test]
    fn report_is_written_where_asked() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let report = compare(&kit, &ours_from_kit(&kit, |_, _, _| 1.5), 10.0).unwrap();
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("reports/kit_median_tt_025C_1v80.md");
        report.write(&path, "run-d").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# Kit median check at tt_025C_1v80"));
        assert!(text.contains("`run-d`") && text.contains("**Result: miss.**") && text.contains("50.00"));
    }
}
