use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

pub const MACRO: &str = "sky130_sram_1kbyte_1rw1r_32x256_8";

/// Paths into the process kit, found from `PDK_ROOT`.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn open(name: &str) -> Result<Kit> {
        let variant = match name {
            "sky130" => "sky130A",
            other => bail!(
                "kit '{other}' is not known to AXLE: the only kit it characterises is sky130 (sky130A under PDK_ROOT)"
            ),
        };
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        Kit::at(name, &Path::new(&pdk_root).join(variant))
    }

    pub fn at(name: &str, root: &Path) -> Result<Kit> {
        if !root.is_dir() {
            bail!("kit {name}: there is no folder {}", root.display());
        }
        let kit = Kit { name: name.to_string(), root: root.to_path_buf() };
        for file in [kit.macro_spice(), kit.macro_liberty(), kit.model_library()] {
            if !file.is_file() {
                bail!("kit {name}: missing file {}", file.display());
            }
        }
        Ok(kit)
    }

    fn sram(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_sram_macros")
    }

    pub fn macro_spice(&self) -> PathBuf {
        self.sram().join(format!("spice/{MACRO}.spice"))
    }

    pub fn macro_liberty(&self) -> PathBuf {
        self.sram().join(format!("lib/{MACRO}_TT_1p8V_25C.lib"))
    }

    pub fn mag_dir(&self) -> PathBuf {
        self.sram().join("mag")
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/sky130A.magicrc")
    }

    pub fn model_library(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    /// Section names of the model library (`.lib NAME` ... `.endl NAME`).
    pub fn model_sections(&self) -> Result<Vec<String>> {
        let path = self.model_library();
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        Ok(sections(&text))
    }

    /// Every corner's process must be a section of the model library; ngspice would
    /// otherwise run its decks with no models at all.
    pub fn check_processes(&self, corners: &[Corner], limits: &Path) -> Result<()> {
        let sections = self.model_sections()?;
        for corner in corners {
            if !sections.contains(&corner.process) {
                bail!(
                    "{}: corner {} has process '{}', which is no section of {} ({})",
                    limits.display(),
                    corner.name,
                    corner.process,
                    self.model_library().display(),
                    sections.join(", ")
                );
            }
        }
        Ok(())
    }

    pub fn hd_liberty(&self, corner: &str) -> PathBuf {
        self.root.join(format!("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"))
    }
}

/// Names of the sections that a SPICE library file opens with a one-word `.lib` line.
fn sections(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            match (words.next(), words.next(), words.next()) {
                (Some(first), Some(name), None) if first.eq_ignore_ascii_case(".lib") => Some(name.to_string()),
                _ => None,
            }
        })
        .collect()
}

/// One characterisation corner of the specification.
#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Outside the -40 to 125 C range of the kit's models.
    pub fn extrapolated(&self) -> bool {
        self.temp < -40.0 || self.temp > 125.0
    }

    /// File name part in the kit's style, such as `SS_1p4V_n40C`.
    pub fn liberty_tag(&self) -> String {
        let volts = format!("{}", self.vdd).replace('.', "p");
        let temp = if self.temp < 0.0 {
            format!("n{}", -self.temp)
        } else {
            format!("{}", self.temp)
        };
        format!("{}_{}V_{}C", self.process.to_uppercase(), volts, temp)
    }

    pub fn liberty_name(&self) -> String {
        format!("{MACRO}_{}.lib", self.liberty_tag())
    }
}

impl fmt::Display for Corner {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", self.name)
    }
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    kit: String,
    corner: Vec<Corner>,
    limits: Limits,
}

/// Bounds of the specification that AXLE's own checks use.
#[derive(Debug, Clone, Deserialize)]
pub struct Limits {
    pub reference_extracted_pct: f64,
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
}

impl Limits {
    /// Each bound at the tighter of two files, as `signoff` lets a file tighten a bar and
    /// never loosen it.
    fn tighter(&self, other: &Limits) -> Limits {
        Limits {
            reference_extracted_pct: self.reference_extracted_pct.min(other.reference_extracted_pct),
            arc_error_pct: self.arc_error_pct.min(other.arc_error_pct),
            arc_error_ps: self.arc_error_ps.min(other.arc_error_ps),
        }
    }
}

fn number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|integer| integer as f64))
}

