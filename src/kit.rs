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

    #[test]
    fn limits_file_without_corners_fails() {
        let error = Spec::parse("kit = \"sky130\"\ncorner = []\n[limits]\nreference_extracted_pct = 10\narc_error_pct = 5\narc_error_ps = 2\n");
        assert!(error.is_err());
    }
}
