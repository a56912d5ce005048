use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// How a netlist states device geometry.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Units {
    /// Plain numbers in microns, for a deck with `.option scale=1u` (the kit's SPICE).
    Scaled,
    /// SI values with suffixes (Magic's `ngspice(si)` style).
    Si,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    /// Drain, gate, source, bulk.
    pub nodes: [String; 4],
    /// Width and length in metres.
    pub w: f64,
    pub l: f64,
    pub m: f64,
    pub nf: f64,
    /// Diffusion areas in square metres and perimeters in metres, where given.
    pub ad: Option<f64>,
    pub r#as: Option<f64>,
    pub pd: Option<f64>,
    pub ps: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nodes: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub a: String,
    pub b: String,
    /// Farads.
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Device(Device),
    Instance(Instance),
    Capacitor(Capacitor),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

impl Subckt {
    pub fn devices(&self) -> impl Iterator<Item = &Device> {
        self.elements.iter().filter_map(|element| match element {
            Element::Device(device) => Some(device),
            _ => None,
        })
    }

    pub fn instances(&self) -> impl Iterator<Item = &Instance> {
        self.elements.iter().filter_map(|element| match element {
            Element::Instance(instance) => Some(instance),
            _ => None,
        })
    }

    pub fn capacitors(&self) -> impl Iterator<Item = &Capacitor> {
        self.elements.iter().filter_map(|element| match element {
            Element::Capacitor(capacitor) => Some(capacitor),
            _ => None,
        })
    }
}

/// Subcircuits of one SPICE file, keyed by lower-case name.
#[derive(Debug, Clone, Default)]
pub struct Netlist {
    pub subckts: BTreeMap<String, Subckt>,
}

/// A transistor model of the kit, written as an `X` line in the kit's and Magic's netlists.
pub fn is_device_model(name: &str) -> bool {
    name.starts_with("sky130_fd_pr__")
}

/// A SPICE number with an optional scale suffix, such as `94.24999f` or `0.21`.
pub fn parse_value(text: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number.parse().ok()?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => return None,
        }
    };
    Some(value * scale)
}

/// Where a SPICE number that starts at `start` ends: digits and a point, an exponent, then a
/// scale suffix such as `u` or `meg`. None when no number starts there.
pub(crate) fn number_end(chars: &[char], start: usize) -> Option<usize> {
    let c = *chars.get(start)?;
    if !(c.is_ascii_digit() || (c == '.' && chars.get(start + 1).is_some_and(char::is_ascii_digit))) {
        return None;
    }
    let mut index = start;
    while index < chars.len() && (chars[index].is_ascii_digit() || chars[index] == '.') {
        index += 1;
    }
    if index < chars.len() && (chars[index] == 'e' || chars[index] == 'E') {
        let mut look = index + 1;
        if look < chars.len() && (chars[look] == '+' || chars[look] == '-') {
            look += 1;
        }
        if look < chars.len() && chars[look].is_ascii_digit() {
            index = look;
            while index < chars.len() && chars[index].is_ascii_digit() {
                index += 1;
            }
        }
    }
    while index < chars.len() && chars[index].is_ascii_alphabetic() {
        index += 1;
    }
    Some(index)
}

fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, trimmed.to_string()));
    }
    lines
}

impl Netlist {
    pub fn read(path: &Path, units: Units) -> Result<Netlist> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the netlist {}", path.display()))?;
        Netlist::parse(&text, units).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str, units: Units) -> Result<Netlist> {
        let mut netlist = Netlist::default();
        let mut current: Option<Subckt> = None;
        for (number, line) in logical_lines(text) {
            let line = match line.find(" $ ") {
                Some(cut) => line[..cut].to_string(),
                None => line,
            };
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let head = tokens[0].to_ascii_lowercase();
            let garbled = |why: &str| anyhow!("line {number}: {why}: {line}");
            if head == ".subckt" {
                if current.is_some() {
                    return Err(garbled(".subckt inside another subcircuit"));
                }
                if tokens.len() < 2 {
                    return Err(garbled(".subckt without a name"));
                }
                let ports = tokens[2..]
                    .iter()
                    .take_while(|token| !token.contains('='))
                    .map(|token| token.to_ascii_lowercase())
                    .collect();
                current = Some(Subckt {
                    name: tokens[1].to_ascii_lowercase(),
                    ports,
                    elements: Vec::new(),
                });
            } else if head == ".ends" {
                let subckt = current.take().ok_or_else(|| garbled(".ends without .subckt"))?;
                netlist.subckts.insert(subckt.name.clone(), subckt);
            } else if head == ".end" {
                break;
            } else if head.starts_with('.') {
                return Err(garbled("unexpected control line"));
            } else {
                let subckt = current
                    .as_mut()
                    .ok_or_else(|| garbled("element outside a subcircuit"))?;
                let element = parse_element(&tokens, units).map_err(|why| garbled(&why))?;
                subckt.elements.push(element);
            }
        }
        if let Some(open) = current {
            bail!("subcircuit {} has no .ends", open.name);
        }
        Ok(netlist)
    }

    pub fn get(&self, name: &str) -> Result<&Subckt> {
        self.subckts
            .get(&name.to_ascii_lowercase())
            .ok_or_else(|| anyhow!("no subcircuit {name}"))
    }
}

