// ============================================================================
// verification/kit_energy.rs : written energy against the kit's shipped tables
// ============================================================================

use crate::verification::gate_netlist::Expression;
use crate::verification::histogram;
use crate::verification::written::{SiTable, WrittenLibrary};
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

// The library median of the errors against the kit's tables may be at most 40%
pub const MEDIAN_LIMIT: f64 = 0.40;

/// One kit grid point of one arc: the written rise plus fall internal energy, averaged over
/// the arc's side states, against the kit's output rise_power plus fall_power and the
/// related input pin's own internal power, in joules.
#[derive(Debug, Clone, PartialEq)]
pub struct KitPoint {
    pub cell: String,
    pub output: String,
    pub related: String,
    pub slew: f64,
    pub load: f64,
    pub ours: f64,
    pub kit: f64,
}

impl KitPoint {
    /// Relative error against the kit.
    pub fn error(&self) -> f64 {
        (self.ours - self.kit).abs() / self.kit.abs()
    }
}

fn sum_at(rise: &SiTable, fall: &SiTable, slew: f64, load: f64) -> Result<f64> {
    Ok(rise.at(slew, load)? + fall.at(slew, load)?)
}

/// Value of a Liberty function under the levels that a `when` of literals joined by `&`
/// gives. A pin that the `when` does not give fails.
pub fn function_value(function: &str, when: &str) -> Result<bool> {
    let mut levels: Vec<(&str, bool)> = Vec::new();
    for literal in when.split('&').map(str::trim).filter(|l| !l.is_empty()) {
        let (name, level) = match literal.strip_prefix('!') {
            Some(name) => (name.trim(), false),
            None => (literal, true),
        };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("`{when}` holds a literal `{literal}` that names no pin");
        }
        levels.push((name, level));
    }
    let expression = Expression::parse(function)?;
    if let Some(pin) = expression.pins().into_iter().find(|pin| !levels.iter().any(|(name, _)| name == pin)) {
        bail!("function `{function}` names {pin}, which `{when}` gives no level");
    }
    Ok(expression.evaluate(&|pin: &str| levels.iter().any(|(name, level)| *name == pin && *level)))
}

