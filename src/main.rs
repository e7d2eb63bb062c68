// ============================================================================
// main.rs : ebbwatt command line
// ============================================================================

use anyhow::{bail, Context, Result};
use clap::{ArgAction, Args, Parser, Subcommand};
use ebbwatt::kit::files::Kit;
use ebbwatt::library::cell_run::{self, Mode};
use ebbwatt::library::liberty;
use ebbwatt::simulation::direct::Role;
use ebbwatt::simulation::setup::Setup;
use ebbwatt::verification::written::WrittenLibrary;
use ebbwatt::verification::{compare, kit_energy, leakage, mapping, nine_report, paths, pending, power_check, report, stage_report, verify};
use std::path::{Path, PathBuf};
use std::collections::VecDeque;
use std::sync::{Arc, Mutex};
use std::time::Instant;

#[derive(Parser)]
#[command(name = "ebbwatt", version, about, subcommand_required = true, arg_required_else_help = true)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

// a repeated option takes its last value
#[derive(Subcommand)]
enum Command {
    /// Characterise the cells, verify them and write the library
    #[command(args_override_self = true)]
    Lib(Options),

    /// Characterise the cells without writing the library
    #[command(args_override_self = true)]
    Characterize(Options),

    /// Write the library from characterised cells, unverified
    #[command(args_override_self = true)]
    Merge(Options),

    /// The gates on characterised cells and the library without events that miss
    #[command(args_override_self = true)]
    Verify(Options),

    /// Compare a nine-run library with the verified library of the same cells
    Compare {
        /// Verified library
        verified: PathBuf,
        /// Nine-run library
        nine: PathBuf,
    },

    /// Print the pending list, refuse accuracy gates on it
    Pending {
        /// Pending list
        file: PathBuf,
    },

    /// Map the demo design onto a written library with Yosys and prove it equal to the RTL
    #[command(args_override_self = true)]
    Map {
        /// Written library
        #[arg(long, value_name = "FILE")]
        library: PathBuf,

        /// Build folder
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,

        /// Yosys program
        #[arg(long, value_name = "PATH", default_value = "yosys")]
        yosys: String,
    },

    /// Compare OpenSTA's report_power of a mapped netlist with a transistor-level run
    #[command(args_override_self = true)]
    Power {
        /// Written library
        #[arg(long, value_name = "FILE")]
        library: PathBuf,

        /// Mapped netlist, as `ebbwatt map` writes it
        #[arg(long, value_name = "FILE")]
        netlist: PathBuf,

        /// Build folder
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,

        /// Process kit under $PDK_ROOT
        #[arg(long, value_name = "NAME", default_value = "sky130A")]
        kit: String,

        /// OpenSTA program
        #[arg(long, value_name = "PATH", default_value = "sta")]
        sta: String,

        /// ngspice program
        #[arg(long, value_name = "PATH", default_value = "ngspice")]
        ngspice: String,
    },

    /// Time a chain of the library's cells with OpenSTA against its transistor twin in ngspice
    #[command(args_override_self = true)]
    Paths {
        /// Written library
        #[arg(long, value_name = "FILE")]
        library: PathBuf,

        /// Build folder
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,

        /// Process kit under $PDK_ROOT
        #[arg(long, value_name = "NAME", default_value = "sky130A")]
        kit: String,

        /// OpenSTA program
        #[arg(long, value_name = "PATH", default_value = "sta")]
        sta: String,

        /// ngspice program
        #[arg(long, value_name = "PATH", default_value = "ngspice")]
        ngspice: String,
    },
}

#[derive(Args)]
struct Options {
    /// Process kit under $PDK_ROOT
    #[arg(long, value_name = "NAME", default_value = "sky130A")]
    kit: String,

    /// Corner of the kit's Liberty files
    #[arg(long, value_name = "NAME", default_value = "tt_025C_1v80")]
    corner: String,

