// ============================================================================
// stage_model.rs : clkinv_8's DC table and rebuilt charges against its transients
// ============================================================================

use ebbwatt::kit::files::Kit;
use ebbwatt::models::stage::{self, value_at};
use ebbwatt::models::stage_dc::{self, StageTable};
use ebbwatt::simulation::event_bench::{self, EventBench};
use ebbwatt::simulation::logic_run::run_logic;
use ebbwatt::simulation::ngspice::Simulator;
use ebbwatt::simulation::setup::Setup;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

mod common;

struct Probe {
    setup: Setup,
    vectors: BTreeMap<String, Vec<f64>>,
    table: StageTable,
    /// Charge over swing of the input pin, input rising, at the grid's centre (F)
    pin_capacitance: f64,
}

/// clkinv_8's DC table and one transient at slew and load index 3, from one ngspice process.
fn probe() -> &'static Probe {
    static PROBE: OnceLock<Probe> = OnceLock::new();
    PROBE.get_or_init(|| {
        let kit = Kit::open(&common::pdk_root(), "sky130A", "tt_025C_1v80").unwrap();
        let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("stage_model");
        let setup = Setup::new(kit, "ngspice", &build).unwrap();
        let cell = setup.kit.cell("clkinv_8").unwrap();
        let stages = event_bench::cell_stages(&cell).unwrap();
        let bench = event_bench::event_bench(&setup, &cell, &stages).unwrap();
        let mut session = Simulator::new("ngspice", &build.join("run"), "event_tran.sp", &bench, &build.join("raw.json")).unwrap();
        let logic_run = run_logic(&mut session, &setup, &cell).unwrap();
        let event = &logic_run.logic.events[0];

        let stage = stage_dc::event_stage(&stages.circuit, &stages.stages, &stages.nodes, event).unwrap();
        let block = stage_dc::block(&setup.levels, &stages.circuit, &logic_run.table.inputs, &logic_run.table.outputs, event, &stage).unwrap();
        let answer = session.run_uncached(&block).unwrap();
        let vectors = stage_dc::read_vectors(&answer, stage_dc::point_count(setup.levels.vdd)).unwrap();
        let table = stage_dc::table_of_vectors(&setup.levels, &stages.circuit, &stages.stages, event, &stage, &vectors).unwrap();

        let grid = event_bench::event_grid(&cell, event).unwrap();
        let slew = grid.slews[3] * setup.header.time_scale().unwrap();
        let loads = event_bench::loads_at(&setup, &cell, event, 3).unwrap();
        let point = EventBench::new(&setup, &cell, &logic_run, event, &stages.nodes)
            .unwrap()
            .run_point(&mut session, slew, &loads, slew, (3, 3), "centre")
            .unwrap()
            .0;
        session.finish().unwrap();
        Probe { setup, vectors, table, pin_capacitance: point.toggles[0].input_capacitance }
    })
}

/// Input-pin capacitance from the rebuilt charges: the gate charge between the two end
/// states of a rising input, over the swing.
fn rebuilt_pin_capacitance(table: &StageTable) -> f64 {
    let vdd = probe().setup.levels.vdd;
    let start = stage::equilibrium(table, 0.0, vdd).unwrap();
    let end = stage::equilibrium(table, vdd, 0.0).unwrap();
    (value_at(table, &table.input_charge, vdd, end) - value_at(table, &table.input_charge, 0.0, start)) / vdd
}

fn table_of(vectors: &BTreeMap<String, Vec<f64>>) -> anyhow::Result<StageTable> {
    let setup = &probe().setup;
    let cell = setup.kit.cell("clkinv_8").unwrap();
    let stages = event_bench::cell_stages(&cell).unwrap();
    let circuit = &stages.circuit;
    // the one event of clkinv_8: A with no side inputs
    let event = ebbwatt::simulation::logic::Event {
        pin: "A".into(),
        side: vec![],
        when: String::new(),
        outputs: vec![("Y".into(), ebbwatt::simulation::logic::Sense::Negative)],
        three_state: None,
    };
    let stage = stage_dc::event_stage(circuit, &stages.stages, &stages.nodes, &event).unwrap();
    stage_dc::table_of_vectors(&setup.levels, circuit, &stages.stages, &event, &stage, vectors)
}

#[test]
fn rebuilt_charges_give_the_pin_capacitance_within_one_percent() {
    let probe = probe();
    let rebuilt = rebuilt_pin_capacitance(&probe.table);
    let measured = probe.pin_capacitance;
    eprintln!("clkinv_8 A: rebuilt {:.3} fF, charge over swing {:.3} fF", rebuilt * 1e15, measured * 1e15);
    assert!((rebuilt / measured - 1.0).abs() < 0.01, "rebuilt {rebuilt:e} F against {measured:e} F");
}

#[test]
fn a_copy_without_the_overlap_charge_misses_the_pin_capacitance() {
    let probe = probe();
    let mut copy = probe.vectors.clone();
    for (name, values) in copy.iter_mut() {
        if name.ends_with("_cgdo") || name.ends_with("_cgso") {
            values.iter_mut().for_each(|v| *v = 0.0);
        }
    }
    let rebuilt = rebuilt_pin_capacitance(&table_of(&copy).unwrap());
    let measured = probe.pin_capacitance;
    eprintln!("clkinv_8 A without overlap: {:.3} fF against {:.3} fF", rebuilt * 1e15, measured * 1e15);
    assert!((rebuilt / measured - 1.0).abs() > 0.01, "rebuilt {rebuilt:e} F against {measured:e} F");
}

#[test]
fn the_copy_rebuilds_the_same_table() {
    assert_eq!(table_of(&probe().vectors).unwrap(), probe().table);
}

#[test]
fn a_missing_or_garbled_row_fails_with_its_name() {
    let probe = probe();
    let mut missing = probe.vectors.clone();
    missing.remove("isup");
    let error = format!("{:#}", table_of(&missing).unwrap_err());
    assert!(error.contains("stagedc_isup"), "{error}");

    let mut short = probe.vectors.clone();
    short.get_mut("d0_qg").unwrap().pop();
    let error = format!("{:#}", table_of(&short).unwrap_err());
    assert!(error.contains("d0_qg"), "{error}");

    // the forced output may sit 0.1 mV from its axis value
    let mut inside = probe.vectors.clone();
    inside.get_mut("vo").unwrap()[5] += 0.9 * stage_dc::FORCE_TOLERANCE;
    assert!(table_of(&inside).is_ok());
    let mut off_axis = probe.vectors.clone();
    off_axis.get_mut("vo").unwrap()[5] += 1.1 * stage_dc::FORCE_TOLERANCE;
    let error = format!("{:#}", table_of(&off_axis).unwrap_err());
    assert!(error.contains("table point 5"), "{error}");
}
