use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::kit::{Corner, Kit};
use crate::measure::{Expect, Values, Window};
use crate::pool::Job;
use crate::worst::Scenario;

pub const READ_TEMPLATE: &str = include_str!("../decks/read.sp");

/// Measures of the read deck, per port; each is printed as NAME followed by the port.
pub const READ_MEASURES: [&str; 14] = [
    "read",
    "rise10_",
    "rise90_",
    "return",
    "fall90_",
    "fall10_",
    "quiet_before",
    "quiet_after",
    "clk_buf",
    "wl_en",
    "wl",
    "rbl_bl",
    "s_en",
    "split",
];

/// Measures taken after the falling edge, whose edge must come before the next rising edge.
const READ_WINDOW: [&str; 9] = ["read", "rise10_", "rise90_", "clk_buf", "wl_en", "wl", "rbl_bl", "s_en", "split"];

/// Largest time step of the read decks. At tt, 20 ps with ngspice's default tolerances
/// moved the read delay by 1.9 ps and its transition by 1 ps against 20 ps at reltol 1e-4,
/// while 50 ps moved the delay by 26 ps.
pub const STEP: f64 = 20e-12;

/// ngspice messages that mean the simulation itself broke, as opposed to a circuit that did
/// not do what the measures wait for.
pub fn simulator_failed(message: &str) -> bool {
    ["could not find a valid modelname", "Simulation interrupted", "Timestep too small", "simulation(s) aborted", "cannot run", "cannot read", "cannot write"]
        .iter()
        .any(|pattern| message.contains(pattern))
}

// BUDGET

/// Read transients of one corner: the functional check and the table, for both scenarios.
pub fn corner_transients(points: usize) -> usize {
    2 * (1 + points)
}

/// Measured cost of one two-cycle read transient, set-up included, in seconds, on CI's two
/// cores with both busy (doc/budget.md).
pub const READ_SECONDS: [(&str, f64); 2] = [("tt_025C_1v80", 60.0), ("ss_n40C_1v40", 178.0)];

/// Measured cost of the pin capacitance deck of a corner on CI's two cores, in seconds.
pub const PIN_SECONDS: [(&str, f64); 2] = [("tt_025C_1v80", 446.0), ("ss_n40C_1v40", 452.0)];

/// Minutes that CI spends outside the decks: building, the unit tests with the extraction,
/// and `signoff run` (measured, doc/budget.md).
pub const CI_OTHER_MINUTES: f64 = 11.7;

/// The plan's target for the read tables of the sample corners, in minutes on two cores.
pub const READ_TARGET_MINUTES: f64 = 8.0;

/// Clock phases of a corner, in nanoseconds.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
pub struct Phases {
    /// High time before the measured falling edge; the precharge completes in it.
    pub high_ns: f64,
    /// Low time of the measured read.
    pub low_ns: f64,
    /// Time simulated after the rising edge that ends the read.
    pub tail_ns: f64,
}

#[derive(Debug, Deserialize)]
struct PhaseFile {
    corner: BTreeMap<String, Phases>,
}

/// Reads the clock phases of `corner` from the deck settings.
pub fn phases(path: &Path, corner: &str) -> Result<Phases> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let file: PhaseFile = toml::from_str(&text).with_context(|| format!("in {}", path.display()))?;
    let phases = file
        .corner
        .get(corner)
        .copied()
        .ok_or_else(|| anyhow!("{} gives no clock phases for corner {corner}", path.display()))?;
    for (name, value) in [("high_ns", phases.high_ns), ("low_ns", phases.low_ns), ("tail_ns", phases.tail_ns)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{}: corner {corner} has {name} = {value}, which is not a positive time", path.display());
        }
    }
    // The clock is periodic, so a tail longer than the high time would add a falling edge.
    if phases.tail_ns >= phases.high_ns {
        bail!("{}: corner {corner} has tail_ns {} not shorter than high_ns {}", path.display(), phases.tail_ns, phases.high_ns);
    }
    Ok(phases)
}

