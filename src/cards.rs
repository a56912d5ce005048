use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::{Corner, Kit};
use crate::measure::Expect;
use crate::netlist::{is_device_model, number_end, parse_value};
use crate::pins::{assignments, section_lines, spice_lines};
use crate::pool::{Job, Outcome, Pool};

pub const CARDS_TEMPLATE: &str = include_str!("../decks/cards.sp");

/// Largest relative difference between a device on its shared card and the same device in the
/// kit's form.
pub const AGREEMENT: f64 = 1e-6;

/// ngspice takes a size within this many metres of a bin limit as on it.
const BIN_TOLERANCE: f64 = 1e-9;

fn in_bin(value: f64, low: f64, high: f64) -> bool {
    (value - low).abs() < BIN_TOLERANCE || (value - high).abs() < BIN_TOLERANCE || (low < value && value < high)
}

// KEYS

/// What a shared card is keyed by within one corner: the kit's device and its drawn size.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Key {
    pub model: String,
    /// Length, width and fingers in nm, nm and count, so that keys compare exactly.
    pub l_nm: i64,
    pub w_nm: i64,
    pub nf: i64,
}

impl Key {
    pub fn new(model: &str, l_um: f64, w_um: f64, nf: f64) -> Result<Key> {
        let exact = |value: f64, what: &str| -> Result<i64> {
            let rounded = value.round();
            if (value - rounded).abs() > 1e-6 || rounded <= 0.0 {
                bail!("{model}: {what} of {value} is not a whole positive number of its unit");
            }
            Ok(rounded as i64)
        };
        Ok(Key {
            model: model.to_ascii_lowercase(),
            l_nm: exact(l_um * 1000.0, "l in nm")?,
            w_nm: exact(w_um * 1000.0, "w in nm")?,
            nf: exact(nf, "nf")?,
        })
    }

    /// Card name, such as `xc_nfet_01v8_l150w420n1`.
    pub fn card(&self) -> String {
        let short = self.model.strip_prefix("sky130_fd_pr__").unwrap_or(&self.model);
        format!("xc_{short}_l{}w{}n{}", self.l_nm, self.w_nm, self.nf)
    }

    pub fn l_um(&self) -> f64 {
        self.l_nm as f64 / 1000.0
    }

    pub fn w_um(&self) -> f64 {
        self.w_nm as f64 / 1000.0
    }
}

impl std::fmt::Display for Key {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} l={} w={} nf={}", self.model, self.l_um(), self.w_um(), self.nf)
    }
}

// EXPRESSIONS

/// Rewrites every parameter name of a SPICE expression through `rename`; numbers, operators
/// and function names stay as they are.
fn rewrite(text: &str, rename: &mut dyn FnMut(&str) -> Result<Option<String>>) -> Result<String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::new();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        if let Some(end) = number_end(&chars, index) {
            out.extend(&chars[index..end]);
            index = end;
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = index;
            while index < chars.len() && (chars[index].is_ascii_alphanumeric() || chars[index] == '_') {
                index += 1;
            }
            let word: String = chars[start..index].iter().collect::<String>().to_ascii_lowercase();
            let mut look = index;
            while look < chars.len() && chars[look] == ' ' {
                look += 1;
            }
            let function = chars.get(look) == Some(&'(');
            match (function, rename(&word)?) {
                (false, Some(renamed)) => out.push_str(&renamed),
                _ => out.push_str(&word),
            }
        } else if "+-*/(),^<>=!?:&| \t".contains(c) {
            out.push(c);
            index += 1;
        } else {
            bail!("unexpected '{c}' in the expression '{}'", text.trim());
        }
    }
    Ok(out)
}

fn names_in(text: &str) -> Result<BTreeSet<String>> {
    let mut names = BTreeSet::new();
    rewrite(text, &mut |word| {
        names.insert(word.to_string());
        Ok(None)
    })?;
    Ok(names)
}

/// The expression inside `{...}` or `'...'`, or the bare value.
fn unwrap(value: &str) -> &str {
    let value = value.trim();
    for (open, close) in [('{', '}'), ('\'', '\'')] {
        if value.len() >= 2 && value.starts_with(open) && value.ends_with(close) {
            return value[1..value.len() - 1].trim();
        }
    }
    value
}

/// A value for a SPICE line: a plain number as it is, anything else in braces.
fn braced(expression: &str) -> String {
    let expression = expression.trim();
    match parse_value(expression) {
        Some(_) => expression.to_string(),
        None => format!("{{{expression}}}"),
    }
}

// KIT LIBRARY

/// The device subcircuits of one section of the kit's model library.
#[derive(Debug, Default)]
pub struct KitDevices {
    pub library: PathBuf,
    pub section: String,
    /// Logical lines of each subcircuit, lower case, keyed by its name.
    subckts: HashMap<String, Vec<String>>,
    duplicated: HashSet<String>,
    /// `.option scale` of the section.
    pub scale: Option<f64>,
}

impl KitDevices {
    pub fn read(library: &Path, section: &str) -> Result<KitDevices> {
        let mut devices = KitDevices { library: library.to_path_buf(), section: section.to_ascii_lowercase(), ..Default::default() };
        let mut visiting = Vec::new();
        devices.read_section(library, &devices.section.clone(), &mut visiting)?;
        Ok(devices)
    }

    fn read_section(&mut self, library: &Path, section: &str, visiting: &mut Vec<PathBuf>) -> Result<()> {
        let text = std::fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
        let lines = section_lines(&text, section).ok_or_else(|| anyhow!("{} has no section {section}", library.display()))?;
        self.take(library, &lines, visiting)
    }

    fn read_file(&mut self, path: &Path, visiting: &mut Vec<PathBuf>) -> Result<()> {
        if visiting.iter().any(|seen| seen == path) {
            bail!("{} includes itself", path.display());
        }
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        visiting.push(path.to_path_buf());
        let result = self.take(path, &spice_lines(&text), visiting);
        visiting.pop();
        result
    }

