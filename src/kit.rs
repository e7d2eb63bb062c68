// ============================================================================
// kit.rs : kit files, Liberty header and index grids
// ============================================================================

use crate::liberty_reader::{parse_selected, Group, Select};
use anyhow::{anyhow, bail, Result};
use std::fs;
use std::path::{Path, PathBuf};

pub use crate::liberty_reader::parse_liberty;

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

const LIBRARY: &str = "sky130_fd_sc_hd";

// ----------------------------------------------------------------------------
// Kit files
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Kit {
    pub name:          String,
    pub corner:        String,
    pub model_section: String,
    pub models:        PathBuf,
    pub netlist:       PathBuf,
    pub liberty:       PathBuf,
    pub lef:           PathBuf,
}

impl Kit {
    /// Errors name the missing file, or say that the kit `name` is not under pdk_root.
    pub fn open(pdk_root: &Path, name: &str, corner: &str) -> Result<Kit> {
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit `{name}` is not under {}", pdk_root.display());
        }

        let model_section = match corner.split_once('_') {
            Some((process, _)) if !process.is_empty() => process.to_string(),
            _ => bail!("corner `{corner}` has no process part (such as tt_025C_1v80)"),
        };

        let reference = root.join("libs.ref").join(LIBRARY);
        let kit = Kit {
            name:          name.to_string(),
            corner:        corner.to_string(),
            model_section,
            models:        root.join("libs.tech/combined/sky130.lib.spice"),
            netlist:       reference.join("spice").join(format!("{LIBRARY}.spice")),
            liberty:       reference.join("lib").join(format!("{CELL_PREFIX}{corner}.lib")),
            lef:           reference.join("lef").join(format!("{LIBRARY}.lef")),
        };

        for path in [&kit.models, &kit.netlist, &kit.liberty, &kit.lef] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }

        let models = read(&kit.models)?;
        if !has_model_section(&models, &kit.model_section) {
            bail!(
                "{}: no `.lib {}` section for corner `{corner}`",
                kit.models.display(),
                kit.model_section
            );
        }
        Ok(kit)
    }

    /// Reads the library header (everything before the first `cell (` group).
    pub fn header(&self) -> Result<Header> {
        let text = read(&self.liberty)?;
        Header::parse(&text).map_err(|error| in_file(&self.liberty, error))
    }

    /// `cell` is the short name, e.g. "clkinv_8".
    pub fn cell(&self, cell: &str) -> Result<CellKit> {
        let short = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
        let name = format!("{CELL_PREFIX}{short}");

        let text = read(&self.liberty)?;
        let library = parse_selected(&text, Select::Cell(&name))
            .map_err(|error| in_file(&self.liberty, error))?;
        let group = library
            .groups("cell")
            .find(|group| group.name() == Some(name.as_str()))
            .ok_or_else(|| anyhow!("cell `{short}` ({name}) is not in {}", self.liberty.display()))?;
        let pins = cell_pins(&library, group).map_err(|error| in_file(&self.liberty, error))?;

        let lef = read(&self.lef)?;
        let area = macro_area(&lef, &name).map_err(|error| in_file(&self.lef, error))?;

        let netlist = read(&self.netlist)?;
        let (ports, subcircuit) =
            subcircuit(&netlist, &name).map_err(|error| in_file(&self.netlist, error))?;

        Ok(CellKit {
            name,
            area,
            ports,
            subcircuit,
            arcs: pins.arcs,
            input_pins: pins.inputs,
            output_pins: pins.outputs,
        })
    }
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|error| anyhow!("cannot read {}: {error}", path.display()))
}

fn in_file(path: &Path, error: anyhow::Error) -> anyhow::Error {
    anyhow!("{}: {error:#}", path.display())
}

fn has_model_section(text: &str, section: &str) -> bool {
    text.lines().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == section
    })
}

// ----------------------------------------------------------------------------
// Library header
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name:        String,
    pub process:     f64,
    pub temperature: f64,
    pub voltage:     f64,
    pub tree_type:   String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name:     String,
    pub slews:    Vec<f64>,
    pub voltages: Vec<f64>,
    pub times:    Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name:                  String,
    pub delay_model:                   String,
    pub time_unit:                     String,
    pub voltage_unit:                  String,
    pub current_unit:                  String,
    pub leakage_power_unit:            String,
    pub pulling_resistance_unit:       String,
    pub capacitive_load_unit:          (f64, String),
    pub nom_process:                   f64,
    pub nom_temperature:               f64,
    pub nom_voltage:                   f64,
    pub default_operating_conditions:  String,
    pub operating_conditions:          OperatingConditions,
    pub default_max_transition:        f64,
    pub input_threshold_pct_rise:      f64,
    pub input_threshold_pct_fall:      f64,
    pub output_threshold_pct_rise:     f64,
    pub output_threshold_pct_fall:     f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library:      f64,
    pub voltage_map:                   Vec<(String, f64)>,
    pub driver_waveform:               DriverWaveform,
}

impl Header {
    /// Reads the header of Liberty text; cell groups are not parsed.
    pub fn parse(text: &str) -> Result<Header> {
        Header::from_library(&parse_selected(text, Select::Header)?)
    }

