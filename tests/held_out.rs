// ============================================================================
// held_out.rs : the held-out energy gate on a small written library
// ============================================================================

use ebbwatt::simulation::measure::{Edge, PointResult, Toggle, Window};
use ebbwatt::library::cell_run::CellRun;
use ebbwatt::simulation::direct::{DirectEvent, DirectPoint, DirectRun, Role};
use ebbwatt::verification::verify;
use ebbwatt::verification::written::WrittenLibrary;

mod common;

const FJ: f64 = 1e-15;

// The small library's rise_power is 100 fJ and its fall_power 10 fJ everywhere.
fn library() -> WrittenLibrary {
    WrittenLibrary::parse(&std::fs::read_to_string("tests/cases/held_out_small.lib").unwrap()).unwrap()
}

fn toggle(input_rising: bool, energy: f64) -> Toggle {
    Toggle {
        input_rising,
        drive: Default::default(),
        edges: vec![Edge { output: "Y".into(), rising: !input_rising, delay: 50e-12, slew: 40e-12 }],
        supply_energy: 0.0,
        leakage_energy: 0.0,
        load_energy: 0.0,
        internal_energy: energy,
        meter_internal_energy: energy,
        input_capacitance: 1.0 * FJ,
        stages: vec![],
        run_edges: vec![],
    }
}

/// A direct point at 0.1 ns and 10 fF whose falling output draws `fall` and rising output `rise`.
fn point(label: &str, role: Role, fall: f64, rise: f64) -> DirectPoint {
    let window = Window { t1: 0.0, t2: 0.0, t3: 0.0, t4: 0.0, end: 0.0, stop: 1.0, step: 0.0 };
    DirectPoint {
        label: label.into(),
        role,
        slew_position: 0.5,
        load_position: 0.5,
        result: PointResult {
            slew_index: 0,
            load_index: 0,
            slew: 0.1e-9,
            loads: vec![("Y".into(), 10e-15)],
            window,
            toggles: vec![toggle(true, fall), toggle(false, rise)],
            release_windows: vec![],
            edge_windows: vec![],
        },
    }
}

fn run(points: Vec<DirectPoint>) -> DirectRun {
    DirectRun {
        cell: "small_inv".into(),
        corner: "tt".into(),
        events: vec![DirectEvent {
            pin: "A".into(),
            when: String::new(),
            outputs: vec![("Y".into(), "negative_unate".into())],
            transients: points.len(),
            centre: point("(3,3)", Role::Grid, 10.0 * FJ, 100.0 * FJ).result,
            centre_transients: 1,
            points,
        }],
    }
}

fn gate(points: Vec<DirectPoint>) -> anyhow::Result<()> {
    verify::energy_gate(&verify::energy_errors(&library(), &run(points), &[])?)
}

#[test]
fn just_inside_and_past_five_percent() {
    // 100 fJ written: 4.76 fJ allowed against 95.2 fJ, 4.765 fJ against 95.3 fJ
    assert!(gate(vec![point("(1,1)", Role::Grid, 10.0 * FJ, 95.3 * FJ)]).is_ok());
    let error = format!("{:#}", gate(vec![point("(1,1)", Role::Grid, 10.0 * FJ, 95.2 * FJ)]).unwrap_err());
    assert!(error.contains("(1,1)") && error.contains("95.2000"), "{error}");
}

#[test]
fn just_inside_and_past_one_femtojoule() {
    assert!(gate(vec![point("H1", Role::HeldOut, 9.01 * FJ, 100.0 * FJ)]).is_ok());
    assert!(gate(vec![point("H1", Role::HeldOut, 8.99 * FJ, 100.0 * FJ)]).is_err());
}

#[test]
fn selection_points_are_reported_and_not_judged() {
    assert!(gate(vec![point("S1", Role::Selection, 5.0 * FJ, 100.0 * FJ), point("(0,1)", Role::Grid, 10.0 * FJ, 100.0 * FJ)]).is_ok());
}

#[test]
fn worst_is_the_larger_share_in_both_orders() {
    // 0.5 fJ and 0.8 fJ off the 10 fJ fall_power, against the 1 fJ floor
    let small = point("(1,2)", Role::Grid, 10.5 * FJ, 100.0 * FJ);
    let large = point("H2", Role::HeldOut, 9.2 * FJ, 100.0 * FJ);
    for points in [vec![small.clone(), large.clone()], vec![large, small]] {
        let errors = verify::energy_errors(&library(), &run(points), &[]).unwrap();
        let worst = verify::worst_per_event(&errors, &[Role::Grid, Role::HeldOut]);
        assert_eq!(worst.len(), 1);
        assert_eq!(worst[0].label, "H2");
        assert!((worst[0].share() - 0.8).abs() < 1e-9, "{}", worst[0].share());
    }
}

