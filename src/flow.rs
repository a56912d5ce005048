use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::cards::{self, Cards};
use crate::deck::{self, Criterion, Held, Levels, Phases, Point, Purpose, ReadDeck, ReadFigures};
use crate::extract;
use crate::kit::{Corner, Kit, MACRO};
use crate::liberty::KitLiberty;
use crate::netlist::{Keep, Netlist, Units};
use crate::pool::Pool;
use crate::replica::{self, Replica, Scenario};
use crate::report::Pending;

// EXTRACTION AND REPLICA

/// The extracted source of the replica, extracting first when `build` holds no extraction.
pub fn extracted(kit: &Kit, build: &Path) -> Result<replica::Source> {
    extract::ensure(kit, build)?;
    replica::Source::load(&kit.macro_spice(), &build.join("extract"))
}

// CAPACITANCE AGAINST THE FLAT EXTRACTION

/// Per-net totals of the flat extraction of the whole macro, made by `axle totals`.
pub const FLAT_TOTALS: &str = "tests/cases/whole/totals.txt";

/// The nets whose total capacitance the assembly must share with the flat extraction: the
/// path nets of both ports in both scenarios, the column select lines, every dout bit and
/// every input pin.
pub fn checked_nets(source: &replica::Source) -> Result<Vec<String>> {
    let mut nets = Vec::new();
    for scenario in [Scenario::A, Scenario::B] {
        let setting = replica::setting(source, scenario)?;
        for port in &setting.ports {
            for net in [&port.clk_buf, &port.wl_en, &port.s_en, &port.p_en_bar, &port.rbl_bl, &port.rbl_wl, &port.wordline, &port.bl, &port.br, &port.sense_bl, &port.sense_br] {
                nets.push(net.clone());
            }
        }
        if scenario == Scenario::A {
            for buffer in setting.elaborated.instances.iter().filter(|instance| instance.cell == "pinvbuf") {
                nets.push(replica::port(buffer, "z")?);
                nets.push(replica::port(buffer, "zb")?);
            }
        }
    }
    for p in 0..2 {
        nets.extend((0..32).map(|bit| format!("dout{p}[{bit}]")));
    }
    nets.extend(crate::pins::input_pins().into_iter().map(|pin| pin.name));
    let mut seen = std::collections::HashSet::new();
    nets.retain(|net| seen.insert(net.clone()));
    Ok(nets)
}

/// The text of `tests/cases/whole/totals.txt`: each checked net's total in the flat
/// extraction, under the assembly's name and the flat extraction's.
pub fn flat_totals_text(source: &replica::Source) -> Result<String> {
    let (_, routed) = source.elaborate_with_flat_totals()?;
    let mut text = String::from(
        "# Total capacitance of each net in Magic's extraction of the whole macro's flattened layout (fF):\n\
         # every capacitor on the net's node, to the substrate and to every other node. Written by\n\
         # `axle totals` from build/extract/whole.ext, which `axle extract` makes.\n\
         # net  flat_name  total_fF\n",
    );
    for net in checked_nets(source)? {
        let (name, total) = routed.flat_totals.get(&net).with_context(|| format!("no node of the flat extraction reaches {net}"))?;
        text.push_str(&format!("{net} {name} {:.4}\n", total * 1e15));
    }
    Ok(text)
}

/// Sets each checked net's assembled total against the committed flat totals, writes the
/// report and fails when a net lies past 5 % or 1 fF.
pub fn check_capacitance(source: &replica::Source, totals: &Path, report: &Path) -> Result<()> {
    let text = std::fs::read_to_string(totals).with_context(|| format!("cannot read {}", totals.display()))?;
    let flat = crate::routing::parse_totals(&text).with_context(|| format!("in {}", totals.display()))?;
    let (elaborated, routed) = source.elaborate_with_flat_totals()?;
    let wanted = checked_nets(source)?;
    crate::routing::same_rows(&flat, &wanted, &routed.flat_totals).with_context(|| format!("{} does not fit the assembly; `axle totals` writes it", totals.display()))?;
    let compared = crate::routing::compare_totals(&elaborated.flat.capacitors, &flat)?;
    let mut table = format!(
        "# Capacitance against the flat extraction\n\n{}.\n\nEach net's total capacitance in the assembly that every netlist is reduced from, against its total in the flat extraction of the whole macro (`{}`). The limit is the larger of 5 % and 1 fF.\n\n| Net | Flat extraction (fF) | Assembly (fF) | Error (fF) | Limit (fF) | Error over limit |\n|---|---|---|---|---|---|\n",
        routed.report.describe(),
        totals.display()
    );
    for row in &compared {
        table.push_str(&format!(
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2} |\n",
            row.net,
            row.flat * 1e15,
            row.assembled * 1e15,
            (row.assembled - row.flat) * 1e15,
            row.limit() * 1e15,
            row.ratio()
        ));
    }
    crate::cache::write_if_changed(report, &table)?;
    let misses: Vec<String> = compared
        .iter()
        .filter(|row| row.ratio() > 1.0)
        .map(|row| format!("{} {:.2} fF against {:.2} fF", row.net, row.assembled * 1e15, row.flat * 1e15))
        .collect();
    if !misses.is_empty() {
        bail!("the assembly's capacitance misses the flat extraction by more than 5 % or 1 fF ({}): {}", report.display(), misses.join(", "));
    }
    let worst = compared.iter().map(crate::routing::Compared::ratio).fold(0.0, f64::max);
    eprintln!("capacitance of {} nets within {worst:.2} of the limit against the flat extraction, {}", compared.len(), report.display());
    Ok(())
}

/// A replica netlist as written for the decks, with its storage nodes under their deck names.
#[derive(Clone)]
pub struct Written {
    /// `replica` or `column`, which names its folder and its decks.
    pub level: &'static str,
    pub replica: Replica,
    /// Nets, by deck name, whose levels at the operating point follow from the stimulus, set
    /// by `.nodeset` in the start-level deck of a netlist whose operating point is hard to find.
    pub guess: Vec<(String, crate::column::Guess)>,
    pub file: PathBuf,
    pub held: Vec<Held>,
}

pub fn replicas(kit: &Kit, build: &Path) -> Result<Vec<Written>> {
    let source = extracted(kit, build)?;
    write_replicas(kit, build, &source)
}

pub fn write_replicas(kit: &Kit, build: &Path, source: &replica::Source) -> Result<Vec<Written>> {
    let built = [Scenario::A, Scenario::B].map(|scenario| replica::build(source, scenario).map(|replica| (replica, BTreeMap::new())));
    write_level(kit, build, "replica", built.into_iter().collect::<Result<Vec<_>>>()?)
}

/// The full column netlists of both scenarios, built by connectivity (doc/method.md, Full
/// column).
pub fn write_columns(kit: &Kit, build: &Path, source: &replica::Source) -> Result<Vec<Written>> {
    let built = [Scenario::A, Scenario::B].map(|scenario| replica::setting(source, scenario).and_then(crate::column::build));
    write_level(kit, build, "column", built.into_iter().collect::<Result<Vec<_>>>()?)
}

/// Writes the netlists of one level, `build/LEVEL/LEVEL_SCENARIO.sp`, with the map of deck
/// names, and checks the terminals of their path nets against the kit's netlist.
fn write_level(kit: &Kit, build: &Path, level: &'static str, replicas: Vec<(Replica, BTreeMap<String, crate::column::Guess>)>) -> Result<Vec<Written>> {
    let mut kit_netlist = Netlist::read(&kit.macro_spice(), Units::Scaled)?;
    // The kit's replica-column cells carry the whole of every shared tap too, and the count
    // must see the same share as the netlists. The dummy cell is also the dummy rows' cell,
    // whose taps lie on no net that the count checks.
    let mut cells = std::collections::BTreeSet::new();
    for block in replica::SHARED_TAPS {
        let subckt = kit_netlist.get(block).with_context(|| format!("in {}", kit.macro_spice().display()))?;
        cells.extend(subckt.instances().map(|instance| instance.cell.clone()));
    }
    for cell in cells {
        let subckt = kit_netlist.subckts.get_mut(&cell).ok_or_else(|| anyhow::anyhow!("{}: no subcircuit {cell}", kit.macro_spice().display()))?;
        replica::halve_shared_taps(subckt);
    }
    let reference = kit_netlist.flatten(MACRO, &mut |_, _| Keep::All)?;
    let folder = build.join(level);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut written = Vec::new();
    for (replica, guess) in replicas {
        let scenario = replica.scenario;
        let file = std::path::absolute(folder.join(format!("{level}_{scenario}.sp")))?;
        let (text, names) = replica.spice(level, &replica.deck_names());
        crate::cache::write_if_changed(&file, &text)?;
        let mut map: Vec<String> = names.iter().map(|(flat, deck)| format!("{deck} {flat}")).collect();
        map.sort();
        let names_file = folder.join(format!("{level}_{scenario}.names"));
        crate::cache::write_if_changed(&names_file, &(map.join("\n") + "\n"))?;
        let held = replica
            .states
            .iter()
            .map(|state| {
                let net = names.get(&state.net).with_context(|| format!("storage node {} is not in the written {level}", state.net))?;
                Ok(Held { net: net.clone(), source: state.net.clone(), high: state.high })
            })
            .collect::<Result<Vec<_>>>()?;
        extract::check_terminals(&reference, &replica.reduced.flat, &replica.path_nets(), &file.to_string_lossy())?;
        eprintln!(
            "{level} {scenario}: {} devices, {} capacitors, written to {}",
            replica.reduced.flat.devices.len(),
            replica.reduced.flat.capacitors.len(),
            file.display()
        );
        let guess = guess
            .iter()
            .map(|(net, high)| Ok((names.get(net).with_context(|| format!("net {net} of the start guess is not in the written {level}"))?.clone(), *high)))
            .collect::<Result<Vec<_>>>()?;
        written.push(Written { level, replica, file, held, guess });
    }
    Ok(written)
}

