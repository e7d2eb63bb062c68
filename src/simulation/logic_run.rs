// ============================================================================
// simulation/logic_run.rs : DC operating points of the logic step
// ============================================================================

use crate::kit::files::CellKit;
use crate::simulation::deck;
use crate::simulation::logic::{self, Level, Logic, TruthTable};
use crate::simulation::measure::{SupplyCurrents, METERED_SUPPLIES};
use crate::simulation::ngspice::{Answer, Simulator};
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// Output pull and level share
pub const PULL_RESISTANCE: f64 = 1e6;
pub const LOGIC_SHARE: f64 = 0.1;

// Hold of an undriven output at a rail
pub const HOLD_RESISTANCE: f64 = 1e-3;

// ngspice puts its gmin of 1e-12 S across every junction, which at 1.8 V draws about 1.8 pA,
// more than most off-state currents of these cells, so the leakage points run at 1e-18 S.
// The default is set back at the block's end, and every block's reset restores it as well.
pub const LEAKAGE_GMIN: f64 = 1e-18;
pub const DEFAULT_GMIN: f64 = 1e-12;

// A meter's 1 mohm sense resistor resolves a DC current only to about 0.22 pA, one rounding
// step of a 1.8 V node over 1 mohm, so the leakage points raise it to 100 ohm, across which
// these currents drop less than 10 nV. The meters' gain goes to zero with it, because their
// reading nodes would otherwise reach kilovolts and stall the operating point (mux2i_2).
// The next block's reset restores the resistors, and the deck's gain is set back for it.
pub const LEAKAGE_METER_RESISTANCE: f64 = 1e2;
pub const DECK_METER_GAIN: &str = "1";

// An enabled three-state output must stay this close to its rail, as a share of the
// supply, with the pull holding it toward the other rail.
pub const HOLD_SHARE: f64 = 0.01;

/// An enabled three-state output with the pull, the enable bench's hold, at the other rail.
#[derive(Debug, Clone, PartialEq)]
pub struct HeldState {
    pub vector:   usize,
    pub output:   String,
    pub level:    f64,
    pub currents: SupplyCurrents,
}

pub struct LogicRun {
    pub table: TruthTable,
    pub logic: Logic,
    /// DC current of each supply for every input vector, positive into the source's plus node.
    pub steady_current: Vec<SupplyCurrents>,
    /// Leakage of every input vector, in vector order
    pub leakage: Vec<StateLeakage>,
    /// The enabled state of every three-state event under the hold
    pub held: Vec<HeldState>,
    /// Capacitance of each three-state output with its driver off, which the bench's load
    /// capacitor leaves out of the table's total-net load, in farads
    pub own_capacitance: Vec<(String, f64)>,
    pub operating_points: usize,
}

impl LogicRun {
    /// The enabled state of an output at an input vector under the hold.
    pub fn held_state(&self, vector: usize, output: &str) -> Result<&HeldState> {
        self.held
            .iter()
            .find(|h| h.vector == vector && h.output == output)
            .with_context(|| format!("no held state of {output} at input vector {vector}"))
    }
}

/// Checks that an enabled output held toward the other rail stays within HOLD_SHARE of
/// its own rail.
pub fn check_hold(level: f64, driven: bool, vdd: f64) -> Result<()> {
    let rail = if driven { vdd } else { 0.0 };
    if !((level - rail).abs() <= HOLD_SHARE * vdd) {
        bail!("the enabled output sits at {level:.6} V under the 1 Mohm hold, more than {}% from its rail", 100.0 * HOLD_SHARE);
    }
    Ok(())
}

/// Leakage of one input vector.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateLeakage {
    /// The whole vector in Liberty's syntax, such as "A&!B"
    pub when: String,
    /// V_dd times the DC current drawn from VPWR and VPB without the pulls, in watts, or the
    /// larger of the two holds where the vector leaves an output undriven
    pub power: f64,
    pub held: Option<HeldLeakage>,
}

