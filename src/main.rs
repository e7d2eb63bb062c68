// ============================================================================
// main.rs : ebbwatt command line
// ============================================================================

use anyhow::{bail, Context, Result};
use ebbwatt::flow::{self, Setup};
use ebbwatt::kit::Kit;
use ebbwatt::written::WrittenLibrary;
use ebbwatt::{liberty, pending, report, stage_report, verify};
use std::path::PathBuf;
use std::sync::{Arc, Mutex};

const USAGE: &str = "\
usage: ebbwatt lib [options]                 characterise the cells and write the library
       ebbwatt characterize --cell NAME [options]   characterise one cell
       ebbwatt merge [options]               write the library from characterised cells
       ebbwatt verify [options]              direct runs, the held-out gates and the library without events that miss
       ebbwatt pending FILE                  print the pending list, refuse accuracy gates on it

options:
  --kit NAME        process kit under $PDK_ROOT        (sky130A)
  --corner NAME     corner of the kit's Liberty files  (tt_025C_1v80)
  --cells A,B       cells, short names                 (clkinv_8,xnor2_1)
  --jobs N          ngspice processes at once          (cores, at most one per cell)
  --build DIR       build folder                       (build)
  --reports DIR     report folder                      (reports)
  --ngspice PATH    ngspice program                    (ngspice)
  --pending FILE    pending list that must name every event left out (none)";

pub const DEFAULT_CELLS: [&str; 2] = ["clkinv_8", "xnor2_1"];

struct Options {
    command: String,
    kit: String,
    corner: String,
    cells: Vec<String>,
    jobs: usize,
    build: PathBuf,
    reports: PathBuf,
    ngspice: String,
    pending: Option<PathBuf>,
}

fn parse(args: &[String]) -> Result<Options> {
    let Some(command) = args.first() else {
        bail!("{USAGE}");
    };
    let mut options = Options {
        command: command.clone(),
        kit: "sky130A".into(),
        corner: "tt_025C_1v80".into(),
        cells: DEFAULT_CELLS.iter().map(|c| c.to_string()).collect(),
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        build: "build".into(),
        reports: "reports".into(),
        ngspice: "ngspice".into(),
        pending: None,
    };
    let mut rest = args[1..].iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().with_context(|| format!("{flag} needs a value\n{USAGE}"))?;
        match flag.as_str() {
            "--kit" => options.kit = value.clone(),
            "--corner" => options.corner = value.clone(),
            "--cells" | "--cell" => options.cells = value.split(',').map(str::to_string).collect(),
            "--jobs" => options.jobs = value.parse().with_context(|| format!("--jobs {value}"))?,
            "--build" => options.build = value.into(),
            "--reports" => options.reports = value.into(),
            "--ngspice" => options.ngspice = value.clone(),
            "--pending" => options.pending = Some(value.into()),
            _ => bail!("unknown option {flag}\n{USAGE}"),
        }
    }
    if options.jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    Ok(options)
}

fn setup(options: &Options) -> Result<Setup> {
    let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
    let kit = Kit::open(&PathBuf::from(pdk_root), &options.kit, &options.corner)?;
    Setup::new(kit, &options.ngspice, &options.build)
}

/// Runs `work` for every cell on a pool of workers, one ngspice process each.
fn pool(cells: &[String], jobs: usize, what: &str, work: impl Fn(&str) -> Result<String> + Sync) -> Result<()> {
    let queue = Arc::new(Mutex::new(cells.to_vec()));
    let failures = Arc::new(Mutex::new(Vec::new()));
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(cells.len()) {
            let queue = Arc::clone(&queue);
            let failures = Arc::clone(&failures);
            let work = &work;
            scope.spawn(move || loop {
                let Some(cell) = queue.lock().expect("queue").pop() else {
                    break;
                };
                match work(&cell) {
                    Ok(done) => eprintln!("ebbwatt: {cell} done, {done}"),
                    Err(error) => failures.lock().expect("failures").push(format!("{cell}: {error:#}")),
                }
            });
        }
    });
    let failures = failures.lock().expect("failures");
    if !failures.is_empty() {
        bail!("{what} failed\n{}", failures.join("\n"));
    }
    Ok(())
}

fn characterize_all(setup: &Setup, cells: &[String], jobs: usize) -> Result<()> {
    pool(cells, jobs, "characterisation", |cell| {
        eprintln!("ebbwatt: characterising {cell}");
        let run = flow::characterize(setup, cell)?;
        let transients: usize = run.events.iter().map(|e| e.transients).sum();
        Ok(format!("{} events, {transients} transients", run.events.len()))
    })
}

/// Writes the library and the run reports from the characterised cells, leaving out the
/// internal_power groups of the events in `left_out` and every cell whose timing probes
/// still miss after refinement.
fn write_outputs(setup: &Setup, options: &Options, command: &str, left_out: &[verify::LeftOut]) -> Result<()> {
    let mut runs = Vec::new();
    for cell in &options.cells {
        runs.push(flow::load_run(setup, cell)?);
    }
    let left_out_cells = verify::probe_misses(&runs);
    let mut models: Vec<_> =
        runs.iter().filter(|r| !left_out_cells.iter().any(|c| c.cell == r.cell)).map(|r| r.model.clone()).collect();
    for model in &mut models {
        for output in &mut model.outputs {
            output.power.retain(|group| !left_out.iter().any(|l| l.is_event(&model.name, &group.related, &group.when)));
        }
    }
    let text = liberty::write_library(&setup.kit.corner, &setup.header, &models, command)?;
    let file = setup.library_file();
    std::fs::create_dir_all(file.parent().expect("library folder"))?;
    std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
    eprintln!("ebbwatt: wrote {}", file.display());
    let reports = options.reports.join(&setup.kit.corner);
    report::write_summary(&reports, &setup.kit.corner, &runs, command)?;
    report::write_meter_pairs(&reports, &setup.kit.corner, &runs, command)?;
    Ok(())
}

