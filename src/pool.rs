use std::collections::HashSet;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};

use crate::cache::{Cache, Entry};
use crate::measure::{self, Expect, Values, Window};

/// One ngspice deck and the results it must print.
#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub expected: Vec<Expect>,
    pub windows: Vec<Window>,
}

/// Result of one job.
#[derive(Debug, Clone)]
pub struct Outcome {
    pub name: String,
    pub values: Values,
    pub log: PathBuf,
    pub seconds: f64,
    pub cached: bool,
}

/// Workers that each run one ngspice at a time in their own folder under `build/run/`.
#[derive(Debug)]
pub struct Pool {
    workers: usize,
    program: String,
    run_root: PathBuf,
    cache: Option<Cache>,
}

pub const DEFAULT_WORKERS: usize = 2;

impl Pool {
    pub fn new(build: &Path, workers: usize) -> Result<Pool> {
        Pool::with_program(build, workers, "ngspice")
    }

    pub fn with_program(build: &Path, workers: usize, program: &str) -> Result<Pool> {
        if workers == 0 {
            bail!("the job pool needs at least one worker");
        }
        let cache = Cache::open(&build.join("cache"), program)?;
        Ok(Pool { workers, program: program.to_string(), run_root: build.join("run"), cache: Some(cache) })
    }

    /// The same pool with its run folders under `root`, for a process that shares the build
    /// folder with another at once.
    pub fn with_run_root(mut self, root: &Path) -> Pool {
        self.run_root = root.to_path_buf();
        self
    }

    /// Runs every job again, neither reading nor writing the cache.
    pub fn without_cache(mut self) -> Pool {
        self.cache = None;
        self
    }

    pub fn run_folder(&self, worker: usize) -> PathBuf {
        self.run_root.join(worker.to_string())
    }

