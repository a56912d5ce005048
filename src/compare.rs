use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::cache::Entry;
use crate::measure::Values;

/// What a printed value is, and how far it may move between two forms of one deck.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    /// A crossing time, in seconds.
    Time,
    /// A node level or a split, in volts.
    Level,
    /// A pin's charge, in coulombs.
    Charge,
}

/// A crossing time may move by 0.1 ps, a level by 0.1 mV: the last digit of the reports.
pub const TIME_BOUND: f64 = 0.1e-12;
pub const LEVEL_BOUND: f64 = 0.1e-3;
/// A charge may move by one unit of the sixth significant digit, which is what ngspice prints.
pub const CHARGE_BOUND: f64 = 1e-5;

impl Kind {
    /// The kind of value `name` printed by deck `deck`.
    pub fn of(deck: &str, name: &str) -> Result<Kind> {
        if deck.starts_with("pins_") {
            return Ok(Kind::Charge);
        }
        if !(deck.starts_with("table_") || deck.starts_with("check_") || deck.starts_with("recheck_")) {
            bail!("deck {deck} is not a read or pin deck");
        }
        Ok(Kind::of_read(name))
    }

    /// The kind of value `name` printed by a read deck: a start state, a split or a monitor is
    /// a level, anything else a crossing time.
    pub fn of_read(name: &str) -> Kind {
        let level = name.starts_with("state_") || name.starts_with("split") || crate::deck::MONITORS.iter().any(|monitor| name.starts_with(monitor));
        if level { Kind::Level } else { Kind::Time }
    }

    /// How far a value of this kind may move between two runs that must agree.
    pub fn bound(self) -> f64 {
        match self {
            Kind::Time => TIME_BOUND,
            Kind::Level => LEVEL_BOUND,
            Kind::Charge => CHARGE_BOUND,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Kind::Time => "time",
            Kind::Level => "level",
            Kind::Charge => "charge",
        }
    }

    /// How far `new` lies from `old`, in the unit of the bound, and whether it is within it.
    fn change(self, old: f64, new: f64) -> f64 {
        match self {
            Kind::Time | Kind::Level => (new - old).abs() / self.bound(),
            Kind::Charge => (new - old).abs() / (self.bound() * old.abs().max(new.abs())),
        }
    }
}

/// The largest change of one kind of value in one deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Largest {
    pub kind: Kind,
    pub point: usize,
    pub name: String,
    pub old: f64,
    pub new: f64,
    /// The change as a share of its bound: 1 is exactly at it.
    pub share: f64,
}

/// One deck simulated in both forms.
#[derive(Debug, Clone)]
pub struct DeckChange {
    pub deck: String,
    pub compared: usize,
    pub largest: Vec<Largest>,
    pub old_seconds: f64,
    pub new_seconds: f64,
    pub points: usize,
}

impl DeckChange {
    pub fn within(&self) -> bool {
        self.largest.iter().all(|largest| largest.share <= 1.0)
    }
}

/// Compares every value of one deck in its old and new form. Both must print the same values.
pub fn deck_change(deck: &str, old: &Entry, new: &Entry) -> Result<DeckChange> {
    let mut largest: BTreeMap<Kind, Largest> = BTreeMap::new();
    let mut compared = 0;
    for (point, name, old_value) in old.values.iter() {
        let Some(new_value) = new.values.get(point, name) else { bail!("deck {deck}, point {point}: {name} is printed by the old deck only") };
        let kind = Kind::of(deck, name)?;
        let share = kind.change(old_value, new_value);
        if !share.is_finite() {
            bail!("deck {deck}, point {point}: {name} is {old_value:e} in the old deck and {new_value:e} in the new");
        }
        compared += 1;
        let row = Largest { kind, point, name: name.to_string(), old: old_value, new: new_value, share };
        match largest.get(&kind) {
            Some(seen) if seen.share >= share => {}
            _ => {
                largest.insert(kind, row);
            }
        }
    }
    if compared != new.values.len() {
        bail!("deck {deck}: the new deck prints {} values, the old {compared}", new.values.len());
    }
    let points = points(&old.values);
    Ok(DeckChange { deck: deck.to_string(), compared, largest: largest.into_values().collect(), old_seconds: old.seconds, new_seconds: new.seconds, points })
}

