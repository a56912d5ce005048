use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cards::Checked;
use crate::kit::{Corner, Kit};
use crate::measure::{Expect, Values, Window};
use crate::pool::Job;
use crate::worst::Scenario;

pub const READ_TEMPLATE: &str = include_str!("../decks/read.sp");
pub const CIRCUIT_TEMPLATE: &str = include_str!("../decks/circuit.sp");
pub const START_TEMPLATE: &str = include_str!("../decks/start.sp");

/// Crossings of the read deck, per port, each printed as NAME followed by the port. They are
/// optional in the functional check, where a read that fails leaves some of them uncrossed.
pub const EDGES: [&str; 12] =
    ["read", "rise10_", "rise90_", "return", "fall90_", "fall10_", "clk_buf", "wl_en", "wl", "rbl_bl", "s_en", "split"];

/// Crossings after the falling edge of the measured read, before the next rising edge.
const READ_WINDOW: [&str; 8] = ["read", "rise10_", "rise90_", "clk_buf", "wl_en", "wl", "rbl_bl", "s_en"];

/// Crossings after the rising edge that ends the measured read.
const RETURN_WINDOW: [&str; 3] = ["return", "fall90_", "fall10_"];

/// Levels that every run of the deck prints, per port: `1` marks the falling edge of the read
/// of '0' and `2` that of the measured read of '1'.
pub const MONITORS: [&str; 11] = [
    "zero_read",
    "one_read",
    "dout_fall1_",
    "dout_high2_",
    "dout_end",
    "latch1_",
    "latch_bar1_",
    "sa_bl1_",
    "sa_br1_",
    "latch2_",
    "latch_bar2_",
];

// BUDGET

/// Read transients of one corner that reads: the functional check and the table, for both
/// scenarios.
pub fn corner_transients(points: usize) -> usize {
    2 * (1 + points)
}

/// Measured cost of one point of a table deck (a two-cycle read transient with its share of
/// the set-up), in seconds, on two cores with both busy (doc/budget.md).
pub const READ_SECONDS: [(&str, f64); 3] = [("tt_025C_1v80", 46.6), ("ff_n40C_1v95", 52.0), ("ss_100C_1v60", 163.4)];

/// Measured cost of a deck of one point (a functional check, a point alone) with its whole
/// set-up, in seconds, on two cores with both busy.
pub const DECK_SECONDS: [(&str, f64); 4] =
    [("tt_025C_1v80", 60.0), ("ff_n40C_1v95", 65.0), ("ss_100C_1v60", 81.7), ("ss_n40C_1v40", 119.2)];

/// Measured cost of the start-level deck of one corner and scenario, in seconds, on two cores
/// with both busy.
pub const START_SECONDS: [(&str, f64); 4] = [("tt_025C_1v80", 14.3), ("ff_n40C_1v95", 17.6), ("ss_100C_1v60", 40.7), ("ss_n40C_1v40", 15.5)];

/// Start-level decks that CI runs beyond the main job's, by corner: in the patched copies of
/// the faults that change the circuit, both scenarios' for the start from `.nodeset` and
/// scenario A's for the doubled pull-down.
pub const TEST_STARTS: [(&str, usize); 1] = [("ff_n40C_1v95", 3)];

/// Measured cost of the full column's start-level deck of one corner and scenario, in
/// seconds, on two cores with both busy: scenarios A and B side by side (doc/budget.md).
pub const COLUMN_START_SECONDS: [(&str, f64); 1] = [("ff_n40C_1v95", 66.4)];

/// Measured cost of the full column's deck at the unseen point, one corner and scenario, in
/// seconds: the mean of four runs on a busy machine (doc/budget.md).
pub const COLUMN_SECONDS: [(&str, f64); 1] = [("ff_n40C_1v95", 361.5)];

/// Measured cost of a check deck run again at four times the high time, in seconds, on two
/// cores with both busy.
pub const RECHECK_SECONDS: [(&str, f64); 1] = [("ss_n40C_1v40", 145.6)];

/// Measured cost of one sample of the read margin Monte Carlo in CI's configuration (one port,
/// the read of '0' after '1', 13 trials of the bench, each after a reset), in seconds, from a
/// run of issue 3 whose table decks cost 51.3 s a point against the 52.0 s above
/// (doc/budget.md).
pub const MARGIN_SECONDS: [(&str, f64); 1] = [("ff_n40C_1v95", 12.1)];

/// Measured cost of the DC Monte Carlo of the thresholds at CI's sample count, in seconds, from
/// the same run.
pub const THRESHOLD_SECONDS: f64 = 12.1;

/// Measured cost of the pin capacitance deck of a corner on two cores, in seconds.
pub const PIN_SECONDS: [(&str, f64); 2] = [("tt_025C_1v80", 192.1), ("ff_n40C_1v95", 236.4)];

/// Decks that the tests and the faults of CI run beyond the main job, by corner, as decks of
/// one point and points of table decks: the ff check of both scenarios in the patched copy of
/// its fault (the tests' own ff check is the main job's, found in the cache), the last point
/// alone at ff (the unseen point, whose deck the replica's side of the paired test is too),
/// and the replica's unseen point alone in the patched copy of the doubled pull-down. The loop
/// is the main job's own table deck of scenario A, and the full column's deck is the main
/// job's too. The clean copies of the faults find every deck in the cache.
pub const TEST_DECKS: [(&str, usize, usize); 1] = [("ff_n40C_1v95", 4, 0)];

/// Minutes that CI spends outside the decks: building, the unit tests, the extraction,
/// `signoff run` with the builds of its fault copies, and a worker waiting for the other at the
/// end of a batch, from the clean-clone run of 26f6366 alone on the machine (48.6 minutes, of
/// which its decks took 30.3 minutes of two cores; doc/budget.md).
pub const CI_OTHER_MINUTES: f64 = 18.3;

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
    /// Largest time step, in ps, where a corner needs one below `STEP` (never above it).
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub step_ps: Option<f64>,
    /// Whether the read margin Monte Carlo runs at the corner; a corner without it gets no
    /// library.
    #[serde(default)]
    pub margin: bool,
}

