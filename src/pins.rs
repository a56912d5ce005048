use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::cards::Checked;
use crate::kit::{Corner, Kit, MACRO};
use crate::measure::{Expect, Values};
use crate::netlist::{device_line, number_end, parse_value, spice_name, Device, Reduced, Reduction};
use crate::pool::{Job, Pool};
use crate::replica::{Source, GND, VDD};

pub const PINS_TEMPLATE: &str = include_str!("../decks/pins.sp");

/// Input pins by Liberty name, with the bus width (none for a single pin), in deck order.
pub const INPUTS: [(&str, Option<usize>); 9] = [
    ("din0", Some(32)),
    ("addr0", Some(8)),
    ("wmask0", Some(4)),
    ("csb0", None),
    ("web0", None),
    ("addr1", Some(8)),
    ("csb1", None),
    ("clk0", None),
    ("clk1", None),
];

/// Top-level blocks that load the input pins.
pub const BLOCKS: [&str; 6] = ["row_addr_dff", "col_addr_dff", "data_dff", "wmask_dff", "control_logic_rw", "control_logic_r"];

/// Straight ramp of every pin edge, in seconds.
pub const RAMP: f64 = 100e-12;
/// Time from the start of one pin's ramp to the start of the next. Every charge at tt_025C_1v80
/// came within 0.14 % of its value with 2 ns slots, in half the time.
pub const SLOT: f64 = 1e-9;
const START: f64 = 0.2e-9;
/// A window opens this long ahead of its ramp and closes as long ahead of the next one. An
/// `integ` bound on a breakpoint of the ramp loses up to a step of charge (1 % in a test).
const LEAD: f64 = 100e-12;
/// The step is also ngspice's largest step. At 50 ps the charges move by up to 4 %, at 10 ps
/// they are within 0.5 % of a 2 ps run.
const STEP: f64 = 10e-12;

/// Largest relative difference between a hand calculation and its simulation.
pub const AGREEMENT: f64 = 0.30;

/// Load on dout for the output-stage transition check, in farads.
pub const OUTPUT_LOAD: f64 = 1.72e-15;

const EPSILON_0: f64 = 8.8541878128e-12;

// PINS

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    /// Macro port name, such as `addr0[3]`.
    pub name: String,
    /// Liberty pin or bus name, such as `addr0`.
    pub bus: String,
    /// Deck node, which is also the name of its source and measure.
    pub net: String,
}

impl Pin {
    pub fn new(name: &str) -> Result<Pin> {
        Ok(Pin { name: name.to_string(), bus: bus_of(name)?, net: spice_name(name) })
    }

    pub fn is_clock(&self) -> bool {
        self.bus.starts_with("clk")
    }
}

/// Liberty name of a macro pin: the bus of a bit, or the pin itself.
pub fn bus_of(name: &str) -> Result<String> {
    match name.split_once('[') {
        None if !name.is_empty() && !name.contains(']') => Ok(name.to_string()),
        Some((bus, rest)) => {
            let bit = rest.strip_suffix(']').ok_or_else(|| anyhow!("pin {name} is not a bus bit such as addr0[3]"))?;
            if bus.is_empty() || bit.is_empty() || !bit.chars().all(|c| c.is_ascii_digit()) {
                bail!("pin {name} is not a bus bit such as addr0[3]");
            }
            Ok(bus.to_string())
        }
        None => bail!("pin '{name}' is not a pin name"),
    }
}

/// Every input pin, clocks last.
pub fn input_pins() -> Vec<Pin> {
    let mut pins = Vec::new();
    for (bus, width) in INPUTS {
        match width {
            Some(width) => pins.extend((0..width).map(|bit| format!("{bus}[{bit}]"))),
            None => pins.push(bus.to_string()),
        }
    }
    let mut pins: Vec<Pin> = pins.iter().map(|name| Pin::new(name).expect("input pin names are well formed")).collect();
    pins.sort_by_key(Pin::is_clock);
    pins
}

// PIN NETLIST

/// The blocks that load the input pins, reduced, with the bank left out.
#[derive(Debug, Clone)]
pub struct PinNetlist {
    pub reduced: Reduced,
    pub pins: Vec<Pin>,
}

pub fn netlist(source: &Source) -> Result<PinNetlist> {
    let pins = input_pins();
    let top = source.netlist.get(MACRO)?;
    for pin in &pins {
        if !top.ports.contains(&pin.name) {
            bail!("the macro has no input pin {}", pin.name);
        }
    }
    let elaborated = source.elaborate()?;

    let mut reduction = Reduction { ground: GND.to_string(), ..Default::default() };
    reduction.dc.insert(VDD.to_string());
    reduction.dc.insert(GND.to_string());
    let mut found: HashSet<&str> = HashSet::new();
    for instance in elaborated.instances.iter().filter(|instance| instance.parent.is_empty()) {
        let cell = instance.cell.as_str();
        if cell == "bank" {
            reduction.drop.insert(instance.path.clone());
        } else if let Some(block) = BLOCKS.iter().find(|block| **block == cell) {
            found.insert(block);
            // Nothing drives the replica bit line once the bank is left out, so it is tied
            // to VDD, its precharged level while the clock is low.
            if cell.starts_with("control_logic") {
                reduction.rename.insert(crate::replica::port(instance, "rbl_bl")?, VDD.to_string());
            }
        } else {
            bail!("top-level instance {} of {cell} is neither the bank nor a block that loads the pins", instance.path);
        }
    }
    for block in BLOCKS {
        if !found.contains(block) {
            bail!("the extracted macro has no top-level instance of {block}");
        }
    }

    let reduced = elaborated.reduce(&reduction);
    let gates: HashSet<&str> = reduced.flat.devices.iter().map(|device| device.device.nodes[1].as_str()).collect();
    for pin in &pins {
        if !gates.contains(pin.name.as_str()) {
            bail!("input pin {} drives no gate in the pin netlist", pin.name);
        }
    }
    Ok(PinNetlist { reduced, pins })
}

impl PinNetlist {
    /// SPICE lines of the netlist: pins under their deck names, other nets numbered.
    pub fn spice(&self) -> String {
        let mut named: BTreeMap<String, String> = self.pins.iter().map(|pin| (pin.name.clone(), pin.net.clone())).collect();
        for supply in [VDD, GND] {
            named.insert(supply.to_string(), supply.to_string());
        }
        self.reduced.flat.spice("input pin loads", &named).0
    }

    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins.iter().find(|pin| pin.name == name).ok_or_else(|| anyhow!("the pin netlist has no input pin {name}"))
    }
}

// DECK

