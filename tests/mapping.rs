// ============================================================================
// mapping.rs : Yosys mapping of the demo onto the written library
// ============================================================================

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

const LIBRARY: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";

struct Outcome {
    passed: bool,
    stdout: String,
    stderr: String,
}

fn ebbwatt(args: &[&str]) -> Outcome {
    let output = Command::new(env!("CARGO_BIN_EXE_ebbwatt"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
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

fn library_text() -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(LIBRARY);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}; `make lib` writes it", path.display()))
}

/// The library text without the cell group of `cell`, found by its braces.
fn without_cell(text: &str, cell: &str) -> String {
    let start = text.find(&format!("cell (\"{cell}\")")).unwrap_or_else(|| panic!("{cell} is not in the library"));
    let start = text[..start].rfind('\n').map_or(0, |line| line + 1);
    let mut depth = 0;
    for (offset, byte) in text[start..].bytes().enumerate() {
        match byte {
            b'{' => depth += 1,
            b'}' if depth == 1 => {
                let end = start + offset + 1;
                let end = text[end..].find('\n').map_or(text.len(), |line| end + line + 1);
                return format!("{}{}", &text[..start], &text[end..]);
            }
            b'}' => depth -= 1,
            _ => {}
        }
    }
    panic!("{cell} group is not closed");
}

// ----------------------------------------------------------------------------
// Written library
// ----------------------------------------------------------------------------

#[test]
fn full_library_maps_and_proves() {
    library_text();
    let build = scratch("mapping_full");
    let build_text = build.to_str().unwrap();
    let outcome = ebbwatt(&["map", "--library", LIBRARY, "--build", build_text]);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert!(outcome.stdout.contains("cells, area"), "{}", outcome.stdout);

    let folder = build.join("mapping/tt_025C_1v80");
    let report = std::fs::read_to_string(folder.join("mapping.md")).unwrap();
    assert!(report.contains(&format!("ebbwatt map --library {LIBRARY} --build {build_text}")), "{report}");
    assert!(report.contains("| Total |"), "{report}");
    let netlist = std::fs::read_to_string(folder.join("power_demo_mapped.v")).unwrap();
    assert!(netlist.contains("sky130_fd_sc_hd__"), "{netlist}");

    // the written library leaves fa_1's energy out, so the adder part is dropped
    let dropped = "the adder part (module power_demo_adder) was dropped, because the library holds no internal power for sky130_fd_sc_hd__fa_1";
    assert!(outcome.stdout.contains(dropped), "{}", outcome.stdout);
    assert!(report.contains("| adder | module power_demo_adder | sky130_fd_sc_hd__fa_1 | dropped, because the library holds no internal power"), "{report}");
    assert!(!netlist.contains("fa_1") && !netlist.contains("adder_"), "{netlist}");
    assert!(report.contains("| bus | bufif0 bus_driver0 and bus_driver1 | sky130_fd_sc_hd__ebufn_4 | dropped, because the library holds no internal power"), "{report}");
    assert!(!netlist.contains("ebufn_4") && !netlist.contains("bus_"), "{netlist}");
}

// ----------------------------------------------------------------------------
// Adder part
// ----------------------------------------------------------------------------

fn fa_1_count(stdout: &str) -> usize {
    let line = stdout.lines().find(|line| line.trim_start().starts_with("sky130_fd_sc_hd__fa_1 ")).unwrap_or_else(|| panic!("no fa_1 row:\n{stdout}"));
    line.split_whitespace().nth(1).unwrap().parse().unwrap()
}

#[test]
fn library_with_fa_1_energy_maps_the_adder_onto_fa_1() {
    let library = common::merged_library();
    let build = scratch("mapping_merged");
    let outcome = ebbwatt(&["map", "--library", library.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    assert!(outcome.passed, "{}", outcome.stderr);
    println!("{}", outcome.stdout);
    assert_eq!(fa_1_count(&outcome.stdout), 2);
    assert!(!outcome.stdout.contains("dropped"), "{}", outcome.stdout);

    let folder = build.join("mapping/tt_025C_1v80");
    let report = std::fs::read_to_string(folder.join("mapping.md")).unwrap();
    assert!(report.contains("| adder | module power_demo_adder | sky130_fd_sc_hd__fa_1 | mapped onto 2 sky130_fd_sc_hd__fa_1 |"), "{report}");
    assert!(report.contains("| bus | bufif0 bus_driver0 and bus_driver1 | sky130_fd_sc_hd__ebufn_4 | mapped onto 2 sky130_fd_sc_hd__ebufn_4 |"), "{report}");
    let log = std::fs::read_to_string(folder.join("yosys.log")).unwrap();
    assert_eq!(log.matches("SAT proof finished - no model found: SUCCESS!").count(), 1);

    // both bits on fa_1, the carry between them, every adder port in the proof
    let netlist = std::fs::read_to_string(folder.join("power_demo_mapped.v")).unwrap();
    for port in ["input [1:0] adder_a;", "input [1:0] adder_b;", "input adder_carry_in;", "output [1:0] adder_sum;", "output adder_carry_out;"] {
        assert!(netlist.contains(port), "{port}\n{netlist}");
    }
    for pin in [".CIN(adder_carry_in)", ".SUM(adder_sum[0])", ".SUM(adder_sum[1])", ".COUT(adder_carry_out)"] {
        assert!(netlist.contains(pin), "{pin}\n{netlist}");
    }
}

#[test]
fn library_without_fa_1_drops_the_adder() {
    let text = without_cell(&library_text(), "sky130_fd_sc_hd__fa_1");
    let build = scratch("mapping_no_fa_1");
    let copy = build.join("without_fa_1.lib");
    std::fs::write(&copy, text).unwrap();

    let outcome = ebbwatt(&["map", "--library", copy.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert!(outcome.stdout.contains("the adder part (module power_demo_adder) was dropped, because the library does not hold sky130_fd_sc_hd__fa_1"), "{}", outcome.stdout);
    let netlist = std::fs::read_to_string(build.join("mapping/tt_025C_1v80/power_demo_mapped.v")).unwrap();
    assert!(!netlist.contains("adder_"), "{netlist}");
}

#[test]
fn library_without_nand2_1_stops_synthesis() {
    let text = without_cell(&library_text(), "sky130_fd_sc_hd__nand2_1");
    assert!(!text.contains("sky130_fd_sc_hd__nand2_1"));
    let build = scratch("mapping_no_nand2_1");
    let copy = build.join("without_nand2_1.lib");
    std::fs::write(&copy, text).unwrap();

    let outcome = ebbwatt(&["map", "--library", copy.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    assert!(!outcome.passed, "{}", outcome.stdout);
    assert!(outcome.stderr.contains("sky130_fd_sc_hd__nand2_1"), "{}", outcome.stderr);
    for kept in ["inv_1", "buf_1", "nor2_1"] {
        assert!(!outcome.stderr.contains(&format!("sky130_fd_sc_hd__{kept}")), "{}", outcome.stderr);
    }
}

#[test]
fn cells_without_internal_power_are_not_mapped() {
    // nand2_1's internal_power groups renamed, so the library leaves its energy out
    let text = library_text();
    let start = text.find("cell (\"sky130_fd_sc_hd__nand2_1\")").unwrap();
    let end = start + text[start..].find("\n    cell (").unwrap_or(text.len() - start);
    let cell = text[start..end].replace("internal_power ()", "internal_power_x ()");
    let copy_text = format!("{}{cell}{}", &text[..start], &text[end..]);
    let library = ebbwatt::verification::written::WrittenLibrary::parse(&copy_text).unwrap();
    let powerless = ebbwatt::verification::mapping::cells_without_power(&library);
    assert!(powerless.contains(&"sky130_fd_sc_hd__nand2_1".to_string()), "{powerless:?}");
    assert!(!powerless.contains(&"sky130_fd_sc_hd__nor2_1".to_string()), "{powerless:?}");

    // a mapping cell stays usable for abc, and one in the result fails the check
    let build = scratch("mapping_powerless_nand2_1");
    let copy = build.join("powerless_nand2_1.lib");
    std::fs::write(&copy, copy_text).unwrap();
    let outcome = ebbwatt(&["map", "--library", copy.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    assert!(!outcome.passed, "{}", outcome.stdout);
    assert!(outcome.stderr.contains("uses sky130_fd_sc_hd__nand2_1, whose internal power"), "{}", outcome.stderr);
}

// ----------------------------------------------------------------------------
// Failed Yosys runs
// ----------------------------------------------------------------------------

#[test]
fn yosys_crash_fails() {
    library_text();
    let build = scratch("mapping_crash");
    let outcome = ebbwatt(&["map", "--library", LIBRARY, "--build", build.to_str().unwrap(), "--yosys", "tests/cases/fake_yosys_crashes.sh"]);
    assert!(!outcome.passed, "{}", outcome.stdout);
    assert!(outcome.stderr.contains("crashed with signal 11"), "{}", outcome.stderr);
}

#[test]
fn missing_output_fails() {
    library_text();
    let build = scratch("mapping_silent");
    let outcome = ebbwatt(&["map", "--library", LIBRARY, "--build", build.to_str().unwrap(), "--yosys", "tests/cases/fake_yosys_silent.sh"]);
    assert!(!outcome.passed, "{}", outcome.stdout);
    assert!(outcome.stderr.contains("wrote no log"), "{}", outcome.stderr);
}

#[test]
fn missing_library_fails() {
    let build = scratch("mapping_no_library");
    let outcome = ebbwatt(&["map", "--library", "build/lib/none.lib", "--build", build.to_str().unwrap()]);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("build/lib/none.lib"), "{}", outcome.stderr);
}
