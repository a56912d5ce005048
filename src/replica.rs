use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::MACRO;
pub use crate::worst::Scenario;
use crate::netlist::{Elaborated, Flat, InstanceInfo, Netlist, Reduced, Reduction, Subckt, Units};

pub const VDD: &str = "vccd1";
pub const GND: &str = "vssd1";

/// Where the victim sits. Both ports read column `column`: port 0 reads `rows[0]` and port 1
/// reads `rows[1]` (equal rows in scenario A), each after a read of a '0' in `previous`.
#[derive(Debug, Clone)]
pub struct Placement {
    pub column: usize,
    pub rows: [usize; 2],
    pub previous: [usize; 2],
}

impl Placement {
    pub fn for_scenario(scenario: Scenario) -> Placement {
        match scenario {
            Scenario::A => Placement { column: 30, rows: [64, 64], previous: [62, 62] },
            Scenario::B => Placement { column: 30, rows: [64, 66], previous: [62, 60] },
        }
    }
}

/// A stored state: a storage node and the level it is held at through the operating point.
#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub net: String,
    pub high: bool,
}

/// The nets a deck drives, loads and probes, by port.
#[derive(Debug, Clone, Default)]
pub struct PortNets {
    pub clk: String,
    pub dout: String,
    pub clk_buf: String,
    pub wl_en: String,
    pub s_en: String,
    pub p_en_bar: String,
    pub rbl_bl: String,
    pub rbl_wl: String,
    pub wordline: String,
    /// Decoder outputs of the measured row and of the row read before it, driven by the deck.
    pub select: String,
    pub select_previous: String,
    pub bl: String,
    pub br: String,
    /// Sense amplifier inputs of the victim's bit.
    pub sense_bl: String,
    pub sense_br: String,
    /// The sense amplifier's latch nodes: the one on the BL side and the one that drives
    /// the output inverter (the BR side).
    pub latch: String,
    pub latch_bar: String,
    pub bit: usize,
}

/// One replica netlist, flat, with the facts a deck needs.
#[derive(Debug, Clone)]
pub struct Replica {
    pub scenario: Scenario,
    pub placement: Placement,
    pub reduced: Reduced,
    pub ports: [PortNets; 2],
    pub states: Vec<State>,
    /// Storage nodes (q, qb) of the victim column's cells in the rows that are read, by row.
    pub read_cells: BTreeMap<usize, (String, String)>,
    /// Coupling of each neighbouring line to the victim's lines, in farads, strongest first.
    pub neighbours: Vec<(String, f64)>,
    /// Stored value of every cell in the selected rows that is not the victim, by column.
    pub neighbour_states: BTreeMap<usize, bool>,
}

fn cell(name: &str) -> String {
    format!("{MACRO}_{name}")
}

/// Instances of a kit subcircuit (a block or a level above the blocks).
fn find<'a>(elaborated: &'a Elaborated, cell_name: &str) -> Result<Vec<&'a InstanceInfo>> {
    let wanted = cell_name.to_string();
    let found: Vec<&InstanceInfo> = elaborated.instances.iter().filter(|i| i.cell == wanted).collect();
    if found.is_empty() {
        bail!("the extracted macro has no instance of {wanted}");
    }
    Ok(found)
}

fn one<'a>(elaborated: &'a Elaborated, cell_name: &str) -> Result<&'a InstanceInfo> {
    let found = find(elaborated, cell_name)?;
    if found.len() != 1 {
        bail!("the extracted macro has {} instances of {}, expected one", found.len(), cell(cell_name));
    }
    Ok(found[0])
}

/// The Magic cell of an instance inside a block, without the block's prefix.
fn magic_cell(cell_name: &str) -> &str {
    cell_name.rsplit_once("::").map(|(_, name)| name).unwrap_or(cell_name)
}

fn child<'a>(elaborated: &'a Elaborated, parent: &InstanceInfo, cell_name: &str) -> Result<&'a InstanceInfo> {
    let wanted = cell(cell_name);
    elaborated
        .instances
        .iter()
        .find(|i| i.parent == parent.path && magic_cell(&i.cell) == wanted)
        .ok_or_else(|| anyhow!("{} has no child of {wanted}", parent.path))
}

/// The net on a port of an instance.
pub(crate) fn port(instance: &InstanceInfo, name: &str) -> Result<String> {
    instance
        .ports
        .iter()
        .position(|p| p == name)
        .map(|index| instance.nets[index].clone())
        .ok_or_else(|| anyhow!("instance {} ({}) has no port {name}", instance.path, instance.cell))
}

fn is_bitcell(cell_name: &str) -> bool {
    cell_name.starts_with("axle_dp_cell")
}

/// Port-0 and port-1 line of a column, by polarity.
#[derive(Debug, Clone, Default)]
struct Column {
    lines: [[String; 2]; 2], // [port][0 = bl, 1 = br]
}

/// Inner storage nodes (Q reached from BL0, QB from BR0) of a bit cell subcircuit.
fn storage_nodes(netlist: &Netlist, cell_name: &str) -> Result<(String, String)> {
    let subckt = netlist.get(cell_name)?;
    let flat = netlist.flatten(cell_name, &mut |_, _| crate::netlist::Keep::All)?;
    let through = |line: &str| -> Result<String> {
        flat.devices
            .iter()
            .find_map(|d| {
                let [drain, gate, source, _] = &d.device.nodes;
                if gate != "wl0" {
                    return None;
                }
                if drain == line {
                    Some(source.clone())
                } else if source == line {
                    Some(drain.clone())
                } else {
                    None
                }
            })
            .ok_or_else(|| anyhow!("cell {} has no access device from {line} gated by wl0", subckt.name))
    };
    Ok((through("bl0")?, through("br0")?))
}

// SOURCE

/// Blocks whose cells each carry the whole of a bitline tap that the layout shares with the
/// abutting cell: extracted cell by cell, a replica column puts 260 taps on its port-1
/// bitline where the flattened layout has 130, which delayed port 1's `s_en` by 62 ps at
/// ff_n40C_1v95. The tiles give the array's cells their share already, and a dummy row's cell
/// carries one tap on each port-1 bitline, as in the layout, and one on a node of its own.
pub(crate) const SHARED_TAPS: [&str; 2] = ["replica_column", "replica_column_0"];

