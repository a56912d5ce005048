use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::deck::{self, Criterion, Held, Levels, Phases, Point, Purpose, ReadDeck, ReadFigures};
use crate::extract;
use crate::kit::{Corner, Kit, MACRO};
use crate::liberty::KitLiberty;
use crate::netlist::{Keep, Netlist, Units};
use crate::pool::Pool;
use crate::replica::{self, Replica, Scenario};
use crate::report::Pending;

// EXTRACTION AND REPLICA

/// The extracted source of the replica, extracting first when `build` holds no extraction.
pub fn extracted(kit: &Kit, build: &Path) -> Result<replica::Source> {
    let folder = build.join("extract");
    if !folder.join("summary.md").is_file() {
        let summary = extract::run(kit, build)?;
        eprintln!("extraction written to {}", summary.path.display());
    }
    replica::Source::load(&kit.macro_spice(), &folder)
}

/// A replica netlist as written for the decks, with its storage nodes under their deck names.
#[derive(Clone)]
pub struct Written {
    pub replica: Replica,
    pub file: PathBuf,
    pub held: Vec<Held>,
}

pub fn replicas(kit: &Kit, build: &Path) -> Result<Vec<Written>> {
    let source = extracted(kit, build)?;
    write_replicas(kit, build, &source)
}

pub fn write_replicas(kit: &Kit, build: &Path, source: &replica::Source) -> Result<Vec<Written>> {
    let reference = Netlist::read(&kit.macro_spice(), Units::Scaled)?.flatten(MACRO, &mut |_, _| Keep::All)?;
    let folder = build.join("replica");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut written = Vec::new();
    for scenario in [Scenario::A, Scenario::B] {
        let replica = replica::build(source, scenario)?;
        let file = std::path::absolute(folder.join(format!("replica_{scenario}.sp")))?;
        let (text, names) = replica.spice(&replica.deck_names());
        std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
        let mut map: Vec<String> = names.iter().map(|(flat, deck)| format!("{deck} {flat}")).collect();
        map.sort();
        let names_file = folder.join(format!("replica_{scenario}.names"));
        std::fs::write(&names_file, map.join("\n") + "\n").with_context(|| format!("cannot write {}", names_file.display()))?;
        let held = replica
            .states
            .iter()
            .map(|state| {
                let net = names.get(&state.net).with_context(|| format!("storage node {} is not in the written replica", state.net))?;
                Ok(Held { net: net.clone(), source: state.net.clone(), high: state.high })
            })
            .collect::<Result<Vec<_>>>()?;
        extract::check_terminals(&reference, &replica.reduced.flat, &replica.path_nets(), &file.to_string_lossy())?;
        eprintln!(
            "replica {scenario}: {} devices, {} capacitors, written to {}",
            replica.reduced.flat.devices.len(),
            replica.reduced.flat.capacitors.len(),
            file.display()
        );
        written.push(Written { replica, file, held });
    }
    Ok(written)
}

/// The kit's table grid: clock transitions in ns, loads in pF, and every point of the two in
/// SI units, clock transition by load.
pub fn grid(kit_library: &KitLiberty) -> Result<(Vec<f64>, Vec<f64>, Vec<Point>)> {
    let template = kit_library
        .templates
        .iter()
        .find(|template| template.name == "CELL_TABLE")
        .context("the kit's Liberty has no CELL_TABLE template")?;
    let (slews, loads) = (template.index_1.clone(), template.index_2.clone());
    let points: Vec<Point> = slews
        .iter()
        .flat_map(|slew| loads.iter().map(move |load| Point { slew: slew * 1e-9, load: load * 1e-12 }))
        .collect();
    Ok((slews, loads, points))
}

/// The read deck of one replica at one corner.
pub fn read(kit: &Kit, corner: &Corner, replica: &Written, points: &[Point], phases: &Phases, purpose: Purpose) -> Result<ReadDeck> {
    deck::read_deck(kit, corner, replica.replica.scenario, &replica.file, &replica.held, points, phases, purpose)
}

// FUNCTIONAL CHECK

/// The read decks of the functional check: the middle of the table, every corner and scenario.
pub fn check_decks(kit: &Kit, corners: &[Corner], written: &[Written], middle: Point, phases: &Path) -> Result<Vec<(Corner, ReadDeck)>> {
    let mut decks = Vec::new();
    for corner in corners {
        let corner_phases = deck::phases(phases, &corner.name)?;
        for replica in written {
            decks.push((corner.clone(), read(kit, corner, replica, &[middle], &corner_phases, Purpose::Check)?));
        }
    }
    Ok(decks)
}

/// One port of a check deck that did not read.
#[derive(Debug, Clone)]
pub struct Failure {
    pub deck: String,
    pub port: usize,
    pub failed: Vec<Criterion>,
    pub levels: Levels,
}

