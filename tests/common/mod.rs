// ============================================================================
// common/mod.rs : batch ngspice runs of test decks
// ============================================================================

// Each test binary compiles its own copy and uses only part of it.
#![allow(dead_code)]

use anyhow::{bail, Context, Result};
use ebbwatt::simulation::ngspice::parse_values;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

/// A deck of tests/cases/ with the kit's root filled in.
pub fn case_deck(name: &str) -> Result<String> {
    let text = std::fs::read_to_string(format!("tests/cases/{name}")).with_context(|| format!("cannot read tests/cases/{name}"))?;
    Ok(text.replace("@PDK_ROOT@", &pdk_root().display().to_string()))
}

/// Values printed by an ngspice batch run of `text`, by lower-case name.
pub fn run_deck(name: &str, text: &str) -> Result<BTreeMap<String, f64>> {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("decks");
    std::fs::create_dir_all(&folder)?;
    let deck = folder.join(name);
    std::fs::write(&deck, text).with_context(|| format!("cannot write {}", deck.display()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice")?;
    if !output.status.success() {
        bail!("ngspice failed on {}: {}", deck.display(), String::from_utf8_lossy(&output.stderr).trim());
    }
    let lines: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    parse_values(&lines)
}