#[test]
fn missing_table_or_garbled_number_fails() {
    let text = std::fs::read_to_string("tests/cases/held_out_small.lib").unwrap();
    let point = || vec![point("(1,1)", Role::Grid, 10.0 * FJ, 100.0 * FJ)];

    let without_fall = text.replacen("fall_power (\"energy_2x2\")", "leakage_table (\"energy_2x2\")", 1);
    let error = verify::energy_errors(&WrittenLibrary::parse(&without_fall).unwrap(), &run(point()), &[]).unwrap_err();
    assert!(format!("{error:#}").contains("fall_power"), "{error:#}");

    let garbled = text.replacen("\"0.1, 0.1\"", "\"0.1, 0.1x\"", 1);
    let error = verify::energy_errors(&WrittenLibrary::parse(&garbled).unwrap(), &run(point()), &[]).unwrap_err();
    assert!(format!("{error:#}").contains("0.1x"), "{error:#}");

    let without_group = text.replacen("internal_power ()", "internal_power_x ()", 1);
    assert!(verify::energy_errors(&WrittenLibrary::parse(&without_group).unwrap(), &run(point()), &[]).is_err());
    assert!(verify::energy_gate(&[]).is_err());
}

#[test]
fn held_out_point_on_a_written_index_fails() {
    let mut on_index = point("H3", Role::HeldOut, 10.0 * FJ, 100.0 * FJ);
    on_index.result.slew = 1.0e-9;
    let error = verify::energy_errors(&library(), &run(vec![on_index]), &[]).unwrap_err();
    assert!(format!("{error:#}").contains("lies on an index"), "{error:#}");
}

// ----------------------------------------------------------------------------
// One error of the landed run, recomputed from the written table
// ----------------------------------------------------------------------------

#[test]
fn xnor2_1_error_at_h2_by_hand() {
    use ebbwatt::kit::liberty_reader::parse_liberty;

    let text = std::fs::read_to_string(common::library_with_energy_of("xnor2_1")).expect("written library (run `make lib` first)");
    let run: CellRun = serde_json::from_str(
        &std::fs::read_to_string("build/cells/tt_025C_1v80/xnor2_1.json").expect("characterised cell (run `make lib` first)"),
    )
    .unwrap();
    let direct = run.direct;
    let event = direct.events.iter().find(|e| e.pin == "A" && e.when == "B").unwrap();
    let point = event.points.iter().find(|p| p.label == "H2").unwrap();
    let toggle = &point.result.toggles[0];
    assert!(toggle.input_rising && toggle.edges[0].rising);

    // rise_power of A when B read straight from the tree; the header gives ns, pF and V
    let library = parse_liberty(&text).unwrap();
    let cell = library.groups("cell").find(|c| c.name() == Some("sky130_fd_sc_hd__xnor2_1")).unwrap();
    let pin = cell.groups("pin").find(|p| p.name() == Some("Y")).unwrap();
    let group = pin
        .groups("internal_power")
        .find(|g| g.text("related_pin").unwrap() == "A" && g.text("when").ok() == Some("B"))
        .unwrap();
    let table = group.groups("rise_power").next().unwrap();
    let slews = table.numbers("index_1").unwrap();
    let loads = table.numbers("index_2").unwrap();
    let values = table.table("values").unwrap();

    let (slew, load) = (point.result.slew * 1e9, point.result.loads[0].1 * 1e12);
    let i = slews.windows(2).position(|w| w[0] < slew && slew < w[1]).unwrap();
    let j = loads.windows(2).position(|w| w[0] < load && load < w[1]).unwrap();
    let x = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    let y = (load - loads[j]) / (loads[j + 1] - loads[j]);
    let picojoules = (1.0 - x) * (1.0 - y) * values[i][j]
        + (1.0 - x) * y * values[i][j + 1]
        + x * (1.0 - y) * values[i + 1][j]
        + x * y * values[i + 1][j + 1];
    let hand = picojoules * 1e-12;

    let written = WrittenLibrary::parse(&text).unwrap();
    let errors = verify::energy_errors(&written, &direct, &[]).unwrap();
    let error = errors.iter().find(|e| e.pin == "A" && e.when == "B" && e.label == "H2" && e.input_rising).unwrap();
    println!("H2, input rising: hand {hand:e} J, gate {:e} J, direct {:e} J", error.written, error.direct);
    assert!((error.written - hand).abs() < 1e-6 * hand.abs(), "gate {:e} J, hand {hand:e} J", error.written);
    assert_eq!(error.direct, toggle.internal_energy);
    let share = (hand - toggle.internal_energy).abs() / (0.05 * toggle.internal_energy.abs()).max(1e-15_f64);
    assert!((error.share() - share).abs() < 1e-6, "{} against {share}", error.share());
}

