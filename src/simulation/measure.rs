// ============================================================================
// simulation/measure.rs : delay, slew, toggle energy and pin charge
// ============================================================================

use crate::kit::header::Header;
use crate::simulation::deck::{self, input_source, node, spice_number};
use crate::simulation::logic::{Event, Sense};
use crate::simulation::netlist;
use crate::simulation::ngspice::Answer;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// Settling rule of a toggle window
pub const SETTLE_SLEWS: f64 = 5.0;
pub const SETTLE_EXTRA: f64 = 0.5e-9;
pub const SETTLE_SHARE: f64 = 0.01;

// Steps before the window's end at which the settle current's mean ends, and its length
pub const SETTLE_GUARD_STEPS: f64 = 2.0;
pub const SETTLE_MEAN_STEPS: f64 = 4.0;
pub const STEP_CAP: f64 = 5e-12;
pub const STEP_PER_SLEW: f64 = 20.0;
pub const START: f64 = 0.2e-9;

// An output must end a toggle this close to its rail, as a share of the supply.
pub const RAIL_SHARE: f64 = 0.1;

// Edge runs from the DC state: the ramp starts this many steps in, and the window after it
// lasts EDGE_SPANS times the edge's expected span (its delay where positive, plus its
// output slew) plus EDGE_EXTRA.
pub const EDGE_LEAD_STEPS: f64 = 10.0;
pub const EDGE_SPANS: f64 = 1.25;
pub const EDGE_EXTRA: f64 = 0.05e-9;

// Held-out energy bound, max(5% of the energy, 1 fJ)
pub const ENERGY_BOUND_SHARE: f64 = 0.05;
pub const ENERGY_BOUND_FLOOR: f64 = 1e-15;

// The load energy still owed at a window's end, V_dd·C·|V_end - rail| summed over
// the switching outputs, must stay below this share of the held-out bound. The 1%
// current rule alone let a cut window lose 22 fJ of clkinv_8's rising energy.
pub const RESIDUAL_SHARE: f64 = 0.1;

// Meter agreement gate on internal energy
pub const METER_SHARE: f64 = 0.005;
pub const METER_FLOOR: f64 = 0.05e-15;

// Supplies whose energy a toggle counts
pub const METERED_SUPPLIES: [&str; 2] = ["VPWR", "VPB"];

// Disable bench: a pull to the other rail, fed from its own source and switched in at the
// enable pin's 50% crossing, takes the released output; the delay ends at a move of this
// share of the swing, and the window lasts this many time constants of the pull.
pub const RELEASE_PULL: f64 = 10e3;
pub const RELEASE_MOVE: f64 = 0.1;
pub const RELEASE_TIME_CONSTANTS: f64 = 10.0;

// Resistance of the ramp that drives a three-state output with its driver off
pub const RAMP_RESISTANCE: f64 = 1e-3;

// ----------------------------------------------------------------------------
// Voltage levels from the library header
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub vdd: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_low_rise: f64,
    pub slew_high_rise: f64,
    pub slew_low_fall: f64,
    pub slew_high_fall: f64,
    /// Share of the full swing between the slew thresholds (0.6 for 20% to 80%).
    pub ramp_share: f64,
}

impl Levels {
    pub fn from_header(header: &Header) -> Result<Levels> {
        let vdd = header.vdd();
        let share_rise = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
        let share_fall = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0;
        if (share_rise - share_fall).abs() > 1e-9 {
            bail!("rise and fall slew thresholds span different shares of the swing ({share_rise}, {share_fall})");
        }
        if !(share_rise > 0.0 && share_rise <= 1.0) {
            bail!("slew thresholds span {share_rise} of the swing");
        }
        if (header.slew_derate_from_library - 1.0).abs() > 1e-9 {
            bail!("slew_derate_from_library {} is not supported", header.slew_derate_from_library);
        }
        if header.driver_waveform.name != "ramp" {
            bail!("driver waveform '{}' is not a linear ramp", header.driver_waveform.name);
        }
        let pct = |p: f64| vdd * p / 100.0;
        Ok(Levels {
            vdd,
            input_rise: pct(header.input_threshold_pct_rise),
            input_fall: pct(header.input_threshold_pct_fall),
            output_rise: pct(header.output_threshold_pct_rise),
            output_fall: pct(header.output_threshold_pct_fall),
            slew_low_rise: pct(header.slew_lower_threshold_pct_rise),
            slew_high_rise: pct(header.slew_upper_threshold_pct_rise),
            slew_low_fall: pct(header.slew_lower_threshold_pct_fall),
            slew_high_fall: pct(header.slew_upper_threshold_pct_fall),
            ramp_share: share_rise,
        })
    }
}

#[cfg(test)]
impl Levels {
    /// Levels of the sky130 tt header (1.8 V, 50% thresholds, 20% to 80% slews), for unit tests.
    pub(crate) fn of_kit_header() -> Levels {
        Levels {
            vdd: 1.8,
            input_rise: 0.9,
            input_fall: 0.9,
            output_rise: 0.9,
            output_fall: 0.9,
            slew_low_rise: 0.36,
            slew_high_rise: 1.44,
            slew_low_fall: 0.36,
            slew_high_fall: 1.44,
            ramp_share: 0.6,
        }
    }
}

// ----------------------------------------------------------------------------
// Transient window
// ----------------------------------------------------------------------------

/// Times of one transient that covers the rising and the falling toggle of an event.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Window {
    pub t1: f64,
    pub t2: f64,
    pub t3: f64,
    pub t4: f64,
    pub end: f64,
    pub stop: f64,
    pub step: f64,
}

impl Window {
    pub fn new(levels: &Levels, slew: f64, settle: f64) -> Window {
        let ramp = slew / levels.ramp_share;
        let t1 = START;
        let t2 = t1 + ramp;
        let t3 = t2 + settle;
        let t4 = t3 + ramp;
        let end = t4 + settle;
        let step = (slew / STEP_PER_SLEW).min(STEP_CAP);

        // two steps past the last window, so every reading at its end lies inside the run
        let stop = end + 2.0 * step;
        Window { t1, t2, t3, t4, end, stop, step }
    }

    /// A window of one toggle: the run stops two steps after toggle 0's window ends.
    pub fn single(levels: &Levels, slew: f64, settle: f64) -> Window {
        let full = Window::new(levels, slew, settle);
        Window { stop: full.t3 + 2.0 * full.step, ..full }
    }

    /// A window of one edge from the DC state, whose ramp starts EDGE_LEAD_STEPS steps in.
    pub fn edge(levels: &Levels, slew: f64, settle: f64) -> Window {
        let step = (slew / STEP_PER_SLEW).min(STEP_CAP);
        let ramp = slew / levels.ramp_share;
        let t1 = EDGE_LEAD_STEPS * step;
        let t2 = t1 + ramp;
        let t3 = t2 + settle;
        let t4 = t3 + ramp;
        Window { t1, t2, t3, t4, end: t4 + settle, stop: t3 + 2.0 * step, step }
    }

    /// Start and end of toggle 0 (input rises) or toggle 1 (input falls).
    pub fn toggle(&self, index: usize) -> (f64, f64) {
        if index == 0 {
            (self.t1, self.t3)
        } else {
            (self.t3, self.end)
        }
    }
}

pub fn settle_time(expected_output_slew: f64) -> f64 {
    SETTLE_SLEWS * expected_output_slew + SETTLE_EXTRA
}

/// The span of a set of edges: the largest delay, where positive, plus slew.
pub fn edge_span(edges: &[Edge]) -> f64 {
    edges.iter().map(|e| e.delay.max(0.0) + e.slew).fold(0.0, f64::max)
}

/// Window after the ramp of an edge run whose edge is expected to span `span`.
pub fn edge_settle(span: f64) -> f64 {
    EDGE_SPANS * span + EDGE_EXTRA
}

/// Settling time of the disable bench: the release pull's time constants over the load,
/// which counts the output's own capacitance.
pub fn release_settle(load: f64) -> f64 {
    RELEASE_TIME_CONSTANTS * RELEASE_PULL * load + SETTLE_EXTRA
}

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub output: String,
    pub rising: bool,
    pub delay: f64,
    pub slew: f64,
}

/// Meter readings of one stage of the split copy over a toggle's window. Both
/// energies are V_dd times the charge that the stage drew from VPWR or returned to VGND.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageReading {
    pub power_energy: f64,
    pub ground_energy: f64,
    pub start_level: f64,
    pub end_level: f64,
}

/// What a toggle does to its output: switch it, or enable or disable a three-state one.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq, Serialize, Deserialize)]
pub enum Drive {
    #[default]
    Switches,
    Enables,
    Disables,
}

