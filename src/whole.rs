use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::column::Guess;
use crate::deck::{Phases, Timing};
use crate::kit::{Corner, Kit, MACRO};
use crate::measure::{Expect, Window};
use crate::netlist::Flat;
use crate::pool::{Job, Outcome, Pool};
use crate::replica::{GND, VDD};
use crate::worst::Scenario;

pub const TEMPLATE: &str = include_str!("../decks/whole.sp");

/// Magic's extraction of the flattened macro and Magic's log.
pub const NETLIST: &str = "whole_flat.spice";
const LOG: &str = "magic.log";
const FLOP: &str = "sky130_fd_bd_sram__openram_dff";

pub const ROWS: usize = 128;
pub const COLUMNS: usize = 64;
pub const BITS: usize = 32;

/// The victim column and its bit, as in the replica.
pub const COLUMN: usize = 30;
pub const BIT: usize = 15;

/// Words that hold all ones; every other word holds zeros but the word beside each of them.
pub const ONES: [usize; 2] = [128, 132];

/// The word on column select 1 beside each word of ones. It gives the neighbours of column
/// 30 the values that the replica stores in them (column 29 a '1', column 31 a '0'), so that
/// every odd bit meets the replica's aggressors; with zeros there both neighbours discharged a
/// line beside the victim and port 1's bitline fell 53 ps sooner than in the replica.
pub const BESIDE: u32 = 0x5555_5555;

/// Stored values of the victim's neighbouring columns in the rows read, as in the replica.
pub const NEIGHBOURS: [(usize, bool); 2] = [(29, true), (31, false)];

/// Load on each dout bit, in farads, by the first bit of each group of eight.
pub const LOADS: [(usize, f64); 4] = [(0, 1.7225e-15), (8, 27.56e-15), (16, 6.89e-15), (24, 17.2e-15)];

/// Clock transition (10-90 %) of the read.
pub const SLEW: f64 = 5e-12;

/// Input pins change this long after the 50 % point of each rising clock edge.
pub const PIN_DELAY: f64 = 2e-9;

pub fn folder(build: &Path) -> PathBuf {
    build.join("whole")
}

/// The addresses that port `port` reads in `scenario`: the word read before the operating
/// point and again in the measured read.
pub fn address(scenario: Scenario, port: usize) -> usize {
    match (scenario, port) {
        (Scenario::B, 1) => ONES[1],
        _ => ONES[0],
    }
}

/// Address of the read of '0' between the two reads of '1'.
pub const ZERO: usize = 0;

pub fn load(bit: usize) -> f64 {
    LOADS.iter().rev().find(|(first, _)| bit >= *first).map(|(_, value)| *value).unwrap_or(LOADS[0].1)
}

// EXTRACTION

/// The kit's magicrc adds the kit's own mag folders to the search path, and Magic writes every
/// .ext beside the .mag it read, so only the job folder is searched. The flattened copy keeps
/// the labels, which name the nets of the netlist by their place in the hierarchy.
const SCRIPT: &str = r#"if {[catch {
    path search [list {{ dir }}]
    load {{ cell }} -dereference

    # FLATTEN
    flatten {{ cell }}_flat
    load {{ cell }}_flat -dereference
    select top cell

    # EXTRACT
    extract style ngspice(si)
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # NETLIST
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice -o [list {{ output }}]
} message]} {
    puts "AXLE-ERROR: $message"
    quit -noprompt
}
puts "AXLE-DONE"
quit -noprompt
"#;

/// `cell` and every cell below it, by the `use` lines of the kit's layout.
fn closure(kit: &Kit, cell: &str) -> Result<BTreeSet<String>> {
    let mut seen = BTreeSet::new();
    let mut pending = vec![cell.to_string()];
    while let Some(name) = pending.pop() {
        if !seen.insert(name.clone()) {
            continue;
        }
        let path = kit.mag_dir().join(format!("{name}.mag"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("missing kit layout {}", path.display()))?;
        for line in text.lines() {
            if let Some(rest) = line.strip_prefix("use ") {
                let child = rest.split_whitespace().next().ok_or_else(|| anyhow!("{}: '{line}' names no cell", path.display()))?;
                pending.push(child.to_string());
            }
        }
    }
    Ok(seen)
}

/// Extracts the flattened macro, with the settings of the block extractions, from copies of
/// the kit's layout in a scratch folder, and keeps the netlist and Magic's log under
/// `build/whole`.
pub fn extract(kit: &Kit, build: &Path) -> Result<PathBuf> {
    let cells = closure(kit, MACRO)?;
    if cells.contains(&format!("{MACRO}_flat")) {
        bail!("the kit already holds a cell {MACRO}_flat, the name of the flattened copy");
    }
    let dir = crate::extract::scratch_dir(kit).join(format!("{}-whole", std::process::id()));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).with_context(|| format!("cannot clear {}", dir.display()))?;
    }
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    for cell in &cells {
        let from = kit.mag_dir().join(format!("{cell}.mag"));
        std::fs::copy(&from, dir.join(format!("{cell}.mag"))).with_context(|| format!("cannot copy {}", from.display()))?;
    }

    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("extract.tcl", SCRIPT)?;
    let script = environment.get_template("extract.tcl")?.render(minijinja::context! {
        dir => dir.to_string_lossy(),
        cell => MACRO,
        output => NETLIST,
    })?;
    std::fs::write(dir.join("extract.tcl"), script)?;

    let rc = kit.magicrc();
    if !rc.is_file() {
        bail!("missing kit file {}", rc.display());
    }
    let clock = Instant::now();
    let result = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg("extract.tcl")
        .current_dir(&dir)
        .env("PDK_ROOT", kit.root.parent().unwrap_or(Path::new("/")))
        .stdin(Stdio::null())
        .output()
        .context("cannot run magic (it must be on PATH)")?;
    let seconds = clock.elapsed().as_secs_f64();
    let log = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    std::fs::write(dir.join(LOG), &log)?;
    if !result.status.success() {
        bail!("magic exited with {} (log {})", result.status, dir.join(LOG).display());
    }
    crate::extract::check_log(&log, &dir).with_context(|| format!("log {}", dir.join(LOG).display()))?;

    let out = folder(build);
    std::fs::create_dir_all(&out).with_context(|| format!("cannot create {}", out.display()))?;
    for name in [NETLIST, LOG] {
        let from = dir.join(name);
        if std::fs::metadata(&from).map(|meta| meta.len()).unwrap_or(0) == 0 {
            bail!("Magic left no {} in {}", name, dir.display());
        }
        std::fs::copy(&from, out.join(name)).with_context(|| format!("cannot copy {}", from.display()))?;
    }
    std::fs::remove_dir_all(&dir).ok();
    eprintln!("Magic extracted the flattened macro in {seconds:.0} s");
    Ok(out.join(NETLIST))
}

/// Magic's version, from its log (`Magic 8.3 revision 629`).
pub fn magic_version(dir: &Path) -> Result<String> {
    let path = dir.join(LOG);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    text.lines()
        .find_map(|line| line.trim().strip_prefix("Magic ").map(|rest| rest.split(" - ").next().unwrap_or(rest).trim().to_string()))
        .ok_or_else(|| anyhow!("{} names no Magic version", path.display()))
}

pub fn read_netlist(dir: &Path) -> Result<Flat> {
    let path = dir.join(NETLIST);
    let clock = Instant::now();
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut flat = flat_netlist(&text).with_context(|| format!("in {}", path.display()))?;
    drop(text);
    // Magic names the substrate of the nfets apart from the ground pin.
    let substrate: HashMap<String, String> = SUBSTRATE.iter().map(|net| (net.to_string(), GND.to_string())).collect();
    flat.rename(&substrate);
    eprintln!("{}: {} devices, {} capacitors, read in {:.0} s", path.display(), flat.devices.len(), flat.capacitors.len(), clock.elapsed().as_secs_f64());
    Ok(flat)
}

const SUBSTRATE: [&str; 1] = ["vsubs"];

/// Magic's flat netlist as read by the project's parser, taken element by element.
/// `extract::parse_flat_output` flattens its wrapper subcircuit, which looks every hierarchical
/// net name up among the subcircuit's elements; that is quadratic and did not finish in minutes
/// on the 515,000 elements of the macro. A flat netlist holds no instance, so its elements are
/// already the flat netlist.
pub fn flat_netlist(text: &str) -> Result<Flat> {
    let mut wrapped = String::with_capacity(text.len() + 64);
    wrapped.push_str(".subckt whole\n");
    for line in text.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt") || lower.starts_with(".ends") {
            bail!("a flat netlist holds '{}'", line.trim());
        }
        if lower != ".end" {
            wrapped.push_str(line);
            wrapped.push('\n');
        }
    }
    wrapped.push_str(".ends\n");
    let netlist = crate::netlist::Netlist::parse(&wrapped, crate::netlist::Units::Si)?;
    drop(wrapped);
    let mut flat = Flat::default();
    for element in &netlist.get("whole")?.elements {
        match element {
            crate::netlist::Element::Device(device) => flat.devices.push(crate::netlist::FlatDevice { path: device.name.clone(), device: device.clone() }),
            crate::netlist::Element::Capacitor(capacitor) => {
                flat.capacitors.push(crate::netlist::FlatCapacitor { path: capacitor.name.clone(), a: capacitor.a.clone(), b: capacitor.b.clone(), value: capacitor.value })
            }
            crate::netlist::Element::Instance(instance) => bail!("a flat netlist holds the instance {}", instance.name),
        }
    }
    if flat.devices.is_empty() {
        bail!("the netlist holds no transistors");
    }
    Ok(flat)
}

// THE MACRO'S NETS

/// A device touching a net through its channel: the other end, the gate and whether it is a pfet.
struct Touch<'a> {
    other: &'a str,
    gate: &'a str,
    pfet: bool,
}

struct Index<'a> {
    flat: &'a Flat,
    channel: HashMap<&'a str, Vec<usize>>,
    gate: HashMap<&'a str, Vec<usize>>,
}

impl<'a> Index<'a> {
    fn new(flat: &'a Flat) -> Index<'a> {
        let mut channel: HashMap<&str, Vec<usize>> = HashMap::new();
        let mut gate: HashMap<&str, Vec<usize>> = HashMap::new();
        for (number, device) in flat.devices.iter().enumerate() {
            let [drain, control, source, _] = &device.device.nodes;
            channel.entry(drain.as_str()).or_default().push(number);
            if source != drain {
                channel.entry(source.as_str()).or_default().push(number);
            }
            gate.entry(control.as_str()).or_default().push(number);
        }
        Index { flat, channel, gate }
    }

    fn touches(&self, net: &str) -> Vec<Touch<'a>> {
        self.channel
            .get(net)
            .map(Vec::as_slice)
            .unwrap_or(&[])
            .iter()
            .map(|&number| {
                let device = &self.flat.devices[number].device;
                let [drain, gate, source, _] = &device.nodes;
                Touch { other: if drain == net { source } else { drain }, gate, pfet: device.model.contains("pfet") }
            })
            .collect()
    }

    fn gated(&self, net: &str) -> &[usize] {
        self.gate.get(net).map(Vec::as_slice).unwrap_or(&[])
    }

    fn device(&self, number: usize) -> &'a crate::netlist::Device {
        &self.flat.devices[number].device
    }
}

fn is_supply(net: &str) -> bool {
    net == VDD || net == GND
}

fn single<T: Ord + std::fmt::Debug>(found: BTreeSet<T>, what: &str) -> Result<T> {
    if found.len() != 1 {
        bail!("{what}: found {} candidates {:?}, expected one", found.len(), found.iter().take(6).collect::<Vec<_>>());
    }
    Ok(found.into_iter().next().expect("one element"))
}

/// Magic names a node without a label by a position, such as `a_46985_11956#`.
fn is_position(net: &str) -> bool {
    net.ends_with('#')
}

/// The instance path that holds a label and the label itself: Magic names a labelled node of
/// the flattened layout by the label's place in the hierarchy, with `.` between instances.
fn split_label(net: &str) -> (Option<&str>, &str) {
    match net.rsplit_once('.') {
        Some((owner, label)) => (Some(owner), label),
        None => (None, net),
    }
}

/// The port and index of an array label such as `wl_1_64` or `br_0_30`, for the stem given.
fn array_label(net: &str, stem: &str) -> Option<(usize, usize)> {
    let rest = split_label(net).1.strip_prefix(stem)?.strip_prefix('_')?;
    let (port, index) = rest.split_once('_')?;
    let all_digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
    if !all_digits(port) || !all_digits(index) {
        return None;
    }
    Some((port.parse().ok()?, index.parse().ok()?))
}