impl Phases {
    /// The largest time step of the corner's decks, in seconds.
    pub fn step(&self) -> f64 {
        self.step_ps.map_or(STEP, |ps| ps * 1e-12)
    }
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
    if let Some(ps) = phases.step_ps {
        if !(ps.is_finite() && ps > 0.0 && ps * 1e-12 <= STEP) {
            bail!("{}: corner {corner} has step_ps = {ps}, which is not a positive step of at most {} ps", path.display(), STEP * 1e12);
        }
    }
    // The clock is periodic, so a tail longer than the high time would add a falling edge.
    if phases.tail_ns >= phases.high_ns {
        bail!("{}: corner {corner} has tail_ns {} not shorter than high_ns {}", path.display(), phases.tail_ns, phases.high_ns);
    }
    Ok(phases)
}

/// Largest time step of the read decks. At tt, 20 ps with ngspice's default tolerances
/// moved the read delay by 1.9 ps and its transition by 1 ps against 20 ps at reltol 1e-4,
/// while 50 ps moved the delay by 26 ps.
pub const STEP: f64 = 20e-12;

/// One table point: the clock's 10-90 % transition and the load on dout, in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

/// Edge times of one point, in seconds. The operating point is a finished read of '1' with
/// the clock low; the clock rises at `start`, the read of '0' runs from `zero_fall` to
/// `zero_rise`, and the measured read of '1' from `fall` to `rise`.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Timing {
    pub start: f64,
    pub ramp: f64,
    pub period: f64,
    /// 50 % of the falling edge that starts the read of '0'.
    pub zero_fall: f64,
    /// 50 % of the rising edge that ends it.
    pub zero_rise: f64,
    /// 50 % of the falling edge of the measured read.
    pub fall: f64,
    /// 50 % of the rising edge that ends the measured read.
    pub rise: f64,
    pub stop: f64,
}

const START: f64 = 0.1e-9;
const SWITCH_RAMP: f64 = 50e-12;

impl Timing {
    pub fn new(phases: &Phases, slew: f64) -> Timing {
        // A straight ramp whose 10-90 % time is the table's transition.
        let ramp = slew / 0.8;
        let high = phases.high_ns * 1e-9;
        let low = phases.low_ns * 1e-9;
        let period = 2.0 * ramp + high + low;
        let zero_fall = START + ramp + high + ramp / 2.0;
        Timing {
            start: START,
            ramp,
            period,
            zero_fall,
            zero_rise: START + period + ramp / 2.0,
            fall: zero_fall + period,
            rise: START + 2.0 * period + ramp / 2.0,
            stop: START + 2.0 * period + ramp + phases.tail_ns * 1e-9,
        }
    }
}

/// Decoder switch times, in the middle of the two high times of a point.
fn switches(timing: &Timing, phases: &Phases) -> [f64; 2] {
    let middle = timing.start + timing.ramp + phases.high_ns * 1e-9 / 2.0;
    [middle, middle + timing.period]
}

/// Piecewise-linear levels of the measured row's decoder output and of the '0' row's: the
/// measured row until the first high time, the '0' row for the first read, the measured row
/// for the second.
fn selects(timing: &Timing, phases: &Phases, vdd: f64) -> (String, String) {
    let mut measured = Vec::new();
    let mut previous = Vec::new();
    let mut point = |time: f64, on_measured: bool| {
        measured.push(format!("{} {}", seconds(time), if on_measured { vdd } else { 0.0 }));
        previous.push(format!("{} {}", seconds(time), if on_measured { 0.0 } else { vdd }));
    };
    let mut level = true;
    point(0.0, level);
    for switch in switches(timing, phases) {
        point(switch, level);
        level = !level;
        point(switch + SWITCH_RAMP, level);
    }
    (measured.join(" "), previous.join(" "))
}

/// A storage node held through the operating point: its deck name, the name in the
/// extracted macro, and the level it is set to.
#[derive(Debug, Clone, PartialEq)]
pub struct Held {
    pub net: String,
    pub source: String,
    pub high: bool,
}

/// A rendered read deck and what it must print.
#[derive(Debug, Clone)]
pub struct ReadDeck {
    pub job: Job,
    pub points: Vec<Point>,
    pub timings: Vec<Timing>,
    pub held: Vec<Held>,
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// Nets that the measures and monitors of a read deck read, per port; the deck saves these and
/// the held nets only.
const SAVED: [&str; 10] = ["dout", "clk_buf", "wl_en", "wl", "rbl_bl", "s_en", "sa_bl", "sa_br", "latch", "latch_bar"];

fn templates() -> Result<minijinja::Environment<'static>> {
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("circuit.sp", CIRCUIT_TEMPLATE)?;
    environment.add_template("read.sp", READ_TEMPLATE)?;
    environment.add_template("start.sp", START_TEMPLATE)?;
    Ok(environment)
}

/// The storage nodes of a replica with the victims' sense amplifier latches, set to the '1'
/// that the operating point has just read.
fn with_latches(held: &[Held], corner: &Corner, scenario: Scenario) -> Result<Vec<Held>> {
    let mut held = held.to_vec();
    for port in 0..2 {
        held.push(Held { net: format!("latch{port}"), source: format!("sense amplifier latch, port {port}"), high: true });
        held.push(Held { net: format!("latch_bar{port}"), source: format!("sense amplifier latch, port {port}"), high: false });
    }
    let mut nets = std::collections::HashSet::new();
    for state in &held {
        if !nets.insert(state.net.as_str()) {
            bail!("storage node {} is held twice in the deck of {} {scenario}", state.net, corner.name);
        }
    }
    Ok(held)
}

