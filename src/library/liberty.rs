// ============================================================================
// library/liberty.rs : cell models and the Liberty writer
// ============================================================================

use crate::kit::header::Header;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Models
// ----------------------------------------------------------------------------

/// A two-dimensional table in library units: slews in time units, loads in capacitance units.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        if self.slews.is_empty() || self.loads.is_empty() {
            bail!("table has an empty index");
        }
        if self.values.len() != self.slews.len() || self.values.iter().any(|row| row.len() != self.loads.len()) {
            bail!("table values do not match its {} by {} index", self.slews.len(), self.loads.len());
        }
        for index in [&self.slews, &self.loads] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) {
                bail!("table index is not strictly increasing");
            }
        }
        if self.values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not finite");
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TimingArc {
    pub related: String,
    pub sense: String,
    #[serde(default = "combinational")]
    pub timing_type: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PowerGroup {
    pub related: String,
    pub when: String,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

fn combinational() -> String {
    "combinational".to_string()
}

/// Rise and fall capacitance of a pin, in library units.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub three_state: Option<String>,
    pub capacitance: Option<PinCapacitance>,
    pub max_capacitance: f64,
    pub timing: Vec<TimingArc>,
    pub power: Vec<PowerGroup>,
}

/// Leakage of one input vector, in the header's leakage_power_unit.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageGroup {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    /// One group per input vector
    pub leakage: Vec<LeakageGroup>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

impl CellModel {
    /// Mean leakage over the input vectors, each taken as equally likely.
    pub fn cell_leakage_power(&self) -> Result<f64> {
        if self.leakage.is_empty() {
            bail!("{} has no leakage states", self.name);
        }
        for group in &self.leakage {
            if group.when.is_empty() || !(group.value.is_finite() && group.value > 0.0) {
                bail!("{} leakage when \"{}\" is {}, not a positive number", self.name, group.when, group.value);
            }
        }
        Ok(self.leakage.iter().map(|g| g.value).sum::<f64>() / self.leakage.len() as f64)
    }
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

const PG_PINS: [(&str, &str, Option<&str>); 4] = [
    ("VGND", "primary_ground", Some("VNB")),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", Some("VPB")),
];

pub fn library_name(corner: &str) -> String {
    format!("ebbwatt_{corner}")
}

/// The library file of a corner under the build folder.
pub fn library_file(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("{}.lib", library_name(corner)))
}

fn number(value: f64) -> String {
    format!("{value:.7}")
}

/// Leakage is a few thousandths of the kit's nW, so it keeps the kit's ten decimals.
fn leakage_number(value: f64) -> String {
    format!("{value:.10}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn template_name(kind: &str, table: &Table) -> String {
    format!("{kind}_{}x{}", table.slews.len(), table.loads.len())
}

fn quote(text: &str) -> String {
    format!("\"{text}\"")
}

struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, content: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(content);
        self.text.push('\n');
    }
    fn open(&mut self, content: &str) {
        self.line(&format!("{content} {{"));
        self.depth += 1;
    }
    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }
}

