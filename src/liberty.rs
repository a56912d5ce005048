use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};
use liberty_db::ast::{AttriValues, Attributes};
use liberty_db::{DefaultCtx, Library};

use crate::kit::{Corner, Kit, MACRO};

/// Timing type of the read arc, as in the shipped file.
pub const READ_EDGE: &str = "falling_edge";
/// Timing type of the return-to-zero arc that carries the fall.
pub const RETURN_EDGE: &str = "rising_edge";

// OUR TABLES

/// One delay or slew table: `index_1` input transition (ns), `index_2` load (pF), `values[i][j]` in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        for (name, index) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            ensure!(!index.is_empty(), "{name} is empty");
            ensure!(index.iter().all(|x| x.is_finite()), "{name} has a value that is not a number");
            ensure!(
                index.windows(2).all(|pair| pair[0] < pair[1]),
                "{name} is not strictly increasing: {index:?}"
            );
        }
        ensure!(
            self.values.len() == self.index_1.len(),
            "{} rows of values for {} points of index_1",
            self.values.len(),
            self.index_1.len()
        );
        for (row, line) in self.values.iter().enumerate() {
            ensure!(
                line.len() == self.index_2.len(),
                "row {row} has {} values for {} points of index_2",
                line.len(),
                self.index_2.len()
            );
            if let Some(column) = line.iter().position(|value| !value.is_finite()) {
                bail!("value at row {row}, column {column} is not a number");
            }
        }
        Ok(())
    }

    /// Bilinear interpolation inside the grid; a point outside it is an error.
    pub fn at(&self, slew: f64, load: f64) -> Result<f64> {
        self.check()?;
        let (row, row_weight) = interval(&self.index_1, slew)
            .with_context(|| format!("slew {slew} ns is outside the table's index_1 {:?}", self.index_1))?;
        let (column, column_weight) = interval(&self.index_2, load)
            .with_context(|| format!("load {load} pF is outside the table's index_2 {:?}", self.index_2))?;

        let value = |i: usize, j: usize| self.values[i][j];
        let next_row = (row + 1).min(self.index_1.len() - 1);
        let next_column = (column + 1).min(self.index_2.len() - 1);
        let low = value(row, column) + (value(row, next_column) - value(row, column)) * column_weight;
        let high = value(next_row, column) + (value(next_row, next_column) - value(next_row, column)) * column_weight;
        Ok(low + (high - low) * row_weight)
    }
}

/// Interval that holds `x` and the weight of its upper end; the last point belongs to the last interval.
fn interval(index: &[f64], x: f64) -> Option<(usize, f64)> {
    let first = *index.first()?;
    let last = *index.last()?;
    if !(x >= first && x <= last) {
        return None;
    }
    if index.len() == 1 {
        return Some((0, 0.0));
    }
    let upper = index.iter().position(|&point| point >= x)?.max(1);
    let lower = upper - 1;
    Some((lower, (x - index[lower]) / (index[upper] - index[lower])))
}

/// Read arcs of one port: the rise after the falling clock edge and the fall after the next rising edge.
#[derive(Debug, Clone)]
pub struct ReadArcs {
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

impl ReadArcs {
    /// Tables with the timing type and table kind they are written under.
    pub fn tables(&self) -> [(&'static str, &'static str, &Table); 4] {
        [
            (READ_EDGE, "cell_rise", &self.cell_rise),
            (READ_EDGE, "rise_transition", &self.rise_transition),
            (RETURN_EDGE, "cell_fall", &self.cell_fall),
            (RETURN_EDGE, "fall_transition", &self.fall_transition),
        ]
    }
}

/// Everything of one corner that comes from our own runs.
#[derive(Debug, Clone)]
pub struct CornerLibrary {
    pub corner: Corner,
    pub arcs: [ReadArcs; 2],                // [0] dout0 against clk0, [1] dout1 against clk1
    pub capacitance: BTreeMap<String, f64>, // input pin or bus name to pF
    pub header: Vec<String>,                // comment lines: generator, run, method notes
    pub pulse_width: Option<(f64, f64)>,    // least high and low times of both clocks, ns
}

impl CornerLibrary {
    /// Output bus, related clock and arcs of each port.
    pub fn ports(&self) -> impl Iterator<Item = (String, String, &ReadArcs)> {
        self.arcs
            .iter()
            .enumerate()
            .map(|(port, arcs)| (format!("dout{port}"), format!("clk{port}"), arcs))
    }
}

// SHIPPED LIBERTY

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct BusType {
    pub name: String,
    pub base_type: String,
    pub data_type: String,
    pub bit_width: usize,
    pub bit_from: usize,
    pub bit_to: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub voltage_name: String,
    pub pg_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Memory {
    pub kind: String,
    pub address_width: usize,
    pub word_width: usize,
}

/// One timing group of the shipped file. Its tables serve the kit comparison only.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub tables: Vec<ArcTable>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcTable {
    pub kind: String,
    pub template: String,
    pub table: Table,
}

/// A pin or a bus of the cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub bus_type: Option<String>,
    pub member: Option<String>, // pin group inside the bus, such as dout0[31:0]
    pub direction: String,
    pub clock: bool,
    pub memory_read: Option<String>,            // address
    pub memory_write: Option<(String, String)>, // address, clocked_on
    pub arcs: Vec<Arc>,
}

/// What we take from the shipped Liberty: header, templates, types, cell header and pins.
#[derive(Debug, Clone, PartialEq)]
pub struct KitLiberty {
    pub path: PathBuf,
    pub library_name: String,
    pub name_suffix: String, // after the file stem, such as _lib
    pub delay_model: String,
    pub units: Vec<(String, String)>,
    pub capacitive_load_unit: (String, String),
    pub thresholds: Vec<(String, f64)>,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub defaults: Vec<(String, String)>,
    pub operating_conditions: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub templates: Vec<Template>,
    pub bus_types: Vec<BusType>,
    pub cell: String,
    pub memory: Memory,
    pub interface_timing: bool,
    pub dont_use: bool,
    pub map_only: bool,
    pub dont_touch: bool,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub ports: Vec<Port>,
}

const THRESHOLDS: [&str; 8] = [
    "input_threshold_pct_fall",
    "output_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
];

const UNITS: [(&str, &str); 6] = [
    ("time_unit", "1ns"),
    ("voltage_unit", "1V"),
    ("current_unit", "1mA"),
    ("resistance_unit", "1kohm"),
    ("leakage_power_unit", "1mW"),
    ("pulling_resistance_unit", "1kohm"),
];

