// ============================================================================
// simulation/deck.rs : SPICE testbench text from the deck templates
// ============================================================================

use crate::kit::files::{CellKit, Kit};
use crate::simulation::netlist::{self, Stage};
use anyhow::{bail, Context, Result};
use std::path::Path;

pub const EVENT_TEMPLATE: &str = include_str!("../../decks/event_tran.sp");
pub const METER: &str = include_str!("../../decks/power_meter.sp");

// Power meter parts, fixed in decks/power_meter.sp
pub const METER_SENSE_RESISTANCE: f64 = 1e-3;
pub const METER_CAPACITANCE: f64 = 1e-12;

/// Reading node of the meter on a supply port.
pub fn meter_reading(port: &str) -> String {
    format!("vy_{}", node(port))
}

/// Current of the meter on a supply port, read by its zero-volt sense source, positive
/// from the supply into the cell.
pub fn meter_current(port: &str) -> String {
    format!("i(v.xm{}.vsense)", node(port))
}

/// Sense resistor of every power meter of a testbench, as ngspice names it: each
/// `XM... power_meter` instance holds one resistor Rx.
pub fn meter_resistors(bench: &str) -> Vec<String> {
    bench
        .lines()
        .filter_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let meter = words.len() > 4 && words[0].to_uppercase().starts_with("XM") && words[4] == "power_meter";
            meter.then(|| format!("r.{}.rx", words[0].to_lowercase()))
        })
        .collect()
}

pub const SUPPLY_PORTS: [&str; 4] = ["VPWR", "VPB", "VGND", "VNB"];

// Span of the enable pin's voltage over which the release pull's switch closes
pub const RELEASE_EDGE: f64 = 0.02;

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
    /// With stages the bench holds the split copy, and every stage has its own power
    /// and ground meter. Without, it holds the kit's subcircuit as it is.
    pub stages: &'a [Stage],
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

    let mut ports: Vec<String> = cell.ports.iter().map(|p| node(p)).collect();

    // split copy and stage meters
    let (subcircuit, instance) = if spec.stages.is_empty() {
        (cell.subcircuit.trim_end().to_string(), cell.name.clone())
    } else {
        let circuit = netlist::parse_subcircuit(&cell.subcircuit)
            .with_context(|| format!("subcircuit of {}", cell.name))?;
        let text = netlist::split_text(&circuit, spec.stages);
        (text.trim_end().to_string(), netlist::split_name(&cell.name))
    };
    let mut stage_meters = Vec::new();
    for port in netlist::split_ports(spec.stages) {
        let n = node(&port);
        let source = if port.starts_with(netlist::POWER) { "vpwr_source" } else { "vgnd_source" };
        stage_meters.push(format!("XM{port} {source} {n} {} power_meter gm={{gm}}", meter_reading(&port)));
        ports.push(n);
    }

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

    // release pull and driver-off ramp of every three-state output
    for three_state in &cell.three_state {
        let n = node(&three_state.output);
        if !spec.outputs.contains(&three_state.output) || !spec.inputs.contains(&three_state.enable) {
            bail!("{} three-state output {} or its enable {} is not on the bench", cell.name, three_state.output, three_state.enable);
        }
        params.push(format!(".param vrel_{n}=0 rrel_{n}=1e15 zlo_{n}=0 zhi_{n}=0 rramp_{n}=1e15"));
        let enable = node(&three_state.enable);
        let middle = 0.5 * spec.vdd;
        let control = if three_state.disabled_by { format!("v({enable})-{middle}") } else { format!("{middle}-v({enable})") };
        outputs.push(format!("* {} released by {}, pulled from its own source", three_state.output, three_state.enable));
        // The pull's conductance follows the enable pin through a tanh of RELEASE_EDGE volts
        // centred on half the supply, so it is switched in at the 50% crossing and never
        // steps, as an ideal switch's current would.
        outputs.push(format!(
            "brel_{n} {n} rel_{n} I = (v({n})-v(rel_{n}))*0.5*(1+tanh(({control})/{RELEASE_EDGE}))/{{rrel_{n}}}"
        ));
        outputs.push(format!("vrel_{n} rel_{n} 0 {{vrel_{n}}}"));
        outputs.push(format!(
            "vramp_{n} ramp_{n} 0 PWL(0 {{zlo_{n}}} {{t1}} {{zlo_{n}}} {{t2}} {{zhi_{n}}} {{t3}} {{zhi_{n}}} {{t4}} {{zlo_{n}}})"
        ));
        outputs.push(format!("rramp_{n} ramp_{n} {n} {{rramp_{n}}}"));
    }

    let text = EVENT_TEMPLATE
        .replace("{{cell}}", &cell.name)
        .replace("{{corner}}", &spec.kit.corner)
        .replace("{{models}}", &path_text(&spec.kit.models))
        .replace("{{section}}", &spec.kit.model_section)
        .replace("{{temp}}", &format!("{}", spec.temperature))
        .replace("{{subcircuit}}", &subcircuit)
        .replace("{{instance}}", &instance)
        .replace("{{ports}}", &ports.join(" "))
        .replace("{{stage_meters}}", &stage_meters.join("\n"))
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

