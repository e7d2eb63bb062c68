// ============================================================================
// simulation/plan.rs : sweep, fit and held-out points of an event
// ============================================================================

use anyhow::{bail, Result};

/// Slew and load indices of the surrogate's nine fit points.
pub const FIT_INDICES: [usize; 3] = [0, 3, 6];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct GridPoint {
    pub slew_index: usize,
    pub load_index: usize,
}

impl GridPoint {
    pub fn is_fit_point(&self) -> bool {
        FIT_INDICES.contains(&self.slew_index) && FIT_INDICES.contains(&self.load_index)
    }

    /// The stage model's eight transients: the nine fit points less the centre. The DC
    /// table carries the shape over load, and the remainder a + b·τ needs only the three
    /// slews; the centre adds neither a slew nor a load that the others lack.
    pub fn is_stage_fit_point(&self) -> bool {
        self.is_fit_point() && !(self.slew_index == FIT_INDICES[1] && self.load_index == FIT_INDICES[1])
    }

    /// Label of the point in reports, "(slew index,load index)".
    pub fn label(&self) -> String {
        format!("({},{})", self.slew_index, self.load_index)
    }
}

/// A point between grid nodes: "1.3" lies 0.3 of the way from index 1 to index 2 on a
/// logarithmic axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OffGridPoint {
    pub name: &'static str,
    pub slew_position: f64,
    pub load_position: f64,
}

// Held-out points, never used by a fit or a choice
pub const HELD_OUT: [OffGridPoint; 4] = [
    OffGridPoint { name: "H1", slew_position: 1.3, load_position: 1.7 },
    OffGridPoint { name: "H2", slew_position: 3.7, load_position: 4.3 },
    OffGridPoint { name: "H3", slew_position: 5.3, load_position: 5.7 },
    OffGridPoint { name: "H4", slew_position: 5.7, load_position: 1.3 },
];

// Selection points, which choose forms and classes
pub const SELECTION: [OffGridPoint; 3] = [
    OffGridPoint { name: "S1", slew_position: 0.7, load_position: 2.3 },
    OffGridPoint { name: "S2", slew_position: 2.3, load_position: 0.7 },
    OffGridPoint { name: "S3", slew_position: 4.7, load_position: 3.3 },
];

/// Value at a fractional index of an ascending, positive axis, geometric between nodes.
pub fn axis_value(axis: &[f64], position: f64) -> Result<f64> {
    if !(position >= 0.0 && position <= (axis.len() - 1) as f64) {
        bail!("position {position} lies outside an axis of {} points", axis.len());
    }
    if axis.iter().any(|v| !(*v > 0.0 && v.is_finite())) || axis.windows(2).any(|w| w[1] <= w[0]) {
        bail!("axis {axis:?} is not positive and ascending");
    }
    if position.fract() == 0.0 {
        return Ok(axis[position as usize]);
    }
    let low = (position.floor() as usize).min(axis.len() - 2);
    let share = position - low as f64;
    Ok(axis[low] * (axis[low + 1] / axis[low]).powf(share))
}

/// Every grid point, slew-major and loads ascending, so each point can size its
/// settling window from the one before it.
pub fn sweep(slews: usize, loads: usize) -> Vec<GridPoint> {
    let mut points = Vec::with_capacity(slews * loads);
    for slew_index in 0..slews {
        for load_index in 0..loads {
            points.push(GridPoint { slew_index, load_index });
        }
    }
    points
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweep_covers_grid_in_order() {
        let points = sweep(7, 7);
        assert_eq!(points.len(), 49);
        assert_eq!(points[1], GridPoint { slew_index: 0, load_index: 1 });
        assert_eq!(points.iter().filter(|p| p.is_fit_point()).count(), 9);
        assert_eq!(points.iter().filter(|p| p.is_stage_fit_point()).count(), 8);
        assert!(!GridPoint { slew_index: 3, load_index: 3 }.is_stage_fit_point());
    }

    #[test]
    fn positions_are_geometric_between_nodes() {
        let axis = [0.01, 0.1, 1.0, 4.0];
        assert!((axis_value(&axis, 1.0).unwrap() - 0.1).abs() < 1e-15);
        assert!((axis_value(&axis, 0.3).unwrap() - 0.01 * 10f64.powf(0.3)).abs() < 1e-15);
        assert!((axis_value(&axis, 2.5).unwrap() - 2.0).abs() < 1e-12);
        assert!((axis_value(&axis, 3.0).unwrap() - 4.0).abs() < 1e-15);
        assert!(axis_value(&axis, 3.1).is_err());
        assert!(axis_value(&axis, -0.1).is_err());
        assert!(axis_value(&[0.1, 0.05], 0.5).is_err());
    }

    #[test]
    fn held_out_and_selection_points_sit_off_the_midpoints() {
        for point in HELD_OUT.iter().chain(&SELECTION) {
            for position in [point.slew_position, point.load_position] {
                let share = position.fract();
                assert!((share - 0.3).abs() < 1e-9 || (share - 0.7).abs() < 1e-9, "{} at {position}", point.name);
            }
        }
    }
}
