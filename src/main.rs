use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use axle::deck::{self, Point, ReadFigures};
use axle::kit::{Kit, Spec, MACRO};
use axle::liberty::KitLiberty;
use axle::netlist::{Flat, Netlist, Units};
use axle::pool::Pool;
use axle::replica::{self, Replica, Scenario};
use axle::extract;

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
    let reference = Netlist::read(&kit.macro_spice(), Units::Scaled)?.flatten(MACRO, &mut |_, _| axle::netlist::Keep::All)?;
    let folder = cli.build.join("replica");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut written = Vec::new();
    for scenario in [Scenario::A, Scenario::B] {
        let replica = replica::build(&source, scenario)?;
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
    let written = replicas(cli)?;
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

    let mut decks = Vec::new();
    for corner in &spec.corners {
        let phases = deck::phases(Path::new("decks/read.toml"), &corner.name)?;
        for replica in &written {
            decks.push((
                corner.clone(),
                replica.replica.scenario,
                deck::read_deck(&kit, corner, replica.replica.scenario, &replica.file, &replica.nodesets, &points, &phases, deck::History::Window, 20e-12)?,
            ));
        }
    }
    let pool = Pool::new(&cli.build, cli.workers)?;
    let jobs: Vec<_> = decks.iter().map(|(_, _, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs)?;

    for corner in &spec.corners {
        let mut per_scenario: BTreeMap<Scenario, Vec<[ReadFigures; 2]>> = BTreeMap::new();
        for ((deck_corner, scenario, deck), outcome) in decks.iter().zip(&outcomes) {
            if deck_corner.name != corner.name {
                continue;
            }
            let mut rows = Vec::new();
            for (index, timing) in deck.timings.iter().enumerate() {
                rows.push([
                    deck::figures(&outcome.values, &deck.job.name, index, 0, timing)?,
                    deck::figures(&outcome.values, &deck.job.name, index, 1, timing)?,
                ]);
            }
            per_scenario.insert(*scenario, rows);
        }
        for (scenario, rows) in &per_scenario {
            for (index, row) in rows.iter().enumerate() {
                eprintln!("{} {scenario} point {index}: {:?}", corner.name, row);
            }
        }
    }
    Ok(())
}
