use std::collections::{BTreeMap, BTreeSet, HashMap, HashSet};

use anyhow::{bail, Result};

use crate::netlist::{Flat, FlatDevice, Reduced};
use crate::replica::{Replica, Setting, GND, VDD};

/// Sweeps of the static evaluation before it is taken as not settling.
pub const SWEEPS: usize = 400;

/// Level of a net while the clock moves: low, high, or moving (`None`).
pub type Level = Option<bool>;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Conduction {
    Off,
    On,
    Maybe,
}

/// Levels of every net with the stimulus applied, by switch-level evaluation: `fixed` nets
/// (supplies, ties and held states) keep their level, `driven` nets move, and every other net
/// is high when pfets that are on join it to a high net and no device that may conduct joins
/// it to a low or moving one (low likewise, through nfets). A level passed only by the other
/// kind of device comes out a threshold short, so such a net counts as moving. A net with no
/// possible path keeps its last level, so a precharged line counts as moving. Every net starts
/// as moving.
pub fn static_levels(flat: &Flat, fixed: &HashMap<String, bool>, driven: &HashSet<String>) -> Result<HashMap<String, Level>> {
    Ok(levels_within(flat, fixed, driven, SWEEPS, true)?.into_iter().map(|(net, level)| (net, level.map(|(high, _)| high))).collect())
}

/// A net's level at the operating point, for the start guess.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Guess {
    Low,
    High,
    /// High through an nfet only, so a threshold short of VDD.
    ShortHigh,
    /// Low through a pfet only, so a threshold above ground.
    ShortLow,
}

/// What a threshold short means in the start guess: the nfet's threshold with its body effect
/// at the high end, as the operating point of the full column gives a bitline that its cell
/// holds high (1.31 V at tt_025C_1v80).
pub const SHORT_VOLTS: f64 = 0.5;

impl Guess {
    pub fn volts(self, vdd: f64) -> f64 {
        match self {
            Guess::Low => 0.0,
            Guess::High => vdd,
            Guess::ShortHigh => vdd - SHORT_VOLTS,
            Guess::ShortLow => SHORT_VOLTS,
        }
    }
}

/// Levels at the operating point with `fixed` nets set and nothing moving: a net that a
/// level reaches only through the other kind of device gets that level a threshold short.
pub fn start_levels(flat: &Flat, fixed: &HashMap<String, bool>) -> Result<HashMap<String, Guess>> {
    Ok(levels_within(flat, fixed, &HashSet::new(), SWEEPS, false)?
        .into_iter()
        .filter_map(|(net, level)| {
            let (high, short) = level?;
            Some((net, match (high, short) {
                (true, false) => Guess::High,
                (false, false) => Guess::Low,
                (true, true) => Guess::ShortHigh,
                (false, true) => Guess::ShortLow,
            }))
        })
        .collect())
}

