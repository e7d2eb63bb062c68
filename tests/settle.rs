// ============================================================================
// settle.rs : a window cut at the 1% point of clkinv_8
// ============================================================================

use ebbwatt::kit::files::Kit;
use ebbwatt::simulation::deck;
use ebbwatt::simulation::event_bench;
use ebbwatt::simulation::logic_run::{run_logic, LogicRun};
use ebbwatt::simulation::measure::{self, PointResult, PointSpec, Rejection, Window};
use ebbwatt::simulation::ngspice::Simulator;
use ebbwatt::simulation::setup::Setup;
use std::path::PathBuf;

mod common;

// Heaviest load and fastest input of clkinv_8's grid
const SLEW: f64 = 10e-12;
const LOAD: f64 = 1.38154e-12;
const LONG_SETTLE: f64 = 10e-9;
const AGREEMENT: f64 = 0.05e-15;

fn setup() -> Setup {
    let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("settle");
    Setup::new(kit, "ngspice", &build).unwrap()
}

/// clkinv_8's one event at the fastest slew, in `window`.
fn clkinv_8_spec<'a>(logic_run: &'a LogicRun, loads: &'a [(String, f64)], stage_nodes: &'a [String], window: Window) -> PointSpec<'a> {
    PointSpec {
        event: &logic_run.logic.events[0],
        inputs: &logic_run.table.inputs,
        outputs: &logic_run.table.outputs,
        slew: SLEW,
        loads,
        window,
        stage_nodes,
        own: &[],
    }
}

#[test]
fn window_cut_at_one_percent_retries_or_agrees() {
    let setup = setup();
    let cell = setup.kit.cell("clkinv_8").unwrap();
    let stages = event_bench::cell_stages(&cell).unwrap();
    let bench = event_bench::event_bench(&setup, &cell, &stages).unwrap();
    let run_dir = setup.run_dir("clkinv_8");
    let _ = std::fs::remove_file(setup.raw_file("clkinv_8"));
    let mut session = Simulator::new("ngspice", &run_dir, "event_tran.sp", &bench, &setup.raw_file("clkinv_8")).unwrap();
    let logic_run = run_logic(&mut session, &setup, &cell).unwrap();
    let loads = vec![("Y".to_string(), LOAD)];
    let steady = [logic_run.steady_current[1], logic_run.steady_current[0]];

    let spec = |window: Window| clkinv_8_spec(&logic_run, &loads, &stages.nodes, window);

    // Long window, and the last time each supply current falls to 1% of its own
    // excursion from the DC current. The latest of the four is the earliest window end
    // that the settle rule accepts.
    let long = Window::new(&setup.levels, SLEW, LONG_SETTLE);
    let block = measure::transient_block(&setup.levels, &spec(long)).unwrap();
    let (from, to) = long.toggle(1);
    let mut probe = Vec::new();
    for (supply, dc) in deck::SUPPLY_PORTS.iter().zip(steady[1]) {
        let name = deck::node(supply);
        probe.push(format!("let dev_{name} = abs(i({name}) - ({dc:e}))"));
        probe.push(format!("meas tran peak_{name} max dev_{name} from={from:e} to={to:e}"));
        probe.push(format!("let level_{name} = 0 * dev_{name} + peak_{name} * {}", measure::SETTLE_SHARE));
        probe.push(format!("meas tran cut_{name} when dev_{name}=level_{name} fall=last td={from:e}"));
    }
    probe.push("destroy all".into());
    let answer = session.run(&block.replace("destroy all", &probe.join("\n"))).unwrap();
    let mut cut_time: f64 = 0.0;
    for supply in deck::SUPPLY_PORTS {
        cut_time = cut_time.max(answer.get(&format!("cut_{}", deck::node(supply))).unwrap());
    }
    cut_time += long.step;
    let long_result: PointResult = measure::read_point(&setup.levels, &spec(long), steady, &answer, (0, 6))
        .unwrap()
        .expect("the long window settles");
    let long_energy = long_result.toggles[1].internal_energy;

    // the same transient ending at that point
    let cut = Window { end: cut_time, stop: cut_time + 2.0 * long.step, ..long };
    let block = measure::transient_block(&setup.levels, &spec(cut)).unwrap();
    let answer = session.run(&block).unwrap();
    match measure::read_point(&setup.levels, &spec(cut), steady, &answer, (0, 6)).unwrap() {
        Ok(result) => {
            let energy = result.toggles[1].internal_energy;
            assert!(
                (energy - long_energy).abs() <= AGREEMENT,
                "cut window {:.4} fJ against long window {:.4} fJ",
                energy * 1e15,
                long_energy * 1e15
            );
        }
        Err(rejection) => {
            let toggle = match &rejection {
                Rejection::Residual { toggle, .. } | Rejection::Unsettled { toggle, .. } => *toggle,
                Rejection::Unfinished { .. } => panic!("an energy run was refused as an edge run: {rejection}"),
            };
            assert_eq!(toggle, 1, "{rejection}");
            println!("cut window refused: {rejection}");
        }
    }
    println!(
        "long window {:.4} fJ, window cut {:.3} ns after the falling input ramp starts",
        long_energy * 1e15,
        (cut_time - long.t3) * 1e9
    );
}