fn parse_element(tokens: &[&str], units: Units) -> std::result::Result<Element, String> {
    let name = tokens[0].to_ascii_lowercase();
    let positional: Vec<&str> = tokens[1..].iter().copied().take_while(|t| !t.contains('=')).collect();
    let params: Vec<(String, &str)> = tokens[1..]
        .iter()
        .filter_map(|token| token.split_once('='))
        .map(|(key, value)| (key.to_ascii_lowercase(), value))
        .collect();
    match name.chars().next() {
        Some('c') => {
            if positional.len() != 3 || !params.is_empty() {
                return Err("a capacitor needs two nodes and a value".into());
            }
            let value = parse_value(positional[2]).ok_or("capacitor value is not a number")?;
            Ok(Element::Capacitor(Capacitor {
                name,
                a: positional[0].to_ascii_lowercase(),
                b: positional[1].to_ascii_lowercase(),
                value,
            }))
        }
        Some('x') | Some('m') => {
            let (cell, nodes) = positional.split_last().ok_or("an instance needs a cell name")?;
            let cell = cell.to_ascii_lowercase();
            let nodes: Vec<String> = nodes.iter().map(|node| node.to_ascii_lowercase()).collect();
            if is_device_model(&cell) {
                if nodes.len() != 4 {
                    return Err(format!("a transistor needs four nodes, found {}", nodes.len()));
                }
                let geometric = |key: &str, power: i32| -> std::result::Result<Option<f64>, String> {
                    match params.iter().find(|(k, _)| k == key) {
                        None => Ok(None),
                        Some((_, text)) => {
                            let value = parse_value(text).ok_or(format!("{key}={text} is not a number"))?;
                            Ok(Some(match units {
                                Units::Scaled => value * 1e-6f64.powi(power),
                                Units::Si => value,
                            }))
                        }
                    }
                };
                let plain = |key: &str| -> std::result::Result<f64, String> {
                    match params.iter().find(|(k, _)| k == key) {
                        None => Ok(1.0),
                        Some((_, text)) => parse_value(text).ok_or(format!("{key}={text} is not a number")),
                    }
                };
                let w = geometric("w", 1)?.ok_or("a transistor needs w")?;
                let l = geometric("l", 1)?.ok_or("a transistor needs l")?;
                Ok(Element::Device(Device {
                    name,
                    model: cell,
                    nodes: [nodes[0].clone(), nodes[1].clone(), nodes[2].clone(), nodes[3].clone()],
                    w,
                    l,
                    m: plain("m")?,
                    nf: plain("nf")?,
                    ad: geometric("ad", 2)?,
                    r#as: geometric("as", 2)?,
                    pd: geometric("pd", 1)?,
                    ps: geometric("ps", 1)?,
                }))
            } else {
                if name.starts_with('m') {
                    return Err(format!("model {cell} is not a transistor of the kit"));
                }
                if !params.is_empty() {
                    return Err("a subcircuit instance with parameters".into());
                }
                Ok(Element::Instance(Instance { name, cell, nodes }))
            }
        }
        _ => Err("unknown element".into()),
    }
}

/// A transistor of a flattened netlist; node names are hierarchical paths.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatDevice {
    pub path: String,
    pub device: Device,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FlatCapacitor {
    pub path: String,
    pub a: String,
    pub b: String,
    pub value: f64,
}

#[derive(Debug, Clone, Default)]
pub struct Flat {
    pub devices: Vec<FlatDevice>,
    pub capacitors: Vec<FlatCapacitor>,
}

/// What the flattener does with one subcircuit instance.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Keep {
    /// Descend and keep everything below.
    All,
    /// Leave the instance out; its nets stay only where other elements reach them.
    Drop,
}

/// Nets that connect everywhere, whatever the hierarchy.
pub fn is_global(net: &str) -> bool {
    net == "0"
}

impl Netlist {
    /// Flattens `top`, asking `choose` about every instance by its path (`xa/xb`).
    pub fn flatten(&self, top: &str, choose: &mut dyn FnMut(&str, &Instance) -> Keep) -> Result<Flat> {
        let subckt = self.get(top)?;
        let mut flat = Flat::default();
        let map: HashMap<String, String> = subckt.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        self.elaborate_into(subckt, "", &map, choose, &mut |_, _, _, _| {}, &mut flat, 0)?;
        Ok(flat)
    }
}