/// A bitline tap of a bit cell: the latch nfet of L = 0.08 um.
pub(crate) fn is_tap(device: &crate::netlist::Device) -> bool {
    device.model == "sky130_fd_pr__special_nfet_latch" && crate::extract::is_short(device.l)
}

/// Gives each tap device of a cell half its multiplier, its share of the device it forms with
/// the abutting cell's tap.
pub(crate) fn halve_shared_taps(subckt: &mut Subckt) {
    for element in subckt.elements.iter_mut() {
        if let crate::netlist::Element::Device(device) = element {
            if is_tap(device) {
                device.m *= 0.5;
            }
        }
    }
}

/// The macro as the replica sees it: the kit's hierarchy above the blocks, each block as Magic
/// extracted it, and the array built from the tiles. It is not changed after `load`, because
/// the first elaboration is kept.
pub struct Source {
    pub netlist: Netlist,
    /// Magic's flat netlist of each block, for its capacitors.
    pub capacitors: BTreeMap<String, Flat>,
    /// The flattened extraction of the whole macro, for the capacitors of every net it labels.
    pub whole: crate::routing::Whole,
    pub placements: crate::routing::Placements,
    /// The elaborated macro, made at the first call that asks for it: each scenario, level and
    /// check starts from it, and making it takes about eight times as long as a copy.
    elaborated: std::sync::OnceLock<(Elaborated, crate::routing::Routed)>,
}

impl Source {
    pub fn load(kit_spice: &Path, folder: &Path) -> Result<Source> {
        let mut netlist = Netlist::read(kit_spice, Units::Scaled)?;
        let mut capacitors = BTreeMap::new();
        for block in crate::extract::BLOCKS {
            let hierarchical = folder.join(format!("{block}.hier.spice"));
            let flat_file = folder.join(format!("{block}.flat.spice"));
            let mut extracted = Netlist::read(&hierarchical, Units::Si)?;
            // One Magic cell can come out with other ports in another block, so every inner
            // subcircuit is named after its block.
            let inner: HashSet<String> = extracted.subckts.keys().filter(|name| **name != cell(block)).cloned().collect();
            for subckt in extracted.subckts.values_mut() {
                for element in subckt.elements.iter_mut() {
                    if let crate::netlist::Element::Instance(instance) = element {
                        if inner.contains(&instance.cell) {
                            instance.cell = format!("{block}::{}", instance.cell);
                        }
                    }
                }
            }
            let kit_ports = netlist.get(block).with_context(|| format!("in {}", kit_spice.display()))?.ports.clone();
            for (name, mut subckt) in extracted.subckts {
                // Capacitors come from the flat netlist only.
                subckt.elements.retain(|element| !matches!(element, crate::netlist::Element::Capacitor(_)));
                if SHARED_TAPS.contains(&block) {
                    halve_shared_taps(&mut subckt);
                }
                if name == cell(block) {
                    // Magic lists only port labels on the top cell; other labelled nets of the
                    // kit's port list are in its body under their own names.
                    let used: HashSet<&str> = subckt
                        .elements
                        .iter()
                        .flat_map(|element| match element {
                            crate::netlist::Element::Device(device) => device.nodes.iter().map(String::as_str).collect::<Vec<_>>(),
                            crate::netlist::Element::Instance(instance) => instance.nodes.iter().map(String::as_str).collect(),
                            crate::netlist::Element::Capacitor(_) => Vec::new(),
                        })
                        .collect();
                    for port in &kit_ports {
                        if !subckt.ports.contains(port) && !used.contains(port.as_str()) {
                            bail!("{}: block {block} has no net {port} of the kit's port list", hierarchical.display());
                        }
                    }
                    // Nets Magic exported that the kit keeps inside the block stay inside.
                    subckt.name = block.to_string();
                    subckt.ports = kit_ports.clone();
                    netlist.subckts.insert(block.to_string(), subckt);
                } else {
                    subckt.name = format!("{block}::{name}");
                    netlist.subckts.insert(subckt.name.clone(), subckt);
                }
            }
            let text = std::fs::read_to_string(&flat_file).with_context(|| format!("cannot read {}", flat_file.display()))?;
            let flat = crate::extract::parse_flat_output(&text).with_context(|| format!("in {}", flat_file.display()))?;
            capacitors.insert(block.to_string(), flat);
        }

        // Array from the tiles
        let array_ports = netlist.get("bitcell_array")?.ports.clone();
        for (name, first) in crate::extract::TILES {
            let path = folder.join(format!("{name}.spice"));
            let tile = crate::extract::read_flat(&path, crate::extract::TILE_SUBCKT, Units::Scaled)?;
            let column_parity = (first + 1) % 2;
            for row in [1, 2] {
                let unit = unit_name(column_parity, row % 2);
                let subckt = unit_cell(&tile, row, crate::extract::TILE_ROWS, crate::extract::TILE_COLUMNS, &unit)
                    .with_context(|| format!("unit cell from {}", path.display()))?;
                netlist.subckts.insert(unit, subckt);
            }
        }
        netlist.subckts.insert("bitcell_array".into(), tiled_array(&array_ports, 64, 128)?);

        let whole = crate::routing::read_whole(&folder.join(crate::extract::WHOLE))?;
        let placed = folder.join(crate::extract::PLACED);
        let text = std::fs::read_to_string(&placed).with_context(|| format!("cannot read {}", placed.display()))?;
        let placements = crate::routing::parse_placements(&text, &crate::extract::covered_cells()).with_context(|| format!("in {}", placed.display()))?;
        Ok(Source { netlist, capacitors, whole, placements, elaborated: std::sync::OnceLock::new() })
    }

    pub fn elaborate(&self) -> Result<Elaborated> {
        Ok(self.elaborate_with_flat_totals()?.0)
    }