    /// Runs all jobs and gives each one's outcome; only a malformed job list is an error.
    pub fn run_each(&self, jobs: &[Job]) -> Result<Vec<Result<Outcome>>> {
        let mut names = HashSet::new();
        for job in jobs {
            check_name(&job.name)?;
            if !names.insert(job.name.as_str()) {
                bail!("deck name {} is given to more than one job", job.name);
            }
        }

        let failed = self.failed_folder();
        if failed.exists() {
            std::fs::remove_dir_all(&failed).with_context(|| format!("cannot clear {}", failed.display()))?;
        }

        let progress = ProgressBar::with_draw_target(
            Some(jobs.len() as u64),
            if std::io::stderr().is_terminal() { ProgressDrawTarget::stderr() } else { ProgressDrawTarget::hidden() },
        );
        progress.set_style(
            ProgressStyle::with_template("{bar:40} {pos}/{len} decks done, {msg}")
                .expect("progress template")
                .progress_chars("=> "),
        );
        progress.set_message(format!("{} left", jobs.len()));

        // Each worker takes the next job in the list's order, so that a list with its longest
        // decks first keeps both workers busy to the end.
        let next = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Result<Outcome>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for worker in 0..self.workers.min(jobs.len()) {
                let (next, slots, progress) = (&next, &slots, &progress);
                scope.spawn(move || loop {
                    let index = next.fetch_add(1, Ordering::Relaxed);
                    let Some(job) = jobs.get(index) else { break };
                    let result = self.run_one(job, worker);
                    progress.inc(1);
                    progress.set_message(format!("{} left", jobs.len() as u64 - progress.position()));
                    *slots[index].lock().unwrap_or_else(|poisoned| poisoned.into_inner()) = Some(result);
                });
            }
        });
        progress.finish_and_clear();
        let results = slots
            .into_iter()
            .map(|slot| slot.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).expect("every job is taken by a worker"))
            .collect();

        Ok(results)
    }

    /// Runs all jobs, then fails with every failed job listed if any failed.
    pub fn run(&self, jobs: &[Job]) -> Result<Vec<Outcome>> {
        let results = self.run_each(jobs)?;
        let failures: Vec<String> =
            results.iter().filter_map(|result| result.as_ref().err()).map(|error| format!("{error:#}")).collect();
        if !failures.is_empty() {
            bail!("{} of {} decks failed:\n{}", failures.len(), jobs.len(), failures.join("\n"));
        }
        Ok(results.into_iter().map(|result| result.expect("failures are reported above")).collect())
    }

    fn run_one(&self, job: &Job, worker: usize) -> Result<Outcome> {
        let start = Instant::now();
        let folder = self.run_folder(worker);

        // CACHE LOOKUP
        let key = match &self.cache {
            Some(cache) => Some(cache.key(&job.deck, &folder).with_context(|| format!("deck {}", job.name))?),
            None => None,
        };
        if let (Some(cache), Some(key)) = (&self.cache, &key) {
            if let Some((entry, log)) = cache.lookup(key).with_context(|| format!("deck {}", job.name))? {
                if let Err(error) = measure::check(&entry.values, &job.name, &job.expected, &job.windows) {
                    bail!("{error}\n(cached log {})", log.display());
                }
                return Ok(Outcome {
                    name: job.name.clone(),
                    values: entry.values,
                    log,
                    seconds: start.elapsed().as_secs_f64(),
                    cached: true,
                });
            }
        }

        // SIMULATION
        clear_folder(&folder).with_context(|| format!("deck {}: cannot prepare {}", job.name, folder.display()))?;
        let deck_file = format!("{}.sp", job.name);
        let log_file = format!("{}.log", job.name);
        let log = folder.join(&log_file);
        std::fs::write(folder.join(&deck_file), &job.deck)
            .with_context(|| format!("deck {}: cannot write it to {}", job.name, folder.display()))?;
        // ngspice sets its own OpenMP thread count for device evaluation, ignoring
        // OMP_NUM_THREADS, so the run folder's .spiceinit holds it to one.
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")
            .with_context(|| format!("deck {}: cannot write .spiceinit to {}", job.name, folder.display()))?;

        // The log is taken with -o because it keeps ngspice's error messages in order with
        // the echoed results; with stdout and stderr redirected, the messages come out of order.
        let output = Command::new(&self.program)
            .args(["-b", "-o", &log_file, &deck_file])
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .output()
            .with_context(|| format!("deck {}: cannot start {}", job.name, self.program))?;
        let seconds = start.elapsed().as_secs_f64();

        let mut text = std::fs::read_to_string(&log)
            .with_context(|| format!("deck {}: ngspice left no readable log {}", job.name, log.display()))?;
        let stderr = String::from_utf8_lossy(&output.stderr);
        if !stderr.trim().is_empty() {
            text.push_str("\n* ngspice stderr\n");
            text.push_str(&stderr);
            std::fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;
        }

        // A run that did not end well is a fault of the simulation, whatever its log holds.
        let read = measure::read(&text, &job.name, &job.expected, &job.windows);
        if !output.status.success() {
            let kept = self.keep_failed(job, &folder).unwrap_or(log);
            let seen = read.err().map(|error| format!("\n{error}")).unwrap_or_default();
            bail!("deck {}: ngspice ended with {}{seen}\n(log {})", job.name, output.status, kept.display())
        }
        let values = match read {
            Ok(values) => values,
            Err(error) => {
                let kept = self.keep_failed(job, &folder).unwrap_or(log);
                bail!("{error}\n(log {})", kept.display())
            }
        };

        // CACHE STORE
        let log = match (&self.cache, &key) {
            (Some(cache), Some(key)) => {
                let entry = Entry { job: job.name.clone(), seconds, values: values.clone() };
                cache.store(key, &entry, &log).with_context(|| format!("deck {}", job.name))?
            }
            _ => log,
        };
        Ok(Outcome { name: job.name.clone(), values, log, seconds, cached: false })
    }

    fn failed_folder(&self) -> PathBuf {
        self.run_root.join("failed")
    }

    /// Copies a failed deck and its log out of the run folder, which the worker clears for its next job.
    /// The pool clears this folder when it starts a new set of jobs.
    fn keep_failed(&self, job: &Job, folder: &Path) -> Result<PathBuf> {
        let failed = self.failed_folder();
        std::fs::create_dir_all(&failed).with_context(|| format!("cannot create {}", failed.display()))?;
        for extension in ["sp", "log"] {
            let file = format!("{}.{extension}", job.name);
            std::fs::copy(folder.join(&file), failed.join(&file))
                .with_context(|| format!("deck {}: cannot keep {} in {}", job.name, file, failed.display()))?;
        }
        Ok(failed.join(format!("{}.log", job.name)))
    }
}

