// ============================================================================
// library/builder.rs : cell model from timing tables, energy models and pin charge
// ============================================================================

use crate::kit::files::CellKit;
use crate::kit::grids::Grid;
use crate::library::liberty::{CellModel, InputPin, LeakageGroup, OutputPin, PinCapacitance, PowerGroup, Table, TimingArc};
use crate::library::timing::{group_samples, group_tables, positions, GroupRefinement};
use crate::models::energy_tables;
use crate::models::stage_study::EventModel;
use crate::models::surrogate::{form_of, CROWBAR_COUPLING, FORMS, STAGE_MODEL};
use crate::models::surrogate_fit::EventSurrogate;
use crate::simulation::event_bench::{EventRun, OutputCapacitance};
use crate::simulation::logic_run::{LogicRun, StateLeakage};
use crate::simulation::measure;
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};

// The kit's power and timing indices must agree within this share
const INDEX_SHARE: f64 = 1e-5;

// A three-state output's power index indexes the external load and its timing index the
// total net, so the two must differ by the pin's capacitance, within this share of it.
const PIN_CAPACITANCE_SHARE: f64 = 1e-3;

/// Index of the power grid of an arc; it must match the sweep's grid. The written tables of
/// a three-state output use the timing index, the total-net load, for power as well, and
/// the kit's power index plus the pin's capacitance must equal it.
pub fn power_grid(cell: &CellKit, output: &str, related: &str, sweep: &Grid) -> Result<Grid> {
    let arc = cell.arc(output, related)?;
    let Some(power) = &arc.power else {
        return Ok(sweep.clone());
    };
    let close = |a: &[f64], b: &[f64]| {
        a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= INDEX_SHARE * x.abs().max(y.abs()))
    };
    if !close(&power.slews, &sweep.slews) {
        bail!("{} power grid of {output} from {related} differs from its timing grid in slew", cell.name);
    }
    match cell.three_state_of(output) {
        None => {
            if !close(&power.loads, &sweep.loads) {
                bail!("{} power grid of {output} from {related} differs from its timing grid", cell.name);
            }
            Ok(power.clone())
        }
        Some(pin) => {
            let tolerance = PIN_CAPACITANCE_SHARE * pin.capacitance;
            let agrees = power.loads.len() == sweep.loads.len()
                && power.loads.iter().zip(&sweep.loads).all(|(external, total)| (external + pin.capacitance - total).abs() <= tolerance);
            if !agrees {
                bail!(
                    "{} power index of {output} from {related} plus the pin's capacitance {} differs from its timing index: {:?} against {:?}",
                    cell.name,
                    pin.capacitance,
                    power.loads,
                    sweep.loads
                );
            }
            Ok(Grid { slews: power.slews.clone(), loads: sweep.loads.clone() })
        }
    }
}

/// One leakage_power group per input vector of `inputs`, in units of `power_scale` watts.
pub fn leakage_groups(cell: &str, states: &[StateLeakage], inputs: &[String], power_scale: f64) -> Result<Vec<LeakageGroup>> {
    let vectors = 1usize << inputs.len();
    if states.len() != vectors {
        bail!("{cell} has {} leakage states, and its {} inputs give {vectors} vectors", states.len(), inputs.len());
    }
    let mut groups: Vec<LeakageGroup> = Vec::new();
    for state in states {
        if groups.iter().any(|g| g.when == state.when) {
            bail!("{cell} has two leakage states when \"{}\"", state.when);
        }
        groups.push(LeakageGroup { when: state.when.clone(), value: state.power / power_scale });
    }
    Ok(groups)
}