    /// The elaborated macro with its capacitors, and every net's total in the flat extraction.
    pub fn elaborate_with_flat_totals(&self) -> Result<(Elaborated, crate::routing::Routed)> {
        if let Some(made) = self.elaborated.get() {
            return Ok(made.clone());
        }
        let made = self.elaborate_afresh()?;
        Ok(self.elaborated.get_or_init(|| made).clone())
    }

    fn elaborate_afresh(&self) -> Result<(Elaborated, crate::routing::Routed)> {
        let mut elaborated = self.netlist.elaborate(MACRO).context("elaborating the macro")?;
        let placed: Vec<(String, String)> = elaborated
            .instances
            .iter()
            .filter(|instance| self.capacitors.contains_key(&instance.cell))
            .map(|instance| (instance.path.clone(), instance.cell.clone()))
            .collect();
        for (path, block) in placed {
            elaborated.add_capacitors(&path, &self.capacitors[&block]);
        }
        let mut routed = crate::routing::assign(&self.whole, &self.placements, &elaborated, GND).context("the flat extraction of the macro")?;
        crate::routing::take_flat(&mut elaborated.flat.capacitors, &mut routed);
        Ok((elaborated, routed))
    }
}

/// The operating conditions of one scenario on the elaborated macro, shared by every netlist
/// level: static pins and flop outputs tied, the decoder left to the deck's sources, the
/// stored data, the held states and the nets a deck drives and probes.
pub struct Setting {
    pub scenario: Scenario,
    pub placement: Placement,
    pub elaborated: Elaborated,
    pub reduction: Reduction,
    pub ports: [PortNets; 2],
    pub states: Vec<State>,
    pub read_cells: BTreeMap<usize, (String, String)>,
    pub neighbours: Vec<(String, f64)>,
    pub neighbour_states: BTreeMap<usize, bool>,
    /// Wordlines of the rows that are not read, by port.
    pub off_wordlines: [Vec<String>; 2],
    columns: Vec<Column>,
    kept_columns: HashSet<usize>,
    kept_bits: [HashSet<usize>; 2],
    sense_of: [HashMap<usize, (String, String, String)>; 2],
}

/// Builds the replica of one scenario.
pub fn build(source: &Source, scenario: Scenario) -> Result<Replica> {
    let setting = setting(source, scenario)?;
    let mut reduction = setting.reduction.clone();

    // OFF WORDLINES
    for p in 0..2 {
        for net in &setting.off_wordlines[p] {
            reduction.rename.insert(net.clone(), format!("wl{p}_off"));
        }
    }

    // CUT COLUMNS AND BITS
    for (index, column) in setting.columns.iter().enumerate() {
        if setting.kept_columns.contains(&index) {
            continue;
        }
        let parity = if index % 2 == 0 { "even" } else { "odd" };
        for p in 0..2 {
            for (side, net) in ["bl", "br"].iter().zip(&column.lines[p]) {
                reduction.rename.insert(net.clone(), format!("{side}{p}_cut_{parity}"));
            }
        }
    }
    for p in 0..2 {
        for bit in 0..32 {
            if setting.kept_bits[p].contains(&bit) {
                continue;
            }
            let (bl_out, br_out, dout) = &setting.sense_of[p][&bit];
            reduction.rename.insert(bl_out.clone(), format!("blout{p}_cut"));
            reduction.rename.insert(br_out.clone(), format!("brout{p}_cut"));
            reduction.rename.insert(dout.clone(), format!("dout{p}_cut"));
        }
    }

    let reduced = setting.elaborated.reduce(&reduction);
    setting.finish(reduced, "replica")
}

