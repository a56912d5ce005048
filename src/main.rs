use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use axle::deck::{self, Point, Purpose, ReadFigures};
use axle::flow::{self, Written};
use axle::kit::{Kit, Spec};
use axle::liberty::KitLiberty;
use axle::pool::Pool;
use axle::replica::Scenario;
use axle::extract;
use axle::worst::{self, Sense};

#[derive(Parser)]
#[command(name = "axle", about = "Characterises the sky130 dual-port SRAM macro from a critical-path replica")]
struct Cli {
    /// `signoff` configuration whose corners are characterised: those of the limits files it
    /// includes and those it adds. The default is the CI sample; `signoff/sram1k.toml` holds
    /// every corner of the release. A limits file may be given instead.
    #[arg(long, default_value = "signoff/sram1k_sample.toml", global = true)]
    config: PathBuf,
    /// Only this corner of the configuration (repeat for more); all of them when not given.
    #[arg(long = "corner", value_name = "NAME", global = true)]
    corners: Vec<String>,
    /// Folder for extraction, netlists, decks and the simulation cache.
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// ngspice processes run at once.
    #[arg(long, default_value_t = axle::pool::DEFAULT_WORKERS, global = true)]
    workers: usize,
    /// Samples of the read margin Monte Carlo at each corner whose phases ask for it.
    #[arg(long, default_value_t = axle::margin::CI_SAMPLES, global = true)]
    margin_samples: usize,
    /// Ports whose sense amplifier the margin Monte Carlo simulates.
    #[arg(long, value_delimiter = ',', default_value = "1", global = true)]
    margin_ports: Vec<usize>,
    /// Reads whose margin is searched: `zero` for the read of '0' after '1', `one` for the
    /// read of '1' after '0'.
    #[arg(long, value_delimiter = ',', default_value = "zero", global = true)]
    margin_reads: Vec<String>,
    /// Run the margin decks without mismatch (the corner's plain section), one sample.
    #[arg(long, global = true)]
    margin_nominal: bool,
    #[command(subcommand)]
    command: Option<Command>,
}

fn margin_reads(cli: &Cli) -> Result<Vec<axle::margin::Read>> {
    cli.margin_reads
        .iter()
        .map(|read| match read.as_str() {
            "zero" => Ok(axle::margin::Read::ZeroAfterOne),
            "one" => Ok(axle::margin::Read::OneAfterZero),
            other => bail!("--margin-reads takes zero and one, not {other}"),
        })
        .collect()
}

#[derive(Subcommand)]
enum Command {
    /// Extract the macro and the bit cell tile with Magic and check them against the kit.
    Extract,
    /// Write the replica netlists of both scenarios and check their path nets.
    Replica,
    /// Print each checked net's total capacitance in the flat extraction of the whole macro,
    /// the text of tests/cases/whole/totals.txt.
    Totals,
    /// Write the full column netlists of both scenarios and check their path nets.
    Column,
    /// Set the tables against the full column at the unseen point of every corner that gets a
    /// library (or of SIGNOFF_CORNER, as `signoff`'s bench), print each corner's figures and
    /// write the reports.
    Unseen,
    /// Run the functional check at every corner of the configuration and report it.
    Check,
    /// Characterise every corner of the configuration and write Liberty (the default).
    Characterise,
    /// Run the read margin Monte Carlo at every corner of the configuration and report it.
    Margin,
    /// The whole extracted macro at transistor level, the reference that shares nothing with
    /// the assembly.
    Whole {
        #[command(subcommand)]
        step: WholeStep,
    },
    /// Compare every read and pin deck that another build folder's cache and this one's both
    /// hold, value by value, and write the report. Every corner of the configuration must have
    /// a deck in both.
    Compare {
        /// Build folder of the decks to compare against.
        old: PathBuf,
        /// Report to write.
        #[arg(long, default_value = "reports/decks_compared.md")]
        report: PathBuf,
        /// Sentence naming the runs that filled the two caches, for the report.
        #[arg(long, default_value = "")]
        runs: String,
    },
}

#[derive(Subcommand)]
enum WholeStep {
    /// Flatten the macro's layout and extract it with Magic into build/whole.
    Extract,
    /// Simulate the input pin capacitance of eight pins on the whole macro.
    Pins {
        /// Folder of the netlist of the flattened macro (whole_flat.spice) and Magic's log;
        /// build/whole when not given.
        #[arg(long)]
        from: Option<PathBuf>,
    },
    /// Simulate a read of the whole macro; with both scenarios, write the report and the figures.
    Read {
        #[arg(long, value_delimiter = ',', default_value = "A,B")]
        scenario: Vec<String>,
        /// Folder of the netlist of the flattened macro (whole_flat.spice) and Magic's log;
        /// build/whole when not given.
        #[arg(long)]
        from: Option<PathBuf>,
    },
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command.as_ref().unwrap_or(&Command::Characterise) {
        Command::Extract => run_extract(&cli).map(|_| ()),
        Command::Replica => replicas(&cli).map(|_| ()),
        Command::Totals => totals(&cli),
        Command::Column => open(&cli).and_then(|(_, kit)| flow::write_columns(&kit, &cli.build, &column_source(&kit, &cli.build)?)).map(|_| ()),
        Command::Unseen => unseen(&cli),
        Command::Check => check(&cli),
        Command::Characterise => characterise(&cli),
        Command::Compare { old, report, runs } => compare(&cli, old, report, runs),
        Command::Margin => margin(&cli),
        Command::Whole { step } => whole(&cli, step),
    };
    if let Err(error) = result {
        eprintln!("axle: {error:#}");
        std::process::exit(1);
    }
}

fn open(cli: &Cli) -> Result<(Spec, Kit)> {
    let spec = Spec::configuration(&cli.config)?.select(&cli.corners)?;
    let kit = Kit::open(&spec.kit)?;
    kit.check_processes(&spec.corners, &cli.config)?;
    Ok((spec, kit))
}

// EXTRACTION

fn run_extract(cli: &Cli) -> Result<extract::Summary> {
    let (_, kit) = open(cli)?;
    let summary = extract::run(&kit, &cli.build)?;
    eprintln!("extraction written to {}", summary.path.display());
    Ok(summary)
}