/// The pin netlist, written to `build/pins/pins.sp` in the kit's form.
pub fn pin_netlist(source: &replica::Source, build: &Path) -> Result<(crate::pins::PinNetlist, PathBuf)> {
    let netlist = crate::pins::netlist(source)?;
    let folder = build.join("pins");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = std::path::absolute(folder.join("pins.sp"))?;
    crate::cache::write_if_changed(&file, &netlist.spice())?;
    Ok((netlist, file))
}

/// Shared model cards for the replicas and `others` (netlists in the kit's form) at every
/// corner, each key checked against the kit's form before any deck may use it.
pub fn bind_cards(kit: &Kit, corners: &[Corner], written: &[Written], others: &[PathBuf], build: &Path, pool: &Pool) -> Result<Cards> {
    let mut netlists: Vec<PathBuf> = written.iter().map(|replica| replica.file.clone()).collect();
    netlists.extend(others.iter().cloned());
    cards::prepare(kit, corners, &netlists, build, pool).context("the shared model cards")
}

/// The kit's table grid: clock transitions in ns, loads in pF, and every point of the two in
/// SI units, clock transition by load.
pub fn grid(kit_library: &KitLiberty) -> Result<(Vec<f64>, Vec<f64>, Vec<Point>)> {
    let template = kit_library
        .templates
        .iter()
        .find(|template| template.name == "CELL_TABLE")
        .context("the kit's Liberty has no CELL_TABLE template")?;
    let (slews, loads) = (template.index_1.clone(), template.index_2.clone());
    let points: Vec<Point> = slews
        .iter()
        .flat_map(|slew| loads.iter().map(move |load| Point { slew: slew * 1e-9, load: load * 1e-12 }))
        .collect();
    Ok((slews, loads, points))
}

/// A corner's table grid: the kit's clock transitions with those added up to the largest that
/// the hd library's flops take at the corner, the kit's loads, and the points between the
/// added clock transitions where the interpolation is checked.
#[derive(Debug, Clone)]
pub struct Grid {
    /// Clock transitions in ns, loads in pF.
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Every point, clock transition by load, in SI units.
    pub points: Vec<Point>,
    pub between: Vec<Point>,
    /// The largest flop clock transition (ns) and the hd library it was read from, where the
    /// index is extended.
    pub flop_clock: Option<(f64, PathBuf)>,
}

/// Clock transitions (ns) past the kit's largest up to `largest`: `largest` itself, and where it
/// is more than `SPAN` times the kit's largest, their geometric mean to three digits before it.
/// The points between them check that interpolation holds over the span.
pub fn extended(kit_slews: &[f64], largest: f64) -> Result<Vec<f64>> {
    let last = *kit_slews.last().context("the kit's clock-transition index is empty")?;
    if !(largest.is_finite() && largest > 0.0) {
        bail!("a largest clock transition of {largest} ns");
    }
    let mut slews = kit_slews.to_vec();
    if largest <= last {
        return Ok(slews);
    }
    if largest > SPAN * last {
        let mean = (last * largest).sqrt();
        let digits = 10f64.powf(mean.log10().floor() - 2.0);
        slews.push((mean / digits).round() * digits);
    }
    slews.push(largest);
    Ok(slews)
}

/// The largest ratio of an added clock transition to the one before it: 37.5 at
/// ff_n40C_1v95 and tt_025C_1v80 (1.5 ns), 125 at the ss corners at 1.6 V (5 ns).
pub const SPAN: f64 = 40.0;

/// The kit ships the macro's Liberty at one corner only (tt_025C_1v80), whose tables are
/// compared entry by entry with ours.
pub fn kit_corner(kit_library: &KitLiberty, corner: &Corner) -> bool {
    corner.process == "tt" && (kit_library.voltage - corner.vdd).abs() < 1e-9 && (kit_library.temperature - corner.temp).abs() < 1e-9
}

/// Whether a corner's tables are set against the full column: every corner that the pending
/// list does not leave out, because the gate judges the tables that a library is written from.
pub fn gated(pending: &Pending, corner: &str) -> bool {
    !pending.has(&format!("axle:corner:{corner}"))
}

/// Every point a corner's table decks run: the table, the points between its added clock
/// transitions, and, where the corner is `gated`, the unseen point where the full column checks
/// the tables, with its index among the points. The last point between added clock transitions
/// is the unseen point where the index is extended, so it runs once.
pub fn deck_points(grid: &Grid, gated: bool) -> Result<(Vec<Point>, Option<(Point, usize)>)> {
    let mut points: Vec<Point> = grid.points.iter().chain(&grid.between).copied().collect();
    if !gated {
        return Ok((points, None));
    }
    let unseen = crate::unseen::point(&grid.slews, &grid.loads)?;
    let at = match points.iter().position(|point| (point.slew - unseen.slew).abs() < 1e-15 && (point.load - unseen.load).abs() < 1e-18) {
        Some(at) => at,
        None => {
            points.push(unseen);
            points.len() - 1
        }
    };
    Ok((points, Some((unseen, at))))
}

/// The table grid of a corner. The corner at which the kit ships the macro's Liberty keeps the
/// kit's grid, which is all that the comparison with the kit's tables reads.
pub fn corner_grid(kit: &Kit, kit_library: &KitLiberty, corner: &Corner) -> Result<Grid> {
    let (kit_slews, loads, kit_points) = grid(kit_library)?;
    if kit_corner(kit_library, corner) {
        return Ok(Grid { slews: kit_slews, loads, points: kit_points, between: Vec::new(), flop_clock: None });
    }
    let (flop_clock, hd_library) = crate::hd::clock_transition(kit, corner)?;
    let slews = extended(&kit_slews, flop_clock)?;
    let points = slews.iter().flat_map(|slew| loads.iter().map(move |load| Point { slew: slew * 1e-9, load: load * 1e-12 })).collect();
    // The last added interval is checked at the unseen point, in the last load interval too,
    // so that one simulated point serves both checks.
    let middle_load = loads[loads.len() / 2];
    let last_load = (loads[loads.len() - 2] + loads[loads.len() - 1]) / 2.0;
    let added = slews.len() - kit_slews.len();
    let between = slews[kit_slews.len() - 1..]
        .windows(2)
        .enumerate()
        .map(|(at, pair)| Point { slew: (pair[0] + pair[1]) / 2.0 * 1e-9, load: if at + 1 == added { last_load } else { middle_load } * 1e-12 })
        .collect();
    Ok(Grid { slews, loads, points, between, flop_clock: Some((flop_clock, hd_library)) })
}

/// The table interpolated against the point simulated, for one point between the added clock
/// transitions, one port and one arc.
#[derive(Debug, Clone, PartialEq)]
pub struct Between {
    pub port: usize,
    pub arc: &'static str,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub table_ns: f64,
    pub simulated_ns: f64,
    pub limit_ns: f64,
}

impl Between {
    pub fn error_ns(&self) -> f64 {
        (self.table_ns - self.simulated_ns).abs()
    }

    pub fn passed(&self) -> bool {
        self.error_ns() <= self.limit_ns
    }
}

/// The row that misses its limit by the largest share of it, if any misses.
pub fn worst_miss(rows: &[Between]) -> Option<&Between> {
    rows.iter().filter(|row| !row.passed()).max_by(|a, b| (a.error_ns() / a.limit_ns).total_cmp(&(b.error_ns() / b.limit_ns)))
}

/// Compares the tables of both ports with the judged value of scenarios A and B at every
/// point between added clock transitions; the limit is the larger of `pct` of the simulated
/// value and `ps`.
pub fn between_errors(
    arcs: &[crate::liberty::ReadArcs; 2],
    between: &[Point],
    a: &[[ReadFigures; 2]],
    b: &[[ReadFigures; 2]],
    pct: f64,
    ps: f64,
) -> Result<Vec<Between>> {
    if a.len() != between.len() || b.len() != between.len() {
        bail!("{} points between the added clock transitions, but {} and {} results", between.len(), a.len(), b.len());
    }
    let mut rows = Vec::new();
    for ((point, row_a), row_b) in between.iter().zip(a).zip(b) {
        let (slew, load) = (point.slew * 1e9, point.load * 1e12);
        for port in 0..2 {
            let (fa, fb) = (&row_a[port], &row_b[port]);
            for (arc, table, va, vb) in [
                ("cell_rise", &arcs[port].cell_rise, fa.cell_rise, fb.cell_rise),
                ("rise_transition", &arcs[port].rise_transition, fa.rise_transition, fb.rise_transition),
                ("cell_fall", &arcs[port].cell_fall, fa.cell_fall, fb.cell_fall),
                ("fall_transition", &arcs[port].fall_transition, fa.fall_transition, fb.fall_transition),
            ] {
                let simulated = crate::worst::pick(arc, crate::worst::Sense::of_arc(arc)?, va, vb)?.value * 1e9;
                let table_ns = table.at(slew, load).with_context(|| format!("port {port} {arc}"))?;
                let limit_ns = (pct / 100.0 * simulated.abs()).max(ps * 1e-3);
                rows.push(Between { port, arc, slew_ns: slew, load_pf: load, table_ns, simulated_ns: simulated, limit_ns });
            }
        }
    }
    Ok(rows)
}

