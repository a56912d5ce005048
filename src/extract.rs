use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Instant, SystemTime};

use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};

use crate::kit::{Kit, MACRO};
use crate::netlist::{device_line, spice_name, Element, Flat, Keep, Netlist, Subckt, Units};

// BLOCKS

/// Kit subcircuits that are extracted hierarchically, one pair of netlists each.
pub const BLOCKS: [&str; 14] = [
    "dummy_array",
    "control_logic_rw",
    "control_logic_r",
    "row_addr_dff",
    "col_addr_dff",
    "data_dff",
    "wmask_dff",
    "port_address",
    "port_address_0",
    "port_data",
    "port_data_0",
    "replica_column",
    "replica_column_0",
    "pinvbuf",
];

/// Bit cell subcircuits of the kit's SPICE; the layout has numbered variants of each.
pub const BIT_CELL_KINDS: [&str; 3] = [
    "sky130_fd_bd_sram__openram_dp_cell",
    "sky130_fd_bd_sram__openram_dp_cell_replica",
    "sky130_fd_bd_sram__openram_dp_cell_dummy",
];

const BIT_CELL: &str = "sky130_fd_bd_sram__openram_dp_cell";
const ARRAY: &str = "bitcell_array";
pub const TILE_ROWS: usize = 4;
pub const TILE_COLUMNS: usize = 3;
pub const TILE_SUBCKT: &str = "bitcell_tile";
const TILE_CELL: &str = "axle_tile";

/// Bit lines of one column, in the order of the cell's ports.
pub const LINES: [&str; 4] = ["bl0", "br0", "bl1", "br1"];

/// Transistor models that name the same device in Magic's extraction and in the kit's SPICE.
pub struct Equivalence {
    pub magic: &'static str,
    pub kit: &'static str,
    pub reason: &'static str,
}

pub const EQUIVALENT_MODELS: &[Equivalence] = &[Equivalence {
    magic: "sky130_fd_pr__special_nfet_01v8",
    kit: "sky130_fd_pr__nfet_01v8",
    reason: "sky130A.tech extracts a standard-cell nFET gate (scnfet) narrower than 0.42 um \
             as special_nfet_01v8, while the kit's SPICE names the same drawn device nfet_01v8",
}];

const TEMPLATE: &str = include_str!("../tcl/extract.tcl");

// RESULTS

#[derive(Debug, Clone)]
pub struct BlockReport {
    pub name: String,
    /// One subcircuit per cell: devices and hierarchy.
    pub hierarchical: PathBuf,
    /// Magic's flat netlist of the same extraction: capacitors.
    pub flat: PathBuf,
    pub devices: usize,
    pub kit_devices: usize,
    pub nets: usize,
    /// Farads between two nets of which neither is ground, and from every net to ground.
    pub coupling: f64,
    pub grounded: f64,
    pub seconds: f64,
    /// Differences from the kit's devices; empty when they match.
    pub mismatch: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct CellReport {
    pub kind: String,
    pub variant: String,
    pub devices: usize,
    pub seconds: f64,
    pub mismatch: Vec<String>,
    /// The L = 0.08 um devices of the kit's subcircuit and of our extraction.
    pub short_kit: Vec<String>,
    pub short_ours: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct TileReport {
    pub file: PathBuf,
    pub devices: usize,
    pub nets: usize,
    pub seconds: f64,
    /// Middle-column lines in left-to-right layout order.
    pub lines: Vec<String>,
    /// Other net and its capacitance in farads to each of `lines`.
    pub table: Vec<(String, Vec<f64>)>,
    /// Cells reached by each of `lines`.
    pub cells: Vec<usize>,
    /// L = 0.08 um devices in the tile, and in as many separate kit cells.
    pub short: usize,
    pub short_kit: usize,
    /// L = 0.08 um devices on each of `lines`.
    pub short_on_lines: Vec<usize>,
}

#[derive(Debug, Clone)]
pub struct WholeReport {
    pub file: PathBuf,
    pub seconds: f64,
}

#[derive(Debug, Clone)]
pub struct Summary {
    pub path: PathBuf,
    pub blocks: Vec<BlockReport>,
    pub cells: Vec<CellReport>,
    /// The tiles of `TILES`, in that order.
    pub tiles: Vec<TileReport>,
    /// The whole macro, flattened and extracted with its labels.
    pub whole: WholeReport,
    /// Model-name pairs taken as one class: (Magic's name, kit's name) and the device count.
    pub pairs: Pairs,
}

pub type Pairs = BTreeMap<(String, String), usize>;

// ENTRY

/// One extraction at a time in a process: its job folders are named by the process and the
/// job, and every run writes the same files of `out/extract`, so two at once would clear and
/// overwrite each other's files.
static RUNNING: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn alone() -> std::sync::MutexGuard<'static, ()> {
    RUNNING.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Extracts the blocks and the bit cell tile into `out/extract` and checks them against the kit.
pub fn run(kit: &Kit, out: &Path) -> Result<Summary> {
    let _alone = alone();
    run_alone(kit, out)
}

/// Extracts as `run` does unless `out/extract` holds a finished extraction (its summary.md).
/// Threads that ask at once wait for the one that runs Magic.
pub fn ensure(kit: &Kit, out: &Path) -> Result<()> {
    once(&out.join("extract").join("summary.md"), || {
        let summary = run_alone(kit, out)?;
        eprintln!("extraction written to {}", summary.path.display());
        Ok(())
    })
}

/// Runs `make` unless `marker` is a file, holding the extraction's lock. `make` must write
/// `marker` when it succeeds.
fn once(marker: &Path, make: impl FnOnce() -> Result<()>) -> Result<()> {
    let _alone = alone();
    if marker.is_file() {
        return Ok(());
    }
    make()?;
    if !marker.is_file() {
        bail!("{} is missing after the run that writes it", marker.display());
    }
    Ok(())
}

fn run_alone(kit: &Kit, out: &Path) -> Result<Summary> {
    let start = SystemTime::now();
    let folder = out.join("extract");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let spice = kit.macro_spice();
    let reference = Netlist::read(&spice, Units::Scaled)?;
    let scratch = scratch_dir(kit);

    let mut jobs: Vec<Job> = BLOCKS.iter().map(|block| Job::Block(block.to_string())).collect();
    jobs.extend(TILES.iter().map(|(name, first)| Job::Tile(name.to_string(), *first)));
    for variant in bit_cell_variants(kit)? {
        jobs.push(Job::Cell(variant));
    }
    // The whole macro takes longest, so it goes first and the blocks fill the other thread.
    jobs.insert(0, Job::Whole);
    write_placements(kit, &folder)?;

    // Magic is single-threaded; two at a time leaves cores for the other users of the machine.
    // Each thread takes the next job of the list, so the whole macro starts at once.
    let next = std::sync::atomic::AtomicUsize::new(0);
    let done = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..2 {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let outcome = job.run(kit, &reference, &scratch, &folder);
                done.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).push((index, job.name(), outcome));
            });
        }
    });
    let mut outcomes = done.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner());
    outcomes.sort_by_key(|(index, _, _)| *index);
    let outcomes: Vec<(String, Result<Outcome>)> = outcomes.into_iter().map(|(_, name, outcome)| (name, outcome)).collect();

    let mut blocks = Vec::new();
    let mut cells = Vec::new();
    let mut whole = None;
    let mut tiles = BTreeMap::new();
    let mut pairs = BTreeMap::new();
    let mut failures = Vec::new();
    for (name, outcome) in outcomes {
        match outcome {
            Ok(Outcome::Block(report, met)) => {
                merge_pairs(&mut pairs, &met);
                blocks.push(report);
            }
            Ok(Outcome::Cell(report, met)) => {
                merge_pairs(&mut pairs, &met);
                cells.push(report);
            }
            Ok(Outcome::Tile(name, report)) => {
                tiles.insert(name, report);
            }
            Ok(Outcome::Whole(report)) => whole = Some(report),
            Err(error) => failures.push(format!("{name}: {error:#}")),
        }
    }
    check_kit_untouched(kit, start, &mut failures);
    if !failures.is_empty() {
        bail!("extraction failed:\n{}", failures.join("\n"));
    }
    let tiles = TILES
        .iter()
        .map(|(name, _)| tiles.remove(*name).ok_or_else(|| anyhow!("the extraction of {name} returned nothing")))
        .collect::<Result<Vec<_>>>()?;

    let whole = whole.ok_or_else(|| anyhow!("the extraction of the whole macro returned nothing"))?;
    let mut summary = Summary {
        path: folder.join("summary.md"),
        blocks,
        cells,
        tiles,
        whole,
        pairs,
    };

    let mismatches: Vec<String> = summary
        .blocks
        .iter()
        .flat_map(|block| {
            block
                .mismatch
                .iter()
                .map(move |line| format!("block {}: {line}", block.name))
        })
        .chain(summary.cells.iter().flat_map(|cell| {
            cell.mismatch
                .iter()
                .map(move |line| format!("bit cell {}: {line}", cell.variant))
        }))
        .collect();
    // summary.md marks a finished extraction that later commands load, so an extraction whose
    // devices differ from the kit's writes its summary under another name.
    if !mismatches.is_empty() {
        summary.path = folder.join("summary.failed.md");
    }
    std::fs::write(&summary.path, summary.markdown()).with_context(|| format!("cannot write {}", summary.path.display()))?;
    if !mismatches.is_empty() {
        bail!(
            "the extracted devices differ from the kit's (see {}):\n{}",
            summary.path.display(),
            mismatches.join("\n")
        );
    }
    Ok(summary)
}

fn merge_pairs(total: &mut Pairs, met: &Pairs) {
    for (pair, count) in met {
        *total.entry(pair.clone()).or_insert(0) += count;
    }
}

