// ============================================================================
// cross_check.rs : written library energies against a second ngspice deck
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use ebbwatt::liberty_reader::parse_liberty;
use ebbwatt::written::WrittenLibrary;
use std::ops::Range;
use std::path::Path;
use std::sync::OnceLock;

mod common;

const LIBRARY: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";
const CELL:    &str = "sky130_fd_sc_hd__clkinv_8";
const OUTPUT:  &str = "Y";
const RELATED: &str = "A";

// second deck point, in SI units
const VDD:     f64   = 1.8;
const SLEW:    f64   = 0.1224745e-9;
const LOAD:    f64   = 0.0262825e-12;

/// Internal energy of one toggle each way, in joules.
#[derive(Debug, Clone, Copy)]
struct Toggles {
    output_falls: f64,
    output_rises: f64,
}

// ----------------------------------------------------------------------------
// Second deck
// ----------------------------------------------------------------------------

fn run_second_deck() -> Result<Toggles> {
    let values = common::run_deck("clkinv_8_energy.sp", &common::case_deck("clkinv_8_energy.sp")?)?;
    let charge = |name: &str| -> Result<f64> {
        values.get(name).copied().ok_or_else(|| anyhow!("second deck printed no {name}"))
    };

    // Sources report current into their plus node, so delivered energy is -V * charge.
    Ok(Toggles {
        output_falls: -VDD * (charge("qdd_up")? + charge("qwell_up")?),
        output_rises: -VDD * (charge("qdd_dn")? + charge("qwell_dn")?) - LOAD * VDD * VDD,
    })
}

fn second_deck() -> Result<Toggles> {
    static DECK: OnceLock<Result<Toggles, String>> = OnceLock::new();
    DECK.get_or_init(|| run_second_deck().map_err(|error| format!("{error:#}")))
        .clone()
        .map_err(|error| anyhow!(error))
}

// ----------------------------------------------------------------------------
// Written library
// ----------------------------------------------------------------------------

fn read_library(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the written library {} (run `make lib` first)", path.display()))
}