    fn take(&mut self, file: &Path, lines: &[String], visiting: &mut Vec<PathBuf>) -> Result<()> {
        let folder = file.parent().unwrap_or(Path::new("."));
        let mut subckt: Option<(String, Vec<String>)> = None;
        for line in lines {
            let lower = line.to_ascii_lowercase();
            let words: Vec<&str> = lower.split_whitespace().collect();
            let first = words.first().copied().unwrap_or("");
            if let Some((name, body)) = subckt.as_mut() {
                body.push(lower.clone());
                if first == ".ends" {
                    let name = name.clone();
                    let body = std::mem::take(body);
                    subckt = None;
                    match self.subckts.get(&name) {
                        Some(existing) if *existing != body => {
                            self.duplicated.insert(name);
                        }
                        Some(_) => {}
                        None => {
                            self.subckts.insert(name, body);
                        }
                    }
                }
                continue;
            }
            match first {
                ".subckt" => {
                    let name = words.get(1).ok_or_else(|| anyhow!("{}: a .subckt line without a name", file.display()))?;
                    subckt = Some((name.to_string(), vec![lower.clone()]));
                }
                ".include" | ".inc" => {
                    let path = line.split_whitespace().nth(1).unwrap_or("").trim_matches('"');
                    self.read_file(&folder.join(path), visiting)
                        .with_context(|| format!("included by {}", file.display()))?;
                }
                ".lib" if words.len() == 3 => {
                    let path = line.split_whitespace().nth(1).unwrap_or("").trim_matches('"');
                    self.read_section(&folder.join(path), words[2], visiting)
                        .with_context(|| format!("section {} included by {}", words[2], file.display()))?;
                }
                ".lib" => bail!("{}: a section opens inside an included file: {line}", file.display()),
                ".option" | ".options" => {
                    for (name, value) in assignments(&lower) {
                        if name == "scale" {
                            let value = parse_value(&value).ok_or_else(|| anyhow!("{}: scale={value} is not a number", file.display()))?;
                            match self.scale {
                                Some(existing) if existing != value => bail!("{}: a second scale {value} after {existing}", file.display()),
                                _ => self.scale = Some(value),
                            }
                        }
                    }
                }
                _ => {}
            }
        }
        if let Some((name, _)) = subckt {
            bail!("{}: subcircuit {name} has no .ends", file.display());
        }
        Ok(())
    }

    fn subckt(&self, model: &str) -> Result<&[String]> {
        if self.duplicated.contains(model) {
            bail!("section {} of {} defines {model} twice, differently", self.section, self.library.display());
        }
        self.subckts
            .get(model)
            .map(Vec::as_slice)
            .ok_or_else(|| anyhow!("section {} of {} has no subcircuit {model}", self.section, self.library.display()))
    }
}

// CARDS

/// The shared card of one key at one section, and how an M line binds to it.
#[derive(Debug, Clone)]
pub struct Card {
    pub key: Key,
    /// The kit's bin that the card was taken from, such as `nshort_model.33`.
    pub bin: String,
    pub kind: String,
    /// `.param` and `.model` lines.
    pub text: String,
    /// Ports of the kit's subcircuit, in the order of its M line.
    order: Vec<usize>,
    /// Instance parameters of the M line, as expressions in the card's own parameters and in
    /// the instance values named in `instance`.
    line: Vec<(String, String)>,
    /// Parameters that the instance gives and their defaults in the subcircuit.
    instance: Vec<(String, String)>,
}

/// Parameters an instance line may give a device subcircuit.
const INSTANCE_PARAMS: [&str; 4] = ["ad", "as", "pd", "ps"];