impl KitLiberty {
    pub fn read(path: &Path) -> Result<KitLiberty> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the kit Liberty {}", path.display()))?;
        KitLiberty::parse(&text, path).with_context(|| format!("in the kit Liberty {}", path.display()))
    }

    fn parse(text: &str, path: &Path) -> Result<KitLiberty> {
        let library = Library::<DefaultCtx>::parse_lib(text, None)
            .map_err(|error| anyhow::anyhow!("liberty-db cannot parse it: {error}"))?;

        // liberty-db fills in defaults for these, so they are looked for in the text
        let source = strip_comments(text);
        for name in ["delay_model", "time_unit", "voltage_unit"].iter().chain(THRESHOLDS.iter()) {
            ensure!(declared(&source, name), "library attribute {name} is missing");
        }

        let library_name = match library.name.as_slice() {
            [name] => name.clone(),
            _ => bail!("the library group has no single name"),
        };
        let stem = path
            .file_stem()
            .and_then(|stem| stem.to_str())
            .with_context(|| format!("file name {} has no stem", path.display()))?;
        let name_suffix = library_name
            .strip_prefix(stem)
            .with_context(|| format!("library name {library_name} does not start with the file name {stem}"))?
            .to_string();

        // units
        let mut units = vec![
            ("time_unit".to_string(), library.time_unit.to_string()),
            ("voltage_unit".to_string(), library.voltage_unit.to_string()),
        ];
        let current = library.current_unit.context("current_unit is missing")?;
        units.push(("current_unit".into(), current.to_string()));
        let resistance = simple_attribute(&library.attributes, "resistance_unit").context("resistance_unit is missing")?;
        units.push(("resistance_unit".into(), resistance));
        let leakage = library.leakage_power_unit.context("leakage_power_unit is missing")?;
        units.push(("leakage_power_unit".into(), leakage.to_string()));
        let pulling = library.pulling_resistance_unit.context("pulling_resistance_unit is missing")?;
        units.push(("pulling_resistance_unit".into(), pulling.to_string()));
        for ((name, value), (_, wanted)) in units.iter().zip(UNITS) {
            ensure!(value == wanted, "{name} is {value}, our tables are written in {wanted}");
        }
        let capacitive_load_unit = capacitive_unit(&library)?;
        ensure!(
            capacitive_load_unit.0.parse::<f64>().ok() == Some(1.0) && capacitive_load_unit.1.eq_ignore_ascii_case("pf"),
            "capacitive_load_unit is ({}, {}), our tables are written in pF",
            capacitive_load_unit.0,
            capacitive_load_unit.1
        );
        let mut unread: Vec<&String> = library
            .attributes
            .keys()
            .filter(|key| *key != "capacitive_load_unit" && *key != "resistance_unit")
            .collect();
        unread.sort();
        if let Some(key) = unread.first() {
            bail!("library attribute {key} cannot be read ({})", describe(&library.attributes[*key]));
        }

        let thresholds = THRESHOLDS
            .iter()
            .zip([
                library.input_threshold_pct_fall,
                library.output_threshold_pct_fall,
                library.input_threshold_pct_rise,
                library.output_threshold_pct_rise,
                library.slew_lower_threshold_pct_fall,
                library.slew_upper_threshold_pct_fall,
                library.slew_lower_threshold_pct_rise,
                library.slew_upper_threshold_pct_rise,
            ])
            .map(|(name, value)| (name.to_string(), value))
            .collect();

        let nom_process = library.nom_process.context("nom_process is missing")?;
        let nom_voltage = library.nom_voltage.context("nom_voltage is missing")?;
        let nom_temperature = library.nom_temperature.context("nom_temperature is missing")?;

        // default attributes
        let mut defaults = Vec::new();
        let numbers = [
            ("default_cell_leakage_power", library.default_cell_leakage_power),
            ("default_leakage_power_density", library.default_leakage_power_density),
            ("default_input_pin_cap", library.default_input_pin_cap),
            ("default_inout_pin_cap", library.default_inout_pin_cap),
            ("default_output_pin_cap", library.default_output_pin_cap),
            ("default_max_transition", library.default_max_transition),
            ("default_max_capacitance", library.default_max_capacitance),
            ("default_fanout_load", library.default_fanout_load),
            ("default_max_fanout", library.default_max_fanout),
        ];
        for (name, value) in numbers {
            if let Some(value) = value {
                defaults.push((name.to_string(), number(value)));
            }
        }
        if let Some(class) = &library.default_connection_class {
            defaults.push(("default_connection_class".to_string(), class.clone()));
        }

        // operating conditions
        ensure!(
            library.operating_conditions.len() == 1,
            "{} operating_conditions groups, one is expected",
            library.operating_conditions.len()
        );
        let conditions = library.operating_conditions.iter().next().context("operating_conditions is missing")?;
        no_unread(&conditions.attributes, "operating_conditions")?;
        let default_conditions = library
            .default_operating_conditions
            .clone()
            .context("default_operating_conditions is missing")?;
        ensure!(
            default_conditions == conditions.name,
            "default_operating_conditions {default_conditions} names no operating_conditions group"
        );

        let voltage_map = library.voltage_map.iter().map(|map| (map.name.clone(), map.voltage)).collect::<Vec<_>>();
        ensure!(!voltage_map.is_empty(), "voltage_map is missing");

        // templates and bus types
        let mut templates = Vec::new();
        for template in library.lu_table_template.iter() {
            no_unread(&template.attributes, &format!("lu_table_template {}", template.name))?;
            let field = |name: &str| format!("lu_table_template {}: {name} is missing", template.name);
            templates.push(Template {
                name: template.name.clone(),
                variable_1: template.variable_1.with_context(|| field("variable_1"))?.to_string(),
                variable_2: template.variable_2.with_context(|| field("variable_2"))?.to_string(),
                index_1: template.index_1.clone().with_context(|| field("index_1"))?,
                index_2: template.index_2.clone().with_context(|| field("index_2"))?,
            });
        }
        ensure!(!templates.is_empty(), "lu_table_template is missing");

        let mut bus_types = Vec::new();
        for bus_type in library.r#type.iter() {
            no_unread(&bus_type.attributes, &format!("type {}", bus_type.name))?;
            bus_types.push(BusType {
                name: bus_type.name.clone(),
                base_type: bus_type.base_type.to_string(),
                data_type: bus_type.data_type.to_string(),
                bit_width: bus_type.bit_width,
                bit_from: bus_type.bit_from,
                bit_to: bus_type.bit_to,
            });
        }

        // cell header
        ensure!(library.cell.len() == 1, "{} cells, one is expected", library.cell.len());
        let cell = library.cell.iter().next().context("cell is missing")?;
        ensure!(cell.name == MACRO, "cell {} is not {MACRO}", cell.name);
        no_unread(&cell.attributes, &format!("cell {}", cell.name))?;
        let memory = cell.memory.as_ref().context("memory group is missing")?;
        no_unread(&memory.attributes, "memory")?;
        let memory = Memory {
            kind: memory.r#type.context("memory type is missing")?.to_string(),
            address_width: memory.address_width.context("memory address_width is missing")?,
            word_width: memory.word_width.context("memory word_width is missing")?,
        };
        let flag = |value: Option<bool>, name: &str| value.with_context(|| format!("cell attribute {name} is missing"));
        let interface_timing = flag(cell.interface_timing, "interface_timing")?;
        let dont_use = flag(cell.dont_use, "dont_use")?;
        let map_only = flag(cell.map_only, "map_only")?;
        let dont_touch = flag(cell.dont_touch, "dont_touch")?;
        let area = cell.area.context("cell area is missing")?;

        let mut pg_pins = Vec::new();
        for pg_pin in cell.pg_pin.iter() {
            no_unread(&pg_pin.attributes, &format!("pg_pin {}", pg_pin.name))?;
            ensure!(
                voltage_map.iter().any(|(name, _)| *name == pg_pin.voltage_name),
                "pg_pin {} uses voltage {}, which has no voltage_map",
                pg_pin.name,
                pg_pin.voltage_name
            );
            pg_pins.push(PgPin {
                name: pg_pin.name.clone(),
                voltage_name: pg_pin.voltage_name.clone(),
                pg_type: pg_pin.pg_type.to_string(),
            });
        }
        ensure!(!pg_pins.is_empty(), "pg_pin groups are missing");

        // pins and buses
        let mut ports = Vec::new();
        for pin in cell.pin.iter() {
            let context = format!("pin {}", pin.name);
            no_unread(&pin.attributes, &context)?;
            ports.push(Port {
                name: pin.name.clone(),
                bus_type: None,
                member: None,
                direction: pin.direction.with_context(|| format!("{context}: direction is missing"))?.to_string(),
                clock: pin.clock.unwrap_or(false),
                memory_read: None,
                memory_write: None,
                arcs: arcs(pin, &templates)?,
            });
        }
        for bus in cell.bus.iter() {
            let context = format!("bus {}", bus.name);
            no_unread(&bus.attributes, &context)?;
            ensure!(!bus.bus_type.name.is_empty(), "{context}: bus_type is missing");
            ensure!(
                bus_types.iter().any(|bus_type| bus_type.name == bus.bus_type.name),
                "{context}: bus_type {} has no type group",
                bus.bus_type.name
            );
            let direction = bus.direction.with_context(|| format!("{context}: direction is missing"))?.to_string();
            ensure!(bus.pin.len() <= 1, "{context}: {} member pin groups, one at most is expected", bus.pin.len());
            let member = bus.pin.iter().next();
            if let Some(member) = member {
                no_unread(&member.attributes, &format!("{context}: pin {}", member.name))?;
            }
            let memory_read = match &bus.memory_read {
                Some(read) => {
                    no_unread(&read.attributes, &format!("{context}: memory_read"))?;
                    Some(read.address.clone().with_context(|| format!("{context}: memory_read address is missing"))?)
                }
                None => None,
            };
            let memory_write = match &bus.memory_write {
                Some(write) => {
                    no_unread(&write.attributes, &format!("{context}: memory_write"))?;
                    let missing = |name: &str| format!("{context}: memory_write {name} is missing");
                    Some((
                        write.address.clone().with_context(|| missing("address"))?,
                        write.clocked_on.clone().with_context(|| missing("clocked_on"))?,
                    ))
                }
                None => None,
            };
            ports.push(Port {
                name: bus.name.clone(),
                bus_type: Some(bus.bus_type.name.clone()),
                member: member.map(|member| member.name.clone()),
                direction,
                clock: bus.clock.unwrap_or(false),
                memory_read,
                memory_write,
                arcs: match member {
                    Some(member) => arcs(member, &templates)?,
                    None => Vec::new(),
                },
            });
        }
        ensure!(!ports.is_empty(), "the cell has no pins");
        ports.sort_by_key(port_order);

        Ok(KitLiberty {
            path: path.to_path_buf(),
            library_name,
            name_suffix,
            delay_model: library.delay_model.to_string(),
            units,
            capacitive_load_unit,
            thresholds,
            nom_process,
            nom_voltage,
            nom_temperature,
            defaults,
            operating_conditions: conditions.name.clone(),
            process: conditions.process,
            voltage: conditions.voltage,
            temperature: conditions.temperature,
            voltage_map,
            templates,
            bus_types,
            cell: cell.name.clone(),
            memory,
            interface_timing,
            dont_use,
            map_only,
            dont_touch,
            area,
            pg_pins,
            ports,
        })
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }

    pub fn template(&self, name: &str) -> Option<&Template> {
        self.templates.iter().find(|template| template.name == name)
    }

    /// Library name of a corner, built like the kit's: file stem and suffix.
    pub fn library_name_for(&self, corner: &Corner) -> String {
        let file = corner.liberty_name();
        let stem = file.strip_suffix(".lib").unwrap_or(&file);
        format!("{stem}{}", self.name_suffix)
    }
}

