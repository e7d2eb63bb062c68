// ============================================================================
// models/energy_tables.rs : energy tables from the surrogate on a refined grid
// ============================================================================

use crate::kit::interpolate;
use anyhow::{bail, Result};

// An interval gains its geometric midpoint when the surrogate at a cell's centre differs
// from the bilinear value of the cell's corners by more than this share of the bound.
pub const REFINE_SHARE: f64 = 0.25;
pub const REFINE_ROUNDS: usize = 2;

fn midpoint(low: f64, high: f64) -> f64 {
    (low * high).sqrt()
}

/// Index values after refinement. Every original value is kept, and refinement runs at
/// most two rounds, so an original interval gains at most three points.
pub fn refine(
    slews: &[f64],
    loads: &[f64],
    value: &dyn Fn(f64, f64) -> Result<f64>,
    bound: &dyn Fn(f64) -> f64,
) -> Result<(Vec<f64>, Vec<f64>)> {
    for axis in [slews, loads] {
        if axis.len() < 2 || axis.iter().any(|v| !(*v > 0.0)) || axis.windows(2).any(|w| w[1] <= w[0]) {
            bail!("axis {axis:?} is not positive and ascending");
        }
    }
    let mut slews = slews.to_vec();
    let mut loads = loads.to_vec();
    for _ in 0..REFINE_ROUNDS {
        let mut split_slews = vec![false; slews.len() - 1];
        let mut split_loads = vec![false; loads.len() - 1];
        for i in 0..slews.len() - 1 {
            for j in 0..loads.len() - 1 {
                let corners = [
                    value(slews[i], loads[j])?,
                    value(slews[i], loads[j + 1])?,
                    value(slews[i + 1], loads[j])?,
                    value(slews[i + 1], loads[j + 1])?,
                ];
                let (slew, load) = (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]));
                let centre = value(slew, load)?;
                if !centre.is_finite() || corners.iter().any(|c| !c.is_finite()) {
                    bail!("surrogate is not finite near ({slew:e}, {load:e})");
                }
                let cell = [vec![corners[0], corners[1]], vec![corners[2], corners[3]]];
                let bilinear =
                    interpolate::lookup(&[slews[i], slews[i + 1]], &[loads[j], loads[j + 1]], &cell, slew, load)?;
                if (centre - bilinear).abs() > REFINE_SHARE * bound(centre) {
                    split_slews[i] = true;
                    split_loads[j] = true;
                }
            }
        }
        if !split_slews.contains(&true) && !split_loads.contains(&true) {
            break;
        }
        slews = with_midpoints(&slews, &split_slews);
        loads = with_midpoints(&loads, &split_loads);
    }
    Ok((slews, loads))
}

fn with_midpoints(axis: &[f64], split: &[bool]) -> Vec<f64> {
    let mut out = vec![axis[0]];
    for (index, pair) in axis.windows(2).enumerate() {
        if split[index] {
            out.push(midpoint(pair[0], pair[1]));
        }
        out.push(pair[1]);
    }
    out
}

/// Values of `value` at every index pair, slew-major.
pub fn fill(slews: &[f64], loads: &[f64], value: &dyn Fn(f64, f64) -> Result<f64>) -> Result<Vec<Vec<f64>>> {
    slews
        .iter()
        .map(|s| loads.iter().map(|c| value(*s, *c)).collect::<Result<Vec<f64>>>())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flat_bound(_: f64) -> f64 {
        1.0
    }

    #[test]
    fn bilinear_surface_needs_no_points() {
        let surface = |s: f64, c: f64| Ok(1.0 + 2.0 * s + 3.0 * c + 4.0 * s * c);
        let (slews, loads) = refine(&[0.01, 0.1, 1.0], &[0.001, 0.01, 0.1], &surface, &flat_bound).unwrap();
        assert_eq!((slews, loads), (vec![0.01, 0.1, 1.0], vec![0.001, 0.01, 0.1]));
    }

    #[test]
    fn curved_interval_gains_its_midpoint_and_keeps_the_kit_points() {
        // a bump inside the last slew interval only: the centre of (0.1, 1.0) lies 0.24 off
        // the corners' line at 0.316, just under a quarter of a bound of 1, and 0.26 past it
        for (height, split) in [(0.24, false), (0.26, true)] {
            let bump = move |s: f64, _c: f64| Ok(if s > 0.2 && s < 0.5 { height } else { 0.0 });
            let (slews, loads) = refine(&[0.01, 0.1, 1.0], &[0.001, 0.1], &bump, &flat_bound).unwrap();
            let middle = (0.1f64 * 1.0).sqrt();
            assert_eq!(slews.iter().any(|s| (s - middle).abs() < 1e-12), split, "height {height}: {slews:?}");
            for kit in [0.01, 0.1, 1.0] {
                assert!(slews.contains(&kit));
            }
            assert_eq!(loads.len(), if split { 3 } else { 2 });
        }
    }

    #[test]
    fn an_interval_is_split_at_most_twice_deep() {
        // a sharp ridge that no number of midpoints can follow
        let ridge = |s: f64, c: f64| Ok(((s * 977.0).sin() + (c * 1931.0).cos()) * 100.0);
        let (slews, loads) = refine(&[0.01, 1.0], &[0.001, 0.1], &ridge, &flat_bound).unwrap();
        assert!(slews.len() <= 5 && loads.len() <= 5, "{slews:?} {loads:?}");
        assert_eq!((slews[0], *slews.last().unwrap()), (0.01, 1.0));
    }

    #[test]
    fn surrogate_that_is_not_finite_fails() {
        let broken = |s: f64, _c: f64| Ok(if s > 0.05 { f64::NAN } else { 0.0 });
        assert!(refine(&[0.01, 1.0], &[0.001, 0.1], &broken, &flat_bound).is_err());
        assert!(refine(&[0.1, 0.01], &[0.001, 0.1], &|_, _| Ok(0.0), &flat_bound).is_err());
    }
}
