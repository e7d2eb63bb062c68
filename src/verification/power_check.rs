// ============================================================================
// verification/power_check.rs : report_power against a transistor-level run
// ============================================================================

use crate::kit::files::Kit;
use crate::simulation::deck::spice_number;
use crate::simulation::measure::{Levels, RAIL_SHARE, STEP_CAP, STEP_PER_SLEW};
use crate::simulation::ngspice::failure_in;
use crate::verification::gate_netlist::{self, Design};
use crate::verification::written::WrittenLibrary;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub const SCRIPT: &str = include_str!("../../sta/report_power.tcl");
pub const DECK: &str = include_str!("../../decks/report_power.sp");

// files of the power folder
const SCRIPT_FILE:    &str = "report_power.tcl";
const WRAPPER_FILE:   &str = "run_report_power.tcl";
const STA_LOG:        &str = "sta.log";
const DECK_FILE:      &str = "report_power.sp";
const NGSPICE_LOG:    &str = "ngspice.log";
const WAVEFORM_FILE:  &str = "waveforms.txt";
const REPORT_FILE:    &str = "report_power.md";

// Stimulus
pub const INPUT_SLEW:     f64 = 0.1e-9;
pub const OUTPUT_LOAD:    f64 = 5e-15;
pub const TOGGLE_SPACING: f64 = 2e-9;
pub const TOGGLE_LEAD:    f64 = 0.1e-9;
pub const ROUNDS:         usize = 4;
pub const SEED:           u64 = 0x5eed_0012;

// Limits
pub const DYNAMIC_SHARE: f64 = 0.02;
// a tenth of the dynamic tolerance, as a share of the measured dynamic power
pub const LEAKAGE_SHARE: f64 = 0.002;

// marker that the deck echoes before the DC currents of each visited state
const STATE_MARKER: &str = "ebbwatt-state";

const STA_LIMIT:     Duration = Duration::from_secs(300);
const NGSPICE_LIMIT: Duration = Duration::from_secs(1800);

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

/// splitmix64, so the order is the same on every machine and needs no crate.
struct SplitMix(u64);

impl SplitMix {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }
}

/// Inputs toggled one at a time, one every `spacing`. In each round every input
/// toggles once, so a round is one clock period and every input's activity is
/// exactly 1. Two rounds in a row share one order drawn from the seed: each input is
/// then high for exactly one period of each pair, so its duty is exactly 0.5, and its
/// second toggle meets every other input inverted.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub inputs: usize,
    pub rounds: usize,
    pub spacing: f64,
    pub lead: f64,
    pub ramp: f64,
    pub order: Vec<usize>,
}

impl Stimulus {
    pub fn new(inputs: usize, rounds: usize, seed: u64, spacing: f64, lead: f64, ramp: f64) -> Result<Stimulus> {
        if inputs == 0 {
            bail!("the design has no inputs to toggle");
        }
        if rounds == 0 || rounds % 2 != 0 {
            bail!("{rounds} rounds; the sequence takes an even number of rounds, at least two");
        }
        if lead + ramp >= spacing {
            bail!("a ramp of {ramp:e} s after {lead:e} s does not end within a {spacing:e} s step");
        }
        let mut random = SplitMix(seed);
        let mut order = Vec::with_capacity(inputs * rounds);
        for _ in 0..rounds / 2 {
            let mut round: Vec<usize> = (0..inputs).collect();
            for last in (1..inputs).rev() {
                let pick = (random.next() % (last as u64 + 1)) as usize;
                round.swap(last, pick);
            }
            order.extend(&round);
            order.extend(&round);
        }
        Ok(Stimulus { inputs, rounds, spacing, lead, ramp, order })
    }

    pub fn steps(&self) -> usize {
        self.order.len()
    }

    pub fn period(&self) -> f64 {
        self.inputs as f64 * self.spacing
    }

    pub fn stop(&self) -> f64 {
        self.steps() as f64 * self.spacing
    }

    /// Start and end of a step's window; its toggle starts `lead` after the start.
    pub fn window(&self, step: usize) -> (f64, f64) {
        (step as f64 * self.spacing, (step + 1) as f64 * self.spacing)
    }

    /// Time at which a step's ramp crosses 50%.
    pub fn crossing(&self, step: usize) -> f64 {
        self.window(step).0 + self.lead + self.ramp / 2.0
    }

    /// PWL points of input `input`, starting low.
    pub fn ramps(&self, input: usize, vdd: f64) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, 0.0)];
        let mut level = 0.0;
        for (step, _) in self.order.iter().enumerate().filter(|(_, toggled)| **toggled == input) {
            let start = self.window(step).0 + self.lead;
            points.push((start, level));
            level = vdd - level;
            points.push((start + self.ramp, level));
        }
        points
    }
}

// ----------------------------------------------------------------------------
// Logic of the sequence
// ----------------------------------------------------------------------------

/// Levels and toggle counts of every net under the stimulus, with each change placed
/// at the 50% crossing of the input ramp that causes it.
#[derive(Debug, Clone, PartialEq)]
pub struct Activity {
    pub initial: Vec<bool>,
    pub after: Vec<Vec<bool>>,
    pub toggles: Vec<usize>,
    pub duty: Vec<f64>,
}

impl Activity {
    /// Transitions per clock period of a net.
    pub fn per_period(&self, net: usize, stimulus: &Stimulus) -> f64 {
        self.toggles[net] as f64 / stimulus.rounds as f64
    }

    pub fn output_toggled(&self, step: usize, net: usize) -> bool {
        let before = if step == 0 { &self.initial } else { &self.after[step - 1] };
        before[net] != self.after[step][net]
    }
}

/// One input toggle that switches every output of an instance with several outputs.
#[derive(Debug, Clone, PartialEq)]
pub struct JointToggle {
    pub step: usize,
    pub gate: usize,
}

/// The joint toggles of the sequence, in step order and then gate order.
pub fn joint_toggles(design: &Design, activity: &Activity) -> Vec<JointToggle> {
    let mut found = Vec::new();
    for step in 0..activity.after.len() {
        for (gate, instance) in design.gates.iter().enumerate() {
            if instance.outputs.len() > 1 && instance.outputs.iter().all(|output| activity.output_toggled(step, output.net)) {
                found.push(JointToggle { step, gate });
            }
        }
    }
    found
}

/// The sequence must start with every three-state output driven, because the transistor
/// run starts from a DC state, in which a floating net has no level.
pub fn simulate(design: &Design, stimulus: &Stimulus) -> Result<Activity> {
    let mut inputs = vec![false; design.inputs.len()];
    let initial = design.settle(&inputs);
    if let Some(&net) = design.floating(&initial).first() {
        bail!("net {} floats in the initial state, so the transistor run has no level to start it from", design.nets[net]);
    }
    let mut after = Vec::with_capacity(stimulus.steps());
    let mut toggles = vec![0; design.nets.len()];
    let mut high = vec![0.0; design.nets.len()];
    let mut levels = initial.clone();
    let mut since = 0.0;
    for (step, &input) in stimulus.order.iter().enumerate() {
        let at = stimulus.crossing(step);
        inputs[input] = !inputs[input];
        let next = design.settle_from(&inputs, &levels);
        for net in 0..levels.len() {
            if levels[net] {
                high[net] += at - since;
            }
            if next[net] != levels[net] {
                toggles[net] += 1;
            }
        }
        since = at;
        levels = next;
        after.push(levels.clone());
    }
    for net in 0..levels.len() {
        if levels[net] {
            high[net] += stimulus.stop() - since;
        }
    }
    let duty = high.iter().map(|time| time / stimulus.stop()).collect();
    Ok(Activity { initial, after, toggles, duty })
}

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------

/// One row of report_power, in watts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerRow {
    pub internal: f64,
    pub switching: f64,
    pub leakage: f64,
    pub total: f64,
}

impl PowerRow {
    pub fn dynamic(&self) -> f64 {
        self.internal + self.switching
    }
}

/// The design's Total row and one row per instance.
#[derive(Debug, Clone, PartialEq)]
pub struct StaReport {
    pub total: PowerRow,
    pub instances: Vec<(String, PowerRow)>,
}

// printed values carry 7 digits, so sums agree to a few parts in 1e6
const SUM_SHARE: f64 = 1e-5;

const DESIGN_HEADER:   [&str; 5] = ["Group", "Internal", "Switching", "Leakage", "Total"];
const INSTANCE_HEADER: [&str; 4] = ["Internal", "Switching", "Leakage", "Total"];
const UNITS:           [&str; 5] = ["Power", "Power", "Power", "Power", "(Watts)"];

/// Lines that OpenSTA marks as a warning or an error.
pub fn marked_lines(log: &str) -> Vec<&str> {
    log.lines()
        .filter(|line| {
            let lower = line.trim_start().to_lowercase();
            lower.starts_with("warning") || lower.starts_with("error")
        })
        .collect()
}

fn power_value(text: &str, line: &str) -> Result<f64> {
    let garbled = || anyhow!("report_power value `{text}` is not a power in `{}`", line.trim());
    if !text.contains('e') {
        return Err(garbled());
    }
    text.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0).ok_or_else(garbled)
}

fn power_row(fields: &[&str], line: &str) -> Result<PowerRow> {
    let [internal, switching, leakage, total] = fields else {
        bail!("report_power row `{}` does not hold four powers", line.trim());
    };
    let row = PowerRow {
        internal: power_value(internal, line)?,
        switching: power_value(switching, line)?,
        leakage: power_value(leakage, line)?,
        total: power_value(total, line)?,
    };
    let sum = row.internal + row.switching + row.leakage;
    if (row.total - sum).abs() > SUM_SHARE * row.total.max(sum) {
        bail!("report_power row `{}`: the total is not the sum of its parts", line.trim());
    }
    Ok(row)
}

fn percent(text: &str, line: &str) -> Result<()> {
    let number = text.strip_suffix('%').ok_or_else(|| anyhow!("report_power row `{}` ends without a share", line.trim()))?;
    number.parse::<f64>().ok().filter(|value| value.is_finite()).map(|_| ()).ok_or_else(|| anyhow!("report_power share `{text}` is garbled"))
}

fn header_at(lines: &[&str], header: &[&str], what: &str) -> Result<usize> {
    let found: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| line.split_whitespace().eq(header.iter().copied())).map(|(index, _)| index).collect();
    let [start] = found.as_slice() else {
        bail!("the OpenSTA log holds {} {what} tables of report_power, and the script prints one", found.len());
    };
    let units = lines.get(start + 1).copied().unwrap_or("");
    let dashes = lines.get(start + 2).copied().unwrap_or("");
    if !units.split_whitespace().eq(UNITS.iter().copied()) {
        bail!("the {what} table of report_power gives no units line in watts");
    }
    if dashes.trim().is_empty() || !dashes.trim().chars().all(|c| c == '-') {
        bail!("the {what} table of report_power has no rule under its header");
    }
    Ok(start + 3)
}

