// ============================================================================
// verification/paths.rs : timed-paths gate, OpenSTA against ngspice
// ============================================================================

use crate::kit::files::{Kit, CELL_PREFIX};
use crate::kit::header::Header;
use crate::simulation::deck::spice_number;
use crate::simulation::measure::{Levels, RAIL_SHARE, START, STEP_CAP, STEP_PER_SLEW};
use crate::simulation::ngspice::{failure_in, parse_values};
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub const SCRIPT: &str = include_str!("../../sta/path.tcl");

pub const TOP:     &str = "path_chain";
pub const LAUNCH:  &str = "in";
pub const CAPTURE: &str = "out";
const TIE_HIGH:    &str = "tie_high";
const TIE_LOW:     &str = "tie_low";

// OpenSTA's arrival at the end of the chain against ngspice's, as a share of ngspice's
pub const LIMIT: f64 = 0.10;

// launch ramp (20% to 80%), wire on every internal net, load on the output port
pub const INPUT_SLEW:       f64 = 100e-12;
pub const WIRE_CAPACITANCE: f64 = 2e-15;
pub const OUTPUT_LOAD:      f64 = 5e-15;

// every stage of the twin settles well inside a launch's window
const WINDOW: f64 = 5e-9;

// files of the paths folder
pub const NETLIST_FILE: &str = "path_chain.v";
pub const TWIN_FILE:    &str = "path_chain.sp";
pub const STA_LOG:      &str = "sta.log";
pub const NGSPICE_LOG:  &str = "ngspice.log";
pub const REPORT_FILE:  &str = "paths.md";
const WRAPPER_FILE:     &str = "path_chain.tcl";
const SCRIPT_FILE:      &str = "path.tcl";

// a hung tool would otherwise hold CI until its own timeout
const PROGRAM_LIMIT: Duration = Duration::from_secs(600);

// ----------------------------------------------------------------------------
// Chain
// ----------------------------------------------------------------------------

/// One stage: the arc timed from `input` to `output`, the side inputs with their levels
/// (true for high) and the outputs left open.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub cell:      &'static str,
    pub input:     &'static str,
    pub output:    &'static str,
    pub sides:     &'static [(&'static str, bool)],
    pub open:      &'static [&'static str],
    pub inverting: bool,
}

impl Stage {
    pub fn full_name(&self) -> String {
        format!("{CELL_PREFIX}{}", self.cell)
    }

    pub fn sense(&self) -> &'static str {
        if self.inverting {
            "negative_unate"
        } else {
            "positive_unate"
        }
    }
}

// A written table holds the largest delay over a pin's side states, so each stage is held
// in the state, of those that pass the edge, whose rising and falling delays in this chain
// sum largest on the twin. xnor2_1 is timed through its negative_unate arc because OpenSTA
// merges the transitions of both of A's arcs at Y, and the negative arc's are the larger.
#[rustfmt::skip]
pub const STAGES: [Stage; 5] = [
    Stage { cell: "clkinv_8", input: "A",  output: "Y",    sides: &[],                                                         open: &[],      inverting: true  },
    Stage { cell: "xnor2_1",  input: "A",  output: "Y",    sides: &[("B", false)],                                             open: &[],      inverting: true  },
    Stage { cell: "a221oi_1", input: "A1", output: "Y",    sides: &[("A2", true), ("B1", true), ("B2", false), ("C1", false)], open: &[],      inverting: true  },
    Stage { cell: "mux2i_2",  input: "A0", output: "Y",    sides: &[("A1", true), ("S", false)],                               open: &[],      inverting: true  },
    Stage { cell: "fa_1",     input: "A",  output: "COUT", sides: &[("B", false), ("CIN", true)],                              open: &["SUM"], inverting: false },
];

/// A stage in place: its position in the full chain (from 1), which names its instance,
/// and the nets it reads and drives.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub position: usize,
    pub stage:    Stage,
    pub from:     String,
    pub to:       String,
}

impl Placed {
    pub fn instance(&self) -> String {
        format!("u{}", self.position)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Chain {
    pub stages: Vec<Placed>,
    /// Short names of the cells whose stages were dropped, in chain order.
    pub dropped: Vec<String>,
}

impl Chain {
    /// The stages whose cells `cells` (full names) holds, in chain order.
    pub fn of_cells(cells: &[String]) -> Result<Chain> {
        let held = |stage: &Stage| cells.contains(&stage.full_name());
        let kept: Vec<(usize, Stage)> =
            STAGES.iter().enumerate().filter(|(_, stage)| held(stage)).map(|(index, stage)| (index + 1, *stage)).collect();
        let dropped: Vec<String> = STAGES.iter().filter(|stage| !held(stage)).map(|stage| stage.cell.to_string()).collect();
        if kept.is_empty() {
            bail!("the library holds none of the chain's cells ({})", dropped.join(", "));
        }

        let mut stages = Vec::new();
        let mut from = LAUNCH.to_string();
        for (index, (position, stage)) in kept.iter().enumerate() {
            let to = if index + 1 == kept.len() { CAPTURE.to_string() } else { format!("n{position}") };
            stages.push(Placed { position: *position, stage: *stage, from: from.clone(), to: to.clone() });
            from = to;
        }
        Ok(Chain { stages, dropped })
    }

    pub fn full() -> Chain {
        let cells: Vec<String> = STAGES.iter().map(Stage::full_name).collect();
        Chain::of_cells(&cells).expect("the full chain holds every stage")
    }

    /// Output edge of every stage, true for rising, in the rising or the falling launch.
    pub fn edges(&self, launch_rising: bool) -> Vec<bool> {
        let mut rising = launch_rising;
        self.stages
            .iter()
            .map(|placed| {
                rising ^= placed.stage.inverting;
                rising
            })
            .collect()
    }

    /// Nets between stages, each of which carries the wire capacitance.
    pub fn internal_nets(&self) -> Vec<&str> {
        self.stages.iter().map(|placed| placed.to.as_str()).filter(|net| *net != CAPTURE).collect()
    }

    /// Tie ports that some side input uses, with their levels.
    fn ties(&self) -> Vec<(&'static str, bool)> {
        let uses = |level: bool| self.stages.iter().any(|placed| placed.stage.sides.iter().any(|(_, side)| *side == level));
        [(TIE_HIGH, true), (TIE_LOW, false)].into_iter().filter(|(_, level)| uses(*level)).collect()
    }

    /// Stages as `u1 clkinv_8`, joined by commas.
    pub fn describe(&self) -> String {
        self.stages.iter().map(|placed| format!("{} {}", placed.instance(), placed.stage.cell)).collect::<Vec<_>>().join(", ")
    }
}

fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rising"
    } else {
        "falling"
    }
}

fn level_name(high: bool) -> &'static str {
    if high {
        "1"
    } else {
        "0"
    }
}

/// Side inputs as `A2=1 B1=1 B2=0`, or `none`.
fn sides_text(stage: &Stage) -> String {
    if stage.sides.is_empty() {
        return "none".to_string();
    }
    stage.sides.iter().map(|(pin, high)| format!("{pin}={}", level_name(*high))).collect::<Vec<_>>().join(" ")
}

// ----------------------------------------------------------------------------
// Verilog netlist and Tcl wrapper
// ----------------------------------------------------------------------------

fn banner(comment: &str, file: &str, description: &str) -> String {
    let rule = format!("{comment} {}\n", "=".repeat(76));
    format!("{rule}{comment} {file} : {description}\n{rule}")
}

pub fn verilog(chain: &Chain) -> String {
    let ties = chain.ties();
    let mut ports = vec![LAUNCH];
    ports.extend(ties.iter().map(|(port, _)| *port));
    ports.push(CAPTURE);

    let mut text = banner("//", NETLIST_FILE, "timed chain of the target cells");
    text += &format!("\nmodule {TOP} ({});\n", ports.join(", "));
    text += &format!("    input  {LAUNCH};\n");
    for (port, _) in &ties {
        text += &format!("    input  {port};\n");
    }
    text += &format!("    output {CAPTURE};\n");
    let nets = chain.internal_nets();
    if !nets.is_empty() {
        text += &format!("    wire   {};\n", nets.join(", "));
    }
    text += "\n";

    let width = chain.stages.iter().map(|placed| placed.stage.full_name().len()).max().unwrap_or(0);
    for placed in &chain.stages {
        let stage = &placed.stage;
        let mut pins = vec![format!(".{}({})", stage.input, placed.from)];
        for (pin, high) in stage.sides {
            pins.push(format!(".{pin}({})", if *high { TIE_HIGH } else { TIE_LOW }));
        }
        pins.push(format!(".{}({})", stage.output, placed.to));
        text += &format!("    {:<width$} {} ({});\n", stage.full_name(), placed.instance(), pins.join(", "));
    }
    text += "endmodule\n";
    text
}