/// The sense amplifier that drives a dout pin.
#[derive(Debug, Clone)]
pub struct Sense {
    pub dout: String,
    /// Latch node on the BL side, and the one that drives the output inverter.
    pub latch: String,
    pub latch_bar: String,
    pub sa_bl: String,
    pub sa_br: String,
    pub s_en: String,
}

fn sense(index: &Index, dout: &str) -> Result<Sense> {
    let what = |part: &str| format!("the sense amplifier of {dout}: {part}");
    let bar = single(index.touches(dout).iter().map(|t| t.gate.to_string()).collect(), &what("the output inverter's input"))?;
    let latch = single(index.touches(&bar).iter().filter(|t| t.pfet && t.other == VDD).map(|t| t.gate.to_string()).collect(), &what("the latch node"))?;
    let (sa_br, enable) = single(
        index.touches(&bar).iter().filter(|t| t.pfet && t.other != VDD).map(|t| (t.other.to_string(), t.gate.to_string())).collect(),
        &what("the BR isolation device"),
    )?;
    let (sa_bl, s_en) = single(
        index.touches(&latch).iter().filter(|t| t.pfet && t.other != VDD).map(|t| (t.other.to_string(), t.gate.to_string())).collect(),
        &what("the BL isolation device"),
    )?;
    if s_en != enable {
        bail!("{}", what(&format!("the isolation devices have gates {s_en} and {enable}")));
    }
    Ok(Sense { dout: dout.to_string(), latch, latch_bar: bar, sa_bl, sa_br, s_en })
}

/// The column mux devices on a sense amplifier input: (bitline, select line) of each.
fn mux(index: &Index, input: &str) -> Result<Vec<(String, String)>> {
    let found: BTreeSet<(String, String)> =
        index.touches(input).iter().filter(|t| !t.pfet && !is_supply(t.other)).map(|t| (t.other.to_string(), t.gate.to_string())).collect();
    if found.len() != 2 {
        bail!("sense amplifier input {input} has {} column mux devices, expected 2: {found:?}", found.len());
    }
    Ok(found.into_iter().collect())
}

/// The rows that `wl_en` of port `port` selects: every net driven by an inverter whose input
/// is a nand that `wl_en` gates, with its row from its `wl_<port>_<row>` label. The one whose
/// label is `rbl_wl...` is the replica wordline.
fn wordlines(index: &Index, wl_en: &str, port: usize, rows: usize) -> Result<(Vec<String>, String)> {
    let mut nands = BTreeSet::new();
    for &number in index.gated(wl_en) {
        let device = index.device(number);
        let [drain, _, source, _] = &device.nodes;
        if device.model.contains("pfet") {
            match (drain.as_str(), source.as_str()) {
                (VDD, other) | (other, VDD) if other != VDD => {
                    nands.insert(other);
                }
                _ => {}
            }
        }
    }
    let mut driven = BTreeSet::new();
    for nand in &nands {
        for &number in index.gated(nand) {
            let [drain, _, source, _] = &index.device(number).nodes;
            match (is_supply(drain), is_supply(source)) {
                (true, false) => driven.insert(source.clone()),
                (false, true) => driven.insert(drain.clone()),
                _ => false,
            };
        }
    }
    let replica = single(driven.iter().filter(|net| split_label(net).1.starts_with("rbl_wl")).cloned().collect(), &format!("the replica wordline of port {port} on {wl_en}"))?;
    let mut by_row: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for net in driven.iter().filter(|net| **net != replica) {
        match array_label(net, "wl") {
            Some((owner, row)) if owner == port && row < rows => {
                by_row.entry(row).or_default().insert(net.clone());
            }
            _ => bail!("{wl_en} drives {net}, which carries no wordline label of port {port}"),
        }
    }
    let lines = (0..rows).map(|row| single(by_row.remove(&row).unwrap_or_default(), &format!("the port {port} wordline of row {row}"))).collect::<Result<Vec<_>>>()?;
    Ok((lines, replica))
}

/// The storage node of every cell that a port reaches, by (row, column, side): the other end of
/// each `special_nfet_latch` device gated by one of the port's wordlines with one end on one of
/// its bitlines. `bitlines` gives each bitline's column and side (0 for BL, 1 for BR).
fn storage(index: &Index, port: usize, wordlines: &[String], bitlines: &HashMap<String, (usize, usize)>) -> Result<BTreeMap<(usize, usize, usize), String>> {
    let mut found: BTreeMap<(usize, usize, usize), BTreeSet<String>> = BTreeMap::new();
    for (row, wordline) in wordlines.iter().enumerate() {
        for &number in index.gated(wordline) {
            let device = index.device(number);
            if !device.model.ends_with("special_nfet_latch") {
                continue;
            }
            let [drain, _, source, _] = &device.nodes;
            for (line, node) in [(drain, source), (source, drain)] {
                if let Some(&(column, side)) = bitlines.get(line.as_str()) {
                    if is_supply(node) || bitlines.contains_key(node.as_str()) {
                        bail!("the port {port} access device of row {row} on {line} ends on {node}, not on a storage node");
                    }
                    found.entry((row, column, side)).or_default().insert(node.clone());
                }
            }
        }
    }
    let mut nodes = BTreeMap::new();
    for row in 0..wordlines.len() {
        for column in 0..COLUMNS {
            for side in 0..2 {
                let what = format!("the port {port} access device of row {row} column {column} on {}", ["BL", "BR"][side]);
                nodes.insert((row, column, side), single(found.remove(&(row, column, side)).unwrap_or_default(), &what)?);
            }
        }
    }
    Ok(nodes)
}

/// One port of the macro, by Magic's flat names.
#[derive(Debug, Clone, Default)]
pub struct Port {
    pub clk: String,
    pub clk_buf: String,
    pub wl_en: String,
    pub p_en_bar: String,
    pub rbl_bl: String,
    pub rbl_wl: String,
    pub s_en: String,
    /// Wordline of each row, bitlines of each column.
    pub wordlines: Vec<String>,
    pub bl: Vec<String>,
    pub br: Vec<String>,
    /// Bit and select line of each column.
    pub mux: Vec<(usize, String)>,
    pub sense: Vec<Sense>,
}

/// A flop of the macro: its slave latch node and the input pin it captures.
#[derive(Debug, Clone)]
pub struct Flop {
    pub qn: String,
    pub pin: String,
}

/// The nets of the whole macro that a read bench holds, drives and probes.
pub struct Macro {
    pub ports: [Port; 2],
    /// Storage nodes (Q on the BL side, QB) by row and column.
    pub cells: BTreeMap<(usize, usize), (String, String)>,
    pub flops: Vec<Flop>,
}

/// A flop from its `QN` label: the devices reached from it through nets that carry no label,
/// the input pin among their gates and the clock, the other labelled net that is only a gate.
/// Every inner node of the flop is unlabelled in the flattened layout, and its pin, output and
/// clock are labelled, so the search stays inside the flop.
fn flop(index: &Index, qn: &str, pins: &HashSet<String>) -> Result<(String, String, BTreeSet<usize>)> {
    let mut reached: BTreeSet<&str> = BTreeSet::from([qn]);
    let mut pending = vec![qn];
    let mut devices = BTreeSet::new();
    while let Some(net) = pending.pop() {
        for &number in index.channel.get(net).map(Vec::as_slice).unwrap_or(&[]).iter().chain(index.gated(net)) {
            if !devices.insert(number) {
                continue;
            }
            for node in &index.device(number).nodes[..3] {
                if !is_supply(node) && reached.insert(node.as_str()) && is_position(node) {
                    pending.push(node.as_str());
                }
            }
        }
    }
    let channels: HashSet<&str> = devices.iter().flat_map(|&number| [index.device(number).nodes[0].as_str(), index.device(number).nodes[2].as_str()]).collect();
    let gates_only: BTreeSet<&str> = reached.iter().copied().filter(|net| !is_position(net) && !channels.contains(net)).collect();
    let pin = single(gates_only.iter().filter(|net| pins.contains(**net)).collect(), &format!("the input pin of the flop of {qn}"))?.to_string();
    let clock = single(gates_only.iter().filter(|net| **net != pin).collect(), &format!("the clock of the flop of {qn}"))?.to_string();
    Ok((pin, clock, devices))
}

impl Macro {
    /// Finds every net of the bench in Magic's netlist of the flattened macro, by label or by
    /// connectivity and never by a position name: the sense amplifiers from the dout pins and
    /// the column muxes from their inputs, the control block of each port from the label of
    /// its `s_en`, the wordlines from `wl_en`, the storage nodes through the access devices
    /// between the wordlines and the bitlines, and the flops from their `QN` labels with
    /// `clk_buf` on their clocks.
    pub fn find(flat: &Flat) -> Result<Macro> {
        let index = Index::new(flat);
        let nets: HashSet<&str> = index.channel.keys().chain(index.gate.keys()).copied().collect();
        let has = |net: &str| -> Result<()> {
            if !nets.contains(net) {
                bail!("the flat netlist has no net {net} on a device");
            }
            Ok(())
        };

        // SENSE AMPLIFIERS AND CONTROL BLOCKS
        let mut ports: [Port; 2] = Default::default();
        let mut blocks = BTreeSet::new();
        for (p, port) in ports.iter_mut().enumerate() {
            port.clk = format!("clk{p}");
            has(&port.clk)?;
            for bit in 0..BITS {
                let dout = format!("dout{p}[{bit}]");
                has(&dout)?;
                port.sense.push(sense(&index, &dout)?);
            }
            port.s_en = single(port.sense.iter().map(|s| s.s_en.clone()).collect(), &format!("s_en of port {p}"))?;
            let block = match split_label(&port.s_en) {
                (Some(owner), "s_en") => owner.to_string(),
                _ => bail!("s_en of port {p} ({}) carries no s_en label of a control block", port.s_en),
            };
            if !blocks.insert(block.clone()) {
                bail!("both ports take s_en from {block}");
            }
            port.wl_en = format!("{block}.wl_en");
            port.rbl_bl = format!("{block}.rbl_bl");
            has(&port.wl_en)?;
            has(&port.rbl_bl)?;
            let (lines, replica) = wordlines(&index, &port.wl_en, p, ROWS)?;
            port.wordlines = lines;
            port.rbl_wl = replica;
        }

        // COLUMN MUXES
        // Each bitline's column comes from its `bl_<port>_<column>` or `br_<port>_<column>` label.
        let mut bitlines: [HashMap<String, (usize, usize)>; 2] = Default::default();
        let mut selected: [HashMap<String, (usize, String)>; 2] = Default::default();
        for (p, port) in ports.iter().enumerate() {
            for (bit, sense) in port.sense.iter().enumerate() {
                for (side, input) in [&sense.sa_bl, &sense.sa_br].into_iter().enumerate() {
                    for (line, select) in mux(&index, input)? {
                        let column = match array_label(&line, ["bl", "br"][side]) {
                            Some((owner, column)) if owner == p && column < COLUMNS => column,
                            _ => bail!("the {} mux of bit {bit} of port {p} reaches {line}, which carries no {} label of port {p}", ["BL", "BR"][side], ["bl", "br"][side]),
                        };
                        if bitlines[p].insert(line.clone(), (column, side)).is_some() {
                            bail!("bitline {line} reaches two mux devices of port {p}");
                        }
                        selected[p].insert(line, (bit, select.clone()));
                    }
                }
            }
        }
        for (p, port) in ports.iter_mut().enumerate() {
            let mut by_place: BTreeMap<(usize, usize), &String> = BTreeMap::new();
            for (line, &place) in &bitlines[p] {
                if by_place.insert(place, line).is_some() {
                    bail!("two bitlines of port {p} carry the label of column {} {}", place.0, ["BL", "BR"][place.1]);
                }
            }
            for column in 0..COLUMNS {
                let (Some(bl), Some(br)) = (by_place.get(&(column, 0)), by_place.get(&(column, 1))) else {
                    bail!("column {column} of port {p} reaches no sense amplifier on BL and BR");
                };
                let (bit, select) = selected[p][*bl].clone();
                if selected[p][*br] != (bit, select.clone()) {
                    bail!("column {column} of port {p} reaches bit {bit} through {select} on BL but not on BR");
                }
                port.mux.push((bit, select));
                port.bl.push(bl.to_string());
                port.br.push(br.to_string());
            }
            if port.mux[COLUMN].0 != BIT {
                bail!("column {COLUMN} of port {p} is read by bit {}, not bit {BIT}", port.mux[COLUMN].0);
            }

            // Precharge pfets are the only pfets on a bitline.
            port.p_en_bar = single(
                index.touches(&port.bl[COLUMN]).iter().filter(|t| t.pfet).map(|t| t.gate.to_string()).collect(),
                &format!("the precharge enable of port {p}"),
            )?;
        }

        // BIT CELLS
        // Both ports must reach the same two storage nodes of every cell, at the same row and
        // column by their labels.
        let storage_of: Vec<BTreeMap<(usize, usize, usize), String>> =
            (0..2).map(|p| storage(&index, p, &ports[p].wordlines, &bitlines[p])).collect::<Result<_>>()?;
        let mut cells = BTreeMap::new();
        let mut seen = HashSet::new();
        for (&(row, column, side), node) in &storage_of[0] {
            if storage_of[1][&(row, column, side)] != *node {
                bail!("row {row} column {column}: port 0 reaches {node} on {} and port 1 reaches {}", ["BL", "BR"][side], storage_of[1][&(row, column, side)]);
            }
            if !seen.insert(node.as_str()) {
                bail!("storage node {node} belongs to two cells or to both sides of one");
            }
            let cell = cells.entry((row, column)).or_insert_with(|| (String::new(), String::new()));
            if side == 0 {
                cell.0 = node.clone();
            } else {
                cell.1 = node.clone();
            }
        }

        // FLOPS
        let pins: HashSet<String> = crate::pins::input_pins().into_iter().map(|pin| pin.name).collect();
        let mut flops = Vec::new();
        let mut clocks: [BTreeSet<String>; 2] = Default::default();
        let mut owned: HashMap<usize, String> = HashMap::new();
        let mut captured: HashMap<String, String> = HashMap::new();
        let mut labels: Vec<&str> = nets.iter().copied().filter(|net| matches!(split_label(net), (Some(owner), "qn") if split_label(owner).1.starts_with(FLOP))).collect();
        labels.sort_unstable();
        for qn in labels {
            let (pin, clock, devices) = flop(&index, qn, &pins)?;
            for number in devices {
                if let Some(other) = owned.insert(number, qn.to_string()) {
                    bail!("the flops of {other} and {qn} share a device");
                }
            }
            if let Some(other) = captured.insert(pin.clone(), qn.to_string()) {
                bail!("input pin {pin} feeds the flops of {other} and {qn}");
            }
            clocks[pin_port(&pin)?].insert(clock);
            flops.push(Flop { qn: qn.to_string(), pin });
        }
        for (p, port) in ports.iter_mut().enumerate() {
            port.clk_buf = single(std::mem::take(&mut clocks[p]), &format!("the flop clock of port {p}"))?;
        }
        for pin in &pins {
            has(pin)?;
            if !pin.starts_with("clk") && !captured.contains_key(pin) {
                bail!("input pin {pin} feeds no flop");
            }
        }
        Ok(Macro { ports, cells, flops })
    }