/// Port number first, then buses, single pins and the clock.
fn port_order(port: &Port) -> (usize, usize, String) {
    let digits = port.name.trim_start_matches(|c: char| !c.is_ascii_digit());
    let number = digits.parse().unwrap_or(usize::MAX);
    let rank = if port.clock {
        2
    } else if port.bus_type.is_some() {
        0
    } else {
        1
    };
    (number, rank, port.name.clone())
}

fn arcs(pin: &liberty_db::Pin<DefaultCtx>, templates: &[Template]) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for timing in pin.timing.iter() {
        let context = format!("pin {}: timing", pin.name);
        no_unread(&timing.attributes, &context)?;
        let related_pin = timing.related_pin.to_string();
        ensure!(!related_pin.is_empty(), "{context}: related_pin is missing");
        let timing_type = timing
            .timing_type
            .with_context(|| format!("{context}: timing_type is missing"))?
            .to_string();
        let mut tables = Vec::new();
        for (kind, table) in [
            ("cell_rise", &timing.cell_rise),
            ("cell_fall", &timing.cell_fall),
            ("rise_transition", &timing.rise_transition),
            ("fall_transition", &timing.fall_transition),
        ] {
            if let Some(table) = table {
                let place = format!("{context} {timing_type} from {related_pin}, {kind}");
                tables.push(ArcTable {
                    kind: kind.to_string(),
                    template: table.name.clone(),
                    table: kit_table(table, templates).with_context(|| place)?,
                });
            }
        }
        arcs.push(Arc {
            related_pin,
            timing_type,
            timing_sense: timing.timing_sense.map(|sense| sense.to_string()),
            tables,
        });
    }
    Ok(arcs)
}

fn kit_table(table: &liberty_db::timing::TimingTableLookUp<DefaultCtx>, templates: &[Template]) -> Result<Table> {
    let template = templates.iter().find(|template| template.name == table.name);
    let index_1 = if table.index_1.is_empty() {
        template.with_context(|| format!("no index_1 and no template {}", table.name))?.index_1.clone()
    } else {
        table.index_1.clone()
    };
    let index_2 = if table.index_2.is_empty() {
        template.with_context(|| format!("no index_2 and no template {}", table.name))?.index_2.clone()
    } else {
        table.index_2.clone()
    };
    ensure!(
        !index_2.is_empty() && table.values.len() == index_1.len() * index_2.len(),
        "{} values for a {} by {} grid",
        table.values.len(),
        index_1.len(),
        index_2.len()
    );
    let values = table.values.chunks(index_2.len()).map(|row| row.to_vec()).collect();
    let table = Table { index_1, index_2, values };
    table.check()?;
    Ok(table)
}

/// liberty-db keeps a value it cannot type in the group's attribute map, so any entry there is unread.
fn no_unread(attributes: &Attributes, group: &str) -> Result<()> {
    if let Some(key) = attributes.keys().min() {
        bail!("{group}: attribute {key} cannot be read ({})", describe(&attributes[key]));
    }
    Ok(())
}

fn describe(value: &AttriValues) -> String {
    serde_json::to_string(value).unwrap_or_else(|_| format!("{value:?}"))
}

fn simple_attribute(attributes: &Attributes, key: &str) -> Option<String> {
    let value = serde_json::to_value(attributes.get(key)?).ok()?;
    let strings = value.get("Simple")?.get("String")?.as_array()?;
    match strings.as_slice() {
        [single] => single.as_str().map(|text| text.trim_matches('"').to_string()),
        _ => None,
    }
}

/// liberty-db takes only a lower-case unit here, so the kit's (1, pF) lands in the attribute map.
fn capacitive_unit(library: &Library<DefaultCtx>) -> Result<(String, String)> {
    if let Some(unit) = &library.capacitive_load_unit {
        let text = unit.to_string();
        let (scale, name) = text.split_once(' ').context("capacitive_load_unit cannot be read")?;
        return Ok((scale.to_string(), name.to_string()));
    }
    let value = library.attributes.get("capacitive_load_unit").context("capacitive_load_unit is missing")?;
    let json = serde_json::to_value(value)?;
    let words = json
        .get("Complex")
        .and_then(|complex| complex.as_array())
        .and_then(|list| match list.as_slice() {
            [single] => single.as_array(),
            _ => None,
        })
        .context("capacitive_load_unit cannot be read")?;
    match words.as_slice() {
        [scale, name] => Ok((
            scale.as_str().context("capacitive_load_unit cannot be read")?.to_string(),
            name.as_str().context("capacitive_load_unit cannot be read")?.to_string(),
        )),
        _ => bail!("capacitive_load_unit has {} words, two are expected", words.len()),
    }
}

fn strip_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        out.push_str(&rest[..start]);
        rest = match rest[start + 2..].find("*/") {
            Some(end) => &rest[start + 2 + end + 2..],
            None => "",
        };
    }
    out.push_str(rest);
    out
}

