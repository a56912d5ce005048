use std::path::PathBuf;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::{Corner, Kit};

// LIBERTY GROUPS

/// A Liberty group with its simple and complex attributes, as text.
#[derive(Debug, Default)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, String)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.trim_matches('"'))
    }

    pub fn children<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.name == name)
    }

    fn arg(&self) -> &str {
        self.args.first().map(|arg| arg.trim_matches('"')).unwrap_or("")
    }
}

fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        out.push_str(&rest[..start]);
        let end = rest[start..].find("*/").ok_or_else(|| anyhow!("a comment is not closed"))?;
        rest = &rest[start + end + 2..];
    }
    out.push_str(rest);
    Ok(out.replace("\\\n", " ").replace("\\\r\n", " "))
}

/// Parses the text of a Liberty file into its top group.
pub fn parse(text: &str) -> Result<Group> {
    let text = strip_comments(text)?;
    let bytes = text.as_bytes();
    let mut stack: Vec<Group> = vec![Group::default()];
    let mut position = 0;
    let mut line = 1;
    let mut statement = String::new();
    let mut quoted = false;
    while position < bytes.len() {
        let c = bytes[position] as char;
        position += 1;
        if c == '\n' {
            line += 1;
        }
        if c == '"' {
            quoted = !quoted;
            statement.push(c);
            continue;
        }
        if quoted {
            statement.push(c);
            continue;
        }
        match c {
            '{' => {
                let head = statement.trim().to_string();
                statement.clear();
                let open = head.find('(').ok_or_else(|| anyhow!("line {line}: a group without ( ): {head}"))?;
                let close = head.rfind(')').ok_or_else(|| anyhow!("line {line}: a group without ( ): {head}"))?;
                let args = head[open + 1..close].split(',').map(|arg| arg.trim().to_string()).filter(|arg| !arg.is_empty()).collect();
                stack.push(Group { name: head[..open].trim().to_string(), args, ..Default::default() });
            }
            '}' => {
                if !statement.trim().is_empty() {
                    bail!("line {line}: '{}' has no closing ;", statement.trim());
                }
                statement.clear();
                let group = stack.pop().ok_or_else(|| anyhow!("line {line}: a }} too many"))?;
                stack.last_mut().ok_or_else(|| anyhow!("line {line}: a }} too many"))?.groups.push(group);
            }
            ';' => {
                let body = statement.trim().to_string();
                statement.clear();
                if body.is_empty() {
                    continue;
                }
                let current = stack.last_mut().ok_or_else(|| anyhow!("line {line}: outside every group"))?;
                if let Some((name, value)) = body.split_once(':') {
                    current.attributes.push((name.trim().to_string(), value.trim().to_string()));
                } else if let (Some(open), Some(close)) = (body.find('('), body.rfind(')')) {
                    current.attributes.push((body[..open].trim().to_string(), body[open + 1..close].trim().to_string()));
                } else {
                    bail!("line {line}: cannot read '{body}'");
                }
            }
            _ => statement.push(c),
        }
    }
    if quoted || stack.len() != 1 || !statement.trim().is_empty() {
        bail!("the file ends inside a group or a string");
    }
    let mut top = stack.pop().unwrap_or_default();
    match top.groups.len() {
        1 => Ok(top.groups.remove(0)),
        count => bail!("{count} top-level groups, not one library"),
    }
}

fn numbers(text: &str) -> Result<Vec<f64>> {
    text.trim_matches('"')
        .split(',')
        .map(|word| word.trim().trim_matches('"').parse::<f64>().map_err(|_| anyhow!("'{word}' is not a number")))
        .collect()
}

// FLOP CLOCKS

