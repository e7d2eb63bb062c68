// ============================================================================
// power_check.rs : report_power of the mapped demo against ngspice
// ============================================================================

use ebbwatt::verification::power_check::{parse_report, Comparison, PowerRow, DYNAMIC_SHARE};
use std::path::{Path, PathBuf};
use std::process::Command;

// Written in CI by `make lib` and `ebbwatt map` before cargo test runs.
const LIBRARY: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";
const NETLIST: &str = "build/mapping/tt_025C_1v80/power_demo_mapped.v";

// report_power of the demo, captured from OpenSTA 3.1.0
const CAPTURED: &str = include_str!("fixtures/report_power_demo.txt");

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
