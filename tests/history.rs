// ============================================================================
// history.rs : xnor2_1 internal node history between toggles
// ============================================================================

mod common;

const VDD: f64 = 1.8;

// The falling toggle's energy is measured after the rising one, while its delay and
// transition come from a run of their own that starts from the DC state. This records
// how far the two starts differ at one point.
#[test]
fn falling_toggle_after_the_rising_one_and_from_dc() {
    let values = common::run_deck("xnor2_1_history.sp", &common::case_deck("xnor2_1_history.sp").unwrap()).unwrap();
    let value = |name: &str| *values.get(name).unwrap_or_else(|| panic!("history deck printed no {name}"));
    let (after, from_dc) = (value("delay_after"), value("delay_dc"));
    for delay in [after, from_dc] {
        assert!(delay.is_finite() && delay > 0.0, "delay {delay:e} s");
    }
    let energy = |charge: f64| -VDD * charge;
    let difference = from_dc - after;
    println!(
        "measured note: B falls with A high at slew index 1, load index 2. After the rising toggle the node \
         between the series PMOS starts at {:.3} V and the delay is {:.3} ps; from DC it starts at {:.3} V and \
         the delay is {:.3} ps ({:+.3} ps, {:+.2}%). Supply energy {:.4} fJ against {:.4} fJ.",
        value("node_after"),
        after * 1e12,
        value("node_dc"),
        from_dc * 1e12,
        difference * 1e12,
        100.0 * difference / after,
        energy(value("q_after")) * 1e15,
        energy(value("q_dc")) * 1e15,
    );

    // the datasheet's convention matters only while the two starts differ
    assert!(difference.abs() > 0.1e-12, "the two starts differ by only {:.3} ps", difference * 1e12);
}