/// One table point: the clock's 10-90 % transition and the load on dout, in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

/// Edge times of one point, in seconds.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Timing {
    pub start: f64,
    pub ramp: f64,
    pub period: f64,
    /// 50 % of the measured falling edge.
    pub fall: f64,
    /// 50 % of the rising edge that ends the read.
    pub rise: f64,
    pub stop: f64,
}

const START: f64 = 0.1e-9;
const SWITCH_RAMP: f64 = 50e-12;

impl Timing {
    /// Edges of a deck whose measured read is the read of clock cycle `cycles`.
    pub fn new(phases: &Phases, slew: f64, cycles: usize) -> Timing {
        // A straight ramp whose 10-90 % time is the table's transition.
        let ramp = slew / 0.8;
        let high = phases.high_ns * 1e-9;
        let low = phases.low_ns * 1e-9;
        let period = 2.0 * ramp + high + low;
        let before = (cycles - 1) as f64 * period;
        Timing {
            start: START,
            ramp,
            period,
            fall: START + before + ramp + high + ramp / 2.0,
            rise: START + before + period + ramp / 2.0,
            stop: START + before + period + ramp + phases.tail_ns * 1e-9,
        }
    }

    /// Middle of the high time before clock cycle `cycle` (counted from 1).
    fn settle(&self, phases: &Phases, cycle: usize) -> f64 {
        self.start + (cycle - 1) as f64 * self.period + self.ramp + phases.high_ns * 1e-9 / 2.0
    }
}

/// Which rows a deck reads before its measured read.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum History {
    /// The operating point is a finished read of the '0' row; the measured read is next.
    Window,
    /// The operating point is a finished read of the '1' row, then a read of the '0' row,
    /// then the measured read: one unmeasured read of each value.
    Cycle,
}

impl History {
    pub fn cycles(self) -> usize {
        match self {
            History::Window => 1,
            History::Cycle => 2,
        }
    }
}

/// Piecewise-linear levels of the measured row's decoder output and of the '0' row's.
fn selects(history: History, timing: &Timing, phases: &Phases, vdd: f64) -> (String, String) {
    let mut measured = Vec::new();
    let mut previous = Vec::new();
    let mut point = |time: f64, on_measured: bool| {
        measured.push(format!("{} {}", seconds(time), if on_measured { vdd } else { 0.0 }));
        previous.push(format!("{} {}", seconds(time), if on_measured { 0.0 } else { vdd }));
    };
    let mut level = history == History::Cycle;
    point(0.0, level);
    for cycle in 1..=history.cycles() {
        let switch = timing.settle(phases, cycle);
        point(switch, level);
        level = !level;
        point(switch + SWITCH_RAMP, level);
    }
    (measured.join(" "), previous.join(" "))
}