/// Direct runs of every cell and the held-out gates. Events that miss the energy gate are
/// left out and the library is written again without them, and the rest must then pass.
fn verify_all(setup: &Setup, options: &Options, command: &str) -> Result<()> {
    write_outputs(setup, options, command, &[])?;
    pool(&options.cells, options.jobs, "direct runs", |cell| {
        eprintln!("ebbwatt: direct runs of {cell}");
        let run = verify::run_direct(setup, cell)?;
        let transients: usize = run.events.iter().map(|e| e.transients).sum();
        Ok(format!("{transients} direct transients"))
    })?;
    let mut cell_runs = Vec::new();
    for cell in &options.cells {
        cell_runs.push(flow::load_run(setup, cell)?);
    }
    let left_out_cells = verify::probe_misses(&cell_runs);
    for cell in &left_out_cells {
        eprintln!("ebbwatt: {} left out of the library, {}", cell.key(), cell.describe());
    }
    let mut runs = Vec::new();
    for cell in &options.cells {
        runs.push(verify::load_direct(setup, cell)?);
    }

    // judge the whole library, then again without the events that missed
    let judge = |left_out: &[verify::LeftOut]| -> Result<(Vec<verify::EnergyError>, Vec<verify::TimingError>)> {
        let library = WrittenLibrary::read(&setup.library_file())?;
        let mut errors = Vec::new();
        let mut timing = Vec::new();
        for run in runs.iter().filter(|r| !left_out_cells.iter().any(|c| c.cell == r.cell)) {
            errors.extend(verify::energy_errors(&library, run, left_out)?);
            timing.extend(verify::timing_errors(&library, run)?);
        }
        Ok((errors, timing))
    };
    let (first, _) = judge(&[])?;
    let left_out = verify::misses(&first);
    for event in &left_out {
        eprintln!("ebbwatt: {} left out of the library, {}", event.key(), event.figure());
    }
    if !left_out.is_empty() {
        write_outputs(setup, options, command, &left_out)?;
    }
    let (errors, timing) = judge(&left_out)?;

    let reports = options.reports.join(&setup.kit.corner);
    stage_report::write(&reports, &setup.levels, &setup.kit.corner, &cell_runs, &runs, command)?;
    report::write_held_out(&reports, &setup.kit.corner, &runs, &first, &left_out, &timing, command)?;
    if let Some(path) = &options.pending {
        let cells: Vec<String> = options
            .cells
            .iter()
            .map(|c| c.strip_prefix(ebbwatt::kit::CELL_PREFIX).unwrap_or(c).to_string())
            .collect();
        verify::check_left_out_rows(&pending::check_file(path)?, &left_out, &left_out_cells, &cells)?;
    }
    verify::energy_gate(&errors)?;
    eprintln!("ebbwatt: held-out energy gate passed on {} toggles", errors.len());
    verify::timing_gate(&timing)?;
    let held = timing.iter().filter(|e| e.role == verify::Role::HeldOut).count();
    eprintln!("ebbwatt: held-out timing gate passed on {held} table values");
    Ok(())
}

/// Writes the library of every characterised cell without verifying it.
fn merge(setup: &Setup, options: &Options, command: &str) -> Result<()> {
    write_outputs(setup, options, command, &[])?;
    eprintln!("ebbwatt: the merged library is not verified; `ebbwatt verify` runs the held-out gates");
    Ok(())
}

fn print_pending(path: Option<&String>) -> i32 {
    let Some(path) = path else {
        eprintln!("ebbwatt: error: pending needs a file\n{USAGE}");
        return 1;
    };
    match pending::check_file(std::path::Path::new(path)) {
        Ok(rows) => {
            println!("{path} holds {} rows:", rows.len());
            for row in rows {
                println!("  {:<40} {}", row.key, row.reason);
            }
            0
        }
        Err(error) => {
            eprintln!("ebbwatt: error: {error:#}");
            1
        }
    }
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let command = format!("ebbwatt {}", args.join(" "));
    if args.first().map(String::as_str) == Some("pending") {
        std::process::exit(print_pending(args.get(1)));
    }
    let result = parse(&args).and_then(|options| {
        let setup = setup(&options)?;
        match options.command.as_str() {
            "lib" => {
                characterize_all(&setup, &options.cells, options.jobs)?;
                verify_all(&setup, &options, command.trim())
            }
            "characterize" => characterize_all(&setup, &options.cells, options.jobs),
            "merge" => merge(&setup, &options, command.trim()),
            "verify" => verify_all(&setup, &options, command.trim()),
            other => bail!("unknown command {other}\n{USAGE}"),
        }
    });
    if let Err(error) = result {
        eprintln!("ebbwatt: error: {error:#}");
        std::process::exit(1);
    }
}