fn is_rule(line: &str) -> bool {
    !line.trim().is_empty() && line.trim().chars().all(|c| c == '-')
}

/// Reads the design table (`report_power`) and the instance table (`report_power
/// -instances`) of the OpenSTA log. A missing table, row or value fails, and so does
/// a Total row that is not the sum of the groups above it.
pub fn parse_report(log: &str) -> Result<StaReport> {
    let lines: Vec<&str> = log.lines().collect();

    // design table: groups, a rule, the Total row
    let mut at = header_at(&lines, &DESIGN_HEADER, "design")?;
    let mut groups = Vec::new();
    while at < lines.len() && !is_rule(lines[at]) {
        let fields: Vec<&str> = lines[at].split_whitespace().collect();
        let [_, values @ .., share] = fields.as_slice() else {
            bail!("report_power group row `{}` is garbled", lines[at].trim());
        };
        groups.push(power_row(values, lines[at])?);
        percent(share, lines[at])?;
        at += 1;
    }
    let total_line = lines.get(at + 1).copied().ok_or_else(|| anyhow!("the report_power design table has no Total row"))?;
    let fields: Vec<&str> = total_line.split_whitespace().collect();
    let total = match fields.as_slice() {
        ["Total", values @ .., share] => {
            percent(share, total_line)?;
            power_row(values, total_line)?
        }
        _ => bail!("the report_power design table has no Total row where `{}` stands", total_line.trim()),
    };
    let group_sum = |part: fn(&PowerRow) -> f64| groups.iter().map(part).sum::<f64>();
    for (name, value, sum) in [
        ("internal", total.internal, group_sum(|row| row.internal)),
        ("switching", total.switching, group_sum(|row| row.switching)),
        ("leakage", total.leakage, group_sum(|row| row.leakage)),
    ] {
        if (value - sum).abs() > SUM_SHARE * value.max(sum) {
            bail!("report_power's Total {name} {value:e} W is not the sum {sum:e} W of its groups");
        }
    }

    // instance table: one row per instance to the end of the log
    let mut instances = Vec::new();
    for line in &lines[header_at(&lines, &INSTANCE_HEADER, "instance")?..] {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [values @ .., name] = fields.as_slice() else {
            bail!("report_power instance row `{}` is garbled", line.trim());
        };
        instances.push((name.to_string(), power_row(values, line)?));
    }
    Ok(StaReport { total, instances })
}

/// Every gate once in the instance table, and the instances add up to the Total row.
pub fn check_instances(report: &StaReport, design: &Design) -> Result<()> {
    let names: Vec<&str> = report.instances.iter().map(|(name, _)| name.as_str()).collect();
    let unique: BTreeSet<&str> = names.iter().copied().collect();
    if unique.len() != names.len() {
        bail!("report_power lists an instance twice");
    }
    let expected: BTreeSet<&str> = design.gates.iter().map(|gate| gate.instance.as_str()).collect();
    if unique != expected {
        let missing: Vec<&&str> = expected.difference(&unique).collect();
        let extra: Vec<&&str> = unique.difference(&expected).collect();
        bail!("report_power's instances differ from the netlist's: missing {missing:?}, not in the netlist {extra:?}");
    }
    let sum: f64 = report.instances.iter().map(|(_, row)| row.total).sum();
    if (sum - report.total.total).abs() > SUM_SHARE * sum.max(report.total.total) {
        bail!("report_power's instances add up to {sum:e} W, and its Total row gives {:e} W", report.total.total);
    }
    Ok(())
}

/// Everything that the committed script reads, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct StaSetup {
    pub liberty: PathBuf,
    pub netlist: PathBuf,
    pub top: String,
    pub period: f64,
    pub input_slew: f64,
    pub output_load: f64,
    pub input_activity: f64,
    /// Driver pin, activity and duty of every net that a gate drives
    pub nets: Vec<(String, f64, f64)>,
}

fn tcl_word(text: &str, what: &str) -> Result<String> {
    if text.is_empty() || text.chars().any(|c| "{}\\\n\r".contains(c)) {
        bail!("{what} `{text}` cannot be written into a Tcl script");
    }
    Ok(format!("{{{text}}}"))
}

pub fn wrapper_text(setup: &StaSetup) -> Result<String> {
    let mut text = String::from("# written by ebbwatt power, which runs OpenSTA on this file\n");
    text += &format!("set liberty {}\n", tcl_word(&setup.liberty.display().to_string(), "library path")?);
    text += &format!("set netlist {}\n", tcl_word(&setup.netlist.display().to_string(), "netlist path")?);
    text += &format!("set top {}\n", tcl_word(&setup.top, "module name")?);
    text += &format!("set period {:.6}\n", setup.period);
    text += &format!("set input_slew {:.6}\n", setup.input_slew);
    text += &format!("set output_load {:.6}\n", setup.output_load);
    text += &format!("set input_activity {:.6}\n", setup.input_activity);
    text += "set net_activities {\n";
    for (pin, activity, duty) in &setup.nets {
        if pin.chars().any(|c| c.is_whitespace() || "{}\\".contains(c)) {
            bail!("pin `{pin}` cannot be written into a Tcl list");
        }
        text += &format!("    {pin} {activity:.6} {duty:.6}\n");
    }
    text += "}\n";
    text += &format!("source {SCRIPT_FILE}\n");
    Ok(text)
}

// ----------------------------------------------------------------------------
// Processes
// ----------------------------------------------------------------------------

/// Runs `program` in `folder` with stdout and stderr in `log`, stopping it after `limit`.
fn run_logged(program: &str, args: &[&str], folder: &Path, log: &str, limit: Duration) -> Result<()> {
    let path = folder.join(log);
    let file = std::fs::File::create(&path).with_context(|| format!("cannot write {}", path.display()))?;
    let mut child = Command::new(program)
        .args(args)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file)
        .spawn()
        .with_context(|| format!("cannot start {program}"))?;
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().with_context(|| format!("waiting for {program}"))? {
            break status;
        }
        if started.elapsed() > limit {
            child.kill().ok();
            child.wait().ok();
            bail!("{program} ran longer than {} s and was stopped", limit.as_secs_f64());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    if let Some(signal) = status.signal() {
        bail!("{program} crashed with signal {signal}");
    }
    if !status.success() {
        let text = std::fs::read_to_string(&path).unwrap_or_default();
        let tail: Vec<&str> = text.lines().rev().take(10).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("{program} failed with {status}:\n{}", tail.join("\n"));
    }
    Ok(())
}

/// A program named with a path is taken from the caller's folder, not the run folder.
fn program_path(program: &str) -> Result<String> {
    if program.contains('/') {
        Ok(std::fs::canonicalize(program).with_context(|| format!("cannot find {program}"))?.display().to_string())
    } else {
        Ok(program.to_string())
    }
}

fn run_sta(program: &str, folder: &Path) -> Result<String> {
    run_logged(program, &["-no_init", "-no_splash", "-exit", WRAPPER_FILE], folder, STA_LOG, STA_LIMIT)?;
    let log = std::fs::read_to_string(folder.join(STA_LOG)).context("OpenSTA wrote no log")?;
    let marked = marked_lines(&log);
    if !marked.is_empty() {
        bail!("OpenSTA reported {} warnings or errors:\n{}", marked.len(), marked.join("\n"));
    }
    Ok(log)
}

// ----------------------------------------------------------------------------
// Transistor-level deck
// ----------------------------------------------------------------------------

/// SPICE node of a net: lower case, with the bit index after an underscore.
pub fn net_node(net: &str) -> String {
    let text: String = net.to_lowercase().chars().filter(|c| *c != ']').map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    format!("n_{text}")
}

fn instance_node(instance: &str) -> String {
    instance.to_lowercase().chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

pub fn supply_source(instance: &str) -> String {
    format!("vs{}", instance_node(instance))
}

/// A kit subcircuit: cell name, ports in order and the text.
#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub cell: String,
    pub ports: Vec<String>,
    pub text: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DeckSpec<'a> {
    pub corner: &'a str,
    pub models: &'a Path,
    pub section: &'a str,
    pub temperature: f64,
    pub vdd: f64,
    pub load: f64,
    pub step: f64,
}

/// Vectors that the deck writes: the levels of the nets that gates drive, in the order
/// of `Design::driven`, then the supply current of every gate, in the design's gate order.
pub fn waveform_vectors(design: &Design) -> Vec<String> {
    let mut vectors: Vec<String> = design.driven().iter().map(|(_, output)| format!("v({})", net_node(&design.nets[output.net]))).collect();
    vectors.extend(design.gates.iter().map(|gate| format!("i({})", supply_source(&gate.instance))));
    vectors
}

/// The column of `gate`'s supply current among the waveform vectors.
pub fn current_column(design: &Design, gate: usize) -> usize {
    design.driven().len() + gate
}

/// An operating point of the initial state and of the state after every step, each
/// followed by the supply currents of every gate.
pub fn state_commands(design: &Design, stimulus: &Stimulus, vdd: f64) -> Vec<String> {
    let currents: Vec<String> = design.gates.iter().map(|gate| format!("i({})", supply_source(&gate.instance))).collect();
    let print = format!("print {}", currents.join(" "));
    let mut levels = vec![false; design.inputs.len()];
    let mut lines = vec!["op".to_string(), format!("echo {STATE_MARKER} 0"), print.clone()];
    for (step, &input) in stimulus.order.iter().enumerate() {
        levels[input] = !levels[input];
        let node = net_node(&design.nets[design.inputs[input]]);
        let level = if levels[input] { vdd } else { 0.0 };
        lines.push(format!("alter vb_{node} dc = {level}"));
        lines.push("op".to_string());
        lines.push(format!("echo {STATE_MARKER} {}", step + 1));
        lines.push(print.clone());
    }
    lines
}

/// DC supply current of every gate in every visited state, from the ngspice log, in
/// amperes drawn from the supply.
pub fn parse_states(log: &str, design: &Design, states: usize) -> Result<Vec<Vec<f64>>> {
    let names: Vec<String> = design.gates.iter().map(|gate| format!("i({})", supply_source(&gate.instance))).collect();
    let mut found: Vec<Vec<f64>> = Vec::new();
    let mut lines = log.lines().map(str::trim);
    while let Some(line) = lines.next() {
        let Some(index) = line.strip_prefix(STATE_MARKER) else {
            continue;
        };
        if index.trim() != found.len().to_string() {
            bail!("the ngspice log gives state `{}` where state {} was due", index.trim(), found.len());
        }
        let mut currents = Vec::new();
        for name in &names {
            let line = lines.next().unwrap_or("");
            let value = line
                .strip_prefix(name.as_str())
                .and_then(|rest| rest.trim_start().strip_prefix('='))
                .and_then(|value| value.trim().parse::<f64>().ok())
                .filter(|value| value.is_finite())
                .ok_or_else(|| anyhow!("state {}: `{line}` is not the DC current {name}", found.len()))?;
            currents.push(-value);
        }
        found.push(currents);
    }
    if found.len() != states {
        bail!("the ngspice log gives the DC currents of {} states, not of {states}", found.len());
    }
    Ok(found)
}

