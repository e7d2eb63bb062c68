// ============================================================================
// kit/header.rs : units, thresholds and driver waveform of the Liberty header
// ============================================================================

use crate::kit::liberty_reader::{parse_selected, Group, Select};
use anyhow::{anyhow, bail, Result};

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

    /// Watts per leakage power unit (1e-9 for "1nW").
    pub fn leakage_scale(&self) -> Result<f64> {
        scaled_unit("leakage_power_unit", &self.leakage_power_unit, 'w')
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
