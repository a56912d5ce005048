use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use axle::deck::{self, Point, ReadFigures};
use axle::kit::{Kit, Spec, MACRO};
use axle::liberty::KitLiberty;
use axle::netlist::{Flat, Netlist, Units};
use axle::pool::Pool;
use axle::replica::{self, Replica, Scenario};
use axle::extract;
use axle::worst::{self, Sense};

#[derive(Parser)]
#[command(name = "axle", about = "Characterises the sky130 dual-port SRAM macro from a critical-path replica")]
struct Cli {
    /// Limits file of the specification, with the corners to characterise.
    #[arg(long, default_value = "signoff/sram1k_sample.limits.toml", global = true)]
    limits: PathBuf,
    /// Folder for extraction, netlists, decks and the simulation cache.
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// ngspice processes run at once.
    #[arg(long, default_value_t = axle::pool::DEFAULT_WORKERS, global = true)]
    workers: usize,
    #[command(subcommand)]
    command: Option<Command>,
}

#[derive(Subcommand)]
enum Command {
    /// Extract the macro and the bit cell tile with Magic and check them against the kit.
    Extract,
    /// Write the replica netlists of both scenarios and check their path nets.
    Replica,
    /// Characterise every corner of the limits file and write Liberty (the default).
    Characterise,
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command.as_ref().unwrap_or(&Command::Characterise) {
        Command::Extract => run_extract(&cli).map(|_| ()),
        Command::Replica => replicas(&cli).map(|_| ()),
        Command::Characterise => characterise(&cli),
    };
    if let Err(error) = result {
        eprintln!("axle: {error:#}");
        std::process::exit(1);
    }
}

fn open(cli: &Cli) -> Result<(Spec, Kit)> {
    let spec = Spec::read(&cli.limits)?;
    let kit = Kit::open(&spec.kit)?;
    Ok((spec, kit))
}

// EXTRACTION

fn run_extract(cli: &Cli) -> Result<extract::Summary> {
    let (_, kit) = open(cli)?;
    let summary = extract::run(&kit, &cli.build)?;
    eprintln!("extraction written to {}", summary.path.display());
    Ok(summary)
}

fn extracted(cli: &Cli, kit: &Kit) -> Result<replica::Source> {
    let folder = cli.build.join("extract");
    if !folder.join("summary.md").is_file() {
        run_extract(cli)?;
    }
    replica::Source::load(&kit.macro_spice(), &folder)
}

// REPLICA

struct Written {
    replica: Replica,
    file: PathBuf,
    nodesets: Vec<(String, bool)>,
}

fn replicas(cli: &Cli) -> Result<Vec<Written>> {
    let (_, kit) = open(cli)?;
    let source = extracted(cli, &kit)?;
    write_replicas(cli, &kit, &source)
}

fn write_replicas(cli: &Cli, kit: &Kit, source: &replica::Source) -> Result<Vec<Written>> {
    let reference = Netlist::read(&kit.macro_spice(), Units::Scaled)?.flatten(MACRO, &mut |_, _| axle::netlist::Keep::All)?;
    let folder = cli.build.join("replica");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut written = Vec::new();
    for scenario in [Scenario::A, Scenario::B] {
        let replica = replica::build(source, scenario)?;
        let file = std::path::absolute(folder.join(format!("replica_{scenario}.sp")))?;
        let (text, names) = replica.spice(&replica.deck_names());
        std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
        let mut map: Vec<String> = names.iter().map(|(flat, deck)| format!("{deck} {flat}")).collect();
        map.sort();
        let names_file = folder.join(format!("replica_{scenario}.names"));
        std::fs::write(&names_file, map.join("\n") + "\n").with_context(|| format!("cannot write {}", names_file.display()))?;
        let nodesets: Vec<(String, bool)> = replica
            .nodesets
            .iter()
            .filter_map(|nodeset| names.get(&nodeset.net).map(|deck| (deck.clone(), nodeset.high)))
            .collect();
        let nodeset_file = folder.join(format!("replica_{scenario}.nodesets"));
        let text: String = nodesets.iter().map(|(net, high)| format!("{net} {}\n", u8::from(*high))).collect();
        std::fs::write(&nodeset_file, text).with_context(|| format!("cannot write {}", nodeset_file.display()))?;
        check_path_nets(&reference, &replica, &file)?;
        eprintln!(
            "replica {scenario}: {} devices, {} capacitors, written to {}",
            replica.reduced.flat.devices.len(),
            replica.reduced.flat.capacitors.len(),
            file.display()
        );
        written.push(Written { replica, file, nodesets });
    }
    Ok(written)
}

