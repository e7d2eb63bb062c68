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

/// The written library of `make lib`, or, where its verify step left the energy of `cell`
/// out, a library merged from the same characterised cells, which holds every table. The
/// pending list must then name the cell's left-out row.
pub fn library_with_energy_of(cell: &str) -> PathBuf {
    const VERIFIED: &str = "build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib";
    let text = std::fs::read_to_string(VERIFIED).unwrap_or_else(|error| panic!("{VERIFIED}: {error}; run `make lib` first"));
    let start = text.find(&format!("cell (\"sky130_fd_sc_hd__{cell}\")")).unwrap_or_else(|| panic!("{cell} is not in {VERIFIED}"));
    let end = text[start + 1..].find("\n    cell (").map_or(text.len(), |offset| start + 1 + offset);
    if text[start..end].contains("internal_power") {
        return PathBuf::from(VERIFIED);
    }
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending");
    let key = format!("left-out:{cell}:kit-energy");
    assert!(pending.lines().any(|line| line.starts_with(&key)), "{VERIFIED} holds no energy of {cell} and signoff/pending has no {key}");
    merged_library()
}

/// A library merged from the characterised cells of `make lib` in a folder of its own.
pub fn merged_library() -> PathBuf {
    static MERGED: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    MERGED
        .get_or_init(|| {
            let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("merged_{}", std::process::id()));
            let cells = build.join("cells").join("tt_025C_1v80");
            std::fs::create_dir_all(&cells).unwrap();
            let mut names = Vec::new();
            for entry in std::fs::read_dir("build/cells/tt_025C_1v80").expect("build/cells (run `make lib` first)") {
                let path = entry.unwrap().path();
                std::fs::copy(&path, cells.join(path.file_name().unwrap())).unwrap();
                names.push(path.file_stem().unwrap().to_string_lossy().to_string());
            }
            let output = Command::new(env!("CARGO_BIN_EXE_ebbwatt"))
                .args(["merge", "--cells", &names.join(","), "--build"])
                .arg(&build)
                .output()
                .expect("cannot start ebbwatt");
            assert!(output.status.success(), "merge failed: {}", String::from_utf8_lossy(&output.stderr));
            build.join("lib").join("tt_025C_1v80").join("ebbwatt_tt_025C_1v80.lib")
        })
        .clone()
}