    /// The nets of the read path that the bench probes, as (our name, flat name).
    pub fn named(&self) -> Vec<(String, String)> {
        let mut named = Vec::new();
        for (p, port) in self.ports.iter().enumerate() {
            let sense = &port.sense[BIT];
            for (name, net) in [
                ("clk_buf", &port.clk_buf),
                ("wl_en", &port.wl_en),
                ("s_en", &port.s_en),
                ("p_en_bar", &port.p_en_bar),
                ("rbl_bl", &port.rbl_bl),
                ("rbl_wl", &port.rbl_wl),
                ("wl_r64_", &port.wordlines[64]),
                ("bl_c30_", &port.bl[COLUMN]),
                ("br_c30_", &port.br[COLUMN]),
                ("sa_bl_b15_", &sense.sa_bl),
                ("sa_br_b15_", &sense.sa_br),
                ("latch_b15_", &sense.latch),
                ("latch_bar_b15_", &sense.latch_bar),
            ] {
                named.push((format!("{name}{p}"), net.clone()));
            }
        }
        named
    }
}

// STIMULUS

/// The port of a pin, from the digit that ends its bus name.
fn pin_port(pin: &str) -> Result<usize> {
    let bus = pin.split('[').next().unwrap_or(pin);
    match bus.chars().last() {
        Some('0') => Ok(0),
        Some('1') => Ok(1),
        _ => bail!("pin {pin} names no port"),
    }
}

/// The level of an input pin while it asks for `address`: the address bits, both ports
/// selected, port 0 reading, and the data and mask pins low.
pub fn pin_level(pin: &str, address: usize) -> Result<bool> {
    let (bus, bit) = match pin.split_once('[') {
        Some((bus, rest)) => (bus, Some(rest.trim_end_matches(']').parse::<usize>().with_context(|| format!("pin {pin}"))?)),
        None => (pin, None),
    };
    Ok(match (bus.trim_end_matches(['0', '1']), bit) {
        ("addr", Some(bit)) => (address >> bit) & 1 == 1,
        ("web", None) => true,
        ("csb" | "clk", None) | ("din" | "wmask", Some(_)) => false,
        _ => bail!("no level rule for pin {pin}"),
    })
}

/// A deck name for a pin, such as `addr0_3`.
pub fn pin_net(pin: &str) -> String {
    pin.replace('[', "_").replace(']', "")
}

/// Deck names of the nets a read deck drives, loads, holds and probes, by flat name.
pub fn deck_names(found: &Macro) -> Result<BTreeMap<String, String>> {
    let mut named = BTreeMap::new();
    let mut name = |net: &str, deck: String| -> Result<()> {
        match named.insert(net.to_string(), deck.clone()) {
            Some(other) if other != deck => bail!("net {net} would be named both {other} and {deck} in the deck"),
            _ => Ok(()),
        }
    };
    for supply in [VDD, GND] {
        name(supply, supply.to_string())?;
    }
    for pin in crate::pins::input_pins() {
        name(&pin.name, pin_net(&pin.name))?;
    }
    for (p, port) in found.ports.iter().enumerate() {
        let victim = &port.sense[BIT];
        for (label, net) in [
            ("clk_buf", &port.clk_buf),
            ("wl_en", &port.wl_en),
            ("s_en", &port.s_en),
            ("p_en_bar", &port.p_en_bar),
            ("rbl_bl", &port.rbl_bl),
            ("rbl_wl", &port.rbl_wl),
            ("bl", &port.bl[COLUMN]),
            ("br", &port.br[COLUMN]),
            ("sa_bl", &victim.sa_bl),
            ("sa_br", &victim.sa_br),
        ] {
            name(net, format!("{label}{p}"))?;
        }
        for (row, wordline) in port.wordlines.iter().enumerate() {
            name(wordline, format!("wl{p}_r{row}"))?;
        }
        for (bit, sense) in port.sense.iter().enumerate() {
            name(&sense.dout, pin_net(&sense.dout))?;
            name(&sense.latch, format!("latch{p}_{bit}"))?;
            name(&sense.latch_bar, format!("latch_bar{p}_{bit}"))?;
        }
    }
    for (&(row, column), (q, qb)) in &found.cells {
        name(q, format!("q_r{row}_c{column}"))?;
        name(qb, format!("qb_r{row}_c{column}"))?;
    }
    for flop in &found.flops {
        name(&flop.qn, format!("qn_{}", pin_net(&flop.pin)))?;
    }
    let mut seen = HashSet::new();
    for deck in named.values() {
        if !seen.insert(deck.as_str()) {
            bail!("two nets would be named {deck} in the deck");
        }
    }
    Ok(named)
}

/// What the operating point holds in one scenario: every net set by `.ic`, with its level.
pub struct Held {
    pub levels: BTreeMap<String, bool>,
    /// Rows holding ones, and the columns of column select 0.
    pub rows: BTreeSet<usize>,
    pub columns: BTreeSet<usize>,
}

/// The stored data, the flops as the read before the operating point left them, and the
/// sense amplifiers latched on the ones it read. Word A lies in row A / 2 and, with the column
/// select low, in the column that each bit reaches through the select line of column 30.
pub fn held(found: &Macro, scenario: Scenario) -> Result<Held> {
    let mut levels = BTreeMap::new();
    let rows: BTreeSet<usize> = ONES.iter().map(|word| word >> 1).collect();
    if ONES.iter().any(|word| word & 1 != 0) {
        bail!("a word that holds ones lies on column select 1");
    }
    let select = &found.ports[0].mux[COLUMN].1;
    let columns: BTreeSet<usize> = (0..COLUMNS).filter(|&column| found.ports[0].mux[column].1 == *select).collect();
    let bits: BTreeSet<usize> = columns.iter().map(|&column| found.ports[0].mux[column].0).collect();
    if columns.len() != BITS || bits.len() != BITS {
        bail!("the select line of column {COLUMN} reaches {} columns and {} bits, expected {BITS} of each", columns.len(), bits.len());
    }
    for (&(row, column), (q, qb)) in &found.cells {
        let beside = (BESIDE >> found.ports[0].mux[column].0) & 1 == 1;
        let one = rows.contains(&row) && (columns.contains(&column) || beside);
        if let Some((_, wanted)) = NEIGHBOURS.iter().find(|(neighbour, _)| *neighbour == column) {
            if rows.contains(&row) && one != *wanted {
                bail!("column {column} stores {} in row {row}, where the replica stores {}", one as u8, *wanted as u8);
            }
        }
        levels.insert(q.clone(), one);
        levels.insert(qb.clone(), !one);
    }
    for flop in &found.flops {
        let captured = pin_level(&flop.pin, address(scenario, pin_port(&flop.pin)?))?;
        levels.insert(flop.qn.clone(), !captured);
    }
    for port in &found.ports {
        for sense in &port.sense {
            levels.insert(sense.latch.clone(), true);
            levels.insert(sense.latch_bar.clone(), false);
        }
    }
    Ok(Held { levels, rows, columns })
}

/// The start guess of one scenario: the switch-level levels with the clock low, the pins at
/// the next address and the held nets set. The decode must select the rows that the
/// scenario reads and the select line of column 30 on both ports, or the stored word is not
/// the one the deck reads.
pub fn guess(flat: &Flat, found: &Macro, held: &Held, scenario: Scenario) -> Result<HashMap<String, Guess>> {
    let mut fixed: HashMap<String, bool> = HashMap::from([(VDD.to_string(), true), (GND.to_string(), false)]);
    for pin in crate::pins::input_pins() {
        fixed.insert(pin.name.clone(), pin_level(&pin.name, ZERO)?);
    }
    fixed.extend(held.levels.iter().map(|(net, level)| (net.clone(), *level)));
    let clock = Instant::now();
    let levels = crate::column::start_levels(flat, &fixed)?;
    eprintln!("scenario {scenario}: switch-level start guess in {:.0} s", clock.elapsed().as_secs_f64());
    let mut wrong = Vec::new();
    for (p, port) in found.ports.iter().enumerate() {
        let row = address(scenario, p) >> 1;
        for (index, wordline) in port.wordlines.iter().enumerate() {
            let want = if index == row { Guess::High } else { Guess::Low };
            if levels.get(wordline) != Some(&want) {
                wrong.push(format!("port {p} wordline of row {index} ({wordline}) is {:?}, expected {want:?}", levels.get(wordline)));
            }
        }
        let select = &port.mux[COLUMN].1;
        let others: BTreeSet<&String> = port.mux.iter().map(|(_, line)| line).filter(|line| *line != select).collect();
        if levels.get(select) != Some(&Guess::High) || others.iter().any(|line| levels.get(*line) != Some(&Guess::Low)) {
            wrong.push(format!("port {p} select lines: {select} is {:?}, the other {:?}", levels.get(select), others.iter().map(|line| levels.get(*line)).collect::<Vec<_>>()));
        }
    }
    if !wrong.is_empty() {
        bail!("scenario {scenario}: the decode does not select the word the deck reads:\n{}", wrong.iter().take(10).cloned().collect::<Vec<_>>().join("\n"));
    }
    Ok(levels.into_iter().filter(|(net, _)| !fixed.contains_key(net)).collect())
}

// READ DECK

/// The window of a measure: after the falling clock edge (the read) or after the rising edge
/// that ends it (the return to zero).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Read,
    Return,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Rise,
    Fall,
}

/// Nets of each port whose first 50 % crossing and levels are measured in both windows, by
/// deck name without the port. The wordline is the row that the port reads, and the latch
/// nodes are bit 15's.
pub const PROBED: [&str; 13] = ["clk_buf", "wl_en", "wl", "rbl_wl", "rbl_bl", "s_en", "p_en_bar", "bl", "br", "sa_bl", "sa_br", "latch", "latch_bar"];

