// ============================================================================
// three_state_bus.rs : the demo's bus on ebufn_4 in the report_power check
// ============================================================================

use ebbwatt::kit::liberty_reader::parse_liberty;
use ebbwatt::verification::{mapping, power_check};
use std::path::{Path, PathBuf};

mod common;

const CELL: &str = "sky130_fd_sc_hd__ebufn_4";
const VDD: f64 = 1.8;

fn request(library: &Path, netlist: &Path, build: &Path) -> power_check::Request {
    power_check::Request {
        library: library.to_path_buf(),
        netlist: netlist.to_path_buf(),
        build: build.to_path_buf(),
        pdk_root: common::pdk_root(),
        kit: "sky130A".into(),
        sta: "sta".into(),
        ngspice: "ngspice".into(),
    }
}

/// The library text with C_Z·V_dd² added to every rise_power value of ebufn_4's group from
/// A, as a table that took out only the bench capacitor would hold.
fn with_cz_counted_twice(text: &str) -> String {
    let library = parse_liberty(text).unwrap();
    let cell = library.groups("cell").find(|cell| cell.name() == Some(CELL)).unwrap();
    let pin = cell.groups("pin").find(|pin| pin.name() == Some("Z")).unwrap();
    let cz = pin.number("capacitance").unwrap();
    let group = pin.groups("internal_power").find(|group| group.text("related_pin").ok() == Some("A")).unwrap();
    let table = group.groups("rise_power").next().unwrap();

    // the values attribute of that table, from its line to the closing parenthesis
    let start: usize = text.split_inclusive('\n').take(table.line - 1).map(str::len).sum();
    let values = start + text[start..].find("values (").unwrap();
    let end = values + text[values..].find(");").unwrap();
    let edited: String = text[values..end]
        .split('"')
        .enumerate()
        .map(|(index, part)| {
            if index % 2 == 0 {
                part.to_string()
            } else {
                part.split(',').map(|v| format!("{:.7}", v.trim().parse::<f64>().unwrap() + cz * VDD * VDD)).collect::<Vec<_>>().join(", ")
            }
        })
        .collect::<Vec<_>>()
        .join("\"");
    format!("{}{edited}{}", &text[..values], &text[end..])
}

#[test]
fn bus_rises_agree_with_ngspice_and_a_doubled_cz_is_caught() {
    let library = common::library_with_energy_of("ebufn_4");
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("three_state_bus");
    std::fs::remove_dir_all(&build).ok();
    let mapped = mapping::map("yosys", &library, &build, "three_state_bus test").unwrap();
    assert!(!mapped.dropped.iter().any(|dropped| dropped.part.name == "bus"), "{:?}", mapped.dropped);

    let outcome = power_check::check(&request(&library, &mapped.netlist, &build), "three_state_bus test").unwrap();
    println!("measured: report_power {:+.3}% against ngspice on the demo with the bus", 100.0 * outcome.comparison.difference());
    assert!(!outcome.rises.is_empty());
    for rise in &outcome.rises {
        println!("measured: {} step {}: {:.3} fJ against {:.3} fJ, {:.2} of the bound", rise.instance, rise.step, rise.measured * 1e15, rise.predicted * 1e15, rise.share());
        assert!(rise.share() <= 1.0, "{rise:?}");
    }

    // faulted: C_Z counted twice in ebufn_4's rise_power from A
    let faulted = build.join("cz_twice.lib");
    std::fs::write(&faulted, with_cz_counted_twice(&std::fs::read_to_string(&library).unwrap())).unwrap();
    let outcome = power_check::check(&request(&faulted, &mapped.netlist, &build.join("faulted")), "three_state_bus test").unwrap();
    let miss = outcome.verdict.unwrap_err();
    assert!(miss.contains("the rises of three-state outputs miss"), "{miss}");
    assert!(outcome.rises.iter().all(|rise| rise.share() > 1.0));
}