fn check_kit_untouched(kit: &Kit, start: SystemTime, failures: &mut Vec<String>) {
    let folder = kit.mag_dir();
    let entries = match std::fs::read_dir(&folder) {
        Ok(entries) => entries,
        Err(error) => {
            failures.push(format!("cannot list {}: {error}", folder.display()));
            return;
        }
    };
    for entry in entries.flatten() {
        let path = entry.path();
        let fresh = entry
            .metadata()
            .and_then(|meta| meta.modified())
            .map(|time| time >= start)
            .unwrap_or(true);
        if path.extension().is_some_and(|ext| ext == "ext") && fresh {
            failures.push(format!("Magic wrote {} into the kit", path.display()));
        }
    }
}

enum Job {
    Block(String),
    Cell(String),
    Tile(String, usize),
    Whole,
}

enum Outcome {
    Block(BlockReport, Pairs),
    Cell(CellReport, Pairs),
    Tile(String, TileReport),
    Whole(WholeReport),
}

impl Job {
    fn name(&self) -> String {
        match self {
            Job::Block(block) => block.clone(),
            Job::Cell(variant) => variant.clone(),
            Job::Tile(name, _) => name.clone(),
            Job::Whole => "whole macro".to_string(),
        }
    }

    fn run(&self, kit: &Kit, reference: &Netlist, scratch: &Path, folder: &Path) -> Result<Outcome> {
        match self {
            Job::Block(block) => {
                let (report, met) = extract_block_netlists(kit, reference, block, scratch, folder)?;
                Ok(Outcome::Block(report, met))
            }
            Job::Cell(variant) => {
                let (report, met) = check_bit_cell(kit, reference, variant, scratch)?;
                Ok(Outcome::Cell(report, met))
            }
            Job::Tile(name, first) => Ok(Outcome::Tile(
                name.clone(),
                extract_tile(kit, reference, scratch, folder, name, *first)?,
            )),
            Job::Whole => Ok(Outcome::Whole(extract_whole(kit, scratch, folder)?)),
        }
    }
}

// SCRATCH AND MAGIC

/// Work folder outside the repository and the kit, one per kit path.
pub fn scratch_dir(kit: &Kit) -> PathBuf {
    let digest = Sha256::digest(kit.root.to_string_lossy().as_bytes());
    let key: String = digest.iter().take(8).map(|byte| format!("{byte:02x}")).collect();
    std::env::temp_dir().join(format!("axle-extract-{key}"))
}

fn mag_path(kit: &Kit, cell: &str) -> PathBuf {
    kit.mag_dir().join(format!("{cell}.mag"))
}

/// `cell` and every cell below it, by the `use` lines of the kit's layout.
fn closure(kit: &Kit, cell: &str) -> Result<BTreeSet<String>> {
    let mut seen = BTreeSet::new();
    let mut pending = vec![cell.to_string()];
    while let Some(name) = pending.pop() {
        if !seen.insert(name.clone()) {
            continue;
        }
        let path = mag_path(kit, &name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("missing kit layout {}", path.display()))?;
        for (number, line) in text.lines().enumerate() {
            if let Some(rest) = line.strip_prefix("use ") {
                let child = rest
                    .split_whitespace()
                    .next()
                    .ok_or_else(|| anyhow!("{} line {}: use without a cell", path.display(), number + 1))?;
                pending.push(child.to_string());
            }
        }
    }
    Ok(seen)
}

/// A fresh job folder holding copies of `cells`.
fn stage(kit: &Kit, scratch: &Path, job: &str, cells: &BTreeSet<String>) -> Result<PathBuf> {
    let dir = scratch.join(format!("{}-{job}", std::process::id()));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).with_context(|| format!("cannot clear {}", dir.display()))?;
    }
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    for cell in cells {
        let from = mag_path(kit, cell);
        std::fs::copy(&from, dir.join(format!("{cell}.mag")))
            .with_context(|| format!("cannot copy the kit layout {}", from.display()))?;
    }
    Ok(dir)
}

#[derive(serde::Serialize)]
struct Label {
    name: String,
    layer: String,
    x1: i64,
    y1: i64,
    x2: i64,
    y2: i64,
}

fn render(dir: &Path, cell: &str, output: &str, flatten: bool, labels: &[Label]) -> Result<String> {
    render_with(dir, cell, Some(output), None, flatten, false, labels)
}

/// The extraction script; without `output` Magic writes the `.ext` file only, and with
/// `labelled` a flattened layout keeps its labels under their hierarchical names.
fn render_with(
    dir: &Path,
    cell: &str,
    output: Option<&str>,
    hierarchical: Option<&str>,
    flatten: bool,
    labelled: bool,
    labels: &[Label],
) -> Result<String> {
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("extract.tcl", TEMPLATE)?;
    let text = environment.get_template("extract.tcl")?.render(minijinja::context! {
        dir => dir.to_string_lossy(),
        cell => cell,
        output => output,
        netlist => output.is_some(),
        hierarchical => hierarchical,
        labelled => labelled,
        flatten => flatten,
        labels => labels,
    })?;
    Ok(text)
}

struct MagicRun {
    output: PathBuf,
    seconds: f64,
}

/// Runs Magic on `script` in `dir` and returns the netlist it wrote as `output`.
fn run_magic(kit: &Kit, dir: &Path, script: &str, output: &str) -> Result<MagicRun> {
    let rc = kit.magicrc();
    if !rc.is_file() {
        bail!("missing kit file {}", rc.display());
    }
    let script_path = dir.join("extract.tcl");
    std::fs::write(&script_path, script).with_context(|| format!("cannot write {}", script_path.display()))?;
    let pdk_root = kit.root.parent().unwrap_or(Path::new("/"));
    let clock = Instant::now();
    let result = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg("extract.tcl")
        .current_dir(dir)
        .env("PDK_ROOT", pdk_root)
        .stdin(Stdio::null())
        .output()
        .context("cannot run magic (it must be on PATH)")?;
    let seconds = clock.elapsed().as_secs_f64();
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&result.stdout),
        String::from_utf8_lossy(&result.stderr)
    );
    let log_path = dir.join("magic.log");
    std::fs::write(&log_path, &log).with_context(|| format!("cannot write {}", log_path.display()))?;
    if !result.status.success() {
        bail!("magic exited with {} (log {})", result.status, log_path.display());
    }
    check_log(&log, dir).with_context(|| format!("Magic failed, log {}", log_path.display()))?;
    let output = dir.join(output);
    let size = std::fs::metadata(&output)
        .with_context(|| format!("Magic wrote no netlist {}", output.display()))?
        .len();
    if size == 0 {
        bail!("Magic wrote an empty netlist {}", output.display());
    }
    Ok(MagicRun { output, seconds })
}

/// Failures that Magic reports in its log without failing its exit status.
pub(crate) fn check_log(log: &str, dir: &Path) -> Result<()> {
    if let Some(line) = log.lines().find(|line| line.starts_with("AXLE-ERROR")) {
        bail!("{line}");
    }
    for line in log.lines() {
        if line.contains("couldn't be read") || line.contains("Creating new cell") {
            bail!("a cell is missing: {line}");
        }
        // Magic names the tech file instead of the .ext it was reading.
        if reports_line_error(line) {
            bail!("a garbled .ext line in {}: {line}", dir.display());
        }
        if let Some(place) = line.split(" read from path ").nth(1) {
            if Path::new(place.trim()) != dir {
                bail!("a cell was read from outside the job folder: {line}");
            }
        }
    }
    if !log.lines().any(|line| line == "AXLE-DONE") {
        bail!("the script did not finish");
    }
    Ok(())
}

/// A reader's complaint of the form `file, line 20: reason`.
fn reports_line_error(line: &str) -> bool {
    line.match_indices(", line ").any(|(at, found)| {
        let rest = &line[at + found.len()..];
        let digits = rest.chars().take_while(char::is_ascii_digit).count();
        digits > 0 && rest[digits..].starts_with(':')
    })
}

// FLAT EXTRACTION

struct Extracted {
    flat: Flat,
    seconds: f64,
}

/// Extracts `cell` and netlists it flat; `extra` is a generated cell written beside the kit's.
/// With `flatten` the layout itself is flattened first and only `labels` name its nets.
fn extract_flat(
    kit: &Kit,
    scratch: &Path,
    job: &str,
    cell: &str,
    extra: Option<(&str, &str, &BTreeSet<String>)>,
    flatten: bool,
    labels: &[Label],
) -> Result<Extracted> {
    let cells = match extra {
        Some((_, _, used)) => {
            let mut cells = BTreeSet::new();
            for used in used {
                cells.extend(closure(kit, used)?);
            }
            cells
        }
        None => closure(kit, cell)?,
    };
    let dir = stage(kit, scratch, job, &cells)?;
    if let Some((name, text, _)) = extra {
        let path = dir.join(format!("{name}.mag"));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    let output = format!("{job}.magic.spice");
    let script = render(&dir, cell, &output, flatten, labels)?;
    let run = run_magic(kit, &dir, &script, &output)?;
    let text = std::fs::read_to_string(&run.output).with_context(|| format!("cannot read {}", run.output.display()))?;
    let flat = parse_flat_output(&text).with_context(|| format!("in {}", run.output.display()))?;
    std::fs::remove_dir_all(&dir).ok();
    Ok(Extracted {
        flat,
        seconds: run.seconds,
    })
}

const FLAT_TOP: &str = "magic_flat";

/// Magic writes a flat netlist at top level, so it is wrapped in a subcircuit to be read.
pub fn parse_flat_output(text: &str) -> Result<Flat> {
    let mut wrapped = format!(".subckt {FLAT_TOP}\n");
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.eq_ignore_ascii_case(".end") {
            wrapped.push('*');
        } else if trimmed.to_ascii_lowercase().starts_with(".subckt")
            || trimmed.to_ascii_lowercase().starts_with(".ends")
        {
            bail!("a flat netlist holds {trimmed}");
        }
        wrapped.push_str(line);
        wrapped.push('\n');
    }
    wrapped.push_str(".ends\n");
    // The wrapper line shifts the reader's line numbers by one.
    let netlist = Netlist::parse(&wrapped, Units::Si).map_err(|error| {
        let text = format!("{error:#}");
        match renumber(&text) {
            Some(fixed) => anyhow!(fixed),
            None => error,
        }
    })?;
    let flat = netlist.flatten(FLAT_TOP, &mut |_, _| Keep::All)?;
    if flat.devices.is_empty() {
        bail!("the netlist holds no transistors");
    }
    Ok(flat)
}