pub fn build_model(
    setup: &Setup,
    cell: &CellKit,
    logic_run: &LogicRun,
    events: &[EventRun],
    surrogates: &[EventSurrogate],
    refinements: &[GroupRefinement],
    models: &[EventModel],
    output_capacitance: &[OutputCapacitance],
) -> Result<CellModel> {
    let time_scale = setup.header.time_scale()?;
    let cap_scale = setup.header.cap_scale()?;
    let energy_scale = cap_scale * 1.0;
    let logic = &logic_run.logic;

    let mut outputs = Vec::new();
    for output_logic in &logic.outputs {
        let name = &output_logic.name;

        // timing groups, on the grid that their probes refined
        let mut timing = Vec::new();
        for group in logic.timing_groups.iter().filter(|g| g.output == *name) {
            let grid = &cell.arc(name, &group.pin)?.timing;
            let refinement = refinements.iter().find(|r| r.is_group(group));
            let (added_slews, added_loads) = match refinement {
                Some(r) => (r.added_slews.clone(), r.added_loads.clone()),
                None => (Vec::new(), Vec::new()),
            };
            let refined = refinement.map(|r| r.points.as_slice()).unwrap_or(&[]);
            let samples = group_samples(group, events, refined);
            let [cell_rise, cell_fall, rise_transition, fall_transition] = group_tables(
                setup,
                grid,
                &positions(grid.slews.len(), &added_slews),
                &positions(grid.loads.len(), &added_loads),
                &samples,
            )
            .with_context(|| format!("{} timing {} to {name}", cell.name, group.pin))?;
            timing.push(TimingArc {
                related: group.pin.clone(),
                sense: group.sense.liberty().to_string(),
                timing_type: group.kind.liberty().to_string(),
                cell_rise,
                cell_fall,
                rise_transition,
                fall_transition,
            });
        }

        // internal power, one group per event and output, from the surrogate
        let mut power = Vec::new();
        for (index, event) in logic.events.iter().enumerate() {
            let Some(sense) = event.outputs.iter().find(|(o, _)| o == name).map(|(_, sense)| *sense) else {
                continue;
            };
            // A toggle that switches two outputs has its internal energy split equally between
            // their groups, so the sum that OpenSTA forms for the toggle is the energy measured.
            let share = 1.0 / event.outputs.len() as f64;
            let sweep_grid = &cell.arc(name, &event.pin)?.timing;
            let grid = power_grid(cell, name, &event.pin, sweep_grid)?;
            let context = || format!("{} power {} to {name}", cell.name, event.pin);
            let model = models.get(index).with_context(|| format!("{}: no stage model of event {index}", context()))?;
            let form = form_of(FORMS, &model.study.class).with_context(context)?;
            let mut rise_power = None;
            let mut fall_power = None;
            for (toggle, fitted) in surrogates[index].toggles.iter().enumerate() {
                let value = |slew: f64, load: f64| -> Result<f64> {
                    let energy = if form == STAGE_MODEL {
                        model.energy(setup, toggle, slew * time_scale, load * cap_scale)?
                    } else if form == CROWBAR_COUPLING {
                        fitted.surrogate.energy(slew * time_scale / setup.levels.ramp_share, load * cap_scale)?
                    } else {
                        bail!("form {form} is not built");
                    };
                    Ok(share * energy / energy_scale)
                };
                let bound = |value: f64| measure::energy_bound(value * energy_scale) / energy_scale;
                let (slews, loads) = energy_tables::refine(&grid.slews, &grid.loads, &value, &bound).with_context(context)?;
                let values = energy_tables::fill(&slews, &loads, &value).with_context(context)?;
                let table = Table { slews, loads, values };
                table.check().with_context(context)?;
                if measure::output_rises(sense, toggle) {
                    rise_power = Some(table);
                } else {
                    fall_power = Some(table);
                }
            }
            let (Some(rise_power), Some(fall_power)) = (rise_power, fall_power) else {
                bail!("{}: the two toggles do not give one rising and one falling output", context());
            };
            power.push(PowerGroup { related: event.pin.clone(), when: event.when.clone(), rise_power, fall_power });
        }

        let max_capacitance = cell
            .arcs
            .iter()
            .filter(|a| a.output == *name)
            .flat_map(|a| a.timing.loads.last().copied())
            .fold(0.0, f64::max);
        let capacitance = match (&output_logic.three_state, output_capacitance.iter().find(|c| c.output == *name)) {
            (None, _) => None,
            (Some(_), Some(measured)) => {
                let (_, rise, fall) = &measured.states[measured.written];
                Some(PinCapacitance { rise: rise / cap_scale, fall: fall / cap_scale })
            }
            (Some(_), None) => bail!("{} three-state output {name} has no capacitance measured with its driver off", cell.name),
        };
        outputs.push(OutputPin {
            name: name.clone(),
            function: output_logic.function.clone(),
            three_state: output_logic.three_state.clone(),
            capacitance,
            max_capacitance,
            timing,
            power,
        });
    }

    // input capacitance at the middle of the grid, averaged over the pin's events
    let mut inputs = Vec::new();
    for pin in &logic.inputs {
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        let mut max_transition: f64 = 0.0;
        for event in events.iter().filter(|e| e.pin == *pin) {
            let slews = event.points.iter().map(|p| p.slew_index).max().unwrap_or(0) + 1;
            let loads = event.points.iter().map(|p| p.load_index).max().unwrap_or(0) + 1;
            let middle = event
                .points
                .iter()
                .find(|p| p.slew_index == slews / 2 && p.load_index == loads / 2)
                .with_context(|| format!("{} event on {pin} has no middle point", cell.name))?;
            rise.push(middle.toggles[0].input_capacitance);
            fall.push(middle.toggles[1].input_capacitance);
            let last = event.points.iter().map(|p| p.slew).fold(0.0, f64::max);
            max_transition = max_transition.max(last / time_scale);
        }
        if rise.is_empty() && logic.restricted {
            continue;
        }
        if rise.is_empty() {
            bail!("{} input {pin} switches no output", cell.name);
        }
        let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64 / cap_scale;
        inputs.push(InputPin {
            name: pin.clone(),
            rise_capacitance: mean(&rise),
            fall_capacitance: mean(&fall),
            max_transition,
        });
    }

    let leakage = leakage_groups(&cell.name, &logic_run.leakage, &logic.inputs, setup.header.leakage_scale()?)?;
    Ok(CellModel { name: cell.name.clone(), area: cell.area, leakage, inputs, outputs })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::grids::{ArcGrids, ThreeStatePin};

    // ebufn_4's first two loads of its TE_B arc, timing and power, in pF
    const TIMING: [f64; 2] = [0.0057039, 0.00658256];
    const POWER: [f64; 2] = [0.0005, 0.001378665];

    fn cell(capacitance: Option<f64>, power: [f64; 2]) -> CellKit {
        let slews = vec![0.01, 0.0230506];
        CellKit {
            name: "sky130_fd_sc_hd__ebufn_4".into(),
            area: 0.0,
            ports: vec![],
            subcircuit: String::new(),
            arcs: vec![ArcGrids {
                output: "Z".into(),
                related: "TE_B".into(),
                timing: Grid { slews: slews.clone(), loads: TIMING.to_vec() },
                power: Some(Grid { slews, loads: power.to_vec() }),
            }],
            input_pins: vec!["A".into(), "TE_B".into()],
            output_pins: vec!["Z".into()],
            three_state: capacitance
                .map(|capacitance| ThreeStatePin { output: "Z".into(), enable: "TE_B".into(), disabled_by: true, capacitance })
                .into_iter()
                .collect(),
        }
    }

    fn grid(cell: &CellKit) -> Result<Grid> {
        let sweep = cell.arc("Z", "TE_B")?.timing.clone();
        power_grid(cell, "Z", "TE_B", &sweep)
    }

    #[test]
    fn three_state_power_index_plus_pin_capacitance_is_the_timing_index() {
        let written = grid(&cell(Some(0.005204), POWER)).unwrap();
        assert_eq!(written.loads, TIMING.to_vec());

        // without the pin's capacitance the two indices differ, as design review row 14 found
        assert!(grid(&cell(None, POWER)).is_err());

        // Z's capacitance with A high (6.35 fF) or counted twice misses
        assert!(grid(&cell(Some(0.00635), POWER)).is_err());
        assert!(grid(&cell(Some(2.0 * 0.005204), POWER)).is_err());
    }

    #[test]
    fn pin_capacitance_tolerance_exactly_at_its_limit_and_past_it() {
        // 0.001 · 1000 rounds to exactly 1, so a pin of 1000 units allows exactly one unit
        let mut at_limit = cell(Some(1000.0), [1.0, 2.0]);
        at_limit.arcs[0].timing.loads = vec![1002.0, 1002.0];
        assert!(grid(&at_limit).is_ok());
        let mut past = at_limit.clone();
        past.arcs[0].timing.loads = vec![1002.0f64.next_up(), 1002.0];
        assert!(grid(&past).is_err());
        let mut below = at_limit.clone();
        below.arcs[0].timing.loads = vec![1000.0f64.next_down(), 1002.0];
        assert!(grid(&below).is_err());
    }
}