/// A number that the JSON of a run may hold as null, which is how NaN is written.
fn number_or_nan<'de, D: serde::Deserializer<'de>>(deserializer: D) -> std::result::Result<f64, D::Error> {
    Ok(Option::<f64>::deserialize(deserializer)?.unwrap_or(f64::NAN))
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Toggle {
    pub input_rising: bool,
    pub drive: Drive,
    pub edges: Vec<Edge>,
    // An edge run reads no energy, and its toggle holds NaN in each of these.
    #[serde(deserialize_with = "number_or_nan")]
    pub supply_energy: f64,
    #[serde(deserialize_with = "number_or_nan")]
    pub leakage_energy: f64,
    #[serde(deserialize_with = "number_or_nan")]
    pub load_energy: f64,
    #[serde(deserialize_with = "number_or_nan")]
    pub internal_energy: f64,
    #[serde(deserialize_with = "number_or_nan")]
    pub meter_internal_energy: f64,
    #[serde(deserialize_with = "number_or_nan")]
    pub input_capacitance: f64,
    pub stages: Vec<StageReading>,
    /// The edges of the energy run, where the toggle followed the opposite one, when `edges`
    /// come from a run of their own from the DC state; empty where the two are one run
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub run_edges: Vec<Edge>,
}

impl Toggle {
    /// Edges alone, with every energy and charge set to NaN, so that a value taken from the
    /// toggle by mistake fails the first check that reads it.
    pub fn of_edges(input_rising: bool, drive: Drive, edges: Vec<Edge>) -> Toggle {
        Toggle {
            input_rising,
            drive,
            edges,
            supply_energy: f64::NAN,
            leakage_energy: f64::NAN,
            load_energy: f64::NAN,
            internal_energy: f64::NAN,
            meter_internal_energy: f64::NAN,
            input_capacitance: f64::NAN,
            stages: Vec::new(),
            run_edges: Vec::new(),
        }
    }

    /// The toggle's edges alone (see `of_edges`), with those of its energy run.
    pub fn edges_only(&self) -> Toggle {
        Toggle { run_edges: self.run_edges.clone(), ..Toggle::of_edges(self.input_rising, self.drive, self.edges.clone()) }
    }

    /// Edges of the run whose energy the toggle carries, which size the windows of later
    /// points and give the energy forms their output slew.
    pub fn energy_run_edges(&self) -> &[Edge] {
        if self.run_edges.is_empty() {
            &self.edges
        } else {
            &self.run_edges
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PointResult {
    pub slew_index: usize,
    pub load_index: usize,
    pub slew: f64,
    pub loads: Vec<(String, f64)>,
    pub window: Window,
    pub toggles: Vec<Toggle>,
    /// The windows of a three-state point's disabling runs, with the pull and released,
    /// beside `window`, which is its enabling run's; empty for a point of one transient
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub release_windows: Vec<Window>,
    /// The window of the run from the DC state that gave the falling input's edges, where
    /// `window` is another run's
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub edge_windows: Vec<Window>,
}

/// Load of `output` in a point's list of output loads.
pub fn load_in(loads: &[(String, f64)], output: &str) -> Result<f64> {
    loads
        .iter()
        .find(|(pin, _)| pin == output)
        .map(|(_, capacitance)| *capacitance)
        .with_context(|| format!("no load given for output {output}"))
}

impl PointResult {
    pub fn load(&self, output: &str) -> Result<f64> {
        load_in(&self.loads, output)
    }

    /// The largest output slew that the cell drives in the runs whose windows the point's
    /// energies come from; a released output's move is the pull's.
    pub fn largest_output_slew(&self) -> f64 {
        self.toggles
            .iter()
            .filter(|t| t.drive != Drive::Disables)
            .flat_map(|t| t.energy_run_edges().iter().map(|e| e.slew))
            .fold(0.0, f64::max)
    }
}

/// The bench capacitor of `output` for a table load, which counts the output's own
/// capacitance `own` where it is listed. It fails where that capacitance exceeds the load.
pub fn bench_capacitor(own: &[(String, f64)], output: &str, load: f64) -> Result<f64> {
    let Some((_, own)) = own.iter().find(|(pin, _)| pin == output) else {
        return Ok(load);
    };
    let capacitor = load - own;
    if !(capacitor >= 0.0) {
        bail!("{output}'s own capacitance {:.4} fF exceeds the load {:.4} fF", own * 1e15, load * 1e15);
    }
    Ok(capacitor)
}

// ----------------------------------------------------------------------------
// Control block of one point
// ----------------------------------------------------------------------------

/// Output edge of a toggle: toggle 0 is the input rising.
pub fn output_rises(sense: Sense, toggle: usize) -> bool {
    (sense == Sense::Positive) == (toggle == 0)
}

pub struct PointSpec<'a> {
    pub event: &'a Event,
    pub inputs: &'a [String],
    pub outputs: &'a [String],
    pub slew: f64,
    pub loads: &'a [(String, f64)],
    pub window: Window,
    /// Output node of every stage of the split copy, empty for the kit's own subcircuit.
    pub stage_nodes: &'a [String],
    /// Own capacitance of each three-state output, which the bench capacitor leaves out
    pub own: &'a [(String, f64)],
}

impl PointSpec<'_> {
    pub fn load(&self, output: &str) -> Result<f64> {
        load_in(self.loads, output)
    }
}

pub fn transient_block(levels: &Levels, spec: &PointSpec) -> Result<String> {
    let event = spec.event;
    let window = spec.window;
    let mut lines = Vec::new();

    // stimulus
    for pin in spec.inputs {
        let n = node(pin);
        let (low, high) = if *pin == event.pin { (0.0, levels.vdd) } else { side_level(event, pin, levels.vdd).map(|v| (v, v))? };
        lines.push(format!("alterparam lo_{n}={}", spice_number(low)));
        lines.push(format!("alterparam hi_{n}={}", spice_number(high)));
    }
    lines.extend(free_output_lines(spec)?);
    run_lines(&mut lines, levels, &window);

    // measurements of each toggle
    let input = node(&event.pin);
    for toggle in 0..2 {
        let (from, to) = window.toggle(toggle);
        let k = toggle + 1;
        for (index, (output, sense)) in event.outputs.iter().enumerate() {
            let rising = output_rises(*sense, toggle);
            let level = if rising { levels.output_rise } else { levels.output_fall };
            lines.extend(crossing_lines(levels, &input, toggle == 0, output, rising, level, k, index, from));
            level_lines(&mut lines, output, k, index, from, to);
        }
        toggle_lines(&mut lines, spec, k, from, to);
    }
    lines.push("destroy all".to_string());
    Ok(lines.join("\n"))
}

/// Control block of one edge run: the event's input toggles once, rising or falling, from
/// the DC state of its starting vector, and only the edges and end levels are read. `only`
/// limits the outputs measured to one. `spec.window` is an edge window.
pub fn edge_block(levels: &Levels, spec: &PointSpec, input_rising: bool, only: Option<&str>) -> Result<String> {
    let event = spec.event;
    let mut lines = one_toggle_stimulus(levels, spec, input_rising)?;
    lines.extend(free_output_lines(spec)?);
    run_lines(&mut lines, levels, &spec.window);

    // edges of the measured outputs
    // A window too short for an output's far slew threshold would fail its meas and the
    // whole block, so the crossings are read only where the end level has passed it, and
    // read_edges then refuses the window.
    let (from, to) = spec.window.toggle(0);
    let input = node(&event.pin);
    let toggle = if input_rising { 0 } else { 1 };
    for (index, output, sense) in edge_outputs(event, only)? {
        let rising = output_rises(sense, toggle);
        let level = if rising { levels.output_rise } else { levels.output_fall };
        level_lines(&mut lines, output, 1, index, from, to);
        let passed = if rising { format!("v1_{index} > {}", levels.slew_high_rise) } else { format!("v1_{index} < {}", levels.slew_low_fall) };
        lines.push(format!("if {passed}"));
        lines.extend(crossing_lines(levels, &input, input_rising, output, rising, level, 1, index, from));
        lines.push("end".to_string());
    }
    lines.push("destroy all".to_string());
    Ok(lines.join("\n"))
}

/// Levels of every input for a run of one toggle: the event's input from the rail it starts
/// at to the other, and the side inputs at theirs.
fn one_toggle_stimulus(levels: &Levels, spec: &PointSpec, input_rising: bool) -> Result<Vec<String>> {
    let event = spec.event;
    let rail = |high: bool| if high { levels.vdd } else { 0.0 };
    let mut lines = Vec::new();
    for pin in spec.inputs {
        let n = node(pin);
        let (low, high) =
            if *pin == event.pin { (rail(!input_rising), rail(input_rising)) } else { side_level(event, pin, levels.vdd).map(|v| (v, v))? };
        lines.push(format!("alterparam lo_{n}={}", spice_number(low)));
        lines.push(format!("alterparam hi_{n}={}", spice_number(high)));
    }
    Ok(lines)
}

/// Index, name and sense of each output that an edge run measures.
fn edge_outputs<'e>(event: &'e Event, only: Option<&str>) -> Result<Vec<(usize, &'e str, Sense)>> {
    let chosen: Vec<(usize, &str, Sense)> = event
        .outputs
        .iter()
        .enumerate()
        .filter(|(_, (output, _))| only.is_none_or(|name| name == output))
        .map(|(index, (output, sense))| (index, output.as_str(), *sense))
        .collect();
    if chosen.is_empty() {
        bail!("event on {} switches no output {}", event.pin, only.unwrap_or(""));
    }
    Ok(chosen)
}

/// Load capacitors of every output, with the hold, the pull and the release pull inert.
fn free_output_lines(spec: &PointSpec) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    for pin in spec.outputs {
        let capacitor = bench_capacitor(spec.own, pin, spec.load(pin)?)?;
        lines.push(format!("alterparam cl_{}={}", node(pin), spice_number(capacitor)));
        lines.push(format!("alterparam vpull_{}=0", node(pin)));
    }
    lines.push("alterparam rpull=1e15".to_string());
    lines.extend(release_lines(spec.own, None, 0.0));
    Ok(lines)
}

/// The level of a side input of an event, in volts.
fn side_level(event: &Event, pin: &str, vdd: f64) -> Result<f64> {
    let level = event
        .side
        .iter()
        .find(|(side, _)| side == pin)
        .map(|(_, high)| *high)
        .with_context(|| format!("event on {} gives no level for {pin}", event.pin))?;
    Ok(if level { vdd } else { 0.0 })
}

/// Settings of the release pull and the driver-off ramp of every three-state output: the
/// pull on `pulled` toward `toward` volts, all else inert.
fn release_lines(own: &[(String, f64)], pulled: Option<&str>, toward: f64) -> Vec<String> {
    let mut lines = Vec::new();
    for (output, _) in own {
        let n = node(output);
        let (resistance, level) = if pulled == Some(output.as_str()) { (RELEASE_PULL, toward) } else { (1e15, 0.0) };
        lines.push(format!("alterparam rrel_{n}={resistance:e}"));
        lines.push(format!("alterparam vrel_{n}={}", spice_number(level)));
        lines.push(format!("alterparam rramp_{n}=1e15"));
    }
    lines
}

/// The meter gain, the ramp times and the transient of one window.
fn run_lines(lines: &mut Vec<String>, levels: &Levels, window: &Window) {
    lines.push(format!("alterparam gm={}", spice_number(window_gain(levels, window))));
    for (name, value) in [("t1", window.t1), ("t2", window.t2), ("t3", window.t3), ("t4", window.t4)] {
        lines.push(format!("alterparam {name}={}", spice_number(value)));
    }
    lines.push("reset".to_string());
    lines.push(format!("tran {} {} 0 {}", spice_number(window.step), spice_number(window.stop), spice_number(window.step)));
    lines.push("let isup = i(vpwr) + i(vpb)".to_string());
}

/// Delay from the input's 50% crossing to the output's `level`, and slew between the
/// output's slew thresholds.
#[allow(clippy::too_many_arguments)]
fn crossing_lines(
    levels: &Levels,
    input: &str,
    input_rising: bool,
    output: &str,
    rising: bool,
    level: f64,
    k: usize,
    index: usize,
    from: f64,
) -> [String; 2] {
    let o = node(output);
    let from_text = spice_number(from);
    let (input_edge, input_level) = if input_rising { ("rise", levels.input_rise) } else { ("fall", levels.input_fall) };
    let (edge, first, second) = if rising {
        ("rise", levels.slew_low_rise, levels.slew_high_rise)
    } else {
        ("fall", levels.slew_high_fall, levels.slew_low_fall)
    };
    [
        format!("meas tran d{k}_{index} trig v({input}) val={input_level} {input_edge}=1 targ v({o}) val={level} {edge}=1 td={from_text}"),
        format!("meas tran s{k}_{index} trig v({o}) val={first} {edge}=1 td={from_text} targ v({o}) val={second} {edge}=1 td={from_text}"),
    ]
}

/// The output's levels at both ends of a window.
fn level_lines(lines: &mut Vec<String>, output: &str, k: usize, index: usize, from: f64, to: f64) {
    let o = node(output);
    lines.push(format!("meas tran u{k}_{index} find v({o}) at={}", spice_number(from)));
    lines.push(format!("meas tran v{k}_{index} find v({o}) at={}", spice_number(to)));
}