/// Tcl that sets the variables of path.tcl and sources it, with times in ns and
/// capacitances in pF.
pub fn wrapper(chain: &Chain, library: &str) -> Result<String> {
    if library.contains(['{', '}', '\\', '\n']) {
        bail!("library path {library} holds a brace, a backslash or a line break, which the Tcl wrapper cannot take");
    }
    let ns = |time: f64| format!("{:.6}", time * 1e9);
    let pf = |capacitance: f64| format!("{:.6}", capacitance * 1e12);
    let loads: Vec<String> = chain.internal_nets().iter().map(|net| format!("{net} {}", pf(WIRE_CAPACITANCE))).collect();
    let cases: Vec<String> = chain.ties().iter().map(|(port, high)| format!("{port} {}", level_name(*high))).collect();

    let mut text = banner("#", WRAPPER_FILE, "path.tcl on the timed chain");
    text += "\n";
    for (name, value) in [
        ("liberty", format!("{{{library}}}")),
        ("netlist", NETLIST_FILE.to_string()),
        ("top", TOP.to_string()),
        ("launch", LAUNCH.to_string()),
        ("capture", CAPTURE.to_string()),
        ("input_slew", ns(INPUT_SLEW)),
        ("output_load", pf(OUTPUT_LOAD)),
        ("wire_loads", format!("{{{}}}", loads.join(" "))),
        ("case_values", format!("{{{}}}", cases.join(" "))),
    ] {
        text += &format!("set {name:<11} {value}\n");
    }
    text += &format!("source {SCRIPT_FILE}\n");
    Ok(text)
}

// ----------------------------------------------------------------------------
// Transistor twin
// ----------------------------------------------------------------------------

/// Times of the twin's transient: the rising launch, then the falling one a window later.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Launches {
    pub ramp:      f64,
    pub rise:      f64,
    pub fall:      f64,
    pub end:       f64,
    pub stop:      f64,
    pub step:      f64,
}

impl Launches {
    pub fn new(levels: &Levels) -> Launches {
        let ramp = INPUT_SLEW / levels.ramp_share;
        let rise = START;
        let fall = rise + ramp + WINDOW;
        let end = fall + ramp + WINDOW;
        let step = (INPUT_SLEW / STEP_PER_SLEW).min(STEP_CAP);
        Launches { ramp, rise, fall, end, stop: end + 2.0 * step, step }
    }

    /// Time from which a launch's crossings are searched, and the end of its window.
    fn window(&self, rising: bool) -> (f64, f64) {
        if rising {
            (0.0, self.fall)
        } else {
            (self.fall, self.end)
        }
    }
}

/// Name of a twin measurement, such as rise_u3_delay.
pub fn measurement(launch_rising: bool, instance: &str, what: &str) -> String {
    format!("{}_{instance}_{what}", if launch_rising { "rise" } else { "fall" })
}

pub fn path_measurement(launch_rising: bool) -> String {
    format!("{}_path", if launch_rising { "rise" } else { "fall" })
}

/// Ports of the kit's subcircuit of every stage, by short cell name.
pub fn kit_ports(kit: &Kit, chain: &Chain) -> Result<BTreeMap<String, Vec<String>>> {
    let mut ports = BTreeMap::new();
    for placed in &chain.stages {
        ports.insert(placed.stage.cell.to_string(), kit.ports(placed.stage.cell)?);
    }
    Ok(ports)
}

/// Top net of a port of a stage's subcircuit.
fn node_of(placed: &Placed, port: &str) -> Result<String> {
    let stage = &placed.stage;
    if let Some((_, high)) = stage.sides.iter().find(|(pin, _)| *pin == port) {
        return Ok(if *high { "vpwr" } else { "vgnd" }.to_string());
    }
    Ok(match port {
        "VPWR" | "VPB" => "vpwr".to_string(),
        "VGND" | "VNB" => "vgnd".to_string(),
        _ if port == stage.input => placed.from.clone(),
        _ if port == stage.output => placed.to.clone(),
        _ if stage.open.contains(&port) => format!("{}_{}", placed.instance(), port.to_lowercase()),
        _ => bail!("port {port} of {} is neither the timed input or output, a side input, an open output nor a supply", stage.cell),
    })
}

/// The twin deck of the chain on the kit's models and plain netlists.
pub fn twin(chain: &Chain, kit: &Kit, header: &Header, ports: &BTreeMap<String, Vec<String>>) -> Result<String> {
    let levels = Levels::from_header(header)?;
    let vdd = header.vdd();
    let launches = Launches::new(&levels);
    let ps = |time: f64| format!("{:.1} ps", time * 1e12);

    let mut lines = vec![
        format!("* {TWIN_FILE} : transistor twin of the timed chain, {}", kit.corner),
        format!("* Stages {} from {LAUNCH} to {CAPTURE}, side inputs at the rails", chain.describe()),
        format!(
            "* Input ramp {} (20% to 80%), rising at {} and falling at {}",
            ps(INPUT_SLEW),
            ps(launches.rise),
            ps(launches.fall)
        ),
        format!("* Wire {:.1} fF on every internal net, {:.1} fF on {CAPTURE}", WIRE_CAPACITANCE * 1e15, OUTPUT_LOAD * 1e15),
        format!(".lib \"{}\" {}", kit.models.display(), kit.model_section),
        format!(".include \"{}\"", kit.netlist.display()),
        ".option scale=1e-6 reltol=1e-4".to_string(),
        format!(".temp {}", header.operating_conditions.temperature),
        String::new(),
    ];
    let section = |lines: &mut Vec<String>, title: &str| {
        let rule = format!("* {}", "-".repeat(76));
        lines.extend([rule.clone(), format!("* {title}"), rule]);
    };

    section(&mut lines, "Supplies and launch");
    lines.push(format!("Vpwr vpwr 0 {vdd}"));
    lines.push("Vgnd vgnd 0 0".to_string());
    let corners = [
        (0.0, 0.0),
        (launches.rise, 0.0),
        (launches.rise + launches.ramp, vdd),
        (launches.fall, vdd),
        (launches.fall + launches.ramp, 0.0),
    ];
    let points: Vec<String> = corners.iter().map(|(time, volts)| format!("{} {volts}", spice_number(*time))).collect();
    lines.push(format!("Vin  {LAUNCH} 0 PWL({})", points.join(" ")));
    lines.push(String::new());

    section(&mut lines, "Stages");
    for placed in &chain.stages {
        let stage = &placed.stage;
        let cell_ports = ports.get(stage.cell).with_context(|| format!("no subcircuit ports of {}", stage.cell))?;
        let mut named: Vec<&str> = vec![stage.input, stage.output];
        named.extend(stage.sides.iter().map(|(pin, _)| *pin));
        named.extend(stage.open.iter().copied());
        if let Some(missing) = named.iter().find(|pin| !cell_ports.iter().any(|port| port == *pin)) {
            bail!("the kit's subcircuit of {} has no port {missing}", stage.cell);
        }
        let nodes = cell_ports.iter().map(|port| node_of(placed, port)).collect::<Result<Vec<_>>>()?;
        lines.push(format!("X{} {} {}", placed.instance(), nodes.join(" "), stage.full_name()));
    }
    lines.push(String::new());

    section(&mut lines, "Wires and load");
    for net in chain.internal_nets() {
        lines.push(format!("C{net} {net} 0 {}", spice_number(WIRE_CAPACITANCE)));
    }
    lines.push(format!("C{CAPTURE} {CAPTURE} 0 {}", spice_number(OUTPUT_LOAD)));
    lines.push(String::new());

    // 50% to 50% delays, slews between the slew thresholds, and every level at the window's end
    lines.push(".control".to_string());
    lines.push(format!("tran {} {} 0 {}", spice_number(launches.step), spice_number(launches.stop), spice_number(launches.step)));
    for launch_rising in [true, false] {
        let (from, end) = launches.window(launch_rising);
        let td = spice_number(from);
        let crossing = |net: &str, rising: bool, input: bool| {
            let (edge, level) = match (rising, input) {
                (true, true) => ("rise", levels.input_rise),
                (false, true) => ("fall", levels.input_fall),
                (true, false) => ("rise", levels.output_rise),
                (false, false) => ("fall", levels.output_fall),
            };
            format!("v({net}) val={level} {edge}=1 td={td}")
        };
        let mut input_rising = launch_rising;
        for (placed, rising) in chain.stages.iter().zip(chain.edges(launch_rising)) {
            let instance = placed.instance();
            let (first, second) =
                if rising { (levels.slew_low_rise, levels.slew_high_rise) } else { (levels.slew_high_fall, levels.slew_low_fall) };
            let edge = if rising { "rise" } else { "fall" };
            let to = &placed.to;
            lines.push(format!(
                "meas tran {} trig {} targ {}",
                measurement(launch_rising, &instance, "delay"),
                crossing(&placed.from, input_rising, true),
                crossing(to, rising, false)
            ));
            lines.push(format!(
                "meas tran {} trig v({to}) val={first} {edge}=1 td={td} targ v({to}) val={second} {edge}=1 td={td}",
                measurement(launch_rising, &instance, "slew")
            ));
            lines.push(format!("meas tran {} find v({to}) at={}", measurement(launch_rising, &instance, "end"), spice_number(end)));
            input_rising = rising;
        }
        lines.push(format!(
            "meas tran {} trig {} targ {}",
            path_measurement(launch_rising),
            crossing(LAUNCH, launch_rising, true),
            crossing(CAPTURE, input_rising, false)
        ));
    }
    lines.extend(["quit".to_string(), ".endc".to_string(), ".end".to_string()]);
    Ok(lines.join("\n") + "\n")
}

