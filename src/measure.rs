use std::collections::{BTreeMap, HashSet};
use std::fmt::Write as _;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// One result a deck must print. An optional result is an edge that a circuit which does
/// not work never makes: its measure may find no crossing, and nothing else.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Expect {
    pub point: usize,
    pub name: String,
    #[serde(default)]
    pub optional: bool,
}

impl Expect {
    pub fn new(point: usize, name: &str) -> Expect {
        Expect { point, name: name.to_string(), optional: false }
    }

    pub fn optional(point: usize, name: &str) -> Expect {
        Expect { point, name: name.to_string(), optional: true }
    }

    /// Every name at every point from 0 to `points - 1`.
    pub fn grid(points: usize, names: &[&str]) -> Vec<Expect> {
        (0..points).flat_map(|point| names.iter().map(move |name| Expect::new(point, name))).collect()
    }
}

/// Bounds, inclusive, for the values of one result name: at one point, or at every point.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Window {
    pub name: String,
    pub lo: f64,
    pub hi: f64,
    #[serde(default)]
    pub point: Option<usize>,
}

impl Window {
    pub fn new(name: &str, lo: f64, hi: f64) -> Window {
        Window { name: name.to_string(), lo, hi, point: None }
    }

    pub fn at(point: usize, name: &str, lo: f64, hi: f64) -> Window {
        Window { name: name.to_string(), lo, hi, point: Some(point) }
    }
}

/// Values read from one deck, by point and name.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Values {
    points: BTreeMap<usize, BTreeMap<String, f64>>,
}

impl Values {
    pub fn get(&self, point: usize, name: &str) -> Option<f64> {
        self.points.get(&point)?.get(name).copied()
    }

    pub fn insert(&mut self, point: usize, name: &str, value: f64) -> Option<f64> {
        self.points.entry(point).or_default().insert(name.to_string(), value)
    }

    pub fn remove(&mut self, point: usize, name: &str) -> Option<f64> {
        self.points.get_mut(&point)?.remove(name)
    }

    pub fn len(&self) -> usize {
        self.points.values().map(BTreeMap::len).sum()
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    pub fn iter(&self) -> impl Iterator<Item = (usize, &str, f64)> + '_ {
        self.points
            .iter()
            .flat_map(|(point, names)| names.iter().map(move |(name, value)| (*point, name.as_str(), *value)))
    }
}

// NGSPICE ERROR TEXT

/// Lower-case fragments that mark a failed analysis or measure.
const FAULTS: &[&str] = &[
    "error:",
    "no such vector",
    "no such variable",
    "timestep too small",
    "simulation(s) aborted",
    "simulation interrupted",
    "no simulations run",
    "out of interval",
];

const MODEL_BIN: &str = "could not find a valid modelname";

/// The last line every deck prints; a log without it was cut short.
pub const END: &str = "axle end";

/// The result a measure failure names, when the failure is a missed crossing: the two lines
/// ngspice prints for the measure, and the echo of its unset result. Any other failure, such
/// as a missing vector, is never attributed.
fn missed_crossing(line: &str) -> Option<String> {
    let text = line.split_whitespace().collect::<Vec<_>>().join(" ");
    let name = if let Some(rest) = text.strip_prefix("Error: measure ") {
        if !rest.ends_with(": out of interval") {
            return None;
        }
        rest.split_whitespace().next()?
    } else if let Some(rest) = text.strip_prefix("meas tran ") {
        if !rest.ends_with(" failed!") {
            return None;
        }
        rest.split_whitespace().next()?
    } else if let Some(rest) = text.strip_prefix("Error: &") {
        rest.strip_suffix(": no such variable.")?
    } else {
        return None;
    };
    Some(name.strip_prefix("m_").unwrap_or(name).to_string())
}

fn is_fault(line: &str) -> bool {
    let lower = line.to_lowercase();
    line.contains("Error")
        || lower.trim_start().starts_with("error")
        || FAULTS.iter().any(|fault| lower.contains(fault))
        || (lower.contains("meas") && lower.contains("failed"))
}

