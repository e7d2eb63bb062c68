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