/// The Verilog netlist and the twin deck of `chain`.
pub fn chain_files(chain: &Chain, kit: &Kit, header: &Header) -> Result<(String, String)> {
    let ports = kit_ports(kit, chain)?;
    Ok((verilog(chain), twin(chain, kit, header, &ports)?))
}

// ----------------------------------------------------------------------------
// OpenSTA report
// ----------------------------------------------------------------------------

// set_cmd_units in path.tcl fixes the report's units
const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

const COLUMNS: [&str; 4] = ["Cap", "Slew", "Delay", "Time"];
const EXTERNAL_DELAY: &str = "input external delay";

/// One row of an OpenSTA path report, in seconds and farads. `point` is a pin, a port or
/// the input external delay, and `kind` the text in parentheses after it.
#[derive(Debug, Clone, PartialEq)]
pub struct StaRow {
    pub cap:    Option<f64>,
    pub slew:   Option<f64>,
    pub delay:  f64,
    pub time:   f64,
    pub rising: bool,
    pub point:  String,
    pub kind:   Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub rows:    Vec<StaRow>,
    pub arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaLog {
    pub version: String,
    pub rising:  StaPath,
    pub falling: StaPath,
}

fn is_rule(text: &str) -> bool {
    text.len() >= 10 && text.bytes().all(|byte| byte == b'-')
}

/// Words of a line with the byte offset just past each.
fn words(line: &str) -> Vec<(usize, &str)> {
    let mut found = Vec::new();
    let mut start = None;
    for (offset, character) in line.char_indices().chain([(line.len(), ' ')]) {
        match (character.is_whitespace(), start) {
            (true, Some(begin)) => {
                found.push((offset, &line[begin..offset]));
                start = None;
            }
            (false, None) => start = Some(offset),
            _ => {}
        }
    }
    found
}

fn number(text: &str) -> Result<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("`{text}` is not a number"))
}

fn parse_row(line: &str, ends: &[usize; 4]) -> Result<StaRow> {
    let tokens = words(line);
    let edge = tokens
        .iter()
        .position(|(_, word)| *word == "^" || *word == "v")
        .context("the row gives no edge (^ or v)")?;
    let mut values = [None; 4];
    let mut next = 0;
    for (end, word) in &tokens[..edge] {
        let column = (next..COLUMNS.len())
            .find(|column| ends[*column] == *end)
            .with_context(|| format!("`{word}` stands under no column of its own"))?;
        values[column] = Some(number(word)?);
        next = column + 1;
    }
    let (Some(delay), Some(time)) = (values[2], values[3]) else {
        bail!("the row gives no delay or no time");
    };

    let description = line[tokens[edge].0..].trim();
    let (point, kind) = if description == EXTERNAL_DELAY {
        (description.to_string(), None)
    } else {
        let (name, rest) = description.split_once(" (").context("the row names no pin with its cell or port")?;
        let kind = rest.strip_suffix(')').filter(|kind| !kind.contains(['(', ')'])).context("the row's cell or port is not closed")?;
        if name.is_empty() || name.contains(char::is_whitespace) {
            bail!("the row names no single pin");
        }
        (name.to_string(), Some(kind.to_string()))
    };
    Ok(StaRow {
        cap: values[0].map(|c| c * PF),
        slew: values[1].map(|s| s * NS),
        delay: delay * NS,
        time: time * NS,
        rising: tokens[edge].1 == "^",
        point,
        kind,
    })
}

/// The report of one launch, between its marker lines.
pub fn parse_path(lines: &[&str], launch: &str) -> Result<StaPath> {
    enum Part {
        Head,
        Table,
        Tail,
    }
    let mut part = Part::Head;
    let mut ends: Option<[usize; 4]> = None;
    let (mut startpoint, mut endpoint, mut path_type) = (None, None, None);
    let mut rows = Vec::new();
    let mut arrival = None;
    let garbled = |line: &str, why: String| anyhow::anyhow!("OpenSTA report line `{}` of the {launch} launch is garbled: {why}", line.trim());

    for line in lines {
        let text = line.trim();
        match part {
            Part::Head => {
                if text.is_empty() {
                    continue;
                }
                if text == "No paths found." {
                    bail!("OpenSTA found no path from {LAUNCH} to {CAPTURE} for the {launch} launch, so its arrival is missing");
                }
                let found: Vec<&str> = text.split_whitespace().collect();
                if let Some(value) = text.strip_prefix("Startpoint: ") {
                    startpoint = Some(value.to_string());
                } else if let Some(value) = text.strip_prefix("Endpoint: ") {
                    endpoint = Some(value.to_string());
                } else if text.starts_with("Path Group: ") {
                    continue;
                } else if let Some(value) = text.strip_prefix("Path Type: ") {
                    path_type = Some(value.to_string());
                } else if found == [COLUMNS[0], COLUMNS[1], COLUMNS[2], COLUMNS[3], "Description"] {
                    let heads = words(line);
                    ends = Some([heads[0].0, heads[1].0, heads[2].0, heads[3].0]);
                } else if is_rule(text) && ends.is_some() {
                    part = Part::Table;
                } else {
                    return Err(garbled(line, "not a line of the report's head".into()));
                }
            }
            Part::Table => {
                let columns = ends.expect("the table follows its header");
                if is_rule(text) {
                    bail!("the OpenSTA report of the {launch} launch gives no data arrival time");
                }
                if let Some(value) = text.strip_suffix("data arrival time") {
                    let tokens = words(line);
                    let [(end, word), ..] = tokens.as_slice() else {
                        return Err(garbled(line, "no arrival".into()));
                    };
                    if value.split_whitespace().count() != 1 || *end != columns[3] {
                        return Err(garbled(line, "the arrival stands outside the time column".into()));
                    }
                    arrival = Some(number(word).map_err(|error| garbled(line, error.to_string()))? * NS);
                    part = Part::Tail;
                } else {
                    rows.push(parse_row(line, &columns).map_err(|error| garbled(line, error.to_string()))?);
                }
            }
            Part::Tail => {
                if !(text.is_empty() || is_rule(text) || text == "(Path is unconstrained)") {
                    return Err(garbled(line, "not a line after the arrival".into()));
                }
            }
        }
    }

    let arrival = arrival.with_context(|| format!("the OpenSTA report of the {launch} launch gives no data arrival time"))?;
    if startpoint.as_deref() != Some(&format!("{LAUNCH} (input port)")) || endpoint.as_deref() != Some(&format!("{CAPTURE} (output port)")) {
        bail!("the OpenSTA report of the {launch} launch runs from {startpoint:?} to {endpoint:?}, not from port {LAUNCH} to port {CAPTURE}");
    }
    if path_type.as_deref() != Some("max") {
        bail!("the OpenSTA report of the {launch} launch is of path type {path_type:?}, not max");
    }
    let last = rows.last().with_context(|| format!("the OpenSTA report of the {launch} launch holds no row"))?;
    if last.point != CAPTURE || last.time != arrival {
        bail!("the OpenSTA report of the {launch} launch ends at {} {:e} s, not at its arrival at {CAPTURE}", last.point, last.time);
    }
    Ok(StaPath { rows, arrival })
}

