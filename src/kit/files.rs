// ============================================================================
// kit/files.rs : kit files and the cells they hold
// ============================================================================

use crate::kit::grids::{cell_pins, ArcGrids, ThreeStatePin};
use crate::kit::header::Header;
use crate::kit::liberty_reader::{parse_selected, Group, Select};
use anyhow::{anyhow, bail, Result};
use std::fs;
use std::path::{Path, PathBuf};

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

const LIBRARY: &str = "sky130_fd_sc_hd";

// ----------------------------------------------------------------------------
// Kit files
// ----------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Kit {
    pub name:          String,
    pub corner:        String,
    pub model_section: String,
    pub models:        PathBuf,
    pub netlist:       PathBuf,
    pub liberty:       PathBuf,
    pub lef:           PathBuf,
}

impl Kit {
    /// Errors name the missing file, or say that the kit `name` is not under pdk_root.
    pub fn open(pdk_root: &Path, name: &str, corner: &str) -> Result<Kit> {
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit `{name}` is not under {}", pdk_root.display());
        }

        let model_section = match corner.split_once('_') {
            Some((process, _)) if !process.is_empty() => process.to_string(),
            _ => bail!("corner `{corner}` has no process part (such as tt_025C_1v80)"),
        };

        let reference = root.join("libs.ref").join(LIBRARY);
        let kit = Kit {
            name:          name.to_string(),
            corner:        corner.to_string(),
            model_section,
            models:        root.join("libs.tech/combined/sky130.lib.spice"),
            netlist:       reference.join("spice").join(format!("{LIBRARY}.spice")),
            liberty:       reference.join("lib").join(format!("{CELL_PREFIX}{corner}.lib")),
            lef:           reference.join("lef").join(format!("{LIBRARY}.lef")),
        };

        for path in [&kit.models, &kit.netlist, &kit.liberty, &kit.lef] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }

        let models = read(&kit.models)?;
        if !has_model_section(&models, &kit.model_section) {
            bail!(
                "{}: no `.lib {}` section for corner `{corner}`",
                kit.models.display(),
                kit.model_section
            );
        }
        Ok(kit)
    }

    /// Reads the library header (everything before the first `cell (` group).
    pub fn header(&self) -> Result<Header> {
        let text = read(&self.liberty)?;
        Header::parse(&text).map_err(|error| in_file(&self.liberty, error))
    }

    /// The kit's Liberty file with only the named cells (full names), for comparisons with
    /// its tables.
    pub fn cells_library(&self, cells: &[String]) -> Result<Group> {
        let text = read(&self.liberty)?;
        parse_selected(&text, Select::Cells(cells)).map_err(|error| in_file(&self.liberty, error))
    }

    /// Ports and text of a cell's subcircuit in the kit's SPICE netlist, by short or full name.
    pub fn subcircuit(&self, cell: &str) -> Result<(Vec<String>, String)> {
        let short = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
        let netlist = read(&self.netlist)?;
        subcircuit(&netlist, &format!("{CELL_PREFIX}{short}")).map_err(|error| in_file(&self.netlist, error))
    }

    /// `cell` is the short name, e.g. "clkinv_8".
    pub fn cell(&self, cell: &str) -> Result<CellKit> {
        let short = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
        let name = format!("{CELL_PREFIX}{short}");

        let text = read(&self.liberty)?;
        let library = parse_selected(&text, Select::Cell(&name))
            .map_err(|error| in_file(&self.liberty, error))?;
        let group = library
            .groups("cell")
            .find(|group| group.name() == Some(name.as_str()))
            .ok_or_else(|| anyhow!("cell `{short}` ({name}) is not in {}", self.liberty.display()))?;
        let pins = cell_pins(&library, group).map_err(|error| in_file(&self.liberty, error))?;

        let lef = read(&self.lef)?;
        let area = macro_area(&lef, &name).map_err(|error| in_file(&self.lef, error))?;

        let netlist = read(&self.netlist)?;
        let (ports, subcircuit) =
            subcircuit(&netlist, &name).map_err(|error| in_file(&self.netlist, error))?;

        Ok(CellKit {
            name,
            area,
            ports,
            subcircuit,
            arcs: pins.arcs,
            input_pins: pins.inputs,
            output_pins: pins.outputs,
            three_state: pins.three_state,
        })
    }

    /// Ports of the kit's subcircuit of `cell` (short or full name), in netlist order.
    pub fn ports(&self, cell: &str) -> Result<Vec<String>> {
        let short = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
        let netlist = read(&self.netlist)?;
        let (ports, _) = subcircuit(&netlist, &format!("{CELL_PREFIX}{short}")).map_err(|error| in_file(&self.netlist, error))?;
        Ok(ports)
    }
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|error| anyhow!("cannot read {}: {error}", path.display()))
}