fn renumber(message: &str) -> Option<String> {
    let rest = message.strip_prefix("line ")?;
    let digits: String = rest.chars().take_while(char::is_ascii_digit).collect();
    let number: usize = digits.parse().ok()?;
    Some(format!("line {}{}", number - 1, &rest[digits.len()..]))
}

/// Extracts one block hierarchically and keeps both of Magic's netlists of it, then checks
/// its devices against the kit's subcircuit of the same name.
fn extract_block_netlists(
    kit: &Kit,
    reference: &Netlist,
    block: &str,
    scratch: &Path,
    folder: &Path,
) -> Result<(BlockReport, Pairs)> {
    let cell = magic_name(block);
    let cells = closure(kit, &cell)?;
    let dir = stage(kit, scratch, block, &cells)?;
    let script = render_with(&dir, &cell, Some("block.flat.spice"), Some("block.hier.spice"), false, false, &[])?;
    let run = run_magic(kit, &dir, &script, "block.flat.spice")?;
    let mut kept = Vec::new();
    for (from, to) in [("block.flat.spice", format!("{block}.flat.spice")), ("block.hier.spice", format!("{block}.hier.spice"))] {
        let from = dir.join(from);
        let to = folder.join(to);
        let size = std::fs::metadata(&from).with_context(|| format!("Magic wrote no netlist {}", from.display()))?.len();
        if size == 0 {
            bail!("Magic wrote an empty netlist {}", from.display());
        }
        std::fs::copy(&from, &to).with_context(|| format!("cannot copy {} to {}", from.display(), to.display()))?;
        kept.push(to);
    }
    std::fs::remove_dir_all(&dir).ok();
    let text = std::fs::read_to_string(&kept[0]).with_context(|| format!("cannot read {}", kept[0].display()))?;
    let flat = parse_flat_output(&text).with_context(|| format!("in {}", kept[0].display()))?;
    let (coupling, grounded) = capacitance_split(&flat);

    let hierarchy = Netlist::read(&kept[1], Units::Si)?;
    let ours = hierarchy.flatten(&cell, &mut |_, _| Keep::All).with_context(|| format!("in {}", kept[1].display()))?;
    let kit_flat = reference.flatten(block, &mut |_, _| Keep::All)?;
    let (mismatch, met, kit_devices) = match compare_devices(block, &kit_flat, &ours) {
        Ok(matched) => (Vec::new(), matched.pairs, matched.kit),
        Err(error) => (vec![format!("{error:#}")], BTreeMap::new(), expanded_count(&kit_flat)),
    };
    let report = BlockReport {
        name: block.to_string(),
        flat: kept[0].clone(),
        hierarchical: kept[1].clone(),
        devices: ours.devices.len(),
        kit_devices,
        nets: net_count(&ours),
        coupling,
        grounded,
        seconds: run.seconds,
        mismatch,
    };
    Ok((report, met))
}

fn magic_name(block: &str) -> String {
    format!("{MACRO}_{block}")
}

// THE WHOLE MACRO

/// The flattened extraction of the whole macro, and the cells its layout places down to the
/// covered ones.
pub const WHOLE: &str = "whole.ext";
pub const PLACED: &str = "placed.txt";

/// Layout cells whose devices and hierarchy some other extraction holds: the blocks, and the
/// bit cell array, which the tiles stand for.
pub fn covered_cells() -> BTreeSet<String> {
    let mut cells: BTreeSet<String> = BLOCKS.iter().map(|block| magic_name(block)).collect();
    cells.insert(magic_name(ARRAY));
    cells
}

/// Every cell that the macro's layout places above and at the covered cells, as
/// (layout path, cell), with empty cells left out because Magic places them nowhere.
pub fn placements(kit: &Kit) -> Result<Vec<(String, String)>> {
    let covered = covered_cells();
    let mut placed = Vec::new();
    let mut pending = vec![(MACRO.to_string(), String::new())];
    let mut texts: HashMap<String, String> = HashMap::new();
    while let Some((cell, path)) = pending.pop() {
        if !texts.contains_key(&cell) {
            let file = mag_path(kit, &cell);
            let text = std::fs::read_to_string(&file).with_context(|| format!("missing kit layout {}", file.display()))?;
            texts.insert(cell.clone(), text);
        }
        let text = &texts[&cell];
        for (number, line) in text.lines().enumerate() {
            let Some(rest) = line.strip_prefix("use ") else { continue };
            let words: Vec<&str> = rest.split_whitespace().collect();
            let [child, id, ..] = words[..] else { bail!("{cell}.mag line {}: a use without an instance name", number + 1) };
            let child_path = if path.is_empty() { id.to_string() } else { format!("{path}/{id}") };
            let child_file = mag_path(kit, child);
            let child_text = std::fs::read_to_string(&child_file).with_context(|| format!("missing kit layout {}", child_file.display()))?;
            if !child_text.lines().any(|line| line.starts_with("rect ") || line.starts_with("use ")) {
                continue;
            }
            placed.push((child_path.clone(), child.to_string()));
            if !covered.contains(child) {
                pending.push((child.to_string(), child_path));
            }
        }
    }
    placed.sort();
    Ok(placed)
}

fn write_placements(kit: &Kit, folder: &Path) -> Result<()> {
    let text: String = placements(kit)?.iter().map(|(path, cell)| format!("{path} {cell}\n")).collect();
    let file = folder.join(PLACED);
    std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))
}

/// Flattens the macro's layout with its labels and extracts it, keeping Magic's `.ext` file:
/// every node with all its labels, its capacitance to the substrate and its couplings.
fn extract_whole(kit: &Kit, scratch: &Path, folder: &Path) -> Result<WholeReport> {
    let cells = closure(kit, MACRO)?;
    let dir = stage(kit, scratch, "whole", &cells)?;
    let script = render_with(&dir, MACRO, None, None, true, true, &[])?;
    let run = run_magic(kit, &dir, &script, &format!("{MACRO}_flat.ext"))?;
    let file = folder.join(WHOLE);
    std::fs::copy(&run.output, &file).with_context(|| format!("cannot copy {} to {}", run.output.display(), file.display()))?;
    std::fs::remove_dir_all(&dir).ok();
    Ok(WholeReport { file, seconds: run.seconds })
}

#[cfg(test)]
pub(crate) fn extract_block(
    kit: &Kit,
    reference: &Netlist,
    block: &str,
    scratch: &Path,
    folder: &Path,
) -> Result<(PathBuf, Flat, f64)> {
    let cell = magic_name(block);
    let kit_ports = reference
        .get(block)
        .with_context(|| format!("in {}", kit.macro_spice().display()))?
        .ports
        .clone();
    let extracted = extract_flat(kit, scratch, block, &cell, None, false, &[])?;
    let subckt = block_subckt(block, &extracted.flat, &kit_ports)?;
    let mut netlist = Netlist::default();
    netlist.subckts.insert(block.to_string(), subckt);
    let file = folder.join(format!("{block}.spice"));
    let header = format!(
        "* {block}: Magic hierarchical extraction of {cell}.mag netlisted flat, C and coupling C, no R\n\
         * Geometry in microns for .option scale=1u.\n"
    );
    std::fs::write(&file, write_netlist(&netlist, block, &header)?)
        .with_context(|| format!("cannot write {}", file.display()))?;
    Ok((file, extracted.flat, extracted.seconds))
}

/// One subcircuit under the kit's name, with the kit's ports in the kit's order.
pub fn block_subckt(block: &str, flat: &Flat, kit_ports: &[String]) -> Result<Subckt> {
    let nets: BTreeSet<&str> = flat
        .devices
        .iter()
        .flat_map(|device| device.device.nodes.iter().map(String::as_str))
        .chain(
            flat.capacitors
                .iter()
                .flat_map(|capacitor| [capacitor.a.as_str(), capacitor.b.as_str()]),
        )
        .collect();
    let mut ports = Vec::new();
    for port in kit_ports {
        let port = port.to_ascii_lowercase();
        if !nets.contains(port.as_str()) {
            bail!("block {block}: the kit's port {port} has no label in the layout");
        }
        ports.push(port);
    }
    Ok(flat_subckt(flat, block, ports))
}

fn nets_of(subckt: &Subckt) -> BTreeSet<String> {
    let mut nets: BTreeSet<String> = subckt.ports.iter().cloned().collect();
    for element in &subckt.elements {
        match element {
            Element::Device(device) => nets.extend(device.nodes.iter().cloned()),
            Element::Instance(instance) => nets.extend(instance.nodes.iter().cloned()),
            Element::Capacitor(capacitor) => {
                nets.insert(capacitor.a.clone());
                nets.insert(capacitor.b.clone());
            }
        }
    }
    nets
}

/// SPICE text of `netlist` with `top` last, geometry in microns.
fn write_netlist(netlist: &Netlist, top: &str, header: &str) -> Result<String> {
    let mut text = header.to_string();
    let mut order: Vec<&Subckt> = netlist.subckts.values().filter(|subckt| subckt.name != top).collect();
    order.push(netlist.get(top)?);
    for subckt in order {
        text.push('\n');
        write_subckt(&mut text, subckt)?;
    }
    Ok(text)
}