/// Both launches' reports from the log of path.tcl. Any warning or error fails.
pub fn parse_sta_log(log: &str) -> Result<StaLog> {
    let lines: Vec<&str> = log.lines().collect();
    let marked: Vec<&str> = lines.iter().copied().filter(|line| line.starts_with("Warning") || line.starts_with("Error")).collect();
    if !marked.is_empty() {
        bail!("OpenSTA reported {} warnings or errors:\n{}", marked.len(), marked.join("\n"));
    }
    let marker = |name: &str| -> Result<usize> {
        let found: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| line.trim() == name).map(|(index, _)| index).collect();
        match found.as_slice() {
            [index] => Ok(*index),
            [] => bail!("the OpenSTA log holds no `{name}` line, so path.tcl stopped before it"),
            _ => bail!("the OpenSTA log holds {} `{name}` lines, and path.tcl prints one", found.len()),
        }
    };
    let (rise, fall, end) = (marker("@@path rise")?, marker("@@path fall")?, marker("@@path end")?);
    if !(rise < fall && fall < end) {
        bail!("the OpenSTA log holds its reports out of order");
    }
    let versions: Vec<&str> = lines[..rise].iter().filter_map(|line| line.strip_prefix("@@version ")).collect();
    let [version] = versions.as_slice() else {
        bail!("the OpenSTA log gives no single version line before its reports");
    };
    let outside = lines[..rise].iter().chain(&lines[end + 1..]).find(|line| !line.trim().is_empty() && !line.starts_with("@@version "));
    if let Some(line) = outside {
        bail!("OpenSTA log line `{}` stands outside the reports", line.trim());
    }
    Ok(StaLog {
        version: version.trim().to_string(),
        rising: parse_path(&lines[rise + 1..fall], "rising")?,
        falling: parse_path(&lines[fall + 1..end], "falling")?,
    })
}

/// OpenSTA's figures of one stage, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct StaStage {
    pub input_slew: f64,
    pub load:       f64,
    pub slew:       f64,
    pub delay:      f64,
}

/// Every stage of a report, which must follow the chain pin by pin with the chain's edges.
pub fn sta_stages(chain: &Chain, path: &StaPath, launch_rising: bool) -> Result<Vec<StaStage>> {
    let launch = edge_name(launch_rising);
    let rows: Vec<&StaRow> = path.rows.iter().filter(|row| row.point != EXTERNAL_DELAY).collect();
    let mut expected: Vec<(String, String, bool)> = vec![(LAUNCH.to_string(), LAUNCH.to_string(), launch_rising)];
    let mut input_rising = launch_rising;
    for (placed, rising) in chain.stages.iter().zip(chain.edges(launch_rising)) {
        let instance = placed.instance();
        expected.push((format!("{instance}/{}", placed.stage.input), placed.stage.full_name(), input_rising));
        expected.push((format!("{instance}/{}", placed.stage.output), placed.stage.full_name(), rising));
        input_rising = rising;
    }
    expected.push((CAPTURE.to_string(), CAPTURE.to_string(), input_rising));

    let found: Vec<String> = rows.iter().map(|row| row.point.clone()).collect();
    let wanted: Vec<String> = expected.iter().map(|(point, _, _)| point.clone()).collect();
    if found != wanted {
        bail!("OpenSTA timed the {launch} launch through {}, not through the chain's {}", found.join(" "), wanted.join(" "));
    }
    for (row, (point, kind, rising)) in rows.iter().zip(&expected) {
        if row.kind.as_deref() != Some(kind) {
            bail!("OpenSTA gives {point} of the {launch} launch as {:?}, not {kind}", row.kind);
        }
        if row.rising != *rising {
            bail!("OpenSTA times {point} {} in the {launch} launch, and the chain passes it {}", edge_name(row.rising), edge_name(*rising));
        }
    }

    let mut stages = Vec::new();
    for pair in rows[1..rows.len() - 1].chunks(2) {
        let [input, output] = pair else {
            bail!("the {launch} report holds an input pin without its output");
        };
        let (Some(input_slew), Some(load), Some(slew)) = (input.slew, output.cap, output.slew) else {
            bail!("OpenSTA gives no input slew at {} or no load and slew at {} in the {launch} launch", input.point, output.point);
        };
        stages.push(StaStage { input_slew, load, slew, delay: output.delay });
    }
    Ok(stages)
}

// ----------------------------------------------------------------------------
// ngspice measurements
// ----------------------------------------------------------------------------

/// ngspice's figures of one stage, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct TwinStage {
    pub slew:  f64,
    pub delay: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TwinLaunch {
    pub arrival: f64,
    pub stages:  Vec<TwinStage>,
}

/// Both launches of the twin from its batch log. Every stage must end its window at the
/// rail its edge leads to.
pub fn read_twin(chain: &Chain, header: &Header, log: &str) -> Result<[TwinLaunch; 2]> {
    let lines: Vec<String> = log.lines().map(str::to_string).collect();
    if let Some(line) = failure_in(&lines) {
        bail!("ngspice reported `{}`", line.trim());
    }
    let values = parse_values(&lines)?;
    let get = |name: &str| -> Result<f64> {
        values.get(name).copied().with_context(|| format!("ngspice printed no measurement {name}"))
    };
    let vdd = header.vdd();

    let mut launches = Vec::new();
    for launch_rising in [true, false] {
        let mut stages = Vec::new();
        for (placed, rising) in chain.stages.iter().zip(chain.edges(launch_rising)) {
            let instance = placed.instance();
            let delay = get(&measurement(launch_rising, &instance, "delay"))?;
            let slew = get(&measurement(launch_rising, &instance, "slew"))?;
            let end = get(&measurement(launch_rising, &instance, "end"))?;
            let rail = if rising { vdd } else { 0.0 };
            if (end - rail).abs() > RAIL_SHARE * vdd {
                bail!(
                    "{instance} ({}) ends the {} launch at {end:.3} V, not at {rail} V, so its side levels do not pass the edge",
                    placed.stage.cell,
                    edge_name(launch_rising)
                );
            }
            if slew <= 0.0 {
                bail!("{instance} slews in {slew:e} s in the {} launch", edge_name(launch_rising));
            }
            stages.push(TwinStage { slew, delay });
        }
        let arrival = get(&path_measurement(launch_rising))?;
        if arrival <= 0.0 {
            bail!("the twin's {} arrival {arrival:e} s is not a positive time", edge_name(launch_rising));
        }
        launches.push(TwinLaunch { arrival, stages });
    }
    let falling = launches.pop().expect("two launches");
    let rising = launches.pop().expect("two launches");
    Ok([rising, falling])
}

// ----------------------------------------------------------------------------
// Gate
// ----------------------------------------------------------------------------

/// One stage of one launch from both tools, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct StageDelay {
    pub instance:       String,
    pub cell:           String,
    pub rising:         bool,
    pub load:           f64,
    pub sta_input_slew: f64,
    pub sta_slew:       f64,
    pub sta_delay:      f64,
    pub spice_slew:     f64,
    pub spice_delay:    f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LaunchResult {
    pub rising: bool,
    pub sta:    f64,
    pub spice:  f64,
    pub stages: Vec<StageDelay>,
}

impl LaunchResult {
    pub fn name(&self) -> &'static str {
        edge_name(self.rising)
    }

    /// OpenSTA's arrival less ngspice's, as a share of ngspice's.
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }

    /// A value that is not a number misses.
    pub fn passes(&self) -> bool {
        (self.sta - self.spice).abs() <= LIMIT * self.spice
    }

    pub fn describe(&self) -> String {
        format!(
            "the {} launch arrives at {:.3} ps in OpenSTA and {:.3} ps in ngspice, {:+.2}%",
            self.name(),
            self.sta * 1e12,
            self.spice * 1e12,
            100.0 * self.error()
        )
    }
}

fn magnitude(launch: &LaunchResult) -> f64 {
    let error = launch.error().abs();
    if error.is_nan() {
        f64::INFINITY
    } else {
        error
    }
}

/// The launch with the largest error; one that is not a number counts as the largest.
pub fn worst(launches: &[LaunchResult]) -> Option<&LaunchResult> {
    launches.iter().max_by(|a, b| magnitude(a).total_cmp(&magnitude(b)))
}

/// Fails when a launch's arrivals differ by more than the limit, naming the worst first.
pub fn gate(launches: &[LaunchResult]) -> Result<()> {
    if launches.is_empty() {
        bail!("the timed-paths gate has no launch to judge");
    }
    let mut missed: Vec<&LaunchResult> = launches.iter().filter(|launch| !launch.passes()).collect();
    missed.sort_by(|a, b| magnitude(b).total_cmp(&magnitude(a)));
    if let Some((first, rest)) = missed.split_first() {
        let mut message = format!("timed-paths gate missed: {}, past the limit of {:.0}%", first.describe(), 100.0 * LIMIT);
        for other in rest {
            message += &format!("; {} also misses", other.describe());
        }
        bail!(message);
    }
    Ok(())
}

