// ============================================================================
// cross_check.rs : written library energies against a second ngspice deck
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use ebbwatt::kit::liberty_reader::parse_liberty;
use ebbwatt::verification::written::WrittenLibrary;
use std::ops::Range;
use std::path::Path;
use std::sync::OnceLock;

mod common;

const VDD:     f64  = 1.8;

/// One internal_power group and the second deck that simulates it at one point, in SI units.
struct Case {
    cell:    &'static str,
    output:  &'static str,
    related: &'static str,
    when:    &'static str,
    deck:    &'static str,
    slew:    f64,
    load:    f64,
    /// The output rises when the related input rises.
    positive: bool,
    /// Largest difference allowed between the written and the second deck's energy.
    bound:   fn(f64) -> f64,
}

// clkinv_8's table held the swept energies when this case was set, hence 2% or 0.2 fJ.
// It now holds the stage model's prediction, and the same bound still applies here.
const CLKINV_8: Case = Case {
    cell:     "sky130_fd_sc_hd__clkinv_8",
    output:   "Y",
    related:  "A",
    when:     "",
    deck:     "clkinv_8_energy.sp",
    slew:     0.1224745e-9,
    load:     0.0262825e-12,
    positive: false,
    bound:    |energy| (0.02 * energy.abs()).max(0.2e-15),
};

// xnor2_1's tables hold the surrogate's prediction, which the held-out gate allows 5% or
// 1 fJ off a direct run, so that is the bound here. It still fails a factor of 2, an
// exchange of rise_power and fall_power or a unit error, which is what this check is for.
const XNOR2_1: Case = Case {
    cell:     "sky130_fd_sc_hd__xnor2_1",
    output:   "Y",
    related:  "A",
    when:     "B",
    deck:     "xnor2_1_energy.sp",
    slew:     0.0531329e-9,
    load:     0.0134283e-12,
    positive: true,
    bound:    |energy| (0.05 * energy.abs()).max(1e-15),
};

/// Internal energy of one toggle each way, in joules.
#[derive(Debug, Clone, Copy)]
struct Toggles {
    output_falls: f64,
    output_rises: f64,
}

// ----------------------------------------------------------------------------
// Second deck
// ----------------------------------------------------------------------------

fn run_second_deck(case: &Case) -> Result<Toggles> {
    let values = common::run_deck(case.deck, &common::case_deck(case.deck)?)?;
    let charge = |name: &str| -> Result<f64> {
        values.get(name).copied().ok_or_else(|| anyhow!("second deck printed no {name}"))
    };

    // Sources report current into their plus node, so delivered energy is -V * charge.
    let load_energy = case.load * VDD * VDD;
    let input_rises = -VDD * (charge("qdd_up")? + charge("qwell_up")?);
    let input_falls = -VDD * (charge("qdd_dn")? + charge("qwell_dn")?);
    Ok(if case.positive {
        Toggles { output_rises: input_rises - load_energy, output_falls: input_falls }
    } else {
        Toggles { output_falls: input_rises, output_rises: input_falls - load_energy }
    })
}