/// The read deck of one replica at one corner.
#[allow(clippy::too_many_arguments)]
pub fn read(kit: &Kit, corner: &Corner, replica: &Written, cards: &Cards, nodesets: &Nodesets, points: &[Point], phases: &Phases, purpose: Purpose) -> Result<ReadDeck> {
    let checked = cards::at(cards, corner)?;
    let scenario = replica.replica.scenario;
    let nodeset = nodesets
        .get(&(corner.name.clone(), scenario))
        .with_context(|| format!("no start levels of scenario {scenario} at {}", corner.name))?;
    let mut deck = deck::read_deck(kit, corner, scenario, &replica.file, checked, &replica.held, nodeset, points, phases, purpose)?;
    deck.job.name = replica.job_name(&deck.job.name);
    Ok(deck)
}

impl Written {
    /// The name of a deck of this netlist: the replica's decks keep their plain names.
    pub fn job_name(&self, name: &str) -> String {
        if self.level == "replica" {
            name.to_string()
        } else {
            format!("{}_{name}", self.level)
        }
    }
}

// START LEVELS

/// The `.nodeset` file of each corner and scenario.
pub type Nodesets = BTreeMap<(String, Scenario), PathBuf>;

/// Runs the start-level deck of every corner and replica and writes the levels of each as a
/// `.nodeset` file under `build/nodeset/`. The deck is rendered at `middle` with the corner's
/// phases, so that the check, the tables and the check at a longer high time share it.
#[allow(clippy::too_many_arguments)]
pub fn nodesets(kit: &Kit, corners: &[Corner], written: &[Written], cards: &Cards, middle: Point, phases: &Path, build: &Path, pool: &Pool) -> Result<(Nodesets, Vec<crate::pool::Job>)> {
    let mut nets = BTreeMap::new();
    for replica in written {
        let text = std::fs::read_to_string(&replica.file).with_context(|| format!("cannot read {}", replica.file.display()))?;
        nets.insert(replica.file.clone(), deck::nets(&text).with_context(|| format!("in {}", replica.file.display()))?);
    }
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for corner in corners {
        let corner_phases = deck::phases(phases, &corner.name)?;
        for replica in written {
            let checked = cards::at(cards, corner)?;
            let scenario = replica.replica.scenario;
            let mut job = deck::start_deck(kit, corner, scenario, &replica.file, checked, &replica.held, &replica.guess, &corner_phases, middle)?;
            job.name = replica.job_name(&job.name);
            jobs.push(job);
            keys.push((corner.name.clone(), replica));
        }
    }
    let outcomes = pool.run(&jobs).context("the start levels could not be simulated")?;
    let folder = build.join("nodeset");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut nodesets = Nodesets::new();
    for ((corner, replica), (job, outcome)) in keys.into_iter().zip(jobs.iter().zip(&outcomes)) {
        let log = std::fs::read_to_string(&outcome.log).with_context(|| format!("deck {}: cannot read {}", job.name, outcome.log.display()))?;
        let levels = deck::start_levels(&log, &job.name, &nets[&replica.file], &replica.held).with_context(|| format!("log {}", outcome.log.display()))?;
        let vdd = corners.iter().find(|c| c.name == corner).map(|c| c.vdd).context("corner of a start deck")?;
        guess_held(&job.name, &replica.guess, &levels, vdd)?;
        let file = std::path::absolute(folder.join(replica.job_name(&format!("{corner}_{}.sp", replica.replica.scenario))))?;
        crate::cache::write_if_changed(&file, &deck::nodeset_text(&job.name, &levels))?;
        if nodesets.insert((corner.clone(), replica.replica.scenario), file).is_some() {
            bail!("two netlists of scenario {} at {corner} were given for one set of start levels", replica.replica.scenario);
        }
    }
    Ok((nodesets, jobs))
}

/// Every net that the start guess set must have settled within a quarter of VDD of its guess,
/// or the guess led the operating point somewhere the circuit does not go.
pub fn guess_held(deck: &str, guess: &[(String, crate::column::Guess)], levels: &BTreeMap<String, f64>, vdd: f64) -> Result<()> {
    let mut wrong = Vec::new();
    for (net, level_guessed) in guess {
        let Some(&level) = levels.get(net) else { bail!("deck {deck}: the guessed net {net} has no start level") };
        let target = level_guessed.volts(vdd);
        if (level - target).abs() > vdd / 4.0 {
            wrong.push(format!("{net} at {level:.3} V, guessed {target} V"));
        }
    }
    if !wrong.is_empty() {
        bail!("deck {deck}: {} nets settled away from their start guess: {}", wrong.len(), wrong.iter().take(5).cloned().collect::<Vec<_>>().join(", "));
    }
    Ok(())
}

// FUNCTIONAL CHECK

/// The read decks of the functional check: the middle of the table, every corner and scenario.
pub fn check_decks(kit: &Kit, corners: &[Corner], written: &[Written], cards: &Cards, nodesets: &Nodesets, middle: Point, phases: &Path) -> Result<Vec<(Corner, ReadDeck)>> {
    let mut decks = Vec::new();
    let mut saved: Option<Vec<String>> = None;
    for corner in corners {
        let corner_phases = deck::phases(phases, &corner.name)?;
        for replica in written {
            let mut check = read(kit, corner, replica, cards, nodesets, &[middle], &corner_phases, Purpose::Check)?;
            if corner_phases.margin && replica.replica.scenario == Scenario::A {
                if saved.is_none() {
                    saved = Some(waveform_nets(&bench_cuts(replica)?));
                }
                with_waveforms(&mut check, saved.as_deref().unwrap_or_default())?;
            }
            decks.push((corner.clone(), check));
        }
    }
    Ok(decks)
}

/// One port of a check deck that did not read.
#[derive(Debug, Clone)]
pub struct Failure {
    pub deck: String,
    pub port: usize,
    pub failed: Vec<Criterion>,
    pub levels: Levels,
}

/// One port of a check deck that read.
#[derive(Debug, Clone)]
pub struct Passed {
    pub deck: String,
    pub port: usize,
    pub timing: deck::Timing,
    pub figures: ReadFigures,
}

/// What the functional check found, by corner.
#[derive(Debug, Default)]
pub struct Check {
    pub failing: BTreeMap<String, Vec<Failure>>,
    pub passed: BTreeMap<String, Vec<Passed>>,
}

