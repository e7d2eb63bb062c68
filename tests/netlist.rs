// ============================================================================
// netlist.rs : tests of stages, split copies and sizing
// ============================================================================

use ebbwatt::simulation::netlist::{
    parse_subcircuit, scale_pmos_length, split_ports, split_text, stages, subcircuit_text,
    Channel, Stage, Subcircuit, GROUND, POWER,
};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::sync::OnceLock;

mod common;

const NETLIST: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const SUPPLIES: [&str; 2] = [POWER, GROUND];
const VDD: f64 = 1.8;


fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The `.subckt ... .ends` block of a cell in the kit netlist.
fn kit_text(cell: &str) -> String {
    static TEXT: OnceLock<String> = OnceLock::new();
    let netlist = TEXT.get_or_init(|| {
        let path = common::pdk_root().join(NETLIST);
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    });
    let header = format!(".subckt sky130_fd_sc_hd__{cell} ");
    let start = netlist.find(&header).unwrap_or_else(|| panic!("{cell} is not in the kit netlist"));
    let end = start + netlist[start..].find(".ends").unwrap() + ".ends".len();
    format!("{}\n", &netlist[start..end])
}

fn kit_cell(cell: &str) -> Subcircuit {
    parse_subcircuit(&kit_text(cell)).unwrap()
}

fn members(found: &[Stage]) -> Vec<Vec<usize>> {
    found.iter().map(|stage| stage.devices.clone()).collect()
}

fn outputs(found: &[Stage]) -> Vec<Vec<&str>> {
    found.iter().map(|stage| stage.outputs.iter().map(String::as_str).collect()).collect()
}

fn parse_error(text: &str) -> String {
    format!("{:#}", parse_subcircuit(text).expect_err("subcircuit must be refused"))
}

