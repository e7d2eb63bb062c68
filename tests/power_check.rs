// ============================================================================
// power_check.rs : report_power of the mapped demo against ngspice
// ============================================================================

mod common;

use ebbwatt::verification::gate_netlist::{cell_logic, read_netlist, Design};
use ebbwatt::verification::pending;
use ebbwatt::verification::power_check::{self, parse_report, Comparison, PowerRow, Stimulus, DYNAMIC_SHARE};
use ebbwatt::verification::written::WrittenLibrary;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

// Written in CI by `make lib` and `ebbwatt map` before cargo test runs.
const LIBRARY: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";
const NETLIST: &str = "build/mapping/tt_025C_1v80/power_demo_mapped.v";

// report_power of the demo, captured from OpenSTA 3.1.0
const CAPTURED: &str = include_str!("fixtures/report_power_demo.txt");

const PENDING: &str = "signoff/pending";
const ADDER_KEY: &str = "miss:case:report_power_adder_demo";

struct Outcome {
    passed: bool,
    stdout: String,
    stderr: String,
}

fn ebbwatt(args: &[&str]) -> Outcome {
    let output = Command::new(env!("CARGO_BIN_EXE_ebbwatt"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
        .output()
        .unwrap();
    Outcome {
        passed: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn built_inputs() {
    for file in [LIBRARY, NETLIST] {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(file);
        assert!(path.is_file(), "{} is missing; `make lib` and `ebbwatt map` write it", path.display());
    }
}

fn total_line() -> &'static str {
    CAPTURED.lines().find(|line| line.starts_with("Total")).unwrap()
}

fn compared(sta_dynamic: f64, spice_dynamic: f64) -> Comparison {
    let sta = PowerRow { internal: sta_dynamic / 2.0, switching: sta_dynamic / 2.0, leakage: 0.0, total: sta_dynamic };
    Comparison { sta, spice_dynamic, spice_leakage: 0.0 }
}

// ----------------------------------------------------------------------------
// report_power text
// ----------------------------------------------------------------------------

#[test]
fn captured_report_parses() {
    let report = parse_report(CAPTURED).unwrap();
    assert_eq!(report.total.internal, 4.014246e-06);
    assert_eq!(report.total.switching, 4.091737e-06);
    assert_eq!(report.total.leakage, 0.0);
    assert_eq!(report.total.total, 8.105982e-06);
    assert_eq!(report.instances.len(), 14);
    assert_eq!(report.instances[0].0, "_19_");
    assert_eq!(report.instances[0].1.switching, 1.2e-06);
}

#[test]
fn missing_total_line_fails() {
    let without = CAPTURED.replace(&format!("{}\n", total_line()), "");
    let error = parse_report(&without).unwrap_err().to_string();
    assert!(error.contains("Total"), "{error}");
    let no_table = CAPTURED.replace("Group   ", "Groups  ");
    assert!(parse_report(&no_table).unwrap_err().to_string().contains("0 design tables"));
    assert!(parse_report("").is_err());
}

#[test]
fn garbled_total_line_fails() {
    let total = total_line();
    for garbled in [
        total.replace("4.014246e-06", "4.01.246e-06"),
        total.replace("4.014246e-06", "nan"),
        total.replace("4.014246e-06", "-4.014246e-06"),
        total.replace("4.014246e-06", "4.014246"),
        total.replace("4.091737e-06 ", ""),
        total.replace("100.0%", ""),
        total.replace("100.0%", "100.0"),
        total.replace("8.105982e-06", "8.106982e-06"),
        total.replace("Total", "Totals"),
    ] {
        assert_ne!(garbled, total);
        assert!(parse_report(&CAPTURED.replace(total, &garbled)).is_err(), "{garbled}");
    }
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

#[test]
fn dynamic_power_within_two_percent_in_both_directions() {
    assert_eq!(DYNAMIC_SHARE, 0.02);
    // exactly at 2%, just inside and just past, with report_power above and below
    for (sta, spice, passes) in [
        (51.0, 50.0, true),
        (49.0, 50.0, true),
        (50.999, 50.0, true),
        (49.001, 50.0, true),
        (51.001, 50.0, false),
        (48.999, 50.0, false),
    ] {
        let comparison = compared(sta, spice);
        assert_eq!(comparison.dynamic_passes(), passes, "{sta} against {spice}");
        assert_eq!(comparison.verdict().is_ok(), passes, "{sta} against {spice}");
    }
    assert!(compared(51.001, 50.0).verdict().unwrap_err().to_string().contains("+2.002%"));
    assert!(compared(48.999, 50.0).verdict().unwrap_err().to_string().contains("-2.002%"));
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

#[test]
fn garbled_report_power_fails_before_ngspice() {
    built_inputs();
    for (script, says) in [("tests/cases/fake_sta_garbled.sh", "Total"), ("tests/cases/fake_sta_warns.sh", "Warning 363")] {
        let build = scratch(&format!("power_{}", script.rsplit('/').next().unwrap()));
        let outcome = ebbwatt(&["power", "--library", LIBRARY, "--netlist", NETLIST, "--build", build.to_str().unwrap(), "--sta", script]);
        assert!(!outcome.passed, "{}", outcome.stdout);
        assert!(outcome.stderr.contains(says), "{script}: {}", outcome.stderr);
        assert!(!build.join("power/tt_025C_1v80/ngspice.log").exists());
    }
}

#[test]
fn demo_agrees_with_ngspice() {
    built_inputs();
    let build = scratch("power_demo");
    let build_text = build.to_str().unwrap();
    let outcome = ebbwatt(&["power", "--library", LIBRARY, "--netlist", NETLIST, "--build", build_text]);
    let report = std::fs::read_to_string(build.join("power/tt_025C_1v80/report_power.md")).unwrap_or_default();
    assert!(report.contains(&format!("ebbwatt power --library {LIBRARY} --netlist {NETLIST} --build {build_text}")), "{report}");
    assert!(outcome.passed, "{}\n{}\n{report}", outcome.stdout, outcome.stderr);
}

// ----------------------------------------------------------------------------
// Demo with the adder on fa_1
// ----------------------------------------------------------------------------

/// Steps in which an fa_1 instance switches both outputs, found from the logic of the
/// sequence, and the same steps found in ngspice's waveforms alone: both outputs a
/// full swing apart between the ends of the step's window.
fn fa_1_joint_toggles(library: &Path, netlist: &Path, folder: &Path) -> (Vec<(usize, String)>, Vec<(usize, String)>) {
    let written = WrittenLibrary::read(library).unwrap();
    let parsed = read_netlist(&std::fs::read_to_string(netlist).unwrap()).unwrap();
    let names: BTreeSet<&String> = parsed.instances.iter().map(|instance| &instance.cell).collect();
    let cells: Vec<_> = names.iter().map(|cell| cell_logic(&written, cell).unwrap()).collect();
    let design = Design::bind(&parsed, &cells).unwrap();
    let stimulus = Stimulus::new(
        design.inputs.len(),
        power_check::ROUNDS,
        power_check::SEED,
        power_check::TOGGLE_SPACING,
        power_check::TOGGLE_LEAD,
        power_check::INPUT_SLEW / 0.6,
    )
    .unwrap();
    let activity = power_check::simulate(&design, &stimulus).unwrap();
    let is_fa_1 = |gate: usize| design.gates[gate].cell == "sky130_fd_sc_hd__fa_1";
    let logic: Vec<(usize, String)> = power_check::joint_toggles(&design, &activity)
        .into_iter()
        .filter(|toggle| is_fa_1(toggle.gate))
        .map(|toggle| (toggle.step, design.gates[toggle.gate].instance.clone()))
        .collect();

    let text = std::fs::read_to_string(folder.join("waveforms.txt")).unwrap();
    let waves = power_check::parse_waveforms(&text, &power_check::waveform_vectors(&design)).unwrap();
    let driven = design.driven();
    let swing = |column: usize, step: usize| {
        let (start, end) = stimulus.window(step);
        let values = &waves.columns[column];
        (power_check::value_at(&waves.time, values, end) - power_check::value_at(&waves.time, values, start)).abs() > 0.9 * 1.8
    };
    let mut seen = Vec::new();
    for step in 0..stimulus.steps() {
        for (gate, instance) in design.gates.iter().enumerate().filter(|(gate, _)| is_fa_1(*gate)) {
            let columns: Vec<usize> = (0..driven.len()).filter(|column| driven[*column].0.instance == instance.instance).collect();
            assert_eq!(columns.len(), 2, "{}", instance.instance);
            if columns.iter().all(|column| swing(*column, step)) {
                seen.push((step, design.gates[gate].instance.clone()));
            }
        }
    }
    (logic, seen)
}

fn difference_of(stdout: &str) -> f64 {
    let line = stdout.lines().find(|line| line.contains("dynamic difference")).unwrap_or_else(|| panic!("no difference in:\n{stdout}"));
    let text = line.split("dynamic difference ").nth(1).unwrap().split('%').next().unwrap();
    text.parse::<f64>().unwrap() / 100.0
}

// The seed is fixed, so the two-output toggles of fa_1 are the same on every run. A
// miss stays listed in signoff/pending.
#[test]
fn demo_with_the_adder_on_fa_1() {
    let library = common::merged_library();
    let library_text = library.to_str().unwrap();
    let build = scratch("power_adder_demo");
    let build_text = build.to_str().unwrap();
    let mapped = ebbwatt(&["map", "--library", library_text, "--build", build_text]);
    assert!(mapped.passed, "{}", mapped.stderr);
    let netlist = build.join("mapping/tt_025C_1v80/power_demo_mapped.v");
    assert_eq!(std::fs::read_to_string(&netlist).unwrap().matches("sky130_fd_sc_hd__fa_1 ").count(), 2);

    let outcome = ebbwatt(&["power", "--library", library_text, "--netlist", netlist.to_str().unwrap(), "--build", build_text]);
    let folder = build.join("power/tt_025C_1v80");
    let report = std::fs::read_to_string(folder.join("report_power.md")).unwrap_or_else(|_| panic!("no report:\n{}", outcome.stderr));
    println!("{}", outcome.stdout);

    // fa_1 toggles that switch COUT and SUM, in the logic and in the waveforms
    let (logic, seen) = fa_1_joint_toggles(&library, &netlist, &folder);
    assert!(!logic.is_empty(), "the sequence holds no fa_1 toggle that switches both outputs");
    assert_eq!(logic, seen);
    assert!(report.contains(&format!("The sequence holds {} input toggles that switch every output", logic.len())), "{report}");
    for (step, instance) in &logic {
        assert!(report.contains(&format!("| {step} | ")) && report.contains(&format!(" | {instance} | sky130_fd_sc_hd__fa_1 | COUT (")), "{step} {instance}\n{report}");
    }

    let difference = difference_of(&outcome.stdout);
    let share = difference.abs() / DYNAMIC_SHARE;
    let figure = format!("{:+.2}%", 100.0 * difference);
    println!("measured note: {} fa_1 toggles switch both outputs {logic:?}; dynamic power {figure} against ngspice, {share:.2} of the bound", logic.len());
    assert_eq!(outcome.passed, share <= 1.0, "{}\n{}", outcome.stdout, outcome.stderr);
    let rows = pending::check_file(Path::new(PENDING)).unwrap();
    pending::check_case(&rows, ADDER_KEY, share, &figure).unwrap();
}
