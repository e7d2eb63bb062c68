// ============================================================================
// simulation/netlist.rs : cell subcircuits, stages and split copies
// ============================================================================

use anyhow::{anyhow, Result};
use std::collections::HashMap;

pub const POWER:  &str = "VPWR";
pub const GROUND: &str = "VGND";

/// Kit device sizes carry a `u` suffix and rely on `.option scale=1e-6`.
const SCALE: f64 = 1e-6;

const P_MODELS: [&str; 2] = ["sky130_fd_pr__pfet", "sky130_fd_pr__special_pfet"];
const N_MODELS: [&str; 2] = ["sky130_fd_pr__nfet", "sky130_fd_pr__special_nfet"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

/// `width` and `length` are in metres.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name:    String,
    pub drain:   String,
    pub gate:    String,
    pub source:  String,
    pub bulk:    String,
    pub model:   String,
    pub channel: Channel,
    pub width:   f64,
    pub length:  f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name:    String,
    pub ports:   Vec<String>,
    pub devices: Vec<Device>,
}

/// A channel-connected group; `devices` index into the subcircuit's devices.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub devices: Vec<usize>,
    pub outputs: Vec<String>,
    pub inputs:  Vec<String>,
}

// ----------------------------------------------------------------------------
// Subcircuit reader
// ----------------------------------------------------------------------------

/// A `+` line continues the one before it; a logical line keeps the number of its first line.
struct Line {
    number: usize,
    text:   String,
}

fn logical_lines(text: &str) -> Vec<Line> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.text.push(' ');
                last.text.push_str(rest.trim());
            }
            _ => lines.push(Line { number: index + 1, text: trimmed.to_string() }),
        }
    }
    lines
}

fn line_error(line: &Line, reason: impl std::fmt::Display) -> anyhow::Error {
    anyhow!("line {}: {reason}: `{}`", line.number, line.text)
}

/// Reads the first `.subckt ... .ends` block of `text`.
pub fn parse_subcircuit(text: &str) -> Result<Subcircuit> {
    let lines = logical_lines(text);
    let mut lines = lines.iter();

    // header
    let header = lines.next().ok_or_else(|| anyhow!("no .subckt line in the text"))?;
    let words: Vec<&str> = header.text.split_whitespace().collect();
    if !words[0].eq_ignore_ascii_case(".subckt") {
        return Err(line_error(header, "expected a .subckt line"));
    }
    let name = words.get(1).ok_or_else(|| line_error(header, ".subckt has no name"))?.to_string();
    let ports: Vec<String> = words[2..]
        .iter()
        .filter(|word| !word.contains('='))
        .map(|word| word.to_string())
        .collect();

    // devices
    let mut devices = Vec::new();
    for line in lines {
        let first = line.text.split_whitespace().next().unwrap_or("");
        if first.eq_ignore_ascii_case(".ends") {
            if devices.is_empty() {
                return Err(line_error(header, format!("subcircuit {name} has no devices")));
            }
            return Ok(Subcircuit { name, ports, devices });
        }
        devices.push(parse_device(line)?);
    }
    Err(line_error(header, format!("subcircuit {name} has no .ends")))
}