fn write_subckt(text: &mut String, subckt: &Subckt) -> Result<()> {
    let mut spelled: HashMap<String, String> = HashMap::new();
    for net in nets_of(subckt) {
        let name = spice_name(&net);
        if let Some(other) = spelled.insert(name.clone(), net.clone()) {
            bail!(
                "subcircuit {}: nets {other} and {net} are both written {name}",
                subckt.name
            );
        }
    }
    let mut line = format!(".subckt {}", subckt.name);
    for port in &subckt.ports {
        let _ = write!(line, " {}", spice_name(port));
    }
    push_wrapped(text, &line);
    for element in &subckt.elements {
        match element {
            Element::Device(device) => {
                push_wrapped(
                    text,
                    &device_line(strip_letter(&device.name, 'x'), device, &device.nodes, ""),
                );
            }
            Element::Instance(instance) => {
                let mut line = format!("X{}", spice_name(&short_instance(&instance.name)));
                for node in &instance.nodes {
                    let _ = write!(line, " {}", spice_name(node));
                }
                let _ = write!(line, " {}", instance.cell);
                push_wrapped(text, &line);
            }
            Element::Capacitor(capacitor) => {
                let line = format!(
                    "C{} {} {} {}",
                    strip_letter(&capacitor.name, 'c'),
                    spice_name(&capacitor.a),
                    spice_name(&capacitor.b),
                    femto(capacitor.value)
                );
                push_wrapped(text, &line);
            }
        }
    }
    text.push_str(".ends\n");
    Ok(())
}

fn strip_letter(name: &str, letter: char) -> &str {
    name.strip_prefix(letter)
        .filter(|rest| !rest.is_empty())
        .unwrap_or(name)
}

fn short_instance(name: &str) -> String {
    let name = strip_letter(name, 'x');
    let prefix = format!("{}_", MACRO.to_ascii_lowercase());
    name.strip_prefix(&prefix).unwrap_or(name).to_string()
}

fn femto(farads: f64) -> String {
    let text = format!("{:.6}", farads * 1e15);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    match text {
        "" | "-0" => "0".into(),
        other => format!("{other}f"),
    }
}

/// Lines of at most about 100 characters, continued with `+`.
fn push_wrapped(text: &mut String, line: &str) {
    let mut width = 0;
    for (index, word) in line.split_whitespace().enumerate() {
        if index > 0 {
            if width + word.len() > 100 {
                text.push_str("\n+ ");
                width = 2;
            } else {
                text.push(' ');
                width += 1;
            }
        }
        text.push_str(word);
        width += word.len();
    }
    text.push('\n');
}

/// Reads a netlist and flattens `top`; errors name the file.
pub fn read_flat(path: &Path, top: &str, units: Units) -> Result<Flat> {
    let netlist = Netlist::read(path, units)?;
    netlist
        .flatten(top, &mut |_, _| Keep::All)
        .with_context(|| format!("in {}", path.display()))
}

fn is_ground(net: &str) -> bool {
    matches!(net, "gnd" | "vsubs" | "0")
}

fn capacitance_split(flat: &Flat) -> (f64, f64) {
    let mut coupling = 0.0;
    let mut grounded = 0.0;
    for capacitor in &flat.capacitors {
        match (is_ground(&capacitor.a), is_ground(&capacitor.b)) {
            (false, false) => coupling += capacitor.value,
            (true, true) => {}
            _ => grounded += capacitor.value,
        }
    }
    (coupling, grounded)
}

fn net_count(flat: &Flat) -> usize {
    let mut nets = BTreeSet::new();
    for device in &flat.devices {
        nets.extend(device.device.nodes.iter().map(String::as_str));
    }
    for capacitor in &flat.capacitors {
        nets.insert(capacitor.a.as_str());
        nets.insert(capacitor.b.as_str());
    }
    nets.len()
}

// DEVICE CHECK

/// The class a model belongs to, and the table entry that put it there.
fn model_class(model: &str) -> (&str, Option<&'static Equivalence>) {
    match EQUIVALENT_MODELS.iter().find(|pair| pair.magic == model) {
        Some(pair) => (pair.kit, Some(pair)),
        None => (model, None),
    }
}

/// Per model class and L (picometres), the count of each finger width (picometres).
type Inventory = BTreeMap<(String, i64), BTreeMap<i64, usize>>;

fn picometres(metres: f64) -> i64 {
    (metres * 1e12).round() as i64
}

fn whole(value: f64, what: &str, path: &str) -> Result<usize> {
    let rounded = value.round();
    if rounded < 1.0 || (value - rounded).abs() > 1e-9 {
        bail!("device {path}: {what}={value} is not a whole number of at least 1");
    }
    Ok(rounded as usize)
}

fn inventory(flat: &Flat, pairs: &mut Pairs) -> Result<Inventory> {
    let mut inventory = Inventory::new();
    for flat_device in &flat.devices {
        let device = &flat_device.device;
        let copies = whole(device.m, "m", &flat_device.path)?;
        let fingers = whole(device.nf, "nf", &flat_device.path)?;
        let (class, pair) = model_class(&device.model);
        if let Some(pair) = pair {
            *pairs.entry((pair.magic.to_string(), pair.kit.to_string())).or_insert(0) += copies * fingers;
        }
        let widths = inventory.entry((class.to_string(), picometres(device.l))).or_default();
        *widths.entry(picometres(device.w / fingers as f64)).or_insert(0) += copies * fingers;
    }
    Ok(inventory)
}

fn expanded_count(flat: &Flat) -> usize {
    flat.devices
        .iter()
        .map(|flat| (flat.device.m * flat.device.nf).round().max(0.0) as usize)
        .sum()
}

#[derive(Debug, Clone)]
pub struct DeviceMatch {
    /// Transistors with multipliers and fingers expanded.
    pub kit: usize,
    pub ours: usize,
    pub pairs: Pairs,
}

fn microns(picometres: i64) -> String {
    let text = format!("{:.4}", picometres as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Compares transistors by model class, L and finger width, with `m` and `nf` expanded.
pub fn compare_devices(block: &str, kit: &Flat, ours: &Flat) -> Result<DeviceMatch> {
    let mut unused = BTreeMap::new();
    let mut pairs = BTreeMap::new();
    let kit_inventory = inventory(kit, &mut unused)?;
    let our_inventory = inventory(ours, &mut pairs)?;
    let count = |inventory: &Inventory| inventory.values().flat_map(|widths| widths.values()).sum::<usize>();
    let mut differences = Vec::new();
    let keys: BTreeSet<&(String, i64)> = kit_inventory.keys().chain(our_inventory.keys()).collect();
    let empty = BTreeMap::new();
    for key in keys {
        let theirs = kit_inventory.get(key).unwrap_or(&empty);
        let mine = our_inventory.get(key).unwrap_or(&empty);
        let widths: BTreeSet<&i64> = theirs.keys().chain(mine.keys()).collect();
        let mut parts = Vec::new();
        for width in widths {
            let a = theirs.get(width).copied().unwrap_or(0);
            let b = mine.get(width).copied().unwrap_or(0);
            if a != b {
                parts.push(format!("W={} um kit {a} ours {b}", microns(*width)));
            }
        }
        if !parts.is_empty() {
            differences.push(format!("{} L={} um: {}", key.0, microns(key.1), parts.join(", ")));
        }
    }
    if kit.devices.is_empty() {
        bail!("{block}: the kit's subcircuit has no transistors");
    }
    if !differences.is_empty() {
        bail!("{block}: devices differ from the kit's: {}", differences.join("; "));
    }
    Ok(DeviceMatch {
        kit: count(&kit_inventory),
        ours: count(&our_inventory),
        pairs,
    })
}

// TERMINAL COUNTS

/// Compares device terminals on each (kit net, our net) pair, with multipliers and fingers expanded.
pub fn check_terminals(kit: &Flat, ours: &Flat, nets: &[(String, String)], ours_name: &str) -> Result<()> {
    if nets.is_empty() {
        bail!("{ours_name}: no nets to compare");
    }
    let kit_counts = kit.terminal_counts();
    let our_counts = ours.terminal_counts();
    let mut problems = Vec::new();
    for (kit_net, our_net) in nets {
        let theirs = kit_counts.get(&kit_net.to_ascii_lowercase()).copied().unwrap_or(0.0);
        let mine = our_counts.get(&our_net.to_ascii_lowercase()).copied().unwrap_or(0.0);
        if theirs == 0.0 {
            problems.push(format!("the kit's net {kit_net} has no device terminal"));
        } else if theirs != mine {
            problems.push(format!(
                "{ours_name}: net {our_net} has {mine} device terminals, the kit's net {kit_net} has {theirs}"
            ));
        }
    }
    if !problems.is_empty() {
        bail!("terminal counts differ:\n{}", problems.join("\n"));
    }
    Ok(())
}

// BIT CELLS

fn cell_kind(variant: &str) -> Option<&'static str> {
    let base = match variant.rsplit_once('_') {
        Some((base, number)) if !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()) => base,
        _ => variant,
    };
    BIT_CELL_KINDS.iter().copied().find(|kind| *kind == base)
}

/// Bit cell variants that the macro's layout places, each found at least once per kind.
fn bit_cell_variants(kit: &Kit) -> Result<Vec<String>> {
    let used = closure(kit, MACRO)?;
    let variants: Vec<String> = used.into_iter().filter(|cell| cell_kind(cell).is_some()).collect();
    for kind in BIT_CELL_KINDS {
        if !variants.iter().any(|variant| cell_kind(variant) == Some(kind)) {
            bail!("the macro's layout places no variant of {kind}");
        }
    }
    Ok(variants)
}

pub(crate) fn is_short(length: f64) -> bool {
    (length - 0.08e-6).abs() < 1e-12
}

fn describe_short(flat: &Flat) -> Vec<String> {
    flat.devices
        .iter()
        .filter(|flat| is_short(flat.device.l))
        .map(|flat| {
            let device = &flat.device;
            let model = device.model.trim_start_matches("sky130_fd_pr__");
            format!(
                "{model} {} {} {} W={}",
                device.nodes[0],
                device.nodes[1],
                device.nodes[2],
                microns(picometres(device.w))
            )
        })
        .collect()
}

fn check_bit_cell(kit: &Kit, reference: &Netlist, variant: &str, scratch: &Path) -> Result<(CellReport, Pairs)> {
    let kind = cell_kind(variant).ok_or_else(|| anyhow!("{variant} is not a bit cell"))?;
    let extracted = extract_flat(kit, scratch, variant, variant, None, false, &[])?;
    let ours = extracted.flat;
    let theirs = reference.flatten(kind, &mut |_, _| Keep::All)?;
    let (mismatch, met) = match compare_devices(variant, &theirs, &ours) {
        Ok(matched) => (Vec::new(), matched.pairs),
        Err(error) => (vec![format!("{error:#}")], BTreeMap::new()),
    };
    let report = CellReport {
        kind: kind.to_string(),
        variant: variant.to_string(),
        devices: ours.devices.len(),
        seconds: extracted.seconds,
        mismatch,
        short_kit: describe_short(&theirs),
        short_ours: describe_short(&ours),
    };
    Ok((report, met))
}