/// What the circuit of a read deck needs: the corner, the sources as the first point drives
/// them, the bound netlist and the held states.
#[allow(clippy::too_many_arguments)]
fn circuit(kit: &Kit, corner: &Corner, scenario: Scenario, netlist: &Path, cards: &Checked, held: &[Held], phases: &Phases, point: Point) -> Result<minijinja::Value> {
    let bound = cards.bound(corner, netlist)?;
    let vdd = corner.vdd;
    let first = Timing::new(phases, point.slew);
    let (select, select_previous) = selects(&first, phases, vdd);
    let states: Vec<minijinja::Value> = held
        .iter()
        .map(|state| minijinja::context! { net => state.net, level => if state.high { format!("{vdd}") } else { "0".to_string() } })
        .collect();
    Ok(minijinja::context! {
        corner => corner.name,
        scenario => scenario.to_string(),
        models => kit.model_library().to_string_lossy(),
        section => corner.process,
        temp => corner.temp,
        vdd => vdd,
        high => seconds(phases.high_ns * 1e-9),
        first => minijinja::context! {
            select => select,
            select_previous => select_previous,
            start => seconds(first.start),
            ramp => seconds(first.ramp),
            period => seconds(first.period),
            load => seconds(point.load),
        },
        ports => vec![0, 1],
        cards => cards.file.to_string_lossy(),
        netlist => bound.to_string_lossy(),
        states => states,
    })
}

// START LEVELS

/// The start-level deck of one corner and scenario: the read deck's circuit at `point`, whose
/// initial transient solution gives the level of every net at t = 0. Every point of every read
/// deck of the netlist and corner starts from that state, whatever its clock transition, load
/// and phases, because the clock and the decoder inputs start from the same levels.
#[allow(clippy::too_many_arguments)]
#[allow(clippy::too_many_arguments)]
pub fn start_deck(kit: &Kit, corner: &Corner, scenario: Scenario, netlist: &Path, cards: &Checked, held: &[Held], guess: &[(String, crate::column::Guess)], phases: &Phases, point: Point) -> Result<Job> {
    let held = with_latches(held, corner, scenario)?;
    let circuit = circuit(kit, corner, scenario, netlist, cards, &held, phases, point)?;
    let vdd = corner.vdd;
    let guess: Vec<minijinja::Value> = guess
        .iter()
        .map(|(net, level)| minijinja::context! { net => net, level => format!("{:.4}", level.volts(vdd)) })
        .collect();
    let text = templates()?.get_template("start.sp")?.render(minijinja::context! { guess => guess, ..circuit })?;
    Ok(Job { name: format!("start_{}_{}", corner.name, scenario), deck: text, expected: Vec::new(), windows: Vec::new() })
}

/// The nets of a flat netlist in the kit's form (subcircuit calls of devices and capacitors),
/// without ground.
pub fn nets(text: &str) -> Result<BTreeSet<String>> {
    let mut nets = BTreeSet::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let count = match first.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('*') => continue,
            Some('x') => 4,
            Some('c') => 2,
            _ => bail!("line {}: '{line}' is neither a device nor a capacitor", number + 1),
        };
        if words.len() < count + 2 {
            bail!("line {}: '{line}' has fewer than {count} nodes", number + 1);
        }
        nets.extend(words[1..=count].iter().map(|net| net.to_ascii_lowercase()).filter(|net| net != "0"));
    }
    Ok(nets)
}

/// The level of every net at t = 0 from the log of a start-level deck: the rows of the initial
/// transient solution, without the branch currents and the device-internal nodes (names with
/// '#') and without the held nets, which keep their .ic. Every net of `nets` must have a row;
/// a missing, garbled or repeated row, or a table cut short, is an error.
pub fn start_levels(log: &str, deck: &str, nets: &BTreeSet<String>, held: &[Held]) -> Result<BTreeMap<String, f64>> {
    let lines: Vec<&str> = log.lines().collect();
    let titles: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| line.trim() == "Initial Transient Solution").map(|(index, _)| index).collect();
    let title = match titles.as_slice() {
        [one] => *one,
        [] => bail!("deck {deck}: the log holds no initial transient solution"),
        _ => bail!("deck {deck}: the log holds {} initial transient solutions, not one", titles.len()),
    };
    let header = lines[title + 1..]
        .iter()
        .position(|line| line.split_whitespace().collect::<Vec<_>>() == ["Node", "Voltage"])
        .map(|offset| title + 1 + offset)
        .with_context(|| format!("deck {deck}: the initial transient solution has no header"))?;
    if !lines.get(header + 1).is_some_and(|line| line.trim().starts_with("----")) {
        bail!("deck {deck}: the header of the initial transient solution is not underlined");
    }
    let mut levels = BTreeMap::new();
    let mut rows = BTreeSet::new();
    let mut ended = false;
    for line in &lines[header + 2..] {
        if line.trim().is_empty() {
            ended = true;
            break;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = match words.as_slice() {
            [_, value] => value.parse::<f64>().ok().filter(|value| value.is_finite()),
            _ => None,
        };
        let Some(value) = value else { bail!("deck {deck}: garbled row '{}' in the initial transient solution", line.trim()) };
        let name = words[0].to_ascii_lowercase();
        if !rows.insert(name.clone()) {
            bail!("deck {deck}: {name} has two rows in the initial transient solution");
        }
        if name.contains('#') || held.iter().any(|state| state.net.eq_ignore_ascii_case(&name)) {
            continue;
        }
        levels.insert(name, value);
    }
    if !ended {
        bail!("deck {deck}: the initial transient solution is cut short");
    }
    let missing: Vec<&str> = nets.iter().filter(|net| !rows.contains(*net)).map(String::as_str).collect();
    if !missing.is_empty() {
        let shown = missing.iter().take(10).copied().collect::<Vec<_>>().join(", ");
        bail!("deck {deck}: {} nets of the netlist have no row in the initial transient solution ({shown})", missing.len());
    }
    Ok(levels)
}

/// The `.nodeset` file of a netlist and corner, from its start levels.
pub fn nodeset_text(deck: &str, levels: &BTreeMap<String, f64>) -> String {
    let mut text = format!("* Start levels from deck {deck}, written by axle\n");
    for (net, level) in levels {
        text.push_str(&format!(".nodeset v({net})={level:e}\n"));
    }
    text
}

/// What a read deck is for: the functional check lets a read that fails leave its edges
/// uncrossed, a table does not.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Purpose {
    Check,
    Table,
}

