// ============================================================================
// ebufn_4.rs : three-state logic, Z's capacitance and disable energy
// ============================================================================

use anyhow::{anyhow, bail, Result};
use ebbwatt::kit::files::Kit;
use ebbwatt::simulation::direct;
use ebbwatt::simulation::event_bench::{self, OutputCapacitance};
use ebbwatt::simulation::logic::Sense;
use ebbwatt::simulation::logic_run::{run_logic, LogicRun};
use ebbwatt::simulation::measure::{energy_bound, Drive};
use ebbwatt::simulation::ngspice::Simulator;
use ebbwatt::simulation::setup::Setup;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

mod common;

const VDD: f64 = 1.8;

// The second decks' point: slew index 3 of the TE_B arc, and for the disable energy load
// index 5 of its total-net index
const SLEW: f64 = 0.1224745e-9;
const LOAD: f64 = 84.8957e-15;

fn setup(folder: &str) -> Setup {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
    Setup::new(kit, "ngspice", &PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(folder)).unwrap()
}

/// The logic step and the driver-off capacitance of the kit's ebufn_4, from one ngspice process.
struct Probe {
    logic_run: LogicRun,
    capacitance: Vec<OutputCapacitance>,
}

fn probe() -> &'static Probe {
    static PROBE: OnceLock<Probe> = OnceLock::new();
    PROBE.get_or_init(|| {
        let setup = setup("ebufn_4_logic");
        let cell = setup.kit.cell("ebufn_4").unwrap();
        let bench = direct::direct_bench(&setup, &cell).unwrap();
        let mut session = Simulator::new("ngspice", &setup.build.join("run"), "event_tran.sp", &bench, &setup.build.join("raw.json")).unwrap();
        let logic_run = run_logic(&mut session, &setup, &cell).unwrap();
        let (capacitance, _) = event_bench::measure_own_capacitance(&mut session, &setup, &cell, &logic_run, &[]).unwrap();
        session.finish().unwrap();
        Probe { logic_run, capacitance }
    })
}

// ----------------------------------------------------------------------------
// Logic step
// ----------------------------------------------------------------------------

#[test]
fn logic_step_finds_the_three_state_output_its_hold_and_its_groups() {
    let run = &probe().logic_run;
    let logic = &run.logic;
    assert_eq!(logic.outputs[0].function, "(A)");
    assert_eq!(logic.outputs[0].three_state.as_deref(), Some("(TE_B)"));

    // the `when` of every internal_power group, one per event
    let keys: Vec<String> = logic.events.iter().map(|e| e.key()).collect();
    assert_eq!(keys, ["A:!TE_B", "TE_B:!A:three_state", "TE_B:A:three_state"]);
    let whens: Vec<&str> = logic.events.iter().map(|e| e.when.as_str()).collect();
    assert_eq!(whens, ["!TE_B", "!A", "A"]);

    let groups: Vec<(&str, &str, Sense)> = logic.timing_groups.iter().map(|g| (g.pin.as_str(), g.kind.liberty(), g.sense)).collect();
    assert_eq!(
        groups,
        [
            ("A", "combinational", Sense::Positive),
            ("TE_B", "three_state_enable", Sense::Negative),
            ("TE_B", "three_state_disable", Sense::Positive),
        ]
    );

    // Z is left floating with TE_B high, whatever A is
    let te_b = 2;
    for vector in 0..4 {
        let floating = vector & te_b != 0;
        assert_eq!(run.table.rows[vector][0] == ebbwatt::simulation::logic::Level::Float, floating, "vector {vector}");
    }

    // The hold at the other rail moves the enabled output, but by less than 1% of the supply.
    assert_eq!(run.held.len(), 2);
    for held in &run.held {
        let driven_high = held.vector & 1 == 1;
        let rail = if driven_high { VDD } else { 0.0 };
        let off = (held.level - rail).abs();
        assert!(off > 0.0 && off <= 0.01 * VDD, "vector {}: {} V", held.vector, held.level);
    }
}

// ----------------------------------------------------------------------------
// Capacitance of Z with the driver off
// ----------------------------------------------------------------------------

/// Charge over swing of the second deck, rise and fall, with TE_B at `te_b` volts.
fn deck_capacitance(te_b: f64) -> Result<(f64, f64)> {
    let text = common::case_deck("ebufn_4_capacitance.sp")?.replace("@DRIVE_TE_B@", &te_b.to_string());
    let values = common::run_deck(&format!("ebufn_4_capacitance_{te_b}.sp"), &text)?;
    let charge = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("the second deck printed no {name}"));
    // the source takes charge out of its plus node as it charges Z
    Ok((-charge("qz_up")? / VDD, charge("qz_dn")? / VDD))
}

// A factor of 2 or a driver that was left on is far past this; the two windows differ, and
// Z's node with A low keeps filling slowly through the on nfets for about 0.1%.
const CAPACITANCE_SHARE: f64 = 0.02;