/// Supply charge, meter readings, stage levels, settle currents and input charge of one toggle.
fn toggle_lines(lines: &mut Vec<String>, spec: &PointSpec, k: usize, from: f64, to: f64) {
    let window = spec.window;
    let (from_text, to_text) = (spice_number(from), spice_number(to));
    lines.push(format!("meas tran q{k} integ isup from={from_text} to={to_text}"));
    for supply in METERED_SUPPLIES {
        let reading = deck::meter_reading(supply);
        let name = node(supply);
        lines.push(format!("meas tran ya{k}_{name} find v({reading}) at={from_text}"));
        lines.push(format!("meas tran yb{k}_{name} find v({reading}) at={to_text}"));
    }
    for (stage, output) in spec.stage_nodes.iter().enumerate() {
        for port in [netlist::stage_power(stage), netlist::stage_ground(stage)] {
            let reading = deck::meter_reading(&port);
            let name = node(&port);
            lines.push(format!("meas tran ya{k}_{name} find v({reading}) at={from_text}"));
            lines.push(format!("meas tran yb{k}_{name} find v({reading}) at={to_text}"));
        }
        lines.push(format!("meas tran na{k}_{stage} find v({output}) at={from_text}"));
        lines.push(format!("meas tran nb{k}_{stage} find v({output}) at={to_text}"));
    }
    // The settle current is the mean over four steps that end two steps before the
    // window's end. A single sample of a well current rings from step to step by about
    // 1% of its peak at the 5 ps step cap (fa_1's VNB, +-1e-7 A after 8e-6 A), which the
    // mean cancels, and the guard keeps the next ramp's first step out of it.
    let settled_from = spice_number(to - (SETTLE_GUARD_STEPS + SETTLE_MEAN_STEPS) * window.step);
    let settled_to = spice_number(to - SETTLE_GUARD_STEPS * window.step);
    for supply in deck::SUPPLY_PORTS {
        let name = node(supply);
        let current = format!("i({name})");
        lines.push(format!("meas tran ie{k}_{name} avg {current} from={settled_from} to={settled_to}"));
        lines.push(format!("meas tran imax{k}_{name} max {current} from={from_text} to={to_text}"));
        lines.push(format!("meas tran imin{k}_{name} min {current} from={from_text} to={to_text}"));
    }
    lines.push(format!("meas tran qin{k} integ i({}) from={from_text} to={to_text}", input_source(&spec.event.pin)));
}

// ----------------------------------------------------------------------------
// Three-state runs
// ----------------------------------------------------------------------------

/// One of the three transients of a three-state point.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ThreeStateRun {
    /// The enabling toggle, from the other rail held through the 1 Mohm pull
    Enable,
    /// The disabling toggle with the release pull switched in, which gives its edge
    Pulled,
    /// The disabling toggle with nothing on the output, which gives its energy
    Released,
}

impl ThreeStateRun {
    pub fn drive(&self) -> Drive {
        if *self == ThreeStateRun::Enable { Drive::Enables } else { Drive::Disables }
    }
}

/// The event's three-state mode, the input's direction in `run` and the output's level
/// before it.
fn three_state_parts(event: &Event, run: ThreeStateRun) -> Result<(crate::simulation::logic::ThreeState, bool, bool)> {
    let mode = event.three_state.with_context(|| format!("event on {} is not a three-state event", event.pin))?;
    let input_rising = if run == ThreeStateRun::Enable { mode.rise_enables } else { !mode.rise_enables };
    let before = if run == ThreeStateRun::Enable { !mode.driven } else { mode.driven };
    Ok((mode, input_rising, before))
}

/// Control block of one three-state run; `spec.window` is a window of one toggle.
pub fn three_state_block(levels: &Levels, spec: &PointSpec, run: ThreeStateRun) -> Result<String> {
    let event = spec.event;
    let (mode, input_rising, before) = three_state_parts(event, run)?;
    let [(output, _)] = event.outputs.as_slice() else {
        bail!("three-state event on {} moves {} outputs, not one", event.pin, event.outputs.len());
    };
    let vdd = levels.vdd;
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let mut lines = one_toggle_stimulus(levels, spec, input_rising)?;
    let held = run == ThreeStateRun::Enable;
    for pin in spec.outputs {
        let capacitor = bench_capacitor(spec.own, pin, spec.load(pin)?)?;
        let hold = if held && pin == output { rail(before) } else { 0.0 };
        lines.push(format!("alterparam cl_{}={}", node(pin), spice_number(capacitor)));
        lines.push(format!("alterparam vpull_{}={}", node(pin), spice_number(hold)));
    }
    lines.push(format!("alterparam rpull={:e}", if held { crate::simulation::logic_run::PULL_RESISTANCE } else { 1e15 }));
    let pulled = (run == ThreeStateRun::Pulled).then_some(output.as_str());
    lines.extend(release_lines(spec.own, pulled, rail(!mode.driven)));
    run_lines(&mut lines, levels, &spec.window);

    // measurements of the one toggle
    let (from, to) = spec.window.toggle(0);
    let input = node(&event.pin);
    match run {
        ThreeStateRun::Enable => {
            let level = if mode.driven { levels.output_rise } else { levels.output_fall };
            lines.extend(crossing_lines(levels, &input, input_rising, output, mode.driven, level, 1, 0, from));
            level_lines(&mut lines, output, 1, 0, from, to);
            lines.push(format!(
                "meas tran h1 integ i(vpull_{}) from={} to={}",
                node(output),
                spice_number(from),
                spice_number(to)
            ));
        }
        ThreeStateRun::Pulled => {
            let level = if mode.driven { (1.0 - RELEASE_MOVE) * vdd } else { RELEASE_MOVE * vdd };
            lines.extend(crossing_lines(levels, &input, input_rising, output, !mode.driven, level, 1, 0, from));
            level_lines(&mut lines, output, 1, 0, from, to);
        }
        ThreeStateRun::Released => level_lines(&mut lines, output, 1, 0, from, to),
    }
    toggle_lines(&mut lines, spec, 1, from, to);
    lines.push("destroy all".to_string());
    Ok(lines.join("\n"))
}

// ----------------------------------------------------------------------------
// Reading a point
// ----------------------------------------------------------------------------

/// DC currents of VPWR, VPB, VGND and VNB, in the order of `deck::SUPPLY_PORTS`.
pub type SupplyCurrents = [f64; 4];

/// Why a point's answer was not accepted. A longer window may pass.
#[derive(Debug, Clone, PartialEq)]
pub enum Rejection {
    /// A supply current had not come back to its DC value by the window's end.
    Unsettled { toggle: usize, supply: String, end_current: f64, peak_current: f64 },
    /// The outputs still owe more load energy than the residual bound allows.
    Residual { toggle: usize, owed_energy: f64, allowed_energy: f64 },
    /// An edge run ended with an output short of its rail.
    Unfinished { output: String, level: f64, rail: f64 },
}

impl std::fmt::Display for Rejection {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Rejection::Unsettled { toggle, supply, end_current, peak_current } => write!(
                f,
                "{supply} current {end_current:e} A has not settled at the end of toggle {} (peak {peak_current:e} A)",
                toggle + 1
            ),
            Rejection::Residual { toggle, owed_energy, allowed_energy } => write!(
                f,
                "outputs still owe {:.4} fJ of load energy at the end of toggle {}, more than {:.4} fJ",
                owed_energy * 1e15,
                toggle + 1,
                allowed_energy * 1e15
            ),
            Rejection::Unfinished { output, level, rail } => {
                write!(f, "{output} ends the edge run at {level:.3} V, short of its rail at {rail:.3} V")
            }
        }
    }
}

/// Held-out energy bound of a toggle.
pub fn energy_bound(energy: f64) -> f64 {
    (ENERGY_BOUND_SHARE * energy.abs()).max(ENERGY_BOUND_FLOOR)
}

/// How the reading of one toggle treats one output that it moves.
struct OutputPlan<'a> {
    index: usize,
    output: &'a str,
    rising: bool,
    /// Delay and slew were measured
    edge: bool,
    /// The cell's own supply charges the load as the output rises
    charged: bool,
    /// The output must end within RAIL_SHARE of `rail`, unless it is left floating, and owes
    /// load energy against `settled`
    rail: Option<f64>,
    settled: f64,
    owes: bool,
}

/// How the reading of one toggle finds its energies.
struct TogglePlan<'a> {
    k: usize,
    from: f64,
    to: f64,
    input_rising: bool,
    drive: Drive,
    /// DC currents that the settle rule takes the window's end against
    settle: SupplyCurrents,
    /// DC currents whose metered part is the toggle's leakage
    leakage: SupplyCurrents,
    /// The hold's charge is drawn from the cell's supply, and is taken out as leakage
    hold_drawn: bool,
    /// The toggle's energy is kept, so the meters must agree with the integral on it
    kept: bool,
    outputs: Vec<OutputPlan<'a>>,
}

/// Supply current is positive into the source's plus node, so delivered energy is -vdd * charge.
/// `steady_currents` are the DC currents of the four supplies after toggle 0 and after toggle 1.
pub fn read_point(
    levels: &Levels,
    spec: &PointSpec,
    steady_currents: [SupplyCurrents; 2],
    answer: &Answer,
    indices: (usize, usize),
) -> Result<std::result::Result<PointResult, Rejection>> {
    let vdd = levels.vdd;
    let mut toggles = Vec::new();
    for toggle in 0..2 {
        let (from, to) = spec.window.toggle(toggle);
        let mut outputs = Vec::new();
        for (index, (output, sense)) in spec.event.outputs.iter().enumerate() {
            let rising = output_rises(*sense, toggle);
            let rail = if rising { vdd } else { 0.0 };
            outputs.push(OutputPlan { index, output, rising, edge: true, charged: rising, rail: Some(rail), settled: rail, owes: true });
        }
        let plan = TogglePlan {
            k: toggle + 1,
            from,
            to,
            input_rising: toggle == 0,
            drive: Drive::Switches,
            settle: steady_currents[toggle],
            leakage: steady_currents[toggle],
            hold_drawn: false,
            kept: true,
            outputs,
        };
        match read_toggle(levels, spec, &plan, answer)? {
            Ok(read) => toggles.push(read),
            Err(rejection) => return Ok(Err(Rejection::renumbered(rejection, toggle))),
        }
    }
    Ok(Ok(PointResult {
        slew_index: indices.0,
        load_index: indices.1,
        slew: spec.slew,
        loads: spec.loads.to_vec(),
        window: spec.window,
        toggles,
        release_windows: Vec::new(),
        edge_windows: Vec::new(),
    }))
}

impl Rejection {
    fn renumbered(rejection: Rejection, toggle: usize) -> Rejection {
        match rejection {
            Rejection::Unsettled { supply, end_current, peak_current, .. } => Rejection::Unsettled { toggle, supply, end_current, peak_current },
            Rejection::Residual { owed_energy, allowed_energy, .. } => Rejection::Residual { toggle, owed_energy, allowed_energy },
            unfinished @ Rejection::Unfinished { .. } => unfinished,
        }
    }
}