pub fn setting(source: &Source, scenario: Scenario) -> Result<Setting> {
    let placement = Placement::for_scenario(scenario);
    let elaborated = source.elaborate()?;
    let netlist = &source.netlist;
    let mut reduction = Reduction { ground: GND.to_string(), ..Default::default() };
    reduction.dc.insert(VDD.to_string());
    reduction.dc.insert(GND.to_string());
    let tie = |reduction: &mut Reduction, net: &str, high: bool| {
        reduction.rename.insert(net.to_string(), if high { VDD } else { GND }.to_string());
    };

    // BLOCKS
    let controls = [one(&elaborated, "control_logic_rw")?, one(&elaborated, "control_logic_r")?];
    let addresses = [one(&elaborated, "port_address")?, one(&elaborated, "port_address_0")?];
    let datas = [one(&elaborated, "port_data")?, one(&elaborated, "port_data_0")?];
    let array = one(&elaborated, "replica_bitcell_array")?;

    // ARRAY GEOMETRY
    let mut columns = Vec::new();
    for index in 0..64 {
        let mut column = Column::default();
        for p in 0..2 {
            column.lines[p][0] = port(array, &format!("bl_{p}_{index}"))?;
            column.lines[p][1] = port(array, &format!("br_{p}_{index}"))?;
        }
        columns.push(column);
    }
    let mut wordlines = [Vec::new(), Vec::new()];
    for (p, lines) in wordlines.iter_mut().enumerate() {
        for row in 0..128 {
            lines.push(port(array, &format!("wl_{p}_{row}"))?);
        }
    }
    let column_of: HashMap<&str, usize> = columns
        .iter()
        .enumerate()
        .flat_map(|(index, c)| c.lines.iter().flatten().map(move |net| (net.as_str(), index)))
        .collect();
    let row_of: HashMap<&str, usize> = wordlines[0].iter().enumerate().map(|(row, net)| (net.as_str(), row)).collect();

    // NEIGHBOURS BY COUPLING
    let victim = placement.column;
    let victim_lines: HashSet<&str> = columns[victim].lines.iter().flatten().map(String::as_str).collect();
    let mut coupling: BTreeMap<String, f64> = BTreeMap::new();
    for capacitor in &elaborated.flat.capacitors {
        for (own, other) in [(&capacitor.a, &capacitor.b), (&capacitor.b, &capacitor.a)] {
            if victim_lines.contains(own.as_str()) && !victim_lines.contains(other.as_str()) {
                if let Some(&index) = column_of.get(other.as_str()) {
                    let _ = index;
                    *coupling.entry(other.clone()).or_insert(0.0) += capacitor.value;
                }
            }
        }
    }
    let mut neighbours: Vec<(String, f64)> = coupling.into_iter().collect();
    neighbours.sort_by(|a, b| b.1.total_cmp(&a.1));
    let mut neighbour_columns: Vec<usize> = Vec::new();
    for (net, _) in &neighbours {
        let index = column_of[net.as_str()];
        if !neighbour_columns.contains(&index) {
            neighbour_columns.push(index);
        }
        if neighbour_columns.len() == 2 {
            break;
        }
    }
    if neighbour_columns.len() != 2 {
        bail!("column {victim} has fewer than two coupled neighbouring columns in the extraction");
    }

    // COLUMN MUX AND BITS
    let mut bit_columns: [BTreeMap<usize, Vec<usize>>; 2] = [BTreeMap::new(), BTreeMap::new()];
    let mut select_of: [HashMap<usize, String>; 2] = [HashMap::new(), HashMap::new()];
    let mut sense_of: [HashMap<usize, (String, String, String)>; 2] = [HashMap::new(), HashMap::new()];
    for p in 0..2 {
        let mux_cell = if p == 0 { cell("column_mux") } else { cell("column_mux_0") };
        let sense_array = child(&elaborated, datas[p], "sense_amp_array")?;
        let mut bit_of_net: HashMap<String, usize> = HashMap::new();
        for bit in 0..32 {
            let bl_out = port(sense_array, &format!("bl_{bit}"))?;
            let br_out = port(sense_array, &format!("br_{bit}"))?;
            let dout = port(sense_array, &format!("data_{bit}"))?;
            bit_of_net.insert(bl_out.clone(), bit);
            sense_of[p].insert(bit, (bl_out, br_out, dout));
        }
        for mux in elaborated
            .instances
            .iter()
            .filter(|i| magic_cell(&i.cell) == mux_cell && i.path.starts_with(&format!("{}/", datas[p].path)))
        {
            let bl = port(mux, "bl")?;
            let bl_out = port(mux, "bl_out")?;
            let column = *column_of.get(bl.as_str()).ok_or_else(|| anyhow!("mux {} is on no array column", mux.path))?;
            let bit = *bit_of_net.get(&bl_out).ok_or_else(|| anyhow!("mux {} drives no sense amplifier", mux.path))?;
            bit_columns[p].entry(bit).or_default().push(column);
            select_of[p].insert(column, port(mux, "sel")?);
        }
    }
    let victim_bit = |p: usize| -> Result<usize> {
        bit_columns[p]
            .iter()
            .find(|(_, cols)| cols.contains(&victim))
            .map(|(bit, _)| *bit)
            .ok_or_else(|| anyhow!("column {victim} has no bit on port {p}"))
    };
    let bits = [victim_bit(0)?, victim_bit(1)?];
    let mut kept_columns: HashSet<usize> = HashSet::from([victim]);
    kept_columns.extend(neighbour_columns.iter().copied());
    for p in 0..2 {
        kept_columns.extend(bit_columns[p][&bits[p]].iter().copied());
    }
    let kept_bits: [HashSet<usize>; 2] = [0, 1].map(|p| {
        bit_columns[p]
            .iter()
            .filter(|(_, cols)| cols.iter().any(|c| kept_columns.contains(c)))
            .map(|(bit, _)| *bit)
            .collect()
    });

    // STATIC INPUTS
    for p in 0..2 {
        let control = controls[p];
        tie(&mut reduction, &port(control, "csb")?, false);
        if p == 0 {
            tie(&mut reduction, &port(control, "web")?, true);
        }
    }

    // ADDRESS, DATA AND MASK FLOPS
    let column_select: [bool; 2] = {
        let mut levels = [false; 2];
        for p in 0..2 {
            let select = &select_of[p][&victim];
            let buffers = find(&elaborated, "pinvbuf")?;
            let mut found = None;
            for buffer in buffers {
                if port(buffer, "z")? == *select {
                    found = Some((buffer, true));
                } else if port(buffer, "zb")? == *select {
                    found = Some((buffer, false));
                }
            }
            let (buffer, address_high) = found.ok_or_else(|| anyhow!("the select line of column {victim} comes from no pinvbuf"))?;
            // The select lines stay driven by the buffer: the rising bitlines couple into them
            // during the precharge, and tied to a supply they lose that rise.
            tie(&mut reduction, &port(buffer, "a")?, address_high);
            levels[p] = address_high;
        }
        levels
    };
    let top_ports: HashSet<String> = netlist.get(MACRO)?.ports.iter().cloned().collect();
    for flop_array in ["row_addr_dff", "col_addr_dff", "data_dff", "wmask_dff"] {
        for instance in find(&elaborated, flop_array)? {
            for (index, name) in instance.ports.iter().enumerate() {
                let Some(number) = name.strip_prefix("din_") else { continue };
                let number: usize = number.parse()?;
                let pin = &instance.nets[index];
                if !top_ports.contains(pin) {
                    bail!("flop input {} of {} is not a macro pin", name, instance.path);
                }
                let level = pin_level(pin, number, flop_array, &placement, column_select)?;
                tie(&mut reduction, pin, level);
                tie(&mut reduction, &port(instance, &format!("dout_{number}"))?, level);
            }
        }
    }

    // DECODER OUTPUTS AND WORDLINES
    // The decoder settles while the clock is high, so its outputs are sources in the deck.
    let mut selects: [(String, String); 2] = Default::default();
    let mut off_wordlines: [Vec<String>; 2] = Default::default();
    for p in 0..2 {
        let drivers = child(&elaborated, addresses[p], "wordline_driver_array")?;
        for row in 0..128 {
            let input = port(drivers, &format!("in_{row}"))?;
            if row == placement.rows[p] {
                selects[p].0 = input;
            } else if row == placement.previous[p] {
                selects[p].1 = input;
            } else {
                tie(&mut reduction, &input, false);
                off_wordlines[p].push(wordlines[p][row].clone());
            }
        }
        // The deck drives the two decoder outputs that move, so the decoder is left out.
        let decoder = child(&elaborated, addresses[p], "hierarchical_decoder")?;
        reduction.drop.insert(decoder.path.clone());
    }

    // STORED DATA
    let victim_rows: HashSet<usize> = placement.rows.iter().copied().collect();
    let read_rows: HashSet<usize> = placement.rows.iter().chain(&placement.previous).copied().collect();
    let mut neighbour_states = BTreeMap::new();
    for &index in &kept_columns {
        if index == victim {
            continue;
        }
        // Keep the line of this column that couples most to the victim at VDD.
        let strongest = neighbours
            .iter()
            .find(|(net, _)| column_of[net.as_str()] == index)
            .map(|(net, _)| net.clone())
            .unwrap_or_default();
        let on_bl_side = columns[index].lines.iter().any(|pair| pair[0] == strongest);
        neighbour_states.insert(index, on_bl_side);
    }
    let mut states = Vec::new();
    let mut read_cells = BTreeMap::new();
    let mut storage_cache: HashMap<String, (String, String)> = HashMap::new();
    for instance in elaborated.instances.iter().filter(|i| is_bitcell(&i.cell)) {
        let wl0 = port(instance, "wl0")?;
        let bl0 = port(instance, "bl0")?;
        let row = *row_of.get(wl0.as_str()).ok_or_else(|| anyhow!("cell {} is on no port-0 wordline", instance.path))?;
        let column = *column_of.get(bl0.as_str()).ok_or_else(|| anyhow!("cell {} is on no column", instance.path))?;
        let stored = if column == victim && victim_rows.contains(&row) {
            true
        } else if column == victim {
            false
        } else if read_rows.contains(&row) {
            neighbour_states.get(&column).copied().unwrap_or(false)
        } else {
            false
        };
        reduction.tags.insert(instance.path.clone(), if stored { "q1" } else { "q0" }.to_string());
        if !storage_cache.contains_key(&instance.cell) {
            storage_cache.insert(instance.cell.clone(), storage_nodes(netlist, &instance.cell)?);
        }
        let (q, qb) = &storage_cache[&instance.cell];
        states.push(State { net: format!("{}/{}", instance.path, q), high: stored });
        states.push(State { net: format!("{}/{}", instance.path, qb), high: !stored });
        if column == victim && read_rows.contains(&row) {
            read_cells.insert(row, (format!("{}/{}", instance.path, q), format!("{}/{}", instance.path, qb)));
        }
    }

    // The slave latches of the control flops hold at the operating point (clock low), so
    // they are set to what the last rising edge captured; their output is inside the loop.
    for p in 0..2 {
        let control_path = format!("{}/", controls[p].path);
        for flop in elaborated
            .instances
            .iter()
            .filter(|i| i.path.starts_with(&control_path) && magic_cell(&i.cell).starts_with("sky130_fd_bd_sram__openram_dff"))
        {
            let input = port(flop, "d")?;
            let high = reduction.rename.get(&input).map(|net| net == VDD).unwrap_or(false);
            states.push(State { net: port(flop, "q")?, high });
        }
    }
    states.sort_by(|a, b| a.net.cmp(&b.net));
    states.dedup();

    // PORT NETS
    let mut ports: [PortNets; 2] = Default::default();
    for p in 0..2 {
        let control = controls[p];
        let (sense_bl, sense_br, dout) = &sense_of[p][&bits[p]];
        let (latch, latch_bar) = latch_nodes(&elaborated, datas[p], sense_bl, dout)?;
        ports[p] = PortNets {
            clk: port(control, "clk")?,
            dout: dout.clone(),
            clk_buf: port(control, "clk_buf")?,
            wl_en: port(control, "wl_en")?,
            s_en: port(control, "s_en")?,
            p_en_bar: port(control, "p_en_bar")?,
            rbl_bl: port(control, "rbl_bl")?,
            rbl_wl: port(addresses[p], "rbl_wl")?,
            wordline: wordlines[p][placement.rows[p]].clone(),
            select: selects[p].0.clone(),
            select_previous: selects[p].1.clone(),
            bl: columns[victim].lines[p][0].clone(),
            br: columns[victim].lines[p][1].clone(),
            sense_bl: sense_bl.clone(),
            sense_br: sense_br.clone(),
            latch,
            latch_bar,
            bit: bits[p],
        };
    }

    // DOUT WIRE OF THE WORST BIT
    // One table serves every bit of a port, and the bits' output wires differ (6.7 to 9.4 fF on
    // port 0), so the victim's dout carries the wire of the port's heaviest bit.
    let mut elaborated = elaborated;
    for (p, nets) in ports.iter().enumerate() {
        let bits: Vec<String> = sense_of[p].values().map(|(_, _, dout)| dout.clone()).collect();
        let names: Vec<&str> = bits.iter().map(String::as_str).collect();
        let wires = crate::routing::totals(&elaborated.flat.capacitors, &names);
        let extra = heaviest_extra(&wires, &nets.dout)?;
        if extra > 0.0 {
            elaborated.flat.capacitors.push(crate::netlist::FlatCapacitor { path: format!("heaviest_dout{p}"), a: nets.dout.clone(), b: GND.to_string(), value: extra });
        }
    }
    Ok(Setting {
        scenario,
        placement,
        elaborated,
        reduction,
        ports,
        states,
        read_cells,
        neighbours,
        neighbour_states,
        off_wordlines,
        columns,
        kept_columns,
        kept_bits,
        sense_of,
    })
}