/// A rendered pin deck and the pins it ramps, in order.
#[derive(Debug, Clone)]
pub struct PinDeck {
    pub job: Job,
    pub ramped: Vec<Pin>,
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// Renders the deck of one corner. Every pin has a source; those in `ramped` rise in turn,
/// in the order given, and the others stay at 0.
pub fn deck(kit: &Kit, corner: &Corner, pins: &[Pin], ramped: &[Pin], netlist: &Path, cards: &Checked) -> Result<PinDeck> {
    let bound = cards.bound(corner, netlist)?;
    if ramped.is_empty() {
        bail!("a pin deck needs at least one pin to ramp");
    }
    let mut seen = HashSet::new();
    for pin in ramped {
        if !pins.contains(pin) {
            bail!("pin {} is ramped but has no source in the deck", pin.name);
        }
        if !seen.insert(pin.name.as_str()) {
            bail!("pin {} is ramped twice", pin.name);
        }
    }
    let vdd = corner.vdd;
    let mut sources = Vec::new();
    for pin in pins {
        let level = match ramped.iter().position(|other| other == pin) {
            Some(slot) => {
                let start = START + slot as f64 * SLOT;
                format!("pwl(0 0 {} 0 {} {vdd})", seconds(start), seconds(start + RAMP))
            }
            None => "0".to_string(),
        };
        sources.push(minijinja::context! { net => pin.net.clone(), level => level });
    }
    let measures: Vec<minijinja::Value> = ramped
        .iter()
        .enumerate()
        .map(|(slot, pin)| {
            let start = START + slot as f64 * SLOT;
            minijinja::context! {
                name => pin.name.clone(),
                net => pin.net.clone(),
                from => seconds(start - LEAD),
                to => seconds(start + SLOT - LEAD),
            }
        })
        .collect();
    let stop = START + ramped.len() as f64 * SLOT;

    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("pins.sp", PINS_TEMPLATE)?;
    let text = environment.get_template("pins.sp")?.render(minijinja::context! {
        corner => corner.name,
        models => kit.model_library().to_string_lossy(),
        section => corner.process,
        temp => corner.temp,
        vdd => vdd,
        sources => sources,
        measures => measures,
        cards => cards.file.to_string_lossy(),
        netlist => bound.to_string_lossy(),
        step => seconds(STEP),
        stop => seconds(stop),
    })?;

    let name = if ramped.len() == pins.len() {
        format!("pins_{}", corner.name)
    } else {
        format!("pins_{}_{}_{}", corner.name, ramped[0].net, ramped.len())
    };
    let expected = ramped.iter().map(|pin| Expect::new(0, &pin.name)).collect();
    Ok(PinDeck { job: Job { name, deck: text, expected, windows: Vec::new() }, ramped: ramped.to_vec() })
}

// CAPACITANCE

/// Capacitance of every ramped pin in pF: the charge its own source delivered over its
/// window, divided by the swing.
pub fn bit_capacitance(ramped: &[Pin], values: &Values, deck: &str, vdd: f64) -> Result<BTreeMap<String, f64>> {
    let mut bits = BTreeMap::new();
    for pin in ramped {
        let integral = values.get(0, &pin.name).ok_or_else(|| anyhow!("deck {deck}: no charge for pin {}", pin.name))?;
        // The source delivers the charge, so its current integrates to a negative value.
        let charge = -integral;
        if !(charge.is_finite() && charge > 0.0) {
            bail!("deck {deck}: pin {} drew a charge of {charge:e} C, which is not positive", pin.name);
        }
        bits.insert(pin.name.clone(), charge / vdd * 1e12);
    }
    Ok(bits)
}

/// Capacitance per Liberty pin or bus in pF, a bus taking its largest bit. Every input pin
/// must be present, with every bit.
pub fn capacitance(bits: &BTreeMap<String, f64>) -> Result<BTreeMap<String, f64>> {
    let mut buses: BTreeMap<String, f64> = BTreeMap::new();
    for (name, value) in bits {
        if !(value.is_finite() && *value > 0.0) {
            bail!("pin {name} has capacitance {value}, which is not a positive number");
        }
        let bus = bus_of(name)?;
        let worst = buses.entry(bus).or_insert(*value);
        if *value > *worst {
            *worst = *value;
        }
    }
    let known: HashSet<String> = input_pins().into_iter().map(|pin| pin.name).collect();
    for name in bits.keys() {
        if !known.contains(name) {
            bail!("pin {name} is not an input pin of the macro");
        }
    }
    for pin in input_pins() {
        if !bits.contains_key(&pin.name) {
            bail!("pin {} has no capacitance", pin.name);
        }
    }
    Ok(buses)
}

/// Results of one corner.
#[derive(Debug, Clone)]
pub struct CornerPins {
    pub corner: String,
    pub bits: BTreeMap<String, f64>,
    pub pins: BTreeMap<String, f64>,
    pub seconds: f64,
}

/// A Markdown table per corner.
pub fn report(corners: &[CornerPins]) -> String {
    let mut text = String::new();
    for corner in corners {
        let _ = writeln!(text, "## {}\n", corner.corner);
        let _ = writeln!(text, "| Pin | Bits | Capacitance (pF) | Smallest bit (pF) | Largest bit |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for (bus, _) in INPUTS {
            let Some(value) = corner.pins.get(bus) else { continue };
            let bits: Vec<(&String, f64)> = corner
                .bits
                .iter()
                .filter(|(name, _)| bus_of(name).is_ok_and(|own| own == bus))
                .map(|(name, value)| (name, *value))
                .collect();
            let smallest = bits.iter().map(|(_, value)| *value).fold(f64::INFINITY, f64::min);
            let largest = bits.iter().max_by(|a, b| a.1.total_cmp(&b.1)).map(|(name, _)| name.as_str()).unwrap_or("");
            let _ = writeln!(text, "| {bus} | {} | {value:.5} | {smallest:.5} | {largest} |", bits.len());
        }
        let _ = writeln!(text);
    }
    text
}

/// Writes the pin netlist and runs one deck per corner.
pub fn run(kit: &Kit, corners: &[Corner], netlist: &PinNetlist, build: &Path, workers: usize) -> Result<Vec<CornerPins>> {
    let folder = build.join("pins");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = std::path::absolute(folder.join("pins.sp"))?;
    std::fs::write(&file, netlist.spice()).with_context(|| format!("cannot write {}", file.display()))?;
    let pool = Pool::new(build, workers)?;
    let cards = crate::cards::prepare(kit, corners, std::slice::from_ref(&file), build, &pool)?;
    let decks: Vec<PinDeck> = corners
        .iter()
        .map(|corner| deck(kit, corner, &netlist.pins, &netlist.pins, &file, crate::cards::at(&cards, corner)?))
        .collect::<Result<_>>()?;
    let jobs: Vec<Job> = decks.iter().map(|deck| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs)?;
    let mut results = Vec::new();
    for ((corner, deck), outcome) in corners.iter().zip(&decks).zip(&outcomes) {
        let bits = bit_capacitance(&deck.ramped, &outcome.values, &deck.job.name, corner.vdd)?;
        let pins = capacitance(&bits).with_context(|| format!("deck {}", deck.job.name))?;
        results.push(CornerPins { corner: corner.name.clone(), bits, pins, seconds: outcome.seconds });
    }
    Ok(results)
}

/// Fails when a hand calculation and its simulation differ by more than `AGREEMENT` of the
/// simulated value.
pub fn agree(what: &str, hand: f64, simulated: f64) -> Result<()> {
    if !(hand.is_finite() && simulated.is_finite() && hand > 0.0 && simulated > 0.0) {
        bail!("{what}: hand calculation {hand:e} and simulation {simulated:e} must both be positive");
    }
    let difference = (hand - simulated).abs() / simulated;
    if difference > AGREEMENT {
        bail!(
            "{what}: hand calculation {hand:.4e} and simulation {simulated:.4e} differ by {:.1} %, more than {:.0} %",
            difference * 100.0,
            AGREEMENT * 100.0
        );
    }
    Ok(())
}

// MODEL CARDS

/// Parameters and transistor model cards of one section of the kit's model library, from the
/// files the section includes directly.
#[derive(Debug, Default)]
pub struct Models {
    library: PathBuf,
    section: String,
    params: HashMap<String, String>,
    /// Parameters defined more than once with different text.
    conflicts: HashSet<String>,
    cards: HashMap<String, HashMap<String, String>>,
    /// Model name used inside each device subcircuit, such as `pshort_model`.
    devices: HashMap<String, String>,
}

/// Splits `name = value name = value` at depth 0 into pairs, value text trimmed.
pub(crate) fn assignments(text: &str) -> Vec<(String, String)> {
    let chars: Vec<char> = text.chars().collect();
    let mut starts: Vec<(usize, usize, String)> = Vec::new(); // (name start, value start, name)
    let mut depth = 0i32;
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        match c {
            '{' | '(' => depth += 1,
            '}' | ')' => depth -= 1,
            _ => {}
        }
        let word_start = depth == 0
            && (c.is_ascii_alphabetic() || c == '_')
            && (index == 0 || !(chars[index - 1].is_ascii_alphanumeric() || "_.".contains(chars[index - 1])));
        if word_start {
            let mut end = index;
            while end < chars.len() && (chars[end].is_ascii_alphanumeric() || "_.".contains(chars[end])) {
                end += 1;
            }
            let mut after = end;
            while after < chars.len() && chars[after] == ' ' {
                after += 1;
            }
            if after < chars.len() && chars[after] == '=' && chars.get(after + 1) != Some(&'=') {
                let name: String = chars[index..end].iter().collect();
                starts.push((index, after + 1, name.to_ascii_lowercase()));
                index = after + 1;
                continue;
            }
            index = end;
            continue;
        }
        index += 1;
    }
    let mut pairs = Vec::new();
    for (position, (_, value_start, name)) in starts.iter().enumerate() {
        let value_end = starts.get(position + 1).map(|next| next.0).unwrap_or(chars.len());
        let value: String = chars[*value_start..value_end].iter().collect();
        pairs.push((name.clone(), value.trim().to_string()));
    }
    pairs
}