// LAYOUT FILES

#[derive(Debug, Clone)]
struct MagUse {
    cell: String,
    /// The `use` block as written: timestamp, transform and box lines.
    lines: Vec<String>,
    transform: [i64; 6],
}

#[derive(Debug, Clone)]
struct MagLabel {
    name: String,
    layer: String,
    rect: [i64; 4],
}

#[derive(Debug, Clone, Default)]
struct Mag {
    magscale: String,
    uses: Vec<MagUse>,
    labels: Vec<MagLabel>,
    fixed_bbox: Option<[i64; 4]>,
}

fn numbers<const N: usize>(tokens: &[&str]) -> Option<[i64; N]> {
    if tokens.len() < N {
        return None;
    }
    let mut values = [0i64; N];
    for (value, token) in values.iter_mut().zip(tokens) {
        *value = token.parse().ok()?;
    }
    Some(values)
}

fn read_mag(path: &Path) -> Result<Mag> {
    let text = std::fs::read_to_string(path).with_context(|| format!("missing kit layout {}", path.display()))?;
    parse_mag(&text).with_context(|| format!("in {}", path.display()))
}

fn parse_mag(text: &str) -> Result<Mag> {
    let mut mag = Mag::default();
    let mut current: Option<MagUse> = None;
    for (index, line) in text.lines().enumerate() {
        let garbled = || anyhow!("line {}: cannot read {line}", index + 1);
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let Some(&head) = tokens.first() else { continue };
        if let Some(open) = current.as_mut() {
            match head {
                "timestamp" | "box" => {
                    open.lines.push(line.to_string());
                    continue;
                }
                "transform" => {
                    open.transform = numbers::<6>(&tokens[1..]).ok_or_else(garbled)?;
                    open.lines.push(line.to_string());
                    continue;
                }
                "array" => bail!("line {}: arrayed use is not handled: {line}", index + 1),
                _ => mag.uses.push(current.take().expect("open use")),
            }
        }
        match head {
            "magscale" => mag.magscale = tokens[1..].join(" "),
            "use" => {
                let cell = tokens.get(1).ok_or_else(garbled)?.to_string();
                current = Some(MagUse {
                    cell,
                    lines: Vec::new(),
                    transform: [1, 0, 0, 0, 1, 0],
                });
            }
            "rlabel" | "flabel" => {
                let layer = tokens.get(1).ok_or_else(garbled)?.to_string();
                let start = if tokens.get(2) == Some(&"s") { 3 } else { 2 };
                let rect = numbers::<4>(tokens.get(start..).unwrap_or(&[])).ok_or_else(garbled)?;
                let skip = if head == "rlabel" { start + 5 } else { start + 10 };
                let name = tokens.get(skip..).map(|rest| rest.join(" ")).unwrap_or_default();
                if name.is_empty() {
                    return Err(garbled());
                }
                mag.labels.push(MagLabel { name, layer, rect });
            }
            "string" if tokens.get(1) == Some(&"FIXED_BBOX") => {
                mag.fixed_bbox = Some(numbers::<4>(&tokens[2..]).ok_or_else(garbled)?);
            }
            _ => {}
        }
    }
    if let Some(open) = current {
        mag.uses.push(open);
    }
    Ok(mag)
}

fn apply(transform: &[i64; 6], rect: &[i64; 4]) -> [i64; 4] {
    let [a, b, c, d, e, f] = *transform;
    let corner = |x: i64, y: i64| (a * x + b * y + c, d * x + e * y + f);
    let (x1, y1) = corner(rect[0], rect[1]);
    let (x2, y2) = corner(rect[2], rect[3]);
    [x1.min(x2), y1.min(y2), x1.max(x2), y1.max(y2)]
}

// TILE

struct TilePlan {
    mag: String,
    cells: BTreeSet<String>,
    labels: Vec<Label>,
    /// Left edge of each middle-column line, for layout order.
    line_x: BTreeMap<String, i64>,
}

/// A tile of the array's bottom rows from column `first`, placed with the array's own `use` blocks.
fn plan_tile(kit: &Kit, first: usize) -> Result<TilePlan> {
    let array_path = mag_path(kit, &magic_name(ARRAY));
    let array = read_mag(&array_path)?;
    let mut placed: BTreeMap<(usize, usize), (MagUse, Mag)> = BTreeMap::new();
    let mut cell_files: HashMap<String, Mag> = HashMap::new();
    let mut boxes = Vec::new();
    for instance in &array.uses {
        if !cell_files.contains_key(&instance.cell) {
            let path = mag_path(kit, &instance.cell);
            let mag = read_mag(&path)?;
            if mag.fixed_bbox.is_none() {
                bail!("{} has no FIXED_BBOX", path.display());
            }
            if mag.magscale != array.magscale {
                bail!(
                    "{} has magscale {} and {} has {}",
                    path.display(),
                    mag.magscale,
                    array_path.display(),
                    array.magscale
                );
            }
            cell_files.insert(instance.cell.clone(), mag);
        }
        let bbox = cell_files[&instance.cell].fixed_bbox.expect("checked");
        boxes.push((apply(&instance.transform, &bbox), bbox, instance));
    }
    let left = boxes
        .iter()
        .map(|(placed, ..)| placed[0])
        .min()
        .ok_or_else(|| anyhow!("{} places no cells", array_path.display()))?;
    let bottom = boxes.iter().map(|(placed, ..)| placed[1]).min().expect("not empty");
    for (area, bbox, instance) in &boxes {
        let width = bbox[2] - bbox[0];
        let height = bbox[3] - bbox[1];
        if (area[0] - left) % width != 0 || (area[1] - bottom) % height != 0 {
            bail!(
                "{}: cell {} is off the {width} by {height} grid",
                array_path.display(),
                instance.cell
            );
        }
        let column = ((area[0] - left) / width) as usize;
        let row = ((area[1] - bottom) / height) as usize;
        if row < TILE_ROWS && (first..first + TILE_COLUMNS).contains(&column) {
            let column = column - first;
            if !instance.cell.starts_with(BIT_CELL) || cell_kind(&instance.cell) != Some(BIT_CELL) {
                bail!(
                    "{}: row {row} column {column} holds {}, not a {BIT_CELL}",
                    array_path.display(),
                    instance.cell
                );
            }
            let mag = cell_files[&instance.cell].clone();
            if placed.insert((row, column), ((*instance).clone(), mag)).is_some() {
                bail!("{}: two cells at row {row} column {column}", array_path.display());
            }
        }
    }
    if placed.len() != TILE_ROWS * TILE_COLUMNS {
        bail!(
            "{}: found {} of the {} tile cells",
            array_path.display(),
            placed.len(),
            TILE_ROWS * TILE_COLUMNS
        );
    }

    // Layout text
    let mut mag = format!("magic\ntech sky130A\nmagscale {}\ntimestamp 0\n", array.magscale);
    let mut cells = BTreeSet::new();
    for ((row, column), (instance, _)) in &placed {
        let _ = writeln!(mag, "use {} cell_r{row}_c{column}", instance.cell);
        for line in &instance.lines {
            let _ = writeln!(mag, "{line}");
        }
        cells.insert(instance.cell.clone());
    }
    mag.push_str("<< end >>\n");

    // Net labels
    let find = |cell: &Mag, name: &str| -> Result<Vec<MagLabel>> {
        let found: Vec<MagLabel> = cell.labels.iter().filter(|label| label.name == name).cloned().collect();
        if found.is_empty() {
            bail!("the bit cell has no label {name}");
        }
        Ok(found)
    };
    let array_label = |name: &str| -> Result<[i64; 4]> {
        array
            .labels
            .iter()
            .find(|label| label.name == name)
            .map(|label| label.rect)
            .ok_or_else(|| anyhow!("{} has no label {name}", array_path.display()))
    };
    let mut labels = Vec::new();
    let mut line_x = BTreeMap::new();
    for column in 0..TILE_COLUMNS {
        let (instance, cell) = &placed[&(0, column)];
        for line in LINES {
            let label = &find(cell, line)?[0];
            let rect = apply(&instance.transform, &label.rect);
            let (port, side) = (&line[2..], &line[..2]);
            let kit_rect = array_label(&format!("{side}_{port}_{}", first + column))?;
            if kit_rect[0] != rect[0] || kit_rect[2] != rect[2] {
                bail!(
                    "{}: {side}_{port}_{} does not lie on column {}'s {line}",
                    array_path.display(),
                    first + column,
                    first + column
                );
            }
            let name = format!("{line}_c{column}");
            if column == TILE_COLUMNS / 2 {
                line_x.insert(name.clone(), rect[0]);
            }
            labels.push(Label {
                name,
                layer: label.layer.clone(),
                x1: rect[0],
                y1: rect[1],
                x2: rect[2],
                y2: rect[3],
            });
        }
    }
    for row in 0..TILE_ROWS {
        let (instance, cell) = &placed[&(row, 0)];
        for port in ["0", "1"] {
            let line = format!("wl{port}");
            let label = &find(cell, &line)?[0];
            let rect = apply(&instance.transform, &label.rect);
            let kit_rect = array_label(&format!("wl_{port}_{row}"))?;
            if kit_rect[1] != rect[1] || kit_rect[3] != rect[3] {
                bail!(
                    "{}: wl_{port}_{row} does not lie on row {row}'s {line}",
                    array_path.display()
                );
            }
            labels.push(Label {
                name: format!("{line}_r{row}"),
                layer: label.layer.clone(),
                x1: rect[0],
                y1: rect[1],
                x2: rect[2],
                y2: rect[3],
            });
        }
    }
    // Every cell's supply pieces are labelled, so ext2spice joins them as the array's rails do.
    for (instance, cell) in placed.values() {
        for supply in ["vdd", "gnd"] {
            for label in find(cell, supply)? {
                let rect = apply(&instance.transform, &label.rect);
                labels.push(Label {
                    name: supply.into(),
                    layer: label.layer.clone(),
                    x1: rect[0],
                    y1: rect[1],
                    x2: rect[2],
                    y2: rect[3],
                });
            }
        }
    }
    Ok(TilePlan {
        mag,
        cells,
        labels,
        line_x,
    })
}