/// The largest transition of a flop's clock pin that a Liberty file tabulates: every index of
/// the clock pin's own tables, and the clock's index of every arc related to it in the flop's
/// other pins, over every cell with an `ff` group.
pub fn flop_clock_transition(library: &Group) -> Result<f64> {
    let mut variables = std::collections::HashMap::new();
    for template in library.groups.iter().filter(|group| group.name.ends_with("_template")) {
        let index = template.attribute("index_1").map(numbers).transpose()?;
        variables.insert(template.arg().to_string(), (template.attribute("variable_1").unwrap_or("").to_string(), index));
    }
    let clock_index = |table: &Group| -> Result<Option<Vec<f64>>> {
        if table.name == "values" {
            return Ok(None);
        }
        let (variable, template_index) = variables
            .get(table.arg())
            .ok_or_else(|| anyhow!("table {} uses template {}, which is not defined", table.name, table.arg()))?;
        if !matches!(variable.as_str(), "input_net_transition" | "input_transition_time" | "related_pin_transition") {
            return Ok(None);
        }
        match table.attribute("index_1") {
            Some(text) => Ok(Some(numbers(text)?)),
            None => Ok(template_index.clone()),
        }
    };
    let mut largest: Option<f64> = None;
    let mut flops = 0;
    for cell in library.children("cell") {
        if cell.children("ff").next().is_none() {
            continue;
        }
        flops += 1;
        let pins: Vec<&Group> = cell.children("pin").collect();
        let clocks: Vec<&str> = pins.iter().filter(|pin| pin.attribute("clock") == Some("true")).map(|pin| pin.arg()).collect();
        if clocks.is_empty() {
            bail!("flop {} has no clock pin", cell.arg());
        }
        let context = || format!("flop {}", cell.arg());
        for pin in &pins {
            let own = clocks.contains(&pin.arg());
            for group in &pin.groups {
                let related = group.attribute("related_pin").is_some_and(|related| clocks.contains(&related));
                if !(own || related) {
                    continue;
                }
                let tables: Vec<&Group> = if group.groups.is_empty() { vec![group] } else { group.groups.iter().collect() };
                for table in tables {
                    if let Some(index) = clock_index(table).with_context(context)? {
                        for value in index {
                            largest = Some(largest.map_or(value, |known: f64| known.max(value)));
                        }
                    }
                }
            }
        }
    }
    if flops == 0 {
        bail!("the library has no flop");
    }
    largest.ok_or_else(|| anyhow!("no flop of the library tabulates its clock transition"))
}

/// The hd library that stands for `corner`: its own, or where the kit ships none (a corner
/// outside the characterised temperatures) the one of the same process and supply at the
/// nearest temperature.
pub fn library_for(kit: &Kit, corner: &Corner) -> Result<PathBuf> {
    let own = kit.hd_liberty(&corner.name);
    if own.is_file() {
        return Ok(own);
    }
    let folder = own.parent().ok_or_else(|| anyhow!("{} has no folder", own.display()))?;
    let supply = format!("{}v{:02}", corner.vdd.trunc() as i64, ((corner.vdd.fract() * 100.0).round()) as i64);
    let mut best: Option<(f64, PathBuf)> = None;
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))? {
        let path = entry?.path();
        let Some(stem) = path.file_name().and_then(|name| name.to_str()).and_then(|name| name.strip_prefix("sky130_fd_sc_hd__")).and_then(|name| name.strip_suffix(".lib")) else {
            continue;
        };
        let parts: Vec<&str> = stem.split('_').collect();
        let [process, temperature, volts] = parts.as_slice() else { continue };
        if *process != corner.process || *volts != supply {
            continue;
        }
        let Some(degrees) = temperature.strip_suffix('C') else { continue };
        let Ok(degrees) = degrees.replace('n', "-").parse::<f64>() else { continue };
        let distance = (degrees - corner.temp).abs();
        if best.as_ref().is_none_or(|(known, _)| distance < *known) {
            best = Some((distance, path));
        }
    }
    best.map(|(_, path)| path).ok_or_else(|| anyhow!("the kit ships no hd library of process {} at {supply} for {}", corner.process, corner.name))
}