impl Flat {
    /// Device terminals (drain, gate, source) on each net, with multipliers and fingers
    /// expanded; bulk terminals are not counted. A count is not rounded, because a device can
    /// carry its share of a tap that two cells share (m = 0.5), and a share left over is a
    /// difference.
    pub fn terminal_counts(&self) -> BTreeMap<String, f64> {
        let mut counts: BTreeMap<String, f64> = BTreeMap::new();
        for flat in &self.devices {
            let copies = flat.device.m * flat.device.nf;
            for node in &flat.device.nodes[..3] {
                *counts.entry(node.clone()).or_insert(0.0) += copies;
            }
        }
        counts
    }

    /// Total capacitance to every other net, in farads, of each net.
    pub fn net_capacitance(&self) -> BTreeMap<String, f64> {
        let mut total = BTreeMap::new();
        for capacitor in &self.capacitors {
            *total.entry(capacitor.a.clone()).or_insert(0.0) += capacitor.value;
            *total.entry(capacitor.b.clone()).or_insert(0.0) += capacitor.value;
        }
        total
    }

    /// Writes transistors in parallel (same model, size and nets) as one with their
    /// multipliers added. Diffusion areas and perimeters are averaged by multiplier, so the
    /// junction totals stay. Source and drain are taken in either order.
    pub fn merge_parallel(&mut self) {
        let mut merged: Vec<FlatDevice> = Vec::new();
        let mut index: HashMap<(String, u64, u64, u64, [String; 4]), usize> = HashMap::new();
        for flat in self.devices.drain(..) {
            let mut device = flat.device;
            if device.nodes[0] > device.nodes[2] {
                device.nodes.swap(0, 2);
                std::mem::swap(&mut device.ad, &mut device.r#as);
                std::mem::swap(&mut device.pd, &mut device.ps);
            }
            let key = (device.model.clone(), device.w.to_bits(), device.l.to_bits(), device.nf.to_bits(), device.nodes.clone());
            match index.get(&key) {
                Some(&position) => {
                    let kept = &mut merged[position].device;
                    let total = kept.m + device.m;
                    let blend = |a: Option<f64>, b: Option<f64>, ma: f64, mb: f64| match (a, b) {
                        (Some(a), Some(b)) => Some((a * ma + b * mb) / (ma + mb)),
                        (a, b) => a.or(b),
                    };
                    kept.ad = blend(kept.ad, device.ad, kept.m, device.m);
                    kept.r#as = blend(kept.r#as, device.r#as, kept.m, device.m);
                    kept.pd = blend(kept.pd, device.pd, kept.m, device.m);
                    kept.ps = blend(kept.ps, device.ps, kept.m, device.m);
                    kept.m = total;
                }
                None => {
                    index.insert(key, merged.len());
                    merged.push(FlatDevice { path: flat.path, device });
                }
            }
        }
        self.devices = merged;
    }

    /// Renames nets; a net mapped to itself or not in `map` stays.
    pub fn rename(&mut self, map: &HashMap<String, String>) {
        let apply = |net: &mut String| {
            if let Some(new) = map.get(net.as_str()) {
                *net = new.clone();
            }
        };
        for flat in &mut self.devices {
            for node in flat.device.nodes.iter_mut() {
                apply(node);
            }
        }
        for capacitor in &mut self.capacitors {
            apply(&mut capacitor.a);
            apply(&mut capacitor.b);
        }
    }
}


// ELABORATION AND REDUCTION

/// One subcircuit instance of an elaborated netlist.
#[derive(Debug, Clone)]
pub struct InstanceInfo {
    pub path: String,
    pub parent: String,
    pub cell: String,
    /// Flat nets on the instance's ports, in port order.
    pub nets: Vec<String>,
    /// The instance's port names, in order.
    pub ports: Vec<String>,
    /// Node names as written on the instance line, in the parent.
    pub local: Vec<String>,
}

/// A flattened netlist that remembers its instances.
#[derive(Debug, Clone, Default)]
pub struct Elaborated {
    pub flat: Flat,
    pub instances: Vec<InstanceInfo>,
}

/// How the reduced netlist is formed from an elaborated one.
///
/// `rename` maps flat nets onto other nets: a supply or DC source for a net that is static
/// during the read, or a shared name for nets that behave alike. Sibling instances of one
/// cell whose renamed port nets and state tag agree are written once with a multiplier.
/// Without resistance in the extraction such instances are in parallel, so this is exact
/// as long as the renaming is.
#[derive(Debug, Clone, Default)]
pub struct Reduction {
    pub rename: HashMap<String, String>,
    pub dc: std::collections::HashSet<String>,
    pub tags: HashMap<String, String>,
    /// Node that capacitors of static nets are tied to.
    pub ground: String,
    /// Nets a deck drives or loads from outside, which stay even with no device on them.
    pub keep: std::collections::HashSet<String>,
    /// Instances left out whatever their ports.
    pub drop: std::collections::HashSet<String>,
}

/// A reduced netlist: devices carry their multipliers, capacitors are summed per node pair.
#[derive(Debug, Clone, Default)]
pub struct Reduced {
    pub flat: Flat,
    /// Kept instance paths with their multipliers above one.
    pub groups: Vec<(String, f64)>,
}

impl Netlist {
    pub fn elaborate(&self, top: &str) -> Result<Elaborated> {
        let mut instances = Vec::new();
        let mut record = |path: &str, instance: &Instance, nets: &[String], ports: &[String]| {
            let parent = path.rsplit_once('/').map(|(p, _)| p.to_string()).unwrap_or_default();
            instances.push(InstanceInfo {
                path: path.to_string(),
                parent,
                cell: instance.cell.clone(),
                nets: nets.to_vec(),
                ports: ports.to_vec(),
                local: instance.nodes.clone(),
            });
        };
        let subckt = self.get(top)?;
        let mut flat = Flat::default();
        let map: HashMap<String, String> = subckt.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        self.elaborate_into(subckt, "", &map, &mut |_, _| Keep::All, &mut record, &mut flat, 0)?;
        Ok(Elaborated { flat, instances })
    }

