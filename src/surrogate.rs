// ============================================================================
// surrogate.rs : crowbar law and the internal energy surrogate
// ============================================================================

/// Mean short-circuit current of a symmetric inverter driven by ramps of length `ramp`
/// twice per period, I_mean = (K'/12)(W/L)(1/V_dd)(V_dd - 2V_t)^3 (tau/T), after the
/// short-circuit power lecture, Computing Short-Circuit Power.
pub fn crowbar_mean_current(k_prime: f64, w_over_l: f64, vdd: f64, vt: f64, ramp: f64, period: f64) -> f64 {
    let overdrive = (vdd - 2.0 * vt).max(0.0);
    k_prime / 12.0 * w_over_l / vdd * overdrive.powi(3) * ramp / period
}

/// Crowbar energy of one transition, half of V_dd * I_mean * T.
pub fn crowbar_energy(k_prime: f64, w_over_l: f64, vdd: f64, vt: f64, ramp: f64) -> f64 {
    let overdrive = (vdd - 2.0 * vt).max(0.0);
    k_prime / 24.0 * w_over_l * overdrive.powi(3) * ramp
}

/// Crowbar energy of one input ramp of length `ramp` (0 to V_dd) through a pull-down of
/// gain beta_n = K'_n (W/L)_n and a pull-up of gain beta_p, both saturated and unloaded.
/// The current is the lesser of the two square-law currents, which integrates to
/// E = ramp (w³/6) β_n β_p / (√β_n + √β_p)² with w = V_dd - V_tn - |V_tp|. With equal
/// gains and thresholds it is the lecture's one-transition energy of `crowbar_energy`.
pub fn crowbar_energy_of_pair(beta_n: f64, vt_n: f64, beta_p: f64, vt_p: f64, vdd: f64, ramp: f64) -> f64 {
    let window = (vdd - vt_n - vt_p).max(0.0);
    let roots = beta_n.sqrt() + beta_p.sqrt();
    ramp * window.powi(3) / 6.0 * beta_n * beta_p / (roots * roots)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Midpoint sum of the lesser square-law current over the ramp.
    fn integrated(beta_n: f64, vt_n: f64, beta_p: f64, vt_p: f64, vdd: f64, ramp: f64) -> f64 {
        let steps = 200_000;
        let mut sum = 0.0;
        for step in 0..steps {
            let v = (step as f64 + 0.5) / steps as f64 * vdd;
            let pull_down = 0.5 * beta_n * (v - vt_n).max(0.0).powi(2);
            let pull_up = 0.5 * beta_p * (vdd - v - vt_p).max(0.0).powi(2);
            sum += pull_down.min(pull_up) * vdd / steps as f64;
        }
        ramp * sum
    }

    #[test]
    fn equal_pair_is_the_lecture_inverter() {
        let pair = crowbar_energy_of_pair(400e-6, 0.5, 400e-6, 0.5, 2.0, 100e-12);
        let lecture = crowbar_energy(200e-6, 2.0, 2.0, 0.5, 100e-12);
        assert!((pair / lecture - 1.0).abs() < 1e-12, "{pair:e} J against {lecture:e} J");
    }

    #[test]
    fn unequal_pair_matches_the_integral_in_both_orders() {
        for (beta_n, vt_n, beta_p, vt_p) in [(3.5e-3, 0.66, 3.3e-3, 0.79), (3.3e-3, 0.79, 3.5e-3, 0.66)] {
            let closed = crowbar_energy_of_pair(beta_n, vt_n, beta_p, vt_p, 1.8, 2.5e-9);
            let summed = integrated(beta_n, vt_n, beta_p, vt_p, 1.8, 2.5e-9);
            assert!((closed / summed - 1.0).abs() < 1e-6, "{closed:e} J against {summed:e} J");
        }
    }

    #[test]
    fn thresholds_past_the_supply_draw_nothing() {
        assert_eq!(crowbar_energy_of_pair(1e-3, 0.9, 1e-3, 0.9, 1.8, 1e-9), 0.0);
        assert_eq!(crowbar_energy_of_pair(1e-3, 1.0, 1e-3, 0.9, 1.8, 1e-9), 0.0);
    }
}
