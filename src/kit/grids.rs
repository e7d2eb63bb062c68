// ============================================================================
// kit/grids.rs : index grids of every arc of a cell
// ============================================================================

use crate::kit::liberty_reader::Group;
use anyhow::{anyhow, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcGrids {
    pub output:  String,
    pub related: String,
    pub timing:  Grid,
    pub power:   Option<Grid>,
}

/// A three-state output: the pin whose level disables it, that level, and the kit's own
/// capacitance of the output, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct ThreeStatePin {
    pub output:      String,
    pub enable:      String,
    pub disabled_by: bool,
    pub capacitance: f64,
}

/// Pins of one cell group and the grids of each output's arcs.
pub struct CellPins {
    pub inputs:      Vec<String>,
    pub outputs:     Vec<String>,
    pub arcs:        Vec<ArcGrids>,
    pub three_state: Vec<ThreeStatePin>,
}

/// The enable pin of a `three_state` expression that names one pin, such as "(TE_B)" or
/// "!TE", and the level of that pin that disables the output.
pub fn three_state_pin(expression: &str) -> Result<(String, bool)> {
    let text = expression.trim();
    let text = text.strip_prefix('(').and_then(|t| t.strip_suffix(')')).unwrap_or(text).trim();
    let (pin, disabled_by) = match text.strip_prefix('!') {
        Some(rest) => (rest.trim(), false),
        None => (text, true),
    };
    if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(anyhow!("three_state `{expression}` does not name a single pin"));
    }
    Ok((pin.to_string(), disabled_by))
}

const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
const POWER_TABLES: [&str; 3] = ["rise_power", "fall_power", "power"];

pub fn cell_pins(library: &Group, cell: &Group) -> Result<CellPins> {
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut output_groups = Vec::new();
    let mut three_state = Vec::new();
    for pin in cell.groups("pin") {
        let direction = pin.text("direction")?;
        for name in &pin.args {
            if matches!(direction, "input" | "inout") {
                inputs.push(name.text.clone());
            }
            if matches!(direction, "output" | "inout") {
                outputs.push(name.text.clone());
                output_groups.push((name.text.clone(), pin));
                if let Some(attribute) = pin.attribute("three_state") {
                    let expression = attribute.values.first().map(|v| v.text.as_str()).unwrap_or("");
                    let (enable, disabled_by) =
                        three_state_pin(expression).map_err(|error| anyhow!("line {}: {error}", attribute.line))?;
                    let capacitance = pin.number("capacitance")?;
                    three_state.push(ThreeStatePin { output: name.text.clone(), enable, disabled_by, capacitance });
                }
            }
        }
    }

    let mut arcs = Vec::new();
    for (output, pin) in &output_groups {
        // related pins in timing order
        let mut pairs: Vec<(String, &Group)> = Vec::new();
        for timing in pin.groups("timing") {
            for related in timing.text("related_pin")?.split_whitespace() {
                pairs.push((related.to_string(), timing));
            }
        }

        let mut seen: Vec<&str> = Vec::new();
        for (related, _) in &pairs {
            if seen.contains(&related.as_str()) {
                continue;
            }
            seen.push(related);

            let mut timing = None;
            for (_, group) in pairs.iter().filter(|(name, _)| name == related) {
                timing = first_grid(library, group, &DELAY_TABLES)?;
                if timing.is_some() {
                    break;
                }
            }
            let timing = timing.ok_or_else(|| {
                anyhow!(
                    "line {}: cell {} arc {output}<-{related} has no two-dimensional delay table",
                    pin.line,
                    cell.name().unwrap_or_default()
                )
            })?;

            let mut power = None;
            for group in pin.groups("internal_power") {
                let names = match group.value("related_pin") {
                    Ok(value) => value.text.as_str(),
                    Err(_) => continue,
                };
                if names.split_whitespace().any(|name| name == related) {
                    power = first_grid(library, group, &POWER_TABLES)?;
                    if power.is_some() {
                        break;
                    }
                }
            }

            arcs.push(ArcGrids { output: output.clone(), related: related.clone(), timing, power });
        }
    }
    Ok(CellPins { inputs, outputs, arcs, three_state })
}

/// First table among `kinds` in `parent` that has both index_1 and index_2.
fn first_grid(library: &Group, parent: &Group, kinds: &[&str]) -> Result<Option<Grid>> {
    for table in parent.children.iter().filter(|child| kinds.contains(&child.kind.as_str())) {
        if let Some(grid) = table_grid(library, table)? {
            return Ok(Some(grid));
        }
    }
    Ok(None)
}

fn table_grid(library: &Group, table: &Group) -> Result<Option<Grid>> {
    let template = library
        .children
        .iter()
        .filter(|group| group.kind.ends_with("_template"))
        .find(|group| group.name().is_some() && group.name() == table.name());

    let index = |name: &str| -> Result<Option<Vec<f64>>> {
        if table.attribute(name).is_some() {
            return Ok(Some(table.numbers(name)?));
        }
        match template {
            Some(template) if template.attribute(name).is_some() => Ok(Some(template.numbers(name)?)),
            _ => Ok(None),
        }
    };
    let (first, second) = match (index("index_1")?, index("index_2")?) {
        (Some(first), Some(second)) => (first, second),
        _ => return Ok(None),
    };

    // Some templates put the load on variable_1; swap so that slews stay first.
    let load_first = template
        .and_then(|template| template.value("variable_1").ok())
        .is_some_and(|variable| variable.text.contains("capacitance"));
    Ok(Some(if load_first {
        Grid { slews: second, loads: first }
    } else {
        Grid { slews: first, loads: second }
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn three_state_names_one_pin_and_its_disabling_level() {
        assert_eq!(three_state_pin("(TE_B)").unwrap(), ("TE_B".to_string(), true));
        assert_eq!(three_state_pin("!TE").unwrap(), ("TE".to_string(), false));
        assert_eq!(three_state_pin(" ( !TE ) ").unwrap(), ("TE".to_string(), false));
    }

    #[test]
    fn three_state_of_several_pins_or_none_fails() {
        for garbled in ["", "()", "(!)", "(TE_B&A)", "(TE_B | A)", "(TE_B"] {
            assert!(three_state_pin(garbled).is_err(), "{garbled}");
        }
    }
}
