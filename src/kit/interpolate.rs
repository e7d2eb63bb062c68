// ============================================================================
// kit/interpolate.rs : table lookup the way OpenSTA reads Liberty
// ============================================================================

use anyhow::{bail, Result};

/// Interval of `axis` that holds `value`. Outside the axis the first or the last
/// interval is taken, as OpenSTA's axis search does.
fn interval(axis: &[f64], value: f64) -> usize {
    let last = axis.len() - 2;
    if value <= axis[0] {
        return 0;
    }
    if value >= axis[axis.len() - 1] {
        return last;
    }
    axis.windows(2).position(|pair| value < pair[1]).unwrap_or(last).min(last)
}

fn check_axis(axis: &[f64], name: &str) -> Result<()> {
    if axis.is_empty() {
        bail!("{name} axis is empty");
    }
    if axis.iter().any(|v| !v.is_finite()) {
        bail!("{name} axis holds a value that is not a number");
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{name} axis does not ascend");
    }
    Ok(())
}

/// Bilinear value of `values[slew][load]` at (slew, load). Inside the table it is linear in
/// each index. Outside, the edge interval is extended linearly, because OpenSTA clamps the
/// interval index but not the fraction, so a point past the grid is extrapolated.
pub fn lookup(slews: &[f64], loads: &[f64], values: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    check_axis(slews, "slew")?;
    check_axis(loads, "load")?;
    if values.len() != slews.len() || values.iter().any(|row| row.len() != loads.len()) {
        bail!("table of {} rows does not match its {} by {} index", values.len(), slews.len(), loads.len());
    }
    if values.iter().flatten().any(|v| !v.is_finite()) {
        bail!("table holds a value that is not a number");
    }
    if !slew.is_finite() || !load.is_finite() {
        bail!("lookup point ({slew}, {load}) is not a number");
    }

    // one axis of a single point contributes no fraction
    let along = |axis: &[f64], value: f64| -> (usize, usize, f64) {
        if axis.len() == 1 {
            return (0, 0, 0.0);
        }
        let low = interval(axis, value);
        (low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low]))
    };
    let (i0, i1, x) = along(slews, slew);
    let (j0, j1, y) = along(loads, load);
    Ok((1.0 - x) * (1.0 - y) * values[i0][j0]
        + (1.0 - x) * y * values[i0][j1]
        + x * (1.0 - y) * values[i1][j0]
        + x * y * values[i1][j1])
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [0.01, 0.05, 0.2, 1.5];
    const LOADS: [f64; 3] = [0.001, 0.01, 0.1];

    // curved in both axes, so only the right interval's corners give the hand value
    fn surface(s: f64, c: f64) -> f64 {
        1.0 + 0.1 * s + s * s + 30.0 * c * c + 7.0 * s * c
    }

    fn values() -> Vec<Vec<f64>> {
        SLEWS.iter().map(|s| LOADS.iter().map(|c| surface(*s, *c)).collect()).collect()
    }

    fn at(slew: f64, load: f64) -> f64 {
        lookup(&SLEWS, &LOADS, &values(), slew, load).unwrap()
    }

    /// Bilinear value from the corners of slew interval i and load interval j, worked out
    /// here apart from the interval search under test.
    fn hand(i: usize, j: usize, slew: f64, load: f64) -> f64 {
        let x = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i]);
        let y = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j]);
        let corner = |a: usize, b: usize| surface(SLEWS[a], LOADS[b]);
        (1.0 - x) * (1.0 - y) * corner(i, j)
            + (1.0 - x) * y * corner(i, j + 1)
            + x * (1.0 - y) * corner(i + 1, j)
            + x * y * corner(i + 1, j + 1)
    }

    #[test]
    fn nodes_come_back_exactly() {
        let table = values();
        for (i, s) in SLEWS.iter().enumerate() {
            for (j, c) in LOADS.iter().enumerate() {
                assert_eq!(at(*s, *c), table[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        for (i, j, s, c) in [(0, 0, 0.03, 0.004), (1, 1, 0.1, 0.05), (2, 1, 1.2, 0.06), (2, 0, 0.9, 0.003)] {
            let (found, expected) = (at(s, c), hand(i, j, s, c));
            assert!((found - expected).abs() < 1e-12, "({s}, {c}): {found} against {expected}");
            assert!((found - surface(s, c)).abs() > 1e-6, "({s}, {c}) lies where the surface is flat");
        }
    }

    #[test]
    fn outside_the_grid_extends_the_edge_interval() {
        for (i, j, s, c) in [(2, 0, 2.0, 0.005), (0, 1, 0.03, 0.2), (0, 0, 0.005, 0.0005), (2, 1, 3.0, 0.5)] {
            let (found, expected) = (at(s, c), hand(i, j, s, c));
            assert!((found - expected).abs() < 1e-12, "({s}, {c}): {found} against {expected}");
        }
    }

    #[test]
    fn garbled_tables_fail() {
        let mut table = values();
        assert!(lookup(&SLEWS, &LOADS[..2], &table, 0.1, 0.01).is_err());
        assert!(lookup(&[0.05, 0.01, 0.2, 1.5], &LOADS, &table, 0.1, 0.01).is_err());
        assert!(lookup(&SLEWS, &LOADS, &table, f64::NAN, 0.01).is_err());
        table[2][1] = f64::NAN;
        assert!(lookup(&SLEWS, &LOADS, &table, 0.1, 0.01).is_err());
    }

    #[test]
    fn repeated_axis_value_fails_in_either_axis() {
        let table = values();
        let slews = [0.01, 0.05, 0.05, 1.5];
        let loads = [0.001, 0.001, 0.1];
        for (name, slews, loads) in [("slew", &slews[..], &LOADS[..]), ("load", &SLEWS[..], &loads[..])] {
            let error = lookup(slews, loads, &table, 0.1, 0.01).unwrap_err().to_string();
            assert!(error.contains(&format!("{name} axis does not ascend")), "{error}");
        }

        // one step apart in binary ascends
        let slews = [0.01, 0.05, 0.05f64.next_up(), 1.5];
        let loads = [0.001, 0.001f64.next_up(), 0.1];
        assert!(lookup(&slews, &LOADS, &table, 0.1, 0.01).is_ok());
        assert!(lookup(&SLEWS, &loads, &table, 0.1, 0.01).is_ok());
    }
}
