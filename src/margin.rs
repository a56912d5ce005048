use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::deck::{Held, Timing};
use crate::kit::{Corner, Kit};
use crate::measure::{Expect, Values};
use crate::pool::Job;

// BENCH

/// The read mechanism of one port's victim sense amplifier, cut from a replica netlist: the
/// sense amplifier with its isolation devices, the mux pair, the victim column's bitlines with
/// their cells and load, and the precharge devices. Every other net of a kept device or
/// capacitor is driven by its waveform in the replica.
#[derive(Debug, Clone)]
pub struct Bench {
    pub port: usize,
    pub column: usize,
    pub lines: Vec<String>,
    pub inner: BTreeSet<String>,
    pub driven: BTreeSet<String>,
    pub devices: usize,
    pub capacitors: usize,
}

const SUPPLIES: [&str; 3] = ["vccd1", "vssd1", "0"];

struct Device {
    name: String,
    nodes: [String; 4],
    rest: String,
}

fn parse_replica(text: &str) -> Result<(Vec<Device>, Vec<[String; 4]>)> {
    let mut devices = Vec::new();
    let mut capacitors = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first().map(|field| field.chars().next()) {
            None | Some(Some('*')) => {}
            Some(Some('X')) if fields.len() >= 6 => devices.push(Device {
                name: fields[0].to_string(),
                nodes: [fields[1], fields[2], fields[3], fields[4]].map(str::to_string),
                rest: fields[5..].join(" "),
            }),
            Some(Some('C')) if fields.len() == 4 => capacitors.push([fields[0], fields[1], fields[2], fields[3]].map(str::to_string)),
            _ => bail!("replica line {}: '{line}' is neither a device nor a capacitor", number + 1),
        }
    }
    Ok((devices, capacitors))
}

/// Column of a bitline's source name, such as `xbank0/bl_0_30` for port 0.
fn bitline_column(source: &str, port: usize) -> Option<usize> {
    let last = source.rsplit('/').next()?;
    let rest = last.strip_prefix("bl_").or_else(|| last.strip_prefix("br_"))?;
    let (line_port, column) = rest.split_once('_')?;
    if line_port != port.to_string() {
        return None;
    }
    column.parse().ok()
}

/// Nets where the cut stops, so that they are driven instead: supplies, the bitlines of the
/// other port and of every other column, and the storage nodes of cells that are not read.
fn stops(net: &str, source: &str, port: usize, column: usize) -> bool {
    if SUPPLIES.contains(&net) {
        return true;
    }
    let other = 1 - port;
    if bitline_column(source, other).is_some() {
        return true;
    }
    if bitline_column(source, port).is_some_and(|found| found != column) {
        return true;
    }
    let cut = ["bl", "br", "blout", "brout"].iter().any(|line| [port, other].iter().any(|side| source.starts_with(&format!("{line}{side}_cut"))));
    if cut {
        return true;
    }
    let storage = source.contains("/xcell_r") && (source.ends_with("/q") || source.ends_with("/qb"));
    let read_row = net.starts_with("q_r") || net.starts_with("qb_r");
    (storage && !read_row) || source.contains("dp_cell_dummy")
}

/// Cuts the bench of `port` from a replica netlist whose deck names map to source names in
/// `names`. Inner nets and device names get the prefix `b{port}_`, so that both ports' benches
/// can share one deck, and an offset source `voffset{port}` is placed in series with the
/// sense amplifier's input on the `sa_bl` side.
pub fn cut(replica: &str, names: &BTreeMap<String, String>, port: usize) -> Result<Bench> {
    let (devices, capacitors) = parse_replica(replica)?;
    let source = |net: &str| names.get(net).cloned().unwrap_or_else(|| net.to_string());
    let bitline = format!("bl{port}");
    let column = bitline_column(&source(&bitline), port).with_context(|| format!("the replica names no column for {bitline} ({})", source(&bitline)))?;
    let (sa_bl, sa_br, s_en) = (format!("sa_bl{port}"), format!("sa_br{port}"), format!("s_en{port}"));

    // CHANNEL CLOSURE, THEN THE GATES IT DRIVES
    let mut inner: BTreeSet<String> = [sa_bl.clone(), sa_br.clone()].into_iter().collect();
    let mut kept = vec![false; devices.len()];
    loop {
        let before = (inner.len(), kept.iter().filter(|keep| **keep).count());
        for (index, device) in devices.iter().enumerate() {
            let [drain, gate, source_net, _] = &device.nodes;
            if inner.contains(drain) || inner.contains(source_net) || inner.contains(gate) {
                kept[index] = true;
                for net in [drain, source_net] {
                    if !stops(net, &source(net), port, column) {
                        inner.insert(net.clone());
                    }
                }
            }
        }
        if (inner.len(), kept.iter().filter(|keep| **keep).count()) == before {
            break;
        }
    }

    // OFFSET SOURCE
    let isolation: Vec<usize> = (0..devices.len())
        .filter(|&index| {
            let device = &devices[index];
            kept[index] && device.nodes[1] == s_en && device.rest.contains("pfet") && (device.nodes[0] == sa_bl || device.nodes[2] == sa_bl)
        })
        .collect();
    if isolation.len() != 1 {
        bail!("port {port}: {} isolation devices between {sa_bl} and the latch, where one was expected", isolation.len());
    }
    let offset_node = format!("sa_in{port}");

    let prefix = |net: &str| if inner.contains(net) { format!("b{port}_{net}") } else { net.to_string() };
    let mut lines = Vec::new();
    let mut driven = BTreeSet::new();
    let mut count = 0;
    for (index, device) in devices.iter().enumerate() {
        if !kept[index] {
            continue;
        }
        count += 1;
        let nodes: Vec<String> = device
            .nodes
            .iter()
            .enumerate()
            .map(|(terminal, net)| {
                if index == isolation[0] && terminal != 1 && *net == sa_bl {
                    return format!("b{port}_{offset_node}");
                }
                if !inner.contains(net) && !SUPPLIES.contains(&net.as_str()) {
                    driven.insert(net.clone());
                }
                prefix(net)
            })
            .collect();
        lines.push(format!("Xb{port}_{} {} {}", &device.name[1..], nodes.join(" "), device.rest));
    }
    let mut capacitor_count = 0;
    for [name, a, b, value] in &capacitors {
        if !(inner.contains(a) || inner.contains(b)) {
            continue;
        }
        capacitor_count += 1;
        for net in [a, b] {
            if !inner.contains(net) && !SUPPLIES.contains(&net.as_str()) {
                driven.insert(net.clone());
            }
        }
        lines.push(format!("Cb{port}_{} {} {} {value}", &name[1..], prefix(a), prefix(b)));
    }
    lines.push(format!("Voffset{port} b{port}_{offset_node} b{port}_{sa_bl} dc 0"));
    let read_cells: Vec<&String> = names.keys().filter(|net| net.starts_with("q_r") || net.starts_with("qb_r")).collect();
    if read_cells.is_empty() {
        bail!("the replica names no storage node of a read row (q_r*, qb_r*)");
    }
    for net in [format!("dout{port}"), format!("latch{port}"), format!("latch_bar{port}")].iter().chain(read_cells.into_iter()) {
        if !inner.contains(net) {
            bail!("port {port}: the bench does not reach {net}");
        }
    }
    Ok(Bench { port, column, lines, inner, driven, devices: count, capacitors: capacitor_count })
}