    pub fn from_library(library: &Group) -> Result<Header> {
        let library_name = library
            .name()
            .ok_or_else(|| anyhow!("line {}: library group has no name", library.line))?
            .to_string();

        let default_conditions = library.value("default_operating_conditions")?;
        let default_operating_conditions = default_conditions.text.clone();
        let conditions = library
            .groups("operating_conditions")
            .find(|group| group.name() == Some(default_operating_conditions.as_str()))
            .ok_or_else(|| {
                anyhow!(
                    "line {}: default_operating_conditions `{default_operating_conditions}` \
                     names no operating_conditions group",
                    default_conditions.line
                )
            })?;
        let operating_conditions = OperatingConditions {
            name:        default_operating_conditions.clone(),
            process:     conditions.number("process")?,
            temperature: conditions.number("temperature")?,
            voltage:     conditions.number("voltage")?,
            tree_type:   conditions.text("tree_type")?.to_string(),
        };

        // capacitive_load_unit
        let load_unit = library.required("capacitive_load_unit")?;
        let capacitive_load_unit = match load_unit.values.as_slice() {
            [scale, unit] => (scale.number("capacitive_load_unit")?, unit.text.clone()),
            _ => bail!("line {}: capacitive_load_unit takes a number and a unit", load_unit.line),
        };
        unit_scale(&capacitive_load_unit.1, 'f')
            .map_err(|error| anyhow!("line {}: {error}", load_unit.line))?;

        let time_unit = library.text("time_unit")?.to_string();
        let time_line = library.value("time_unit")?.line;
        time_scale(&time_unit).map_err(|error| anyhow!("line {time_line}: {error}"))?;

        // voltage_map
        let mut voltage_map = Vec::new();
        for attribute in library.attributes_named("voltage_map") {
            match attribute.values.as_slice() {
                [supply, voltage] => {
                    voltage_map.push((supply.text.clone(), voltage.number("voltage_map")?))
                }
                _ => bail!("line {}: voltage_map takes a name and a voltage", attribute.line),
            }
        }
        if voltage_map.is_empty() {
            bail!("line {}: library `{library_name}` has no voltage_map", library.line);
        }

        // normalized driver waveform
        let waveform = library.groups("normalized_driver_waveform").next().ok_or_else(|| {
            anyhow!("line {}: library `{library_name}` has no normalized_driver_waveform", library.line)
        })?;
        let driver_waveform = DriverWaveform {
            name:     waveform.text("driver_waveform_name")?.to_string(),
            slews:    waveform.numbers("index_1")?,
            voltages: waveform.numbers("index_2")?,
            times:    waveform.table("values")?,
        };
        let shape_ok = driver_waveform.times.len() == driver_waveform.slews.len()
            && driver_waveform
                .times
                .iter()
                .all(|row| row.len() == driver_waveform.voltages.len());
        if !shape_ok {
            bail!(
                "line {}: normalized_driver_waveform values are not {} rows of {}",
                waveform.required("values")?.line,
                driver_waveform.slews.len(),
                driver_waveform.voltages.len()
            );
        }

        Ok(Header {
            library_name,
            delay_model:                   library.text("delay_model")?.to_string(),
            time_unit,
            voltage_unit:                  library.text("voltage_unit")?.to_string(),
            current_unit:                  library.text("current_unit")?.to_string(),
            leakage_power_unit:            library.text("leakage_power_unit")?.to_string(),
            pulling_resistance_unit:       library.text("pulling_resistance_unit")?.to_string(),
            capacitive_load_unit,
            nom_process:                   library.number("nom_process")?,
            nom_temperature:               library.number("nom_temperature")?,
            nom_voltage:                   library.number("nom_voltage")?,
            default_operating_conditions,
            operating_conditions,
            default_max_transition:        library.number("default_max_transition")?,
            input_threshold_pct_rise:      library.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall:      library.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise:     library.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall:     library.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: library.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: library.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: library.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: library.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library:      library.number("slew_derate_from_library")?,
            voltage_map,
            driver_waveform,
        })
    }

    /// Nominal supply, from operating_conditions voltage.
    pub fn vdd(&self) -> f64 {
        self.operating_conditions.voltage
    }

    /// Seconds per time unit (1e-9 for "1ns").
    pub fn time_scale(&self) -> Result<f64> {
        time_scale(&self.time_unit)
    }

    /// Volts per voltage unit (1.0 for "1V").
    pub fn voltage_scale(&self) -> Result<f64> {
        scaled_unit("voltage_unit", &self.voltage_unit, 'v')
    }

    /// Farads per capacitance unit (1e-12 for (1.0, "pf")).
    pub fn cap_scale(&self) -> Result<f64> {
        let (scale, unit) = &self.capacitive_load_unit;
        Ok(scale * unit_scale(unit, 'f')?)
    }
}

fn time_scale(unit: &str) -> Result<f64> {
    scaled_unit("time_unit", unit, 's')
}

