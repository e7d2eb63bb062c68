// ============================================================================
// command_line.rs : options, help and errors of the ebbwatt binary
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

const OPTION_NAMES: [&str; 10] =
    ["--kit", "--corner", "--cells", "--cell", "--jobs", "--build", "--reports", "--ngspice", "--pending", "--help"];

struct Outcome {
    passed: bool,
    stdout: String,
    stderr: String,
}

fn ebbwatt(args: &[&str]) -> Outcome {
    let output = Command::new(env!("CARGO_BIN_EXE_ebbwatt"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", "/opt/pdk")
        .output()
        .unwrap();
    Outcome {
        passed: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

fn fails(args: &[&str]) -> String {
    let outcome = ebbwatt(args);
    assert!(!outcome.passed, "{args:?} passed\n{}", outcome.stdout);
    outcome.stderr
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::remove_dir_all(&folder).ok();
    folder
}

// ----------------------------------------------------------------------------
// Help and version
// ----------------------------------------------------------------------------

#[test]
fn help_of_every_command() {
    let cases: [(&[&str], &str); 11] = [
        (&["--help"], "Usage: ebbwatt <COMMAND>"),
        (&["-h"], "Usage: ebbwatt <COMMAND>"),
        (&["lib", "--help"], "Usage: ebbwatt lib [OPTIONS]"),
        (&["lib", "-h"], "Usage: ebbwatt lib [OPTIONS]"),
        (&["characterize", "-h"], "Usage: ebbwatt characterize [OPTIONS]"),
        (&["merge", "--help"], "Usage: ebbwatt merge [OPTIONS]"),
        (&["verify", "--help"], "Usage: ebbwatt verify [OPTIONS]"),
        (&["pending", "--help"], "Usage: ebbwatt pending <FILE>"),
        (&["map", "--help"], "Usage: ebbwatt map [OPTIONS] --library <FILE>"),
        (&["power", "--help"], "Usage: ebbwatt power [OPTIONS] --library <FILE> --netlist <FILE>"),
        (&["paths", "--help"], "Usage: ebbwatt paths [OPTIONS] --library <FILE>"),
    ];
    for (args, usage) in cases {
        let outcome = ebbwatt(args);
        assert!(outcome.passed, "{args:?}\n{}", outcome.stderr);
        assert!(outcome.stdout.contains(usage), "{args:?}\n{}", outcome.stdout);
    }
}

#[test]
fn top_help_names_every_command() {
    let help = ebbwatt(&["--help"]).stdout;
    for command in ["lib", "characterize", "merge", "verify", "pending", "map", "power", "paths"] {
        assert!(help.contains(&format!("  {command} ")), "{command}\n{help}");
    }
}

#[test]
fn lib_help_names_every_option() {
    let help = ebbwatt(&["lib", "--help"]).stdout;
    for name in OPTION_NAMES {
        assert!(help.contains(name), "{name}\n{help}");
    }
    assert!(help.contains("[default: BUILD/reports]"), "{help}");
}

#[test]
fn version() {
    let outcome = ebbwatt(&["--version"]);
    assert!(outcome.passed);
    assert_eq!(outcome.stdout.trim(), format!("ebbwatt {}", env!("CARGO_PKG_VERSION")));
}

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[test]
fn no_command_fails_with_the_usage() {
    let message = fails(&[]);
    assert!(message.contains("Usage: ebbwatt <COMMAND>"), "{message}");
}

#[test]
fn unknown_option_names_option_and_command() {
    let message = fails(&["lib", "--frobnicate"]);
    assert!(message.contains("--frobnicate"), "{message}");
    assert!(message.contains("ebbwatt lib"), "{message}");
}

#[test]
fn unknown_command_is_named() {
    let message = fails(&["characterise"]);
    assert!(message.contains("characterise"), "{message}");
}

#[test]
fn missing_value_names_the_option() {
    let message = fails(&["lib", "--jobs"]);
    assert!(message.contains("--jobs"), "{message}");
    let message = fails(&["verify", "--cells", "clkinv_8", "--pending"]);
    assert!(message.contains("--pending"), "{message}");
}

#[test]
fn jobs_zero_and_garbled_fail() {
    let message = fails(&["lib", "--jobs", "0"]);
    assert!(message.contains("--jobs"), "{message}");
    let message = fails(&["lib", "--jobs", "x"]);
    assert!(message.contains("--jobs"), "{message}");
    let message = fails(&["lib", "--jobs", "-1"]);
    assert!(message.contains("--jobs"), "{message}");
}

/// One job passes the parser, so the run goes on to the kit and fails there.
#[test]
fn jobs_one_reaches_the_kit() {
    let message = fails(&["lib", "--kit", "nokit", "--jobs", "1"]);
    assert!(message.contains("nokit"), "{message}");
    assert!(!message.contains("--jobs"), "{message}");
}

#[test]
fn unknown_kit_is_named_before_ngspice_runs() {
    let folder = scratch("unknown_kit");
    let build = folder.join("build");
    let message = fails(&[
        "lib",
        "--kit",
        "nokit",
        "--cells",
        "clkinv_8",
        "--ngspice",
        "no-such-ngspice",
        "--build",
        build.to_str().unwrap(),
    ]);
    assert!(message.contains("nokit"), "{message}");
    assert!(!folder.exists());
}

// ----------------------------------------------------------------------------
// Pending list
// ----------------------------------------------------------------------------

#[test]
fn pending_prints_every_row() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let rows = ebbwatt::verification::pending::parse(&std::fs::read_to_string(path).unwrap()).unwrap();
    let outcome = ebbwatt(&["pending", "signoff/pending"]);
    assert!(outcome.passed, "{}", outcome.stderr);

    let lines: Vec<&str> = outcome.stdout.lines().collect();
    assert_eq!(lines[0], format!("signoff/pending holds {} rows:", rows.len()));
    assert_eq!(lines.len(), rows.len() + 1);
    for (line, row) in lines[1..].iter().zip(&rows) {
        assert!(line.trim_start().starts_with(&row.key), "{line}");
        assert!(line.ends_with(&row.reason), "{line}");
    }
}

#[test]
fn pending_without_a_file_fails() {
    let message = fails(&["pending"]);
    assert!(message.contains("<FILE>"), "{message}");
}

#[test]
fn garbled_or_missing_pending_fails() {
    let message = fails(&["pending", "tests/cases/garbled_pending"]);
    assert!(message.contains("line 4 has a key and no reason"), "{message}");
    let message = fails(&["pending", "tests/cases/no_such_pending"]);
    assert!(message.contains("no_such_pending"), "{message}");
}

// ----------------------------------------------------------------------------
// Mapping
// ----------------------------------------------------------------------------

#[test]
fn map_without_a_library_fails() {
    let message = fails(&["map"]);
    assert!(message.contains("--library <FILE>"), "{message}");
}

// ----------------------------------------------------------------------------
// report_power check
// ----------------------------------------------------------------------------

#[test]
fn power_without_a_netlist_fails() {
    let message = fails(&["power", "--library", "build/lib/none.lib"]);
    assert!(message.contains("--netlist <FILE>"), "{message}");
}

#[test]
fn power_with_a_missing_library_names_it() {
    let build = scratch("power_no_library");
    let message = fails(&["power", "--library", "build/lib/none.lib", "--netlist", "none.v", "--build", build.to_str().unwrap()]);
    assert!(message.contains("build/lib/none.lib"), "{message}");
}

// ----------------------------------------------------------------------------
// Timed paths
// ----------------------------------------------------------------------------

#[test]
fn paths_without_a_library_fails() {
    let message = fails(&["paths"]);
    assert!(message.contains("--library <FILE>"), "{message}");
}

#[test]
fn paths_help_names_every_option() {
    let help = ebbwatt(&["paths", "--help"]).stdout;
    for name in ["--library", "--build", "--kit", "--sta", "--ngspice"] {
        assert!(help.contains(name), "{name}\n{help}");
    }
}
