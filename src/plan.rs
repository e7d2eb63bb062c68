// ============================================================================
// plan.rs : sweep, fit and held-out points of an event
// ============================================================================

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
    }
}
