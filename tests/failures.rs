// ============================================================================
// failures.rs : clear errors and no written values
// ============================================================================

use ebbwatt::simulation::ngspice::Session;
use std::path::{Path, PathBuf};
use std::process::Command;

const LIBERTY: &str = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const KIT_FILES: [&str; 4] = [
    "libs.tech/combined/sky130.lib.spice",
    "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    LIBERTY,
    "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
];

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A kit tree of links to the real files, with `replace` swapped for another file or left out.
fn kit_copy(folder: &Path, replace: &str, with: Option<&Path>) -> PathBuf {
    let root = folder.join("pdk");
    let real = pdk_root().join("sky130A");
    for file in KIT_FILES {
        let target = root.join("sky130A").join(file);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        let source = if file == replace {
            match with {
                Some(path) => path.to_path_buf(),
                None => continue,
            }
        } else {
            real.join(file)
        };
        std::os::unix::fs::symlink(source.canonicalize().unwrap(), target).unwrap();
    }
    root
}

fn run(pdk: &Path, folder: &Path, extra: &[&str]) -> (bool, String) {
    let build = folder.join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_ebbwatt"))
        .args(["lib", "--cells", "clkinv_8", "--jobs", "1"])
        .arg("--build")
        .arg(&build)
        .arg("--reports")
        .arg(folder.join("reports"))
        .args(extra)
        .env("PDK_ROOT", pdk)
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn nothing_written(folder: &Path) -> bool {
    let build = folder.join("build");
    !build.join("lib").exists() && !build.join("cells").exists() && !folder.join("reports").exists()
}

// ----------------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------------

#[test]
fn wrong_kit_name() {
    let folder = scratch("wrong_kit_name");
    let (passed, message) = run(&pdk_root(), &folder, &["--kit", "nokit"]);
    assert!(!passed);
    assert!(message.contains("nokit"), "{message}");
    assert!(nothing_written(&folder));
}

#[test]
fn missing_kit_file() {
    let folder = scratch("missing_kit_file");
    let pdk = kit_copy(&folder, LIBERTY, None);
    let (passed, message) = run(&pdk, &folder, &[]);
    assert!(!passed);
    assert!(message.contains("sky130_fd_sc_hd__tt_025C_1v80.lib"), "{message}");
    assert!(nothing_written(&folder));
}

#[test]
fn garbled_liberty_header() {
    let folder = scratch("garbled_liberty_header");
    let pdk = kit_copy(&folder, LIBERTY, Some(Path::new("tests/cases/garbled_number.lib")));
    let (passed, message) = run(&pdk, &folder, &[]);
    assert!(!passed);
    assert!(message.contains("line"), "{message}");
    assert!(nothing_written(&folder));
}

// ----------------------------------------------------------------------------
// ngspice
// ----------------------------------------------------------------------------

#[test]
fn ngspice_that_dies() {
    let folder = scratch("ngspice_that_dies");
    let fake = Path::new("tests/cases/fake_ngspice_dies.sh").canonicalize().unwrap();
    let (passed, message) = run(&pdk_root(), &folder, &["--ngspice", fake.to_str().unwrap()]);
    assert!(!passed);
    assert!(message.contains("ngspice ended"), "{message}");
    assert!(nothing_written(&folder));
}

#[test]
fn ngspice_that_prints_no_value() {
    let folder = scratch("ngspice_that_prints_no_value");
    let fake = Path::new("tests/cases/fake_ngspice_silent.sh").canonicalize().unwrap();
    let (passed, message) = run(&pdk_root(), &folder, &["--ngspice", fake.to_str().unwrap()]);
    assert!(!passed);
    assert!(message.contains("printed no value"), "{message}");
    assert!(nothing_written(&folder));
}

#[test]
fn failed_meas() {
    let folder = scratch("failed_meas");
    let deck = Path::new("tests/cases/rc_failed_meas.sp").canonicalize().unwrap();
    let mut session = Session::start("ngspice", &folder, &deck).unwrap();
    let good = session.run("tran 10p 5n\nmeas tran rise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1").unwrap();
    assert!(good.get("rise").unwrap() > 0.0);
    let error = session
        .run("meas tran never trig v(out) val=0.2 rise=1 targ v(out) val=3 rise=1")
        .unwrap_err()
        .to_string();
    assert!(error.contains("never") || error.contains("failed"), "{error}");
}