fn check_path_nets(reference: &Flat, replica: &Replica, file: &Path) -> Result<()> {
    extract::check_terminals(reference, &replica.reduced.flat, &replica.path_nets(), &file.to_string_lossy())
}

// CHARACTERISATION

fn characterise(cli: &Cli) -> Result<()> {
    let (spec, kit) = open(cli)?;
    let source = extracted(cli, &kit)?;
    let written = write_replicas(cli, &kit, &source)?;
    let kit_library = KitLiberty::read(&kit.macro_liberty())?;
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
    let middle = points[points.len() / 2];
    let pool = Pool::new(&cli.build, cli.workers)?;
    let pending = axle::report::Pending::read(Path::new("signoff/pending"))?;

    // FUNCTIONAL CHECK
    // One read at the middle of the table for each corner and scenario, before the tables.
    let mut pilots = Vec::new();
    for corner in &spec.corners {
        let phases = deck::phases(Path::new("decks/read.toml"), &corner.name)?;
        for replica in &written {
            let mut pilot = read(&kit, corner, replica, &[middle], &phases)?;
            pilot.job.name = format!("check_{}_{}", corner.name, replica.replica.scenario);
            pilots.push((corner.clone(), pilot));
        }
    }
    let jobs: Vec<_> = pilots.iter().map(|(_, deck)| deck.job.clone()).collect();
    let mut failing: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut checked: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for ((corner, pilot), outcome) in pilots.iter().zip(pool.run_each(&jobs)?) {
        let verdict = outcome.and_then(|outcome| {
            let timing = &pilot.timings[0];
            for port in 0..2 {
                let figures = deck::figures(&outcome.values, &pilot.job.name, 0, port, timing, corner.vdd)?;
                checked.entry(corner.name.clone()).or_default().push(format!(
                    "| {} | {port} | {:.4} | {:.4} | {:.4} | {:.4} | {:.3} | {:.3} |",
                    pilot.job.name,
                    timing.fall * 1e9,
                    (timing.fall + figures.cell_rise) * 1e9,
                    timing.rise * 1e9,
                    (timing.rise + figures.cell_fall) * 1e9,
                    figures.quiet_before,
                    figures.quiet_after
                ));
            }
            Ok(())
        });
        if let Err(error) = verdict {
            let text = format!("{error:#}");
            if deck::simulator_failed(&text) {
                return Err(error.context(format!("the functional check of {} could not run", corner.name)));
            }
            let log = cli.build.join("run/failed").join(format!("{}.log", pilot.job.name));
            let seen = std::fs::read_to_string(&log).map(|text| printed(&text)).unwrap_or_default();
            let first = text.lines().next().unwrap_or_default().to_string();
            failing.entry(corner.name.clone()).or_default().push(format!(
                "{first}; printed: {}",
                if seen.is_empty() { "nothing".to_string() } else { seen }
            ));
        }
    }

    // TABLES AND PIN CAPACITANCE
    let working: Vec<&axle::kit::Corner> = spec.corners.iter().filter(|corner| !failing.contains_key(&corner.name)).collect();
    let mut decks = Vec::new();
    for corner in &working {
        let phases = deck::phases(Path::new("decks/read.toml"), &corner.name)?;
        for replica in &written {
            decks.push(((*corner).clone(), replica.replica.scenario, read(&kit, corner, replica, &points, &phases)?));
        }
    }
    let pin_netlist = axle::pins::netlist(&source)?;
    let pin_folder = cli.build.join("pins");
    std::fs::create_dir_all(&pin_folder).with_context(|| format!("cannot create {}", pin_folder.display()))?;
    let pin_file = std::path::absolute(pin_folder.join("pins.sp"))?;
    std::fs::write(&pin_file, pin_netlist.spice()).with_context(|| format!("cannot write {}", pin_file.display()))?;
    let pin_decks: Vec<axle::pins::PinDeck> = working
        .iter()
        .map(|corner| axle::pins::deck(&kit, corner, &pin_netlist.pins, &pin_netlist.pins, &pin_file))
        .collect::<Result<_>>()?;
    let mut jobs: Vec<_> = pin_decks.iter().map(|deck| deck.job.clone()).collect();
    jobs.extend(decks.iter().map(|(_, _, deck)| deck.job.clone()));
    let mut outcomes = pool.run(&jobs)?;
    let tables = outcomes.split_off(pin_decks.len());
    let mut capacitance: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut pin_results = Vec::new();
    for ((corner, deck), outcome) in working.iter().zip(&pin_decks).zip(&outcomes) {
        let bits = axle::pins::bit_capacitance(&deck.ramped, &outcome.values, &deck.job.name, corner.vdd)?;
        let pins = axle::pins::capacitance(&bits).with_context(|| format!("deck {}", deck.job.name))?;
        capacitance.insert(corner.name.clone(), pins.clone());
        pin_results.push(axle::pins::CornerPins { corner: corner.name.clone(), bits, pins, seconds: outcome.seconds });
    }
    let outcomes = tables;
    let all_decks: Vec<&str> = pilots.iter().map(|(_, deck)| deck.job.deck.as_str()).chain(jobs.iter().map(|job| job.deck.as_str())).collect();
    let run = run_id(&written, &all_decks)?;
    eprintln!("run {run}");

    std::fs::create_dir_all("reports")?;
    let path = Path::new("reports/pins.md");
    let text = format!(
        "# Input pin capacitance\n\nRun {run}. Charge drawn from each pin's source over a full swing, divided by the swing, with the clocks low; a bus takes its largest bit. Corners whose functional check failed have none.\n\n{}",
        axle::pins::report(&pin_results)
    );
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let mut results = Vec::new();
    for corner in &spec.corners {
        if let Some(reasons) = failing.get(&corner.name) {
            let path = Path::new("reports").join(format!("run_{}.md", corner.name));
            let text = format!(
                "# Read at {}\n\nRun {run}. The functional check (one read of '1' after a read of '0' at the middle of the table, both ports, scenarios A and B) failed, so no table was characterised at this corner:\n\n{}\n",
                corner.name,
                reasons.iter().map(|reason| format!("- {}", reason.replace('\n', " "))).collect::<Vec<_>>().join("\n")
            );
            std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            eprintln!("{}: functional check failed, see {}", corner.name, path.display());
            continue;
        }
        let mut per_scenario: BTreeMap<Scenario, Vec<[ReadFigures; 2]>> = BTreeMap::new();
        for ((deck_corner, scenario, deck), outcome) in decks.iter().zip(&outcomes) {
            if deck_corner.name != corner.name {
                continue;
            }
            let mut rows = Vec::new();
            for (index, timing) in deck.timings.iter().enumerate() {
                rows.push([
                    deck::figures(&outcome.values, &deck.job.name, index, 0, timing, corner.vdd)?,
                    deck::figures(&outcome.values, &deck.job.name, index, 1, timing, corner.vdd)?,
                ]);
            }
            per_scenario.insert(*scenario, rows);
        }
        let (Some(a), Some(b)) = (per_scenario.get(&Scenario::A), per_scenario.get(&Scenario::B)) else {
            bail!("corner {}: a scenario's deck is missing", corner.name);
        };
        let result = judge(corner, &slews, &loads, a, b)?;
        let path = Path::new("reports").join(format!("run_{}.md", corner.name));
        let check = checked.get(&corner.name).map(|rows| rows.join("\n")).unwrap_or_default();
        let text = format!(
            "{}\n## Functional check\n\nOne read of '1' after a read of '0' and a read of '1', at the middle of the table. Times in ns from the start of the transient; dout must rise after the falling clock edge, fall after the next rising edge, and stay below 10 % of VDD while the clock is high (highest level in V before the read and at the end).\n\n| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout before | dout at the end |\n|---|---|---|---|---|---|---|---|\n{check}\n",
            result.markdown(&run)
        );
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("{} written", path.display());
        results.push(result);
    }

    // GATES AND LIBRARIES
    let built = cli.build.join("lib");
    let left_out = cli.build.join("left_out");
    for folder in [&built, &left_out] {
        if folder.exists() {
            std::fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let mut misses: BTreeMap<String, String> = failing
        .iter()
        .map(|(name, reasons)| (name.clone(), format!("functional check failed: {}", reasons[0].replace('\n', " "))))
        .collect();
    for result in &results {
        if kit_corner(&kit_library, &result.corner) {
            // The comparison reads only the tables, so the pins are not needed for it.
            let tables = result.library(&run, BTreeMap::new());
            let report = axle::report::kit_median(&kit.macro_liberty(), &tables, spec.limits.reference_extracted_pct)?;
            let path = Path::new("reports").join(format!("kit_median_{}.md", result.corner.name));
            report.write(&path, &run)?;
            eprintln!("{}: kit median {:.1} % (bound {} %), {}", result.corner.name, report.pooled_median_pct(), spec.limits.reference_extracted_pct, path.display());
            if !report.passed() {
                misses.insert(
                    result.corner.name.clone(),
                    format!("kit median {:.0} % against the bound of {} %", report.pooled_median_pct(), spec.limits.reference_extracted_pct),
                );
            }
        }
    }
    for result in &results {
        let pins = capacitance
            .get(&result.corner.name)
            .cloned()
            .with_context(|| format!("no pin capacitance at {}", result.corner.name))?;
        let library = result.library(&run, pins);
        let folder = if misses.contains_key(&result.corner.name) { &left_out } else { &built };
        let file = axle::liberty::write_library(&kit, &library, folder)?;
        axle::liberty::sta_reads(&file)?;
        axle::liberty::yosys_reads(&file)?;
        eprintln!("{} written", file.display());
    }

    // PENDING LIST
    // Every corner left out stands on the list by name, and no corner that is written does.
    let mut problems = Vec::new();
    for corner in &spec.corners {
        let key = format!("axle:corner:{}", corner.name);
        match (misses.get(&corner.name), pending.has(&key)) {
            (Some(reason), false) => problems.push(format!("{key} is left out ({reason}) and must stand in signoff/pending")),
            (None, true) => problems.push(format!("{key} is written to {}, so its row in signoff/pending must go", built.display())),
            _ => {}
        }
    }
    if !problems.is_empty() {
        bail!("the pending list does not match the run:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// The figures a failed deck did print, in volts and ns after the clock edges, for its report.
fn printed(log: &str) -> String {
    let mut found = Vec::new();
    for line in log.lines() {
        let Some(rest) = line.strip_prefix("axle 0 ") else { continue };
        let Some((name, value)) = rest.split_once(" = ") else { continue };
        if let Ok(value) = value.trim().parse::<f64>() {
            if ["quiet_before", "quiet_after", "split"].iter().any(|wanted| name.starts_with(wanted)) {
                found.push(format!("{name} {value:.3} V"));
            }
        }
    }
    found.join(", ")
}

fn read(kit: &Kit, corner: &axle::kit::Corner, replica: &Written, points: &[Point], phases: &deck::Phases) -> Result<deck::ReadDeck> {
    deck::read_deck(kit, corner, replica.replica.scenario, &replica.file, &replica.nodesets, points, phases, deck::History::Cycle, deck::STEP)
}

/// The kit ships its Liberty at one corner only; the check compares against it there.
fn kit_corner(kit: &KitLiberty, corner: &axle::kit::Corner) -> bool {
    corner.process == "tt" && (kit.voltage - corner.vdd).abs() < 1e-9 && (kit.temperature - corner.temp).abs() < 1e-9
}


/// Identifies a run by what its numbers depend on: the replica netlists and the decks
/// without their file paths, and the simulator.
fn run_id(written: &[Written], decks: &[&str]) -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut hash = Sha256::new();
    for replica in written {
        hash.update(std::fs::read(&replica.file).with_context(|| format!("cannot read {}", replica.file.display()))?);
    }
    for deck in decks {
        for line in deck.lines().filter(|line| !line.starts_with(".include") && !line.starts_with(".lib")) {
            hash.update(line.as_bytes());
        }
    }
    let version = std::process::Command::new("ngspice").arg("-v").output().context("cannot run ngspice -v")?;
    hash.update(&version.stdout);
    Ok(hash.finalize().iter().take(6).map(|byte| format!("{byte:02x}")).collect())
}

// JUDGEMENT

/// Judged tables of one corner, with the scenario that set each entry.
struct CornerResult {
    corner: axle::kit::Corner,
    arcs: [axle::liberty::ReadArcs; 2],
    picks: Vec<(usize, usize, usize, &'static str, f64, f64, Scenario)>,
    stages: Vec<(usize, usize, [ReadFigures; 2])>,
}



fn judge(
    corner: &axle::kit::Corner,
    slews: &[f64],
    loads: &[f64],
    a: &[[ReadFigures; 2]],
    b: &[[ReadFigures; 2]],
) -> Result<CornerResult> {
    let table = || axle::liberty::Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: vec![vec![0.0; loads.len()]; slews.len()],
    };
    let mut arcs: [axle::liberty::ReadArcs; 2] = [0, 1].map(|_| axle::liberty::ReadArcs {
        cell_rise: table(),
        rise_transition: table(),
        cell_fall: table(),
        fall_transition: table(),
    });
    let mut picks = Vec::new();
    let mut stages = Vec::new();
    for (index, (row_a, row_b)) in a.iter().zip(b).enumerate() {
        let (i, j) = (index / loads.len(), index % loads.len());
        for port in 0..2 {
            let (fa, fb) = (&row_a[port], &row_b[port]);
            for (arc, va, vb) in [
                ("cell_rise", fa.cell_rise, fb.cell_rise),
                ("rise_transition", fa.rise_transition, fb.rise_transition),
                ("cell_fall", fa.cell_fall, fb.cell_fall),
                ("fall_transition", fa.fall_transition, fb.fall_transition),
            ] {
                let picked = worst::pick(arc, Sense::of_arc(arc)?, va, vb)?;
                let target = match arc {
                    "cell_rise" => &mut arcs[port].cell_rise,
                    "rise_transition" => &mut arcs[port].rise_transition,
                    "cell_fall" => &mut arcs[port].cell_fall,
                    _ => &mut arcs[port].fall_transition,
                };
                target.values[i][j] = picked.value * 1e9;
                picks.push((port, i, j, arc, va, vb, picked.scenario));
            }
        }
        stages.push((i, j, row_a.clone()));
    }
    Ok(CornerResult { corner: corner.clone(), arcs, picks, stages })
}

impl CornerResult {
    fn library(&self, run: &str, capacitance: BTreeMap<String, f64>) -> axle::liberty::CornerLibrary {
        let mut header = vec![
            format!("Generated by axle {} (`axle characterise`), run {run}; do not edit.", env!("CARGO_PKG_VERSION")),
            "Delays and transitions come from ngspice runs of the critical-path replica built from the kit's layout (Magic, C and coupling C, no R).".to_string(),
            "Each entry is the judged value of two scenarios: the later for the read arc, the earlier for the return to zero.".to_string(),
        ];
        if self.corner.extrapolated() {
            header.push(format!("{} lies outside the -40 to 125 C range of the kit's models: extrapolated.", self.corner.name));
        }
        axle::liberty::CornerLibrary { corner: self.corner.clone(), arcs: self.arcs.clone(), capacitance, header }
    }

    fn markdown(&self, run: &str) -> String {
        use std::fmt::Write as _;
        let mut text = format!("# Read arcs at {}

Run {run}. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

", self.corner.name);
        text.push_str("| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |\n|---|---|---|---|---|---|---|---|\n");
        for (port, i, j, arc, va, vb, scenario) in &self.picks {
            let judged = if *scenario == Scenario::A { va } else { vb };
            let _ = writeln!(text, "| {port} | {i} | {j} | {arc} | {:.4} | {:.4} | {:.4} | {scenario} |", va * 1e9, vb * 1e9, judged * 1e9);
        }
        text.push_str("\n## Stages of scenario A\n\nFrom the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.\n\n| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |\n|---|---|---|---|---|---|---|---|---|\n");
        for (i, j, row) in &self.stages {
            for (port, f) in row.iter().enumerate() {
                let _ = writeln!(text, "| {port} | ({i}, {j}) | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.3} |", f.clk_buf * 1e9, f.wl_en * 1e9, f.wordline * 1e9, f.rbl_bl * 1e9, f.s_en * 1e9, f.cell_rise * 1e9, f.split);
            }
        }
        text
    }
}
