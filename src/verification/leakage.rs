// ============================================================================
// verification/leakage.rs : leakage by state against the kit's states
// ============================================================================

use crate::library::cell_run::CellRun;
use crate::simulation::logic_run::{StateLeakage, LEAKAGE_GMIN, LEAKAGE_METER_RESISTANCE};
use crate::verification::histogram;
use crate::verification::kit_energy::median;
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// One input vector of one cell: the written leakage against the kit's state of the same
/// `when`, in watts.
#[derive(Debug, Clone, PartialEq)]
pub struct LeakagePoint {
    pub cell: String,
    pub when: String,
    pub ours: f64,
    pub kit: f64,
}

impl LeakagePoint {
    /// Relative error against the kit.
    pub fn error(&self) -> f64 {
        (self.ours - self.kit).abs() / self.kit.abs()
    }
}

/// The pins of a `when` that is a conjunction of pins, each with its level, sorted by pin.
/// Literals may be joined by `&`, `*` or a space, and a pin negated by `!` before it or `'`
/// after it.
pub fn literals(when: &str) -> Result<Vec<(String, bool)>> {
    if when.contains(|c: char| "|+^()".contains(c)) {
        bail!("when \"{when}\" is not a conjunction of pins");
    }
    let mut found: Vec<(String, bool)> = Vec::new();
    for word in when.split(|c: char| c == '&' || c == '*' || c.is_whitespace()).filter(|w| !w.is_empty()) {
        let (pin, level) = match (word.strip_prefix('!'), word.strip_suffix('\'')) {
            (Some(pin), None) => (pin, false),
            (None, Some(pin)) => (pin, false),
            (None, None) => (word, true),
            (Some(_), Some(_)) => bail!("when \"{when}\" negates {word} twice"),
        };
        if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("when \"{when}\" holds `{word}`, which is not a pin");
        }
        if found.iter().any(|(name, _)| name == pin) {
            bail!("when \"{when}\" names {pin} twice");
        }
        found.push((pin.to_string(), level));
    }
    if found.is_empty() {
        bail!("when \"{when}\" names no pin");
    }
    found.sort();
    Ok(found)
}

/// Leakage states of one cell of a library, each with its pins.
fn states(library: &WrittenLibrary, cell: &str, side: &str) -> Result<Vec<(String, Vec<(String, bool)>, f64)>> {
    let mut found: Vec<(String, Vec<(String, bool)>, f64)> = Vec::new();
    for (when, value) in library.leakage_states(cell).with_context(|| format!("{side} library"))? {
        let pins = literals(&when).with_context(|| format!("{side} leakage_power of {cell}"))?;
        if found.iter().any(|(_, other, _)| *other == pins) {
            bail!("the {side} library holds {cell}'s leakage when \"{when}\" twice");
        }
        found.push((when, pins, value));
    }
    if found.is_empty() {
        bail!("the {side} library has no leakage_power of {cell}");
    }
    Ok(found)
}

/// Every leakage state of the named cells of the written library against the kit's state
/// of the same `when`. A state of either side that the other lacks fails.
pub fn kit_points(written: &WrittenLibrary, kit: &WrittenLibrary, cells: &[String]) -> Result<Vec<LeakagePoint>> {
    let mut points = Vec::new();
    for cell in cells {
        let ours = states(written, cell, "written")?;
        let theirs = states(kit, cell, "kit's")?;
        if let Some((when, _, _)) = theirs.iter().find(|(_, pins, _)| !ours.iter().any(|o| o.1 == *pins)) {
            bail!("the kit's leakage state of {cell} when \"{when}\" has no written state");
        }
        for (when, pins, value) in &ours {
            let Some((_, _, kit_value)) = theirs.iter().find(|t| t.1 == *pins) else {
                bail!("the written leakage state of {cell} when \"{when}\" has no state in the kit");
            };
            if !(*kit_value > 0.0 && value.is_finite()) {
                bail!("{cell} when \"{when}\": written {value:e} W against kit {kit_value:e} W cannot be compared");
            }
            points.push(LeakagePoint { cell: cell.clone(), when: when.clone(), ours: *value, kit: *kit_value });
        }
    }
    Ok(points)
}