fn collapse(line: &str) -> String {
    let text = line.split_whitespace().collect::<Vec<_>>().join(" ");
    match text.char_indices().nth(160) {
        Some((cut, _)) => format!("{}...", &text[..cut]),
        None => text,
    }
}

// RESULT LINES

struct Printed<'a> {
    point: usize,
    name: &'a str,
    value: &'a str,
}

/// Splits `axle <point> <name> = <value>`; `None` for other lines, an error text for a garbled one.
fn printed(line: &str) -> Option<std::result::Result<Printed<'_>, String>> {
    let rest = line.trim().strip_prefix("axle")?;
    if !rest.starts_with(char::is_whitespace) {
        return None;
    }
    let garbled = || Err(format!("unparsed result line '{}'", collapse(line)));
    let Some((head, value)) = rest.split_once('=') else { return Some(garbled()) };
    let mut words = head.split_whitespace();
    let (Some(point), Some(name), None) = (words.next(), words.next(), words.next()) else {
        return Some(garbled());
    };
    let Ok(point) = point.parse::<usize>() else { return Some(garbled()) };
    Some(Ok(Printed { point, name, value: value.trim() }))
}

fn number(text: &str) -> Option<f64> {
    if text.split_whitespace().count() != 1 {
        return None;
    }
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

// READER

struct Problems<'a> {
    deck: &'a str,
    lines: Vec<String>,
}

impl Problems<'_> {
    fn add(&mut self, point: Option<usize>, text: String) {
        let line = match point {
            Some(point) => format!("deck {}, point {point}: {text}", self.deck),
            None => format!("deck {}: {text}", self.deck),
        };
        self.lines.push(line);
    }

    fn finish(self) -> Result<()> {
        const SHOWN: usize = 20;
        if self.lines.is_empty() {
            return Ok(());
        }
        let mut message = self.lines[..self.lines.len().min(SHOWN)].join("\n");
        if self.lines.len() > SHOWN {
            let _ = write!(message, "\n(and {} more)", self.lines.len() - SHOWN);
        }
        bail!(message)
    }
}

/// Reads the results of one deck from its ngspice log and checks them against what the job expects.
pub fn read(log: &str, deck: &str, expected: &[Expect], windows: &[Window]) -> Result<Values> {
    let mut problems = Problems { deck, lines: Vec::new() };
    let mut values = Values::default();
    let mut unreadable = HashSet::new();
    let lines: Vec<&str> = log.lines().collect();
    let optional = |point: Option<usize>, name: &str| {
        point.is_some_and(|point| expected.iter().any(|expect| expect.optional && expect.point == point && expect.name == name))
    };
    if !lines.iter().any(|line| line.trim() == END) {
        problems.add(None, format!("the log has no line '{END}', so ngspice stopped before the end of the deck"));
    }

    // Decks echo a point's results after its analysis and measures, so an ngspice
    // message belongs to the first point printed below it.
    let mut next_point = vec![None; lines.len() + 1];
    for (index, line) in lines.iter().enumerate().rev() {
        next_point[index] = match printed(line) {
            Some(Ok(result)) => Some(result.point),
            _ => next_point[index + 1],
        };
    }

    for (index, line) in lines.iter().enumerate() {
        if line.trim() == END {
            continue;
        }
        match printed(line) {
            Some(Ok(result)) => match number(result.value) {
                Some(value) => {
                    if values.insert(result.point, result.name, value).is_some() {
                        problems.add(Some(result.point), format!("{} is printed twice", result.name));
                    }
                }
                None if result.value.is_empty() && optional(Some(result.point), result.name) => {
                    unreadable.insert((result.point, result.name.to_string()));
                }
                None => {
                    unreadable.insert((result.point, result.name.to_string()));
                    problems.add(
                        Some(result.point),
                        format!("{} = '{}' is not a finite number", result.name, result.value),
                    );
                }
            },
            Some(Err(text)) => problems.add(None, text),
            None if line.to_lowercase().contains(MODEL_BIN) => {
                let device = lines[..index]
                    .iter()
                    .rev()
                    .find(|above| !above.trim().is_empty() && !above.contains("Error on line"))
                    .map(|above| collapse(above))
                    .unwrap_or_default();
                problems.add(next_point[index], format!("model bin error, {MODEL_BIN} for '{device}'"));
            }
            None if missed_crossing(line).is_some_and(|name| optional(next_point[index], &name)) => {}
            None if is_fault(line) => {
                problems.add(next_point[index], format!("ngspice reported '{}'", collapse(line)));
            }
            None => {}
        }
    }

    compare(&values, expected, windows, &unreadable, &mut problems);
    problems.finish()?;
    Ok(values)
}