/// Leakage of a vector that leaves outputs undriven, with those outputs held at ground and
/// then at V_dd by a source whose current is not counted.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct HeldLeakage {
    pub outputs: Vec<String>,
    pub low: f64,
    pub high: f64,
}

impl HeldLeakage {
    pub fn larger(&self) -> f64 {
        if self.high > self.low { self.high } else { self.low }
    }
}

fn level_text(high: bool, vdd: f64) -> String {
    deck::spice_number(if high { vdd } else { 0.0 })
}

pub fn classify(pulled_low: f64, pulled_high: f64, vdd: f64) -> Result<Level> {
    let low = |v: f64| v < LOGIC_SHARE * vdd;
    let high = |v: f64| v > (1.0 - LOGIC_SHARE) * vdd;
    match (low(pulled_low), high(pulled_low), low(pulled_high), high(pulled_high)) {
        (true, _, true, _) => Ok(Level::Low),
        (_, true, _, true) => Ok(Level::High),
        (true, _, _, true) => Ok(Level::Float),
        _ => bail!("output settles at {pulled_low:.3} V and {pulled_high:.3} V under the two pulls"),
    }
}

// ----------------------------------------------------------------------------
// Supply currents
// ----------------------------------------------------------------------------

fn current_prints() -> Vec<String> {
    deck::SUPPLY_PORTS.iter().map(|s| format!("i({})", deck::node(s))).collect()
}

/// The four supply currents that an operating point printed.
pub fn supply_currents(answer: &Answer) -> Result<SupplyCurrents> {
    let mut currents = [f64::NAN; 4];
    for (value, name) in currents.iter_mut().zip(current_prints()) {
        *value = answer.get(&name)?;
    }
    Ok(currents)
}

/// V_dd times the current drawn from VPWR and VPB. A source's current is positive into its
/// plus node, so the current drawn is its negative.
pub fn drawn_power(currents: &SupplyCurrents, vdd: f64) -> Result<f64> {
    let drawn: f64 = deck::SUPPLY_PORTS
        .iter()
        .zip(currents)
        .filter(|(supply, _)| METERED_SUPPLIES.contains(supply))
        .map(|(_, current)| -current)
        .sum();
    let power = vdd * drawn;
    if !(power.is_finite() && power > 0.0) {
        bail!("VPWR and VPB deliver {power:e} W, which is not a leakage");
    }
    Ok(power)
}

// ----------------------------------------------------------------------------
// Logic step
// ----------------------------------------------------------------------------

pub fn run_logic(session: &mut Simulator, setup: &Setup, cell: &CellKit) -> Result<LogicRun> {
    let bench = Bench {
        cell: &cell.name,
        inputs: &cell.input_pins,
        outputs: &cell.output_pins,
        meters: &deck::meter_resistors(session.deck_text()),
        vdd: setup.levels.vdd,
    };
    let mut run = |block: &str| session.run(block);
    run_vectors(&mut run, &bench)
}

/// What the logic step needs of a cell's testbench.
pub struct Bench<'a> {
    pub cell: &'a str,
    pub inputs: &'a [String],
    pub outputs: &'a [String],
    /// Sense resistors of the bench's power meters
    pub meters: &'a [String],
    pub vdd: f64,
}