fn parse_device(line: &Line) -> Result<Device> {
    let words: Vec<&str> = line.text.split_whitespace().collect();
    if !words[0].starts_with(['X', 'x']) {
        return Err(line_error(line, "not a transistor line (device name must start with X)"));
    }
    if words.len() < 6 || words[..6].iter().any(|word| word.contains('=')) {
        return Err(line_error(line, "expected name, drain, gate, source, bulk and model"));
    }

    let model = words[5];
    let channel = if P_MODELS.iter().any(|prefix| model.starts_with(prefix)) {
        Channel::P
    } else if N_MODELS.iter().any(|prefix| model.starts_with(prefix)) {
        Channel::N
    } else {
        return Err(line_error(line, format!("model {model} is not an nfet or pfet")));
    };

    let mut width = None;
    let mut length = None;
    for word in &words[6..] {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| line_error(line, format!("`{word}` is not a key=value parameter")))?;
        let slot = match key.to_ascii_lowercase().as_str() {
            "w" => &mut width,
            "l" => &mut length,
            _ => return Err(line_error(line, format!("unknown parameter `{key}`"))),
        };
        if slot.is_some() {
            return Err(line_error(line, format!("parameter `{key}` is given twice")));
        }
        let number = spice_number(value)
            .ok_or_else(|| line_error(line, format!("`{word}` is not a number")))?;
        if number <= 0.0 {
            return Err(line_error(line, format!("`{word}` is not positive")));
        }
        *slot = Some(number * SCALE);
    }

    Ok(Device {
        name:    words[0].to_string(),
        drain:   words[1].to_string(),
        gate:    words[2].to_string(),
        source:  words[3].to_string(),
        bulk:    words[4].to_string(),
        model:   model.to_string(),
        channel,
        width:   width.ok_or_else(|| line_error(line, "no w= parameter"))?,
        length:  length.ok_or_else(|| line_error(line, "no l= parameter"))?,
    })
}

/// SPICE number with an optional scale suffix, such as `1e+06u` or `0.15`.
fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let digits_end = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(digits_end);
    let multiplier = match suffix {
        ""    => 1.0,
        "t"   => 1e12,
        "g"   => 1e9,
        "meg" => 1e6,
        "k"   => 1e3,
        "m"   => 1e-3,
        "u"   => 1e-6,
        "n"   => 1e-9,
        "p"   => 1e-12,
        "f"   => 1e-15,
        _     => return None,
    };
    let value: f64 = digits.parse().ok()?;
    value.is_finite().then_some(value * multiplier)
}

// ----------------------------------------------------------------------------
// Channel-connected stages
// ----------------------------------------------------------------------------

fn root(parent: &mut [usize], mut item: usize) -> usize {
    while parent[item] != item {
        parent[item] = parent[parent[item]];
        item = parent[item];
    }
    item
}