fn second_deck(case: &Case) -> Result<Toggles> {
    static DECKS: OnceLock<std::sync::Mutex<Vec<(&'static str, Result<Toggles, String>)>>> = OnceLock::new();
    let decks = DECKS.get_or_init(Default::default);
    let mut decks = decks.lock().unwrap();
    if !decks.iter().any(|(deck, _)| *deck == case.deck) {
        decks.push((case.deck, run_second_deck(case).map_err(|error| format!("{error:#}"))));
    }
    let (_, result) = decks.iter().find(|(deck, _)| *deck == case.deck).unwrap();
    result.clone().map_err(|error| anyhow!(error))
}

// ----------------------------------------------------------------------------
// Written library
// ----------------------------------------------------------------------------

fn read_library(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the written library {} (run `make lib` first)", path.display()))
}

/// Energies of the case's power tables at the second deck's point, in joules, read back
/// and interpolated as every check of the written library does.
fn written_energies(case: &Case, text: &str) -> Result<Toggles> {
    let library = WrittenLibrary::parse(text).context("written library does not parse")?;
    let at = |kind: &str| -> Result<f64> {
        library.power_table(case.cell, case.output, case.related, case.when, kind)?.at(case.slew, case.load)
    };
    Ok(Toggles { output_falls: at("fall_power")?, output_rises: at("rise_power")? })
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Written and second deck energies when both toggles agree within the case's bound.
fn cross_check(case: &Case, text: &str) -> Result<(Toggles, Toggles)> {
    let written = written_energies(case, text)?;
    let deck = second_deck(case)?;

    let mut failures = Vec::new();
    let pairs = [
        ("fall", "fall_power", written.output_falls, deck.output_falls),
        ("rise", "rise_power", written.output_rises, deck.output_rises),
    ];
    for (edge, kind, library, second) in pairs {
        let bound = (case.bound)(second);
        if (library - second).abs() > bound {
            failures.push(format!(
                "output {edge}: written library {kind} {library:.6e} J, second deck {second:.6e} J, bound {bound:.3e} J"
            ));
        }
    }
    if !failures.is_empty() {
        bail!(
            "{} {}<-{} when \"{}\" at {:e} s and {:e} F: {}",
            case.cell,
            case.output,
            case.related,
            case.when,
            case.slew,
            case.load,
            failures.join("; ")
        );
    }
    Ok((written, deck))
}

// ----------------------------------------------------------------------------
// Faulted copies
// ----------------------------------------------------------------------------

/// Bytes of the case's internal_power group, from the start of its line through its closing brace.
fn power_group_span(case: &Case, text: &str) -> Range<usize> {
    let library = parse_liberty(text).unwrap();
    let cell = library.groups("cell").find(|cell| cell.name() == Some(case.cell)).unwrap();
    let pin = cell.groups("pin").find(|pin| pin.name() == Some(case.output)).unwrap();
    let line = pin
        .groups("internal_power")
        .find(|group| {
            group.text("related_pin").ok() == Some(case.related) && group.text("when").unwrap_or("") == case.when
        })
        .unwrap()
        .line;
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

fn edit_power_group(case: &Case, text: &str, edit: impl Fn(&str) -> String) -> String {
    let span = power_group_span(case, text);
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

fn comparison_error(case: &Case, text: &str) -> String {
    let error = format!("{:#}", cross_check(case, text).expect_err("faulted copy must fail the cross-check"));
    assert!(error.contains("written library") && error.contains("second deck"), "{error}");
    error
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

/// The written library, or the merged one where the verify step left the case's energy out.
fn library_of(case: &Case) -> String {
    let short = case.cell.strip_prefix("sky130_fd_sc_hd__").unwrap();
    let path = common::library_with_energy_of(short);
    println!("library read: {}", path.display());
    read_library(&path).unwrap_or_else(|error| panic!("{error:#}"))
}

fn internal_energy_at_one_point(case: &Case) {
    let text = library_of(case);
    let (written, deck) = cross_check(case, &text).unwrap_or_else(|error| panic!("{error:#}"));

    println!("output fall: written {:.6e} J, second deck {:.6e} J", written.output_falls, deck.output_falls);
    println!("output rise: written {:.6e} J, second deck {:.6e} J", written.output_rises, deck.output_rises);
}

fn writer_faults_fail(case: &Case) {
    let text = library_of(case);
    cross_check(case, &text).unwrap_or_else(|error| panic!("unfaulted library: {error:#}"));

    let exchanged = comparison_error(case, &edit_power_group(case, &text, exchange_tables));
    println!("exchanged tables: {exchanged}");

    let scaled = comparison_error(case, &edit_power_group(case, &text, |group| scale_values(group, 1e-3)));
    println!("values scaled by 1e-3: {scaled}");
}

fn missing_group_is_named(case: &Case) {
    let text = library_of(case);
    let copy = edit_power_group(case, &text, |_| String::new());

    let error = format!("{:#}", cross_check(case, &copy).unwrap_err());
    println!("without the group: {error}");
    assert!(error.contains("internal_power") && error.contains(case.cell), "{error}");
}

#[test]
fn xnor2_1_internal_energy_at_one_point() {
    internal_energy_at_one_point(&XNOR2_1);
}

#[test]
fn xnor2_1_writer_faults_fail_the_cross_check() {
    writer_faults_fail(&XNOR2_1);
}

#[test]
fn xnor2_1_library_without_the_power_group_is_named() {
    missing_group_is_named(&XNOR2_1);
}

#[test]
fn clkinv_8_internal_energy_at_one_point() {
    internal_energy_at_one_point(&CLKINV_8);
}

#[test]
fn writer_faults_fail_the_cross_check() {
    writer_faults_fail(&CLKINV_8);
}

#[test]
fn library_without_the_power_group_is_named() {
    missing_group_is_named(&CLKINV_8);
}

#[test]
fn missing_library_is_named() {
    let path = Path::new("build/lib/tt_025C_1v80/no_such_library.lib");
    let error = format!("{:#}", read_library(path).unwrap_err());
    println!("missing file: {error}");
    assert!(error.contains("no_such_library.lib") && error.contains("make lib"), "{error}");
}
