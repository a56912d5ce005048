use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::MACRO;
use crate::netlist::{Elaborated, FlatCapacitor, InstanceInfo};

// FLAT EXTRACTION

/// Magic's extraction of the whole macro's flattened layout: every node with all of its
/// labels, names in lower case with the hierarchy joined by `/`, capacitances in farads.
#[derive(Debug, Clone, Default)]
pub struct Whole {
    /// Node names and the labels that `equiv` records join to them.
    pub joins: Vec<(String, String)>,
    /// Capacitance of a node to the substrate.
    pub grounded: Vec<(String, f64)>,
    pub couplings: Vec<(String, String, f64)>,
    pub substrate: Option<String>,
    pub devices: usize,
}

/// A flattened layout names a label inside a cell `use.use.label`.
fn layout_name(word: &str) -> String {
    word.trim_matches('"').to_ascii_lowercase().replace('.', "/")
}

/// Reads the `.ext` text of the flattened macro. A record this reader does not know, or a
/// value that is not a number, is an error.
pub fn parse_whole(text: &str) -> Result<Whole> {
    let mut whole = Whole::default();
    let mut scale = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&head) = words.first() else { continue };
        let name = |at: usize| -> Result<String> {
            let word = words.get(at).ok_or_else(|| anyhow!("line {number}: {head} lacks a name: {line}"))?;
            Ok(layout_name(word))
        };
        let value = |at: usize| -> Result<f64> {
            let word = words.get(at).ok_or_else(|| anyhow!("line {number}: {head} lacks a value: {line}"))?;
            let value: f64 = word.parse().map_err(|_| anyhow!("line {number}: {word} is not a number: {line}"))?;
            Ok(value * scale.ok_or_else(|| anyhow!("line {number}: {head} before the scale line"))?)
        };
        match head {
            "tech" | "timestamp" | "version" | "style" | "resistclasses" | "port" | "parameters" | "attr" => {}
            "scale" => {
                let capacitance: f64 = words
                    .get(2)
                    .and_then(|word| word.parse().ok())
                    .ok_or_else(|| anyhow!("line {number}: a scale line without a capacitance scale: {line}"))?;
                scale = Some(capacitance * 1e-18);
            }
            "node" => whole.grounded.push((name(1)?, value(3)?)),
            "substrate" => whole.substrate = Some(name(1)?),
            "equiv" => whole.joins.push((name(1)?, name(2)?)),
            "cap" => whole.couplings.push((name(1)?, name(2)?, value(3)?)),
            "device" | "fet" => whole.devices += 1,
            "use" | "merge" => bail!("line {number}: the layout is not flat: {line}"),
            other => bail!("line {number}: unknown record {other}: {line}"),
        }
    }
    if scale.is_none() {
        bail!("no scale line");
    }
    if whole.grounded.is_empty() {
        bail!("no nodes");
    }
    Ok(whole)
}

pub fn read_whole(path: &Path) -> Result<Whole> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_whole(&text).with_context(|| format!("in {}", path.display()))
}

/// The cells the layout places, `layout/path cell` a line, as `extract` writes them.
pub fn parse_placements(text: &str, covered: &BTreeSet<String>) -> Result<Placements> {
    let mut placements = Placements::default();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [path, cell] = words[..] else { bail!("line {}: not a path and a cell: {line}", index + 1) };
        let (path, cell) = (path.to_ascii_lowercase(), cell.to_ascii_lowercase());
        if covered.contains(&cell) {
            placements.covered.insert(path.clone());
        }
        placements.placed.push((path, cell));
    }
    if placements.placed.is_empty() {
        bail!("no placed cells");
    }
    Ok(placements)
}

#[derive(Debug, Clone, Default)]
pub struct Placements {
    pub placed: Vec<(String, String)>,
    /// Layout paths of the cells whose devices and hierarchy another extraction holds.
    pub covered: HashSet<String>,
}

// NODES

struct Nodes {
    index: HashMap<String, usize>,
    parent: Vec<usize>,
    names: Vec<String>,
}

impl Nodes {
    fn new() -> Nodes {
        Nodes { index: HashMap::new(), parent: Vec::new(), names: Vec::new() }
    }

    fn id(&mut self, name: &str) -> usize {
        if let Some(&id) = self.index.get(name) {
            return id;
        }
        let id = self.parent.len();
        self.index.insert(name.to_string(), id);
        self.parent.push(id);
        self.names.push(name.to_string());
        id
    }

