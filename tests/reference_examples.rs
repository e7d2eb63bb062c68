// ============================================================================
// reference_examples.rs : worked examples of the two source documents
// ============================================================================

use ebbwatt::models::surrogate::{crowbar_energy, crowbar_mean_current};
use ebbwatt::simulation::measure::{meter_gain, meter_pair};

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance * expected.abs()
}

fn rounded(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

// ----------------------------------------------------------------------------
// Yacoub and Ku, Section III
// ----------------------------------------------------------------------------

#[test]
fn block_a_short_circuit_power() {
    let odd = meter_pair(3.1, 2.7, 0.4);
    let even = meter_pair(2.9, 2.1, 0.6);
    assert!(close(odd + even, 2.2, 1e-9), "block A sums to {} mW", odd + even);
}

#[test]
fn block_b_short_circuit_power() {
    let odd = meter_pair(3.3, 2.4, 0.3);
    let even = meter_pair(3.8, 3.1, 0.3);
    assert!(close(odd + even, 2.2, 1e-9), "block B sums to {} mW", odd + even);
}

#[test]
fn meter_gains_of_both_blocks() {
    assert!(close(meter_gain(5.0, 100e-9, 1e-12, 1e-6), 50.0, 1e-12));
    assert!(close(meter_gain(5.0, 200e-9, 1e-12, 1e-6), 25.0, 1e-12));
}

#[test]
fn meter_pair_order_matters() {
    // The first meter's reading at t1 is subtracted and the second's added.
    assert!(close(meter_pair(3.1, 0.4, 2.7), 5.4, 1e-9));
}

// ----------------------------------------------------------------------------
// Short-circuit power lecture, inverter example
// ----------------------------------------------------------------------------

#[test]
fn lecture_inverter_example() {
    let current = crowbar_mean_current(200e-6, 2.0, 2.0, 0.5, 100e-12, 500e-12);
    // The lecture prints 3.33 uA and 6.7 uW, rounded to those digits.
    assert_eq!(rounded(current * 1e6, 2), 3.33, "I_mean = {current:e} A");
    let power = 2.0 * current;
    assert_eq!(rounded(power * 1e6, 1), 6.7, "P_sc = {power:e} W");
}

#[test]
fn crowbar_energy_is_half_a_period_share() {
    let current = crowbar_mean_current(200e-6, 2.0, 2.0, 0.5, 100e-12, 500e-12);
    let energy = crowbar_energy(200e-6, 2.0, 2.0, 0.5, 100e-12);
    assert!(close(energy, 0.5 * 2.0 * current * 500e-12, 1e-12));
}

#[test]
fn no_crowbar_current_below_two_thresholds() {
    assert_eq!(crowbar_mean_current(200e-6, 2.0, 0.9, 0.5, 100e-12, 500e-12), 0.0);
}
