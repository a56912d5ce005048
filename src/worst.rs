use std::fmt;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// Neighbour activity around the replica's read path.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Scenario {
    /// Shared pull-down.
    A,
    /// Quiet neighbours.
    B,
}

impl Scenario {
    pub fn describe(self) -> &'static str {
        match self {
            Scenario::A => "shared pull-down",
            Scenario::B => "quiet neighbours",
        }
    }
}

impl fmt::Display for Scenario {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Scenario::A => write!(f, "A"),
            Scenario::B => write!(f, "B"),
        }
    }
}

/// Which end of the two scenarios limits an arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sense {
    /// The read arc, where the later value is the worst.
    Late,
    /// The return to zero, which sets the hold margin of a flop capturing dout on the
    /// rising edge, so the earlier value is the worst.
    Early,
}

impl Sense {
    pub fn of_arc(arc: &str) -> Result<Sense> {
        match arc {
            "cell_rise" | "rise_transition" => Ok(Sense::Late),
            "cell_fall" | "fall_transition" => Ok(Sense::Early),
            other => {
                bail!("arc {other} has no worst-case sense (cell_rise, rise_transition, cell_fall or fall_transition)")
            }
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Pick {
    pub value: f64,
    pub scenario: Scenario,
}

/// Judged value of one arc from its scenario A and B values; a tie keeps A.
pub fn pick(arc: &str, sense: Sense, a: f64, b: f64) -> Result<Pick> {
    for (scenario, value) in [(Scenario::A, a), (Scenario::B, b)] {
        if !value.is_finite() {
            bail!("arc {arc}: scenario {scenario} ({}) value {value} is not a finite number", scenario.describe());
        }
    }
    let b_is_worse = match sense {
        Sense::Late => b > a,
        Sense::Early => b < a,
    };
    Ok(if b_is_worse { Pick { value: b, scenario: Scenario::B } } else { Pick { value: a, scenario: Scenario::A } })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn late_arc_takes_the_greater() {
        assert_eq!(pick("cell_rise", Sense::Late, 2e-10, 3e-10).unwrap(), Pick { value: 3e-10, scenario: Scenario::B });
        assert_eq!(pick("cell_rise", Sense::Late, 3e-10, 2e-10).unwrap(), Pick { value: 3e-10, scenario: Scenario::A });
    }

    #[test]
    fn early_arc_takes_the_smaller() {
        assert_eq!(
            pick("cell_fall", Sense::Early, 2e-10, 3e-10).unwrap(),
            Pick { value: 2e-10, scenario: Scenario::A }
        );
        assert_eq!(
            pick("cell_fall", Sense::Early, 3e-10, 2e-10).unwrap(),
            Pick { value: 2e-10, scenario: Scenario::B }
        );
    }

    #[test]
    fn tie_keeps_scenario_a() {
        for sense in [Sense::Late, Sense::Early] {
            assert_eq!(pick("cell_rise", sense, 2e-10, 2e-10).unwrap().scenario, Scenario::A);
        }
    }

    #[test]
    fn values_that_are_not_finite_fail() {
        for sense in [Sense::Late, Sense::Early] {
            let error = pick("cell_rise", sense, f64::NAN, 2e-10).unwrap_err().to_string();
            assert!(error.contains("arc cell_rise: scenario A"), "{error}");
            let error = pick("cell_fall", sense, 2e-10, f64::NAN).unwrap_err().to_string();
            assert!(error.contains("arc cell_fall: scenario B"), "{error}");
            assert!(pick("cell_fall", sense, 2e-10, f64::INFINITY).is_err());
        }
    }

    #[test]
    fn arcs_have_their_sense() {
        assert_eq!(Sense::of_arc("cell_rise").unwrap(), Sense::Late);
        assert_eq!(Sense::of_arc("rise_transition").unwrap(), Sense::Late);
        assert_eq!(Sense::of_arc("cell_fall").unwrap(), Sense::Early);
        assert_eq!(Sense::of_arc("fall_transition").unwrap(), Sense::Early);
        let error = Sense::of_arc("setup_rising").unwrap_err().to_string();
        assert!(error.contains("setup_rising"), "{error}");
    }
}