/// Crossings that a read of '1' must make. BL, its sense amplifier input and the BL-side latch
/// node stay high through a read of '1', so they are not among them.
pub const REQUIRED: [(&str, Direction, Edge); 19] = [
    ("clk_buf", Direction::Fall, Edge::Read),
    ("wl_en", Direction::Rise, Edge::Read),
    ("wl", Direction::Rise, Edge::Read),
    ("rbl_wl", Direction::Rise, Edge::Read),
    ("rbl_bl", Direction::Fall, Edge::Read),
    ("s_en", Direction::Rise, Edge::Read),
    ("br", Direction::Fall, Edge::Read),
    ("sa_br", Direction::Fall, Edge::Read),
    ("latch_bar", Direction::Fall, Edge::Read),
    ("clk_buf", Direction::Rise, Edge::Return),
    ("wl_en", Direction::Fall, Edge::Return),
    ("wl", Direction::Fall, Edge::Return),
    ("rbl_wl", Direction::Fall, Edge::Return),
    ("rbl_bl", Direction::Rise, Edge::Return),
    ("s_en", Direction::Fall, Edge::Return),
    ("p_en_bar", Direction::Fall, Edge::Return),
    ("br", Direction::Rise, Edge::Return),
    ("sa_br", Direction::Rise, Edge::Return),
    ("latch_bar", Direction::Rise, Edge::Return),
];

/// Levels measured for every probed net: at the start of each window, and the least and the
/// greatest within it.
const LEVELS: [&str; 6] = ["at_fall", "at_rise", "least_read", "most_read", "least_return", "most_return"];

const DOUT: [&str; 8] = ["read", "rise10", "rise90", "return", "fall90", "fall10", "zero", "one"];

/// The deck net of a probed net of port `port`: bit 15's latch nodes carry the bit.
fn probe(net: &str, port: usize) -> String {
    match net {
        "latch" | "latch_bar" => format!("{net}{port}_{BIT}"),
        _ => format!("{net}{port}"),
    }
}

fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Read => "read",
        Edge::Return => "return",
    }
}

/// The level measure that opens a window.
fn start_level(edge: Edge) -> &'static str {
    match edge {
        Edge::Read => "at_fall",
        Edge::Return => "at_rise",
    }
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// A rendered read deck of the whole macro.
pub struct Deck {
    pub scenario: Scenario,
    pub job: Job,
    pub timing: Timing,
    pub held: Vec<(String, bool)>,
    /// The waveform file and the vectors it must hold.
    pub waves: PathBuf,
    pub probes: Vec<String>,
}

/// Edge times of the read: the operating point is the finished read of the scenario's words
/// with the clock low, and the clock then rises for the read of address 0.
pub fn timing(phases: &Phases) -> Timing {
    Timing::new(phases, SLEW)
}

/// What the read and pin decks share: the bound netlist, the held states and the start guess.
pub struct Circuit<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub netlist: &'a Path,
    pub cards: &'a crate::cards::Checked,
    pub names: &'a HashMap<String, String>,
    pub found: &'a Macro,
}

impl Circuit<'_> {
    fn name(&self, net: &str) -> Result<String> {
        self.names.get(net).cloned().ok_or_else(|| anyhow!("net {net} has no name in the deck"))
    }

    /// The template's context for `scenario`, with `pins` the source of every input pin.
    fn context(&self, purpose: &str, scenario: Scenario, held: &Held, guess: &HashMap<String, Guess>, pins: Vec<minijinja::Value>) -> Result<(minijinja::Value, Vec<(String, bool)>)> {
        let vdd = self.corner.vdd;
        let mut states = Vec::new();
        let mut held_nets = Vec::new();
        for (net, high) in &held.levels {
            let name = self.name(net)?;
            states.push(minijinja::context! { net => name.clone(), level => if *high { format!("{vdd}") } else { "0".to_string() } });
            held_nets.push((name, *high));
        }
        let mut guesses: Vec<(String, f64)> = guess.iter().map(|(net, level)| Ok((self.name(net)?, level.volts(vdd)))).collect::<Result<_>>()?;
        guesses.sort_by(|a, b| a.0.cmp(&b.0));
        let guesses: Vec<minijinja::Value> = guesses.iter().map(|(net, level)| minijinja::context! { net => net, level => format!("{level:.4}") }).collect();
        let loads: Vec<minijinja::Value> = (0..2)
            .flat_map(|p| (0..BITS).map(move |bit| minijinja::context! { net => pin_net(&format!("dout{p}[{bit}]")), value => seconds(load(bit)) }))
            .collect();
        let context = minijinja::context! {
            purpose => purpose,
            corner => self.corner.name,
            scenario => scenario.to_string(),
            models => self.kit.model_library().to_string_lossy(),
            section => self.corner.process,
            temp => self.corner.temp,
            vdd => vdd,
            pins => pins,
            loads => loads,
            cards => self.cards.file.to_string_lossy(),
            netlist => self.cards.bound(self.corner, self.netlist)?.to_string_lossy(),
            states => states,
            guess => guesses,
        };
        Ok((context, held_nets))
    }
}

fn render(context: minijinja::Value) -> Result<String> {
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("whole.sp", TEMPLATE)?;
    Ok(environment.get_template("whole.sp")?.render(context)?)
}

/// The read deck of one scenario, which writes the waveforms of its probed nets from the
/// measured falling edge to the end of the run into `waves`.
pub fn deck(circuit: &Circuit, scenario: Scenario, phases: &Phases, held: &Held, guess: &HashMap<String, Guess>, waves: &Path) -> Result<Deck> {
    let vdd = circuit.corner.vdd;
    let timing = timing(phases);

    // PINS
    // The pins ask for the next read 2 ns after each rising edge, so each edge captures the
    // address set after the edge before it.
    let edges = [timing.start + timing.ramp / 2.0, timing.zero_rise];
    let mut pins = Vec::new();
    for p in 0..2 {
        let clock = format!("pulse(0 {vdd} {} {} {} {} {})", seconds(timing.start), seconds(timing.ramp), seconds(timing.ramp), seconds(phases.high_ns * 1e-9), seconds(timing.period));
        pins.push(minijinja::context! { net => format!("clk{p}"), source => clock });
    }
    for pin in crate::pins::input_pins().into_iter().filter(|pin| !pin.is_clock()) {
        let port = pin_port(&pin.name)?;
        let sequence = [ZERO, address(scenario, port), ZERO];
        let levels = sequence.map(|address| pin_level(&pin.name, address).map(|high| if high { vdd } else { 0.0 })).into_iter().collect::<Result<Vec<f64>>>()?;
        let source = if levels.iter().all(|level| *level == levels[0]) {
            format!("dc {}", levels[0])
        } else {
            let mut points = vec![format!("0 {}", levels[0])];
            for (index, edge) in edges.iter().enumerate() {
                let at = edge + PIN_DELAY;
                points.push(format!("{} {} {} {}", seconds(at), levels[index], seconds(at + timing.ramp), levels[index + 1]));
            }
            format!("pwl({})", points.join(" "))
        };
        pins.push(minijinja::context! { net => pin_net(&pin.name), source => source });
    }
    let bits: Vec<String> = (0..2).flat_map(|p| (0..BITS).map(move |bit| pin_net(&format!("dout{p}[{bit}]")))).collect();

    // MEASURES
    let mut saved: Vec<String> = bits.clone();
    let mut probes = Vec::new();
    let mut stages = Vec::new();
    let mut levels = Vec::new();
    let mut expected = Vec::new();
    let mut windows = Vec::new();
    for p in 0..2 {
        let wordline = circuit.name(&circuit.found.ports[p].wordlines[address(scenario, p) >> 1])?;
        let net_of = |net: &str| if net == "wl" { wordline.clone() } else { probe(net, p) };
        probes.push(format!("clk{p}"));
        probes.extend(PROBED.iter().map(|net| net_of(net)));
        probes.push(pin_net(&format!("dout{p}[{BIT}]")));
        for net in PROBED {
            for edge in [Edge::Read, Edge::Return] {
                let name = format!("{net}{p}_{}", edge_name(edge));
                let (from, to) = match edge {
                    Edge::Read => (timing.fall, timing.rise),
                    Edge::Return => (timing.rise, timing.stop),
                };
                stages.push(minijinja::context! { name => name.clone(), net => net_of(net), from => seconds(from), to => seconds(to) });
                expected.push(Expect::optional(0, &name));
                windows.push(Window::at(0, &name, from, to));
            }
            for level in LEVELS {
                let name = format!("{net}{p}_{level}");
                let (kind, at) = match level {
                    "at_fall" => ("find", format!("at={}", seconds(timing.fall))),
                    "at_rise" => ("find", format!("at={}", seconds(timing.rise))),
                    "least_read" => ("min", format!("from={} to={}", seconds(timing.fall), seconds(timing.rise))),
                    "most_read" => ("max", format!("from={} to={}", seconds(timing.fall), seconds(timing.rise))),
                    "least_return" => ("min", format!("from={} to={}", seconds(timing.rise), seconds(timing.stop))),
                    _ => ("max", format!("from={} to={}", seconds(timing.rise), seconds(timing.stop))),
                };
                levels.push(minijinja::context! { name => name.clone(), kind => kind, net => net_of(net), at => at });
                expected.push(Expect::new(0, &name));
            }
        }
    }
    saved.extend(probes.iter().cloned());
    for bit in &bits {
        for name in DOUT {
            let full = format!("{name}_{bit}");
            expected.push(if matches!(name, "zero" | "one") { Expect::new(0, &full) } else { Expect::optional(0, &full) });
            match name {
                "read" | "rise10" | "rise90" => windows.push(Window::at(0, &full, timing.fall, timing.rise)),
                "return" | "fall90" | "fall10" => windows.push(Window::at(0, &full, timing.rise, timing.stop)),
                _ => {}
            }
        }
    }
    saved.sort();
    saved.dedup();
    let saved: Vec<String> = saved.iter().map(|net| format!("v({net})")).collect();
    let probes: Vec<String> = probes.iter().map(|net| format!("v({net})")).collect();

    let (context, held_nets) = circuit.context("read", scenario, held, guess, pins)?;
    let text = render(minijinja::context! {
        saved => saved,
        step => seconds(phases.step()),
        stop => seconds(timing.stop),
        maximum => "",
        bits => bits,
        dout_names => DOUT.to_vec(),
        half => vdd / 2.0,
        low => 0.1 * vdd,
        high_level => 0.9 * vdd,
        fall => seconds(timing.fall),
        rise => seconds(timing.rise),
        zero_fall => seconds(timing.zero_fall),
        zero_rise => seconds(timing.zero_rise),
        stages => stages,
        levels => levels,
        probes => probes.clone(),
        waves => waves.to_string_lossy(),
        ..context
    })?;
    let name = format!("whole_{}_{scenario}", circuit.corner.name);
    Ok(Deck { scenario, job: Job { name, deck: text, expected, windows }, timing, held: held_nets, waves: waves.to_path_buf(), probes })
}

/// Pins whose capacitance the pin deck measures on the whole macro.
pub const PIN_CAPACITANCE: [&str; 8] = ["addr1[7]", "addr0[7]", "clk0", "din0[15]", "addr1[0]", "addr0[0]", "clk1", "csb0"];