/// The logic step with every block sent through `run`.
pub fn run_vectors(run: &mut dyn FnMut(&str) -> Result<Answer>, bench: &Bench) -> Result<LogicRun> {
    let Bench { cell, inputs, outputs, .. } = *bench;
    if bench.meters.is_empty() {
        bail!("the testbench of {cell} has no power meter");
    }
    let mut rows = Vec::new();
    let mut steady_current = Vec::new();
    let mut leakage = Vec::new();
    let mut operating_points = 0;
    for vector in 0..(1usize << inputs.len()) {
        let when = logic::vector_when(inputs, vector);
        let found = run_vector(run, bench, vector, &when)
            .with_context(|| format!("{cell} input vector {when}"))?;
        rows.push(found.row);
        steady_current.push(found.steady);
        leakage.push(found.leakage);
        operating_points += found.operating_points;
    }

    let table = TruthTable { inputs: inputs.to_vec(), outputs: outputs.to_vec(), rows };
    let logic = logic::analyse(&table).with_context(|| format!("logic of {cell}"))?;
    let (held, points) = run_holds(run, bench, &logic)?;
    operating_points += points;
    Ok(LogicRun { table, logic, steady_current, leakage, held, own_capacitance: Vec::new(), operating_points })
}

/// Every three-state event's enabled state with the pull at the other rail, which must stay
/// within HOLD_SHARE of its own rail, and the number of operating points run.
fn run_holds(run: &mut dyn FnMut(&str) -> Result<Answer>, bench: &Bench, logic: &Logic) -> Result<(Vec<HeldState>, usize)> {
    let Bench { cell, inputs, outputs, vdd, .. } = *bench;
    let mut held = Vec::new();
    for event in &logic.events {
        let Some(mode) = event.three_state else {
            continue;
        };
        let output = &event.outputs[0].0;
        let mut assignment = event.side.clone();
        assignment.push((event.pin.clone(), mode.rise_enables));
        let vector = logic::vector_of(inputs, &assignment)?;
        let mut block = Vec::new();
        for (bit, pin) in inputs.iter().enumerate() {
            let level = level_text(vector >> bit & 1 == 1, vdd);
            let n = deck::node(pin);
            block.push(format!("alterparam lo_{n}={level}\nalterparam hi_{n}={level}"));
        }
        block.push(format!("alterparam rpull={PULL_RESISTANCE:e}"));
        for pin in outputs {
            let level = if pin == output { level_text(!mode.driven, vdd) } else { "0".to_string() };
            block.push(format!("alterparam vpull_{}={level}", deck::node(pin)));
        }
        block.push(format!("reset\nop\nprint v({}) {}", deck::node(output), current_prints().join(" ")));
        let context = || format!("{cell} output {output} at input vector {vector}");
        let answer = run(&block.join("\n")).with_context(context)?;
        let level = answer.get(&format!("v({})", deck::node(output))).with_context(context)?;
        check_hold(level, mode.driven, vdd).with_context(context)?;
        let currents = supply_currents(&answer).with_context(context)?;
        held.push(HeldState { vector, output: output.clone(), level, currents });
    }
    let points = held.len();
    Ok((held, points))
}

struct Vector {
    row: Vec<Level>,
    steady: SupplyCurrents,
    leakage: StateLeakage,
    operating_points: usize,
}