// DRIVEN WAVEFORMS

/// Time points and one column per net, as `wrdata` writes them (a time column before each).
#[derive(Debug, Clone)]
pub struct Waves {
    pub time: Vec<f64>,
    pub nets: Vec<String>,
    pub values: Vec<Vec<f64>>,
}

pub const WAVE_BEGIN: &str = "margin waveforms begin";
pub const WAVE_END: &str = "margin waveforms end";

/// Reads the waveforms that a waveform deck printed between its markers.
pub fn read_waves(log: &str, nets: &[String]) -> Result<Waves> {
    let begin = log.lines().position(|line| line.trim() == WAVE_BEGIN).ok_or_else(|| anyhow!("the log has no line '{WAVE_BEGIN}'"))?;
    let end = log.lines().position(|line| line.trim() == WAVE_END).ok_or_else(|| anyhow!("the log has no line '{WAVE_END}', so the waveforms are cut short"))?;
    let mut waves = Waves { time: Vec::new(), nets: nets.to_vec(), values: vec![Vec::new(); nets.len()] };
    for (number, line) in log.lines().enumerate().take(end).skip(begin + 1) {
        let numbers: Vec<f64> = line.split_whitespace().map(|field| field.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| anyhow!("log line {}: '{line}' is not a row of numbers", number + 1))?;
        if numbers.len() != 2 * nets.len() || numbers.iter().any(|value| !value.is_finite()) {
            bail!("log line {}: {} numbers where {} were expected", number + 1, numbers.len(), 2 * nets.len());
        }
        let time = numbers[0];
        if numbers.chunks(2).any(|pair| pair[0] != time) || waves.time.last().is_some_and(|last| time <= *last) {
            bail!("log line {}: the time column does not rise or does not agree across nets", number + 1);
        }
        waves.time.push(time);
        for (column, pair) in numbers.chunks(2).enumerate() {
            waves.values[column].push(pair[1]);
        }
    }
    if waves.time.len() < 2 {
        bail!("the waveforms hold {} time points", waves.time.len());
    }
    Ok(waves)
}

/// Time points kept for the piecewise-linear sources: every net lies within `tolerance` of the
/// straight line between two kept points. The points are shared, because ngspice places a
/// breakpoint at every corner of every source and separate points for each net took 4,931
/// time points against 2,635 shared in a probe at ff_n40C_1v95.
pub fn shared_points(waves: &Waves, tolerance: f64) -> Vec<usize> {
    let count = waves.time.len();
    let fits = |from: usize, to: usize| {
        waves.values.iter().all(|values| {
            (from + 1..to).all(|index| {
                let fraction = (waves.time[index] - waves.time[from]) / (waves.time[to] - waves.time[from]);
                (values[from] + (values[to] - values[from]) * fraction - values[index]).abs() <= tolerance
            })
        })
    };
    let mut kept = vec![0];
    let mut from = 0;
    while from < count - 1 {
        let mut to = from + 1;
        let mut stride = 1;
        while to + stride < count && fits(from, to + stride) {
            to += stride;
            stride *= 2;
        }
        while stride > 1 {
            stride /= 2;
            if to + stride < count && fits(from, to + stride) {
                to += stride;
            }
        }
        kept.push(to);
        from = to;
    }
    kept
}

/// Source lines that drive `nets` with their waveforms, and the count of their shared time
/// points.
pub fn drive_text(waves: &Waves, nets: &BTreeSet<String>, tolerance: f64) -> Result<(String, usize)> {
    let mut chosen = Waves { time: waves.time.clone(), nets: Vec::new(), values: Vec::new() };
    for net in nets {
        let column = waves.nets.iter().position(|name| name == net).with_context(|| format!("no waveform of driven net {net}"))?;
        chosen.nets.push(net.clone());
        chosen.values.push(waves.values[column].clone());
    }
    let points = shared_points(&chosen, tolerance);
    let mut text = format!("* {} driven nets, {} shared time points within {} mV\n", nets.len(), points.len(), tolerance * 1e3);
    for (net, values) in chosen.nets.iter().zip(&chosen.values) {
        let pairs: Vec<String> = points.iter().map(|&index| format!("{:.6e} {:.6e}", chosen.time[index], values[index])).collect();
        text.push_str(&format!("Vdrive_{net} {net} 0 pwl({})\n", pairs.join(" ")));
    }
    Ok((text, points.len()))
}

// SEARCH

/// Samples of CI's Monte Carlo; a release runs 200.
pub const CI_SAMPLES: usize = 50;

/// Largest offset tried, in mV; the bisection then halves it down to 1 mV.
pub const LIMIT_MV: i64 = 2048;
pub const STEPS: usize = 2 + LIMIT_MV.ilog2() as usize;