impl Setting {
    /// The netlist of a level with the held states it kept. A cell that is kept must keep its
    /// stored value, and a control flop its state.
    pub fn finish(self, reduced: Reduced, level: &str) -> Result<Replica> {
        let Setting { scenario, placement, ports, mut states, read_cells, neighbours, neighbour_states, .. } = self;
        let present: HashSet<&str> = reduced
            .flat
            .devices
            .iter()
            .flat_map(|d| d.device.nodes.iter().map(String::as_str))
            .collect();
        let mut owners: HashSet<&str> = HashSet::new();
        for device in &reduced.flat.devices {
            let mut path = device.path.as_str();
            while let Some((owner, _)) = path.rsplit_once('/') {
                owners.insert(owner);
                path = owner;
            }
        }
        let lost: Vec<&str> = states
            .iter()
            .filter(|state| !present.contains(state.net.as_str()))
            .map(|state| state.net.as_str())
            .filter(|net| owners.contains(net.rsplit_once('/').map(|(owner, _)| owner).unwrap_or("")))
            .collect();
        if !lost.is_empty() {
            bail!("the {level} keeps cells whose storage nodes it lost: {}", lost.join(", "));
        }
        states.retain(|state| present.contains(state.net.as_str()));
        for (row, (q, qb)) in &read_cells {
            if !present.contains(q.as_str()) || !present.contains(qb.as_str()) {
                bail!("the {level} lost the storage nodes of the victim column's cell in row {row}");
            }
        }
        Ok(Replica { scenario, placement, reduced, ports, states, read_cells, neighbours, neighbour_states })
    }
}

