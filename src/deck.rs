// ============================================================================
// deck.rs : SPICE testbench text from the deck templates
// ============================================================================

use crate::kit::{CellKit, Kit};
use anyhow::{bail, Result};
use std::path::Path;

pub const EVENT_TEMPLATE: &str = include_str!("../decks/event_tran.sp");
pub const METER: &str = include_str!("../decks/power_meter.sp");

// Power meter parts, fixed in decks/power_meter.sp
pub const METER_SENSE_RESISTANCE: f64 = 1e-3;
pub const METER_CAPACITANCE: f64 = 1e-12;

/// Reading node of the meter on a supply port.
pub fn meter_reading(port: &str) -> String {
    format!("vy_{}", node(port))
}

pub const SUPPLY_PORTS: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

/// SPICE node of a cell pin; ngspice folds case anyway.
pub fn node(pin: &str) -> String {
    pin.to_lowercase()
}

pub fn input_source(pin: &str) -> String {
    format!("vin_{}", node(pin))
}

// ----------------------------------------------------------------------------
// Event testbench
// ----------------------------------------------------------------------------

pub struct BenchSpec<'a> {
    pub kit: &'a Kit,
    pub cell: &'a CellKit,
    pub inputs: &'a [String],
    pub outputs: &'a [String],
    pub vdd: f64,
    pub temperature: f64,
}

pub fn event_bench(spec: &BenchSpec) -> Result<String> {
    let cell = spec.cell;
    for port in &cell.ports {
        let known = SUPPLY_PORTS.contains(&port.as_str())
            || spec.inputs.contains(port)
            || spec.outputs.contains(port);
        if !known {
            bail!("{} port {port} is neither a supply, an input nor an output", cell.name);
        }
    }
    for pin in spec.inputs.iter().chain(spec.outputs) {
        if !cell.ports.contains(pin) {
            bail!("{} has no port {pin}", cell.name);
        }
    }

    let ports: Vec<String> = cell.ports.iter().map(|p| node(p)).collect();

    let mut params = Vec::new();
    for pin in spec.inputs {
        params.push(format!(".param lo_{0}=0 hi_{0}=0", node(pin)));
    }
    for pin in spec.outputs {
        params.push(format!(".param cl_{0}=1f vpull_{0}=0", node(pin)));
    }

    let inputs: Vec<String> = spec
        .inputs
        .iter()
        .map(|pin| {
            let n = node(pin);
            format!(
                "{} {n} 0 PWL(0 {{lo_{n}}} {{t1}} {{lo_{n}}} {{t2}} {{hi_{n}}} {{t3}} {{hi_{n}}} {{t4}} {{lo_{n}}})",
                input_source(pin)
            )
        })
        .collect();

    let mut outputs = Vec::new();
    for pin in spec.outputs {
        let n = node(pin);
        outputs.push(format!("cload_{n} {n} 0 {{cl_{n}}}"));
        outputs.push(format!("rpull_{n} {n} pull_{n} {{rpull}}"));
        outputs.push(format!("vpull_{n} pull_{n} 0 {{vpull_{n}}}"));
    }

    let text = EVENT_TEMPLATE
        .replace("{{cell}}", &cell.name)
        .replace("{{corner}}", &spec.kit.corner)
        .replace("{{models}}", &path_text(&spec.kit.models))
        .replace("{{section}}", &spec.kit.model_section)
        .replace("{{temp}}", &format!("{}", spec.temperature))
        .replace("{{subcircuit}}", cell.subcircuit.trim_end())
        .replace("{{ports}}", &ports.join(" "))
        .replace("{{vdd}}", &format!("{}", spec.vdd))
        .replace("{{params}}", &params.join("\n"))
        .replace("{{inputs}}", &inputs.join("\n"))
        .replace("{{outputs}}", &outputs.join("\n"))
        .replace("{{meter}}", METER.trim_end());
    if text.contains("{{") {
        bail!("deck template holds an unfilled field");
    }
    Ok(text)
}

fn path_text(path: &Path) -> String {
    path.display().to_string()
}

/// ngspice number text in seconds or farads, exact enough to repeat a run.
pub fn spice_number(value: f64) -> String {
    format!("{value:.9e}")
}