/// The library text. Each of `notes` becomes a comment line of the header.
pub fn write_library(corner: &str, header: &Header, cells: &[CellModel], command: &str, notes: &[String]) -> Result<String> {
    let mut out = Out { text: String::new(), depth: 0 };
    out.line(&format!(
        "/* Generated by ebbwatt {} with the command: {command} */",
        env!("CARGO_PKG_VERSION")
    ));
    out.line("/* Every table was measured or predicted from ngspice runs of the kit's transistor netlists. */");
    for note in notes {
        if note.contains("*/") {
            bail!("a header note may not close its comment: {note}");
        }
        out.line(&format!("/* {note} */"));
    }
    out.open(&format!("library ({})", quote(&library_name(corner))));

    // units and conditions
    out.line("technology (\"cmos\");");
    out.attribute("delay_model", &quote(&header.delay_model));
    out.attribute("time_unit", &quote(&header.time_unit));
    out.attribute("voltage_unit", &quote(&header.voltage_unit));
    out.attribute("current_unit", &quote(&header.current_unit));
    out.attribute("leakage_power_unit", &quote(&header.leakage_power_unit));
    out.attribute("pulling_resistance_unit", &quote(&header.pulling_resistance_unit));
    out.line(&format!(
        "capacitive_load_unit ({}, {});",
        number(header.capacitive_load_unit.0),
        quote(&header.capacitive_load_unit.1)
    ));
    out.attribute("nom_process", &number(header.nom_process));
    out.attribute("nom_temperature", &number(header.nom_temperature));
    out.attribute("nom_voltage", &number(header.nom_voltage));
    let conditions = &header.operating_conditions;
    out.open(&format!("operating_conditions ({})", quote(&conditions.name)));
    out.attribute("process", &number(conditions.process));
    out.attribute("temperature", &number(conditions.temperature));
    out.attribute("voltage", &number(conditions.voltage));
    out.attribute("tree_type", &quote(&conditions.tree_type));
    out.close();
    out.attribute("default_operating_conditions", &quote(&header.default_operating_conditions));
    out.attribute("default_max_transition", &number(header.default_max_transition));
    for (name, volts) in &header.voltage_map {
        out.line(&format!("voltage_map ({}, {});", quote(name), number(*volts)));
    }

    // thresholds
    out.attribute("input_threshold_pct_rise", &number(header.input_threshold_pct_rise));
    out.attribute("input_threshold_pct_fall", &number(header.input_threshold_pct_fall));
    out.attribute("output_threshold_pct_rise", &number(header.output_threshold_pct_rise));
    out.attribute("output_threshold_pct_fall", &number(header.output_threshold_pct_fall));
    out.attribute("slew_lower_threshold_pct_rise", &number(header.slew_lower_threshold_pct_rise));
    out.attribute("slew_upper_threshold_pct_rise", &number(header.slew_upper_threshold_pct_rise));
    out.attribute("slew_lower_threshold_pct_fall", &number(header.slew_lower_threshold_pct_fall));
    out.attribute("slew_upper_threshold_pct_fall", &number(header.slew_upper_threshold_pct_fall));
    out.attribute("slew_derate_from_library", &number(header.slew_derate_from_library));

    // driver waveform
    let waveform = &header.driver_waveform;
    out.open("lu_table_template (\"driver_waveform_template\")");
    out.attribute("variable_1", "input_net_transition");
    out.attribute("variable_2", "normalized_voltage");
    out.close();
    out.open("normalized_driver_waveform (\"driver_waveform_template\")");
    out.attribute("driver_waveform_name", &quote(&waveform.name));
    out.line(&format!("index_1 (\"{}\");", list(&waveform.slews)));
    out.line(&format!("index_2 (\"{}\");", list(&waveform.voltages)));
    write_values(&mut out, &waveform.times);
    out.close();

    // table templates
    let mut delay_templates = Vec::new();
    let mut power_templates = Vec::new();
    for cell in cells {
        for output in &cell.outputs {
            for arc in &output.timing {
                for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition] {
                    let name = template_name("delay", table);
                    if !delay_templates.iter().any(|(n, _)| *n == name) {
                        delay_templates.push((name, table.clone()));
                    }
                }
            }
            for group in &output.power {
                for table in [&group.rise_power, &group.fall_power] {
                    let name = template_name("energy", table);
                    if !power_templates.iter().any(|(n, _)| *n == name) {
                        power_templates.push((name, table.clone()));
                    }
                }
            }
        }
    }
    for (name, table) in &delay_templates {
        out.open(&format!("lu_table_template ({})", quote(name)));
        out.attribute("variable_1", "input_net_transition");
        out.attribute("variable_2", "total_output_net_capacitance");
        out.line(&format!("index_1 (\"{}\");", placeholder(table.slews.len())));
        out.line(&format!("index_2 (\"{}\");", placeholder(table.loads.len())));
        out.close();
    }
    for (name, table) in &power_templates {
        out.open(&format!("power_lut_template ({})", quote(name)));
        out.attribute("variable_1", "input_transition_time");
        out.attribute("variable_2", "total_output_net_capacitance");
        out.line(&format!("index_1 (\"{}\");", placeholder(table.slews.len())));
        out.line(&format!("index_2 (\"{}\");", placeholder(table.loads.len())));
        out.close();
    }

    for cell in cells {
        write_cell(&mut out, cell)?;
    }
    out.close();
    Ok(out.text)
}

fn placeholder(count: usize) -> String {
    (1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", ")
}

