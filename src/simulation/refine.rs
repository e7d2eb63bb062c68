// ============================================================================
// simulation/refine.rs : timing probe points and the grid points they add
// ============================================================================

use anyhow::{bail, Result};

// Timing bound of probes and of the held-out timing gate, max(5%, 2 ps)
pub const PROBE_SHARE: f64 = 0.05;
pub const PROBE_FLOOR: f64 = 2e-12;

// A probe past this share of the bound adds its midpoints to the grid
pub const TRIGGER: f64 = 0.5;

// Refinement rounds of one timing group. Each axis gains at most as many positions as
// the kit's axis has intervals, over all rounds.
pub const ROUNDS: usize = 2;

/// A probe at fractional kit grid positions, the centre of an interval in at least one axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Probe {
    pub slew_position: f64,
    pub load_position: f64,
}

fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0).collect()
}

fn inside(position: f64, low: f64, high: f64) -> bool {
    position > low && position < high
}

// In the kit's first or last interval of an axis, whose ends are always kit positions
fn outer(position: f64, first: f64, last: f64) -> bool {
    inside(position, first, first.floor() + 1.0) || inside(position, last.ceil() - 1.0, last)
}

/// Probes of a grid whose axes hold the kit's index positions and the positions added so
/// far. They cover every cell of the kit's first and last slew intervals and of its first
/// and last load intervals, every cell of the kit's diagonal cells, and every interval of
/// the four outer edges. A 7 by 7 kit grid has 48: the ring of 20 border cells, the 4
/// inner diagonal cells and 6 intervals on each edge.
pub fn probes(slews: &[f64], loads: &[f64]) -> Result<Vec<Probe>> {
    for axis in [slews, loads] {
        if axis.len() < 2 || axis.iter().any(|p| !p.is_finite()) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("probe axis {axis:?} must hold at least two ascending positions");
        }
    }
    let (first_slew, first_load) = (slews[0], loads[0]);
    let (last_slew, last_load) = (slews[slews.len() - 1], loads[loads.len() - 1]);
    let (slew_mids, load_mids) = (midpoints(slews), midpoints(loads));

    let mut found: Vec<Probe> = Vec::new();
    let mut add = |slew_position: f64, load_position: f64| {
        let probe = Probe { slew_position, load_position };
        if !found.contains(&probe) {
            found.push(probe);
        }
    };

    // border cells
    for &slew in slew_mids.iter().filter(|s| outer(**s, first_slew, last_slew)) {
        for &load in &load_mids {
            add(slew, load);
        }
    }
    for &load in load_mids.iter().filter(|l| outer(**l, first_load, last_load)) {
        for &slew in &slew_mids {
            add(slew, load);
        }
    }

    // diagonal cells
    for &slew in &slew_mids {
        for &load in load_mids.iter().filter(|l| l.floor() == slew.floor()) {
            add(slew, load);
        }
    }

    // outer edges
    for &load in &load_mids {
        add(first_slew, load);
        add(last_slew, load);
    }
    for &slew in &slew_mids {
        add(slew, first_load);
        add(slew, last_load);
    }
    Ok(found)
}

pub fn bound(value: f64) -> f64 {
    (PROBE_SHARE * value.abs()).max(PROBE_FLOOR)
}

/// Positions that the probes of one round add to each axis: the coordinates of every probe
/// past the trigger that are not on the axis yet, worst first, until each axis has taken
/// the positions `room` leaves it. `misses` holds each probe with its worst error as a
/// share of the bound.
pub fn additions(
    misses: &[(Probe, f64)],
    slews: &[f64],
    loads: &[f64],
    room: (usize, usize),
) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut ranked: Vec<&(Probe, f64)> = Vec::new();
    for miss in misses {
        if !miss.1.is_finite() {
            bail!("probe at ({}, {}) has no finite error", miss.0.slew_position, miss.0.load_position);
        }
        if miss.1 > TRIGGER {
            ranked.push(miss);
        }
    }
    ranked.sort_by(|a, b| b.1.total_cmp(&a.1));

    let mut new_slews: Vec<f64> = Vec::new();
    let mut new_loads: Vec<f64> = Vec::new();
    for (probe, _) in ranked {
        let take = |position: f64, axis: &[f64], list: &mut Vec<f64>, room: usize| {
            if !axis.contains(&position) && !list.contains(&position) && list.len() < room {
                list.push(position);
            }
        };
        take(probe.slew_position, slews, &mut new_slews, room.0);
        take(probe.load_position, loads, &mut new_loads, room.1);
    }
    new_slews.sort_by(f64::total_cmp);
    new_loads.sort_by(f64::total_cmp);
    Ok((new_slews, new_loads))
}