/// The pin deck: both clocks low in the held state of scenario A, and each pin of `ramped` in
/// turn takes a full-swing edge of `pins::RAMP` in its own slot of `pins::SLOT` while every other
/// pin stays still, as the pin netlist's deck does.
#[allow(clippy::type_complexity)]
pub fn pin_deck(circuit: &Circuit, held: &Held, guess: &HashMap<String, Guess>, ramped: &[&str]) -> Result<(Job, Vec<(String, f64)>, Vec<(String, bool)>)> {
    use crate::pins::{RAMP, SLOT};
    const START: f64 = 0.2e-9;
    const LEAD: f64 = 100e-12;
    const STEP: f64 = 10e-12;
    let vdd = circuit.corner.vdd;
    let mut pins = Vec::new();
    let mut charges = Vec::new();
    let mut swings = Vec::new();
    for pin in crate::pins::input_pins() {
        let from = if pin_level(&pin.name, ZERO)? { vdd } else { 0.0 };
        let net = pin_net(&pin.name);
        let source = match ramped.iter().position(|name| *name == pin.name) {
            Some(slot) => {
                let start = START + slot as f64 * SLOT;
                charges.push(minijinja::context! { name => pin.name.clone(), net => net.clone(), from => seconds(start - LEAD), to => seconds(start + SLOT - LEAD) });
                swings.push((pin.name.clone(), vdd - 2.0 * from));
                format!("pwl(0 {from} {} {from} {} {})", seconds(start), seconds(start + RAMP), vdd - from)
            }
            None => format!("dc {from}"),
        };
        pins.push(minijinja::context! { net => net, source => source });
    }
    if swings.len() != ramped.len() {
        bail!("a ramped pin of {ramped:?} is no input pin of the macro");
    }
    let saved: Vec<String> = ramped.iter().map(|pin| format!("i(v{})", pin_net(pin))).collect();
    let (context, held_nets) = circuit.context("pin capacitance", Scenario::A, held, guess, pins)?;
    let text = render(minijinja::context! {
        saved => saved,
        step => seconds(STEP),
        stop => seconds(START + ramped.len() as f64 * SLOT),
        maximum => format!(" 0 {}", seconds(STEP)),
        charges => charges,
        ..context
    })?;
    let expected = ramped.iter().map(|pin| Expect::new(0, pin)).collect();
    Ok((Job { name: format!("whole_pins_{}", circuit.corner.name), deck: text, expected, windows: Vec::new() }, swings, held_nets))
}

/// Capacitance of each ramped pin in farads: the charge its own source delivered over its
/// window, divided by its swing.
pub fn pin_capacitance(values: &crate::measure::Values, deck: &str, swings: &[(String, f64)]) -> Result<Vec<(String, f64)>> {
    swings
        .iter()
        .map(|(pin, swing)| {
            let integral = values.get(0, pin).ok_or_else(|| anyhow!("deck {deck}: no charge for pin {pin}"))?;
            // The source's current flows into its positive node, so a rising edge integrates negative.
            let capacitance = -integral / swing;
            if !(capacitance.is_finite() && capacitance > 0.0) {
                bail!("deck {deck}: pin {pin} drew {integral:e} C over a swing of {swing} V, which is no positive capacitance");
            }
            Ok((pin.clone(), capacitance))
        })
        .collect()
}

// RESULTS

/// The four figures of one dout bit, in seconds from their clock edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub read: f64,
    pub ret: f64,
    pub rise: f64,
    pub fall: f64,
}

/// Set-up, operating point and transient of one run, from ngspice's own accounting.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Costs {
    pub setup: f64,
    pub operating_point: f64,
    pub transient: f64,
    pub points: usize,
    /// ngspice's elapsed time at the end of the transient, which a cached result keeps.
    pub elapsed: f64,
}

/// Reads the costs from the two `rusage all` reports around the transient.
pub fn costs(log: &str) -> Result<Costs> {
    let values = |key: &str| -> Vec<f64> {
        log.lines().filter_map(|line| line.trim().strip_prefix(key)).filter_map(|rest| rest.trim().strip_prefix('=')).filter_map(|value| value.trim().parse::<f64>().ok()).collect()
    };
    let elapsed = values("Total elapsed time (seconds)");
    let analysis = values("Total analysis time (seconds)");
    let transient = values("Transient analysis time");
    let points = values("Transient timepoints");
    match (elapsed.as_slice(), analysis.as_slice(), transient.as_slice(), points.as_slice()) {
        ([setup, elapsed], [_, total], [_, transient], [_, points]) if total >= transient => {
            Ok(Costs { setup: *setup, operating_point: total - transient, transient: *transient, points: *points as usize, elapsed: *elapsed })
        }
        _ => bail!("the log does not hold two complete rusage reports around the transient"),
    }
}

/// A net's first 50 % crossing in one window, in seconds after the window's clock edge, or
/// `None` when the net stays on one side of 50 % through the window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Crossing {
    At { time: f64, direction: Direction },
    None,
}

/// The crossing of one net in one window from its measures: the crossing time that ngspice
/// found, if any, the level at the window's start, which gives the direction, and the least
/// and greatest levels in the window. A found crossing must lie in the window and between
/// levels on both sides of 50 %, and a missing one needs levels on one side only.
pub fn crossing(found: Option<f64>, start: f64, least: f64, most: f64, half: f64, window: (f64, f64)) -> Result<Crossing> {
    match found {
        Some(time) => {
            if !(window.0..=window.1).contains(&time) {
                bail!("the crossing at {time:e} s lies outside the window {:e} to {:e} s", window.0, window.1);
            }
            if !(least < half && half < most) {
                bail!("a crossing at {time:e} s, but the levels stay between {least} and {most} V, on one side of {half} V");
            }
            Ok(Crossing::At { time: time - window.0, direction: if start < half { Direction::Rise } else { Direction::Fall } })
        }
        None if most < half || least > half => Ok(Crossing::None),
        None => bail!("no crossing measured, but the levels pass {half} V (from {least} to {most} V)"),
    }
}

/// One scenario's run, checked.
#[derive(Debug, Clone)]
pub struct Run {
    pub scenario: Scenario,
    pub bits: [Vec<Figures>; 2],
    /// Crossings by net, port and window (`s_en0_read`), and levels in volts (`bl0_at_rise`).
    pub stages: BTreeMap<String, Crossing>,
    pub levels: BTreeMap<String, f64>,
    pub costs: Costs,
    /// Held nets, and the largest distance of one from its level right after the operating point.
    pub held: usize,
    pub worst_held: f64,
    pub waves: PathBuf,
}

/// Every held net must be within 10 % of VDD of its level in ngspice's initial transient
/// solution, and every dout pin high after the read of ones.
pub fn check_start(log: &str, name: &str, held: &[(String, bool)], vdd: f64) -> Result<f64> {
    let mut nets: BTreeSet<String> = held.iter().map(|(net, _)| net.clone()).collect();
    let douts: Vec<String> = (0..2).flat_map(|p| (0..BITS).map(move |bit| pin_net(&format!("dout{p}[{bit}]")))).collect();
    nets.extend(douts.iter().cloned());
    let solution = crate::deck::start_levels(log, name, &nets, &[])?;
    let mut wrong = Vec::new();
    let mut worst: f64 = 0.0;
    let targets: Vec<(&String, bool)> = held.iter().map(|(net, high)| (net, *high)).chain(douts.iter().map(|net| (net, true))).collect();
    for (net, high) in targets {
        let level = solution[net.as_str()];
        let distance = if high { vdd - level } else { level };
        worst = worst.max(distance);
        if distance > 0.1 * vdd {
            wrong.push(format!("{net} at {level:.4} V, set {}", if high { "high" } else { "low" }));
        }
    }
    if !wrong.is_empty() {
        bail!("deck {name}: {} nets are not at their level after the operating point, so the deck is at fault: {}", wrong.len(), wrong.iter().take(10).cloned().collect::<Vec<_>>().join(", "));
    }
    Ok(worst)
}

/// The waveform file must start with a header naming the time and every probed vector, and
/// hold at least one row of numbers, one for each column.
pub fn check_waves(text: &str, probes: &[String]) -> Result<usize> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().map(|line| line.split_whitespace().collect()).unwrap_or_default();
    let wanted: Vec<&str> = std::iter::once("time").chain(probes.iter().map(String::as_str)).collect();
    if header != wanted {
        bail!("the header names {:?}, expected {:?}", header, wanted);
    }
    let mut rows = 0;
    for line in lines {
        let numbers: Vec<f64> = line.split_whitespace().map(str::parse::<f64>).collect::<std::result::Result<_, _>>().map_err(|_| anyhow!("garbled row '{line}'"))?;
        if numbers.len() != wanted.len() || numbers.iter().any(|value| !value.is_finite()) {
            bail!("row '{line}' does not hold {} numbers", wanted.len());
        }
        rows += 1;
    }
    if rows == 0 {
        bail!("no rows");
    }
    Ok(rows)
}

/// Figures, stages and levels of one run. The read of address 0 must stay below 10 % of VDD
/// and the measured read rise above 90 % on every bit of both ports, and every crossing of
/// `REQUIRED` must be there in its direction; a missing one is an error that names the deck.
pub fn run(deck: &Deck, outcome: &Outcome, vdd: f64) -> Result<Run> {
    let name = &deck.job.name;
    let log = std::fs::read_to_string(&outcome.log).with_context(|| format!("deck {name}: cannot read {}", outcome.log.display()))?;
    let worst_held = check_start(&log, name, &deck.held, vdd)?;
    let values = &outcome.values;
    let get = |key: &str| values.get(0, key).ok_or_else(|| anyhow!("deck {name}: no {key}, so the edge was not found in its window"));
    let timing = &deck.timing;

    let mut failed = Vec::new();
    let mut bits: [Vec<Figures>; 2] = Default::default();
    for (p, list) in bits.iter_mut().enumerate() {
        for bit in 0..BITS {
            let net = pin_net(&format!("dout{p}[{bit}]"));
            let (zero, one) = (get(&format!("zero_{net}"))?, get(&format!("one_{net}"))?);
            if zero >= 0.1 * vdd || one <= 0.9 * vdd {
                failed.push(format!("dout{p}[{bit}] reaches {zero:.3} V in the read of '0' and {one:.3} V in the read of '1'"));
                continue;
            }
            let at = |key: &str| get(&format!("{key}_{net}"));
            list.push(Figures { read: at("read")? - timing.fall, ret: at("return")? - timing.rise, rise: at("rise90")? - at("rise10")?, fall: at("fall10")? - at("fall90")? });
        }
    }
    if !failed.is_empty() {
        bail!("deck {name}: the macro did not return the stored words:\n{}", failed.join("\n"));
    }

    let mut stages = BTreeMap::new();
    let mut levels = BTreeMap::new();
    for p in 0..2 {
        for net in PROBED {
            for level in LEVELS {
                let key = format!("{net}{p}_{level}");
                levels.insert(key.clone(), get(&key)?);
            }
            for edge in [Edge::Read, Edge::Return] {
                let window = match edge {
                    Edge::Read => (timing.fall, timing.rise),
                    Edge::Return => (timing.rise, timing.stop),
                };
                let key = format!("{net}{p}_{}", edge_name(edge));
                let level = |kind: &str| levels[&format!("{net}{p}_{kind}")];
                let found = crossing(values.get(0, &key), level(start_level(edge)), level(&format!("least_{}", edge_name(edge))), level(&format!("most_{}", edge_name(edge))), vdd / 2.0, window)
                    .with_context(|| format!("deck {name}: {key}"))?;
                stages.insert(key, found);
            }
        }
        for (net, direction, edge) in REQUIRED {
            let key = format!("{net}{p}_{}", edge_name(edge));
            match stages[&key] {
                Crossing::At { direction: seen, .. } if seen == direction => {}
                other => bail!("deck {name}: {key} must make a {direction:?} crossing in a read of '1', found {other:?}"),
            }
        }
    }

    let waves = std::fs::read_to_string(&deck.waves).with_context(|| {
        format!("deck {name}: cannot read its waveforms {}{}", deck.waves.display(), if outcome.cached { " (the result came from the cache, so remove its entry to write them again)" } else { "" })
    })?;
    check_waves(&waves, &deck.probes).with_context(|| format!("deck {name}: waveforms {}", deck.waves.display()))?;
    Ok(Run {
        scenario: deck.scenario,
        bits,
        stages,
        levels,
        costs: costs(&log).with_context(|| format!("deck {name}"))?,
        held: deck.held.len(),
        worst_held,
        waves: deck.waves.clone(),
    })
}

// FIGURES FILE

/// Figures of every bit, by scenario, port and bit.
pub type Table = BTreeMap<(Scenario, usize, usize), Figures>;

pub fn table(runs: &[Run]) -> Table {
    let mut table = Table::new();
    for run in runs {
        for (p, bits) in run.bits.iter().enumerate() {
            for (bit, figures) in bits.iter().enumerate() {
                table.insert((run.scenario, p, bit), *figures);
            }
        }
    }
    table
}

pub fn figures_text(header: &str, table: &Table) -> String {
    let mut text = format!("# {header}\n# scenario, port, bit, load (fF), read, return to zero, rise transition, fall transition (ns)\n");
    for (&(scenario, port, bit), f) in table {
        let _ = writeln!(text, "{scenario} {port} {bit} {:.4} {:.4} {:.4} {:.4} {:.4}", load(bit) * 1e15, f.read * 1e9, f.ret * 1e9, f.rise * 1e9, f.fall * 1e9);
    }
    text
}