    fn root(&mut self, mut id: usize) -> usize {
        while self.parent[id] != id {
            self.parent[id] = self.parent[self.parent[id]];
            id = self.parent[id];
        }
        id
    }

    fn join(&mut self, a: &str, b: &str) {
        let (a, b) = (self.id(a), self.id(b));
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

// NAMES OF THE ASSEMBLY

/// The kit's subcircuit name of a layout cell, where the kit's SPICE has one.
fn kit_cell(layout_cell: &str) -> String {
    if layout_cell == MACRO {
        return MACRO.to_string();
    }
    let prefix = format!("{MACRO}_");
    layout_cell.strip_prefix(&prefix).unwrap_or(layout_cell).to_string()
}

fn parent_of(path: &str) -> &str {
    path.rsplit_once('/').map(|(parent, _)| parent).unwrap_or("")
}

/// How layout names land on the nets of an elaborated netlist.
struct Names<'a> {
    elaborated: &'a Elaborated,
    instances: HashMap<&'a str, &'a InstanceInfo>,
    known: HashSet<&'a str>,
    /// Layout instance path to elaborated instance path.
    assigned: HashMap<String, String>,
    covered: &'a HashSet<String>,
}

impl<'a> Names<'a> {
    /// The elaborated net of a layout name, when every instance on its way is assigned.
    fn net(&self, name: &str) -> Option<String> {
        let mut path = String::new();
        let mut rest = name;
        loop {
            let Some((head, tail)) = rest.split_once('/') else { break };
            let layout = if path.is_empty() { head.to_string() } else { format!("{path}/{head}") };
            let spice = self.assigned.get(&layout)?;
            if self.covered.contains(&layout) {
                let net = self.elaborated.resolve_magic(&self.instances, spice, tail);
                return self.known.contains(net.as_str()).then_some(net);
            }
            path = layout;
            rest = tail;
        }
        let spice = if path.is_empty() { "" } else { self.assigned.get(&path)?.as_str() };
        if let Some(instance) = self.instances.get(spice) {
            if let Some(index) = instance.ports.iter().position(|port| port == rest) {
                return Some(instance.nets[index].clone());
            }
        }
        let net = if spice.is_empty() { rest.to_string() } else { format!("{spice}/{rest}") };
        self.known.contains(net.as_str()).then_some(net)
    }
}

// ASSIGNMENT

/// The capacitors of the flat extraction on the nets of `elaborated`, and which nets they
/// cover.
#[derive(Debug, Clone)]
pub struct Routed {
    pub capacitors: Vec<FlatCapacitor>,
    /// Nets that a node of the flat extraction reaches: every capacitor between two of them,
    /// or from one of them to the substrate, comes from the flat extraction.
    pub labelled: HashSet<String>,
    /// Every reached net's total in the flat extraction: the name of its node there and the
    /// sum of every capacitor on that node.
    pub flat_totals: BTreeMap<String, (String, f64)>,
    pub report: RoutingReport,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct RoutingReport {
    pub nodes: usize,
    pub reached: usize,
    /// Nodes with labels none of which reaches a net of the assembly (metal of cells the
    /// assembly does not hold), and the capacitance of theirs that is tied to ground.
    pub floating: usize,
    pub floating_capacitance: f64,
    /// Capacitance between a reached node and a node with no label, which the assembly's own
    /// pieces give instead.
    pub unlabelled_capacitance: f64,
    /// Layout instances matched to the kit's instances by their connections.
    pub matched: Vec<(String, String)>,
}

/// Maps the flat extraction onto `elaborated`, whose top is the macro. Each layout instance
/// that the kit's SPICE has is matched to its elaborated instance by cell and, where a cell is
/// placed more than once under one parent, by the nets its ports reach, never by its name. A
/// node takes the net that its labels reach; a node whose labels reach two nets is an error.
pub fn assign(whole: &Whole, placements: &Placements, elaborated: &Elaborated, ground: &str) -> Result<Routed> {
    let mut nodes = Nodes::new();
    for (a, b) in &whole.joins {
        nodes.join(a, b);
    }
    for (name, _) in &whole.grounded {
        nodes.id(name);
    }
    for (a, b, _) in &whole.couplings {
        nodes.id(a);
        nodes.id(b);
    }
    let mut members: HashMap<usize, Vec<usize>> = HashMap::new();
    for id in 0..nodes.names.len() {
        let root = nodes.root(id);
        members.entry(root).or_default().push(id);
    }

    let mut known: HashSet<&str> = HashSet::new();
    for device in &elaborated.flat.devices {
        known.extend(device.device.nodes.iter().map(String::as_str));
    }
    for capacitor in &elaborated.flat.capacitors {
        known.insert(capacitor.a.as_str());
        known.insert(capacitor.b.as_str());
    }
    let mut names = Names {
        elaborated,
        instances: elaborated.instances.iter().map(|i| (i.path.as_str(), i)).collect(),
        known,
        assigned: HashMap::new(),
        covered: &placements.covered,
    };
    let mut report = RoutingReport::default();
    assign_instances(&placements.placed, &mut names, &nodes, &members, elaborated, &mut report)?;

    // NETS OF THE NODES
    let substrate = whole.substrate.as_ref().and_then(|name| nodes.index.get(name).copied()).map(|id| nodes.root(id));
    let mut net_of: HashMap<usize, String> = HashMap::new();
    let mut floating: HashSet<usize> = HashSet::new();
    let mut conflicts = Vec::new();
    let mut roots: Vec<usize> = members.keys().copied().collect();
    roots.sort_unstable();
    for root in &roots {
        if Some(*root) == substrate {
            net_of.insert(*root, ground.to_string());
            continue;
        }
        let mut found: BTreeMap<String, &str> = BTreeMap::new();
        let mut labels = 0;
        for &member in &members[root] {
            let name = &nodes.names[member];
            // A label inside a covered cell that reaches no net names a node of that cell's
            // own pieces (a stack node), whose capacitors the cell's extraction holds.
            if !name.ends_with('#') && !inside_covered(name, &placements.covered) {
                labels += 1;
            }
            if let Some(net) = names.net(name) {
                found.entry(net).or_insert(name);
            }
        }
        match found.len() {
            0 if labels > 0 => {
                floating.insert(*root);
            }
            0 => {}
            1 => {
                net_of.insert(*root, found.into_keys().next().unwrap_or_default());
            }
            _ => conflicts.push(found.iter().map(|(net, name)| format!("{name} reaches {net}")).collect::<Vec<_>>().join(", ")),
        }
    }
    if !conflicts.is_empty() {
        bail!("{} nodes of the flat extraction reach two nets of the assembly:\n{}", conflicts.len(), conflicts.join("\n"));
    }
    report.nodes = roots.len();
    report.reached = net_of.len();
    report.floating = floating.len();

    // CAPACITORS
    let mut capacitors = Vec::new();
    for (index, (name, value)) in whole.grounded.iter().enumerate() {
        let root = nodes.root(nodes.index[name]);
        if let Some(net) = net_of.get(&root) {
            if net != ground {
                capacitors.push(FlatCapacitor { path: format!("whole/g{index}"), a: net.clone(), b: ground.to_string(), value: *value });
            }
        }
    }
    for (index, (a, b, value)) in whole.couplings.iter().enumerate() {
        let (ra, rb) = (nodes.root(nodes.index[a]), nodes.root(nodes.index[b]));
        let (na, nb) = match (net_of.get(&ra), net_of.get(&rb)) {
            (Some(na), Some(nb)) => (na.clone(), nb.clone()),
            // Metal that the assembly does not hold couples to a reached net as to ground.
            (Some(net), None) if floating.contains(&rb) => {
                report.floating_capacitance += value;
                (net.clone(), ground.to_string())
            }
            (None, Some(net)) if floating.contains(&ra) => {
                report.floating_capacitance += value;
                (net.clone(), ground.to_string())
            }
            (Some(_), None) | (None, Some(_)) => {
                report.unlabelled_capacitance += value;
                continue;
            }
            (None, None) => continue,
        };
        if na != nb {
            capacitors.push(FlatCapacitor { path: format!("whole/c{index}"), a: na, b: nb, value: *value });
        }
    }
    // TOTALS OF THE FLAT EXTRACTION
    let mut sums: HashMap<usize, Vec<f64>> = HashMap::new();
    for (name, value) in &whole.grounded {
        sums.entry(nodes.root(nodes.index[name])).or_default().push(*value);
    }
    for (a, b, value) in &whole.couplings {
        let (ra, rb) = (nodes.root(nodes.index[a]), nodes.root(nodes.index[b]));
        if ra != rb {
            sums.entry(ra).or_default().push(*value);
            sums.entry(rb).or_default().push(*value);
        }
    }
    let node_names: HashSet<&str> = whole.grounded.iter().map(|(name, _)| name.as_str()).collect();
    let mut flat_totals = BTreeMap::new();
    for (root, net) in &net_of {
        let name = members[root].iter().map(|&member| nodes.names[member].as_str()).find(|name| node_names.contains(name)).unwrap_or(&nodes.names[*root]);
        let mut values = sums.remove(root).unwrap_or_default();
        values.sort_by(f64::total_cmp);
        flat_totals.insert(net.clone(), (name.to_string(), values.iter().sum()));
    }
    let labelled: HashSet<String> = net_of.into_values().collect();
    Ok(Routed { capacitors, labelled, flat_totals, report })
}

/// Whether a layout name lies inside a covered cell.
fn inside_covered(name: &str, covered: &HashSet<String>) -> bool {
    name.match_indices('/').any(|(at, _)| covered.contains(&name[..at]))
}

/// Puts the flat extraction's capacitors into `capacitors` (the assembly's own, from the
/// blocks and the tiles): each capacitor between two labelled nets, or from one of them to the
/// substrate, is the flat extraction's, and the assembly keeps every other.
pub fn take_flat(capacitors: &mut Vec<FlatCapacitor>, routed: &mut Routed) {
    let labelled = &routed.labelled;
    capacitors.retain(|c| !(labelled.contains(&c.a) && labelled.contains(&c.b)));
    capacitors.append(&mut routed.capacitors);
}

/// Matches every placed layout instance that the kit's SPICE holds to its elaborated
/// instance, level by level from the top.
fn assign_instances(
    placed: &[(String, String)],
    names: &mut Names,
    nodes: &Nodes,
    members: &HashMap<usize, Vec<usize>>,
    elaborated: &Elaborated,
    report: &mut RoutingReport,
) -> Result<()> {
    let depth_of = |path: &str| path.matches('/').count();
    let deepest = placed.iter().map(|(path, _)| depth_of(path)).max().unwrap_or(0);
    for depth in 0..=deepest {
        let mut groups: BTreeMap<(String, String), Vec<String>> = BTreeMap::new();
        for (path, cell) in placed.iter().filter(|(path, _)| depth_of(path) == depth) {
            let parent = parent_of(path);
            let spice_parent = if parent.is_empty() { String::new() } else {
                match names.assigned.get(parent) {
                    Some(spice) => spice.clone(),
                    None => continue,
                }
            };
            groups.entry((spice_parent, kit_cell(cell))).or_default().push(path.clone());
        }
        let mut pending = Vec::new();
        for ((spice_parent, cell), layout) in &groups {
            let candidates: Vec<&InstanceInfo> =
                elaborated.instances.iter().filter(|i| i.parent == *spice_parent && i.cell == *cell).collect();
            if candidates.is_empty() {
                continue;
            }
            if candidates.len() != layout.len() {
                bail!(
                    "the layout places {} of {cell} under {} where the kit's netlist has {}",
                    layout.len(),
                    if spice_parent.is_empty() { MACRO } else { spice_parent },
                    candidates.len()
                );
            }
            if candidates.len() == 1 {
                names.assigned.insert(layout[0].clone(), candidates[0].path.clone());
            } else {
                pending.push((layout.clone(), candidates.iter().map(|i| i.path.clone()).collect::<Vec<_>>()));
            }
        }
        // A cell placed more than once is matched before its children are seen.
        while !pending.is_empty() {
            let before = pending.len();
            let mut left = Vec::new();
            for (layout, candidates) in pending.drain(..) {
                match match_by_connection(&layout, &candidates, names, nodes, members)? {
                    Some(pairs) => {
                        for (from, to) in pairs {
                            report.matched.push((from.clone(), to.clone()));
                            names.assigned.insert(from, to);
                        }
                    }
                    None => left.push((layout, candidates)),
                }
            }
            if left.len() == before {
                let listed: Vec<String> = left.iter().map(|(layout, _)| layout.join(", ")).collect();
                bail!("no connection tells these layout instances apart: {}", listed.join("; "));
            }
            pending = left;
        }
    }
    Ok(())
}

/// Matches the layout instances of one cell under one parent to their elaborated instances by
/// the nets their ports reach through nodes whose net is known without them. None while no
/// such node tells them apart.
fn match_by_connection(
    layout: &[String],
    candidates: &[String],
    names: &Names,
    nodes: &Nodes,
    members: &HashMap<usize, Vec<usize>>,
) -> Result<Option<Vec<(String, String)>>> {
    let mut root_of: HashMap<&str, usize> = HashMap::new();
    for (root, list) in members {
        for &member in list {
            root_of.insert(nodes.names[member].as_str(), *root);
        }
    }
    let mut choice = Vec::new();
    for instance in layout {
        let prefix = format!("{instance}/");
        let mut fitting = Vec::new();
        for candidate in candidates {
            let info = names.instances[candidate.as_str()];
            let (mut agree, mut disagree) = (0, 0);
            for (port, net) in info.ports.iter().zip(&info.nets) {
                if crate::netlist::is_global(net) {
                    continue;
                }
                let Some(&root) = root_of.get(format!("{prefix}{port}").as_str()) else { continue };
                let seen: BTreeSet<String> = members[&root]
                    .iter()
                    .map(|&member| nodes.names[member].as_str())
                    .filter(|name| !name.starts_with(&prefix))
                    .filter_map(|name| names.net(name))
                    .collect();
                match seen.len() {
                    0 => {}
                    1 if seen.contains(net) => agree += 1,
                    _ => disagree += 1,
                }
            }
            if agree > 0 && disagree == 0 {
                fitting.push(candidate.clone());
            }
        }
        match fitting.len() {
            0 => return Ok(None),
            1 => choice.push((instance.clone(), fitting.remove(0))),
            _ => return Ok(None),
        }
    }
    let distinct: BTreeSet<&String> = choice.iter().map(|(_, to)| to).collect();
    if distinct.len() != choice.len() {
        bail!("two layout instances of {} fit one instance of the kit's netlist", layout.join(", "));
    }
    Ok(Some(choice))
}

// TOTALS

/// The total capacitance on each of `nets` in farads: every capacitor with one end on the net
/// and the other elsewhere.
pub fn totals(capacitors: &[FlatCapacitor], nets: &[&str]) -> BTreeMap<String, f64> {
    let wanted: HashSet<&str> = nets.iter().copied().collect();
    let mut sums: BTreeMap<String, Vec<f64>> = nets.iter().map(|net| (net.to_string(), Vec::new())).collect();
    for capacitor in capacitors {
        if capacitor.a == capacitor.b {
            continue;
        }
        for end in [&capacitor.a, &capacitor.b] {
            if wanted.contains(end.as_str()) {
                sums.get_mut(end.as_str()).map(|list| list.push(capacitor.value));
            }
        }
    }
    sums.into_iter()
        .map(|(net, mut values)| {
            values.sort_by(f64::total_cmp);
            (net, values.iter().sum())
        })
        .collect()
}

impl RoutingReport {
    pub fn describe(&self) -> String {
        let mut text = format!(
            "{} nodes in the flat extraction, {} of them on nets of the assembly; {} carry labels of cells the assembly does not hold ({:.2} fF of coupling tied to ground); {:.2} fF between reached nodes and nodes with no label come from the assembly's own pieces",
            self.nodes,
            self.reached,
            self.floating,
            self.floating_capacitance * 1e15,
            self.unlabelled_capacitance * 1e15
        );
        for (from, to) in &self.matched {
            text.push_str(&format!("; {from} is {to} by its connections"));
        }
        text
    }
}

// STATIC CHECK

/// Share of the flat extraction's total within which an assembled net must lie, or `FLOOR`.
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 1e-15;

/// One net's total in the flat extraction of the whole macro, under the assembly's name.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatTotal {
    pub net: String,
    pub flat_name: String,
    pub farads: f64,
}

/// Reads the committed per-net totals: `net flat_name total_fF` a line, `#` for comments.
pub fn parse_totals(text: &str) -> Result<Vec<FlatTotal>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [net, flat_name, total] = words[..] else { bail!("line {}: not three fields: {line}", index + 1) };
        let femtofarads: f64 = total.parse().map_err(|_| anyhow!("line {}: {total} is not a number of fF", index + 1))?;
        if !femtofarads.is_finite() || femtofarads <= 0.0 {
            bail!("line {}: a total of {total} fF", index + 1);
        }
        rows.push(FlatTotal { net: net.to_string(), flat_name: flat_name.to_string(), farads: femtofarads * 1e-15 });
    }
    if rows.is_empty() {
        bail!("no totals");
    }
    Ok(rows)
}