fn write_values(out: &mut Out, rows: &[Vec<f64>]) {
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", list(row))).collect();
    if rows.len() == 1 {
        out.line(&format!("values ({});", rows[0]));
        return;
    }
    out.line(&format!("values ({}, \\", rows[0]));
    for (index, row) in rows.iter().enumerate().skip(1) {
        let end = if index + 1 == rows.len() { ");" } else { ", \\" };
        out.line(&format!("        {row}{end}"));
    }
}

fn write_table(out: &mut Out, kind: &str, group: &str, table: &Table) -> Result<()> {
    table.check()?;
    out.open(&format!("{group} ({})", quote(&template_name(kind, table))));
    out.line(&format!("index_1 (\"{}\");", list(&table.slews)));
    out.line(&format!("index_2 (\"{}\");", list(&table.loads)));
    write_values(out, &table.values);
    out.close();
    Ok(())
}

fn write_cell(out: &mut Out, cell: &CellModel) -> Result<()> {
    out.open(&format!("cell ({})", quote(&cell.name)));
    out.attribute("area", &number(cell.area));
    out.attribute("cell_leakage_power", &leakage_number(cell.cell_leakage_power()?));
    for group in &cell.leakage {
        out.open("leakage_power ()");
        out.attribute("when", &quote(&group.when));
        out.attribute("value", &leakage_number(group.value));
        out.close();
    }
    for (name, kind, bias) in PG_PINS {
        out.open(&format!("pg_pin ({})", quote(name)));
        out.attribute("pg_type", &quote(kind));
        out.attribute("voltage_name", &quote(name));
        if let Some(bias) = bias {
            out.attribute("related_bias_pin", &quote(bias));
        }
        out.close();
    }

    for pin in &cell.inputs {
        if !(pin.rise_capacitance > 0.0 && pin.fall_capacitance > 0.0 && pin.max_transition > 0.0) {
            bail!("{} pin {} has no positive capacitance or max_transition", cell.name, pin.name);
        }
        out.open(&format!("pin ({})", quote(&pin.name)));
        out.attribute("direction", "input");
        out.attribute("capacitance", &number(0.5 * (pin.rise_capacitance + pin.fall_capacitance)));
        out.attribute("rise_capacitance", &number(pin.rise_capacitance));
        out.attribute("fall_capacitance", &number(pin.fall_capacitance));
        out.attribute("max_transition", &number(pin.max_transition));
        out.attribute("related_power_pin", "\"VPWR\"");
        out.attribute("related_ground_pin", "\"VGND\"");
        out.close();
    }

    for pin in &cell.outputs {
        out.open(&format!("pin ({})", quote(&pin.name)));
        out.attribute("direction", "output");
        out.attribute("function", &quote(&pin.function));
        if let Some(condition) = &pin.three_state {
            out.attribute("three_state", &quote(condition));
        }
        if let Some(capacitance) = pin.capacitance {
            if !(capacitance.rise > 0.0 && capacitance.fall > 0.0) {
                bail!("{} pin {} has no positive capacitance", cell.name, pin.name);
            }
            out.attribute("capacitance", &number(0.5 * (capacitance.rise + capacitance.fall)));
            out.attribute("rise_capacitance", &number(capacitance.rise));
            out.attribute("fall_capacitance", &number(capacitance.fall));
        }
        out.attribute("max_capacitance", &number(pin.max_capacitance));
        out.attribute("related_power_pin", "\"VPWR\"");
        out.attribute("related_ground_pin", "\"VGND\"");
        for arc in &pin.timing {
            out.open("timing ()");
            out.attribute("related_pin", &quote(&arc.related));
            out.attribute("timing_sense", &arc.sense);
            out.attribute("timing_type", &arc.timing_type);
            write_table(out, "delay", "cell_rise", &arc.cell_rise)?;
            write_table(out, "delay", "rise_transition", &arc.rise_transition)?;
            write_table(out, "delay", "cell_fall", &arc.cell_fall)?;
            write_table(out, "delay", "fall_transition", &arc.fall_transition)?;
            out.close();
        }
        for group in &pin.power {
            out.open("internal_power ()");
            out.attribute("related_pin", &quote(&group.related));
            if !group.when.is_empty() {
                out.attribute("when", &quote(&group.when));
            }
            write_table(out, "energy", "rise_power", &group.rise_power)?;
            write_table(out, "energy", "fall_power", &group.fall_power)?;
            out.close();
        }
        out.close();
    }
    out.close();
    Ok(())
}