/// Reads a figures file: every scenario, port and bit exactly once, at its own load, with four
/// positive times.
pub fn parse_figures(text: &str) -> Result<Table> {
    let mut table = Table::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let garbled = || anyhow!("line {}: '{line}' is not scenario, port, bit, load and four times", number + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 8 {
            return Err(garbled());
        }
        let scenario = match words[0] {
            "A" => Scenario::A,
            "B" => Scenario::B,
            _ => return Err(garbled()),
        };
        let port: usize = words[1].parse().map_err(|_| garbled())?;
        let bit: usize = words[2].parse().map_err(|_| garbled())?;
        let numbers: Vec<f64> = words[3..].iter().map(|word| word.parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| garbled())?;
        if port > 1 || bit >= BITS || numbers.iter().any(|value| !(value.is_finite() && *value > 0.0)) {
            return Err(garbled());
        }
        if (numbers[0] - load(bit) * 1e15).abs() > 1e-6 {
            bail!("line {}: bit {bit} is loaded with {} fF, not {} fF", number + 1, numbers[0], load(bit) * 1e15);
        }
        let figures = Figures { read: numbers[1] * 1e-9, ret: numbers[2] * 1e-9, rise: numbers[3] * 1e-9, fall: numbers[4] * 1e-9 };
        if table.insert((scenario, port, bit), figures).is_some() {
            bail!("line {}: scenario {scenario} port {port} bit {bit} appears twice", number + 1);
        }
    }
    for scenario in [Scenario::A, Scenario::B] {
        for port in 0..2 {
            for bit in 0..BITS {
                if !table.contains_key(&(scenario, port, bit)) {
                    bail!("no line for scenario {scenario} port {port} bit {bit}");
                }
            }
        }
    }
    Ok(table)
}

// JUDGED FIGURES

/// A figure taken over scenarios and bits, with the one that set it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pick {
    pub value: f64,
    pub scenario: Scenario,
    pub bit: usize,
}

/// The figures of one port and load as the library is used: the later read, the earlier
/// return to zero and the largest transitions, over both scenarios and the bits at that load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    pub port: usize,
    pub load: f64,
    pub read: Pick,
    pub ret: Pick,
    pub rise: Pick,
    pub fall: Pick,
}

pub fn judge(table: &Table) -> Result<Vec<Judged>> {
    let mut judged = Vec::new();
    for port in 0..2 {
        for (first, value) in LOADS {
            let entries: Vec<(Scenario, usize, &Figures)> =
                table.iter().filter(|((_, p, bit), _)| *p == port && load(*bit) == value).map(|(&(scenario, _, bit), f)| (scenario, bit, f)).collect();
            if entries.is_empty() {
                bail!("no figures of port {port} at the load of bit {first}");
            }
            let pick = |figure: fn(&Figures) -> f64, latest: bool| -> Pick {
                let mut best: Option<Pick> = None;
                for (scenario, bit, f) in &entries {
                    let candidate = Pick { value: figure(f), scenario: *scenario, bit: *bit };
                    best = match best {
                        Some(kept) if (latest && kept.value >= candidate.value) || (!latest && kept.value <= candidate.value) => Some(kept),
                        _ => Some(candidate),
                    };
                }
                best.expect("entries are not empty")
            };
            judged.push(Judged { port, load: value, read: pick(|f| f.read, true), ret: pick(|f| f.ret, false), rise: pick(|f| f.rise, true), fall: pick(|f| f.fall, true) });
        }
    }
    Ok(judged)
}

// BENCH

/// The whole macro ready for its decks: the flat netlist, the nets found in it, the netlist
/// in the kit's form bound to checked cards, and the deck name of every net.
pub struct Prepared {
    pub dir: PathBuf,
    pub flat: Flat,
    pub found: Macro,
    pub names: HashMap<String, String>,
    pub netlist: PathBuf,
    pub checked: crate::cards::Checked,
    pub pool: Pool,
    /// Absolute folder of the written netlist and the waveform files.
    pub out: PathBuf,
}

/// Writes the netlist of `dir` in the kit's form under `build/whole` and binds it to shared
/// cards, checked against the kit's form at `corner`.
pub fn prepare(kit: &Kit, corner: &Corner, dir: &Path, build: &Path, workers: usize) -> Result<Prepared> {
    let flat = read_netlist(dir)?;
    let found = Macro::find(&flat)?;
    for (name, net) in found.named() {
        eprintln!("{name}: {net}");
    }
    let named = deck_names(&found)?;
    let out = std::path::absolute(folder(build))?;
    std::fs::create_dir_all(&out).with_context(|| format!("cannot create {}", out.display()))?;
    let netlist = out.join("whole.sp");
    let (text, names) = canonical(&flat).spice("whole macro, Magic's extraction of the flattened layout", &named);
    crate::cache::write_if_changed(&netlist, &text)?;
    drop(text);
    let pool = Pool::new(build, workers)?;
    let cards = crate::cards::prepare(kit, std::slice::from_ref(corner), std::slice::from_ref(&netlist), build, &pool)?;
    let checked = crate::cards::at(&cards, corner)?.clone();
    Ok(Prepared { dir: dir.to_path_buf(), flat, found, names, netlist, checked, pool, out })
}