    #[allow(clippy::too_many_arguments)]
    fn elaborate_into(
        &self,
        subckt: &Subckt,
        prefix: &str,
        map: &HashMap<String, String>,
        choose: &mut dyn FnMut(&str, &Instance) -> Keep,
        record: &mut dyn FnMut(&str, &Instance, &[String], &[String]),
        flat: &mut Flat,
        depth: usize,
    ) -> Result<()> {
        if depth > 64 {
            bail!("subcircuit {} nests deeper than 64 levels", subckt.name);
        }
        let resolve = |net: &str| -> String { self.resolve(subckt, prefix, map, net, 0) };
        for element in &subckt.elements {
            match element {
                Element::Device(device) => {
                    let mut device = device.clone();
                    for node in device.nodes.iter_mut() {
                        *node = resolve(node);
                    }
                    flat.devices.push(FlatDevice { path: format!("{prefix}{}", device.name), device });
                }
                Element::Capacitor(capacitor) => flat.capacitors.push(FlatCapacitor {
                    path: format!("{prefix}{}", capacitor.name),
                    a: resolve(&capacitor.a),
                    b: resolve(&capacitor.b),
                    value: capacitor.value,
                }),
                Element::Instance(instance) => {
                    let path = format!("{prefix}{}", instance.name);
                    if choose(&path, instance) == Keep::Drop {
                        continue;
                    }
                    let child = self.get(&instance.cell).with_context(|| format!("instance {path}"))?;
                    if child.ports.len() != instance.nodes.len() {
                        bail!(
                            "instance {path} of {} has {} nodes for {} ports",
                            child.name,
                            instance.nodes.len(),
                            child.ports.len()
                        );
                    }
                    let nets: Vec<String> = instance.nodes.iter().map(|node| resolve(node)).collect();
                    record(&path, instance, &nets, &child.ports);
                    let inner: HashMap<String, String> =
                        child.ports.iter().cloned().zip(nets.iter().cloned()).collect();
                    self.elaborate_into(child, &format!("{path}/"), &inner, choose, record, flat, depth + 1)?;
                }
            }
        }
        Ok(())
    }
}

impl Netlist {
    /// Flat name of `net` as written inside `subckt`. Magic writes a parent's capacitors to
    /// nodes inside a child as `use/node`, where the child's instance is `xuse`; such a name
    /// is followed into the child, so that the capacitor lands on the child's own node.
    fn resolve(&self, subckt: &Subckt, prefix: &str, map: &HashMap<String, String>, net: &str, depth: usize) -> String {
        if is_global(net) {
            return net.to_string();
        }
        if let Some(outer) = map.get(net) {
            return outer.clone();
        }
        let plain = format!("{prefix}{net}");
        let Some((head, rest)) = net.split_once('/') else { return plain };
        if depth > 64 {
            return plain;
        }
        let instance_name = format!("x{head}");
        let Some(instance) = subckt.instances().find(|i| i.name == instance_name) else { return plain };
        let Ok(child) = self.get(&instance.cell) else { return plain };
        if let Some(index) = child.ports.iter().position(|p| p == rest) {
            let outer = &instance.nodes[index];
            if outer == net {
                return plain;
            }
            return self.resolve(subckt, prefix, map, outer, depth + 1);
        }
        let inner: HashMap<String, String> = child
            .ports
            .iter()
            .cloned()
            .zip(instance.nodes.iter().map(|node| {
                if node == net {
                    plain.clone()
                } else {
                    self.resolve(subckt, prefix, map, node, depth + 1)
                }
            }))
            .collect();
        self.resolve(child, &format!("{prefix}{instance_name}/"), &inner, rest, depth + 1)
    }
}

/// Capacitors with their nets mapped by `remap`, summed per node pair; a capacitor on one net,
/// or between two nets that `static_net` holds, is dropped. Magic does not list capacitors in
/// the same order every run, so each pair's values are added in sorted order to give the same
/// sum every time.
pub fn summed_per_pair(capacitors: &[FlatCapacitor], remap: impl Fn(&str) -> String, static_net: impl Fn(&str) -> bool) -> Vec<FlatCapacitor> {
    let mut summed: BTreeMap<(String, String), (String, Vec<f64>)> = BTreeMap::new();
    for capacitor in capacitors {
        let (a, b) = (remap(&capacitor.a), remap(&capacitor.b));
        if a == b || (static_net(&a) && static_net(&b)) {
            continue;
        }
        let key = if a < b { (a, b) } else { (b, a) };
        summed.entry(key).or_insert_with(|| (capacitor.path.clone(), Vec::new())).1.push(capacitor.value);
    }
    summed
        .into_iter()
        .map(|((a, b), (path, mut values))| {
            values.sort_by(f64::total_cmp);
            FlatCapacitor { path, a, b, value: values.iter().sum() }
        })
        .collect()
}

/// Moves a net inside a merged copy onto the same net of the copy that is kept, so that the
/// capacitors of every copy add up on the kept one.
fn onto_representative(net: &str, representative: &HashMap<&str, &str>) -> String {
    if representative.is_empty() || !net.contains('/') {
        return net.to_string();
    }
    let mut current = net.to_string();
    let mut start = 0;
    while let Some(offset) = current[start..].find('/') {
        let end = start + offset;
        if let Some(kept) = representative.get(&current[..end]) {
            current = format!("{kept}{}", &current[end..]);
            start = kept.len() + 1;
        } else {
            start = end + 1;
        }
    }
    current
}

/// The longest common instance path of two paths.
fn common_path(a: &str, b: &str) -> String {
    let mut shared = Vec::new();
    for (x, y) in a.split('/').zip(b.split('/')) {
        if x != y {
            break;
        }
        shared.push(x);
    }
    shared.join("/")
}

fn owner(path: &str) -> &str {
    path.rsplit_once('/').map(|(owner, _)| owner).unwrap_or("")
}

impl Elaborated {
    /// The flat net that `local` names inside the instance at `path`.
    pub fn net_in(&self, path: &str, local: &str) -> Option<String> {
        let local = local.to_ascii_lowercase();
        if let Some(instance) = self.instances.iter().find(|i| i.path == path) {
            if let Some(index) = instance.ports.iter().position(|p| *p == local) {
                return Some(instance.nets[index].clone());
            }
        }
        let candidate = if path.is_empty() { local } else { format!("{path}/{local}") };
        let used = self.flat.devices.iter().any(|d| d.device.nodes.contains(&candidate))
            || self.flat.capacitors.iter().any(|c| c.a == candidate || c.b == candidate);
        used.then_some(candidate)
    }

