// ============================================================================
// a221oi_1.rs : a221oi_1 C1 delay and energies against a second deck
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use ebbwatt::kit::liberty_reader::{parse_liberty, Group};
use ebbwatt::verification::written::WrittenLibrary;
use std::ops::Range;
use std::sync::OnceLock;

mod common;

const DECK:    &str = "a221oi_1_energy.sp";
const CELL:    &str = "sky130_fd_sc_hd__a221oi_1";
const VDD:     f64  = 1.8;

// Slew index 4 and load index 2 of the kit's grid, a point that no fit uses
const SLEW: f64 = 0.122474e-9;
const LOAD: f64 = 0.00239486e-12;

/// Side states of the deck's instances 1 to 9, as the written library's `when`.
const SIDE_STATES: [&str; 9] = [
    "!A1&!A2&!B1&!B2",
    "A1&!A2&!B1&!B2",
    "!A1&A2&!B1&!B2",
    "!A1&!A2&B1&!B2",
    "A1&!A2&B1&!B2",
    "!A1&A2&B1&!B2",
    "!A1&!A2&!B1&B2",
    "A1&!A2&!B1&B2",
    "!A1&A2&!B1&B2",
];

/// The side state whose output rise the deck's comment names as the slowest.
const SLOWEST: &str = "A1&!A2&B1&!B2";

/// C1 falling gives Y rising, so the timing group is negative_unate and the delay compared
/// is cell_rise, which depends on the side state far more than cell_fall does.
const TIMING_SENSE: &str = "negative_unate";
const DELAY_TABLE:  &str = "cell_rise";

/// Delay of the output rise from DC and internal energy of each toggle, in seconds and joules.
#[derive(Debug, Clone, Copy)]
struct Values {
    rise_delay:   f64,
    output_falls: f64,
    output_rises: f64,
}

#[derive(Debug, Clone)]
struct SideState {
    when:   &'static str,
    values: Values,
}

fn delay_bound(delay: f64) -> f64 {
    (0.05 * delay.abs()).max(2e-12)
}

// The power tables hold a prediction, which the held-out gate allows 5% or 1 fJ off a
// direct run, so that is the bound here.
fn energy_bound(energy: f64) -> f64 {
    (0.05 * energy.abs()).max(1e-15)
}

// ----------------------------------------------------------------------------
// Second deck
// ----------------------------------------------------------------------------

fn run_second_deck() -> Result<Vec<SideState>> {
    let printed = common::run_deck(DECK, &common::case_deck(DECK)?)?;
    let value = |name: String| -> Result<f64> {
        printed.get(&name).copied().ok_or_else(|| anyhow!("second deck printed no {name}"))
    };

    // Sources report current into their plus node, so delivered energy is -V * charge.
    let load_energy = LOAD * VDD * VDD;
    let mut states = Vec::new();
    for (index, when) in SIDE_STATES.iter().enumerate() {
        let state = index + 1;
        let input_rises = -VDD * (value(format!("qdd_up{state}"))? + value(format!("qwell_up{state}"))?);
        let input_falls = -VDD * (value(format!("qdd_dn{state}"))? + value(format!("qwell_dn{state}"))?);
        let values = Values {
            rise_delay:   value(format!("rise{state}"))?,
            output_falls: input_rises,
            output_rises: input_falls - load_energy,
        };
        states.push(SideState { when, values });
    }
    Ok(states)
}

fn second_deck() -> Result<Vec<SideState>> {
    static DECK_RUN: OnceLock<Result<Vec<SideState>, String>> = OnceLock::new();
    let run = DECK_RUN.get_or_init(|| run_second_deck().map_err(|error| format!("{error:#}")));
    run.clone().map_err(|error| anyhow!(error))
}

/// The state with the longest output rise; a tie keeps the first.
fn slowest(states: &[SideState]) -> &SideState {
    let mut worst = &states[0];
    for state in &states[1..] {
        if state.values.rise_delay > worst.values.rise_delay {
            worst = state;
        }
    }
    worst
}

// ----------------------------------------------------------------------------
// Written library
// ----------------------------------------------------------------------------

/// The written library, or the merged one where the verify step left a221oi_1's energy out.
fn read_library() -> String {
    let path = common::library_with_energy_of("a221oi_1");
    std::fs::read_to_string(&path)
        .with_context(|| format!("cannot read the written library {} (run `make lib` first)", path.display()))
        .unwrap_or_else(|error| panic!("{error:#}"))
}