/// Renders the read deck of one corner and scenario over `points`. `held` lists the storage
/// nodes of the replica; the victims' sense amplifier latches are added here, set to the '1'
/// that the operating point has just read.
#[allow(clippy::too_many_arguments)]
pub fn read_deck(
    kit: &Kit,
    corner: &Corner,
    scenario: Scenario,
    netlist: &Path,
    cards: &Checked,
    held: &[Held],
    nodeset: &Path,
    points: &[Point],
    phases: &Phases,
    purpose: Purpose,
) -> Result<ReadDeck> {
    if points.is_empty() {
        bail!("a read deck needs at least one point");
    }
    let vdd = corner.vdd;
    let timings: Vec<Timing> = points.iter().map(|point| Timing::new(phases, point.slew)).collect();
    let rendered_points: Vec<minijinja::Value> = points
        .iter()
        .zip(&timings)
        .enumerate()
        .map(|(index, (point, timing))| {
            let (select, select_previous) = selects(timing, phases, vdd);
            minijinja::context! {
                select => select,
                select_previous => select_previous,
                index => index,
                slew_ps => format!("{:.3}", point.slew * 1e12),
                load_ff => format!("{:.3}", point.load * 1e15),
                load => seconds(point.load),
                start => seconds(timing.start),
                ramp => seconds(timing.ramp),
                period => seconds(timing.period),
                zero_fall => seconds(timing.zero_fall),
                zero_rise => seconds(timing.zero_rise),
                fall => seconds(timing.fall),
                rise => seconds(timing.rise),
                stop => seconds(timing.stop),
                quiet_from => seconds(timing.fall - phases.high_ns * 1e-9 / 2.0),
                settled => seconds(timing.stop - phases.tail_ns * 1e-9 / 10.0),
            }
        })
        .collect();
    let held = with_latches(held, corner, scenario)?;
    let mut saved: Vec<String> = Vec::new();
    for port in 0..2 {
        saved.extend(SAVED.iter().map(|net| format!("{net}{port}")));
    }
    for state in &held {
        if !saved.contains(&state.net) {
            saved.push(state.net.clone());
        }
    }
    let circuit = circuit(kit, corner, scenario, netlist, cards, &held, phases, points[0])?;
    let text = templates()?.get_template("read.sp")?.render(minijinja::context! {
        half => vdd / 2.0,
        low => 0.1 * vdd,
        high_level => 0.9 * vdd,
        high => seconds(phases.high_ns * 1e-9),
        nodeset => nodeset.to_string_lossy(),
        saved => saved,
        points => rendered_points,
        edges => EDGES.to_vec(),
        monitors => MONITORS.to_vec(),
        step => seconds(phases.step()),
        ..circuit
    })?;

    let mut expected = Vec::new();
    for index in 0..points.len() {
        for port in 0..2 {
            for name in EDGES {
                let name = format!("{name}{port}");
                expected.push(match purpose {
                    Purpose::Check => Expect::optional(index, &name),
                    Purpose::Table => Expect::new(index, &name),
                });
            }
            for name in MONITORS {
                expected.push(Expect::new(index, &format!("{name}{port}")));
            }
        }
        for state in &held {
            expected.push(Expect::new(index, &format!("state_{}", state.net)));
        }
    }

    let mut windows = Vec::new();
    for (index, timing) in timings.iter().enumerate() {
        for port in 0..2 {
            for name in READ_WINDOW {
                windows.push(Window::at(index, &format!("{name}{port}"), timing.fall, timing.rise));
            }
            for name in RETURN_WINDOW {
                windows.push(Window::at(index, &format!("{name}{port}"), timing.rise, timing.stop));
            }
        }
    }
    let name = match purpose {
        Purpose::Check => format!("check_{}_{}", corner.name, scenario),
        Purpose::Table => format!("table_{}_{}", corner.name, scenario),
    };
    Ok(ReadDeck { job: Job { name, deck: text, expected, windows }, points: points.to_vec(), timings, held })
}

// START STATES

/// Every held node, right after the operating point, must be within 10 % of VDD of the level
/// it was set to. A node that is not is a fault of the deck, never a result.
pub fn start_state(values: &Values, deck: &str, point: usize, held: &[Held], vdd: f64) -> Result<()> {
    let mut wrong = Vec::new();
    for state in held {
        let name = format!("state_{}", state.net);
        let level = values.get(point, &name).ok_or_else(|| anyhow!("deck {deck}, point {point}: no value for {name}"))?;
        let as_set = if state.high { level >= 0.9 * vdd } else { level <= 0.1 * vdd };
        if !as_set {
            wrong.push(format!(
                "{} ({}) is at {level:.4} V, set to {}",
                state.net,
                state.source,
                if state.high { format!("{vdd} V") } else { "0 V".to_string() }
            ));
        }
    }
    if !wrong.is_empty() {
        bail!(
            "deck {deck}, point {point}: the start state is not as set, so the deck is at fault:\n{}",
            wrong.join("\n")
        );
    }
    Ok(())
}

// FUNCTIONAL CHECK

/// A criterion of the functional check. Its name is what reports and the pending list print.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Criterion {
    /// dout stays below 10 % of VDD through the read of '0'.
    ReadsZero,
    /// dout rises above 90 % of VDD in the read of '1'.
    ReadsOne,
    /// dout is below 10 % of VDD at the falling edge that follows the return to zero of a
    /// '1', all through the second half of the high time after a '0', and at the end.
    ReturnsToZero,
    /// Both sense amplifier latch nodes are above half VDD at each falling edge, so the
    /// precharge has reset the latch before `s_en` rises again.
    LatchRestored,
}

impl Criterion {
    pub const ALL: [Criterion; 4] = [Criterion::ReadsZero, Criterion::ReadsOne, Criterion::ReturnsToZero, Criterion::LatchRestored];

    pub fn name(self) -> &'static str {
        match self {
            Criterion::ReadsZero => "reads_zero",
            Criterion::ReadsOne => "reads_one",
            Criterion::ReturnsToZero => "returns_to_zero",
            Criterion::LatchRestored => "latch_restored",
        }
    }
}

