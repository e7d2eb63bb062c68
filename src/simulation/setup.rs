// ============================================================================
// simulation/setup.rs : kit, header, levels and the build folders
// ============================================================================

use crate::kit::files::Kit;
use crate::kit::header::Header;
use crate::simulation::measure::Levels;
use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Setup {
    pub kit: Kit,
    pub header: Header,
    pub levels: Levels,
    pub ngspice: String,
    pub build: PathBuf,
}

impl Setup {
    pub fn new(kit: Kit, ngspice: &str, build: &Path) -> Result<Setup> {
        let header = kit.header()?;
        let levels = Levels::from_header(&header)?;
        if header.voltage_unit != "1V" {
            bail!("voltage unit {} is not supported", header.voltage_unit);
        }
        Ok(Setup { kit, header, levels, ngspice: ngspice.to_string(), build: build.to_path_buf() })
    }

    pub fn run_dir(&self, cell: &str) -> PathBuf {
        self.build.join("run").join(&self.kit.corner).join(cell)
    }

    pub fn cell_file(&self, cell: &str) -> PathBuf {
        self.build.join("cells").join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn raw_file(&self, cell: &str) -> PathBuf {
        self.build.join("raw").join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn device_raw_file(&self, cell: &str) -> PathBuf {
        self.build.join("raw").join(&self.kit.corner).join(format!("{cell}.devices.json"))
    }
}