/// Reads one three-state run. `steady` holds the DC currents of the state after the toggle
/// without the hold, and `held` the output's level and the currents with the hold in
/// place, which the enabling run settles toward.
pub fn read_three_state(
    levels: &Levels,
    spec: &PointSpec,
    run: ThreeStateRun,
    steady: SupplyCurrents,
    held: (f64, SupplyCurrents),
    answer: &Answer,
) -> Result<std::result::Result<Toggle, Rejection>> {
    let (mode, input_rising, _) = three_state_parts(spec.event, run)?;
    let output = spec.event.outputs[0].0.as_str();
    let vdd = levels.vdd;
    let (from, to) = spec.window.toggle(0);
    let driven = if mode.driven { vdd } else { 0.0 };
    let released = vdd - driven;
    // A released output floats, and the input's coupling may leave it past its rail at a
    // light load (2.01 V on ebufn_4 at 10 ps and 0.6 fF), so no rail is required of it.
    let (plan_output, settle) = match run {
        ThreeStateRun::Enable => (
            OutputPlan { index: 0, output, rising: mode.driven, edge: true, charged: mode.driven, rail: Some(driven), settled: held.0, owes: true },
            held.1,
        ),
        ThreeStateRun::Pulled => (
            OutputPlan { index: 0, output, rising: !mode.driven, edge: true, charged: false, rail: Some(released), settled: released, owes: true },
            steady,
        ),
        ThreeStateRun::Released => (
            OutputPlan { index: 0, output, rising: mode.driven, edge: false, charged: false, rail: None, settled: driven, owes: false },
            steady,
        ),
    };
    let plan = TogglePlan {
        k: 1,
        from,
        to,
        input_rising,
        drive: run.drive(),
        settle,
        leakage: steady,
        // The hold at ground draws its current from VPWR through the enabled driver.
        hold_drawn: run == ThreeStateRun::Enable && mode.driven,
        // The pulled run gives only the disable edge; its energy holds the pull's fight
        // with the driver and is never kept.
        kept: run != ThreeStateRun::Pulled,
        outputs: vec![plan_output],
    };
    read_toggle(levels, spec, &plan, answer)
}

/// Reads one edge run. An output that has not come within RAIL_SHARE of its rail by the
/// window's end is rejected, so that a longer window is tried.
pub fn read_edges(
    levels: &Levels,
    spec: &PointSpec,
    input_rising: bool,
    only: Option<&str>,
    answer: &Answer,
) -> Result<std::result::Result<Toggle, Rejection>> {
    let toggle = if input_rising { 0 } else { 1 };
    let mut edges = Vec::new();
    for (index, output, sense) in edge_outputs(spec.event, only)? {
        let rising = output_rises(sense, toggle);
        let rail = if rising { levels.vdd } else { 0.0 };
        let level = answer.get(&format!("v1_{index}"))?;
        if !((level - rail).abs() <= RAIL_SHARE * levels.vdd) {
            return Ok(Err(Rejection::Unfinished { output: output.to_string(), level, rail }));
        }
        let delay = answer.get(&format!("d1_{index}"))?;
        let slew = answer.get(&format!("s1_{index}"))?;
        if !(slew > 0.0) {
            bail!("{output} slew {slew:e} s is not positive");
        }
        edges.push(Edge { output: output.to_string(), rising, delay, slew });
    }
    Ok(Ok(Toggle::of_edges(input_rising, Drive::Switches, edges)))
}

fn read_toggle(levels: &Levels, spec: &PointSpec, plan: &TogglePlan, answer: &Answer) -> Result<std::result::Result<Toggle, Rejection>> {
    let vdd = levels.vdd;
    let k = plan.k;
    let toggle = k - 1;

    // settling of every supply
    for (supply, steady_current) in deck::SUPPLY_PORTS.iter().zip(plan.settle) {
        let name = node(supply);
        let end_current = answer.get(&format!("ie{k}_{name}"))?;
        let peak = (answer.get(&format!("imax{k}_{name}"))? - steady_current)
            .abs()
            .max((answer.get(&format!("imin{k}_{name}"))? - steady_current).abs());
        if (end_current - steady_current).abs() > SETTLE_SHARE * peak {
            return Ok(Err(Rejection::Unsettled { toggle, supply: supply.to_string(), end_current, peak_current: peak }));
        }
    }

    // edges
    let mut edges = Vec::new();
    let mut load_energy = 0.0;
    let mut owed_energy = 0.0;
    for output in &plan.outputs {
        let index = output.index;
        let start_level = answer.get(&format!("u{k}_{index}"))?;
        let final_level = answer.get(&format!("v{k}_{index}"))?;
        if output.rail.is_some_and(|rail| (final_level - rail).abs() > RAIL_SHARE * vdd) {
            bail!("{} ends toggle {k} of the {} event at {final_level:.3} V, not at its rail", output.output, spec.event.pin);
        }
        let load = spec.load(output.output)?;

        // The supply charged the load only as far as the output moved in this window.
        if output.charged {
            load_energy += load * vdd * (final_level - start_level);
        }
        if output.owes {
            owed_energy += load * vdd * (final_level - output.settled).abs();
        }
        if output.edge {
            let delay = answer.get(&format!("d{k}_{index}"))?;
            let slew = answer.get(&format!("s{k}_{index}"))?;
            if slew <= 0.0 {
                bail!("{} slew {slew:e} s is not positive", output.output);
            }
            edges.push(Edge { output: output.output.to_string(), rising: output.rising, delay, slew });
        }
    }

    // energy
    let supply_energy = -vdd * answer.get(&format!("q{k}"))?;
    // Leakage comes from the DC current of the final state. The current at the
    // window's end may still carry up to 1% of the peak, which over a whole
    // window would outweigh the leakage by orders of magnitude.
    let metered_steady: f64 = deck::SUPPLY_PORTS
        .iter()
        .zip(plan.leakage)
        .filter(|(supply, _)| METERED_SUPPLIES.contains(supply))
        .map(|(_, current)| current)
        .sum();
    let mut leakage_energy = -vdd * metered_steady * (plan.to - plan.from);
    if plan.hold_drawn {
        leakage_energy += vdd * answer.get(&format!("h{k}"))?;
    }
    let internal_energy = supply_energy - leakage_energy - load_energy;
    let allowed_energy = RESIDUAL_SHARE * energy_bound(internal_energy);
    if !(owed_energy <= allowed_energy) {
        return Ok(Err(Rejection::Residual { toggle, owed_energy, allowed_energy }));
    }

    // second method, the RC power meters, with the stage meters of a split copy
    let meter_energy_of = |port: &str| -> Result<f64> {
        let name = node(port);
        let change = answer.get(&format!("yb{k}_{name}"))? - answer.get(&format!("ya{k}_{name}"))?;
        Ok(change * spec.window.stop)
    };
    let mut meter_energy = 0.0;
    for supply in METERED_SUPPLIES {
        meter_energy += meter_energy_of(supply)?;
    }
    let mut stages = Vec::new();
    for stage in 0..spec.stage_nodes.len() {
        let power_energy = meter_energy_of(&netlist::stage_power(stage))?;
        // The ground meter senses current into the cell, so charge returned to VGND reads negative.
        let ground_energy = -meter_energy_of(&netlist::stage_ground(stage))?;
        meter_energy += power_energy;
        stages.push(StageReading {
            power_energy,
            ground_energy,
            start_level: answer.get(&format!("na{k}_{stage}"))?,
            end_level: answer.get(&format!("nb{k}_{stage}"))?,
        });
    }
    let meter_internal_energy = meter_energy - leakage_energy - load_energy;
    if plan.kept {
        meter_agreement(meter_internal_energy, internal_energy)
            .with_context(|| format!("toggle {k} of the {} event at slew {:e} s", spec.event.pin, spec.slew))?;
    }

    // pin charge over swing
    let charge = answer.get(&format!("qin{k}"))?;
    let input_capacitance = if plan.input_rising { -charge / vdd } else { charge / vdd };
    if input_capacitance <= 0.0 {
        bail!("input {} drew charge {charge:e} C of the wrong sign on toggle {k}", spec.event.pin);
    }

    Ok(Ok(Toggle {
        input_rising: plan.input_rising,
        drive: plan.drive,
        edges,
        supply_energy,
        leakage_energy,
        load_energy,
        internal_energy,
        meter_internal_energy,
        input_capacitance,
        stages,
        run_edges: Vec::new(),
    }))
}

/// One toggle of a three-state point that disables its output: the edge of the run with
/// the pull, and the energies and charges of the run without it.
pub fn disabling_toggle(pulled: &Toggle, released: &Toggle) -> Result<Toggle> {
    if pulled.input_rising != released.input_rising || pulled.drive != Drive::Disables || released.drive != Drive::Disables {
        bail!("the disabling runs with and without the pull do not toggle the same way");
    }
    Ok(Toggle { edges: pulled.edges.clone(), ..released.clone() })
}

// ----------------------------------------------------------------------------
// Capacitance of a three-state output with its driver off
// ----------------------------------------------------------------------------

/// Control block that ramps `output` up and down through RAMP_RESISTANCE with every input
/// at `levels_of_inputs` (volts), its load capacitor at zero, the hold and pull inert.
pub fn capacitance_block(levels: &Levels, spec: &PointSpec, output: &str, inputs: &[(String, f64)]) -> Result<String> {
    let mut lines = Vec::new();
    for pin in spec.inputs {
        let level = inputs.iter().find(|(name, _)| name == pin).map(|(_, v)| *v).with_context(|| format!("no level given for input {pin}"))?;
        let n = node(pin);
        lines.push(format!("alterparam lo_{n}={}", spice_number(level)));
        lines.push(format!("alterparam hi_{n}={}", spice_number(level)));
    }
    for pin in spec.outputs {
        lines.push(format!("alterparam cl_{}={}", node(pin), spice_number(0.0)));
        lines.push(format!("alterparam vpull_{}=0", node(pin)));
    }
    lines.push("alterparam rpull=1e15".to_string());
    lines.extend(release_lines(spec.own, None, 0.0));
    let n = node(output);
    if !spec.own.iter().any(|(pin, _)| pin == output) {
        bail!("{output} is not a three-state output of the bench");
    }
    lines.push(format!("alterparam rramp_{n}={RAMP_RESISTANCE:e}"));
    lines.push(format!("alterparam zlo_{n}={}", spice_number(0.0)));
    lines.push(format!("alterparam zhi_{n}={}", spice_number(levels.vdd)));
    run_lines(&mut lines, levels, &spec.window);
    for toggle in 0..2 {
        let (from, to) = spec.window.toggle(toggle);
        let k = toggle + 1;
        lines.push(format!("meas tran qz{k} integ i(vramp_{n}) from={} to={}", spice_number(from), spice_number(to)));
        level_lines(&mut lines, output, k, 0, from, to);
    }
    lines.push(format!("alterparam rramp_{n}=1e15"));
    lines.push(format!("alterparam zhi_{n}=0"));
    lines.push("destroy all".to_string());
    Ok(lines.join("\n"))
}

/// Rise and fall capacitance of the ramped output: charge drawn from the ramp over the
/// swing, in farads. A swing short of RAIL_SHARE of the supply or a capacitance that is
/// not positive fails.
pub fn read_capacitance(levels: &Levels, answer: &Answer) -> Result<(f64, f64)> {
    let mut found = [0.0; 2];
    for (toggle, value) in found.iter_mut().enumerate() {
        let k = toggle + 1;
        let swing = answer.get(&format!("v{k}_0"))? - answer.get(&format!("u{k}_0"))?;
        if !(swing.abs() >= (1.0 - RAIL_SHARE) * levels.vdd) {
            bail!("the driven output swings {swing:.3} V on ramp {k}, not from rail to rail");
        }
        // The ramp's current flows out of its plus node while it charges the output.
        let capacitance = -answer.get(&format!("qz{k}"))? / swing;
        if !(capacitance > 0.0 && capacitance.is_finite()) {
            bail!("the output draws {capacitance:e} F on ramp {k}, which is not a capacitance");
        }
        *value = capacitance;
    }
    Ok((found[0], found[1]))
}

// ----------------------------------------------------------------------------
// Meter agreement
// ----------------------------------------------------------------------------

/// The meter's gain for a transient, whose length is the meter's period T.
pub fn window_gain(levels: &Levels, window: &Window) -> f64 {
    meter_gain(levels.vdd, window.stop, deck::METER_CAPACITANCE, deck::METER_SENSE_RESISTANCE)
}