/// The wire that the port's heaviest dout bit carries beyond the victim's.
pub fn heaviest_extra(wires: &BTreeMap<String, f64>, victim: &str) -> Result<f64> {
    let own = *wires.get(victim).ok_or_else(|| anyhow!("the victim's dout {victim} has no wire"))?;
    Ok(wires.values().copied().fold(own, f64::max) - own)
}

/// Latch nodes of the sense amplifier on `bl` inside the block at `data`: the node that the
/// pass device from BL reaches, and the input of the inverter that drives `dout`.
fn latch_nodes(elaborated: &Elaborated, data: &InstanceInfo, bl: &str, dout: &str) -> Result<(String, String)> {
    let inside = format!("{}/", data.path);
    let devices: Vec<&crate::netlist::FlatDevice> =
        elaborated.flat.devices.iter().filter(|d| d.path.starts_with(&inside)).collect();
    let bar = devices
        .iter()
        .find(|d| d.device.nodes[0] == dout || d.device.nodes[2] == dout)
        .map(|d| d.device.nodes[1].clone())
        .ok_or_else(|| anyhow!("no device of {} drives {dout}", data.path))?;
    let gates_of_pass: Vec<&String> = devices
        .iter()
        .filter(|d| d.device.model.contains("pfet") && (d.device.nodes[0] == bl || d.device.nodes[2] == bl))
        .map(|d| if d.device.nodes[0] == bl { &d.device.nodes[2] } else { &d.device.nodes[0] })
        .collect();
    let latch = gates_of_pass
        .into_iter()
        .find(|node| **node != bar)
        .cloned()
        .ok_or_else(|| anyhow!("no pass device from {bl} in {}", data.path))?;
    Ok((latch, bar))
}

/// Level of a static macro pin during the read.
fn pin_level(pin: &str, number: usize, array: &str, placement: &Placement, column_select: [bool; 2]) -> Result<bool> {
    let port = if pin.starts_with("addr1") { 1 } else { 0 };
    Ok(match array {
        "row_addr_dff" => (placement.rows[port] >> number) & 1 == 1,
        "col_addr_dff" => column_select[port],
        "data_dff" => false,
        "wmask_dff" => true,
        other => bail!("no level rule for flop array {other}"),
    })
}

impl Replica {
    /// Deck names of the nets a deck drives, loads or probes.
    pub fn deck_names(&self) -> BTreeMap<String, String> {
        let mut named = BTreeMap::new();
        for (p, port) in self.ports.iter().enumerate() {
            for (name, net) in [
                ("clk", &port.clk),
                ("dout", &port.dout),
                ("clk_buf", &port.clk_buf),
                ("wl_en", &port.wl_en),
                ("s_en", &port.s_en),
                ("p_en_bar", &port.p_en_bar),
                ("rbl_bl", &port.rbl_bl),
                ("rbl_wl", &port.rbl_wl),
                ("wl", &port.wordline),
                ("sel", &port.select),
                ("prev", &port.select_previous),
                ("bl", &port.bl),
                ("br", &port.br),
                ("sa_bl", &port.sense_bl),
                ("sa_br", &port.sense_br),
                ("latch", &port.latch),
                ("latch_bar", &port.latch_bar),
            ] {
                named.insert(net.clone(), format!("{name}{p}"));
            }
        }
        for (row, (q, qb)) in &self.read_cells {
            named.insert(q.clone(), format!("q_r{row}"));
            named.insert(qb.clone(), format!("qb_r{row}"));
        }
        named
    }

    /// Path nets, as (the kit's flat name, ours), whose terminal counts must match.
    pub fn path_nets(&self) -> Vec<(String, String)> {
        let mut nets = Vec::new();
        for (p, port) in self.ports.iter().enumerate() {
            nets.push((format!("clk_buf{p}"), port.clk_buf.clone()));
            nets.push((format!("wl_en{p}"), port.wl_en.clone()));
            nets.push((format!("s_en{p}"), port.s_en.clone()));
            nets.push((format!("p_en_bar{p}"), port.p_en_bar.clone()));
            nets.push((format!("rbl_bl{p}"), port.rbl_bl.clone()));
            nets.push((format!("xbank0/rbl_wl{p}"), port.rbl_wl.clone()));
            nets.push((format!("xbank0/wl_{p}_{}", self.placement.rows[p]), port.wordline.clone()));
        }
        nets
    }

    /// The netlist as SPICE lines for a deck, with short names for every net a deck does
    /// not name. Returns the text and the map from flat net to deck name.
    pub fn spice(&self, level: &str, named: &BTreeMap<String, String>) -> (String, HashMap<String, String>) {
        let mut named = named.clone();
        for supply in [VDD, GND] {
            named.insert(supply.to_string(), supply.to_string());
        }
        self.reduced.flat.spice(&format!("{level}, scenario {}", self.scenario), &named)
    }
}


// ARRAY FROM THE TILES