/// Lines with continuations joined, comments removed.
pub(crate) fn spice_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let mut line = raw.trim();
        for mark in [";", " $ "] {
            if let Some(cut) = line.find(mark) {
                line = line[..cut].trim_end();
            }
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
            }
            continue;
        }
        lines.push(line.to_string());
    }
    lines
}

/// The logical lines of section `section` (`.lib NAME` to `.endl`) of a library's text, or
/// None when the text has no such section.
pub(crate) fn section_lines(text: &str, section: &str) -> Option<Vec<String>> {
    let mut inside = false;
    let mut found = false;
    let mut lines = Vec::new();
    for line in spice_lines(text) {
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if *name == section => {
                inside = true;
                found = true;
            }
            [".endl", ..] if inside => inside = false,
            _ if inside => lines.push(line.clone()),
            _ => {}
        }
    }
    found.then_some(lines)
}

impl Models {
    pub fn read(library: &Path, section: &str) -> Result<Models> {
        let text = std::fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
        let mut models = Models { library: library.to_path_buf(), section: section.to_string(), ..Default::default() };
        let lines = section_lines(&text, section).ok_or_else(|| anyhow!("{} has no section {section}", library.display()))?;
        let mut includes = Vec::new();
        for line in lines {
            let lower = line.to_ascii_lowercase();
            let words: Vec<&str> = lower.split_whitespace().collect();
            match words.as_slice() {
                [".include", path] => includes.push(path.trim_matches('"').to_string()),
                _ => models.take(&line),
            }
        }
        let folder = library.parent().unwrap_or(Path::new("."));
        for include in includes {
            let path = folder.join(&include);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("cannot read {}, included by section {section} of {}", path.display(), library.display()))?;
            let mut subckt: Option<String> = None;
            for line in spice_lines(&text) {
                let lower = line.to_ascii_lowercase();
                let words: Vec<&str> = lower.split_whitespace().collect();
                match words.first().copied() {
                    Some(".subckt") => subckt = words.get(1).map(|name| name.to_string()),
                    Some(".ends") => subckt = None,
                    Some(".model") if words.len() >= 3 => {
                        let name = words[1].to_string();
                        let body = lower.splitn(4, char::is_whitespace).nth(3).unwrap_or("").to_string();
                        models.cards.insert(name, assignments(&body).into_iter().collect());
                    }
                    Some(word) if word.starts_with('m') && subckt.is_some() && words.len() >= 6 => {
                        let owner = subckt.clone().unwrap_or_default();
                        models.devices.entry(owner).or_insert_with(|| words[5].to_string());
                    }
                    _ if subckt.is_none() => models.take(&line),
                    _ => {}
                }
            }
        }
        Ok(models)
    }

    fn take(&mut self, line: &str) {
        let lower = line.to_ascii_lowercase();
        let Some(body) = lower.strip_prefix(".param") else { return };
        for (name, value) in assignments(body) {
            match self.params.get(&name) {
                Some(existing) if *existing != value => {
                    self.conflicts.insert(name);
                }
                Some(_) => {}
                None => {
                    self.params.insert(name, value);
                }
            }
        }
    }

    /// The card of `model` (a device subcircuit of the kit) for a device of width `w` per
    /// finger and length `l`, in metres.
    pub fn card(&self, model: &str, w: f64, l: f64) -> Result<Card<'_>> {
        let base = self
            .devices
            .get(model)
            .ok_or_else(|| anyhow!("section {} of {} has no device {model}", self.section, self.library.display()))?;
        let prefix = format!("{base}.");
        let mut matches = Vec::new();
        for (name, values) in &self.cards {
            if name != base && !name.starts_with(&prefix) {
                continue;
            }
            let card = Card { name: name.clone(), values, models: self };
            let inside = |value: f64, low: &str, high: &str| -> Result<bool> {
                let tolerance = 1e-9 * value;
                let low = match values.contains_key(low) {
                    true => card.get(low)?,
                    false => 0.0,
                };
                let high = match values.contains_key(high) {
                    true => card.get(high)?,
                    false => f64::INFINITY,
                };
                Ok(value + tolerance >= low && value + tolerance < high)
            };
            if inside(l, "lmin", "lmax")? && inside(w, "wmin", "wmax")? {
                matches.push(card);
            }
        }
        match matches.len() {
            1 => Ok(matches.remove(0)),
            0 => bail!("{model} (model {base}) has no card for W = {:.3} um, L = {:.3} um", w * 1e6, l * 1e6),
            _ => {
                let mut names: Vec<String> = matches.iter().map(|card| card.name.clone()).collect();
                names.sort();
                bail!("{model} has more than one card for W = {:.3} um, L = {:.3} um: {}", w * 1e6, l * 1e6, names.join(", "))
            }
        }
    }

    pub fn param(&self, name: &str) -> Result<f64> {
        self.evaluate_param(name, 0)
    }

    fn evaluate_param(&self, name: &str, depth: usize) -> Result<f64> {
        if self.conflicts.contains(name) {
            bail!("parameter {name} is defined twice with different values in section {}", self.section);
        }
        let text = self.params.get(name).ok_or_else(|| anyhow!("section {} has no parameter {name}", self.section))?;
        self.evaluate(text, depth + 1).with_context(|| format!("parameter {name} = {text}"))
    }

    fn evaluate(&self, text: &str, depth: usize) -> Result<f64> {
        if depth > 32 {
            bail!("parameters nest deeper than 32 levels");
        }
        let cleaned: String = text.chars().map(|c| if c == '{' || c == '}' || c == '\'' { ' ' } else { c }).collect();
        let tokens = lex(&cleaned)?;
        let mut parser = Parser { tokens: &tokens, position: 0, models: self, depth };
        let value = parser.sum()?;
        if parser.position != tokens.len() {
            bail!("cannot evaluate '{}'", text.trim());
        }
        Ok(value)
    }
}