/// The attribute is written as `name :` somewhere in the text.
fn declared(text: &str, name: &str) -> bool {
    let is_word = |c: char| c.is_ascii_alphanumeric() || c == '_';
    text.match_indices(name).any(|(start, _)| {
        let before = text[..start].chars().next_back();
        let after = text[start + name.len()..].trim_start();
        !before.is_some_and(is_word) && after.starts_with(':')
    })
}

// MACRO AREA

pub fn macro_lef(kit: &Kit) -> PathBuf {
    kit.root.join(format!("libs.ref/sky130_sram_macros/lef/{MACRO}.lef"))
}

/// Width times height of the macro's SIZE, in square microns.
pub fn macro_area(lef: &Path, macro_name: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read the LEF {}", lef.display()))?;
    lef_area(&text, macro_name).with_context(|| format!("in the LEF {}", lef.display()))
}

fn lef_area(text: &str, macro_name: &str) -> Result<f64> {
    let mut database = None;
    let mut inside = false;
    let mut size = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["DATABASE", "MICRONS", units, ..] => {
                let units = units.trim_end_matches(';');
                database = Some(units.parse::<f64>().with_context(|| format!("DATABASE MICRONS {units} is not a number"))?);
            }
            ["MACRO", name, ..] => inside = *name == macro_name,
            ["END", name, ..] if *name == macro_name => inside = false,
            ["SIZE", width, "BY", height, ..] if inside => {
                let height = height.trim_end_matches(';');
                let width: f64 = width.parse().with_context(|| format!("SIZE width {width} is not a number"))?;
                let height: f64 = height.parse().with_context(|| format!("SIZE height {height} is not a number"))?;
                size = Some((width, height));
            }
            _ => {}
        }
    }
    let (width, height) = size.with_context(|| format!("macro {macro_name} has no SIZE"))?;
    let database = database.context("UNITS has no DATABASE MICRONS")?;

    // Round to the square of the database unit to drop the binary residue of the product.
    let grid = database * database;
    Ok((width * height * grid).round() / grid)
}

/// Area from the LEF, which must equal the shipped area.
pub fn checked_area(lef: &Path, shipped: &KitLiberty) -> Result<f64> {
    let area = macro_area(lef, &shipped.cell)?;
    ensure!(
        (area - shipped.area).abs() <= 1e-9 * shipped.area,
        "area {area} from {} differs from the area {} in {}",
        lef.display(),
        shipped.area,
        shipped.path.display()
    );
    Ok(area)
}

// WRITER

