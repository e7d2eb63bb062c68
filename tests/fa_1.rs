// ============================================================================
// fa_1.rs : a toggle of fa_1 that switches COUT and SUM together
// ============================================================================

use ebbwatt::library::cell_run::CellRun;
use ebbwatt::verification::written::WrittenLibrary;

mod common;

const VDD: f64 = 1.8;
const FJ: f64 = 1e-15;

fn run() -> CellRun {
    let text = std::fs::read_to_string("build/cells/tt_025C_1v80/fa_1.json").expect("fa_1 characterised (run `make lib` first)");
    serde_json::from_str(&text).unwrap()
}

// A rising with B high and CIN low raises COUT and lowers SUM. The supply charges COUT's
// load alone, so only its C·V_dd² comes off the supply energy.
#[test]
fn two_output_toggle_recomputed_by_hand_and_split_equally() {
    let run = run();
    let event = run.events.iter().find(|e| e.pin == "A" && e.when == "B&!CIN").expect("event A when B&!CIN");
    assert_eq!(event.outputs.len(), 2, "{:?}", event.outputs);
    let point = event.points.iter().find(|p| p.slew_index == 3 && p.load_index == 3).unwrap();
    let toggle = &point.toggles[0];
    assert!(toggle.input_rising);
    let rising: Vec<&str> = toggle.edges.iter().filter(|e| e.rising).map(|e| e.output.as_str()).collect();
    let falling: Vec<&str> = toggle.edges.iter().filter(|e| !e.rising).map(|e| e.output.as_str()).collect();
    assert_eq!((rising.as_slice(), falling.as_slice()), (&["COUT"][..], &["SUM"][..]));

    // by hand: supply energy less C·V_dd² of COUT's load and less leakage
    let cout_load = point.loads.iter().find(|(o, _)| o == "COUT").unwrap().1;
    let sum_load = point.loads.iter().find(|(o, _)| o == "SUM").unwrap().1;
    let hand = toggle.supply_energy - cout_load * VDD * VDD - toggle.leakage_energy;
    println!(
        "measured note: supply {:.4} fJ, COUT load {:.3} fF, SUM load {:.3} fF, internal {:.4} fJ, by hand {:.4} fJ",
        toggle.supply_energy / FJ,
        cout_load / FJ,
        sum_load / FJ,
        toggle.internal_energy / FJ,
        hand / FJ
    );
    // the flow takes the output's measured swing, which falls short of the rail by microvolts
    assert!((toggle.internal_energy - hand).abs() < 0.01 * FJ, "internal {:e} J against {hand:e} J", toggle.internal_energy);
    // subtracting SUM's load too would be wrong by its whole C·V_dd²
    assert!((toggle.internal_energy - (hand - sum_load * VDD * VDD)).abs() > 10.0 * FJ);

    // the two written halves at this point: each about half, and together the toggle
    let path = common::library_with_energy_of("fa_1");
    let library = WrittenLibrary::read(&path).unwrap();
    let cout = library.power_table(&run.cell, "COUT", "A", "B&!CIN", "rise_power").unwrap().at(point.slew, cout_load).unwrap();
    let sum = library.power_table(&run.cell, "SUM", "A", "B&!CIN", "fall_power").unwrap().at(point.slew, sum_load).unwrap();
    println!("measured note: written COUT rise_power {:.4} fJ, SUM fall_power {:.4} fJ", cout / FJ, sum / FJ);
    assert!((cout - sum).abs() < 0.01 * cout.abs(), "the halves differ: {cout:e} J and {sum:e} J");
    let bound = (0.05 * hand.abs()).max(1.0 * FJ);
    assert!((cout + sum - toggle.internal_energy).abs() < bound, "written {:e} J against {:e} J", cout + sum, toggle.internal_energy);
    // a group holding the whole toggle would be off by half of it
    assert!((2.0 * cout + sum - toggle.internal_energy).abs() > bound);
}