// ----------------------------------------------------------------------------
// Events left out and the pending list
// ----------------------------------------------------------------------------

fn rows(text: &str) -> Vec<ebbwatt::verification::pending::Row> {
    ebbwatt::verification::pending::parse(text).unwrap()
}

fn left_out() -> Vec<verify::LeftOut> {
    // 1.3 fJ off the 10 fJ fall_power, 1.30 of the bound
    let errors = verify::energy_errors(&library(), &run(vec![point("(6,1)", Role::Grid, 8.7 * FJ, 100.0 * FJ)]), &[]).unwrap();
    verify::misses(&errors)
}

#[test]
fn missed_event_is_named_with_its_error() {
    let missed = left_out();
    assert_eq!(missed.len(), 1);
    assert_eq!(missed[0].key(), "left-out:small_inv:A:always");
    assert_eq!(missed[0].figure(), "1.30 of the bound");
    // 0.99 fJ off the 10 fJ fall_power stays in, 1.01 fJ is left out
    let inside = verify::energy_errors(&library(), &run(vec![point("(6,1)", Role::Grid, 9.01 * FJ, 100.0 * FJ)]), &[]).unwrap();
    assert!(verify::misses(&inside).is_empty());
    let past = verify::energy_errors(&library(), &run(vec![point("(6,1)", Role::Grid, 8.99 * FJ, 100.0 * FJ)]), &[]).unwrap();
    assert_eq!(verify::misses(&past).len(), 1);
}

#[test]
fn pending_list_must_name_exactly_the_events_left_out() {
    let cells = vec!["small_inv".to_string()];
    let check = |text: &str, left_out: &[verify::LeftOut], cells: &[String]| verify::check_left_out_rows(&rows(text), left_out, &[], &[], cells);
    let listed = "left-out:small_inv:A:always  misses at (6,1), 1.30 of the bound\n";
    assert!(check(listed, &left_out(), &cells).is_ok());

    let error = format!("{:#}", check("unbuilt:cell:x  not yet\n", &left_out(), &cells).unwrap_err());
    assert!(error.contains("does not name it"), "{error}");

    let stale = "left-out:small_inv:A:always  misses at (6,1), 1.47 of the bound\n";
    let error = format!("{:#}", check(stale, &left_out(), &cells).unwrap_err());
    assert!(error.contains("must quote"), "{error}");

    let error = format!("{:#}", check(listed, &[], &cells).unwrap_err());
    assert!(error.contains("was not left out"), "{error}");

    // a row of a cell that this run did not characterise is not judged
    assert!(check(listed, &[], &["other_cell".to_string()]).is_ok());
}

fn refinement(shares: &[(f64, f64)]) -> ebbwatt::library::timing::GroupRefinement {
    let probes = shares
        .iter()
        .enumerate()
        .map(|(index, &(share, final_share))| ebbwatt::library::timing::ProbeRun {
            slew_position: 6.0,
            load_position: index as f64 + 0.5,
            round: 1,
            runs: vec![ebbwatt::library::timing::ProbeEventRun {
                event: 0,
                transients: 1,
                result: point("probe", Role::Grid, 10.0 * FJ, 100.0 * FJ).result,
            }],
            share,
            final_share,
            worst_table: "cell_fall".into(),
        })
        .collect();
    ebbwatt::library::timing::GroupRefinement {
        output: "Y".into(),
        pin: "A".into(),
        sense: "negative_unate".into(),
        timing_type: "combinational".into(),
        probes,
        added_slews: vec![],
        added_loads: vec![],
        points: vec![],
        transients: shares.len(),
    }
}

#[test]
fn a_probe_past_the_bound_on_the_final_tables_leaves_the_cell_out() {
    // exactly at the bound stays in, just past it leaves the cell out
    assert!(verify::probe_miss("small_inv", &[refinement(&[(1.4, 1.0)])]).is_none());
    let cell = verify::probe_miss("small_inv", &[refinement(&[(1.4, 1.0001)])]).expect("left out");
    assert_eq!(cell.key(), "left-out:small_inv");
    assert_eq!(cell.figure(), "1.00 of the bound");

    // the round's own share does not decide, only the final one
    assert!(verify::probe_miss("small_inv", &[refinement(&[(3.0, 0.2)])]).is_none());

    // the worst probe over the cell's groups, in both orders
    let groups = [refinement(&[(0.0, 1.2)]), refinement(&[(0.0, 0.1), (0.0, 1.7)])];
    for order in [[0, 1], [1, 0]] {
        let picked = verify::probe_miss("small_inv", &[groups[order[0]].clone(), groups[order[1]].clone()]).unwrap();
        assert_eq!(picked.figure(), "1.70 of the bound");
        assert_eq!(picked.load_position, 1.5);
    }

    // a probe with no finite error is never a pass
    assert!(verify::probe_miss("small_inv", &[refinement(&[(0.0, f64::NAN)])]).is_some());
}