fn points(values: &Values) -> usize {
    values.iter().map(|(point, _, _)| point + 1).max().unwrap_or(0)
}

/// The stored entries of a cache folder by deck name. A deck stored twice is an error, because
/// which of the two to compare cannot be told.
pub fn entries(cache: &Path) -> Result<BTreeMap<String, Entry>> {
    let mut entries = BTreeMap::new();
    let folders = std::fs::read_dir(cache).with_context(|| format!("cannot read {}", cache.display()))?;
    for folder in folders {
        let folder = folder?.path();
        if folder.file_name().is_some_and(|name| name.to_string_lossy().starts_with('.')) {
            continue;
        }
        let results = folder.join("results.json");
        let text = std::fs::read_to_string(&results).with_context(|| format!("cannot read {}", results.display()))?;
        let entry: Entry = serde_json::from_str(&text).with_context(|| format!("garbled cache entry {}", results.display()))?;
        if let Some(other) = entries.insert(entry.job.clone(), entry) {
            bail!("{} holds deck {} twice", cache.display(), other.job);
        }
    }
    Ok(entries)
}

/// Compares the decks named in `decks` between two cache folders; each must be in both.
pub fn compare(old: &BTreeMap<String, Entry>, new: &BTreeMap<String, Entry>, decks: &[String]) -> Result<Vec<DeckChange>> {
    decks
        .iter()
        .map(|deck| {
            let old_entry = old.get(deck).with_context(|| format!("deck {deck} is not in the old cache"))?;
            let new_entry = new.get(deck).with_context(|| format!("deck {deck} is not in the new cache"))?;
            deck_change(deck, old_entry, new_entry)
        })
        .collect()
}

