use std::collections::{BTreeMap, HashMap, HashSet};
use std::fmt::Write as _;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::MACRO;
use crate::netlist::{device_line, spice_name, Elaborated, Flat, InstanceInfo, Netlist, Reduced, Reduction};

pub const VDD: &str = "vccd1";
pub const GND: &str = "vssd1";

/// The two worst-case candidates of every read.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Scenario {
    /// Both ports read the victim cell, so one pull-down sinks both bitlines.
    A,
    /// The other port reads a '1' in another row of the victim column.
    B,
}

impl Scenario {
    pub fn name(self) -> &'static str {
        match self {
            Scenario::A => "A",
            Scenario::B => "B",
        }
    }
}

/// Where the victim sits. Both ports read column `column`; port 0 reads `rows[0]` and port 1
/// reads `rows[1]` (equal rows in scenario A).
#[derive(Debug, Clone)]
pub struct Placement {
    pub column: usize,
    pub rows: [usize; 2],
}

impl Placement {
    pub fn for_scenario(scenario: Scenario) -> Placement {
        match scenario {
            Scenario::A => Placement { column: 30, rows: [64, 64] },
            Scenario::B => Placement { column: 30, rows: [64, 66] },
        }
    }
}

/// A stored value forced on a cell's inner nodes before the operating point.
#[derive(Debug, Clone, PartialEq)]
pub struct Nodeset {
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
    pub bl: String,
    pub br: String,
    pub bit: usize,
}

/// One replica netlist, flat, with the facts a deck needs.
#[derive(Debug, Clone)]
pub struct Replica {
    pub scenario: Scenario,
    pub placement: Placement,
    pub reduced: Reduced,
    pub ports: [PortNets; 2],
    pub nodesets: Vec<Nodeset>,
    /// Coupling of each neighbouring line to the victim's lines, in farads, strongest first.
    pub neighbours: Vec<(String, f64)>,
    /// Stored value of every cell in the selected rows that is not the victim, by column.
    pub neighbour_states: BTreeMap<usize, bool>,
}

fn cell(name: &str) -> String {
    format!("{MACRO}_{name}")
}

fn find<'a>(elaborated: &'a Elaborated, cell_name: &str) -> Result<Vec<&'a InstanceInfo>> {
    let wanted = cell(cell_name);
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

fn child<'a>(elaborated: &'a Elaborated, parent: &InstanceInfo, cell_name: &str) -> Result<&'a InstanceInfo> {
    let wanted = cell(cell_name);
    elaborated
        .instances
        .iter()
        .find(|i| i.parent == parent.path && i.cell == wanted)
        .ok_or_else(|| anyhow!("{} has no child of {wanted}", parent.path))
}

fn port(instance: &InstanceInfo, name: &str) -> Result<String> {
    instance
        .ports
        .iter()
        .position(|p| p == name)
        .map(|index| instance.nets[index].clone())
        .ok_or_else(|| anyhow!("instance {} ({}) has no port {name}", instance.path, instance.cell))
}

