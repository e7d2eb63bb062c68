// ============================================================================
// verification/compare.rs : nine-run library against the verified library
// ============================================================================

use crate::kit::liberty_reader::Group;
use crate::verification::verify::timing_bound;
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};
use std::fmt;
use std::path::Path;

// A nine-run timing value may differ from the verified one by this share of the timing bound
pub const TIMING_SHARE: f64 = 0.5;

const TIMING_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const POWER_TABLES: [&str; 2] = ["rise_power", "fall_power"];

/// One delay or transition value of both libraries at an index point of the verified table.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingDifference {
    pub group: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub verified: f64,
    pub nine: f64,
}

impl TimingDifference {
    /// Difference as a share of the allowed half of the timing bound; above 1 fails.
    pub fn share(&self) -> f64 {
        (self.nine - self.verified).abs() / (TIMING_SHARE * timing_bound(self.verified))
    }
}

impl fmt::Display for TimingDifference {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} {} at {:.6} ns and {:.6} pF: verified {:.3} ps, nine-run {:.3} ps, {:.2} of half the bound",
            self.group,
            self.table,
            self.slew * 1e9,
            self.load * 1e12,
            self.verified * 1e12,
            self.nine * 1e12,
            self.share()
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub power_tables: usize,
    pub timing_values: usize,
    pub largest: Option<TimingDifference>,
}

impl fmt::Display for Comparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} internal_power tables equal to every printed digit, {} delay and transition values within half of 5% or 2 ps", self.power_tables, self.timing_values)?;
        if let Some(largest) = &self.largest {
            write!(f, "; largest timing difference: {largest}")?;
        }
        Ok(())
    }
}

/// (cell, pin, kind, related pin, when or timing_sense) of every internal_power or timing group.
fn groups(library: &WrittenLibrary, kind: &str, second: &str) -> Result<Vec<(String, String, String, String)>> {
    let mut found = Vec::new();
    for cell in library.root.groups("cell") {
        let cell_name = cell.name().with_context(|| format!("line {}: cell without a name", cell.line))?;
        for pin in cell.groups("pin") {
            let pin_name = pin.name().with_context(|| format!("line {}: pin without a name", pin.line))?;
            for group in pin.groups(kind) {
                let related = group.text("related_pin").with_context(|| format!("line {}: {kind} without related_pin", group.line))?;
                let key = text_or_empty(group, second);
                found.push((cell_name.to_string(), pin_name.to_string(), related.to_string(), key));
            }
        }
    }
    found.sort();
    Ok(found)
}

fn text_or_empty(group: &Group, name: &str) -> String {
    group.attribute(name).and_then(|a| a.values.first()).map(|v| v.text.clone()).unwrap_or_default()
}

/// Both libraries must hold the same internal_power and timing groups, equal power tables,
/// and every delay and transition value of the verified library within half of 5% or 2 ps
/// of the nine-run table read at the same point as OpenSTA reads it.
pub fn compare(verified: &WrittenLibrary, nine: &WrittenLibrary) -> Result<Comparison> {
    let power = groups(verified, "internal_power", "when")?;
    if power != groups(nine, "internal_power", "when")? {
        bail!("the two libraries hold different internal_power groups");
    }
    let timing = groups(verified, "timing", "timing_sense")?;
    if timing != groups(nine, "timing", "timing_sense")? {
        bail!("the two libraries hold different timing groups");
    }

    let mut power_tables = 0;
    for (cell, pin, related, when) in &power {
        for kind in POWER_TABLES {
            let ours = verified.power_table(cell, pin, related, when, kind)?;
            let theirs = nine.power_table(cell, pin, related, when, kind)?;
            if (&ours.slews, &ours.loads, &ours.values) != (&theirs.slews, &theirs.loads, &theirs.values) {
                bail!("{cell} pin {pin} {kind} from {related} when \"{when}\" differs between the two libraries (lines {} and {})", ours.line, theirs.line);
            }
            power_tables += 1;
        }
    }

    let mut differences = Vec::new();
    for (cell, pin, related, sense) in &timing {
        for kind in TIMING_TABLES {
            let ours = verified.timing_table(cell, pin, related, sense, kind)?;
            let theirs = nine.timing_table(cell, pin, related, sense, kind)?;
            for (i, slew) in ours.slews.iter().enumerate() {
                for (j, load) in ours.loads.iter().enumerate() {
                    differences.push(TimingDifference {
                        group: format!("{cell} {related} to {pin} ({sense})"),
                        table: kind.to_string(),
                        slew: *slew,
                        load: *load,
                        verified: ours.values[i][j],
                        nine: theirs.at(*slew, *load)?,
                    });
                }
            }
        }
    }
    judge(power_tables, differences)
}

/// Fails on every timing difference past half the bound, or a share that is not a number.
pub fn judge(power_tables: usize, differences: Vec<TimingDifference>) -> Result<Comparison> {
    if power_tables == 0 && differences.is_empty() {
        bail!("the two libraries hold no tables to compare");
    }
    let misses: Vec<String> = differences.iter().filter(|d| !(d.share() <= 1.0)).map(|d| d.to_string()).collect();
    if !misses.is_empty() {
        bail!("the nine-run library's timing differs from the verified library's, so its selection dropped a slower event:\n{}", misses.join("\n"));
    }
    let timing_values = differences.len();
    let largest = differences.into_iter().max_by(|a, b| a.share().total_cmp(&b.share()));
    Ok(Comparison { power_tables, timing_values, largest })
}

pub fn compare_files(verified: &Path, nine: &Path) -> Result<Comparison> {
    compare(&WrittenLibrary::read(verified)?, &WrittenLibrary::read(nine)?)
}