/// Every kit grid point of every arc that the written library holds internal_power for.
/// A written arc that the kit has no table for fails. A three-state output's written tables
/// index the total net, so they are read at the kit's external load plus the written pin
/// capacitance. The kit's groups of its enable pin keep the half C·V_dd² of the edge that
/// the pull moves, of the enabling edge's sign, and it is taken out of the kit's side.
pub fn kit_points(written: &WrittenLibrary, kit: &WrittenLibrary, cells: &[String]) -> Result<Vec<KitPoint>> {
    let vdd = written.header.vdd();
    let cap_scale = written.header.cap_scale()?;
    let mut points = Vec::new();
    for cell in cells {
        let cell_group = written
            .root
            .groups("cell")
            .find(|c| c.name() == Some(cell.as_str()))
            .with_context(|| format!("the written library has no cell {cell}"))?;
        for pin in cell_group.groups("pin") {
            let output = pin.name().with_context(|| format!("line {}: pin without a name", pin.line))?;
            let three_state = match pin.attribute("three_state") {
                None => None,
                Some(attribute) => {
                    let expression = attribute.values.first().map(|v| v.text.as_str()).unwrap_or("");
                    let (enable, _) = crate::kit::grids::three_state_pin(expression)?;
                    Some((enable, pin.number("capacitance")? * cap_scale, pin.text("function")?.to_string()))
                }
            };
            let mut related_pins: Vec<String> = Vec::new();
            for group in pin.groups("internal_power") {
                let related = group.text("related_pin")?.to_string();
                if !related_pins.contains(&related) {
                    related_pins.push(related);
                }
            }
            for related in &related_pins {
                let ours = written.power_groups(cell, output, related)?;
                let theirs = kit.power_groups(cell, output, related)?;
                if theirs.is_empty() {
                    bail!("the kit has no internal_power of {cell} pin {output} from {related}, which the written library holds");
                }
                let inputs = kit.input_power_groups(cell, related)?;
                let index = &theirs[0].1;
                let own = three_state.as_ref().map_or(0.0, |(_, own, _)| *own);
                let mut pull_share = Vec::new();
                for (when, _, _) in &theirs {
                    pull_share.push(match &three_state {
                        Some((enable, _, function)) if enable == related => {
                            if function_value(function, when)? { 0.5 } else { -0.5 }
                        }
                        _ => 0.0,
                    });
                }
                for &slew in &index.slews {
                    for &load in &index.loads {
                        let mut kit_value = 0.0;
                        for ((_, rise, fall), share) in theirs.iter().zip(&pull_share) {
                            kit_value += (sum_at(rise, fall, slew, load)? - share * load * vdd * vdd) / theirs.len() as f64;
                        }
                        for (rise, fall) in &inputs {
                            kit_value += sum_at(rise, fall, slew, 0.0)? / inputs.len() as f64;
                        }
                        let mut ours_value = 0.0;
                        for (_, rise, fall) in &ours {
                            ours_value += sum_at(rise, fall, slew, load + own)? / ours.len() as f64;
                        }
                        if !(kit_value.is_finite() && kit_value != 0.0 && ours_value.is_finite()) {
                            bail!("{cell} {related} to {output} at {slew:e} s and {load:e} F: written {ours_value:e} J against kit {kit_value:e} J cannot be compared");
                        }
                        points.push(KitPoint {
                            cell: cell.clone(),
                            output: output.to_string(),
                            related: related.clone(),
                            slew,
                            load,
                            ours: ours_value,
                            kit: kit_value,
                        });
                    }
                }
            }
        }
    }
    Ok(points)
}

/// Median of values that are all numbers: the middle one, or the mean of the two middle ones.
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("a median of no values");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("a median of a value that is not a number ({bad})");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// The library median and each cell's, with the cells left out to reach the limit.
#[derive(Debug, Clone, PartialEq)]
pub struct KitResult {
    pub library: f64,
    pub points: usize,
    /// Cell, its own median and its points, in the order the cells first appear
    pub cells: Vec<(String, f64, usize)>,
    /// Cells whose energy is left out, in the order they were left out, with their medians
    pub left_out: Vec<(String, f64)>,
}

/// Judges the library median. While it is past the limit, the cell with the largest own
/// median is left out, and the rest judged again. Fails when no cell is left to judge.
pub fn judge(points: &[KitPoint]) -> Result<KitResult> {
    let mut cells: Vec<(String, f64, usize)> = Vec::new();
    for point in points {
        if !cells.iter().any(|c| c.0 == point.cell) {
            let errors: Vec<f64> = points.iter().filter(|p| p.cell == point.cell).map(KitPoint::error).collect();
            cells.push((point.cell.clone(), median(&errors)?, errors.len()));
        }
    }
    let mut left_out: Vec<(String, f64)> = Vec::new();
    loop {
        let kept: Vec<f64> = points.iter().filter(|p| !left_out.iter().any(|l| l.0 == p.cell)).map(KitPoint::error).collect();
        if kept.is_empty() {
            bail!("the kit energy median gate has no cell left to judge");
        }
        let library = median(&kept)?;
        if library <= MEDIAN_LIMIT {
            return Ok(KitResult { library, points: kept.len(), cells, left_out });
        }
        let worst = cells
            .iter()
            .filter(|c| !left_out.iter().any(|l| l.0 == c.0))
            .max_by(|a, b| a.1.total_cmp(&b.1))
            .expect("a cell is left while points are");
        left_out.push((worst.0.clone(), worst.1));
    }
}