fn capacitance_agrees(product: f64, deck: f64) -> Result<()> {
    if !((product - deck).abs() <= CAPACITANCE_SHARE * deck) {
        bail!("product {:.4} fF against second deck {:.4} fF", product * 1e15, deck * 1e15);
    }
    Ok(())
}

#[test]
fn disabled_capacitance_of_z_against_a_second_deck() {
    let measured = &probe().capacitance;
    let [z] = measured.as_slice() else { panic!("{measured:?}") };
    assert_eq!(z.output, "Z");

    // the written state is A low, the smaller one, which keeps every bench capacitor positive
    let (when, rise, fall) = &z.states[z.written];
    assert_eq!(when, "!A");
    let other = &z.states[1 - z.written];
    assert!(0.5 * (other.1 + other.2) > 0.5 * (rise + fall));

    let (deck_rise, deck_fall) = deck_capacitance(VDD).unwrap();
    println!(
        "Z with the driver off, A low: product {:.4}/{:.4} fF, second deck {:.4}/{:.4} fF (rise/fall)",
        rise * 1e15,
        fall * 1e15,
        deck_rise * 1e15,
        deck_fall * 1e15
    );
    capacitance_agrees(*rise, deck_rise).unwrap();
    capacitance_agrees(*fall, deck_fall).unwrap();

    // faulted: twice the capacitance, or the driver left on in the second deck
    assert!(capacitance_agrees(2.0 * rise, deck_rise).is_err());
    let (on_rise, on_fall) = deck_capacitance(0.0).unwrap();
    assert!(capacitance_agrees(*rise, on_rise).is_err() && capacitance_agrees(*fall, on_fall).is_err());
}

// ----------------------------------------------------------------------------
// Disable energy
// ----------------------------------------------------------------------------

struct DisableDeck {
    /// Energy that VPWR and VPB deliver without the pull and with it
    released: f64,
    pulled: f64,
    /// Energy that the pull's own source delivers
    pull: f64,
    levels: BTreeMap<String, f64>,
}

fn disable_deck() -> Result<DisableDeck> {
    let values = common::run_deck("ebufn_4_disable.sp", &common::case_deck("ebufn_4_disable.sp")?)?;
    let value = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("the second deck printed no {name}"));
    let supplied = |run: &str| -> Result<f64> { Ok(-VDD * (value(&format!("qdd_{run}"))? + value(&format!("qwell_{run}"))?)) };
    let levels = ["zend_released", "zend_pulled"].iter().map(|name| Ok((name.to_string(), value(name)?))).collect::<Result<_>>()?;
    Ok(DisableDeck { released: supplied("released")?, pulled: supplied("pulled")?, pull: -VDD * value("qpull")?, levels })
}

/// The held-out energy bound, 5% or 1 fJ, around the second deck's released energy.
fn energy_agrees(product: f64, deck: f64) -> Result<()> {
    if !((product - deck).abs() <= energy_bound(deck)) {
        bail!("product {:.4} fJ against second deck {:.4} fJ", product * 1e15, deck * 1e15);
    }
    Ok(())
}

#[test]
fn disable_energy_against_a_second_deck_with_the_pull_metered_apart() {
    let setup = setup("ebufn_4_disable");
    let folder = setup.build.clone();
    let point = direct::run_direct_point(&setup, "ebufn_4", "TE_B", "!A", SLEW, LOAD, &folder).unwrap();
    let disabling = point.toggles.iter().find(|t| t.drive == Drive::Disables).unwrap();
    assert!(disabling.input_rising);
    assert_eq!(disabling.load_energy, 0.0);
    let deck = disable_deck().unwrap();

    // the pull charged the whole net: Z ends at VDD, and the pull's source delivered at
    // least C·V_dd², while VDD delivered almost nothing either way
    assert!(deck.levels["zend_pulled"] > 0.99 * VDD && deck.levels["zend_released"].abs() < 0.1 * VDD, "{:?}", deck.levels);
    let load_energy = LOAD * VDD * VDD;
    assert!(deck.pull > load_energy, "pull {:e} J against C·V_dd² {load_energy:e} J", deck.pull);
    assert!(deck.pulled.abs() < 0.1 * load_energy && deck.released.abs() < 0.1 * load_energy);

    println!(
        "disable energy: product {:.4} fJ, second deck {:.4} fJ without the pull and {:.4} fJ with it, pull {:.4} fJ",
        disabling.internal_energy * 1e15,
        deck.released * 1e15,
        deck.pulled * 1e15,
        deck.pull * 1e15
    );
    energy_agrees(disabling.internal_energy, deck.released).unwrap();

    // faulted: C·V_dd² taken out where the pull, not the cell, charged the load
    assert!(energy_agrees(disabling.internal_energy - load_energy, deck.released).is_err());
}