pub fn card(kit: &KitDevices, key: &Key) -> Result<Card> {
    let lines = kit.subckt(&key.model)?;
    let scale = kit.scale.ok_or_else(|| anyhow!("section {} of {} sets no scale", kit.section, kit.library.display()))?;
    let context = || format!("{key}, section {}", kit.section);

    // Subcircuit line, parameters, device and bins
    let header = &lines[0];
    let (ports_text, header_params) = match header.find('=') {
        Some(equals) => {
            let start = header[..equals].trim_end().rfind(' ').unwrap_or(equals);
            (&header[..start], &header[start..])
        }
        None => (header.as_str(), ""),
    };
    let ports: Vec<String> = ports_text.split_whitespace().skip(2).map(str::to_string).collect();
    let mut params: Vec<(String, String)> = assignments(header_params);
    let mut device: Option<&String> = None;
    let mut bins: Vec<(String, String, Vec<(String, String)>)> = Vec::new();
    for line in &lines[1..lines.len() - 1] {
        let first = line.split_whitespace().next().unwrap_or("");
        match first {
            ".param" => params.extend(assignments(&line[6..])),
            ".model" => {
                let words: Vec<&str> = line.split_whitespace().collect();
                if words.len() < 3 {
                    bail!("{}: a .model line without a name or kind: {line}", context());
                }
                let body = words[3..].join(" ");
                let body = body.trim().trim_start_matches('(').trim_end_matches(')');
                bins.push((words[1].to_string(), words[2].to_string(), assignments(body)));
            }
            word if word.starts_with('m') => {
                if device.is_some() {
                    bail!("{}: the subcircuit holds more than one device", context());
                }
                device = Some(line);
            }
            _ => bail!("{}: the subcircuit holds '{line}', which a shared card cannot carry", context()),
        }
    }
    let device = device.ok_or_else(|| anyhow!("{}: the subcircuit holds no device", context()))?;

    // The device line: nodes, model and parameters
    let first_equals = device.find('=').unwrap_or(device.len());
    let before: Vec<&str> = device[..first_equals].split_whitespace().collect();
    let (positional, first_param) = match device[..first_equals].trim_end().rfind(' ') {
        Some(_) if first_equals < device.len() => (&before[..before.len() - 1], before[before.len() - 1]),
        _ => (&before[..], ""),
    };
    if positional.len() != 6 {
        bail!("{}: the device line '{device}' is not a four-terminal transistor", context());
    }
    let order: Vec<usize> = positional[1..5]
        .iter()
        .map(|node| ports.iter().position(|port| port == node).ok_or_else(|| anyhow!("{}: device node {node} is no port", context())))
        .collect::<Result<_>>()?;
    let base = positional[5].to_string();
    let line_params = assignments(&format!("{first_param}{}", &device[first_equals..]));

    // Bin, as ngspice picks it: both limits inclusive within 1 nm, and where a size sits on
    // the boundary of two bins, the one defined later in the file.
    if key.nf != 1 {
        bail!("{}: a key with more than one finger is not bound to a shared card, because its bin depends on ngspice's wnflag", context());
    }
    let length = key.l_um() * scale;
    let width = key.w_um() * scale;
    let prefix = format!("{base}.");
    let mut chosen = Vec::new();
    for (name, kind, values) in &bins {
        if *name != base && !name.starts_with(&prefix) {
            continue;
        }
        let limit = |wanted: &str| -> Result<Option<f64>> {
            match values.iter().find(|(name, _)| name == wanted) {
                None => Ok(None),
                Some((_, text)) => parse_value(unwrap(text))
                    .map(Some)
                    .ok_or_else(|| anyhow!("{}: {wanted} = {text} of {name} is not a number", context())),
            }
        };
        let (lmin, lmax, wmin, wmax) = (limit("lmin")?, limit("lmax")?, limit("wmin")?, limit("wmax")?);
        let inside = match (lmin, lmax, wmin, wmax) {
            (Some(lmin), Some(lmax), Some(wmin), Some(wmax)) => in_bin(length, lmin, lmax) && in_bin(width, wmin, wmax),
            (None, None, None, None) => true,
            _ => bail!("{}: bin {name} states only some of lmin, lmax, wmin and wmax", context()),
        };
        if inside {
            chosen.push((name, kind, values));
        }
    }
    let (bin, kind, values) = match chosen.pop() {
        Some(last) => last,
        None => bail!("{}: the kit has no bin of {base} for this size", context()),
    };
    if kind != "nmos" && kind != "pmos" {
        bail!("{}: bin {bin} is of kind {kind}, not nmos or pmos", context());
    }

    // Parameters: the key's own, and those the instance gives
    let key_values: [(&str, f64); 3] = [("l", key.l_um()), ("w", key.w_um()), ("nf", key.nf as f64)];
    let local: HashSet<String> = params.iter().map(|(name, _)| name.clone()).collect();
    for (name, value) in key_values {
        if !local.contains(name) && !(name == "nf" && key.nf == 1) {
            bail!("{}: the subcircuit takes no parameter {name}, which the key sets to {value}", context());
        }
    }
    let mut by_instance: HashSet<String> = INSTANCE_PARAMS.iter().map(|name| name.to_string()).collect();
    let mut instance = Vec::new();
    let mut own = Vec::new();
    for (name, value) in &params {
        let expression = unwrap(value).to_string();
        let uses = names_in(&expression)?;
        if INSTANCE_PARAMS.contains(&name.as_str()) {
            instance.push((name.clone(), expression));
        } else if uses.iter().any(|used| by_instance.contains(used)) {
            by_instance.insert(name.clone());
        } else if let Some((_, value)) = key_values.iter().find(|(wanted, _)| wanted == name) {
            own.push((name.clone(), format!("{value}")));
        } else {
            own.push((name.clone(), expression));
        }
    }
    let card_name = key.card();
    let own_names: HashSet<String> = own.iter().map(|(name, _)| name.clone()).collect();
    let rename_own = |expression: &str, place: &str| -> Result<String> {
        rewrite(expression, &mut |word| {
            if own_names.contains(word) {
                Ok(Some(format!("{card_name}_{word}")))
            } else if by_instance.contains(word) && !INSTANCE_PARAMS.contains(&word) {
                Err(anyhow!("{place} uses {word}, which depends on the instance's diffusion"))
            } else if INSTANCE_PARAMS.contains(&word) && place.starts_with("card") {
                Err(anyhow!("{place} uses the instance's {word}"))
            } else {
                Ok(None)
            }
        })
        .with_context(context)
    };

    let mut text = format!("* {key}: bin {bin} of section {}\n", kit.section);
    for (name, expression) in &own {
        let renamed = rename_own(expression, &format!("parameter {name}"))?;
        let _ = writeln!(text, ".param {card_name}_{name} = {}", braced(&renamed));
    }
    let _ = writeln!(text, ".model {card_name} {kind}");
    for (name, value) in values {
        if ["lmin", "lmax", "wmin", "wmax"].contains(&name.as_str()) {
            continue;
        }
        let renamed = rename_own(unwrap(value), &format!("card {name}"))?;
        let _ = writeln!(text, "+ {name} = {}", braced(&renamed));
    }
    let mut line = Vec::new();
    for (name, value) in &line_params {
        line.push((name.clone(), rename_own(unwrap(value), &format!("device {name}"))?));
    }
    Ok(Card { key: key.clone(), bin: bin.clone(), kind: kind.clone(), text, order, line, instance })
}

impl Card {
    /// The M line of a device of this key: `nodes` in the order of the kit's subcircuit ports,
    /// `given` the instance's own values of `ad`, `as`, `pd` and `ps` and its multiplier.
    pub fn device_line(&self, name: &str, nodes: &[String; 4], given: &[(String, String)]) -> Result<String> {
        let mut values: HashMap<&str, String> = HashMap::new();
        for (param, default) in &self.instance {
            let value = given.iter().find(|(name, _)| name == param).map(|(_, value)| value.clone()).unwrap_or(default.clone());
            values.insert(param.as_str(), value);
        }
        let mut text = format!("M{name}");
        for index in &self.order {
            let _ = write!(text, " {}", nodes[*index]);
        }
        let _ = write!(text, " {}", self.key.card());
        for (param, expression) in &self.line {
            let filled = rewrite(expression, &mut |word| Ok(values.get(word).cloned()))?;
            let _ = write!(text, " {param}={}", braced(&filled));
        }
        if let Some((_, m)) = given.iter().find(|(name, _)| name == "m") {
            let _ = write!(text, " m={m}");
        }
        Ok(text)
    }
}

// NETLISTS

/// A transistor line of a netlist that AXLE writes in the kit's form.
#[derive(Debug, Clone)]
struct KitLine {
    name: String,
    nodes: [String; 4],
    key: Key,
    given: Vec<(String, String)>,
}

