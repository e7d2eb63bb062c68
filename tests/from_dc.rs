// ============================================================================
// from_dc.rs : timing edges from DC against the written library
// ============================================================================

use anyhow::{bail, Context, Result};
use ebbwatt::kit::files::{Kit, CELL_PREFIX};
use ebbwatt::verification::pending;
use ebbwatt::verification::verify;
use ebbwatt::verification::written::WrittenLibrary;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

mod common;

const CASES:   &str = "tests/cases/timing_from_dc.txt";
const LIBRARY: &str = "lib/ebbwatt_tt_025C_1v80.lib";
const PENDING: &str = "signoff/pending";
const CORNER:  &str = "tt_025C_1v80";
const COLUMNS: [&str; 8] = ["cell", "pin", "side", "output", "sense", "table", "slew_ns", "load_pf"];

const VDD:         f64 = 1.8;
const TEMPERATURE: f64 = 25.0;
const RAMP_START:  f64 = 0.1e-9;
const MAX_STEP:    f64 = 2.5e-12;

#[derive(Debug, Clone)]
struct Case {
    cell:   String,
    pin:    String,
    side:   String,
    output: String,
    sense:  String,
    table:  String,
    slew:   f64,
    load:   f64,
}

impl Case {
    fn output_rises(&self) -> bool {
        self.table == "cell_rise" || self.table == "rise_transition"
    }

    fn input_rises(&self) -> bool {
        self.output_rises() == (self.sense == "positive_unate")
    }

    fn key(&self) -> String {
        format!("miss:case:{}_{}_from_dc", self.cell, self.pin)
    }
}

// ----------------------------------------------------------------------------
// Case file
// ----------------------------------------------------------------------------

fn read_cases(path: &str) -> Result<Vec<Case>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"))?;
    let mut cases = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != COLUMNS.len() {
            bail!("{path} line {} has {} columns, not the {} of {}", number + 1, words.len(), COLUMNS.len(), COLUMNS.join(" "));
        }
        let number_in = |column: usize| -> Result<f64> {
            let value = words[column]
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value > 0.0)
                .with_context(|| format!("{path} line {}: {} `{}` is not a positive number", number + 1, COLUMNS[column], words[column]))?;
            Ok(value)
        };
        let case = Case {
            cell:   words[0].to_string(),
            pin:    words[1].to_string(),
            side:   words[2].to_string(),
            output: words[3].to_string(),
            sense:  words[4].to_string(),
            table:  words[5].to_string(),
            slew:   number_in(6)? * 1e-9,
            load:   number_in(7)? * 1e-12,
        };
        if !["cell_rise", "cell_fall", "rise_transition", "fall_transition"].contains(&case.table.as_str()) {
            bail!("{path} line {}: table {} is not a delay or transition table", number + 1, case.table);
        }
        if !["positive_unate", "negative_unate"].contains(&case.sense.as_str()) {
            bail!("{path} line {}: sense {} gives no single input edge", number + 1, case.sense);
        }
        cases.push(case);
    }
    if cases.is_empty() {
        bail!("{path} holds no case");
    }
    Ok(cases)
}