/// The totals file must hold exactly the nets of `wanted`, each once, under the name of the
/// flat node that the assembly's net reaches.
pub fn same_rows(flat: &[FlatTotal], wanted: &[String], reached: &BTreeMap<String, (String, f64)>) -> Result<()> {
    let mut problems = Vec::new();
    let rows: BTreeMap<&str, &FlatTotal> = flat.iter().map(|row| (row.net.as_str(), row)).collect();
    if rows.len() != flat.len() {
        problems.push("a net stands in it twice".to_string());
    }
    for net in wanted {
        if !rows.contains_key(net.as_str()) {
            problems.push(format!("no row for {net}"));
        }
    }
    for row in flat {
        if !wanted.contains(&row.net) {
            problems.push(format!("{} is not a checked net", row.net));
        }
        match reached.get(&row.net) {
            Some((name, _)) if *name == row.flat_name => {}
            Some((name, _)) => problems.push(format!("{} reaches the flat node {name}, not {}", row.net, row.flat_name)),
            None => problems.push(format!("no flat node reaches {}", row.net)),
        }
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub net: String,
    pub flat: f64,
    pub assembled: f64,
}

impl Compared {
    pub fn limit(&self) -> f64 {
        (SHARE * self.flat).max(FLOOR)
    }

    pub fn ratio(&self) -> f64 {
        (self.assembled - self.flat).abs() / self.limit()
    }
}

/// Each net's assembled total against the flat extraction's. A net the assembly does not have
/// is an error; a net past its limit is returned with the rest and judged by the caller.
pub fn compare_totals(capacitors: &[FlatCapacitor], flat: &[FlatTotal]) -> Result<Vec<Compared>> {
    let nets: Vec<&str> = flat.iter().map(|row| row.net.as_str()).collect();
    let assembled = totals(capacitors, &nets);
    flat.iter()
        .map(|row| {
            let value = assembled[&row.net];
            if value == 0.0 {
                bail!("the assembly has no capacitor on {}", row.net);
            }
            Ok(Compared { net: row.net.clone(), flat: row.farads, assembled: value })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Netlist, Units};

    const HEAD: &str = "tech sky130A\nversion 8.3\nscale 1000 1 0.5\n";

    fn femto(farads: f64) -> f64 {
        (farads * 1e18).round() / 1000.0
    }

    // The macro places two flops of one cell and a block; the flops' outputs reach the block.
    fn macro_netlist() -> Elaborated {
        let text = format!(
            ".subckt flop d q vdd gnd\nXm1 q d gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n\
             .subckt blk a b y vdd gnd\nXm1 y a inner gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
             Xm2 inner b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCx a inner 0.7f\nCy a b 5f\n.ends\n\
             .subckt {MACRO} pin0 pin1 out vccd1 vssd1\n\
             Xf0 pin0 q0 vccd1 vssd1 flop\nXf1 pin1 q1 vccd1 vssd1 flop\n\
             Xb q0 q1 out vccd1 vssd1 blk\n.ends\n"
        );
        Netlist::parse(&text, Units::Scaled).unwrap().elaborate(MACRO).unwrap()
    }

    // Layout instance `first` is the second flop (pin1) and `second` the first, whatever their
    // names: names never decide.
    fn whole_text(first: &str, second: &str) -> String {
        format!(
            "{HEAD}node \"pin1\" 0 1000 0 0 m1\nnode \"pin0\" 0 2000 0 0 m1\nnode \"a_5_5#\" 0 3000 0 0 m1\n\
             node \"a_9_9#\" 0 4000 0 0 m2\nnode \"a_7_7#\" 0 500 0 0 li\nnode \"r_0.w\" 0 600 0 0 m2\n\
             equiv \"pin1\" \"{first}.d\"\nequiv \"pin0\" \"{second}.d\"\n\
             equiv \"a_5_5#\" \"{first}.q\"\nequiv \"a_5_5#\" \"b_0.b\"\n\
             equiv \"a_9_9#\" \"{second}.q\"\nequiv \"a_9_9#\" \"b_0.a\"\n\
             cap \"a_5_5#\" \"a_9_9#\" 250\ncap \"a_9_9#\" \"a_7_7#\" 700\ncap \"pin0\" \"r_0.w\" 60\n\
             cap \"pin1\" \"VSUBS\" 80\nsubstrate \"VSUBS\" 0 0 0 0 space\n\
             device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 w=200 \"vssd1\" \"pin0\" 60 0\n"
        )
    }

    fn placements(first: &str, second: &str) -> Placements {
        let text = format!("{first} flop\n{second} flop\nb_0 blk\nr_0 route\n");
        parse_placements(&text, &BTreeSet::from(["flop".to_string(), "blk".to_string()])).unwrap()
    }

    fn routed(first: &str, second: &str) -> Routed {
        let whole = parse_whole(&whole_text(first, second)).unwrap();
        assign(&whole, &placements(first, second), &macro_netlist(), "vssd1").unwrap()
    }

    #[test]
    fn the_flat_capacitors_land_on_the_assembly_nets() {
        let routed = routed("f_a", "f_b");
        let sums = totals(&routed.capacitors, &["pin0", "pin1", "q0", "q1"]);
        // q1 (f_a's output, the block's b): its wire and its coupling to q0.
        assert_eq!(femto(sums["q1"]), 3.25);
        // q0: its wire and the coupling to q1; the coupling to a node with no label is left to
        // the assembly's own pieces.
        assert_eq!(femto(sums["q0"]), 4.25);
        assert_eq!(femto(routed.report.unlabelled_capacitance), 0.7);
        // pin1: its wire and its coupling to the substrate, which is ground.
        assert_eq!(femto(sums["pin1"]), 1.08);
        // pin0: the coupling to metal of a cell the assembly does not hold goes to ground.
        assert_eq!(femto(sums["pin0"]), 2.06);
        assert_eq!(routed.report.floating, 1);
        assert!(routed.labelled.contains("q0") && routed.labelled.contains("vssd1") && !routed.labelled.contains("xb/inner"));
    }

    #[test]
    fn the_assembly_takes_labelled_pairs_from_the_flat_extraction_and_keeps_the_rest() {
        let mut elaborated = macro_netlist();
        let whole = parse_whole(&whole_text("f_a", "f_b")).unwrap();
        let mut routed = assign(&whole, &placements("f_a", "f_b"), &elaborated, "vssd1").unwrap();
        take_flat(&mut elaborated.flat.capacitors, &mut routed);
        // The block's 5 fF between its two inputs is replaced by the flat 0.25 fF; its 0.7 fF
        // to the inner node stays, where the flat extraction's coupling to a node with no
        // label (0.7 fF) is not taken.
        let reference: Vec<FlatTotal> = routed
            .flat_totals
            .iter()
            .filter(|(net, _)| net.starts_with('q') || net.starts_with("pin"))
            .map(|(net, (name, farads))| FlatTotal { net: net.clone(), flat_name: name.clone(), farads: *farads })
            .collect();
        assert_eq!(reference.len(), 4);
        for row in compare_totals(&elaborated.flat.capacitors, &reference).unwrap() {
            assert!(row.ratio() < 1e-6, "{row:?}");
        }
        assert_eq!(femto(totals(&elaborated.flat.capacitors, &["q0"])["q0"]), 4.95);
    }

    #[test]
    fn a_label_inside_a_covered_cell_that_reaches_no_net_is_left_to_the_cell() {
        let mut elaborated = macro_netlist();
        let text = whole_text("f_a", "f_b") + "equiv \"a_7_7#\" \"b_0.m1.d\"\n";
        let whole = parse_whole(&text).unwrap();
        let mut routed = assign(&whole, &placements("f_a", "f_b"), &elaborated, "vssd1").unwrap();
        assert_eq!(routed.report.floating, 1);
        take_flat(&mut elaborated.flat.capacitors, &mut routed);
        assert_eq!(femto(totals(&elaborated.flat.capacitors, &["q0"])["q0"]), 4.95);
    }

    #[test]
    fn the_totals_file_must_hold_exactly_the_checked_nets_under_their_flat_names() {
        let reached = BTreeMap::from([("a".to_string(), ("flat_a".to_string(), 1e-15)), ("b".to_string(), ("flat_b".to_string(), 2e-15))]);
        let wanted = vec!["a".to_string(), "b".to_string()];
        let good = parse_totals("a flat_a 1\nb flat_b 2\n").unwrap();
        same_rows(&good, &wanted, &reached).unwrap();
        for (text, expected) in [
            ("a flat_a 1\n", "no row for b"),
            ("a flat_a 1\nb flat_b 2\nc flat_c 3\n", "c is not a checked net"),
            ("a flat_a 1\nb no_such_node 2\n", "reaches the flat node flat_b"),
            ("a flat_a 1\nb flat_b 2\nb flat_b 2\n", "twice"),
        ] {
            let rows = parse_totals(text).unwrap();
            let error = format!("{:#}", same_rows(&rows, &wanted, &reached).unwrap_err());
            assert!(error.contains(expected), "{text}: {error}");
        }
    }

    #[test]
    fn instances_of_one_cell_are_matched_by_connection_in_either_order() {
        for (first, second) in [("f_a", "f_b"), ("f_b", "f_a")] {
            let routed = routed(first, second);
            let matched: BTreeMap<&str, &str> = routed.report.matched.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
            assert_eq!(matched[first], "xf1");
            assert_eq!(matched[second], "xf0");
            assert_eq!(femto(totals(&routed.capacitors, &["q1"])["q1"]), 3.25);
        }
    }

    #[test]
    fn a_node_whose_labels_reach_two_nets_fails() {
        let text = whole_text("f_a", "f_b") + "equiv \"b_0.y\" \"b_0.inner\"\n";
        let whole = parse_whole(&text).unwrap();
        let error = format!("{:#}", assign(&whole, &placements("f_a", "f_b"), &macro_netlist(), "vssd1").unwrap_err());
        assert!(error.contains("reach two nets"), "{error}");
        // Two instances that no connection tells apart.
        let text = whole_text("f_a", "f_b") + "equiv \"pin0\" \"pin1\"\n";
        let whole = parse_whole(&text).unwrap();
        let error = format!("{:#}", assign(&whole, &placements("f_a", "f_b"), &macro_netlist(), "vssd1").unwrap_err());
        assert!(error.contains("no connection tells"), "{error}");
    }

    #[test]
    fn flat_records_are_read_and_garbled_ones_fail() {
        let whole = parse_whole(&whole_text("f_a", "f_b")).unwrap();
        assert_eq!(whole.grounded[0].0, "pin1");
        assert!((whole.grounded[0].1 - 1e-15).abs() < 1e-27);
        assert_eq!(whole.joins[0], ("pin1".to_string(), "f_a/d".to_string()));
        assert_eq!(whole.devices, 1);
        for (body, expected) in [
            ("node \"a\" 12 x 0 0 m1\n", "not a number"),
            ("merge \"x/a\" \"a\" -3\n", "not flat"),
            ("use cell a 1 0 0 0 1 0\n", "not flat"),
            ("frob 1\n", "unknown record"),
            ("node \"a\" 0 10 0 0 m1\ncap \"a\"\n", "lacks"),
            ("", "no nodes"),
        ] {
            let error = format!("{:#}", parse_whole(&format!("{HEAD}{body}")).unwrap_err());
            assert!(error.contains(expected), "{body}: {error}");
        }
        let error = format!("{:#}", parse_whole("node \"a\" 0 10 0 0 m1\n").unwrap_err());
        assert!(error.contains("before the scale line"), "{error}");
        assert!(parse_placements("a\n", &BTreeSet::new()).is_err());
        assert!(parse_placements("", &BTreeSet::new()).is_err());
    }

    #[test]
    fn totals_are_judged_just_inside_and_just_past_each_limit() {
        let flat = parse_totals("# made by a test\nbig big_flat 100\nsmall small_flat 10\n").unwrap();
        let on = |net: &str, femtofarads: f64| FlatCapacitor { path: "c".into(), a: net.into(), b: "vssd1".into(), value: femtofarads * 1e-15 };
        // 5 % of 100 fF, and the 1 fF floor of a 10 fF net, from above and from below.
        for (big, small, passes) in [(104.9, 10.9, true), (105.1, 10.9, false), (95.1, 9.1, true), (94.9, 9.1, false), (104.9, 11.1, false), (95.1, 8.9, false)] {
            let compared = compare_totals(&[on("big", big), on("small", small)], &flat).unwrap();
            let worst = compared.iter().map(Compared::ratio).fold(0.0, f64::max);
            assert_eq!(worst <= 1.0, passes, "{big} {small}: {compared:?}");
        }
        let error = format!("{:#}", compare_totals(&[on("big", 100.0)], &flat).unwrap_err());
        assert!(error.contains("no capacitor on small"), "{error}");
        for text in ["big big_flat\n", "big big_flat many\n", "big big_flat -1\n", "# nothing\n"] {
            assert!(parse_totals(text).is_err(), "{text}");
        }
    }
}