pub fn deck_text(spec: &DeckSpec, design: &Design, subcircuits: &[Subcircuit], stimulus: &Stimulus) -> Result<String> {
    // node names stay distinct after folding case
    let nodes: BTreeSet<String> = design.nets.iter().map(|net| net_node(net)).collect();
    if nodes.len() != design.nets.len() {
        bail!("two nets of the netlist fold into one SPICE node name");
    }
    let instances: BTreeSet<String> = design.gates.iter().map(|gate| instance_node(&gate.instance)).collect();
    if instances.len() != design.gates.len() {
        bail!("two instances of the netlist fold into one SPICE name");
    }

    let mut used: Vec<&Subcircuit> = Vec::new();
    let mut lines = Vec::new();
    let mut supplies = Vec::new();
    for gate in &design.gates {
        let subcircuit = subcircuits.iter().find(|s| s.cell == gate.cell).ok_or_else(|| anyhow!("no kit subcircuit of {}", gate.cell))?;
        if !used.iter().any(|s| s.cell == subcircuit.cell) {
            used.push(subcircuit);
        }
        let supply = format!("s_{}", instance_node(&gate.instance));
        let mut nodes = Vec::new();
        for port in &subcircuit.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => supply.clone(),
                "VGND" | "VNB" => "0".to_string(),
                pin => {
                    let output = gate.outputs.iter().find(|output| output.pin == pin).map(|output| output.net);
                    let input = gate.inputs.iter().find(|(name, _)| name == pin).map(|(_, net)| *net);
                    let net = output
                        .or(input)
                        .ok_or_else(|| anyhow!("port {pin} of the kit's {} is not a pin of the written library's cell", gate.cell))?;
                    net_node(&design.nets[net])
                }
            };
            nodes.push(node);
        }
        let pins = gate.inputs.iter().map(|(pin, _)| pin).chain(gate.outputs.iter().map(|output| &output.pin));
        for pin in pins {
            if !subcircuit.ports.contains(pin) {
                bail!("pin {pin} of {} is not a port of the kit's subcircuit", gate.cell);
            }
        }
        lines.push(format!("X{} {} {}", instance_node(&gate.instance), nodes.join(" "), gate.cell));
        supplies.push(format!("{} {supply} 0 {}", supply_source(&gate.instance), spec.vdd));
    }

    let mut inputs = Vec::new();
    for (index, net) in design.inputs.iter().enumerate() {
        let points: Vec<String> =
            stimulus.ramps(index, spec.vdd).iter().map(|(time, level)| format!("{} {level}", spice_number(*time))).collect();
        let node = net_node(&design.nets[*net]);
        inputs.push(format!("vi_{node} {node} b_{node} PWL({})", points.join(" ")));
        inputs.push(format!("vb_{node} b_{node} 0 0"));
    }
    let loads: Vec<String> = design
        .outputs
        .iter()
        .map(|net| {
            let node = net_node(&design.nets[*net]);
            format!("cl_{node} {node} 0 {}", spice_number(spec.load))
        })
        .collect();

    let text = DECK
        .replace("{{top}}", &design.top)
        .replace("{{corner}}", spec.corner)
        .replace("{{models}}", &spec.models.display().to_string())
        .replace("{{section}}", spec.section)
        .replace("{{temp}}", &format!("{}", spec.temperature))
        .replace("{{subcircuits}}", &used.iter().map(|s| s.text.trim_end()).collect::<Vec<_>>().join("\n"))
        .replace("{{instances}}", &lines.join("\n"))
        .replace("{{supplies}}", &supplies.join("\n"))
        .replace("{{inputs}}", &inputs.join("\n"))
        .replace("{{loads}}", &loads.join("\n"))
        .replace("{{step}}", &spice_number(spec.step))
        .replace("{{stop}}", &spice_number(stimulus.stop()))
        .replace("{{waveforms}}", WAVEFORM_FILE)
        .replace("{{vectors}}", &waveform_vectors(design).join(" "))
        .replace("{{states}}", &state_commands(design, stimulus, spec.vdd).join("\n"));
    if text.contains("{{") {
        bail!("deck template holds an unfilled field");
    }
    Ok(text)
}

// ----------------------------------------------------------------------------
// Waveforms
// ----------------------------------------------------------------------------

/// Columns that `wrdata` wrote with one time scale and a header of vector names.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveforms {
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

pub fn parse_waveforms(text: &str, vectors: &[String]) -> Result<Waveforms> {
    let mut lines = text.lines();
    let header: Vec<String> = lines.next().unwrap_or("").split_whitespace().map(str::to_lowercase).collect();
    let expected: Vec<String> = std::iter::once("time".to_string()).chain(vectors.iter().map(|v| v.to_lowercase())).collect();
    if header != expected {
        bail!("waveform header `{}` does not name the deck's vectors", header.join(" "));
    }
    let mut time = Vec::new();
    let mut columns = vec![Vec::new(); vectors.len()];
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|text| text.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .ok_or_else(|| anyhow!("waveform row {} holds a value that is not a number", index + 2))?;
        if values.len() != vectors.len() + 1 {
            bail!("waveform row {} holds {} values, not {}", index + 2, values.len(), vectors.len() + 1);
        }
        if time.last().is_some_and(|last| values[0] <= *last) {
            bail!("waveform row {}: time {:e} does not follow {:e}", index + 2, values[0], time.last().unwrap_or(&0.0));
        }
        time.push(values[0]);
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if time.len() < 2 || time[0] != 0.0 {
        bail!("the waveforms hold {} rows and must start at time 0", time.len());
    }
    Ok(Waveforms { time, columns })
}

/// Linear value at `at`, which must lie inside the run.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    let after = time.partition_point(|t| *t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[after - 1], time[after]);
    let share = ((at - t0) / (t1 - t0)).clamp(0.0, 1.0);
    values[after - 1] + share * (values[after] - values[after - 1])
}

/// Trapezoidal integral from `from` to `to` over the simulator's own time points.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let first = time.partition_point(|t| *t <= from);
    let last = time.partition_point(|t| *t < to);
    let mut points = vec![(from, value_at(time, values, from))];
    points.extend((first..last).map(|index| (time[index], values[index])));
    points.push((to, value_at(time, values, to)));
    points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum()
}

/// Transitions of one waveform between the low and high slew thresholds.
pub fn transitions(values: &[f64], low: f64, high: f64, starts_high: bool) -> usize {
    let mut state = starts_high;
    let mut count = 0;
    for value in values {
        if state && *value < low {
            state = false;
            count += 1;
        } else if !state && *value > high {
            state = true;
            count += 1;
        }
    }
    count
}

// ----------------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------------

/// Energies of one instance over the whole run, leakage taken out of the first two.
#[derive(Debug, Clone, PartialEq)]
pub struct InstanceEnergy {
    pub instance: String,
    pub cell: String,
    pub output_toggles: usize,
    /// In steps where the instance's output toggles
    pub toggling: f64,
    /// In steps where it does not
    pub quiet: f64,
    pub leakage: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub instances: Vec<InstanceEnergy>,
}

impl Measured {
    pub fn dynamic(&self) -> f64 {
        self.instances.iter().map(|i| i.toggling + i.quiet).sum()
    }

    pub fn leakage(&self) -> f64 {
        self.instances.iter().map(|i| i.leakage).sum()
    }
}