fn run_vector(run: &mut dyn FnMut(&str) -> Result<Answer>, bench: &Bench, vector: usize, when: &str) -> Result<Vector> {
    let Bench { inputs, outputs, vdd, .. } = *bench;
    let mut stimulus = Vec::new();
    for (bit, pin) in inputs.iter().enumerate() {
        let level = level_text(vector >> bit & 1 == 1, vdd);
        let n = deck::node(pin);
        stimulus.push(format!("alterparam lo_{n}={level}\nalterparam hi_{n}={level}"));
    }
    let stimulus = stimulus.join("\n");
    let mut operating_points = 0;

    // both pulls
    let mut readings = Vec::new();
    for pull_high in [false, true] {
        let mut block = vec![stimulus.clone(), format!("alterparam rpull={PULL_RESISTANCE:e}")];
        for pin in outputs {
            block.push(format!("alterparam vpull_{}={}", deck::node(pin), level_text(pull_high, vdd)));
        }
        block.push("reset\nop".to_string());
        let prints: Vec<String> = outputs.iter().map(|p| format!("v({})", deck::node(p))).collect();
        block.push(format!("print {}", prints.join(" ")));
        let answer = run(&block.join("\n"))?;
        operating_points += 1;
        let mut levels = Vec::new();
        for pin in outputs {
            levels.push(answer.get(&format!("v({})", deck::node(pin)))?);
        }
        readings.push(levels);
    }
    let mut row = Vec::new();
    for (index, pin) in outputs.iter().enumerate() {
        let level = classify(readings[0][index], readings[1][index], vdd).with_context(|| format!("output {pin}"))?;
        row.push(level);
    }

    // steady supply currents without the pulls
    let quiet: Vec<String> = outputs.iter().map(|p| format!("alterparam vpull_{}=0", deck::node(p))).collect();
    let block = format!(
        "{stimulus}\n{}\nalterparam rpull=1e15\nreset\nop\nprint {}",
        quiet.join("\n"),
        current_prints().join(" ")
    );
    let steady = supply_currents(&run(&block)?).context("supply currents without the pulls")?;
    operating_points += 1;

    // leakage with every driven output's pull at its own level, so that the pull carries no
    // current, and undriven outputs held at each rail in turn
    let levels: Vec<Option<String>> = row
        .iter()
        .map(|level| match level {
            Level::Low => Some(level_text(false, vdd)),
            Level::High => Some(level_text(true, vdd)),
            Level::Float => None,
        })
        .collect();
    let floating: Vec<String> =
        outputs.iter().zip(&row).filter(|(_, level)| **level == Level::Float).map(|(pin, _)| pin.clone()).collect();
    let leakage = if floating.is_empty() {
        let block = leakage_block(&stimulus, outputs, &levels, bench.meters, "0");
        let currents = supply_currents(&run(&block)?).context("leakage point")?;
        operating_points += 1;
        let power = drawn_power(&currents, vdd).context("leakage point")?;
        StateLeakage { when: when.to_string(), power, held: None }
    } else {
        let mut held = [f64::NAN; 2];
        for (power, high) in held.iter_mut().zip([false, true]) {
            let context = || format!("leakage point with {} held at {}", floating.join(", "), if high { "V_dd" } else { "ground" });
            let block = leakage_block(&stimulus, outputs, &levels, bench.meters, &level_text(high, vdd));
            let currents = supply_currents(&run(&block)?).with_context(context)?;
            operating_points += 1;
            *power = drawn_power(&currents, vdd).with_context(context)?;
        }
        let held = HeldLeakage { outputs: floating, low: held[0], high: held[1] };
        StateLeakage { when: when.to_string(), power: held.larger(), held: Some(held) }
    };
    Ok(Vector { row, steady, leakage, operating_points })
}

