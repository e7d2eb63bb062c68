// ============================================================================
// nine_runs.rs : nine-run library against the verified library
// ============================================================================

use ebbwatt::verification::compare::{self, TimingDifference};
use ebbwatt::verification::written::WrittenLibrary;
use std::path::{Path, PathBuf};
use std::process::Command;

const SMALL: &str = "tests/cases/held_out_small.lib";

// ----------------------------------------------------------------------------
// The comparison on constructed libraries
// ----------------------------------------------------------------------------

/// The small library with a 3 by 3 cell_fall whose middle value is `middle` ns.
fn with_cell_fall(middle: f64) -> WrittenLibrary {
    let text = std::fs::read_to_string(SMALL).unwrap();
    let old = "                cell_fall (\"delay_2x2\") {\n                    index_1 (\"0.01, 1.0\");\n                    index_2 (\"0.001, 0.1\");\n                    values (\"0.04, 0.45\", \"0.2, 0.6\");";
    assert!(text.contains(old));
    let new = format!(
        "                cell_fall (\"delay_3x3\") {{\n                    index_1 (\"0.01, 0.1, 1.0\");\n                    index_2 (\"0.001, 0.01, 0.1\");\n                    values (\"0.04, 0.1, 0.45\", \"0.1, {middle}, 0.5\", \"0.2, 0.3, 0.6\");"
    );
    let template = "    lu_table_template (\"delay_3x3\") {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n        index_1 (\"0.01, 0.1, 1.0\");\n        index_2 (\"0.001, 0.01, 0.1\");\n    }\n";
    let text = text.replacen(old, &new, 1).replacen("    cell (", &format!("{template}    cell ("), 1);
    WrittenLibrary::parse(&text).unwrap()
}

#[test]
fn equal_libraries_compare_equal() {
    let library = || WrittenLibrary::parse(&std::fs::read_to_string(SMALL).unwrap()).unwrap();
    let found = compare::compare(&library(), &library()).unwrap();
    assert_eq!(found.power_tables, 2);
    assert_eq!(found.timing_values, 16);
    assert_eq!(found.largest.unwrap().share(), 0.0);
}

// A slower side state that no fit point selects shows only between the fit points: here
// the verified middle point is 20 ps slower than the nine-run library holds there.
#[test]
fn an_event_slower_only_off_the_fit_points_is_caught() {
    let error = format!("{:#}", compare::compare(&with_cell_fall(0.2), &with_cell_fall(0.18)).unwrap_err());
    assert!(error.contains("cell_fall") && error.contains("0.100000 ns and 0.010000 pF"), "{error}");
    assert!(error.contains("verified 200.000 ps, nine-run 180.000 ps"), "{error}");
    // 4 ps off 200 ps is inside half of 5%
    assert!(compare::compare(&with_cell_fall(0.2), &with_cell_fall(0.196)).is_ok());
}

#[test]
fn exactly_half_the_bound_passes_and_past_it_fails() {
    // 2^-41 s takes the 2 ps floor, and 1 ps added to it stays exact in binary
    let verified = 2f64.powi(-41);
    let difference = |nine: f64| TimingDifference {
        group: "small_inv A to Y (negative_unate)".into(),
        table: "cell_rise".into(),
        slew: 1e-11,
        load: 1e-15,
        verified,
        nine,
    };
    let at = difference(verified + 1e-12);
    assert_eq!(at.share(), 1.0);
    assert!(compare::judge(0, vec![at]).is_ok());
    assert!(compare::judge(0, vec![difference(verified + 1.000001e-12)]).is_err());
    assert!(compare::judge(0, vec![difference(verified - 1.000001e-12)]).is_err());
    assert!(compare::judge(0, vec![difference(f64::NAN)]).is_err());
    assert!(compare::judge(0, vec![]).is_err(), "nothing to compare must not pass");
}

#[test]
fn largest_difference_in_both_orders() {
    let difference = |nine: f64| TimingDifference { group: "g".into(), table: "cell_rise".into(), slew: 1e-11, load: 1e-15, verified: 100e-12, nine };
    for pair in [[100.5e-12, 101e-12], [101e-12, 100.5e-12]] {
        let found = compare::judge(0, pair.iter().map(|n| difference(*n)).collect()).unwrap();
        assert_eq!(found.largest.unwrap().nine, 101e-12);
    }
}

