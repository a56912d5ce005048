use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::measure::Values;

const RESULTS: &str = "results.json";
const LOG: &str = "ngspice.log";

/// Finished simulations under `build/cache/<key>/`.
#[derive(Debug)]
pub struct Cache {
    root: PathBuf,
    /// The build folder that holds the cache, as the decks name it.
    build: String,
    version: String,
    serial: AtomicUsize,
}

/// One stored entry.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    pub job: String,
    pub seconds: f64,
    pub values: Values,
}

impl Cache {
    /// Opens the cache at `root`, keyed to the simulator that `program -v` reports.
    pub fn open(root: &Path, program: &str) -> Result<Cache> {
        let output = Command::new(program)
            .arg("-v")
            .output()
            .with_context(|| format!("cannot run '{program} -v'; ngspice must be on PATH"))?;
        if !output.status.success() {
            bail!("'{program} -v' failed with {}", output.status);
        }
        let version = String::from_utf8_lossy(&output.stdout).into_owned();
        if version.trim().is_empty() {
            bail!("'{program} -v' printed no version");
        }
        Ok(Cache::with_version(root, &version))
    }

    pub fn with_version(root: &Path, version: &str) -> Cache {
        let build = std::path::absolute(root)
            .ok()
            .and_then(|root| root.parent().map(|build| build.to_string_lossy().into_owned()))
            .unwrap_or_default();
        Cache { root: root.to_path_buf(), build, version: version.to_string(), serial: AtomicUsize::new(0) }
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    /// SHA-256 of the deck text, every model file it pulls in and the simulator version. The
    /// deck is hashed with its build folder's path replaced, so that a copy of the project
    /// finds the entries that its files' contents have earned.
    pub fn key(&self, deck: &str, folder: &Path) -> Result<String> {
        Ok(self.key_and_files(deck, folder)?.0)
    }

    fn key_and_files(&self, deck: &str, folder: &Path) -> Result<(String, Vec<PathBuf>)> {
        let mut hasher = Sha256::new();
        let placed = if self.build.is_empty() { deck.to_string() } else { deck.replace(&format!("{}/", self.build), "$BUILD/") };
        frame(&mut hasher, b"deck", placed.as_bytes());
        let mut stack = Vec::new();
        let mut files = Vec::new();
        follow(&mut hasher, deck, folder, None, Path::new("the deck"), &mut stack, &mut files)?;
        frame(&mut hasher, b"ngspice", self.version.as_bytes());
        let key = hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect();
        Ok((key, files))
    }

    pub fn entry_dir(&self, key: &str) -> PathBuf {
        self.root.join(key)
    }

    /// The stored entry and its log, or `None` on a miss.
    pub fn lookup(&self, key: &str) -> Result<Option<(Entry, PathBuf)>> {
        let dir = self.entry_dir(key);
        let results = dir.join(RESULTS);
        if !results.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&results)
            .with_context(|| format!("cannot read cache entry {}", results.display()))?;
        let entry: Entry =
            serde_json::from_str(&text).with_context(|| format!("garbled cache entry {}", results.display()))?;
        let log = dir.join(LOG);
        if !log.is_file() {
            bail!("cache entry {} has no {LOG}", dir.display());
        }
        Ok(Some((entry, log)))
    }

    /// Stores a complete, successful result and returns the path of the kept log.
    pub fn store(&self, key: &str, entry: &Entry, log: &Path) -> Result<PathBuf> {
        let dir = self.entry_dir(key);
        std::fs::create_dir_all(&self.root)
            .with_context(|| format!("cannot create the cache folder {}", self.root.display()))?;

        // Build the entry under a private name and rename it into place, so a reader
        // never sees half an entry and two workers with the same deck do not clash.
        let serial = self.serial.fetch_add(1, Ordering::Relaxed);
        let staging = self.root.join(format!(".{key}.{}.{serial}", std::process::id()));
        let written = (|| -> Result<()> {
            std::fs::create_dir_all(&staging)?;
            std::fs::copy(log, staging.join(LOG)).with_context(|| format!("cannot copy {}", log.display()))?;
            std::fs::write(staging.join(RESULTS), serde_json::to_string_pretty(entry)?)?;
            Ok(())
        })();
        if let Err(error) = written {
            let _ = std::fs::remove_dir_all(&staging);
            return Err(error.context(format!("cannot write cache entry {}", dir.display())));
        }

        if let Err(error) = std::fs::rename(&staging, &dir) {
            let _ = std::fs::remove_dir_all(&staging);
            if !dir.join(RESULTS).is_file() {
                return Err(error).with_context(|| format!("cannot store cache entry {}", dir.display()));
            }
        }
        Ok(dir.join(LOG))
    }
}