/// One cell's states, its cell_leakage_power on both sides in watts and its median error.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLeakage {
    pub cell: String,
    pub states: usize,
    pub ours: f64,
    pub kit: f64,
    pub median: f64,
}

pub fn cells(written: &WrittenLibrary, kit: &WrittenLibrary, points: &[LeakagePoint]) -> Result<Vec<CellLeakage>> {
    let mut found: Vec<CellLeakage> = Vec::new();
    for point in points {
        if found.iter().any(|c| c.cell == point.cell) {
            continue;
        }
        let errors: Vec<f64> = points.iter().filter(|p| p.cell == point.cell).map(LeakagePoint::error).collect();
        found.push(CellLeakage {
            cell: point.cell.clone(),
            states: errors.len(),
            ours: written.cell_leakage_power(&point.cell).context("written library")?,
            kit: kit.cell_leakage_power(&point.cell).context("kit's library")?,
            median: median(&errors)?,
        });
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// Edges of the error histograms, 0 to 200% in steps of 10%.
pub fn error_edges() -> Vec<f64> {
    (0..=20).map(|step| step as f64 / 10.0).collect()
}

fn picowatts(watts: f64) -> String {
    format!("{:.3}", watts * 1e12)
}

pub fn report(corner: &str, points: &[LeakagePoint], cells: &[CellLeakage], runs: &[CellRun], command: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Ebbwatt leakage by state, {corner}\n").ok();
    writeln!(text, "Generated by `{command}`. Every figure below comes from that run.\n").ok();

    writeln!(text, "## 1 States\n").ok();
    writeln!(text, "Every cell of the written library has one leakage_power group per input vector, whose `when` is the whole vector and whose value is V_dd times the DC current drawn from VPWR and VPB at the logic step's leakage point. That operating point runs with gmin at {LEAKAGE_GMIN:e} S, the power meters' sense resistors at {LEAKAGE_METER_RESISTANCE} ohm and every driven output's pull at the output's own level. cell_leakage_power is the mean over the vectors, each taken as equally likely. The values below are read back from the written library and from the kit's library of the same corner. The error of a state is the difference from the kit's state of the same `when` as a share of the kit's value, and the specification sets no bound on its median, so none is applied. The cells are listed in the following table.\n").ok();
    writeln!(text, "| Cell | States | cell_leakage_power (pW) | Kit's cell_leakage_power (pW) | Median error |").ok();
    writeln!(text, "|------|--------|-------------------------|-------------------------------|--------------|").ok();
    for cell in cells {
        writeln!(text, "| {} | {} | {} | {} | {:.1}% |", cell.cell, cell.states, picowatts(cell.ours), picowatts(cell.kit), 100.0 * cell.median).ok();
    }
    let errors: Vec<f64> = points.iter().map(LeakagePoint::error).collect();
    let library = median(&errors)?;
    writeln!(text, "| Library | {} | | | {:.1}% |\n", points.len(), 100.0 * library).ok();
    let below = points.iter().filter(|p| p.ours < p.kit).count();
    writeln!(text, "The written leakage lies below the kit's in {below} of {} states.\n", points.len()).ok();

    writeln!(text, "## 2 Undriven Outputs\n").ok();
    let held: Vec<(&str, &StateLeakage)> = runs
        .iter()
        .filter(|r| cells.iter().any(|c| c.cell == r.cell))
        .flat_map(|r| r.leakage.iter().filter(|s| s.held.is_some()).map(move |s| (r.cell.as_str(), s)))
        .collect();
    if held.is_empty() {
        writeln!(text, "No cell of this library leaves an output undriven in any state, so no state was run with its outputs held.\n").ok();
    } else {
        writeln!(text, "A state that leaves an output undriven is run twice, with the output held at ground and then at V_dd through an ideal source whose current is not counted, and the larger leakage is written. Both are listed in the following table.\n").ok();
        writeln!(text, "| Cell | when | Held outputs | Held at ground (pW) | Held at V_dd (pW) | Written (pW) |").ok();
        writeln!(text, "|------|------|--------------|---------------------|-------------------|--------------|").ok();
        for (cell, state) in held {
            let hold = state.held.as_ref().expect("filtered on held states");
            writeln!(text, "| {cell} | {} | {} | {} | {} | {} |", state.when, hold.outputs.join(", "), picowatts(hold.low), picowatts(hold.high), picowatts(state.power)).ok();
        }
        writeln!(text).ok();
    }

    writeln!(text, "## 3 Every State\n").ok();
    writeln!(text, "Every state is listed beside the kit's in the following table.\n").ok();
    writeln!(text, "| Cell | when | Written (pW) | Kit (pW) | Error |").ok();
    writeln!(text, "|------|------|--------------|----------|-------|").ok();
    for point in points {
        writeln!(text, "| {} | {} | {} | {} | {:.1}% |", point.cell, point.when, picowatts(point.ours), picowatts(point.kit), 100.0 * point.error()).ok();
    }
    writeln!(text).ok();

    writeln!(text, "## 4 Histograms\n").ok();
    let bins = histogram::bins(&errors, &error_edges())?;
    writeln!(text, "{}", histogram::text("Error of every state of the library, as a share of the kit's value", "share", &bins, None)?).ok();
    for cell in cells {
        let errors: Vec<f64> = points.iter().filter(|p| p.cell == cell.cell).map(LeakagePoint::error).collect();
        let bins = histogram::bins(&errors, &error_edges())?;
        writeln!(text, "{}", histogram::text(&format!("Error of every state of {}", cell.cell), "share", &bins, None)?).ok();
    }
    Ok(text)
}

/// Writes leakage.md and leakage.svg, and returns the library median.
pub fn write(folder: &Path, corner: &str, written: &WrittenLibrary, kit: &WrittenLibrary, runs: &[CellRun], command: &str) -> Result<f64> {
    let points = kit_points(written, kit, &written.cell_names()?)?;
    let cells = cells(written, kit, &points)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = folder.join("leakage.md");
    std::fs::write(&file, report(corner, &points, &cells, runs, command)?).with_context(|| format!("cannot write {}", file.display()))?;
    let errors: Vec<f64> = points.iter().map(LeakagePoint::error).collect();
    histogram::svg(
        &folder.join("leakage.svg"),
        &format!("Leakage by state against the kit's states, {corner}"),
        command,
        "error as a share of the kit's value (no bound)",
        &histogram::bins(&errors, &error_edges())?,
        None,
    )?;
    median(&errors)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(states: &[(&str, &str, f64)]) -> WrittenLibrary {
        let header = std::fs::read_to_string("tests/cases/small_header.lib").unwrap();
        let mut cells = String::new();
        let mut names: Vec<&str> = states.iter().map(|s| s.0).collect();
        names.dedup();
        for name in names {
            let groups: Vec<String> = states
                .iter()
                .filter(|s| s.0 == name)
                .map(|(_, when, value)| format!("leakage_power () {{ value : {value}; when : \"{when}\"; }}"))
                .collect();
            cells.push_str(&format!("cell (\"{name}\") {{ cell_leakage_power : 1.5; {} }}\n", groups.join(" ")));
        }
        let end = header.rfind('}').unwrap();
        WrittenLibrary::parse(&format!("{}{cells}}}\n", &header[..end])).unwrap()
    }

    fn names(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|c| c.to_string()).collect()
    }

    #[test]
    fn when_syntax_is_normalised() {
        let want = vec![("A".to_string(), true), ("B".to_string(), false)];
        for text in ["A&!B", "!B&A", "A & !B", "A*B'", "B' A", " A  !B "] {
            assert_eq!(literals(text).unwrap(), want, "{text}");
        }
        for bad in ["", "A|B", "(A&B)", "A&A", "A&!A", "!B'", "A&!", "A+B", "A&^B"] {
            assert!(literals(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn states_match_by_when_whatever_the_order_or_syntax() {
        let written = library(&[("x", "!A&!B", 1.0), ("x", "A&!B", 2.0), ("x", "!A&B", 3.0), ("x", "A&B", 4.0)]);
        let kit = library(&[("x", "A*B", 8.0), ("x", "B A'", 1.5), ("x", "B' A", 2.0), ("x", "!B&!A", 0.5)]);
        let points = kit_points(&written, &kit, &names(&["x"])).unwrap();
        let found: Vec<(&str, f64, f64)> = points.iter().map(|p| (p.when.as_str(), p.ours * 1e9, p.kit * 1e9)).collect();
        let want = [("!A&!B", 1.0, 0.5), ("A&!B", 2.0, 2.0), ("!A&B", 3.0, 1.5), ("A&B", 4.0, 8.0)];
        for ((when, ours, kit), (want_when, want_ours, want_kit)) in found.into_iter().zip(want) {
            assert_eq!(when, want_when);
            assert!((ours - want_ours).abs() < 1e-12 && (kit - want_kit).abs() < 1e-12, "{when}");
        }

        // errors 1.0, 0, 1.0 and 0.5, whose median is 0.75
        let cell = &cells(&written, &kit, &points).unwrap()[0];
        assert_eq!((cell.states, cell.median), (4, 0.75));
        assert!((cell.ours - 1.5e-9).abs() < 1e-21);
    }

    #[test]
    fn a_state_of_either_side_without_a_match_fails() {
        let written = library(&[("x", "A", 1.0), ("x", "!A", 2.0)]);
        let short = library(&[("x", "A", 1.0)]);
        let other = library(&[("x", "A", 1.0), ("x", "B", 2.0)]);
        let error = format!("{:#}", kit_points(&short, &written, &names(&["x"])).unwrap_err());
        assert!(error.contains("kit's leakage state of x when \"!A\""), "{error}");
        let error = format!("{:#}", kit_points(&written, &short, &names(&["x"])).unwrap_err());
        assert!(error.contains("written leakage state of x when \"!A\""), "{error}");
        assert!(kit_points(&written, &other, &names(&["x"])).is_err());
        assert!(kit_points(&other, &written, &names(&["x"])).is_err());
    }

    #[test]
    fn a_cell_without_states_or_with_a_garbled_one_fails() {
        let written = library(&[("x", "A", 1.0), ("x", "!A", 2.0)]);
        let text = std::fs::read_to_string("tests/cases/small_header.lib").unwrap();
        let end = text.rfind('}').unwrap();
        let bare = WrittenLibrary::parse(&format!("{}cell (\"x\") {{ area : 1.0; }}\n}}\n", &text[..end])).unwrap();
        let error = format!("{:#}", kit_points(&bare, &written, &names(&["x"])).unwrap_err());
        assert!(error.contains("no leakage_power of x"), "{error}");
        assert!(kit_points(&written, &bare, &names(&["x"])).is_err());

        let twice = library(&[("x", "A", 1.0), ("x", "!A", 2.0), ("x", "A", 3.0)]);
        assert!(kit_points(&twice, &written, &names(&["x"])).is_err());
        let garbled = WrittenLibrary::parse(&format!(
            "{}cell (\"x\") {{ leakage_power () {{ when : \"A\"; value : 1.0.2; }} leakage_power () {{ when : \"!A\"; value : 2.0; }} }}\n}}\n",
            &text[..end]
        ))
        .unwrap();
        assert!(kit_points(&garbled, &written, &names(&["x"])).is_err());
        let no_value = WrittenLibrary::parse(&format!(
            "{}cell (\"x\") {{ leakage_power () {{ when : \"A\"; }} leakage_power () {{ when : \"!A\"; value : 2.0; }} }}\n}}\n",
            &text[..end]
        ))
        .unwrap();
        assert!(kit_points(&no_value, &written, &names(&["x"])).is_err());
    }

    #[test]
    fn error_is_against_the_kit_value_in_either_sense() {
        let point = |ours: f64| LeakagePoint { cell: "x".into(), when: "A".into(), ours, kit: 2.0 };
        assert_eq!(point(1.0).error(), 0.5);
        assert_eq!(point(3.0).error(), 0.5);
    }
}