/// Levels of the side inputs, which must name every input but the case's pin exactly once.
fn side_levels(case: &Case, inputs: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut levels = BTreeMap::new();
    for term in case.side.split('&') {
        let (name, level) = match term.strip_prefix('!') {
            Some(name) => (name, 0.0),
            None => (term, VDD),
        };
        if name == case.pin || !inputs.iter().any(|input| input == name) {
            bail!("side {} of {} names {name}, which is not a side input", case.side, case.cell);
        }
        if levels.insert(name.to_string(), level).is_some() {
            bail!("side {} of {} names {name} twice", case.side, case.cell);
        }
    }
    if let Some(unset) = inputs.iter().find(|input| **input != case.pin && !levels.contains_key(*input)) {
        bail!("side {} of {} leaves {unset} unset", case.side, case.cell);
    }
    Ok(levels)
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// One instance whose input ramps over the full swing in slew/0.6, after the DC operating
/// point of the starting vector.
fn deck(case: &Case, kit: &Kit) -> Result<String> {
    let cell = kit.cell(&case.cell)?;
    if !cell.input_pins.contains(&case.pin) || !cell.output_pins.contains(&case.output) {
        bail!("{} has no arc from {} to {}", case.cell, case.pin, case.output);
    }
    let levels = side_levels(case, &cell.input_pins)?;

    let ramp = case.slew / 0.6;
    let (start, end) = if case.input_rises() { (0.0, VDD) } else { (VDD, 0.0) };
    let step = (case.slew / 40.0).min(MAX_STEP);
    let stop = RAMP_START + 10.0 * ramp + 2e-9;
    let (input_edge, output_edge) = (edge(case.input_rises()), edge(case.output_rises()));

    let mut text = format!(
        "* {} {} from the DC state with {}\n.lib \"{}\" {}\n.include \"{}\"\n.option scale=1e-6\n.temp {TEMPERATURE}\n\n",
        case.cell,
        case.pin,
        case.side,
        kit.models.display(),
        kit.model_section,
        kit.netlist.display()
    );
    for port in &cell.ports {
        let node = port.to_lowercase();
        let source = match port.as_str() {
            "VPWR" | "VPB" => format!("{VDD}"),
            "VGND" | "VNB" => "0".to_string(),
            _ if *port == case.pin => format!("PWL(0 {start} {RAMP_START:.6e} {start} {:.6e} {end})", RAMP_START + ramp),
            _ if *port == case.output => continue,
            _ => match levels.get(port) {
                Some(level) => format!("{level}"),
                None => bail!("{} port {port} is neither a supply, an input nor {}", case.cell, case.output),
            },
        };
        text += &format!("V{node} {node} 0 {source}\n");
    }
    let nodes: Vec<String> = cell.ports.iter().map(|port| port.to_lowercase()).collect();
    let (input, output) = (case.pin.to_lowercase(), case.output.to_lowercase());
    text += &format!("X1 {} {}\nCload {output} 0 {:.6e}\n\n", nodes.join(" "), cell.name, case.load);

    text += &format!(
        ".control\nset num_threads=1\noption reltol=1e-4\ntran {step:.6e} {stop:.6e} 0 {step:.6e}\n\
         meas tran delay trig v({input}) val={:.3} {input_edge}=1 targ v({output}) val={:.3} {output_edge}=1\n\
         meas tran at20 when v({output})={:.3} {output_edge}=1\n\
         meas tran at80 when v({output})={:.3} {output_edge}=1\n\
         quit\n.endc\n.end\n",
        0.5 * VDD,
        0.5 * VDD,
        0.2 * VDD,
        0.8 * VDD
    );
    Ok(text)
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Written and direct values of the case's table, in seconds.
fn run_case(case: &Case, library: &Path) -> Result<(f64, f64)> {
    let kit = Kit::open(&common::pdk_root(), "sky130A", CORNER)?;
    let text = deck(case, &kit)?;
    let printed = common::run_deck(&format!("from_dc_{}_{}.sp", case.cell, case.pin), &text)?;
    let value = |name: &str| printed.get(name).copied().with_context(|| format!("the {} deck printed no {name}", case.cell));
    let direct = if case.table.starts_with("cell_") { value("delay")? } else { (value("at80")? - value("at20")?).abs() };

    let cell = format!("{CELL_PREFIX}{}", case.cell);
    let written = WrittenLibrary::read(library)?
        .timing_table(&cell, &case.output, &case.pin, &case.sense, &case.table)?
        .at(case.slew, case.load)?;
    Ok((written, direct))
}

fn run_file(path: &str, library: &Path) -> Result<Vec<(Case, f64, f64)>> {
    let mut results = Vec::new();
    for case in read_cases(path)? {
        let (written, direct) = run_case(&case, library)?;
        results.push((case, written, direct));
    }
    Ok(results)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

// The written tables must start every edge from the DC state of its starting vector, as
// signoff's runs do. A miss stays listed in signoff/pending.
#[test]
fn edges_from_dc_against_the_written_tables() {
    let results = run_file(CASES, Path::new(LIBRARY)).unwrap_or_else(|error| panic!("{error:#}"));
    let rows = pending::check_file(Path::new(PENDING)).unwrap();
    let mut failures = Vec::new();
    for (case, written, direct) in results {
        let share = (written - direct).abs() / verify::timing_bound(direct);
        let figure = format!("{share:.2} of the bound");
        println!(
            "measured note: {} {} to {} {} when {} at {} ns and {} pF from DC: written {:.3} ps, direct {:.3} ps, {:+.2}%, {figure}",
            case.cell,
            case.pin,
            case.output,
            case.table,
            case.side,
            case.slew * 1e9,
            case.load * 1e12,
            written * 1e12,
            direct * 1e12,
            100.0 * (written - direct) / direct
        );
        if let Err(error) = pending::check_case(&rows, &case.key(), share, &figure) {
            failures.push(format!("{error:#}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn garbled_or_missing_case_fails() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("from_dc_cases");
    std::fs::create_dir_all(&folder).unwrap();
    let write = |name: &str, row: &str| {
        let path = folder.join(name);
        std::fs::write(&path, format!("# cell pin side output sense table slew_ns load_pf\n{row}\n")).unwrap();
        path.display().to_string()
    };
    let library = Path::new(LIBRARY);
    let error = |path: &str| format!("{:#}", run_file(path, library).unwrap_err());

    assert!(error("tests/cases/no_such_case.txt").contains("cannot read"));
    assert!(error(&write("empty.txt", "")).contains("no case"));

    let slew = error(&write("slew.txt", "a221oi_1 A1 A2&B1&!B2&!C1 Y negative_unate cell_rise 0.0.1 0.0005"));
    assert!(slew.contains("slew_ns"), "{slew}");
    let load = error(&write("load.txt", "a221oi_1 A1 A2&B1&!B2&!C1 Y negative_unate cell_rise 0.01 fF"));
    assert!(load.contains("load_pf"), "{load}");
    let table = error(&write("table.txt", "a221oi_1 A1 A2&B1&!B2&!C1 Y negative_unate rise_power 0.01 0.0005"));
    assert!(table.contains("rise_power"), "{table}");
    let sense = error(&write("sense.txt", "a221oi_1 A1 A2&B1&!B2&!C1 Y non_unate cell_rise 0.01 0.0005"));
    assert!(sense.contains("non_unate"), "{sense}");
    let columns = error(&write("columns.txt", "a221oi_1 A1 Y negative_unate cell_rise 0.01 0.0005"));
    assert!(columns.contains("7 columns"), "{columns}");

    let unset = error(&write("unset.txt", "a221oi_1 A1 A2&B1&!B2 Y negative_unate cell_rise 0.01 0.0005"));
    assert!(unset.contains("C1 unset"), "{unset}");
    let unknown = error(&write("unknown.txt", "mux2i_2 A0 !A1&!S&B Y negative_unate rise_transition 0.01 0.0005"));
    assert!(unknown.contains("names B"), "{unknown}");
}

#[test]
fn deck_follows_the_kit_port_order_and_the_edge_direction() {
    let kit = Kit::open(&common::pdk_root(), "sky130A", CORNER).unwrap();
    let cases = read_cases(CASES).unwrap();
    let text = deck(&cases[0], &kit).unwrap();
    assert!(text.contains("\nX1 a1 a2 b1 b2 c1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a221oi_1\n"), "{text}");
    assert!(text.contains("\nVa1 a1 0 PWL(0 1.8 "), "{text}");
    assert!(text.contains("\nVc1 c1 0 0\n") && text.contains("\nVb1 b1 0 1.8\n"), "{text}");
    assert!(text.contains("trig v(a1) val=0.900 fall=1 targ v(y) val=0.900 rise=1"), "{text}");

    let rising = Case { sense: "positive_unate".into(), ..cases[0].clone() };
    assert!(deck(&rising, &kit).unwrap().contains("\nVa1 a1 0 PWL(0 0 "));
}