fn combine(chain: &Chain, launch_rising: bool, sta_path: &StaPath, sta: &[StaStage], twin: &TwinLaunch) -> LaunchResult {
    let stages = chain
        .stages
        .iter()
        .zip(chain.edges(launch_rising))
        .zip(sta.iter().zip(&twin.stages))
        .map(|((placed, rising), (timed, simulated))| StageDelay {
            instance: placed.instance(),
            cell: placed.stage.cell.to_string(),
            rising,
            load: timed.load,
            sta_input_slew: timed.input_slew,
            sta_slew: timed.slew,
            sta_delay: timed.delay,
            spice_slew: simulated.slew,
            spice_delay: simulated.delay,
        })
        .collect();
    LaunchResult { rising: launch_rising, sta: sta_path.arrival, spice: twin.arrival, stages }
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

pub struct Options<'a> {
    pub library:  &'a Path,
    pub build:    &'a Path,
    pub pdk_root: &'a Path,
    pub kit:      &'a str,
    pub sta:      &'a str,
    pub ngspice:  &'a str,
    pub command:  &'a str,
}

pub struct Outcome {
    pub corner:   String,
    pub chain:    Chain,
    pub launches: Vec<LaunchResult>,
    pub report:   PathBuf,
}

/// A program path is taken from the working folder, not from the paths folder.
fn program_path(program: &str) -> Result<String> {
    if program.contains('/') {
        Ok(std::fs::canonicalize(program).with_context(|| format!("cannot find {program}"))?.display().to_string())
    } else {
        Ok(program.to_string())
    }
}

/// Runs `program` in `folder` with stdout and stderr in `log`, and returns the log.
fn run_program(program: &str, args: &[&str], folder: &Path, log: &str) -> Result<String> {
    let path = folder.join(log);
    let file = std::fs::File::create(&path).with_context(|| format!("cannot write {}", path.display()))?;
    let errors = file.try_clone().with_context(|| format!("cannot share {}", path.display()))?;
    let mut child = Command::new(program)
        .args(args)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(file)
        .stderr(errors)
        .spawn()
        .with_context(|| format!("cannot start {program}"))?;

    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().with_context(|| format!("waiting for {program}"))? {
            break status;
        }
        if started.elapsed() > PROGRAM_LIMIT {
            child.kill().ok();
            child.wait().ok();
            bail!("{program} ran longer than {} s and was stopped", PROGRAM_LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(20));
    };

    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    if let Some(signal) = status.signal() {
        bail!("{program} crashed with signal {signal}");
    }
    if !status.success() {
        let tail: Vec<&str> = text.lines().rev().take(10).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("{program} failed with {status}:\n{}", tail.join("\n"));
    }
    Ok(text)
}

fn library_cells(library: &WrittenLibrary) -> Result<Vec<String>> {
    library
        .root
        .groups("cell")
        .map(|cell| cell.name().map(str::to_string).with_context(|| format!("line {}: cell without a name", cell.line)))
        .collect()
}

/// Builds the chain from the cells of the library, writes the netlist, the Tcl wrapper and
/// the twin to BUILD/paths/CORNER, runs OpenSTA and ngspice, and writes the report there.
/// The gate itself is judged by `gate`.
pub fn run(options: &Options) -> Result<Outcome> {
    let written = WrittenLibrary::read(options.library)?;
    let chain = Chain::of_cells(&library_cells(&written)?).with_context(|| format!("library {}", options.library.display()))?;
    for placed in &chain.stages {
        let stage = &placed.stage;
        written
            .timing_table(&stage.full_name(), stage.output, stage.input, stage.sense(), "cell_rise")
            .with_context(|| format!("library {}", options.library.display()))?;
    }

    let corner = written.header.operating_conditions.name.clone();
    let kit = Kit::open(options.pdk_root, options.kit, &corner)?;
    let folder = options.build.join("paths").join(&corner);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for stale in [STA_LOG, NGSPICE_LOG, REPORT_FILE] {
        match std::fs::remove_file(folder.join(stale)) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", folder.join(stale).display()));
            }
            _ => {}
        }
    }

    // files of both runs
    let absolute = std::fs::canonicalize(options.library).with_context(|| format!("cannot resolve {}", options.library.display()))?;
    let library_text = absolute.to_str().with_context(|| format!("{} is not valid UTF-8", absolute.display()))?;
    let (netlist, deck) = chain_files(&chain, &kit, &written.header)?;
    let write = |name: &str, text: &str| -> Result<()> {
        std::fs::write(folder.join(name), text).with_context(|| format!("cannot write {}", folder.join(name).display()))
    };
    write(NETLIST_FILE, &netlist)?;
    write(SCRIPT_FILE, SCRIPT)?;
    write(WRAPPER_FILE, &wrapper(&chain, library_text)?)?;
    write(TWIN_FILE, &deck)?;

    // OpenSTA first, which takes a second and fails early
    let sta_log = run_program(&program_path(options.sta)?, &["-no_init", "-no_splash", "-exit", WRAPPER_FILE], &folder, STA_LOG)?;
    let timed = parse_sta_log(&sta_log).with_context(|| format!("OpenSTA log {}", folder.join(STA_LOG).display()))?;
    let sta_rising = sta_stages(&chain, &timed.rising, true)?;
    let sta_falling = sta_stages(&chain, &timed.falling, false)?;

    let spice_log = run_program(&program_path(options.ngspice)?, &["-b", TWIN_FILE], &folder, NGSPICE_LOG)?;
    let [twin_rising, twin_falling] =
        read_twin(&chain, &written.header, &spice_log).with_context(|| format!("ngspice log {}", folder.join(NGSPICE_LOG).display()))?;
    let ngspice_version = spice_log.lines().find_map(|line| line.split_whitespace().find(|word| word.starts_with("ngspice-")));

    let launches = vec![
        combine(&chain, true, &timed.rising, &sta_rising, &twin_rising),
        combine(&chain, false, &timed.falling, &sta_falling, &twin_falling),
    ];
    let report = folder.join(REPORT_FILE);
    let context = ReportContext {
        corner: &corner,
        library: options.library,
        kit: &kit,
        header: &written.header,
        sta_version: &timed.version,
        ngspice_version: ngspice_version.unwrap_or("ngspice"),
        command: options.command,
    };
    let text = report_text(&context, &chain, &launches)?;
    std::fs::write(&report, text).with_context(|| format!("cannot write {}", report.display()))?;
    Ok(Outcome { corner, chain, launches, report })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub struct ReportContext<'a> {
    pub corner:          &'a str,
    pub library:         &'a Path,
    pub kit:             &'a Kit,
    pub header:          &'a Header,
    pub sta_version:     &'a str,
    pub ngspice_version: &'a str,
    pub command:         &'a str,
}

fn ps(time: f64) -> String {
    format!("{:.3}", time * 1e12)
}

fn verdict(launch: &LaunchResult) -> &'static str {
    if launch.passes() {
        "pass"
    } else {
        "miss"
    }
}

/// Sentence naming the dropped cells, or None.
pub fn dropped_text(chain: &Chain) -> Option<String> {
    match chain.dropped.as_slice() {
        [] => None,
        [cell] => Some(format!("{cell} is not in the library, so its stage is left out of the chain.")),
        cells => Some(format!("{} are not in the library, so their stages are left out of the chain.", cells.join(", "))),
    }
}