/// Stages in order of their first device; `supplies` never join two devices.
pub fn stages(circuit: &Subcircuit, supplies: &[&str]) -> Vec<Stage> {
    let is_supply = |node: &str| supplies.contains(&node);
    let devices = &circuit.devices;

    // union-find over drain and source nodes
    let mut parent: Vec<usize> = (0..devices.len()).collect();
    let mut first_on_node: HashMap<&str, usize> = HashMap::new();
    for (index, device) in devices.iter().enumerate() {
        for node in [device.drain.as_str(), device.source.as_str()] {
            if is_supply(node) {
                continue;
            }
            match first_on_node.get(node) {
                Some(&other) => {
                    let (a, b) = (root(&mut parent, index), root(&mut parent, other));
                    parent[a.max(b)] = a.min(b);
                }
                None => {
                    first_on_node.insert(node, index);
                }
            }
        }
    }

    // group by root, in order of first device
    let mut stage_of_root: HashMap<usize, usize> = HashMap::new();
    let mut members: Vec<Vec<usize>> = Vec::new();
    let mut stage_of_device = Vec::with_capacity(devices.len());
    for index in 0..devices.len() {
        let group = root(&mut parent, index);
        let stage = *stage_of_root.entry(group).or_insert_with(|| {
            members.push(Vec::new());
            members.len() - 1
        });
        members[stage].push(index);
        stage_of_device.push(stage);
    }

    // outputs and inputs
    members
        .into_iter()
        .enumerate()
        .map(|(stage, indices)| {
            let mut outputs: Vec<String> = Vec::new();
            let mut inputs: Vec<String> = Vec::new();
            for &index in &indices {
                let device = &devices[index];
                for node in [&device.drain, &device.source] {
                    if is_supply(node) || outputs.contains(node) {
                        continue;
                    }
                    let is_port = circuit.ports.contains(node);
                    let drives_other = devices
                        .iter()
                        .zip(&stage_of_device)
                        .any(|(other, &other_stage)| other_stage != stage && &other.gate == node);
                    if is_port || drives_other {
                        outputs.push(node.clone());
                    }
                }
                if !is_supply(&device.gate) && !inputs.contains(&device.gate) {
                    inputs.push(device.gate.clone());
                }
            }
            Stage { devices: indices, outputs, inputs }
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Split copy and writer
// ----------------------------------------------------------------------------

pub fn split_name(name: &str) -> String {
    format!("{name}__split")
}

pub fn stage_power(stage: usize) -> String {
    format!("{POWER}_S{stage}")
}

pub fn stage_ground(stage: usize) -> String {
    format!("{GROUND}_S{stage}")
}

/// Ports appended to the split copy: a power and a ground port per stage.
pub fn split_ports(stages: &[Stage]) -> Vec<String> {
    (0..stages.len()).flat_map(|stage| [stage_power(stage), stage_ground(stage)]).collect()
}

/// The subcircuit with every drain or source on VPWR or VGND moved to its stage's port.
pub fn split(circuit: &Subcircuit, stages: &[Stage]) -> Subcircuit {
    let mut copy = circuit.clone();
    copy.name = split_name(&circuit.name);
    copy.ports.extend(split_ports(stages));

    for (stage, members) in stages.iter().enumerate() {
        for &index in &members.devices {
            let device = &mut copy.devices[index];
            for node in [&mut device.drain, &mut device.source] {
                if node == POWER {
                    *node = stage_power(stage);
                } else if node == GROUND {
                    *node = stage_ground(stage);
                }
            }
        }
    }
    copy
}

pub fn split_text(circuit: &Subcircuit, stages: &[Stage]) -> String {
    subcircuit_text(&split(circuit, stages))
}

/// `.subckt ... .ends` text with sizes in the kit's `u` form.
pub fn subcircuit_text(circuit: &Subcircuit) -> String {
    let mut text = format!(".subckt {} {}\n", circuit.name, circuit.ports.join(" "));
    for device in &circuit.devices {
        text.push_str(&format!(
            "{} {} {} {} {} {} w={}u l={}u\n",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.model,
            micro_text(device.width),
            micro_text(device.length),
        ));
    }
    text.push_str(".ends\n");
    text
}

/// Size in metres as the number before a `u` suffix under the scale option.
fn micro_text(metres: f64) -> String {
    // Rounding to a thousandth of a picometre clears the float residue of the unit change.
    let value = metres / (SCALE * 1e-6);
    format!("{}", (value * 1e3).round() / 1e3)
}

// ----------------------------------------------------------------------------
// Device sizing
// ----------------------------------------------------------------------------

/// Copy with the length of every p-type device multiplied by `factor`.
pub fn scale_pmos_length(circuit: &Subcircuit, factor: f64) -> Subcircuit {
    let mut copy = circuit.clone();
    for device in copy.devices.iter_mut().filter(|device| device.channel == Channel::P) {
        device.length *= factor;
    }
    copy
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_numbers_with_suffixes() {
        assert_eq!(spice_number("150000u"), Some(150000.0 * 1e-6));
        assert_eq!(spice_number("1e+06u"), Some(1e6 * 1e-6));
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("0.15"), Some(0.15));
        assert_eq!(spice_number("15O000u"), None);
        assert_eq!(spice_number("1e+06x"), None);
        assert_eq!(spice_number("u"), None);
    }

    #[test]
    fn sizes_write_back_in_kit_form() {
        assert_eq!(micro_text(150000.0 * 1e-6 * SCALE), "150000");
        assert_eq!(micro_text(1e6 * 1e-6 * SCALE), "1000000");
        assert_eq!(micro_text(0.3e-6), "300000");
    }

    #[test]
    fn device_on_supplies_only_is_its_own_stage() {
        let circuit = parse_subcircuit(
            ".subckt tie VGND VNB VPB VPWR\n\
             X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=1u\n\
             X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1u l=1u\n\
             .ends\n",
        )
        .unwrap();
        let found = stages(&circuit, &[POWER, GROUND]);
        assert_eq!(found.len(), 2);
        assert!(found.iter().all(|stage| stage.outputs.is_empty() && stage.inputs.is_empty()));
    }
}