#[derive(Debug, Clone)]
pub struct Spec {
    pub kit: String,
    pub corners: Vec<Corner>,
    pub limits: Limits,
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the limits file {}", path.display()))?;
        Spec::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Spec> {
        let file: LimitsFile = toml::from_str(text)?;
        if file.corner.is_empty() {
            bail!("no [[corner]] is given");
        }
        Ok(Spec { kit: file.kit, corners: file.corner, limits: file.limits })
    }

    /// The corners and limits of a `signoff` configuration: those of the limits files it
    /// includes, and the corners it adds with their process, supply and temperature. A corner
    /// given by name only (with its `lib`) must be one of the included ones. A file with no
    /// `include` is read as a limits file. Paths are taken from the working folder, the
    /// project's root, as `signoff` takes them.
    pub fn configuration(path: &Path) -> Result<Spec> {
        Spec::configuration_in(Path::new(""), path)
    }

    /// As `configuration`, with the paths of the file and its includes taken from `root`.
    pub fn configuration_in(root: &Path, path: &Path) -> Result<Spec> {
        let path = root.join(path);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the configuration {}", path.display()))?;
        Spec::from_configuration(&text, &|included: &Path| Spec::read(&root.join(included)))
            .with_context(|| format!("in {}", path.display()))
    }

    fn from_configuration(text: &str, read: &dyn Fn(&Path) -> Result<Spec>) -> Result<Spec> {
        let table: toml::Table = toml::from_str(text)?;
        let includes: Vec<String> = match table.get("include") {
            None => return Spec::parse(text),
            Some(toml::Value::String(one)) => vec![one.clone()],
            Some(toml::Value::Array(many)) => many
                .iter()
                .map(|value| value.as_str().map(str::to_string).context("include holds a value that is not a path"))
                .collect::<Result<_>>()?,
            Some(_) => bail!("include is neither a path nor a list of paths"),
        };
        let mut spec: Option<Spec> = None;
        for include in &includes {
            let part = read(Path::new(include))?;
            spec = Some(match spec {
                None => part,
                Some(mut whole) => {
                    if whole.kit != part.kit {
                        bail!("{include} is for kit {}, the files before it for {}", part.kit, whole.kit);
                    }
                    for corner in part.corners {
                        whole.add(corner, include)?;
                    }
                    whole.limits = whole.limits.tighter(&part.limits);
                    whole
                }
            });
        }
        let mut spec = spec.context("include names no file")?;
        if let Some(kit) = table.get("kit").and_then(toml::Value::as_str) {
            if kit != spec.kit {
                bail!("kit {kit} differs from the included kit {}", spec.kit);
            }
        }
        if let Some(limits) = table.get("limits") {
            let limits = limits.as_table().context("[limits] is not a table")?;
            let mut own = spec.limits.clone();
            for (key, bound) in [
                ("reference_extracted_pct", &mut own.reference_extracted_pct),
                ("arc_error_pct", &mut own.arc_error_pct),
                ("arc_error_ps", &mut own.arc_error_ps),
            ] {
                if let Some(value) = limits.get(key) {
                    *bound = number(value).with_context(|| format!("[limits] {key} is not a number"))?;
                }
            }
            spec.limits = spec.limits.tighter(&own);
        }
        for corner in table.get("corner").and_then(toml::Value::as_array).map(Vec::as_slice).unwrap_or_default() {
            let name = corner.get("name").and_then(toml::Value::as_str).context("a [[corner]] has no name")?;
            let given = ["process", "vdd", "temp"].iter().filter(|key| corner.get(**key).is_some()).count();
            match given {
                0 if spec.corners.iter().any(|known| known.name == name) => {}
                0 => bail!("[[corner]] {name} gives no process, vdd and temp, and no included file has it"),
                3 => {
                    let own = Corner {
                        name: name.to_string(),
                        process: corner["process"].as_str().with_context(|| format!("corner {name}: process is not a string"))?.to_string(),
                        vdd: number(&corner["vdd"]).with_context(|| format!("corner {name}: vdd is not a number"))?,
                        temp: number(&corner["temp"]).with_context(|| format!("corner {name}: temp is not a number"))?,
                    };
                    spec.add(own, "the configuration")?;
                }
                _ => bail!("[[corner]] {name} gives only some of process, vdd and temp"),
            }
        }
        Ok(spec)
    }