pub fn report_text(context: &ReportContext, chain: &Chain, launches: &[LaunchResult]) -> Result<String> {
    let levels = Levels::from_header(context.header)?;
    let launch_times = Launches::new(&levels);
    let mut text = format!("# Ebbwatt timed paths, {}\n\n", context.corner);
    text += &format!("Generated by `{}`. Every figure below comes from that run.\n\n", context.command);

    text += "## 1 Chain\n\n";
    text += &format!(
        "OpenSTA {} timed {NETLIST_FILE} on the library {} with sta/path.tcl, and {} ran its transistor twin {TWIN_FILE} on the \
         kit's models (section {}) and plain netlists. The stages are listed in the following table with the edge of each output \
         in the rising launch, which the falling launch reverses.\n\n",
        context.sta_version,
        context.library.display(),
        context.ngspice_version,
        context.kit.model_section
    );
    text += "| Stage | Cell | Arc | Side inputs | Sense | Output edge, rising launch |\n";
    text += "|-------|------|-----|-------------|-------|----------------------------|\n";
    for (placed, rising) in chain.stages.iter().zip(chain.edges(true)) {
        let stage = &placed.stage;
        text += &format!(
            "| {} | {} | {} to {} | {} | {} | {} |\n",
            placed.instance(),
            stage.cell,
            stage.input,
            stage.output,
            sides_text(stage),
            if stage.inverting { "inverting" } else { "non-inverting" },
            edge_name(rising)
        );
    }
    text += "\n";
    if let Some(sentence) = dropped_text(chain) {
        text += &format!("{sentence}\n\n");
    }
    text += &format!(
        "The input is an ideal ramp of {:.1} ps between the library's slew thresholds ({:.1} ps full swing). Every internal net \
         carries the next stage's input and {:.1} fF of wire, and {CAPTURE} carries {:.1} fF. OpenSTA takes the input's capacitance \
         from the library, and the twin has the transistors' own gates. Side inputs are held by set_case_analysis in OpenSTA and \
         tied to the rails in the twin. The twin steps at most {:.1} ps with reltol 1e-4, and each launch has a window of {:.0} ns.\n\n",
        INPUT_SLEW * 1e12,
        launch_times.ramp * 1e12,
        WIRE_CAPACITANCE * 1e15,
        OUTPUT_LOAD * 1e15,
        launch_times.step * 1e12,
        WINDOW * 1e9
    );

    text += "## 2 Arrivals\n\n";
    text += &format!(
        "The arrival at {CAPTURE} is compared in the following table. The gate allows {:.0}% of the ngspice arrival.\n\n",
        100.0 * LIMIT
    );
    text += "| Launch | OpenSTA (ps) | ngspice (ps) | Error | Result |\n|--------|--------------|--------------|-------|--------|\n";
    for launch in launches {
        text += &format!("| {} | {} | {} | {:+.2}% | {} |\n", launch.name(), ps(launch.sta), ps(launch.spice), 100.0 * launch.error(), verdict(launch));
    }
    text += "\n";

    text += "## 3 Stages\n\n";
    text += "The delay of every stage, from 50% of its input to 50% of its output, is given in the following table with OpenSTA's \
             load and both tools' output slews.\n\n";
    text += "| Launch | Stage | Cell | Output edge | Load (fF) | Delay, OpenSTA (ps) | Delay, ngspice (ps) | Difference (ps) | Slew, OpenSTA (ps) | Slew, ngspice (ps) |\n";
    text += "|--------|-------|------|-------------|-----------|---------------------|---------------------|-----------------|--------------------|--------------------|\n";
    for launch in launches {
        for stage in &launch.stages {
            text += &format!(
                "| {} | {} | {} | {} | {:.3} | {} | {} | {:+.3} | {} | {} |\n",
                launch.name(),
                stage.instance,
                stage.cell,
                edge_name(stage.rising),
                stage.load * 1e15,
                ps(stage.sta_delay),
                ps(stage.spice_delay),
                (stage.sta_delay - stage.spice_delay) * 1e12,
                ps(stage.sta_slew),
                ps(stage.spice_slew)
            );
        }
    }
    Ok(text)
}