#[test]
fn power_tables_must_be_equal_and_groups_the_same() {
    let text = std::fs::read_to_string(SMALL).unwrap();
    let verified = WrittenLibrary::parse(&text).unwrap();
    let last_digit = WrittenLibrary::parse(&text.replacen("values (\"0.1, 0.1\", \"0.1, 0.1\")", "values (\"0.1, 0.1\", \"0.1, 0.1000001\")", 1)).unwrap();
    let error = format!("{:#}", compare::compare(&verified, &last_digit).unwrap_err());
    assert!(error.contains("rise_power") && error.contains("differs"), "{error}");
    let without = WrittenLibrary::parse(&text.replacen("internal_power ()", "internal_power_x ()", 1)).unwrap();
    assert!(compare::compare(&verified, &without).unwrap_err().to_string().contains("internal_power groups"));
    assert!(compare::compare_files(Path::new(SMALL), Path::new("tests/cases/no_such.lib")).is_err());
}

// ----------------------------------------------------------------------------
// A held-out miss planted in a copy, left out of both libraries
// ----------------------------------------------------------------------------

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

fn ebbwatt(arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_ebbwatt")).args(arguments).output().unwrap()
}

#[test]
fn a_planted_held_out_miss_is_left_out_of_both_libraries() {
    let corner = "tt_025C_1v80";
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("nine_runs_planted");
    std::fs::remove_dir_all(&build).ok();
    for folder in ["cells", "nine/cells"] {
        let from = Path::new("build").join(folder).join(corner);
        assert!(from.is_dir(), "{} is missing (run `make lib` and `make lib-nine` first)", from.display());
        copy_folder(&from, &build.join(folder).join(corner));
    }

    // every direct energy of nand2_1's event A when B doubled in the copy
    let file = build.join("cells").join(corner).join("nand2_1.json");
    let mut run: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&file).unwrap()).unwrap();
    let events = run["direct"]["events"].as_array_mut().unwrap();
    let event = events.iter_mut().find(|e| e["pin"] == "A" && e["when"] == "B").unwrap();
    for point in event["points"].as_array_mut().unwrap() {
        for toggle in point["result"]["toggles"].as_array_mut().unwrap() {
            let energy = toggle["internal_energy"].as_f64().unwrap();
            toggle["internal_energy"] = serde_json::json!(2.0 * energy + 5e-15);
        }
    }
    std::fs::write(&file, serde_json::to_string(&run).unwrap()).unwrap();

    let build_text = build.display().to_string();
    let cells = "a221oi_1,fa_1,mux2i_2,xnor2_1,clkinv_8,nand2_1,nor2_1,inv_1,buf_1";
    let verified = ebbwatt(&["verify", "--cells", cells, "--build", &build_text]);
    let said = String::from_utf8_lossy(&verified.stderr).to_string();
    assert!(said.contains("left-out:nand2_1:A:B left out of the library"), "{said}");

    // the project's own rows, for what the verified run leaves out besides, and the planted one
    let pending = build.join("pending");
    let rows = std::fs::read_to_string("signoff/pending").unwrap();
    std::fs::write(&pending, format!("{rows}\nleft-out:nand2_1:A:B  planted held-out miss of the test\n")).unwrap();
    let nine = ebbwatt(&["verify", "--nine-runs", "--cells", cells, "--build", &build_text, "--pending", &pending.display().to_string()]);
    assert!(nine.status.success(), "{}", String::from_utf8_lossy(&nine.stderr));

    let library = |folder: &Path| folder.join("lib").join(corner).join(format!("ebbwatt_{corner}.lib"));
    let (verified_file, nine_file) = (library(&build), library(&build.join("nine")));
    for file in [&verified_file, &nine_file] {
        let written = WrittenLibrary::read(file).unwrap();
        assert!(written.power_table("sky130_fd_sc_hd__nand2_1", "Y", "A", "B", "rise_power").is_err(), "{}", file.display());
        assert!(written.power_table("sky130_fd_sc_hd__nand2_1", "Y", "B", "A", "rise_power").is_ok(), "{}", file.display());
    }
    let found = compare::compare_files(&verified_file, &nine_file).unwrap();
    println!("measured note: {found}");
}