/// Deck names become file names in the run folders.
fn check_name(name: &str) -> Result<()> {
    let allowed = |c: char| c.is_ascii_alphanumeric() || "_-.".contains(c);
    if name.is_empty() || name.starts_with('.') || !name.chars().all(allowed) {
        bail!("deck name '{name}' must be letters, digits, '_', '-' or '.', not starting with '.'");
    }
    Ok(())
}

fn clear_folder(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    for item in std::fs::read_dir(folder)? {
        let path = item?.path();
        if path.is_dir() {
            std::fs::remove_dir_all(&path)?;
        } else {
            std::fs::remove_file(&path)?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::Mutex;

    // Tests that start ngspice take turns, so a test run never has more than two at once.
    static NGSPICE: Mutex<()> = Mutex::new(());

    fn case(name: &str) -> String {
        let path = format!("{}/tests/cases/measure/{name}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    fn job(name: &str, case_name: &str, expected: Vec<Expect>) -> Job {
        Job { name: name.to_string(), deck: case(case_name), expected, windows: Vec::new() }
    }

    fn entries(build: &Path) -> usize {
        match std::fs::read_dir(build.join("cache")) {
            Ok(items) => {
                items.filter(|item| !item.as_ref().unwrap().file_name().to_string_lossy().starts_with('.')).count()
            }
            Err(_) => 0,
        }
    }

    #[test]
    fn two_point_deck_runs_and_is_cached() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), DEFAULT_WORKERS).unwrap();
        let names = ["tpd_fall", "tpd_rise", "slew_fall", "slew_rise"];
        let mut inverter = job("inverter", "two_points.sp", Expect::grid(2, &names));
        inverter.windows = vec![Window::new("tpd_fall", 1e-12, 1e-9), Window::new("tpd_rise", 1e-12, 1e-9)];
        let jobs = vec![inverter, job("rc", "rc_two_points.sp", Expect::grid(2, &["settle"]))];

        let first = pool.run(&jobs).unwrap();
        assert_eq!(first.len(), 2);
        let inverter = &first[0];
        assert_eq!(inverter.name, "inverter");
        assert!(!inverter.cached);
        assert_eq!(inverter.values.len(), 8);
        for name in names {
            let light = inverter.values.get(0, name).unwrap();
            let heavy = inverter.values.get(1, name).unwrap();
            assert!(heavy > light, "{name}: 20 fF {heavy} is not slower than 5 fF {light}");
        }
        assert!(inverter.log.starts_with(build.path().join("cache")));
        assert!(std::fs::read_to_string(&inverter.log).unwrap().contains("axle 1 tpd_fall = "));
        assert!(build.path().join("run").read_dir().unwrap().count() <= DEFAULT_WORKERS);
        assert!(first[1].values.get(1, "settle").unwrap() > first[1].values.get(0, "settle").unwrap());
        assert_eq!(entries(build.path()), 2);

        let second = pool.run(&jobs).unwrap();
        for (again, before) in second.iter().zip(&first) {
            assert!(again.cached, "{} was simulated again", again.name);
            assert_eq!(again.values, before.values);
            assert_eq!(again.log, before.log);
        }
    }

    #[test]
    fn every_failed_deck_is_reported_and_not_cached() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), DEFAULT_WORKERS).unwrap();
        let jobs = vec![
            job("stiff", "timestep.sp", Expect::grid(1, &["cross"])),
            job("rc", "rc_two_points.sp", Expect::grid(2, &["settle"])),
            job("stray", "no_vector.sp", Expect::grid(1, &["settle", "stray"])),
        ];

        let error = format!("{:#}", pool.run(&jobs).unwrap_err());
        assert!(error.starts_with("2 of 3 decks failed"), "{error}");
        assert!(
            error.contains("deck stiff, point 0: ngspice reported 'doAnalyses: TRAN: Timestep too small"),
            "{error}"
        );
        assert!(error.contains("deck stray, point 0: stray = '' is not a finite number"), "{error}");
        assert!(!error.contains("deck rc"), "{error}");
        assert!(error.contains(&format!("(log {})", build.path().join("run/failed/stray.log").display())), "{error}");
        assert!(build.path().join("run/failed/stiff.sp").is_file());
        assert_eq!(entries(build.path()), 1);
    }

    #[test]
    fn window_miss_fails_the_job() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), 1).unwrap().without_cache();
        let mut rc = job("rc", "rc_two_points.sp", Expect::grid(2, &["settle"]));
        rc.windows = vec![Window::new("settle", 1e-10, 2e-10)];
        let error = format!("{:#}", pool.run(&[rc]).unwrap_err());
        assert!(error.contains("deck rc, point 1: settle found no edge between 1e-10 and 2e-10"), "{error}");
        assert!(!error.contains("point 0"), "{error}");
        assert_eq!(entries(build.path()), 0);
    }

    #[test]
    fn a_missing_model_section_is_an_error() {
        let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let build = tempfile::tempdir().unwrap();
        let names = ["tpd_fall", "tpd_rise", "slew_fall", "slew_rise"];
        let jobs = [job("no_section", "no_section.sp", Expect::grid(2, &names))];

        // The cache key follows the deck into the model library, so the run stops there.
        let pool = Pool::new(build.path(), 1).unwrap();
        let error = format!("{:#}", pool.run(&jobs).unwrap_err());
        assert!(error.contains("deck no_section: ") && error.contains("has no section xx"), "{error}");

        let pool = Pool::new(build.path(), 1).unwrap().without_cache();
        let error = format!("{:#}", pool.run(&jobs).unwrap_err());
        assert!(error.contains("deck no_section: ngspice ended with exit status: 1"), "{error}");
        assert!(error.contains("section definition xx not found"), "{error}");
        assert_eq!(entries(build.path()), 0);
    }

    /// A stand-in `ngspice` that notes the deck it starts in `order`, runs a second for a deck
    /// named `long` and a tenth of one for the others, and writes a complete log.
    fn noting(folder: &Path, order: &Path) -> String {
        use std::io::Write as _;
        let path = folder.join("ngspice");
        let text = format!(
            "#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then echo 'ngspice-45 stand-in'; exit 0; fi\necho \"$4\" >> '{}'\ncase \"$4\" in long*) sleep 1;; *) sleep 0.1;; esac\necho 'axle end' > \"$3\"\n",
            order.display()
        );
        // A child process writes the file, so that no descriptor of it is open here when a
        // worker forks (which made the exec fail with "Text file busy").
        let mut writer = Command::new("sh").args(["-c", "cat > \"$0\" && chmod 755 \"$0\""]).arg(&path).stdin(Stdio::piped()).spawn().unwrap();
        writer.stdin.take().unwrap().write_all(text.as_bytes()).unwrap();
        assert!(writer.wait().unwrap().success());
        path.to_string_lossy().into_owned()
    }

    #[test]
    fn jobs_start_in_the_order_of_the_list() {
        let build = tempfile::tempdir().unwrap();
        let order = build.path().join("order.txt");
        let program = noting(build.path(), &order);
        let pool = Pool::with_program(build.path(), 2, &program).unwrap().without_cache();
        let names = ["long", "first", "second", "third"];
        let jobs: Vec<Job> = names.iter().map(|name| Job { name: name.to_string(), deck: String::new(), expected: Vec::new(), windows: Vec::new() }).collect();
        let outcomes = pool.run(&jobs).unwrap();
        assert_eq!(outcomes.iter().map(|outcome| outcome.name.as_str()).collect::<Vec<_>>(), names);
        let started = std::fs::read_to_string(&order).unwrap();
        let started: Vec<&str> = started.lines().map(|line| line.trim_end_matches(".sp")).collect();
        // The two workers take the first two decks, then the free one takes the rest in turn.
        assert_eq!(started[2..], ["second", "third"], "{started:?}");
        assert!(started[..2].contains(&"long") && started[..2].contains(&"first"), "{started:?}");
    }

    #[test]
    fn missing_simulator_fails() {
        let build = tempfile::tempdir().unwrap();
        let error = format!("{:#}", Pool::with_program(build.path(), 2, "nongspice").unwrap_err());
        assert!(error.contains("nongspice"), "{error}");
    }

    #[test]
    fn bad_and_repeated_names_fail() {
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(build.path(), 1).unwrap();
        let bad = job("../up", "rc_two_points.sp", Vec::new());
        assert!(format!("{:#}", pool.run(&[bad]).unwrap_err()).contains("'../up'"));
        let twice = vec![job("rc", "rc_two_points.sp", Vec::new()), job("rc", "rc_two_points.sp", Vec::new())];
        assert!(format!("{:#}", pool.run(&twice).unwrap_err()).contains("more than one job"));
        assert!(Pool::new(build.path(), 0).is_err());
    }
}
