use std::fmt::Write;

use anyhow::{bail, Context, Result};

use crate::deck::{Point, ReadFigures};
use crate::liberty::ReadArcs;
use crate::replica::Scenario;
use crate::worst::{self, Sense};

pub const ARCS: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

/// The point that no table saw: the middle of the last interval of both indices (ns and pF).
pub fn point(slews: &[f64], loads: &[f64]) -> Result<Point> {
    let middle = |index: &[f64], name: &str| -> Result<f64> {
        if index.len() < 2 || index.windows(2).any(|pair| !(pair[1] > pair[0])) {
            bail!("the {name} index {index:?} has no last interval");
        }
        let last = index.len() - 1;
        Ok((index[last - 1] + index[last]) / 2.0)
    };
    Ok(Point { slew: middle(slews, "clock-transition")? * 1e-9, load: middle(loads, "load")? * 1e-12 })
}

pub fn figure(figures: &ReadFigures, arc: &str) -> Result<f64> {
    Ok(match arc {
        "cell_rise" => figures.cell_rise,
        "rise_transition" => figures.rise_transition,
        "cell_fall" => figures.cell_fall,
        "fall_transition" => figures.fall_transition,
        "split" => figures.split,
        other => bail!("no figure {other}"),
    })
}

/// One value set against the full column's at the unseen point.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub port: usize,
    pub arc: &'static str,
    /// `table` for the Liberty interpolation against the judged scenario, or the scenario
    /// whose replica run is set against the full column's.
    pub against: String,
    pub ours: f64,
    pub column: f64,
    pub limit: f64,
}

impl Row {
    /// The error over the limit; above 1 misses, and a value that is not a number misses.
    pub fn ratio(&self) -> f64 {
        let ratio = (self.ours - self.column).abs() / self.limit;
        if ratio.is_nan() {
            f64::INFINITY
        } else {
            ratio
        }
    }
}

/// The limit of a time: the larger of `pct` of the full column's value and `ps`.
pub fn time_limit(column_s: f64, pct: f64, ps: f64) -> f64 {
    (pct / 100.0 * column_s.abs()).max(ps * 1e-12)
}

/// Rows of one corner, per port and arc: the tables at the unseen point against the judged
/// value of the full column's scenarios and against the replica's own, and each scenario's
/// replica against its full column. The split at the sense amplifier inputs is held to `pct`
/// of the full column's. A figure that is not a finite number is an error.
pub fn compare(arcs: &[ReadArcs; 2], point: Point, replica: [&[ReadFigures; 2]; 2], column: [&[ReadFigures; 2]; 2], pct: f64, ps: f64) -> Result<Vec<Row>> {
    let (slew, load) = (point.slew * 1e9, point.load * 1e12);
    let mut rows = Vec::new();
    for port in 0..2 {
        for (arc, table) in [
            ("cell_rise", &arcs[port].cell_rise),
            ("rise_transition", &arcs[port].rise_transition),
            ("cell_fall", &arcs[port].cell_fall),
            ("fall_transition", &arcs[port].fall_transition),
        ] {
            let judged = worst::pick(arc, Sense::of_arc(arc)?, figure(&column[0][port], arc)?, figure(&column[1][port], arc)?)?.value;
            let replica_judged = worst::pick(arc, Sense::of_arc(arc)?, figure(&replica[0][port], arc)?, figure(&replica[1][port], arc)?)?.value;
            let ours = table.at(slew, load).with_context(|| format!("port {port} {arc} at the unseen point"))? * 1e-9;
            rows.push(Row { port, arc, against: "table".into(), ours, column: judged, limit: time_limit(judged, pct, ps) });
            // The tables against the replica's own point: the interpolation alone.
            rows.push(Row { port, arc, against: "table, replica".into(), ours, column: replica_judged, limit: time_limit(replica_judged, pct, ps) });
        }
        for (which, scenario) in [Scenario::A, Scenario::B].into_iter().enumerate() {
            for arc in ARCS {
                let column_value = figure(&column[which][port], arc)?;
                let ours = figure(&replica[which][port], arc)?;
                rows.push(Row { port, arc, against: scenario.to_string(), ours, column: column_value, limit: time_limit(column_value, pct, ps) });
            }
            let split = column[which][port].split;
            if !(split.abs() > 0.0) {
                bail!("port {port}, scenario {scenario}: the full column's split is {split} V");
            }
            rows.push(Row { port, arc: "split", against: scenario.to_string(), ours: replica[which][port].split, column: split, limit: pct / 100.0 * split.abs() });
        }
    }
    for row in &rows {
        if ![row.ours, row.column, row.limit].iter().all(|value| value.is_finite()) || !(row.limit > 0.0) {
            bail!("port {} {} against {}: {} against {} with a limit of {}", row.port, row.arc, row.against, row.ours, row.column, row.limit);
        }
    }
    Ok(rows)
}