fn is_bitcell(cell_name: &str) -> bool {
    cell_name.starts_with("sky130_fd_bd_sram__openram_dp_cell")
        && !["replica", "dummy", "cap"].iter().any(|kind| cell_name.contains(kind))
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

/// Builds the replica of one scenario from the extracted macro.
pub fn build(netlist: &Netlist, scenario: Scenario) -> Result<Replica> {
    let placement = Placement::for_scenario(scenario);
    let elaborated = netlist.elaborate(MACRO).context("elaborating the extracted macro")?;
    let mut reduction = Reduction { ground: GND.to_string(), ..Default::default() };
    reduction.dc.insert(VDD.to_string());
    reduction.dc.insert(GND.to_string());
    let mut tie = |reduction: &mut Reduction, net: &str, high: bool| {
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
        for mux in elaborated.instances.iter().filter(|i| i.cell == mux_cell && i.path.starts_with(&datas[p].path)) {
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
            tie(&mut reduction, &port(buffer, "a")?, address_high);
            tie(&mut reduction, &port(buffer, "z")?, address_high);
            tie(&mut reduction, &port(buffer, "zb")?, !address_high);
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
    for p in 0..2 {
        let drivers = child(&elaborated, addresses[p], "wordline_driver_array")?;
        for row in 0..128 {
            let selected = row == placement.rows[p];
            tie(&mut reduction, &port(drivers, &format!("in_{row}"))?, selected);
            if !selected {
                reduction.rename.insert(wordlines[p][row].clone(), format!("wl{p}_off"));
            }
        }
        let decoder = child(&elaborated, addresses[p], "hierarchical_decoder")?;
        for (name, net) in decoder.ports.iter().zip(&decoder.nets) {
            if name.starts_with("predecode_") {
                reduction.rename.entry(net.clone()).or_insert_with(|| GND.to_string());
            }
        }
    }

    // CUT COLUMNS AND BITS
    for (index, column) in columns.iter().enumerate() {
        if kept_columns.contains(&index) {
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
            if kept_bits[p].contains(&bit) {
                continue;
            }
            let (bl_out, br_out, dout) = &sense_of[p][&bit];
            reduction.rename.insert(bl_out.clone(), format!("blout{p}_cut"));
            reduction.rename.insert(br_out.clone(), format!("brout{p}_cut"));
            reduction.rename.insert(dout.clone(), format!("dout{p}_cut"));
        }
    }

    // STORED DATA
    let victim_rows: HashSet<usize> = placement.rows.iter().copied().collect();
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
    let mut nodesets = Vec::new();
    let mut storage_cache: HashMap<String, (String, String)> = HashMap::new();
    for instance in elaborated.instances.iter().filter(|i| is_bitcell(&i.cell)) {
        let wl0 = port(instance, "wl0")?;
        let bl0 = port(instance, "bl0")?;
        let row = *row_of.get(wl0.as_str()).ok_or_else(|| anyhow!("cell {} is on no port-0 wordline", instance.path))?;
        let column = *column_of.get(bl0.as_str()).ok_or_else(|| anyhow!("cell {} is on no column", instance.path))?;
        let stored = if column == victim && victim_rows.contains(&row) {
            true
        } else if victim_rows.contains(&row) {
            neighbour_states.get(&column).copied().unwrap_or(false)
        } else {
            false
        };
        reduction.tags.insert(instance.path.clone(), if stored { "q1" } else { "q0" }.to_string());
        if !storage_cache.contains_key(&instance.cell) {
            storage_cache.insert(instance.cell.clone(), storage_nodes(netlist, &instance.cell)?);
        }
        let (q, qb) = &storage_cache[&instance.cell];
        nodesets.push(Nodeset { net: format!("{}/{}", instance.path, q), high: stored });
        nodesets.push(Nodeset { net: format!("{}/{}", instance.path, qb), high: !stored });
    }

    // Precharged lines start high. Without this hint the operating point can settle with
    // the replica bitline leaked low and the precharge held off by it, a state that no
    // clocked cycle ever reaches.
    for column in &columns {
        for net in column.lines.iter().flatten() {
            let net = reduction.rename.get(net).cloned().unwrap_or_else(|| net.clone());
            nodesets.push(Nodeset { net, high: true });
        }
    }
    for (name, net) in array.ports.iter().zip(&array.nets) {
        if name.starts_with("rbl_bl") || name.starts_with("rbl_br") {
            nodesets.push(Nodeset { net: net.clone(), high: true });
        }
    }
    for p in 0..2 {
        for bit in 0..32 {
            let (bl_out, br_out, _) = &sense_of[p][&bit];
            for net in [bl_out, br_out] {
                let net = reduction.rename.get(net).cloned().unwrap_or_else(|| net.clone());
                nodesets.push(Nodeset { net, high: true });
            }
        }
    }
    // The control flops are bistable at the operating point with the clock high, so their
    // outputs are set to what the last rising edge captured.
    for p in 0..2 {
        let name = if p == 0 { "dff_buf_array" } else { "dff_buf_array_0" };
        let flops = child(&elaborated, controls[p], name)?;
        for (index, input) in ["csb", "web"].iter().enumerate() {
            let Ok(pin) = port(controls[p], input) else { continue };
            let high = reduction.rename.get(&pin).map(|net| net == VDD).unwrap_or(false);
            nodesets.push(Nodeset { net: port(flops, &format!("dout_{index}"))?, high });
            nodesets.push(Nodeset { net: port(flops, &format!("dout_bar_{index}"))?, high: !high });
        }
    }
    nodesets.sort_by(|a, b| a.net.cmp(&b.net));
    nodesets.dedup();

    let reduced = elaborated.reduce(&reduction);
    let present: HashSet<&str> = reduced
        .flat
        .devices
        .iter()
        .flat_map(|d| d.device.nodes.iter().map(String::as_str))
        .collect();
    nodesets.retain(|nodeset| present.contains(nodeset.net.as_str()));

    // PORT NETS
    let mut ports: [PortNets; 2] = Default::default();
    for p in 0..2 {
        let control = controls[p];
        let (_, _, dout) = &sense_of[p][&bits[p]];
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
            bl: columns[victim].lines[p][0].clone(),
            br: columns[victim].lines[p][1].clone(),
            bit: bits[p],
        };
    }
    Ok(Replica { scenario, placement, reduced, ports, nodesets, neighbours, neighbour_states })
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
    /// Path nets whose terminal counts must match the kit's macro.
    pub fn path_nets(&self) -> Vec<(&'static str, String)> {
        let mut nets = Vec::new();
        for (p, port) in self.ports.iter().enumerate() {
            let names: [(&'static str, &String); 6] = [
                ("clk_buf", &port.clk_buf),
                ("wl_en", &port.wl_en),
                ("s_en", &port.s_en),
                ("p_en_bar", &port.p_en_bar),
                ("rbl_bl", &port.rbl_bl),
                ("rbl_wl", &port.rbl_wl),
            ];
            for (name, net) in names {
                nets.push((if p == 0 { name } else { name }, net.clone()));
            }
            let _ = p;
        }
        nets
    }

    /// The netlist as SPICE lines for a deck, with short names for every net a deck does
    /// not name. Returns the text and the map from flat net to deck name.
    pub fn spice(&self, named: &BTreeMap<String, String>) -> (String, HashMap<String, String>) {
        let mut names: HashMap<String, String> = HashMap::new();
        names.insert(VDD.to_string(), VDD.to_string());
        names.insert(GND.to_string(), GND.to_string());
        for (flat, deck) in named {
            names.insert(flat.clone(), deck.clone());
        }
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
        let mut text = String::new();
        let _ = writeln!(
            text,
            "* replica, scenario {}: {} devices, {} capacitors",
            self.scenario.name(),
            self.reduced.flat.devices.len(),
            self.reduced.flat.capacitors.len()
        );
        for (index, flat) in self.reduced.flat.devices.iter().enumerate() {
            let nodes = flat.device.nodes.clone().map(|node| name_of(&node, &mut names));
            let _ = writeln!(text, "{}", device_line(&format!("m{index}"), &flat.device, &nodes, ""));
        }
        for (index, capacitor) in self.reduced.flat.capacitors.iter().enumerate() {
            let a = name_of(&capacitor.a, &mut names);
            let b = name_of(&capacitor.b, &mut names);
            let _ = writeln!(text, "C{index} {} {} {:.6e}", spice_name(&a), spice_name(&b), capacitor.value);
        }
        (text, names)
    }
}

/// Terminal counts of the reduced replica on its path nets.
pub fn path_counts(flat: &Flat, nets: &[(&'static str, String)]) -> Vec<(String, usize)> {
    let counts = flat.terminal_counts();
    nets.iter().map(|(name, net)| (name.to_string(), counts.get(net).copied().unwrap_or(0))).collect()
}