#[test]
fn pending_list_must_name_exactly_the_cells_whose_energy_the_kit_median_leaves_out() {
    let cells = vec!["xnor2_1".to_string()];
    let kit = vec![("sky130_fd_sc_hd__xnor2_1".to_string(), 0.4761)];
    let check = |text: &str, kit: &[(String, f64)]| verify::check_left_out_rows(&rows(text), &[], &[], kit, &cells);
    assert!(check("left-out:xnor2_1:kit-energy  plain netlist, median 47.6%\n", &kit).is_ok());
    assert!(check("", &kit).unwrap_err().to_string().contains("left-out:xnor2_1:kit-energy"));
    assert!(format!("{:#}", check("left-out:xnor2_1:kit-energy  median 46%\n", &kit).unwrap_err()).contains("must quote"));
    assert!(format!("{:#}", check("left-out:xnor2_1:kit-energy  median 47.6%\n", &[]).unwrap_err()).contains("was not left out"));
}

#[test]
fn pending_list_must_name_exactly_the_cells_left_out() {
    let cells = vec!["small_inv".to_string()];
    let miss = verify::probe_miss("small_inv", &[refinement(&[(0.0, 1.25)])]).unwrap();
    let check = |text: &str, left_out: &[verify::LeftOutCell]| verify::check_left_out_rows(&rows(text), &[], left_out, &[], &cells);
    assert!(check("left-out:small_inv  probe at (6, 0.5) misses, 1.25 of the bound\n", &[miss.clone()]).is_ok());
    let error = format!("{:#}", check("unbuilt:cell:x  not yet\n", &[miss.clone()]).unwrap_err());
    assert!(error.contains("left-out:small_inv") && error.contains("does not name it"), "{error}");
    let error = format!("{:#}", check("left-out:small_inv  1.30 of the bound\n", &[miss]).unwrap_err());
    assert!(error.contains("must quote"), "{error}");
    let error = format!("{:#}", check("left-out:small_inv  1.25 of the bound\n", &[]).unwrap_err());
    assert!(error.contains("was not left out"), "{error}");
}

#[test]
fn left_out_event_is_not_judged_again() {
    let missed = left_out();
    let text = std::fs::read_to_string("tests/cases/held_out_small.lib").unwrap();
    let without_group = text.replacen("internal_power ()", "internal_power_x ()", 1);
    let errors = verify::energy_errors(
        &WrittenLibrary::parse(&without_group).unwrap(),
        &run(vec![point("(6,1)", Role::Grid, 8.7 * FJ, 100.0 * FJ)]),
        &missed,
    )
    .unwrap();
    assert!(errors.is_empty());
    assert!(verify::energy_gate(&errors).is_err(), "a gate with nothing left to judge must not pass");
}

// ----------------------------------------------------------------------------
// Held-out timing
// ----------------------------------------------------------------------------

fn timing(label: &str, role: Role, written: f64, direct: f64) -> verify::TimingError {
    verify::TimingError {
        cell: "small_inv".into(),
        output: "Y".into(),
        related: "A".into(),
        sense: "negative_unate".into(),
        table: "cell_rise".into(),
        label: label.into(),
        role,
        written,
        direct,
        bound: verify::timing_bound(direct),
    }
}