/// Unit cell of the array, by column and row parity, from the middle column of a tile.
const UNIT_PORTS: [&str; 20] = [
    "bl0", "br0", "bl1", "br1", "wl0", "wl1", "vdd", "gnd", "l_bl0", "l_br0", "l_bl1", "l_br1", "r_bl0", "r_br0",
    "r_bl1", "r_br1", "u_wl0", "u_wl1", "d_wl0", "d_wl1",
];
const LINE_NAMES: [&str; 4] = ["bl0", "br0", "bl1", "br1"];

pub fn unit_name(column_parity: usize, row_parity: usize) -> String {
    format!("axle_dp_cell_c{column_parity}r{row_parity}")
}

/// One cell of a tile as a subcircuit: the devices on its storage nodes, its share of the
/// line devices, and its share of every capacitor. A capacitor along a line is shared by the
/// cells on the line, and one between two neighbouring cells' lines is split between them.
pub fn unit_cell(tile: &Flat, row: usize, rows: usize, columns: usize, name: &str) -> Result<Subckt> {
    let middle = 1;
    let q = format!("q_r{row}_c{middle}");
    let qb = format!("qb_r{row}_c{middle}");
    let own_lines: Vec<String> = LINE_NAMES.iter().map(|line| format!("{line}_c{middle}")).collect();
    let own_words = [format!("wl0_r{row}"), format!("wl1_r{row}")];
    let mut map: HashMap<String, String> = HashMap::new();
    for (index, line) in LINE_NAMES.iter().enumerate() {
        map.insert(own_lines[index].clone(), line.to_string());
        map.insert(format!("{line}_c{}", middle - 1), format!("l_{line}"));
        map.insert(format!("{line}_c{}", middle + 1), format!("r_{line}"));
    }
    for port in 0..2 {
        map.insert(own_words[port].clone(), format!("wl{port}"));
        if row + 1 < rows {
            map.insert(format!("wl{port}_r{}", row + 1), format!("u_wl{port}"));
        }
        if row > 0 {
            map.insert(format!("wl{port}_r{}", row - 1), format!("d_wl{port}"));
        }
    }
    map.insert(q.clone(), "q".into());
    map.insert(qb.clone(), "qb".into());
    map.insert("vdd".into(), "vdd".into());
    map.insert("gnd".into(), "gnd".into());

    // DEVICES
    let mut elements = Vec::new();
    let mut line_devices: BTreeMap<String, Vec<&crate::netlist::Device>> = BTreeMap::new();
    for flat in &tile.devices {
        let nodes = &flat.device.nodes;
        if nodes[..3].iter().any(|node| *node == q || *node == qb) {
            let mut device = flat.device.clone();
            for (index, node) in device.nodes.iter_mut().enumerate() {
                *node = match map.get(node.as_str()) {
                    Some(mapped) if !mapped.contains('_') || mapped.starts_with("wl") => mapped.clone(),
                    // A pmos body is the n-well, which the array ties to VDD outside the tile.
                    _ if index == 3 && device.model.contains("pfet") => "vdd".into(),
                    _ => bail!("tile device {} of cell row {row} reaches {node}, outside its cell", flat.path),
                };
            }
            device.name = format!("x{}", elements.len());
            elements.push(crate::netlist::Element::Device(device));
        } else if let Some(line) = own_lines.iter().find(|line| nodes[..3].contains(line)) {
            if nodes[..3].iter().all(|node| node == line || node == "gnd" || node == "vdd") {
                line_devices.entry(line.clone()).or_default().push(&flat.device);
            }
        }
    }
    for (line, devices) in &line_devices {
        if devices.len() % rows != 0 {
            bail!("the tile holds {} line devices on {line}, not a multiple of its {rows} rows", devices.len());
        }
        for device in devices.iter().take(devices.len() / rows) {
            let mut device = (*device).clone();
            for node in device.nodes.iter_mut() {
                *node = map.get(node.as_str()).cloned().unwrap_or_else(|| node.clone());
            }
            device.name = format!("x{}", elements.len());
            elements.push(crate::netlist::Element::Device(device));
        }
    }

    // CAPACITORS
    let is_internal = |net: &str| net == q || net == qb;
    let is_own_line = |net: &str| own_lines.iter().any(|line| line == net);
    let is_own_word = |net: &str| own_words.iter().any(|word| word == net);
    let is_supply = |net: &str| net == "vdd" || net == "gnd" || net.starts_with("w_");
    let is_side_line = |net: &str| map.get(net).is_some_and(|m| m.starts_with("l_") || m.starts_with("r_"));
    let is_side_word = |net: &str| map.get(net).is_some_and(|m| m.starts_with("u_") || m.starts_with("d_"));
    let storage = |net: &str| net.starts_with("q_r") || net.starts_with("qb_r");
    let mut summed: BTreeMap<(String, String), f64> = BTreeMap::new();
    let mut add = |a: &str, b: &str, value: f64| {
        let name = |net: &str| -> String {
            if is_supply(net) && net != "gnd" {
                "vdd".into()
            } else {
                map.get(net).cloned().unwrap_or_else(|| "gnd".into())
            }
        };
        let (a, b) = (name(a), name(b));
        if a != b {
            let key = if a < b { (a, b) } else { (b, a) };
            *summed.entry(key).or_insert(0.0) += value;
        }
    };
    for capacitor in &tile.capacitors {
        for (own, other) in [(&capacitor.a, &capacitor.b), (&capacitor.b, &capacitor.a)] {
            let (own, other) = (own.as_str(), other.as_str());
            let value = capacitor.value;
            if is_internal(own) {
                if is_internal(other) {
                    add(own, other, value / 2.0);
                } else if storage(other) {
                    // Another cell's storage node: half here, to ground, the rest there.
                    add(own, "gnd", value / 2.0);
                } else if is_own_line(other) || is_own_word(other) || is_supply(other) || is_side_line(other) || is_side_word(other) {
                    add(own, other, value);
                }
            } else if is_own_line(own) {
                if is_own_word(other) {
                    add(own, other, value / 2.0);
                } else if is_supply(other) || is_own_line(other) {
                    add(own, other, value / rows as f64 / if is_own_line(other) { 2.0 } else { 1.0 });
                } else if is_side_line(other) {
                    add(own, other, value / rows as f64 / 2.0);
                }
            } else if is_own_word(own) {
                if is_own_line(other) {
                    add(own, other, value / 2.0);
                } else if is_supply(other) || is_own_word(other) {
                    add(own, other, value / columns as f64 / if is_own_word(other) { 2.0 } else { 1.0 });
                } else if is_side_word(other) {
                    add(own, other, value / columns as f64 / 2.0);
                }
            }
        }
    }
    for (index, ((a, b), value)) in summed.into_iter().enumerate() {
        elements.push(crate::netlist::Element::Capacitor(crate::netlist::Capacitor {
            name: format!("c{index}"),
            a,
            b,
            value,
        }));
    }
    Ok(Subckt { name: name.to_string(), ports: UNIT_PORTS.iter().map(|p| p.to_string()).collect(), elements })
}