/// Every driven net must sit within RAIL_SHARE of its logic level at the start and at
/// the end of every step, and cross between the slew thresholds exactly as often as
/// the logic says, so the run holds the toggles that OpenSTA was given and no glitch.
/// A floating net keeps its charge, and the disable can kick it past its rail (2.27 V
/// on the demo's bus), so it need only stay on its side of half the supply.
pub fn check_levels(design: &Design, stimulus: &Stimulus, activity: &Activity, waves: &Waveforms, levels: &Levels) -> Result<()> {
    let vdd = levels.vdd;
    let mut problems = Vec::new();
    for (column, (_, output)) in design.driven().iter().enumerate() {
        let net = output.net;
        let values = &waves.columns[column];
        let mut checks = vec![(0.0, &activity.initial)];
        checks.extend((0..stimulus.steps()).map(|step| (stimulus.window(step).1, &activity.after[step])));
        for (at, state) in checks {
            let high = state[net];
            let level = value_at(&waves.time, values, at);
            let off = if design.floating(state).contains(&net) {
                high != (level > 0.5 * vdd)
            } else {
                (level - if high { vdd } else { 0.0 }).abs() > RAIL_SHARE * vdd
            };
            if off {
                problems.push(format!("net {} is at {level:.3} V at {:.3} ns, and its logic level is {}", design.nets[net], at * 1e9, u8::from(high)));
                break;
            }
        }
        let low = levels.slew_low_rise.max(levels.slew_low_fall);
        let high = levels.slew_high_rise.min(levels.slew_high_fall);
        let counted = transitions(values, low, high, activity.initial[net]);
        if counted != activity.toggles[net] {
            problems.push(format!("net {} makes {counted} transitions, and the logic gives {}", design.nets[net], activity.toggles[net]));
        }
    }
    if !problems.is_empty() {
        bail!("the transistor-level run does not follow the sequence:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// Supply energy of every instance per step, less its leakage, which is the DC current
/// of each state that the sequence visits times the time the state holds. A state
/// starts at the 50% crossing of the ramp that makes it.
pub fn measure(design: &Design, stimulus: &Stimulus, activity: &Activity, waves: &Waveforms, states: &[Vec<f64>], vdd: f64) -> Measured {
    let instances = design
        .gates
        .iter()
        .enumerate()
        .map(|(index, gate)| {
            // the source current flows into its positive node, so a supply reads negative
            let current = &waves.columns[current_column(design, index)];
            let mut energy = InstanceEnergy {
                instance: gate.instance.clone(),
                cell: gate.cell.clone(),
                output_toggles: gate.outputs.iter().map(|output| activity.toggles[output.net]).sum(),
                toggling: 0.0,
                quiet: 0.0,
                leakage: 0.0,
            };
            for step in 0..stimulus.steps() {
                let (start, end) = stimulus.window(step);
                let crossing = stimulus.crossing(step);
                let drawn = -vdd * integral(&waves.time, current, start, end);
                let leakage = vdd * (states[step][index] * (crossing - start) + states[step + 1][index] * (end - crossing));
                energy.leakage += leakage;
                if gate.outputs.iter().any(|output| activity.output_toggled(step, output.net)) {
                    energy.toggling += drawn - leakage;
                } else {
                    energy.quiet += drawn - leakage;
                }
            }
            energy
        })
        .collect();
    Measured { instances }
}

// ----------------------------------------------------------------------------
// Rises of three-state outputs
// ----------------------------------------------------------------------------

/// One rise of a three-state output that its data input drove while the output stayed
/// enabled: the instance's energy in that step against the written rise_power at the
/// input slew and the net's capacitance, plus C·V_dd² of the net, which report_power
/// counts as switching power. A C_Z counted twice moves the prediction by C_Z·V_dd²
/// (16.5 fJ on ebufn_4), and the bound is half of that.
#[derive(Debug, Clone, PartialEq)]
pub struct BusRise {
    pub instance: String,
    pub step: usize,
    pub related: String,
    pub when: String,
    pub net_capacitance: f64,
    pub table: f64,
    /// rise_power plus C·V_dd² of the net
    pub predicted: f64,
    pub measured: f64,
    pub bound: f64,
}

impl BusRise {
    pub fn share(&self) -> f64 {
        (self.measured - self.predicted).abs() / self.bound
    }
}

/// Capacitance of a pin of the written library, in farads.
fn pin_capacitance(library: &WrittenLibrary, cell: &str, pin: &str) -> Result<f64> {
    let cell_group = library.root.groups("cell").find(|group| group.name() == Some(cell)).ok_or_else(|| anyhow!("the written library holds no cell {cell}"))?;
    let pin_group = cell_group.groups("pin").find(|group| group.name() == Some(pin)).ok_or_else(|| anyhow!("cell {cell} has no pin {pin}"))?;
    Ok(pin_group.number("capacitance").with_context(|| format!("{cell} pin {pin}"))? * library.header.cap_scale()?)
}

/// Capacitance of a net as OpenSTA counts it: the output load of a port, the written
/// capacitance of every gate input on it, and that of every three-state output driving it.
pub fn net_capacitance(library: &WrittenLibrary, design: &Design, net: usize, load: f64) -> Result<f64> {
    let mut total = if design.outputs.contains(&net) { load } else { 0.0 };
    for gate in &design.gates {
        for (pin, input) in &gate.inputs {
            if *input == net {
                total += pin_capacitance(library, &gate.cell, pin)?;
            }
        }
        for output in gate.outputs.iter().filter(|output| output.net == net && output.is_three_state()) {
            total += pin_capacitance(library, &gate.cell, &output.pin)?;
        }
    }
    Ok(total)
}

/// Every rise of a three-state output that its data input drove while it stayed enabled.
pub fn bus_rises(
    library: &WrittenLibrary,
    design: &Design,
    stimulus: &Stimulus,
    activity: &Activity,
    waves: &Waveforms,
    states: &[Vec<f64>],
    vdd: f64,
) -> Result<Vec<BusRise>> {
    let mut rises = Vec::new();
    for (index, gate) in design.gates.iter().enumerate().filter(|(_, gate)| gate.is_three_state()) {
        // the instance's supply current is judged whole, so it must serve one output
        let [output] = gate.outputs.as_slice() else {
            bail!("{} is three-state with {} outputs, and the check takes three-state cells with one", gate.instance, gate.outputs.len());
        };
        let own = pin_capacitance(library, &gate.cell, &output.pin)?;
        let net_load = net_capacitance(library, design, output.net, OUTPUT_LOAD)?;
        let groups: Vec<(String, String, crate::verification::written::SiTable)> = gate
            .inputs
            .iter()
            .map(|(pin, _)| Ok(library.power_groups(&gate.cell, &output.pin, pin)?.into_iter().map(|(when, rise, _)| (pin.clone(), when, rise)).collect::<Vec<_>>()))
            .collect::<Result<Vec<_>>>()?
            .into_iter()
            .flatten()
            .collect();
        for step in 0..stimulus.steps() {
            let before = if step == 0 { &activity.initial } else { &activity.after[step - 1] };
            let after = &activity.after[step];
            let toggled = design.inputs[stimulus.order[step]];
            let Some((related, _)) = gate.inputs.iter().find(|(pin, net)| *net == toggled && gate.drives_with(pin)) else {
                continue;
            };
            if !(after[output.net] && !before[output.net] && gate.enabled(output, before) && gate.enabled(output, after)) {
                continue;
            }
            let level = |pin: &str| gate.inputs.iter().find(|(name, _)| name == pin).is_some_and(|(_, net)| after[*net]);
            let holds = |when: &str| -> Result<bool> {
                Ok(when.is_empty() || gate_netlist::Expression::parse(when)?.evaluate(&|pin: &str| level(pin)))
            };
            let mut found = None;
            for (pin, when, rise) in &groups {
                if pin == related && holds(when)? {
                    found = Some((when.clone(), rise.at(INPUT_SLEW, net_load)?));
                }
            }
            let (when, table) = found.with_context(|| format!("{} has no internal_power group of {} from {related} for its state", gate.instance, output.pin))?;
            let (start, end) = stimulus.window(step);
            let crossing = stimulus.crossing(step);
            let drawn = -vdd * integral(&waves.time, &waves.columns[current_column(design, index)], start, end);
            let leakage = vdd * (states[step][index] * (crossing - start) + states[step + 1][index] * (end - crossing));
            rises.push(BusRise {
                instance: gate.instance.clone(),
                step,
                related: related.clone(),
                when,
                net_capacitance: net_load,
                table,
                predicted: table + net_load * vdd * vdd,
                measured: drawn - leakage,
                bound: 0.5 * own * vdd * vdd,
            });
        }
    }
    Ok(rises)
}

/// The rise that lies furthest from its prediction as a share of its bound; a share that is
/// not a number counts as the worst.
pub fn worst_rise(rises: &[BusRise]) -> Option<&BusRise> {
    rises.iter().max_by(|a, b| {
        let share = |rise: &BusRise| if rise.share().is_nan() { f64::INFINITY } else { rise.share() };
        share(a).total_cmp(&share(b))
    })
}

/// Every rise within its bound, and at least one rise for each three-state instance.
pub fn bus_verdict(design: &Design, rises: &[BusRise]) -> Result<()> {
    let mut problems = Vec::new();
    for gate in design.gates.iter().filter(|gate| gate.is_three_state()) {
        if !rises.iter().any(|rise| rise.instance == gate.instance) {
            problems.push(format!("{}: no rise of its output was driven by its data input, so nothing was judged", gate.instance));
        }
    }
    for rise in rises.iter().filter(|rise| !(rise.share() <= 1.0)) {
        problems.push(format!(
            "{} at step {}: {:.3} fJ drawn against {:.3} fJ from rise_power and C·V_dd² of {:.3} fF, bound {:.3} fJ",
            rise.instance,
            rise.step,
            rise.measured * 1e15,
            rise.predicted * 1e15,
            rise.net_capacitance * 1e15,
            rise.bound * 1e15
        ));
    }
    if !problems.is_empty() {
        bail!("the rises of three-state outputs miss:\n{}", problems.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// report_power's Total row against the transistor-level powers, all in watts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub sta: PowerRow,
    pub spice_dynamic: f64,
    pub spice_leakage: f64,
}

impl Comparison {
    /// report_power's dynamic power less ngspice's, as a share of ngspice's.
    pub fn difference(&self) -> f64 {
        (self.sta.dynamic() - self.spice_dynamic) / self.spice_dynamic
    }

    pub fn dynamic_passes(&self) -> bool {
        self.difference().abs() <= DYNAMIC_SHARE
    }

    /// Leakage that the library leaves out may move the total by a tenth of its tolerance.
    pub fn leakage_bound(&self) -> f64 {
        LEAKAGE_SHARE * self.spice_dynamic
    }

    pub fn leakage_passes(&self) -> bool {
        (self.spice_leakage - self.sta.leakage).abs() <= self.leakage_bound()
    }

    pub fn verdict(&self) -> Result<()> {
        if !(self.spice_dynamic > 0.0) {
            bail!("the transistor-level run drew no dynamic energy ({:e} W)", self.spice_dynamic);
        }
        let mut misses = Vec::new();
        if !self.dynamic_passes() {
            misses.push(format!(
                "report_power's dynamic power {:.6e} W differs from ngspice's {:.6e} W by {:+.3}%, beyond {}%",
                self.sta.dynamic(),
                self.spice_dynamic,
                100.0 * self.difference(),
                100.0 * DYNAMIC_SHARE
            ));
        }
        if !self.leakage_passes() {
            misses.push(format!(
                "report_power's leakage {:.6e} W differs from ngspice's {:.6e} W by more than the bound {:.6e} W",
                self.sta.leakage,
                self.spice_leakage,
                self.leakage_bound()
            ));
        }
        if !misses.is_empty() {
            bail!("{}", misses.join("\n"));
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

/// Programs and files of one check.
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub build: PathBuf,
    pub pdk_root: PathBuf,
    pub kit: String,
    pub sta: String,
    pub ngspice: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub comparison: Comparison,
    pub rises: Vec<BusRise>,
    pub report: PathBuf,
    pub verdict: std::result::Result<(), String>,
}

/// Runs OpenSTA and ngspice on the mapped netlist in BUILD/power/CORNER and writes the
/// report there, whether the comparison passes or not.
pub fn check(request: &Request, command: &str) -> Result<Outcome> {
    let written = WrittenLibrary::read(&request.library)?;
    let corner = written.header.operating_conditions.name.clone();
    let kit = Kit::open(&request.pdk_root, &request.kit, &corner)?;
    let levels = Levels::from_header(&kit.header()?)?;
    if Levels::from_header(&written.header)? != levels {
        bail!("the written library's voltage and thresholds differ from the kit's header of {corner}");
    }
    let time_scale = written.header.time_scale()?;
    let cap_scale = written.header.cap_scale()?;

    // netlist and its logic
    let netlist_text =
        std::fs::read_to_string(&request.netlist).with_context(|| format!("cannot read the netlist {}", request.netlist.display()))?;
    let netlist = gate_netlist::read_netlist(&netlist_text).with_context(|| format!("netlist {}", request.netlist.display()))?;
    let cell_names: BTreeSet<&String> = netlist.instances.iter().map(|instance| &instance.cell).collect();
    let cells = cell_names.iter().map(|cell| gate_netlist::cell_logic(&written, cell)).collect::<Result<Vec<_>>>()?;
    let design = Design::bind(&netlist, &cells).with_context(|| format!("netlist {}", request.netlist.display()))?;
    let ramp = INPUT_SLEW / levels.ramp_share;
    let stimulus = Stimulus::new(design.inputs.len(), ROUNDS, SEED, TOGGLE_SPACING, TOGGLE_LEAD, ramp)?;
    let activity = simulate(&design, &stimulus)?;
    for &input in &design.inputs {
        if activity.toggles[input] != stimulus.rounds || (activity.duty[input] - 0.5).abs() > 1e-9 {
            bail!("input {} toggles {} times with duty {}, not once per period with duty 0.5", design.nets[input], activity.toggles[input], activity.duty[input]);
        }
    }

    let folder = request.build.join("power").join(&corner);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for stale in [STA_LOG, NGSPICE_LOG, WAVEFORM_FILE, REPORT_FILE] {
        match std::fs::remove_file(folder.join(stale)) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", folder.join(stale).display()));
            }
            _ => {}
        }
    }

    // OpenSTA
    let absolute = |path: &Path| std::fs::canonicalize(path).with_context(|| format!("cannot resolve {}", path.display()));
    let sta_setup = StaSetup {
        liberty: absolute(&request.library)?,
        netlist: absolute(&request.netlist)?,
        top: design.top.clone(),
        period: stimulus.period() / time_scale,
        input_slew: INPUT_SLEW / time_scale,
        output_load: OUTPUT_LOAD / cap_scale,
        input_activity: 1.0,
        nets: design
            .driven()
            .iter()
            .map(|(gate, output)| (format!("{}/{}", gate.instance, output.pin), activity.per_period(output.net, &stimulus), activity.duty[output.net]))
            .collect(),
    };
    std::fs::write(folder.join(SCRIPT_FILE), SCRIPT).context("cannot write the OpenSTA script")?;
    std::fs::write(folder.join(WRAPPER_FILE), wrapper_text(&sta_setup)?).context("cannot write the OpenSTA wrapper")?;
    let log = run_sta(&program_path(&request.sta)?, &folder)?;
    let sta = parse_report(&log).with_context(|| format!("OpenSTA log {}", folder.join(STA_LOG).display()))?;
    check_instances(&sta, &design)?;

    // ngspice
    let mut subcircuits = Vec::new();
    for cell in &cell_names {
        let (ports, text) = kit.subcircuit(cell)?;
        subcircuits.push(Subcircuit { cell: cell.to_string(), ports, text });
    }
    let spec = DeckSpec {
        corner: &corner,
        models: &kit.models,
        section: &kit.model_section,
        temperature: written.header.operating_conditions.temperature,
        vdd: levels.vdd,
        load: OUTPUT_LOAD,
        step: (INPUT_SLEW / STEP_PER_SLEW).min(STEP_CAP),
    };
    std::fs::write(folder.join(DECK_FILE), deck_text(&spec, &design, &subcircuits, &stimulus)?).context("cannot write the deck")?;
    let started = Instant::now();
    run_logged(&program_path(&request.ngspice)?, &["-b", DECK_FILE], &folder, NGSPICE_LOG, NGSPICE_LIMIT)?;
    let seconds = started.elapsed().as_secs_f64();
    let spice_log = std::fs::read_to_string(folder.join(NGSPICE_LOG)).context("ngspice wrote no log")?;
    let spice_lines: Vec<String> = spice_log.lines().map(str::to_string).collect();
    if let Some(failure) = failure_in(&spice_lines) {
        bail!("ngspice reported '{}' in {}", failure.trim(), folder.join(NGSPICE_LOG).display());
    }
    let wave_text = std::fs::read_to_string(folder.join(WAVEFORM_FILE)).context("ngspice wrote no waveforms")?;
    let waves = parse_waveforms(&wave_text, &waveform_vectors(&design))?;
    let end = *waves.time.last().expect("two rows at least");
    if (end - stimulus.stop()).abs() > 1e-6 * stimulus.stop() {
        bail!("the transient ends at {end:e} s, not at {:e} s", stimulus.stop());
    }
    check_levels(&design, &stimulus, &activity, &waves, &levels)?;
    let states = parse_states(&spice_log, &design, stimulus.steps() + 1).with_context(|| format!("ngspice log {}", folder.join(NGSPICE_LOG).display()))?;
    let measured = measure(&design, &stimulus, &activity, &waves, &states, levels.vdd);

    let rises = bus_rises(&written, &design, &stimulus, &activity, &waves, &states, levels.vdd)?;

    let run_time = stimulus.stop();
    let comparison = Comparison { sta: sta.total, spice_dynamic: measured.dynamic() / run_time, spice_leakage: measured.leakage() / run_time };
    let misses: Vec<String> = [comparison.verdict(), bus_verdict(&design, &rises)].into_iter().filter_map(|v| v.err()).map(|e| e.to_string()).collect();
    let verdict = if misses.is_empty() { Ok(()) } else { Err(misses.join("\n")) };
    let report = folder.join(REPORT_FILE);
    let facts = ReportFacts {
        corner: &corner,
        request,
        design: &design,
        stimulus: &stimulus,
        activity: &activity,
        spec: &spec,
        sta: &sta,
        measured: &measured,
        comparison: &comparison,
        rises: &rises,
        seconds,
    };
    std::fs::write(&report, report_text(&facts, command)).with_context(|| format!("cannot write {}", report.display()))?;
    Ok(Outcome { comparison, rises, report, verdict })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

struct ReportFacts<'a> {
    corner: &'a str,
    request: &'a Request,
    design: &'a Design,
    stimulus: &'a Stimulus,
    activity: &'a Activity,
    spec: &'a DeckSpec<'a>,
    sta: &'a StaReport,
    measured: &'a Measured,
    comparison: &'a Comparison,
    rises: &'a [BusRise],
    seconds: f64,
}

fn verdict_word(passes: bool) -> &'static str {
    if passes {
        "pass"
    } else {
        "miss"
    }
}

/// Input toggles that switch every output of an instance with several outputs.
fn joint_section(facts: &ReportFacts) -> String {
    let design = facts.design;
    if design.gates.iter().all(|gate| gate.outputs.len() < 2) {
        return String::new();
    }
    let joint = joint_toggles(design, facts.activity);
    let mut text = String::from("\n## 4 Toggles of Several Outputs\n\n");
    text += &format!(
        "The sequence holds {} input toggles that switch every output of an instance with several outputs, \
         listed in the following table. The library writes half of such a toggle's energy in the group of each output. \
         The level check held both outputs at their old levels at the end of the step before and at their new levels \
         at the end of the step, in ngspice's waveforms as in the logic.\n\n",
        joint.len()
    );
    text += "| Step | Time (ns) | Input | Instance | Cell | Outputs |\n|------|-----------|-------|----------|------|---------|\n";
    for toggle in &joint {
        let gate = &design.gates[toggle.gate];
        let input = design.nets[design.inputs[facts.stimulus.order[toggle.step]]].as_str();
        let outputs: Vec<String> = gate.outputs.iter().map(|output| format!("{} ({})", output.pin, design.nets[output.net])).collect();
        text += &format!(
            "| {} | {:.3} | {input} | {} | {} | {} |\n",
            toggle.step,
            facts.stimulus.crossing(toggle.step) * 1e9,
            gate.instance,
            gate.cell,
            outputs.join(", ")
        );
    }
    text
}

fn report_text(facts: &ReportFacts, command: &str) -> String {
    let stimulus = facts.stimulus;
    let comparison = facts.comparison;
    let periods = stimulus.rounds as f64;
    let run_time = stimulus.stop();
    let mut text = format!("# Ebbwatt report_power cross-check of {}, {}\n\n", facts.design.top, facts.corner);
    text += &format!("Generated by `{command}`. Every figure below comes from that run.\n\n");

    text += "## 1 Runs\n\n";
    text += &format!(
        "OpenSTA ran sta/report_power.tcl on the written library {} and the mapped netlist {}. \
         ngspice ran the same netlist at transistor level, with the kit's subcircuits and its models of section {}, \
         in one transient of {:.0} ns that took {:.0} s. \
         Every instance has a supply source of its own for VPWR and VPB, and the sum of their energies is the supply energy.\n\n",
        facts.request.library.display(),
        facts.request.netlist.display(),
        facts.spec.section,
        run_time * 1e9,
        facts.seconds
    );
    text += "The stimulus and the settings given to OpenSTA are listed in the following table.\n\n";
    text += "| Setting | Value |\n|---------|-------|\n";
    text += &format!("| Clock period | {:.3} ns, one round of the sequence |\n", stimulus.period() * 1e9);
    text += &format!("| Input slew | {:.3} ns from 20% to 80%, a linear ramp of {:.4} ns |\n", INPUT_SLEW * 1e9, stimulus.ramp * 1e9);
    text += &format!("| Output load | {:.3} fF on every output port |\n", facts.spec.load * 1e15);
    text += "| Input activity | 1 transition per period, duty 0.5 |\n";
    text += &format!("| Sequence | {} rounds of {} toggles {:.1} ns apart, order from seed {:#x} |\n", stimulus.rounds, stimulus.inputs, stimulus.spacing * 1e9, SEED);
    text += &format!("| Time step | at most {:.1} ps |\n\n", facts.spec.step * 1e12);
    text += "Each net that a cell drives is given its own toggle count per period and its duty from the sequence \
             (`set_power_activity -pins`), and ngspice's waveforms crossed the slew thresholds exactly that often. \
             Internal nets carry no load of their own. OpenSTA loads them with the library's pin capacitances, \
             while ngspice loads them with the gates of the next cells.\n\n";

    text += "## 2 Totals\n\n";
    text += "The totals of report_power and of ngspice are compared in the following table, in watts. \
             The ngspice leakage is the DC supply current of every state that the sequence visits, \
             from an operating point of that state, over the time that the state holds. \
             Dynamic power is the supply energy less that leakage, over the simulated time.\n\n";
    text += "| Quantity | report_power | ngspice | Difference | Bound | Result |\n|----------|--------------|---------|------------|-------|--------|\n";
    text += &format!(
        "| Internal + switching | {:.6e} | {:.6e} | {:+.3}% | {}% | {} |\n",
        comparison.sta.dynamic(),
        comparison.spice_dynamic,
        100.0 * comparison.difference(),
        100.0 * DYNAMIC_SHARE,
        verdict_word(comparison.dynamic_passes())
    );
    text += &format!(
        "| Leakage | {:.6e} | {:.6e} | {:.3e} | {:.3e} | {} |\n\n",
        comparison.sta.leakage,
        comparison.spice_leakage,
        comparison.spice_leakage - comparison.sta.leakage,
        comparison.leakage_bound(),
        verdict_word(comparison.leakage_passes())
    );
    text += &format!(
        "report_power gives {:.6e} W internal, {:.6e} W switching, {:.6e} W leakage and {:.6e} W in total. \
         Per clock period that is {:.3} fJ of dynamic energy, against {:.3} fJ from ngspice. \
         The leakage bound is {}% of ngspice's dynamic power, so leakage that report_power leaves out \
         moves the total by at most a tenth of its tolerance.\n\n",
        comparison.sta.internal,
        comparison.sta.switching,
        comparison.sta.leakage,
        comparison.sta.total,
        comparison.sta.dynamic() * stimulus.period() * 1e15,
        facts.measured.dynamic() / periods * 1e15,
        100.0 * LEAKAGE_SHARE
    );

    text += "## 3 Instances\n\n";
    text += "The powers of each instance are listed in the following table. ngspice's dynamic energy of an instance \
             is split into the steps in which an output of it toggles and those in which none does. \
             No internal_power group of the written library describes the second part, which holds the input toggles \
             that leave the output as it is and the charge that the next cells' inputs couple back into the instance's output.\n\n";
    text += "| Instance | Cell | Output toggles | report_power (W) | ngspice, output toggles (W) | ngspice, output quiet (W) |\n";
    text += "|----------|------|----------------|------------------|-----------------------------|---------------------------|\n";
    for energy in &facts.measured.instances {
        let sta = facts.sta.instances.iter().find(|(name, _)| *name == energy.instance).map(|(_, row)| row.dynamic()).unwrap_or(f64::NAN);
        text += &format!(
            "| {} | {} | {} | {:.4e} | {:.4e} | {:.4e} |\n",
            energy.instance,
            energy.cell,
            energy.output_toggles,
            sta,
            energy.toggling / run_time,
            energy.quiet / run_time
        );
    }
    let toggling: f64 = facts.measured.instances.iter().map(|i| i.toggling).sum();
    let quiet: f64 = facts.measured.instances.iter().map(|i| i.quiet).sum();
    text += &format!(
        "| Total | | | {:.4e} | {:.4e} | {:.4e} |\n\n",
        comparison.sta.dynamic(),
        toggling / run_time,
        quiet / run_time
    );
    text += &format!(
        "report_power differs by {:+.3}% from ngspice's energy of the steps with an output toggle alone, \
         and the steps without one hold {:.3}% of ngspice's dynamic energy.\n",
        100.0 * (comparison.sta.dynamic() * run_time - toggling) / toggling,
        100.0 * quiet / (toggling + quiet)
    );
    let joint = joint_section(facts);
    let next = if joint.is_empty() { 4 } else { 5 };
    text += &joint;

    if facts.design.gates.iter().any(|gate| gate.is_three_state()) {
        text += &format!("\n## {next} Rises of Three-State Outputs\n\n");
        text += "Each step in which a three-state output rises, driven by its data input while it stays enabled, is listed in the following table. \
                 The instance's supply energy in that step, less leakage, is compared with the written rise_power at the input slew and the net's capacitance, \
                 plus C·V_dd² of that capacitance, which report_power counts as switching power. \
                 The net's capacitance holds the output load and the written capacitance of the three-state pin, as OpenSTA counts it. \
                 A pin capacitance counted twice, once in the table's load energy and once in the net, would move the prediction by C_Z·V_dd², and the bound is half of that.\n\n";
        text += "| Instance | Step | Related pin | when | Net (fF) | rise_power (fJ) | Predicted (fJ) | ngspice (fJ) | Bound (fJ) | Result |\n";
        text += "|----------|------|-------------|------|----------|-----------------|----------------|--------------|------------|--------|\n";
        for rise in facts.rises {
            text += &format!(
                "| {} | {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {} |\n",
                rise.instance,
                rise.step,
                rise.related,
                rise.when,
                rise.net_capacitance * 1e15,
                rise.table * 1e15,
                rise.predicted * 1e15,
                rise.measured * 1e15,
                rise.bound * 1e15,
                verdict_word(rise.share() <= 1.0)
            );
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verification::gate_netlist::{read_netlist, CellLogic, Expression, OutputLogic};

    const CAPTURED: &str = include_str!("../../tests/fixtures/report_power_demo.txt");

    fn row(internal: f64, switching: f64, leakage: f64) -> PowerRow {
        PowerRow { internal, switching, leakage, total: internal + switching + leakage }
    }

    fn comparison(sta_dynamic: f64, spice_dynamic: f64) -> Comparison {
        Comparison { sta: row(sta_dynamic - 20.0, 20.0, 0.0), spice_dynamic, spice_leakage: 0.0 }
    }

    // ------------------------------------------------------------------------
    // report_power text
    // ------------------------------------------------------------------------

    #[test]
    fn total_must_be_the_sum_of_its_groups() {
        let line = CAPTURED.lines().find(|line| line.starts_with("Combinational")).unwrap();
        let changed = line.replace("4.014246e-06 4.091737e-06 0.000000e+00 8.105982e-06", "3.914246e-06 4.091737e-06 0.000000e+00 8.005982e-06");
        assert_ne!(changed, line);
        let error = parse_report(&CAPTURED.replace(line, &changed)).unwrap_err().to_string();
        assert!(error.contains("sum"), "{error}");
    }

    #[test]
    fn garbled_instance_row_fails() {
        let line = CAPTURED.lines().find(|line| line.ends_with(" _07_")).unwrap();
        for garbled in [line.replace(" _07_", ""), line.replace("e-08", "x-08"), format!("{line} extra")] {
            assert!(parse_report(&CAPTURED.replace(line, &garbled)).is_err(), "{garbled}");
        }
    }

    #[test]
    fn instances_must_match_the_netlist() {
        let mut report = parse_report(CAPTURED).unwrap();
        let design = chain();
        let error = check_instances(&report, &design).unwrap_err().to_string();
        assert!(error.contains("missing [\"_1_\", \"_2_\"]"), "{error}");
        let total = report.total.total;
        report.instances = vec![("_1_".into(), row(0.5 * total, 0.0, 0.0)), ("_2_".into(), row(0.0, 0.5 * total, 0.0))];
        assert!(check_instances(&report, &design).is_ok());
        report.instances[1].1 = row(0.0, 0.49 * total, 0.0);
        assert!(check_instances(&report, &design).unwrap_err().to_string().contains("add up"));
        report.instances[1] = report.instances[0].clone();
        assert!(check_instances(&report, &design).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn warning_and_error_lines_are_marked() {
        for marked in ["Warning 366: run.tcl line 1, port 'nothere' not found.", "Error: run.tcl, 8 invalid command name \"bogus\""] {
            assert_eq!(marked_lines(&format!("{CAPTURED}{marked}\n")), [marked]);
        }
    }

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------

    #[test]
    fn leakage_limit() {
        let mut compared = comparison(50.0, 50.0);
        assert_eq!(compared.leakage_bound(), LEAKAGE_SHARE * 50.0);
        compared.spice_leakage = compared.leakage_bound();
        assert!(compared.verdict().is_ok());
        compared.spice_leakage = compared.leakage_bound() * (1.0 + 1e-9);
        assert!(compared.verdict().unwrap_err().to_string().contains("leakage"));
        // report_power's leakage above ngspice's by the same amount
        compared.spice_leakage = 0.0;
        compared.sta.leakage = compared.leakage_bound() * (1.0 + 1e-9);
        assert!(!compared.leakage_passes());
    }

    #[test]
    fn no_dynamic_energy_fails() {
        assert!(comparison(1.0, 0.0).verdict().unwrap_err().to_string().contains("no dynamic energy"));
    }

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    fn chain() -> Design {
        let text = "module chain(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire _0_;\n\
                    sky130_fd_sc_hd__inv_1 _1_ (\n    .A(a),\n    .Y(_0_)\n  );\n\
                    sky130_fd_sc_hd__nand2_1 _2_ (\n    .A(_0_),\n    .B(b),\n    .Y(y)\n  );\nendmodule\n";
        let cells = vec![cell("sky130_fd_sc_hd__inv_1", &["A"], &[("Y", "(!A)")]), cell("sky130_fd_sc_hd__nand2_1", &["A", "B"], &[("Y", "(!A) | (!B)")])];
        Design::bind(&read_netlist(text).unwrap(), &cells).unwrap()
    }

    fn cell(name: &str, inputs: &[&str], outputs: &[(&str, &str)]) -> CellLogic {
        CellLogic {
            name: name.into(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            outputs: outputs.iter().map(|(pin, function)| OutputLogic { pin: pin.to_string(), function: Expression::parse(function).unwrap(), three_state: None }).collect(),
        }
    }

    fn stimulus(inputs: usize, rounds: usize) -> Stimulus {
        Stimulus::new(inputs, rounds, SEED, TOGGLE_SPACING, TOGGLE_LEAD, INPUT_SLEW / 0.6).unwrap()
    }

    #[test]
    fn every_input_toggles_once_per_period_with_duty_one_half() {
        let stimulus = stimulus(27, ROUNDS);
        assert_eq!(stimulus.steps(), 27 * ROUNDS);
        assert!((stimulus.period() - 54e-9).abs() < 1e-18);
        for input in 0..27 {
            assert_eq!(stimulus.order.iter().filter(|i| **i == input).count(), ROUNDS);
            // low, then one ramp per toggle, ending low after an even count
            let ramps = stimulus.ramps(input, 1.8);
            assert_eq!(ramps.len(), 1 + 2 * ROUNDS);
            assert_eq!(ramps.last().unwrap().1, 0.0);
        }
        // the second round of a pair repeats the first
        assert_eq!(stimulus.order[..27], stimulus.order[27..54]);
        assert_ne!(stimulus.order[..27], stimulus.order[54..81]);
        assert!(Stimulus::new(27, 3, SEED, TOGGLE_SPACING, TOGGLE_LEAD, 1e-10).is_err());
        assert!(Stimulus::new(27, 4, SEED, TOGGLE_SPACING, 1.95e-9, 1e-10).is_err());
        assert!(Stimulus::new(0, 4, SEED, TOGGLE_SPACING, TOGGLE_LEAD, 1e-10).is_err());
    }

    #[test]
    fn toggle_counts_equal_the_activity_given() {
        let design = chain();
        let stimulus = stimulus(2, 4);
        let activity = simulate(&design, &stimulus).unwrap();
        for &input in &design.inputs {
            assert_eq!(activity.toggles[input], 4);
            assert_eq!(activity.per_period(input, &stimulus), 1.0);
            assert!((activity.duty[input] - 0.5).abs() < 1e-12, "{}", activity.duty[input]);
        }

        // count again by brute force over the steps
        let mut inputs = [false, false];
        let mut levels = design.settle(&inputs);
        let mut counts = vec![0; design.nets.len()];
        for &input in &stimulus.order {
            inputs[input] = !inputs[input];
            let next = design.settle(&inputs);
            for net in 0..counts.len() {
                counts[net] += usize::from(next[net] != levels[net]);
            }
            levels = next;
        }
        assert_eq!(activity.toggles, counts);

        // the inverter output follows a; y toggles whenever a toggles with b high or b
        // toggles with a low, which each pair of rounds holds once per input
        let inverter = design.gates.iter().find(|g| g.instance == "_1_").unwrap().outputs[0].net;
        assert_eq!(activity.toggles[inverter], 4);
        let sta = StaSetup {
            liberty: "lib".into(),
            netlist: "net.v".into(),
            top: design.top.clone(),
            period: stimulus.period() * 1e9,
            input_slew: 0.1,
            output_load: 0.005,
            input_activity: 1.0,
            nets: design.driven().iter().map(|(g, o)| (format!("{}/{}", g.instance, o.pin), activity.per_period(o.net, &stimulus), activity.duty[o.net])).collect(),
        };
        let wrapper = wrapper_text(&sta).unwrap();
        assert!(wrapper.contains("    _1_/Y 1.000000 0.500000\n"), "{wrapper}");
        assert!(wrapper.contains("set period 4.000000\n"), "{wrapper}");
    }

    #[test]
    fn wrapper_refuses_unsafe_text() {
        let mut setup = StaSetup {
            liberty: "a{b}.lib".into(),
            netlist: "n.v".into(),
            top: "t".into(),
            period: 1.0,
            input_slew: 0.1,
            output_load: 0.005,
            input_activity: 1.0,
            nets: vec![],
        };
        assert!(wrapper_text(&setup).is_err());
        setup.liberty = "ok.lib".into();
        setup.nets = vec![("a b/Y".into(), 1.0, 0.5)];
        assert!(wrapper_text(&setup).is_err());
    }

    // ------------------------------------------------------------------------
    // Deck and waveforms
    // ------------------------------------------------------------------------

    fn subcircuits() -> Vec<Subcircuit> {
        vec![
            Subcircuit { cell: "sky130_fd_sc_hd__inv_1".into(), ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(), text: ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n".into() },
            Subcircuit { cell: "sky130_fd_sc_hd__nand2_1".into(), ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(), text: ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n".into() },
        ]
    }

    fn spec() -> DeckSpec<'static> {
        DeckSpec { corner: "tt_025C_1v80", models: Path::new("/pdk/sky130.lib.spice"), section: "tt", temperature: 25.0, vdd: 1.8, load: 5e-15, step: 5e-12 }
    }

    // one full adder with its carry into an inverter
    fn adder() -> Design {
        let text = "module adder(a, b, c, s, y);\n  input a;\n  input b;\n  input c;\n  output s;\n  output y;\n  wire _0_;\n\
                    sky130_fd_sc_hd__fa_1 _1_ (\n    .A(a),\n    .B(b),\n    .CIN(c),\n    .COUT(_0_),\n    .SUM(s)\n  );\n\
                    sky130_fd_sc_hd__inv_1 _2_ (\n    .A(_0_),\n    .Y(y)\n  );\nendmodule\n";
        let cells = vec![
            cell(
                "sky130_fd_sc_hd__fa_1",
                &["A", "B", "CIN"],
                &[("COUT", "(A&B) | (A&CIN) | (B&CIN)"), ("SUM", "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)")],
            ),
            cell("sky130_fd_sc_hd__inv_1", &["A"], &[("Y", "(!A)")]),
        ];
        Design::bind(&read_netlist(text).unwrap(), &cells).unwrap()
    }

    /// Ideal waveforms of the logic: every net steps at its step's ramp, every supply
    /// draws `current`.
    fn ideal_waveforms(design: &Design, stimulus: &Stimulus, activity: &Activity, current: f64) -> Waveforms {
        let driven = design.driven();
        let mut time = vec![0.0];
        let mut columns: Vec<Vec<f64>> = driven.iter().map(|(_, output)| vec![if activity.initial[output.net] { 1.8 } else { 0.0 }]).collect();
        columns.extend(design.gates.iter().map(|_| vec![-current]));
        for step in 0..stimulus.steps() {
            let start = stimulus.window(step).0 + stimulus.lead;
            let before = if step == 0 { &activity.initial } else { &activity.after[step - 1] };
            for (at, levels) in [(start, before), (start + stimulus.ramp, &activity.after[step])] {
                time.push(at);
                for (column, (_, output)) in driven.iter().enumerate() {
                    columns[column].push(if levels[output.net] { 1.8 } else { 0.0 });
                }
                for column in columns.iter_mut().skip(driven.len()) {
                    column.push(-current);
                }
            }
        }
        time.push(stimulus.stop());
        for column in columns.iter_mut() {
            let last = *column.last().unwrap();
            column.push(last);
        }
        Waveforms { time, columns }
    }

    fn levels() -> Levels {
        Levels {
            vdd: 1.8,
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_low_rise: 0.2,
            slew_high_rise: 0.8,
            slew_low_fall: 0.2,
            slew_high_fall: 0.8,
            ramp_share: 0.6,
        }
    }

    #[test]
    fn joint_toggles_of_a_full_adder() {
        let design = adder();
        let stimulus = stimulus(3, 4);
        let activity = simulate(&design, &stimulus).unwrap();
        let joint = joint_toggles(&design, &activity);

        // both outputs switch exactly where the two inputs left alone differ
        let mut inputs = [false; 3];
        let mut expected = Vec::new();
        for (step, &input) in stimulus.order.iter().enumerate() {
            inputs[input] = !inputs[input];
            let others: Vec<bool> = (0..3).filter(|other| *other != input).map(|other| inputs[other]).collect();
            if others[0] != others[1] {
                expected.push(step);
            }
        }
        assert!(!expected.is_empty() && expected.len() < stimulus.steps());
        assert_eq!(joint.iter().map(|toggle| toggle.step).collect::<Vec<_>>(), expected);
        assert!(joint.iter().all(|toggle| toggle.gate == 0));

        // the sum toggles at every step, the inverter only with the carry
        let sum = design.gates[0].outputs[1].net;
        assert_eq!(activity.toggles[sum], stimulus.steps());
        assert_eq!(activity.toggles[design.gates[1].outputs[0].net], expected.len());
        let single = self::stimulus(2, 4);
        assert!(joint_toggles(&chain(), &simulate(&chain(), &single).unwrap()).is_empty());
    }

    #[test]
    fn every_output_of_a_two_output_cell_is_checked() {
        let design = adder();
        let stimulus = stimulus(3, 4);
        let activity = simulate(&design, &stimulus).unwrap();
        let mut waves = ideal_waveforms(&design, &stimulus, &activity, 1e-6);
        assert_eq!(waveform_vectors(&design), ["v(n__0_)", "v(n_s)", "v(n_y)", "i(vs_1_)", "i(vs_2_)"]);
        assert_eq!([current_column(&design, 0), current_column(&design, 1)], [3, 4]);
        assert!(check_levels(&design, &stimulus, &activity, &waves, &levels()).is_ok());

        // every step toggles the sum, so the adder's energy is all in toggling steps
        let states = vec![vec![0.0, 0.0]; stimulus.steps() + 1];
        let measured = measure(&design, &stimulus, &activity, &waves, &states, 1.8);
        let step_energy = 1.8 * 1e-6 * stimulus.spacing;
        assert_eq!(measured.instances[0].output_toggles, activity.toggles[design.gates[0].outputs[0].net] + stimulus.steps());
        assert!((measured.instances[0].toggling - stimulus.steps() as f64 * step_energy).abs() < 1e-9 * step_energy);
        assert!(measured.instances[0].quiet.abs() < 1e-9 * step_energy);
        assert!(measured.instances[1].quiet > 0.0);

        // SUM held at its level from the first joint toggle on
        let first = joint_toggles(&design, &activity)[0].step;
        let from = stimulus.window(first).0;
        let column = 1;
        let held = waves.columns[column][waves.time.partition_point(|t| *t <= from) - 1];
        for (index, at) in waves.time.iter().enumerate() {
            if *at > from {
                waves.columns[column][index] = held;
            }
        }
        let error = check_levels(&design, &stimulus, &activity, &waves, &levels()).unwrap_err().to_string();
        assert!(error.contains("net s is at"), "{error}");
        assert!(!error.contains("net _0_") && !error.contains("net y "), "{error}");
    }

    #[test]
    fn deck_connects_both_outputs() {
        let design = adder();
        let stimulus = stimulus(3, 2);
        let mut subcircuits = subcircuits();
        subcircuits.push(Subcircuit {
            cell: "sky130_fd_sc_hd__fa_1".into(),
            ports: ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"].map(String::from).to_vec(),
            text: ".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n".into(),
        });
        let text = deck_text(&spec(), &design, &subcircuits, &stimulus).unwrap();
        assert!(text.contains("\nX_1_ n_a n_b n_c 0 0 s__1_ s__1_ n__0_ n_s sky130_fd_sc_hd__fa_1\n"), "{text}");
        subcircuits[2].ports.retain(|port| port != "SUM");
        assert!(deck_text(&spec(), &design, &subcircuits, &stimulus).unwrap_err().to_string().contains("pin SUM"));
    }

    #[test]
    fn deck_holds_the_netlist() {
        let design = chain();
        let stimulus = stimulus(2, 2);
        let text = deck_text(&spec(), &design, &subcircuits(), &stimulus).unwrap();
        assert!(text.starts_with("* ebbwatt report_power cross-check chain tt_025C_1v80\n"), "{text}");
        assert!(text.contains("\nX_1_ n_a 0 0 s__1_ s__1_ n__0_ sky130_fd_sc_hd__inv_1\n"), "{text}");
        assert!(text.contains("\nX_2_ n__0_ n_b 0 0 s__2_ s__2_ n_y sky130_fd_sc_hd__nand2_1\n"), "{text}");
        assert!(text.contains("\nvs_1_ s__1_ 0 1.8\n"), "{text}");
        assert!(text.contains("\ncl_n_y n_y 0 5.000000000e-15\n"), "{text}");
        assert!(text.contains("wrdata waveforms.txt v(n__0_) v(n_y) i(vs_1_) i(vs_2_)\n"), "{text}");
        assert!(text.contains("tran 5.000000000e-12 8.000000000e-9 0 5.000000000e-12\n"), "{text}");
        assert!(!text.contains(" m="));
        assert_eq!(net_node("parity_in[6]"), "n_parity_in_6");

        let mut missing = subcircuits();
        missing[1].ports.retain(|port| port != "B");
        assert!(deck_text(&spec(), &design, &missing, &stimulus).unwrap_err().to_string().contains("pin B"));
        let mut extra = subcircuits();
        extra[0].ports.push("C".into());
        assert!(deck_text(&spec(), &design, &extra, &stimulus).unwrap_err().to_string().contains("port C"));
    }

    #[test]
    fn waveforms_parse_and_integrate() {
        let vectors = vec!["v(n_y)".to_string(), "i(vs_1_)".to_string()];
        let text = " time            v(n_y)          i(vs_1_)\n 0.0e+00 1.8 -1.0e-3\n 1.0e-09 0.0 -3.0e-3\n 2.0e-09 0.0 -1.0e-3\n";
        let waves = parse_waveforms(text, &vectors).unwrap();
        assert_eq!(waves.time, [0.0, 1e-9, 2e-9]);
        assert!((integral(&waves.time, &waves.columns[1], 0.0, 2e-9) + 4e-12).abs() < 1e-24);
        assert!((integral(&waves.time, &waves.columns[1], 0.5e-9, 1.5e-9) + 2.5e-12).abs() < 1e-24);
        assert_eq!(value_at(&waves.time, &waves.columns[0], 0.5e-9), 0.9);

        for garbled in [
            text.replace("v(n_y)", "v(n_x)"),
            text.replace(" 1.8 ", " 1.8.0 "),
            text.replace(" -3.0e-3", ""),
            text.replace("2.0e-09", "1.0e-09"),
            text.replace(" 0.0e+00", " 1.0e-12"),
        ] {
            assert!(parse_waveforms(&garbled, &vectors).is_err(), "{garbled}");
        }
    }

    #[test]
    fn state_currents_read_in_order() {
        let design = chain();
        let block = |state: usize, first: &str| format!("{STATE_MARKER} {state}\ni(vs_1_) = {first}\ni(vs_2_) = -2.0e-12\nDoing analysis at TEMP = 25\n");
        let log = format!("{}{}", block(0, "-1.5e-12"), block(1, "-1.0e-12"));
        assert_eq!(parse_states(&log, &design, 2).unwrap(), [[1.5e-12, 2.0e-12], [1.0e-12, 2.0e-12]]);
        assert!(parse_states(&log, &design, 3).unwrap_err().to_string().contains("of 2 states"));
        assert!(parse_states(&format!("{}{}", block(0, "-1e-12"), block(2, "-1e-12")), &design, 2).is_err());
        for garbled in ["-1.0.0e-12", "nan", ""] {
            assert!(parse_states(&block(0, garbled), &design, 1).is_err(), "{garbled}");
        }
        assert!(parse_states(&block(0, "-1e-12").replace("i(vs_2_)", "i(vs_3_)"), &design, 1).is_err());

        let commands = state_commands(&design, &stimulus(2, 2), 1.8);
        assert_eq!(commands.iter().filter(|line| *line == "op").count(), 5);
        assert_eq!(commands[2], "print i(vs_1_) i(vs_2_)");
        assert!(commands[3].starts_with("alter vb_n_") && commands[3].ends_with(" dc = 1.8"), "{}", commands[3]);
    }

    #[test]
    fn transitions_need_both_thresholds() {
        let rise_fall = [0.0, 0.5, 1.5, 1.8, 0.2, 0.0];
        assert_eq!(transitions(&rise_fall, 0.36, 1.44, false), 2);
        // a glitch that passes 50% and no slew threshold is no transition
        assert_eq!(transitions(&[0.0, 1.0, 0.0], 0.36, 1.44, false), 0);
        assert_eq!(transitions(&[0.0, 1.5, 0.1, 1.6], 0.36, 1.44, false), 3);
    }

    // ------------------------------------------------------------------------
    // Rises of three-state outputs
    // ------------------------------------------------------------------------

    const BUS: &str = "module bus(a, te, z);\n  input a;\n  input te;\n  output z;\n\
                       sky130_fd_sc_hd__ebufn_4 _1_ (\n    .A(a),\n    .TE_B(te),\n    .Z(z)\n  );\nendmodule\n";

    fn bus() -> Design {
        Design::bind(&read_netlist(BUS).unwrap(), &[ebufn_4()]).unwrap()
    }

    fn ebufn_4() -> CellLogic {
        let mut logic = cell("sky130_fd_sc_hd__ebufn_4", &["A", "TE_B"], &[("Z", "(A)")]);
        logic.outputs[0].three_state = Some(Expression::parse("(TE_B)").unwrap());
        logic
    }

    fn rise(measured: f64, predicted: f64, bound: f64) -> BusRise {
        BusRise {
            instance: "_1_".into(),
            step: 0,
            related: "A".into(),
            when: "!TE_B".into(),
            net_capacitance: 10e-15,
            table: 0.0,
            predicted,
            measured,
            bound,
        }
    }

    #[test]
    fn bus_rise_exactly_at_its_bound_and_just_past_in_both_directions() {
        // whole numbers of 2^-50 J, so the differences are exact
        let unit = 2f64.powi(-50);
        let (predicted, bound) = (40.0 * unit, 8.0 * unit);
        for measured in [48.0 * unit, 32.0 * unit] {
            assert_eq!(rise(measured, predicted, bound).share(), 1.0);
            assert!(bus_verdict(&bus(), &[rise(measured, predicted, bound)]).is_ok());
        }
        for measured in [(48.0 * unit).next_up(), (32.0 * unit).next_down()] {
            let error = bus_verdict(&bus(), &[rise(measured, predicted, bound)]).unwrap_err().to_string();
            assert!(error.contains("_1_ at step 0"), "{error}");
        }

        // A C_Z of 5.1 fF counted twice moves the prediction by 16.5 fJ, past half of it.
        let cz_vdd2 = 5.1e-15 * 1.8 * 1.8;
        assert!(bus_verdict(&bus(), &[rise(33.25e-15, 32.65e-15 + cz_vdd2, 0.5 * cz_vdd2)]).is_err());
        assert!(bus_verdict(&bus(), &[rise(33.25e-15, 32.65e-15, 0.5 * cz_vdd2)]).is_ok());
    }

    #[test]
    fn worst_rise_in_both_orders() {
        let (near, far) = (rise(33e-15, 32e-15, 8e-15), rise(40e-15, 32e-15, 8e-15));
        for rises in [[near.clone(), far.clone()], [far.clone(), near.clone()]] {
            assert_eq!(worst_rise(&rises), Some(&far));
        }
        let garbled = rise(f64::NAN, 32e-15, 8e-15);
        for rises in [[far.clone(), garbled.clone()], [garbled.clone(), far.clone()]] {
            assert!(worst_rise(&rises).unwrap().measured.is_nan());
        }
        assert_eq!(worst_rise(&[]), None);
    }

    #[test]
    fn bus_with_no_rise_judged_or_a_garbled_rise_fails() {
        let error = bus_verdict(&bus(), &[]).unwrap_err().to_string();
        assert!(error.contains("_1_: no rise"), "{error}");
        assert!(bus_verdict(&bus(), &[rise(f64::NAN, 1e-15, 1e-15)]).is_err());
        assert!(bus_verdict(&chain(), &[]).is_ok());
    }

    fn small_library(z: &str) -> WrittenLibrary {
        let text = format!(
            "library (demo) {{\n  capacitive_load_unit (1, pf);\n  nom_voltage : 1.8;\n\
               power_lut_template (energy) {{ variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; }}\n\
               cell (\"sky130_fd_sc_hd__ebufn_4\") {{\n\
                 pin (A) {{ direction : input; capacitance : 0.002; }}\n\
                 pin (TE_B) {{ direction : input; capacitance : 0.006; }}\n\
                 pin (Z) {{ direction : output; function : \"(A)\"; three_state : \"(TE_B)\"; {z} }}\n  }}\n}}\n"
        );
        WrittenLibrary { root: crate::kit::liberty_reader::parse_liberty(&text).unwrap(), header: crate::kit::header::Header::parse(include_str!("../../tests/cases/small_header.lib")).unwrap() }
    }

    #[test]
    fn bus_rise_reads_its_own_supply_behind_a_two_output_cell() {
        // fa_1 drives two nets, so the current columns start one past the gate count
        let text = "module mixed(a, b, c, d, te, s, co, z);\n  input a;\n  input b;\n  input c;\n  input d;\n  input te;\n  output s;\n  output co;\n  output z;\n\
                    sky130_fd_sc_hd__fa_1 _1_ (\n    .A(a),\n    .B(b),\n    .CIN(c),\n    .COUT(co),\n    .SUM(s)\n  );\n\
                    sky130_fd_sc_hd__ebufn_4 _2_ (\n    .A(d),\n    .TE_B(te),\n    .Z(z)\n  );\nendmodule\n";
        let adder = cell(
            "sky130_fd_sc_hd__fa_1",
            &["A", "B", "CIN"],
            &[("COUT", "(A&B) | (A&CIN) | (B&CIN)"), ("SUM", "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)")],
        );
        let design = Design::bind(&read_netlist(text).unwrap(), &[adder, ebufn_4()]).unwrap();
        let power = "internal_power () { related_pin : \"A\"; when : \"!TE_B\"; \
                     rise_power (energy) { index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); values (\"0.001, 0.002\", \"0.003, 0.004\"); } \
                     fall_power (energy) { index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); values (\"0.001, 0.002\", \"0.003, 0.004\"); } }";
        let library = small_library(&format!("capacitance : 0.0051; {power}"));

        let stimulus = stimulus(5, 6);
        let activity = simulate(&design, &stimulus).unwrap();
        let mut waves = ideal_waveforms(&design, &stimulus, &activity, 1e-6);
        let own = current_column(&design, 1);
        assert_eq!(waveform_vectors(&design)[own], "i(vs_2_)");
        waves.columns[own].iter_mut().for_each(|current| *current = -3e-6);
        let states = vec![vec![0.0, 0.0]; stimulus.steps() + 1];

        let rises = bus_rises(&library, &design, &stimulus, &activity, &waves, &states, 1.8).unwrap();
        assert!(!rises.is_empty());
        for rise in &rises {
            let (start, end) = stimulus.window(rise.step);
            let expected = 1.8 * 3e-6 * (end - start);
            assert!((rise.measured - expected).abs() < 1e-9 * expected, "{} against {expected:e}", rise.measured);
        }
    }

    #[test]
    fn net_capacitance_counts_the_three_state_pin_once() {
        let design = bus();
        let z = design.nets.iter().position(|net| net == "z").unwrap();
        let total = net_capacitance(&small_library("capacitance : 0.0051;"), &design, z, 5e-15).unwrap();
        assert!((total - 10.1e-15).abs() < 1e-27, "{total:e}");
        assert!(net_capacitance(&small_library(""), &design, z, 5e-15).is_err());
        assert!(net_capacitance(&small_library("capacitance : 0.0051.0;"), &design, z, 5e-15).is_err());
    }

    #[test]
    fn sequence_that_starts_with_a_floating_net_fails() {
        let design = bus();
        let stimulus = stimulus(2, 2);
        assert!(simulate(&design, &stimulus).is_ok());

        // with TE_B read through an inverter of its own, the bus starts disabled
        let text = BUS.replace(".TE_B(te)", ".TE_B(te_n)").replace("  output z;\n", "  output z;\n  wire te_n;\n  sky130_fd_sc_hd__inv_1 _0_ (\n    .A(te),\n    .Y(te_n)\n  );\n");
        let inverter = cell("sky130_fd_sc_hd__inv_1", &["A"], &[("Y", "(!A)")]);
        let floating = Design::bind(&read_netlist(&text).unwrap(), &[inverter, ebufn_4()]).unwrap();
        let error = simulate(&floating, &stimulus).unwrap_err().to_string();
        assert!(error.contains("net z floats"), "{error}");
    }
}