fn levels_within(flat: &Flat, fixed: &HashMap<String, bool>, driven: &HashSet<String>, sweeps: usize, whole: bool) -> Result<HashMap<String, Option<(bool, bool)>>> {
    let mut index: HashMap<&str, usize> = HashMap::new();
    let mut names: Vec<&str> = Vec::new();
    let mut devices: Vec<(usize, usize, usize, bool)> = Vec::new();
    for device in &flat.devices {
        let n = device.device.model.contains("nfet");
        if !n && !device.device.model.contains("pfet") {
            bail!("device {} ({}) is neither an nfet nor a pfet", device.path, device.device.model);
        }
        let mut terminal = [0usize; 3];
        for (slot, node) in terminal.iter_mut().zip(&device.device.nodes[..3]) {
            *slot = *index.entry(node.as_str()).or_insert_with(|| {
                names.push(node.as_str());
                names.len() - 1
            });
        }
        devices.push((terminal[0], terminal[1], terminal[2], n));
    }
    let count = names.len();
    let mut channel: Vec<Vec<usize>> = vec![Vec::new(); count];
    for (number, &(d, _, s, _)) in devices.iter().enumerate() {
        channel[d].push(number);
        if s != d {
            channel[s].push(number);
        }
    }

    // 0 low, 1 high, 2 moving
    let mut value = vec![2u8; count];
    let mut free = vec![true; count];
    for (net, &high) in fixed {
        if let Some(&at) = index.get(net.as_str()) {
            value[at] = high as u8;
            free[at] = false;
        }
    }
    for net in driven {
        if let Some(&at) = index.get(net.as_str()) {
            value[at] = 2;
            free[at] = false;
        }
    }

    let conduction = |value: &[u8], (_, g, _, n): (usize, usize, usize, bool)| -> Conduction {
        match (value[g], n) {
            (2, _) => Conduction::Maybe,
            (1, true) | (0, false) => Conduction::On,
            _ => Conduction::Off,
        }
    };
    let mut seen = vec![0u32; count];
    let mut stamp = 0u32;
    let mut stack = Vec::new();
    // Which levels a net reaches through devices that are not off, or with `strong` through
    // devices that are on and pass that level whole: pfets for high, nfets for low.
    let mut reach = |start: usize, strong: Option<bool>, whole: bool, value: &[u8], free: &[bool], seen: &mut [u32], stamp: &mut u32| -> (bool, bool) {
        *stamp += 1;
        let (mut high, mut low) = (false, false);
        stack.clear();
        stack.push(start);
        seen[start] = *stamp;
        while let Some(net) = stack.pop() {
            for &number in &channel[net] {
                let device = devices[number];
                let state = conduction(value, device);
                if state == Conduction::Off {
                    continue;
                }
                if let Some(passes_high) = strong {
                    if state == Conduction::Maybe || (whole && device.3 == passes_high) {
                        continue;
                    }
                }
                let other = if device.0 == net { device.2 } else { device.0 };
                if seen[other] == *stamp {
                    continue;
                }
                seen[other] = *stamp;
                if free[other] {
                    stack.push(other);
                } else {
                    match value[other] {
                        0 => low = true,
                        1 => high = true,
                        _ => {
                            high = true;
                            low = true;
                        }
                    }
                }
            }
        }
        (high, low)
    };

    let mut settled = false;
    for _ in 0..sweeps {
        let mut changed = false;
        for net in 0..count {
            if !free[net] {
                continue;
            }
            let (may_high, may_low) = reach(net, None, whole, &value, &free, &mut seen, &mut stamp);
            let next = if !may_high && !may_low {
                value[net]
            } else if !may_low && reach(net, Some(true), whole, &value, &free, &mut seen, &mut stamp).0 {
                1
            } else if !may_high && reach(net, Some(false), whole, &value, &free, &mut seen, &mut stamp).1 {
                0
            } else {
                2
            };
            if next != value[net] {
                value[net] = next;
                changed = true;
            }
        }
        if !changed {
            settled = true;
            break;
        }
    }
    if !settled {
        bail!("the static levels did not settle in {sweeps} sweeps");
    }
    // A level that arrives only through the other kind of device, with every gate at its
    // settled level, is a threshold short.
    let mut short = vec![false; count];
    for net in 0..count {
        if free[net] && value[net] != 2 {
            let high = value[net] == 1;
            let (reaches_high, reaches_low) = reach(net, Some(high), true, &value, &free, &mut seen, &mut stamp);
            short[net] = if high { !reaches_high } else { !reaches_low };
        }
    }
    Ok(names
        .iter()
        .enumerate()
        .map(|(at, net)| (net.to_string(), if value[at] == 2 { None } else { Some((value[at] == 1, short[at])) }))
        .collect())
}

/// The instance that holds a device: its path less the device's own name.
fn leaf(path: &str) -> &str {
    path.rsplit_once('/').map(|(owner, _)| owner).unwrap_or("")
}