/// The read whose margin a search finds: the read of '0' after a '1', which a positive
/// offset on the `sa_bl` side pushes towards '1', or the read of '1' after a '0', pushed by a
/// negative offset.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Read {
    ZeroAfterOne,
    OneAfterZero,
}

impl Read {
    pub const BOTH: [Read; 2] = [Read::ZeroAfterOne, Read::OneAfterZero];

    pub fn sign(self) -> i64 {
        match self {
            Read::ZeroAfterOne => 1,
            Read::OneAfterZero => -1,
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            Read::ZeroAfterOne => "'0' after '1'",
            Read::OneAfterZero => "'1' after '0'",
        }
    }
}

/// One simulated offset of a search and whether the sequence passed there.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trial {
    pub offset_mv: i64,
    pub passed: bool,
}

/// What a sample's search gives.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Margin {
    /// The least offset, in mV, at which the sequence fails.
    Fails(i64),
    /// The sequence fails with no offset added.
    FailsAtZero,
    /// The sequence still passes at the limit, so the search does not bracket.
    NoBracket,
}

impl Margin {
    pub fn value(self) -> Option<f64> {
        match self {
            Margin::Fails(offset) => Some(offset as f64),
            _ => None,
        }
    }
}

/// Replays a search: zero first, then the limit, then bisection to 1 mV. The offsets that the
/// deck tried must be exactly the ones this replay asks for, so that the deck's own
/// bisection cannot depart from ours unnoticed.
pub fn replay(trials: &[Trial]) -> Result<Margin> {
    if trials.len() != STEPS {
        bail!("{} trials where a search has {STEPS}", trials.len());
    }
    let expected_first = [0, LIMIT_MV];
    for (index, expected) in expected_first.iter().enumerate() {
        if trials[index].offset_mv != *expected {
            bail!("trial {index} is at {} mV where the search tries {expected} mV", trials[index].offset_mv);
        }
    }
    let (mut passing, mut failing) = (0, LIMIT_MV);
    for (index, trial) in trials.iter().enumerate().skip(2) {
        let middle = (passing + failing) / 2;
        if trial.offset_mv != middle {
            bail!("trial {index} is at {} mV where the bisection between {passing} and {failing} mV tries {middle} mV", trial.offset_mv);
        }
        if trial.passed {
            passing = middle;
        } else {
            failing = middle;
        }
    }
    if failing - passing != 1 {
        bail!("the bisection ended {} mV wide", failing - passing);
    }
    Ok(if !trials[0].passed {
        Margin::FailsAtZero
    } else if trials[1].passed {
        Margin::NoBracket
    } else {
        Margin::Fails(failing)
    })
}

// RULE

/// Upper 95 % confidence bound of a normal sigma over its sample sigma, for `samples`
/// samples, by the Wilson-Hilferty form of the chi-square quantile.
pub fn sigma_bound_factor(samples: usize) -> f64 {
    let freedom = (samples - 1) as f64;
    let z = -1.644_853_6;
    let spread = 2.0 / (9.0 * freedom);
    let quantile = freedom * (1.0 - spread + z * spread.sqrt()).powi(3);
    (freedom / quantile).sqrt()
}

/// Margin in bounds of sigma that every read path needs, so that all 256 read paths of a
/// macro resolve in 99.9 % of macros.
pub const RULE_BOUNDS: f64 = 4.47;
/// Distance below the mean, in bounds of sigma, past which the least sample shows a tail
/// that is not normal.
pub const TAIL_BOUNDS: f64 = 3.3;

/// The rule applied to the margins of one read path over its samples.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub samples: usize,
    pub failing: usize,
    pub mean_mv: f64,
    pub sigma_mv: f64,
    pub bound_mv: f64,
    pub least_mv: f64,
    pub problems: Vec<String>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.problems.is_empty()
    }

    /// The mean margin in bounds of sigma.
    pub fn bounds(&self) -> f64 {
        self.mean_mv / self.bound_mv
    }

    /// The figures of the rule in one phrase, for logs and the pending list.
    pub fn summary(&self) -> String {
        format!(
            "mean {:.1} mV, sigma {:.2} mV, {:.2} bounds of sigma, least {:.0} mV, {} of {} samples failing",
            self.mean_mv,
            self.sigma_mv,
            self.bounds(),
            self.least_mv,
            self.failing,
            self.samples
        )
    }
}

