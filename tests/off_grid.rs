// ============================================================================
// off_grid.rs : fixed off-grid timing case against the written library
// ============================================================================

use anyhow::{bail, Context, Result};
use ebbwatt::kit::files::{Kit, CELL_PREFIX};
use ebbwatt::simulation::setup::Setup;
use ebbwatt::simulation::direct;
use ebbwatt::verification::verify;
use ebbwatt::verification::written::WrittenLibrary;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const LIBRARY: &str = "lib/ebbwatt_tt_025C_1v80.lib";
const PENDING: &str = "signoff/pending";

fn read_case(path: &str) -> Result<BTreeMap<String, String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"))?;
    let mut fields = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, value)) = line.split_once(char::is_whitespace) else {
            bail!("{path} line {} has no value", number + 1);
        };
        fields.insert(key.to_string(), value.trim().to_string());
    }
    Ok(fields)
}

fn field<'a>(case: &'a BTreeMap<String, String>, key: &str) -> Result<&'a str> {
    case.get(key).map(String::as_str).with_context(|| format!("the case has no {key}"))
}

/// Direct and written values of the case's table, in seconds, and the pending key.
fn run_case(path: &str, library: &Path) -> Result<(f64, f64, String)> {
    let case = read_case(path)?;
    let number = |key: &str| -> Result<f64> { field(&case, key)?.parse::<f64>().with_context(|| format!("{key} is not a number")) };
    let (cell, pin, when, output) = (field(&case, "cell")?, field(&case, "pin")?, field(&case, "when")?, field(&case, "output")?);
    let (sense, table) = (field(&case, "sense")?, field(&case, "table")?);
    let (slew, load) = (number("slew_ns")? * 1e-9, number("load_pf")? * 1e-12);
    let rising = match table {
        "cell_rise" | "rise_transition" => true,
        "cell_fall" | "fall_transition" => false,
        other => bail!("table {other} is not a delay or transition table"),
    };

    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    // Each cell gets its own folder because the cases run in parallel and write one deck name
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("off_grid").join(cell);
    let setup = Setup::new(Kit::open(&pdk_root, "sky130A", "tt_025C_1v80")?, "ngspice", &folder)?;
    let result = direct::run_direct_point(&setup, cell, pin, when, slew, load, &folder)?;
    let edge = result
        .toggles
        .iter()
        .flat_map(|t| &t.edges)
        .find(|e| e.output == output && e.rising == rising)
        .with_context(|| format!("the direct run has no {table} edge on {output}"))?;
    let direct = if table.starts_with("cell_") { edge.delay } else { edge.slew };

    let written = WrittenLibrary::read(library)?.timing_table(&format!("{CELL_PREFIX}{cell}"), output, pin, sense, table)?.at(slew, load)?;
    Ok((written, direct, format!("miss:case:{cell}_off_grid")))
}

/// Runs a case, prints its measured note and checks it against the pending list.
fn check_case(path: &str) {
    let (written, direct, key) = run_case(path, Path::new(LIBRARY)).unwrap();
    let share = (written - direct).abs() / verify::timing_bound(direct);
    let figure = format!("{share:.2} of the bound");
    println!(
        "measured note: written {:.3} ps, direct {:.3} ps, {:+.2}%, {figure}",
        written * 1e12,
        direct * 1e12,
        100.0 * (written - direct) / direct
    );
    let rows = ebbwatt::verification::pending::check_file(Path::new(PENDING)).unwrap();
    ebbwatt::verification::pending::check_case(&rows, &key, share, &figure).unwrap();
}

// The point lies in the last slew interval at a light load, where the probes of an
// earlier revision never looked. A miss stays listed in signoff/pending.
#[test]
fn xnor2_1_fall_delay_in_the_last_slew_interval() {
    check_case("tests/cases/xnor2_1_off_grid.txt");
}

// The point lies on the lightest-load edge between slew indices 4 and 5, where COUT's
// fall transition bends upwards and the probes of an earlier revision never looked.
#[test]
fn fa_1_fall_transition_on_the_lightest_load_edge() {
    check_case("tests/cases/fa_1_off_grid.txt");
}

#[test]
fn garbled_or_missing_case_fails() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("off_grid_cases");
    std::fs::create_dir_all(&folder).unwrap();
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path.display().to_string()
    };
    let library = Path::new(LIBRARY);
    assert!(run_case("tests/cases/no_such_case.txt", library).is_err());
    let no_slew = write("no_slew.txt", "cell xnor2_1\npin B\nwhen !A\noutput Y\nsense negative_unate\ntable cell_fall\nload_pf 0.0085\n");
    assert!(format!("{:#}", run_case(&no_slew, library).unwrap_err()).contains("slew_ns"));
    let garbled = write("garbled.txt", "cell xnor2_1\npin B\nwhen !A\noutput Y\nsense negative_unate\ntable cell_fall\nslew_ns 1.1.9\nload_pf 0.0085\n");
    assert!(format!("{:#}", run_case(&garbled, library).unwrap_err()).contains("slew_ns"));
    let table = write("table.txt", "cell xnor2_1\npin B\nwhen !A\noutput Y\nsense negative_unate\ntable rise_power\nslew_ns 1.19\nload_pf 0.0085\n");
    assert!(run_case(&table, library).is_err());
}
