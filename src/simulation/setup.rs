// ============================================================================
// simulation/setup.rs : kit, header, levels and the build folders
// ============================================================================

use crate::kit::files::Kit;
use crate::kit::header::Header;
use crate::simulation::measure::Levels;
use crate::simulation::ngspice::Simulator;
use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Setup {
    pub kit: Kit,
    pub header: Header,
    pub levels: Levels,
    pub ngspice: String,
    pub build: PathBuf,
    /// Folder of the raw caches, build/raw unless another run's caches are shared
    pub raw: PathBuf,
    /// True when the caches are shared with another run, whose answers must then be kept
    pub shared_cache: bool,
}

impl Setup {
    pub fn new(kit: Kit, ngspice: &str, build: &Path) -> Result<Setup> {
        let header = kit.header()?;
        let levels = Levels::from_header(&header)?;
        if header.voltage_unit != "1V" {
            bail!("voltage unit {} is not supported", header.voltage_unit);
        }
        Ok(Setup {
            kit,
            header,
            levels,
            ngspice: ngspice.to_string(),
            build: build.to_path_buf(),
            raw: build.join("raw"),
            shared_cache: false,
        })
    }

    /// The same setup writing into `build` and sharing the raw caches of this one.
    pub fn sharing_cache(&self, build: &Path) -> Setup {
        Setup { build: build.to_path_buf(), shared_cache: true, ..self.clone() }
    }

    /// An ngspice session of this setup's program, which keeps every cached answer where the
    /// cache is shared.
    pub fn simulator(&self, run_dir: &Path, deck_name: &str, deck_text: &str, cache_file: &Path) -> Result<Simulator> {
        let mut session = Simulator::new(&self.ngspice, run_dir, deck_name, deck_text, cache_file)?;
        if self.shared_cache {
            session.keep_unused();
        }
        Ok(session)
    }

    /// Raw cache of one ngspice session of a cell, such as "direct" or "tables".
    pub fn session_raw_file(&self, cell: &str, session: &str) -> PathBuf {
        self.raw.join(&self.kit.corner).join(format!("{cell}.{session}.json"))
    }

    pub fn run_dir(&self, cell: &str) -> PathBuf {
        self.build.join("run").join(&self.kit.corner).join(cell)
    }

    pub fn cell_file(&self, cell: &str) -> PathBuf {
        self.build.join("cells").join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn raw_file(&self, cell: &str) -> PathBuf {
        self.raw.join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn device_raw_file(&self, cell: &str) -> PathBuf {
        self.session_raw_file(cell, "devices")
    }
}