/// One port of a check deck that read.
#[derive(Debug, Clone)]
pub struct Passed {
    pub deck: String,
    pub port: usize,
    pub timing: deck::Timing,
    pub figures: ReadFigures,
}

/// What the functional check found, by corner.
#[derive(Debug, Default)]
pub struct Check {
    pub failing: BTreeMap<String, Vec<Failure>>,
    pub passed: BTreeMap<String, Vec<Passed>>,
}

/// Runs the check decks and judges them. A deck that cannot run, that starts from a state
/// other than the one set, or whose monitors are not all printed stops the check with an
/// error that names it: only a deck that ran in full can show that the macro does not read.
pub fn functional_check(pool: &Pool, decks: &[(Corner, ReadDeck)]) -> Result<Check> {
    let jobs: Vec<_> = decks.iter().map(|(_, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs).context("the functional check could not run")?;
    let mut check = Check::default();
    for ((corner, deck), outcome) in decks.iter().zip(&outcomes) {
        deck::start_state(&outcome.values, &deck.job.name, 0, &deck.held, corner.vdd)?;
        let timing = deck.timings[0];
        for port in 0..2 {
            let levels = Levels::read(&outcome.values, &deck.job.name, 0, port)?;
            let failed = levels.failures(corner.vdd);
            if failed.is_empty() {
                let figures = deck::figures(&outcome.values, &deck.job.name, 0, port, &timing, corner.vdd)?;
                check.passed.entry(corner.name.clone()).or_default().push(Passed { deck: deck.job.name.clone(), port, timing, figures });
            } else {
                check.failing.entry(corner.name.clone()).or_default().push(Failure { deck: deck.job.name.clone(), port, failed, levels });
            }
        }
    }
    Ok(check)
}

/// Every criterion that some deck and port of a corner failed, by name.
pub fn criteria(failures: &[Failure]) -> Vec<&'static str> {
    let mut names: Vec<Criterion> = failures.iter().flat_map(|failure| failure.failed.iter().copied()).collect();
    names.sort();
    names.dedup();
    names.into_iter().map(Criterion::name).collect()
}

pub fn failure_report(corner: &str, run: &str, failures: &[Failure]) -> String {
    let mut text = format!(
        "# Read at {corner}\n\nRun {run}. The functional check (at the middle of the table, both ports, scenarios A and B: a read of '0' after the '1' of the operating point, then a read of '1') started from the stored states as set and ran to its end, and the macro did not read, so no table was characterised at this corner.\n\n| Deck | Port | Fails | Levels |\n|---|---|---|---|\n"
    );
    for failure in failures {
        let names: Vec<&str> = failure.failed.iter().map(|criterion| criterion.name()).collect();
        text.push_str(&format!("| {} | {} | {} | {} |\n", failure.deck, failure.port, names.join(", "), failure.levels.describe()));
    }
    text
}

/// The verdict of every corner, deck and port, as the check report prints it.
pub fn check_report(run: &str, corners: &[Corner], check: &Check) -> String {
    let mut text = format!(
        "# Functional check\n\nRun {run}. One read deck per corner and scenario at the middle of the table: the operating point is a finished read of '1' with the stored states held, the first clock cycle reads a '0' and the second a '1'. Times in ns after the clock edge.\n\n| Corner | Deck | Port | Verdict | Read | Return to zero |\n|---|---|---|---|---|---|\n"
    );
    for corner in corners {
        for row in check.passed.get(&corner.name).into_iter().flatten() {
            text.push_str(&format!(
                "| {} | {} | {} | reads | {:.3} | {:.3} |\n",
                corner.name,
                row.deck,
                row.port,
                row.figures.cell_rise * 1e9,
                row.figures.cell_fall * 1e9
            ));
        }
        for row in check.failing.get(&corner.name).into_iter().flatten() {
            let names: Vec<&str> = row.failed.iter().map(|criterion| criterion.name()).collect();
            text.push_str(&format!("| {} | {} | {} | fails {} | | |\n", corner.name, row.deck, row.port, names.join(", ")));
        }
    }
    text
}

pub fn write_failures(failing: &BTreeMap<String, Vec<Failure>>, run: &str) -> Result<()> {
    std::fs::create_dir_all("reports")?;
    for (corner, failures) in failing {
        let path = Path::new("reports").join(format!("run_{corner}.md"));
        std::fs::write(&path, failure_report(corner, run, failures)).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("{} written", path.display());
    }
    Ok(())
}