    /// Adds a corner; one of the same name must be the same corner.
    fn add(&mut self, corner: Corner, from: &str) -> Result<()> {
        match self.corners.iter().find(|known| known.name == corner.name) {
            Some(known) if *known == corner => Ok(()),
            Some(known) => bail!("{from} gives corner {} as {:?}, an earlier file as {:?}", corner.name, corner, known),
            None => {
                self.corners.push(corner);
                Ok(())
            }
        }
    }

    /// Keeps the named corners, in the specification's order; no names keeps them all.
    pub fn select(mut self, names: &[String]) -> Result<Spec> {
        for name in names {
            self.corner(name)?;
        }
        if !names.is_empty() {
            self.corners.retain(|corner| names.contains(&corner.name));
        }
        Ok(self)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .with_context(|| format!("corner {name} is not in the specification"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_is_refused_by_name() {
        let error = Kit::open("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        assert!(error.contains("sky130"), "{error}");
    }

    #[test]
    fn missing_kit_folder_is_an_error() {
        let error = Kit::at("sky130", Path::new("/nonexistent/sky130A")).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/sky130A"), "{error}");
    }

    #[test]
    fn kit_without_the_macro_netlist_names_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let error = Kit::at("sky130", dir.path()).unwrap_err().to_string();
        assert!(error.contains(&format!("{MACRO}.spice")), "{error}");
    }

    #[test]
    fn liberty_names_follow_the_kit() {
        let low = Corner { name: "ss_n40C_1v40".into(), process: "ss".into(), vdd: 1.4, temp: -40.0 };
        assert_eq!(low.liberty_name(), format!("{MACRO}_SS_1p4V_n40C.lib"));
        let typical = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        assert_eq!(typical.liberty_tag(), "TT_1p8V_25C");
        let hot = Corner { name: "ss_150C_1v60".into(), process: "ss".into(), vdd: 1.6, temp: 150.0 };
        assert!(hot.extrapolated());
        assert!(!typical.extrapolated());
    }

    #[test]
    fn extrapolated_only_past_the_models_range() {
        let at = |temp: f64| Corner { name: "ss_x".into(), process: "ss".into(), vdd: 1.6, temp };
        for (temp, outside) in [(150.0, true), (125.0, false), (125.1, true), (-40.0, false), (-40.1, true), (100.0, false)] {
            assert_eq!(at(temp).extrapolated(), outside, "{temp} C");
        }
    }

    #[test]
    fn limits_file_is_read() {
        let spec = Spec::parse(
            "kind = \"models\"\nkit = \"sky130\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n[limits]\nreference_extracted_pct = 10\narc_error_pct = 5\narc_error_ps = 2\n",
        )
        .unwrap();
        assert_eq!(spec.corners.len(), 1);
        assert_eq!(spec.limits.arc_error_ps, 2.0);
        assert!(spec.corner("ss_n40C_1v40").is_err());
    }

    #[test]
    fn sections_are_the_one_word_lib_lines() {
        let text = ".lib tt\n.include x\n.endl tt\n.LIB ss\n.lib \"file\" tt\n* .lib ff\n";
        assert_eq!(sections(text), ["tt", "ss"]);
    }

    #[test]
    fn a_process_without_a_model_section_is_refused() {
        let kit = Kit::open("sky130").unwrap();
        let good = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let bad = Corner { name: "xx_025C_1v80".into(), process: "xx".into(), vdd: 1.8, temp: 25.0 };
        kit.check_processes(std::slice::from_ref(&good), Path::new("limits.toml")).unwrap();
        let error = kit.check_processes(&[good, bad], Path::new("limits.toml")).unwrap_err().to_string();
        assert!(error.contains("corner xx_025C_1v80 has process 'xx'"), "{error}");
        assert!(error.starts_with("limits.toml"), "{error}");
    }

    const LIMITS: &str = "kind = \"models\"\nkit = \"sky130\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n[[corner]]\nname = \"ss_n40C_1v40\"\nprocess = \"ss\"\nvdd = 1.40\ntemp = -40\n[limits]\nreference_extracted_pct = 10\narc_error_pct = 5\narc_error_ps = 2\n";

    fn included(path: &Path) -> Result<Spec> {
        match path.to_str() {
            Some("sample.limits.toml") => Spec::parse(LIMITS),
            _ => bail!("cannot read the limits file {}", path.display()),
        }
    }

    #[test]
    fn configuration_adds_its_corners_to_the_included_ones() {
        let text = "include = \"sample.limits.toml\"\n[[corner]]\nname = \"ff_n40C_1v95\"\nprocess = \"ff\"\nvdd = 1.95\ntemp = -40\nlib = [\"build/lib/x.lib\"]\n[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"build/lib/y.lib\"]\n";
        let spec = Spec::from_configuration(text, &included).unwrap();
        let names: Vec<&str> = spec.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt_025C_1v80", "ss_n40C_1v40", "ff_n40C_1v95"]);
        assert_eq!(spec.corner("ff_n40C_1v95").unwrap().temp, -40.0);
        let picked = spec.select(&["ff_n40C_1v95".to_string(), "tt_025C_1v80".to_string()]).unwrap();
        let names: Vec<&str> = picked.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt_025C_1v80", "ff_n40C_1v95"]);
    }

    #[test]
    fn configuration_errors_name_the_corner_or_file() {
        let cases = [
            ("include = \"missing.limits.toml\"\n", "missing.limits.toml"),
            ("include = 3\n", "neither a path"),
            ("include = \"sample.limits.toml\"\n[[corner]]\nname = \"ss_150C_1v60\"\nlib = []\n", "ss_150C_1v60 gives no process"),
            ("include = \"sample.limits.toml\"\n[[corner]]\nname = \"ff_n40C_1v95\"\nprocess = \"ff\"\nvdd = 1.95\n", "only some of"),
            ("include = \"sample.limits.toml\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.75\ntemp = 25\n", "gives corner tt_025C_1v80"),
            ("include = \"sample.limits.toml\"\nkit = \"nokit\"\n", "kit nokit"),
            ("include = \"sample.limits.toml\"\n[limits]\narc_error_ps = \"two\"\n", "arc_error_ps is not a number"),
            ("include = \"sample.limits.toml\"\n[[corner]]\nname = \"ff_n40C_1v95\"\nprocess = \"ff\"\nvdd = \"x\"\ntemp = -40\n", "vdd is not a number"),
        ];
        for (text, says) in cases {
            let error = format!("{:#}", Spec::from_configuration(text, &included).unwrap_err());
            assert!(error.contains(says), "{text}: {error}");
        }
        let spec = Spec::from_configuration(&format!("include = \"sample.limits.toml\"\n"), &included).unwrap();
        let error = spec.select(&["nokit_corner".to_string()]).unwrap_err().to_string();
        assert!(error.contains("nokit_corner"), "{error}");
    }

    #[test]
    fn configuration_limits_only_tighten() {
        let tighter = "include = \"sample.limits.toml\"\n[limits]\narc_error_ps = 1.5\n";
        assert_eq!(Spec::from_configuration(tighter, &included).unwrap().limits.arc_error_ps, 1.5);
        let looser = "include = \"sample.limits.toml\"\n[limits]\narc_error_ps = 2.5\nreference_extracted_pct = 9.5\n";
        let limits = Spec::from_configuration(looser, &included).unwrap().limits;
        assert_eq!((limits.arc_error_ps, limits.reference_extracted_pct), (2.0, 9.5));
    }

    #[test]
    fn the_sample_adds_ff_as_the_release_gives_it() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let sample = Spec::configuration_in(root, Path::new("signoff/sram1k_sample.toml")).unwrap();
        let names: Vec<&str> = sample.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt_025C_1v80", "ss_n40C_1v40", "ff_n40C_1v95"]);
        let release = Spec::configuration_in(root, Path::new("signoff/sram1k.toml")).unwrap();
        assert_eq!(release.corners.len(), 6);
        for corner in &sample.corners {
            assert_eq!(corner, release.corner(&corner.name).unwrap());
        }
    }

    #[test]
    fn a_file_without_include_is_a_limits_file() {
        let spec = Spec::from_configuration(LIMITS, &included).unwrap();
        assert_eq!(spec.corners.len(), 2);
    }

    #[test]
    fn limits_file_without_corners_fails() {
        let error = Spec::parse("kit = \"sky130\"\ncorner = []\n[limits]\nreference_extracted_pct = 10\narc_error_pct = 5\narc_error_ps = 2\n");
        assert!(error.is_err());
    }
}
