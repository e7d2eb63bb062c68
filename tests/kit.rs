// ============================================================================
// kit.rs : tests of kit files, Liberty header and index grids
// ============================================================================

use ebbwatt::kit::files::Kit;
use ebbwatt::kit::header::Header;
use ebbwatt::kit::liberty_reader::parse_liberty;
use std::fs;
use std::path::{Path, PathBuf};

const CORNER: &str = "tt_025C_1v80";

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

fn real_kit() -> Kit {
    Kit::open(&pdk_root(), "sky130A", CORNER).expect("sky130A kit under PDK_ROOT")
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn header_error(name: &str) -> String {
    format!("{:#}", Header::parse(&case(name)).expect_err("garbled header must fail"))
}

fn arc_names(kit: &Kit, cell: &str) -> Vec<(String, String)> {
    let cell = kit.cell(cell).unwrap();
    cell.arcs.iter().map(|arc| (arc.output.clone(), arc.related.clone())).collect()
}

fn pair(output: &str, related: &str) -> (String, String) {
    (output.to_string(), related.to_string())
}

// ----------------------------------------------------------------------------
// Real kit
// ----------------------------------------------------------------------------

#[test]
fn real_header_units_thresholds_and_waveform() {
    let header = real_kit().header().unwrap();

    assert_eq!(header.library_name, format!("sky130_fd_sc_hd__{CORNER}"));
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(header.time_scale().unwrap(), 1e-9);
    assert_eq!(header.cap_scale().unwrap(), 1e-12);

    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.input_threshold_pct_fall, 50.0);
    assert_eq!(header.output_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);

    assert_eq!(header.vdd(), 1.8);
    assert_eq!(header.operating_conditions.name, CORNER);
    assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
    assert!(header.voltage_map.contains(&("VGND".to_string(), 0.0)));

    let waveform = &header.driver_waveform;
    assert_eq!(waveform.name, "ramp");
    assert_eq!(waveform.slews.len(), 8);
    assert_eq!(waveform.voltages.len(), 3);
    assert_eq!(waveform.times.len(), 8);
    assert!(waveform.times.iter().all(|row| row.len() == 3));
}

#[test]
fn real_clkinv_8_grids_area_and_ports() {
    let cell = real_kit().cell("clkinv_8").unwrap();

    assert_eq!(cell.name, "sky130_fd_sc_hd__clkinv_8");
    assert!((cell.area - 5.98 * 2.72).abs() < 1e-9);
    assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(cell.input_pins, ["A"]);
    assert_eq!(cell.output_pins, ["Y"]);
    assert!(cell.subcircuit.starts_with(".subckt sky130_fd_sc_hd__clkinv_8 "));
    assert!(cell.subcircuit.trim_end().ends_with(".ends"));

    assert_eq!(cell.arcs.len(), 1);
    let arc = cell.arc("Y", "A").unwrap();
    let power = arc.power.as_ref().expect("power grid of Y<-A");
    assert_eq!((arc.timing.slews.len(), arc.timing.loads.len()), (7, 7));
    assert_eq!((power.slews.len(), power.loads.len()), (7, 7));
}

#[test]
fn real_xnor2_1_has_an_arc_from_each_input() {
    assert_eq!(arc_names(&real_kit(), "xnor2_1"), [pair("Y", "A"), pair("Y", "B")]);
}

#[test]
fn real_ebufn_4_has_the_enable_arc() {
    let arcs = arc_names(&real_kit(), "ebufn_4");
    assert_eq!(arcs.len(), 2);
    assert!(arcs.contains(&pair("Z", "A")));
    assert!(arcs.contains(&pair("Z", "TE_B")));
}

#[test]
fn real_full_library_parses() {
    let kit = real_kit();
    let library = parse_liberty(&fs::read_to_string(&kit.liberty).unwrap()).unwrap();
    assert_eq!(library.kind, "library");
    assert!(library.groups("cell").count() > 400);
}

// ----------------------------------------------------------------------------
// Missing inputs
// ----------------------------------------------------------------------------

#[test]
fn missing_kit_file_is_named() {
    let root = std::env::temp_dir().join(format!("ebbwatt_kit_missing_{}", std::process::id()));
    let reference = root.join("sky130A/libs.ref/sky130_fd_sc_hd");
    let combined = root.join("sky130A/libs.tech/combined");
    for folder in [&combined, &reference.join("spice"), &reference.join("lib"), &reference.join("lef")] {
        fs::create_dir_all(folder).unwrap();
    }
    fs::write(combined.join("sky130.lib.spice"), ".lib tt\n.endl tt\n").unwrap();
    fs::write(reference.join("spice/sky130_fd_sc_hd.spice"), "").unwrap();
    fs::write(reference.join("lef/sky130_fd_sc_hd.lef"), "").unwrap();

    let error = format!("{:#}", Kit::open(&root, "sky130A", CORNER).unwrap_err());
    fs::remove_dir_all(&root).unwrap();
    assert!(error.contains("sky130_fd_sc_hd__tt_025C_1v80.lib"), "{error}");
    assert!(error.contains("missing"), "{error}");
}

#[test]
fn unknown_kit_name_is_named() {
    let error = format!("{:#}", Kit::open(&pdk_root(), "nokit", CORNER).unwrap_err());
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn unknown_cell_is_named() {
    let error = format!("{:#}", real_kit().cell("nocell_1").unwrap_err());
    assert!(error.contains("nocell_1"), "{error}");
}

#[test]
fn absent_arc_names_cell_and_pins() {
    let cell = real_kit().cell("clkinv_8").unwrap();
    let error = format!("{:#}", cell.arc("Y", "B").unwrap_err());
    assert!(error.contains("clkinv_8") && error.contains("from B to Y"), "{error}");
}

// ----------------------------------------------------------------------------
// Garbled headers
// ----------------------------------------------------------------------------

#[test]
fn small_header_reads() {
    let header = Header::parse(&case("small_header.lib")).unwrap();
    assert_eq!(header.library_name, "small_tt");
    assert_eq!(header.nom_voltage, 1.8);
    assert_eq!(header.driver_waveform.times, [vec![0.0, 0.005, 0.01], vec![0.0, 0.75, 1.5]]);
}

#[test]
fn garbled_header_without_time_unit_fails() {
    let error = header_error("garbled_header.lib");
    assert!(error.contains("line 2") && error.contains("time_unit"), "{error}");
}

#[test]
fn garbled_number_fails_with_its_line() {
    let error = header_error("garbled_number.lib");
    assert!(error.contains("line 31") && error.contains("1.8.0"), "{error}");
}

#[test]
fn garbled_brace_fails_with_the_open_group() {
    let error = header_error("garbled_brace.lib");
    assert!(error.contains("operating_conditions") && error.contains("line 12"), "{error}");

    let error = format!("{:#}", parse_liberty(&case("garbled_brace.lib")).unwrap_err());
    assert!(error.contains("operating_conditions") && error.contains("line 12"), "{error}");
}