/// Devices of the full column, by connectivity: every device of a leaf cell that has a drain,
/// gate or source on a path net, where the path nets are `seeds` and every moving net on a
/// gate of a kept device, until nothing is added. A device that the stimulus holds on, with a
/// drain or source on a moving net of a kept device, joins that net to another, so its leaf is
/// kept. A moving net of a kept device that no kept channel joins to a static or driven net
/// would float, so the leaves on its drains and sources are kept as well. A static net on the
/// gate of a kept device whose channel lies on a path net keeps the leaves that drive it, so
/// that it moves as the path couples into it. Returns the kept device indices, the path nets
/// and those static gates.
pub fn connected(flat: &Flat, levels: &HashMap<String, Level>, seeds: &[String], driven: &HashSet<String>) -> Result<(BTreeSet<usize>, BTreeSet<String>, BTreeSet<String>)> {
    let mut on_net: HashMap<&str, Vec<usize>> = HashMap::new();
    let mut of_leaf: HashMap<&str, Vec<usize>> = HashMap::new();
    for (number, device) in flat.devices.iter().enumerate() {
        for node in &device.device.nodes[..3] {
            on_net.entry(node.as_str()).or_default().push(number);
        }
        of_leaf.entry(leaf(&device.path)).or_default().push(number);
    }
    for seed in seeds {
        if !on_net.contains_key(seed.as_str()) {
            bail!("path net {seed} has no device terminal");
        }
    }
    let moving = |net: &str| matches!(levels.get(net), Some(None)) && !driven.contains(net);
    let mut path: BTreeSet<String> = seeds.iter().cloned().collect();
    let mut kept: BTreeSet<usize> = BTreeSet::new();
    let mut leaves: HashSet<String> = HashSet::new();
    let mut held_by_driver: BTreeSet<String> = BTreeSet::new();
    let mut keep_leaf = |owner: &str, kept: &mut BTreeSet<usize>, path: &mut BTreeSet<String>, queue: &mut Vec<String>| -> bool {
        if !leaves.insert(owner.to_string()) {
            return false;
        }
        for &member in &of_leaf[owner] {
            kept.insert(member);
            let gate = &flat.devices[member].device.nodes[1];
            if moving(gate) && path.insert(gate.clone()) {
                queue.push(gate.clone());
            }
        }
        true
    };
    let mut queue: Vec<String> = seeds.to_vec();
    loop {
        while let Some(net) = queue.pop() {
            for &number in on_net.get(net.as_str()).map(Vec::as_slice).unwrap_or(&[]) {
                let owner = leaf(&flat.devices[number].path);
                keep_leaf(owner, &mut kept, &mut path, &mut queue);
            }
        }

        // NETS JOINED BY DEVICES THAT ARE ON
        // A device that the stimulus holds on joins its two nets into one node, so the leaf of
        // every such device on a moving net of a kept device is kept too (a sense amplifier's
        // inputs bring in the column mux selected).
        let held_on = |number: usize| {
            let device = &flat.devices[number].device;
            let n = device.model.contains("nfet");
            matches!(levels.get(device.nodes[1].as_str()), Some(Some(high)) if *high == n)
        };
        let mut joining = Vec::new();
        for &number in &kept {
            let [drain, _, source, _] = &flat.devices[number].device.nodes;
            for net in [drain, source] {
                if !moving(net) {
                    continue;
                }
                for &other in &on_net[net.as_str()] {
                    let [other_drain, _, other_source, _] = &flat.devices[other].device.nodes;
                    if !kept.contains(&other) && (other_drain == net || other_source == net) && held_on(other) {
                        joining.push(other);
                    }
                }
            }
        }
        let mut added = false;
        for number in joining {
            added |= keep_leaf(leaf(&flat.devices[number].path), &mut kept, &mut path, &mut queue);
        }
        if added {
            continue;
        }

        // STATIC GATES ON THE PATH
        // A static gate of a device on the path is held by its driver, not by an ideal supply:
        // tied to VDD, a column select line lost the 126 mV that the rising bitlines couple
        // into it during the precharge, which raises the level restored at the sense amplifier.
        let mut drivers = Vec::new();
        for &number in &kept {
            let [drain, gate, source, _] = &flat.devices[number].device.nodes;
            let static_gate = matches!(levels.get(gate.as_str()), Some(Some(_))) && gate != VDD && gate != GND;
            if !static_gate || !(path.contains(drain) || path.contains(source)) || !held_by_driver.insert(gate.clone()) {
                continue;
            }
            for &other in on_net.get(gate.as_str()).map(Vec::as_slice).unwrap_or(&[]) {
                let [other_drain, _, other_source, _] = &flat.devices[other].device.nodes;
                if other_drain == gate || other_source == gate {
                    drivers.push(other);
                }
            }
        }
        let mut added = false;
        for number in drivers {
            added |= keep_leaf(leaf(&flat.devices[number].path), &mut kept, &mut path, &mut queue);
        }
        if added {
            continue;
        }

        // FLOATING NETS
        let mut joined: HashSet<&str> = HashSet::new();
        let mut stack: Vec<&str> = Vec::new();
        for &number in &kept {
            for node in &flat.devices[number].device.nodes[..3] {
                if !moving(node) && joined.insert(node.as_str()) {
                    stack.push(node.as_str());
                }
            }
        }
        let mut channel: HashMap<&str, Vec<&str>> = HashMap::new();
        for &number in &kept {
            let [drain, _, source, _] = &flat.devices[number].device.nodes;
            channel.entry(drain.as_str()).or_default().push(source.as_str());
            channel.entry(source.as_str()).or_default().push(drain.as_str());
        }
        while let Some(net) = stack.pop() {
            for &other in channel.get(net).map(Vec::as_slice).unwrap_or(&[]) {
                if joined.insert(other) {
                    stack.push(other);
                }
            }
        }
        let floating: BTreeSet<&str> = kept
            .iter()
            .flat_map(|&number| flat.devices[number].device.nodes[..3].iter().map(String::as_str))
            .filter(|net| !joined.contains(net))
            .collect();
        if floating.is_empty() {
            break;
        }
        let mut added = false;
        for net in &floating {
            for &number in &on_net[net] {
                let [drain, _, source, _] = &flat.devices[number].device.nodes;
                if drain == net || source == net {
                    added |= keep_leaf(leaf(&flat.devices[number].path), &mut kept, &mut path, &mut queue);
                }
            }
        }
        if !added {
            let names: Vec<&str> = floating.iter().take(5).copied().collect();
            bail!("{} nets of the full column float, with no channel to a static or driven net: {}", floating.len(), names.join(", "));
        }
    }
    Ok((kept, path, held_by_driver))
}