/// The kit's bitcell_array, 128 rows by 64 columns, built from the unit cells.
pub fn tiled_array(ports: &[String], columns: usize, rows: usize) -> Result<Subckt> {
    let mut elements = Vec::new();
    let line = |side: &str, port: usize, column: usize| format!("{side}_{port}_{column}");
    for row in 0..rows {
        for column in 0..columns {
            let mut nodes: Vec<String> = Vec::new();
            for port in 0..2 {
                nodes.push(line("bl", port, column));
                nodes.push(line("br", port, column));
            }
            let reorder = |n: &Vec<String>| vec![n[0].clone(), n[1].clone(), n[2].clone(), n[3].clone()];
            let own = reorder(&nodes);
            let mut all = vec![own[0].clone(), own[1].clone(), own[2].clone(), own[3].clone()];
            all.push(format!("wl_0_{row}"));
            all.push(format!("wl_1_{row}"));
            all.push("vdd".into());
            all.push("gnd".into());
            for side in [column.checked_sub(1), (column + 1 < columns).then_some(column + 1)] {
                for (port, polarity) in [(0, "bl"), (0, "br"), (1, "bl"), (1, "br")] {
                    all.push(side.map(|c| line(polarity, port, c)).unwrap_or_else(|| "gnd".into()));
                }
            }
            for side in [(row + 1 < rows).then_some(row + 1), row.checked_sub(1)] {
                for port in 0..2 {
                    all.push(side.map(|r| format!("wl_{port}_{r}")).unwrap_or_else(|| "gnd".into()));
                }
            }
            elements.push(crate::netlist::Element::Instance(crate::netlist::Instance {
                name: format!("xcell_r{row}_c{column}"),
                cell: unit_name(column % 2, row % 2),
                nodes: all,
            }));
        }
    }
    for port in ports {
        let known = port == "vdd"
            || port == "gnd"
            || port.starts_with("bl_")
            || port.starts_with("br_")
            || port.starts_with("wl_");
        if !known {
            bail!("the kit's bitcell_array has a port {port} that the tiled array does not drive");
        }
    }
    Ok(Subckt { name: "bitcell_array".into(), ports: ports.to_vec(), elements })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_latch_taps_of_l_0_08_are_halved() {
        let text = ".subckt cell bl vss\n\
            X0 vss vss bl vss sky130_fd_pr__special_nfet_latch w=0.21 l=0.08\n\
            X1 q vss bl vss sky130_fd_pr__special_nfet_latch w=0.21 l=0.15\n\
            X2 vss vss bl vss sky130_fd_pr__nfet_01v8 w=0.21 l=0.08 m=2\n\
            .ends\n";
        let mut netlist = Netlist::parse(text, Units::Scaled).unwrap();
        let subckt = netlist.subckts.get_mut("cell").unwrap();
        halve_shared_taps(subckt);
        let m: Vec<f64> = subckt.devices().map(|device| device.m).collect();
        assert_eq!(m, [0.5, 1.0, 2.0]);
    }

    /// Every port-1 bitline of the layout, the replica bitlines among them, carries one tap of
    /// L = 0.08 um per row: 130 on each in the flat extraction of the whole macro (the 128 rows
    /// of the array and the two dummy rows, or the replica column's 130 cells), counted in
    /// the SPICE of the flattened layout that `axle whole extract` writes. The port-0 bitlines
    /// carry none.
    #[test]
    fn every_port_1_bitline_carries_as_many_taps_as_in_the_flat_extraction() {
        let kit = crate::kit::Kit::open("sky130").unwrap();
        let build = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("build");
        let source = crate::flow::extracted(&kit, &build).unwrap();
        let elaborated = source.elaborate().unwrap();
        let devices = elaborated.flat.devices.iter().filter(|flat| is_tap(&flat.device)).cloned().collect();
        let taps = crate::netlist::Flat { devices, capacitors: Vec::new() }.terminal_counts();
        let mut lines = vec!["rbl_bl1".to_string(), "xbank0/rbl_bl_1_0".to_string()];
        for column in [0, 29, 30, 31, 63] {
            lines.push(format!("xbank0/bl_1_{column}"));
            lines.push(format!("xbank0/br_1_{column}"));
        }
        for line in &lines {
            assert_eq!(taps.get(line).copied(), Some(130.0), "{line}");
        }
        for line in ["rbl_bl0", "xbank0/bl_0_30", "xbank0/br_0_30"] {
            assert_eq!(taps.get(line), None, "{line}");
        }
    }

    #[test]
    fn the_heaviest_bit_is_picked_in_either_order_and_a_missing_victim_fails() {
        for (first, second) in [(9.4e-15, 6.7e-15), (6.7e-15, 9.4e-15)] {
            let wires = BTreeMap::from([("d0".to_string(), first), ("d1".to_string(), second), ("victim".to_string(), 7.4e-15)]);
            assert!((heaviest_extra(&wires, "victim").unwrap() - 2.0e-15).abs() < 1e-21);
        }
        let light = BTreeMap::from([("d0".to_string(), 6.7e-15), ("victim".to_string(), 7.4e-15)]);
        assert_eq!(heaviest_extra(&light, "victim").unwrap(), 0.0);
        assert!(heaviest_extra(&light, "nowhere").is_err());
    }
}