/// One bin of a transistor model.
#[derive(Debug)]
pub struct Card<'a> {
    pub name: String,
    values: &'a HashMap<String, String>,
    models: &'a Models,
}

impl Card<'_> {
    pub fn get(&self, key: &str) -> Result<f64> {
        let text = self.values.get(key).ok_or_else(|| anyhow!("model card {} has no {key}", self.name))?;
        self.models.evaluate(text, 0).with_context(|| format!("{key} of model card {}", self.name))
    }

    /// Oxide capacitance per area, F/m².
    pub fn cox(&self) -> Result<f64> {
        Ok(self.get("epsrox")? * EPSILON_0 / self.get("toxe")?)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Operator(char),
    Power,
}

fn lex(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        if c.is_whitespace() {
            index += 1;
        } else if let Some(end) = number_end(&chars, index) {
            let word: String = chars[index..end].iter().collect();
            index = end;
            tokens.push(Token::Number(parse_value(&word).ok_or_else(|| anyhow!("'{word}' is not a number"))?));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = index;
            while index < chars.len() && (chars[index].is_ascii_alphanumeric() || "_.".contains(chars[index])) {
                index += 1;
            }
            tokens.push(Token::Name(chars[start..index].iter().collect::<String>().to_ascii_lowercase()));
        } else if c == '*' && chars.get(index + 1) == Some(&'*') {
            tokens.push(Token::Power);
            index += 2;
        } else if "+-*/(),^".contains(c) {
            tokens.push(if c == '^' { Token::Power } else { Token::Operator(c) });
            index += 1;
        } else {
            bail!("unexpected '{c}' in '{}'", text.trim());
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    models: &'a Models,
    depth: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn sum(&mut self) -> Result<f64> {
        let mut value = self.product()?;
        while let Some(Token::Operator(op @ ('+' | '-'))) = self.peek().cloned() {
            self.position += 1;
            let right = self.product()?;
            value = if op == '+' { value + right } else { value - right };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64> {
        let mut value = self.power()?;
        while let Some(Token::Operator(op @ ('*' | '/'))) = self.peek().cloned() {
            self.position += 1;
            let right = self.power()?;
            value = if op == '*' { value * right } else { value / right };
        }
        Ok(value)
    }

    fn power(&mut self) -> Result<f64> {
        let base = self.unary()?;
        if self.peek() == Some(&Token::Power) {
            self.position += 1;
            let exponent = self.power()?;
            return Ok(base.powf(exponent));
        }
        Ok(base)
    }

    fn unary(&mut self) -> Result<f64> {
        match self.peek().cloned() {
            Some(Token::Operator('-')) => {
                self.position += 1;
                Ok(-self.unary()?)
            }
            Some(Token::Operator('+')) => {
                self.position += 1;
                self.unary()
            }
            _ => self.atom(),
        }
    }

    fn atom(&mut self) -> Result<f64> {
        let token = self.peek().cloned().ok_or_else(|| anyhow!("expression ends early"))?;
        self.position += 1;
        match token {
            Token::Number(value) => Ok(value),
            Token::Operator('(') => {
                let value = self.sum()?;
                self.expect(')')?;
                Ok(value)
            }
            Token::Name(name) if self.peek() == Some(&Token::Operator('(')) => {
                self.position += 1;
                let mut arguments = vec![self.sum()?];
                while self.peek() == Some(&Token::Operator(',')) {
                    self.position += 1;
                    arguments.push(self.sum()?);
                }
                self.expect(')')?;
                match (name.as_str(), arguments.as_slice()) {
                    // Statistical functions give their mean, the value with Monte Carlo off.
                    ("gauss" | "agauss" | "aunif" | "unif", [mean, ..]) => Ok(*mean),
                    ("sqrt", [x]) => Ok(x.sqrt()),
                    ("abs", [x]) => Ok(x.abs()),
                    ("exp", [x]) => Ok(x.exp()),
                    ("min", [a, b]) => Ok(a.min(*b)),
                    ("max", [a, b]) => Ok(a.max(*b)),
                    ("pow" | "pwr", [a, b]) => Ok(a.powf(*b)),
                    _ => bail!("function {name} with {} arguments is not known", arguments.len()),
                }
            }
            Token::Name(name) => self.models.evaluate_param(&name, self.depth),
            other => bail!("unexpected {other:?}"),
        }
    }

    fn expect(&mut self, wanted: char) -> Result<()> {
        if self.peek() != Some(&Token::Operator(wanted)) {
            bail!("expected '{wanted}'");
        }
        self.position += 1;
        Ok(())
    }
}

// HAND CALCULATION OF A PIN

/// Gate capacitance of one device on the pin.
#[derive(Debug, Clone)]
pub struct GateLoad {
    pub device: String,
    pub model: String,
    pub card: String,
    pub w: f64,
    pub l: f64,
    pub multiplier: f64,
    pub toxe: f64,
    /// Overlap capacitance per width, source and drain side, F/m.
    pub cgso: f64,
    pub cgdo: f64,
    pub capacitance: f64,
}

#[derive(Debug, Clone)]
pub struct PinHand {
    pub pin: String,
    /// The pin's wire: every capacitor on it in the flat extraction of the whole macro.
    pub wire: f64,
    pub gates: Vec<GateLoad>,
    pub total: f64,
}

/// The pin's wire from the flat extraction (`wire`, farads) plus W·L·Cox + W·(cgso + cgdo) of
/// every gate on it in the pin netlist. The wire is not the pin netlist's own, so that a wire
/// the netlist loses shows.
pub fn hand_capacitance(netlist: &PinNetlist, models: &Models, pin: &str, wire: f64) -> Result<PinHand> {
    let pin = netlist.pin(pin)?;
    let mut gates = Vec::new();
    for flat in netlist.reduced.flat.devices.iter().filter(|flat| flat.device.nodes[1] == pin.name) {
        let device = &flat.device;
        let card = models.card(&device.model, device.w / device.nf, device.l)?;
        let (cox, cgso, cgdo) = (card.cox()?, card.get("cgso")?, card.get("cgdo")?);
        let multiplier = device.m;
        let capacitance = multiplier * (device.w * device.l * cox + device.w * (cgso + cgdo));
        gates.push(GateLoad {
            device: flat.path.clone(),
            model: device.model.clone(),
            card: card.name.clone(),
            w: device.w,
            l: device.l,
            multiplier,
            toxe: card.get("toxe")?,
            cgso,
            cgdo,
            capacitance,
        });
    }
    if gates.is_empty() {
        bail!("pin {} has no gate in the pin netlist", pin.name);
    }
    let total = wire + gates.iter().map(|gate| gate.capacitance).sum::<f64>();
    Ok(PinHand { pin: pin.name.clone(), wire, gates, total })
}

// OUTPUT STAGE

/// The sense amplifier's output inverter and the dout net it drives.
#[derive(Debug, Clone)]
pub struct OutputInverter {
    pub cell: String,
    /// Instance whose dout net has the most extracted capacitance.
    pub instance: String,
    pub pfet: Device,
    pub nfet: Device,
    /// Capacitance of the dout net in the extraction, F.
    pub wire: f64,
    /// Wire capacitance of every sense amplifier's dout net, by instance.
    pub wires: BTreeMap<String, f64>,
}

/// Finds the output inverter of the sense amplifiers of both ports and the dout net with the
/// largest wire capacitance.
pub fn output_inverter(source: &Source) -> Result<OutputInverter> {
    let elaborated = source.elaborate()?;
    let totals = elaborated.flat.net_capacitance();
    let blocks: Vec<&crate::netlist::InstanceInfo> =
        elaborated.instances.iter().filter(|i| i.cell == "port_data" || i.cell == "port_data_0").collect();
    if blocks.len() != 2 {
        bail!("the extracted macro has {} port_data blocks, expected two", blocks.len());
    }
    let mut wires: BTreeMap<String, f64> = BTreeMap::new();
    let mut cells: BTreeMap<String, String> = BTreeMap::new();
    for block in blocks {
        let inside = format!("{}/", block.path);
        for amplifier in elaborated.instances.iter().filter(|i| {
            i.path.starts_with(&inside)
                && i.cell.rsplit_once("::").map(|(_, cell)| cell).unwrap_or(&i.cell).starts_with("sky130_fd_bd_sram__openram_sense_amp")
        }) {
            let dout = crate::replica::port(amplifier, "dout")?;
            wires.insert(amplifier.path.clone(), totals.get(&dout).copied().unwrap_or(0.0));
            cells.insert(amplifier.path.clone(), amplifier.cell.clone());
        }
    }
    let (instance, wire) = largest(&wires).ok_or_else(|| anyhow!("the port_data blocks hold no sense amplifier"))?;
    let cell = cells[&instance].clone();
    let subckt = source.netlist.get(&cell)?;
    let on_dout: Vec<&Device> = subckt.devices().filter(|d| d.nodes[0] == "dout" || d.nodes[2] == "dout").collect();
    let pfets: Vec<&Device> = on_dout.iter().copied().filter(|d| d.model.contains("pfet")).collect();
    let nfets: Vec<&Device> = on_dout.iter().copied().filter(|d| d.model.contains("nfet")).collect();
    if pfets.len() != 1 || nfets.len() != 1 || on_dout.len() != 2 {
        bail!("cell {cell} has {} pfets and {} nfets on dout, expected one inverter", pfets.len(), nfets.len());
    }
    let (pfet, nfet) = (pfets[0].clone(), nfets[0].clone());
    if pfet.nodes[1] != nfet.nodes[1] {
        bail!("the devices on dout of {cell} have different gates ({} and {})", pfet.nodes[1], nfet.nodes[1]);
    }
    Ok(OutputInverter { cell, instance, pfet, nfet, wire, wires })
}

/// The largest value and its key; the first key wins a tie.
pub fn largest(values: &BTreeMap<String, f64>) -> Option<(String, f64)> {
    let mut best: Option<(&String, f64)> = None;
    for (key, value) in values {
        if best.is_none_or(|(_, top)| *value > top) {
            best = Some((key, *value));
        }
    }
    best.map(|(key, value)| (key.clone(), value))
}

/// Area and perimeter of a device's diffusion on `net`.
fn diffusion_on(device: &Device, net: &str) -> Result<(f64, f64)> {
    let (area, perimeter) = if device.nodes[0] == net {
        (device.ad, device.pd)
    } else if device.nodes[2] == net {
        (device.r#as, device.ps)
    } else {
        bail!("device {} is not on {net}", device.name);
    };
    match (area, perimeter) {
        (Some(area), Some(perimeter)) => Ok((area * device.m, perimeter * device.m)),
        _ => bail!("device {} has no diffusion area and perimeter on {net}", device.name),
    }
}

/// Mean capacitance of a junction over a reverse bias from `low` to `high` volts:
/// the charge difference over the swing.
pub fn junction_average(zero_bias: f64, grading: f64, potential: f64, low: f64, high: f64) -> f64 {
    let charge = |v: f64| zero_bias * potential / (1.0 - grading) * ((1.0 + v / potential).powf(1.0 - grading) - 1.0);
    (charge(high) - charge(low)) / (high - low)
}

/// Drain capacitance of one device on dout over the swing: area, sidewall and gate-edge
/// junction (the perimeter includes the gate edge in these cards), and the gate overlap.
#[derive(Debug, Clone)]
pub struct DrainLoad {
    pub device: String,
    pub card: String,
    pub junction: f64,
    pub overlap: f64,
}

fn drain_load(models: &Models, device: &Device, net: &str, low: f64, high: f64) -> Result<DrainLoad> {
    let card = models.card(&device.model, device.w / device.nf, device.l)?;
    let (area, perimeter) = diffusion_on(device, net)?;
    let width = device.w * device.m;
    let side = (perimeter - width).max(0.0);
    let part = |c: &str, m: &str, p: &str, size: f64| -> Result<f64> {
        Ok(size * junction_average(card.get(c)?, card.get(m)?, card.get(p)?, low, high))
    };
    let junction = part("cjs", "mjs", "pbs", area)? + part("cjsws", "mjsws", "pbsws", side)? + part("cjswgs", "mjswgs", "pbswgs", width)?;
    let overlap = width * card.get("cgdo")?;
    Ok(DrainLoad { device: device.name.clone(), card: card.name.clone(), junction, overlap })
}

#[derive(Debug, Clone)]
pub struct OutputStage {
    pub corner: String,
    pub inverter: OutputInverter,
    pub load: f64,
    pub drains: Vec<DrainLoad>,
    pub total: f64,
    /// Mean pfet current over the 10-90 % output swing, A.
    pub current: f64,
    pub hand: f64,
    pub simulated: f64,
    pub seconds: f64,
}

fn output_dc_deck(kit: &Kit, corner: &Corner, pfet: &Device) -> Job {
    let vdd = corner.vdd;
    let nodes = ["out".to_string(), "in".to_string(), VDD.to_string(), VDD.to_string()];
    let text = format!(
        "* AXLE output pfet current, {corner}\n.lib \"{models}\" {section}\n.temp {temp}\n\n\
         Vvdd {VDD} 0 {vdd}\nVin in 0 0\nVout out 0 0\n{device}\n\n\
         .control\nset noaskquit\ndc vout {low} {high} {step}\n\
         meas dc m_current avg i(vout) from={low} to={high}\n\
         echo \"axle 0 current = $&m_current\"\necho \"axle end\"\n.endc\n.end\n",
        corner = corner.name,
        models = kit.model_library().to_string_lossy(),
        section = corner.process,
        temp = corner.temp,
        device = device_line("mp", pfet, &nodes, ""),
        low = 0.1 * vdd,
        high = 0.9 * vdd,
        step = vdd / 1000.0,
    );
    Job { name: format!("output_dc_{}", corner.name), deck: text, expected: vec![Expect::new(0, "current")], windows: Vec::new() }
}

fn output_tran_deck(kit: &Kit, corner: &Corner, inverter: &OutputInverter, load: f64) -> Job {
    let vdd = corner.vdd;
    let pfet_nodes = ["out".to_string(), "in".to_string(), VDD.to_string(), VDD.to_string()];
    let nfet_nodes = ["out".to_string(), "in".to_string(), GND.to_string(), GND.to_string()];
    let text = format!(
        "* AXLE output stage transition, {corner}\n.lib \"{models}\" {section}\n.temp {temp}\n\n\
         Vvdd {VDD} 0 {vdd}\nVvss {GND} 0 0\nVin in 0 pwl(0 {vdd} 100p {vdd} 101p 0)\n\
         {pfet}\n{nfet}\nCload out 0 {load:.6e}\n\n\
         .control\nset noaskquit\ntran 0.1p 600p\n\
         meas tran m_rise trig v(out) val={low} rise=1 targ v(out) val={high} rise=1\n\
         echo \"axle 0 rise = $&m_rise\"\necho \"axle end\"\n.endc\n.end\n",
        corner = corner.name,
        models = kit.model_library().to_string_lossy(),
        section = corner.process,
        temp = corner.temp,
        pfet = device_line("mp", &inverter.pfet, &pfet_nodes, ""),
        nfet = device_line("mn", &inverter.nfet, &nfet_nodes, ""),
        low = 0.1 * vdd,
        high = 0.9 * vdd,
    );
    Job { name: format!("output_tran_{}", corner.name), deck: text, expected: vec![Expect::new(0, "rise")], windows: Vec::new() }
}

/// Simulates the output inverter alone and works out the hand calculation of its rise.
pub fn output_stage(kit: &Kit, corner: &Corner, source: &Source, build: &Path, workers: usize) -> Result<OutputStage> {
    let inverter = output_inverter(source)?;
    let models = Models::read(&kit.model_library(), &corner.process)?;
    let vdd = corner.vdd;

    // HAND CALCULATION
    // Over the rise the pfet's reverse bias falls from 0.9 to 0.1 VDD and the nfet's rises
    // from 0.1 to 0.9 VDD, so both junctions average over the same range.
    let (low, high) = (0.1 * vdd, 0.9 * vdd);
    let drains = vec![
        drain_load(&models, &inverter.pfet, "dout", low, high)?,
        drain_load(&models, &inverter.nfet, "dout", low, high)?,
    ];
    let total = OUTPUT_LOAD + inverter.wire + drains.iter().map(|d| d.junction + d.overlap).sum::<f64>();

    // SIMULATION
    let jobs = vec![output_dc_deck(kit, corner, &inverter.pfet), output_tran_deck(kit, corner, &inverter, OUTPUT_LOAD + inverter.wire)];
    let outcomes = Pool::new(build, workers)?.run(&jobs)?;
    let current = outcomes[0].values.get(0, "current").ok_or_else(|| anyhow!("deck {}: no current", jobs[0].name))?.abs();
    let simulated = outcomes[1].values.get(0, "rise").ok_or_else(|| anyhow!("deck {}: no rise", jobs[1].name))?;
    if !(current > 0.0) {
        bail!("deck {}: the pfet carries no current", jobs[0].name);
    }
    if !(simulated > 0.0) {
        bail!("deck {}: rise transition {simulated:e} s is not positive", jobs[1].name);
    }
    let hand = 0.8 * vdd * total / current;
    let seconds = outcomes.iter().map(|outcome| outcome.seconds).sum();
    Ok(OutputStage { corner: corner.name.clone(), inverter, load: OUTPUT_LOAD, drains, total, current, hand, simulated, seconds })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::{Mutex, OnceLock};

    // Tests that start ngspice take turns; each pool has two workers at most.
    static NGSPICE: Mutex<()> = Mutex::new(());

    fn case(name: &str) -> PathBuf {
        PathBuf::from(format!("{}/tests/cases/pins/{name}", env!("CARGO_MANIFEST_DIR")))
    }

    fn read_case(name: &str) -> String {
        let path = case(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    fn source() -> &'static Source {
        static SOURCE: OnceLock<Source> = OnceLock::new();
        SOURCE.get_or_init(|| {
            let kit = Kit::open("sky130").unwrap();
            let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build");
            // A fresh checkout has no extraction yet; the one made here serves the main job too.
            crate::flow::extracted(&kit, &build).unwrap()
        })
    }

    fn typical() -> Corner {
        let spec = crate::kit::Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k_sample.limits.toml")).unwrap();
        spec.corner("tt_025C_1v80").unwrap().clone()
    }

    fn every_bit(value: f64) -> BTreeMap<String, f64> {
        input_pins().into_iter().map(|pin| (pin.name, value)).collect()
    }

    // PINS AND BUSES

    #[test]
    fn pins_are_listed_with_clocks_last() {
        let pins = input_pins();
        assert_eq!(pins.len(), 57);
        let clocks: Vec<&str> = pins.iter().filter(|pin| pin.is_clock()).map(|pin| pin.name.as_str()).collect();
        assert_eq!(clocks, ["clk0", "clk1"]);
        assert!(pins[pins.len() - 2..].iter().all(Pin::is_clock));
        let pin = pins.iter().find(|pin| pin.name == "addr0[3]").unwrap();
        assert_eq!((pin.bus.as_str(), pin.net.as_str()), ("addr0", "addr0_3_"));
    }

    #[test]
    fn garbled_pin_names_fail() {
        assert_eq!(bus_of("din0[31]").unwrap(), "din0");
        assert_eq!(bus_of("csb1").unwrap(), "csb1");
        for name in ["addr0[x]", "addr0[3", "addr0[]", "[3]", "addr03]", ""] {
            let error = bus_of(name).unwrap_err().to_string();
            assert!(error.contains(name), "{name}: {error}");
        }
    }

    #[test]
    fn a_bus_takes_its_largest_bit_in_either_order() {
        for (low, high) in [("addr0[2]", "addr0[5]"), ("addr0[5]", "addr0[2]")] {
            let mut bits = every_bit(0.002);
            bits.insert(low.to_string(), 0.003);
            bits.insert(high.to_string(), 0.004);
            let pins = capacitance(&bits).unwrap();
            assert_eq!(pins["addr0"], 0.004, "{low} {high}");
            assert_eq!(pins["addr1"], 0.002);
            assert_eq!(pins.len(), INPUTS.len());
        }
        let mut bits = every_bit(0.002);
        bits.insert("din0[0]".into(), 0.005);
        bits.insert("din0[31]".into(), 0.001);
        assert_eq!(capacitance(&bits).unwrap()["din0"], 0.005);
    }

    #[test]
    fn a_missing_or_unknown_bit_fails_by_name() {
        let mut bits = every_bit(0.002);
        bits.remove("wmask0[3]");
        assert_eq!(capacitance(&bits).unwrap_err().to_string(), "pin wmask0[3] has no capacitance");
        let mut bits = every_bit(0.002);
        bits.insert("addr0[8]".into(), 0.002);
        assert!(capacitance(&bits).unwrap_err().to_string().contains("addr0[8]"));
        let mut bits = every_bit(0.002);
        bits.insert("web0".into(), 0.0);
        assert!(capacitance(&bits).unwrap_err().to_string().contains("web0"));
    }

    #[test]
    fn the_report_has_a_row_per_liberty_pin() {
        let mut bits = every_bit(0.002);
        bits.insert("din0[7]".into(), 0.0031);
        let pins = capacitance(&bits).unwrap();
        let text = report(&[CornerPins { corner: "tt_025C_1v80".into(), bits, pins, seconds: 1.0 }]);
        assert!(text.starts_with("## tt_025C_1v80\n"), "{text}");
        assert!(text.contains("| din0 | 32 | 0.00310 | 0.00200 | din0[7] |"), "{text}");
        assert!(text.contains("| clk1 | 1 | 0.00200 | 0.00200 | clk1 |"), "{text}");
        assert_eq!(text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| Pin")).count(), 9);
    }

    // DECK OUTPUT

    fn two_pins() -> Vec<Pin> {
        vec![Pin::new("addr0[3]").unwrap(), Pin::new("clk0").unwrap()]
    }

    fn read_log(name: &str) -> Result<BTreeMap<String, f64>> {
        let pins = two_pins();
        let expected: Vec<Expect> = pins.iter().map(|pin| Expect::new(0, &pin.name)).collect();
        let values = crate::measure::read(&read_case(name), "pins_case", &expected, &[])?;
        bit_capacitance(&pins, &values, "pins_case", 1.8)
    }

    #[test]
    fn charges_become_capacitance() {
        let bits = read_log("good.log").unwrap();
        assert!((bits["addr0[3]"] - 0.0072).abs() < 1e-9, "{bits:?}");
        assert!((bits["clk0"] - 0.0036).abs() < 1e-9, "{bits:?}");
    }

    #[test]
    fn a_missing_or_garbled_charge_names_the_pin() {
        let error = format!("{:#}", read_log("missing.log").unwrap_err());
        assert_eq!(error, "deck pins_case, point 0: addr0[3] is missing");
        let error = format!("{:#}", read_log("garbled.log").unwrap_err());
        assert!(error.contains("addr0[3] = '' is not a finite number"), "{error}");
        assert!(error.contains("ngspice reported"), "{error}");
        let error = format!("{:#}", read_log("positive.log").unwrap_err());
        assert!(error.contains("pin clk0 drew a charge of"), "{error}");
        // ngspice prints 0 for a window past the end of the analysis.
        let error = format!("{:#}", read_log("outside.log").unwrap_err());
        assert!(error.contains("pin addr0[3] drew a charge of"), "{error}");
    }

    #[test]
    fn the_deck_ramps_pins_in_turn() {
        let kit = Kit::open("sky130").unwrap();
        let pins = two_pins();
        let folder = tempfile::tempdir().unwrap();
        let netlist = folder.path().join("pins.sp");
        std::fs::write(&netlist, "* stand-in for the pin netlist\n").unwrap();
        let cards = crate::cards::stand_in("tt_025C_1v80", &netlist);
        let deck = deck(&kit, &typical(), &pins, &pins, &netlist, &cards).unwrap();
        let text = &deck.job.deck;
        assert_eq!(deck.job.name, "pins_tt_025C_1v80");
        assert!(text.contains("Vaddr0_3_ addr0_3_ 0 pwl(0 0 2.000000e-10 0 3.000000e-10 1.8)"), "{text}");
        assert!(text.contains("Vclk0 clk0 0 pwl(0 0 1.200000e-9 0 1.300000e-9 1.8)"), "{text}");
        assert!(text.contains("meas tran m_clk0 integ i(vclk0) from=1.100000e-9 to=2.100000e-9"), "{text}");
        assert!(text.contains("echo \"axle 0 addr0[3] = $&m_addr0_3_\""), "{text}");
        let only = super::deck(&kit, &typical(), &pins, &pins[1..], &netlist, &cards).unwrap();
        assert!(only.job.deck.contains("Vaddr0_3_ addr0_3_ 0 0\n"), "{}", only.job.deck);
        assert_eq!(only.job.expected, vec![Expect::new(0, "clk0")]);
        assert!(super::deck(&kit, &typical(), &pins[..1], &pins, &netlist, &cards).is_err());
    }

    // AGREEMENT

    #[test]
    fn agreement_fails_just_past_each_side() {
        assert!(agree("x", 1.2999, 1.0).is_ok());
        assert!(agree("x", 0.7001, 1.0).is_ok());
        let error = agree("addr0[3]", 1.3001, 1.0).unwrap_err().to_string();
        assert!(error.contains("addr0[3]") && error.contains("30.0 %"), "{error}");
        assert!(agree("x", 0.6999, 1.0).is_err());
        assert!(agree("x", 2.0, 1.0).is_err());
        assert!(agree("x", 0.5, 1.0).is_err());
        assert!(agree("x", 1.0, 0.0).is_err());
        assert!(agree("x", f64::NAN, 1.0).is_err());
    }

    #[test]
    fn the_largest_is_picked_in_either_order() {
        for (first, second) in [(1.0, 2.0), (2.0, 1.0)] {
            let values: BTreeMap<String, f64> = [("a".to_string(), first), ("b".to_string(), second)].into();
            let (key, value) = largest(&values).unwrap();
            assert_eq!(value, 2.0);
            assert_eq!(key, if first > second { "a" } else { "b" });
        }
        assert!(largest(&BTreeMap::new()).is_none());
    }

    // MODEL CARDS

    #[test]
    fn a_card_is_picked_by_bin_and_evaluated() {
        let models = Models::read(&case("models/models.lib.spice"), "tt").unwrap();
        let card = models.card("sky130_fd_pr__nfet_01v8", 1e-6, 0.15e-6).unwrap();
        assert_eq!(card.name, "nmodel.2");
        assert!((card.get("cgso").unwrap() - 2e-10).abs() < 1e-22);
        let card = models.card("sky130_fd_pr__nfet_01v8", 3e-6, 0.15e-6).unwrap();
        assert_eq!(card.name, "nmodel.1");
        assert!((card.get("cgso").unwrap() - 3e-10 / 1.1).abs() < 1e-22, "{}", card.get("cgso").unwrap());
        assert!((card.cox().unwrap() - 3.9 * EPSILON_0 / 4e-9).abs() < 1e-9);
        let error = models.card("sky130_fd_pr__nfet_01v8", 1e-6, 0.5e-6).unwrap_err().to_string();
        assert!(error.contains("no card for W = 1.000 um, L = 0.500 um"), "{error}");
        let error = models.card("sky130_fd_pr__pfet_01v8", 1e-6, 0.15e-6).unwrap_err().to_string();
        assert!(error.contains("no device sky130_fd_pr__pfet_01v8"), "{error}");
        let error = format!("{:#}", models.card("sky130_fd_pr__nfet_01v8", 1e-6, 0.15e-6).unwrap().get("cf").unwrap_err());
        assert!(error.contains("nosuch"), "{error}");
    }

    #[test]
    fn a_missing_section_or_file_fails_by_name() {
        let error = Models::read(&case("models/models.lib.spice"), "ss").unwrap_err().to_string();
        assert!(error.contains("no section ss"), "{error}");
        let error = format!("{:#}", Models::read(&case("models/models.lib.spice"), "ff").unwrap_err());
        assert!(error.contains("missing.spice"), "{error}");
        assert!(Models::read(&case("models/nothing.lib.spice"), "tt").is_err());
    }

    #[test]
    fn the_mean_junction_capacitance_lies_below_zero_bias() {
        let mean = junction_average(1e-3, 0.5, 0.7, 0.18, 1.62);
        assert!(mean < 1e-3 / (1.0f64 + 0.18 / 0.7).sqrt() && mean > 1e-3 / (1.0f64 + 1.62 / 0.7).sqrt(), "{mean}");
        assert!((junction_average(1e-3, 0.0, 0.7, 0.0, 1.0) - 1e-3).abs() < 1e-15);
    }

    // SIMULATIONS

    #[test]
    fn addr0_3_hand_calculation_agrees_with_the_simulation() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let kit = Kit::open("sky130").unwrap();
        let corner = typical();
        let netlist = netlist(source()).unwrap();
        let models = Models::read(&kit.model_library(), &corner.process).unwrap();
        let totals = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::flow::FLAT_TOTALS)).unwrap();
        let wire = crate::routing::parse_totals(&totals).unwrap().into_iter().find(|row| row.net == "addr0[3]").unwrap().farads;
        let hand = hand_capacitance(&netlist, &models, "addr0[3]", wire).unwrap();

        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test_pins");
        std::fs::create_dir_all(&build).unwrap();
        let file = std::path::absolute(build.join("pins.sp")).unwrap();
        std::fs::write(&file, netlist.spice()).unwrap();
        let pin = netlist.pin("addr0[3]").unwrap().clone();
        let pool = Pool::new(&build, 1).unwrap();
        let cards = crate::cards::prepare(&kit, std::slice::from_ref(&corner), std::slice::from_ref(&file), &build, &pool).unwrap();
        let deck = deck(&kit, &corner, &netlist.pins, &[pin], &file, &cards[&corner.name]).unwrap();
        let outcome = &pool.run(std::slice::from_ref(&deck.job)).unwrap()[0];
        let simulated = bit_capacitance(&deck.ramped, &outcome.values, &deck.job.name, corner.vdd).unwrap()["addr0[3]"] * 1e-12;

        eprintln!("addr0[3]: wire {:.4} fF in the flat extraction", hand.wire * 1e15);
        for gate in &hand.gates {
            eprintln!(
                "  {} {} card {} W {:.3} L {:.3} m {} toxe {:e} cgso {:e} cgdo {:e}: {:.4} fF",
                gate.device, gate.model, gate.card, gate.w * 1e6, gate.l * 1e6, gate.multiplier, gate.toxe, gate.cgso, gate.cgdo, gate.capacitance * 1e15
            );
        }
        eprintln!("  hand {:.4} fF, simulated {:.4} fF, {:.1} s", hand.total * 1e15, simulated * 1e15, outcome.seconds);
        agree("addr0[3]", hand.total, simulated).unwrap();
    }

    #[test]
    fn output_stage_transition_agrees_with_the_hand_calculation() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let kit = Kit::open("sky130").unwrap();
        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test_pins");
        let stage = output_stage(&kit, &typical(), source(), &build, 2).unwrap();
        eprintln!(
            "output stage {}: cell {} at {}, pfet W {:.3} nfet W {:.3}",
            stage.corner, stage.inverter.cell, stage.inverter.instance, stage.inverter.pfet.w * 1e6, stage.inverter.nfet.w * 1e6
        );
        let smallest = stage.inverter.wires.values().copied().fold(f64::INFINITY, f64::min);
        eprintln!(
            "  load {:.3} fF, wire {:.4} fF (largest of {}, smallest {:.4} fF)",
            stage.load * 1e15,
            stage.inverter.wire * 1e15,
            stage.inverter.wires.len(),
            smallest * 1e15
        );
        for drain in &stage.drains {
            eprintln!("  {} card {}: junction {:.4} fF, overlap {:.4} fF", drain.device, drain.card, drain.junction * 1e15, drain.overlap * 1e15);
        }
        eprintln!(
            "  total {:.4} fF, mean current {:.2} uA, hand {:.2} ps, simulated {:.2} ps",
            stage.total * 1e15, stage.current * 1e6, stage.hand * 1e12, stage.simulated * 1e12
        );
        agree("output stage rise transition", stage.hand, stage.simulated).unwrap();
    }
}