// At the 5 ps step cap, fa_1's well currents ring from step to step by about 1% of their
// peak long after the toggle, so a single sample at the window's end rejected settled
// points. Read as a single sample, this point took a second, longer window.
#[test]
fn a_ringing_well_current_is_not_read_as_unsettled() {
    let setup = setup();
    let cell = setup.kit.cell("fa_1").unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("settle_fa_1");
    let _ = std::fs::remove_dir_all(&folder);
    let bench = ebbwatt::simulation::direct::direct_bench(&setup, &cell).unwrap();
    let mut session = Simulator::new("ngspice", &folder, "event_tran.sp", &bench, &folder.join("raw.json")).unwrap();
    let logic_run = run_logic(&mut session, &setup, &cell).unwrap();
    let event = logic_run.logic.events.iter().find(|e| e.key() == "A:B&!CIN").unwrap();
    let slew = cell.arc("COUT", "A").unwrap().timing.slews[3] * 1e-9;
    let loads = event_bench::loads_at(&setup, &cell, event, 0).unwrap();
    let bench = event_bench::EventBench::new(&setup, &cell, &logic_run, event, &[]).unwrap();
    let (result, transients) = bench.run_point(&mut session, slew, &loads, slew, (3, 0), "slew 3 load 0").unwrap();
    session.finish().unwrap();
    // one energy run and the falling input's edge run, with no retry of either
    assert_eq!(transients, 1 + result.edge_windows.len(), "the first window of {:.3} ns was refused", (result.window.t3 - result.window.t2) * 1e9);
    assert_eq!(result.edge_windows.len(), 1);

    // every settle reading is a mean inside its window, clear of the next ramp
    let spec = PointSpec {
        event,
        inputs: &logic_run.table.inputs,
        outputs: &logic_run.table.outputs,
        slew,
        loads: &loads,
        window: result.window,
        stage_nodes: &[],
        own: &[],
    };
    let block = measure::transient_block(&setup.levels, &spec).unwrap();
    for line in block.lines().filter(|l| l.starts_with("meas tran ie1_")) {
        assert!(line.contains(" avg "), "{line}");
        let to: f64 = line.rsplit("to=").next().unwrap().parse().unwrap();
        let from: f64 = line.split("from=").nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
        assert!(to < result.window.t3 && to > result.window.t3 - 3.0 * result.window.step, "{line}");
        assert!(from < to - 3.0 * result.window.step, "{line}");
    }
}

// A window that ends before the output has passed its far slew threshold must be refused
// so that a longer one is tried, never fail the block on a missing crossing. A window
// sized from the edge reads the same crossings as a long one.
#[test]
fn short_edge_window_is_refused_and_a_sized_one_agrees_with_a_long_one() {
    let setup = setup();
    let cell = setup.kit.cell("clkinv_8").unwrap();
    let bench = ebbwatt::simulation::direct::direct_bench(&setup, &cell).unwrap();
    let run_dir = setup.run_dir("clkinv_8").join("edges");
    let raw = run_dir.join("raw.json");
    let _ = std::fs::remove_file(&raw);
    let mut session = Simulator::new("ngspice", &run_dir, "event_tran.sp", &bench, &raw).unwrap();
    let logic_run = run_logic(&mut session, &setup, &cell).unwrap();
    let loads = vec![("Y".to_string(), LOAD)];
    let spec = |window: Window| clkinv_8_spec(&logic_run, &loads, &[], window);
    let mut read = |settle: f64| {
        let window = Window::edge(&setup.levels, SLEW, settle);
        let answer = session.run(&measure::edge_block(&setup.levels, &spec(window), false, None).unwrap()).unwrap();
        measure::read_edges(&setup.levels, &spec(window), false, None, &answer).unwrap()
    };

    // Y rises through 1.38 pF for about a nanosecond, far beyond 20 ps
    match read(20e-12) {
        Err(Rejection::Unfinished { output, level, .. }) => assert!(output == "Y" && level < 1.44, "{output} at {level} V"),
        other => panic!("a 20 ps window was not refused: {other:?}"),
    }
    let long = read(LONG_SETTLE).expect("the long window passes");
    let edge = &long.edges[0];
    let sized = read(measure::edge_settle(measure::edge_span(&long.edges))).expect("the sized window passes");
    assert!(edge.rising && edge.delay > 0.0, "{edge:?}");
    assert!((sized.edges[0].delay - edge.delay).abs() < 1e-15 && (sized.edges[0].slew - edge.slew).abs() < 1e-15, "{sized:?} against {long:?}");
    println!("measured note: clkinv_8 Y rise at 10 ps and 1.38 pF from DC, delay {:.3} ps and slew {:.3} ps", edge.delay * 1e12, edge.slew * 1e12);
}
