// ============================================================================
// leakage.rs : leakage states written, read back and simulated apart
// ============================================================================

use anyhow::{bail, Context, Result};
use ebbwatt::kit::files::Kit;
use ebbwatt::kit::header::Header;
use ebbwatt::library::builder::leakage_groups;
use ebbwatt::library::liberty::{write_library, CellModel, InputPin};
use ebbwatt::simulation::event_bench;
use ebbwatt::simulation::logic::vector_when;
use ebbwatt::simulation::logic_run::{run_logic, StateLeakage};
use ebbwatt::simulation::ngspice::Simulator;
use ebbwatt::simulation::setup::Setup;
use ebbwatt::verification::leakage::literals;
use ebbwatt::verification::written::WrittenLibrary;
use std::path::PathBuf;

mod common;

const VDD: f64 = 1.8;
const PICOWATT: f64 = 1e-12;
const LIBRARY: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";

// Second deck against the written state within 1%
const DECK_SHARE: f64 = 0.01;

fn header() -> Header {
    Header::parse(&std::fs::read_to_string("tests/cases/small_header.lib").unwrap()).unwrap()
}

fn pins(count: usize) -> Vec<String> {
    ["A", "B", "C"][..count].iter().map(|p| p.to_string()).collect()
}

/// States of every vector of `inputs`, with `values` in picowatts in vector order.
fn states(inputs: &[String], values: &[f64]) -> Vec<StateLeakage> {
    values
        .iter()
        .enumerate()
        .map(|(vector, value)| StateLeakage { when: vector_when(inputs, vector), power: value * PICOWATT, held: None })
        .collect()
}

fn model(inputs: &[String], states: &[StateLeakage]) -> Result<CellModel> {
    let scale = header().leakage_scale()?;
    Ok(CellModel {
        name: "sky130_fd_sc_hd__demo".into(),
        area: 1.0,
        leakage: leakage_groups("sky130_fd_sc_hd__demo", states, inputs, scale)?,
        inputs: inputs
            .iter()
            .map(|name| InputPin { name: name.clone(), rise_capacitance: 0.0017, fall_capacitance: 0.0018, max_transition: 1.5 })
            .collect(),
        outputs: vec![],
    })
}

fn written(model: &CellModel) -> Result<String> {
    write_library("tt_025C_1v80", &header(), std::slice::from_ref(model), "ebbwatt lib", &[])
}

/// The state of `cell` whose `when` names the same levels as `when`, in watts.
fn state_of(library: &WrittenLibrary, cell: &str, when: &str) -> Result<f64> {
    let wanted = literals(when)?;
    let mut found = Vec::new();
    for (text, value) in library.leakage_states(cell)? {
        if literals(&text)? == wanted {
            found.push(value);
        }
    }
    match found.as_slice() {
        [value] => Ok(*value),
        _ => bail!("{cell} holds {} leakage states when \"{when}\"", found.len()),
    }
}

// ----------------------------------------------------------------------------
// Written states
// ----------------------------------------------------------------------------

fn read_back_in_both_orders(inputs: usize) {
    let inputs = pins(inputs);
    let rising: Vec<f64> = (0..1usize << inputs.len()).map(|v| 1.1 * (v + 1) as f64).collect();
    let falling: Vec<f64> = rising.iter().rev().copied().collect();
    for values in [rising, falling] {
        let text = written(&model(&inputs, &states(&inputs, &values)).unwrap()).unwrap();
        let library = WrittenLibrary::parse(&text).unwrap();
        let read = library.leakage_states("sky130_fd_sc_hd__demo").unwrap();
        assert_eq!(read.len(), values.len(), "{text}");
        for (vector, value) in values.iter().enumerate() {
            let when = vector_when(&inputs, vector);
            let found = state_of(&library, "sky130_fd_sc_hd__demo", &when).unwrap();
            assert!((found - value * PICOWATT).abs() < 1e-6 * found, "{when}: {found:e} W against {value} pW");
        }
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        let cell = library.cell_leakage_power("sky130_fd_sc_hd__demo").unwrap();
        assert!((cell - mean * PICOWATT).abs() < 1e-6 * cell, "{cell:e} W against {mean} pW");
    }
}