fn kit_line(line: &str) -> Result<Option<KitLine>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() < 6 || !words[0].to_ascii_lowercase().starts_with('x') || !is_device_model(&words[5].to_ascii_lowercase()) {
        return Ok(None);
    }
    let mut given = Vec::new();
    let (mut l, mut w, mut nf) = (None, None, 1.0);
    for word in &words[6..] {
        let (name, value) = word.split_once('=').ok_or_else(|| anyhow!("'{word}' is not name=value in '{line}'"))?;
        let name = name.to_ascii_lowercase();
        let number = parse_value(value).ok_or_else(|| anyhow!("{name}={value} is not a number in '{line}'"))?;
        match name.as_str() {
            "l" => l = Some(number),
            "w" => w = Some(number),
            "nf" => nf = number,
            "m" | "ad" | "as" | "pd" | "ps" => given.push((name, value.to_string())),
            other => bail!("'{line}' sets {other}, which a shared card does not carry"),
        }
    }
    let (l, w) = match (l, w) {
        (Some(l), Some(w)) => (l, w),
        _ => bail!("'{line}' lacks l or w"),
    };
    let key = Key::new(words[5], l, w, nf)?;
    let nodes = [words[1], words[2], words[3], words[4]].map(str::to_string);
    Ok(Some(KitLine { name: words[0][1..].to_string(), nodes, key, given }))
}

/// Every key of a netlist in the kit's form.
pub fn keys(text: &str) -> Result<BTreeSet<Key>> {
    let mut keys = BTreeSet::new();
    for line in text.lines() {
        if let Some(device) = kit_line(line)? {
            keys.insert(device.key);
        }
    }
    Ok(keys)
}

/// The netlist with every transistor bound to its shared card. Which section the cards come
/// from does not matter to the lines, so one such netlist serves every corner.
///
/// The transistors are written grouped by card, each group in the netlist's order, and the
/// other lines after them. ngspice evaluates the devices of one model together, and in the
/// netlist's order the transient of an ff_n40C_1v95 point took 59.4 s against 49.4 s grouped
/// (50.7 s in the kit's form).
pub fn bind(text: &str, cards: &BTreeMap<Key, Card>) -> Result<String> {
    let mut heading = Vec::new();
    let mut devices: Vec<(String, String)> = Vec::new();
    let mut rest = Vec::new();
    for line in text.lines() {
        match kit_line(line)? {
            Some(device) => {
                let card = cards.get(&device.key).ok_or_else(|| anyhow!("no shared card for {}", device.key))?;
                devices.push((device.key.card(), card.device_line(&device.name, &device.nodes, &device.given)?));
            }
            None if devices.is_empty() && line.starts_with('*') => heading.push(line.to_string()),
            None => rest.push(line.to_string()),
        }
    }
    devices.sort_by(|a, b| a.0.cmp(&b.0));
    let mut out = String::new();
    for line in heading.into_iter().chain(devices.into_iter().map(|(_, line)| line)).chain(rest) {
        out.push_str(&line);
        out.push('\n');
    }
    Ok(out)
}

/// One device of each key, as a netlist AXLE writes states it, for the equivalence check.
pub fn samples(text: &str) -> Result<BTreeMap<Key, Vec<(String, String)>>> {
    let mut samples = BTreeMap::new();
    for line in text.lines() {
        if let Some(device) = kit_line(line)? {
            let given: Vec<(String, String)> = device.given.into_iter().filter(|(name, _)| name != "m").collect();
            samples.entry(device.key).or_insert(given);
        }
    }
    Ok(samples)
}

// EQUIVALENCE CHECK

/// The three conditions of each device pair.
pub const QUANTITIES: [&str; 3] = ["on", "off", "charge"];

/// The deck that runs every key of `samples` in the kit's form beside its shared card.
pub fn check_job(kit: &Kit, corner: &Corner, cards_file: &Path, cards: &BTreeMap<Key, Card>, samples: &BTreeMap<Key, Vec<(String, String)>>) -> Result<Job> {
    let vdd = corner.vdd;
    let mut devices = Vec::new();
    let mut expected = Vec::new();
    for (index, (key, given)) in samples.iter().enumerate() {
        let card = cards.get(key).ok_or_else(|| anyhow!("no shared card for {key} at {}", corner.name))?;
        let nmos = card.kind == "nmos";
        let (rail, other) = if nmos { ("0".to_string(), format!("{vdd}")) } else { (format!("{vdd}"), "0".to_string()) };
        let mut lines = Vec::new();
        for form in ["kit", "card"] {
            for quantity in QUANTITIES {
                let tag = format!("{quantity}_{form}_{index}");
                // on: gate and drain at the far rail; off: drain only; charge: gate swept, rest at the rail
                let (drain, gate) = match quantity {
                    "on" => (other.clone(), format!("dc {other}")),
                    "off" => (other.clone(), format!("dc {rail}")),
                    _ => (rail.clone(), format!("pwl(0 {rail} 100p {rail} 1.1n {other})")),
                };
                lines.push(format!("Vd_{tag} d_{tag} 0 {drain}"));
                lines.push(format!("Vg_{tag} g_{tag} 0 {gate}"));
                let nodes = [format!("d_{tag}"), format!("g_{tag}"), format!("r_{tag}"), format!("r_{tag}")];
                lines.push(format!("Vr_{tag} r_{tag} 0 {rail}"));
                lines.push(match form {
                    "kit" => {
                        let mut text = format!(
                            "X{tag} {} {} {} {} {} l={} w={}",
                            nodes[0], nodes[1], nodes[2], nodes[3], key.model, key.l_um(), key.w_um()
                        );
                        if key.nf != 1 {
                            let _ = write!(text, " nf={}", key.nf);
                        }
                        for (name, value) in given {
                            let _ = write!(text, " {name}={value}");
                        }
                        text
                    }
                    _ => card.device_line(&tag, &nodes, given)?,
                });
            }
        }
        for quantity in QUANTITIES {
            expected.push(Expect::new(0, &format!("{quantity}_kit_{index}")));
            expected.push(Expect::new(0, &format!("{quantity}_card_{index}")));
            expected.push(Expect::new(0, &format!("{quantity}_difference_{index}")));
        }
        devices.push(minijinja::context! { index => index, key => key.to_string(), lines => lines });
    }
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("cards.sp", CARDS_TEMPLATE)?;
    let deck = environment.get_template("cards.sp")?.render(minijinja::context! {
        corner => corner.name,
        models => kit.model_library().to_string_lossy(),
        section => corner.process,
        temp => corner.temp,
        cards => cards_file.to_string_lossy(),
        devices => devices,
        quantities => QUANTITIES.to_vec(),
    })?;
    Ok(Job { name: format!("cards_{}", corner.name), deck, expected, windows: Vec::new() })
}

