// ============================================================================
// split_agreement.rs : split copy against the kit's subcircuit, retry budget
// ============================================================================

use ebbwatt::library::cell_run::{EventCount, Spent};
use ebbwatt::simulation::measure::{Edge, PointResult, Toggle, Window};
use ebbwatt::verification::verify::{self, AgreementError};

mod common;

const FJ: f64 = 1e-15;
const PS: f64 = 1e-12;

fn toggle(input_rising: bool, delay: f64, slew: f64, energy: f64) -> Toggle {
    Toggle {
        input_rising,
        drive: Default::default(),
        edges: vec![Edge { output: "Y".into(), rising: !input_rising, delay, slew }],
        supply_energy: 0.0,
        leakage_energy: 0.0,
        load_energy: 0.0,
        internal_energy: energy,
        meter_internal_energy: energy,
        input_capacitance: 0.0,
        stages: vec![],
        run_edges: vec![],
    }
}

fn point(delay: f64, slew: f64, energy: f64) -> PointResult {
    let window = Window { t1: 0.0, t2: 0.0, t3: 0.0, t4: 0.0, end: 0.0, stop: 1.0, step: 0.0 };
    PointResult {
        slew_index: 3,
        load_index: 3,
        slew: 0.1e-9,
        loads: vec![("Y".into(), 10e-15)],
        window,
        toggles: vec![toggle(true, delay, slew, energy), toggle(false, delay, slew, energy)],
        release_windows: vec![],
        edge_windows: vec![],
    }
}

fn gate(split: &PointResult, unmodified: &PointResult) -> anyhow::Result<()> {
    verify::agreement_gate(&verify::agreement_errors("small_inv", "A", "", split, unmodified)?)
}

// ----------------------------------------------------------------------------
// Bounds
// ----------------------------------------------------------------------------

#[test]
fn delay_just_inside_and_past_the_share_and_the_floor() {
    // 0.1% of 200 ps is 0.2 ps, above the 0.05 ps floor
    let base = point(200.0 * PS, 10.0 * PS, 100.0 * FJ);
    assert!(gate(&point(200.19 * PS, 10.0 * PS, 100.0 * FJ), &base).is_ok());
    let error = format!("{:#}", gate(&point(200.21 * PS, 10.0 * PS, 100.0 * FJ), &base).unwrap_err());
    assert!(error.contains("Y fall delay") && error.contains("200.2100"), "{error}");

    // the slew of 10 ps has 0.01 ps from its share, so the 0.05 ps floor holds
    assert!(gate(&point(200.0 * PS, 10.049 * PS, 100.0 * FJ), &base).is_ok());
    let error = format!("{:#}", gate(&point(200.0 * PS, 10.051 * PS, 100.0 * FJ), &base).unwrap_err());
    assert!(error.contains("slew"), "{error}");
}

#[test]
fn energy_just_inside_and_past_the_share_and_the_floor() {
    let at = |energy: f64| point(200.0 * PS, 10.0 * PS, energy);
    // 0.1% of 100 fJ is 0.1 fJ
    assert!(gate(&at(100.099 * FJ), &at(100.0 * FJ)).is_ok());
    assert!(gate(&at(100.101 * FJ), &at(100.0 * FJ)).is_err());
    // 10 fJ takes the 0.05 fJ floor
    assert!(gate(&at(10.049 * FJ), &at(10.0 * FJ)).is_ok());
    let error = format!("{:#}", gate(&at(10.051 * FJ), &at(10.0 * FJ)).unwrap_err());
    assert!(error.contains("internal energy") && error.contains("fJ"), "{error}");
    // either netlist may be the larger
    assert!(gate(&at(10.0 * FJ), &at(10.051 * FJ)).is_err());
}

#[test]
fn exactly_at_the_bound_passes() {
    let errors = verify::agreement_errors("small_inv", "A", "", &point(200.0 * PS, 10.0 * PS, 100.0 * FJ), &point(200.0 * PS, 10.0 * PS, 100.0 * FJ)).unwrap();
    let mut at_bound = errors[0].clone();
    at_bound.split = at_bound.unmodified + at_bound.bound;
    assert!((at_bound.share() - 1.0).abs() < 1e-12);
    let mut exact = at_bound.clone();
    exact.bound = (exact.split - exact.unmodified).abs();
    assert_eq!(exact.share(), 1.0);
    assert!(verify::agreement_gate(&[exact.clone()]).is_ok());
    let mut past = exact;
    past.bound *= 1.0 - 1e-12;
    assert!(verify::agreement_gate(&[past]).is_err());
}

#[test]
fn worst_per_cell_in_both_orders() {
    let error = |cell: &str, split: f64| AgreementError {
        cell: cell.into(),
        pin: "A".into(),
        when: String::new(),
        quantity: "input rising, Y fall delay".into(),
        split,
        unmodified: 100.0 * PS,
        bound: 0.1 * PS,
    };
    let mut errors = vec![error("a", 100.02 * PS), error("a", 100.07 * PS), error("b", 100.01 * PS)];
    for _ in 0..2 {
        let worst = verify::worst_agreement(&errors);
        assert_eq!(worst.len(), 2);
        let a = worst.iter().find(|w| w.cell == "a").unwrap();
        assert!((a.share() - 0.7).abs() < 1e-6, "{}", a.share());
        errors.reverse();
    }
}