#[test]
fn one_input_gives_two_states_in_both_orders() {
    read_back_in_both_orders(1);
}

#[test]
fn three_inputs_give_eight_states_in_both_orders() {
    read_back_in_both_orders(3);
}

#[test]
fn cell_leakage_power_is_the_mean_worked_by_hand() {
    // The kit's own four nand2_1 states in pW: (0.0300588 + 0.2199 + 0.2796 + 7.9423) / 4
    // = 8.4718588 / 4 = 2.1179647 pW, written in nW.
    let inputs = pins(2);
    let text = written(&model(&inputs, &states(&inputs, &[0.0300588, 0.2199, 0.2796, 7.9423])).unwrap()).unwrap();
    assert!(text.contains("\n        cell_leakage_power : 0.0021179647;\n"), "{text}");
    assert!(text.contains("\n        leakage_power () {\n            when : \"!A&!B\";\n            value : 0.0000300588;\n        }\n"), "{text}");
    let area = text.find("area : ").unwrap();
    let mean = text.find("cell_leakage_power : ").unwrap();
    let first_group = text.find("leakage_power () {").unwrap();
    let first_pin = text.find("pg_pin (").unwrap();
    assert!(area < mean && mean < first_group && first_group < first_pin, "{text}");
}

#[test]
fn missing_or_unusable_states_are_refused() {
    let inputs = pins(2);
    let three = states(&inputs, &[1.0, 2.0, 3.0]);
    let error = format!("{:#}", model(&inputs, &three).unwrap_err());
    assert!(error.contains("3 leakage states") && error.contains("4 vectors"), "{error}");

    let mut twice = states(&inputs, &[1.0, 2.0, 3.0, 4.0]);
    twice[3].when = twice[0].when.clone();
    assert!(model(&inputs, &twice).is_err());

    for bad in [0.0, -1.0, f64::NAN] {
        let error = format!("{:#}", written(&model(&inputs, &states(&inputs, &[1.0, bad, 3.0, 4.0])).unwrap()).unwrap_err());
        assert!(error.contains("when \"A&!B\""), "{error}");
    }
    let mut none = model(&inputs, &states(&inputs, &[1.0, 2.0, 3.0, 4.0])).unwrap();
    none.leakage.clear();
    assert!(format!("{:#}", written(&none).unwrap_err()).contains("no leakage states"));
}

#[test]
fn leakage_unit_of_the_header() {
    assert_eq!(header().leakage_scale().unwrap(), 1e-9);
    let mut other = header();
    other.leakage_power_unit = "1pW".into();
    assert_eq!(other.leakage_scale().unwrap(), 1e-12);
    other.leakage_power_unit = "1nV".into();
    assert!(other.leakage_scale().is_err());
}

// ----------------------------------------------------------------------------
// Second deck
// ----------------------------------------------------------------------------

/// The written value against the second deck's, within 1% of the deck's.
fn agrees(written: f64, deck: f64) -> Result<()> {
    if !((written - deck).abs() <= DECK_SHARE * deck.abs()) {
        bail!("written {:.6} pW against {:.6} pW from the second deck", written / PICOWATT, deck / PICOWATT);
    }
    Ok(())
}

/// A copy of the library text with one state of one cell doubled.
fn doubled(text: &str, cell: &str, when: &str) -> String {
    let mut inside = false;
    let mut armed = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.starts_with("cell (") {
            inside = trimmed == format!("cell (\"{cell}\") {{");
        }
        let mut line = line.to_string();
        if inside && trimmed == format!("when : \"{when}\";") {
            armed = true;
        } else if armed && trimmed.starts_with("value : ") {
            let number: f64 = trimmed["value : ".len()..].trim_end_matches(';').parse().unwrap();
            line = line.replace(trimmed, &format!("value : {:.10};", 2.0 * number));
            armed = false;
        }
        lines.push(line);
    }
    lines.join("\n")
}