    /// The flat net of a node as Magic names it in a flat netlist (`use/use/node`) of the
    /// cell placed at `base` (empty for the top).
    pub fn resolve_magic(&self, index: &HashMap<&str, &InstanceInfo>, base: &str, name: &str) -> String {
        let mut path = base.to_string();
        let mut rest = name;
        loop {
            let Some((head, tail)) = rest.split_once('/') else { break };
            let candidate = if path.is_empty() { format!("x{head}") } else { format!("{path}/x{head}") };
            if !index.contains_key(candidate.as_str()) {
                break;
            }
            path = candidate;
            rest = tail;
        }
        if path.is_empty() {
            return rest.to_string();
        }
        let Some(instance) = index.get(path.as_str()) else { return format!("{path}/{rest}") };
        match instance.ports.iter().position(|port| port == rest) {
            Some(position) => instance.nets[position].clone(),
            None => format!("{path}/{rest}"),
        }
    }

    /// Adds the capacitors of Magic's flat netlist of the cell placed at `base`. Magic's
    /// hierarchical netlist does not add up to the flat one at cell boundaries, so the devices
    /// and the hierarchy come from the former and the capacitors from the latter.
    pub fn add_capacitors(&mut self, base: &str, flat: &Flat) {
        let index: HashMap<&str, &InstanceInfo> = self.instances.iter().map(|i| (i.path.as_str(), i)).collect();
        let capacitors: Vec<FlatCapacitor> = flat
            .capacitors
            .iter()
            .map(|capacitor| FlatCapacitor {
                path: format!("{base}/{}", capacitor.path),
                a: self.resolve_magic(&index, base, &capacitor.a),
                b: self.resolve_magic(&index, base, &capacitor.b),
                value: capacitor.value,
            })
            .collect();
        self.flat.capacitors.extend(capacitors);
    }