pub fn meter_bound(meter: f64, integral: f64) -> f64 {
    (METER_SHARE * meter.abs().max(integral.abs())).max(METER_FLOOR)
}

/// Meter and integral must agree within 0.5% of the larger or 0.05 fJ, whichever is larger.
pub fn meter_agreement(meter: f64, integral: f64) -> Result<()> {
    if !meter.is_finite() || !integral.is_finite() {
        bail!("meter reading {meter:e} J or integral {integral:e} J is not a number");
    }
    let bound = meter_bound(meter, integral);
    if (meter - integral).abs() > bound {
        bail!(
            "meter and integral disagree on internal energy: meter {:.4} fJ, integral {:.4} fJ, bound {:.4} fJ",
            meter * 1e15,
            integral * 1e15,
            bound * 1e15
        );
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Reference formulas
// ----------------------------------------------------------------------------

/// Gain of the RC power meter, g_m = (V_dd / T) (C_Y / r_x), after Yacoub and Ku, Section II-A.
pub fn meter_gain(vdd: f64, period: f64, meter_capacitance: f64, sense_resistance: f64) -> f64 {
    (vdd / period) * (meter_capacitance / sense_resistance)
}

/// Short-circuit reading of one meter pair, P1(T) - P1(t1) + P2(t1), after Yacoub and Ku, Section II-B.
pub fn meter_pair(first_at_end: f64, first_at_switch: f64, second_at_switch: f64) -> f64 {
    first_at_end - first_at_switch + second_at_switch
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;

    #[test]
    fn bench_capacitor_is_the_load_less_the_own_capacitance() {
        let own = vec![("Z".to_string(), 0.5)];
        assert_eq!(bench_capacitor(&own, "Z", 0.5).unwrap(), 0.0);
        assert_eq!(bench_capacitor(&own, "Z", 2.0).unwrap(), 1.5);
        let error = bench_capacitor(&own, "Z", 0.5f64.next_down()).unwrap_err().to_string();
        assert!(error.contains("exceeds the load"), "{error}");
        assert!(bench_capacitor(&own, "Z", f64::NAN).is_err());

        // an output that is always driven keeps the load
        assert_eq!(bench_capacitor(&own, "Y", 0.25).unwrap(), 0.25);
    }

    #[test]
    fn meter_gain_for_a_ten_nanosecond_window() {
        // 1.8 V / 10 ns = 1.8e8 V/s, times 1 pF / 1 mohm = 1e-9 s, gives 0.18 S
        assert!((meter_gain(1.8, 10e-9, 1e-12, 1e-3) - 0.18).abs() < 1e-12);
    }

    #[test]
    fn agreement_just_inside_and_past_half_a_percent() {
        assert!(meter_agreement(100.49 * FJ, 100.0 * FJ).is_ok());
        assert!(meter_agreement(100.51 * FJ, 100.0 * FJ).is_err());
        assert!(meter_agreement(-100.51 * FJ, -100.0 * FJ).is_err());
    }

    #[test]
    fn agreement_just_past_the_floor() {
        assert!(meter_agreement(2.049 * FJ, 2.0 * FJ).is_ok());
        assert!(meter_agreement(2.051 * FJ, 2.0 * FJ).is_err());
    }

    #[test]
    fn agreement_is_the_same_in_both_orders() {
        for (a, b) in [(100.51 * FJ, 100.0 * FJ), (100.0 * FJ, 100.51 * FJ)] {
            assert!(meter_agreement(a, b).is_err());
        }
        for (a, b) in [(100.49 * FJ, 100.0 * FJ), (100.0 * FJ, 100.49 * FJ)] {
            assert!(meter_agreement(a, b).is_ok());
        }
    }

    #[test]
    fn garbled_reading_fails() {
        assert!(meter_agreement(f64::NAN, 1.0 * FJ).is_err());
        assert!(meter_agreement(1.0 * FJ, f64::INFINITY).is_err());
    }

    #[test]
    fn agreement_exactly_at_half_a_percent() {
        // 0.005 · 200 rounds to exactly 1 in binary, so half a percent of 200 units is one unit
        let unit = 2f64.powi(-50);
        let (meter, integral) = (200.0 * unit, 199.0 * unit);
        assert_eq!(meter_bound(meter, integral), unit);
        for sign in [1.0, -1.0] {
            for (a, b) in [(meter, integral), (integral, meter)] {
                assert!(meter_agreement(sign * a, sign * b).is_ok(), "{a:e} against {b:e}");
            }
            let past = integral.next_down();
            for (a, b) in [(meter, past), (past, meter)] {
                assert!(meter_agreement(sign * a, sign * b).is_err(), "{a:e} against {b:e}");
            }
        }
    }

    #[test]
    fn agreement_exactly_at_the_floor() {
        let floor = METER_FLOOR;
        assert_eq!(meter_bound(2.0 * floor, floor), floor);
        for sign in [1.0, -1.0] {
            for (a, b) in [(2.0 * floor, floor), (floor, 2.0 * floor)] {
                assert!(meter_agreement(sign * a, sign * b).is_ok(), "{a:e} against {b:e}");
            }
            let past = (2.0 * floor).next_up();
            for (a, b) in [(past, floor), (floor, past)] {
                assert!(meter_agreement(sign * a, sign * b).is_err(), "{a:e} against {b:e}");
            }
        }
    }

    #[test]
    fn energy_bound_is_five_percent_or_the_floor() {
        // 0.05 · 20 rounds to exactly 1 in binary
        let unit = 2f64.powi(-49);
        assert_eq!(energy_bound(20.0 * unit), unit);
        assert_eq!(energy_bound(-20.0 * unit), unit);
        assert_eq!(energy_bound(19.0 * FJ), ENERGY_BOUND_FLOOR);
        assert_eq!(energy_bound(-19.0 * FJ), ENERGY_BOUND_FLOOR);
    }

    // ------------------------------------------------------------------------
    // Edge runs from the DC state
    // ------------------------------------------------------------------------

    fn edge(delay: f64, slew: f64) -> Edge {
        Edge { output: "Y".into(), rising: true, delay, slew }
    }

    #[test]
    fn edge_span_is_the_largest_positive_delay_plus_slew_in_both_orders() {
        let (fast, slow) = (edge(30e-12, 20e-12), edge(40e-12, 25e-12));
        for pair in [[fast.clone(), slow.clone()], [slow.clone(), fast.clone()]] {
            assert!((edge_span(&pair) - 65e-12).abs() < 1e-24);
        }

        // a delay below zero adds nothing, however long the slew
        assert!((edge_span(&[edge(-50e-12, 90e-12)]) - 90e-12).abs() < 1e-24);
        assert_eq!(edge_span(&[]), 0.0);
        assert!((edge_settle(65e-12) - (1.25 * 65e-12 + 0.05e-9)).abs() < 1e-24);
    }

    #[test]
    fn edge_window_starts_ten_steps_in_and_stops_after_its_one_toggle() {
        let window = Window::edge(&levels(), 0.1e-9, 0.2e-9);
        assert!((window.step - 5e-12).abs() < 1e-24);
        assert!((window.t1 - 50e-12).abs() < 1e-24);
        assert!((window.t2 - window.t1 - 0.1e-9 / 0.6).abs() < 1e-21);
        assert!((window.t3 - window.t2 - 0.2e-9).abs() < 1e-21);
        assert!((window.stop - window.t3 - 10e-12).abs() < 1e-21);
        assert_eq!(window.toggle(0), (window.t1, window.t3));
    }

    fn edge_spec<'a>(event: &'a Event, loads: &'a [(String, f64)], window: Window) -> PointSpec<'a> {
        PointSpec { event, inputs: &[], outputs: &[], slew: 0.1e-9, loads, window, stage_nodes: &[], own: &[] }
    }

    fn two_output_event() -> Event {
        Event {
            pin: "B".into(),
            side: vec![("A".into(), false), ("CIN".into(), true)],
            outputs: vec![("COUT".into(), Sense::Positive), ("SUM".into(), Sense::Negative)],
            when: "!A&CIN".into(),
            three_state: None,
        }
    }

    #[test]
    fn edge_block_starts_the_input_at_its_high_rail_for_a_falling_edge() {
        let event = two_output_event();
        let inputs: Vec<String> = ["A", "B", "CIN"].map(String::from).to_vec();
        let outputs: Vec<String> = ["COUT", "SUM"].map(String::from).to_vec();
        let loads = vec![("COUT".to_string(), 1e-15), ("SUM".to_string(), 2e-15)];
        let window = Window::edge(&levels(), 0.1e-9, 0.2e-9);
        let spec = PointSpec { event: &event, inputs: &inputs, outputs: &outputs, slew: 0.1e-9, loads: &loads, window, stage_nodes: &[], own: &[] };
        let block = edge_block(&levels(), &spec, false, None).unwrap();
        assert!(block.contains("alterparam lo_b=1.8") && block.contains("alterparam hi_b=0"), "{block}");
        assert!(block.contains("alterparam lo_cin=1.8") && block.contains("alterparam lo_a=0"), "{block}");

        // COUT follows B down and SUM rises, each from the input's falling 50% crossing
        assert!(block.contains("meas tran d1_0 trig v(b) val=0.9 fall=1 targ v(cout) val=0.9 fall=1"), "{block}");
        assert!(block.contains("meas tran d1_1 trig v(b) val=0.9 fall=1 targ v(sum) val=0.9 rise=1"), "{block}");
        assert!(!block.contains("integ"), "an edge run reads no energy: {block}");

        // each output's crossings are read only once its end level has passed the far slew
        // threshold, which lies outside the rail rule's tenth of the supply
        let guarded = |index: usize, condition: &str| {
            let at = block.find(&format!("meas tran v1_{index} ")).unwrap();
            let rest = &block[at..];
            let opened = rest.find(&format!("if {condition}\n")).unwrap();
            let closed = rest[opened..].find("\nend").unwrap() + opened;
            assert!(rest[opened..closed].contains(&format!("d1_{index} ")) && rest[opened..closed].contains(&format!("s1_{index} ")), "{block}");
        };
        guarded(0, "v1_0 < 0.36");
        guarded(1, "v1_1 > 1.44");
        assert!(RAIL_SHARE * 1.8 < 0.36);

        // one output alone
        let only = edge_block(&levels(), &spec, true, Some("SUM")).unwrap();
        assert!(only.contains("alterparam lo_b=0") && only.contains("alterparam hi_b=1.8"), "{only}");
        assert!(only.contains("d1_1 trig v(b) val=0.9 rise=1 targ v(sum) val=0.9 fall=1") && !only.contains("d1_0"), "{only}");
        assert!(edge_block(&levels(), &spec, true, Some("Q")).is_err());
    }

    fn edge_answer(level: f64, slew: f64) -> Answer {
        let mut values = std::collections::BTreeMap::new();
        values.insert("d1_0".to_string(), 31e-12);
        values.insert("s1_0".to_string(), slew);
        values.insert("u1_0".to_string(), 1.8);
        values.insert("v1_0".to_string(), level);
        Answer { lines: vec![], values }
    }

    #[test]
    fn edge_run_must_end_within_a_tenth_of_the_supply_of_its_rail() {
        let event = event();
        let loads = vec![("Y".to_string(), 1e-15)];
        let spec = edge_spec(&event, &loads, Window::edge(&levels(), 0.1e-9, 0.2e-9));

        // the input rises, so Y falls toward 0 V, and the limit is 0.18 V
        let read = |level: f64| read_edges(&levels(), &spec, true, None, &edge_answer(level, 20e-12)).unwrap();
        let toggle = read(0.17).unwrap();
        assert_eq!(toggle.edges, vec![Edge { output: "Y".into(), rising: false, delay: 31e-12, slew: 20e-12 }]);
        assert!(toggle.internal_energy.is_nan() && toggle.run_edges.is_empty() && toggle.input_rising);
        match read(0.19) {
            Err(Rejection::Unfinished { output, level, rail }) => assert_eq!((output.as_str(), level, rail), ("Y", 0.19, 0.0)),
            other => panic!("{other:?}"),
        }

        // the input falls, so Y rises toward 1.8 V
        let falling = |level: f64| read_edges(&levels(), &spec, false, None, &edge_answer(level, 20e-12)).unwrap();
        assert!(falling(1.63).unwrap().edges[0].rising);
        assert!(falling(1.61).is_err());
        assert!(read(f64::NAN).is_err(), "a garbled end level is refused");
    }

    #[test]
    fn edge_run_without_a_reading_or_with_no_slew_fails() {
        let event = event();
        let loads = vec![("Y".to_string(), 1e-15)];
        let spec = edge_spec(&event, &loads, Window::edge(&levels(), 0.1e-9, 0.2e-9));
        let mut missing = edge_answer(0.0, 20e-12);
        missing.values.remove("d1_0");
        assert!(read_edges(&levels(), &spec, true, None, &missing).is_err());
        assert!(read_edges(&levels(), &spec, true, None, &edge_answer(0.0, 0.0)).is_err());
        assert!(read_edges(&levels(), &spec, true, None, &edge_answer(0.0, f64::NAN)).is_err());
    }

    #[test]
    fn an_edge_runs_toggle_reads_back_from_json_with_its_energies_unknown() {
        let toggle = Toggle::of_edges(true, Drive::Switches, vec![edge(30e-12, 20e-12)]);
        let text = serde_json::to_string(&toggle).unwrap();
        assert!(text.contains("\"internal_energy\":null"), "{text}");
        let back: Toggle = serde_json::from_str(&text).unwrap();
        assert!(back.internal_energy.is_nan() && back.input_capacitance.is_nan());
        assert_eq!(back.edges, toggle.edges);
        assert!(serde_json::from_str::<Toggle>(&text.replace("null", "\"garbled\"")).is_err());
    }

    #[test]
    fn energy_run_edges_are_the_toggles_own_unless_a_run_from_dc_replaced_them() {
        let mut toggle = Toggle::of_edges(false, Drive::Switches, vec![edge(30e-12, 20e-12)]);
        assert_eq!(toggle.energy_run_edges(), toggle.edges.as_slice());
        toggle.run_edges = vec![edge(28e-12, 19e-12)];
        assert_eq!(toggle.energy_run_edges()[0].delay, 28e-12);
        assert_eq!(toggle.edges_only().run_edges, toggle.run_edges);
    }

    // ------------------------------------------------------------------------
    // read_point on a made-up answer of an inverter event
    // ------------------------------------------------------------------------

    fn levels() -> Levels {
        Levels::of_kit_header()
    }

    fn event() -> Event {
        Event { pin: "A".into(), side: vec![], outputs: vec![("Y".into(), Sense::Negative)], when: String::new(), three_state: None }
    }

    /// Both toggles settled, each drawing `charge` from VPWR, with meters that read the same
    /// energy. VPWR ends at `end_current` after a peak of `peak`, and every other supply is quiet.
    fn answer(window: &Window, charge: f64, end_current: f64, peak: f64) -> Answer {
        let mut values = std::collections::BTreeMap::new();
        for k in 1..=2 {
            let rising = k == 2;
            values.insert(format!("d{k}_0"), 30e-12);
            values.insert(format!("s{k}_0"), 20e-12);
            values.insert(format!("u{k}_0"), if rising { 0.0 } else { 1.8 });
            values.insert(format!("v{k}_0"), if rising { 1.8 } else { 0.0 });
            values.insert(format!("q{k}"), charge);
            for supply in ["vpwr", "vpb", "vgnd", "vnb"] {
                let (end, high) = if supply == "vpwr" { (end_current, peak) } else { (0.0, 0.0) };
                values.insert(format!("ie{k}_{supply}"), end);
                values.insert(format!("imax{k}_{supply}"), high);
                values.insert(format!("imin{k}_{supply}"), 0.0);
            }
            values.insert(format!("qin{k}"), if rising { 18e-15 } else { -18e-15 });
            values.insert(format!("ya{k}_vpwr"), 0.0);
            values.insert(format!("yb{k}_vpwr"), -1.8 * charge / window.stop);
            values.insert(format!("ya{k}_vpb"), 0.0);
            values.insert(format!("yb{k}_vpb"), 0.0);
        }
        Answer { lines: vec![], values }
    }

    fn read_with(
        answer: &Answer,
        window: Window,
        steady: [SupplyCurrents; 2],
    ) -> Result<std::result::Result<PointResult, Rejection>> {
        read_stages(answer, window, steady, &[])
    }

    fn read_stages(
        answer: &Answer,
        window: Window,
        steady: [SupplyCurrents; 2],
        stage_nodes: &[String],
    ) -> Result<std::result::Result<PointResult, Rejection>> {
        read_loaded(answer, window, steady, stage_nodes, 10e-15)
    }

    fn read_loaded(
        answer: &Answer,
        window: Window,
        steady: [SupplyCurrents; 2],
        stage_nodes: &[String],
        load: f64,
    ) -> Result<std::result::Result<PointResult, Rejection>> {
        let event = event();
        let inputs = vec!["A".to_string()];
        let outputs = vec!["Y".to_string()];
        let loads = vec![("Y".to_string(), load)];
        let spec = PointSpec {
            event: &event,
            inputs: &inputs,
            outputs: &outputs,
            slew: 0.1e-9,
            loads: &loads,
            window,
            stage_nodes,
            own: &[],
        };
        read_point(&levels(), &spec, steady, answer, (3, 3))
    }

    /// The same answer read through one stage: the stage power meter takes over the pin
    /// meter's reading, and the ground meter reads `returned` coulombs back into VGND.
    fn staged(window: &Window, returned: f64) -> Answer {
        let mut staged = answer(window, -40e-15, 0.0, 1e-3);
        for k in 1..=2 {
            let reading = staged.values.insert(format!("yb{k}_vpwr"), 0.0).unwrap();
            staged.values.insert(format!("ya{k}_vpwr_s0"), 0.0);
            staged.values.insert(format!("yb{k}_vpwr_s0"), reading);
            staged.values.insert(format!("ya{k}_vgnd_s0"), 0.0);
            staged.values.insert(format!("yb{k}_vgnd_s0"), -1.8 * returned / window.stop);
            let rising = k == 2;
            staged.values.insert(format!("na{k}_0"), if rising { 0.0 } else { 1.8 });
            staged.values.insert(format!("nb{k}_0"), if rising { 1.8 } else { 0.0 });
        }
        staged
    }

    fn read(answer: &Answer, window: Window) -> Result<std::result::Result<PointResult, Rejection>> {
        read_with(answer, window, [[0.0; 4]; 2])
    }

    fn window() -> Window {
        Window::new(&levels(), 0.1e-9, 1e-9)
    }

    #[test]
    fn energies_of_a_settled_point() {
        let window = window();
        let result = read(&answer(&window, -40e-15, 0.0, 1e-3), window).unwrap().unwrap();
        let falls = &result.toggles[0];
        let rises = &result.toggles[1];

        // 1.8 V * 40 fC = 72 fJ, and the rising output's 10 fF * 1.8 V^2 = 32.4 fJ is load energy
        assert!((falls.internal_energy - 72e-15).abs() < 1e-20);
        assert!((rises.internal_energy - 39.6e-15).abs() < 1e-20);
        assert!((rises.input_capacitance - 10e-15).abs() < 1e-20);
        assert!(!falls.edges[0].rising && rises.edges[0].rising);
    }

    #[test]
    fn load_energy_follows_the_measured_swing() {
        // a rise from 0.1 V: 10 fF * 1.8 V * 1.7 V = 30.6 fJ of load energy, so 72 - 30.6 = 41.4 fJ
        let window = window();
        let mut late_start = answer(&window, -40e-15, 0.0, 1e-3);
        late_start.values.insert("u2_0".into(), 0.1);
        let rises = &read(&late_start, window).unwrap().unwrap().toggles[1];
        assert!((rises.load_energy - 30.6e-15).abs() < 1e-20);
        assert!((rises.internal_energy - 41.4e-15).abs() < 1e-20);
    }

    #[test]
    fn settle_rule_just_inside_and_past_one_percent() {
        let window = window();
        assert!(read(&answer(&window, -40e-15, 0.99e-5, 1e-3), window).unwrap().is_ok());
        let late = read(&answer(&window, -40e-15, 1.01e-5, 1e-3), window).unwrap();
        assert!(matches!(late, Err(Rejection::Unsettled { toggle: 0, .. })));
    }

    #[test]
    fn settle_rule_exactly_at_one_percent() {
        // 0.01 · 100 rounds to exactly 1 in binary, so 1% of a peak of 100 units is one unit
        let unit = 2f64.powi(-17);
        let window = window();
        for end in [unit, -unit] {
            assert!(read(&answer(&window, -40e-15, end, 100.0 * unit), window).unwrap().is_ok(), "{end:e}");
        }
        for end in [unit.next_up(), (-unit).next_down()] {
            let late = read(&answer(&window, -40e-15, end, 100.0 * unit), window).unwrap();
            assert!(matches!(late, Err(Rejection::Unsettled { toggle: 0, .. })), "{end:e}: {late:?}");
        }
    }

    #[test]
    fn settle_rule_takes_the_larger_excursion_in_both_orders() {
        let window = window();
        let mut positive = answer(&window, -40e-15, 1.01e-5, 1e-3);
        assert!(read(&positive, window).unwrap().is_err());
        for k in 1..=2 {
            positive.values.insert(format!("imax{k}_vpwr"), 0.0);
            positive.values.insert(format!("imin{k}_vpwr"), -1e-3);
        }
        assert!(read(&positive, window).unwrap().is_err());
        for k in 1..=2 {
            positive.values.insert(format!("ie{k}_vpwr"), 0.99e-5);
        }
        assert!(read(&positive, window).unwrap().is_ok());
    }

    #[test]
    fn settle_rule_watches_the_ground_supplies() {
        let window = window();
        for (supply, name) in [("vgnd", "VGND"), ("vnb", "VNB")] {
            let mut falling = answer(&window, -40e-15, 0.0, 1e-3);
            falling.values.insert(format!("imax1_{supply}"), 1e-3);
            falling.values.insert(format!("ie1_{supply}"), 0.99e-5);
            assert!(read(&falling, window).unwrap().is_ok());
            falling.values.insert(format!("ie1_{supply}"), 1.01e-5);
            let late = read(&falling, window).unwrap();
            assert!(matches!(&late, Err(Rejection::Unsettled { toggle: 0, supply, .. }) if supply == name), "{late:?}");
        }
    }

    #[test]
    fn settle_rule_takes_each_supply_against_its_own_steady_current() {
        // VGND settles at 5 uA after a 100 uA excursion and ends 0.05 uA off it
        let window = window();
        let mut leaky = answer(&window, -40e-15, 0.0, 1e-3);
        leaky.values.insert("imax1_vgnd".into(), 105e-6);
        leaky.values.insert("imin1_vgnd".into(), 5e-6);
        leaky.values.insert("ie1_vgnd".into(), 5.05e-6);
        let own = [[0.0, 0.0, 5e-6, 0.0], [0.0; 4]];
        let swapped = [[5e-6, 0.0, 0.0, 0.0], [0.0; 4]];
        assert!(read_with(&leaky, window, own).unwrap().is_ok());
        assert!(matches!(read_with(&leaky, window, swapped).unwrap(), Err(Rejection::Unsettled { .. })));
    }

    #[test]
    fn residual_rule_just_inside_and_past_a_tenth_of_the_bound() {
        // Rising toggle: 39.6 fJ + 18 fJ/V * shortfall, so a tenth of its bound is about 0.199 fJ,
        // owed at 18 fJ per volt of shortfall. Falling toggle: 72 fJ, so 0.36 fJ.
        let window = window();
        for (toggle, key, inside, past) in [(1, "v2_0", 1.8 - 0.0110, 1.8 - 0.0112), (0, "v1_0", 0.0199, 0.0201)] {
            let mut short = answer(&window, -40e-15, 0.0, 1e-3);
            short.values.insert(key.into(), inside);
            assert!(read(&short, window).unwrap().is_ok(), "toggle {toggle}");
            short.values.insert(key.into(), past);
            let late = read(&short, window).unwrap();
            assert!(matches!(late, Err(Rejection::Residual { toggle: t, .. }) if t == toggle), "{late:?}");
        }
    }

    #[test]
    fn residual_rule_exactly_at_a_tenth_of_the_bound() {
        // A load of 2^-46 F / 1.8 V makes C·V_dd exactly 2^-46 F·V, so the falling output's
        // end level of allowed·2^46 owes exactly the allowed energy.
        let window = window();
        let scale = 2f64.powi(-46);
        let load = scale / 1.8;
        assert_eq!(load * 1.8, scale);
        let settled = answer(&window, -40e-15, 0.0, 1e-3);
        let quiet = [[0.0; 4]; 2];
        let falls = read_loaded(&settled, window, quiet, &[], load).unwrap().unwrap().toggles[0].clone();
        let allowed = RESIDUAL_SHARE * energy_bound(falls.internal_energy);

        let mut short = settled;
        short.values.insert("v1_0".into(), allowed / scale);
        let at_limit = read_loaded(&short, window, quiet, &[], load).unwrap();
        assert!(at_limit.is_ok(), "{at_limit:?}");
        short.values.insert("v1_0".into(), (allowed / scale).next_up());
        let late = read_loaded(&short, window, quiet, &[], load).unwrap();
        assert!(matches!(late, Err(Rejection::Residual { toggle: 0, .. })), "{late:?}");
    }

    #[test]
    fn rejections_count_toggles_from_one() {
        let window = window();
        for (key, level, toggle) in [("v1_0", 0.0201, 1), ("v2_0", 1.8 - 0.0112, 2)] {
            let mut short = answer(&window, -40e-15, 0.0, 1e-3);
            short.values.insert(key.into(), level);
            let rejection = read(&short, window).unwrap().unwrap_err().to_string();
            assert!(rejection.contains(&format!("at the end of toggle {toggle},")), "{rejection}");
        }
        for (key, toggle) in [("ie1_vpwr", 1), ("ie2_vpwr", 2)] {
            let mut late = answer(&window, -40e-15, 0.0, 1e-3);
            late.values.insert(key.into(), 1.01e-5);
            let rejection = read(&late, window).unwrap().unwrap_err().to_string();
            assert!(rejection.contains(&format!("at the end of toggle {toggle} (peak")), "{rejection}");
        }
    }

    #[test]
    fn rail_rule_exactly_at_a_tenth_of_the_supply() {
        // 0.18 V has no exact binary value, so the limit is formed as the rule forms it. An
        // output at the limit passes the rail rule and is then refused for the load energy it owes.
        let window = window();
        let limit = RAIL_SHARE * 1.8;
        let mut far = answer(&window, -40e-15, 0.0, 1e-3);
        far.values.insert("v1_0".into(), limit);
        let at_limit = read(&far, window).unwrap();
        assert!(matches!(at_limit, Err(Rejection::Residual { toggle: 0, .. })), "{at_limit:?}");
        far.values.insert("v1_0".into(), limit.next_up());
        let error = format!("{:#}", read(&far, window).unwrap_err());
        assert!(error.contains("ends toggle 1") && error.contains("not at its rail"), "{error}");

        // rising output, just inside and past
        let mut low = answer(&window, -40e-15, 0.0, 1e-3);
        low.values.insert("v2_0".into(), 1.8 - 0.179);
        assert!(matches!(read(&low, window).unwrap(), Err(Rejection::Residual { toggle: 1, .. })));
        low.values.insert("v2_0".into(), 1.8 - 0.181);
        let error = format!("{:#}", read(&low, window).unwrap_err());
        assert!(error.contains("ends toggle 2") && error.contains("not at its rail"), "{error}");
    }

    #[test]
    fn zero_output_slew_or_input_charge_fails() {
        let window = window();
        for (key, inside) in [("s1_0", f64::MIN_POSITIVE), ("s2_0", f64::MIN_POSITIVE), ("qin1", -f64::MIN_POSITIVE), ("qin2", f64::MIN_POSITIVE)] {
            let mut answer = answer(&window, -40e-15, 0.0, 1e-3);
            answer.values.insert(key.into(), inside);
            assert!(read(&answer, window).unwrap().is_ok(), "{key}");
            answer.values.insert(key.into(), 0.0);
            assert!(read(&answer, window).is_err(), "{key}");
        }
    }

    #[test]
    fn missing_supply_or_output_reading_fails() {
        let window = window();
        for key in ["ie1_vnb", "imin2_vgnd", "u2_0"] {
            let mut missing = answer(&window, -40e-15, 0.0, 1e-3);
            missing.values.remove(key);
            assert!(read(&missing, window).is_err(), "{key}");
        }
    }

    #[test]
    fn stage_meters_count_in_the_agreement_and_read_ground_charge() {
        let window = window();
        let nodes = vec!["y".to_string()];
        let result = read_stages(&staged(&window, 30e-15), window, [[0.0; 4]; 2], &nodes).unwrap().unwrap();
        let falls = &result.toggles[0];

        // 40 fC from VPWR is 72 fJ on the stage's power meter, 30 fC into VGND is 54 fJ
        assert!((falls.stages[0].power_energy - 72e-15).abs() < 1e-20);
        assert!((falls.stages[0].ground_energy - 54e-15).abs() < 1e-20);
        assert_eq!((falls.stages[0].start_level, falls.stages[0].end_level), (1.8, 0.0));
        assert!((falls.meter_internal_energy - falls.internal_energy).abs() < 1e-20);
    }

    #[test]
    fn missing_stage_reading_fails() {
        let window = window();
        let nodes = vec!["y".to_string()];
        for key in ["yb1_vpwr_s0", "ya2_vgnd_s0", "nb2_0"] {
            let mut missing = staged(&window, 30e-15);
            missing.values.remove(key);
            assert!(read_stages(&missing, window, [[0.0; 4]; 2], &nodes).is_err(), "{key}");
        }
    }

    #[test]
    fn missing_or_disagreeing_meter_reading_fails() {
        let window = window();
        let mut missing = answer(&window, -40e-15, 0.0, 1e-3);
        missing.values.remove("yb1_vpwr");
        assert!(read(&missing, window).is_err());

        let mut off = answer(&window, -40e-15, 0.0, 1e-3);
        off.values.insert("yb2_vpwr".into(), 2.0 * off.values["yb2_vpwr"]);
        let error = format!("{:#}", read(&off, window).unwrap_err());
        assert!(error.contains("disagree"), "{error}");
    }

    // ------------------------------------------------------------------------
    // Three-state runs on a made-up answer of ebufn_4's TE_B
    // ------------------------------------------------------------------------

    fn three_state_event(driven: bool) -> Event {
        Event {
            pin: "TE_B".into(),
            side: vec![("A".into(), driven)],
            outputs: vec![("Z".into(), if driven { Sense::Negative } else { Sense::Positive })],
            when: if driven { "A".into() } else { "!A".into() },
            three_state: Some(crate::simulation::logic::ThreeState { driven, rise_enables: false }),
        }
    }

    /// One toggle that draws `charge` from VPWR and moves Z from `start` to `end`, with the
    /// hold drawing `hold` coulombs and every supply settled.
    /// TE_B falls to enable and rises to disable, and its source's charge has the sign of that.
    fn single(window: &Window, charge: f64, start: f64, end: f64, hold: f64, input_rising: bool) -> Answer {
        let input = if input_rising { -7e-15 } else { 7e-15 };
        let mut values = std::collections::BTreeMap::new();
        for (name, value) in [("d1_0", 120e-12), ("s1_0", 40e-12), ("u1_0", start), ("v1_0", end), ("q1", charge), ("h1", hold), ("qin1", input)] {
            values.insert(name.to_string(), value);
        }
        for supply in ["vpwr", "vpb", "vgnd", "vnb"] {
            values.insert(format!("ie1_{supply}"), 0.0);
            values.insert(format!("imax1_{supply}"), 1e-3);
            values.insert(format!("imin1_{supply}"), 0.0);
        }
        values.insert("ya1_vpwr".into(), 0.0);
        values.insert("yb1_vpwr".into(), -1.8 * charge / window.stop);
        values.insert("ya1_vpb".into(), 0.0);
        values.insert("yb1_vpb".into(), 0.0);
        Answer { lines: vec![], values }
    }

    const OWN: [(&str, f64); 1] = [("Z", 5e-15)];

    fn read_run(event: &Event, run: ThreeStateRun, answer: &Answer, held: f64) -> Result<std::result::Result<Toggle, Rejection>> {
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        let outputs = vec!["Z".to_string()];
        let loads = vec![("Z".to_string(), 15e-15)];
        let own: Vec<(String, f64)> = OWN.iter().map(|(o, c)| (o.to_string(), *c)).collect();
        let spec = PointSpec { event, inputs: &inputs, outputs: &outputs, slew: 0.1e-9, loads: &loads, window, stage_nodes: &[], own: &own };
        read_three_state(&levels(), &spec, run, [0.0; 4], (held, [0.0; 4]), answer)
    }

    #[test]
    fn enabling_high_takes_out_the_hold_and_the_whole_net() {
        // 100 fC from VPWR is 180 fJ; the whole net of 15 fF rises 1.79 V (48.33 fJ) and the
        // hold drew 2 fC (3.6 fJ), so 128.07 fJ is internal
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(true);
        let answer = single(&window, -100e-15, 0.0, 1.79, 2e-15, false);
        let toggle = read_run(&event, ThreeStateRun::Enable, &answer, 1.79).unwrap().unwrap();
        assert!((toggle.load_energy - 15e-15 * 1.8 * 1.79).abs() < 1e-20);
        assert!((toggle.leakage_energy - 3.6e-15).abs() < 1e-20);
        assert!((toggle.internal_energy - (180e-15 - 3.6e-15 - 48.33e-15)).abs() < 1e-20, "{:e}", toggle.internal_energy);
        assert_eq!((toggle.drive, toggle.input_rising), (Drive::Enables, false));
        assert!(toggle.edges[0].rising);
    }

    #[test]
    fn enabling_low_keeps_the_hold_off_the_supply() {
        // the hold at VDD feeds the enabled pull-down, not VPWR, and the falling net owes nothing
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(false);
        let answer = single(&window, -20e-15, 1.8, 0.004, -2e-15, false);
        let toggle = read_run(&event, ThreeStateRun::Enable, &answer, 0.004).unwrap().unwrap();
        assert_eq!((toggle.load_energy, toggle.leakage_energy), (0.0, 0.0));
        assert!((toggle.internal_energy - 36e-15).abs() < 1e-20);
        assert!(!toggle.edges[0].rising);
    }

    #[test]
    fn enabling_residual_is_taken_against_the_held_level() {
        // Design review row 20: the hold keeps Z at 1.796127 V, so a run that ends there owes
        // nothing, and the same end against the rail would owe 15 fF * 1.8 V * 3.873 mV,
        // 0.105 fJ, past a tenth of the 1 fJ floor.
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(true);
        let answer = single(&window, -35e-15, 0.0, 1.796127, 0.0, false);
        assert!(read_run(&event, ThreeStateRun::Enable, &answer, 1.796127).unwrap().is_ok());
        let against_rail = read_run(&event, ThreeStateRun::Enable, &answer, 1.8).unwrap();
        assert!(matches!(against_rail, Err(Rejection::Residual { .. })), "{against_rail:?}");
    }

    #[test]
    fn pulled_run_subtracts_no_load_and_owes_against_the_other_rail() {
        // the pull, not the cell, charges the load: 10 fC from VPWR is 18 fJ, all internal
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(false);
        let answer = single(&window, -10e-15, 0.0, 1.8, 0.0, true);
        let toggle = read_run(&event, ThreeStateRun::Pulled, &answer, 0.0).unwrap().unwrap();
        assert_eq!(toggle.load_energy, 0.0);
        assert!((toggle.internal_energy - 18e-15).abs() < 1e-20);
        assert_eq!((toggle.drive, toggle.input_rising), (Drive::Disables, true));
        assert!(toggle.edges[0].rising);

        // 15 fF * 1.8 V * 3.8 mV = 0.1026 fJ still owed is past a tenth of the 1 fJ floor
        let short = single(&window, -10e-15, 0.0, 1.8 - 0.0038, 0.0, true);
        assert!(matches!(read_run(&event, ThreeStateRun::Pulled, &short, 0.0).unwrap(), Err(Rejection::Residual { .. })));
        let far = single(&window, -10e-15, 0.0, 1.5, 0.0, true);
        assert!(read_run(&event, ThreeStateRun::Pulled, &far, 0.0).is_err());
    }

    #[test]
    fn meters_are_judged_on_every_kept_energy_and_not_on_the_pulled_run() {
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(false);
        for (run, input_rising, judged) in
            [(ThreeStateRun::Pulled, true, false), (ThreeStateRun::Released, true, true), (ThreeStateRun::Enable, false, true)]
        {
            let (start, end) = if run == ThreeStateRun::Enable { (1.8, 0.0) } else { (0.0, 1.8) };
            let mut answer = single(&window, -10e-15, start, end, 0.0, input_rising);
            answer.values.insert("yb1_vpwr".into(), 2.0 * answer.values["yb1_vpwr"]);
            let read = read_run(&event, run, &answer, 0.0);
            assert_eq!(read.is_err(), judged, "{run:?}: {read:?}");
        }
    }

    #[test]
    fn released_output_may_float_and_has_no_edge() {
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(true);
        let mut answer = single(&window, 5e-15, 1.8, 2.013, 0.0, true);
        answer.values.remove("d1_0");
        answer.values.remove("s1_0");
        let toggle = read_run(&event, ThreeStateRun::Released, &answer, 0.0).unwrap().unwrap();
        assert!(toggle.edges.is_empty());
        assert_eq!(toggle.load_energy, 0.0);
        assert!((toggle.internal_energy + 9e-15).abs() < 1e-20);
    }

    #[test]
    fn disabling_toggle_joins_the_pulled_edge_and_the_released_energy() {
        let window = Window::single(&levels(), 0.1e-9, 1e-9);
        let event = three_state_event(false);
        let pulled = read_run(&event, ThreeStateRun::Pulled, &single(&window, -10e-15, 0.0, 1.8, 0.0, true), 0.0).unwrap().unwrap();
        let released = read_run(&event, ThreeStateRun::Released, &single(&window, 4e-15, 0.0, 0.01, 0.0, true), 0.0).unwrap().unwrap();
        let joined = disabling_toggle(&pulled, &released).unwrap();
        assert_eq!(joined.edges, pulled.edges);
        assert_eq!(joined.internal_energy, released.internal_energy);

        let enabling = read_run(&event, ThreeStateRun::Enable, &single(&window, -20e-15, 1.8, 0.0, 0.0, false), 0.0).unwrap().unwrap();
        assert!(disabling_toggle(&pulled, &enabling).is_err());
        assert!(disabling_toggle(&enabling, &released).is_err());
    }

    #[test]
    fn three_state_blocks_set_the_hold_and_the_pull() {
        let levels = levels();
        let window = Window::single(&levels, 0.1e-9, 1e-9);
        let event = three_state_event(true);
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        let outputs = vec!["Z".to_string()];
        let loads = vec![("Z".to_string(), 15e-15)];
        let own: Vec<(String, f64)> = OWN.iter().map(|(o, c)| (o.to_string(), *c)).collect();
        let spec = PointSpec { event: &event, inputs: &inputs, outputs: &outputs, slew: 0.1e-9, loads: &loads, window, stage_nodes: &[], own: &own };

        let enable = three_state_block(&levels, &spec, ThreeStateRun::Enable).unwrap();
        for line in ["alterparam lo_te_b=1.800000000e0", "alterparam hi_te_b=0.000000000e0", "alterparam cl_z=1.000000000e-14", "alterparam rpull=1e6", "alterparam vpull_z=0.000000000e0", "alterparam rrel_z=1e15"] {
            assert!(enable.lines().any(|l| l == line), "{line} in\n{enable}");
        }
        assert!(enable.contains("val=0.9 fall=1 targ v(z) val=0.9 rise=1"));
        assert!(enable.contains("meas tran h1 integ i(vpull_z)"));

        let pulled = three_state_block(&levels, &spec, ThreeStateRun::Pulled).unwrap();
        for line in ["alterparam rpull=1e15", "alterparam rrel_z=1e4", "alterparam vrel_z=0.000000000e0"] {
            assert!(pulled.lines().any(|l| l == line), "{line} in\n{pulled}");
        }
        assert!(pulled.contains("val=0.9 rise=1 targ v(z) val=1.62 fall=1"));
        assert!(!pulled.contains(" h1 "));

        let released = three_state_block(&levels, &spec, ThreeStateRun::Released).unwrap();
        assert!(released.lines().any(|l| l == "alterparam rrel_z=1e15"));
        assert!(!released.contains("meas tran d1_0") && released.contains("meas tran v1_0"));

        // a switching event is not a three-state one
        let plain = PointSpec { event: &self::event(), ..spec };
        assert!(three_state_block(&levels, &plain, ThreeStateRun::Enable).is_err());
    }

    fn ramped(rise: f64, fall: f64, swing: f64) -> Answer {
        let mut values = std::collections::BTreeMap::new();
        values.insert("qz1".to_string(), -rise * swing);
        values.insert("qz2".to_string(), fall * swing);
        values.insert("u1_0".to_string(), 0.0);
        values.insert("v1_0".to_string(), swing);
        values.insert("u2_0".to_string(), swing);
        values.insert("v2_0".to_string(), 0.0);
        Answer { lines: vec![], values }
    }

    #[test]
    fn capacitance_is_charge_over_swing() {
        let (rise, fall) = read_capacitance(&levels(), &ramped(5.1e-15, 5.0e-15, 1.8)).unwrap();
        assert!((rise - 5.1e-15).abs() < 1e-27 && (fall - 5.0e-15).abs() < 1e-27);
    }

    #[test]
    fn short_swing_wrong_sign_or_missing_charge_fails() {
        assert!(read_capacitance(&levels(), &ramped(5e-15, 5e-15, 1.6)).is_err());
        assert!(read_capacitance(&levels(), &ramped(-5e-15, 5e-15, 1.8)).is_err());
        let mut missing = ramped(5e-15, 5e-15, 1.8);
        missing.values.remove("qz2");
        assert!(read_capacitance(&levels(), &missing).is_err());
    }

    // ------------------------------------------------------------------------
    // Levels from the library header
    // ------------------------------------------------------------------------

    fn header() -> Header {
        Header::parse(include_str!("../../tests/cases/small_header.lib")).unwrap()
    }

    fn with_slew_thresholds(rise: (f64, f64), fall: (f64, f64)) -> Result<Levels> {
        let mut header = header();
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) = rise;
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) = fall;
        Levels::from_header(&header)
    }

    #[test]
    fn slew_thresholds_span_at_most_the_whole_swing_and_more_than_none() {
        let whole = with_slew_thresholds((0.0, 100.0), (0.0, 100.0)).unwrap();
        assert_eq!(whole.ramp_share, 1.0);
        assert!(with_slew_thresholds((0.0, 100.1), (0.0, 100.1)).is_err());
        assert!(with_slew_thresholds((50.0, 50.0), (50.0, 50.0)).is_err());
        assert!(with_slew_thresholds((50.0, 50.1), (50.0, 50.1)).is_ok());
        assert!(with_slew_thresholds((80.0, 20.0), (80.0, 20.0)).is_err());
        assert_eq!(with_slew_thresholds((20.0, 80.0), (20.0, 80.0)).unwrap(), Levels::of_kit_header());
    }

    #[test]
    fn rise_and_fall_slew_thresholds_span_the_same_share() {
        // Shares near 0.6 differ in steps of 2^-53, none of which is exactly 1e-9, so the
        // cases lie 0.9e-9 and 1.1e-9 apart.
        for (upper, passes) in [(80.00000009, true), (80.00000011, false)] {
            assert_eq!(with_slew_thresholds((20.0, 80.0), (20.0, upper)).is_ok(), passes, "fall {upper}");
            assert_eq!(with_slew_thresholds((20.0, upper), (20.0, 80.0)).is_ok(), passes, "rise {upper}");
        }
    }

    #[test]
    fn slew_derate_must_be_one() {
        // |derate - 1| moves in steps of 2^-52 above 1 and 2^-53 below, so the steps either
        // side of 1e-9 are taken: 4503599.6 steps of 2^-52 and 9007199.3 steps of 2^-53.
        let below = f64::EPSILON / 2.0;
        for (derate, passes) in [
            (1.0 + 4_503_599.0 * f64::EPSILON, true),
            (1.0 + 4_503_600.0 * f64::EPSILON, false),
            (1.0 - 9_007_199.0 * below, true),
            (1.0 - 9_007_200.0 * below, false),
        ] {
            let mut header = header();
            header.slew_derate_from_library = derate;
            assert_eq!(Levels::from_header(&header).is_ok(), passes, "derate {derate}");
        }
    }
}