/// A rendered read deck and what it must print.
#[derive(Debug, Clone)]
pub struct ReadDeck {
    pub job: Job,
    pub points: Vec<Point>,
    pub timings: Vec<Timing>,
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// Renders the read deck of one corner and scenario over `points`.
#[allow(clippy::too_many_arguments)]
pub fn read_deck(
    kit: &Kit,
    corner: &Corner,
    scenario: Scenario,
    netlist: &Path,
    nodesets: &[(String, bool)],
    points: &[Point],
    phases: &Phases,
    history: History,
    step: f64,
) -> Result<ReadDeck> {
    if points.is_empty() {
        bail!("a read deck needs at least one point");
    }
    let vdd = corner.vdd;
    let timings: Vec<Timing> = points.iter().map(|point| Timing::new(phases, point.slew, history.cycles())).collect();
    let first = &timings[0];
    let (select, select_previous) = selects(history, first, phases, vdd);
    let rendered_points: Vec<minijinja::Value> = points
        .iter()
        .zip(&timings)
        .enumerate()
        .map(|(index, (point, timing))| {
            minijinja::context! {
                index => index,
                slew_ps => format!("{:.3}", point.slew * 1e12),
                load_ff => format!("{:.3}", point.load * 1e15),
                load => seconds(point.load),
                start => seconds(timing.start),
                ramp => seconds(timing.ramp),
                period => seconds(timing.period),
                fall => seconds(timing.fall),
                rise => seconds(timing.rise),
                stop => seconds(timing.stop),
                quiet_from => seconds(timing.fall - phases.high_ns * 1e-9 / 2.0),
                settled => seconds(timing.stop - phases.tail_ns * 1e-9 / 10.0),
            }
        })
        .collect();
    // The operating point is a finished read, so each victim's sense amplifier holds what
    // that read gave: '1' for the cycle history, '0' for the window.
    let one = history == History::Cycle;
    let mut nodesets = nodesets.to_vec();
    for port in 0..2 {
        nodesets.push((format!("latch{port}"), one));
        nodesets.push((format!("latch_bar{port}"), !one));
    }
    let rendered_nodesets: Vec<minijinja::Value> = nodesets
        .iter()
        .map(|(net, high)| minijinja::context! { net => net, level => if *high { format!("{vdd}") } else { "0".to_string() } })
        .collect();
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("read.sp", READ_TEMPLATE)?;
    let text = environment.get_template("read.sp")?.render(minijinja::context! {
        corner => corner.name,
        scenario => scenario.to_string(),
        models => kit.model_library().to_string_lossy(),
        section => corner.process,
        temp => corner.temp,
        vdd => vdd,
        half => vdd / 2.0,
        low => 0.1 * vdd,
        high_level => 0.9 * vdd,
        high => seconds(phases.high_ns * 1e-9),
        select => select,
        select_previous => select_previous,
        first => minijinja::context! {
            start => seconds(first.start),
            ramp => seconds(first.ramp),
            period => seconds(first.period),
            load => seconds(points[0].load),
        },
        ports => vec![0, 1],
        netlist => netlist.to_string_lossy(),
        nodesets => rendered_nodesets,
        points => rendered_points,
        names => READ_MEASURES.to_vec(),
        step => seconds(step),
    })?;

    let mut expected = Vec::new();
    for index in 0..points.len() {
        for port in 0..2 {
            for name in READ_MEASURES {
                expected.push(Expect::new(index, &format!("{name}{port}")));
            }
        }
    }

    let mut windows = Vec::new();
    for (index, timing) in timings.iter().enumerate() {
        for port in 0..2 {
            for name in READ_WINDOW.iter().filter(|name| **name != "split") {
                windows.push(Window::at(index, &format!("{name}{port}"), timing.fall, timing.rise));
            }
            for name in ["return", "fall90_", "fall10_"] {
                windows.push(Window::at(index, &format!("{name}{port}"), timing.rise, timing.stop));
            }
        }
    }
    let name = match history {
        History::Window => format!("read_{}_{}", corner.name, scenario),
        History::Cycle => format!("cycle_{}_{}", corner.name, scenario),
    };
    Ok(ReadDeck { job: Job { name, deck: text, expected, windows }, points: points.to_vec(), timings })
}

/// Figures of one port at one point, in seconds (split in volts).
#[derive(Debug, Clone, Copy, Default, Serialize, PartialEq)]
pub struct ReadFigures {
    pub cell_rise: f64,
    pub rise_transition: f64,
    pub cell_fall: f64,
    pub fall_transition: f64,
    pub clk_buf: f64,
    pub wl_en: f64,
    pub wordline: f64,
    pub rbl_bl: f64,
    pub s_en: f64,
    pub split: f64,
    /// Highest dout in the second half of the high time before the read, and at the end.
    pub quiet_before: f64,
    pub quiet_after: f64,
}

/// Turns the absolute crossing times of a point into delays and transitions.
pub fn figures(values: &Values, deck: &str, point: usize, port: usize, timing: &Timing, vdd: f64) -> Result<ReadFigures> {
    let get = |name: &str| -> Result<f64> {
        values
            .get(point, &format!("{name}{port}"))
            .ok_or_else(|| anyhow!("deck {deck}, point {point}: no value for {name}{port}"))
    };
    let figures = ReadFigures {
        cell_rise: get("read")? - timing.fall,
        rise_transition: get("rise90_")? - get("rise10_")?,
        cell_fall: get("return")? - timing.rise,
        fall_transition: get("fall10_")? - get("fall90_")?,
        clk_buf: get("clk_buf")? - timing.fall,
        wl_en: get("wl_en")? - timing.fall,
        wordline: get("wl")? - timing.fall,
        rbl_bl: get("rbl_bl")? - timing.fall,
        s_en: get("s_en")? - timing.fall,
        split: get("split")?,
        quiet_before: get("quiet_before")?,
        quiet_after: get("quiet_after")?,
    };
    // dout returns to zero: it must be low while the clock is high.
    for (name, value) in [("quiet_before", figures.quiet_before), ("quiet_after", figures.quiet_after)] {
        if value > 0.1 * vdd {
            bail!("deck {deck}, point {point}, port {port}: dout reaches {value:.3} V while the clock is high ({name}), above 10 % of {vdd} V");
        }
    }
    for (name, value) in [
        ("cell_rise", figures.cell_rise),
        ("rise_transition", figures.rise_transition),
        ("cell_fall", figures.cell_fall),
        ("fall_transition", figures.fall_transition),
    ] {
        if !(value > 0.0) {
            bail!("deck {deck}, point {point}, port {port}: {name} = {value:e} s is not a positive time");
        }
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn phases() -> Phases {
        Phases { high_ns: 3.0, low_ns: 5.0, tail_ns: 2.0 }
    }

    fn cost(table: &[(&str, f64)], corner: &str) -> f64 {
        table.iter().find(|(name, _)| *name == corner).map(|(_, seconds)| *seconds).expect("a measured cost for every CI corner")
    }

    /// Minutes on two cores of every deck CI would run if every sample corner passed its check.
    fn dry_run() -> (f64, f64) {
        let spec = crate::kit::Spec::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/sram1k_sample.limits.toml"))).unwrap();
        let mut reads = 0.0;
        let mut pins = 0.0;
        for corner in &spec.corners {
            reads += corner_transients(9) as f64 * cost(&READ_SECONDS, &corner.name);
            pins += cost(&PIN_SECONDS, &corner.name);
        }
        (reads / 60.0 / 2.0, pins / 60.0 / 2.0)
    }

    #[test]
    fn ci_fits_its_hour() {
        let (reads, pins) = dry_run();
        let total = reads + pins + CI_OTHER_MINUTES;
        assert!(total <= 60.0, "CI would take {total:.1} minutes on two cores: reads {reads:.1}, pins {pins:.1}, the rest {CI_OTHER_MINUTES}");
    }

    #[test]
    fn a_read_budget_miss_stands_on_the_pending_list() {
        let (reads, _) = dry_run();
        let pending = crate::report::Pending::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending"))).unwrap();
        let listed = pending.has("axle:budget:read_tables");
        if reads > READ_TARGET_MINUTES {
            assert!(listed, "the read tables take {reads:.1} minutes against {READ_TARGET_MINUTES}, and axle:budget:read_tables is not listed");
        } else {
            assert!(!listed, "the read tables take {reads:.1} minutes, within {READ_TARGET_MINUTES}: remove axle:budget:read_tables");
        }
    }

    #[test]
    fn edges_follow_the_transition() {
        let timing = Timing::new(&phases(), 40e-12, 1);
        assert!((timing.ramp - 50e-12).abs() < 1e-18);
        assert!((timing.fall - (0.1e-9 + 50e-12 + 3e-9 + 25e-12)).abs() < 1e-18);
        assert!((timing.rise - (0.1e-9 + timing.period + 25e-12)).abs() < 1e-18);
        assert!(timing.rise - timing.fall > 5e-9);
    }

    #[test]
    fn phases_are_read_per_corner() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("read.toml");
        std::fs::write(&path, "[corner.tt_025C_1v80]\nhigh_ns = 3\nlow_ns = 5\ntail_ns = 2\n").unwrap();
        assert_eq!(super::phases(&path, "tt_025C_1v80").unwrap(), phases());
        let error = super::phases(&path, "ss_n40C_1v40").unwrap_err().to_string();
        assert!(error.contains("ss_n40C_1v40"), "{error}");
        std::fs::write(&path, "[corner.tt_025C_1v80]\nhigh_ns = 0\nlow_ns = 5\ntail_ns = 2\n").unwrap();
        assert!(super::phases(&path, "tt_025C_1v80").is_err());
        assert!(super::phases(&dir.path().join("missing.toml"), "tt_025C_1v80").is_err());
    }

    /// Crossing times of a sound read at point 0 of port 0, with some values replaced.
    fn read_values(timing: &Timing, replaced: &[(&str, f64)]) -> Values {
        let mut pairs = vec![
            ("read0", timing.fall + 2e-9),
            ("rise10_0", timing.fall + 1.9e-9),
            ("rise90_0", timing.fall + 2.1e-9),
            ("return0", timing.rise + 0.5e-9),
            ("fall90_0", timing.rise + 0.45e-9),
            ("fall10_0", timing.rise + 0.6e-9),
            ("clk_buf0", timing.fall + 0.2e-9),
            ("wl_en0", timing.fall + 0.4e-9),
            ("wl0", timing.fall + 0.6e-9),
            ("rbl_bl0", timing.fall + 1.0e-9),
            ("s_en0", timing.fall + 2.5e-9),
            ("split0", 0.3),
            ("quiet_before0", 0.01),
            ("quiet_after0", 0.01),
        ];
        for (name, value) in replaced {
            pairs.iter_mut().find(|(own, _)| own == name).expect("a known name").1 = *value;
        }
        values(&pairs)
    }

    fn values(pairs: &[(&str, f64)]) -> Values {
        let mut values = Values::default();
        for (name, value) in pairs {
            values.insert(0, name, *value);
        }
        values
    }

    #[test]
    fn figures_are_taken_from_the_edges() {
        let timing = Timing::new(&phases(), 5e-12, 1);
        let figures = figures(&read_values(&timing, &[("quiet_after0", 0.179)]), "deck", 0, 0, &timing, 1.8).unwrap();
        assert!((figures.cell_rise - 2e-9).abs() < 1e-15);
        assert!((figures.rise_transition - 0.2e-9).abs() < 1e-15);
        assert!((figures.cell_fall - 0.5e-9).abs() < 1e-15);
        assert!((figures.fall_transition - 0.15e-9).abs() < 1e-15);
    }

    #[test]
    fn dout_high_while_the_clock_is_high_is_refused() {
        let timing = Timing::new(&phases(), 5e-12, 1);
        let error = figures(&read_values(&timing, &[("quiet_before0", 0.181)]), "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("quiet_before"), "{error}");
        let replaced = [("quiet_before0", 0.179), ("quiet_after0", 0.181)];
        let error = figures(&read_values(&timing, &replaced), "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("quiet_after"), "{error}");
    }

    #[test]
    fn a_swapped_edge_is_refused() {
        let timing = Timing::new(&phases(), 5e-12, 1);
        let replaced = [("rise10_0", timing.fall + 2.1e-9), ("rise90_0", timing.fall + 1.9e-9)];
        let error = figures(&read_values(&timing, &replaced), "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("rise_transition"), "{error}");
    }
}