/// The full column of one scenario: the macro under the scenario's stimulus, cut down to the
/// devices that `connected` keeps, each on its own, with every capacitor of the extraction.
/// A net that the stimulus holds static is tied to its level unless it is a held state, and a
/// capacitor to a net that lost every device goes to that net's level, or to ground when the
/// net moves.
pub fn build(setting: Setting) -> Result<(Replica, BTreeMap<String, Guess>)> {
    let reduction = &setting.reduction;
    let rename = |net: &str| -> String { reduction.rename.get(net).cloned().unwrap_or_else(|| net.to_string()) };
    let dropped = |path: &str| reduction.drop.iter().any(|instance| path.starts_with(&format!("{instance}/")));

    // STIMULUS
    // The scenario's cut holds ties to the supplies and the decoder only, never the replica's
    // merges.
    if let Some((net, onto)) = reduction.rename.iter().find(|(_, onto)| *onto != VDD && *onto != GND) {
        bail!("the stimulus renames {net} to {onto}, which is not a supply");
    }
    let mut flat = Flat::default();
    for device in &setting.elaborated.flat.devices {
        if dropped(&device.path) {
            continue;
        }
        let mut kept = device.clone();
        for node in kept.device.nodes.iter_mut() {
            *node = rename(node);
        }
        flat.devices.push(kept);
    }
    let mut fixed: HashMap<String, bool> = HashMap::from([(VDD.to_string(), true), (GND.to_string(), false)]);
    for state in &setting.states {
        fixed.insert(state.net.clone(), state.high);
    }
    let mut driven: HashSet<String> = HashSet::new();
    for port in &setting.ports {
        driven.insert(port.clk.clone());
        driven.insert(port.select.clone());
        driven.insert(port.select_previous.clone());
    }
    let levels = static_levels(&flat, &fixed, &driven)?;

    // PATH NETS AND DEVICES
    let mut seeds = Vec::new();
    for port in &setting.ports {
        seeds.extend(
            [&port.clk_buf, &port.wl_en, &port.s_en, &port.p_en_bar, &port.rbl_bl, &port.rbl_wl, &port.wordline, &port.bl, &port.br, &port.sense_bl, &port.sense_br, &port.dout]
                .into_iter()
                .cloned(),
        );
    }
    seeds.sort();
    seeds.dedup();
    for seed in &seeds {
        if levels.get(seed) != Some(&None) {
            bail!("path net {seed} does not move under the scenario's stimulus");
        }
    }
    let (kept, _, by_driver) = connected(&flat, &levels, &seeds, &driven)?;
    let held: HashSet<&str> = setting.states.iter().map(|state| state.net.as_str()).collect();
    let tie = |net: &str| -> String {
        match levels.get(net) {
            Some(Some(high)) if !held.contains(net) && !by_driver.contains(net) && net != VDD && net != GND => if *high { VDD } else { GND }.to_string(),
            _ => net.to_string(),
        }
    };
    let mut column = Flat::default();
    for &number in &kept {
        let mut device: FlatDevice = flat.devices[number].clone();
        for node in device.device.nodes.iter_mut() {
            *node = tie(node);
        }
        if device.device.nodes[..3].iter().all(|node| node == VDD || node == GND) {
            continue;
        }
        column.devices.push(device);
    }

    // CAPACITORS
    let live: HashSet<String> = column.devices.iter().flat_map(|d| d.device.nodes.iter().cloned()).collect();
    let settle = |net: &str| -> String {
        let net = tie(&rename(net));
        if live.contains(&net) || net == VDD || net == GND {
            net
        } else {
            GND.to_string()
        }
    };
    column.capacitors = crate::netlist::summed_per_pair(&setting.elaborated.flat.capacitors, settle, |net| net == VDD || net == GND);

    // START GUESS
    // The levels that the clock low, the measured row selected and the victims' latches
    // holding the '1' just read give every other net at the operating point.
    let mut at_start = fixed.clone();
    for port in &setting.ports {
        at_start.insert(port.clk.clone(), false);
        at_start.insert(port.select.clone(), true);
        at_start.insert(port.select_previous.clone(), false);
        at_start.insert(port.latch.clone(), true);
        at_start.insert(port.latch_bar.clone(), false);
    }
    let start = start_levels(&flat, &at_start)?;
    let present: HashSet<&str> = column.devices.iter().flat_map(|d| d.device.nodes.iter().map(String::as_str)).collect();
    let guess: BTreeMap<String, Guess> =
        start.into_iter().filter(|(net, _)| present.contains(net.as_str()) && !at_start.contains_key(net)).collect();
    Ok((setting.finish(Reduced { flat: column, groups: Vec::new() }, "full column")?, guess))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    fn device(path: &str, model: &str, nodes: [&str; 4]) -> FlatDevice {
        FlatDevice {
            path: path.to_string(),
            device: Device {
                name: path.rsplit('/').next().unwrap().to_string(),
                model: model.to_string(),
                nodes: nodes.map(str::to_string),
                w: 1e-6,
                l: 0.15e-6,
                nf: 1.0,
                m: 1.0,
                ad: None,
                r#as: None,
                pd: None,
                ps: None,
            },
        }
    }

    const N: &str = "sky130_fd_pr__nfet_01v8";
    const P: &str = "sky130_fd_pr__pfet_01v8";

    fn inverter(at: &str, input: &str, output: &str) -> Vec<FlatDevice> {
        vec![device(&format!("{at}/mp"), P, [output, input, VDD, VDD]), device(&format!("{at}/mn"), N, [output, input, GND, GND])]
    }

    fn nand(at: &str, a: &str, b: &str, output: &str) -> Vec<FlatDevice> {
        let middle = format!("{at}/x");
        vec![
            device(&format!("{at}/mpa"), P, [output, a, VDD, VDD]),
            device(&format!("{at}/mpb"), P, [output, b, VDD, VDD]),
            device(&format!("{at}/mna"), N, [output, a, &middle, GND]),
            device(&format!("{at}/mnb"), N, [&middle, b, GND, GND]),
        ]
    }

    fn fixed(pairs: &[(&str, bool)]) -> HashMap<String, bool> {
        let mut map: HashMap<String, bool> = pairs.iter().map(|(net, high)| (net.to_string(), *high)).collect();
        map.insert(VDD.into(), true);
        map.insert(GND.into(), false);
        map
    }

    fn moving(nets: &[&str]) -> HashSet<String> {
        nets.iter().map(|net| net.to_string()).collect()
    }

    #[test]
    fn a_nand_with_a_low_input_is_high_and_its_inverter_low() {
        let mut flat = Flat::default();
        flat.devices.extend(nand("xa", "sel", "en", "nout"));
        flat.devices.extend(inverter("xb", "nout", "wl"));
        let levels = static_levels(&flat, &fixed(&[("sel", false)]), &moving(&["en"])).unwrap();
        assert_eq!(levels["nout"], Some(true));
        assert_eq!(levels["wl"], Some(false));
        assert_eq!(levels["xa/x"], None);

        let levels = static_levels(&flat, &fixed(&[("sel", true)]), &moving(&["en"])).unwrap();
        assert_eq!(levels["nout"], None);
        assert_eq!(levels["wl"], None);
    }

    #[test]
    fn a_precharged_line_moves_and_a_pass_device_that_is_off_isolates() {
        let mut flat = Flat::default();
        // precharge on `pre`, a cell whose access device is held off, and one that is on
        flat.devices.push(device("xp/m", P, ["bl", "pre", VDD, VDD]));
        flat.devices.push(device("xc1/m", N, ["bl", "wl_off", "q1", GND]));
        flat.devices.push(device("xc2/m", N, ["bl", "wl_on", "q2", GND]));
        let levels = static_levels(&flat, &fixed(&[("wl_off", false), ("wl_on", true), ("q1", true), ("q2", false)]), &moving(&["pre"])).unwrap();
        assert_eq!(levels["bl"], None);

        // A cell storing '1' does not pull the line down, but it passes its '1' a threshold
        // short, so the line still moves with its precharge.
        let levels = static_levels(&flat, &fixed(&[("wl_off", false), ("wl_on", true), ("q1", false), ("q2", true)]), &moving(&["pre"])).unwrap();
        assert_eq!(levels["bl"], None);

        // with the precharge held off, the line follows the cell that is on when it stores
        // '0', but an nfet passes its '1' a threshold short
        let levels = static_levels(&flat, &fixed(&[("wl_off", false), ("wl_on", true), ("q1", true), ("q2", false), ("pre", true)]), &moving(&[])).unwrap();
        assert_eq!(levels["bl"], Some(false));
        let levels = static_levels(&flat, &fixed(&[("wl_off", false), ("wl_on", true), ("q1", false), ("q2", true), ("pre", true)]), &moving(&[])).unwrap();
        assert_eq!(levels["bl"], None);
    }

    #[test]
    fn a_level_passed_by_the_other_kind_of_device_is_guessed_a_threshold_short() {
        let mut flat = Flat::default();
        flat.devices.push(device("xc/m", N, ["bl", "wl", "q", GND]));
        flat.devices.push(device("xt/m", P, ["sink", "gate", "q2", VDD]));
        flat.devices.extend(inverter("xi", "bl", "blb"));
        let start = start_levels(&flat, &fixed(&[("wl", true), ("q", true), ("gate", false), ("q2", false)])).unwrap();
        assert_eq!(start["bl"], Guess::ShortHigh);
        assert_eq!(start["sink"], Guess::ShortLow);
        assert_eq!(start["blb"], Guess::Low);
        assert!((Guess::ShortHigh.volts(1.8) - 1.3).abs() < 1e-12 && Guess::High.volts(1.8) == 1.8);
    }

    #[test]
    fn a_chain_against_the_sweep_order_needs_a_sweep_a_stage() {
        // The devices are listed from the far end, so each sweep settles one more stage.
        let mut flat = Flat::default();
        for stage in (0..5).rev() {
            flat.devices.extend(inverter(&format!("x{stage}"), &format!("n{stage}"), &format!("n{}", stage + 1)));
        }
        let tied = fixed(&[("n0", true)]);
        let levels = levels_within(&flat, &tied, &moving(&[]), 6, true).unwrap();
        assert_eq!(levels["n5"], Some((false, false)));
        assert!(levels_within(&flat, &tied, &moving(&[]), 5, true).is_err());
    }

    #[test]
    fn a_latch_with_no_held_state_moves_and_a_device_of_no_kind_is_an_error() {
        let mut flat = Flat::default();
        flat.devices.push(device("xa/m", N, ["a", "b", GND, GND]));
        flat.devices.push(device("xb/m", P, ["a", "b", VDD, VDD]));
        flat.devices.push(device("xc/m", P, ["b", "a", VDD, VDD]));
        flat.devices.push(device("xd/m", N, ["b", "a", GND, GND]));
        let levels = static_levels(&flat, &fixed(&[]), &moving(&[])).unwrap();
        assert_eq!((levels["a"], levels["b"]), (None, None));
        let mut garbled = flat.clone();
        garbled.devices[0].device.model = "sky130_fd_pr__res_generic_po".into();
        assert!(static_levels(&garbled, &fixed(&[]), &moving(&[])).is_err());
    }

    /// A path net `p` driven by an inverter from `a`, loaded by an inverter to `b`; `b` drives
    /// an inverter to `c`, which drives another to `d`.
    fn chain() -> Flat {
        let mut flat = Flat::default();
        flat.devices.extend(inverter("xdrive", "a", "p"));
        flat.devices.extend(inverter("xload", "p", "b"));
        flat.devices.extend(inverter("xnext", "b", "c"));
        flat.devices.extend(inverter("xfar", "c", "d"));
        flat
    }

    #[test]
    fn a_device_on_a_path_net_is_kept_and_one_two_nets_away_is_not() {
        let flat = chain();
        let levels = static_levels(&flat, &fixed(&[]), &moving(&["a"])).unwrap();
        let (kept, path, _) = connected(&flat, &levels, &["p".to_string()], &moving(&["a"])).unwrap();
        let kept_paths: Vec<&str> = kept.iter().map(|&number| flat.devices[number].path.as_str()).collect();
        assert_eq!(kept_paths, ["xdrive/mp", "xdrive/mn", "xload/mp", "xload/mn"]);
        assert!(!kept_paths.iter().any(|path| path.starts_with("xfar") || path.starts_with("xnext")));
        // the driver's input is driven by the deck, so the growth stops there
        assert_eq!(path.into_iter().collect::<Vec<_>>(), ["p"]);
    }

    #[test]
    fn the_driver_of_a_kept_gate_is_kept_until_a_static_net() {
        let mut flat = chain();
        flat.devices.extend(inverter("xfirst", "in", "a"));
        flat.devices.extend(nand("xgate", "off", "in", "other"));
        let levels = static_levels(&flat, &fixed(&[("off", false)]), &moving(&["in"])).unwrap();
        let (kept, path, _) = connected(&flat, &levels, &["p".to_string()], &moving(&["in"])).unwrap();
        let kept_paths: BTreeSet<&str> = kept.iter().map(|&number| flat.devices[number].path.as_str()).collect();
        assert!(kept_paths.contains("xfirst/mn"), "{kept_paths:?}");
        assert!(path.contains("a"));
        // `in` is driven, so its other load stays out
        assert!(!kept_paths.iter().any(|path| path.starts_with("xgate")), "{kept_paths:?}");
    }

    #[test]
    fn a_floating_net_brings_in_the_devices_on_its_channel() {
        // The isolation device joins `inner` to `out` and nothing else: the mux from the
        // precharged line `line`, with its select tied, must come in, and its line's precharge.
        let mut flat = Flat::default();
        flat.devices.push(device("xpre/m", P, ["line", "pre", VDD, VDD]));
        flat.devices.push(device("xmux/m", N, ["line", "select", "out", GND]));
        flat.devices.push(device("xamp/miso", P, ["out", "en", "inner", VDD]));
        flat.devices.push(device("xload/m", N, ["sink", "inner", GND, GND]));
        let tied = fixed(&[("select", true)]);
        let driven = moving(&["pre", "en"]);
        let levels = static_levels(&flat, &tied, &driven).unwrap();
        let (kept, _, _) = connected(&flat, &levels, &["en".to_string()], &driven).unwrap();
        let kept_paths: BTreeSet<&str> = kept.iter().map(|&number| flat.devices[number].path.as_str()).collect();
        assert!(kept_paths.contains("xmux/m") && kept_paths.contains("xpre/m"), "{kept_paths:?}");

        // with nothing to drive it, the input floats, which is an error
        let mut alone = flat.clone();
        alone.devices.drain(..2);
        let levels = static_levels(&alone, &tied, &driven).unwrap();
        let error = connected(&alone, &levels, &["en".to_string()], &driven).unwrap_err().to_string();
        assert!(error.contains("float") && error.contains("out"), "{error}");
    }

    #[test]
    fn a_device_held_on_joins_its_nets_and_one_held_off_does_not() {
        // Two muxes on a sense amplifier's input `out`: the one selected comes in with its
        // line's precharge, the other stays out.
        let mut flat = Flat::default();
        flat.devices.push(device("xpre0/m", P, ["line0", "pre", VDD, VDD]));
        flat.devices.push(device("xpre1/m", P, ["line1", "pre", VDD, VDD]));
        flat.devices.push(device("xmux0/m", N, ["line0", "select0", "out", GND]));
        flat.devices.push(device("xmux1/m", N, ["line1", "select1", "out", GND]));
        flat.devices.push(device("xamp/miso", P, ["out", "en", "inner", VDD]));
        flat.devices.push(device("xamp/mfoot", N, ["inner", "en", GND, GND]));
        let driven = moving(&["pre", "en"]);
        for (on, off) in [("xmux0/m", "xmux1/m"), ("xmux1/m", "xmux0/m")] {
            let tied = fixed(&[("select0", on == "xmux0/m"), ("select1", on == "xmux1/m")]);
            let levels = static_levels(&flat, &tied, &driven).unwrap();
            let (kept, _, _) = connected(&flat, &levels, &["en".to_string()], &driven).unwrap();
            let kept_paths: BTreeSet<&str> = kept.iter().map(|&number| flat.devices[number].path.as_str()).collect();
            assert!(kept_paths.contains(on) && !kept_paths.contains(off), "{kept_paths:?}");
        }
    }

    #[test]
    fn a_path_net_with_no_device_is_an_error() {
        let flat = chain();
        let levels = static_levels(&flat, &fixed(&[]), &moving(&["a"])).unwrap();
        assert!(connected(&flat, &levels, &["nowhere".to_string()], &moving(&["a"])).is_err());
    }
}
