// ============================================================================
// meter_pairs.rs : clkinv_8's meter-pair split against hand calculations
// ============================================================================

use ebbwatt::kit::files::Kit;
use ebbwatt::library::cell_run::{self, CellRun};
use ebbwatt::models::pairs::PointParts;
use ebbwatt::simulation::devices::DeviceParameters;
use ebbwatt::simulation::netlist::{parse_subcircuit, Channel};
use ebbwatt::simulation::setup::Setup;
use std::path::PathBuf;
use std::sync::OnceLock;

mod common;

const VDD: f64 = 1.8;
const RAMP_SHARE: f64 = 0.6;

/// A build folder of the test's own. It starts from the answers that `make lib` keeps for
/// clkinv_8, where there are any, because the blocks are the same and CI's time is short.
fn setup() -> Setup {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meter_pairs");
    let raw = build.join("raw").join("tt_025C_1v80");
    std::fs::create_dir_all(&raw).unwrap();
    for session in ["clkinv_8.json", "clkinv_8.direct.json", "clkinv_8.devices.json"] {
        let kept = PathBuf::from("build/raw/tt_025C_1v80").join(session);
        if kept.is_file() && !raw.join(session).is_file() {
            std::fs::copy(&kept, raw.join(session)).unwrap();
        }
    }
    Setup::new(kit, "ngspice", &build).unwrap()
}

/// One characterisation of clkinv_8, shared by the tests of this file.
fn run() -> &'static CellRun {
    static RUN: OnceLock<CellRun> = OnceLock::new();
    RUN.get_or_init(|| cell_run::characterize(&setup(), "clkinv_8", &[], cell_run::Mode::Verified).unwrap())
}

fn parameters(channel: Channel) -> &'static DeviceParameters {
    let model = if channel == Channel::N { "nfet" } else { "pfet" };
    run().devices.iter().find(|d| d.model.contains(model)).unwrap()
}

fn parts(toggle: usize, slew_index: usize, load_index: usize) -> &'static PointParts {
    run().pairs[0].toggles[toggle]
        .points
        .iter()
        .find(|p| p.slew_index == slew_index && p.load_index == load_index)
        .unwrap()
}

/// Sum of W/L over the devices of one channel in the kit's clkinv_8.
fn width_over_length(channel: Channel) -> f64 {
    let cell = setup().kit.cell("clkinv_8").unwrap();
    let circuit = parse_subcircuit(&cell.subcircuit).unwrap();
    circuit.devices.iter().filter(|d| d.channel == channel).map(|d| d.width / d.length).sum()
}

// ----------------------------------------------------------------------------
// Short-circuit part
// ----------------------------------------------------------------------------

#[test]
fn short_circuit_of_the_slowest_rising_input_follows_the_crowbar_law() {
    let (n, p) = (parameters(Channel::N), parameters(Channel::P));
    let beta_n = n.k_prime * width_over_length(Channel::N);
    let beta_p = p.k_prime * width_over_length(Channel::P);

    // hand calculation: the lesser square-law current summed over the input ramp
    let slow = parts(0, 6, 0);
    let ramp = slow.slew / RAMP_SHARE;
    let steps = 100_000;
    let mut hand = 0.0;
    for step in 0..steps {
        let input = (step as f64 + 0.5) / steps as f64 * VDD;
        let pull_down = 0.5 * beta_n * (input - n.threshold).max(0.0).powi(2);
        let pull_up = 0.5 * beta_p * (VDD - input - p.threshold).max(0.0).powi(2);
        hand += pull_down.min(pull_up) * ramp / steps as f64 * VDD;
    }

    let stage = &slow.stages[0];
    let law = stage.law.unwrap();
    let ratio = stage.short_circuit / hand;
    println!(
        "slew {:e} s: pair {:e} J, coupling {:e} J, short circuit {:e} J, law {law:e} J, hand {hand:e} J, ratio {ratio:.3}",
        slow.slew, stage.pair_energy, stage.coupling, stage.short_circuit
    );
    assert!((law / hand - 1.0).abs() < 1e-4, "law {law:e} J against hand {hand:e} J");

    // A factor of 2 either way on the split or on the law lands outside.
    assert!(ratio > 2.0 / 3.0 && ratio < 1.5, "short circuit over hand law {ratio:.3}");
}

#[test]
fn pair_meters_carry_no_load_charge() {
    // At the heaviest load a pair reading taken on the meter that charges or discharges the
    // load would hold C·V_dd², about 4.5 pJ here.
    let setup = setup();
    let cell = setup.kit.cell("clkinv_8").unwrap();
    let loads = &cell.arc("Y", "A").unwrap().timing.loads;
    let heaviest = loads.len() - 1;
    let load_energy = loads[heaviest] * setup.header.cap_scale().unwrap() * VDD * VDD;
    for toggle in 0..2 {
        for slew_index in [0, 6] {
            let pair = parts(toggle, slew_index, heaviest).stages[0].pair_energy;
            println!("toggle {toggle} slew index {slew_index}: pair {pair:e} J, load energy {load_energy:e} J");
            assert!(pair.abs() < 0.1 * load_energy, "pair {pair:e} J against C·V_dd² {load_energy:e} J");
        }
    }
}

// ----------------------------------------------------------------------------
// Extracted device parameters
// ----------------------------------------------------------------------------

// The point lies close to where the tangent of the extraction touches, so this checks the
// extraction's arithmetic (K' against W/L, the sense of V_t) and not the square law's fit.
#[test]
fn extracted_square_law_predicts_a_second_operating_point() {
    const OVERDRIVE: f64 = 0.25;
    let (n, p) = (parameters(Channel::N), parameters(Channel::P));
    let text = common::case_deck("device_point.sp")
        .unwrap()
        .replace("@N_GATE@", &format!("{:.6}", n.threshold + OVERDRIVE))
        .replace("@P_GATE@", &format!("{:.6}", VDD - p.threshold - OVERDRIVE));
    let values = common::run_deck("device_point.sp", &text).unwrap();

    for (device, key) in [(n, "i(vdn)"), (p, "i(vdp)")] {
        let simulated = values.get(key).unwrap_or_else(|| panic!("ngspice printed no {key}")).abs();
        let predicted = 0.5 * device.k_prime * device.width / device.length * OVERDRIVE * OVERDRIVE;
        println!("{}: simulated {simulated:e} A, square law {predicted:e} A", device.model);
        assert!((simulated / predicted - 1.0).abs() < 0.1, "{}: {simulated:e} A against {predicted:e} A", device.model);
    }
}