fn totals(cli: &Cli) -> Result<()> {
    let (_, kit) = open(cli)?;
    let source = flow::extracted(&kit, &cli.build)?;
    print!("{}", flow::flat_totals_text(&source)?);
    Ok(())
}

fn replicas(cli: &Cli) -> Result<Vec<Written>> {
    let (_, kit) = open(cli)?;
    let source = flow::extracted(&kit, &cli.build)?;
    flow::check_capacitance(&source, Path::new(flow::FLAT_TOTALS), Path::new("reports/capacitance.md"))?;
    flow::write_replicas(&kit, &cli.build, &source)
}

/// The extracted blocks under the hierarchy of the kit's netlist, or of the netlist that
/// `signoff` names in SIGNOFF_NETLIST when it runs a bench.
fn column_source(kit: &Kit, build: &Path) -> Result<axle::replica::Source> {
    match std::env::var("SIGNOFF_NETLIST") {
        Ok(netlist) => {
            flow::extracted(kit, build)?;
            axle::replica::Source::load(Path::new(&netlist), &build.join("extract")).with_context(|| format!("the macro of SIGNOFF_NETLIST ({netlist})"))
        }
        Err(_) => flow::extracted(kit, build),
    }
}

// UNSEEN POINT

/// The header that `signoff` gives a bench must be the corner's: its temperature and supply.
fn check_header(header: &Path, corner: &axle::kit::Corner) -> Result<()> {
    let text = std::fs::read_to_string(header).with_context(|| format!("cannot read {}", header.display()))?;
    let value = |prefix: &str| -> Result<f64> {
        let line = text
            .lines()
            .find_map(|line| line.trim().strip_prefix(prefix))
            .with_context(|| format!("{} has no line {prefix}", header.display()))?;
        line.trim().parse::<f64>().with_context(|| format!("{}: {prefix}{line} is not a number", header.display()))
    };
    let (temp, vdd) = (value(".temp ")?, value(".param vdd=")?);
    if (temp - corner.temp).abs() > 1e-9 || (vdd - corner.vdd).abs() > 1e-9 {
        bail!("{} is at {temp} C and {vdd} V, but corner {} is at {} C and {} V", header.display(), corner.name, corner.temp, corner.vdd);
    }
    Ok(())
}