pub fn tile_ports() -> Vec<String> {
    let mut ports = Vec::new();
    for column in 0..TILE_COLUMNS {
        ports.extend(LINES.iter().map(|line| format!("{line}_c{column}")));
    }
    for row in 0..TILE_ROWS {
        ports.push(format!("wl0_r{row}"));
        ports.push(format!("wl1_r{row}"));
    }
    ports.push("vdd".into());
    ports.push("gnd".into());
    ports
}

/// First array column of the tiles: the one named `tile` has an even middle column, as the
/// victim's, and `tile_odd` an odd one.
pub const TILES: [(&str, usize); 2] = [("tile", 1), ("tile_odd", 0)];

pub(crate) fn extract_tile(
    kit: &Kit,
    reference: &Netlist,
    scratch: &Path,
    folder: &Path,
    name: &str,
    first: usize,
) -> Result<TileReport> {
    let plan = plan_tile(kit, first)?;
    let extracted = extract_flat(
        kit,
        scratch,
        name,
        TILE_CELL,
        Some((TILE_CELL, &plan.mag, &plan.cells)),
        true,
        &plan.labels,
    )?;
    let mut flat = extracted.flat;
    name_tile_nets(&mut flat).context("in the tile's netlist")?;

    let file = folder.join(format!("{name}.spice"));
    let subckt = flat_subckt(&flat, TILE_SUBCKT, tile_ports());
    let mut netlist = Netlist::default();
    netlist.subckts.insert(TILE_SUBCKT.into(), subckt);
    let header = format!(
        "* {TILE_ROWS} rows by {TILE_COLUMNS} columns of the bit cell array, Magic flat extraction, C and coupling C, no R\n\
         * Geometry in microns for .option scale=1u.\n"
    );
    std::fs::write(&file, write_netlist(&netlist, TILE_SUBCKT, &header)?)
        .with_context(|| format!("cannot write {}", file.display()))?;

    let middle = TILE_COLUMNS / 2;
    let mut lines: Vec<String> = LINES.iter().map(|line| format!("{line}_c{middle}")).collect();
    lines.sort_by_key(|line| plan.line_x[line]);
    let mut counts = Vec::new();
    for line in &lines {
        let reached = cells_on_line(&flat, line);
        if reached != TILE_ROWS {
            bail!("{}: {line} reaches {reached} cells, not {TILE_ROWS}", file.display());
        }
        counts.push(reached);
    }
    let kit_cell = reference.flatten(BIT_CELL, &mut |_, _| Keep::All)?;
    let short_kit = kit_cell.devices.iter().filter(|flat| is_short(flat.device.l)).count() * TILE_ROWS * TILE_COLUMNS;
    let short_devices: Vec<&crate::netlist::Device> = flat
        .devices
        .iter()
        .map(|flat| &flat.device)
        .filter(|device| is_short(device.l))
        .collect();
    let short_on_lines = lines
        .iter()
        .map(|line| {
            short_devices
                .iter()
                .filter(|device| device.nodes[..3].contains(line))
                .count()
        })
        .collect();
    let report = TileReport {
        short: short_devices.len(),
        short_kit,
        short_on_lines,
        file,
        devices: flat.devices.len(),
        nets: net_count(&flat),
        seconds: extracted.seconds,
        table: coupling_table(&flat, &lines),
        lines,
        cells: counts,
    };
    Ok(report)
}

/// Names each cell's storage nodes from its access devices; Q is the node BL0's device reaches.
pub fn name_tile_nets(flat: &mut Flat) -> Result<()> {
    let mut map: HashMap<String, String> = HashMap::new();
    for row in 0..TILE_ROWS {
        for column in 0..TILE_COLUMNS {
            for (line, word, node) in [
                ("bl0", "wl0", "q"),
                ("br0", "wl0", "qb"),
                ("bl1", "wl1", "q"),
                ("br1", "wl1", "qb"),
            ] {
                let line = format!("{line}_c{column}");
                let word = format!("{word}_r{row}");
                let reached = access_nodes(flat, &line, &word);
                let [inner] = reached.as_slice() else {
                    bail!("{line} has {} access devices gated by {word}, not 1", reached.len());
                };
                let name = format!("{node}_r{row}_c{column}");
                match map.get(inner) {
                    Some(known) if *known != name => bail!("node {inner} is both {known} and {name}"),
                    _ => {}
                }
                map.insert(inner.clone(), name);
            }
        }
    }
    let mut targets = BTreeSet::new();
    for target in map.values() {
        targets.insert(target.clone());
    }
    if targets.len() != map.len() {
        bail!("two storage nodes take the same name");
    }
    let existing: BTreeSet<String> = flat
        .devices
        .iter()
        .flat_map(|flat| flat.device.nodes.iter().cloned())
        .collect();
    for target in &targets {
        if existing.contains(target) && !map.contains_key(target) {
            bail!("net {target} already exists");
        }
    }
    flat.rename(&map);
    Ok(())
}

/// Source or drain nodes, away from `line`, of devices gated by `word` that touch `line`.
fn access_nodes(flat: &Flat, line: &str, word: &str) -> Vec<String> {
    let mut nodes = Vec::new();
    for device in &flat.devices {
        let [drain, gate, source, _] = &device.device.nodes;
        if gate != word {
            continue;
        }
        if drain == line && source != line {
            nodes.push(source.clone());
        } else if source == line && drain != line {
            nodes.push(drain.clone());
        }
    }
    nodes
}

/// Rows whose access device, gated by a word line of that row, has a terminal on `line`.
pub fn cells_on_line(flat: &Flat, line: &str) -> usize {
    let mut rows = BTreeSet::new();
    for device in &flat.devices {
        let [drain, gate, source, _] = &device.device.nodes;
        if drain != line && source != line {
            continue;
        }
        for row in 0..TILE_ROWS {
            if *gate == format!("wl0_r{row}") || *gate == format!("wl1_r{row}") {
                rows.insert(row);
            }
        }
    }
    rows.len()
}

fn flat_subckt(flat: &Flat, name: &str, ports: Vec<String>) -> Subckt {
    let mut elements = Vec::new();
    for device in &flat.devices {
        let mut device = device.device.clone();
        device.name = device.name.replace('/', ".");
        elements.push(Element::Device(device));
    }
    for capacitor in &flat.capacitors {
        elements.push(Element::Capacitor(crate::netlist::Capacitor {
            name: capacitor.path.replace('/', "."),
            a: capacitor.a.clone(),
            b: capacitor.b.clone(),
            value: capacitor.value,
        }));
    }
    Subckt {
        name: name.into(),
        ports,
        elements,
    }
}

/// Capacitance from each of `lines` to every other net it reaches, named nets first.
fn coupling_table(flat: &Flat, lines: &[String]) -> Vec<(String, Vec<f64>)> {
    let mut table: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for capacitor in &flat.capacitors {
        for (index, line) in lines.iter().enumerate() {
            let other = if capacitor.a == *line {
                &capacitor.b
            } else if capacitor.b == *line {
                &capacitor.a
            } else {
                continue;
            };
            if other == line {
                continue;
            }
            table.entry(other.clone()).or_insert_with(|| vec![0.0; lines.len()])[index] += capacitor.value;
        }
    }
    let order = tile_ports();
    let rank = |net: &str| -> (usize, String) {
        match order.iter().position(|port| port == net) {
            Some(position) => (position, String::new()),
            None if net.starts_with('q') => (order.len(), net.to_string()),
            None => (order.len() + 1, net.to_string()),
        }
    };
    let mut rows: Vec<(String, Vec<f64>)> = table
        .into_iter()
        .filter(|(_, values)| values.iter().any(|value| *value != 0.0))
        .collect();
    rows.sort_by_key(|(net, _)| rank(net));
    rows
}

// SUMMARY

impl Summary {
    pub fn markdown(&self) -> String {
        let mut text = String::from("# Extraction\n\n");
        text.push_str(
            "Every block is extracted hierarchically by Magic with C and coupling C and without R, \
             and netlisted twice from the same extraction: hierarchically, for the devices and the \
             cell hierarchy, and flat, for the capacitors, because the capacitors of the hierarchical \
             netlist do not add up to the flat one at cell boundaries. Devices are counted with `m` \
             and `nf` expanded. Coupling C is the sum of the capacitors between two nets of which \
             neither is ground.\n\n",
        );
        text.push_str("## Blocks\n\n| Block | Devices | Kit devices | Nets | Coupling C (fF) | C to gnd (fF) | Seconds | Device check |\n");
        text.push_str("|---|---|---|---|---|---|---|---|\n");
        for block in &self.blocks {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {:.2} | {:.2} | {:.1} | {} |",
                block.name,
                block.devices,
                block.kit_devices,
                block.nets,
                block.coupling * 1e15,
                block.grounded * 1e15,
                block.seconds,
                if block.mismatch.is_empty() {
                    "match".to_string()
                } else {
                    block.mismatch.join("; ")
                }
            );
        }