/// The largest flop clock transition of the hd library that stands for `corner`, in ns.
pub fn clock_transition(kit: &Kit, corner: &Corner) -> Result<(f64, PathBuf)> {
    let path = library_for(kit, corner)?;
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = parse(&text).with_context(|| format!("in {}", path.display()))?;
    let value = flop_clock_transition(&library).with_context(|| format!("in {}", path.display()))?;
    Ok((value, path))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    const LIBRARY: &str = r#"
library (small) {
    /* two flops and a buffer */
    lu_table_template ("del") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5");
    }
    lu_table_template ("vio") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }
    lu_table_template ("power") {
        variable_1 : "input_transition_time";
    }
    cell ("flop_a") {
        ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") {
            clock : "true";
            internal_power () { rise_power ("power") { index_1 ("0.01, 1.2"); values ("1, 2"); } }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio") { index_1 ("0.01, 1.4"); index_2 ("0.01, 9.0"); values ("1, 2", \
                    "3, 4"); }
            }
        }
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del") { index_2 ("0.001, 0.1"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell ("flop_b") {
        ff ("IQ", "IQ_N") { clocked_on : "CK"; next_state : "D"; }
        pin ("CK") { clock : "true"; }
        pin ("Q") {
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise ("del") { index_1 ("0.01, 1.3"); index_2 ("0.001, 0.1"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell ("buffer") {
        pin ("A") { internal_power () { rise_power ("power") { index_1 ("0.01, 7.0"); values ("1, 2"); } } }
    }
}
"#;

    #[test]
    fn the_largest_clock_transition_of_every_flop() {
        let library = parse(LIBRARY).unwrap();
        assert_eq!(flop_clock_transition(&library).unwrap(), 1.4);
        // the other order of the two largest
        let swapped = LIBRARY.replace("0.01, 1.4", "0.01, 1.2x").replace("0.01, 1.2\"", "0.01, 1.4\"").replace("1.2x", "1.2");
        assert_eq!(flop_clock_transition(&parse(&swapped).unwrap()).unwrap(), 1.4);
        // the index of the constrained pin and of a buffer do not count
        let data = LIBRARY.replace("index_2 (\"0.01, 9.0\")", "index_2 (\"0.01, 19.0\")");
        assert_eq!(flop_clock_transition(&parse(&data).unwrap()).unwrap(), 1.4);
    }

    #[test]
    fn a_template_index_counts_where_a_table_has_none() {
        let library = parse(&LIBRARY.replace("index_1 (\"0.01, 0.5\")", "index_1 (\"0.01, 2.5\")")).unwrap();
        assert_eq!(flop_clock_transition(&library).unwrap(), 2.5);
    }

    #[test]
    fn a_garbled_or_empty_library_is_an_error() {
        assert!(parse(&LIBRARY.replace("values (\"1, 2\"); } }\n        }\n        pin (\"D\")", "values (\"1, 2\") } }\n        }\n        pin (\"D\")")).is_err());
        assert!(parse(&LIBRARY[..LIBRARY.len() - 3]).is_err());
        assert!(parse(&LIBRARY.replace("and a buffer */", "and a buffer")).is_err());
        let library = parse(&LIBRARY.replace("0.01, 1.4", "0.01, x")).unwrap();
        assert!(flop_clock_transition(&library).is_err());
        let no_flops = parse("library (l) { cell (\"b\") { pin (\"A\") { direction : input; } } }").unwrap();
        assert!(format!("{:#}", flop_clock_transition(&no_flops).unwrap_err()).contains("no flop"));
        let undefined = parse(&LIBRARY.replace("cell_rise (\"del\") { index_2", "cell_rise (\"nodel\") { index_2")).unwrap();
        assert!(format!("{:#}", flop_clock_transition(&undefined).unwrap_err()).contains("not defined"));
    }

    #[test]
    fn the_kit_libraries_reach_their_largest_index() {
        let kit = Kit::open("sky130").unwrap();
        let spec = crate::kit::Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k.limits.toml")).unwrap();
        let (ff, _) = clock_transition(&kit, spec.corner("ff_n40C_1v95").unwrap()).unwrap();
        assert_eq!(ff, 1.5);
        let (hot, path) = clock_transition(&kit, spec.corner("ss_150C_1v60").unwrap()).unwrap();
        assert!(path.ends_with("sky130_fd_sc_hd__ss_100C_1v60.lib"), "{}", path.display());
        assert_eq!(hot, 5.0);
    }
}