/// The netlist as the decks take it: devices and capacitors in sorted order, so that two
/// extractions of the same circuit write the same deck whatever order Magic listed them in,
/// and a capacitor end on a net with no device terminal (a floating piece of metal) moved to
/// ground, because a node with only capacitors has no DC solution.
pub fn canonical(flat: &Flat) -> Flat {
    let live: HashSet<&str> = flat.devices.iter().flat_map(|d| d.device.nodes.iter().map(String::as_str)).collect();
    let mut devices = flat.devices.clone();
    devices.sort_by(|a, b| {
        let (a, b) = (&a.device, &b.device);
        (&a.nodes, &a.model, a.w.to_bits(), a.l.to_bits(), a.ad.map(f64::to_bits), a.r#as.map(f64::to_bits), a.pd.map(f64::to_bits), a.ps.map(f64::to_bits))
            .cmp(&(&b.nodes, &b.model, b.w.to_bits(), b.l.to_bits(), b.ad.map(f64::to_bits), b.r#as.map(f64::to_bits), b.pd.map(f64::to_bits), b.ps.map(f64::to_bits)))
    });
    let settle = |net: &String| if live.contains(net.as_str()) { net.clone() } else { GND.to_string() };
    let mut capacitors: Vec<crate::netlist::FlatCapacitor> = flat
        .capacitors
        .iter()
        .map(|c| crate::netlist::FlatCapacitor { path: String::new(), a: settle(&c.a), b: settle(&c.b), value: c.value })
        .filter(|c| c.a != c.b)
        .collect();
    capacitors.sort_by(|a, b| (&a.a, &a.b, a.value.to_bits()).cmp(&(&b.a, &b.b, b.value.to_bits())));
    Flat { devices, capacitors }
}

/// Everything the read bench ran and found.
pub struct Study {
    pub corner: Corner,
    pub run: String,
    pub netlist: PathBuf,
    pub magic: String,
    pub devices: usize,
    pub capacitors: usize,
    pub phases: Phases,
    pub runs: Vec<Run>,
}

/// Runs the read deck of every scenario, side by side.
pub fn read(kit: &Kit, corner: &Corner, phases: &Phases, scenarios: &[Scenario], prepared: &Prepared) -> Result<Study> {
    let Prepared { dir, flat, found, names, netlist, checked, pool, out } = prepared;
    let circuit = Circuit { kit, corner, netlist, cards: checked, names, found };
    let mut decks = Vec::new();
    for &scenario in scenarios {
        let held = held(found, scenario)?;
        let guess = guess(flat, found, &held, scenario)?;
        let waves = out.join(format!("waves_{}_{scenario}.txt", corner.name));
        decks.push(deck(&circuit, scenario, phases, &held, &guess, &waves)?);
    }
    let jobs: Vec<Job> = decks.iter().map(|deck| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs)?;
    let mut runs = Vec::new();
    for (deck, outcome) in decks.iter().zip(&outcomes) {
        runs.push(run(deck, outcome, corner.vdd)?);
    }
    Ok(Study {
        corner: corner.clone(),
        run: run_id(&[netlist, &checked.file], &jobs)?,
        netlist: dir.join(NETLIST),
        magic: magic_version(dir)?,
        devices: flat.devices.len(),
        capacitors: flat.capacitors.len(),
        phases: *phases,
        runs,
    })
}

/// What the pin deck gave: each pin's capacitance in farads, the run and its costs.
pub struct Pins {
    pub capacitance: Vec<(String, f64)>,
    pub run: String,
    pub costs: Costs,
}

pub fn pins(kit: &Kit, corner: &Corner, prepared: &Prepared) -> Result<Pins> {
    let Prepared { flat, found, names, netlist, checked, pool, .. } = prepared;
    let circuit = Circuit { kit, corner, netlist, cards: checked, names, found };
    let held = held(found, Scenario::A)?;
    let guess = guess(flat, found, &held, Scenario::A)?;
    let mut ramped: Vec<&str> = PIN_CAPACITANCE.to_vec();
    ramped.sort_by_key(|pin| pin.starts_with("clk"));
    let (job, swings, held_nets) = pin_deck(&circuit, &held, &guess, &ramped)?;
    let outcome = pool.run(std::slice::from_ref(&job))?.remove(0);
    let log = std::fs::read_to_string(&outcome.log).with_context(|| format!("cannot read {}", outcome.log.display()))?;
    check_start(&log, &job.name, &held_nets, corner.vdd)?;
    let costs = costs(&log).with_context(|| format!("deck {}", job.name))?;
    Ok(Pins { capacitance: pin_capacitance(&outcome.values, &job.name, &swings)?, run: run_id(&[netlist, &checked.file], std::slice::from_ref(&job))?, costs })
}

/// A run identifier from the netlist, the cards, the decks without the lines that name a path,
/// and ngspice's version.
fn run_id(files: &[&Path], jobs: &[Job]) -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut hash = Sha256::new();
    for file in files {
        hash.update(std::fs::read(file).with_context(|| format!("cannot read {}", file.display()))?);
    }
    for job in jobs {
        for line in job.deck.lines().filter(|line| !line.starts_with(".include") && !line.starts_with(".lib") && !line.starts_with("wrdata")) {
            hash.update(line.as_bytes());
        }
    }
    let version = Command::new("ngspice").arg("-v").output().context("cannot run ngspice -v")?;
    hash.update(&version.stdout);
    Ok(hash.finalize().iter().take(6).map(|byte| format!("{byte:02x}")).collect())
}

// REPORT

fn ns(value: f64) -> String {
    format!("{:.3}", value * 1e9)
}

/// A load as the tables give it, without the binary fraction's tail (27.56, not 27.560000000000002).
fn femtofarads(farads: f64) -> String {
    let text = format!("{:.4}", farads * 1e15);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// A level in V to the millivolt, with a level that rounds to zero shown without its sign.
fn volts(value: f64) -> String {
    let text = format!("{value:.3}");
    if text == "-0.000" { "0.000".to_string() } else { text }
}

/// A path as the reader of the report finds it: relative to the project when it lies in it.
fn shown(path: &Path) -> String {
    std::env::current_dir().ok().and_then(|here| path.strip_prefix(here).ok().map(Path::to_path_buf)).unwrap_or_else(|| path.to_path_buf()).display().to_string()
}

/// The report cell of a crossing: its time and direction, or the range that shows there is none.
fn crossing_cell(run: &Run, net: &str, port: usize, edge: Edge) -> String {
    let window = edge_name(edge);
    match run.stages[&format!("{net}{port}_{window}")] {
        Crossing::At { time, direction } => format!("{} {}", ns(time), if direction == Direction::Rise { "rise" } else { "fall" }),
        Crossing::None => {
            let level = |kind: &str| run.levels[&format!("{net}{port}_{kind}_{window}")];
            format!("none ({} to {} V)", volts(level("least")), volts(level("most")))
        }
    }
}

pub fn report(study: &Study, command: &str) -> Result<String> {
    let table = table(&study.runs);
    let judged = judge(&table)?;
    let by = |scenario: Scenario| study.runs.iter().find(|run| run.scenario == scenario);
    let (Some(a), Some(b)) = (by(Scenario::A), by(Scenario::B)) else { bail!("the report needs the runs of both scenarios") };
    let timing = timing(&study.phases);
    let mut text = format!("# Whole macro read at {}\n\n", study.corner.name);
    let _ = writeln!(
        text,
        "We simulate a read of the whole extracted macro at transistor level, as the reference that shares nothing with the replica's assembly. \
         The netlist is Magic {}'s extraction of the flattened layout: the top cell of the kit's layout is flattened with its labels and extracted with C and coupling C and no R \
         ({}, {} transistors and {} capacitors). It is bound to the shared model cards after their check against the kit's form. \
         Each scenario is one ngspice 45 run in batch mode with one thread and KLU, at a largest step of {} ps. \
         Run {}, made by `{command}`.\n",
        study.magic,
        shown(&study.netlist),
        study.devices,
        study.capacitors,
        study.phases.step() * 1e12,
        study.run
    );
    text.push_str("Every net of the bench is found by its label or by connectivity, never by the position name that Magic gives a node without a label. The storage nodes of each cell are the far ends of its access devices, which both ports must reach at the same row and column.\n\n");
    text.push_str("## Stimulus\n\n");
    let _ = writeln!(text, "- `clk0` and `clk1` are straight ramps at the pins with a 10-90 % time of {} ps, {} ns high and {} ns low.", SLEW * 1e12, study.phases.high_ns, study.phases.low_ns);
    let _ = writeln!(text, "- The other input pins change {} ns after the 50 % point of each rising edge. Both ports are selected and `web0` is high. `din0` and `wmask0` stay low.", PIN_DELAY * 1e9);
    let _ = writeln!(text, "- The words at addresses {} and {} (rows {} and {}, column select 0) hold all ones, the words beside them on column select 1 ({} and {}) hold {BESIDE:08x}, so that column 30's neighbours store what the replica stores in them (column 29 a '1', column 31 a '0') and every odd bit meets the replica's aggressors, and every other word holds zeros, held by `.ic` on both storage nodes of all {} bit cells through the operating point.", ONES[0], ONES[1], ONES[0] >> 1, ONES[1] >> 1, ONES[0] + 1, ONES[1] + 1, ROWS * COLUMNS);
    let _ = writeln!(text, "- The operating point is taken with the clock low inside a finished read of the ones. The flops' slave latches hold the address read and the sense amplifiers' latches the ones, both by `.ic`, and a switch-level evaluation guides every other net by `.nodeset`. The clock then rises for a read of address {ZERO}, and the measured read of the ones follows, with the rising edge that ends it.");
    let _ = writeln!(text, "- Scenario A reads address {} on both ports. In scenario B port 1 reads address {}.", address(Scenario::A, 1), address(Scenario::B, 1));
    let loads: Vec<String> = LOADS.iter().map(|(first, value)| format!("{} fF on bits {first} to {}", femtofarads(*value), first + 7)).collect();
    let _ = writeln!(text, "- Every dout bit of both ports is loaded: {}.\n", loads.join(", "));

    text.push_str("## Figures\n\nFor each port and load we give the later read and the earlier return to zero of A and B, each the latest or earliest of the eight bits at that load, and the largest transitions. Times are in ns from the 50 % point of the clock edge. The scenario and bit that set each value are given in parentheses.\n\n");
    text.push_str("| port | load (fF) | read | return to zero | rise transition | fall transition |\n|---|---|---|---|---|---|\n");
    for j in &judged {
        let cell = |pick: &Pick| format!("{} ({}, bit {})", ns(pick.value), pick.scenario, pick.bit);
        let _ = writeln!(text, "| {} | {} | {} | {} | {} | {} |", j.port, femtofarads(j.load), cell(&j.read), cell(&j.ret), cell(&j.rise), cell(&j.fall));
    }
    let _ = writeln!(text, "\nThe figures of every bit are in `tests/cases/whole/read_{}.txt`.\n", study.corner.name);

    text.push_str("## Stage times\n\nThe first 50 % crossing of each net along the read path of bit 15 (column 30), in ns after the falling clock edge for the read and after the rising edge for the return to zero. The wordline is the row that the port reads. A net that stays on one side of 50 % through the window has none, and its least and greatest levels are given instead.\n\n");
    text.push_str("| window | net | port 0, A | port 0, B | port 1, A | port 1, B |\n|---|---|---|---|---|---|\n");
    for edge in [Edge::Read, Edge::Return] {
        for net in PROBED {
            let cells: Vec<String> = (0..2).flat_map(|p| [a, b].map(|run| crossing_cell(run, net, p, edge))).collect();
            let _ = writeln!(text, "| {} | `{net}` | {} |", edge_name(edge), cells.join(" | "));
        }
        let cells: Vec<String> = (0..2)
            .flat_map(|p| [a, b].map(|run| format!("{} {}", ns(if edge == Edge::Read { run.bits[p][BIT].read } else { run.bits[p][BIT].ret }), if edge == Edge::Read { "rise" } else { "fall" })))
            .collect();
        let _ = writeln!(text, "| {} | `dout[15]` | {} |", edge_name(edge), cells.join(" | "));
    }
    text.push_str("\nLevels at the two clock edges of the measured read, in V:\n\n");
    text.push_str("| net | edge | port 0, A | port 0, B | port 1, A | port 1, B |\n|---|---|---|---|---|---|\n");
    for net in ["bl", "br", "sa_bl", "sa_br", "latch", "latch_bar", "p_en_bar"] {
        for (tag, what) in [("at_fall", "falling"), ("at_rise", "rising")] {
            let cells: Vec<String> = (0..2).flat_map(|p| [a, b].map(|run| volts(run.levels[&format!("{net}{p}_{tag}")]))).collect();
            let _ = writeln!(text, "| `{net}` | {what} | {} |", cells.join(" | "));
        }
    }
    text.push_str("\nThe waveforms of these nets, with `clk` and `dout[15]` of both ports, from the measured falling edge to the end of the run, are written by ngspice's `wrdata` with one time column:\n\n");
    for run in [a, b] {
        let _ = writeln!(text, "- scenario {}: `{}`", run.scenario, shown(&run.waves));
    }

    text.push_str("\n## Checks\n\n");
    for run in [a, b] {
        let _ = writeln!(
            text,
            "- Scenario {}: all {} held nets and the 64 dout pins were within {:.2} mV of their levels in ngspice's initial transient solution (the limit is 10 % of VDD). Every bit of both ports stayed below 10 % of VDD in the read of address {ZERO} and rose above 90 % in the read of the ones.",
            run.scenario,
            run.held,
            run.worst_held * 1e3
        );
    }
    text.push_str("- The switch-level decode of both scenarios selects the rows read on both ports and the select line of column 30. Any other wordline or select line high is an error before the deck runs.\n");
    text.push_str("- Every crossing that a read of '1' must make was found in its window and in its direction, on both ports. A crossing that is missing while the levels pass 50 % is an error.\n\n");

    text.push_str("## Costs\n\n| scenario | set-up (s) | operating point (s) | transient (s) | time points | whole run (s) |\n|---|---|---|---|---|---|\n");
    for run in &study.runs {
        let c = &run.costs;
        let _ = writeln!(text, "| {} | {:.0} | {:.0} | {:.0} | {} | {:.0} |", run.scenario, c.setup, c.operating_point, c.transient, c.points, c.elapsed);
    }
    let _ = writeln!(text, "\nBoth scenarios ran side by side. The measured read starts at {} ns and the run ends at {} ns.", ns(timing.fall), ns(timing.stop));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const P: &str = "sky130_fd_pr__pfet_01v8 w=1.26u l=0.15u";
    const N: &str = "sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u";

    fn amplifier(extra: &str) -> Flat {
        let text = format!(
            "X0 bar latch vccd1 vccd1 {P}\nX1 vccd1 bar latch vccd1 {P}\nX2 sa_bl en latch vccd1 {P}\nX3 bar en sa_br vccd1 {P}\n\
             X4 vccd1 bar dout0[3] vccd1 {P}\nX5 vssd1 bar dout0[3] vssd1 {N}\nX6 bl30 sel0 sa_bl vssd1 {N}\nX7 bl31 sel1 sa_bl vssd1 {N}\n\
             X8 vssd1 w sa_bl vssd1 {N}\nC0 bar latch 1f\n{extra}"
        );
        flat_netlist(&text).unwrap()
    }

    #[test]
    fn sense_amplifier_from_its_output() {
        let flat = amplifier("");
        let index = Index::new(&flat);
        let found = sense(&index, "dout0[3]").unwrap();
        assert_eq!((found.latch.as_str(), found.latch_bar.as_str()), ("latch", "bar"));
        assert_eq!((found.sa_bl.as_str(), found.sa_br.as_str(), found.s_en.as_str()), ("sa_bl", "sa_br", "en"));
        assert_eq!(mux(&index, "sa_bl").unwrap(), vec![("bl30".to_string(), "sel0".to_string()), ("bl31".to_string(), "sel1".to_string())]);
        assert!(mux(&index, "sa_br").is_err());
    }

    #[test]
    fn a_second_isolation_device_or_gate_fails() {
        let flat = amplifier(&format!("X9 bar other sa_br2 vccd1 {P}\n"));
        assert!(sense(&Index::new(&flat), "dout0[3]").unwrap_err().to_string().contains("BR isolation"));
        let flat = amplifier(&format!("X9 bar en2 sa_br vccd1 {P}\n"));
        assert!(sense(&Index::new(&flat), "dout0[3]").is_err());
    }

    const LATCH: &str = "sky130_fd_pr__special_nfet_latch w=0.21u l=0.15u";

    #[test]
    fn labels_of_the_flattened_layout() {
        assert_eq!(split_label("bank_0.array_0.wl_1_64"), (Some("bank_0.array_0"), "wl_1_64"));
        assert_eq!(split_label("dout0[3]"), (None, "dout0[3]"));
        assert_eq!(array_label("bank_0.array_0.wl_1_64", "wl"), Some((1, 64)));
        assert_eq!(array_label("br_0_30", "br"), Some((0, 30)));
        assert_eq!(array_label("bank_0.array_0.rbl_wl_0_0", "wl"), None);
        for garbled in ["wl_0", "wl_0_", "wl__3", "wl_0_3x", "wl_a_3", "wl_0_3_1", "bl_0_3"] {
            assert_eq!(array_label(garbled, "wl"), None, "{garbled}");
        }
        assert!(is_position("a_46985_11956#") && !is_position("bank_0.array_0.bl_0_30"));
    }

    /// A wordline driver per row on `en`: a nand of `en` and the row's decode, then an inverter.
    fn drivers(rows: &[&str]) -> String {
        let mut text = String::new();
        for (index, row) in rows.iter().enumerate() {
            let _ = writeln!(
                text,
                "X{i}a vccd1 en nand{index} vccd1 {P}\nX{i}b vccd1 dec{index} nand{index} vccd1 {P}\nX{i}c nand{index} en mid{index} vssd1 {N}\n\
                 X{i}d mid{index} dec{index} vssd1 vssd1 {N}\nX{i}e vccd1 nand{index} {row} vccd1 {P}\nX{i}f vssd1 nand{index} {row} vssd1 {N}",
                i = index
            );
        }
        text
    }

    #[test]
    fn wordlines_from_their_enable() {
        let rows = ["array.wl_1_1", "array.rbl_wl_1_1", "array.wl_1_0"];
        let flat = flat_netlist(&drivers(&rows)).unwrap();
        let (lines, replica) = wordlines(&Index::new(&flat), "en", 1, 2).unwrap();
        assert_eq!(lines, vec!["array.wl_1_0".to_string(), "array.wl_1_1".to_string()]);
        assert_eq!(replica, "array.rbl_wl_1_1");

        // A row missing, a row of the other port, an unlabelled output and two replica rows.
        for rows in [
            vec!["array.wl_1_1", "array.rbl_wl_1_1"],
            vec!["array.wl_1_1", "array.rbl_wl_1_1", "array.wl_0_0"],
            vec!["array.wl_1_1", "array.rbl_wl_1_1", "array.wl_1_0", "a_10_20#"],
            vec!["array.wl_1_1", "array.rbl_wl_1_1", "array.wl_1_0", "array.rbl_wl_0_0"],
            vec!["array.wl_1_1", "array.rbl_wl_1_1", "array.wl_1_0", "array.wl_1_2"],
        ] {
            let flat = flat_netlist(&drivers(&rows)).unwrap();
            assert!(wordlines(&Index::new(&flat), "en", 1, 2).is_err(), "{rows:?}");
        }
    }

    /// Access devices of port 0 for `rows` rows of every column, with their bitlines' places.
    fn cells(rows: usize, skip: Option<(usize, usize, usize)>, extra: &str) -> (Flat, Vec<String>, HashMap<String, (usize, usize)>) {
        let mut text = String::new();
        let mut bitlines = HashMap::new();
        for column in 0..COLUMNS {
            for (side, stem) in ["bl", "br"].into_iter().enumerate() {
                bitlines.insert(format!("array.{stem}_0_{column}"), (column, side));
                for row in 0..rows {
                    if skip != Some((row, column, side)) {
                        let _ = writeln!(text, "X{row}_{column}_{side} array.{stem}_0_{column} array.wl_0_{row} a_{column}_{row}{side}# vssd1 {LATCH}");
                    }
                }
            }
        }
        text.push_str(extra);
        let wordlines = (0..rows).map(|row| format!("array.wl_0_{row}")).collect();
        (flat_netlist(&text).unwrap(), wordlines, bitlines)
    }

    #[test]
    fn storage_nodes_through_the_access_devices() {
        let (flat, wordlines, bitlines) = cells(2, None, &format!("Xtap vssd1 vssd1 array.bl_0_3 vssd1 {LATCH}\nXpull vssd1 a_3_00# a_3_01# vssd1 {LATCH}\n"));
        let nodes = storage(&Index::new(&flat), 0, &wordlines, &bitlines).unwrap();
        assert_eq!(nodes.len(), 2 * COLUMNS * 2);
        assert_eq!(nodes[&(1, 30, 0)], "a_30_10#");
        assert_eq!(nodes[&(1, 30, 1)], "a_30_11#");

        // A missing device, a second one on the same place, and one that ends on a supply.
        let (flat, wordlines, bitlines) = cells(2, Some((1, 63, 1)), "");
        assert!(storage(&Index::new(&flat), 0, &wordlines, &bitlines).unwrap_err().to_string().contains("row 1 column 63"));
        let (flat, wordlines, bitlines) = cells(2, None, &format!("Xtwo array.bl_0_5 array.wl_0_0 a_99_99# vssd1 {LATCH}\n"));
        assert!(storage(&Index::new(&flat), 0, &wordlines, &bitlines).unwrap_err().to_string().contains("2 candidates"));
        let (flat, wordlines, bitlines) = cells(2, None, &format!("Xgnd array.bl_0_5 array.wl_0_0 vssd1 vssd1 {LATCH}\n"));
        assert!(storage(&Index::new(&flat), 0, &wordlines, &bitlines).is_err());
    }

    /// A flop as the flattened layout gives it: inner nodes unlabelled, its pin, output and
    /// clock labelled.
    fn flops(clock: &str, extra: &str) -> Flat {
        let text = format!(
            "X0 vccd1 {clock} a_1_1# vccd1 {P}\nX1 vssd1 {clock} a_1_1# vssd1 {N}\nX2 a_2_2# addr0[3] vssd1 vssd1 {N}\nX3 a_3_3# {clock} a_2_2# vssd1 {N}\n\
             X4 a_3_3# a_1_1# vccd1 vccd1 {P}\nX5 dff.qn a_3_3# a_4_4# vssd1 {N}\nX6 a_4_4# {clock} vssd1 vssd1 {N}\nX7 dff.qn a_1_1# vccd1 vccd1 {P}\n\
             X8 array.dout_3 dff.qn vccd1 vccd1 {P}\nX9 array.dout_3 dff.qn vssd1 vssd1 {N}\nX10 vccd1 array.dout_3 a_5_5# vccd1 {P}\nX11 a_5_5# {clock} dff.qn vccd1 {P}\n{extra}"
        );
        flat_netlist(&text).unwrap()
    }

    #[test]
    fn flop_from_its_qn_label() {
        let pins: HashSet<String> = crate::pins::input_pins().into_iter().map(|pin| pin.name).collect();
        let flat = flops("dff_array.clk", "");
        let (pin, clock, devices) = flop(&Index::new(&flat), "dff.qn", &pins).unwrap();
        assert_eq!((pin.as_str(), clock.as_str(), devices.len()), ("addr0[3]", "dff_array.clk", 12));

        // A second input pin on a gate, an unlabelled clock, and a second labelled gate.
        let flat = flops("dff_array.clk", &format!("X12 a_2_2# addr0[4] vssd1 vssd1 {N}\n"));
        assert!(flop(&Index::new(&flat), "dff.qn", &pins).unwrap_err().to_string().contains("input pin"));
        let flat = flops("a_9_9#", &format!("X12 a_9_9# clk0 vccd1 vccd1 {P}\n"));
        assert!(flop(&Index::new(&flat), "dff.qn", &pins).is_err());
        let flat = flops("dff_array.clk", &format!("X12 a_2_2# other.en vssd1 vssd1 {N}\n"));
        assert!(flop(&Index::new(&flat), "dff.qn", &pins).unwrap_err().to_string().contains("clock"));
    }

    #[test]
    fn crossings_in_their_windows() {
        let window = (1.0, 3.0);
        assert_eq!(crossing(Some(1.5), 0.1, 0.1, 1.9, 1.0, window).unwrap(), Crossing::At { time: 0.5, direction: Direction::Rise });
        assert_eq!(crossing(Some(1.5), 1.9, 0.1, 1.9, 1.0, window).unwrap(), Crossing::At { time: 0.5, direction: Direction::Fall });
        assert!(crossing(Some(3.0), 1.9, 0.1, 1.9, 1.0, window).is_ok());
        assert!(crossing(Some(3.001), 1.9, 0.1, 1.9, 1.0, window).is_err());
        assert!(crossing(Some(0.999), 1.9, 0.1, 1.9, 1.0, window).is_err());
        assert!(crossing(Some(1.5), 1.9, 1.001, 1.9, 1.0, window).is_err());
        assert_eq!(crossing(None, 1.9, 1.001, 1.9, 1.0, window).unwrap(), Crossing::None);
        assert_eq!(crossing(None, 0.2, 0.1, 0.999, 1.0, window).unwrap(), Crossing::None);
        assert!(crossing(None, 1.9, 0.999, 1.9, 1.0, window).is_err());
        assert!(crossing(None, 0.2, 0.1, 1.001, 1.0, window).is_err());
    }

    #[test]
    fn every_required_crossing_is_probed() {
        for (net, _, _) in REQUIRED {
            assert!(PROBED.contains(&net), "{net}");
        }
    }

    #[test]
    fn waveform_file_header_and_rows() {
        let probes = vec!["v(clk0)".to_string(), "v(s_en0)".to_string()];
        let good = " time            v(clk0)         v(s_en0)\n 1.7e-08  1.9e+00  0.0e+00 \n 1.8e-08  0.0e+00  1.2e+00 \n";
        assert_eq!(check_waves(good, &probes).unwrap(), 2);
        assert!(check_waves(&good.replace("v(s_en0)", "v(s_en1)"), &probes).is_err());
        assert!(check_waves(&good.replace("1.2e+00", "1.2e+0x"), &probes).is_err());
        assert!(check_waves(&good.replace(" 1.2e+00 ", " "), &probes).is_err());
        assert!(check_waves(good.lines().next().unwrap(), &probes).is_err());
        assert!(check_waves("", &probes).is_err());
    }

    #[test]
    fn magic_log_faults() {
        let dir = Path::new("/tmp/job");
        let good = "Cell top read from path /tmp/job\nAXLE-DONE\n";
        assert!(crate::extract::check_log(good, dir).is_ok());
        assert!(crate::extract::check_log("Cell top read from path /tmp/job\n", dir).is_err());
        assert!(crate::extract::check_log("Cell top read from path /opt/pdk\nAXLE-DONE\n", dir).is_err());
        assert!(crate::extract::check_log("AXLE-ERROR: no cell\nAXLE-DONE\n", dir).is_err());
        assert!(crate::extract::check_log("Cell top couldn't be read\nAXLE-DONE\n", dir).is_err());
    }

    #[test]
    fn pin_levels_of_the_stimulus() {
        assert!(pin_level("addr0[7]", 128).unwrap() && !pin_level("addr0[0]", 128).unwrap());
        assert!(pin_level("addr1[2]", 132).unwrap() && !pin_level("addr1[2]", 128).unwrap());
        assert!(pin_level("web0", 0).unwrap() && !pin_level("csb1", 128).unwrap() && !pin_level("din0[31]", 128).unwrap());
        assert!(pin_level("dout0[1]", 0).is_err() && pin_level("addr0[x]", 0).is_err());
        assert_eq!((pin_port("addr1[3]").unwrap(), pin_port("web0").unwrap()), (1, 0));
        assert_eq!(address(Scenario::B, 1), 132);
        assert_eq!(address(Scenario::A, 1), 128);
        assert_eq!((load(7), load(8), load(31)), (1.7225e-15, 27.56e-15, 17.2e-15));
    }

    #[test]
    fn costs_from_both_reports() {
        let log = "Total elapsed time (seconds) = 5.687 \nTotal analysis time (seconds) = 0\nTransient analysis time = 0\nTransient timepoints = 0\n\
                   Total elapsed time (seconds) = 24.696 \nTotal analysis time (seconds) = 19.0084\nTransient analysis time = 18.7014\nTransient timepoints = 1520\n";
        let found = costs(log).unwrap();
        assert_eq!((found.setup, found.transient, found.points, found.elapsed), (5.687, 18.7014, 1520, 24.696));
        assert!((found.operating_point - 0.307).abs() < 1e-6);
        let cut: String = log.lines().take(6).map(|line| format!("{line}\n")).collect();
        assert!(costs(&cut).is_err());
    }

    fn sample_table() -> Table {
        let mut table = Table::new();
        for scenario in [Scenario::A, Scenario::B] {
            for port in 0..2 {
                for bit in 0..BITS {
                    let shift = bit as f64 * 1e-12 + if scenario == Scenario::B { 5e-12 } else { 0.0 };
                    table.insert((scenario, port, bit), Figures { read: 3.5e-9 + shift, ret: 2.2e-9 - shift, rise: 0.9e-9 + shift, fall: 0.1e-9 + shift });
                }
            }
        }
        table
    }

    #[test]
    fn figures_file_round_trip_and_faults() {
        let text = figures_text("test", &sample_table());
        let table = parse_figures(&text).unwrap();
        assert_eq!(table.len(), 128);
        let lines: Vec<&str> = text.lines().collect();
        let missing: String = lines.iter().enumerate().filter(|(index, _)| *index != 40).map(|(_, line)| format!("{line}\n")).collect();
        assert!(parse_figures(&missing).unwrap_err().to_string().contains("no line"));
        let garbled = text.replacen(" 3.5", " 3.5x", 1);
        assert!(parse_figures(&garbled).is_err());
        let short = text.replacen("A 0 0 1.7225 ", "A 0 0 ", 1);
        assert!(parse_figures(&short).is_err());
        let wrong_load = text.replacen("A 0 0 1.7225 ", "A 0 0 1.7226 ", 1);
        assert!(parse_figures(&wrong_load).unwrap_err().to_string().contains("loaded"));
        let doubled = format!("{text}{}\n", lines[2]);
        assert!(parse_figures(&doubled).unwrap_err().to_string().contains("twice"));
        let negative = text.replacen(" 3.5000 ", " -3.5000 ", 1);
        assert!(parse_figures(&negative).is_err());
    }

    #[test]
    fn committed_figures_parse() {
        let path = format!("{}/tests/cases/whole/read_ff_n40C_1v95.txt", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path).unwrap();
        let first = text.lines().next().unwrap_or("");
        assert!(first.starts_with("# Made by `axle ") && first.contains(" whole read "), "{first}");
        let table = parse_figures(&text).unwrap();
        assert_eq!(table.len(), 2 * 2 * BITS);
        assert_eq!(judge(&table).unwrap().len(), 2 * LOADS.len());
    }

    #[test]
    fn judged_picks_in_both_orders() {
        let table = sample_table();
        let judged = judge(&table).unwrap();
        let first = &judged[0];
        // B is 5 ps later on every read and earlier on every return; bit 7 is the last at the first load.
        assert_eq!((first.read.scenario, first.read.bit), (Scenario::B, 7));
        assert_eq!((first.ret.scenario, first.ret.bit), (Scenario::B, 7));
        let mut swapped = Table::new();
        for (&(scenario, port, bit), f) in &table {
            let other = if scenario == Scenario::A { Scenario::B } else { Scenario::A };
            swapped.insert((other, port, bit - bit % 8 + 7 - bit % 8), *f);
        }
        let judged = judge(&swapped).unwrap();
        assert_eq!((judged[0].read.scenario, judged[0].read.bit), (Scenario::A, 0));
        assert_eq!((judged[0].ret.scenario, judged[0].ret.bit), (Scenario::A, 0));
        assert!((judged[0].read.value - first.read.value).abs() < 1e-18);
    }
}
