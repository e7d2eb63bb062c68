// ============================================================================
// cross_check.rs : flow energies against a second ngspice deck
// ============================================================================

use ebbwatt::ngspice::parse_values;
use std::collections::HashMap;
use std::process::Command;

const CELL_RUN: &str = "build/cells/tt_025C_1v80/clkinv_8.json";
const VDD: f64 = 1.8;
const LOAD: f64 = 0.0262825e-12;

fn second_deck() -> HashMap<String, f64> {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let text = std::fs::read_to_string("tests/cases/clkinv_8_energy.sp").unwrap().replace("@PDK_ROOT@", &pdk);
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cross_check");
    std::fs::create_dir_all(&folder).unwrap();
    let deck = folder.join("clkinv_8_energy.sp");
    std::fs::write(&deck, text).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&deck).env("OMP_NUM_THREADS", "1").output().unwrap();
    assert!(output.status.success(), "second deck failed");
    let lines: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    parse_values(&lines).unwrap().into_iter().collect()
}

#[test]
fn clkinv_8_internal_energy_at_one_point() {
    let text = std::fs::read_to_string(CELL_RUN).expect("run `make lib` first: no clkinv_8 characterisation");
    let run: serde_json::Value = serde_json::from_str(&text).unwrap();
    let point = run["events"][0]["points"]
        .as_array()
        .unwrap()
        .iter()
        .find(|p| p["slew_index"] == 3 && p["load_index"] == 3)
        .expect("point (3, 3)");
    let flow_output_falls = point["toggles"][0]["internal_energy"].as_f64().unwrap();
    let flow_output_rises = point["toggles"][1]["internal_energy"].as_f64().unwrap();

    // Sources report current into their plus node, so delivered energy is -V * charge.
    let values = second_deck();
    let charge = |name: &str| *values.get(name).unwrap_or_else(|| panic!("second deck printed no {name}"));
    let falls = -VDD * (charge("qdd_up") + charge("qwell_up"));
    let rises = -VDD * (charge("qdd_dn") + charge("qwell_dn")) - LOAD * VDD * VDD;

    for (flow, second, edge) in [(flow_output_falls, falls, "fall"), (flow_output_rises, rises, "rise")] {
        let bound = (0.02 * second.abs()).max(0.2e-15);
        assert!(
            (flow - second).abs() <= bound,
            "output {edge}: flow {flow:e} J, second deck {second:e} J"
        );
    }
}
