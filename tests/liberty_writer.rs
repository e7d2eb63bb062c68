// ============================================================================
// liberty_writer.rs : writer refusals on pins and tables
// ============================================================================

use ebbwatt::kit::header::Header;
use ebbwatt::library::liberty::{write_library, CellModel, InputPin, LeakageGroup};

fn header() -> Header {
    Header::parse(&std::fs::read_to_string("tests/cases/small_header.lib").unwrap()).unwrap()
}

fn cell(rise: f64, fall: f64, max_transition: f64) -> CellModel {
    CellModel {
        name: "sky130_fd_sc_hd__demo".into(),
        area: 1.0,
        leakage: vec![LeakageGroup { when: "A".into(), value: 0.004 }, LeakageGroup { when: "!A".into(), value: 0.002 }],
        inputs: vec![InputPin { name: "A".into(), rise_capacitance: rise, fall_capacitance: fall, max_transition }],
        outputs: vec![],
    }
}

#[test]
fn input_pin_values_must_be_positive_numbers() {
    let write = |model: CellModel| write_library("tt_025C_1v80", &header(), &[model], "ebbwatt lib", &[]);
    let text = write(cell(0.0017, 0.0018, 1.5)).unwrap();
    assert!(text.contains("rise_capacitance : 0.0017") && text.contains("fall_capacitance : 0.0018"), "{text}");
    for (rise, fall, transition) in [(f64::NAN, 0.0018, 1.5), (0.0017, f64::NAN, 1.5), (0.0017, 0.0018, f64::NAN), (0.0, 0.0018, 1.5), (0.0017, -1e-9, 1.5)] {
        let error = format!("{:#}", write(cell(rise, fall, transition)).unwrap_err());
        assert!(error.contains("pin A has no positive capacitance"), "{error}");
    }
}

#[test]
fn header_notes_are_comment_lines_and_may_not_close_one() {
    let notes = vec!["Nine-run library, not verified by held-out runs.".to_string()];
    let text = write_library("tt_025C_1v80", &header(), &[cell(0.0017, 0.0018, 1.5)], "ebbwatt lib --nine-runs", &notes).unwrap();
    assert_eq!(text.lines().nth(2), Some("/* Nine-run library, not verified by held-out runs. */"));
    let bad = vec!["closes */ early".to_string()];
    assert!(write_library("tt_025C_1v80", &header(), &[cell(0.0017, 0.0018, 1.5)], "ebbwatt lib", &bad).is_err());
}
