// ============================================================================
// verification/mapping.rs : Yosys mapping of the demo design
// ============================================================================

use crate::kit::files::CELL_PREFIX;
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub const SCRIPT: &str = include_str!("../../synth/map.ys");
pub const DESIGN: &str = include_str!("../../tests/cases/power_demo.v");
pub const ADDER_MAP: &str = include_str!("../../synth/fa_1_map.v");
pub const THREE_STATE_MAP: &str = include_str!("../../synth/three_state_map.v");
pub const THREE_STATE_LEVEL: &str = include_str!("../../synth/three_state_level.v");

// Without these four, abc cannot map the demo on the written library
pub const MAPPING_CELLS: [&str; 4] = ["inv_1", "buf_1", "nand2_1", "nor2_1"];

pub const TOP: &str = "power_demo";

// files of the mapping folder
const DESIGN_FILE:    &str = "power_demo.v";
const NETLIST_FILE:   &str = "power_demo_mapped.v";
const SCRIPT_FILE:    &str = "map.ys";
const ADDER_MAP_FILE: &str = "fa_1_map.v";
const MAP_FILE:       &str = "three_state_map.v";
const LEVEL_FILE:     &str = "three_state_level.v";
const LOG_FILE:       &str = "yosys.log";
const REPORT_FILE:    &str = "mapping.md";

// outcomes of `sat -prove` in the log
const PROOF_PASSED:  &str = "SAT proof finished - no model found: SUCCESS!";
const PROOF_FAILED:  &str = "SAT proof finished - model found: FAIL!";
const PROOF_TIMEOUT: &str = "Interrupted SAT solver: TIMEOUT!";

// a hung abc would otherwise hold CI until its own timeout
const YOSYS_LIMIT: Duration = Duration::from_secs(600);

// ----------------------------------------------------------------------------
// Parts of the demo mapped by techmap files
// ----------------------------------------------------------------------------

/// A part of the demo that stands behind a define and maps onto a target cell of its
/// own through a techmap file, one instance per bit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Part {
    pub name:      &'static str,
    /// Where the part stands in tests/cases/power_demo.v
    pub source:    &'static str,
    pub define:    &'static str,
    pub cell:      &'static str,
    pub instances: usize,
}

#[rustfmt::skip]
pub const PARTS: [Part; 2] = [
    Part { name: "adder", source: "module power_demo_adder", define: "DEMO_ADDER",      cell: "fa_1",    instances: 2 },
    Part { name: "bus",   source: "bufif0 bus_driver0 and bus_driver1", define: "THREE_STATE_BUS", cell: "ebufn_4", instances: 2 },
];

/// Why a part was left out of the mapped demo.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum DropReason {
    NoCell,
    NoPower,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Dropped {
    pub part:   Part,
    pub reason: DropReason,
}

impl Dropped {
    pub fn reason_text(&self) -> String {
        let cell = format!("{CELL_PREFIX}{}", self.part.cell);
        match self.reason {
            DropReason::NoCell => format!("the library does not hold {cell}"),
            DropReason::NoPower => format!("the library holds no internal power for {cell}, so report_power would miss it"),
        }
    }

    pub fn describe(&self) -> String {
        format!("the {} part ({}) was dropped, because {}", self.part.name, self.part.source, self.reason_text())
    }
}

/// The parts whose target cell `cells` lacks or `powerless` names, in the order of PARTS.
pub fn dropped_parts(cells: &[String], powerless: &[String]) -> Vec<Dropped> {
    PARTS
        .iter()
        .filter_map(|part| {
            let cell = format!("{CELL_PREFIX}{}", part.cell);
            let reason = if !cells.contains(&cell) {
                DropReason::NoCell
            } else if powerless.contains(&cell) {
                DropReason::NoPower
            } else {
                return None;
            };
            Some(Dropped { part: *part, reason })
        })
        .collect()
}