/// A key whose shared card differs from the kit's form.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub key: Key,
    pub quantity: &'static str,
    pub kit: f64,
    pub card: f64,
    pub difference: f64,
}

/// Judges the printed pairs: every key of `samples` must print every quantity in both forms,
/// within `AGREEMENT`. Returns the largest difference and the keys past the limit.
pub fn judge(outcome: &Outcome, samples: &BTreeMap<Key, Vec<(String, String)>>) -> Result<(f64, Vec<Mismatch>)> {
    let mut largest: f64 = 0.0;
    let mut mismatches = Vec::new();
    for (index, key) in samples.keys().enumerate() {
        for quantity in QUANTITIES {
            let get = |form: &str| -> Result<f64> {
                let name = format!("{quantity}_{form}_{index}");
                let value = outcome.values.get(0, &name).ok_or_else(|| anyhow!("{}: {key} printed no {name}", outcome.name))?;
                if !value.is_finite() {
                    bail!("{}: {key} printed {name} = {value}", outcome.name);
                }
                Ok(value)
            };
            let (kit, card, difference) = (get("kit")?, get("card")?, get("difference")?);
            if kit == 0.0 {
                bail!("{}: {key} drew no {quantity} current or charge in the kit's form, so the pair shows nothing", outcome.name);
            }
            // The values print to six digits, the difference from full precision.
            let recomputed = (kit - card).abs() / kit.abs();
            if difference < 0.0 || (difference - recomputed).abs() > 1e-5 * (1.0 + recomputed) {
                bail!("{}: {key} {quantity}: printed difference {difference:e} against {recomputed:e} from the printed values", outcome.name);
            }
            largest = largest.max(difference);
            if difference > AGREEMENT {
                mismatches.push(Mismatch { key: key.clone(), quantity, kit, card, difference });
            }
        }
    }
    Ok((largest, mismatches))
}

/// The shared cards of one corner, checked against the kit's form.
#[derive(Debug, Clone)]
pub struct Checked {
    pub corner: String,
    pub file: PathBuf,
    pub keys: BTreeSet<Key>,
    pub largest: f64,
}

/// The checked cards of every corner, by corner name.
pub type Cards = BTreeMap<String, Checked>;

pub fn at<'a>(cards: &'a Cards, corner: &Corner) -> Result<&'a Checked> {
    cards.get(&corner.name).ok_or_else(|| anyhow!("no shared model cards have been checked at {}", corner.name))
}

impl Checked {
    /// The bound copy of `netlist` (a netlist in the kit's form) for a deck at `corner`, once
    /// every card it uses is known to have been checked there.
    pub fn bound(&self, corner: &Corner, netlist: &Path) -> Result<PathBuf> {
        if self.corner != corner.name {
            bail!("the cards checked at {} were given to a deck at {}", self.corner, corner.name);
        }
        let bound = bound_path(netlist);
        self.covers(&bound)?;
        Ok(bound)
    }

    /// A netlist may be bound only to keys that the check has covered.
    pub fn covers(&self, netlist: &Path) -> Result<()> {
        let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 6 && words[0].to_ascii_lowercase().starts_with('m') {
                let card = words[5].to_ascii_lowercase();
                if !self.keys.iter().any(|key| key.card() == card) {
                    bail!("{}: card {card} has not been checked against the kit's form at {}", netlist.display(), self.corner);
                }
            }
            if let Some(device) = kit_line(line)? {
                bail!("{}: {} is in the kit's form, not on a shared card", netlist.display(), device.key);
            }
        }
        Ok(())
    }
}

/// Writes the cards of every key in `netlists` (files in the kit's form) for every corner,
/// writes each netlist bound to its cards beside it (`.cards.sp`), and checks every key against
/// the kit's form. A mismatch or a check that did not run is an error.
pub fn prepare(kit: &Kit, corners: &[Corner], netlists: &[PathBuf], build: &Path, pool: &Pool) -> Result<BTreeMap<String, Checked>> {
    let mut texts = Vec::new();
    let mut all_keys = BTreeSet::new();
    let mut samples: BTreeMap<Key, Vec<(String, String)>> = BTreeMap::new();
    for netlist in netlists {
        let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        all_keys.extend(keys(&text).with_context(|| format!("in {}", netlist.display()))?);
        for (key, given) in samples_of(&text, netlist)? {
            samples.entry(key).or_insert(given);
        }
        texts.push((netlist.clone(), text));
    }
    let folder = build.join("models");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    // The file name carries the key set, so that cards written for other netlists never
    // replace these.
    let set = {
        use sha2::{Digest, Sha256};
        let mut hash = Sha256::new();
        for key in &all_keys {
            hash.update(key.card().as_bytes());
            hash.update(b"\n");
        }
        hash.finalize().iter().take(4).map(|byte| format!("{byte:02x}")).collect::<String>()
    };
    let mut jobs = Vec::new();
    let mut written = Vec::new();
    let mut bound = false;
    for corner in corners {
        let devices = KitDevices::read(&kit.model_library(), &corner.process)?;
        let cards: BTreeMap<Key, Card> = all_keys.iter().map(|key| Ok((key.clone(), card(&devices, key)?))).collect::<Result<_>>()?;
        let file = std::path::absolute(folder.join(format!("{}_{set}.sp", corner.name)))?;
        let mut text = format!("* AXLE shared model cards, {} (section {})\n", corner.name, corner.process);
        for card in cards.values() {
            text.push_str(&card.text);
        }
        crate::cache::write_if_changed(&file, &text)?;
        if !bound {
            for (netlist, text) in &texts {
                let target = bound_path(netlist);
                crate::cache::write_if_changed(&target, &bind(text, &cards)?)?;
            }
            bound = true;
        }
        jobs.push(check_job(kit, corner, &file, &cards, &samples)?);
        written.push((corner.name.clone(), file));
    }
    let outcomes = pool.run(&jobs)?;
    let mut checked = BTreeMap::new();
    for ((corner, file), outcome) in written.into_iter().zip(outcomes) {
        let (largest, mismatches) = judge(&outcome, &samples)?;
        if !mismatches.is_empty() {
            let lines: Vec<String> = mismatches
                .iter()
                .map(|m| format!("{} {}: kit {:e}, card {:e}, difference {:.2e}", m.key, m.quantity, m.kit, m.card, m.difference))
                .collect();
            bail!("shared cards differ from the kit's form at {corner} by more than {AGREEMENT:e} ({}):\n{}", outcome.log.display(), lines.join("\n"));
        }
        eprintln!("{corner}: {} shared cards agree with the kit's form, largest difference {largest:.1e}", all_keys.len());
        checked.insert(corner.clone(), Checked { corner, file, keys: all_keys.clone(), largest });
    }
    Ok(checked)
}