/// Arrivals and stage delays, for the terminal.
pub fn summary(outcome: &Outcome) -> String {
    let mut lines = vec![format!("{TOP} at {}: {}", outcome.corner, outcome.chain.describe())];
    if let Some(sentence) = dropped_text(&outcome.chain) {
        lines.push(sentence);
    }
    lines.push(format!("  {:<8} {:>12} {:>12} {:>9}", "launch", "OpenSTA ps", "ngspice ps", "error"));
    for launch in &outcome.launches {
        lines.push(format!("  {:<8} {:>12} {:>12} {:>+8.2}%", launch.name(), ps(launch.sta), ps(launch.spice), 100.0 * launch.error()));
    }
    lines.push(format!("  {:<8} {:<6} {:<9} {:<8} {:>12} {:>12}", "launch", "stage", "cell", "edge", "OpenSTA ps", "ngspice ps"));
    for launch in &outcome.launches {
        for stage in &launch.stages {
            lines.push(format!(
                "  {:<8} {:<6} {:<9} {:<8} {:>12} {:>12}",
                launch.name(),
                stage.instance,
                stage.cell,
                edge_name(stage.rising),
                ps(stage.sta_delay),
                ps(stage.spice_delay)
            ));
        }
    }
    lines.join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    const STA_LOG_TEXT: &str = include_str!("../../tests/cases/path_chain_sta.txt");
    const NGSPICE_LOG_TEXT: &str = include_str!("../../tests/cases/path_chain_ngspice.txt");

    // 2^-35 s, about 29 ps; 10% of ten units is exactly one unit in binary
    const UNIT: f64 = 1.0 / 34_359_738_368.0;

    fn names(short: &[&str]) -> Vec<String> {
        short.iter().map(|cell| format!("{CELL_PREFIX}{cell}")).collect()
    }

    /// The chain of the recorded logs, which the library without fa_1 gives.
    fn recorded_chain() -> Chain {
        Chain::of_cells(&names(&["clkinv_8", "xnor2_1", "a221oi_1", "mux2i_2", "inv_1"])).unwrap()
    }

    fn header() -> Header {
        Header::parse(include_str!("../../tests/cases/small_header.lib")).unwrap()
    }

    fn kit() -> Kit {
        Kit {
            name: "sky130A".into(),
            corner: "tt_025C_1v80".into(),
            model_section: "tt".into(),
            models: PathBuf::from("/pdk/sky130.lib.spice"),
            netlist: PathBuf::from("/pdk/sky130_fd_sc_hd.spice"),
            liberty: PathBuf::new(),
            lef: PathBuf::new(),
        }
    }

    fn kit_ports() -> BTreeMap<String, Vec<String>> {
        [
            ("clkinv_8", "A VGND VNB VPB VPWR Y"),
            ("xnor2_1", "A B VGND VNB VPB VPWR Y"),
            ("a221oi_1", "A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y"),
            ("mux2i_2", "A0 A1 S VGND VNB VPB VPWR Y"),
            ("fa_1", "A B CIN VGND VNB VPB VPWR COUT SUM"),
        ]
        .into_iter()
        .map(|(cell, ports)| (cell.to_string(), ports.split_whitespace().map(str::to_string).collect()))
        .collect()
    }

    fn launch(rising: bool, sta: f64, spice: f64) -> LaunchResult {
        LaunchResult { rising, sta, spice, stages: vec![] }
    }

    // ------------------------------------------------------------------------
    // Chain
    // ------------------------------------------------------------------------

    #[test]
    fn full_chain_nets_and_edges() {
        let chain = Chain::full();
        let nets: Vec<(&str, &str)> = chain.stages.iter().map(|p| (p.from.as_str(), p.to.as_str())).collect();
        assert_eq!(nets, [("in", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "n4"), ("n4", "out")]);
        assert!(chain.dropped.is_empty());
        assert_eq!(chain.edges(true), [false, true, false, true, true]);
        assert_eq!(chain.edges(false), [true, false, true, false, false]);
        assert_eq!(chain.internal_nets(), ["n1", "n2", "n3", "n4"]);
    }

    #[test]
    fn a_cell_left_out_drops_its_stage_and_is_named() {
        let chain = recorded_chain();
        assert_eq!(chain.dropped, ["fa_1"]);
        assert_eq!(chain.stages.last().unwrap().to, "out");
        assert_eq!(chain.edges(true), [false, true, false, true]);
        assert_eq!(dropped_text(&chain).unwrap(), "fa_1 is not in the library, so its stage is left out of the chain.");

        // a stage inside the chain: its neighbours join and keep their instance names
        let chain = Chain::of_cells(&names(&["clkinv_8", "a221oi_1", "mux2i_2", "fa_1"])).unwrap();
        assert_eq!(chain.dropped, ["xnor2_1"]);
        let placed: Vec<(String, &str, &str)> = chain.stages.iter().map(|p| (p.instance(), p.from.as_str(), p.to.as_str())).collect();
        assert_eq!(placed, [("u1".into(), "in", "n1"), ("u3".into(), "n1", "n3"), ("u4".into(), "n3", "n4"), ("u5".into(), "n4", "out")]);
        assert_eq!(chain.edges(true), [false, true, false, false]);

        let chain = Chain::of_cells(&names(&["clkinv_8"])).unwrap();
        assert_eq!(dropped_text(&chain).unwrap(), "xnor2_1, a221oi_1, mux2i_2, fa_1 are not in the library, so their stages are left out of the chain.");
        assert!(chain.ties().is_empty());
        assert!(!verilog(&chain).contains("tie_"));
        assert!(!verilog(&chain).contains("wire"));
    }

    #[test]
    fn a_library_without_any_chain_cell_fails() {
        let error = Chain::of_cells(&names(&["inv_1", "buf_1"])).unwrap_err().to_string();
        assert!(error.contains("none of the chain's cells"), "{error}");
        assert!(error.contains("clkinv_8") && error.contains("fa_1"), "{error}");
    }

    #[test]
    fn netlist_ties_side_inputs_to_ports() {
        let text = verilog(&recorded_chain());
        assert!(text.contains("module path_chain (in, tie_high, tie_low, out);"), "{text}");
        assert!(text.contains("    wire   n1, n2, n3;\n"), "{text}");
        assert!(
            text.contains("sky130_fd_sc_hd__a221oi_1 u3 (.A1(n2), .A2(tie_high), .B1(tie_high), .B2(tie_low), .C1(tie_low), .Y(n3));"),
            "{text}"
        );
        assert!(text.contains("sky130_fd_sc_hd__mux2i_2  u4 (.A0(n3), .A1(tie_high), .S(tie_low), .Y(out));"), "{text}");
        assert!(!text.contains("fa_1"), "{text}");
    }

    #[test]
    fn wrapper_sets_every_variable_of_the_script() {
        let text = wrapper(&recorded_chain(), "/lib/x.lib").unwrap();
        for line in [
            "set liberty     {/lib/x.lib}",
            "set input_slew  0.100000",
            "set output_load 0.005000",
            "set wire_loads  {n1 0.002000 n2 0.002000 n3 0.002000}",
            "set case_values {tie_high 1 tie_low 0}",
            "source path.tcl",
        ] {
            assert!(text.contains(line), "{line}\n{text}");
        }
        for variable in ["liberty", "netlist", "top", "launch", "capture", "input_slew", "output_load", "wire_loads", "case_values"] {
            assert!(SCRIPT.contains(&format!("${variable}")), "{variable}");
        }
        assert!(wrapper(&recorded_chain(), "/lib/{x}.lib").is_err());
    }

    // ------------------------------------------------------------------------
    // Twin
    // ------------------------------------------------------------------------

    #[test]
    fn twin_ties_sides_to_the_rails_and_measures_every_stage() {
        let text = twin(&Chain::full(), &kit(), &header(), &kit_ports()).unwrap();
        assert!(text.starts_with("* path_chain.sp : transistor twin"), "{text}");
        assert!(text.contains(".lib \"/pdk/sky130.lib.spice\" tt\n.include \"/pdk/sky130_fd_sc_hd.spice\"\n.option scale=1e-6 reltol=1e-4"));
        assert!(text.contains("Xu3 n2 vpwr vpwr vgnd vgnd vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__a221oi_1\n"), "{text}");
        assert!(text.contains("Xu5 n4 vgnd vpwr vgnd vgnd vpwr vpwr out u5_sum sky130_fd_sc_hd__fa_1\n"), "{text}");
        assert!(text.contains("Cn4 n4 0 2.000000000e-15\nCout out 0 5.000000000e-15\n"), "{text}");
        // 100 ps between 20% and 80% is 166.7 ps of full swing, and the step is 5 ps
        assert!(text.contains("PWL(0.000000000e0 0 2.000000000e-10 0 3.666666667e-10 1.8 "), "{text}");
        assert!(text.contains("tran 5.000000000e-12 "), "{text}");
        assert!(text.contains("meas tran rise_u2_delay trig v(n1) val=0.9 fall=1 td=0.000000000e0 targ v(n2) val=0.9 rise=1"), "{text}");
        assert!(text.contains("meas tran fall_u5_slew trig v(out) val=1.44 fall=1"), "{text}");
        for launch_rising in [true, false] {
            for position in 1..=5 {
                for what in ["delay", "slew", "end"] {
                    assert!(text.contains(&format!("meas tran {} ", measurement(launch_rising, &format!("u{position}"), what))));
                }
            }
            assert!(text.contains(&format!("meas tran {} ", path_measurement(launch_rising))));
        }
        assert!(!text.contains(" m="), "{text}");
    }

    #[test]
    fn twin_refuses_a_port_it_cannot_place() {
        let mut ports = kit_ports();
        ports.get_mut("fa_1").unwrap().push("EXTRA".into());
        let error = twin(&Chain::full(), &kit(), &header(), &ports).unwrap_err().to_string();
        assert!(error.contains("port EXTRA of fa_1"), "{error}");

        let mut ports = kit_ports();
        ports.get_mut("mux2i_2").unwrap().retain(|port| port != "S");
        let error = twin(&Chain::full(), &kit(), &header(), &ports).unwrap_err().to_string();
        assert!(error.contains("mux2i_2 has no port S"), "{error}");
    }

    #[test]
    fn recorded_twin_log_reads_back() {
        let [rising, falling] = read_twin(&recorded_chain(), &header(), NGSPICE_LOG_TEXT).unwrap();
        assert_eq!(rising.arrival, 3.816855e-10);
        assert_eq!(falling.arrival, 4.390768e-10);
        assert_eq!(rising.stages.len(), 4);
        assert_eq!(falling.stages[2], TwinStage { slew: 2.797846e-10, delay: 2.689031e-10 });
        let sum: f64 = rising.stages.iter().map(|stage| stage.delay).sum();
        assert!((sum - rising.arrival).abs() < 1e-15, "{sum:e}");
    }

    #[test]
    fn missing_or_garbled_measurement_fails() {
        let without: String = NGSPICE_LOG_TEXT.lines().filter(|line| !line.starts_with("fall_u3_delay")).map(|line| format!("{line}\n")).collect();
        let error = read_twin(&recorded_chain(), &header(), &without).unwrap_err().to_string();
        assert!(error.contains("ngspice printed no measurement fall_u3_delay"), "{error}");

        let without: String = NGSPICE_LOG_TEXT.lines().filter(|line| !line.starts_with("rise_path")).map(|line| format!("{line}\n")).collect();
        let error = read_twin(&recorded_chain(), &header(), &without).unwrap_err().to_string();
        assert!(error.contains("rise_path"), "{error}");

        let garbled = NGSPICE_LOG_TEXT.replace("rise_u2_slew        =  1.179188e-10", "rise_u2_slew        =  1.17x188e-10");
        assert!(read_twin(&recorded_chain(), &header(), &garbled).is_err());

        let failed = NGSPICE_LOG_TEXT.replace("ngspice-45 done", "Error: measure  fall_u4_delay  :  out of interval");
        let error = read_twin(&recorded_chain(), &header(), &failed).unwrap_err().to_string();
        assert!(error.contains("out of interval"), "{error}");
    }

    #[test]
    fn a_stage_that_ends_off_its_rail_fails() {
        let stuck = NGSPICE_LOG_TEXT.replace("rise_u3_end         =  7.545980e-05", "rise_u3_end         =  1.200000e+00");
        let error = read_twin(&recorded_chain(), &header(), &stuck).unwrap_err().to_string();
        assert!(error.contains("u3 (a221oi_1) ends the rising launch at 1.200 V, not at 0 V"), "{error}");
    }

    // ------------------------------------------------------------------------
    // OpenSTA report
    // ------------------------------------------------------------------------

    #[test]
    fn recorded_sta_log_reads_back() {
        let log = parse_sta_log(STA_LOG_TEXT).unwrap();
        assert_eq!(log.version, "3.1.0");
        assert_eq!(log.rising.arrival, 0.380500 * NS);
        assert_eq!(log.falling.arrival, 0.464364 * NS);
        let row = log.rising.rows.iter().find(|row| row.point == "u3/Y").unwrap();
        assert_eq!(row.cap, Some(0.006110 * PF));
        assert_eq!(row.slew, Some(0.080582 * NS));
        assert_eq!(row.delay, 0.104026 * NS);
        assert!(!row.rising);
        assert_eq!(row.kind.as_deref(), Some("sky130_fd_sc_hd__a221oi_1"));
        let input = log.rising.rows.iter().find(|row| row.point == "u3/A1").unwrap();
        assert_eq!((input.cap, input.slew), (None, Some(0.123145 * NS)));

        let stages = sta_stages(&recorded_chain(), &log.falling, false).unwrap();
        assert_eq!(stages.len(), 4);
        assert_eq!(stages[2], StaStage { input_slew: 0.044507 * NS, load: 0.006113 * PF, slew: 0.283719 * NS, delay: 0.270504 * NS });
    }

    #[test]
    fn missing_arrival_fails() {
        // the falling launch without its arrival line
        let (head, tail) = STA_LOG_TEXT.split_at(STA_LOG_TEXT.find("@@path fall").unwrap());
        let cut: String = tail.lines().filter(|line| !line.contains("data arrival time")).map(|line| format!("{line}\n")).collect();
        let error = parse_sta_log(&format!("{head}{cut}")).unwrap_err().to_string();
        assert!(error.contains("the OpenSTA report of the falling launch gives no data arrival time"), "{error}");

        let none = format!("{head}@@path fall\nNo paths found.\n\n@@path end\n");
        let error = parse_sta_log(&none).unwrap_err().to_string();
        assert!(error.contains("no path from in to out for the falling launch"), "{error}");

        let stopped = &STA_LOG_TEXT[..STA_LOG_TEXT.find("@@path fall").unwrap()];
        let error = parse_sta_log(stopped).unwrap_err().to_string();
        assert!(error.contains("no `@@path fall` line"), "{error}");
    }

    #[test]
    fn garbled_report_line_fails() {
        for (from, to, why) in [
            ("0.006110    0.080582    0.104026", "0.006110    0.080582    0.10x026", "`0.10x026` is not a number"),
            ("0.006110    0.080582    0.104026", "0.006110    0.080582   0.104026 ", "stands under no column"),
            ("0.104026    0.264166 v u3/Y", "0.104026    0.264166 u3/Y", "no edge"),
            ("v u3/Y (sky130_fd_sc_hd__a221oi_1)", "v u3/Y sky130_fd_sc_hd__a221oi_1", "names no pin"),
            ("0.380500   data arrival time", "0.38O500   data arrival time", "`0.38O500` is not a number"),
            ("(Path is unconstrained)", "(Path is constrained)", "not a line after the arrival"),
            ("Path Type: max", "Path Typ: max", "not a line of the report's head"),
        ] {
            assert!(STA_LOG_TEXT.contains(from), "{from}");
            let error = format!("{:#}", parse_sta_log(&STA_LOG_TEXT.replacen(from, to, 1)).unwrap_err());
            assert!(error.contains("garbled") && error.contains(why), "{to}: {error}");
        }
        let error = parse_sta_log(&STA_LOG_TEXT.replace("Path Type: max", "Path Type: min")).unwrap_err().to_string();
        assert!(error.contains("not max"), "{error}");
        let error = parse_sta_log(&STA_LOG_TEXT.replacen("0.380500   data", "0.380501   data", 1)).unwrap_err().to_string();
        assert!(error.contains("not at its arrival"), "{error}");
    }

    #[test]
    fn warnings_and_stray_lines_fail() {
        let warned = format!("Warning 198: path_chain.v line 11, module sky130_fd_sc_hd__fa_1 not found.\n{STA_LOG_TEXT}");
        let error = parse_sta_log(&warned).unwrap_err().to_string();
        assert!(error.contains("1 warnings or errors"), "{error}");
        let failed = format!("{STA_LOG_TEXT}Error: 1570 No network has been linked.\n");
        assert!(parse_sta_log(&failed).is_err());
        let stray = format!("{STA_LOG_TEXT}something else\n");
        let error = parse_sta_log(&stray).unwrap_err().to_string();
        assert!(error.contains("stands outside the reports"), "{error}");
        let error = parse_sta_log(&STA_LOG_TEXT.replace("@@version 3.1.0\n", "")).unwrap_err().to_string();
        assert!(error.contains("version"), "{error}");
    }

    #[test]
    fn report_off_the_chain_fails() {
        let log = parse_sta_log(STA_LOG_TEXT).unwrap();
        let error = sta_stages(&recorded_chain(), &log.rising, false).unwrap_err().to_string();
        assert!(error.contains("OpenSTA times in rising in the falling launch"), "{error}");

        let chain = Chain::of_cells(&names(&["clkinv_8", "xnor2_1", "mux2i_2"])).unwrap();
        let error = sta_stages(&chain, &log.rising, true).unwrap_err().to_string();
        assert!(error.contains("not through the chain's"), "{error}");

        let swapped = STA_LOG_TEXT.replacen("u3/Y (sky130_fd_sc_hd__a221oi_1)", "u3/Y (sky130_fd_sc_hd__a211oi_1)", 1);
        let log = parse_sta_log(&swapped).unwrap();
        let error = sta_stages(&recorded_chain(), &log.rising, true).unwrap_err().to_string();
        assert!(error.contains("not sky130_fd_sc_hd__a221oi_1"), "{error}");
    }

    // ------------------------------------------------------------------------
    // Gate
    // ------------------------------------------------------------------------

    #[test]
    fn gate_exactly_at_ten_percent_passes_and_just_past_fails() {
        for rising in [true, false] {
            for (at, past) in [(11.0 * UNIT, (11.0 * UNIT).next_up()), (9.0 * UNIT, (9.0 * UNIT).next_down())] {
                let limit = launch(rising, at, 10.0 * UNIT);
                assert_eq!(limit.error().abs(), LIMIT);
                assert!(gate(&[limit]).is_ok(), "{at:e}");
                let error = gate(&[launch(rising, past, 10.0 * UNIT)]).unwrap_err().to_string();
                assert!(error.contains(&format!("the {} launch", edge_name(rising))), "{error}");
                assert!(error.contains("past the limit of 10%"), "{error}");
            }
        }
    }

    #[test]
    fn unequal_errors_in_both_orders_name_the_worst() {
        let rising = launch(true, 10.5 * UNIT, 10.0 * UNIT);
        let falling = launch(false, 9.2 * UNIT, 10.0 * UNIT);
        for pair in [[rising.clone(), falling.clone()], [falling.clone(), rising.clone()]] {
            assert!(!worst(&pair).unwrap().rising);
            assert!(gate(&pair).is_ok());
        }

        // both past the limit: the larger error leads the message
        let rising = launch(true, 12.0 * UNIT, 10.0 * UNIT);
        let falling = launch(false, 8.5 * UNIT, 10.0 * UNIT);
        for pair in [[rising.clone(), falling.clone()], [falling.clone(), rising.clone()]] {
            assert!(worst(&pair).unwrap().rising);
            let error = gate(&pair).unwrap_err().to_string();
            assert!(error.starts_with("timed-paths gate missed: the rising launch"), "{error}");
            assert!(error.contains("+20.00%") && error.contains("the falling launch") && error.contains("-15.00%"), "{error}");
        }

        // one past the limit, the other inside: only the miss is named
        let inside = launch(true, 10.9 * UNIT, 10.0 * UNIT);
        let past = launch(false, 11.5 * UNIT, 10.0 * UNIT);
        for pair in [[inside.clone(), past.clone()], [past.clone(), inside.clone()]] {
            let error = gate(&pair).unwrap_err().to_string();
            assert!(error.contains("the falling launch") && !error.contains("rising"), "{error}");
        }
    }

    #[test]
    fn an_arrival_that_is_not_a_number_misses() {
        let broken = launch(false, f64::NAN, 10.0 * UNIT);
        let good = launch(true, 10.5 * UNIT, 10.0 * UNIT);
        assert!(!broken.passes());
        assert!(gate(&[good.clone(), broken.clone()]).is_err());
        assert!(!worst(&[good, broken]).unwrap().rising);
        assert!(gate(&[]).is_err());
    }

    #[test]
    fn report_names_the_dropped_cell_and_every_stage() {
        let chain = recorded_chain();
        let log = parse_sta_log(STA_LOG_TEXT).unwrap();
        let [twin_rising, twin_falling] = read_twin(&chain, &header(), NGSPICE_LOG_TEXT).unwrap();
        let launches = vec![
            combine(&chain, true, &log.rising, &sta_stages(&chain, &log.rising, true).unwrap(), &twin_rising),
            combine(&chain, false, &log.falling, &sta_stages(&chain, &log.falling, false).unwrap(), &twin_falling),
        ];
        let (kit, header) = (kit(), header());
        let context = ReportContext {
            corner: "tt_025C_1v80",
            library: Path::new("build/lib/x.lib"),
            kit: &kit,
            header: &header,
            sta_version: "3.1.0",
            ngspice_version: "ngspice-45",
            command: "ebbwatt paths --library build/lib/x.lib",
        };
        let text = report_text(&context, &chain, &launches).unwrap();
        assert!(text.contains("Generated by `ebbwatt paths --library build/lib/x.lib`"), "{text}");
        assert!(text.contains("fa_1 is not in the library, so its stage is left out of the chain."), "{text}");
        assert!(text.contains("| u3 | a221oi_1 | A1 to Y | A2=1 B1=1 B2=0 C1=0 | inverting | falling |"), "{text}");
        assert!(text.contains("| rising | 380.500 | 381.685 | -0.31% | pass |"), "{text}");
        assert!(text.contains("| falling | 464.364 | 439.077 | +5.76% | pass |"), "{text}");
        assert!(text.contains("| falling | u3 | a221oi_1 | rising | 6.113 | 270.504 | 268.903 | +1.601 | 283.719 | 279.785 |"), "{text}");
        assert_eq!(text.matches("| rising | u").count() + text.matches("| falling | u").count(), 8);
    }
}