fn scaled_unit(name: &str, unit: &str, base: char) -> Result<f64> {
    let digits = unit.trim_end_matches(|c: char| c.is_ascii_alphabetic());
    let scale: f64 = digits
        .parse()
        .map_err(|_| anyhow!("{name} `{unit}` does not start with a number"))?;
    Ok(scale * unit_scale(&unit[digits.len()..], base)?)
}

fn unit_scale(unit: &str, base: char) -> Result<f64> {
    let lower = unit.to_ascii_lowercase();
    let prefix = lower
        .strip_suffix(base)
        .ok_or_else(|| anyhow!("unit `{unit}` is not a multiple of `{base}`"))?;
    Ok(match prefix {
        ""  => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _   => bail!("unit `{unit}` has an unknown prefix"),
    })
}

// ----------------------------------------------------------------------------
// Cell pins and index grids
// ----------------------------------------------------------------------------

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

#[derive(Debug, Clone, PartialEq)]
pub struct CellKit {
    pub name:        String,
    pub area:        f64,
    pub ports:       Vec<String>,
    pub subcircuit:  String,
    pub arcs:        Vec<ArcGrids>,
    pub input_pins:  Vec<String>,
    pub output_pins: Vec<String>,
}

impl CellKit {
    /// Grids of the arc from `related` to `output`; error names the cell and pins if absent.
    pub fn arc(&self, output: &str, related: &str) -> Result<&ArcGrids> {
        self.arcs
            .iter()
            .find(|arc| arc.output == output && arc.related == related)
            .ok_or_else(|| {
                let known: Vec<String> =
                    self.arcs.iter().map(|arc| format!("{}<-{}", arc.output, arc.related)).collect();
                anyhow!(
                    "cell {} has no arc from {related} to {output} (arcs: {})",
                    self.name,
                    known.join(", ")
                )
            })
    }
}

struct CellPins {
    inputs:  Vec<String>,
    outputs: Vec<String>,
    arcs:    Vec<ArcGrids>,
}

const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
const POWER_TABLES: [&str; 3] = ["rise_power", "fall_power", "power"];

fn cell_pins(library: &Group, cell: &Group) -> Result<CellPins> {
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut output_groups = Vec::new();
    for pin in cell.groups("pin") {
        let direction = pin.text("direction")?;
        for name in &pin.args {
            if matches!(direction, "input" | "inout") {
                inputs.push(name.text.clone());
            }
            if matches!(direction, "output" | "inout") {
                outputs.push(name.text.clone());
                output_groups.push((name.text.clone(), pin));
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
    Ok(CellPins { inputs, outputs, arcs })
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

// ----------------------------------------------------------------------------
// LEF and SPICE netlist
// ----------------------------------------------------------------------------

fn macro_area(text: &str, name: &str) -> Result<f64> {
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let line_number = index + 1;
        let spaced = line.replace(';', " ; ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] if *macro_name == name => inside = true,
            ["END", end] if inside && *end == name => {
                bail!("line {line_number}: MACRO {name} has no SIZE")
            }
            ["SIZE", width, "BY", height, ";"] if inside => {
                let number = |text: &str| -> Result<f64> {
                    text.parse::<f64>()
                        .ok()
                        .filter(|value| value.is_finite())
                        .ok_or_else(|| anyhow!("line {line_number}: SIZE `{text}` is not a number"))
                };
                return Ok(number(width)? * number(height)?);
            }
            ["SIZE", ..] if inside => bail!("line {line_number}: SIZE not understood: `{}`", line.trim()),
            _ => {}
        }
    }
    bail!("MACRO {name} is not in the LEF")
}

fn subcircuit(text: &str, name: &str) -> Result<(Vec<String>, String)> {
    let mut offset = 0;
    let mut start = None;
    let mut ports = Vec::new();
    let mut in_ports = false;
    for (index, line) in text.split_inclusive('\n').enumerate() {
        let line_start = offset;
        offset += line.len();
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or("");

        match start {
            None => {
                if first.eq_ignore_ascii_case(".subckt") && words.get(1) == Some(&name) {
                    start = Some((line_start, index + 1));
                    ports.extend(words[2..].iter().map(|word| word.to_string()));
                    in_ports = true;
                }
            }
            Some((begin, opened)) => {
                if in_ports && first == "+" {
                    ports.extend(words[1..].iter().map(|word| word.to_string()));
                } else if in_ports && first.starts_with('+') {
                    ports.push(first[1..].to_string());
                    ports.extend(words[1..].iter().map(|word| word.to_string()));
                } else {
                    in_ports = false;
                }
                if first.eq_ignore_ascii_case(".ends") {
                    ports.retain(|port| !port.contains('=') && !port.ends_with(':'));
                    return Ok((ports, text[begin..offset].to_string()));
                }
                if first.eq_ignore_ascii_case(".subckt") {
                    bail!("line {opened}: .subckt {name} has no .ends before line {}", index + 1);
                }
            }
        }
    }
    match start {
        Some((_, opened)) => bail!("line {opened}: .subckt {name} has no .ends"),
        None => bail!(".subckt {name} is not in the netlist"),
    }
}