    /// Cells, short names, the largest first
    #[arg(
        long,
        visible_alias = "cell",
        value_name = "A,B",
        value_delimiter = ',',
        action = ArgAction::Set,
        default_value = "a221oi_1,fa_1,ebufn_4,mux2i_2,xnor2_1,clkinv_8,nand2_1,nor2_1,inv_1,buf_1"
    )]
    cells: Vec<String>,

    /// ngspice processes at once, at most one per cell
    #[arg(long, value_name = "N", value_parser = jobs, allow_negative_numbers = true, default_value_t = cores())]
    jobs: usize,

    /// Build folder
    #[arg(long, value_name = "DIR", default_value = "build")]
    build: PathBuf,

    /// Report folder [default: BUILD/reports]
    #[arg(long, value_name = "DIR")]
    reports: Option<PathBuf>,

    /// ngspice program
    #[arg(long, value_name = "PATH", default_value = "ngspice")]
    ngspice: String,

    /// Pending list that must name every event left out
    #[arg(long, value_name = "FILE")]
    pending: Option<PathBuf>,

    /// Only these events of each cell, as PIN:WHEN (such as B:!A or A:always), or
    /// PIN:WHEN:three_state for an event that enables and disables an output (TE_B:A:three_state)
    #[arg(long, value_name = "PIN:WHEN,...", value_delimiter = ',', action = ArgAction::Set)]
    events: Vec<String>,

    /// Nine fit points per event and only the timing points its groups need, into BUILD/nine
    #[arg(long)]
    nine_runs: bool,
}

impl Options {
    /// BUILD, or BUILD/nine for the nine-run mode, which shares BUILD/raw.
    fn output_folder(&self) -> PathBuf {
        if self.nine_runs {
            self.build.join("nine")
        } else {
            self.build.clone()
        }
    }

    fn report_folder(&self) -> PathBuf {
        self.reports.clone().unwrap_or_else(|| self.output_folder().join("reports"))
    }

    fn mode(&self) -> Mode {
        if self.nine_runs {
            Mode::NineRuns
        } else {
            Mode::Verified
        }
    }

    fn short_cells(&self) -> Vec<String> {
        self.cells.iter().map(|c| c.strip_prefix(ebbwatt::kit::files::CELL_PREFIX).unwrap_or(c).to_string()).collect()
    }
}

fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn jobs(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("must be at least 1".into()),
        Ok(count) => Ok(count),
        Err(error) => Err(error.to_string()),
    }
}

fn setup(options: &Options) -> Result<Setup> {
    let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
    let kit = Kit::open(&PathBuf::from(pdk_root), &options.kit, &options.corner)?;
    let setup = Setup::new(kit, &options.ngspice, &options.build)?;
    Ok(if options.nine_runs { setup.sharing_cache(&options.output_folder()) } else { setup })
}