        text.push_str(
            "\n## Bit cells\n\n| Cell | Kit subcircuit | Devices | Seconds | Device check |\n|---|---|---|---|---|\n",
        );
        for cell in &self.cells {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.1} | {} |",
                cell.variant,
                cell.kind,
                cell.devices,
                cell.seconds,
                if cell.mismatch.is_empty() {
                    "match".to_string()
                } else {
                    cell.mismatch.join("; ")
                }
            );
        }
        text.push_str(
            "\nThe L = 0.08 um devices of the kit's subcircuits (drain, gate, source) and what Magic extracted for them:\n\n",
        );
        for cell in &self.cells {
            let _ = writeln!(text, "- {} in the kit: {}", cell.kind, list_or_none(&cell.short_kit));
            let _ = writeln!(
                text,
                "- {} from Magic: {}",
                cell.variant,
                list_or_none(&cell.short_ours)
            );
        }

        let _ = writeln!(
            text,
            "\n## Whole macro\n\nThe layout of the whole macro, flattened with its labels, extracted in {:.1} s to `{}`.",
            self.whole.seconds,
            self.whole.file.file_name().unwrap_or_default().to_string_lossy()
        );

        let tile = &self.tiles[0];
        let _ = write!(
            text,
            "\n## Bit cell tile\n\n`{}` holds {} devices on {} nets ({:.1} s). \
             The table gives the capacitance in fF from each line of the middle column, in layout order from left to right, \
             to every other net of the tile. Each of these lines reaches {} cells.\n\n| Net |",
            tile.file.file_name().unwrap_or_default().to_string_lossy(),
            tile.devices,
            tile.nets,
            tile.seconds,
            TILE_ROWS,
        );
        for line in &tile.lines {
            let _ = write!(text, " {line} |");
        }
        text.push_str("\n|---|");
        for _ in &tile.lines {
            text.push_str("---|");
        }
        text.push('\n');
        let mut totals = vec![0.0; tile.lines.len()];
        for (net, values) in &tile.table {
            let _ = write!(text, "| {net} |");
            for (index, value) in values.iter().enumerate() {
                totals[index] += value;
                let _ = write!(text, " {:.3} |", value * 1e15);
            }
            text.push('\n');
        }
        text.push_str("| total |");
        for total in totals {
            let _ = write!(text, " {:.3} |", total * 1e15);
        }
        text.push('\n');
        let _ = write!(
            text,
            "\nThe tile holds {} devices of L = 0.08 um where {} separate kit cells hold {}. \
             A tap at a cell edge is one device with its abutting neighbour's once the layout is flat. \
             Of them",
            tile.short,
            TILE_ROWS * TILE_COLUMNS,
            tile.short_kit
        );
        let parts: Vec<String> = tile
            .lines
            .iter()
            .zip(&tile.short_on_lines)
            .map(|(line, count)| format!("{count} touch {line}"))
            .collect();
        let _ = writeln!(text, " {}.", parts.join(", "));

        text.push_str("\n## Model names\n\n");
        if self.pairs.is_empty() {
            text.push_str("No model names were paired.\n");
        } else {
            text.push_str("| Magic | Kit | Devices | Reason |\n|---|---|---|---|\n");
            for ((magic, kit), count) in &self.pairs {
                let reason = EQUIVALENT_MODELS
                    .iter()
                    .find(|pair| pair.magic == magic && pair.kit == kit)
                    .map(|pair| pair.reason)
                    .unwrap_or("");
                let _ = writeln!(text, "| {magic} | {kit} | {count} | {reason} |");
            }
        }
        text
    }
}