pub fn judge(margins: &[Margin]) -> Result<Verdict> {
    if margins.len() < 2 {
        bail!("{} samples cannot give a sigma", margins.len());
    }
    let values: Vec<f64> = margins.iter().filter_map(|margin| margin.value()).collect();
    let failing = margins.len() - values.len();
    let mut problems = Vec::new();
    if failing > 0 {
        problems.push(format!("{failing} of {} samples fail", margins.len()));
    }
    let (mut mean, mut sigma, mut least) = (f64::NAN, f64::NAN, f64::NAN);
    if values.len() >= 2 {
        mean = values.iter().sum::<f64>() / values.len() as f64;
        sigma = (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
        least = values.iter().copied().fold(f64::INFINITY, f64::min);
    }
    let bound = sigma * sigma_bound_factor(margins.len());
    if values.len() >= 2 {
        if sigma < 1.0 {
            problems.push(format!("the margins spread by {sigma:.2} mV, under the search's 1 mV, so the samples do not carry the mismatch"));
        }
        if mean < RULE_BOUNDS * bound {
            problems.push(format!("the mean margin {mean:.1} mV is {:.2} bounds of sigma, under {RULE_BOUNDS}", mean / bound));
        }
        if mean - least > TAIL_BOUNDS * bound {
            problems.push(format!("the least sample {least:.1} mV lies {:.2} bounds below the mean, past {TAIL_BOUNDS}", (mean - least) / bound));
        }
    }
    Ok(Verdict { samples: margins.len(), failing, mean_mv: mean, sigma_mv: sigma, bound_mv: bound, least_mv: least, problems })
}

// DECKS

const MARGIN_TEMPLATE: &str = include_str!("../decks/margin.sp");

/// Seeds of a corner's samples: fixed, and the same at every corner, so that a sample is the
/// same draw wherever it runs.
pub fn seeds(samples: usize) -> Vec<u64> {
    (1..=samples as u64).collect()
}

/// The Monte Carlo deck of a block of samples at one corner: the benches of `ports` share the
/// deck, each with its own devices and so its own mismatch draw.
#[allow(clippy::too_many_arguments)]
pub fn margin_deck(kit: &Kit, corner: &Corner, name: &str, benches: &[&Bench], bench_file: &Path, drive_file: &Path, held: &[Held], nodeset: &BTreeMap<String, f64>, timing: &Timing, step: f64, load: f64, seeds: &[u64], reads: &[Read], nominal: bool) -> Result<Job> {
    let vdd = corner.vdd;
    let mut held_lines = Vec::new();
    let mut nodeset_lines = Vec::new();
    for bench in benches {
        let held_here: BTreeSet<&str> = held.iter().map(|state| state.net.as_str()).filter(|net| bench.inner.contains(*net)).collect();
        for state in held.iter().filter(|state| bench.inner.contains(&state.net)) {
            held_lines.push(format!(".ic v(b{}_{})={}", bench.port, state.net, if state.high { vdd } else { 0.0 }));
        }
        for net in &bench.inner {
            if held_here.contains(net.as_str()) {
                continue;
            }
            let level = nodeset.get(net).with_context(|| format!("no start level of bench net {net}"))?;
            nodeset_lines.push(format!(".nodeset v(b{}_{net})={level:.6e}", bench.port));
        }
    }
    let ports: Vec<usize> = benches.iter().map(|bench| bench.port).collect();
    let text = minijinja::Environment::new().template_from_str(MARGIN_TEMPLATE)?.render(minijinja::context! {
        corner => corner.name,
        models => kit.model_library().to_string_lossy(),
        section => if nominal { corner.process.clone() } else { format!("{}_mm", corner.process) },
        temp => corner.temp,
        vdd => vdd,
        low => 0.1 * vdd,
        high_level => 0.9 * vdd,
        drive => drive_file.to_string_lossy(),
        benches => bench_file.to_string_lossy(),
        load => format!("{load:.6e}"),
        held => held_lines,
        nodesets => nodeset_lines,
        ports => ports,
        reads => reads.iter().map(|read| *read as usize).collect::<Vec<_>>(),
        seeds => seeds,
        steps => STEPS,
        limit => LIMIT_MV,
        time_step => format!("{step:.6e}"),
        zero_fall => format!("{:.6e}", timing.zero_fall),
        zero_rise => format!("{:.6e}", timing.zero_rise),
        fall => format!("{:.6e}", timing.fall),
        rise => format!("{:.6e}", timing.rise),
    })?;
    let mut expected = Vec::new();
    for sample in 0..seeds.len() {
        expected.push(Expect::new(step_point(sample, Read::ZeroAfterOne, 0), "seed"));
        for &read in reads {
            for step in 0..STEPS {
                for port in &ports {
                    let point = step_point(sample, read, step);
                    expected.push(Expect::new(point, &format!("offset{port}")));
                    expected.push(Expect::new(point, &format!("zero{port}")));
                    if read == Read::OneAfterZero {
                        expected.push(Expect::new(point, &format!("one{port}")));
                    }
                }
            }
        }
    }
    Ok(Job { name: name.to_string(), deck: text, expected, windows: Vec::new() })
}

/// Point index of a search step in a margin deck's output.
pub fn step_point(sample: usize, read: Read, step: usize) -> usize {
    (sample * 2 + read as usize) * STEPS + step
}

/// The margins of every sample, port and read that a margin deck printed, with the trials of
/// each search replayed. A missing or wrong seed, a missing level or offset, and a search
/// that departs from the replay are errors.
pub fn margins(values: &Values, deck: &str, seeds: &[u64], ports: &[usize], reads: &[Read], vdd: f64) -> Result<BTreeMap<(usize, Read), Vec<(u64, Margin, Vec<Trial>)>>> {
    let mut found: BTreeMap<(usize, Read), Vec<(u64, Margin, Vec<Trial>)>> = BTreeMap::new();
    for (sample, seed) in seeds.iter().enumerate() {
        let printed = values.get(step_point(sample, Read::ZeroAfterOne, 0), "seed").with_context(|| format!("deck {deck}: sample {sample} prints no seed"))?;
        if printed != *seed as f64 {
            bail!("deck {deck}: sample {sample} ran with seed {printed} where {seed} was set");
        }
        for port in ports {
            for &read in reads {
                let mut trials = Vec::new();
                for step in 0..STEPS {
                    let point = step_point(sample, read, step);
                    let get = |name: &str| values.get(point, &format!("{name}{port}")).with_context(|| format!("deck {deck}: seed {seed}, port {port}, read of {}, trial {step} prints no {name}{port}", read.describe()));
                    let offset = get("offset")?;
                    let zero = get("zero")?;
                    let passed = match read {
                        Read::ZeroAfterOne => zero < 0.1 * vdd,
                        Read::OneAfterZero => zero < 0.1 * vdd && get("one")? > 0.9 * vdd,
                    };
                    let offset_mv = offset.round() as i64;
                    if (offset - offset_mv as f64).abs() > 1e-6 {
                        bail!("deck {deck}: seed {seed}, port {port}: offset {offset} mV is not a whole number of mV");
                    }
                    trials.push(Trial { offset_mv, passed });
                }
                let margin = replay(&trials).with_context(|| format!("deck {deck}: seed {seed}, port {port}, read of {}", read.describe()))?;
                found.entry((*port, read)).or_default().push((*seed, margin, trials));
            }
        }
    }
    Ok(found)
}

// SECOND CALCULATION

const THRESHOLD_TEMPLATE: &str = include_str!("../decks/threshold.sp");

/// Devices of the second calculation: the latch's cross-coupled NMOS pair and one mux
/// device, at the sizes of the kit's `sense_amp` and `column_mux`.
pub const THRESHOLD_DEVICES: [(&str, &str, f64, f64); 3] = [("latch_a", "nfet_01v8", 0.65, 0.15), ("latch_b", "nfet_01v8", 0.65, 0.15), ("mux", "nfet_01v8", 2.88, 0.15)];

/// A DC Monte Carlo of the thresholds of `THRESHOLD_DEVICES` at `seeds`, each a
/// diode-connected device at 100 nA times W/L.
pub fn threshold_deck(kit: &Kit, corner: &Corner, name: &str, seeds: &[u64]) -> Result<Job> {
    let devices: Vec<minijinja::Value> = THRESHOLD_DEVICES
        .iter()
        .map(|(device, model, w, l)| minijinja::context! { name => device, model => model, w => w, l => l, current => format!("{:.6e}", 100e-9 * w / l) })
        .collect();
    let text = minijinja::Environment::new().template_from_str(THRESHOLD_TEMPLATE)?.render(minijinja::context! {
        corner => corner.name,
        models => kit.model_library().to_string_lossy(),
        section => format!("{}_mm", corner.process),
        temp => corner.temp,
        devices => devices,
        seeds => seeds,
    })?;
    let mut expected = Vec::new();
    for sample in 0..seeds.len() {
        expected.push(Expect::new(sample, "seed"));
        for (device, ..) in THRESHOLD_DEVICES {
            expected.push(Expect::new(sample, &format!("vt_{device}")));
        }
    }
    Ok(Job { name: name.to_string(), deck: text, expected, windows: Vec::new() })
}

/// Sample sigma of `values`.
pub fn sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 || values.iter().any(|value| !value.is_finite()) {
        bail!("{} values cannot give a sigma", values.len());
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok((values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt())
}

/// The threshold spreads that a DC Monte Carlo printed, in mV: the sigma of the latch pair's
/// difference and of the mux device's threshold, and the two combined as independent terms.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub latch_pair_mv: f64,
    pub mux_mv: f64,
    pub combined_mv: f64,
}

pub fn spread(values: &Values, deck: &str, seeds: &[u64]) -> Result<Spread> {
    let (mut pair, mut mux) = (Vec::new(), Vec::new());
    for (sample, seed) in seeds.iter().enumerate() {
        let get = |name: &str| values.get(sample, name).with_context(|| format!("deck {deck}: sample {sample} prints no {name}"));
        if get("seed")? != *seed as f64 {
            bail!("deck {deck}: sample {sample} ran with another seed than {seed}");
        }
        pair.push((get("vt_latch_a")? - get("vt_latch_b")?) * 1e3);
        mux.push(get("vt_mux")? * 1e3);
    }
    let (latch_pair_mv, mux_mv) = (sigma(&pair)?, sigma(&mux)?);
    Ok(Spread { latch_pair_mv, mux_mv, combined_mv: latch_pair_mv.hypot(mux_mv) })
}

/// Largest departure of a margin's sigma from the combined threshold spread.
pub const SECOND_TOLERANCE: f64 = 0.3;

/// Whether a margin's sigma lies within `SECOND_TOLERANCE` of the combined spread.
pub fn agrees(margin_sigma_mv: f64, spread: &Spread) -> bool {
    (margin_sigma_mv / spread.combined_mv - 1.0).abs() <= SECOND_TOLERANCE
}

// REPORT

/// Counts of the margins in bins of `width` mV, from the bin of the least margin on.
pub fn histogram(values: &[f64], width: f64) -> Vec<(f64, usize)> {
    if values.is_empty() {
        return Vec::new();
    }
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let first = (least / width).floor() * width;
    let bins = ((most - first) / width).floor() as usize + 1;
    let mut counts = vec![0; bins];
    for value in values {
        counts[((value - first) / width).floor() as usize] += 1;
    }
    counts.into_iter().enumerate().map(|(index, count)| (first + index as f64 * width, count)).collect()
}

pub fn report(study: &crate::flow::MarginStudy, run: &str) -> String {
    let mut text = format!("# Read margin at {}{}\n\n", study.corner, if study.nominal { ", without mismatch" } else { "" });
    text.push_str(&format!(
        "Run {run}, generated by `axle margin`. The benches are cut from the replica of scenario A and driven by its check deck at {} ns high ({} driven nets on {} shared time points). {} A margin is the least offset, in series with the sense amplifier's `sa_bl` input, at which the sample fails the sequence, found by bisection to 1 mV up to {LIMIT_MV} mV. The decks took {:.0} s of one core in this run{}.\n\n",
        study.high_ns,
        study.driven,
        study.points,
        if study.nominal { "The decks take the corner's section without mismatch." } else { "Each sample draws the kit's mismatch (the corner's `_mm` section) from its seed." },
        study.seconds,
        if study.cached > 0 { format!(", where {} of its {} decks came from the simulation cache and count only their lookup", study.cached, study.jobs.len()) } else { String::new() }
    ));
    text.push_str(&if study.replica_failed.is_empty() {
        "The replica's check deck reads on both ports at these phases.\n\n".to_string()
    } else {
        format!("The replica's check deck fails at these phases: {}.\n\n", study.replica_failed.join(", "))
    });
    text.push_str("| port | bench | devices | capacitors | driven nets |\n|---|---|---|---|---|\n");
    for bench in &study.benches {
        text.push_str(&format!("| {} | column {} | {} | {} | {} |\n", bench.port, bench.column, bench.devices, bench.capacitors, bench.driven.len()));
    }
    text.push_str("\n| port | read | samples | failing | mean (mV) | sigma (mV) | bound of sigma (mV) | mean in bounds | least (mV) | least below mean in bounds | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for ((port, read), verdict) in &study.verdicts {
        text.push_str(&format!(
            "| {port} | {} | {} | {} | {:.1} | {:.2} | {:.2} | {:.1} | {:.0} | {:.2} | {} |\n",
            read.describe(),
            verdict.samples,
            verdict.failing,
            verdict.mean_mv,
            verdict.sigma_mv,
            verdict.bound_mv,
            verdict.bounds(),
            verdict.least_mv,
            (verdict.mean_mv - verdict.least_mv) / verdict.bound_mv,
            if verdict.passed() { "passes".to_string() } else { verdict.problems.join("; ") }
        ));
    }
    if let Some(spread) = &study.spread {
        text.push_str(&format!(
            "\n## Second calculation\n\nA DC Monte Carlo at the same seeds of the latch's cross-coupled NMOS pair and of one mux device (`nfet_01v8`, 0.65/0.15 and 2.88/0.15 um, each diode-connected at 100 nA times W/L) gives a sigma of {:.2} mV for the pair's threshold difference and {:.2} mV for the mux device's threshold, {:.2} mV combined as independent terms. Each margin's sigma must lie within {:.0} % of it.\n\n| port | read | margin sigma (mV) | ratio | agrees |\n|---|---|---|---|---|\n",
            spread.latch_pair_mv, spread.mux_mv, spread.combined_mv, SECOND_TOLERANCE * 100.0
        ));
        for ((port, read), verdict) in &study.verdicts {
            text.push_str(&format!("| {port} | {} | {:.2} | {:.2} | {} |\n", read.describe(), verdict.sigma_mv, verdict.sigma_mv / spread.combined_mv, if agrees(verdict.sigma_mv, spread) { "yes" } else { "no" }));
        }
    }
    if study.nominal {
        text.push_str("\n| port | read | margin without mismatch |\n|---|---|---|\n");
        for ((port, read), rows) in &study.samples {
            for (_, margin, _) in rows {
                let shown = match margin {
                    Margin::Fails(offset) => format!("{offset} mV"),
                    Margin::FailsAtZero => "fails with no offset".to_string(),
                    Margin::NoBracket => format!("passes at {LIMIT_MV} mV"),
                };
                text.push_str(&format!("| {port} | {} | {shown} |\n", read.describe()));
            }
        }
        return text;
    }
    for ((port, read), rows) in &study.samples {
        let values: Vec<f64> = rows.iter().filter_map(|(_, margin, _)| margin.value()).collect();
        text.push_str(&format!("\n## Port {port}, read of {}\n\n", read.describe()));
        let failing: Vec<String> = rows
            .iter()
            .filter(|(_, margin, _)| margin.value().is_none())
            .map(|(seed, margin, _)| format!("seed {seed} ({})", if *margin == Margin::FailsAtZero { "fails with no offset" } else { "passes at the limit" }))
            .collect();
        if !failing.is_empty() {
            text.push_str(&format!("Failing samples: {}.\n\n", failing.join(", ")));
        }
        text.push_str("| from (mV) | samples |\n|---|---|\n");
        for (from, count) in histogram(&values, 5.0) {
            text.push_str(&format!("| {from:.0} | {} {count} |\n", "#".repeat(count)));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn search(threshold: Option<i64>, fails_at_zero: bool) -> Vec<Trial> {
        let passes = |offset: i64| !(fails_at_zero || threshold.is_some_and(|threshold| offset >= threshold));
        let mut trials = vec![Trial { offset_mv: 0, passed: passes(0) }, Trial { offset_mv: LIMIT_MV, passed: passes(LIMIT_MV) }];
        let (mut passing, mut failing) = (0, LIMIT_MV);
        while failing - passing > 1 {
            let middle = (passing + failing) / 2;
            let passed = passes(middle);
            trials.push(Trial { offset_mv: middle, passed });
            if passed {
                passing = middle;
            } else {
                failing = middle;
            }
        }
        trials
    }

    #[test]
    fn a_threshold_is_found_to_one_millivolt() {
        assert_eq!(replay(&search(Some(767), false)).unwrap(), Margin::Fails(767));
        assert_eq!(replay(&search(Some(1), false)).unwrap(), Margin::Fails(1));
        assert_eq!(replay(&search(Some(LIMIT_MV), false)).unwrap(), Margin::Fails(LIMIT_MV));
    }

    #[test]
    fn no_bracket_and_a_failure_at_zero_are_failing_samples() {
        assert_eq!(replay(&search(None, false)).unwrap(), Margin::NoBracket);
        assert_eq!(replay(&search(Some(LIMIT_MV + 1), false)).unwrap(), Margin::NoBracket);
        assert_eq!(replay(&search(Some(300), true)).unwrap(), Margin::FailsAtZero);
        let verdict = judge(&[Margin::Fails(700), Margin::Fails(710), Margin::NoBracket, Margin::FailsAtZero]).unwrap();
        assert_eq!(verdict.failing, 2);
        assert!(!verdict.passed());
    }

    #[test]
    fn a_search_that_departs_from_the_bisection_is_an_error() {
        let mut trials = search(Some(767), false);
        trials[5].offset_mv += 1;
        assert!(replay(&trials).unwrap_err().to_string().contains("trial 5"));
        let mut flipped = search(Some(767), false);
        flipped[4].passed = !flipped[4].passed;
        assert!(replay(&flipped).is_err(), "a verdict that does not match the offsets that follow");
        assert!(replay(&search(Some(767), false)[..STEPS - 1]).is_err());
    }

    #[test]
    fn the_sigma_bound_matches_the_chi_square_table() {
        assert!((sigma_bound_factor(200) - 1.09).abs() < 0.005, "{}", sigma_bound_factor(200));
        assert!((sigma_bound_factor(50) - 1.20).abs() < 0.005, "{}", sigma_bound_factor(50));
    }

    /// Margins of `count` samples with the given mean whose sample sigma is exactly `sigma`.
    fn spread_of(count: usize, mean: f64, sigma: f64) -> Vec<Margin> {
        // Values at +a and -a alternately have a sample sigma of a * sqrt(n / (n - 1)).
        let a = sigma * ((count - 1) as f64 / count as f64).sqrt();
        (0..count).map(|index| Margin::Fails((mean + if index % 2 == 0 { a } else { -a }).round() as i64)).collect()
    }

    #[test]
    fn the_rule_just_inside_and_just_past_its_bound() {
        let factor = sigma_bound_factor(50);
        let sigma = 20.0;
        let needed = RULE_BOUNDS * factor * sigma;
        let inside = judge(&spread_of(50, needed + 2.0, sigma)).unwrap();
        assert!(inside.passed(), "{:?}", inside);
        let past = judge(&spread_of(50, needed - 2.0, sigma)).unwrap();
        assert!(!past.passed());
        assert!(past.problems[0].contains("under 4.47"), "{:?}", past.problems);
    }

    #[test]
    fn one_outlying_sample_fails_the_tail() {
        let mut margins = spread_of(50, 800.0, 10.0);
        let verdict = judge(&margins).unwrap();
        assert!(verdict.passed());
        let limit = verdict.bound_mv * TAIL_BOUNDS;
        margins[7] = Margin::Fails((800.0 - limit - 30.0) as i64);
        let verdict = judge(&margins).unwrap();
        assert!(verdict.problems.iter().any(|problem| problem.contains("past 3.3")), "{:?}", verdict.problems);
    }

    #[test]
    fn the_least_margin_is_judged_in_either_order() {
        let forward = judge(&[Margin::Fails(500), Margin::Fails(510), Margin::Fails(430), Margin::Fails(505)]).unwrap();
        let backward = judge(&[Margin::Fails(505), Margin::Fails(430), Margin::Fails(510), Margin::Fails(500)]).unwrap();
        assert_eq!(forward.least_mv, 430.0);
        assert_eq!(backward.least_mv, 430.0);
        assert_eq!(forward, backward);
    }

    #[test]
    fn waveforms_cut_short_or_garbled_are_errors() {
        let nets = vec!["a".to_string(), "b".to_string()];
        let good = format!("x\n{WAVE_BEGIN}\n0 0 0 1\n1e-9 0.5 1e-9 1\n2e-9 1 2e-9 1\n{WAVE_END}\n");
        let waves = read_waves(&good, &nets).unwrap();
        assert_eq!(waves.time.len(), 3);
        assert!(read_waves(&good.replace(WAVE_END, ""), &nets).is_err());
        assert!(read_waves(&good.replace("0.5", "nan"), &nets).is_err());
        assert!(read_waves(&good.replace("1e-9 0.5 1e-9 1", "1e-9 0.5"), &nets).is_err());
        assert!(read_waves(&good.replace("0.5", "0,5"), &nets).is_err());
    }

    #[test]
    fn the_second_calculation_just_inside_and_just_past_thirty_percent() {
        let spread = Spread { latch_pair_mv: 12.0, mux_mv: 5.0, combined_mv: 13.0 };
        assert!(agrees(13.0 * 1.29, &spread));
        assert!(!agrees(13.0 * 1.31, &spread));
        assert!(agrees(13.0 * 0.71, &spread));
        assert!(!agrees(13.0 * 0.69, &spread));
        assert!(!agrees(26.0, &spread), "a doubled sigma");
    }

    #[test]
    fn a_missing_threshold_or_seed_is_an_error() {
        let mut values = Values::default();
        for sample in 0..3 {
            values.insert(sample, "seed", (sample + 1) as f64);
            values.insert(sample, "vt_latch_a", 0.40 + 0.01 * sample as f64);
            values.insert(sample, "vt_latch_b", 0.41);
            values.insert(sample, "vt_mux", 0.45 - 0.002 * sample as f64);
        }
        let found = spread(&values, "t", &[1, 2, 3]).unwrap();
        assert!((found.latch_pair_mv - 10.0).abs() < 1e-9, "{found:?}");
        assert!((found.mux_mv - 2.0).abs() < 1e-9, "{found:?}");
        assert!(spread(&values, "t", &[1, 2, 4]).is_err(), "a wrong seed");
        values.remove(1, "vt_mux");
        assert!(spread(&values, "t", &[1, 2, 3]).is_err(), "a missing threshold");
    }

    const REPLICA: &str = "* a replica with one bit of port 0
Xm1 bl0 vccd1 sa_bl0 vssd1 sky130_fd_pr__nfet_01v8 w=2.88 l=0.15
Xm2 br0 vccd1 sa_br0 vssd1 sky130_fd_pr__nfet_01v8 w=2.88 l=0.15
Xm3 n31 vssd1 sa_bl0 vssd1 sky130_fd_pr__nfet_01v8 w=2.88 l=0.15
Xm4 sa_bl0 s_en0 latch0 vccd1 sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xm5 latch_bar0 s_en0 sa_br0 vccd1 sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xm6 tail latch_bar0 latch0 vssd1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xm7 latch_bar0 latch0 tail vssd1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xm8 vssd1 s_en0 tail vssd1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xm9 vccd1 latch_bar0 dout0 vccd1 sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xm10 dout0 latch_bar0 vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xm11 bl0 wl0 q_r64 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
Xm12 br0 wl0 qb_r64 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
Xm13 vssd1 qb_r64 q_r64 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
Xm14 vssd1 q_r64 qb_r64 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
Xm15 bl1 wl1 q_r64 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
Xm16 bl0 n60 n50 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=126
Xm17 vssd1 n51 n50 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=126
Xm18 n70 n71 n72 vssd1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 bl0 n23 1e-15
C2 n70 n72 1e-15
C3 sa_bl0 0 2e-15
";

    fn replica_names() -> BTreeMap<String, String> {
        [
            ("bl0", "xbank0/bl_0_30"),
            ("br0", "xbank0/br_0_30"),
            ("bl1", "xbank0/bl_1_30"),
            ("n31", "xbank0/bl_0_31"),
            ("n23", "xbank0/bl_0_29"),
            ("q_r64", "xbank0/xbitcell_array/xbitcell_array/xcell_r64_c30/q"),
            ("qb_r64", "xbank0/xbitcell_array/xbitcell_array/xcell_r64_c30/qb"),
            ("n50", "xbank0/xbitcell_array/xbitcell_array/xcell_r3_c30/q"),
            ("n51", "xbank0/xbitcell_array/xbitcell_array/xcell_r3_c30/qb"),
        ]
        .iter()
        .map(|(deck, source)| (deck.to_string(), source.to_string()))
        .collect()
    }

    #[test]
    fn the_bench_keeps_the_mechanism_and_drives_the_rest() {
        let bench = cut(REPLICA, &replica_names(), 0).unwrap();
        assert_eq!(bench.column, 30);
        for net in ["sa_bl0", "sa_br0", "latch0", "latch_bar0", "tail", "dout0", "bl0", "br0", "q_r64", "qb_r64"] {
            assert!(bench.inner.contains(net), "{net} is not inner");
        }
        // The partner column's bitline, the other port's, a cell that is not read, the
        // controls and a net coupled only by capacitance are driven.
        for net in ["n31", "bl1", "n50", "n60", "wl0", "wl1", "s_en0", "n23"] {
            assert!(bench.driven.contains(net), "{net} is not driven");
        }
        assert!(!bench.driven.contains("n51") && !bench.inner.contains("n51"), "the unread cell's inverter is left out");
        assert_eq!(bench.devices, 16, "{:#?}", bench.lines);
        assert!(!bench.lines.iter().any(|line| line.contains("n70")), "a device away from the mechanism is left out");
        assert!(bench.lines.contains(&"Xb0_m4 b0_sa_in0 s_en0 b0_latch0 vccd1 sky130_fd_pr__pfet_01v8 w=2 l=0.15".to_string()), "{:#?}", bench.lines);
        assert!(bench.lines.contains(&"Voffset0 b0_sa_in0 b0_sa_bl0 dc 0".to_string()));
        assert!(bench.lines.contains(&"Cb0_1 b0_bl0 n23 1e-15".to_string()));
    }

    #[test]
    fn a_bench_without_its_isolation_device_or_read_cell_is_an_error() {
        let no_isolation = REPLICA.replace("Xm4 sa_bl0 s_en0 latch0", "Xm4 sa_bl0 vssd1 latch0");
        assert!(cut(&no_isolation, &replica_names(), 0).unwrap_err().to_string().contains("isolation"));
        let mut names = replica_names();
        names.insert("q_r62".into(), "xbank0/xbitcell_array/xbitcell_array/xcell_r62_c30/q".into());
        assert!(cut(REPLICA, &names, 0).unwrap_err().to_string().contains("q_r62"));
        assert!(cut(&format!("{REPLICA}R1 a b 1k\n"), &replica_names(), 0).is_err(), "a line of another kind");
    }

    fn printed_search(values: &mut Values, sample: usize, port: usize, read: Read, threshold: i64) {
        for (step, trial) in search(Some(threshold), false).iter().enumerate() {
            let point = step_point(sample, read, step);
            values.insert(point, &format!("offset{port}"), trial.offset_mv as f64);
            let fails = !trial.passed;
            match read {
                Read::ZeroAfterOne => {
                    values.insert(point, &format!("zero{port}"), if fails { 1.6 } else { 0.03 });
                }
                Read::OneAfterZero => {
                    values.insert(point, &format!("zero{port}"), 0.03);
                    values.insert(point, &format!("one{port}"), if fails { 0.02 } else { 1.6 });
                }
            }
        }
    }

    #[test]
    fn margins_are_read_from_the_printed_trials() {
        let mut values = Values::default();
        for (sample, seed) in [7u64, 8].iter().enumerate() {
            values.insert(step_point(sample, Read::ZeroAfterOne, 0), "seed", *seed as f64);
            printed_search(&mut values, sample, 1, Read::ZeroAfterOne, 600 + sample as i64);
            printed_search(&mut values, sample, 1, Read::OneAfterZero, 290);
        }
        let found = margins(&values, "t", &[7, 8], &[1], &Read::BOTH, 1.6).unwrap();
        let zero: Vec<Margin> = found[&(1, Read::ZeroAfterOne)].iter().map(|row| row.1).collect();
        assert_eq!(zero, vec![Margin::Fails(600), Margin::Fails(601)]);
        assert_eq!(found[&(1, Read::OneAfterZero)][1].1, Margin::Fails(290));

        let mut wrong_seed = values.clone();
        wrong_seed.insert(step_point(1, Read::ZeroAfterOne, 0), "seed", 9.0);
        assert!(margins(&wrong_seed, "t", &[7, 8], &[1], &Read::BOTH, 1.6).is_err());
        let mut no_seed = values.clone();
        no_seed.remove(step_point(0, Read::ZeroAfterOne, 0), "seed");
        assert!(margins(&no_seed, "t", &[7, 8], &[1], &Read::BOTH, 1.6).is_err());
        let mut cut_short = values.clone();
        cut_short.remove(step_point(1, Read::OneAfterZero, STEPS - 1), "one1");
        assert!(margins(&cut_short, "t", &[7, 8], &[1], &Read::BOTH, 1.6).is_err());
        let mut fraction = values.clone();
        fraction.insert(step_point(0, Read::ZeroAfterOne, 4), "offset1", 150.5);
        assert!(margins(&fraction, "t", &[7, 8], &[1], &Read::BOTH, 1.6).is_err());
    }

    #[test]
    fn equal_margins_do_not_pass_the_rule() {
        let verdict = judge(&vec![Margin::Fails(700); 50]).unwrap();
        assert!(!verdict.passed());
        assert!(verdict.problems.iter().any(|problem| problem.contains("do not carry the mismatch")), "{:?}", verdict.problems);
    }

    #[test]
    fn the_histogram_counts_every_margin_once() {
        let bins = histogram(&[701.0, 703.0, 712.0, 699.0], 5.0);
        assert_eq!(bins, vec![(695.0, 1), (700.0, 2), (705.0, 0), (710.0, 1)]);
    }

    #[test]
    fn shared_points_keep_every_corner_of_every_net() {
        let waves = Waves {
            time: (0..11).map(|index| index as f64).collect(),
            nets: vec!["ramp".into(), "step".into()],
            values: vec![(0..11).map(|index| index as f64).collect(), (0..11).map(|index| if index < 6 { 0.0 } else { 1.0 }).collect()],
        };
        assert_eq!(shared_points(&waves, 1e-3), vec![0, 5, 6, 10]);
    }
}