pub fn markdown(changes: &[DeckChange], old: &Path, new: &Path) -> String {
    let mut text = format!(
        "| Deck | Points | Values | Kind | Largest change | Where | Old | New | Within | Old s | New s |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    );
    for change in changes {
        for largest in &change.largest {
            // A change that rounds to nothing is printed without a sign.
            let signed = |value: f64, digits: usize| {
                let text = format!("{value:.digits$}");
                if text.trim_start_matches(['-', '0', '.']).is_empty() { format!("{:.digits$}", 0.0) } else { text }
            };
            let (size, old_value, new_value) = match largest.kind {
                Kind::Time => (format!("{} ps", signed((largest.new - largest.old) * 1e12, 3)), format!("{:.6e}", largest.old), format!("{:.6e}", largest.new)),
                Kind::Level => (format!("{} mV", signed((largest.new - largest.old) * 1e3, 3)), format!("{:.6}", largest.old), format!("{:.6}", largest.new)),
                Kind::Charge => (format!("{} ppm", signed((largest.new - largest.old) / largest.old * 1e6, 1)), format!("{:.6e}", largest.old), format!("{:.6e}", largest.new)),
            };
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {size} | point {}, {} | {old_value} | {new_value} | {} | {:.1} | {:.1} |",
                change.deck,
                change.points,
                change.compared,
                largest.kind.name(),
                largest.point,
                largest.name,
                if largest.share <= 1.0 { "yes" } else { "no" },
                change.old_seconds,
                change.new_seconds
            );
        }
    }
    let _ = write!(text, "\nOld decks from {}, new decks from {}; seconds are each deck's own, as its cache entry holds them.\n", old.display(), new.display());
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(values: &[(usize, &str, f64)], seconds: f64) -> Entry {
        let mut stored = Values::default();
        for (point, name, value) in values {
            stored.insert(*point, name, *value);
        }
        Entry { job: "table_tt_025C_1v80_A".into(), seconds, values: stored }
    }

    fn largest(change: &DeckChange, kind: Kind) -> &Largest {
        change.largest.iter().find(|row| row.kind == kind).unwrap()
    }

    #[test]
    fn a_change_just_past_each_bound_is_out() {
        let deck = "table_tt_025C_1v80_A";
        let old = entry(&[(0, "read0", 20e-9), (0, "zero_read0", 0.01), (0, "state_q_r64", 1.8)], 100.0);
        let inside = entry(&[(0, "read0", 20e-9 + 0.099e-12), (0, "zero_read0", 0.01 + 0.099e-3), (0, "state_q_r64", 1.8)], 50.0);
        assert!(deck_change(deck, &old, &inside).unwrap().within());
        let late = entry(&[(0, "read0", 20e-9 + 0.101e-12), (0, "zero_read0", 0.01), (0, "state_q_r64", 1.8)], 50.0);
        let change = deck_change(deck, &old, &late).unwrap();
        assert!(!change.within() && largest(&change, Kind::Time).share > 1.0);
        let high = entry(&[(0, "read0", 20e-9), (0, "zero_read0", 0.01), (0, "state_q_r64", 1.8 - 0.101e-3)], 50.0);
        let change = deck_change(deck, &old, &high).unwrap();
        assert!(!change.within() && largest(&change, Kind::Level).name == "state_q_r64");
        let pins = "pins_tt_025C_1v80";
        let charge = |value: f64| Entry { job: pins.into(), seconds: 1.0, values: entry(&[(0, "addr0[3]", value)], 1.0).values };
        assert!(deck_change(pins, &charge(-1e-14), &charge(-1e-14 * (1.0 + 0.99e-5))).unwrap().within());
        assert!(!deck_change(pins, &charge(-1e-14), &charge(-1e-14 * (1.0 + 1.01e-5))).unwrap().within());
    }

    #[test]
    fn the_largest_change_in_either_order() {
        let deck = "table_tt_025C_1v80_A";
        let old = entry(&[(0, "read0", 20e-9), (1, "read0", 20e-9)], 100.0);
        for (first, second) in [(0.05e-12, 0.2e-12), (0.2e-12, 0.05e-12)] {
            let new = entry(&[(0, "read0", 20e-9 + first), (1, "read0", 20e-9 - second)], 50.0);
            let change = deck_change(deck, &old, &new).unwrap();
            let row = largest(&change, Kind::Time);
            let expected = if first > second { 0 } else { 1 };
            assert_eq!(row.point, expected);
            assert!((row.share - 2.0).abs() < 1e-3, "{row:?}");
            assert_eq!(change.points, 2);
        }
    }

    #[test]
    fn values_printed_by_one_form_only_are_an_error() {
        let deck = "table_tt_025C_1v80_A";
        let old = entry(&[(0, "read0", 20e-9), (0, "read1", 21e-9)], 100.0);
        let new = entry(&[(0, "read0", 20e-9)], 50.0);
        assert!(deck_change(deck, &old, &new).unwrap_err().to_string().contains("read1 is printed by the old deck only"));
        assert!(deck_change(deck, &new, &old).unwrap_err().to_string().contains("prints 2 values, the old 1"));
        assert!(Kind::of("cards_tt_025C_1v80", "on_kit_0").is_err());
        let missing = compare(&BTreeMap::new(), &BTreeMap::new(), &[deck.to_string()]).unwrap_err().to_string();
        assert!(missing.contains("not in the old cache"), "{missing}");
    }

    #[test]
    fn a_cache_with_a_deck_twice_or_a_garbled_entry_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let store = |key: &str, text: &str| {
            std::fs::create_dir_all(folder.path().join(key)).unwrap();
            std::fs::write(folder.path().join(key).join("results.json"), text).unwrap();
        };
        let text = serde_json::to_string(&entry(&[(0, "read0", 20e-9)], 1.0)).unwrap();
        store("a", &text);
        assert_eq!(entries(folder.path()).unwrap().len(), 1);
        store("b", &text);
        assert!(entries(folder.path()).unwrap_err().to_string().contains("twice"));
        std::fs::remove_dir_all(folder.path().join("b")).unwrap();
        store("c", &text[..text.len() / 2]);
        assert!(format!("{:#}", entries(folder.path()).unwrap_err()).contains("garbled"));
        assert!(entries(&folder.path().join("missing")).is_err());
    }
}