/// A corner that does not read must stand on the pending list with exactly the criteria it
/// fails, and a corner whose row names criteria must fail them.
pub fn expected_failures(pending: &Pending, corners: &[Corner], failing: &BTreeMap<String, Vec<Failure>>) -> Result<()> {
    let mut problems = Vec::new();
    for corner in corners {
        let key = format!("axle:corner:{}", corner.name);
        let listed = listed_failure(pending, &corner.name);
        let seen = failing.get(&corner.name).map(|failures| criteria(failures)).unwrap_or_default();
        if listed != seen {
            problems.push(match (listed.is_empty(), seen.is_empty()) {
                (true, false) => format!("{} does not read ({}), and no row {key} of signoff/pending names that failure", corner.name, seen.join(", ")),
                (false, true) => format!("{} reads, so the failure ({}) that {key} names in signoff/pending did not happen", corner.name, listed.join(", ")),
                _ => format!("{} fails {}, and {key} in signoff/pending names {}", corner.name, seen.join(", "), listed.join(", ")),
            });
        }
    }
    if !problems.is_empty() {
        bail!("the functional check does not match the pending list:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// The criteria that the pending row of a corner names, in the order of `Criterion::ALL`;
/// none for a corner that is expected to read.
pub fn listed_failure(pending: &Pending, corner: &str) -> Vec<&'static str> {
    let Some(reason) = pending.reason(&format!("axle:corner:{corner}")) else { return Vec::new() };
    Criterion::ALL.iter().map(|criterion| criterion.name()).filter(|name| mentions(reason, name)).collect()
}

/// `name` stands in `text` as a whole word.
fn mentions(text: &str, name: &str) -> bool {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word == name)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Spec;

    const LOWEST: &str = "ss_n40C_1v40";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check").join(name)
    }

    /// The check deck of scenario A at the lowest corner, rendered with the storage nodes of
    /// the committed deck, whose log the wrappers below replay.
    fn lowest_deck(folder: &Path) -> (Corner, ReadDeck) {
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k_sample.limits.toml")).unwrap();
        let corner = spec.corner(LOWEST).unwrap().clone();
        let kit = Kit::open("sky130").unwrap();
        let text = std::fs::read_to_string(case("check_ss_n40C_1v40_A.sp")).unwrap();
        let held: Vec<Held> = text
            .lines()
            .filter_map(|line| line.strip_prefix(".ic v("))
            .map(|rest| {
                let (net, level) = rest.split_once(")=").unwrap();
                Held { net: net.to_string(), source: net.to_string(), high: level != "0" }
            })
            .filter(|state| !state.net.starts_with("latch"))
            .collect();
        assert!(held.len() > 100, "{} storage nodes in the committed deck", held.len());
        let phases = deck::phases(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/read.toml"), LOWEST).unwrap();
        let middle = Point { slew: 5e-12, load: 6.89e-15 };
        // The stand-in simulator never reads the netlist, but the cache key takes its bytes.
        let netlist = folder.join("replica_A.sp");
        std::fs::write(&netlist, "* stand-in for the replica of scenario A\n").unwrap();
        let deck = deck::read_deck(&kit, &corner, Scenario::A, &netlist, &held, &[middle], &phases, Purpose::Check).unwrap();
        (corner, deck)
    }

    /// An `ngspice` for the pool: `-v` prints a version, and a run executes `body` with the log
    /// file as `$3`.
    fn wrapper(folder: &Path, body: &str) -> String {
        use std::os::unix::fs::PermissionsExt;
        let path = folder.join("ngspice");
        let text = format!("#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then echo 'ngspice-45 wrapper for tests'; exit 0; fi\n{body}\n");
        std::fs::write(&path, text).unwrap();
        std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
        path.to_string_lossy().into_owned()
    }

    fn replay(folder: &Path, edit: &str) -> String {
        let log = case("check_ss_n40C_1v40_A.log");
        wrapper(folder, &format!("sed '{edit}' '{}' > \"$3\"", log.display()))
    }

    fn run(program: &str, build: &Path) -> Result<Check> {
        let pool = Pool::with_program(build, 1, program)?;
        functional_check(&pool, &[lowest_deck(build)])
    }

    fn error(result: Result<Check>) -> String {
        match result {
            Ok(check) => panic!("the check passed: {check:?}"),
            Err(error) => format!("{error:#}"),
        }
    }

    fn pending(text: &str) -> Pending {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("pending");
        std::fs::write(&path, text).unwrap();
        Pending::read(&path).unwrap()
    }

    #[test]
    fn the_lowest_corner_fails_as_the_macro_does() {
        let folder = tempfile::tempdir().unwrap();
        let check = run(&replay(folder.path(), ""), folder.path()).unwrap();
        assert!(check.passed.is_empty(), "{:?}", check.passed);
        let failures = &check.failing[LOWEST];
        assert_eq!(failures.len(), 2);
        for failure in failures {
            assert_eq!(failure.failed, vec![Criterion::ReadsZero, Criterion::ReturnsToZero, Criterion::LatchRestored]);
            // dout stays at VDD through the precharge and the read of '0', the latch keeps
            // its '1', and the mux restores its output only to about VDD - Vtn.
            assert!(failure.levels.zero_read > 1.39 && failure.levels.dout_end > 1.39, "{:?}", failure.levels);
            assert!(failure.levels.latch_bar[0] < 0.1, "{:?}", failure.levels);
            assert!((0.6..0.8).contains(&failure.levels.sense[1]), "{:?}", failure.levels);
        }
        assert_eq!(criteria(failures), ["reads_zero", "returns_to_zero", "latch_restored"]);
    }

    #[test]
    fn the_lowest_corner_must_stand_on_the_list_with_its_criteria() {
        let folder = tempfile::tempdir().unwrap();
        let check = run(&replay(folder.path(), ""), folder.path()).unwrap();
        let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sram1k_sample.limits.toml")).unwrap();
        let key = format!("axle:corner:{LOWEST}");
        let listed = pending(&format!("{key}  not reading: fails latch_restored, reads_zero and returns_to_zero\n"));
        expected_failures(&listed, &spec.corners, &check.failing).unwrap();

        let narrower = pending(&format!("{key}  not reading: fails returns_to_zero only\n"));
        let message = expected_failures(&narrower, &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("ss_n40C_1v40 fails reads_zero, returns_to_zero, latch_restored, and axle:corner:ss_n40C_1v40 in signoff/pending names returns_to_zero"), "{message}");

        let message = expected_failures(&pending("axle:other  an unrelated row here\n"), &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("ss_n40C_1v40 does not read (reads_zero, returns_to_zero, latch_restored)"), "{message}");

        let both = pending(&format!("{key}  not reading: fails latch_restored, reads_zero and returns_to_zero\naxle:corner:tt_025C_1v80  fails reads_one at tt\n"));
        let message = expected_failures(&both, &spec.corners, &check.failing).unwrap_err().to_string();
        assert!(message.contains("tt_025C_1v80 reads, so the failure (reads_one)"), "{message}");
    }

    #[test]
    fn a_start_state_not_as_set_is_a_deck_error() {
        let folder = tempfile::tempdir().unwrap();
        let message = error(run(&replay(folder.path(), "s/^axle 0 state_q_r64 = .*/axle 0 state_q_r64 = 0.7187/"), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: the start state is not as set"), "{message}");
        assert!(message.contains("q_r64 (q_r64) is at 0.7187 V, set to 1.4 V"), "{message}");
    }

    #[test]
    fn an_exit_status_of_one_after_half_a_log_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let log = case("check_ss_n40C_1v40_A.log");
        let half = std::fs::metadata(&log).unwrap().len() / 2;
        let program = wrapper(folder.path(), &format!("head -c {half} '{}' > \"$3\"; exit 1", log.display()));
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: ngspice ended with exit status: 1"), "{message}");
    }

    #[test]
    fn a_missed_crossing_from_a_deck_that_did_not_run_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let body = "printf 'Error: measure  m_read0  when(WHEN) : out of interval\\nError: &m_read0: no such variable.\\naxle 0 read0 = \\n' > \"$3\"";
        let message = error(run(&wrapper(folder.path(), body), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: the log has no line 'axle end'"), "{message}");
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: zero_read0 is missing"), "{message}");
    }

    #[test]
    fn a_monitor_missing_from_a_complete_log_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let message = error(run(&replay(folder.path(), "/^axle 0 latch_bar2_1 = /d"), folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A, point 0: latch_bar2_1 is missing"), "{message}");
    }

    #[test]
    fn a_run_folder_cleared_under_the_deck_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let log = case("check_ss_n40C_1v40_A.log");
        let program = wrapper(folder.path(), &format!("cp '{}' \"$3\"; rm -f ./*", log.display()));
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: ngspice left no readable log"), "{message}");
    }

    #[test]
    fn a_cut_cache_entry_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let program = replay(folder.path(), "");
        run(&program, folder.path()).unwrap();
        let entries: Vec<PathBuf> = std::fs::read_dir(folder.path().join("cache")).unwrap().map(|item| item.unwrap().path()).collect();
        assert_eq!(entries.len(), 1, "{entries:?}");
        let results = entries[0].join("results.json");
        let text = std::fs::read(&results).unwrap();
        std::fs::write(&results, &text[..text.len() / 2]).unwrap();
        let message = error(run(&program, folder.path()));
        assert!(message.contains("deck check_ss_n40C_1v40_A: garbled cache entry"), "{message}");
    }
}