/// Node at which a stage's first output is read: the top net of a cell port, or the
/// subcircuit node under the instance XDUT.
pub fn stage_output_node(ports: &[String], stage: &Stage) -> Option<String> {
    let output = stage.outputs.first()?;
    if ports.contains(output) {
        Some(node(output))
    } else {
        Some(format!("xdut.{}", node(output)))
    }
}

fn path_text(path: &Path) -> String {
    path.display().to_string()
}

/// ngspice number text in seconds or farads, exact enough to repeat a run.
pub fn spice_number(value: f64) -> String {
    format!("{value:.9e}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit() -> Kit {
        Kit {
            name: "sky130A".into(),
            corner: "tt_025C_1v80".into(),
            model_section: "tt".into(),
            models: PathBuf::from("/pdk/sky130.lib.spice"),
            netlist: PathBuf::new(),
            liberty: PathBuf::new(),
            lef: PathBuf::new(),
        }
    }

    fn cell() -> CellKit {
        CellKit {
            name: "sky130_fd_sc_hd__demo".into(),
            area: 1.0,
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            subcircuit: ".subckt sky130_fd_sc_hd__demo A VGND VNB VPB VPWR Y\n\
                         X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
                         X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
                         .ends\n"
                .into(),
            arcs: vec![],
            input_pins: vec!["A".into()],
            output_pins: vec!["Y".into()],
            three_state: vec![],
        }
    }

    fn bench(stages: &[Stage]) -> String {
        let (kit, cell) = (kit(), cell());
        let (inputs, outputs) = (cell.input_pins.clone(), cell.output_pins.clone());
        event_bench(&BenchSpec { kit: &kit, cell: &cell, inputs: &inputs, outputs: &outputs, vdd: 1.8, temperature: 25.0, stages })
            .unwrap()
    }

    #[test]
    fn split_bench_meters_every_stage() {
        let circuit = netlist::parse_subcircuit(&cell().subcircuit).unwrap();
        let stages = netlist::stages(&circuit, &[netlist::POWER, netlist::GROUND]);
        let text = bench(&stages);
        assert!(text.contains("\nXDUT a vgnd vnb vpb vpwr y vpwr_s0 vgnd_s0 sky130_fd_sc_hd__demo__split\n"), "{text}");
        assert!(text.contains("\n.subckt sky130_fd_sc_hd__demo__split A VGND VNB VPB VPWR Y VPWR_S0 VGND_S0\n"));
        assert!(text.contains("\nXMVPWR_S0 vpwr_source vpwr_s0 vy_vpwr_s0 power_meter gm={gm}\n"));
        assert!(text.contains("\nXMVGND_S0 vgnd_source vgnd_s0 vy_vgnd_s0 power_meter gm={gm}\n"));
    }

    #[test]
    fn every_meter_of_both_benches_is_found() {
        let circuit = netlist::parse_subcircuit(&cell().subcircuit).unwrap();
        let stages = netlist::stages(&circuit, &[netlist::POWER, netlist::GROUND]);
        let supplies = ["r.xmvpwr.rx", "r.xmvpb.rx", "r.xmvgnd.rx", "r.xmvnb.rx"];
        assert_eq!(meter_resistors(&bench(&[])), supplies);
        let split = meter_resistors(&bench(&stages));
        assert_eq!(split[..4], supplies);
        assert_eq!(split[4..], ["r.xmvpwr_s0.rx", "r.xmvgnd_s0.rx"]);
        assert!(METER.contains("\nRx    sense   load     1m\n"));
    }

    #[test]
    fn three_state_output_gets_its_release_pull_and_ramp() {
        let (kit, mut cell) = (kit(), cell());
        cell.input_pins.push("TE_B".into());
        cell.ports.insert(1, "TE_B".into());
        cell.subcircuit = cell.subcircuit.replace("demo A VGND", "demo A TE_B VGND");
        let (inputs, outputs) = (cell.input_pins.clone(), cell.output_pins.clone());
        let spec = |cell: &CellKit| {
            event_bench(&BenchSpec { kit: &kit, cell, inputs: &inputs, outputs: &outputs, vdd: 1.8, temperature: 25.0, stages: &[] })
        };
        let plain = spec(&cell).unwrap();
        assert!(!plain.contains("brel_") && !plain.contains("vramp_"));

        cell.three_state.push(crate::kit::grids::ThreeStatePin {
            output: "Y".into(),
            enable: "TE_B".into(),
            disabled_by: true,
            capacitance: 0.005,
        });
        let text = spec(&cell).unwrap();
        assert!(text.contains("\nbrel_y y rel_y I = (v(y)-v(rel_y))*0.5*(1+tanh((v(te_b)-0.9)/0.02))/{rrel_y}\n"), "{text}");
        assert!(text.contains("rramp_y ramp_y y {rramp_y}"));

        // an active-high enable closes the switch below half the supply
        cell.three_state[0].disabled_by = false;
        assert!(spec(&cell).unwrap().contains("tanh((0.9-v(te_b))/0.02)"));

        cell.three_state[0].enable = "OE".into();
        assert!(spec(&cell).is_err());
    }

    #[test]
    fn bench_without_stages_holds_the_kit_subcircuit() {
        let text = bench(&[]);
        assert!(text.contains("\nXDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__demo\n"), "{text}");
        assert!(text.contains(cell().subcircuit.trim_end()));
        assert!(!text.contains("__split") && !text.contains("_S0"));
    }
}