/// Leakage point: each output's weak pull at `levels`, or for an undriven output (`None`)
/// a hold at `rail`, the meters' sense resistors raised and gmin lowered.
fn leakage_block(stimulus: &str, outputs: &[String], levels: &[Option<String>], meters: &[String], rail: &str) -> String {
    let mut block = vec![stimulus.to_string()];
    for (pin, level) in outputs.iter().zip(levels) {
        block.push(format!("alterparam vpull_{}={}", deck::node(pin), level.as_deref().unwrap_or(rail)));
    }
    block.push("alterparam rpull=1e15\nalterparam gm=0\nreset".to_string());
    // The bench's outputs share one pull parameter, so each held output's own resistor is
    // altered after the reset. The next block's reset restores it.
    for (pin, _) in outputs.iter().zip(levels).filter(|(_, level)| level.is_none()) {
        block.push(format!("alter rpull_{} = {HOLD_RESISTANCE:e}", deck::node(pin)));
    }
    for meter in meters {
        block.push(format!("alter {meter} = {LEAKAGE_METER_RESISTANCE:e}"));
    }
    block.push(format!("option gmin={LEAKAGE_GMIN:e}\nop\nprint {}", current_prints().join(" ")));
    block.push(format!("option gmin={DEFAULT_GMIN:e}\nalterparam gm={DECK_METER_GAIN}"));
    block.join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// Which operating point a block asks for.
    #[derive(Debug, Clone, Copy, PartialEq)]
    enum Point {
        Pulled { high: bool },
        Steady,
        Leakage,
        Held { high: bool },
        /// An enabled three-state output with the pull at the other rail
        Enabled,
    }

    fn names(pins: &[&str]) -> Vec<String> {
        pins.iter().map(|p| p.to_string()).collect()
    }

    fn parse_block(block: &str, inputs: &[String]) -> (usize, Point) {
        let mut vector = 0;
        for (bit, pin) in inputs.iter().enumerate() {
            let key = format!("alterparam lo_{}=", deck::node(pin));
            let line = block.lines().find(|l| l.starts_with(&key)).expect("every input is set");
            if line[key.len()..].parse::<f64>().unwrap() > 0.5 * VDD {
                vector |= 1 << bit;
            }
        }
        let high = block.lines().any(|l| l.starts_with("alterparam vpull_") && l.ends_with(&deck::spice_number(VDD)));
        let pulled = block.contains(&format!("alterparam rpull={PULL_RESISTANCE:e}"));
        let point = if pulled && block.contains(" i(vpwr)") {
            Point::Enabled
        } else if pulled {
            Point::Pulled { high }
        } else if block.contains("\nalter rpull_") {
            Point::Held { high }
        } else if block.contains(&format!("option gmin={LEAKAGE_GMIN:e}\nop")) {
            Point::Leakage
        } else {
            Point::Steady
        };
        (vector, point)
    }

    /// A stand-in for ngspice: `level` gives each output of a vector, and `currents` the
    /// printed lines of a vector's other operating points.
    fn fake<'a>(
        inputs: &'a [String],
        outputs: &'a [String],
        level: impl Fn(usize) -> Vec<Level> + 'a,
        currents: impl Fn(usize, Point) -> Vec<String> + 'a,
    ) -> impl FnMut(&str) -> Result<Answer> + 'a {
        move |block: &str| {
            let (vector, point) = parse_block(block, inputs);
            let lines = match point {
                Point::Pulled { high } => outputs
                    .iter()
                    .zip(level(vector))
                    .map(|(pin, level)| {
                        let volts = match level {
                            Level::Low => 0.0,
                            Level::High => VDD,
                            Level::Float if high => VDD,
                            Level::Float => 0.0,
                        };
                        format!("v({}) = {volts:e}", deck::node(pin))
                    })
                    .collect(),
                Point::Enabled => {
                    let pin = outputs.iter().find(|p| block.contains(&format!("print v({}) ", deck::node(p)))).expect("one output");
                    let index = outputs.iter().position(|p| p == pin).unwrap();
                    let volts = if level(vector)[index] == Level::High { VDD } else { 0.0 };
                    let mut lines = vec![format!("v({}) = {volts:e}", deck::node(pin))];
                    lines.extend(currents(vector, Point::Enabled));
                    lines
                }
                other => currents(vector, other),
            };
            Answer::from_lines(lines)
        }
    }

    fn current_lines(vpwr: f64, vpb: f64) -> Vec<String> {
        vec![
            format!("i(vpwr) = {vpwr:e}"),
            format!("i(vpb) = {vpb:e}"),
            "i(vgnd) = 7.0e-9".to_string(),
            "i(vnb) = 1.0e-12".to_string(),
        ]
    }

    fn nand2(currents: impl Fn(usize, Point) -> Vec<String>) -> Result<LogicRun> {
        let (inputs, outputs) = (names(&["A", "B"]), names(&["Y"]));
        let level = |v: usize| vec![if v == 3 { Level::Low } else { Level::High }];
        let mut run = fake(&inputs, &outputs, level, currents);
        run_vectors(&mut run, &bench("nand2", &inputs, &outputs, &names(&["r.xmvpwr.rx"])))
    }

    fn bench<'a>(cell: &'a str, inputs: &'a [String], outputs: &'a [String], meters: &'a [String]) -> Bench<'a> {
        Bench { cell, inputs, outputs, meters, vdd: VDD }
    }

    /// The steady point draws a gmin-sized 2 pA that the leakage point must not take.
    fn nand2_currents(v: usize, point: Point) -> Vec<String> {
        match point {
            Point::Leakage => current_lines(-(v as f64 + 1.0) * 1e-12, -0.5e-12),
            _ => current_lines(-2e-12, -2e-12),
        }
    }

    #[test]
    fn leakage_is_vdd_times_the_current_drawn_from_vpwr_and_vpb() {
        let run = nand2(nand2_currents).unwrap();
        let found: Vec<(&str, f64)> = run.leakage.iter().map(|s| (s.when.as_str(), s.power)).collect();
        let expected = [("!A&!B", 1.5e-12), ("A&!B", 2.5e-12), ("!A&B", 3.5e-12), ("A&B", 4.5e-12)];
        for ((when, power), (want_when, current)) in found.iter().zip(expected) {
            assert_eq!(*when, want_when);
            assert!((power - VDD * current).abs() < 1e-9 * power, "{when}: {power:e}");
        }
        assert!(run.leakage.iter().all(|s| s.held.is_none()));
        assert!(run.steady_current.iter().all(|c| c[0] == -2e-12));
        assert_eq!(run.operating_points, 16);
    }

    #[test]
    fn failed_operating_point_names_its_vector() {
        let error = nand2(|v, point| {
            if v == 1 && point == Point::Leakage { vec!["Error: no convergence in op".to_string()] } else { nand2_currents(v, point) }
        })
        .err()
        .expect("a failed operating point fails the cell");
        let message = format!("{error:#}");
        assert!(message.contains("nand2 input vector A&!B") && message.contains("no convergence"), "{message}");
    }

    #[test]
    fn garbled_or_missing_current_fails() {
        let garbled = nand2(|v, point| {
            let mut lines = nand2_currents(v, point);
            if v == 2 && point == Point::Leakage {
                lines[0] = "i(vpwr) = -1.9x7e-12".to_string();
            }
            lines
        });
        let message = format!("{:#}", garbled.err().expect("a garbled line fails"));
        assert!(message.contains("input vector !A&B") && message.contains("unparsed"), "{message}");

        let missing = nand2(|v, point| {
            nand2_currents(v, point).into_iter().filter(|l| v != 3 || point != Point::Leakage || !l.starts_with("i(vpb)")).collect()
        });
        let message = format!("{:#}", missing.err().expect("a missing line fails"));
        assert!(message.contains("input vector A&B") && message.contains("i(vpb)"), "{message}");
    }

    #[test]
    fn a_current_that_delivers_no_power_fails() {
        assert!(drawn_power(&[-1e-12, 0.0, 5.0, 5.0], VDD).is_ok());
        for bad in [[0.0, 0.0, -1.0, -1.0], [1e-12, 0.0, 0.0, 0.0], [f64::NAN, 0.0, 0.0, 0.0], [-1e-12, 1e-12, 0.0, 0.0]] {
            assert!(drawn_power(&bad, VDD).is_err(), "{bad:?}");
        }
    }

    fn buffer(low: f64, high: f64) -> Result<LogicRun> {
        let (inputs, outputs) = (names(&["A", "TE_B"]), names(&["Z"]));
        let level = |v: usize| vec![if v >> 1 & 1 == 1 { Level::Float } else if v & 1 == 1 { Level::High } else { Level::Low }];
        let currents = move |v: usize, point: Point| match point {
            Point::Held { high: false } => current_lines(-low, 0.0),
            Point::Held { high: true } => current_lines(-high, 0.0),
            _ => current_lines(-(v as f64 + 1.0) * 1e-12, 0.0),
        };
        let mut run = fake(&inputs, &outputs, level, currents);
        run_vectors(&mut run, &bench("ebufn", &inputs, &outputs, &names(&["r.xmvpwr.rx"])))
    }

    #[test]
    fn undriven_output_writes_the_larger_hold_in_both_orders() {
        for (low, high) in [(3e-12, 5e-12), (5e-12, 3e-12)] {
            let run = buffer(low, high).unwrap();
            for (vector, state) in run.leakage[..2].iter().enumerate() {
                assert!(state.held.is_none(), "{}", state.when);
                assert_eq!(state.power, VDD * (vector as f64 + 1.0) * 1e-12);
            }
            for state in &run.leakage[2..] {
                let held = state.held.as_ref().expect("TE_B high leaves Z undriven");
                assert_eq!(held.outputs, ["Z"]);
                assert_eq!((held.low, held.high), (VDD * low, VDD * high));
                assert_eq!(state.power, VDD * 5e-12);
            }
            // four vectors of four points and two of five, and one hold per three-state event
            assert_eq!(run.logic.events.iter().filter(|e| e.three_state.is_some()).count(), 2);
            assert_eq!(run.held.len(), 2);
            assert_eq!(run.operating_points, 2 * 4 + 2 * 5 + 2);
        }
    }

    #[test]
    fn leakage_block_holds_only_the_undriven_outputs_and_restores_the_bench() {
        let levels = [Some("1.8".to_string()), None];
        let meters = names(&["r.xmvpwr.rx", "r.xmvpb.rx"]);
        let block = leakage_block("alterparam lo_a=0", &names(&["Y", "Z"]), &levels, &meters, "0");
        assert_eq!(
            block,
            "alterparam lo_a=0\nalterparam vpull_y=1.8\nalterparam vpull_z=0\nalterparam rpull=1e15\nalterparam gm=0\n\
             reset\nalter rpull_z = 1e-3\nalter r.xmvpwr.rx = 1e2\nalter r.xmvpb.rx = 1e2\noption gmin=1e-18\nop\n\
             print i(vpwr) i(vpb) i(vgnd) i(vnb)\noption gmin=1e-12\nalterparam gm=1"
        );
        let driven = leakage_block("alterparam lo_a=0", &names(&["Y"]), &[Some("0".into())], &meters, "0");
        assert!(!driven.contains("alter rpull") && driven.contains("alter r.xmvpb.rx = 1e2\n"), "{driven}");
        assert!(driven.ends_with("option gmin=1e-12\nalterparam gm=1"), "{driven}");
    }

    #[test]
    fn restored_meter_gain_is_the_decks() {
        assert!(deck::EVENT_TEMPLATE.contains(&format!("\n.param gm={DECK_METER_GAIN}\n")));
    }

    #[test]
    fn a_bench_without_meters_fails() {
        let (inputs, outputs) = (names(&["A"]), names(&["Y"]));
        let mut run = fake(&inputs, &outputs, |v| vec![if v == 1 { Level::Low } else { Level::High }], nand2_currents);
        let error = run_vectors(&mut run, &bench("inv", &inputs, &outputs, &[])).err().expect("no meter");
        assert!(error.to_string().contains("no power meter"), "{error}");
    }

    #[test]
    fn hold_exactly_at_one_percent_and_past_it() {
        // A supply of 1 V makes the limit exactly HOLD_SHARE volts from either rail.
        let limit = HOLD_SHARE;
        assert!(check_hold(limit, false, 1.0).is_ok());
        assert!(check_hold(limit.next_up(), false, 1.0).is_err());
        assert!(check_hold(1.0 - 0.0099, true, 1.0).is_ok());
        assert!(check_hold(1.0 - 0.0101, true, 1.0).is_err());

        // ebufn_4's enabled Z under the hold at the other rail, from the design review
        assert!(check_hold(1.796127, true, 1.8).is_ok());
        assert!(check_hold(f64::NAN, true, 1.8).is_err());
    }
}