#[test]
fn timing_gate_just_inside_and_past_its_bounds() {
    const PS: f64 = 1e-12;
    // 5% of 100 ps is 5 ps; the 2 ps floor holds below 40 ps
    assert!(verify::timing_gate(&[timing("H1", Role::HeldOut, 104.9 * PS, 100.0 * PS)]).is_ok());
    assert!(verify::timing_gate(&[timing("H1", Role::HeldOut, 105.1 * PS, 100.0 * PS)]).is_err());
    assert!(verify::timing_gate(&[timing("H2", Role::HeldOut, 21.9 * PS, 20.0 * PS)]).is_ok());
    assert!(verify::timing_gate(&[timing("H2", Role::HeldOut, 22.1 * PS, 20.0 * PS)]).is_err());

    // a miss is found whichever order the values come in, and selection points are not judged
    let pair = [timing("H1", Role::HeldOut, 100.0 * PS, 100.0 * PS), timing("H3", Role::HeldOut, 94.0 * PS, 100.0 * PS)];
    for values in [pair.to_vec(), pair.iter().rev().cloned().collect()] {
        let error = format!("{:#}", verify::timing_gate(&values).unwrap_err());
        assert!(error.contains("H3") && !error.contains("H1"), "{error}");
    }
    assert!(verify::timing_gate(&[timing("S3", Role::Selection, 50.0 * PS, 100.0 * PS), timing("H1", Role::HeldOut, 100.0 * PS, 100.0 * PS)]).is_ok());
    assert!(verify::timing_gate(&[timing("S3", Role::Selection, 100.0 * PS, 100.0 * PS)]).is_err());
}

#[test]
fn timing_table_is_read_back_and_interpolated() {
    // cell_rise of the small library: 0.05 and 0.5 ns at 10 ps, 0.25 and 0.7 ns at 1 ns
    let mut held = point("H1", Role::HeldOut, 10.0 * FJ, 100.0 * FJ);
    held.result.toggles[1].edges[0].delay = 0.2e-9;
    let errors = verify::timing_errors(&library(), &run(vec![held])).unwrap();
    let rise = errors.iter().find(|e| e.table == "cell_rise").unwrap();
    let (x, y) = ((0.1 - 0.01) / 0.99, (0.01 - 0.001) / 0.099);
    let hand = ((1.0 - x) * (1.0 - y) * 0.05 + (1.0 - x) * y * 0.5 + x * (1.0 - y) * 0.25 + x * y * 0.7) * 1e-9;
    assert!((rise.written - hand).abs() < 1e-18, "{:e} against {hand:e}", rise.written);
    assert_eq!(rise.direct, 0.2e-9);
    assert_eq!(errors.len(), 4);

    let text = std::fs::read_to_string("tests/cases/held_out_small.lib").unwrap();
    let without_fall = WrittenLibrary::parse(&text.replacen("cell_fall (", "cell_fall_x (", 1)).unwrap();
    let error = verify::timing_errors(&without_fall, &run(vec![point("H1", Role::HeldOut, 10.0 * FJ, 100.0 * FJ)])).unwrap_err();
    assert!(format!("{error:#}").contains("cell_fall"), "{error:#}");
}

#[test]
fn timing_takes_the_largest_event_of_a_sense_in_both_orders() {
    // two events of the same sense at H1 with rising delays of 0.2 and 0.3 ns
    let with_delay = |delay: f64| {
        let mut held = point("H1", Role::HeldOut, 10.0 * FJ, 100.0 * FJ);
        held.result.toggles[1].edges[0].delay = delay;
        held
    };
    for delays in [[0.2e-9, 0.3e-9], [0.3e-9, 0.2e-9]] {
        let mut direct = run(vec![with_delay(delays[0])]);
        let mut second = direct.events[0].clone();
        second.when = "B".into();
        second.points = vec![with_delay(delays[1])];
        direct.events.push(second);
        let errors = verify::timing_errors(&library(), &direct).unwrap();
        let rise: Vec<_> = errors.iter().filter(|e| e.table == "cell_rise").collect();
        assert_eq!(rise.len(), 1);
        assert_eq!(rise[0].direct, 0.3e-9);
    }
}

#[test]
fn left_out_rows_of_the_run_are_read_back_as_events_and_cells() {
    let rows = rows("left-out:xnor2_1:A:B  0.97 of the bound\nleft-out:clkinv_8  1.04 of the bound\nleft-out:fa_1:A:B&!CIN  1.2 of the bound\nunbuilt:cell:fa_1  not yet\nleft-out:xnor2_1:kit-energy  median 47.6%\n");
    let cells = vec!["xnor2_1".to_string(), "clkinv_8".to_string()];
    let listed = verify::left_out_in_pending(&rows, &cells).unwrap();
    assert_eq!(listed.events, vec![("xnor2_1".to_string(), "A".to_string(), "B".to_string())]);
    assert_eq!(listed.cells, vec!["clkinv_8".to_string()]);
    assert_eq!(listed.energy_cells, vec!["xnor2_1".to_string()]);
    for garbled in ["left-out:xnor2_1:A  no when", "left-out:xnor2_1:A:B:C  too many parts", "left-out:xnor2_1::B  no pin"] {
        assert!(verify::left_out_in_pending(&self::rows(garbled), &cells).is_err(), "{garbled}");
    }
}