/// The row with the greatest error over its limit.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().max_by(|a, b| a.ratio().total_cmp(&b.ratio()))
}

/// Ratio bins of the error histograms.
const BINS: [f64; 5] = [0.25, 0.5, 0.75, 1.0, f64::INFINITY];

/// The report of one corner: every row, and per arc a count of rows by error over the limit.
pub fn report(corner: &str, run: &str, point: Point, rows: &[Row], pct: f64, ps: f64) -> String {
    let mut text = format!(
        "# Replica against the full column, {corner}\n\nRun {run}. One point off the table grid in both axes and in the last interval of each: clock transition {:.4} ns, load {:.5} pF. `table` sets the Liberty tables' interpolation against the judged value of the full column's scenarios A and B (the later read, the earlier return to zero), and `table, replica` against that of the replica's own runs at the point, which is the interpolation error alone; A and B set each scenario's replica run against its full column. The limit of a time is the larger of {pct} % of the full column's value and {ps} ps, that of the split at the sense amplifier inputs when s_en crosses 50 % is {pct} %. Times in ns, splits in mV.\n\n| Port | Arc | Against | Ours | Full column | Error | Limit | Error over limit |\n|---|---|---|---|---|---|---|---|\n",
        point.slew * 1e9,
        point.load * 1e12
    );
    for row in rows {
        let scale = if row.arc == "split" { 1e3 } else { 1e9 };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2}{} |",
            row.port,
            row.arc,
            row.against,
            row.ours * scale,
            row.column * scale,
            (row.ours - row.column).abs() * scale,
            row.limit * scale,
            row.ratio(),
            if row.ratio() > 1.0 { " (misses)" } else { "" }
        );
    }
    text.push_str("\n## Error histograms\n\nRows of each arc by error over the limit.\n\n| Arc | up to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1 | over 1 |\n|---|---|---|---|---|---|\n");
    for arc in ARCS.iter().chain(&["split"]) {
        let mut counts = [0usize; BINS.len()];
        for row in rows.iter().filter(|row| row.arc == *arc) {
            let bin = BINS.iter().position(|&edge| row.ratio() <= edge).unwrap_or(BINS.len() - 1);
            counts[bin] += 1;
        }
        let cells: Vec<String> = counts.iter().map(usize::to_string).collect();
        let _ = writeln!(text, "| {arc} | {} |", cells.join(" | "));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Table;

    fn figures(scale: f64) -> [ReadFigures; 2] {
        [0, 1].map(|port| ReadFigures {
            cell_rise: (2.0 + port as f64) * scale * 1e-9,
            rise_transition: 0.3 * scale * 1e-9,
            cell_fall: 0.5 * scale * 1e-9,
            fall_transition: 0.2 * scale * 1e-9,
            split: 0.4 * scale,
            ..Default::default()
        })
    }

    /// Tables whose corners all differ, and whose value at the unseen point is the given
    /// figure of scenario A's replica.
    fn arcs(at: &[ReadFigures; 2], point: Point) -> [ReadArcs; 2] {
        let (slew, load) = (point.slew * 1e9, point.load * 1e12);
        let table = |value_ns: f64| {
            // value = value_ns + 0.1 (slew - s) + 3 (load - l): bilinear, so exact between
            let index_1 = vec![0.01, 0.1, 0.5, 1.5];
            let index_2 = vec![0.005, 0.05, 0.2];
            let values = index_1.iter().map(|s| index_2.iter().map(|l| value_ns + 0.1 * (s - slew) + 3.0 * (l - load)).collect()).collect();
            Table { index_1, index_2, values }
        };
        [0, 1].map(|port| ReadArcs {
            cell_rise: table(at[port].cell_rise * 1e9),
            rise_transition: table(at[port].rise_transition * 1e9),
            cell_fall: table(at[port].cell_fall * 1e9),
            fall_transition: table(at[port].fall_transition * 1e9),
        })
    }

    fn unseen() -> Point {
        point(&[0.01, 0.1, 0.5, 1.5], &[0.005, 0.05, 0.2]).unwrap()
    }

    #[test]
    fn the_unseen_point_is_the_middle_of_the_last_intervals() {
        let middle = unseen();
        assert!((middle.slew - 1.0e-9).abs() < 1e-18 && (middle.load - 0.125e-12).abs() < 1e-21);
        assert!(point(&[0.1], &[0.005, 0.05]).is_err());
        assert!(point(&[0.1, 0.1], &[0.005, 0.05]).is_err());
        assert!(point(&[0.1, 0.2], &[]).is_err());
    }

    #[test]
    fn equal_netlists_pass_with_a_ratio_of_zero() {
        let same = figures(1.0);
        let rows = compare(&arcs(&same, unseen()), unseen(), [&same, &same], [&same, &same], 5.0, 2.0).unwrap();
        // per port: eight table rows, and four arcs and the split for each scenario
        assert_eq!(rows.len(), 2 * (8 + 2 * 5));
        assert!(worst(&rows).unwrap().ratio() < 1e-9);
    }

    #[test]
    fn a_replica_just_past_five_percent_misses_in_both_orders() {
        let column = figures(1.0);
        for (scale, misses) in [(1.0505, true), (1.0495, false), (0.9495, true), (0.9505, false)] {
            let mut replica = column;
            replica[1].cell_rise = column[1].cell_rise * scale;
            let rows = compare(&arcs(&column, unseen()), unseen(), [&replica, &column], [&column, &column], 5.0, 2.0).unwrap();
            let worst = worst(&rows).unwrap();
            assert_eq!(worst.ratio() > 1.0, misses, "scale {scale}: {worst:?}");
            assert_eq!((worst.port, worst.arc, worst.against.as_str()), (1, "cell_rise", "A"));
        }
    }

    #[test]
    fn a_short_time_is_held_to_two_picoseconds() {
        let mut column = figures(1.0);
        column[0].fall_transition = 20e-12;
        for (offset, misses) in [(2.1e-12, true), (1.9e-12, false), (-2.1e-12, true), (-1.9e-12, false)] {
            let mut replica = column;
            replica[0].fall_transition += offset;
            let rows = compare(&arcs(&column, unseen()), unseen(), [&column, &replica], [&column, &column], 5.0, 2.0).unwrap();
            let worst = worst(&rows).unwrap();
            assert_eq!(worst.ratio() > 1.0, misses, "offset {offset:e}: {worst:?}");
            assert_eq!((worst.arc, worst.against.as_str()), ("fall_transition", "B"));
        }
    }

    #[test]
    fn the_table_is_held_to_the_later_read_and_the_earlier_return_of_the_column() {
        let replica = figures(1.0);
        let arcs = arcs(&replica, unseen());
        // Scenario B's column reads 4 % later and returns 4 % earlier: inside the limit.
        let mut late = replica;
        late[0].cell_rise *= 1.04;
        late[0].cell_fall *= 0.96;
        let rows = compare(&arcs, unseen(), [&replica, &replica], [&replica, &late], 5.0, 2.0).unwrap();
        let table: Vec<&Row> = rows.iter().filter(|row| row.against == "table" && row.port == 0).collect();
        assert!((table[0].column - late[0].cell_rise).abs() < 1e-18);
        assert!((table[2].column - late[0].cell_fall).abs() < 1e-18);
        // 6 % in either scenario misses, whichever of the two it is in.
        for order in [0, 1] {
            let mut far = replica;
            far[0].cell_rise *= 1.06;
            let columns = if order == 0 { [&far, &replica] } else { [&replica, &far] };
            let rows = compare(&arcs, unseen(), [&replica, &replica], columns, 5.0, 2.0).unwrap();
            let missed: Vec<&Row> = rows.iter().filter(|row| row.ratio() > 1.0).collect();
            assert!(missed.iter().any(|row| row.against == "table" && row.arc == "cell_rise"), "order {order}: {missed:?}");
        }
    }

    #[test]
    fn a_split_that_halves_misses() {
        let column = figures(1.0);
        let mut replica = column;
        replica[0].split = column[0].split / 2.0;
        let rows = compare(&arcs(&column, unseen()), unseen(), [&replica, &column], [&column, &column], 5.0, 2.0).unwrap();
        let worst = worst(&rows).unwrap();
        assert_eq!((worst.arc, worst.port), ("split", 0));
        assert!((worst.ratio() - 10.0).abs() < 1e-9);
    }

    #[test]
    fn a_point_outside_the_tables_or_a_split_of_zero_is_an_error() {
        let column = figures(1.0);
        let far = Point { slew: 2.0e-9, load: 0.1e-12 };
        assert!(compare(&arcs(&column, unseen()), far, [&column, &column], [&column, &column], 5.0, 2.0).is_err());
        let mut flat = column;
        flat[1].split = 0.0;
        assert!(compare(&arcs(&column, unseen()), unseen(), [&column, &column], [&column, &flat], 5.0, 2.0).is_err());
    }

    #[test]
    fn a_figure_that_is_not_a_number_is_an_error_and_a_miss() {
        let column = figures(1.0);
        let mut broken = column;
        broken[1].cell_rise = f64::NAN;
        let mut late = column;
        late[0].cell_rise *= 1.2;
        for (replica, columns) in [([&broken, &column], [&column, &column]), ([&late, &column], [&column, &broken])] {
            assert!(compare(&arcs(&column, unseen()), unseen(), replica, columns, 5.0, 2.0).is_err());
        }
        let nan = Row { port: 0, arc: "cell_rise", against: "A".into(), ours: f64::NAN, column: 1e-9, limit: 2e-12 };
        let far = Row { port: 1, ours: 1.2e-9, ..nan.clone() };
        assert!(nan.ratio() > 1.0);
        for rows in [vec![nan.clone(), far.clone()], vec![far, nan]] {
            assert_eq!(worst(&rows).unwrap().port, 0);
        }
    }

    #[test]
    fn the_table_rows_split_interpolation_from_reduction() {
        // The replica reads 3 % late against its column, and the tables lie 3 % under the
        // replica: against the column the two cancel, against the replica the tables show it.
        let column = figures(1.0);
        let mut replica = column;
        for port in 0..2 {
            replica[port].cell_rise *= 1.03;
        }
        let mut tables = column;
        for port in 0..2 {
            tables[port].cell_rise = replica[port].cell_rise * 0.94;
        }
        let rows = compare(&arcs(&tables, unseen()), unseen(), [&replica, &replica], [&column, &column], 5.0, 2.0).unwrap();
        let missed: Vec<&Row> = rows.iter().filter(|row| row.ratio() > 1.0).collect();
        assert!(missed.iter().all(|row| row.against == "table, replica" && row.arc == "cell_rise"), "{missed:?}");
        assert_eq!(missed.len(), 2);
    }

    #[test]
    fn the_histogram_counts_every_row_once() {
        let column = figures(1.0);
        let mut replica = column;
        replica[0].cell_rise *= 1.2;
        let rows = compare(&arcs(&column, unseen()), unseen(), [&replica, &column], [&column, &column], 5.0, 2.0).unwrap();
        let text = report("tt_025C_1v80", "abc", unseen(), &rows, 5.0, 2.0);
        assert!(text.contains("(misses)"));
        assert!(text.contains("| cell_rise | 6 | 0 | 0 | 0 | 2 |"), "{text}");
        assert!(text.contains("| split | 4 | 0 | 0 | 0 | 0 |"), "{text}");
    }
}
