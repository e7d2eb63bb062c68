// ============================================================================
// refine.rs : timing probe points and the grid points they add
// ============================================================================

use anyhow::{bail, Result};

// Timing bound of probes and of the held-out timing gate, max(5%, 2 ps)
pub const PROBE_SHARE: f64 = 0.05;
pub const PROBE_FLOOR: f64 = 2e-12;

// At most this many points join each axis of a timing group's tables
pub const MAX_ADDED: usize = 2;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ProbeLine {
    LastRow,
    LastColumn,
    Diagonal,
}

/// A probe at fractional grid positions, always the centre of an interval in at least one axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Probe {
    pub line: ProbeLine,
    pub slew_position: f64,
    pub load_position: f64,
}

/// Centres of the intervals on the last slew row, the last load column and the diagonal.
pub fn probes(slews: usize, loads: usize) -> Vec<Probe> {
    let mut found = Vec::new();
    let (last_slew, last_load) = ((slews - 1) as f64, (loads - 1) as f64);
    for j in 0..loads.saturating_sub(1) {
        found.push(Probe { line: ProbeLine::LastRow, slew_position: last_slew, load_position: j as f64 + 0.5 });
    }
    for i in 0..slews.saturating_sub(1) {
        found.push(Probe { line: ProbeLine::LastColumn, slew_position: i as f64 + 0.5, load_position: last_load });
    }
    for i in 0..slews.min(loads).saturating_sub(1) {
        found.push(Probe { line: ProbeLine::Diagonal, slew_position: i as f64 + 0.5, load_position: i as f64 + 0.5 });
    }
    found
}

pub fn bound(value: f64) -> f64 {
    (PROBE_SHARE * value.abs()).max(PROBE_FLOOR)
}

/// Positions to add in each axis: the centres of the probes that missed, worst first, at most
/// two per axis. `misses` holds each probe with its worst error as a share of the bound.
pub fn additions(misses: &[(Probe, f64)]) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut slews: Vec<(f64, f64)> = Vec::new();
    let mut loads: Vec<(f64, f64)> = Vec::new();
    for (probe, share) in misses {
        if !share.is_finite() {
            bail!("probe at ({}, {}) has no finite error", probe.slew_position, probe.load_position);
        }
        if *share <= 1.0 {
            continue;
        }
        let keep = |list: &mut Vec<(f64, f64)>, position: f64| match list.iter_mut().find(|(p, _)| *p == position) {
            Some(slot) => slot.1 = slot.1.max(*share),
            None => list.push((position, *share)),
        };
        match probe.line {
            ProbeLine::LastRow => keep(&mut loads, probe.load_position),
            ProbeLine::LastColumn => keep(&mut slews, probe.slew_position),
            ProbeLine::Diagonal => {
                keep(&mut slews, probe.slew_position);
                keep(&mut loads, probe.load_position);
            }
        }
    }
    let worst = |mut list: Vec<(f64, f64)>| {
        list.sort_by(|a, b| b.1.total_cmp(&a.1));
        let mut positions: Vec<f64> = list.into_iter().take(MAX_ADDED).map(|(p, _)| p).collect();
        positions.sort_by(f64::total_cmp);
        positions
    };
    Ok((worst(slews), worst(loads)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seven_by_seven_has_eighteen_probes() {
        let found = probes(7, 7);
        assert_eq!(found.len(), 18);
        assert!(found.iter().all(|p| p.slew_position.fract() == 0.5 || p.load_position.fract() == 0.5));
        assert!(found.contains(&Probe { line: ProbeLine::LastRow, slew_position: 6.0, load_position: 5.5 }));
        assert!(found.contains(&Probe { line: ProbeLine::LastColumn, slew_position: 0.5, load_position: 6.0 }));
        assert!(found.contains(&Probe { line: ProbeLine::Diagonal, slew_position: 5.5, load_position: 5.5 }));
    }

    #[test]
    fn misses_add_their_centres_worst_first_in_both_orders() {
        let row = |j: f64| Probe { line: ProbeLine::LastRow, slew_position: 6.0, load_position: j };
        let column = |i: f64| Probe { line: ProbeLine::LastColumn, slew_position: i, load_position: 6.0 };
        let mut misses = vec![(row(0.5), 1.2), (row(3.5), 2.5), (row(5.5), 1.01), (column(4.5), 0.99)];
        for _ in 0..2 {
            let (slews, loads) = additions(&misses).unwrap();
            assert_eq!(loads, vec![0.5, 3.5], "the two worst load centres");
            assert!(slews.is_empty(), "0.99 of the bound is inside it");
            misses.reverse();
        }
    }

    #[test]
    fn diagonal_miss_adds_to_both_axes_and_the_bound_is_a_floor_or_a_share() {
        let diagonal = Probe { line: ProbeLine::Diagonal, slew_position: 4.5, load_position: 4.5 };
        assert_eq!(additions(&[(diagonal, 1.5)]).unwrap(), (vec![4.5], vec![4.5]));
        assert!(additions(&[(diagonal, f64::NAN)]).is_err());
        assert_eq!(bound(10e-12), 2e-12);
        assert!((bound(100e-12) - 5e-12).abs() < 1e-24);
    }
}