/// Every part that was kept must map onto exactly its own count of target cells, and a
/// dropped part's target cell must not be in the mapped demo.
pub fn check_parts(statistics: &Statistics, dropped: &[Dropped]) -> Result<()> {
    for part in &PARTS {
        let cell = format!("{CELL_PREFIX}{}", part.cell);
        let count = statistics.used.iter().find(|used| used.cell == cell).map_or(0, |used| used.count);
        let kept = !dropped.iter().any(|d| d.part == *part);
        if kept && count != part.instances {
            bail!("the {} part maps onto {count} {cell}, and its techmap file gives {}", part.name, part.instances);
        }
        if !kept && count != 0 {
            bail!("the mapped demo holds {count} {cell}, the target cell of the dropped {} part", part.name);
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

/// Instances of one library cell in the mapped netlist, with their area.
#[derive(Debug, Clone, PartialEq)]
pub struct CellUse {
    pub cell:  String,
    pub count: usize,
    pub area:  f64,
}

/// The `stat -liberty` figures of the mapped design.
#[derive(Debug, Clone, PartialEq)]
pub struct Statistics {
    pub cells: usize,
    pub area:  f64,
    pub used:  Vec<CellUse>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mapping {
    pub statistics: Statistics,
    pub dropped:    Vec<Dropped>,
    pub netlist:    PathBuf,
    pub report:     PathBuf,
}

impl Statistics {
    /// Cell count, area and the count of every cell, one line each.
    pub fn describe(&self) -> String {
        let mut lines = vec![format!("{} cells, area {:.3} um^2", self.cells, self.area)];
        for used in &self.used {
            lines.push(format!("  {:<32} {:>4} {:>10.3}", used.cell, used.count, used.area));
        }
        lines.join("\n")
    }
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

/// Full names of the mapping cells that `cells` lacks, in the order of MAPPING_CELLS.
pub fn missing_mapping_cells(cells: &[String]) -> Vec<String> {
    MAPPING_CELLS
        .iter()
        .map(|short| format!("{CELL_PREFIX}{short}"))
        .filter(|name| !cells.contains(name))
        .collect()
}

pub fn check_mapping_cells(cells: &[String]) -> Result<()> {
    let missing = missing_mapping_cells(cells);
    let noun = if missing.len() == 1 { "cell" } else { "cells" };
    if !missing.is_empty() {
        bail!("synthesis stopped: the library lacks the mapping {noun} {}, without which abc cannot map {TOP}", missing.join(", "));
    }
    Ok(())
}

/// Cells of the library that hold no internal_power group on any pin, whose energy the
/// library leaves out.
pub fn cells_without_power(library: &WrittenLibrary) -> Vec<String> {
    library
        .root
        .groups("cell")
        .filter(|cell| !cell.groups("pin").any(|pin| pin.groups("internal_power").next().is_some()))
        .filter_map(|cell| cell.name().map(str::to_string))
        .collect()
}

fn library_cells(library: &WrittenLibrary) -> Result<Vec<String>> {
    library
        .root
        .groups("cell")
        .map(|cell| cell.name().map(str::to_string).with_context(|| format!("line {}: cell without a name", cell.line)))
        .collect()
}

// ----------------------------------------------------------------------------
// Log
// ----------------------------------------------------------------------------

/// Lines that Yosys marks as a warning or an error, its closing count of warnings
/// included. ABC's own output carries an `ABC: ` prefix and is not marked.
pub fn marked_lines(log: &str) -> Vec<&str> {
    log.lines().filter(|line| line.starts_with("Warning") || line.starts_with("ERROR")).collect()
}

/// The script's one SAT proof must have finished without a model.
pub fn check_proof(log: &str) -> Result<()> {
    let count = |marker: &str| log.lines().filter(|line| line.trim() == marker).count();
    if count(PROOF_FAILED) > 0 {
        bail!("the equivalence proof failed: the mapped netlist differs from the RTL");
    }
    if count(PROOF_TIMEOUT) > 0 {
        bail!("the equivalence proof is undecided: the SAT solver timed out");
    }
    match count(PROOF_PASSED) {
        1 => Ok(()),
        0 => bail!("the equivalence proof is undecided: the log holds no finished proof"),
        found => bail!("the log holds {found} finished proofs, and the script runs one"),
    }
}

fn count_of(text: &str, line: &str) -> Result<usize> {
    text.parse::<usize>().ok().with_context(|| format!("stat: count `{text}` is not a number in `{}`", line.trim()))
}

fn area_of(text: &str, line: &str) -> Result<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|area| area.is_finite() && *area >= 0.0)
        .with_context(|| format!("stat: area `{text}` is not a number in `{}`", line.trim()))
}

/// Cell count, area and cells per type of the last `stat -liberty` section of the log.
pub fn statistics(log: &str) -> Result<Statistics> {
    let lines: Vec<&str> = log.lines().collect();
    let start = lines
        .iter()
        .rposition(|line| line.trim_end().ends_with("Printing statistics."))
        .context("the log holds no stat section")?;
    let section = &lines[start + 1..];
    let header = format!("=== {TOP} ===");
    let first = section
        .iter()
        .position(|line| line.trim() == header)
        .with_context(|| format!("the last stat section of the log holds no module {TOP}"))?;
    let body = &section[first + 1..];

    // the cells row, then one row per cell type up to a blank line
    let row = body
        .iter()
        .position(|line| line.split_whitespace().last() == Some("cells"))
        .with_context(|| format!("the stat section of {TOP} holds no cells row"))?;
    let fields: Vec<&str> = body[row].split_whitespace().collect();
    let [count, _, _] = fields.as_slice() else {
        bail!("stat: `{}` gives no area, so stat ran without -liberty", body[row].trim());
    };
    let cells = count_of(count, body[row])?;

    let mut used = Vec::new();
    for line in body[row + 1..].iter().take_while(|line| !line.trim().is_empty()) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [count, area, cell] = fields.as_slice() else {
            bail!("stat: `{}` is not a row of count, area and cell", line.trim());
        };
        used.push(CellUse { cell: cell.to_string(), count: count_of(count, line)?, area: area_of(area, line)? });
    }

    let chip = format!("Chip area for module '\\{TOP}':");
    let area_line = body
        .iter()
        .find(|line| line.trim_start().starts_with(&chip))
        .with_context(|| format!("the stat section of {TOP} gives no chip area, so stat ran without -liberty"))?;
    let area = area_of(area_line.trim_start()[chip.len()..].trim(), area_line)?;

    if used.is_empty() {
        bail!("stat: the mapped {TOP} holds no cells");
    }
    let total: usize = used.iter().map(|u| u.count).sum();
    if total != cells {
        bail!("stat: the cell types add up to {total} cells, and the cells row gives {cells}");
    }
    Ok(Statistics { cells, area, used })
}

/// Every check on the log of a finished run: no marked line, a proof that passed, a
/// stat section, and no cell outside the written library.
pub fn judge_log(log: &str, library_cells: &[String]) -> Result<Statistics> {
    let marked = marked_lines(log);
    if !marked.is_empty() {
        bail!("Yosys reported {} warnings or errors:\n{}", marked.len(), marked.join("\n"));
    }
    check_proof(log)?;
    let statistics = statistics(log)?;
    let foreign: Vec<&str> =
        statistics.used.iter().map(|u| u.cell.as_str()).filter(|cell| !library_cells.iter().any(|c| c == cell)).collect();
    if !foreign.is_empty() {
        bail!("the mapped netlist uses cells that the written library does not hold: {}", foreign.join(", "));
    }
    Ok(statistics)
}

/// The mapped netlist must define the top module and drive no net from a constant,
/// because the library holds no tie cell.
pub fn check_netlist(text: &str) -> Result<()> {
    if !text.contains(&format!("module {TOP}(")) || !text.contains("endmodule") {
        bail!("the mapped netlist holds no complete module {TOP}");
    }
    for (number, line) in text.lines().enumerate() {
        let bytes = line.as_bytes();
        let constant = bytes.windows(3).any(|w| w[0].is_ascii_digit() && w[1] == b'\'' && b"bhdo".contains(&w[2]));
        if constant {
            bail!("mapped netlist line {}: `{}` drives a net from a constant", number + 1, line.trim());
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

/// Runs `program` on the script in `folder` with its log there, stopping it after `limit`.
/// abc hangs where TERM is unset or TMPDIR is long, so both are set here.
fn run_yosys(program: &str, folder: &Path, limit: Duration) -> Result<()> {
    let output = |name: &str| -> Result<std::fs::File> {
        let path = folder.join(name);
        std::fs::File::create(&path).with_context(|| format!("cannot write {}", path.display()))
    };
    let mut child = Command::new(program)
        .args(["-q", "-l", LOG_FILE, "-s", SCRIPT_FILE])
        .current_dir(folder)
        .env("TMPDIR", "/tmp")
        .env("TERM", "dumb")
        .stdin(Stdio::null())
        .stdout(output("yosys.stdout")?)
        .stderr(output("yosys.stderr")?)
        .spawn()
        .with_context(|| format!("cannot start {program}"))?;

    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().context("waiting for yosys")? {
            break status;
        }
        if started.elapsed() > limit {
            child.kill().ok();
            child.wait().ok();
            bail!("{program} ran longer than {} s and was stopped", limit.as_secs_f64());
        }
        std::thread::sleep(Duration::from_millis(50));
    };

    if let Some(signal) = status.signal() {
        bail!("{program} crashed with signal {signal}");
    }
    if !status.success() {
        let log = std::fs::read_to_string(folder.join(LOG_FILE)).unwrap_or_default();
        let stderr = std::fs::read_to_string(folder.join("yosys.stderr")).unwrap_or_default();
        let marked = marked_lines(&log);
        let shown = if marked.is_empty() { stderr.lines().rev().take(10).collect::<Vec<_>>().into_iter().rev().collect() } else { marked };
        bail!("{program} failed with {status}:\n{}", shown.join("\n"));
    }
    Ok(())
}

/// Maps the demo onto `library` in BUILD/mapping/CORNER, checks the log and the mapped
/// netlist, and writes the report there.
pub fn map(yosys: &str, library: &Path, build: &Path, command: &str) -> Result<Mapping> {
    let written = WrittenLibrary::read(library)?;
    let all_cells = library_cells(&written)?;
    check_mapping_cells(&all_cells).with_context(|| format!("library {}", library.display()))?;
    // abc fails with no buffer to use, so a mapping cell stays usable and must then not be
    // in the result
    let powerless = cells_without_power(&written);
    let unused: Vec<String> =
        powerless.iter().filter(|c| !MAPPING_CELLS.iter().any(|m| c.ends_with(&format!("__{m}")))).cloned().collect();
    let dropped = dropped_parts(&all_cells, &powerless);
    let cells: Vec<String> = all_cells.into_iter().filter(|c| !unused.contains(c)).collect();

    let corner = written.header.operating_conditions.name.clone();
    let folder = build.join("mapping").join(&corner);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for stale in [LOG_FILE, NETLIST_FILE, REPORT_FILE] {
        match std::fs::remove_file(folder.join(stale)) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", folder.join(stale).display()));
            }
            _ => {}
        }
    }

    // the script runs in the mapping folder, so the library path is made absolute
    let absolute = std::fs::canonicalize(library).with_context(|| format!("cannot resolve {}", library.display()))?;
    let path_text = absolute.to_str().with_context(|| format!("{} is not valid UTF-8", absolute.display()))?;
    if path_text.contains('"') || path_text.contains('\n') {
        bail!("library path {path_text} holds a quote or a line break, which a Yosys script cannot take");
    }
    let dont_use: Vec<String> = unused.iter().map(|cell| format!("-dont_use {cell}")).collect();
    let defines: Vec<String> =
        PARTS.iter().filter(|part| !dropped.iter().any(|d| d.part == **part)).map(|part| format!("-D{}", part.define)).collect();
    let script = SCRIPT
        .replace("{{liberty}}", path_text)
        .replace("{{defines}}", &defines.join(" "))
        .replace("{{dont_use}}", &dont_use.join(" "));
    std::fs::write(folder.join(SCRIPT_FILE), script).context("cannot write the Yosys script")?;
    std::fs::write(folder.join(DESIGN_FILE), DESIGN).context("cannot write the demo design")?;
    std::fs::write(folder.join(ADDER_MAP_FILE), ADDER_MAP).context("cannot write the full adder techmap file")?;
    std::fs::write(folder.join(MAP_FILE), THREE_STATE_MAP).context("cannot write the three-state map")?;
    std::fs::write(folder.join(LEVEL_FILE), THREE_STATE_LEVEL).context("cannot write the three-state levels")?;

    // a program path is taken from here, not from the mapping folder
    let program = if yosys.contains('/') {
        std::fs::canonicalize(yosys).with_context(|| format!("cannot find {yosys}"))?.display().to_string()
    } else {
        yosys.to_string()
    };
    run_yosys(&program, &folder, YOSYS_LIMIT)?;

    let log_path = folder.join(LOG_FILE);
    let log = std::fs::read_to_string(&log_path).with_context(|| format!("{yosys} wrote no log {}", log_path.display()))?;
    let statistics = judge_log(&log, &cells).with_context(|| format!("Yosys log {}", log_path.display()))?;
    if let Some(used) = statistics.used.iter().find(|used| powerless.contains(&used.cell)) {
        let cell = &used.cell;
        bail!("the mapped demo uses {cell}, whose internal power the written library leaves out, so report_power would miss it");
    }
    check_parts(&statistics, &dropped).with_context(|| format!("Yosys log {}", log_path.display()))?;
    let netlist = folder.join(NETLIST_FILE);
    let netlist_text =
        std::fs::read_to_string(&netlist).with_context(|| format!("{yosys} wrote no mapped netlist {}", netlist.display()))?;
    check_netlist(&netlist_text).with_context(|| format!("netlist {}", netlist.display()))?;

    let report = folder.join(REPORT_FILE);
    let mut text = report_text(&corner, library, &netlist, &statistics, &dropped, &log, command);
    if !unused.is_empty() {
        text += &format!(
            "\nThe written library holds no internal power for {}, so abc was told not to use them and report_power counts the energy of every mapped cell.\n",
            unused.join(", ")
        );
    }
    std::fs::write(&report, text).with_context(|| format!("cannot write {}", report.display()))?;
    Ok(Mapping { statistics, dropped, netlist, report })
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub fn report_text(corner: &str, library: &Path, netlist: &Path, statistics: &Statistics, dropped: &[Dropped], log: &str, command: &str) -> String {
    let version = log.lines().rev().find(|line| line.starts_with("Yosys ")).unwrap_or("Yosys");
    let mut text = format!("# Ebbwatt mapping of {TOP}, {corner}\n\n");
    text += &format!("Generated by `{command}`. Every figure below comes from that run.\n\n");
    text += "## 1 Flow\n\n";
    text += &format!(
        "{version} ran synth/map.ys on tests/cases/power_demo.v and the library {}. \
         `extract_fa -fa` and synth/fa_1_map.v map every full adder onto fa_1, synth/three_state_map.v maps the three-state bus onto ebufn_4, \
         and `abc -liberty` maps the rest. \
         The mapped netlist {} was proved equal to the RTL of the parts kept (Section 3) \
         with a SAT miter (`miter -equiv -flatten`, `sat -verify -prove trigger 0`). \
         The log holds no warning and no error.\n\n",
        library.display(),
        netlist.display()
    );
    let abc: Vec<&str> = log.lines().filter(|line| line.starts_with("ABC: Warning")).collect();
    if !abc.is_empty() {
        text += "ABC printed the following warnings of its own, which Yosys passes on without marking them.\n\n";
        let mut seen: Vec<&str> = Vec::new();
        for line in abc {
            if !seen.contains(&line) {
                text += &format!("- `{}`\n", line.trim_start_matches("ABC: "));
                seen.push(line);
            }
        }
        text += "\n";
    }
    text += "## 2 Cells\n\nThe cells of the mapped netlist are listed in the following table, with their area from `stat -liberty`.\n\n";
    text += "| Cell | Count | Area (um^2) |\n|------|-------|-------------|\n";
    for used in &statistics.used {
        text += &format!("| {} | {} | {:.3} |\n", used.cell, used.count, used.area);
    }
    text += &format!("| Total | {} | {:.3} |\n", statistics.cells, statistics.area);

    text += "\n## 3 Parts\n\nThe parts that techmap files map onto target cells of their own are listed in the following table. \
             A part whose target cell the library lacks, or holds without internal power, is dropped from the demo before synthesis.\n\n";
    text += "| Part | Source | Target cell | Result |\n|------|--------|-------------|--------|\n";
    for part in &PARTS {
        let result = match dropped.iter().find(|d| d.part == *part) {
            Some(dropped) => format!("dropped, because {}", dropped.reason_text()),
            None => format!("mapped onto {} {CELL_PREFIX}{}", part.instances, part.cell),
        };
        text += &format!("| {} | {} | {CELL_PREFIX}{} | {result} |\n", part.name, part.source, part.cell);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(short: &[&str]) -> Vec<String> {
        short.iter().map(|s| format!("{CELL_PREFIX}{s}")).collect()
    }

    fn stat(rows: &[&str], area: &str) -> String {
        let mut text = String::from("10. Printing statistics.\n\n=== power_demo ===\n\n");
        text += "        +----------Local Count, excluding submodules.\n        |        +-Local Area, excluding submodules.\n        | \n";
        text += "       28        - wires\n       12        - ports\n";
        text += &rows.join("\n");
        text += &format!("\n\n   Chip area for module '\\power_demo': {area}\n     of which used for sequential elements: 0.000000 (0.00%)\n");
        text
    }

    #[test]
    fn mapping_cells_named_in_full() {
        assert!(missing_mapping_cells(&names(&["inv_1", "buf_1", "nand2_1", "nor2_1", "xnor2_1"])).is_empty());
        assert_eq!(missing_mapping_cells(&names(&["inv_1", "buf_1", "nor2_1"])), ["sky130_fd_sc_hd__nand2_1"]);
        let error = check_mapping_cells(&names(&["clkinv_8", "buf_1"])).unwrap_err().to_string();
        for cell in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"] {
            assert!(error.contains(cell), "{error}");
        }
        assert!(!error.contains("buf_1"), "{error}");
    }

    #[test]
    fn two_cell_types_in_both_orders() {
        let a = "        4   45.043   sky130_fd_sc_hd__mux2i_2";
        let b = "        7   61.309   sky130_fd_sc_hd__xnor2_1";
        for rows in [[a, b], [b, a]] {
            let log = stat(&["       11  106.352 cells", rows[0], rows[1]], "106.352000");
            let found = statistics(&log).unwrap();
            assert_eq!(found.cells, 11);
            assert_eq!(found.area, 106.352);
            let count = |cell: &str| found.used.iter().find(|u| u.cell == cell).map(|u| (u.count, u.area));
            assert_eq!(count("sky130_fd_sc_hd__mux2i_2"), Some((4, 45.043)));
            assert_eq!(count("sky130_fd_sc_hd__xnor2_1"), Some((7, 61.309)));
        }
    }

    #[test]
    fn last_stat_section_counts() {
        let early = "3.27. Printing statistics.\n\n=== power_demo ===\n\n       19 cells\n        4   $_AND_\n\n";
        let log = format!("{early}{}", stat(&["        1    3.754 cells", "        1    3.754   sky130_fd_sc_hd__inv_1"], "3.754000"));
        assert_eq!(statistics(&log).unwrap().cells, 1);
        assert!(statistics(early).unwrap_err().to_string().contains("without -liberty"));
    }

    #[test]
    fn missing_stat_fails() {
        assert!(statistics("").unwrap_err().to_string().contains("no stat section"));
        let other = stat(&["        1    3.754 cells", "        1    3.754   sky130_fd_sc_hd__inv_1"], "3.754000").replace("=== power_demo ===", "=== other ===");
        assert!(statistics(&other).is_err());
        let no_chip = stat(&["        1    3.754 cells", "        1    3.754   sky130_fd_sc_hd__inv_1"], "3.754000").replace("Chip area", "Area");
        assert!(statistics(&no_chip).unwrap_err().to_string().contains("chip area"));
        assert!(statistics(&stat(&["        0        0 cells"], "0")).unwrap_err().to_string().contains("no cells"));
    }

    #[test]
    fn garbled_numbers_fail() {
        let inv = "        1    3.754   sky130_fd_sc_hd__inv_1";
        for (rows, area) in [
            (["        1x   3.754 cells", inv], "3.754000"),
            (["        1    3.754 cells", "        1    3.7.4   sky130_fd_sc_hd__inv_1"], "3.754000"),
            (["        1    3.754 cells", "        -1   3.754   sky130_fd_sc_hd__inv_1"], "3.754000"),
            (["        1    3.754 cells", "        1    nan   sky130_fd_sc_hd__inv_1"], "3.754000"),
            (["        1    3.754 cells", inv], "3.75.4"),
            (["        1    3.754 cells", inv], ""),
            (["        1    3.754 cells", "        1    sky130_fd_sc_hd__inv_1"], "3.754000"),
        ] {
            assert!(statistics(&stat(&rows, area)).is_err(), "{rows:?} {area}");
        }
    }

    #[test]
    fn counts_must_add_up() {
        let log = stat(&["        3    7.508 cells", "        1    3.754   sky130_fd_sc_hd__inv_1"], "7.508000");
        assert!(statistics(&log).unwrap_err().to_string().contains("add up"));
    }

    #[test]
    fn warning_and_error_lines_fail() {
        let good = format!("{}\n{PROOF_PASSED}\n", stat(&["        1    3.754 cells", "        1    3.754   sky130_fd_sc_hd__inv_1"], "3.754000"));
        let cells = names(&["inv_1"]);
        assert!(judge_log(&good, &cells).is_ok());
        assert!(judge_log(&format!("ABC: Warning: The network is combinational.\n{good}"), &cells).is_ok());
        for marked in ["Warning: Wire power_demo.\\x is used but has no driver.", "ERROR: Assertion failed: selection is not empty: t:$*", "Warnings: 1 unique messages, 1 total"] {
            let error = judge_log(&format!("{good}{marked}\n"), &cells).unwrap_err().to_string();
            assert!(error.contains(marked), "{error}");
        }
    }

    #[test]
    fn proof_must_pass_once() {
        assert!(check_proof(&format!("x\n{PROOF_PASSED}\n")).is_ok());
        assert!(check_proof("").unwrap_err().to_string().contains("undecided"));
        assert!(check_proof(&format!("{PROOF_TIMEOUT}\n")).unwrap_err().to_string().contains("undecided"));
        assert!(check_proof(&format!("{PROOF_FAILED}\n")).unwrap_err().to_string().contains("failed"));
        assert!(check_proof(&format!("{PROOF_PASSED}\n{PROOF_FAILED}\n")).is_err());
        assert!(check_proof(&format!("{PROOF_PASSED}\n{PROOF_PASSED}\n")).is_err());
    }

    #[test]
    fn cell_outside_the_written_library_fails() {
        let log = format!(
            "{}\n{PROOF_PASSED}\n",
            stat(&["        2   15.014 cells", "        1   11.260   sky130_fd_sc_hd__mux2_1", "        1    3.754   sky130_fd_sc_hd__inv_1"], "15.014000")
        );
        let error = judge_log(&log, &names(&["inv_1"])).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__mux2_1") && !error.contains("inv_1"), "{error}");
        assert!(judge_log(&log, &names(&["inv_1", "mux2_1"])).is_ok());
    }

    #[test]
    fn netlist_without_constants() {
        let good = "module power_demo(a, y);\n  sky130_fd_sc_hd__inv_1 _0_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n";
        assert!(check_netlist(good).is_ok());
        assert!(check_netlist(&good.replace(".A(a)", ".A(1'h0)")).unwrap_err().to_string().contains("constant"));
        assert!(check_netlist(&good.replace("endmodule", "")).is_err());
        assert!(check_netlist("").is_err());
    }

    fn fake_yosys(name: &str, body: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ebbwatt_mapping_{name}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let program = folder.join("yosys.sh");
        std::fs::write(&program, format!("#!/bin/sh\n{body}\n")).unwrap();
        Command::new("chmod").arg("+x").arg(&program).status().unwrap();
        program
    }

    #[test]
    fn run_time_limit() {
        let quick = fake_yosys("quick", "exit 0");
        assert!(run_yosys(quick.to_str().unwrap(), quick.parent().unwrap(), Duration::from_secs(20)).is_ok());
        let slow = fake_yosys("slow", "sleep 3");
        let error = run_yosys(slow.to_str().unwrap(), slow.parent().unwrap(), Duration::from_millis(300)).unwrap_err().to_string();
        assert!(error.contains("ran longer than 0.3 s"), "{error}");
        for program in [quick, slow] {
            std::fs::remove_dir_all(program.parent().unwrap()).ok();
        }
    }

    #[test]
    fn failed_run_shows_its_error() {
        let failing = fake_yosys("failing", "echo 'ERROR: Called with -verify and proof did fail!' > yosys.log\nexit 1");
        let error = run_yosys(failing.to_str().unwrap(), failing.parent().unwrap(), Duration::from_secs(20)).unwrap_err().to_string();
        assert!(error.contains("proof did fail"), "{error}");
        std::fs::remove_dir_all(failing.parent().unwrap()).ok();
    }

    #[test]
    fn script_takes_the_library() {
        assert!(SCRIPT.matches("\"{{liberty}}\"").count() >= 3);
        assert!(SCRIPT.contains(DESIGN_FILE) && SCRIPT.contains(NETLIST_FILE));
        assert!(DESIGN.contains(&format!("module {TOP}")));
    }

    #[test]
    fn synthesis_and_proof_read_the_same_parts() {
        assert_eq!(SCRIPT.matches(&format!("read_verilog {{{{defines}}}} {DESIGN_FILE}")).count(), 2);
        assert!(SCRIPT.contains(&format!("techmap -map {ADDER_MAP_FILE}")));
        assert!(ADDER_MAP.contains("sky130_fd_sc_hd__fa_1") && ADDER_MAP.contains("techmap_celltype = \"$fa\""));
        for part in PARTS {
            assert!(DESIGN.contains(&format!("`ifdef {}", part.define)), "{}", part.define);
            // the adder is a module of its own, the bus two instances in the top module
            let source = part.source.strip_prefix("module ").map_or(part.source.to_string(), |module| format!("module {module} ("));
            for name in source.split(" and ") {
                assert!(DESIGN.contains(name.trim_start_matches("bufif0 ")), "{}", part.source);
            }
        }
    }

    // ------------------------------------------------------------------------
    // Parts
    // ------------------------------------------------------------------------

    #[test]
    fn adder_dropped_without_fa_1_or_its_power() {
        let with_fa_1 = names(&["inv_1", "buf_1", "nand2_1", "nor2_1", "fa_1", "ebufn_4"]);
        assert!(dropped_parts(&with_fa_1, &[]).is_empty());
        assert!(dropped_parts(&with_fa_1, &names(&["xnor2_1", "buf_1"])).is_empty());

        let without = dropped_parts(&names(&["inv_1", "buf_1", "nand2_1", "nor2_1", "ebufn_4"]), &[]);
        assert_eq!(without.len(), 1);
        assert_eq!(without[0].reason, DropReason::NoCell);
        assert!(without[0].describe().contains("adder part (module power_demo_adder)"), "{}", without[0].describe());
        assert!(without[0].describe().contains("does not hold sky130_fd_sc_hd__fa_1"), "{}", without[0].describe());

        let powerless = dropped_parts(&with_fa_1, &names(&["xnor2_1", "fa_1"]));
        assert_eq!(powerless.len(), 1);
        assert_eq!(powerless[0].reason, DropReason::NoPower);
        assert!(powerless[0].describe().contains("no internal power for sky130_fd_sc_hd__fa_1"), "{}", powerless[0].describe());

        // both parts, in the order of PARTS
        let both = dropped_parts(&names(&["inv_1"]), &[]);
        assert_eq!(both.iter().map(|d| d.part.name).collect::<Vec<_>>(), ["adder", "bus"]);
    }

    fn used(rows: &[(&str, usize)]) -> Statistics {
        let used: Vec<CellUse> = rows.iter().map(|(cell, count)| CellUse { cell: format!("{CELL_PREFIX}{cell}"), count: *count, area: 1.0 }).collect();
        Statistics { cells: used.iter().map(|u| u.count).sum(), area: used.len() as f64, used }
    }

    #[test]
    fn kept_adder_maps_onto_one_fa_1_per_bit() {
        assert_eq!(PARTS[0].instances, 2);
        // the bus dropped, as where the library holds no ebufn_4
        let no_bus = dropped_parts(&names(&["inv_1", "fa_1"]), &[]);
        assert!(check_parts(&used(&[("inv_1", 1), ("fa_1", 2)]), &no_bus).is_ok());
        assert!(check_parts(&used(&[("fa_1", 2), ("inv_1", 1)]), &no_bus).is_ok());
        for rows in [vec![("inv_1", 1), ("fa_1", 1)], vec![("inv_1", 1), ("fa_1", 3)], vec![("inv_1", 1)]] {
            let error = check_parts(&used(&rows), &no_bus).unwrap_err().to_string();
            assert!(error.contains("adder part maps onto") && error.contains("gives 2"), "{error}");
        }
        let dropped = dropped_parts(&names(&["inv_1"]), &[]);
        assert!(check_parts(&used(&[("inv_1", 1)]), &dropped).is_ok());
    }

    #[test]
    fn report_names_the_dropped_part() {
        let statistics = used(&[("inv_1", 1)]);
        let dropped = dropped_parts(&names(&["inv_1", "fa_1"]), &names(&["fa_1"]));
        let text = report_text("tt", Path::new("a.lib"), Path::new("n.v"), &statistics, &dropped, "", "ebbwatt map");
        assert!(text.contains("| adder | module power_demo_adder | sky130_fd_sc_hd__fa_1 | dropped, because the library holds no internal power"), "{text}");
        let text = report_text("tt", Path::new("a.lib"), Path::new("n.v"), &used(&[("fa_1", 2)]), &[], "", "ebbwatt map");
        assert!(text.contains("| adder | module power_demo_adder | sky130_fd_sc_hd__fa_1 | mapped onto 2 sky130_fd_sc_hd__fa_1 |"), "{text}");
    }

    #[test]
    fn script_maps_the_bus_by_file_and_levels_it_for_the_proof() {
        assert!(SCRIPT.contains(&format!("techmap -map {MAP_FILE}")) && SCRIPT.contains(&format!("techmap -map {LEVEL_FILE}")));
        assert!(THREE_STATE_MAP.contains(&format!("{CELL_PREFIX}{}", PARTS[1].cell)));
    }

    #[test]
    fn bus_needs_ebufn_4_with_its_energy() {
        let cells = names(&["inv_1", "fa_1", "ebufn_4"]);
        assert!(dropped_parts(&cells, &[]).is_empty());
        let powerless = dropped_parts(&cells, &names(&["ebufn_4"]));
        assert_eq!(powerless.len(), 1);
        assert_eq!((powerless[0].part.name, powerless[0].reason), ("bus", DropReason::NoPower));
        let missing = dropped_parts(&names(&["inv_1", "fa_1"]), &[]);
        assert_eq!((missing[0].part.name, missing[0].reason), ("bus", DropReason::NoCell));
        assert!(missing[0].describe().contains("does not hold sky130_fd_sc_hd__ebufn_4"), "{}", missing[0].describe());
    }

    #[test]
    fn bus_is_exactly_its_drivers_or_nothing() {
        let bus = PARTS[1];
        assert_eq!(bus.instances, 2);
        let kept = [("inv_1", 1), ("fa_1", 2)];
        let with = |count: usize| used(&[kept[0], kept[1], ("ebufn_4", count)]);
        assert!(check_parts(&with(2), &[]).is_ok());
        for wrong in [0, 1, 3] {
            assert!(check_parts(&with(wrong), &[]).is_err(), "{wrong}");
        }
        let dropped = dropped_parts(&names(&["inv_1", "fa_1", "ebufn_4"]), &names(&["ebufn_4"]));
        assert!(check_parts(&used(&kept), &dropped).is_ok());
        let error = check_parts(&with(2), &dropped).unwrap_err().to_string();
        assert!(error.contains("dropped bus part") && error.contains("2 sky130_fd_sc_hd__ebufn_4"), "{error}");
    }
}