/// Runs `work` for every cell on a pool of workers, one ngspice process each, taking the
/// cells in the order given so that the largest cell, placed first, starts first.
fn pool(cells: &[String], jobs: usize, what: &str, work: impl Fn(&str) -> Result<String> + Sync) -> Result<()> {
    let queue = Arc::new(Mutex::new(cells.iter().cloned().collect::<VecDeque<String>>()));
    let failures = Arc::new(Mutex::new(Vec::new()));
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(cells.len()) {
            let queue = Arc::clone(&queue);
            let failures = Arc::clone(&failures);
            let work = &work;
            scope.spawn(move || loop {
                let Some(cell) = queue.lock().expect("queue").pop_front() else {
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

/// Characterises every cell, and writes the wall time of each beside the run's reports.
/// The times are kept out of the summary, which must be the same on every run.
fn characterize_all(setup: &Setup, options: &Options) -> Result<()> {
    let started = Instant::now();
    let times = Mutex::new(Vec::new());
    pool(&options.cells, options.jobs, "characterisation", |cell| {
        eprintln!("ebbwatt: characterising {cell}");
        let begun = Instant::now();
        let run = cell_run::characterize(setup, cell, &options.events, options.mode())?;
        let transients: usize = run.event_counts()?.iter().map(|e| e.total().transients).sum();
        let seconds = begun.elapsed().as_secs_f64();
        times.lock().expect("times").push((cell.to_string(), run.events.len(), transients, seconds));
        Ok(format!("{} events, {transients} transients, {seconds:.0} s", run.events.len()))
    })?;
    let mut times = times.into_inner().expect("times");
    times.sort_by(|a, b| b.3.total_cmp(&a.3));
    // beside the corner's folder, whose files must equal the committed reports
    let file = options.report_folder().join(format!("wall_times_{}.md", setup.kit.corner));
    report::write_wall_times(&file, &times, started.elapsed().as_secs_f64(), options.jobs)
}

/// An internal_power group left out of the library: cell, related pin and `when`.
type Omitted = (String, String, String);

/// Writes the library and the run reports from the characterised cells, leaving out the
/// internal_power groups of the events in `omitted`, the cells in `omitted_cells` (short
/// names) and every cell whose timing probes still miss after refinement.
fn write_outputs(
    setup: &Setup,
    options: &Options,
    command: &str,
    omitted: &[Omitted],
    omitted_cells: &[String],
    notes: &[String],
) -> Result<()> {
    let mut runs = Vec::new();
    for cell in &options.cells {
        runs.push(cell_run::load_run(setup, cell)?);
    }
    let left_out_cells = verify::probe_misses(&runs);
    let kept = |run: &&cell_run::CellRun| {
        let short = run.cell.strip_prefix(ebbwatt::kit::files::CELL_PREFIX).unwrap_or(&run.cell);
        !left_out_cells.iter().any(|c| c.cell == run.cell) && !omitted_cells.iter().any(|c| c == short)
    };
    let mut models: Vec<_> = runs.iter().filter(kept).map(|r| r.model.clone()).collect();
    for model in &mut models {
        for output in &mut model.outputs {
            output.power.retain(|group| !omitted.iter().any(|(cell, pin, when)| *cell == model.name && *pin == group.related && *when == group.when));
        }
    }
    let text = liberty::write_library(&setup.kit.corner, &setup.header, &models, command, notes)?;
    let file = liberty::library_file(&setup.build, &setup.kit.corner);
    std::fs::create_dir_all(file.parent().expect("library folder"))?;
    std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
    eprintln!("ebbwatt: wrote {}", file.display());
    let reports = options.report_folder().join(&setup.kit.corner);
    report::write_summary(&reports, &setup.kit.corner, &runs, command)?;
    report::write_meter_pairs(&reports, &setup.kit.corner, &runs, command)?;
    Ok(())
}

/// The gates that every characterised cell must pass in both modes: the two netlists at
/// each event's grid centre, and the retry budget.
fn flow_gates(cell_runs: &[cell_run::CellRun]) -> Result<()> {
    let mut agreement = Vec::new();
    for run in cell_runs {
        agreement.extend(verify::split_agreement(run)?);
    }
    for worst in verify::worst_agreement(&agreement) {
        eprintln!("ebbwatt: split agreement, largest difference {}", worst.describe());
    }
    verify::agreement_gate(&agreement)?;

    let mut counts = Vec::new();
    for run in cell_runs {
        counts.push((run.cell.clone(), run.event_counts()?));
    }
    verify::retry_gate(&counts)
}

fn load_runs(setup: &Setup, options: &Options) -> Result<Vec<cell_run::CellRun>> {
    let mut runs = Vec::new();
    for cell in &options.cells {
        let run = cell_run::load_run(setup, cell)?;
        if run.mode != options.mode() {
            bail!("{cell} was characterised in the {:?} mode, not in the {:?} mode of this command", run.mode, options.mode());
        }
        runs.push(run);
    }
    Ok(runs)
}

/// The gates of every characterised cell: split agreement, retry budget and the held-out
/// gates. Events that miss the energy gate are left out and the library is written again
/// without them, and the rest must then pass.
fn verify_all(setup: &Setup, options: &Options, command: &str) -> Result<()> {
    write_outputs(setup, options, command, &[], &[], &[])?;
    let cell_runs = load_runs(setup, options)?;
    flow_gates(&cell_runs)?;

    let left_out_cells = verify::probe_misses(&cell_runs);
    for cell in &left_out_cells {
        eprintln!("ebbwatt: {} left out of the library, {}", cell.key(), cell.describe());
    }
    let runs: Vec<_> = cell_runs.iter().map(|r| r.direct.clone()).collect();

    // judge the whole library, then again without the events that missed
    let judge = |left_out: &[verify::LeftOut]| -> Result<(Vec<verify::EnergyError>, Vec<verify::TimingError>)> {
        let library = WrittenLibrary::read(&liberty::library_file(&setup.build, &setup.kit.corner))?;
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
    let mut omitted: Vec<Omitted> = left_out.iter().map(|l| (l.worst.cell.clone(), l.worst.pin.clone(), l.worst.when.clone())).collect();
    if !left_out.is_empty() {
        write_outputs(setup, options, command, &omitted, &[], &[])?;
    }
    let (errors, timing) = judge(&left_out)?;

    // the written energy against the kit's tables, which may leave out whole cells' energy
    let library_file = liberty::library_file(&setup.build, &setup.kit.corner);
    let judged: Vec<String> =
        cell_runs.iter().filter(|r| !left_out_cells.iter().any(|c| c.cell == r.cell)).map(|r| r.cell.clone()).collect();
    let kit = WrittenLibrary::from_group(setup.kit.cells_library(&judged)?)?;
    let kit_points = kit_energy::kit_points(&WrittenLibrary::read(&library_file)?, &kit, &judged)?;

    // A kit gate with nothing to judge reports after the held-out gates, whose misses can
    // be the reason that nothing is left.
    let kit_judged = kit_energy::judge(&kit_points);
    let kit_left_out = kit_judged.as_ref().map(|r| r.left_out.clone()).unwrap_or_default();
    for (cell, median) in &kit_left_out {
        eprintln!("ebbwatt: {} left out of the library, {}", kit_energy::left_out_key(cell), kit_energy::left_out_figure(*median));
        let run = cell_runs.iter().find(|r| r.cell == *cell).context("a left-out cell is not in the run")?;
        omitted.extend(run.events.iter().map(|e| (run.cell.clone(), e.pin.clone(), e.when.clone())));
    }
    if !kit_left_out.is_empty() {
        write_outputs(setup, options, command, &omitted, &[], &[])?;
    }

    let reports = options.report_folder().join(&setup.kit.corner);
    if let Ok(kit_result) = &kit_judged {
        kit_energy::write(&reports, &setup.kit.corner, &kit_points, kit_result, command)?;
    }
    let leakage_median = leakage::write(&reports, &setup.kit.corner, &WrittenLibrary::read(&library_file)?, &kit, &cell_runs, command)?;
    eprintln!("ebbwatt: leakage by state, median error {:.1}% against the kit's states (reported, no bound)", 100.0 * leakage_median);
    stage_report::write(&reports, &setup.levels, &setup.kit.corner, &cell_runs, &runs, command)?;
    report::write_held_out(&reports, &setup.kit.corner, &runs, &first, &left_out, &timing, command)?;
    if let Some(path) = &options.pending {
        verify::check_left_out_rows(&pending::check_file(path)?, &left_out, &left_out_cells, &kit_left_out, &options.short_cells())?;
    }
    verify::energy_gate(&errors)?;
    eprintln!("ebbwatt: held-out energy gate passed on {} toggles", errors.len());
    verify::timing_gate(&timing)?;
    let held = timing.iter().filter(|e| e.role == Role::HeldOut).count();
    eprintln!("ebbwatt: held-out timing gate passed on {held} table values");
    let kit_result = kit_judged?;
    eprintln!(
        "ebbwatt: kit energy median gate passed, {:.1}% over {} points of the cells written (limit {:.0}%)",
        100.0 * kit_result.library,
        kit_result.points,
        100.0 * kit_energy::MEDIAN_LIMIT
    );
    Ok(())
}

/// The nine-run library: the flow's own gates, the events and cells that the pending list
/// names as left out by a verified run, and a header and report that say what was not run.
fn nine_all(setup: &Setup, options: &Options, command: &str) -> Result<()> {
    let runs = load_runs(setup, options)?;
    flow_gates(&runs)?;

    let cells = options.short_cells();
    let listed = match &options.pending {
        Some(path) => verify::left_out_in_pending(&pending::check_file(path)?, &cells)?,
        None => verify::ListedLeftOut::default(),
    };
    let run_of = |cell: &str| runs.iter().find(|r| r.cell.ends_with(&format!("__{cell}"))).context("left-out cell not in the run");
    let mut omitted: Vec<Omitted> = Vec::new();
    for (cell, pin, when) in &listed.events {
        let run = run_of(cell)?;
        let event = run
            .events
            .iter()
            .find(|e| e.pin == *pin && ebbwatt::simulation::logic::when_label(&e.when) == when)
            .with_context(|| format!("the pending list leaves out {cell} event {pin} when {when}, which the cell does not have"))?;
        omitted.push((run.cell.clone(), event.pin.clone(), event.when.clone()));
    }
    for cell in &listed.energy_cells {
        let run = run_of(cell)?;
        omitted.extend(run.events.iter().map(|e| (run.cell.clone(), e.pin.clone(), e.when.clone())));
    }
    let omitted_cells = listed.cells.clone();

    // the verified run whose gates the power tables share
    let verified_library = liberty::library_file(&options.build, &setup.kit.corner);
    let verified_setup = Setup { build: options.build.clone(), shared_cache: false, ..setup.clone() };
    let mut verified = Vec::new();
    for cell in &options.cells {
        verified.push(cell_run::load_run(&verified_setup, cell).ok().filter(|r| r.mode == Mode::Verified));
    }
    let shared = match std::fs::read_to_string(&verified_library) {
        Ok(text) if verified.iter().all(Option::is_some) => format!(
            "Its internal_power tables come from the same fit points as the verified library {}, {}",
            verified_library.display(),
            text.lines().next().unwrap_or("").trim_start_matches("/* ").trim_end_matches(" */")
        ),
        _ => "No verified run of every one of its cells was found, so no gate has judged its tables".to_string(),
    };
    let notes = vec![
        "Nine-run library: each event ran its nine fit points and the timing points that its groups need, and no held-out direct run".to_string(),
        shared.replace("*/", "* /"),
    ];
    write_outputs(setup, options, command, &omitted, &omitted_cells, &notes)?;
    let reports = options.report_folder().join(&setup.kit.corner);
    nine_report::write(&reports, &setup.kit.corner, &runs, &verified, &omitted, &omitted_cells, &notes, command)?;
    eprintln!("ebbwatt: the nine-run library is not verified by held-out runs; {}", notes[1]);
    Ok(())
}

/// Writes the library of every characterised cell without verifying it.
fn merge(setup: &Setup, options: &Options, command: &str) -> Result<()> {
    write_outputs(setup, options, command, &[], &[], &[])?;
    eprintln!("ebbwatt: the merged library is not verified; `ebbwatt verify` runs the held-out gates");
    Ok(())
}

fn print_pending(path: &Path) -> Result<()> {
    let rows = pending::check_file(path)?;
    println!("{} holds {} rows:", path.display(), rows.len());
    for row in rows {
        println!("  {:<40} {}", row.key, row.reason);
    }
    Ok(())
}

fn run(command: &Command, line: &str) -> Result<()> {
    match command {
        Command::Lib(options) => {
            let setup = setup(options)?;
            characterize_all(&setup, options)?;
            if options.nine_runs {
                nine_all(&setup, options, line)
            } else {
                verify_all(&setup, options, line)
            }
        }
        Command::Characterize(options) => characterize_all(&setup(options)?, options),
        Command::Merge(options) => merge(&setup(options)?, options, line),
        Command::Verify(options) if options.nine_runs => nine_all(&setup(options)?, options, line),
        Command::Verify(options) => verify_all(&setup(options)?, options, line),
        Command::Compare { verified, nine } => compare::compare_files(verified, nine).map(|found| {
            println!("{found}");
        }),
        Command::Pending { file } => print_pending(file),
        Command::Map { library, build, yosys } => {
            let mapped = mapping::map(yosys, library, build, line)?;
            println!("{} mapped onto {}: {}", mapping::TOP, library.display(), mapped.statistics.describe());
            for dropped in &mapped.dropped {
                println!("{}", dropped.describe());
            }
            eprintln!("ebbwatt: wrote {} and {}", mapped.netlist.display(), mapped.report.display());
            Ok(())
        }
        Command::Power { library, netlist, build, kit, sta, ngspice } => {
            let pdk_root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
            let request = power_check::Request {
                library: library.clone(),
                netlist: netlist.clone(),
                build: build.clone(),
                pdk_root: PathBuf::from(pdk_root),
                kit: kit.clone(),
                sta: sta.clone(),
                ngspice: ngspice.clone(),
            };
            let outcome = power_check::check(&request, line)?;
            let compared = &outcome.comparison;
            println!(
                "report_power: internal {:.6e} W, switching {:.6e} W, leakage {:.6e} W, total {:.6e} W",
                compared.sta.internal, compared.sta.switching, compared.sta.leakage, compared.sta.total
            );
            println!(
                "ngspice: dynamic {:.6e} W, leakage {:.6e} W; dynamic difference {:+.3}% (bound {}%)",
                compared.spice_dynamic,
                compared.spice_leakage,
                100.0 * compared.difference(),
                100.0 * power_check::DYNAMIC_SHARE
            );
            if let Some(worst) = power_check::worst_rise(&outcome.rises) {
                println!(
                    "three-state rises: {} judged, worst {:.2} of the bound ({} at step {}, {:.3} fJ against {:.3} fJ)",
                    outcome.rises.len(),
                    worst.share(),
                    worst.instance,
                    worst.step,
                    worst.measured * 1e15,
                    worst.predicted * 1e15
                );
            }
            eprintln!("ebbwatt: wrote {}", outcome.report.display());
            outcome.verdict.map_err(|miss| anyhow::anyhow!("report_power check failed:\n{miss}"))
        }
        Command::Paths { library, build, kit, sta, ngspice } => {
            let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?);
            let options = paths::Options { library, build, pdk_root: &pdk_root, kit, sta, ngspice, command: line };
            let outcome = paths::run(&options)?;
            println!("{}", paths::summary(&outcome));
            eprintln!("ebbwatt: wrote {}", outcome.report.display());
            paths::gate(&outcome.launches)?;
            let worst = paths::worst(&outcome.launches).context("no launch")?;
            eprintln!("ebbwatt: timed-paths gate passed, worst {} (limit {:.0}%)", worst.describe(), 100.0 * paths::LIMIT);
            Ok(())
        }
    }
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let command = format!("ebbwatt {}", args.join(" "));

    // Command-line errors exit 1, as every other failure of the tool does, and
    // not with clap's usual 2.
    let cli = Cli::try_parse().unwrap_or_else(|error| {
        let _ = error.print();
        std::process::exit(if error.use_stderr() { 1 } else { 0 });
    });

    if let Err(error) = run(&cli.command, command.trim()) {
        eprintln!("ebbwatt: error: {error:#}");
        std::process::exit(1);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    fn options(args: &[&str]) -> Options {
        let cli = Cli::try_parse_from(["ebbwatt", "lib"].iter().chain(args)).unwrap();
        let Command::Lib(options) = cli.command else {
            panic!("not lib");
        };
        options
    }

    #[test]
    fn command_definition() {
        Cli::command().debug_assert();
    }

    #[test]
    fn defaults() {
        let options = options(&[]);
        assert_eq!(options.kit, "sky130A");
        assert_eq!(options.corner, "tt_025C_1v80");
        assert_eq!(options.cells, ["a221oi_1", "fa_1", "ebufn_4", "mux2i_2", "xnor2_1", "clkinv_8", "nand2_1", "nor2_1", "inv_1", "buf_1"]);
        assert_eq!(options.jobs, cores());
        assert_eq!(options.build, Path::new("build"));
        assert_eq!(options.report_folder(), Path::new("build/reports"));
        assert_eq!(options.ngspice, "ngspice");
        assert_eq!(options.pending, None);
    }

    #[test]
    fn reports_follow_the_build_folder() {
        assert_eq!(options(&["--build", "build/fault"]).report_folder(), Path::new("build/fault/reports"));
        let given = options(&["--build", "build/fault", "--reports", "elsewhere"]);
        assert_eq!(given.report_folder(), Path::new("elsewhere"));
    }

    #[test]
    fn last_value_wins() {
        assert_eq!(options(&["--cell", "xnor2_1"]).cells, ["xnor2_1"]);
        assert_eq!(options(&["--cells", "clkinv_8", "--cell", "xnor2_1,clkinv_8"]).cells, ["xnor2_1", "clkinv_8"]);
        assert_eq!(options(&["--jobs", "3", "--jobs", "1"]).jobs, 1);
    }

    #[test]
    fn jobs_limit() {
        assert!(jobs("0").is_err());
        assert_eq!(jobs("1"), Ok(1));
        assert!(jobs("x").is_err());
        assert!(jobs("").is_err());
    }
}