/// Checks values, read now or kept in the cache, against the expected results and windows.
pub fn check(values: &Values, deck: &str, expected: &[Expect], windows: &[Window]) -> Result<()> {
    let mut problems = Problems { deck, lines: Vec::new() };
    compare(values, expected, windows, &HashSet::new(), &mut problems);
    problems.finish()
}

/// A result in `unreadable` was printed without a number and is already reported.
fn compare(
    values: &Values,
    expected: &[Expect],
    windows: &[Window],
    unreadable: &HashSet<(usize, String)>,
    problems: &mut Problems,
) {
    for window in windows {
        if !(window.lo.is_finite() && window.hi.is_finite() && window.lo <= window.hi) {
            problems
                .add(None, format!("window for {} is not an interval ({:e}, {:e})", window.name, window.lo, window.hi));
        }
        if !expected
            .iter()
            .any(|expect| expect.name == window.name && window.point.is_none_or(|point| point == expect.point))
        {
            problems.add(None, format!("window for {} matches no expected result", window.name));
        }
    }

    for expect in expected {
        let Some(value) = values.get(expect.point, &expect.name) else {
            if !expect.optional && !unreadable.contains(&(expect.point, expect.name.clone())) {
                problems.add(Some(expect.point), format!("{} is missing", expect.name));
            }
            continue;
        };
        for window in windows
            .iter()
            .filter(|window| window.name == expect.name && window.point.is_none_or(|point| point == expect.point))
        {
            if !(window.lo <= value && value <= window.hi) {
                problems.add(
                    Some(expect.point),
                    format!("{} found no edge between {:e} and {:e}", expect.name, window.lo, window.hi),
                );
            }
        }
    }

    for (point, name, _) in values.iter() {
        if !expected.iter().any(|expect| expect.point == point && expect.name == name) {
            problems.add(Some(point), format!("{name} is printed but not expected"));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_window_at_one_point_leaves_the_others() {
        let log = "axle 0 t = 1.5e-9\naxle 1 t = 3.5e-9\naxle end\n";
        let expected = Expect::grid(2, &["t"]);
        let windows = [Window::at(0, "t", 1e-9, 2e-9), Window::at(1, "t", 3e-9, 4e-9)];
        assert!(read(log, "deck", &expected, &windows).is_ok());
        let error = read(log, "deck", &expected, &[Window::at(1, "t", 1e-9, 2e-9)]).unwrap_err().to_string();
        assert!(error.contains("point 1"), "{error}");
        assert!(!error.contains("point 0"), "{error}");
        let error = read(log, "deck", &expected, &[Window::at(5, "t", 1e-9, 2e-9)]).unwrap_err().to_string();
        assert!(error.contains("matches no expected result"), "{error}");
    }

    fn case(name: &str) -> String {
        let path = format!("{}/tests/cases/measure/{name}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    fn failure(log: &str, expected: &[Expect], windows: &[Window]) -> String {
        match read(log, "deck_x", expected, windows) {
            Ok(values) => panic!("read passed with {values:?}"),
            Err(error) => error.to_string(),
        }
    }

    const TWO: &str = "axle 0 tpd = 1.5E-10\naxle 1 tpd = 2.5E-10\naxle end\n";

    // LOGS FROM NGSPICE 45

    #[test]
    fn two_point_log_is_read() {
        let names = ["tpd_fall", "tpd_rise", "slew_fall", "slew_rise"];
        let values = read(&case("two_points.log"), "two_points", &Expect::grid(2, &names), &[]).unwrap();
        assert_eq!(values.len(), 8);
        assert_eq!(values.get(0, "tpd_fall"), Some(3.35368e-11));
        assert_eq!(values.get(1, "slew_rise"), Some(1.32325e-10));
        assert!(values.get(1, "tpd_fall").unwrap() > values.get(0, "tpd_fall").unwrap());
    }

    #[test]
    fn missed_crossing_in_a_loop_names_the_point() {
        let error = failure(&case("no_crossing.log"), &Expect::grid(2, &["cross", "delay"]), &[]);
        assert!(
            error
                .contains("deck deck_x, point 1: ngspice reported 'Error: measure cross when(WHEN) : out of interval'"),
            "{error}"
        );
        assert!(
            error.contains("point 1: ngspice reported 'Error: measure delay trig(TARG) : out of interval'"),
            "{error}"
        );
        assert!(
            error.contains("point 1: ngspice reported 'meas tran cross when v(out)=0.9 fall=1 failed!'"),
            "{error}"
        );
        assert!(error.contains("point 1: cross = '' is not a finite number"), "{error}");
        assert!(error.contains("point 1: delay = '' is not a finite number"), "{error}");
        assert!(!error.contains("missing"), "{error}");
        assert!(!error.contains("point 0"), "{error}");
    }

    #[test]
    fn model_bin_error_is_never_a_value() {
        let error = failure(&case("model_bin.log"), &Expect::grid(1, &["tpd_fall"]), &[]);
        assert!(error.contains("model bin error, could not find a valid modelname"), "{error}");
        assert!(error.contains("sky130_fd_pr__special_nfet_latch"), "{error}");
        assert!(error.contains("point 0: tpd_fall is missing"), "{error}");
    }

    #[test]
    fn model_bin_error_fails_even_with_values() {
        let log = format!("m.x1.m0 a b c d x1:bad__model l= 3e-01\n{MODEL_BIN}\n{TWO}");
        let error = failure(&log, &Expect::grid(2, &["tpd"]), &[]);
        assert!(error.contains("point 0: model bin error"), "{error}");
        assert!(error.contains("m.x1.m0"), "{error}");
    }

    #[test]
    fn a_missing_model_section_fails() {
        let error = failure(&case("no_section.log"), &Expect::grid(2, &["tpd_fall"]), &[]);
        assert!(error.contains("ngspice reported 'ERROR, library file /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, section definition xx not found'"), "{error}");
        assert!(error.contains("stopped before the end of the deck"), "{error}");
    }

    #[test]
    fn aborted_transient_fails() {
        let error = failure(&case("timestep.log"), &Expect::grid(1, &["cross"]), &[]);
        assert!(error.contains("point 0: ngspice reported 'doAnalyses: TRAN: Timestep too small"), "{error}");
        assert!(error.contains("point 0: ngspice reported 'tran simulation(s) aborted'"), "{error}");
        assert!(error.contains("deck deck_x: ngspice reported 'no simulations run!'"), "{error}");
    }

    #[test]
    fn value_from_an_aborted_transient_fails() {
        let log = case("timestep_value.log");
        assert!(log.contains("axle 0 cross = 1.001E-10"));
        let error = failure(&log, &Expect::grid(1, &["cross"]), &[]);
        assert!(error.contains("point 0: ngspice reported 'tran simulation(s) aborted'"), "{error}");
    }

    #[test]
    fn missing_vector_fails() {
        let error = failure(&case("no_vector.log"), &Expect::grid(1, &["settle", "stray"]), &[]);
        assert!(
            error.contains(
                "point 0: ngspice reported 'Error: measure stray when(WHEN) : no such vector as 'v(nosuch)''"
            ),
            "{error}"
        );
        assert!(!error.contains("settle"), "{error}");
    }

    // ERROR TEXT

    #[test]
    fn every_fault_text_fails() {
        for fault in [
            "Error: something",
            "ERROR: upper case",
            "fatal error: lower case",
            "Error on line 12",
            " measure tpd failed",
            " meas tran tpd when v(a)=0.5 rise=1 failed!",
            "no such vector as 'v(x)'",
            "Timestep too small; time = 1e-10",
            "tran simulation(s) aborted",
            "Error: measure tpd when(WHEN) : out of interval",
        ] {
            let log = format!("{fault}\n{TWO}");
            let error = failure(&log, &Expect::grid(2, &["tpd"]), &[]);
            assert!(error.contains("point 0: ngspice reported"), "{fault}: {error}");
        }
    }

    #[test]
    fn fault_after_the_last_result_has_no_point() {
        let error = failure(&format!("{TWO}Error: late\n"), &Expect::grid(2, &["tpd"]), &[]);
        assert_eq!(error, "deck deck_x: ngspice reported 'Error: late'");
    }

    // RESULT LINES

    #[test]
    fn missing_result_names_the_point() {
        let error = failure("axle 0 tpd = 1.5E-10\naxle end\n", &Expect::grid(2, &["tpd"]), &[]);
        assert_eq!(error, "deck deck_x, point 1: tpd is missing");
    }

    #[test]
    fn result_printed_twice_fails() {
        let error = failure(&format!("{TWO}axle 1 tpd = 2.5E-10\n"), &Expect::grid(2, &["tpd"]), &[]);
        assert_eq!(error, "deck deck_x, point 1: tpd is printed twice");
    }

    #[test]
    fn values_that_are_not_finite_fail() {
        for text in ["nan", "NaN", "inf", "-inf", "1.2.3", "", "1e-10 2e-10", "$&tpd"] {
            let log = format!("axle 0 tpd = 1e-10\naxle 1 tpd = {text}\naxle end\n");
            let error = failure(&log, &Expect::grid(2, &["tpd"]), &[]);
            assert_eq!(error, format!("deck deck_x, point 1: tpd = '{text}' is not a finite number"));
        }
    }

    #[test]
    fn garbled_result_lines_fail() {
        for line in ["axle x tpd = 1e-10", "axle 0 = 1e-10", "axle 0 tpd 1e-10", "axle 0 tpd extra = 1e-10"] {
            let error = failure(&format!("{line}\n{TWO}"), &Expect::grid(2, &["tpd"]), &[]);
            assert!(error.contains("deck deck_x: unparsed result line"), "{line}: {error}");
        }
    }

    #[test]
    fn unexpected_result_fails() {
        let error = failure(TWO, &Expect::grid(1, &["tpd"]), &[]);
        assert_eq!(error, "deck deck_x, point 1: tpd is printed but not expected");
    }

    #[test]
    fn other_lines_are_ignored() {
        let log =
            format!("Circuit: * axle title\naxlexyz 0 tpd = 1\n{TWO}Note: Simulation executed from .control section\n");
        let values = read(&log, "deck_x", &Expect::grid(2, &["tpd"]), &[]).unwrap();
        assert_eq!(values.get(1, "tpd"), Some(2.5e-10));
    }

    // END OF THE LOG

    #[test]
    fn a_log_cut_short_fails() {
        let cut = "axle 0 tpd = 1.5E-10\naxle 1 tpd = 2.5E-10\n";
        let error = failure(cut, &Expect::grid(2, &["tpd"]), &[]);
        assert_eq!(error, "deck deck_x: the log has no line 'axle end', so ngspice stopped before the end of the deck");
        let log = case("two_points.log");
        let cut = &log[..log.find("axle end").unwrap()];
        let names = ["tpd_fall", "tpd_rise", "slew_fall", "slew_rise"];
        let error = failure(cut, &Expect::grid(2, &names), &[]);
        assert!(error.contains("stopped before the end of the deck"), "{error}");
    }

    // OPTIONAL RESULTS

    fn optional_cross() -> Vec<Expect> {
        vec![Expect::new(0, "cross"), Expect::new(1, "cross"), Expect::new(0, "delay"), Expect::optional(1, "delay")]
    }

    #[test]
    fn an_optional_edge_may_find_no_crossing() {
        let expected = [Expect::new(0, "cross"), Expect::optional(1, "cross"), Expect::new(0, "delay"), Expect::optional(1, "delay")];
        let values = read(&case("no_crossing.log"), "deck_x", &expected, &[]).unwrap();
        assert_eq!(values.get(0, "delay"), Some(3.35368e-11));
        assert_eq!(values.get(1, "delay"), None);
        assert_eq!(values.get(1, "cross"), None);
    }

    #[test]
    fn only_the_optional_edge_is_excused() {
        let error = failure(&case("no_crossing.log"), &optional_cross(), &[]);
        assert!(error.contains("point 1: ngspice reported 'Error: measure cross when(WHEN) : out of interval'"), "{error}");
        assert!(error.contains("point 1: cross = '' is not a finite number"), "{error}");
        assert!(!error.contains("delay"), "{error}");
    }

    #[test]
    fn a_missing_vector_is_never_excused() {
        let expected = vec![Expect::new(0, "settle"), Expect::optional(0, "stray")];
        let error = failure(&case("no_vector.log"), &expected, &[]);
        assert!(error.contains("no such vector as 'v(nosuch)'"), "{error}");
    }

    #[test]
    fn an_optional_value_that_is_printed_must_be_a_number() {
        let log = "axle 0 tpd = 1e-10\naxle 1 tpd = nan\naxle end\n";
        let expected = vec![Expect::new(0, "tpd"), Expect::optional(1, "tpd")];
        assert_eq!(failure(log, &expected, &[]), "deck deck_x, point 1: tpd = 'nan' is not a finite number");
        let log = "axle 0 tpd = 1e-10\naxle end\n";
        assert!(read(log, "deck_x", &expected, &[]).is_ok());
    }

    #[test]
    fn missed_crossings_are_told_from_other_measure_failures() {
        assert_eq!(missed_crossing("Error: measure  m_read0  when(WHEN) : out of interval").as_deref(), Some("read0"));
        assert_eq!(missed_crossing(" meas tran m_read0 when v(dout0)=0.7 rise=1 td=4.4e-08 failed!").as_deref(), Some("read0"));
        assert_eq!(missed_crossing("Error: &m_read0: no such variable.").as_deref(), Some("read0"));
        assert_eq!(missed_crossing("Error: measure  m_split0  find(AT) : out of interval").as_deref(), Some("split0"));
        assert_eq!(missed_crossing("Error: measure stray when(WHEN) : no such vector as 'v(nosuch)'"), None);
        assert_eq!(missed_crossing("Error: measure cross when(WHEN) : out of memory"), None);
        assert_eq!(missed_crossing("tran simulation(s) aborted"), None);
    }

    // WINDOWS

    #[test]
    fn window_bounds_are_inclusive() {
        let expected = Expect::grid(2, &["tpd"]);
        assert!(read(TWO, "deck_x", &expected, &[Window::new("tpd", 1.5e-10, 2.5e-10)]).is_ok());
    }

    #[test]
    fn value_just_past_each_window_limit_fails() {
        let expected = Expect::grid(2, &["tpd"]);
        let low = failure(TWO, &expected, &[Window::new("tpd", 1.5000001e-10, 3e-10)]);
        assert_eq!(low, "deck deck_x, point 0: tpd found no edge between 1.5000001e-10 and 3e-10");
        let high = failure(TWO, &expected, &[Window::new("tpd", 1e-10, 2.4999999e-10)]);
        assert_eq!(high, "deck deck_x, point 1: tpd found no edge between 1e-10 and 2.4999999e-10");
    }

    #[test]
    fn window_of_an_unknown_name_fails() {
        let error = failure(TWO, &Expect::grid(2, &["tpd"]), &[Window::new("slew", 0.0, 1.0)]);
        assert_eq!(error, "deck deck_x: window for slew matches no expected result");
    }

    #[test]
    fn reversed_window_fails() {
        let error = failure(TWO, &Expect::grid(2, &["tpd"]), &[Window::new("tpd", 3e-10, 1e-10)]);
        assert!(error.contains("window for tpd is not an interval"), "{error}");
    }

    #[test]
    fn values_round_trip_through_json() {
        let values = read(TWO, "deck_x", &Expect::grid(2, &["tpd"]), &[]).unwrap();
        let text = serde_json::to_string(&values).unwrap();
        let back: Values = serde_json::from_str(&text).unwrap();
        assert_eq!(back, values);
    }
}