/// Writes `text` to `path` unless the file already holds exactly it, so that runs that share a
/// build folder (the benches of `signoff`, one per corner at once) never see a file half
/// written by another that writes the same.
pub fn write_if_changed(path: &Path, text: &str) -> Result<()> {
    if std::fs::read(path).is_ok_and(|old| old == text.as_bytes()) {
        return Ok(());
    }
    static SERIAL: AtomicUsize = AtomicUsize::new(0);
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?.to_string_lossy();
    let staging = path.with_file_name(format!(".{name}.{}.{}.part", std::process::id(), SERIAL.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&staging, text).with_context(|| format!("cannot write {}", staging.display()))?;
    std::fs::rename(&staging, path).with_context(|| format!("cannot write {}", path.display()))
}

fn frame(hasher: &mut Sha256, tag: &[u8], bytes: &[u8]) {
    hasher.update(tag);
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

// INCLUDE FOLLOWING

enum Pull {
    Include(String),
    Library(String, String),
}

fn path_word(text: &str) -> Option<String> {
    let text = text.trim();
    for quote in ['"', '\''] {
        if let Some(rest) = text.strip_prefix(quote) {
            return rest.split_once(quote).map(|(path, _)| path.to_string());
        }
    }
    text.split_whitespace().next().map(str::to_string)
}

/// Hashes every file that `text` pulls in, only inside `section` when one is given.
fn follow(
    hasher: &mut Sha256,
    text: &str,
    folder: &Path,
    section: Option<&str>,
    origin: &Path,
    stack: &mut Vec<(PathBuf, Option<String>)>,
    files: &mut Vec<PathBuf>,
) -> Result<()> {
    let mut current: Option<String> = None;
    let mut found = section.is_none();
    let mut control = false;

    for line in text.lines() {
        let line = line.trim_start();
        let mut words = line.split_whitespace();
        let Some(first) = words.next() else { continue };
        let directive = first.to_lowercase();

        match directive.as_str() {
            ".control" => control = true,
            ".endc" => control = false,
            _ => {}
        }
        if control {
            continue;
        }

        let rest = line[first.len()..].trim();
        let pull = match directive.as_str() {
            ".include" | ".inc" => {
                let path = path_word(rest).with_context(|| format!("{}: .include without a file", origin.display()))?;
                Some(Pull::Include(path))
            }
            ".lib" => {
                let arguments: Vec<&str> = rest.split_whitespace().collect();
                match arguments.len() {
                    0 => bail!("{}: .lib without a name", origin.display()),
                    1 => {
                        current = Some(arguments[0].to_lowercase());
                        if section.is_some_and(|wanted| wanted.eq_ignore_ascii_case(arguments[0])) {
                            found = true;
                        }
                        None
                    }
                    _ => {
                        let name = arguments.last().unwrap_or(&"").to_string();
                        let path = path_word(&rest[..rest.len() - name.len()])
                            .with_context(|| format!("{}: .lib without a file", origin.display()))?;
                        Some(Pull::Library(path, name))
                    }
                }
            }
            ".endl" => {
                current = None;
                None
            }
            _ => None,
        };

        let Some(pull) = pull else { continue };
        let wanted = match (section, &current) {
            (None, None) => true,
            (Some(wanted), Some(current)) => wanted.eq_ignore_ascii_case(current),
            _ => false,
        };
        if !wanted {
            continue;
        }

        let (path, inner) = match &pull {
            Pull::Include(path) => (path, None),
            Pull::Library(path, name) => (path, Some(name.as_str())),
        };
        let path = folder.join(path);
        let bytes = std::fs::read(&path)
            .with_context(|| format!("{} includes {}, which cannot be read", origin.display(), path.display()))?;
        frame(hasher, b"file", &bytes);
        files.push(path.clone());

        let marker = (path.clone(), inner.map(str::to_lowercase));
        if stack.contains(&marker) {
            bail!("{} includes {} again inside itself", origin.display(), path.display());
        }
        stack.push(marker);
        let inner_folder = path.parent().map(Path::to_path_buf).unwrap_or_default();
        follow(hasher, &String::from_utf8_lossy(&bytes), &inner_folder, inner, &path, stack, files)?;
        stack.pop();
    }

    if !found {
        bail!("{} has no section {}", origin.display(), section.unwrap_or_default());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn files_written_at_once_keep_their_own_text() {
        let dir = tempfile::tempdir().unwrap();
        let names = ["cards.0.42", "cards.0.84", "column_A.sp", "column_A.lib"];
        std::thread::scope(|scope| {
            for round in 0..4 {
                for name in names {
                    let path = dir.path().join(name);
                    scope.spawn(move || write_if_changed(&path, &format!("{name}\n").repeat(1000 + round)).unwrap());
                }
            }
        });
        for name in names {
            let text = std::fs::read_to_string(dir.path().join(name)).unwrap();
            assert!(text.lines().all(|line| line == name) && text.len() >= 1000 * (name.len() + 1), "{name}");
        }
        assert_eq!(std::fs::read_dir(dir.path()).unwrap().count(), names.len());
    }

    #[test]
    fn a_copy_of_the_build_folder_keeps_its_keys_and_other_paths_do_not() {
        let (one, two) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        for dir in [&one, &two] {
            std::fs::create_dir_all(dir.path().join("build/nets")).unwrap();
            std::fs::write(dir.path().join("build/nets/a.sp"), "r1 a 0 1k\n").unwrap();
        }
        let deck = |dir: &tempfile::TempDir| format!("* deck\n.include \"{}/build/nets/a.sp\"\n.end\n", dir.path().display());
        let cache = |dir: &tempfile::TempDir| Cache::with_version(&dir.path().join("build/cache"), VERSION);
        let key_one = cache(&one).key(&deck(&one), one.path()).unwrap();
        assert_eq!(key_one, cache(&two).key(&deck(&two), two.path()).unwrap());

        // the same file under a folder that is not the cache's build folder
        let outside = deck(&two).replace("/build/", "/other/");
        std::fs::create_dir_all(two.path().join("other/nets")).unwrap();
        std::fs::write(two.path().join("other/nets/a.sp"), "r1 a 0 1k\n").unwrap();
        assert_ne!(key_one, cache(&two).key(&outside, two.path()).unwrap());

        // the same path with other contents
        std::fs::write(two.path().join("build/nets/a.sp"), "r1 a 0 2k\n").unwrap();
        assert_ne!(key_one, cache(&two).key(&deck(&two), two.path()).unwrap());
    }

    const VERSION: &str = "** ngspice-45 : Circuit level simulation program\n";

    struct Models {
        dir: tempfile::TempDir,
    }

    impl Models {
        fn new() -> Models {
            let dir = tempfile::tempdir().unwrap();
            std::fs::create_dir_all(dir.path().join("models/corners")).unwrap();
            std::fs::write(
                dir.path().join("models/top.lib.spice"),
                ".lib tt\n.include \"corners/tt.spice\"\n.endl tt\n.lib ss\n.include corners/ss.spice\n.endl ss\n",
            )
            .unwrap();
            std::fs::write(dir.path().join("models/corners/tt.spice"), ".include '../fets.spice'\n.param corner=1\n")
                .unwrap();
            std::fs::write(dir.path().join("models/corners/ss.spice"), ".param corner=2\n").unwrap();
            std::fs::write(dir.path().join("models/fets.spice"), ".model n1 nmos level=1\n").unwrap();
            Models { dir }
        }

        fn path(&self, name: &str) -> PathBuf {
            self.dir.path().join(name)
        }

        fn deck(&self) -> String {
            format!("* title\n.lib {} tt\nR1 a 0 1k\n.end\n", self.path("models/top.lib.spice").display())
        }
    }

    #[test]
    fn same_inputs_give_the_same_key() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let key = cache.key(&models.deck(), models.dir.path()).unwrap();
        assert_eq!(key.len(), 64);
        assert_eq!(key, cache.key(&models.deck(), models.dir.path()).unwrap());
    }

    #[test]
    fn changed_deck_gives_a_new_key() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let before = cache.key(&models.deck(), models.dir.path()).unwrap();
        let after = cache.key(&models.deck().replace("1k", "2k"), models.dir.path()).unwrap();
        assert_ne!(before, after);
    }

    #[test]
    fn changed_included_file_gives_a_new_key() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let before = cache.key(&models.deck(), models.dir.path()).unwrap();
        std::fs::write(models.path("models/fets.spice"), ".model n1 nmos level=1 vto=0.5\n").unwrap();
        let after = cache.key(&models.deck(), models.dir.path()).unwrap();
        assert_ne!(before, after);
    }

    #[test]
    fn file_of_another_section_is_not_followed() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        std::fs::remove_file(models.path("models/corners/ss.spice")).unwrap();
        assert!(cache.key(&models.deck(), models.dir.path()).is_ok());
    }

    #[test]
    fn different_ngspice_gives_a_new_key() {
        let models = Models::new();
        let old = Cache::with_version(&models.path("cache"), VERSION);
        let new = Cache::with_version(&models.path("cache"), "** ngspice-46 : Circuit level simulation program\n");
        assert_ne!(
            old.key(&models.deck(), models.dir.path()).unwrap(),
            new.key(&models.deck(), models.dir.path()).unwrap()
        );
    }

    #[test]
    fn missing_include_names_both_files() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        std::fs::remove_file(models.path("models/fets.spice")).unwrap();
        let error = format!("{:#}", cache.key(&models.deck(), models.dir.path()).unwrap_err());
        assert!(error.contains("corners/tt.spice includes"), "{error}");
        assert!(error.contains("fets.spice, which cannot be read"), "{error}");
    }

    #[test]
    fn missing_section_is_an_error() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let deck = models.deck().replace(" tt\n", " ff\n");
        let error = format!("{:#}", cache.key(&deck, models.dir.path()).unwrap_err());
        assert!(error.contains("top.lib.spice has no section ff"), "{error}");
    }

    #[test]
    fn relative_include_follows_the_deck_folder() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let deck = "* title\n.include models/fets.spice\n.end\n";
        assert!(cache.key(deck, models.dir.path()).is_ok());
        assert!(cache.key(deck, &models.path("models")).is_err());
    }

    #[test]
    fn include_loop_is_an_error() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        std::fs::write(models.path("models/fets.spice"), ".include fets.spice\n").unwrap();
        let error = format!("{:#}", cache.key(&models.deck(), models.dir.path()).unwrap_err());
        assert!(error.contains("again inside itself"), "{error}");
    }

    #[test]
    fn control_block_is_not_followed() {
        let models = Models::new();
        let cache = Cache::with_version(&models.path("cache"), VERSION);
        let deck = "* title\n.control\n.include nowhere.spice\n.endc\n.end\n";
        assert!(cache.key(deck, models.dir.path()).is_ok());
    }

    #[test]
    fn kit_models_are_followed() {
        let deck =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/measure/two_points.sp")).unwrap();
        let cache = Cache::with_version(Path::new("/nonexistent"), VERSION);
        let (key, files) = cache.key_and_files(&deck, Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        assert_eq!(key.len(), 64);
        let names: Vec<String> = files.iter().map(|file| file.to_string_lossy().into_owned()).collect();
        let has = |end: &str| names.iter().any(|name| name.ends_with(end));
        assert!(has("combined/sky130.lib.spice"), "{names:?}");
        assert!(has("continuous/parameters_fet_tt.spice"), "{names:?}");
        assert!(
            has("corners/../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"),
            "{names:?}"
        );
        assert!(has("sky130_fd_pr__special_nfet_latch__mismatch.corner.spice"), "{names:?}");
        assert!(!has("corners/ss.spice"), "{names:?}");
        assert!(!has("parameters_fet_ff.spice"), "{names:?}");
    }

    #[test]
    fn entry_round_trip() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::with_version(&dir.path().join("cache"), VERSION);
        let log = dir.path().join("deck.log");
        std::fs::write(&log, "axle 0 tpd = 1E-10\n").unwrap();
        let mut values = Values::default();
        values.insert(0, "tpd", 1e-10);
        let entry = Entry { job: "deck".into(), seconds: 1.5, values };

        assert!(cache.lookup("abc").unwrap().is_none());
        let kept = cache.store("abc", &entry, &log).unwrap();
        assert_eq!(kept, dir.path().join("cache/abc/ngspice.log"));
        let (found, found_log) = cache.lookup("abc").unwrap().unwrap();
        assert_eq!(found, entry);
        assert_eq!(found_log, kept);

        // a second store of the same key keeps the first entry
        assert_eq!(cache.store("abc", &entry, &log).unwrap(), kept);
        let names: Vec<_> =
            std::fs::read_dir(dir.path().join("cache")).unwrap().map(|item| item.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("abc")]);
    }

    #[test]
    fn garbled_entry_names_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::with_version(dir.path(), VERSION);
        std::fs::create_dir_all(dir.path().join("abc")).unwrap();
        std::fs::write(dir.path().join("abc/results.json"), "{ not json").unwrap();
        let error = format!("{:#}", cache.lookup("abc").unwrap_err());
        assert!(error.contains("abc/results.json"), "{error}");
    }

    #[test]
    fn missing_simulator_is_an_error() {
        let error = format!("{:#}", Cache::open(Path::new("/nonexistent"), "nongspice").unwrap_err());
        assert!(error.contains("nongspice -v"), "{error}");
    }
}