/// Energies of the clkinv_8 power tables at the second deck's point, in joules, read
/// back and interpolated as every check of the written library does.
fn written_energies(text: &str) -> Result<Toggles> {
    let library = WrittenLibrary::parse(text).context("written library does not parse")?;
    let at = |kind: &str| -> Result<f64> {
        library.power_table(CELL, OUTPUT, RELATED, "", kind)?.at(SLEW, LOAD)
    };
    Ok(Toggles { output_falls: at("fall_power")?, output_rises: at("rise_power")? })
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Written and second deck energies when both toggles agree within 2% or 0.2 fJ.
fn cross_check(text: &str) -> Result<(Toggles, Toggles)> {
    let written = written_energies(text)?;
    let deck = second_deck()?;

    let mut failures = Vec::new();
    let pairs = [
        ("fall", "fall_power", written.output_falls, deck.output_falls),
        ("rise", "rise_power", written.output_rises, deck.output_rises),
    ];
    for (edge, kind, library, second) in pairs {
        let bound = (0.02 * second.abs()).max(0.2e-15);
        if (library - second).abs() > bound {
            failures.push(format!(
                "output {edge}: written library {kind} {library:.6e} J, second deck {second:.6e} J, bound {bound:.3e} J"
            ));
        }
    }
    if !failures.is_empty() {
        bail!("{CELL} {OUTPUT}<-{RELATED} at {SLEW:e} s and {LOAD:e} F: {}", failures.join("; "));
    }
    Ok((written, deck))
}

// ----------------------------------------------------------------------------
// Faulted copies
// ----------------------------------------------------------------------------

/// Bytes of the clkinv_8 internal_power group, from the start of its line through its closing brace.
fn power_group_span(text: &str) -> Range<usize> {
    let library = parse_liberty(text).unwrap();
    let cell = library.groups("cell").find(|cell| cell.name() == Some(CELL)).unwrap();
    let pin = cell.groups("pin").find(|pin| pin.name() == Some(OUTPUT)).unwrap();
    let line = pin.groups("internal_power").next().unwrap().line;
    let start: usize = text.split_inclusive('\n').take(line - 1).map(str::len).sum();

    let mut depth = 0;
    for (offset, byte) in text.bytes().enumerate().skip(start) {
        match byte {
            b'{' => depth += 1,
            b'}' if depth == 1 => return start..offset + 1,
            b'}' => depth -= 1,
            _ => {}
        }
    }
    panic!("internal_power group at line {line} has no closing brace");
}

fn edit_power_group(text: &str, edit: impl Fn(&str) -> String) -> String {
    let span = power_group_span(text);
    let copy = format!("{}{}{}", &text[..span.start], edit(&text[span.clone()]), &text[span.end..]);
    assert_ne!(copy, text, "faulted copy is the same as the written library");
    copy
}

fn exchange_tables(group: &str) -> String {
    group.replace("rise_power", "\u{0}").replace("fall_power", "rise_power").replace('\u{0}', "fall_power")
}

/// Scales the numbers of every values attribute, leaving the indexes alone.
fn scale_values(group: &str, factor: f64) -> String {
    let delimiter = |character: char| character.is_whitespace() || "\"(),;\\".contains(character);
    let mut out = String::new();
    let mut rest = group;
    while let Some(at) = rest.find("values") {
        let end = at + rest[at..].find(';').expect("values attribute ends with `;`");
        out.push_str(&rest[..at]);

        let mut token = String::new();
        for character in rest[at..end].chars().chain(std::iter::once(';')) {
            if !delimiter(character) {
                token.push(character);
                continue;
            }
            match token.parse::<f64>() {
                Ok(value) => out.push_str(&format!("{:e}", value * factor)),
                Err(_) => out.push_str(&token),
            }
            token.clear();
            out.push(character);
        }
        rest = &rest[end + 1..];
    }
    out.push_str(rest);
    out
}

fn comparison_error(text: &str) -> String {
    let error = format!("{:#}", cross_check(text).expect_err("faulted copy must fail the cross-check"));
    assert!(error.contains("written library") && error.contains("second deck"), "{error}");
    error
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[test]
#[ignore = "clkinv_8 A is left out of the written library; listed in signoff/pending as measure:cross_check"]
fn clkinv_8_internal_energy_at_one_point() {
    let text = read_library(Path::new(LIBRARY)).unwrap_or_else(|error| panic!("{error:#}"));
    let (written, deck) = cross_check(&text).unwrap_or_else(|error| panic!("{error:#}"));

    println!("output fall: written {:.6e} J, second deck {:.6e} J", written.output_falls, deck.output_falls);
    println!("output rise: written {:.6e} J, second deck {:.6e} J", written.output_rises, deck.output_rises);
}

#[test]
#[ignore = "clkinv_8 A is left out of the written library; listed in signoff/pending as measure:cross_check"]
fn writer_faults_fail_the_cross_check() {
    let text = read_library(Path::new(LIBRARY)).unwrap_or_else(|error| panic!("{error:#}"));
    cross_check(&text).unwrap_or_else(|error| panic!("unfaulted library: {error:#}"));

    let exchanged = comparison_error(&edit_power_group(&text, exchange_tables));
    println!("exchanged tables: {exchanged}");

    let scaled = comparison_error(&edit_power_group(&text, |group| scale_values(group, 1e-3)));
    println!("values scaled by 1e-3: {scaled}");
}

#[test]
fn missing_library_is_named() {
    let path = Path::new("build/lib/tt_025C_1v80/no_such_library.lib");
    let error = format!("{:#}", read_library(path).unwrap_err());
    println!("missing file: {error}");
    assert!(error.contains("no_such_library.lib") && error.contains("make lib"), "{error}");
}

#[test]
#[ignore = "clkinv_8 A is left out of the written library; listed in signoff/pending as measure:cross_check"]
fn library_without_the_power_group_is_named() {
    let text = read_library(Path::new(LIBRARY)).unwrap_or_else(|error| panic!("{error:#}"));
    let copy = edit_power_group(&text, |_| String::new());

    let error = format!("{:#}", cross_check(&copy).unwrap_err());
    println!("without the group: {error}");
    assert!(error.contains("internal_power") && error.contains(CELL), "{error}");
}