/// Reads the kit's Liberty and LEF and writes our library of the corner into `dir`.
pub fn write_library(kit: &Kit, ours: &CornerLibrary, dir: &Path) -> Result<PathBuf> {
    let shipped = KitLiberty::read(&kit.macro_liberty())?;
    let area = checked_area(&macro_lef(kit), &shipped)?;
    let text = render(&shipped, area, ours)?;
    let path = dir.join(ours.corner.liberty_name());
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

/// Liberty text of our library: header and pins as in `shipped`, tables and capacitances from `ours`.
pub fn render(shipped: &KitLiberty, area: f64, ours: &CornerLibrary) -> Result<String> {
    let corner = &ours.corner;
    ensure!(!ours.header.is_empty(), "the header comment is empty, it must name the generator and the run");
    ensure!(area.is_finite() && area > 0.0, "cell area {area} is not a positive number");
    check_capacitance(shipped, ours)?;
    for (pin, related, arcs) in ours.ports() {
        for (timing_type, kind, table) in arcs.tables() {
            table
                .check()
                .with_context(|| format!("our {kind} table of {pin}, {timing_type} of {related}"))?;
        }
    }
    let kit_file = shipped
        .path
        .file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_else(|| shipped.path.display().to_string());

    let mut out = Writer::default();

    // HEADER COMMENT
    let mut notes = ours.header.clone();
    notes.push(format!("Corner {corner}: {} models, {} V, {} C.", corner.process, corner.vdd, corner.temp));
    notes.push(format!("Library header, templates and pins follow {kit_file}, and the area is the LEF SIZE."));
    if ours.pulse_width.is_some() {
        notes.push("The read arcs and the minimum pulse widths of the clocks are characterised. Setup, hold,".into());
        notes.push("minimum period, internal power and leakage are not characterised yet and are left out.".into());
    } else {
        notes.push("Only the read arcs are characterised. Setup, hold, minimum pulse width, minimum period,".into());
        notes.push("internal power and leakage are not characterised yet and are left out.".into());
    }
    if corner.extrapolated() {
        notes.push(format!(
            "{} C is outside the -40 to 125 C range of the device models, so every table is extrapolated.",
            corner.temp
        ));
    }
    out.comment_block(&notes)?;

    // LIBRARY HEADER
    out.open(&format!("library ({})", shipped.library_name_for(corner)));
    out.quoted("delay_model", &shipped.delay_model);
    for (name, value) in &shipped.units {
        out.quoted(name, value);
    }
    out.line(&format!(
        "capacitive_load_unit ({}, {});",
        shipped.capacitive_load_unit.0, shipped.capacitive_load_unit.1
    ));
    out.blank();
    if corner.extrapolated() {
        out.comment(&format!("Extrapolated: {} C is outside the range of the device models.", corner.temp))?;
    }
    out.open(&format!("operating_conditions ({})", shipped.operating_conditions));
    out.attribute("process", &number(shipped.process));
    out.attribute("voltage", &number(corner.vdd));
    out.attribute("temperature", &number(corner.temp));
    out.close();
    out.attribute("default_operating_conditions", &shipped.operating_conditions);
    out.blank();

    for (name, value) in &shipped.thresholds {
        out.attribute(name, &number(*value));
    }
    out.blank();
    out.attribute("nom_process", &number(shipped.nom_process));
    out.attribute("nom_voltage", &number(corner.vdd));
    out.attribute("nom_temperature", &number(corner.temp));
    for (name, value) in &shipped.defaults {
        out.attribute(name, value);
    }
    out.blank();

    for (name, volts) in &shipped.voltage_map {
        let volts = rail_voltage(shipped, name, *volts, corner)?;
        out.line(&format!("voltage_map ({name}, {});", number(volts)));
    }
    out.blank();

    for template in &shipped.templates {
        out.open(&format!("lu_table_template ({})", template.name));
        out.attribute("variable_1", &template.variable_1);
        out.attribute("variable_2", &template.variable_2);
        out.line(&format!("index_1 (\"{}\");", list(&template.index_1)));
        out.line(&format!("index_2 (\"{}\");", list(&template.index_2)));
        out.close();
    }
    out.blank();

    for bus_type in &shipped.bus_types {
        out.open(&format!("type ({})", bus_type.name));
        out.attribute("base_type", &bus_type.base_type);
        out.attribute("data_type", &bus_type.data_type);
        out.attribute("bit_width", &bus_type.bit_width.to_string());
        out.attribute("bit_from", &bus_type.bit_from.to_string());
        out.attribute("bit_to", &bus_type.bit_to.to_string());
        out.close();
    }
    out.blank();

    // CELL
    out.open(&format!("cell ({})", shipped.cell));
    out.open("memory ()");
    out.attribute("type", &shipped.memory.kind);
    out.attribute("address_width", &shipped.memory.address_width.to_string());
    out.attribute("word_width", &shipped.memory.word_width.to_string());
    out.close();
    out.attribute("interface_timing", &shipped.interface_timing.to_string());
    out.attribute("dont_use", &shipped.dont_use.to_string());
    out.attribute("map_only", &shipped.map_only.to_string());
    out.attribute("dont_touch", &shipped.dont_touch.to_string());
    out.attribute("area", &number(area));
    out.blank();
    for pg_pin in &shipped.pg_pins {
        out.open(&format!("pg_pin ({})", pg_pin.name));
        out.attribute("voltage_name", &pg_pin.voltage_name);
        out.attribute("pg_type", &pg_pin.pg_type);
        out.close();
    }

    for port in &shipped.ports {
        out.blank();
        write_port(&mut out, shipped, port, ours)?;
    }

    out.close();
    out.close();
    Ok(out.text)
}

fn check_capacitance(shipped: &KitLiberty, ours: &CornerLibrary) -> Result<()> {
    for port in shipped.ports.iter().filter(|port| port.direction == "input") {
        let value = ours
            .capacitance
            .get(&port.name)
            .with_context(|| format!("no capacitance is given for input pin {}", port.name))?;
        ensure!(value.is_finite() && *value > 0.0, "capacitance of input pin {} is {value} pF", port.name);
    }
    for name in ours.capacitance.keys() {
        ensure!(
            shipped.port(name).is_some_and(|port| port.direction == "input"),
            "capacitance is given for {name}, which is not an input pin of {}",
            shipped.cell
        );
    }
    Ok(())
}

/// Power rails take the corner's supply; ground keeps the kit's value.
fn rail_voltage(shipped: &KitLiberty, name: &str, volts: f64, corner: &Corner) -> Result<f64> {
    let pg_type = shipped
        .pg_pins
        .iter()
        .find(|pg_pin| pg_pin.voltage_name == name)
        .map(|pg_pin| pg_pin.pg_type.as_str());
    match pg_type {
        Some("primary_power") => Ok(corner.vdd),
        Some("primary_ground") => Ok(volts),
        _ => bail!("voltage_map {name} belongs to no primary power or ground pg_pin"),
    }
}

fn write_port(out: &mut Writer, shipped: &KitLiberty, port: &Port, ours: &CornerLibrary) -> Result<()> {
    match &port.bus_type {
        Some(bus_type) => {
            out.open(&format!("bus ({})", port.name));
            out.attribute("bus_type", bus_type);
        }
        None => out.open(&format!("pin ({})", port.name)),
    }
    if port.clock {
        out.attribute("clock", "true");
    }
    out.attribute("direction", &port.direction);
    if let Some(capacitance) = ours.capacitance.get(&port.name) {
        out.attribute("capacitance", &measured(*capacitance));
    }
    if let Some(address) = &port.memory_read {
        out.open("memory_read ()");
        out.attribute("address", address);
        out.close();
    }
    if let Some((address, clock)) = &port.memory_write {
        out.open("memory_write ()");
        out.attribute("address", address);
        out.attribute("clocked_on", clock);
        out.close();
    }
    if port.direction == "output" {
        write_read_arcs(out, shipped, port, ours)?;
    }
    if port.clock {
        if let Some((high, low)) = ours.pulse_width {
            out.open("timing ()");
            out.quoted("timing_type", "min_pulse_width");
            out.quoted("related_pin", &port.name);
            out.open("rise_constraint (scalar)");
            out.line(&format!("values (\"{}\");", measured(high)));
            out.close();
            out.open("fall_constraint (scalar)");
            out.line(&format!("values (\"{}\");", measured(low)));
            out.close();
            out.close();
        }
    }
    out.close();
    Ok(())
}

fn write_read_arcs(out: &mut Writer, shipped: &KitLiberty, port: &Port, ours: &CornerLibrary) -> Result<()> {
    let kit_file = shipped.path.display();
    let (_, related, arcs) = ours
        .ports()
        .find(|(pin, _, _)| *pin == port.name)
        .with_context(|| format!("we have no read arcs for output {}", port.name))?;
    let read = port
        .arcs
        .iter()
        .find(|arc| arc.timing_type == READ_EDGE)
        .with_context(|| format!("{kit_file}: output {} has no {READ_EDGE} arc", port.name))?;
    ensure!(
        read.related_pin == related,
        "{kit_file}: the read arc of {} is related to {}, ours to {related}",
        port.name,
        read.related_pin
    );
    let template = |kind: &str| -> Result<&Template> {
        let name = &read
            .tables
            .iter()
            .find(|table| table.kind == kind)
            .with_context(|| format!("{kit_file}: the read arc of {} has no {kind}", port.name))?
            .template;
        shipped.template(name).with_context(|| format!("{kit_file}: template {name} is not defined"))
    };

    // The largest load that every table of ours reaches.
    let max_load = arcs
        .tables()
        .iter()
        .filter_map(|(_, _, table)| table.index_2.last().copied())
        .fold(f64::INFINITY, f64::min);
    out.attribute("max_capacitance", &number(max_load));

    let member = match (&port.bus_type, &port.member) {
        (Some(_), Some(member)) => Some(member),
        (Some(_), None) => bail!("{kit_file}: output bus {} has no member pin group", port.name),
        (None, _) => None,
    };
    if let Some(member) = member {
        out.open(&format!("pin ({member})"));
    }
    let sense = read.timing_sense.as_deref();
    write_arc(out, related.as_str(), READ_EDGE, sense, &[
        ("cell_rise", template("cell_rise")?, &arcs.cell_rise),
        ("rise_transition", template("rise_transition")?, &arcs.rise_transition),
    ]);
    out.comment("Return to zero: dout falls after the next rising edge, once the sense enable drops.")?;
    out.comment("A fall after the falling edge never happens, so the fall tables sit on this arc.")?;
    write_arc(out, related.as_str(), RETURN_EDGE, sense, &[
        ("cell_fall", template("cell_fall")?, &arcs.cell_fall),
        ("fall_transition", template("fall_transition")?, &arcs.fall_transition),
    ]);
    if member.is_some() {
        out.close();
    }
    Ok(())
}

fn write_arc(
    out: &mut Writer,
    related_pin: &str,
    timing_type: &str,
    timing_sense: Option<&str>,
    tables: &[(&str, &Template, &Table)],
) {
    out.open("timing ()");
    out.quoted("related_pin", related_pin);
    out.attribute("timing_type", timing_type);
    if let Some(sense) = timing_sense {
        out.attribute("timing_sense", sense);
    }
    for (kind, template, table) in tables {
        out.open(&format!("{kind} ({})", template.name));
        if table.index_1 != template.index_1 || table.index_2 != template.index_2 {
            out.line(&format!("index_1 (\"{}\");", list(&table.index_1)));
            out.line(&format!("index_2 (\"{}\");", list(&table.index_2)));
        }
        let rows: Vec<String> = table
            .values
            .iter()
            .map(|row| format!("\"{}\"", row.iter().map(|value| measured(*value)).collect::<Vec<_>>().join(", ")))
            .collect();
        out.line(&format!("values ({});", rows.join(", \\\n")));
        out.close();
    }
    out.close();
}

fn number(value: f64) -> String {
    format!("{value}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

/// Seven significant digits, far finer than the simulation. Index points are written exactly
/// instead, so that a grid equal to the template's stays equal when read back.
fn measured(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let decimals = (6 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

#[derive(Default)]
struct Writer {
    text: String,
    depth: usize,
}

impl Writer {
    fn line(&mut self, line: &str) {
        let indent = "    ".repeat(self.depth);
        for (count, part) in line.lines().enumerate() {
            let hang = if count == 0 { "" } else { "        " };
            let part = if count == 0 { part } else { part.trim_start() };
            let _ = writeln!(self.text, "{indent}{hang}{part}");
        }
    }

    fn blank(&mut self) {
        if !self.text.ends_with("\n\n") && !self.text.ends_with("{\n") {
            self.text.push('\n');
        }
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn quoted(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn comment(&mut self, text: &str) -> Result<()> {
        ensure!(!text.contains("*/"), "comment text contains */: {text}");
        self.line(&format!("/* {text} */"));
        Ok(())
    }

    fn comment_block(&mut self, lines: &[String]) -> Result<()> {
        self.line("/*");
        for line in lines {
            ensure!(!line.contains("*/"), "header line contains */: {line}");
            ensure!(!line.contains('\n'), "header line contains a line break: {line:?}");
            self.line(&format!(" * {line}"));
        }
        self.line(" */");
        Ok(())
    }
}

// READER CHECKS

/// OpenSTA reads the file with no warning and finds exactly one cell.
pub fn sta_reads(path: &Path) -> Result<()> {
    let dir = tempfile_dir()?;
    let script = dir.join("read.tcl");
    std::fs::write(
        &script,
        format!("read_liberty {{{}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n", path.display()),
    )?;
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .output()
        .context("cannot run sta (OpenSTA), it must be on PATH")?;
    let _ = std::fs::remove_dir_all(&dir);
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    ensure!(output.status.success(), "sta failed on {}:\n{text}", path.display());
    let complaints: Vec<&str> = text
        .lines()
        .filter(|line| line.contains("Warning") || line.contains("Error"))
        .collect();
    ensure!(complaints.is_empty(), "sta complains about {}:\n{}", path.display(), complaints.join("\n"));
    ensure!(text.lines().any(|line| line.trim() == "cells 1"), "sta found no single cell in {}:\n{text}", path.display());
    Ok(())
}

/// Yosys reads the file as a cell library with no warning and imports exactly one cell.
pub fn yosys_reads(path: &Path) -> Result<()> {
    let output = std::process::Command::new("yosys")
        .arg("-p")
        .arg(format!("read_liberty -lib {}", path.display()))
        .output()
        .context("cannot run yosys, it must be on PATH")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    ensure!(output.status.success(), "yosys failed on {}:\n{text}", path.display());
    let complaints: Vec<&str> = text
        .lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect();
    ensure!(complaints.is_empty(), "yosys complains about {}:\n{}", path.display(), complaints.join("\n"));
    ensure!(
        text.contains("Imported 1 cell types from liberty file."),
        "yosys imported no single cell from {}:\n{text}",
        path.display()
    );
    Ok(())
}

fn tempfile_dir() -> Result<PathBuf> {
    let dir = std::env::temp_dir().join(format!("axle-sta-{}-{}", std::process::id(), unique()));
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
    Ok(dir)
}

fn unique() -> u64 {
    use std::sync::atomic::{AtomicU64, Ordering};
    static COUNT: AtomicU64 = AtomicU64::new(0);
    COUNT.fetch_add(1, Ordering::Relaxed)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/liberty").join(name)
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn kit_lib() -> PathBuf {
        fixture(&format!("{MACRO}_TT_1p8V_25C.lib"))
    }

    fn corner(name: &str, process: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: name.into(), process: process.into(), vdd, temp }
    }

    fn made_up(index_1: &[f64], index_2: &[f64], base: f64) -> Table {
        let values = index_1
            .iter()
            .enumerate()
            .map(|(i, slew)| {
                index_2
                    .iter()
                    .enumerate()
                    .map(|(j, load)| base + 0.8 * slew + 6.0 * load + 0.001 * (i * 3 + j) as f64)
                    .collect()
            })
            .collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    /// Made-up values on the template grid, with one extra slew point on the delay tables.
    fn sample(corner: Corner) -> CornerLibrary {
        let slews = [0.00125, 0.005, 0.04];
        let wide = [0.00125, 0.005, 0.04, 0.16];
        let loads = [0.0017224999999999999, 0.006889999999999999, 0.027559999999999998];
        let arcs = |offset: f64| ReadArcs {
            cell_rise: made_up(&wide, &loads, 0.7 + offset),
            rise_transition: made_up(&slews, &loads, 0.05 + offset),
            cell_fall: made_up(&wide, &loads, 0.9 + offset),
            fall_transition: made_up(&slews, &loads, 0.04 + offset),
        };
        let capacitance = ["din0", "addr0", "wmask0", "csb0", "web0", "clk0", "addr1", "csb1", "clk1"]
            .iter()
            .enumerate()
            .map(|(count, name)| (name.to_string(), 0.0021 + 0.0001 * count as f64))
            .collect();
        CornerLibrary {
            corner,
            arcs: [arcs(0.0), arcs(0.01)],
            capacitance,
            header: vec!["Generated by axle (unit test).".into(), "Run: test-run-17.".into()],
            pulse_width: Some((5.5, 6.0)),
        }
    }

    // INTERPOLATION

    fn corners_differ() -> Table {
        Table {
            index_1: vec![0.0, 1.0, 3.0],
            index_2: vec![0.0, 2.0, 10.0],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 11.0], vec![7.0, 13.0, 17.0]],
        }
    }

    #[test]
    fn interpolates_off_the_grid_in_the_last_interval() {
        let table = corners_differ();
        // slew 2.5 is 0.75 of the way from 1 to 3, load 6 is half way from 2 to 10
        let low = 5.0 + (11.0 - 5.0) * 0.5;
        let high = 13.0 + (17.0 - 13.0) * 0.5;
        let expected = low + (high - low) * 0.75;
        assert!((table.at(2.5, 6.0).unwrap() - expected).abs() < 1e-12);
        assert!((table.at(0.5, 1.0).unwrap() - 2.75).abs() < 1e-12);
    }

    #[test]
    fn grid_points_and_edges_are_exact() {
        let table = corners_differ();
        assert_eq!(table.at(3.0, 10.0).unwrap(), 17.0);
        assert_eq!(table.at(0.0, 0.0).unwrap(), 1.0);
        assert_eq!(table.at(1.0, 2.0).unwrap(), 5.0);
        assert!((table.at(3.0, 6.0).unwrap() - 15.0).abs() < 1e-12);
    }

    #[test]
    fn outside_the_grid_is_an_error() {
        let table = corners_differ();
        for (slew, load) in [(3.01, 5.0), (-0.01, 5.0), (1.0, 10.5), (1.0, -1.0), (f64::NAN, 1.0)] {
            let error = table.at(slew, load).unwrap_err().to_string();
            assert!(error.contains("outside"), "{error}");
        }
    }

    #[test]
    fn ragged_table_is_refused() {
        let mut table = corners_differ();
        table.values[1].pop();
        assert!(table.at(1.0, 1.0).unwrap_err().to_string().contains("row 1"));
    }

    // KIT LIBERTY

    #[test]
    fn reads_the_kit_liberty() {
        let kit = KitLiberty::read(&kit_lib()).unwrap();
        assert_eq!(kit.library_name, format!("{MACRO}_TT_1p8V_25C_lib"));
        assert_eq!(kit.name_suffix, "_lib");
        assert_eq!(kit.delay_model, "table_lookup");
        assert_eq!(kit.capacitive_load_unit, ("1".to_string(), "pF".to_string()));
        assert_eq!(kit.thresholds.iter().filter(|(_, value)| *value == 50.0).count(), 4);
        assert_eq!(kit.templates.iter().map(|t| t.name.as_str()).collect::<Vec<_>>(), ["CELL_TABLE", "CONSTRAINT_TABLE"]);
        assert_eq!(kit.bus_types.len(), 3);
        assert_eq!(kit.memory, Memory { kind: "ram".into(), address_width: 8, word_width: 32 });
        assert!(kit.interface_timing && kit.dont_use && kit.map_only && kit.dont_touch);
        assert_eq!(kit.pg_pins.len(), 2);
        let names: Vec<&str> = kit.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["addr0", "din0", "dout0", "wmask0", "csb0", "web0", "clk0", "addr1", "dout1", "csb1", "clk1"]);
        let dout = kit.port("dout0").unwrap();
        assert_eq!(dout.bus_type.as_deref(), Some("data"));
        assert_eq!(dout.member.as_deref(), Some("dout0[31:0]"));
        assert_eq!(dout.memory_read.as_deref(), Some("addr0"));
        assert_eq!(dout.arcs[0].timing_type, READ_EDGE);
        assert_eq!(dout.arcs[0].timing_sense.as_deref(), Some("non_unate"));
        assert_eq!(kit.port("din0").unwrap().memory_write, Some(("addr0".into(), "clk0".into())));
        assert!(kit.port("clk1").unwrap().clock);
    }

    #[test]
    fn missing_kit_liberty_names_the_file() {
        let error = format!("{:#}", KitLiberty::read(Path::new("/nonexistent/nokit.lib")).unwrap_err());
        assert!(error.contains("/nonexistent/nokit.lib"), "{error}");
    }

    #[test]
    fn truncated_kit_liberty_names_the_file() {
        let path = case("truncated_TT_1p8V_25C.lib");
        let error = format!("{:#}", KitLiberty::read(&path).unwrap_err());
        assert!(error.contains("truncated_TT_1p8V_25C.lib"), "{error}");
    }

    #[test]
    fn garbled_values_are_refused_by_name() {
        let text = std::fs::read_to_string(kit_lib()).unwrap();
        let dir = tempfile::tempdir().unwrap();
        for (from, to, word) in [
            ("area : 190712.55;", "area : wide;", "area"),
            ("direction  : output;", "direction : sideways;", "direction"),
            ("slew_upper_threshold_pct_rise  :  90.0 ;", "", "slew_upper_threshold_pct_rise"),
            ("capacitive_load_unit(1, pF) ;", "capacitive_load_unit(1, nF) ;", "capacitive_load_unit"),
        ] {
            assert!(text.contains(from), "{from}");
            let path = dir.path().join(format!("{MACRO}_TT_1p8V_25C.lib"));
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            let error = format!("{:#}", KitLiberty::read(&path).unwrap_err());
            assert!(error.contains(&path.display().to_string()), "{error}");
            assert!(error.contains(word), "{error}");
        }
    }

    // AREA

    #[test]
    fn lef_area_equals_the_kit_area() {
        let area = macro_area(&fixture(&format!("{MACRO}.lef")), MACRO).unwrap();
        assert_eq!(area, 190712.55);
        assert_eq!(area, KitLiberty::read(&kit_lib()).unwrap().area);
    }

    #[test]
    fn lef_area_other_than_the_kit_area_is_refused() {
        let shipped = KitLiberty::read(&kit_lib()).unwrap();
        assert_eq!(checked_area(&fixture(&format!("{MACRO}.lef")), &shipped).unwrap(), 190712.55);
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("wider.lef");
        let text = std::fs::read_to_string(fixture(&format!("{MACRO}.lef"))).unwrap();
        std::fs::write(&path, text.replacen("SIZE 479.78 BY 397.5", "SIZE 479.79 BY 397.5", 1)).unwrap();
        let error = checked_area(&path, &shipped).unwrap_err().to_string();
        assert!(error.contains("wider.lef") && error.contains("190712.55"), "{error}");
    }

    #[test]
    fn lef_without_the_macro_names_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("other.lef");
        std::fs::write(&path, "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMACRO other\n  SIZE 1 BY 2 ;\nEND other\n").unwrap();
        let error = format!("{:#}", macro_area(&path, MACRO).unwrap_err());
        assert!(error.contains("other.lef") && error.contains(MACRO), "{error}");
        let error = format!("{:#}", macro_area(&dir.path().join("missing.lef"), MACRO).unwrap_err());
        assert!(error.contains("missing.lef"), "{error}");
    }

    // WRITER

    fn write_sample(ours: &CornerLibrary, dir: &Path) -> PathBuf {
        let shipped = KitLiberty::read(&kit_lib()).unwrap();
        let area = macro_area(&fixture(&format!("{MACRO}.lef")), MACRO).unwrap();
        let path = dir.join(ours.corner.liberty_name());
        std::fs::write(&path, render(&shipped, area, ours).unwrap()).unwrap();
        path
    }

    #[test]
    fn capacitance_map_missing_a_pin_names_it() {
        let mut ours = sample(corner("ss_n40C_1v40", "ss", 1.4, -40.0));
        ours.capacitance.remove("csb1");
        let shipped = KitLiberty::read(&kit_lib()).unwrap();
        let error = format!("{:#}", render(&shipped, 190712.55, &ours).unwrap_err());
        assert!(error.contains("csb1"), "{error}");

        let mut ours = sample(corner("ss_n40C_1v40", "ss", 1.4, -40.0));
        ours.capacitance.insert("dout0".into(), 0.002);
        let error = format!("{:#}", render(&shipped, 190712.55, &ours).unwrap_err());
        assert!(error.contains("dout0"), "{error}");
    }

    #[test]
    fn written_library_follows_the_kit_header() {
        let dir = tempfile::tempdir().unwrap();
        let ours = sample(corner("ss_n40C_1v40", "ss", 1.4, -40.0));
        let path = write_sample(&ours, dir.path());
        assert!(path.ends_with(format!("{MACRO}_SS_1p4V_n40C.lib")));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("Generated by axle (unit test).") && text.contains("Run: test-run-17."));
        assert!(text.contains("not characterised yet"));
        assert!(!text.contains("Extrapolated"));

        let kit = KitLiberty::read(&kit_lib()).unwrap();
        let back = KitLiberty::read(&path).unwrap();
        assert_eq!(back.library_name, format!("{MACRO}_SS_1p4V_n40C_lib"));
        assert_eq!(back.voltage, 1.4);
        assert_eq!(back.temperature, -40.0);
        assert_eq!(back.nom_voltage, 1.4);
        assert_eq!(back.nom_temperature, -40.0);
        assert_eq!(back.voltage_map, [("VCCD1".to_string(), 1.4), ("VSSD1".to_string(), 0.0)]);
        assert_eq!(back.operating_conditions, kit.operating_conditions);
        assert_eq!(back.process, kit.process);
        assert_eq!(back.nom_process, kit.nom_process);
        assert_eq!(back.delay_model, kit.delay_model);
        assert_eq!(back.units, kit.units);
        assert_eq!(back.capacitive_load_unit, kit.capacitive_load_unit);
        assert_eq!(back.thresholds, kit.thresholds);
        assert_eq!(back.defaults, kit.defaults);
        assert_eq!(back.templates, kit.templates);
        assert_eq!(back.bus_types, kit.bus_types);
        assert_eq!(back.memory, kit.memory);
        assert_eq!(
            (back.interface_timing, back.dont_use, back.map_only, back.dont_touch),
            (kit.interface_timing, kit.dont_use, kit.map_only, kit.dont_touch)
        );
        assert_eq!(back.area, kit.area);
        assert_eq!(back.pg_pins, kit.pg_pins);
        assert_eq!(back.ports.len(), kit.ports.len());
        for (ours_port, kit_port) in back.ports.iter().zip(&kit.ports) {
            assert_eq!(ours_port.name, kit_port.name);
            assert_eq!(ours_port.bus_type, kit_port.bus_type);
            if ours_port.direction == "output" {
                assert_eq!(ours_port.member, kit_port.member);
            }
            assert_eq!(ours_port.direction, kit_port.direction);
            assert_eq!(ours_port.clock, kit_port.clock);
            assert_eq!(ours_port.memory_read, kit_port.memory_read);
            assert_eq!(ours_port.memory_write, kit_port.memory_write);
        }

        // our tables come back as written, the extra slew point included
        let dout1 = back.port("dout1").unwrap();
        let read = dout1.arcs.iter().find(|arc| arc.timing_type == READ_EDGE).unwrap();
        let back_to_zero = dout1.arcs.iter().find(|arc| arc.timing_type == RETURN_EDGE).unwrap();
        assert_eq!(read.related_pin, "clk1");
        assert_eq!(read.timing_sense.as_deref(), Some("non_unate"));
        let table = |arc: &Arc, kind: &str| arc.tables.iter().find(|table| table.kind == kind).unwrap().table.clone();
        for (written, wanted) in [
            (table(read, "cell_rise"), &ours.arcs[1].cell_rise),
            (table(read, "rise_transition"), &ours.arcs[1].rise_transition),
            (table(back_to_zero, "cell_fall"), &ours.arcs[1].cell_fall),
            (table(back_to_zero, "fall_transition"), &ours.arcs[1].fall_transition),
        ] {
            assert_eq!(written.index_1, wanted.index_1);
            assert_eq!(written.index_2, wanted.index_2);
            for (row, wanted_row) in written.values.iter().zip(&wanted.values) {
                for (value, wanted_value) in row.iter().zip(wanted_row) {
                    assert!((value - wanted_value).abs() <= 1e-6 * wanted_value.abs(), "{value} {wanted_value}");
                }
            }
        }
        for name in ["din0", "clk1"] {
            let written = text.split(&format!("({name}) {{")).nth(1).unwrap();
            assert!(written.contains(&format!("capacitance : {};", measured(ours.capacitance[name]))));
        }
        assert_eq!(read.tables.len(), 2);
        assert_eq!(back_to_zero.tables.len(), 2);
    }

    #[test]
    fn written_library_copies_no_shipped_number() {
        let dir = tempfile::tempdir().unwrap();
        let path = write_sample(&sample(corner("tt_025C_1v80", "tt", 1.8, 25.0)), dir.path());
        let text = std::fs::read_to_string(path).unwrap();
        let shipped = [0.339, 0.368, 0.484, 0.002, 0.005, 0.016, 0.103, -0.056, 9.589466, 0.009516, 0.8955, 1.791, 0.04];
        let capacitance = 0.006889999999999999;
        for line in text.lines().filter(|line| !line.contains("index_") && !line.contains("nom_") && !line.starts_with(" *")) {
            let numbers = line
                .split(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-'))
                .filter_map(|word| word.parse::<f64>().ok());
            for value in numbers {
                assert!(!shipped.contains(&value), "{value} in {line}");
                if !line.contains("max_capacitance") {
                    assert_ne!(value, capacitance, "{line}");
                }
            }
        }
        for group in ["max_transition :", "leakage_power (", "cell_leakage_power :", "internal_power (", "min_capacitance :"] {
            assert!(!text.lines().any(|line| line.trim_start().starts_with(group)), "{group}");
        }
        for timing_type in ["setup_rising", "hold_rising", "minimum_period"] {
            assert!(!text.contains(timing_type), "{timing_type}");
        }
        // Our own pulse widths, once on each clock pin, and none of the shipped ones.
        assert_eq!(text.matches("min_pulse_width").count(), 2, "{text}");
        for clock in ["clk0", "clk1"] {
            let from = text.find(&format!("pin ({clock})")).unwrap();
            let rest = &text[from + 1..];
            let pin = rest[..rest.find("pin (").or_else(|| rest.find("bus (")).unwrap_or(rest.len())].split_whitespace().collect::<Vec<_>>().join(" ");
            assert!(pin.contains("timing_type : \"min_pulse_width\"; related_pin : \"{clock}\";".replace("{clock}", clock).as_str()), "{pin}");
            assert!(pin.contains("rise_constraint (scalar) { values (\"5.5\"); }"), "{pin}");
            assert!(pin.contains("fall_constraint (scalar) { values (\"6\"); }"), "{pin}");
        }
        assert!(!text.contains("capacitance : 0.006889999999999999"));
    }

    #[test]
    fn extrapolated_corner_says_so() {
        let dir = tempfile::tempdir().unwrap();
        let path = write_sample(&sample(corner("ss_150C_1v60", "ss", 1.6, 150.0)), dir.path());
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("Extrapolated: 150 C"), "{text}");
        assert!(text.contains("every table is extrapolated"));
        sta_reads(&path).unwrap();
        for (name, temp) in [("ss_125C_1v60", 125.0), ("ss_n40C_1v60", -40.0)] {
            let dir = tempfile::tempdir().unwrap();
            let path = write_sample(&sample(corner(name, "ss", 1.6, temp)), dir.path());
            let text = std::fs::read_to_string(&path).unwrap();
            assert!(!text.to_lowercase().contains("extrapolated"), "{name}");
        }
    }

    #[test]
    fn measured_values_keep_seven_digits() {
        assert_eq!(measured(0.7113349999999999), "0.711335");
        assert_eq!(measured(0.0021999999999999997), "0.0022");
        assert_eq!(measured(12.345678912), "12.34568");
        assert_eq!(measured(-0.05612345678), "-0.05612346");
        assert_eq!(measured(1234567891.0), "1234567891");
        assert_eq!(measured(0.0), "0");
    }

    #[test]
    fn empty_header_is_refused() {
        let mut ours = sample(corner("tt_025C_1v80", "tt", 1.8, 25.0));
        ours.header.clear();
        let shipped = KitLiberty::read(&kit_lib()).unwrap();
        assert!(render(&shipped, 190712.55, &ours).unwrap_err().to_string().contains("header"));
    }

    #[test]
    fn opensta_and_yosys_read_the_sample_without_warning() {
        let dir = tempfile::tempdir().unwrap();
        for corner in [corner("tt_025C_1v80", "tt", 1.8, 25.0), corner("ss_n40C_1v40", "ss", 1.4, -40.0)] {
            let path = write_sample(&sample(corner), dir.path());
            sta_reads(&path).unwrap();
            yosys_reads(&path).unwrap();
        }
    }

    /// Every library committed under lib/, read back as a user's flow reads it. The folder
    /// must hold at least the library of ff_n40C_1v95, the corner that CI writes.
    #[test]
    fn committed_libraries_read_without_warning() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
        let files: Vec<std::path::PathBuf> = std::fs::read_dir(&folder)
            .unwrap_or_else(|error| panic!("cannot read {}: {error}", folder.display()))
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
            .collect();
        assert!(files.iter().any(|path| path.ends_with(format!("{MACRO}_FF_1p95V_n40C.lib"))), "{files:?}");
        for path in &files {
            sta_reads(path).unwrap_or_else(|error| panic!("{}: {error:#}", path.display()));
            yosys_reads(path).unwrap_or_else(|error| panic!("{}: {error:#}", path.display()));
            let text = std::fs::read_to_string(path).unwrap();
            assert!(text.contains("Generated by axle") && text.contains(", run "), "{} does not name its generator and run", path.display());
            let temperature: f64 = text
                .lines()
                .find_map(|line| line.trim().strip_prefix("temperature : "))
                .and_then(|value| value.trim_end_matches(';').parse().ok())
                .unwrap_or_else(|| panic!("{} has no temperature", path.display()));
            let outside = !(-40.0..=125.0).contains(&temperature);
            assert_eq!(text.contains("extrapolated"), outside, "{}: {temperature} C", path.display());
        }
    }

    #[test]
    fn writes_from_the_installed_kit() {
        let kit = Kit::open("sky130").unwrap();
        let dir = tempfile::tempdir().unwrap();
        let path = write_library(&kit, &sample(corner("ss_n40C_1v40", "ss", 1.4, -40.0)), dir.path()).unwrap();
        assert_eq!(path, dir.path().join(format!("{MACRO}_SS_1p4V_n40C.lib")));
        sta_reads(&path).unwrap();
        yosys_reads(&path).unwrap();
    }

    #[test]
    fn reader_checks_catch_a_warning() {
        let dir = tempfile::tempdir().unwrap();
        let path = write_sample(&sample(corner("tt_025C_1v80", "tt", 1.8, 25.0)), dir.path());
        let text = std::fs::read_to_string(&path).unwrap();
        let broken = dir.path().join("broken.lib");
        std::fs::write(&broken, text.replacen("related_pin : \"clk0\";", "related_pin : \"clk9\";", 1)).unwrap();
        let error = sta_reads(&broken).unwrap_err().to_string();
        assert!(error.contains("Warning"), "{error}");
        std::fs::write(&broken, &text[..text.len() / 2]).unwrap();
        assert!(yosys_reads(&broken).is_err());
        assert!(sta_reads(&broken).is_err());
    }
}