/// The worst C1 delay over all side states and one state's power tables at the deck's point,
/// interpolated as every check of the written library does.
fn written_values(when: &str, text: &str) -> Result<Values> {
    let library = WrittenLibrary::parse(text).context("written library does not parse")?;
    let rise_delay = library.timing_table(CELL, "Y", "C1", TIMING_SENSE, DELAY_TABLE)?.at(SLEW, LOAD)?;
    let power = |kind: &str| -> Result<f64> { library.power_table(CELL, "Y", "C1", when, kind)?.at(SLEW, LOAD) };
    Ok(Values { rise_delay, output_falls: power("fall_power")?, output_rises: power("rise_power")? })
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// Written values and the deck's slowest side state when all three agree within their bounds.
fn cross_check(text: &str) -> Result<(Values, Values)> {
    let states = second_deck()?;
    let state = slowest(&states);
    let written = written_values(state.when, text)?;
    let deck = state.values;

    let mut failures = Vec::new();
    let rows = [
        (DELAY_TABLE,  written.rise_delay,   deck.rise_delay,   delay_bound(deck.rise_delay),    "s"),
        ("fall_power", written.output_falls, deck.output_falls, energy_bound(deck.output_falls), "J"),
        ("rise_power", written.output_rises, deck.output_rises, energy_bound(deck.output_rises), "J"),
    ];
    for (kind, library, second, bound, unit) in rows {
        if (library - second).abs() > bound {
            failures.push(format!(
                "{kind}: written library {library:.6e} {unit}, second deck {second:.6e} {unit}, bound {bound:.3e} {unit}"
            ));
        }
    }
    if !failures.is_empty() {
        bail!("{CELL} Y<-C1 when \"{}\" at {SLEW:e} s and {LOAD:e} F: {}", state.when, failures.join("; "));
    }
    Ok((written, deck))
}

// ----------------------------------------------------------------------------
// Faulted copies
// ----------------------------------------------------------------------------

/// Bytes of the group that starts on `line`, from the start of that line through its closing brace.
fn group_span(text: &str, line: usize) -> Range<usize> {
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
    panic!("group at line {line} has no closing brace");
}

fn output_pin(library: &Group) -> &Group {
    let cell = library.groups("cell").find(|cell| cell.name() == Some(CELL)).unwrap();
    cell.groups("pin").find(|pin| pin.name() == Some("Y")).unwrap()
}

fn power_group_line(text: &str, when: &str) -> usize {
    let library = parse_liberty(text).unwrap();
    let pin = output_pin(&library);
    let group = pin
        .groups("internal_power")
        .find(|group| group.text("related_pin").ok() == Some("C1") && group.text("when").unwrap_or("") == when)
        .unwrap();
    group.line
}

fn delay_table_line(text: &str) -> usize {
    let library = parse_liberty(text).unwrap();
    let pin = output_pin(&library);
    let timing = pin
        .groups("timing")
        .find(|group| {
            group.text("related_pin").ok() == Some("C1") && group.text("timing_sense").ok() == Some(TIMING_SENSE)
        })
        .unwrap();
    let table = timing.groups(DELAY_TABLE).next().unwrap();
    table.line
}

fn edit_group(text: &str, line: usize, edit: impl Fn(&str) -> String) -> String {
    let span = group_span(text, line);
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
fn a221oi_1_slowest_side_state_is_the_one_the_deck_names() {
    let states = second_deck().unwrap_or_else(|error| panic!("{error:#}"));
    for state in &states {
        println!("{:<16} output rise {:.2} ps", state.when, state.values.rise_delay * 1e12);
    }
    assert_eq!(slowest(&states).when, SLOWEST);
}

#[test]
fn a221oi_1_slowest_state_picked_in_both_orders() {
    let state = |when, rise_delay| SideState {
        when,
        values: Values { rise_delay, output_falls: 0.0, output_rises: 0.0 },
    };
    let forward = [state("first", 1e-10), state("second", 2e-10)];
    let reverse = [state("first", 2e-10), state("second", 1e-10)];
    assert_eq!(slowest(&forward).when, "second");
    assert_eq!(slowest(&reverse).when, "first");
}

#[test]
fn a221oi_1_delay_and_energy_at_one_point() {
    let text = read_library();
    let (written, deck) = cross_check(&text).unwrap_or_else(|error| panic!("{error:#}"));

    let share = |library: f64, second: f64, bound: f64| (library - second).abs() / bound;
    println!(
        "{DELAY_TABLE}: written {:.6e} s, second deck {:.6e} s, {:.2} of the bound",
        written.rise_delay,
        deck.rise_delay,
        share(written.rise_delay, deck.rise_delay, delay_bound(deck.rise_delay))
    );
    println!(
        "output fall: written {:.6e} J, second deck {:.6e} J, {:.2} of the bound",
        written.output_falls,
        deck.output_falls,
        share(written.output_falls, deck.output_falls, energy_bound(deck.output_falls))
    );
    println!(
        "output rise: written {:.6e} J, second deck {:.6e} J, {:.2} of the bound",
        written.output_rises,
        deck.output_rises,
        share(written.output_rises, deck.output_rises, energy_bound(deck.output_rises))
    );
}

#[test]
fn a221oi_1_faulted_copies_fail_the_cross_check() {
    let text = read_library();
    cross_check(&text).unwrap_or_else(|error| panic!("unfaulted library: {error:#}"));

    let exchanged = comparison_error(&edit_group(&text, power_group_line(&text, SLOWEST), exchange_tables));
    println!("exchanged tables: {exchanged}");
    assert!(exchanged.contains("rise_power") && exchanged.contains("fall_power"), "{exchanged}");
    assert!(!exchanged.contains(DELAY_TABLE), "{exchanged}");

    let doubled = comparison_error(&edit_group(&text, delay_table_line(&text), |table| scale_values(table, 2.0)));
    println!("{DELAY_TABLE} doubled: {doubled}");
    assert!(doubled.contains(DELAY_TABLE) && !doubled.contains("_power"), "{doubled}");
}

#[test]
fn a221oi_1_library_without_the_power_group_is_named() {
    let text = read_library();
    let copy = edit_group(&text, power_group_line(&text, SLOWEST), |_| String::new());

    let error = format!("{:#}", cross_check(&copy).unwrap_err());
    println!("without the group: {error}");
    assert!(error.contains("internal_power") && error.contains(CELL) && error.contains(SLOWEST), "{error}");
}