fn list_or_none(items: &[String]) -> String {
    if items.is_empty() {
        "none".into()
    } else {
        items.join(", ")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fresh_marker(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("axle-once-{}-{name}", std::process::id()));
        std::fs::remove_dir_all(&dir).ok();
        std::fs::create_dir_all(&dir).unwrap();
        dir.join("summary.md")
    }

    /// The failure of issue 31's first submission: two tests found no extraction at once and
    /// ran Magic twice in the same job folders.
    #[test]
    fn threads_asking_at_once_run_the_extraction_once() {
        let marker = fresh_marker("threads");
        let runs = std::sync::atomic::AtomicUsize::new(0);
        std::thread::scope(|scope| {
            for _ in 0..4 {
                scope.spawn(|| {
                    once(&marker, || {
                        runs.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                        std::thread::sleep(std::time::Duration::from_millis(200));
                        std::fs::write(&marker, "done").unwrap();
                        Ok(())
                    })
                    .unwrap();
                });
            }
        });
        assert_eq!(runs.into_inner(), 1);
    }

    #[test]
    fn a_failed_extraction_is_run_again_and_a_missing_summary_fails() {
        let marker = fresh_marker("failed");
        assert!(once(&marker, || bail!("Magic failed")).is_err());
        let error = once(&marker, || Ok(())).unwrap_err();
        assert!(format!("{error}").contains("missing after the run"), "{error}");
        once(&marker, || Ok(std::fs::write(&marker, "done")?)).unwrap();
        once(&marker, || panic!("a finished extraction is not run again")).unwrap();
    }

    const KIT: &str = "\
.SUBCKT inv A Z vdd gnd
Xp Z A vdd vdd sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=2
Xn Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ENDS
.SUBCKT top in out vdd gnd
Xa in mid vdd gnd inv
Xb mid out vdd gnd inv
.ENDS
";

    const OURS: &str = "\
.subckt top in out vdd gnd
X0 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.12u l=0.15u
X1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.12u l=0.15u
X2 mid in gnd gnd sky130_fd_pr__special_nfet_01v8 w=0.36u l=0.15u
X3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.12u l=0.15u
X4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.12u l=0.15u
X5 out mid gnd gnd sky130_fd_pr__special_nfet_01v8 w=0.36u l=0.15u
C0 mid gnd 1.2f
.ends
";

    fn flat(text: &str, units: Units, top: &str) -> Flat {
        Netlist::parse(text, units)
            .unwrap()
            .flatten(top, &mut |_, _| Keep::All)
            .unwrap()
    }

    fn pairs(list: &[(&str, &str)]) -> Vec<(String, String)> {
        list.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect()
    }

    // TERMINAL COUNTS

    #[test]
    fn terminal_counts_match() {
        let kit = flat(KIT, Units::Scaled, "top");
        let ours = flat(OURS, Units::Si, "top");
        // The kit's m=2 pFET counts twice, as our two separate devices do.
        check_terminals(
            &kit,
            &ours,
            &pairs(&[("mid", "mid"), ("in", "in"), ("out", "out")]),
            "ours.spice",
        )
        .unwrap();
    }

    #[test]
    fn a_half_tap_left_over_is_a_difference() {
        let kit = flat(".subckt top bl gnd\nX0 gnd gnd bl gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.08 m=2\n.ends\n", Units::Scaled, "top");
        for m in ["1.5", "2.5"] {
            let ours = flat(&format!(".subckt top bl gnd\nX0 gnd gnd bl gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.08u m={m}\n.ends\n"), Units::Si, "top");
            let error = check_terminals(&kit, &ours, &pairs(&[("bl", "bl")]), "ours.spice").unwrap_err().to_string();
            assert!(error.contains(&format!("net bl has {m} device terminals")), "{error}");
        }
        let ours = flat(".subckt top bl gnd\nX0 gnd gnd bl gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.08u m=0.5\nX1 gnd gnd bl gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.08u m=1.5\n.ends\n", Units::Si, "top");
        check_terminals(&kit, &ours, &pairs(&[("bl", "bl")]), "ours.spice").unwrap();
    }

    #[test]
    fn short_counted_net_is_named_with_both_counts() {
        let kit = flat(KIT, Units::Scaled, "top");
        let short = OURS.replace("X4 out mid vdd vdd", "X4 out other vdd vdd");
        let ours = flat(&short, Units::Si, "top");
        let error = check_terminals(&kit, &ours, &pairs(&[("mid", "mid")]), "ours.spice")
            .unwrap_err()
            .to_string();
        assert!(error.contains("ours.spice"), "{error}");
        assert!(error.contains("net mid has 5"), "{error}");
        assert!(error.contains("kit's net mid has 6"), "{error}");

        // One count too many fails as well.
        let long = OURS.replace("X4 out other vdd vdd", "X4 out mid vdd vdd").replace(
            "C0 mid gnd 1.2f",
            "X6 mid in gnd gnd sky130_fd_pr__nfet_01v8 w=0.36u l=0.15u",
        );
        let ours = flat(&long, Units::Si, "top");
        let error = check_terminals(&kit, &ours, &pairs(&[("mid", "mid")]), "ours.spice")
            .unwrap_err()
            .to_string();
        assert!(error.contains("net mid has 7"), "{error}");
    }

    #[test]
    fn absent_nets_and_empty_lists_fail() {
        let kit = flat(KIT, Units::Scaled, "top");
        let ours = flat(OURS, Units::Si, "top");
        let error = check_terminals(&kit, &ours, &pairs(&[("mid", "nowhere")]), "ours.spice")
            .unwrap_err()
            .to_string();
        assert!(error.contains("net nowhere has 0"), "{error}");
        assert!(check_terminals(&kit, &ours, &pairs(&[("nowhere", "mid")]), "ours.spice").is_err());
        assert!(check_terminals(&kit, &ours, &[], "ours.spice").is_err());
    }

    #[test]
    fn garbled_netlist_names_file_and_line() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("garbled.spice");
        std::fs::write(&path, OURS.replace("X2 mid in gnd gnd", "X2 mid in gnd")).unwrap();
        let error = format!("{:#}", read_flat(&path, "top", Units::Si).unwrap_err());
        assert!(error.contains("garbled.spice"), "{error}");
        assert!(error.contains("line 4"), "{error}");
        let missing = folder.path().join("missing.spice");
        let error = format!("{:#}", read_flat(&missing, "top", Units::Si).unwrap_err());
        assert!(error.contains("missing.spice"), "{error}");
    }

    // DEVICE CHECK

    #[test]
    fn device_check_names_the_differing_width() {
        let kit = flat(KIT, Units::Scaled, "top");
        let wide = OURS.replacen("w=1.12u", "w=1.26u", 1);
        let error = compare_devices("toy", &kit, &flat(&wide, Units::Si, "top"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("toy"), "{error}");
        assert!(error.contains("sky130_fd_pr__pfet_01v8 L=0.15 um"), "{error}");
        assert!(error.contains("W=1.12 um kit 4 ours 3"), "{error}");
        assert!(error.contains("W=1.26 um kit 0 ours 1"), "{error}");

        // The same difference the other way round.
        let ours = flat(OURS, Units::Si, "top");
        let kit_wide = KIT.replace("W=1.12 L=0.15 m=2", "W=1.26 L=0.15 m=2");
        let error = compare_devices("toy", &flat(&kit_wide, Units::Scaled, "top"), &ours)
            .unwrap_err()
            .to_string();
        assert!(error.contains("W=1.12 um kit 0 ours 4"), "{error}");
    }

    #[test]
    fn multiplier_and_fingers_match_separate_devices() {
        let kit = flat(KIT, Units::Scaled, "top");
        let matched = compare_devices("toy", &kit, &flat(OURS, Units::Si, "top")).unwrap();
        assert_eq!((matched.kit, matched.ours), (6, 6));
        assert_eq!(
            matched.pairs[&(
                "sky130_fd_pr__special_nfet_01v8".to_string(),
                "sky130_fd_pr__nfet_01v8".to_string()
            )],
            2
        );

        let fingers = ".subckt top in out vdd gnd\n\
            X0 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.24u l=0.15u nf=2\n\
            X2 mid in gnd gnd sky130_fd_pr__nfet_01v8 w=0.36u l=0.15u\n\
            X3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.12u l=0.15u m=2\n\
            X5 out mid gnd gnd sky130_fd_pr__nfet_01v8 w=0.36u l=0.15u\n.ends\n";
        compare_devices("toy", &kit, &flat(fingers, Units::Si, "top")).unwrap();

        // A multiplier of the wrong size is caught.
        let error = compare_devices("toy", &kit, &flat(&fingers.replace("m=2", "m=3"), Units::Si, "top")).unwrap_err();
        assert!(error.to_string().contains("W=1.12 um kit 4 ours 5"), "{error}");
        let error =
            compare_devices("toy", &kit, &flat(&fingers.replace("m=2", "m=1.5"), Units::Si, "top")).unwrap_err();
        assert!(error.to_string().contains("m=1.5"), "{error}");
    }

    #[test]
    fn different_length_is_another_class() {
        let kit = flat(KIT, Units::Scaled, "top");
        let long = OURS.replacen("w=0.36u l=0.15u", "w=0.36u l=0.18u", 1);
        let error = compare_devices("toy", &kit, &flat(&long, Units::Si, "top"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("sky130_fd_pr__nfet_01v8 L=0.18 um: W=0.36 um kit 0 ours 1"),
            "{error}"
        );
    }

    // KIT FILES AND MAGIC LOGS

    #[test]
    fn missing_kit_files_are_named() {
        let root = tempfile::tempdir().unwrap();
        let kit = Kit {
            name: "nokit".into(),
            root: root.path().join("sky130A"),
        };
        let out = tempfile::tempdir().unwrap();
        let error = format!("{:#}", run(&kit, out.path()).unwrap_err());
        assert!(error.contains(&kit.macro_spice().display().to_string()), "{error}");

        std::fs::create_dir_all(kit.macro_spice().parent().unwrap()).unwrap();
        std::fs::write(kit.macro_spice(), KIT).unwrap();
        let error = format!("{:#}", run(&kit, out.path()).unwrap_err());
        let top = kit.mag_dir().join(format!("{MACRO}.mag"));
        assert!(error.contains(&top.display().to_string()), "{error}");
    }

    #[test]
    fn magic_log_failures() {
        let dir = Path::new("/tmp/job");
        let good = "Cell a read from path /tmp/job\nexttospice finished.\nAXLE-DONE\n";
        check_log(good, dir).unwrap();
        assert!(check_log("exttospice finished.\n", dir).is_err());
        assert!(check_log("AXLE-ERROR: no such cell\nAXLE-DONE\n", dir).is_err());
        assert!(check_log("Cell b couldn't be read\nAXLE-DONE\n", dir).is_err());
        assert!(check_log("Cell a read from path /opt/pdk/mag\nAXLE-DONE\n", dir).is_err());
        let garbled =
            "/opt/pdk/sky130A/libs.tech/magic/sky130A.tech, line 20: Not enough tokens for fet line\nAXLE-DONE\n";
        let error = check_log(garbled, dir).unwrap_err().to_string();
        assert!(error.contains("/tmp/job") && error.contains("line 20"), "{error}");
    }

    #[test]
    fn flat_output_line_numbers_are_the_file_lines() {
        let text = "* NGSPICE file\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1u l=0.15u\nC0 a 1f\n";
        let error = format!("{:#}", parse_flat_output(text).unwrap_err());
        assert!(error.starts_with("line 3:"), "{error}");
        assert!(parse_flat_output("* nothing\n").is_err());
    }

    #[test]
    fn layout_uses_and_labels_are_read() {
        let text = "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n\
            use cell_1  cell_0\ntimestamp 1\ntransform -1 0 1248 0 1 0\nbox -42 -105 650 421\n\
            << labels >>\nrlabel metal1 s 78 0 114 50 4 bl_0_0\nflabel metal2 s 1 2 3 4 0 FreeSans 44 0 0 0 WL0\n\
            << properties >>\nstring FIXED_BBOX 0 0 624 395\n<< end >>\n";
        let mag = parse_mag(text).unwrap();
        assert_eq!(mag.uses.len(), 1);
        assert_eq!(mag.uses[0].transform, [-1, 0, 1248, 0, 1, 0]);
        assert_eq!(apply(&mag.uses[0].transform, &[0, 0, 624, 395]), [624, 0, 1248, 395]);
        assert_eq!(mag.labels[0].name, "bl_0_0");
        assert_eq!(mag.labels[1].name, "WL0");
        assert_eq!(mag.fixed_bbox, Some([0, 0, 624, 395]));
        assert!(parse_mag("use a b\ntransform 1 0 x 0 1 0\n").is_err());
    }

    #[test]
    fn cells_on_a_line_count_rows() {
        let text = ".subckt t\n\
            X0 bl0_c1 wl0_r0 q0 gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.15u\n\
            X1 q1 wl0_r1 bl0_c1 gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.15u\n\
            X2 bl0_c1 wl0_r2 q2 gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.15u\n\
            X3 gnd gnd bl0_c1 gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.08u\n.ends\n";
        let tile = flat(text, Units::Si, "t");
        assert_eq!(cells_on_line(&tile, "bl0_c1"), 3);
        let four = text.replace(
            ".ends",
            "X4 bl0_c1 wl0_r3 q3 gnd sky130_fd_pr__special_nfet_latch w=0.21u l=0.15u\n.ends",
        );
        assert_eq!(cells_on_line(&flat(&four, Units::Si, "t"), "bl0_c1"), 4);
    }

    #[test]
    fn bit_cell_kinds_come_from_variant_names() {
        assert_eq!(cell_kind("sky130_fd_bd_sram__openram_dp_cell_1"), Some(BIT_CELL));
        assert_eq!(
            cell_kind("sky130_fd_bd_sram__openram_dp_cell_replica_1"),
            Some(BIT_CELL_KINDS[1])
        );
        assert_eq!(
            cell_kind("sky130_fd_bd_sram__openram_dp_cell_dummy"),
            Some(BIT_CELL_KINDS[2])
        );
        assert_eq!(cell_kind("sky130_fd_bd_sram__openram_dp_cell_cap_col_1"), None);
    }
}

#[cfg(test)]
mod magic_tests {
    use super::*;

    #[test]
    fn kit_macro_terminal_counts() {
        let kit = Kit::open("sky130").unwrap();
        let flat = read_flat(&kit.macro_spice(), MACRO, Units::Scaled).unwrap();
        let counts = flat.terminal_counts();
        for (net, count) in [
            ("clk_buf0", 360),
            ("wl_en0", 306),
            ("s_en0", 132),
            ("p_en_bar0", 219),
            ("rbl_bl0", 134),
            ("clk_buf1", 136),
            ("s_en1", 132),
        ] {
            assert_eq!(counts[net], count as f64, "{net}");
        }
        let nets: Vec<(String, String)> = ["clk_buf0", "s_en1"]
            .iter()
            .map(|net| (net.to_string(), net.to_string()))
            .collect();
        check_terminals(&flat, &flat, &nets, "kit").unwrap();
    }

    #[test]
    fn small_block_and_tile_extract() {
        let kit = Kit::open("sky130").unwrap();
        let reference = Netlist::read(&kit.macro_spice(), Units::Scaled).unwrap();
        let out = tempfile::tempdir().unwrap();
        let scratch = tempfile::tempdir().unwrap();

        let (file, _, _) = extract_block(&kit, &reference, "pinvbuf", scratch.path(), out.path()).unwrap();
        let netlist = Netlist::read(&file, Units::Scaled).unwrap();
        assert_eq!(netlist.subckts.len(), 1);
        let ours = netlist.get("pinvbuf").unwrap();
        let kit_ports = &reference.get("pinvbuf").unwrap().ports;
        assert_eq!(&ours.ports, kit_ports);
        assert_eq!(ours.ports, ["a", "zb", "z", "vdd", "gnd"]);
        let kit_flat = reference.flatten("pinvbuf", &mut |_, _| Keep::All).unwrap();
        let our_flat = read_flat(&file, "pinvbuf", Units::Scaled).unwrap();
        compare_devices("pinvbuf", &kit_flat, &our_flat).unwrap();

        let tile = extract_tile(&kit, &reference, scratch.path(), out.path(), "tile_odd", 0).unwrap();
        assert_eq!(tile.cells, vec![TILE_ROWS; 4]);
        let tile_flat = read_flat(&tile.file, TILE_SUBCKT, Units::Scaled).unwrap();
        for line in LINES {
            assert_eq!(cells_on_line(&tile_flat, &format!("{line}_c1")), 4, "{line}_c1");
        }
        let netlist = Netlist::read(&tile.file, Units::Scaled).unwrap();
        assert_eq!(netlist.get(TILE_SUBCKT).unwrap().ports, tile_ports());
        assert!(tile.table.iter().any(|(net, _)| net == "q_r0_c1"));
    }
}