/// Inserts `added` into an ascending axis of positions.
pub fn merged(axis: &[f64], added: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = axis.iter().chain(added).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_axis(count: usize) -> Vec<f64> {
        (0..count).map(|i| i as f64).collect()
    }

    fn probe(slew_position: f64, load_position: f64) -> Probe {
        Probe { slew_position, load_position }
    }

    #[test]
    fn seven_by_seven_has_forty_eight_probes() {
        let found = probes(&kit_axis(7), &kit_axis(7)).unwrap();
        assert_eq!(found.len(), 48);
        assert!(found.iter().all(|p| p.slew_position.fract() == 0.5 || p.load_position.fract() == 0.5));
        let cells = found.iter().filter(|p| p.slew_position.fract() == 0.5 && p.load_position.fract() == 0.5).count();
        assert_eq!(cells, 24, "20 border cells and 4 inner diagonal cells");
        for expected in [
            probe(5.5, 0.5),
            probe(0.5, 5.5),
            probe(5.5, 5.5),
            probe(2.5, 2.5),
            probe(6.0, 2.5),
            probe(1.5, 6.0),
            probe(4.5, 0.0),
            probe(0.0, 4.5),
            probe(4.5, 0.5),
            probe(0.5, 4.5),
            probe(0.5, 0.5),
        ] {
            assert!(found.contains(&expected), "{expected:?}");
        }
        for absent in [probe(2.5, 3.5), probe(1.5, 3.5), probe(4.5, 1.5), probe(0.0, 0.0), probe(0.0, 6.0), probe(6.0, 0.0), probe(6.0, 6.0)] {
            assert!(!found.contains(&absent), "{absent:?}");
        }
    }

    #[test]
    fn probes_never_sit_on_a_held_out_or_selection_point() {
        let found = probes(&kit_axis(7), &kit_axis(7)).unwrap();
        for (slew, load) in [(1.3, 1.7), (3.7, 4.3), (5.3, 5.7), (5.7, 1.3), (0.7, 2.3), (2.3, 0.7), (4.7, 3.3)] {
            assert!(!found.contains(&probe(slew, load)));
        }
    }

    #[test]
    fn an_added_slew_splits_the_last_interval_into_new_probes() {
        let slews = merged(&kit_axis(7), &[5.5]);
        let found = probes(&slews, &kit_axis(7)).unwrap();
        for expected in [probe(5.25, 0.5), probe(5.75, 0.5), probe(5.25, 5.5), probe(5.75, 6.0), probe(5.25, 0.0), probe(6.0, 0.5)] {
            assert!(found.contains(&expected), "{expected:?}");
        }
        assert!(!found.contains(&probe(5.5, 0.5)), "5.5 is a node now");

        // a split diagonal cell is probed in each of its parts
        let found = probes(&merged(&kit_axis(7), &[2.5]), &merged(&kit_axis(7), &[2.5])).unwrap();
        for expected in [probe(2.25, 2.25), probe(2.25, 2.75), probe(2.75, 2.25), probe(2.75, 2.75)] {
            assert!(found.contains(&expected), "{expected:?}");
        }
    }

    #[test]
    fn an_added_slew_splits_the_lightest_load_edge_into_new_probes() {
        let found = probes(&merged(&kit_axis(7), &[4.5]), &kit_axis(7)).unwrap();
        for expected in [probe(4.25, 0.0), probe(4.75, 0.0), probe(4.25, 0.5), probe(4.75, 0.5), probe(4.25, 6.0)] {
            assert!(found.contains(&expected), "{expected:?}");
        }
        assert!(!found.contains(&probe(4.5, 0.0)), "4.5 is a node now");
        assert!(!found.contains(&probe(4.25, 2.5)), "an inner cell off the diagonal stays unprobed");
    }

    #[test]
    fn added_positions_split_the_first_intervals_into_new_probes() {
        let found = probes(&merged(&kit_axis(7), &[0.5]), &merged(&kit_axis(7), &[0.5])).unwrap();
        for expected in [
            probe(0.25, 3.5),
            probe(0.75, 3.5),
            probe(3.5, 0.25),
            probe(3.5, 0.75),
            probe(0.0, 0.25),
            probe(0.0, 0.75),
            probe(0.25, 0.0),
            probe(0.75, 0.0),
            probe(0.25, 0.25),
            probe(0.75, 0.75),
        ] {
            assert!(found.contains(&expected), "{expected:?}");
        }
        for absent in [probe(0.5, 3.5), probe(3.5, 0.5), probe(0.0, 0.5), probe(0.5, 0.0)] {
            assert!(!found.contains(&absent), "{absent:?} is a node now");
        }
    }

    #[test]
    fn garbled_axes_fail() {
        assert!(probes(&[0.0], &kit_axis(7)).is_err());
        assert!(probes(&kit_axis(7), &[0.0, 1.0, 1.0]).is_err());
        assert!(probes(&[0.0, f64::NAN], &kit_axis(7)).is_err());
    }

    #[test]
    fn a_garbled_first_position_fails() {
        assert!(probes(&[], &kit_axis(7)).is_err());
        assert!(probes(&[f64::NEG_INFINITY, 1.0, 2.0], &kit_axis(7)).is_err());
        assert!(probes(&kit_axis(7), &[1.0, 0.0, 2.0]).is_err());
        assert!(probes(&kit_axis(7), &[f64::NAN, 1.0, 2.0]).is_err());
    }

    #[test]
    fn trigger_at_exactly_half_adds_nothing_and_just_past_adds() {
        let axis = kit_axis(7);
        assert_eq!(additions(&[(probe(5.5, 2.5), 0.5)], &axis, &axis, (6, 6)).unwrap(), (vec![], vec![]));
        assert_eq!(additions(&[(probe(5.5, 2.5), 0.5001)], &axis, &axis, (6, 6)).unwrap(), (vec![5.5], vec![2.5]));
        assert!(additions(&[(probe(5.5, 2.5), f64::NAN)], &axis, &axis, (6, 6)).is_err());
    }

    #[test]
    fn an_edge_probe_adds_only_its_midpoint() {
        let axis = kit_axis(7);
        assert_eq!(additions(&[(probe(6.0, 2.5), 0.9)], &axis, &axis, (6, 6)).unwrap(), (vec![], vec![2.5]));
    }

    #[test]
    fn worst_first_up_to_the_room_of_each_axis_in_both_orders() {
        let axis = kit_axis(7);
        let mut misses = vec![
            (probe(6.0, 0.5), 0.6),
            (probe(6.0, 1.5), 2.5),
            (probe(6.0, 2.5), 0.7),
            (probe(6.0, 3.5), 1.2),
            (probe(6.0, 4.5), 0.4),
        ];
        for _ in 0..2 {
            let (slews, loads) = additions(&misses, &axis, &axis, (6, 3)).unwrap();
            assert!(slews.is_empty());
            assert_eq!(loads, vec![1.5, 2.5, 3.5], "the three worst past half the bound");
            let (_, loads) = additions(&misses, &axis, &axis, (6, 6)).unwrap();
            assert_eq!(loads, vec![0.5, 1.5, 2.5, 3.5], "every probe past half the bound");
            misses.reverse();
        }
    }

    #[test]
    fn a_full_axis_takes_nothing_more() {
        let slews = merged(&kit_axis(7), &[4.5, 5.5]);
        let misses = [(probe(5.25, 1.5), 0.9), (probe(5.75, 1.5), 1.9)];
        let (new_slews, new_loads) = additions(&misses, &slews, &kit_axis(7), (1, 6)).unwrap();
        assert_eq!(new_slews, vec![5.75], "one slot left, taken by the worse probe");
        assert_eq!(new_loads, vec![1.5]);
        let (full_slews, still_loads) = additions(&misses, &slews, &kit_axis(7), (0, 6)).unwrap();
        assert!(full_slews.is_empty());
        assert_eq!(still_loads, vec![1.5], "a full slew axis does not stop the load axis");
    }

    #[test]
    fn bound_is_a_floor_or_a_share() {
        assert_eq!(bound(10e-12), 2e-12);
        assert_eq!(bound(40e-12), 2e-12);
        assert!((bound(100e-12) - 5e-12).abs() < 1e-24);
    }
}