/// Cards for a deck whose simulator is a stand-in: the bound copy of `netlist` is the netlist
/// itself, and the cards file holds no card.
#[cfg(test)]
pub(crate) fn stand_in(corner: &str, netlist: &Path) -> Checked {
    let folder = netlist.parent().unwrap();
    let file = folder.join(format!("cards_{corner}.sp"));
    std::fs::write(&file, "* stand-in for the shared model cards\n").unwrap();
    std::fs::copy(netlist, bound_path(netlist)).unwrap();
    Checked { corner: corner.to_string(), file, keys: BTreeSet::new(), largest: 0.0 }
}

fn samples_of(text: &str, netlist: &Path) -> Result<BTreeMap<Key, Vec<(String, String)>>> {
    samples(text).with_context(|| format!("in {}", netlist.display()))
}

/// Where the bound copy of a netlist in the kit's form is written.
pub fn bound_path(netlist: &Path) -> PathBuf {
    netlist.with_extension("cards.sp")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Spec;
    use crate::measure::Values;
    use std::sync::Mutex;

    static NGSPICE: Mutex<()> = Mutex::new(());

    const LIBRARY: &str = "\
.lib tt
.include devices.spice
.endl tt
";

    const DEVICES: &str = "\
.option scale=1.0u
.subckt dev_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w}
+ shift = {0.01*l}
mdev d g s b card l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd}
+ delvto = {shift/w}
.model card.0 nmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 5.5e-7
+ level = 54 rsh = {2*w+1.5e-3} tox = 4.1e-9
.model card.1 nmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 5.5e-7 wmax = 1e-6
+ level = 54 rsh = {3*w} tox = 4.2e-9
.ends dev_nfet
";

    fn library(devices: &str) -> (tempfile::TempDir, PathBuf) {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("kit.lib.spice");
        std::fs::write(&path, LIBRARY).unwrap();
        std::fs::write(folder.path().join("devices.spice"), devices).unwrap();
        (folder, path)
    }

    fn key(l: f64, w: f64) -> Key {
        Key::new("dev_nfet", l, w, 1.0).unwrap()
    }

    // EXPRESSIONS

    #[test]
    fn names_are_renamed_and_numbers_kept() {
        let renamed = rewrite("2.5e-3*w+sqrt(l*1.0u)/nf - 1E+2", &mut |word| Ok(Some(format!("x_{word}")))).unwrap();
        assert_eq!(renamed, "2.5e-3*x_w+sqrt(x_l*1.0u)/x_nf - 1E+2");
        assert!(rewrite("w # l", &mut |_| Ok(None)).is_err());
    }

    // CARDS

    #[test]
    fn a_card_carries_the_subcircuit_parameters() {
        let (_folder, path) = library(DEVICES);
        let kit = KitDevices::read(&path, "tt").unwrap();
        let card = card(&kit, &key(0.15, 0.42)).unwrap();
        assert_eq!(card.bin, "card.0");
        assert!(card.text.contains(".param xc_dev_nfet_l150w420n1_nrd = {0.14/xc_dev_nfet_l150w420n1_w}"), "{}", card.text);
        assert!(card.text.contains(".param xc_dev_nfet_l150w420n1_shift = {0.01*xc_dev_nfet_l150w420n1_l}"), "{}", card.text);
        assert!(card.text.contains("+ rsh = {2*xc_dev_nfet_l150w420n1_w+1.5e-3}"), "{}", card.text);
        assert!(!card.text.contains("lmin"), "{}", card.text);
        let nodes = ["n1", "n2", "0", "0"].map(str::to_string);
        let given = vec![("ad".to_string(), "0.1".to_string()), ("m".to_string(), "4".to_string())];
        assert_eq!(
            card.device_line("m7", &nodes, &given).unwrap(),
            "Mm7 n1 n2 0 0 xc_dev_nfet_l150w420n1 l={xc_dev_nfet_l150w420n1_l} w={xc_dev_nfet_l150w420n1_w} ad=0.1 as=0 pd=0 ps=0 \
             nrd={xc_dev_nfet_l150w420n1_nrd} delvto={xc_dev_nfet_l150w420n1_shift/xc_dev_nfet_l150w420n1_w} m=4"
        );
    }

    #[test]
    fn a_size_on_a_shared_limit_takes_the_later_bin() {
        let (_folder, path) = library(DEVICES);
        let kit = KitDevices::read(&path, "tt").unwrap();
        assert_eq!(card(&kit, &key(0.15, 0.55)).unwrap().bin, "card.1");
        assert_eq!(card(&kit, &key(0.15, 0.548)).unwrap().bin, "card.0");
        assert_eq!(card(&kit, &key(0.15, 0.552)).unwrap().bin, "card.1");
    }

    #[test]
    fn a_size_just_past_the_last_limit_has_no_bin() {
        assert!(in_bin(1e-6 + 0.9e-9, 5.5e-7, 1e-6));
        assert!(!in_bin(1e-6 + 1.1e-9, 5.5e-7, 1e-6));
        assert!(in_bin(4.2e-7 - 0.9e-9, 4.2e-7, 5.5e-7));
        assert!(!in_bin(4.2e-7 - 1.1e-9, 4.2e-7, 5.5e-7));
        let (_folder, path) = library(DEVICES);
        let kit = KitDevices::read(&path, "tt").unwrap();
        let error = format!("{:#}", card(&kit, &key(0.15, 1.002)).unwrap_err());
        assert!(error.contains("no bin of card"), "{error}");
        let error = format!("{:#}", card(&kit, &key(1.002, 0.5)).unwrap_err());
        assert!(error.contains("no bin of card"), "{error}");
    }

    #[test]
    fn a_card_that_uses_the_diffusion_is_refused() {
        let (_folder, path) = library(&DEVICES.replace("rsh = {2*w+1.5e-3}", "rsh = {2*ad}"));
        let kit = KitDevices::read(&path, "tt").unwrap();
        let error = format!("{:#}", card(&kit, &key(0.15, 0.42)).unwrap_err());
        assert!(error.contains("uses the instance's ad"), "{error}");
    }

    #[test]
    fn a_broken_library_is_an_error() {
        let (folder, path) = library(DEVICES);
        assert!(format!("{:#}", KitDevices::read(&path, "ss").unwrap_err()).contains("has no section ss"));
        std::fs::remove_file(folder.path().join("devices.spice")).unwrap();
        assert!(format!("{:#}", KitDevices::read(&path, "tt").unwrap_err()).contains("cannot read"));
        let (_folder, path) = library(&DEVICES.replace(".ends dev_nfet\n", ""));
        assert!(format!("{:#}", KitDevices::read(&path, "tt").unwrap_err()).contains("has no .ends"));
        let (_folder, path) = library(&DEVICES.replace(".option scale=1.0u\n", ""));
        let kit = KitDevices::read(&path, "tt").unwrap();
        assert!(format!("{:#}", card(&kit, &key(0.15, 0.42)).unwrap_err()).contains("sets no scale"));
        let twice = format!("{DEVICES}{}", DEVICES.replace("tox = 4.1e-9", "tox = 4.0e-9").replace(".option scale=1.0u\n", ""));
        let (_folder, path) = library(&twice);
        let kit = KitDevices::read(&path, "tt").unwrap();
        assert!(format!("{:#}", card(&kit, &key(0.15, 0.42)).unwrap_err()).contains("defines dev_nfet twice"));
        let (_folder, path) = library(&DEVICES.replace("lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7", "lmin = 1.5e-7 wmin = 4.2e-7"));
        let kit = KitDevices::read(&path, "tt").unwrap();
        assert!(format!("{:#}", card(&kit, &key(0.15, 0.42)).unwrap_err()).contains("only some of lmin"));
    }

    // NETLISTS

    #[test]
    fn a_netlist_is_bound_line_by_line() {
        let (_folder, path) = library(DEVICES);
        let kit = KitDevices::read(&path, "tt").unwrap();
        let text = "* replica\nXm0 a b 0 0 dev_nfet w=0.42 l=0.15 ad=0.1 m=2\nC0 a 0 1e-15\n";
        let text = text.replace("dev_nfet", "sky130_fd_pr__dev_nfet");
        let keys = keys(&text).unwrap();
        assert_eq!(keys.len(), 1);
        let error = format!("{:#}", bind(&text, &BTreeMap::new()).unwrap_err());
        assert!(error.contains("no shared card"), "{error}");
        let mut shifted = DEVICES.replace("dev_nfet", "sky130_fd_pr__dev_nfet");
        shifted = shifted.replace("card.", "card_x.").replace(" card ", " card_x ");
        let (_other, path) = library(&shifted);
        let kit_named = KitDevices::read(&path, "tt").unwrap();
        let cards: BTreeMap<Key, Card> = keys.iter().map(|key| (key.clone(), card(&kit_named, key).unwrap())).collect();
        let bound = bind(&text, &cards).unwrap();
        assert!(bound.starts_with("* replica\nMm0 a b 0 0 xc_dev_nfet_l150w420n1 l="), "{bound}");
        assert!(bound.ends_with(" m=2\nC0 a 0 1e-15\n"), "{bound}");
        // transistors grouped by card, in the netlist's order within a card
        let mixed = "* replica\nXm0 a b 0 0 sky130_fd_pr__dev_nfet w=0.6 l=0.15\nXm1 a c 0 0 sky130_fd_pr__dev_nfet w=0.42 l=0.15\n\
                     C0 a 0 1e-15\nXm2 c b 0 0 sky130_fd_pr__dev_nfet w=0.6 l=0.15\n";
        let cards: BTreeMap<Key, Card> = super::keys(mixed).unwrap().iter().map(|key| (key.clone(), card(&kit_named, key).unwrap())).collect();
        let names: Vec<String> = bind(mixed, &cards).unwrap().lines().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
        assert_eq!(names, ["*", "Mm1", "Mm0", "Mm2", "C0"]);
        assert!(kit_line("Xm0 a b 0 0 sky130_fd_pr__dev_nfet w=0.42 l=0.15 mult=2").is_err());
        assert!(kit_line("Xm0 a b 0 0 sky130_fd_pr__dev_nfet w=0.42").is_err());
        assert!(kit_line("Xm0 a b 0 0 sky130_fd_pr__dev_nfet w=0.42 l=x").is_err());
        drop(kit);
    }

    #[test]
    fn a_card_that_was_not_checked_is_refused() {
        let folder = tempfile::tempdir().unwrap();
        let netlist = folder.path().join("replica.cards.sp");
        let checked = Checked { corner: "tt_025C_1v80".into(), file: folder.path().join("cards.sp"), keys: BTreeSet::from([key(0.15, 0.42)]), largest: 0.0 };
        std::fs::write(&netlist, "Mm0 a b 0 0 xc_dev_nfet_l150w420n1 l=1\n").unwrap();
        checked.covers(&netlist).unwrap();
        std::fs::write(&netlist, "Mm0 a b 0 0 xc_dev_nfet_l150w420n1 l=1\nMm1 a b 0 0 xc_dev_nfet_l150w550n1 l=1\n").unwrap();
        let error = format!("{:#}", checked.covers(&netlist).unwrap_err());
        assert!(error.contains("xc_dev_nfet_l150w550n1 has not been checked"), "{error}");
        std::fs::write(&netlist, "Xm0 a b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n").unwrap();
        assert!(format!("{:#}", checked.covers(&netlist).unwrap_err()).contains("kit's form"));
        std::fs::remove_file(&netlist).unwrap();
        assert!(checked.covers(&netlist).is_err());
    }

    // JUDGEMENT

    fn outcome(rows: &[(f64, f64, f64)]) -> Outcome {
        let mut values = Values::default();
        for (index, (kit, card, difference)) in rows.iter().enumerate() {
            for quantity in QUANTITIES {
                values.insert(0, &format!("{quantity}_kit_{index}"), *kit);
                values.insert(0, &format!("{quantity}_card_{index}"), *card);
                values.insert(0, &format!("{quantity}_difference_{index}"), *difference);
            }
        }
        Outcome { name: "cards_tt_025C_1v80".into(), values, log: PathBuf::from("cards.log"), seconds: 1.0, cached: false }
    }

    fn two_keys() -> BTreeMap<Key, Vec<(String, String)>> {
        BTreeMap::from([(key(0.15, 0.42), Vec::new()), (key(0.15, 0.55), Vec::new())])
    }

    #[test]
    fn a_difference_just_past_the_limit_fails() {
        let (largest, mismatches) = judge(&outcome(&[(1.0, 1.0 + 0.9e-6, 0.9e-6), (2.0, 2.0, 0.0)]), &two_keys()).unwrap();
        assert_eq!((largest, mismatches.len()), (0.9e-6, 0));
        let (largest, mismatches) = judge(&outcome(&[(1.0, 1.0 + 1.1e-6, 1.1e-6), (2.0, 2.0, 0.0)]), &two_keys()).unwrap();
        assert_eq!((largest, mismatches.len()), (1.1e-6, 3));
        assert_eq!(mismatches[0].key, key(0.15, 0.42));
    }

    #[test]
    fn the_largest_difference_whatever_the_order() {
        let (largest, _) = judge(&outcome(&[(1.0, 1.0, 5e-7), (1.0, 1.0, 3e-7)]), &two_keys()).unwrap();
        assert_eq!(largest, 5e-7);
        let (largest, _) = judge(&outcome(&[(1.0, 1.0, 3e-7), (1.0, 1.0, 5e-7)]), &two_keys()).unwrap();
        assert_eq!(largest, 5e-7);
    }

    #[test]
    fn a_missing_or_garbled_pair_is_an_error() {
        let mut missing = outcome(&[(1.0, 1.0, 0.0), (1.0, 1.0, 0.0)]);
        missing.values.remove(0, "charge_card_1");
        assert!(format!("{:#}", judge(&missing, &two_keys()).unwrap_err()).contains("printed no charge_card_1"));
        let error = format!("{:#}", judge(&outcome(&[(1.0, 1.0, f64::NAN), (1.0, 1.0, 0.0)]), &two_keys()).unwrap_err());
        assert!(error.contains("NaN"), "{error}");
        let error = format!("{:#}", judge(&outcome(&[(0.0, 0.0, 0.0), (1.0, 1.0, 0.0)]), &two_keys()).unwrap_err());
        assert!(error.contains("shows nothing"), "{error}");
        // a difference that the printed values contradict
        let error = format!("{:#}", judge(&outcome(&[(1.0, 1.1, 0.0), (1.0, 1.0, 0.0)]), &two_keys()).unwrap_err());
        assert!(error.contains("printed difference"), "{error}");
    }

    // PLANTED CARDS

    /// Three wrong cards, each a patched copy of a generated one, must fail the check at tt;
    /// every card left as generated must pass it.
    #[test]
    fn planted_cards_fail_the_check() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let kit = Kit::open("sky130").unwrap();
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k.limits.toml")).unwrap();
        let corner = spec.corner("tt_025C_1v80").unwrap().clone();
        let devices = KitDevices::read(&kit.model_library(), &corner.process).unwrap();
        let low_threshold = Key::new("sky130_fd_pr__nfet_01v8", 0.15, 1.0, 1.0).unwrap();
        let no_nrd = Key::new("sky130_fd_pr__nfet_01v8", 0.15, 0.55, 1.0).unwrap();
        let long = Key::new("sky130_fd_pr__special_nfet_latch", 0.08, 0.21, 1.0).unwrap();
        let right = Key::new("sky130_fd_pr__special_nfet_latch", 0.15, 0.21, 1.0).unwrap();
        let pfet = Key::new("sky130_fd_pr__pfet_01v8", 0.15, 0.55, 1.0).unwrap();
        let mut cards: BTreeMap<Key, Card> =
            [&low_threshold, &no_nrd, &long, &right, &pfet].iter().map(|key| ((*key).clone(), card(&devices, key).unwrap())).collect();

        // threshold 150 mV low
        let planted = cards.get_mut(&low_threshold).unwrap();
        let delvto = planted.line.iter_mut().find(|(name, _)| name == "delvto").unwrap();
        delvto.1 = format!("({})-0.15", delvto.1);
        // the L = 0.08 device on the card of L = 0.15
        let mut wrong = cards[&right].clone();
        wrong.key = long.clone();
        wrong.text = wrong.text.replace(&right.card(), &long.card());
        wrong.line = cards[&right].line.iter().map(|(name, value)| (name.clone(), value.replace(&right.card(), &long.card()))).collect();
        cards.insert(long.clone(), wrong);
        // nrd dropped
        cards.get_mut(&no_nrd).unwrap().line.retain(|(name, _)| name != "nrd");

        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test_cards");
        std::fs::create_dir_all(&build).unwrap();
        let file = std::path::absolute(build.join("planted_tt_025C_1v80.sp")).unwrap();
        std::fs::write(&file, cards.values().map(|card| card.text.clone()).collect::<String>()).unwrap();
        let given = vec![("ad".to_string(), "0.1".to_string()), ("as".to_string(), "0.1".to_string()), ("pd".to_string(), "1.2".to_string()), ("ps".to_string(), "1.2".to_string())];
        let samples: BTreeMap<Key, Vec<(String, String)>> = cards.keys().map(|key| (key.clone(), given.clone())).collect();
        let job = check_job(&kit, &corner, &file, &cards, &samples).unwrap();
        let outcome = &Pool::new(&build, 1).unwrap().run(std::slice::from_ref(&job)).unwrap()[0];
        let (_, mismatches) = judge(outcome, &samples).unwrap();
        let failed: BTreeSet<&Key> = mismatches.iter().map(|mismatch| &mismatch.key).collect();
        assert_eq!(failed, BTreeSet::from([&low_threshold, &no_nrd, &long]), "{mismatches:#?}");
        for mismatch in &mismatches {
            eprintln!("{} {}: kit {:e}, card {:e}, difference {:.3e}", mismatch.key, mismatch.quantity, mismatch.kit, mismatch.card, mismatch.difference);
        }
    }
}