impl std::fmt::Display for Criterion {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

/// Levels of one port at one point, in volts.
#[derive(Debug, Clone, Copy, Default, PartialEq, Serialize)]
pub struct Levels {
    /// Highest dout in the read of '0' and in the read of '1'.
    pub zero_read: f64,
    pub one_read: f64,
    /// dout at the falling edge of the read of '0', its highest level in the second half of
    /// the high time before the read of '1', and its highest level in the last tenth of the tail.
    pub dout_fall: f64,
    pub dout_high: f64,
    pub dout_end: f64,
    /// Latch nodes at the falling edge of each read.
    pub latch: [f64; 2],
    pub latch_bar: [f64; 2],
    /// Sense amplifier inputs at the falling edge of the read of '0'.
    pub sense: [f64; 2],
}

impl Levels {
    pub fn read(values: &Values, deck: &str, point: usize, port: usize) -> Result<Levels> {
        let get = |name: &str| -> Result<f64> {
            values
                .get(point, &format!("{name}{port}"))
                .ok_or_else(|| anyhow!("deck {deck}, point {point}: no value for the monitor {name}{port}"))
        };
        Ok(Levels {
            zero_read: get("zero_read")?,
            one_read: get("one_read")?,
            dout_fall: get("dout_fall1_")?,
            dout_high: get("dout_high2_")?,
            dout_end: get("dout_end")?,
            latch: [get("latch1_")?, get("latch2_")?],
            latch_bar: [get("latch_bar1_")?, get("latch_bar2_")?],
            sense: [get("sa_bl1_")?, get("sa_br1_")?],
        })
    }

    /// The criteria these levels fail, in the order of `Criterion::ALL`.
    pub fn failures(&self, vdd: f64) -> Vec<Criterion> {
        let mut failed = Vec::new();
        if !(self.zero_read < 0.1 * vdd) {
            failed.push(Criterion::ReadsZero);
        }
        if !(self.one_read > 0.9 * vdd) {
            failed.push(Criterion::ReadsOne);
        }
        if !(self.dout_fall < 0.1 * vdd && self.dout_high < 0.1 * vdd && self.dout_end < 0.1 * vdd) {
            failed.push(Criterion::ReturnsToZero);
        }
        let lowest = self.latch.iter().chain(&self.latch_bar).copied().fold(f64::INFINITY, f64::min);
        if !(lowest > 0.5 * vdd) {
            failed.push(Criterion::LatchRestored);
        }
        failed
    }

    /// The levels as a report prints them.
    pub fn describe(&self) -> String {
        format!(
            "dout {:.3} V when the read of '0' starts, up to {:.3} V in it, up to {:.3} V late in the next high time, up to {:.3} V in the read of '1' and {:.3} V at the end; latch {:.3} V and {:.3} V, latch_bar {:.3} V and {:.3} V at the two falling edges; sense amplifier inputs {:.3} V and {:.3} V before the read of '0'",
            self.dout_fall,
            self.zero_read,
            self.dout_high,
            self.one_read,
            self.dout_end,
            self.latch[0],
            self.latch[1],
            self.latch_bar[0],
            self.latch_bar[1],
            self.sense[0],
            self.sense[1]
        )
    }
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
    pub levels: Levels,
}

/// The figures of both ports at every point of a read deck, each point's held states checked
/// first.
pub fn deck_figures(deck: &ReadDeck, values: &Values, vdd: f64) -> Result<Vec<[ReadFigures; 2]>> {
    let mut rows = Vec::new();
    for (index, timing) in deck.timings.iter().enumerate() {
        start_state(values, &deck.job.name, index, &deck.held, vdd)?;
        rows.push([figures(values, &deck.job.name, index, 0, timing, vdd)?, figures(values, &deck.job.name, index, 1, timing, vdd)?]);
    }
    Ok(rows)
}

/// Turns the crossing times of a point into delays and transitions. The point must pass every
/// criterion of the functional check; a table point that fails one is an error.
pub fn figures(values: &Values, deck: &str, point: usize, port: usize, timing: &Timing, vdd: f64) -> Result<ReadFigures> {
    let levels = Levels::read(values, deck, point, port)?;
    let failed = levels.failures(vdd);
    if !failed.is_empty() {
        let names: Vec<&str> = failed.iter().map(|criterion| criterion.name()).collect();
        bail!("deck {deck}, point {point}, port {port}: the read fails {} ({})", names.join(", "), levels.describe());
    }
    let get = |name: &str| -> Result<f64> {
        values
            .get(point, &format!("{name}{port}"))
            .ok_or_else(|| anyhow!("deck {deck}, point {point}: the read passes every criterion but {name}{port} has no value"))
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
        levels,
    };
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
        Phases { high_ns: 3.0, low_ns: 5.0, tail_ns: 2.0, step_ps: None, margin: false }
    }

    fn cost(table: &[(&str, f64)], corner: &str) -> f64 {
        table.iter().find(|(name, _)| *name == corner).map(|(_, seconds)| *seconds).unwrap_or_else(|| panic!("no measured cost for {corner}"))
    }