/// Runs the check decks and judges them. A deck that cannot run, that starts from a state
/// other than the one set, or whose monitors are not all printed stops the check with an
/// error that names it: only a deck that ran in full can show that the macro does not read.
pub fn functional_check(pool: &Pool, decks: &[(Corner, ReadDeck)]) -> Result<Check> {
    let jobs: Vec<_> = decks.iter().map(|(_, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs).context("the functional check could not run")?;
    judge_check(decks, &outcomes)
}

/// Judges check decks that have run, one outcome per deck in the same order.
pub fn judge_check(decks: &[(Corner, ReadDeck)], outcomes: &[crate::pool::Outcome]) -> Result<Check> {
    if decks.len() != outcomes.len() {
        bail!("{} check decks but {} outcomes", decks.len(), outcomes.len());
    }
    let mut check = Check::default();
    for ((corner, deck), outcome) in decks.iter().zip(outcomes) {
        deck::start_state(&outcome.values, &deck.job.name, 0, &deck.held, corner.vdd)?;
        let timing = deck.timings[0];
        for port in 0..2 {
            let levels = Levels::read(&outcome.values, &deck.job.name, 0, port)?;
            let failed = levels.failures(corner.vdd);
            if failed.is_empty() {
                let figures = deck::figures(&outcome.values, &deck.job.name, 0, port, &timing, corner.vdd)?;
                check.passed.entry(corner.name.clone()).or_default().push(Passed { deck: deck.job.name.clone(), port, timing, figures });
            } else {
                check.failing.entry(corner.name.clone()).or_default().push(Failure { deck: deck.job.name.clone(), port, failed, levels });
            }
        }
    }
    Ok(check)
}

// CHECK AT A LONGER HIGH TIME

/// A corner that fails its check is checked again with its high time multiplied by this, so
/// that a macro that is never restored is told from clock phases that are too short (design
/// review finding 20).
pub const RECHECK_HIGH_FACTOR: f64 = 4.0;

/// What the check at the longer high time found for a corner that failed at its phases.
#[derive(Debug, Clone, PartialEq)]
pub enum Restoration {
    /// A deck failed again with the longer high time.
    Never { high_ns: f64, deck: String, failed: Vec<&'static str>, not_rerun: Vec<String> },
    /// Every deck that had failed reads with the longer high time.
    OnlyWith { high_ns: f64 },
}

impl Restoration {
    pub fn describe(&self) -> String {
        match self {
            Restoration::Never { high_ns, deck, failed, not_rerun } => {
                let mut text = format!("never restored: {deck} fails {} again with {high_ns} ns high", failed.join(", "));
                if !not_rerun.is_empty() {
                    text.push_str(&format!(" ({} not run again once one deck failed)", not_rerun.join(", ")));
                }
                text
            }
            Restoration::OnlyWith { high_ns } => format!("restored only with {high_ns} ns high"),
        }
    }
}

/// The scenarios whose check deck failed at a corner, in deck order, each once.
pub fn failed_decks(failures: &[Failure]) -> Vec<String> {
    let mut decks: Vec<String> = Vec::new();
    for failure in failures {
        if !decks.contains(&failure.deck) {
            decks.push(failure.deck.clone());
        }
    }
    decks
}

/// A corner's phases with the high time multiplied by `RECHECK_HIGH_FACTOR`.
pub fn longer(phases: Phases) -> Phases {
    Phases { high_ns: phases.high_ns * RECHECK_HIGH_FACTOR, ..phases }
}

/// The check deck of one failed deck again, with the high time multiplied by
/// `RECHECK_HIGH_FACTOR` and the rest of the phases as they are.
#[allow(clippy::too_many_arguments)]
pub fn recheck_deck(kit: &Kit, corner: &Corner, written: &[Written], cards: &Cards, nodesets: &Nodesets, middle: Point, phases: &Path, failed_deck: &str) -> Result<(Corner, ReadDeck)> {
    let long = longer(deck::phases(phases, &corner.name)?);
    let replica = written
        .iter()
        .find(|replica| format!("check_{}_{}", corner.name, replica.replica.scenario) == failed_deck)
        .with_context(|| format!("no replica for the failed check deck {failed_deck}"))?;
    let mut deck = read(kit, corner, replica, cards, nodesets, &[middle], &long, Purpose::Check)?;
    deck.job.name = format!("recheck_{}_{}", corner.name, replica.replica.scenario);
    Ok((corner.clone(), deck))
}

/// The verdict of the check again at the longer high time, from the checks of the decks run
/// again so far, in order. The first deck that fails again decides "never restored"; every
/// deck that had failed must read again for "restored only with". A deck run again that has
/// no verdict, or a corner that had not failed, is an error.
pub fn restoration(corner: &str, high_ns: f64, failures: &[Failure], again: &[(String, Check)]) -> Result<Restoration> {
    let decks = failed_decks(failures);
    if decks.is_empty() {
        bail!("{corner} did not fail its check, so there is nothing to check again");
    }
    let long = high_ns * RECHECK_HIGH_FACTOR;
    for (index, deck) in decks.iter().enumerate() {
        let Some((_, check)) = again.iter().find(|(name, _)| name == deck) else {
            bail!("{corner}: {deck} failed and was not run again with {long} ns high");
        };
        let failed = check.failing.get(corner).map(|failures| criteria(failures)).unwrap_or_default();
        let passed = check.passed.get(corner).map_or(0, Vec::len);
        if !failed.is_empty() {
            let not_rerun = decks[index + 1..].iter().filter(|other| !again.iter().any(|(name, _)| name == *other)).cloned().collect();
            return Ok(Restoration::Never { high_ns: long, deck: deck.clone(), failed, not_rerun });
        }
        if passed != 2 {
            bail!("{corner}: {deck} run again with {long} ns high gave {passed} ports that read and none that failed");
        }
    }
    Ok(Restoration::OnlyWith { high_ns: long })
}

/// The first failed deck of every failing corner, to run again at the longer high time.
#[allow(clippy::too_many_arguments)]
pub fn first_rechecks(
    kit: &Kit,
    corners: &[Corner],
    written: &[Written],
    cards: &Cards,
    nodesets: &Nodesets,
    middle: Point,
    phases: &Path,
    failing: &BTreeMap<String, Vec<Failure>>,
) -> Result<Vec<(Corner, ReadDeck)>> {
    let mut decks = Vec::new();
    for corner in corners {
        if let Some(failures) = failing.get(&corner.name) {
            let first = failed_decks(failures).into_iter().next().with_context(|| format!("{} fails with no deck named", corner.name))?;
            decks.push(recheck_deck(kit, corner, written, cards, nodesets, middle, phases, &first)?);
        }
    }
    Ok(decks)
}

/// The verdict at the longer high time of every failing corner, from the first decks run
/// again (`first`, with their outcomes); a corner whose first deck reads again has its other
/// failed decks run again, one after another, until one fails or all read.
#[allow(clippy::too_many_arguments)]
pub fn finish_rechecks(
    pool: &Pool,
    kit: &Kit,
    written: &[Written],
    cards: &Cards,
    nodesets: &Nodesets,
    middle: Point,
    phases: &Path,
    failing: &BTreeMap<String, Vec<Failure>>,
    first: &[(Corner, ReadDeck)],
    outcomes: &[crate::pool::Outcome],
) -> Result<BTreeMap<String, Restoration>> {
    if first.len() != outcomes.len() {
        bail!("{} decks run again but {} outcomes", first.len(), outcomes.len());
    }
    let mut verdicts = BTreeMap::new();
    for (index, (corner, _)) in first.iter().enumerate() {
        let failures = failing.get(&corner.name).with_context(|| format!("{} was run again but did not fail", corner.name))?;
        let decks = failed_decks(failures);
        let high_ns = deck::phases(phases, &corner.name)?.high_ns;
        let mut again = vec![(decks[0].clone(), judge_check(&first[index..=index], &outcomes[index..=index])?)];
        for deck in &decks[1..] {
            if again.last().is_some_and(|(_, check)| check.failing.contains_key(&corner.name)) {
                break;
            }
            let next = recheck_deck(kit, corner, written, cards, nodesets, middle, phases, deck)?;
            let check = functional_check(pool, std::slice::from_ref(&next))?;
            again.push((deck.clone(), check));
        }
        verdicts.insert(corner.name.clone(), restoration(&corner.name, high_ns, failures, &again)?);
    }
    Ok(verdicts)
}

/// Every criterion that some deck and port of a corner failed, by name.
pub fn criteria(failures: &[Failure]) -> Vec<&'static str> {
    let mut names: Vec<Criterion> = failures.iter().flat_map(|failure| failure.failed.iter().copied()).collect();
    names.sort();
    names.dedup();
    names.into_iter().map(Criterion::name).collect()
}

pub fn failure_report(corner: &Corner, run: &str, failures: &[Failure], restoration: Option<&Restoration>) -> String {
    let mut text = format!(
        "# Read at {corner}\n\nRun {run}. The functional check (at the middle of the table, both ports, scenarios A and B: a read of '0' after the '1' of the operating point, then a read of '1') started from the stored states as set and ran to its end, and the macro did not read, so no table was characterised at this corner.\n\n| Deck | Port | Fails | Levels |\n|---|---|---|---|\n"
    );
    for failure in failures {
        let names: Vec<&str> = failure.failed.iter().map(|criterion| criterion.name()).collect();
        text.push_str(&format!("| {} | {} | {} | {} |\n", failure.deck, failure.port, names.join(", "), failure.levels.describe()));
    }
    if corner.extrapolated() {
        text.push_str(&format!("\n{} lies outside the -40 to 125 C range of the device models: extrapolated.\n", corner.name));
    }
    text.push_str(&format!(
        "\n## At {RECHECK_HIGH_FACTOR} times the high time\n\nThe failed decks run again with the high time multiplied by {RECHECK_HIGH_FACTOR} and the rest as before (design review finding 20): {}.\n",
        restoration.map_or_else(|| "not run".to_string(), Restoration::describe)
    ));
    text
}

/// The verdict of every corner, deck and port, as the check report prints it.
pub fn check_report(run: &str, corners: &[Corner], check: &Check, restorations: &BTreeMap<String, Restoration>) -> String {
    let mut text = format!(
        "# Functional check\n\nRun {run}. One read deck per corner and scenario at the middle of the table: the operating point is a finished read of '1' with the stored states held, the first clock cycle reads a '0' and the second a '1'. Times in ns after the clock edge.\n\n| Corner | Deck | Port | Verdict | Read | Return to zero |\n|---|---|---|---|---|---|\n"
    );
    for corner in corners {
        for row in check.passed.get(&corner.name).into_iter().flatten() {
            text.push_str(&format!(
                "| {} | {} | {} | reads | {:.3} | {:.3} |\n",
                corner.name,
                row.deck,
                row.port,
                row.figures.cell_rise * 1e9,
                row.figures.cell_fall * 1e9
            ));
        }
        for row in check.failing.get(&corner.name).into_iter().flatten() {
            let names: Vec<&str> = row.failed.iter().map(|criterion| criterion.name()).collect();
            text.push_str(&format!("| {} | {} | {} | fails {} | | |\n", corner.name, row.deck, row.port, names.join(", ")));
        }
    }
    let failing: Vec<&Corner> = corners.iter().filter(|corner| check.failing.contains_key(&corner.name)).collect();
    if !failing.is_empty() {
        text.push_str(&format!("\n## At {RECHECK_HIGH_FACTOR} times the high time\n\nA corner that fails is checked again with its high time multiplied by {RECHECK_HIGH_FACTOR} (design review finding 20).\n\n| Corner | Verdict |\n|---|---|\n"));
        for corner in failing {
            let verdict = restorations.get(&corner.name).map_or_else(|| "not run".to_string(), Restoration::describe);
            text.push_str(&format!("| {} | {verdict} |\n", corner.name));
        }
    }
    let outside: Vec<&str> = corners.iter().filter(|corner| corner.extrapolated()).map(|corner| corner.name.as_str()).collect();
    if !outside.is_empty() {
        text.push_str(&format!("\n{} lies outside the -40 to 125 C range of the device models: extrapolated.\n", outside.join(", ")));
    }
    text
}

pub fn write_failures(corners: &[Corner], failing: &BTreeMap<String, Vec<Failure>>, restorations: &BTreeMap<String, Restoration>, run: &str) -> Result<()> {
    std::fs::create_dir_all("reports")?;
    for corner in corners {
        let Some(failures) = failing.get(&corner.name) else { continue };
        let path = Path::new("reports").join(format!("run_{}.md", corner.name));
        std::fs::write(&path, failure_report(corner, run, failures, restorations.get(&corner.name)))
            .with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("{} written", path.display());
    }
    Ok(())
}

/// A corner that does not read must stand on the pending list with exactly the criteria it
/// fails, and a corner whose row names criteria must fail them.
pub fn expected_failures(pending: &Pending, corners: &[Corner], failing: &BTreeMap<String, Vec<Failure>>) -> Result<()> {
    let mut problems = Vec::new();
    for corner in corners {
        let key = format!("axle:corner:{}", corner.name);
        let listed = listed_failure(pending, &corner.name);
        let seen = failing.get(&corner.name).map(|failures| criteria(failures)).unwrap_or_default();
        if listed != seen {
            problems.push(match (listed.is_empty(), seen.is_empty()) {
                (true, false) => format!("{} does not read ({}), and no row {key} of signoff/pending names that failure", corner.name, seen.join(", ")),
                (false, true) => format!("{} reads, so the failure ({}) that {key} names in signoff/pending did not happen", corner.name, listed.join(", ")),
                _ => format!("{} fails {}, and {key} in signoff/pending names {}", corner.name, seen.join(", "), listed.join(", ")),
            });
        }
    }
    if !problems.is_empty() {
        bail!("the functional check does not match the pending list:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// The criteria that the pending row of a corner names, in the order of `Criterion::ALL`;
/// none for a corner that is expected to read.
pub fn listed_failure(pending: &Pending, corner: &str) -> Vec<&'static str> {
    let Some(reason) = pending.reason(&format!("axle:corner:{corner}")) else { return Vec::new() };
    Criterion::ALL.iter().map(|criterion| criterion.name()).filter(|name| mentions(reason, name)).collect()
}

/// `name` stands in `text` as a whole word.
fn mentions(text: &str, name: &str) -> bool {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word == name)
}

/// The benches of both ports, cut from the replica of scenario A.
fn bench_cuts(replica: &Written) -> Result<Vec<crate::margin::Bench>> {
    let text = std::fs::read_to_string(&replica.file).with_context(|| format!("cannot read {}", replica.file.display()))?;
    let names_file = replica.file.with_extension("names");
    let names: BTreeMap<String, String> = std::fs::read_to_string(&names_file)
        .with_context(|| format!("cannot read {}", names_file.display()))?
        .lines()
        .map(|line| line.split_once(' ').map(|(deck, source)| (deck.to_string(), source.to_string())).with_context(|| format!("{}: '{line}' is not a pair of names", names_file.display())))
        .collect::<Result<_>>()?;
    (0..2).map(|port| crate::margin::cut(&text, &names, port)).collect()
}

/// Nets whose waveforms the check deck of a margin corner prints: every net of both ports'
/// benches.
fn waveform_nets(benches: &[crate::margin::Bench]) -> Vec<String> {
    let mut saved = std::collections::BTreeSet::new();
    for bench in benches {
        saved.extend(bench.driven.iter().cloned());
        saved.extend(bench.inner.iter().cloned());
    }
    saved.into_iter().collect()
}

/// A check deck that also saves `nets` and prints their waveforms after its transient.
fn with_waveforms(deck: &mut ReadDeck, nets: &[String]) -> Result<()> {
    let text = &mut deck.job.deck;
    let saves: String = nets.iter().map(|net| format!(".save v({net})\n")).collect();
    if !text.contains("* SAVED VECTORS\n") {
        bail!("the check deck {} has no saved vectors to extend", deck.job.name);
    }
    *text = text.replacen("* SAVED VECTORS\n", &format!("* SAVED VECTORS\n{saves}"), 1);
    let tran = text.find("\ntran ").with_context(|| format!("the check deck {} has no transient", deck.job.name))?;
    let line_end = tran + 1 + text[tran + 1..].find('\n').with_context(|| format!("the check deck {} ends in its transient", deck.job.name))?;
    let vectors: Vec<String> = nets.iter().map(|net| format!("v({net})")).collect();
    // wrdata writes to a file, and the log takes it through the shell so that the cache
    // keeps it.
    let dump = format!("\nwrdata waves.txt {}\necho \"{}\"\nshell cat waves.txt\necho \"{}\"", vectors.join(" "), crate::margin::WAVE_BEGIN, crate::margin::WAVE_END);
    text.insert_str(line_end, &dump);
    Ok(())
}

// READ MARGIN

/// The margin study of one corner: every sample's margin by port and read, and the rule's
/// verdict on each.
pub struct MarginStudy {
    pub corner: String,
    pub high_ns: f64,
    pub nominal: bool,
    pub replica_failed: Vec<String>,
    pub spread: Option<crate::margin::Spread>,
    pub benches: Vec<crate::margin::Bench>,
    pub driven: usize,
    pub points: usize,
    pub samples: BTreeMap<(usize, crate::margin::Read), Vec<(u64, crate::margin::Margin, Vec<crate::margin::Trial>)>>,
    pub verdicts: BTreeMap<(usize, crate::margin::Read), crate::margin::Verdict>,
    pub jobs: Vec<crate::pool::Job>,
    pub seconds: f64,
    pub cached: usize,
}

impl MarginStudy {
    pub fn passed(&self) -> bool {
        self.verdicts.values().all(crate::margin::Verdict::passed)
    }

    /// Read paths whose margin sigma departs from the combined threshold spread by more
    /// than the second calculation allows, with the ratio.
    pub fn second_misses(&self) -> Vec<String> {
        let Some(spread) = &self.spread else { return Vec::new() };
        self.verdicts
            .iter()
            .filter(|(_, verdict)| !crate::margin::agrees(verdict.sigma_mv, spread))
            .map(|((port, read), verdict)| format!("port {port}, read of {}: sigma {:.2} mV against {:.2} mV ({:.2} times)", read.describe(), verdict.sigma_mv, spread.combined_mv, verdict.sigma_mv / spread.combined_mv))
            .collect()
    }
}

/// Samples in one margin deck; a corner's samples are split into decks of this many.
pub const MARGIN_BLOCK: usize = 25;
/// Tolerance of the driven waveforms' shared time points.
const DRIVE_TOLERANCE: f64 = 1e-3;

/// Runs the read margin Monte Carlo of `corner` on the benches of `ports`, cut from the
/// replica of scenario A, whose check deck at the corner's phases also gives the driven
/// waveforms.
#[allow(clippy::too_many_arguments)]
pub fn margin_study(
    kit: &Kit,
    corner: &Corner,
    written: &[Written],
    cards: &Cards,
    nodesets: &Nodesets,
    middle: Point,
    phases_file: &Path,
    build: &Path,
    pool: &Pool,
    samples: usize,
    ports: &[usize],
    reads: &[crate::margin::Read],
    nominal: bool,
) -> Result<MarginStudy> {
    use crate::margin;
    let replica = written.iter().find(|replica| replica.replica.scenario == Scenario::A).context("no replica of scenario A")?;
    let phases = deck::phases(phases_file, &corner.name)?;
    let mut check = read(kit, corner, replica, cards, nodesets, &[middle], &phases, Purpose::Check)?;

    // BENCHES AND DRIVEN WAVEFORMS
    // The check deck of scenario A prints the waveforms of both ports' bench nets.
    let cuts = bench_cuts(replica)?;
    let saved = waveform_nets(&cuts);
    let benches: Vec<margin::Bench> = cuts.into_iter().filter(|bench| ports.contains(&bench.port)).collect();
    if benches.len() != ports.len() {
        bail!("the margin benches are cut for ports 0 and 1, not {ports:?}");
    }
    with_waveforms(&mut check, &saved)?;
    let wave = check.job.clone();
    let outcome = pool.run(std::slice::from_ref(&wave)).with_context(|| format!("the waveforms of {} could not be simulated", corner.name))?.remove(0);
    let replica_failed = replica_failures(&check, &outcome, corner)?;
    let log = std::fs::read_to_string(&outcome.log).with_context(|| format!("cannot read {}", outcome.log.display()))?;
    let waves = margin::read_waves(&log, &saved).with_context(|| format!("deck {} (log {})", wave.name, outcome.log.display()))?;

    let folder = std::path::absolute(build.join("margin").join(&corner.name))?;
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut driven = std::collections::BTreeSet::new();
    for bench in &benches {
        driven.extend(bench.driven.iter().cloned());
    }
    let (drive, points) = margin::drive_text(&waves, &driven, DRIVE_TOLERANCE)?;
    let drive_file = folder.join("drive.sp");
    std::fs::write(&drive_file, &drive).with_context(|| format!("cannot write {}", drive_file.display()))?;
    let bench_file = folder.join("benches.sp");
    let mut bench_text = String::new();
    for bench in &benches {
        bench_text.push_str(&format!("* port {}: column {}, {} devices, {} capacitors, {} driven nets\n", bench.port, bench.column, bench.devices, bench.capacitors, bench.driven.len()));
        bench_text.push_str(&bench.lines.join("\n"));
        bench_text.push('\n');
    }
    std::fs::write(&bench_file, &bench_text).with_context(|| format!("cannot write {}", bench_file.display()))?;
    let start: BTreeMap<String, f64> = saved.iter().cloned().zip(waves.values.iter().map(|values| values[0])).collect();

    // MONTE CARLO
    let seeds = margin::seeds(samples);
    let timing = check.timings[0];
    let bench_refs: Vec<&margin::Bench> = benches.iter().collect();
    let mut jobs = Vec::new();
    for (block, chunk) in seeds.chunks(MARGIN_BLOCK).enumerate() {
        let name = if nominal { format!("margin_{}_nominal", corner.name) } else { format!("margin_{}_{block}", corner.name) };
        jobs.push(margin::margin_deck(kit, corner, &name, &bench_refs, &bench_file, &drive_file, &check.held, &start, &timing, phases.step(), middle.load, chunk, reads, nominal)?);
    }
    if !nominal {
        jobs.push(margin::threshold_deck(kit, corner, &format!("threshold_{}", corner.name), &seeds)?);
    }
    let mut outcomes = pool.run(&jobs).with_context(|| format!("the margin decks of {} could not be simulated", corner.name))?;
    let spread = if nominal {
        None
    } else {
        let outcome = outcomes.pop().context("no threshold deck")?;
        let job = jobs.pop().context("no threshold deck")?;
        Some((margin::spread(&outcome.values, &job.name, &seeds)?, outcome.seconds, outcome.cached, job))
    };
    let mut found: BTreeMap<(usize, margin::Read), Vec<(u64, margin::Margin, Vec<margin::Trial>)>> = BTreeMap::new();
    let mut seconds = outcome.seconds;
    let mut cached = usize::from(outcome.cached);
    for ((job, outcome), chunk) in jobs.iter().zip(&outcomes).zip(seeds.chunks(MARGIN_BLOCK)) {
        seconds += outcome.seconds;
        cached += usize::from(outcome.cached);
        for (key, rows) in margin::margins(&outcome.values, &job.name, chunk, ports, reads, corner.vdd)? {
            found.entry(key).or_default().extend(rows);
        }
    }
    let mut verdicts = BTreeMap::new();
    for (key, rows) in &found {
        let margins: Vec<margin::Margin> = rows.iter().map(|(_, margin, _)| *margin).collect();
        if !nominal {
            verdicts.insert(*key, margin::judge(&margins)?);
        }
    }
    let mut all_jobs = vec![wave];
    all_jobs.extend(jobs);
    let spread = spread.map(|(spread, spent, from_cache, job)| {
        seconds += spent;
        cached += usize::from(from_cache);
        all_jobs.push(job);
        spread
    });
    Ok(MarginStudy { corner: corner.name.clone(), high_ns: phases.high_ns, nominal, replica_failed, spread, benches, driven: driven.len(), points, samples: found, verdicts, jobs: all_jobs, seconds, cached })
}

/// What the replica's check deck, which also gives the driven waveforms, saw on each port: the
/// criteria it fails. Its start states and levels must be readable.
fn replica_failures(check: &ReadDeck, outcome: &crate::pool::Outcome, corner: &Corner) -> Result<Vec<String>> {
    let values = &outcome.values;
    deck::start_state(values, &check.job.name, 0, &check.held, corner.vdd)?;
    let mut failures = Vec::new();
    for port in 0..2 {
        let levels = Levels::read(values, &check.job.name, 0, port)?;
        failures.extend(levels.failures(corner.vdd).iter().map(|criterion| format!("port {port} {}", criterion.name())));
    }
    Ok(failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_guess_the_operating_point_left_is_an_error() {
        use crate::column::Guess;
        let levels: BTreeMap<String, f64> = [("a".to_string(), 1.4), ("b".to_string(), 0.4), ("c".to_string(), 1.3)].into_iter().collect();
        assert!(guess_held("start", &[("a".into(), Guess::High), ("b".into(), Guess::Low), ("c".into(), Guess::ShortHigh)], &levels, 1.8).is_ok());
        for guess in [("a", Guess::Low), ("b", Guess::High), ("c", Guess::ShortLow), ("d", Guess::High)] {
            assert!(guess_held("start", &[(guess.0.to_string(), guess.1)], &levels, 1.8).is_err(), "{guess:?}");
        }
        // just past a quarter of VDD
        let edge: BTreeMap<String, f64> = [("a".to_string(), 1.8 - 0.451), ("b".to_string(), 0.449)].into_iter().collect();
        assert!(guess_held("start", &[("a".into(), Guess::High)], &edge, 1.8).is_err());
        assert!(guess_held("start", &[("b".into(), Guess::Low)], &edge, 1.8).is_ok());
    }
    use crate::kit::Spec;

    const LOWEST: &str = "ss_n40C_1v40";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check").join(name)
    }

    /// Every value a log prints at point 0, as expected values.
    fn printed(log: &str) -> Vec<crate::measure::Expect> {
        log.lines()
            .filter_map(|line| line.strip_prefix("axle 0 "))
            .filter_map(|rest| rest.split_once(" = "))
            .map(|(name, _)| crate::measure::Expect::optional(0, name))
            .collect()
    }

    /// The committed check logs of ss_100C_1v60, scenario A, at 18 and 20 ns high: port 1
    /// latches '1' in the read of '0' at 18 ns, and both ports read at 20 ns.
    #[test]
    fn the_hot_boundary_logs_fail_at_18_ns_and_read_at_20_ns() {
        let vdd = 1.6;
        for (file, expected) in [("check_ss_100C_1v60_A_18ns.log", vec![(1, "reads_zero")]), ("check_ss_100C_1v60_A_20ns.log", vec![])] {
            let log = std::fs::read_to_string(case(file)).unwrap();
            let values = crate::measure::read(&log, file, &printed(&log), &[]).unwrap();
            let mut failed = Vec::new();
            for port in 0..2 {
                let levels = Levels::read(&values, file, 0, port).unwrap();
                failed.extend(levels.failures(vdd).into_iter().map(|criterion| (port, criterion.name())));
            }
            assert_eq!(failed, expected, "{file}");
        }
        let cut = std::fs::read_to_string(case("check_ss_100C_1v60_A_18ns.log")).unwrap().replace("zero_read1", "zero_rea");
        let values = crate::measure::read(&cut, "cut", &printed(&cut), &[]).unwrap();
        assert!(Levels::read(&values, "cut", 0, 1).is_err(), "a log without a monitor cannot be judged");
    }

    /// The check deck of scenario A at the lowest corner, rendered with the storage nodes of
    /// the committed deck, whose log the wrappers below replay.
    fn lowest_deck(folder: &Path) -> (Corner, ReadDeck) {
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k_sample.limits.toml")).unwrap();
        let corner = spec.corner(LOWEST).unwrap().clone();
        let kit = Kit::open("sky130").unwrap();
        let text = std::fs::read_to_string(case("check_ss_n40C_1v40_A.sp")).unwrap();
        let held: Vec<Held> = text
            .lines()
            .filter_map(|line| line.strip_prefix(".ic v("))
            .map(|rest| {
                let (net, level) = rest.split_once(")=").unwrap();
                Held { net: net.to_string(), source: net.to_string(), high: level != "0" }
            })
            .filter(|state| !state.net.starts_with("latch"))
            .collect();
        assert!(held.len() > 100, "{} storage nodes in the committed deck", held.len());
        let phases = deck::phases(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/read.toml"), LOWEST).unwrap();
        let middle = Point { slew: 5e-12, load: 6.89e-15 };
        // The stand-in simulator never reads the netlist, but the cache key takes its bytes.
        let netlist = folder.join("replica_A.sp");
        std::fs::write(&netlist, "* stand-in for the replica of scenario A\n").unwrap();
        let cards = crate::cards::stand_in(LOWEST, &netlist);
        let nodeset = folder.join("nodeset.sp");
        std::fs::write(&nodeset, "* stand-in for the start levels\n").unwrap();
        let deck = deck::read_deck(&kit, &corner, Scenario::A, &netlist, &cards, &held, &nodeset, &[middle], &phases, Purpose::Check).unwrap();
        (corner, deck)
    }

    /// An `ngspice` for the pool: `-v` prints a version, and a run executes `body` with the log
    /// file as `$3`.
    ///
    /// A child process writes the file, so that no file descriptor of it is open in this
    /// process when another test thread forks: a child holding it open made the exec fail with
    /// "Text file busy" (os error 26), one run in about ten.
    fn wrapper(folder: &Path, body: &str) -> String {
        use std::io::Write as _;
        let path = folder.join("ngspice");
        let text = format!("#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then echo 'ngspice-45 wrapper for tests'; exit 0; fi\n{body}\n");
        let mut writer = std::process::Command::new("sh")
            .args(["-c", "cat > \"$0\" && chmod 755 \"$0\""])
            .arg(&path)
            .stdin(std::process::Stdio::piped())
            .spawn()
            .unwrap();
        writer.stdin.take().unwrap().write_all(text.as_bytes()).unwrap();
        assert!(writer.wait().unwrap().success(), "cannot write {}", path.display());
        path.to_string_lossy().into_owned()
    }

    fn replay(folder: &Path, edit: &str) -> String {
        let log = case("check_ss_n40C_1v40_A.log");
        wrapper(folder, &format!("sed '{edit}' '{}' > \"$3\"", log.display()))
    }

    fn run(program: &str, build: &Path) -> Result<Check> {
        let pool = Pool::with_program(build, 1, program)?;
        functional_check(&pool, &[lowest_deck(build)])
    }

    fn error(result: Result<Check>) -> String {
        match result {
            Ok(check) => panic!("the check passed: {check:?}"),
            Err(error) => format!("{error:#}"),
        }
    }

    fn pending(text: &str) -> Pending {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pending");
        std::fs::write(&path, text).unwrap();
        Pending::read(&path).unwrap()
    }

    #[test]
    fn the_lowest_corner_fails_as_the_macro_does() {
        let folder = tempfile::tempdir().unwrap();
        let check = run(&replay(folder.path(), ""), folder.path()).unwrap();
        assert!(check.passed.is_empty(), "{:?}", check.passed);
        let failures = &check.failing[LOWEST];
        assert_eq!(failures.len(), 2);
        for failure in failures {
            assert_eq!(failure.failed, vec![Criterion::ReadsZero, Criterion::ReturnsToZero, Criterion::LatchRestored]);
            // dout stays at VDD through the precharge and the read of '0', the latch keeps
            // its '1', and the mux restores its output only to about VDD - Vtn.
            assert!(failure.levels.zero_read > 1.39 && failure.levels.dout_end > 1.39, "{:?}", failure.levels);
            assert!(failure.levels.latch_bar[0] < 0.1, "{:?}", failure.levels);
            assert!((0.6..0.8).contains(&failure.levels.sense[1]), "{:?}", failure.levels);
        }
        assert_eq!(criteria(failures), ["reads_zero", "returns_to_zero", "latch_restored"]);
    }

    #[test]
    fn the_lowest_corner_must_stand_on_the_list_with_its_criteria() {
        let folder = tempfile::tempdir().unwrap();
        let check = run(&replay(folder.path(), ""), folder.path()).unwrap();
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k_sample.limits.toml")).unwrap();
        let key = format!("axle:corner:{LOWEST}");
        let listed = pending(&format!("{key}  not reading: fails latch_restored, reads_zero and returns_to_zero\n"));
        expected_failures(&listed, &spec.corners, &check.failing).unwrap();

        let narrower = pending(&format!("{key}  not reading: fails returns_to_zero only\n"));
        let message = expected_failures(&narrower, &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("ss_n40C_1v40 fails reads_zero, returns_to_zero, latch_restored, and axle:corner:ss_n40C_1v40 in signoff/pending names returns_to_zero"), "{message}");

        let message = expected_failures(&pending("axle:other  an unrelated row here\n"), &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("ss_n40C_1v40 does not read (reads_zero, returns_to_zero, latch_restored)"), "{message}");

        let both = pending(&format!("{key}  not reading: fails latch_restored, reads_zero and returns_to_zero\naxle:corner:tt_025C_1v80  fails reads_one at tt\n"));
        let message = expected_failures(&both, &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("tt_025C_1v80 reads, so the failure (reads_one)"), "{message}");
    }

    #[test]
    fn a_start_state_not_as_set_is_a_deck_error() {
        let folder = tempfile::tempdir().unwrap();
        let message = error(run(&replay(folder.path(), "s/^axle 0 state_q_r64 = .*/axle 0 state_q_r64 = 0.7187/"), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: the start state is not as set"), "{message}");
        assert!(message.contains("q_r64 (q_r64) is at 0.7187 V, set to 1.4 V"), "{message}");
    }

    #[test]
    fn an_exit_status_of_one_after_half_a_log_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let log = case("check_ss_n40C_1v40_A.log");
        let half = std::fs::metadata(&log).unwrap().len() / 2;
        let program = wrapper(folder.path(), &format!("head -c {half} '{}' > \"$3\"; exit 1", log.display()));
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: ngspice ended with exit status: 1"), "{message}");
    }

    #[test]
    fn a_missed_crossing_from_a_deck_that_did_not_run_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let body = "printf 'Error: measure  m_read0  when(WHEN) : out of interval\\nError: &m_read0: no such variable.\\naxle 0 read0 = \\n' > \"$3\"";
        let message = error(run(&wrapper(folder.path(), body), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: the log has no line 'axle end'"), "{message}");
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: zero_read0 is missing"), "{message}");
    }

    #[test]
    fn a_monitor_missing_from_a_complete_log_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let message = error(run(&replay(folder.path(), "/^axle 0 latch_bar2_1 = /d"), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: latch_bar2_1 is missing"), "{message}");
    }

    #[test]
    fn a_run_folder_cleared_under_the_deck_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let log = case("check_ss_n40C_1v40_A.log");
        let program = wrapper(folder.path(), &format!("cp '{}' \"$3\"; rm -f ./*", log.display()));
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: ngspice left no readable log"), "{message}");
    }

    #[test]
    fn a_cut_cache_entry_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let program = replay(folder.path(), "");
        run(&program, folder.path()).unwrap();
        let entries: Vec<PathBuf> = std::fs::read_dir(folder.path().join("cache")).unwrap().map(|item| item.unwrap().path()).collect();
        assert_eq!(entries.len(), 1, "{entries:?}");
        let results = entries[0].join("results.json");
        let text = std::fs::read(&results).unwrap();
        std::fs::write(&results, &text[..text.len() / 2]).unwrap();
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: garbled cache entry"), "{message}");
    }

    // CHECK AT A LONGER HIGH TIME

    fn failed(deck: &str, port: usize) -> Failure {
        Failure { deck: deck.to_string(), port, failed: vec![Criterion::ReadsZero, Criterion::ReturnsToZero], levels: Levels::default() }
    }

    fn timing() -> deck::Timing {
        deck::Timing::new(&Phases { high_ns: 14.0, low_ns: 16.0, tail_ns: 12.0, step_ps: None, margin: false }, 5e-12)
    }

    /// A check of one deck run again: both ports read, or both fail.
    fn again(corner: &str, deck: &str, reads: bool) -> (String, Check) {
        let mut check = Check::default();
        for port in 0..2 {
            let name = deck.replacen("check_", "recheck_", 1);
            if reads {
                let row = Passed { deck: name, port, timing: timing(), figures: ReadFigures::default() };
                check.passed.entry(corner.to_string()).or_default().push(row);
            } else {
                check.failing.entry(corner.to_string()).or_default().push(failed(&name, port));
            }
        }
        (deck.to_string(), check)
    }

    #[test]
    fn restored_only_with_the_longer_high_time() {
        let failures = [failed("check_ss_100C_1v60_A", 1)];
        let verdict = restoration("ss_100C_1v60", 14.0, &failures, &[again("ss_100C_1v60", "check_ss_100C_1v60_A", true)]).unwrap();
        assert_eq!(verdict, Restoration::OnlyWith { high_ns: 56.0 });
        assert_eq!(verdict.describe(), "restored only with 56 ns high");
    }

    #[test]
    fn never_restored_when_it_fails_at_both() {
        let failures = [failed("check_ss_n40C_1v40_A", 0), failed("check_ss_n40C_1v40_A", 1), failed("check_ss_n40C_1v40_B", 0)];
        let verdict = restoration(LOWEST, 14.0, &failures, &[again(LOWEST, "check_ss_n40C_1v40_A", false)]).unwrap();
        assert_eq!(
            verdict.describe(),
            "never restored: check_ss_n40C_1v40_A fails reads_zero, returns_to_zero again with 56 ns high (check_ss_n40C_1v40_B not run again once one deck failed)"
        );
        // Scenario A reads again and B does not, in either order of the failed decks.
        for order in [["check_ss_n40C_1v40_A", "check_ss_n40C_1v40_B"], ["check_ss_n40C_1v40_B", "check_ss_n40C_1v40_A"]] {
            let failures = [failed(order[0], 0), failed(order[1], 0)];
            let runs = [again(LOWEST, "check_ss_n40C_1v40_A", true), again(LOWEST, "check_ss_n40C_1v40_B", false)];
            let verdict = restoration(LOWEST, 14.0, &failures, &runs).unwrap();
            assert!(matches!(&verdict, Restoration::Never { deck, .. } if deck == "check_ss_n40C_1v40_B"), "{order:?}: {verdict:?}");
        }
        let runs = [again(LOWEST, "check_ss_n40C_1v40_A", true), again(LOWEST, "check_ss_n40C_1v40_B", true)];
        let failures = [failed("check_ss_n40C_1v40_A", 0), failed("check_ss_n40C_1v40_B", 1)];
        assert_eq!(restoration(LOWEST, 14.0, &failures, &runs).unwrap(), Restoration::OnlyWith { high_ns: 56.0 });
    }

    #[test]
    fn a_recheck_without_a_verdict_is_an_error() {
        let failures = [failed("check_ss_n40C_1v40_A", 0), failed("check_ss_n40C_1v40_B", 0)];
        // The second failed deck was never run again.
        let message = restoration(LOWEST, 14.0, &failures, &[again(LOWEST, "check_ss_n40C_1v40_A", true)]).unwrap_err().to_string();
        assert!(message.contains("check_ss_n40C_1v40_B failed and was not run again with 56 ns high"), "{message}");
        // A deck run again whose check holds nothing for the corner.
        let empty = ("check_ss_n40C_1v40_A".to_string(), Check::default());
        let message = restoration(LOWEST, 14.0, &failures[..1], &[empty]).unwrap_err().to_string();
        assert!(message.contains("gave 0 ports that read"), "{message}");
        // A corner that did not fail.
        let message = restoration(LOWEST, 14.0, &[], &[]).unwrap_err().to_string();
        assert!(message.contains("did not fail its check"), "{message}");
    }

    // GRID

    #[test]
    fn the_clock_transitions_run_to_the_flops_largest() {
        let kit = [0.00125, 0.005, 0.04];
        assert_eq!(extended(&kit, 1.5).unwrap(), vec![0.00125, 0.005, 0.04, 1.5]);
        assert_eq!(extended(&kit, 5.0).unwrap(), vec![0.00125, 0.005, 0.04, 0.447, 5.0]);
        // at the span and just past it
        assert_eq!(extended(&kit, 1.6).unwrap(), vec![0.00125, 0.005, 0.04, 1.6]);
        assert_eq!(extended(&kit, 1.61).unwrap(), vec![0.00125, 0.005, 0.04, 0.254, 1.61]);
        assert_eq!(extended(&kit, 0.04).unwrap(), kit.to_vec());
        assert!(extended(&kit, f64::NAN).is_err());
        assert!(extended(&[], 1.5).is_err());
    }

    #[test]
    fn the_grid_of_a_corner_holds_the_kits_points() {
        let kit = Kit::open("sky130").unwrap();
        let library = KitLiberty::read(&kit.macro_liberty()).unwrap();
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k.limits.toml")).unwrap();
        let grid = corner_grid(&kit, &library, spec.corner("ff_n40C_1v95").unwrap()).unwrap();
        assert_eq!(grid.slews, vec![0.00125, 0.005, 0.04, 1.5]);
        assert_eq!(grid.points.len(), 12);
        assert_eq!(grid.between.len(), 1);
        assert!((grid.between[0].slew - 0.77e-9).abs() < 1e-18);
        assert!((grid.between[0].load - (grid.loads[1] + grid.loads[2]) / 2.0 * 1e-12).abs() < 1e-21);
        // the unseen point is that point, so it runs once
        let (points, unseen) = deck_points(&grid, true).unwrap();
        assert_eq!((points.len(), unseen.unwrap().1), (grid.points.len() + 1, grid.points.len()));
        let (points, unseen) = deck_points(&grid, false).unwrap();
        assert_eq!((points.len(), unseen), (grid.points.len() + 1, None));
        let kit_points = super::grid(&library).unwrap().2;
        assert!(kit_points.iter().all(|point| grid.points.contains(point)));
        let hot = corner_grid(&kit, &library, spec.corner("ss_150C_1v60").unwrap()).unwrap();
        assert_eq!((hot.slews.len(), hot.between.len()), (5, 2));
        assert!(hot.flop_clock.unwrap().1.ends_with("sky130_fd_sc_hd__ss_100C_1v60.lib"));
        // the kit's own corner keeps the kit's grid
        let typical = corner_grid(&kit, &library, spec.corner("tt_025C_1v80").unwrap()).unwrap();
        assert_eq!((typical.points, typical.between.len(), typical.flop_clock), (kit_points, 0, None));
    }

    fn figures(cell_rise: f64, cell_fall: f64) -> [ReadFigures; 2] {
        let one = ReadFigures { cell_rise, rise_transition: cell_rise / 4.0, cell_fall, fall_transition: cell_fall / 4.0, ..Default::default() };
        [one, one]
    }

    fn flat(value: f64) -> crate::liberty::ReadArcs {
        let table = crate::liberty::Table { index_1: vec![0.04, 0.245], index_2: vec![0.001, 0.01], values: vec![vec![value; 2]; 2] };
        crate::liberty::ReadArcs { cell_rise: table.clone(), rise_transition: table.clone(), cell_fall: table.clone(), fall_transition: table }
    }

    #[test]
    fn between_points_just_past_the_limit_miss() {
        let between = [Point { slew: 0.1425e-9, load: 0.005e-12 }];
        let arcs = [flat(1.0), flat(1.0)];
        let rows = between_errors(&arcs, &between, &[figures(1.05e-9, 1.0e-9)], &[figures(1.0e-9, 1.0e-9)], 5.0, 2.0).unwrap();
        let rise = rows.iter().find(|row| row.port == 0 && row.arc == "cell_rise").unwrap();
        assert!(rise.passed(), "{rise:?}");
        let rows = between_errors(&arcs, &between, &[figures(1.06e-9, 1.0e-9)], &[figures(1.0e-9, 1.0e-9)], 5.0, 2.0).unwrap();
        let rise = rows.iter().find(|row| row.port == 0 && row.arc == "cell_rise").unwrap();
        assert!(!rise.passed() && (rise.simulated_ns - 1.06).abs() < 1e-12, "{rise:?}");
        // below 40 ps the 2 ps bound holds
        let small = [flat(0.02), flat(0.02)];
        let rows = between_errors(&small, &between, &[figures(0.0219e-9, 0.02e-9)], &[figures(0.0219e-9, 0.02e-9)], 5.0, 2.0).unwrap();
        assert!(rows.iter().filter(|row| row.arc == "cell_rise").all(Between::passed));
        let rows = between_errors(&small, &between, &[figures(0.0221e-9, 0.02e-9)], &[figures(0.0221e-9, 0.02e-9)], 5.0, 2.0).unwrap();
        assert!(rows.iter().filter(|row| row.arc == "cell_rise").all(|row| !row.passed()));
    }

    #[test]
    fn between_points_take_the_judged_scenario_in_either_order() {
        let between = [Point { slew: 0.1425e-9, load: 0.005e-12 }];
        let arcs = [flat(1.0), flat(1.0)];
        for (a, b) in [(figures(1.2e-9, 0.9e-9), figures(1.1e-9, 0.8e-9)), (figures(1.1e-9, 0.8e-9), figures(1.2e-9, 0.9e-9))] {
            let rows = between_errors(&arcs, &between, &[a], &[b], 5.0, 2.0).unwrap();
            let value = |arc: &str| rows.iter().find(|row| row.port == 1 && row.arc == arc).unwrap().simulated_ns;
            assert!((value("cell_rise") - 1.2).abs() < 1e-12 && (value("cell_fall") - 0.8).abs() < 1e-12);
        }
    }

    #[test]
    fn the_worst_miss_whatever_the_order() {
        let row = |arc: &'static str, table_ns: f64| Between { port: 0, arc, slew_ns: 0.77, load_pf: 0.0069, table_ns, simulated_ns: 1.0, limit_ns: 0.05 };
        let (small, large, within) = (row("cell_rise", 1.06), row("cell_fall", 1.2), row("rise_transition", 1.01));
        for rows in [vec![small.clone(), large.clone(), within.clone()], vec![within.clone(), large.clone(), small.clone()]] {
            assert_eq!(worst_miss(&rows).unwrap().arc, "cell_fall");
        }
        assert!(worst_miss(&[within]).is_none());
    }

    #[test]
    fn between_points_without_results_are_an_error() {
        let between = [Point { slew: 0.1425e-9, load: 0.005e-12 }];
        let arcs = [flat(1.0), flat(1.0)];
        assert!(between_errors(&arcs, &between, &[], &[figures(1.0e-9, 1.0e-9)], 5.0, 2.0).is_err());
        let outside = [Point { slew: 1.5e-9, load: 0.005e-12 }];
        assert!(between_errors(&arcs, &outside, &[figures(1.0e-9, 1.0e-9)], &[figures(1.0e-9, 1.0e-9)], 5.0, 2.0).is_err());
        let mut nan = figures(1.0e-9, 1.0e-9);
        nan[0].cell_rise = f64::NAN;
        assert!(between_errors(&arcs, &between, &[nan], &[figures(1.0e-9, 1.0e-9)], 5.0, 2.0).is_err());
    }

    #[test]
    fn the_recheck_phases_have_four_times_the_high_time() {
        let phases = deck::phases(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/read.toml"), LOWEST).unwrap();
        let long = longer(phases);
        assert_eq!((long.high_ns, long.low_ns, long.tail_ns), (4.0 * phases.high_ns, phases.low_ns, phases.tail_ns));
        let folder = tempfile::tempdir().unwrap();
        let (corner, _) = lowest_deck(folder.path());
        let kit = Kit::open("sky130").unwrap();
        let netlist = folder.path().join("replica_A.sp");
        let cards = crate::cards::stand_in(LOWEST, &netlist);
        let nodeset = folder.path().join("nodeset.sp");
        let deck = deck::read_deck(&kit, &corner, Scenario::A, &netlist, &cards, &[], &nodeset, &[Point { slew: 5e-12, load: 6.89e-15 }], &long, Purpose::Check).unwrap();
        let pulse = deck.job.deck.lines().find(|line| line.starts_with("Vclk0")).unwrap().to_string();
        assert!(pulse.contains(" 5.600000e-8 "), "{pulse}");
    }
}