fn in_file(path: &Path, error: anyhow::Error) -> anyhow::Error {
    anyhow!("{}: {error:#}", path.display())
}

fn has_model_section(text: &str, section: &str) -> bool {
    text.lines().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == section
    })
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct CellKit {
    pub name:        String,
    pub area:        f64,
    pub ports:       Vec<String>,
    pub subcircuit:  String,
    pub arcs:        Vec<ArcGrids>,
    pub input_pins:  Vec<String>,
    pub output_pins: Vec<String>,
    pub three_state: Vec<ThreeStatePin>,
}

impl CellKit {
    /// The three-state description of `output`, none for an output that is always driven.
    pub fn three_state_of(&self, output: &str) -> Option<&ThreeStatePin> {
        self.three_state.iter().find(|pin| pin.output == output)
    }

    /// Grids of the arc from `related` to `output`; error names the cell and pins if absent.
    pub fn arc(&self, output: &str, related: &str) -> Result<&ArcGrids> {
        self.arcs
            .iter()
            .find(|arc| arc.output == output && arc.related == related)
            .ok_or_else(|| {
                let known: Vec<String> =
                    self.arcs.iter().map(|arc| format!("{}<-{}", arc.output, arc.related)).collect();
                anyhow!(
                    "cell {} has no arc from {related} to {output} (arcs: {})",
                    self.name,
                    known.join(", ")
                )
            })
    }
}

// ----------------------------------------------------------------------------
// LEF and SPICE netlist
// ----------------------------------------------------------------------------

fn macro_area(text: &str, name: &str) -> Result<f64> {
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let line_number = index + 1;
        let spaced = line.replace(';', " ; ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] if *macro_name == name => inside = true,
            ["END", end] if inside && *end == name => {
                bail!("line {line_number}: MACRO {name} has no SIZE")
            }
            ["SIZE", width, "BY", height, ";"] if inside => {
                let number = |text: &str| -> Result<f64> {
                    text.parse::<f64>()
                        .ok()
                        .filter(|value| value.is_finite())
                        .ok_or_else(|| anyhow!("line {line_number}: SIZE `{text}` is not a number"))
                };
                return Ok(number(width)? * number(height)?);
            }
            ["SIZE", ..] if inside => bail!("line {line_number}: SIZE not understood: `{}`", line.trim()),
            _ => {}
        }
    }
    bail!("MACRO {name} is not in the LEF")
}

fn subcircuit(text: &str, name: &str) -> Result<(Vec<String>, String)> {
    let mut offset = 0;
    let mut start = None;
    let mut ports = Vec::new();
    let mut in_ports = false;
    for (index, line) in text.split_inclusive('\n').enumerate() {
        let line_start = offset;
        offset += line.len();
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or("");

        match start {
            None => {
                if first.eq_ignore_ascii_case(".subckt") && words.get(1) == Some(&name) {
                    start = Some((line_start, index + 1));
                    ports.extend(words[2..].iter().map(|word| word.to_string()));
                    in_ports = true;
                }
            }
            Some((begin, opened)) => {
                if in_ports && first == "+" {
                    ports.extend(words[1..].iter().map(|word| word.to_string()));
                } else if in_ports && first.starts_with('+') {
                    ports.push(first[1..].to_string());
                    ports.extend(words[1..].iter().map(|word| word.to_string()));
                } else {
                    in_ports = false;
                }
                if first.eq_ignore_ascii_case(".ends") {
                    ports.retain(|port| !port.contains('=') && !port.ends_with(':'));
                    return Ok((ports, text[begin..offset].to_string()));
                }
                if first.eq_ignore_ascii_case(".subckt") {
                    bail!("line {opened}: .subckt {name} has no .ends before line {}", index + 1);
                }
            }
        }
    }
    match start {
        Some((_, opened)) => bail!("line {opened}: .subckt {name} has no .ends"),
        None => bail!(".subckt {name} is not in the netlist"),
    }
}