    pub fn reduce(&self, reduction: &Reduction) -> Reduced {
        let rename = |net: &str| -> String {
            reduction.rename.get(net).cloned().unwrap_or_else(|| net.to_string())
        };
        let is_dc = |net: &str| reduction.dc.contains(net);

        // Every net's scope: the deepest instance holding all the devices on it. A port net
        // whose scope lies inside one child is that child's own, whatever Magic exported.
        let mut scope: HashMap<String, String> = HashMap::new();
        for device in &self.flat.devices {
            let place = owner(&device.path);
            for node in &device.device.nodes {
                let node = rename(node);
                match scope.get_mut(&node) {
                    Some(common) => {
                        let shared = common_path(common, place);
                        if shared.len() < common.len() {
                            *common = shared;
                        }
                    }
                    None => {
                        scope.insert(node, place.to_string());
                    }
                }
            }
        }
        // A net with no device at all (a well with no transistor in it) is nobody's signal.
        let private = |net: &str, child: &str| -> bool {
            match scope.get(net) {
                Some(common) => common == child || common.starts_with(&format!("{child}/")),
                None => !is_dc(net) && !reduction.keep.contains(net),
            }
        };
        let mut alias: HashMap<String, String> = HashMap::new();

        // Multipliers, top down
        let mut multiplier: HashMap<&str, f64> = HashMap::new();
        multiplier.insert("", 1.0);
        let mut by_parent: BTreeMap<&str, Vec<&InstanceInfo>> = BTreeMap::new();
        for instance in &self.instances {
            by_parent.entry(instance.parent.as_str()).or_default().push(instance);
        }
        let mut order: Vec<&InstanceInfo> = self.instances.iter().collect();
        order.sort_by_key(|instance| instance.path.matches('/').count());
        let mut groups = Vec::new();
        let mut representative: HashMap<&str, &str> = HashMap::new();
        let mut done_parents = std::collections::HashSet::new();
        let mut parents: Vec<&str> = vec![""];
        parents.extend(order.iter().map(|instance| instance.path.as_str()));
        for parent in parents {
            if !done_parents.insert(parent) {
                continue;
            }
            let Some(&factor) = multiplier.get(parent) else { continue };
            let Some(children) = by_parent.get(parent) else { continue };
            let mut seen: HashMap<(String, Vec<String>, Option<&String>), (&str, Vec<String>)> = HashMap::new();
            let mut count: HashMap<&str, f64> = HashMap::new();
            for child in children {
                let nets: Vec<String> = child.nets.iter().map(|net| rename(net)).collect();
                if reduction.drop.contains(&child.path)
                    || (nets.iter().all(|net| is_dc(net)) && !reduction.tags.contains_key(&child.path))
                {
                    continue;
                }
                let signature: Vec<String> = nets
                    .iter()
                    .enumerate()
                    .map(|(index, net)| if private(net, &child.path) { format!("#{index}") } else { net.clone() })
                    .collect();
                let key = (child.cell.clone(), signature, reduction.tags.get(&child.path));
                let (first, first_nets) = seen.entry(key).or_insert((child.path.as_str(), nets.clone())).clone();
                if first != child.path {
                    representative.insert(child.path.as_str(), first);
                    for (index, net) in nets.iter().enumerate() {
                        if private(net, &child.path) {
                            alias.insert(net.clone(), first_nets[index].clone());
                        }
                    }
                }
                *count.entry(first).or_insert(0.0) += 1.0;
            }
            for (path, n) in count {
                multiplier.insert(path, factor * n);
                if n > 1.0 {
                    groups.push((path.to_string(), factor * n));
                }
            }
        }
        groups.sort_by(|a, b| a.0.cmp(&b.0));

        // Devices
        let mut flat = Flat::default();
        for device in &self.flat.devices {
            let Some(&factor) = multiplier.get(owner(&device.path)) else { continue };
            let mut kept = device.clone();
            for node in kept.device.nodes.iter_mut() {
                *node = rename(node);
            }
            if kept.device.nodes[..3].iter().all(|node| is_dc(node)) {
                continue;
            }
            kept.device.m *= factor;
            flat.devices.push(kept);
        }

        // A net that kept no device terminal is static: every element that could move it
        // was left out, so its capacitors are tied to ground.
        let live: std::collections::HashSet<String> =
            flat.devices.iter().flat_map(|d| d.device.nodes.iter().cloned()).collect();
        let ground = reduction.ground.clone();
        let settle = |net: String| -> String {
            if live.contains(&net) || is_dc(&net) || reduction.keep.contains(&net) {
                net
            } else {
                ground.clone()
            }
        };

        let remap = |net: &str| -> String {
            let net = rename(&onto_representative(net, &representative));
            settle(alias.get(&net).cloned().unwrap_or(net))
        };
        flat.capacitors = summed_per_pair(&self.flat.capacitors, remap, is_dc);
        flat.merge_parallel();
        Reduced { flat, groups }
    }
}

impl Flat {
    /// SPICE lines for a deck to include: the nets in `named` under the names given there,
    /// every other net numbered. Returns the text and the name of every net.
    pub fn spice(&self, title: &str, named: &BTreeMap<String, String>) -> (String, HashMap<String, String>) {
        let mut names: HashMap<String, String> = named.iter().map(|(flat, deck)| (flat.clone(), deck.clone())).collect();
        let mut next = 0usize;
        let mut name_of = |net: &str, names: &mut HashMap<String, String>| -> String {
            if let Some(existing) = names.get(net) {
                return existing.clone();
            }
            next += 1;
            let short = format!("n{next}");
            names.insert(net.to_string(), short.clone());
            short
        };
        let mut text = format!("* {title}: {} devices, {} capacitors\n", self.devices.len(), self.capacitors.len());
        for (index, flat) in self.devices.iter().enumerate() {
            let nodes = flat.device.nodes.clone().map(|node| name_of(&node, &mut names));
            let _ = writeln!(text, "{}", device_line(&format!("m{index}"), &flat.device, &nodes, ""));
        }
        for (index, capacitor) in self.capacitors.iter().enumerate() {
            let a = name_of(&capacitor.a, &mut names);
            let b = name_of(&capacitor.b, &mut names);
            let _ = writeln!(text, "C{index} {} {} {:.6e}", spice_name(&a), spice_name(&b), capacitor.value);
        }
        (text, names)
    }
}

/// A net name that ngspice reads as one token.
pub fn spice_name(net: &str) -> String {
    if net == "0" {
        return "0".into();
    }
    net.chars()
        .map(|c| match c {
            '/' => '.',
            '#' => 'h',
            '[' | ']' | '<' | '>' | ',' | '=' | '(' | ')' => '_',
            other => other,
        })
        .collect()
}

/// SPICE lines for a device, in microns for `.option scale=1u`.
pub fn device_line(name: &str, device: &Device, nodes: &[String; 4], extra: &str) -> String {
    let mut line = format!(
        "X{} {} {} {} {} {} w={} l={}",
        spice_name(name),
        spice_name(&nodes[0]),
        spice_name(&nodes[1]),
        spice_name(&nodes[2]),
        spice_name(&nodes[3]),
        device.model,
        micron(device.w),
        micron(device.l)
    );
    for (key, value, power) in [("ad", device.ad, 2), ("as", device.r#as, 2), ("pd", device.pd, 1), ("ps", device.ps, 1)] {
        if let Some(value) = value {
            let _ = write!(line, " {key}={}", trim(value / 1e-6f64.powi(power)));
        }
    }
    if device.m != 1.0 {
        let _ = write!(line, " m={}", trim(device.m));
    }
    if device.nf != 1.0 {
        let _ = write!(line, " nf={}", trim(device.nf));
    }
    line.push_str(extra);
    line
}

fn micron(metres: f64) -> String {
    trim(metres / 1e-6)
}

fn trim(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text.is_empty() || text == "-0" {
        "0".into()
    } else {
        text.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "\
* two inverters
.SUBCKT inv A Z vdd gnd
X0 Z A vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=1
X1 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.65
+ L=0.15
C0 Z gnd 1.5f
.ENDS
.SUBCKT top in out vdd gnd
Xa in mid vdd gnd inv
Xb mid out vdd gnd inv
.ENDS
";

    #[test]
    fn values_with_suffixes() {
        assert_eq!(parse_value("94.24999f"), Some(94.24999e-15));
        assert_eq!(parse_value("0.21"), Some(0.21));
        assert_eq!(parse_value("80n"), Some(80e-9));
        assert_eq!(parse_value("1.5meg"), Some(1.5e6));
        assert_eq!(parse_value("2.5e-3"), Some(2.5e-3));
        assert_eq!(parse_value("1.2x"), None);
        assert_eq!(parse_value("abc"), None);
    }

    #[test]
    fn kit_geometry_is_in_microns() {
        let netlist = Netlist::parse(SMALL, Units::Scaled).unwrap();
        let inv = netlist.get("INV").unwrap();
        let widths: Vec<f64> = inv.devices().map(|d| d.w).collect();
        assert!((widths[0] - 1.26e-6).abs() < 1e-15);
        assert!((widths[1] - 0.65e-6).abs() < 1e-15);
        assert_eq!(inv.capacitors().count(), 1);
    }

    #[test]
    fn magic_geometry_is_si() {
        let text = ".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=0.1885p pd=1.88u as=94.24999f ps=0.94u w=0.65u l=0.15u\n.ends\n";
        let netlist = Netlist::parse(text, Units::Si).unwrap();
        let device = netlist.get("c").unwrap().devices().next().unwrap().clone();
        assert!((device.w - 0.65e-6).abs() < 1e-15);
        assert!((device.ad.unwrap() - 0.1885e-12).abs() < 1e-20);
        let line = device_line("x0", &device, &device.nodes, "");
        assert!(line.contains("w=0.65 l=0.15 ad=0.1885 as=0.09425 pd=1.88 ps=0.94"), "{line}");
    }

    #[test]
    fn flatten_names_inner_nets_by_path() {
        let netlist = Netlist::parse(SMALL, Units::Scaled).unwrap();
        let flat = netlist.flatten("top", &mut |_, _| Keep::All).unwrap();
        assert_eq!(flat.devices.len(), 4);
        let counts = flat.terminal_counts();
        assert_eq!(counts["mid"], 4.0);
        assert_eq!(counts["in"], 2.0);
        assert_eq!(flat.devices[0].path, "xa/x0");
        let caps = flat.net_capacitance();
        assert!((caps["mid"] - 1.5e-15).abs() < 1e-20);
    }

    #[test]
    fn flatten_can_drop_an_instance() {
        let netlist = Netlist::parse(SMALL, Units::Scaled).unwrap();
        let flat = netlist
            .flatten("top", &mut |path, _| if path == "xb" { Keep::Drop } else { Keep::All })
            .unwrap();
        assert_eq!(flat.devices.len(), 2);
        assert_eq!(flat.terminal_counts()["mid"], 2.0);
    }

    #[test]
    fn garbled_lines_are_errors_with_their_number() {
        let text = ".SUBCKT a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 W=abc L=0.15\n.ENDS\n";
        let error = format!("{:#}", Netlist::parse(text, Units::Scaled).unwrap_err());
        assert!(error.contains("line 2"), "{error}");
        let text = ".SUBCKT a x y\nC0 x 1f\n.ENDS\n";
        assert!(Netlist::parse(text, Units::Scaled).is_err());
        let text = ".SUBCKT a x y\nX0 x y x sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ENDS\n";
        assert!(Netlist::parse(text, Units::Scaled).is_err());
        let text = ".SUBCKT a x y\nR0 x y 1k\n.ENDS\n";
        assert!(Netlist::parse(text, Units::Scaled).is_err());
        assert!(Netlist::parse(".SUBCKT a x\n", Units::Scaled).is_err());
    }

    #[test]
    fn missing_subcircuit_and_port_mismatch_are_errors() {
        let text = ".SUBCKT top a\nXa a b missing\n.ENDS\n";
        let netlist = Netlist::parse(text, Units::Scaled).unwrap();
        assert!(netlist.flatten("top", &mut |_, _| Keep::All).is_err());
        let text = ".SUBCKT inv a z\n.ENDS\n.SUBCKT top a\nXa a inv\n.ENDS\n";
        let netlist = Netlist::parse(text, Units::Scaled).unwrap();
        let error = netlist.flatten("top", &mut |_, _| Keep::All).unwrap_err().to_string();
        assert!(error.contains("1 nodes for 2 ports"), "{error}");
    }

    const PARALLEL: &str = "\
.SUBCKT inv A Z vdd gnd
X0 Z A vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
X1 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
C0 Z gnd 1f
.ENDS
.SUBCKT top in out vdd gnd
Xa in out vdd gnd inv
Xb in out vdd gnd inv
Xc q1 q2 vdd gnd inv
Xd in mid vdd gnd inv
C1 out q1 2f
C2 out q1 1f
.ENDS
";

    #[test]
    fn reduction_merges_parallel_copies_and_drops_static_ones() {
        let netlist = Netlist::parse(PARALLEL, Units::Scaled).unwrap();
        let elaborated = netlist.elaborate("top").unwrap();
        assert_eq!(elaborated.instances.len(), 4);
        let mut reduction = Reduction { ground: "gnd".into(), ..Default::default() };
        for net in ["vdd", "gnd"] {
            reduction.dc.insert(net.to_string());
        }
        reduction.rename.insert("q1".into(), "gnd".into());
        reduction.rename.insert("q2".into(), "vdd".into());
        let reduced = elaborated.reduce(&reduction);
        assert_eq!(reduced.groups, vec![("xa".to_string(), 2.0)]);
        let multipliers: Vec<f64> = reduced.flat.devices.iter().map(|d| d.device.m).collect();
        assert_eq!(multipliers, vec![2.0, 2.0, 1.0, 1.0]);
        let total = reduced.flat.net_capacitance();
        assert!((total["out"] - 5e-15).abs() < 1e-21, "{:?}", total);
        assert!(!total.contains_key("q1"));
        assert_eq!(reduced.flat.terminal_counts()["in"], 6.0);
    }

    #[test]
    fn differing_tags_keep_copies_apart() {
        let netlist = Netlist::parse(PARALLEL, Units::Scaled).unwrap();
        let elaborated = netlist.elaborate("top").unwrap();
        let mut reduction = Reduction { ground: "gnd".into(), ..Default::default() };
        reduction.tags.insert("xb".into(), "one".into());
        let reduced = elaborated.reduce(&reduction);
        assert!(reduced.groups.is_empty());
        assert_eq!(elaborated.net_in("xd", "z").as_deref(), Some("mid"));
        assert_eq!(elaborated.net_in("", "out").as_deref(), Some("out"));
        assert_eq!(elaborated.net_in("", "nothing"), None);
    }

    #[test]
    fn spice_names_are_single_tokens() {
        assert_eq!(spice_name("xa/a_38_133#"), "xa.a_38_133h");
        assert_eq!(spice_name("dout0[3]"), "dout0_3_");
    }
}