    /// Minutes on two cores of CI's decks: the start levels and the check at every sample
    /// corner, the tables and pins of every sample corner that the pending list does not name
    /// as not reading, and the decks of the tests and faults. Returns the table decks apart
    /// from the rest.
    fn dry_run() -> (f64, f64) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        // The sample as the main job reads it: the configuration that CI signs off.
        let spec = crate::kit::Spec::configuration_in(root, Path::new("signoff/sram1k_sample.toml")).unwrap();
        let pending = crate::report::Pending::read(&root.join("signoff/pending")).unwrap();
        let kit = Kit::open("sky130").unwrap();
        let library = crate::liberty::KitLiberty::read(&kit.macro_liberty()).unwrap();
        let mut tables = 0.0;
        let mut rest = 0.0;
        for corner in &spec.corners {
            rest += 2.0 * cost(&START_SECONDS, &corner.name);
            rest += 2.0 * cost(&DECK_SECONDS, &corner.name);
            if crate::flow::listed_failure(&pending, &corner.name).is_empty() {
                let grid = crate::flow::corner_grid(&kit, &library, corner).unwrap();
                // the table, the points between added clock transitions and, where a library is
                // written, the unseen point with the full column there, and the pins
                let gated = crate::flow::gated(&pending, &corner.name);
                let points = crate::flow::deck_points(&grid, gated).unwrap().0.len();
                tables += (corner_transients(points) - 2) as f64 * cost(&READ_SECONDS, &corner.name);
                if gated {
                    rest += cost(&PIN_SECONDS, &corner.name);
                    rest += 2.0 * (cost(&COLUMN_START_SECONDS, &corner.name) + cost(&COLUMN_SECONDS, &corner.name));
                }
                if super::phases(&root.join("decks/read.toml"), &corner.name).unwrap().margin {
                    rest += crate::margin::CI_SAMPLES as f64 * cost(&MARGIN_SECONDS, &corner.name) + THRESHOLD_SECONDS;
                }
            } else {
                // The first failed deck again at the longer high time.
                rest += cost(&RECHECK_SECONDS, &corner.name);
            }
        }
        for (corner, decks) in TEST_STARTS {
            rest += decks as f64 * cost(&START_SECONDS, corner);
        }
        for (corner, decks, points) in TEST_DECKS {
            rest += decks as f64 * cost(&DECK_SECONDS, corner);
            if points > 0 {
                rest += points as f64 * cost(&READ_SECONDS, corner);
            }
        }
        (tables / 60.0 / 2.0, rest / 60.0 / 2.0)
    }

    #[test]
    fn ci_fits_its_hour() {
        let (tables, rest) = dry_run();
        let total = tables + rest + CI_OTHER_MINUTES;
        assert!(total <= 60.0, "CI would take {total:.1} minutes on two cores: tables {tables:.1}, other decks {rest:.1}, the rest {CI_OTHER_MINUTES}");
    }

    #[test]
    fn a_read_budget_miss_stands_on_the_pending_list() {
        let (tables, _) = dry_run();
        let pending = crate::report::Pending::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending"))).unwrap();
        let listed = pending.has("axle:budget:read_tables");
        if tables > READ_TARGET_MINUTES {
            assert!(listed, "the read tables take {tables:.1} minutes against {READ_TARGET_MINUTES}, and axle:budget:read_tables is not listed");
        } else {
            assert!(!listed, "the read tables take {tables:.1} minutes, within {READ_TARGET_MINUTES}: remove axle:budget:read_tables");
        }
    }

    #[test]
    fn edges_follow_the_transition() {
        let timing = Timing::new(&phases(), 40e-12);
        assert!((timing.ramp - 50e-12).abs() < 1e-18);
        assert!((timing.zero_fall - (0.1e-9 + 50e-12 + 3e-9 + 25e-12)).abs() < 1e-18);
        assert!((timing.zero_rise - (0.1e-9 + timing.period + 25e-12)).abs() < 1e-18);
        assert!((timing.fall - timing.zero_fall - timing.period).abs() < 1e-18);
        assert!((timing.rise - timing.zero_rise - timing.period).abs() < 1e-18);
        assert!((timing.stop - timing.rise - 25e-12 - 2e-9).abs() < 1e-18);
    }

    #[test]
    fn decoder_switches_sit_in_the_high_times_of_every_point() {
        let phases = phases();
        let high = phases.high_ns * 1e-9;
        for slew in [1.25e-12, 40e-12, 400e-12] {
            let timing = Timing::new(&phases, slew);
            let [first, second] = switches(&timing, &phases);
            let first_high = (timing.start + timing.ramp, timing.zero_fall - timing.ramp / 2.0);
            let second_high = (timing.zero_rise + timing.ramp / 2.0, timing.fall - timing.ramp / 2.0);
            for (switch, (from, to)) in [(first, first_high), (second, second_high)] {
                assert!(from + 0.2 * high < switch && switch + SWITCH_RAMP < to - 0.2 * high, "{slew}: {switch:e} in ({from:e}, {to:e})");
            }
        }
        let (measured, previous) = selects(&Timing::new(&phases, 5e-12), &phases, 1.8);
        assert!(measured.starts_with("0.000000e0 1.8 "), "{measured}");
        assert!(previous.starts_with("0.000000e0 0 "), "{previous}");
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
        // A corner's own largest step: below STEP is read, just past it and zero are refused.
        std::fs::write(&path, "[corner.tt_025C_1v80]\nhigh_ns = 3\nlow_ns = 5\ntail_ns = 2\nstep_ps = 19.9\n").unwrap();
        let own = super::phases(&path, "tt_025C_1v80").unwrap();
        assert!((own.step() - 19.9e-12).abs() < 1e-20 && phases().step() == STEP);
        for bad in ["20.01", "0", "-1"] {
            std::fs::write(&path, format!("[corner.tt_025C_1v80]\nhigh_ns = 3\nlow_ns = 5\ntail_ns = 2\nstep_ps = {bad}\n")).unwrap();
            let error = super::phases(&path, "tt_025C_1v80").unwrap_err().to_string();
            assert!(error.contains("step_ps"), "{bad}: {error}");
        }
        assert!(super::phases(&dir.path().join("missing.toml"), "tt_025C_1v80").is_err());
    }

    /// Crossing times and levels of a sound read at point 0 of port 0 at 1.8 V, with some
    /// values replaced.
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
            ("zero_read0", 0.02),
            ("one_read0", 1.8),
            ("dout_fall1_0", 0.01),
            ("dout_high2_0", 0.0),
            ("dout_end0", 0.01),
            ("latch1_0", 1.79),
            ("latch_bar1_0", 1.2),
            ("sa_bl1_0", 1.79),
            ("sa_br1_0", 1.2),
            ("latch2_0", 1.2),
            ("latch_bar2_0", 1.79),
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

    fn failures(replaced: &[(&str, f64)]) -> Vec<Criterion> {
        let timing = Timing::new(&phases(), 5e-12);
        Levels::read(&read_values(&timing, replaced), "deck", 0, 0).unwrap().failures(1.8)
    }

    #[test]
    fn figures_are_taken_from_the_edges() {
        let timing = Timing::new(&phases(), 5e-12);
        let figures = figures(&read_values(&timing, &[("dout_end0", 0.179)]), "deck", 0, 0, &timing, 1.8).unwrap();
        assert!((figures.cell_rise - 2e-9).abs() < 1e-15);
        assert!((figures.rise_transition - 0.2e-9).abs() < 1e-15);
        assert!((figures.cell_fall - 0.5e-9).abs() < 1e-15);
        assert!((figures.fall_transition - 0.15e-9).abs() < 1e-15);
        assert_eq!(figures.levels.latch, [1.79, 1.2]);
    }

    #[test]
    fn a_sound_read_fails_no_criterion() {
        assert!(failures(&[]).is_empty());
    }

    #[test]
    fn each_criterion_fails_just_past_its_limit() {
        for (name, inside, outside, criterion) in [
            ("zero_read0", 0.179, 0.181, Criterion::ReadsZero),
            ("one_read0", 1.621, 1.619, Criterion::ReadsOne),
            ("dout_fall1_0", 0.179, 0.181, Criterion::ReturnsToZero),
            ("dout_high2_0", 0.179, 0.181, Criterion::ReturnsToZero),
            ("dout_end0", 0.179, 0.181, Criterion::ReturnsToZero),
            ("latch1_0", 0.901, 0.899, Criterion::LatchRestored),
            ("latch_bar1_0", 0.901, 0.899, Criterion::LatchRestored),
            ("latch2_0", 0.901, 0.899, Criterion::LatchRestored),
            ("latch_bar2_0", 0.901, 0.899, Criterion::LatchRestored),
        ] {
            assert!(failures(&[(name, inside)]).is_empty(), "{name} at {inside}");
            assert_eq!(failures(&[(name, outside)]), vec![criterion], "{name} at {outside}");
        }
    }

    #[test]
    fn the_lowest_latch_node_decides_in_either_order() {
        assert_eq!(failures(&[("latch1_0", 0.5), ("latch_bar1_0", 1.7)]), vec![Criterion::LatchRestored]);
        assert_eq!(failures(&[("latch1_0", 1.7), ("latch_bar1_0", 0.5)]), vec![Criterion::LatchRestored]);
        assert_eq!(failures(&[("latch2_0", 0.5), ("latch_bar2_0", 1.7)]), vec![Criterion::LatchRestored]);
        assert_eq!(failures(&[("latch2_0", 1.7), ("latch_bar2_0", 0.5)]), vec![Criterion::LatchRestored]);
    }

    #[test]
    fn a_latch_that_keeps_its_one_fails_three_criteria() {
        // The levels of the lowest corner, where dout stays at VDD through the precharge.
        let lowest = [
            ("zero_read0", 1.8),
            ("one_read0", 1.8),
            ("dout_fall1_0", 1.8),
            ("dout_high2_0", 1.8),
            ("dout_end0", 1.8),
            ("latch_bar1_0", -0.04),
            ("latch_bar2_0", 0.004),
        ];
        assert_eq!(failures(&lowest), vec![Criterion::ReadsZero, Criterion::ReturnsToZero, Criterion::LatchRestored]);
    }

    #[test]
    fn a_missing_or_garbled_monitor_is_an_error() {
        let timing = Timing::new(&phases(), 5e-12);
        let mut values = read_values(&timing, &[]);
        values.remove(0, "latch_bar2_0");
        let error = Levels::read(&values, "deck", 0, 0).unwrap_err().to_string();
        assert!(error.contains("deck deck, point 0: no value for the monitor latch_bar2_0"), "{error}");
        let error = figures(&values, "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("latch_bar2_0"), "{error}");
        assert!(failures(&[("one_read0", f64::NAN)]).contains(&Criterion::ReadsOne));
    }

    #[test]
    fn a_table_point_that_does_not_read_is_an_error() {
        let timing = Timing::new(&phases(), 5e-12);
        let error = figures(&read_values(&timing, &[("dout_high2_0", 0.181)]), "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("deck deck, point 0, port 0: the read fails returns_to_zero"), "{error}");
    }

    #[test]
    fn an_edge_missing_from_a_read_that_passes_is_an_error() {
        let timing = Timing::new(&phases(), 5e-12);
        let mut values = read_values(&timing, &[]);
        values.remove(0, "read0");
        let error = figures(&values, "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("passes every criterion but read0 has no value"), "{error}");
    }

    #[test]
    fn a_swapped_edge_is_refused() {
        let timing = Timing::new(&phases(), 5e-12);
        let replaced = [("rise10_0", timing.fall + 2.1e-9), ("rise90_0", timing.fall + 1.9e-9)];
        let error = figures(&read_values(&timing, &replaced), "deck", 0, 0, &timing, 1.8).unwrap_err().to_string();
        assert!(error.contains("rise_transition"), "{error}");
    }

    // START LEVELS

    fn start_case(extension: &str) -> String {
        let path = format!("{}/tests/cases/start/start_ff_n40C_1v95_A.{extension}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    /// The held nets of the committed start-level deck, from its .ic lines.
    fn start_held() -> Vec<Held> {
        start_case("sp")
            .lines()
            .filter_map(|line| line.strip_prefix(".ic v("))
            .map(|rest| {
                let (net, level) = rest.split_once(")=").unwrap();
                Held { net: net.to_string(), source: net.to_string(), high: level != "0" }
            })
            .collect()
    }

    /// Every net of the committed log's table, as the netlist would give them.
    fn start_nets(log: &str) -> BTreeSet<String> {
        let all = start_levels(log, "start", &BTreeSet::new(), &[]).unwrap();
        all.into_keys().collect()
    }

    #[test]
    fn start_levels_leave_out_branches_and_held_nets() {
        let log = start_case("log");
        let held = start_held();
        assert_eq!(held.len(), 169);
        let nets = start_nets(&log);
        let levels = start_levels(&log, "start", &nets, &held).unwrap();
        assert_eq!(levels.len() + held.len(), nets.len());
        assert!(levels.keys().all(|net| !net.contains('#')));
        assert!(held.iter().all(|state| !levels.contains_key(&state.net)));
        assert_eq!(levels["vccd1"], 1.95);
        let rows = log.lines().filter(|line| line.contains("#branch")).count();
        assert_eq!(rows, 8, "branch currents in the committed log");
        let text = nodeset_text("start", &levels);
        assert_eq!(text.lines().count(), levels.len() + 1);
        assert!(text.contains("\n.nodeset v(vccd1)=1.95e0\n"), "{text}");
    }

    #[test]
    fn a_device_internal_node_is_left_out() {
        // ngspice 45 prints no device-internal node in this table for the kit's devices, so the
        // row below is written for the test.
        let log = "Initial Transient Solution\n--------------------------\n\nNode Voltage\n---- -------\na 1.8\nxm1#dbody 0.5\nv1#branch -0.0006\n\naxle end\n";
        let nets: BTreeSet<String> = ["a".to_string()].into();
        let levels = start_levels(log, "start", &nets, &[]).unwrap();
        assert_eq!(levels.into_iter().collect::<Vec<_>>(), vec![("a".to_string(), 1.8)]);
    }

    #[test]
    fn a_missing_garbled_or_cut_start_level_is_an_error() {
        let log = start_case("log");
        let nets = start_nets(&log);
        let held = start_held();
        let without = |net: &str| log.lines().filter(|line| line.split_whitespace().next() != Some(net)).collect::<Vec<_>>().join("\n");
        let error = start_levels(&without("n7"), "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("1 nets of the netlist have no row in the initial transient solution (n7)"), "{error}");
        // A held net must have its row too, though it is left out of the nodeset.
        let error = start_levels(&without("latch0"), "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("(latch0)"), "{error}");

        let garbled = log.replacen("\nvccd1                                     1.95\n", "\nvccd1                                     1.9x5\n", 1);
        assert_ne!(garbled, log);
        let error = start_levels(&garbled, "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("garbled row 'vccd1"), "{error}");
        let three = log.replacen("\nvccd1                                     1.95\n", "\nvccd1 1.95 V\n", 1);
        assert!(start_levels(&three, "start", &nets, &held).is_err());

        let cut: String = log.lines().take_while(|line| !line.starts_with("n7 ")).collect::<Vec<_>>().join("\n");
        let error = start_levels(&cut, "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("cut short"), "{error}");

        let twice = log.replacen("\nn7 ", "\nn7 1.0\nn7 ", 1);
        let error = start_levels(&twice, "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("n7 has two rows"), "{error}");

        let none = log.replace("Initial Transient Solution", "Initial Solution");
        let error = start_levels(&none, "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("no initial transient solution"), "{error}");
        let error = start_levels(&format!("{log}\n{log}"), "start", &nets, &held).unwrap_err().to_string();
        assert!(error.contains("2 initial transient solutions"), "{error}");
        assert!(start_levels("", "start", &nets, &held).is_err());
    }

    #[test]
    fn the_nets_of_a_flat_netlist() {
        let text = "* replica\nXm0 vssd1 n1 n2 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15\nC0 n7 0 5.28e-14\n\nC1 N7 n8 1e-15\n";
        let found: Vec<String> = nets(text).unwrap().into_iter().collect();
        assert_eq!(found, ["n1", "n2", "n7", "n8", "vssd1"]);
        assert!(nets("R1 a b 1k\n").unwrap_err().to_string().contains("neither a device nor a capacitor"));
        assert!(nets("C1 a 1e-15\n").unwrap_err().to_string().contains("fewer than 2 nodes"));
    }

    #[test]
    fn a_read_deck_saves_what_it_measures() {
        let deck = start_case("sp");
        assert!(deck.contains(".options gminsteps=0 klu\n"), "the committed start deck is not the circuit of the read decks");
        for net in SAVED {
            assert!(READ_TEMPLATE.contains(&format!("v({net}{{{{ port }}}})")), "{net} is saved but the read deck does not read it");
        }
        // Every vector the read deck reads is saved.
        for line in READ_TEMPLATE.lines().filter(|line| line.starts_with("meas ") || line.starts_with("let ")) {
            for (start, _) in line.match_indices("v(") {
                let net = line[start + 2..].split(|c| c == ')' || c == '{').next().unwrap();
                if net.is_empty() {
                    continue;
                }
                assert!(SAVED.contains(&net), "{line}: v({net}...) is not saved");
            }
        }
    }

    // START STATES

    fn held() -> Vec<Held> {
        vec![
            Held { net: "q_r64".into(), source: "xcell_r64_c30/q".into(), high: true },
            Held { net: "qb_r64".into(), source: "xcell_r64_c30/qb".into(), high: false },
        ]
    }

    #[test]
    fn a_start_state_just_inside_its_band_passes() {
        let values = values(&[("state_q_r64", 0.9 * 1.95 + 1e-6), ("state_qb_r64", 0.1 * 1.95 - 1e-6)]);
        start_state(&values, "deck", 0, &held(), 1.95).unwrap();
    }

    #[test]
    fn a_start_state_just_past_its_band_is_a_deck_error() {
        for (high, low, wrong) in [(0.9 * 1.95 - 1e-6, 0.0, "q_r64"), (1.95, 0.1 * 1.95 + 1e-6, "qb_r64")] {
            let values = values(&[("state_q_r64", high), ("state_qb_r64", low)]);
            let error = start_state(&values, "deck", 0, &held(), 1.95).unwrap_err().to_string();
            assert!(error.contains("deck deck, point 0: the start state is not as set"), "{error}");
            assert!(error.contains(&format!("{wrong} (xcell_r64_c30/")), "{error}");
        }
        // The metastable start of the cells at ff_n40C_1v95 when they were only guided by .nodeset.
        let values = values(&[("state_q_r64", 0.7187), ("state_qb_r64", 0.7187)]);
        let error = start_state(&values, "deck", 0, &held(), 1.95).unwrap_err().to_string();
        assert!(error.contains("q_r64 (xcell_r64_c30/q) is at 0.7187 V, set to 1.95 V"), "{error}");
        assert!(error.contains("qb_r64 (xcell_r64_c30/qb) is at 0.7187 V, set to 0 V"), "{error}");
    }

    #[test]
    fn a_missing_start_state_is_an_error() {
        let values = values(&[("state_q_r64", 1.95)]);
        let error = start_state(&values, "deck", 0, &held(), 1.95).unwrap_err().to_string();
        assert_eq!(error, "deck deck, point 0: no value for state_qb_r64");
    }
}
