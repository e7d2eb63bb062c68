// ============================================================================
// simulation/logic_run.rs : DC operating points of the logic step
// ============================================================================

use crate::kit::files::CellKit;
use crate::simulation::deck;
use crate::simulation::logic::{self, Level, Logic, TruthTable};
use crate::simulation::measure::SupplyCurrents;
use crate::simulation::ngspice::Simulator;
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};

// Output pull and level share
pub const PULL_RESISTANCE: f64 = 1e6;
pub const LOGIC_SHARE: f64 = 0.1;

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

pub fn run_logic(session: &mut Simulator, setup: &Setup, cell: &CellKit) -> Result<LogicRun> {
    let vdd = setup.levels.vdd;
    let inputs = &cell.input_pins;
    let outputs = &cell.output_pins;
    let mut rows = Vec::new();
    let mut steady_current = Vec::new();
    let mut operating_points = 0;

    for vector in 0..(1usize << inputs.len()) {
        let mut stimulus = Vec::new();
        for (bit, pin) in inputs.iter().enumerate() {
            let level = level_text(vector >> bit & 1 == 1, vdd);
            let n = deck::node(pin);
            stimulus.push(format!("alterparam lo_{n}={level}\nalterparam hi_{n}={level}"));
        }
        let stimulus = stimulus.join("\n");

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
            let answer = session.run(&block.join("\n"))?;
            operating_points += 1;
            let mut levels = Vec::new();
            for pin in outputs {
                levels.push(answer.get(&format!("v({})", deck::node(pin)))?);
            }
            readings.push(levels);
        }
        let mut row = Vec::new();
        for (index, pin) in outputs.iter().enumerate() {
            let level = classify(readings[0][index], readings[1][index], vdd)
                .with_context(|| format!("{} output {pin} at input vector {vector}", cell.name))?;
            row.push(level);
        }
        rows.push(row);

        // steady supply currents without the pulls
        let quiet: Vec<String> = outputs.iter().map(|p| format!("alterparam vpull_{}=0", deck::node(p))).collect();
        let currents: Vec<String> = deck::SUPPLY_PORTS.iter().map(|s| format!("i({})", deck::node(s))).collect();
        let block = format!(
            "{stimulus}\n{}\nalterparam rpull=1e15\nreset\nop\nprint {}",
            quiet.join("\n"),
            currents.join(" ")
        );
        let answer = session.run(&block)?;
        operating_points += 1;
        let mut steady = [0.0; 4];
        for (value, current) in steady.iter_mut().zip(&currents) {
            *value = answer.get(current)?;
        }
        steady_current.push(steady);
    }

    let table = TruthTable { inputs: inputs.clone(), outputs: outputs.clone(), rows };
    let logic = logic::analyse(&table).with_context(|| format!("logic of {}", cell.name))?;

    // enabled three-state outputs under the hold at the other rail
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
        let currents: Vec<String> = deck::SUPPLY_PORTS.iter().map(|s| format!("i({})", deck::node(s))).collect();
        block.push(format!("reset\nop\nprint v({}) {}", deck::node(output), currents.join(" ")));
        let answer = session.run(&block.join("\n"))?;
        operating_points += 1;
        let level = answer.get(&format!("v({})", deck::node(output)))?;
        check_hold(level, mode.driven, vdd).with_context(|| format!("{} output {output} at input vector {vector}", cell.name))?;
        let mut steady = [0.0; 4];
        for (value, current) in steady.iter_mut().zip(&currents) {
            *value = answer.get(current)?;
        }
        held.push(HeldState { vector, output: output.clone(), level, currents: steady });
    }
    Ok(LogicRun { table, logic, steady_current, held, own_capacitance: Vec::new(), operating_points })
}

#[cfg(test)]
mod tests {
    use super::*;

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