#[test]
fn garbled_or_mismatched_points_fail() {
    let base = point(200.0 * PS, 10.0 * PS, 100.0 * FJ);
    assert!(gate(&point(f64::NAN, 10.0 * PS, 100.0 * FJ), &base).is_err());
    assert!(gate(&point(200.0 * PS, 10.0 * PS, f64::NAN), &base).is_err());
    let mut other_edge = base.clone();
    other_edge.toggles[0].edges[0].output = "Z".into();
    assert!(gate(&other_edge, &base).is_err());
    let mut one_toggle = base.clone();
    one_toggle.toggles.pop();
    assert!(gate(&one_toggle, &base).is_err());
    assert!(verify::agreement_gate(&[]).is_err(), "a gate with nothing to judge must not pass");
}

// ----------------------------------------------------------------------------
// Retry budget
// ----------------------------------------------------------------------------

fn count(pin: &str, transients: usize, points: usize) -> EventCount {
    EventCount {
        pin: pin.into(),
        when: String::new(),
        fit: Spent { transients, points },
        direct: Spent::default(),
        probes: Spent::default(),
        refinement: Spent::default(),
    }
}

#[test]
fn one_retry_per_fifty_transients_passes_and_one_more_fails() {
    let run = |events: Vec<EventCount>| verify::retry_gate(&[("small_inv".to_string(), events)]);
    assert!(run(vec![count("A", 50, 49)]).is_ok());
    assert!(run(vec![count("A", 100, 98)]).is_ok());
    let error = format!("{:#}", run(vec![count("A", 49, 48)]).unwrap_err());
    assert!(error.contains("small_inv event A when always: 1 retries in 49 transients"), "{error}");
    let error = format!("{:#}", run(vec![count("A", 60, 60), count("B", 39, 37)]).unwrap_err());
    assert!(error.contains("event B") && !error.contains("event A"), "{error}");
    assert!(run(vec![]).is_err(), "a budget with no transients must not pass");
}

#[test]
fn retries_of_every_kind_of_run_count() {
    let mut event = count("A", 40, 40);
    event.probes = Spent { transients: 5, points: 4 };
    assert_eq!(event.total().retries(), 1);
    assert!(verify::retry_gate(&[("small_inv".to_string(), vec![event.clone()])]).is_err());
    event.refinement = Spent { transients: 10, points: 10 };
    assert!(verify::retry_gate(&[("small_inv".to_string(), vec![event])]).is_ok());
}

// ----------------------------------------------------------------------------
// A split copy with one device changed
// ----------------------------------------------------------------------------

use ebbwatt::kit::files::{CellKit, Kit};
use ebbwatt::simulation::direct;
use ebbwatt::simulation::event_bench::{cell_stages, event_bench, loads_at, EventBench};
use ebbwatt::simulation::logic_run::run_logic;
use ebbwatt::simulation::ngspice::Simulator;
use ebbwatt::simulation::setup::Setup;
use std::path::PathBuf;

/// clkinv_8's grid centre on the split copy of `cell` and on the kit's own subcircuit.
fn centre_errors(cell: &CellKit, name: &str) -> anyhow::Result<Vec<AgreementError>> {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80")?;
    let original = kit.cell("clkinv_8")?;
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("split_agreement").join(name);
    let setup = Setup::new(kit, "ngspice", &folder)?;

    let stages = cell_stages(cell)?;
    let mut session = Simulator::new("ngspice", &folder, "event_tran.sp", &event_bench(&setup, cell, &stages)?, &folder.join("split.json"))?;
    let logic_run = run_logic(&mut session, &setup, cell)?;
    let event = &logic_run.logic.events[0];
    let slew = setup.kit.cell("clkinv_8")?.arc("Y", "A")?.timing.slews[3] * setup.header.time_scale()?;
    let loads = loads_at(&setup, cell, event, 3)?;
    let bench = EventBench::new(&setup, cell, &logic_run, event, &stages.nodes)?;
    let (split, _) = bench.run_point(&mut session, slew, &loads, slew, (3, 3), "grid centre")?;
    session.finish()?;

    let (mut direct_session, direct_logic) = direct::open_session(&setup, &original, "clkinv_8", &logic_run)?;
    let (unmodified, _) = direct::run_centre(&mut direct_session, &setup, &original, &direct_logic, event, &split)?;
    direct_session.finish()?;
    verify::agreement_errors(&cell.name, &event.pin, &event.when, &split, &unmodified)
}

#[test]
fn a_split_copy_with_one_nfet_twice_as_wide_fails_the_gate() {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
    let original = kit.cell("clkinv_8").unwrap();
    let clean = centre_errors(&original, "clean").unwrap();
    verify::agreement_gate(&clean).unwrap();

    let mut widened = original.clone();
    let device = widened.subcircuit.lines().find(|l| l.starts_with("X1 ")).unwrap().to_string();
    assert!(device.contains("w=420000u"), "{device}");
    widened.subcircuit = widened.subcircuit.replacen(&device, &device.replace("w=420000u", "w=840000u"), 1);
    let errors = centre_errors(&widened, "widened").unwrap();
    let worst = verify::worst_agreement(&errors).remove(0);
    println!("measured note: one of eight nfets twice as wide, worst {}", worst.describe());
    let error = format!("{:#}", verify::agreement_gate(&errors).unwrap_err());
    assert!(error.contains("split agreement gate missed"), "{error}");
}