#[test]
fn second_deck_limit_is_exactly_one_percent() {
    assert!(agrees(101.0, 100.0).is_ok());
    assert!(agrees(99.0, 100.0).is_ok());
    assert!(agrees(101.0001, 100.0).is_err());
    assert!(agrees(98.9999, 100.0).is_err());
    assert!(agrees(f64::NAN, 100.0).is_err());
}

#[test]
fn nand2_1_with_both_inputs_high_against_a_second_deck() {
    let text = std::fs::read_to_string(LIBRARY).unwrap_or_else(|error| panic!("{LIBRARY}: {error}; run `make lib` first"));
    let values = common::run_deck("nand2_1_leakage.sp", &common::case_deck("nand2_1_leakage.sp").unwrap()).unwrap();
    let current = |name: &str| *values.get(name).unwrap_or_else(|| panic!("second deck printed no {name}"));
    let deck = -VDD * (current("i(vdd)") + current("i(vwell)"));
    let read = |text: &str| -> Result<f64> {
        let library = WrittenLibrary::parse(text).context("library")?;
        state_of(&library, "sky130_fd_sc_hd__nand2_1", "A&B")
    };
    let written = read(&text).unwrap();
    println!(
        "measured note: nand2_1 when A&B, written {:.6} pW, second deck {:.6} pW ({:+.4}%)",
        written / PICOWATT,
        deck / PICOWATT,
        100.0 * (written - deck) / deck
    );
    agrees(written, deck).unwrap();

    let copy = doubled(&text, "sky130_fd_sc_hd__nand2_1", "A&B");
    assert_ne!(copy, text);
    let error = agrees(read(&copy).unwrap(), deck).unwrap_err();
    assert!(error.to_string().contains("second deck"), "{error}");
}

// ----------------------------------------------------------------------------
// Three-state output
// ----------------------------------------------------------------------------

#[test]
fn ebufn_4_disabled_states_are_held_at_each_rail() {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ebufn_4_leakage");
    let setup = Setup::new(kit, "ngspice", &build).unwrap();
    let cell = setup.kit.cell("ebufn_4").unwrap();
    let stages = event_bench::cell_stages(&cell).unwrap();
    let bench = event_bench::event_bench(&setup, &cell, &stages).unwrap();
    let raw = build.join("raw.json");
    std::fs::remove_file(&raw).ok();
    let mut session = Simulator::new("ngspice", &build.join("run"), "event_tran.sp", &bench, &raw).unwrap();
    let run = run_logic(&mut session, &setup, &cell).unwrap();
    session.finish().unwrap();

    assert_eq!(run.leakage.len(), 4);
    for state in &run.leakage {
        let disabled = literals(&state.when).unwrap().contains(&("TE_B".to_string(), true));
        assert!(state.power.is_finite() && state.power > 0.0, "{}", state.when);
        match &state.held {
            Some(held) => {
                assert!(disabled, "{} holds Z although TE_B is low", state.when);
                assert_eq!(held.outputs, ["Z"]);
                assert!(held.low > 0.0 && held.high > 0.0);
                assert_eq!(state.power, held.low.max(held.high));
                println!(
                    "measured note: ebufn_4 when {}, Z held at ground {:.4} pW, at V_dd {:.4} pW, written {:.4} pW",
                    state.when,
                    held.low / PICOWATT,
                    held.high / PICOWATT,
                    state.power / PICOWATT
                );
            }
            None => {
                assert!(!disabled, "{} leaves Z undriven and was not held", state.when);
                println!("measured note: ebufn_4 when {}, driven, {:.4} pW", state.when, state.power / PICOWATT);
            }
        }
    }
}
