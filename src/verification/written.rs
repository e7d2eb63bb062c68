// ============================================================================
// verification/written.rs : tables of the written library in SI units
// ============================================================================

use crate::kit::header::Header;
use crate::kit::interpolate;
use crate::kit::liberty_reader::{parse_liberty, Group};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

// Table templates that the checks know how to read
const POWER_VARIABLES: (&str, &str) = ("input_transition_time", "total_output_net_capacitance");
const TIMING_VARIABLES: (&str, &str) = ("input_net_transition", "total_output_net_capacitance");

/// One table read back: slews in seconds, loads in farads, values in joules or seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct SiTable {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub line: usize,
}

impl SiTable {
    pub fn at(&self, slew: f64, load: f64) -> Result<f64> {
        interpolate::lookup(&self.slews, &self.loads, &self.values, slew, load)
            .with_context(|| format!("table at line {}", self.line))
    }

    /// True when `slew` or `load` equals one of the table's own index values.
    pub fn has_index(&self, slew: f64, load: f64) -> bool {
        let equal = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs());
        self.slews.iter().any(|s| equal(*s, slew)) || self.loads.iter().any(|c| equal(*c, load))
    }
}

pub struct WrittenLibrary {
    pub root: Group,
    pub header: Header,
}

impl WrittenLibrary {
    pub fn read(path: &Path) -> Result<WrittenLibrary> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the written library {}", path.display()))?;
        WrittenLibrary::parse(&text).with_context(|| format!("written library {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<WrittenLibrary> {
        WrittenLibrary::from_group(parse_liberty(text).context("library does not parse")?)
    }

    /// A library already parsed, such as the kit's own with selected cells.
    pub fn from_group(root: Group) -> Result<WrittenLibrary> {
        let header = Header::from_library(&root)?;
        Ok(WrittenLibrary { root, header })
    }

    /// rise_power and fall_power of every internal_power group of `output` from `related`,
    /// whatever its `when`, in joules, with the group's `when` (empty for none).
    pub fn power_groups(&self, cell: &str, output: &str, related: &str) -> Result<Vec<(String, SiTable, SiTable)>> {
        let pin = self.output_pin(cell, output)?;
        let energy_scale = self.header.cap_scale()? * self.header.voltage_scale()?.powi(2);
        let mut found = Vec::new();
        for group in pin.groups("internal_power") {
            if !group.text("related_pin").is_ok_and(|pins| pins.split_whitespace().any(|p| p == related)) {
                continue;
            }
            let when = group.attribute("when").and_then(|a| a.values.first()).map(|v| v.text.clone()).unwrap_or_default();
            let label = || format!("{cell} pin {output} internal_power from {related} when \"{when}\"");
            let rise = self.table(group, "rise_power", POWER_VARIABLES, energy_scale).with_context(label)?;
            let fall = self.table(group, "fall_power", POWER_VARIABLES, energy_scale).with_context(label)?;
            found.push((when.clone(), rise, fall));
        }
        Ok(found)
    }

    /// rise_power and fall_power of every internal_power group of the input `pin`, tables
    /// over the input transition alone, in joules, each held as a table of one load column.
    pub fn input_power_groups(&self, cell: &str, pin: &str) -> Result<Vec<(SiTable, SiTable)>> {
        let input = self.output_pin(cell, pin)?;
        let energy_scale = self.header.cap_scale()? * self.header.voltage_scale()?.powi(2);
        let time_scale = self.header.time_scale()?;
        let mut found = Vec::new();
        for group in input.groups("internal_power") {
            let mut pair = Vec::new();
            for kind in ["rise_power", "fall_power"] {
                let tables: Vec<&Group> = group.groups(kind).collect();
                let [table] = tables.as_slice() else {
                    bail!("line {}: {} {kind} tables on input {pin} of {cell}, not one", group.line, tables.len());
                };
                let template = self
                    .root
                    .children
                    .iter()
                    .filter(|t| t.kind == "power_lut_template")
                    .find(|t| t.name().is_some() && t.name() == table.name())
                    .ok_or_else(|| anyhow!("line {}: {kind} names no table template", table.line))?;
                if template.text("variable_1")? != POWER_VARIABLES.0 || template.attribute("variable_2").is_some() {
                    bail!("line {}: the input-pin template of {kind} is not a table over {} alone", template.line, POWER_VARIABLES.0);
                }
                let slews: Vec<f64> = table.numbers("index_1")?.iter().map(|s| s * time_scale).collect();
                let rows = table.table("values")?;
                let [row] = rows.as_slice() else {
                    bail!("line {}: {kind} on input {pin} holds {} rows, not one", table.line, rows.len());
                };
                if row.len() != slews.len() {
                    bail!("line {}: {kind} on input {pin} holds {} values for {} slews", table.line, row.len(), slews.len());
                }
                let values = row.iter().map(|v| vec![v * energy_scale]).collect();
                pair.push(SiTable { slews, loads: vec![0.0], values, line: table.line });
            }
            let fall = pair.pop().expect("two tables");
            let rise = pair.pop().expect("two tables");
            found.push((rise, fall));
        }
        Ok(found)
    }

    /// Every leakage_power group of `cell` as its `when`, as written, and its value in watts.
    pub fn leakage_states(&self, cell: &str) -> Result<Vec<(String, f64)>> {
        let cell_group = self.cell(cell)?;
        let scale = self.header.leakage_scale()?;
        let mut found = Vec::new();
        for group in cell_group.groups("leakage_power") {
            let when = group.text("when").with_context(|| format!("{cell} leakage_power"))?.to_string();
            let value = group.number("value").with_context(|| format!("{cell} leakage_power when \"{when}\""))?;
            found.push((when, value * scale));
        }
        Ok(found)
    }

    /// cell_leakage_power of `cell` in watts.
    pub fn cell_leakage_power(&self, cell: &str) -> Result<f64> {
        Ok(self.cell(cell)?.number("cell_leakage_power")? * self.header.leakage_scale()?)
    }

    /// Names of every cell, in file order.
    pub fn cell_names(&self) -> Result<Vec<String>> {
        self.root
            .groups("cell")
            .map(|c| c.name().map(str::to_string).ok_or_else(|| anyhow!("line {}: cell without a name", c.line)))
            .collect()
    }

    fn cell(&self, cell: &str) -> Result<&Group> {
        self.root
            .groups("cell")
            .find(|group| group.name() == Some(cell))
            .ok_or_else(|| anyhow!("written library has no cell {cell}"))
    }

    /// The pin group of `cell` named `output` (any pin, despite the name).
    fn output_pin(&self, cell: &str, output: &str) -> Result<&Group> {
        self.cell(cell)?
            .groups("pin")
            .find(|pin| pin.name() == Some(output))
            .ok_or_else(|| anyhow!("cell {cell} has no pin {output}"))
    }

    /// rise_power or fall_power of the internal_power group of `output` with this related
    /// pin and `when` (empty for a group without one), in joules.
    pub fn power_table(&self, cell: &str, output: &str, related: &str, when: &str, kind: &str) -> Result<SiTable> {
        let pin = self.output_pin(cell, output)?;
        let matches = |group: &&Group| {
            let related_ok = group.text("related_pin").is_ok_and(|pins| pins.split_whitespace().any(|p| p == related));
            let group_when = group.attribute("when").and_then(|a| a.values.first()).map(|v| v.text.as_str());
            related_ok && group_when.unwrap_or("") == when
        };
        let groups: Vec<&Group> = pin.groups("internal_power").filter(matches).collect();
        let label = format!("{cell} pin {output} internal_power from {related} when \"{when}\"");
        let group = match groups.as_slice() {
            [group] => *group,
            [] => bail!("{label} is missing"),
            _ => bail!("{label} is written {} times", groups.len()),
        };
        let energy_scale = self.header.cap_scale()? * self.header.voltage_scale()?.powi(2);
        self.table(group, kind, POWER_VARIABLES, energy_scale).with_context(|| label)
    }

    /// A delay or transition table of the timing group of `output` from `related` with this
    /// timing_sense, in seconds.
    pub fn timing_table(&self, cell: &str, output: &str, related: &str, sense: &str, kind: &str) -> Result<SiTable> {
        let pin = self.output_pin(cell, output)?;
        let matches = |group: &&Group| {
            group.text("related_pin").is_ok_and(|pins| pins.split_whitespace().any(|p| p == related))
                && group.text("timing_sense").is_ok_and(|s| s == sense)
        };
        let groups: Vec<&Group> = pin.groups("timing").filter(matches).collect();
        let label = format!("{cell} pin {output} timing from {related} ({sense})");
        let group = match groups.as_slice() {
            [group] => *group,
            [] => bail!("{label} is missing"),
            _ => bail!("{label} is written {} times", groups.len()),
        };
        let time_scale = self.header.time_scale()?;
        self.table(group, kind, TIMING_VARIABLES, time_scale).with_context(|| label)
    }

    fn table(&self, group: &Group, kind: &str, variables: (&str, &str), scale: f64) -> Result<SiTable> {
        let tables: Vec<&Group> = group.groups(kind).collect();
        let [table] = tables.as_slice() else {
            bail!("line {}: {} {kind} tables, not one", group.line, tables.len());
        };
        let template = self
            .root
            .children
            .iter()
            .filter(|t| t.kind == "power_lut_template" || t.kind == "lu_table_template")
            .find(|t| t.name().is_some() && t.name() == table.name())
            .ok_or_else(|| anyhow!("line {}: {kind} names no table template", table.line))?;
        let found = (template.text("variable_1")?, template.text("variable_2")?);
        if found != variables {
            bail!("line {}: template of {kind} has variables {found:?}, not {variables:?}", template.line);
        }

        let (time_scale, cap_scale) = (self.header.time_scale()?, self.header.cap_scale()?);
        let slews: Vec<f64> = table.numbers("index_1")?.iter().map(|s| s * time_scale).collect();
        let loads: Vec<f64> = table.numbers("index_2")?.iter().map(|c| c * cap_scale).collect();
        let values: Vec<Vec<f64>> =
            table.table("values")?.into_iter().map(|row| row.into_iter().map(|v| v * scale).collect()).collect();
        if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
            bail!("line {}: {kind} values do not match its {} by {} index", table.line, slews.len(), loads.len());
        }
        Ok(SiTable { slews, loads, values, line: table.line })
    }
}
