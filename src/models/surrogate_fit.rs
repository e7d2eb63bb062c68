// ============================================================================
// models/surrogate_fit.rs : surrogate fit of both toggles of an event
// ============================================================================

use crate::models::pairs::{EventPairs, LawSetting};
use crate::models::surrogate::{crowbar_energy_of_pair, fit, FitPoint, Surrogate};
use crate::simulation::event_bench::EventRun;
use crate::simulation::measure::{self, Levels};
use crate::simulation::plan;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ToggleSurrogate {
    pub input_rising: bool,
    pub k_start: f64,
    pub surrogate: Surrogate,
    /// Worst error at the nine fit points as a share of the bound
    pub fit_share: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EventSurrogate {
    pub pin: String,
    pub when: String,
    pub toggles: Vec<ToggleSurrogate>,
}

/// Fits both toggles of an event to its nine fit points. k starts from the crowbar law
/// of the stages that the input ramp drives.
pub fn fit_event(levels: &Levels, run: &EventRun, pairs: &EventPairs) -> Result<EventSurrogate> {
    let mut toggles = Vec::new();
    for (toggle, split) in pairs.toggles.iter().enumerate() {
        let mut points = Vec::new();
        for point in run.points.iter().filter(|p| plan::GridPoint { slew_index: p.slew_index, load_index: p.load_index }.is_fit_point()) {
            let values = &point.toggles[toggle];
            points.push(FitPoint {
                ramp: point.slew / levels.ramp_share,
                load: point.loads.iter().map(|l| l.1).fold(0.0, f64::max),
                energy: values.internal_energy,
                output_slew: values.energy_run_edges().iter().map(|e| e.slew).fold(0.0, f64::max),
            });
        }
        let k_start: f64 = split
            .laws
            .iter()
            .filter_map(|law| match law {
                LawSetting::Law(law) => Some(crowbar_energy_of_pair(law.beta_n, law.threshold_n, law.beta_p, law.threshold_p, levels.vdd, 1.0)),
                _ => None,
            })
            .sum();
        if !(k_start > 0.0) {
            bail!("no stage driven by the input ramp gives a crowbar law to start k from");
        }
        let surrogate = fit(&points, k_start)?;
        let mut fit_share: f64 = 0.0;
        for point in &points {
            let error = (surrogate.energy(point.ramp, point.load)? - point.energy).abs();
            fit_share = fit_share.max(error / measure::energy_bound(point.energy));
        }
        toggles.push(ToggleSurrogate { input_rising: toggle == 0, k_start, surrogate, fit_share });
    }
    Ok(EventSurrogate { pin: run.pin.clone(), when: run.when.clone(), toggles })
}