fn unseen(cli: &Cli) -> Result<()> {
    let (spec, kit) = open(cli)?;
    let corners: Vec<axle::kit::Corner> = match std::env::var("SIGNOFF_CORNER") {
        Ok(name) => {
            let corner = spec.corners.iter().find(|corner| corner.name == name).with_context(|| format!("SIGNOFF_CORNER {name} is not a corner of {}", cli.config.display()))?;
            if let Ok(header) = std::env::var("SIGNOFF_HEADER") {
                check_header(Path::new(&header), corner)?;
            }
            vec![corner.clone()]
        }
        Err(_) => {
            let pending = axle::report::Pending::read(Path::new("signoff/pending"))?;
            spec.corners.iter().filter(|corner| flow::gated(&pending, &corner.name)).cloned().collect()
        }
    };
    let source = flow::extracted(&kit, &cli.build)?;
    let written = flow::write_replicas(&kit, &cli.build, &source)?;
    let (_, pin_file) = flow::pin_netlist(&source, &cli.build)?;
    let columns = flow::write_columns(&kit, &cli.build, &column_source(&kit, &cli.build)?)?;
    let mut others = vec![pin_file];
    others.extend(columns.iter().map(|column| column.file.clone()));
    let kit_library = KitLiberty::read(&kit.macro_liberty())?;
    let (_, _, kit_points) = flow::grid(&kit_library)?;
    let middle = kit_points[kit_points.len() / 2];
    let mut pool = Pool::new(&cli.build, cli.workers)?;
    if let Ok(folder) = std::env::var("SIGNOFF_DIR") {
        pool = pool.with_run_root(&Path::new(&folder).join("run"));
    }
    let phases_file = Path::new("decks/read.toml");
    let cards = flow::bind_cards(&kit, &corners, &written, &others, &cli.build, &pool)?;
    let (nodesets, starts) = flow::nodesets(&kit, &corners, &written, &cards, middle, phases_file, &cli.build, &pool)?;
    let (column_nodesets, column_starts) = flow::nodesets(&kit, &corners, &columns, &cards, middle, phases_file, &cli.build, &pool)?;

    // The main job's own table decks and full column decks, found in the cache after it ran.
    let mut decks = Vec::new();
    let mut plans = Vec::new();
    for corner in &corners {
        let grid = flow::corner_grid(&kit, &kit_library, corner)?;
        let phases = deck::phases(phases_file, &corner.name)?;
        let (points, unseen) = flow::deck_points(&grid, true)?;
        let (unseen, at) = unseen.context("a gated corner has an unseen point")?;
        for netlist in &written {
            decks.push((corner.clone(), flow::read(&kit, corner, netlist, &cards, &nodesets, &points, &phases, Purpose::Table)?));
        }
        for netlist in &columns {
            decks.push((corner.clone(), flow::read(&kit, corner, netlist, &cards, &column_nodesets, &[unseen], &phases, Purpose::Table)?));
        }
        plans.push((corner.clone(), grid, unseen, at));
    }
    let jobs: Vec<_> = decks.iter().map(|(_, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs)?;
    let netlists: Vec<Written> = written.iter().chain(&columns).cloned().collect();
    let all: Vec<&str> = starts.iter().chain(&column_starts).chain(&jobs).map(|job| job.deck.as_str()).collect();
    let run = run_id(&netlists, &cards, &all)?;

    let mut figures: BTreeMap<String, Vec<[ReadFigures; 2]>> = BTreeMap::new();
    for ((corner, deck), outcome) in decks.iter().zip(&outcomes) {
        figures.insert(deck.job.name.clone(), deck::deck_figures(deck, &outcome.values, corner.vdd)?);
    }
    for (corner, grid, unseen, at) in &plans {
        let table = |level: &str, scenario: Scenario| -> Result<&Vec<[ReadFigures; 2]>> {
            let name = if level == "replica" { format!("table_{}_{scenario}", corner.name) } else { format!("{level}_table_{}_{scenario}", corner.name) };
            figures.get(&name).with_context(|| format!("no deck {name}"))
        };
        let (a, b) = (table("replica", Scenario::A)?, table("replica", Scenario::B)?);
        let (column_a, column_b) = (table("column", Scenario::A)?, table("column", Scenario::B)?);
        let count = grid.points.len();
        let result = judge(corner, &grid.slews, &grid.loads, &a[..count], &b[..count])?;
        let rows = axle::unseen::compare(&result.arcs, *unseen, [&a[*at], &b[*at]], [&column_a[0], &column_b[0]], spec.limits.arc_error_pct, spec.limits.arc_error_ps)?;
        let worst = |against: &dyn Fn(&str) -> bool| rows.iter().filter(|row| against(&row.against)).map(axle::unseen::Row::ratio).fold(0.0, f64::max);
        let path = std::env::var("SIGNOFF_DIR").map(PathBuf::from).unwrap_or_else(|_| PathBuf::from("reports")).join(format!("unseen_{}.md", corner.name));
        std::fs::write(&path, axle::unseen::report(&corner.name, &run, *unseen, &rows, spec.limits.arc_error_pct, spec.limits.arc_error_ps)).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("{}: {} written", corner.name, path.display());
        println!("worst_error_ratio = {:.4}", worst(&|_| true));
        println!("table_error_ratio = {:.4}", worst(&|against| against == "table"));
        println!("replica_error_ratio = {:.4}", worst(&|against| against != "table"));
    }
    Ok(())
}

// FUNCTIONAL CHECK

/// What the check and the margin study start from: the replicas bound to checked cards and
/// the start levels at every corner of the configuration.
struct Prepared {
    spec: Spec,
    kit: Kit,
    written: Vec<Written>,
    middle: Point,
    pool: Pool,
    cards: axle::cards::Cards,
    nodesets: flow::Nodesets,
    starts: Vec<axle::pool::Job>,
}

fn prepare(cli: &Cli) -> Result<Prepared> {
    let (spec, kit) = open(cli)?;
    let written = flow::replicas(&kit, &cli.build)?;
    let (_, _, points) = flow::grid(&KitLiberty::read(&kit.macro_liberty())?)?;
    let middle = points[points.len() / 2];
    let pool = Pool::new(&cli.build, cli.workers)?;
    let cards = flow::bind_cards(&kit, &spec.corners, &written, &[], &cli.build, &pool)?;
    let (nodesets, starts) = flow::nodesets(&kit, &spec.corners, &written, &cards, middle, Path::new("decks/read.toml"), &cli.build, &pool)?;
    Ok(Prepared { spec, kit, written, middle, pool, cards, nodesets, starts })
}

fn check(cli: &Cli) -> Result<()> {
    let Prepared { spec, kit, written, middle, pool, cards, nodesets, starts } = prepare(cli)?;
    let phases = Path::new("decks/read.toml");
    let decks = flow::check_decks(&kit, &spec.corners, &written, &cards, &nodesets, middle, phases)?;
    let check = flow::functional_check(&pool, &decks)?;
    let again = flow::first_rechecks(&kit, &spec.corners, &written, &cards, &nodesets, middle, phases, &check.failing)?;
    let jobs: Vec<_> = again.iter().map(|(_, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs).context("the check at the longer high time could not run")?;
    let restorations = flow::finish_rechecks(&pool, &kit, &written, &cards, &nodesets, middle, phases, &check.failing, &again, &outcomes)?;
    let all: Vec<&str> = starts.iter().map(|job| job.deck.as_str()).chain(decks.iter().chain(&again).map(|(_, deck)| deck.job.deck.as_str())).collect();
    let run = run_id(&written, &cards, &all)?;
    let stem = cli.config.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let stem = stem.strip_suffix(".limits").unwrap_or(&stem).to_string();
    let stem = if cli.corners.is_empty() { stem } else { format!("{stem}_{}", cli.corners.join("_")) };
    let path = Path::new("reports").join(format!("check_{stem}.md"));
    std::fs::create_dir_all("reports")?;
    let mut text = flow::check_report(&run, &spec.corners, &check, &restorations);
    for (corner, failures) in &check.failing {
        text.push_str(&format!("\n## {corner}\n\n"));
        for failure in failures {
            text.push_str(&format!("- {} port {}: {}\n", failure.deck, failure.port, failure.levels.describe()));
        }
    }
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    for corner in &spec.corners {
        match (check.failing.get(&corner.name), restorations.get(&corner.name)) {
            (Some(failures), Some(restoration)) => {
                eprintln!("{}: does not read ({}); {}", corner.name, flow::criteria(failures).join(", "), restoration.describe())
            }
            (Some(failures), None) => eprintln!("{}: does not read ({})", corner.name, flow::criteria(failures).join(", ")),
            (None, _) => eprintln!("{}: reads", corner.name),
        }
    }
    eprintln!("{} written", path.display());
    Ok(())
}

// COMPARISON OF TWO FORMS OF THE DECKS

fn compare(cli: &Cli, old_build: &Path, report: &Path, runs: &str) -> Result<()> {
    use axle::compare;
    let (spec, _) = open(cli)?;
    let old = compare::entries(&old_build.join("cache"))?;
    let new = compare::entries(&cli.build.join("cache"))?;
    let kinds = ["table_", "check_", "recheck_", "pins_"];
    let decks: Vec<String> = old.keys().filter(|name| new.contains_key(*name) && kinds.iter().any(|kind| name.starts_with(kind))).cloned().collect();
    for corner in &spec.corners {
        if !decks.iter().any(|deck| deck.ends_with(&corner.name) || deck.contains(&format!("_{}_", corner.name))) {
            bail!("no read or pin deck of {} is in both caches", corner.name);
        }
    }
    let changes = compare::compare(&old, &new, &decks)?;
    let moved: Vec<&str> = changes.iter().filter(|change| !change.within()).map(|change| change.deck.as_str()).collect();
    let text = format!(
        "# Decks compared\n\nGenerated by `axle compare {}` (build {}). {runs}\n\nEvery value that both forms of a deck print, by kind: the largest change of each kind, with crossing times bound to {} ps, levels to {} mV and pin charges to {} ppm of their value.\n\n{}",
        old_build.display(),
        cli.build.display(),
        compare::TIME_BOUND * 1e12,
        compare::LEVEL_BOUND * 1e3,
        compare::CHARGE_BOUND * 1e6,
        compare::markdown(&changes, old_build, &cli.build)
    );
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    std::fs::write(report, text).with_context(|| format!("cannot write {}", report.display()))?;
    eprintln!("{} decks compared, {} written", changes.len(), report.display());
    if !moved.is_empty() {
        bail!("values moved past their bound in {}", moved.join(", "));
    }
    Ok(())
}

// READ MARGIN

fn margin(cli: &Cli) -> Result<()> {
    let reads = margin_reads(cli)?;
    let Prepared { spec, kit, written, middle, pool, cards, nodesets, starts } = prepare(cli)?;
    let phases = Path::new("decks/read.toml");
    std::fs::create_dir_all("reports")?;
    for corner in &spec.corners {
        let samples = if cli.margin_nominal { 1 } else { cli.margin_samples };
        let study = flow::margin_study(&kit, corner, &written, &cards, &nodesets, middle, phases, &cli.build, &pool, samples, &cli.margin_ports, &reads, cli.margin_nominal)?;
        let decks: Vec<&str> = starts.iter().chain(&study.jobs).map(|job| job.deck.as_str()).collect();
        let run = run_id(&written, &cards, &decks)?;
        let stem = if cli.margin_nominal { format!("margin_{}_nominal_{}ns", corner.name, study.high_ns) } else { format!("margin_{}", corner.name) };
        let path = Path::new("reports").join(format!("{stem}.md"));
        std::fs::write(&path, axle::margin::report(&study, &run)).with_context(|| format!("cannot write {}", path.display()))?;
        for ((port, read), verdict) in &study.verdicts {
            let problems = if verdict.passed() { String::new() } else { format!(": {}", verdict.problems.join("; ")) };
            eprintln!("{}: port {port}, read of {}: {}{problems}", corner.name, read.describe(), verdict.summary());
        }
        eprintln!("{} written", path.display());
    }
    Ok(())
}

// WHOLE MACRO

/// The command line as typed, with the program named `axle`.
fn command_line() -> String {
    std::iter::once("axle".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ")
}

fn whole(cli: &Cli, step: &WholeStep) -> Result<()> {
    use axle::whole;
    let (spec, kit) = open(cli)?;
    match step {
        WholeStep::Extract => {
            let netlist = whole::extract(&kit, &cli.build)?;
            eprintln!("{} written", netlist.display());
            Ok(())
        }
        WholeStep::Read { scenario, from } => {
            let scenarios: Vec<Scenario> = scenario
                .iter()
                .map(|name| match name.as_str() {
                    "A" => Ok(Scenario::A),
                    "B" => Ok(Scenario::B),
                    other => bail!("--scenario takes A and B, not {other}"),
                })
                .collect::<Result<_>>()?;
            let dir = from.clone().unwrap_or_else(|| whole::folder(&cli.build));
            for corner in &spec.corners {
                let phases = deck::phases(Path::new("decks/read.toml"), &corner.name)?;
                let prepared = whole::prepare(&kit, corner, &dir, &cli.build, cli.workers)?;
                let study = whole::read(&kit, corner, &phases, &scenarios, &prepared)?;
                for run in &study.runs {
                    for (p, bits) in run.bits.iter().enumerate() {
                        for (bit, f) in bits.iter().enumerate() {
                            println!("{} port {p} bit {bit}: read {:.4} ns, return {:.4} ns, rise {:.4} ns, fall {:.4} ns", run.scenario, f.read * 1e9, f.ret * 1e9, f.rise * 1e9, f.fall * 1e9);
                        }
                    }
                    let c = &run.costs;
                    eprintln!("{}: set-up {:.0} s, operating point {:.0} s, transient {:.0} s, {} time points", run.scenario, c.setup, c.operating_point, c.transient, c.points);
                }
                if scenarios.contains(&Scenario::A) && scenarios.contains(&Scenario::B) {
                    let command = command_line();
                    let report = Path::new("reports").join(format!("whole_{}.md", corner.name));
                    std::fs::write(&report, whole::report(&study, &command)?).with_context(|| format!("cannot write {}", report.display()))?;
                    let figures = Path::new("tests/cases/whole").join(format!("read_{}.txt", corner.name));
                    std::fs::create_dir_all("tests/cases/whole")?;
                    let header = format!(
                        "Made by `{command}` from {} (Magic {}, flattened layout, {} transistors, {} capacitors), run {}",
                        study.netlist.display(),
                        study.magic,
                        study.devices,
                        study.capacitors,
                        study.run
                    );
                    std::fs::write(&figures, whole::figures_text(&header, &whole::table(&study.runs)))?;
                    eprintln!("{} and {} written", report.display(), figures.display());
                }
            }
            Ok(())
        }
        WholeStep::Pins { from } => {
            let dir = from.clone().unwrap_or_else(|| whole::folder(&cli.build));
            for corner in &spec.corners {
                let prepared = whole::prepare(&kit, corner, &dir, &cli.build, cli.workers)?;
                let pins = whole::pins(&kit, corner, &prepared)?;
                for (pin, farads) in &pins.capacitance {
                    println!("{pin} = {:.3} fF", farads * 1e15);
                }
                let costs = &pins.costs;
                eprintln!("run {}: set-up {:.0} s, operating point {:.0} s, transient {:.0} s, {} time points", pins.run, costs.setup, costs.operating_point, costs.transient, costs.points);
                let header = format!(
                    "Input pin capacitance of the whole macro at {} (fF): the charge drawn from each pin's\n\
                     source over a 100 ps full-swing edge with both clocks low, divided by the swing. Made by\n\
                     `{}` from {} (Magic {}, flattened layout), run {}.",
                    corner.name,
                    command_line(),
                    prepared.dir.join(whole::NETLIST).display(),
                    whole::magic_version(&prepared.dir)?,
                    pins.run
                );
                let file = axle::reference::pins_file(&corner.name);
                std::fs::create_dir_all("tests/cases/whole")?;
                std::fs::write(&file, axle::reference::pins_text(&header, &pins.capacitance)).with_context(|| format!("cannot write {file}"))?;
                eprintln!("{file} written");
            }
            Ok(())
        }
    }
}

// CHARACTERISATION

fn characterise(cli: &Cli) -> Result<()> {
    let (spec, kit) = open(cli)?;
    let source = flow::extracted(&kit, &cli.build)?;
    flow::check_capacitance(&source, Path::new(flow::FLAT_TOTALS), Path::new("reports/capacitance.md"))?;
    let written = flow::write_replicas(&kit, &cli.build, &source)?;
    let kit_library = KitLiberty::read(&kit.macro_liberty())?;
    let (_, _, kit_points) = flow::grid(&kit_library)?;
    let middle = kit_points[kit_points.len() / 2];
    let pool = Pool::new(&cli.build, cli.workers)?;
    let pending = axle::report::Pending::read(Path::new("signoff/pending"))?;
    let (pin_netlist, pin_file) = flow::pin_netlist(&source, &cli.build)?;
    let columns = flow::write_columns(&kit, &cli.build, &source)?;
    let mut others = vec![pin_file.clone()];
    others.extend(columns.iter().map(|column| column.file.clone()));
    let cards = flow::bind_cards(&kit, &spec.corners, &written, &others, &cli.build, &pool)?;
    let phases_file = Path::new("decks/read.toml");
    let (nodesets, starts) = flow::nodesets(&kit, &spec.corners, &written, &cards, middle, phases_file, &cli.build, &pool)?;

    // FUNCTIONAL CHECK
    // One read at the middle of the table for each corner and scenario, before the tables.
    let pilots = flow::check_decks(&kit, &spec.corners, &written, &cards, &nodesets, middle, phases_file)?;
    let flow::Check { failing, passed } = flow::functional_check(&pool, &pilots)?;
    let mut checked: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for (corner, rows) in &passed {
        for row in rows {
            let (timing, figures, levels) = (&row.timing, &row.figures, &row.figures.levels);
            checked.entry(corner.clone()).or_default().push(format!(
                "| {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.3} | {:.3} | {:.3} | {:.3} |",
                row.deck,
                row.port,
                timing.fall * 1e9,
                (timing.fall + figures.cell_rise) * 1e9,
                timing.rise * 1e9,
                (timing.rise + figures.cell_fall) * 1e9,
                levels.zero_read,
                levels.dout_high,
                levels.dout_end,
                levels.latch.iter().chain(&levels.latch_bar).copied().fold(f64::INFINITY, f64::min),
            ));
        }
    }
    for (corner, failures) in &failing {
        eprintln!("{corner}: the macro does not read ({})", flow::criteria(failures).join(", "));
    }
    if let Err(error) = flow::expected_failures(&pending, &spec.corners, &failing) {
        let check_run = run_id(&written, &cards, &starts.iter().map(|job| job.deck.as_str()).chain(pilots.iter().map(|(_, deck)| deck.job.deck.as_str())).collect::<Vec<_>>())?;
        flow::write_failures(&spec.corners, &failing, &BTreeMap::new(), &check_run)?;
        return Err(error);
    }
    // The first failed deck of each failing corner again at the longer high time, run with
    // the tables below.
    let again = flow::first_rechecks(&kit, &spec.corners, &written, &cards, &nodesets, middle, phases_file, &failing)?;

    // READ MARGIN
    // The Monte Carlo of the read mechanism at every corner that reads and whose phases ask
    // for it; a corner that misses the rule, or where it does not run, gets no library.
    let reads = margin_reads(cli)?;
    let mut margin_reports = Vec::new();
    let mut margin_misses: BTreeMap<String, String> = BTreeMap::new();
    let mut pulse_widths: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    let mut margin_jobs = Vec::new();
    for corner in spec.corners.iter().filter(|corner| !failing.contains_key(&corner.name)) {
        let phases = deck::phases(phases_file, &corner.name)?;
        if !phases.margin {
            margin_misses.insert(corner.name.clone(), "read margin not run (decks/read.toml)".to_string());
            continue;
        }
        let study = flow::margin_study(&kit, corner, &written, &cards, &nodesets, middle, phases_file, &cli.build, &pool, cli.margin_samples, &cli.margin_ports, &reads, false)?;
        margin_jobs.extend(study.jobs.iter().map(|job| job.deck.clone()));
        let path = Path::new("reports").join(format!("margin_{}.md", corner.name));
        for ((port, read), verdict) in &study.verdicts {
            eprintln!("{}: read margin, port {port}, read of {}: mean {:.1} mV, {:.1} bounds of sigma, least {:.0} mV", corner.name, read.describe(), verdict.mean_mv, verdict.bounds(), verdict.least_mv);
        }
        let second = study.second_misses();
        // The row speaks for the release's paths too, which CI does not run, so a listed row
        // under paths that agree here is reported and kept.
        match (second.is_empty(), pending.has("axle:margin:second_calculation")) {
            (false, false) => bail!("{}: the margin's sigma misses the second calculation ({}), and signoff/pending does not list axle:margin:second_calculation", corner.name, second.join(", ")),
            (false, true) => eprintln!("{}: the margin's sigma misses the second calculation, as signoff/pending lists: {}", corner.name, second.join(", ")),
            (true, true) => eprintln!("{}: the margin's sigma agrees with the second calculation on the paths run here; axle:margin:second_calculation stays for the others", corner.name),
            (true, false) => {}
        }
        if study.passed() {
            pulse_widths.insert(corner.name.clone(), (phases.high_ns, phases.low_ns));
        } else {
            let problems: Vec<String> = study
                .verdicts
                .iter()
                .filter(|(_, verdict)| !verdict.passed())
                .map(|((port, read), verdict)| format!("port {port}, read of {}: {} ({})", read.describe(), verdict.summary(), verdict.problems.join("; ")))
                .collect();
            margin_misses.insert(corner.name.clone(), format!("reads only nominally: {} ({})", problems.join(", "), path.display()));
        }
        margin_reports.push((path, study));
    }

    // TABLES AND PIN CAPACITANCE
    // A corner whose margin misses the rule reads only nominally and runs no tables.
    let nominal_only = |name: &str| margin_misses.get(name).is_some_and(|reason| reason.starts_with("reads only nominally"));
    let working: Vec<&axle::kit::Corner> =
        spec.corners.iter().filter(|corner| !failing.contains_key(&corner.name) && !nominal_only(&corner.name)).collect();
    // The table points of a corner and the points between its added clock transitions; where
    // a library is to be written, the unseen point too, and the full column there.
    let gated: Vec<axle::kit::Corner> = working.iter().filter(|corner| flow::gated(&pending, &corner.name)).map(|corner| (*corner).clone()).collect();
    let (column_nodesets, column_starts) = flow::nodesets(&kit, &gated, &columns, &cards, middle, phases_file, &cli.build, &pool)?;
    let mut grids = BTreeMap::new();
    let mut decks = Vec::new();
    let mut column_decks = Vec::new();
    for corner in &working {
        let grid = flow::corner_grid(&kit, &kit_library, corner)?;
        let phases = deck::phases(phases_file, &corner.name)?;
        let (points, unseen) = flow::deck_points(&grid, flow::gated(&pending, &corner.name))?;
        for replica in &written {
            decks.push(((*corner).clone(), replica.replica.scenario, flow::read(&kit, corner, replica, &cards, &nodesets, &points, &phases, Purpose::Table)?));
        }
        if let Some((unseen, _)) = unseen {
            for column in &columns {
                column_decks.push(((*corner).clone(), column.replica.scenario, flow::read(&kit, corner, column, &cards, &column_nodesets, &[unseen], &phases, Purpose::Table)?));
            }
        }
        grids.insert(corner.name.clone(), (grid, unseen));
    }
    // A corner that the pending list leaves out gets no pins and no library file, only its
    // reports.
    let pinned: Vec<&axle::kit::Corner> = working.iter().copied().filter(|corner| flow::gated(&pending, &corner.name)).collect();
    let pin_decks: Vec<axle::pins::PinDeck> = pinned
        .iter()
        .map(|corner| axle::pins::deck(&kit, corner, &pin_netlist.pins, &pin_netlist.pins, &pin_file, axle::cards::at(&cards, corner)?))
        .collect::<Result<_>>()?;
    // The longest decks first, so that the workers end together: the tables, then the pins,
    // then the checks at the longer high time (in CI's clean-clone run the pins first left one
    // worker idle for 6 minutes at the end).
    let mut jobs: Vec<_> = column_decks.iter().map(|(_, _, deck)| deck.job.clone()).collect();
    jobs.extend(decks.iter().map(|(_, _, deck)| deck.job.clone()));
    jobs.extend(pin_decks.iter().map(|deck| deck.job.clone()));
    jobs.extend(again.iter().map(|(_, deck)| deck.job.clone()));
    let mut tables = pool.run(&jobs)?;
    let column_outcomes;
    let rechecked = tables.split_off(column_decks.len() + decks.len() + pin_decks.len());
    let outcomes = tables.split_off(column_decks.len() + decks.len());
    let tables = {
        let mut both = tables;
        let tables = both.split_off(column_decks.len());
        column_outcomes = both;
        tables
    };
    let restorations = flow::finish_rechecks(&pool, &kit, &written, &cards, &nodesets, middle, phases_file, &failing, &again, &rechecked)?;
    for (corner, restoration) in &restorations {
        eprintln!("{corner}: {}", restoration.describe());
    }
    let mut capacitance: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut pin_results = Vec::new();
    for ((corner, deck), outcome) in pinned.iter().zip(&pin_decks).zip(&outcomes) {
        let bits = axle::pins::bit_capacitance(&deck.ramped, &outcome.values, &deck.job.name, corner.vdd)?;
        let pins = axle::pins::capacitance(&bits).with_context(|| format!("deck {}", deck.job.name))?;
        capacitance.insert(corner.name.clone(), pins.clone());
        pin_results.push(axle::pins::CornerPins { corner: corner.name.clone(), bits, pins, seconds: outcome.seconds });
    }
    let outcomes = tables;
    let all_decks: Vec<&str> = starts
        .iter()
        .map(|job| job.deck.as_str())
        .chain(pilots.iter().map(|(_, deck)| deck.job.deck.as_str()))
        .chain(jobs.iter().map(|job| job.deck.as_str()))
        .chain(margin_jobs.iter().map(String::as_str))
        .chain(column_starts.iter().map(|job| job.deck.as_str()))
        .collect();
    let netlists: Vec<Written> = written.iter().chain(&columns).cloned().collect();
    let run = run_id(&netlists, &cards, &all_decks)?;
    eprintln!("run {run}");
    for (path, study) in &margin_reports {
        std::fs::write(path, axle::margin::report(study, &run)).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("{} written", path.display());
    }

    flow::write_failures(&spec.corners, &failing, &restorations, &run)?;
    let path = Path::new("reports/pins.md");
    let text = format!(
        "# Input pin capacitance\n\nRun {run}. Charge drawn from each pin's source over a full swing, divided by the swing, with the clocks low; a bus takes its largest bit. Corners whose functional check failed have none.\n\n{}",
        axle::pins::report(&pin_results)
    );
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    let mut results = Vec::new();
    for corner in &spec.corners {
        if failing.contains_key(&corner.name) {
            continue;
        }
        let mut per_scenario: BTreeMap<Scenario, Vec<[ReadFigures; 2]>> = BTreeMap::new();
        for ((deck_corner, scenario, deck), outcome) in decks.iter().zip(&outcomes) {
            if deck_corner.name != corner.name {
                continue;
            }
            per_scenario.insert(*scenario, deck::deck_figures(deck, &outcome.values, corner.vdd)?);
        }
        let (Some(a), Some(b)) = (per_scenario.get(&Scenario::A), per_scenario.get(&Scenario::B)) else {
            bail!("corner {}: a scenario's deck is missing", corner.name);
        };
        let (grid, unseen) = &grids[&corner.name];
        let (table, between) = (grid.points.len(), grid.points.len() + grid.between.len());
        let expected = if unseen.is_some_and(|(_, at)| at == between) { between + 1 } else { between };
        if a.len() != expected || b.len() != expected {
            bail!("corner {}: the table decks ran {} and {} points, not {expected}", corner.name, a.len(), b.len());
        }
        let mut result = judge(corner, &grid.slews, &grid.loads, &a[..table], &b[..table])?;
        result.between = flow::between_errors(&result.arcs, &grid.between, &a[table..between], &b[table..between], spec.limits.arc_error_pct, spec.limits.arc_error_ps)?;
        result.grid = Some(grid.clone());

        // UNSEEN POINT
        if let Some((unseen, at)) = unseen {
            let mut column_rows: BTreeMap<Scenario, [ReadFigures; 2]> = BTreeMap::new();
            for ((deck_corner, scenario, deck), outcome) in column_decks.iter().zip(&column_outcomes) {
                if deck_corner.name == corner.name {
                    let figures = deck::deck_figures(deck, &outcome.values, corner.vdd)?;
                    column_rows.insert(*scenario, figures[0]);
                }
            }
            let (Some(column_a), Some(column_b)) = (column_rows.get(&Scenario::A), column_rows.get(&Scenario::B)) else {
                bail!("corner {}: a full column deck is missing", corner.name);
            };
            let rows = axle::unseen::compare(&result.arcs, *unseen, [&a[*at], &b[*at]], [column_a, column_b], spec.limits.arc_error_pct, spec.limits.arc_error_ps)?;
            let report = Path::new("reports").join(format!("unseen_{}.md", corner.name));
            std::fs::write(&report, axle::unseen::report(&corner.name, &run, *unseen, &rows, spec.limits.arc_error_pct, spec.limits.arc_error_ps)).with_context(|| format!("cannot write {}", report.display()))?;
            let worst = axle::unseen::worst(&rows).context("no row at the unseen point")?;
            eprintln!("{}: replica against the full column, worst error {:.2} of its limit (port {} {} against {}), {}", corner.name, worst.ratio(), worst.port, worst.arc, worst.against, report.display());
            result.unseen = rows;
        }
        let path = Path::new("reports").join(format!("run_{}.md", corner.name));
        let check = checked.get(&corner.name).map(|rows| rows.join("\n")).unwrap_or_default();
        let text = format!(
            "{}\n## Functional check\n\nAt the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.\n\n| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |\n|---|---|---|---|---|---|---|---|---|---|\n{check}\n",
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
    let mut misses: BTreeMap<String, String> =
        failing.iter().map(|(name, failures)| (name.clone(), format!("the macro does not read ({})", flow::criteria(failures).join(", ")))).collect();
    for result in &results {
        if flow::kit_corner(&kit_library, &result.corner) {
            // The comparison reads only the tables, so the pins are not needed for it.
            let tables = result.library(&run, BTreeMap::new(), None);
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
        let missed = result.between.iter().filter(|row| !row.passed()).count();
        if let Some(worst) = flow::worst_miss(&result.between) {
            let reason = format!(
                "interpolation between the added clock transitions misses at {missed} points, worst port {} {} at {} ns: table {:.4} ns against {:.4} ns simulated (limit {:.4} ns)",
                worst.port, worst.arc, worst.slew_ns, worst.table_ns, worst.simulated_ns, worst.limit_ns
            );
            eprintln!("{}: {reason}", result.corner.name);
            misses.entry(result.corner.name.clone()).or_insert(reason);
        }
    }
    for result in &results {
        let missed: Vec<&axle::unseen::Row> = result.unseen.iter().filter(|row| row.ratio() > 1.0).collect();
        if let Some(worst) = axle::unseen::worst(&result.unseen).filter(|worst| worst.ratio() > 1.0) {
            let scale = if worst.arc == "split" { 1e3 } else { 1e9 };
            let reason = format!(
                "the replica misses the full column at the unseen point in {} rows, worst port {} {} against {}: {:.4} against {:.4} {} (limit {:.4}, reports/unseen_{}.md)",
                missed.len(), worst.port, worst.arc, worst.against, worst.ours * scale, worst.column * scale, if worst.arc == "split" { "mV" } else { "ns" }, worst.limit * scale, result.corner.name
            );
            eprintln!("{}: {reason}", result.corner.name);
            misses.entry(result.corner.name.clone()).or_insert(reason);
        }
    }
    // Every corner that would get a library is set against its whole-macro run, the reference
    // that shares nothing with the assembly; a corner without one fails the run.
    for result in &results {
        if misses.contains_key(&result.corner.name) || margin_misses.contains_key(&result.corner.name) {
            continue;
        }
        let file = axle::reference::figures_file(&result.corner.name);
        let text = std::fs::read_to_string(&file).with_context(|| format!("corner {} has no whole-macro run to be set against ({file})", result.corner.name))?;
        let table = axle::whole::parse_figures(&text).with_context(|| format!("in {file}"))?;
        let rows = axle::reference::compare(&result.arcs, axle::whole::SLEW, &table, spec.limits.arc_error_pct, spec.limits.arc_error_ps)?;
        let path = Path::new("reports").join(format!("reference_{}.md", result.corner.name));
        let mut report = axle::reference::report(&result.corner.name, &run, &file, &rows, spec.limits.arc_error_pct, spec.limits.arc_error_ps);
        let pins_file = axle::reference::pins_file(&result.corner.name);
        let pins_text = std::fs::read_to_string(&pins_file).with_context(|| format!("corner {} has no whole-macro pin run ({pins_file})", result.corner.name))?;
        let whole_pins = axle::reference::parse_pins(&pins_text).with_context(|| format!("in {pins_file}"))?;
        let bits = pin_results.iter().find(|pins| pins.corner == result.corner.name).map(|pins| pins.bits.clone()).with_context(|| format!("no pin capacitance at {}", result.corner.name))?;
        let pin_rows = axle::reference::compare_pins(&bits, &whole_pins)?;
        report.push_str(&axle::reference::pins_report(&pin_rows));
        std::fs::write(&path, report).with_context(|| format!("cannot write {}", path.display()))?;
        if let Some(pin) = pin_rows.iter().filter(|row| row.ratio() > 1.0).max_by(|a, b| a.ratio().total_cmp(&b.ratio())) {
            misses.insert(
                result.corner.name.clone(),
                format!("pin {} comes to {:.3} fF against the whole macro's {:.3} fF ({pins_file})", pin.pin, pin.ours * 1e15, pin.whole * 1e15),
            );
        }
        let worst = axle::reference::worst(&rows).context("no row against the whole macro")?;
        eprintln!("{}: tables against the whole macro, worst error {:.2} of its limit (port {} {} at {:.2} fF), {}", result.corner.name, worst.ratio(), worst.port, worst.arc, worst.load * 1e15, path.display());
        if worst.ratio() > 1.0 {
            let missed = rows.iter().filter(|row| row.ratio() > 1.0).count();
            misses.insert(
                result.corner.name.clone(),
                format!(
                    "the tables miss the whole macro in {missed} rows, worst port {} {} at {:.2} fF: {:.4} against {:.4} ns (limit {:.4} ns, {})",
                    worst.port, worst.arc, worst.load * 1e15, worst.ours * 1e9, worst.whole * 1e9, worst.limit * 1e9, path.display()
                ),
            );
        }
    }
    // A corner listed as reading only nominally stays out even when its margin passes here,
    // because its row names what else must hold first (the full column's boundary).
    for corner in &spec.corners {
        if let Some(reason) = pending.reason(&format!("axle:corner:{}", corner.name)) {
            if reason.starts_with("reads only nominally") {
                margin_misses.entry(corner.name.clone()).or_insert_with(|| format!("listed in signoff/pending: {reason}"));
            }
        }
    }
    for (corner, reason) in &margin_misses {
        eprintln!("{corner}: left out, {reason}");
        misses.entry(corner.clone()).or_insert_with(|| reason.clone());
    }
    for result in &results {
        let Some(pins) = capacitance.get(&result.corner.name).cloned() else {
            if misses.contains_key(&result.corner.name) {
                eprintln!("{}: no library file, because signoff/pending lists the corner as left out and its pins were not simulated", result.corner.name);
                continue;
            }
            bail!("no pin capacitance at {}", result.corner.name);
        };
        let library = result.library(&run, pins, pulse_widths.get(&result.corner.name).copied());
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



/// Identifies a run by what its numbers depend on: the replica netlists and the decks
/// without their file paths, and the simulator.
fn run_id(written: &[Written], cards: &axle::cards::Cards, decks: &[&str]) -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut hash = Sha256::new();
    for replica in written {
        hash.update(std::fs::read(&replica.file).with_context(|| format!("cannot read {}", replica.file.display()))?);
    }
    for checked in cards.values() {
        hash.update(std::fs::read(&checked.file).with_context(|| format!("cannot read {}", checked.file.display()))?);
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
    between: Vec<flow::Between>,
    grid: Option<flow::Grid>,
    unseen: Vec<axle::unseen::Row>,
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
    Ok(CornerResult { corner: corner.clone(), arcs, picks, stages, between: Vec::new(), grid: None, unseen: Vec::new() })
}

impl CornerResult {
    fn library(&self, run: &str, capacitance: BTreeMap<String, f64>, pulse_width: Option<(f64, f64)>) -> axle::liberty::CornerLibrary {
        let mut header = vec![
            format!("Generated by axle {} (`axle characterise`), run {run}; do not edit.", env!("CARGO_PKG_VERSION")),
            "Delays and transitions come from ngspice runs of the critical-path replica built from the kit's layout (Magic, C and coupling C, no R).".to_string(),
            "Each entry is the judged value of two scenarios: the later for the read arc, the earlier for the return to zero.".to_string(),
        ];
        if let Some((flop_clock, library)) = self.grid.as_ref().and_then(|grid| grid.flop_clock.as_ref()) {
            let hd = library.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
            header.push(format!(
                "The clock-transition index runs to {flop_clock} ns, the largest clock transition of the flops of {hd}; interpolation between the added points is checked against the replica."
            ));
        }
        if self.corner.extrapolated() {
            header.push(format!("{} lies outside the -40 to 125 C range of the kit's models: extrapolated.", self.corner.name));
        }
        if let Some((high, low)) = pulse_width {
            header.push(format!(
                "min_pulse_width of clk0 and clk1: {high} ns high and {low} ns low, the clock phases at which the tables were characterised and the read margin Monte Carlo passed its rule; shorter phases are not searched yet."
            ));
        }
        axle::liberty::CornerLibrary { corner: self.corner.clone(), arcs: self.arcs.clone(), capacitance, header, pulse_width }
    }

    fn markdown(&self, run: &str) -> String {
        use std::fmt::Write as _;
        let mut text = format!("# Read arcs at {}

Run {run}. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

", self.corner.name);
        if self.corner.extrapolated() {
            let _ = writeln!(text, "{} lies outside the -40 to 125 C range of the device models: extrapolated.\n", self.corner.name);
        }
        text.push_str("| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |\n|---|---|---|---|---|---|---|---|\n");
        for (port, i, j, arc, va, vb, scenario) in &self.picks {
            let judged = if *scenario == Scenario::A { va } else { vb };
            let _ = writeln!(text, "| {port} | {i} | {j} | {arc} | {:.4} | {:.4} | {:.4} | {scenario} |", va * 1e9, vb * 1e9, judged * 1e9);
        }
        if let (Some(grid), Some((flop_clock, library))) = (&self.grid, self.grid.as_ref().and_then(|grid| grid.flop_clock.as_ref())) {
            let _ = write!(
                text,
                "\n## Between the added clock transitions\n\nThe clock-transition index adds {} ns to the kit's, up to {} ns, the largest clock transition of the flops of {}. At the middle of each added interval, at the middle load, and for the last added interval in the middle of the last load interval (the unseen point), the judged value of scenarios A and B is simulated and set against the table's bilinear interpolation; the limit is the larger of 5 % and 2 ps. Times in ns.\n\n| Port | Clock transition | Load (pF) | Arc | Table | Simulated | Error | Limit | |\n|---|---|---|---|---|---|---|---|---|\n",
                grid.slews[grid.slews.len() - grid.between.len()..].iter().map(|slew| format!("{slew}")).collect::<Vec<_>>().join(" and "),
                flop_clock,
                library.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default(),
            );
            for row in &self.between {
                let _ = writeln!(
                    text,
                    "| {} | {:.4} | {:.5} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {} |",
                    row.port, row.slew_ns, row.load_pf, row.arc, row.table_ns, row.simulated_ns, row.error_ns(), row.limit_ns,
                    if row.passed() { "within" } else { "missed" }
                );
            }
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