/// signoff/pending key of a cell whose energy the kit median leaves out.
pub fn left_out_key(cell: &str) -> String {
    format!("left-out:{}:kit-energy", cell.strip_prefix(crate::kit::files::CELL_PREFIX).unwrap_or(cell))
}

/// Figure that the pending row of a left-out cell must quote.
pub fn left_out_figure(median: f64) -> String {
    format!("median {:.1}%", 100.0 * median)
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

/// Edges of the error histograms, 0 to 150% in steps of 5%.
pub fn error_edges() -> Vec<f64> {
    (0..=30).map(|step| step as f64 / 20.0).collect()
}

pub fn report(corner: &str, points: &[KitPoint], result: &KitResult, command: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Ebbwatt energy against the kit's tables, {corner}\n").ok();
    writeln!(text, "Generated by `{command}`. Every figure below comes from that run.\n").ok();
    writeln!(text, "## 1 Comparison\n").ok();
    writeln!(text, "Each point is one arc of the written library (an output and its related pin) at one point of the kit's power index. The written side is rise_power plus fall_power, read back and averaged over the arc's side states. The kit side is the kit's rise_power plus fall_power of the same arc, averaged over its groups, plus the rise_power plus fall_power of the related pin's own internal_power groups at the same slew, averaged over those groups, because the kit keeps the energy of input stages on the input pin. A three-state output's written tables index the total net, so they are read at the kit's external load plus the written pin capacitance, and the kit's groups of its enable pin keep the half C·V_dd² of the edge that the pull moves, which is taken out of the kit's side. The error is the difference as a share of the kit's value. The plain netlists carry no junction capacitance, so the written energies run below the kit's. The library median may be at most {:.0}%. While it is past that, the cell with the largest own median has its energy left out and the rest are judged again.\n", 100.0 * MEDIAN_LIMIT).ok();
    writeln!(text, "The medians are listed in the following table.\n").ok();
    writeln!(text, "| Cell | Points | Median error | Energy written |").ok();
    writeln!(text, "|------|--------|--------------|----------------|").ok();
    for (cell, median, count) in &result.cells {
        let written = if result.left_out.iter().any(|l| l.0 == *cell) { "left out" } else { "yes" };
        writeln!(text, "| {cell} | {count} | {:.1}% | {written} |", 100.0 * median).ok();
    }
    writeln!(text, "| Library, cells written | {} | {:.1}% (limit {:.0}%) | |\n", result.points, 100.0 * result.library, 100.0 * MEDIAN_LIMIT).ok();
    let below = points.iter().filter(|p| p.ours < p.kit).count();
    writeln!(text, "The written energy lies below the kit's at {below} of {} points.\n", points.len()).ok();

    writeln!(text, "## 2 Histograms\n").ok();
    let kept: Vec<f64> = points.iter().filter(|p| !result.left_out.iter().any(|l| l.0 == p.cell)).map(KitPoint::error).collect();
    let bins = histogram::bins(&kept, &error_edges())?;
    writeln!(text, "{}", histogram::text("Error of every point of the cells written, as a share of the kit's value", "share", &bins, Some(MEDIAN_LIMIT))?).ok();
    for (cell, _, _) in &result.cells {
        let errors: Vec<f64> = points.iter().filter(|p| p.cell == *cell).map(KitPoint::error).collect();
        let bins = histogram::bins(&errors, &error_edges())?;
        writeln!(text, "{}", histogram::text(&format!("Error of every point of {cell}"), "share", &bins, Some(MEDIAN_LIMIT))?).ok();
    }
    Ok(text)
}

pub fn write(folder: &Path, corner: &str, points: &[KitPoint], result: &KitResult, command: &str) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = folder.join("kit_energy.md");
    std::fs::write(&file, report(corner, points, result, command)?).with_context(|| format!("cannot write {}", file.display()))?;
    let kept: Vec<f64> = points.iter().filter(|p| !result.left_out.iter().any(|l| l.0 == p.cell)).map(KitPoint::error).collect();
    histogram::svg(
        &folder.join("kit_energy.svg"),
        &format!("Energy against the kit's tables, {corner}"),
        command,
        "error as a share of the kit's value (median limit 40%)",
        &histogram::bins(&kept, &error_edges())?,
        Some(MEDIAN_LIMIT),
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(cell: &str, ours: f64, kit: f64) -> KitPoint {
        KitPoint { cell: cell.into(), output: "Y".into(), related: "A".into(), slew: 1e-11, load: 1e-15, ours, kit }
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]).unwrap(), 0.25);
        assert!(median(&[]).is_err());
        assert!(median(&[0.1, f64::NAN]).is_err());
    }

    #[test]
    fn just_past_the_limit_leaves_the_worst_cell_out_in_both_orders() {
        // Errors of 0.5 (cell a) and 0.25 (cell b) in the ratio 3 to 2: the median is 0.5 past
        // the limit, and without a it is 0.25.
        let a = || (0..3).map(|_| point("a", 1.5, 1.0)).collect::<Vec<_>>();
        let b = || (0..2).map(|_| point("b", 0.75, 1.0)).collect::<Vec<_>>();
        for points in [[a(), b()].concat(), [b(), a()].concat()] {
            let result = judge(&points).unwrap();
            assert_eq!(result.left_out, vec![("a".to_string(), 0.5)]);
            assert_eq!(result.library, 0.25);
            assert_eq!(result.points, 2);
        }
    }

    #[test]
    fn exactly_at_the_limit_passes_and_just_past_fails() {
        // 2/5 rounds to the same double as 0.4, so this error equals the limit exactly
        let at = point("a", 7.0, 5.0);
        assert_eq!(at.error(), MEDIAN_LIMIT);
        let result = judge(&[at.clone(), at.clone(), point("b", 5.0, 5.0)]).unwrap();
        assert!(result.left_out.is_empty());
        assert_eq!(result.library, MEDIAN_LIMIT);
        let past = point("a", 7.0000001, 5.0);
        let result = judge(&[past.clone(), past, point("b", 5.0, 5.0)]).unwrap();
        assert_eq!(result.left_out.len(), 1);
        assert_eq!(result.left_out[0].0, "a");
        assert_eq!(result.library, 0.0);
    }

    #[test]
    fn every_cell_past_the_limit_fails() {
        assert!(judge(&[point("a", 2.0, 1.0), point("b", 3.0, 1.0)]).is_err());
        assert!(judge(&[]).is_err());
    }

    #[test]
    fn error_is_against_the_kit_value_in_either_sense() {
        assert_eq!(point("a", 0.5, 1.0).error(), 0.5);
        assert_eq!(point("a", 1.5, 1.0).error(), 0.5);
        assert_eq!(point("a", -0.5, -1.0).error(), 0.5);
    }

    #[test]
    fn function_values_under_a_when() {
        assert!(function_value("(A)", "A").unwrap());
        assert!(!function_value("(A)", "!A").unwrap());
        assert!(function_value("(A&!B) | (C)", "!A&B&C").unwrap());
        assert!(!function_value("(A&!B) | (C)", "A&B&!C").unwrap());
        assert!(function_value("!(A|B)", "!A&!B").unwrap());
    }

    #[test]
    fn garbled_function_or_missing_level_fails() {
        assert!(function_value("(A)", "B").is_err());
        assert!(function_value("(A", "A").is_err());
        assert!(function_value("A)", "A").is_err());
        assert!(function_value("A-B", "A&B").is_err());
        assert!(function_value("(A)", "A&!").is_err());
    }

    #[test]
    fn keys_and_figures_of_left_out_cells() {
        assert_eq!(left_out_key("sky130_fd_sc_hd__xnor2_1"), "left-out:xnor2_1:kit-energy");
        assert_eq!(left_out_figure(0.4761), "median 47.6%");
    }
}