/// The kit text of xnor2_1 with `edit` applied to the line of device `device`.
fn xnor2_edited(device: &str, edit: impl Fn(&str) -> String) -> String {
    let prefix = format!("{device} ");
    kit_text("xnor2_1")
        .lines()
        .map(|line| if line.starts_with(&prefix) { edit(line) } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
}

/// Original and split copy of a kit cell in one case deck, with the split copy's stage
/// meters and their charge over each window (name, from, to) filled in.
struct SideBySide {
    values: BTreeMap<String, f64>,
    stages: usize,
}

impl SideBySide {
    fn run(cell: &str, deck: &str, windows: &[(&str, &str, &str)]) -> SideBySide {
        let original_text = kit_text(cell);
        let original = parse_subcircuit(&original_text).unwrap();
        let found = stages(&original, &SUPPLIES);

        let mut nodes = Vec::new();
        let mut meters = Vec::new();
        let mut measures = Vec::new();
        for stage in 0..found.len() {
            nodes.push(format!("sp{stage} sg{stage}"));
            meters.push(format!("Vmp{stage} vdd_b sp{stage} 0"));
            meters.push(format!("Vmg{stage} sg{stage} 0 0"));
            for (window, from, to) in windows {
                measures.push(format!("meas tran qp{stage}_{window} integ i(Vmp{stage}) from={from} to={to}"));
                measures.push(format!("meas tran qg{stage}_{window} integ i(Vmg{stage}) from={from} to={to}"));
            }
        }

        let text = common::case_deck(deck)
            .unwrap()
            .replace("@ORIGINAL@", original_text.trim_end())
            .replace("@SPLIT@", split_text(&original, &found).trim_end())
            .replace("@SPLIT_NODES@", &nodes.join(" "))
            .replace("@METERS@", &meters.join("\n"))
            .replace("@MEASURES@", &measures.join("\n"));
        let values = common::run_deck(deck, &text).unwrap();
        SideBySide { values, stages: found.len() }
    }

    fn value(&self, key: &str) -> f64 {
        *self.values.get(key).unwrap_or_else(|| panic!("ngspice printed no {key}"))
    }

    /// Charge of one meter kind (`qp` or `qg`) over a window, summed over the stages.
    fn split_charge(&self, kind: &str, window: &str) -> f64 {
        (0..self.stages).map(|stage| self.value(&format!("{kind}{stage}_{window}"))).sum()
    }
}

/// The split only moves supply connections, so its results must match to 0.1%.
fn assert_agree(what: &str, unit: &str, (original, split): (f64, f64)) {
    let bound = 1e-3 * original.abs().max(split.abs());
    assert!(
        (original - split).abs() <= bound,
        "{what}: original {original:e} {unit}, split {split:e} {unit}"
    );
}

// ----------------------------------------------------------------------------
// Stages of kit cells
// ----------------------------------------------------------------------------

#[test]
fn clkinv_8_is_one_stage() {
    let found = stages(&kit_cell("clkinv_8"), &SUPPLIES);

    // X0..X19 all sit between Y and a rail, so Y joins them into one stage
    assert_eq!(found.len(), 1);
    assert_eq!(members(&found), vec![(0..20).collect::<Vec<_>>()]);
    assert_eq!(outputs(&found), vec![vec!["Y"]]);
    assert_eq!(found[0].inputs, vec!["A"]);
}

#[test]
fn xnor2_1_is_two_stages() {
    let found = stages(&kit_cell("xnor2_1"), &SUPPLIES);

    // S0 = X0 X1 X2 X4 X8 X9 (a_377_297#, Y, a_285_47#); S1 = X3 X5 X6 X7 (a_47_47#, a_129_47#)
    assert_eq!(found.len(), 2);
    assert_eq!(members(&found), vec![vec![0, 1, 2, 4, 8, 9], vec![3, 5, 6, 7]]);
    assert_eq!(outputs(&found), vec![vec!["Y"], vec!["a_47_47#"]]);
    assert_eq!(found[0].inputs, vec!["A", "B", "a_47_47#"]);
    assert_eq!(found[1].inputs, vec!["A", "B"]);
}

#[test]
fn fa_1_is_four_stages() {
    let found = stages(&kit_cell("fa_1"), &SUPPLIES);

    // S0 = X0 X1 X3 X4 X6 X9 X12 X17 X23 X26 (a_76_199#); S1 = X2 X5 X7 X8 X10 X11 X13 X15 X16 X18 X19 X21 X22 X27 (a_995_47#); S2 = X14 X20 (SUM); S3 = X24 X25 (COUT)
    assert_eq!(found.len(), 4);
    assert_eq!(found.iter().map(|stage| stage.devices.len()).collect::<Vec<_>>(), vec![10, 14, 2, 2]);
    assert_eq!(outputs(&found), vec![vec!["a_76_199#"], vec!["a_995_47#"], vec!["SUM"], vec!["COUT"]]);
}

#[test]
fn ebufn_4_is_three_stages() {
    let found = stages(&kit_cell("ebufn_4"), &SUPPLIES);

    // S0 = X0 X2..X7 X9..X12 X15..X19 (Z, a_320_309#, a_393_47#); S1 = X1 X8 (a_214_47#); S2 = X13 X14 (a_27_47#)
    assert_eq!(found.len(), 3);
    assert_eq!(found.iter().map(|stage| stage.devices.len()).collect::<Vec<_>>(), vec![16, 2, 2]);
    assert_eq!(outputs(&found), vec![vec!["Z"], vec!["a_214_47#"], vec!["a_27_47#"]]);
}

// ----------------------------------------------------------------------------
// Split copy
// ----------------------------------------------------------------------------

#[test]
fn xnor2_1_split_keeps_devices_and_moves_rails() {
    let original = kit_cell("xnor2_1");
    let found = stages(&original, &SUPPLIES);
    let split = parse_subcircuit(&split_text(&original, &found)).unwrap();

    assert_eq!(split.name, "sky130_fd_sc_hd__xnor2_1__split");
    assert_eq!(split_ports(&found), vec!["VPWR_S0", "VGND_S0", "VPWR_S1", "VGND_S1"]);
    assert_eq!(split.ports[..original.ports.len()], original.ports[..]);
    assert_eq!(split.ports[original.ports.len()..], split_ports(&found)[..]);
    assert_eq!(split.ports.len(), original.ports.len() + 2 * found.len());

    assert_eq!(split.devices.len(), original.devices.len());
    for device in &split.devices {
        for node in [&device.drain, &device.source] {
            assert!(node != POWER && node != GROUND, "{} still on {node}", device.name);
        }
    }

    for (stage, members) in found.iter().enumerate() {
        for &index in &members.devices {
            let (before, after) = (&original.devices[index], &split.devices[index]);
            let moved = |node: &str| match node {
                POWER  => format!("VPWR_S{stage}"),
                GROUND => format!("VGND_S{stage}"),
                _      => node.to_string(),
            };
            assert_eq!(after.drain, moved(&before.drain));
            assert_eq!(after.source, moved(&before.source));
            assert_eq!((&after.name, &after.gate, &after.bulk), (&before.name, &before.gate, &before.bulk));
            assert_eq!((&after.model, after.channel), (&before.model, before.channel));
            assert_eq!((after.width, after.length), (before.width, before.length));
        }
    }
}

#[test]
fn xnor2_1_split_matches_original_in_ngspice() {
    let run = SideBySide::run("xnor2_1", "xnor2_1_split.sp", &[("all", "0", "11n")]);

    // Supplies report current into their plus node, meters the current into the cell.
    let original_energy = -VDD * run.value("q_a");
    let split_energy = VDD * run.split_charge("qp", "all");
    println!("rise delay {:e} s and {:e} s", run.value("rise_a"), run.value("rise_b"));
    println!("fall delay {:e} s and {:e} s", run.value("fall_a"), run.value("fall_b"));
    println!("VPWR energy {original_energy:e} J and {split_energy:e} J");

    for edge in ["rise", "fall"] {
        let delays = (run.value(&format!("{edge}_a")), run.value(&format!("{edge}_b")));
        assert!(delays.0 > 0.0, "{edge} delay: original {:e} s, split {:e} s", delays.0, delays.1);
        assert_agree(&format!("{edge} delay"), "s", delays);
    }
    assert!(original_energy > 0.0, "original VPWR energy {original_energy:e} J, split {split_energy:e} J");
    assert_agree("VPWR energy", "J", (original_energy, split_energy));
}

#[test]
fn clkinv_8_split_matches_original_in_ngspice() {
    // Output edge named, window opened by the input edge that causes it
    let toggles = [("fall", "1n", "6n"), ("rise", "6n", "11n")];
    let run = SideBySide::run("clkinv_8", "clkinv_8_split.sp", &toggles);

    for edge in ["rise", "fall"] {
        let delays = (run.value(&format!("{edge}_a")), run.value(&format!("{edge}_b")));
        println!("{edge} delay {:e} s and {:e} s", delays.0, delays.1);
        assert!(delays.0 > 0.0, "{edge} delay: original {:e} s, split {:e} s", delays.0, delays.1);
        assert_agree(&format!("{edge} delay"), "s", delays);
    }

    for (toggle, _, _) in toggles {
        let energy = (-VDD * run.value(&format!("qp_a_{toggle}")), VDD * run.split_charge("qp", toggle));
        let ground = (run.value(&format!("qg_a_{toggle}")), run.split_charge("qg", toggle));
        println!("VPWR energy, output {toggle} {:e} J and {:e} J", energy.0, energy.1);
        println!("VGND charge, output {toggle} {:e} C and {:e} C", ground.0, ground.1);
        assert_agree(&format!("VPWR energy, output {toggle}"), "J", energy);
        assert_agree(&format!("VGND charge, output {toggle}"), "C", ground);
    }
}

// ----------------------------------------------------------------------------
// Refused subcircuits
// ----------------------------------------------------------------------------

#[test]
fn garbled_device_line_names_the_line() {
    let error = parse_error(&case("garbled_subckt.sp"));
    assert!(error.contains("line 7"), "{error}");
    assert!(error.contains("w=65O000u"), "{error}");
}

#[test]
fn line_without_length_names_the_line() {
    let error = parse_error(&xnor2_edited("X3", |line| line.replace(" l=150000u", "")));
    assert!(error.contains("line 5"), "{error}");
    assert!(error.contains("no l="), "{error}");
}

#[test]
fn unknown_device_letter_names_the_line() {
    let error = parse_error(&xnor2_edited("X9", |line| line.replacen('X', "M", 1)));
    assert!(error.contains("line 11"), "{error}");
    assert!(error.contains("M9"), "{error}");
}

#[test]
fn empty_subcircuit_names_the_line() {
    let error = parse_error(".subckt sky130_fd_sc_hd__hollow A Y\n.ends\n");
    assert!(error.contains("line 1"), "{error}");
    assert!(error.contains("no devices"), "{error}");
}

// ----------------------------------------------------------------------------
// Device sizing
// ----------------------------------------------------------------------------

#[test]
fn pmos_length_doubles_p_devices_only() {
    let original = kit_cell("xnor2_1");
    let doubled = scale_pmos_length(&original, 2.0);

    for (before, after) in original.devices.iter().zip(&doubled.devices) {
        let expected = match before.channel {
            Channel::P => 2.0 * before.length,
            Channel::N => before.length,
        };
        assert_eq!(after.length, expected, "{}", before.name);
        assert_eq!(after.width, before.width, "{}", before.name);
    }
    assert_eq!(doubled.devices[3].channel, Channel::N);
    assert_eq!(doubled.devices[3].length, original.devices[3].length);
    assert!(subcircuit_text(&doubled).contains("X0 VPWR A a_377_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1000000u l=300000u"));
}
