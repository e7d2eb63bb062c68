// ============================================================================
// raw_cache.rs : answers reused only for the exact text sent
// ============================================================================

use ebbwatt::simulation::ngspice::Simulator;
use std::path::{Path, PathBuf};

const DECK: &str = "* ebbwatt cache test: RC step\n.param r=1k\nV1 in 0 PWL(0 0 1n 0 1.1n 1)\nR1 in out {r}\nC1 out 0 1p\n.end\n";

fn block(resistance: &str) -> String {
    format!("alterparam r={resistance}\nreset\ntran 10p 5n\nmeas tran rise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1")
}

#[test]
fn changed_alterparam_simulates_again() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("raw_cache");
    std::fs::remove_dir_all(&folder).ok();
    let cache = folder.join("raw.json");

    let mut first = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).unwrap();
    let slow = first.run(&block("1k")).unwrap().get("rise").unwrap();
    assert_eq!((first.simulated, first.reused), (1, 0));
    first.finish().unwrap();

    // 20% to 80% of an RC step is ln(4) RC
    assert!((slow / (4f64.ln() * 1e-9) - 1.0).abs() < 0.02, "rise {slow:e} s");

    let mut second = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).unwrap();
    let again = second.run(&block("1k")).unwrap().get("rise").unwrap();
    assert_eq!((second.simulated, second.reused), (0, 1));
    assert_eq!(again, slow);

    let doubled = second.run(&block("2k")).unwrap().get("rise").unwrap();
    assert_eq!((second.simulated, second.reused), (1, 1));
    assert!((doubled / slow - 2.0).abs() < 0.05, "rise {doubled:e} s against {slow:e} s");
    second.finish().unwrap();
}

#[test]
fn an_uncached_block_is_not_kept() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("raw_cache_uncached");
    std::fs::remove_dir_all(&folder).ok();
    let cache = folder.join("raw.json");
    let mut first = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).unwrap();
    first.run_uncached(&block("1k")).unwrap();
    first.finish().unwrap();

    let mut second = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).unwrap();
    second.run(&block("1k")).unwrap();
    assert_eq!((second.simulated, second.reused), (1, 0));
    second.finish().unwrap();
}

#[test]
fn changed_deck_simulates_again() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("raw_cache_deck");
    std::fs::remove_dir_all(&folder).ok();
    let cache = folder.join("raw.json");
    let mut first = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).unwrap();
    first.run(&block("1k")).unwrap();
    first.finish().unwrap();

    let other = DECK.replace("C1 out 0 1p", "C1 out 0 2p");
    let mut second = Simulator::new("ngspice", &folder, "rc.sp", &other, &cache).unwrap();
    second.run(&block("1k")).unwrap();
    assert_eq!((second.simulated, second.reused), (1, 0));
    second.finish().unwrap();
}

// ----------------------------------------------------------------------------
// Files loaded by the deck
// ----------------------------------------------------------------------------

const INCLUDE_DECK: &str = "* ebbwatt cache test: RC step with included values\n.include \"models/values.sp\"\n.param r=1k\nV1 in 0 PWL(0 0 1n 0 1.1n 1)\nR1 in out {r}\nC1 out 0 {c}\n.end\n";

/// Runs the 1k block on a fresh Simulator and returns the rise time and counts.
fn rise_with(folder: &Path) -> (f64, usize, usize) {
    let mut simulator = Simulator::new("ngspice", folder, "rc.sp", INCLUDE_DECK, &folder.join("raw.json")).unwrap();
    let rise = simulator.run(&block("1k")).unwrap().get("rise").unwrap();
    let counts = (simulator.simulated, simulator.reused);
    simulator.finish().unwrap();
    (rise, counts.0, counts.1)
}

fn fresh_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(folder.join("models")).unwrap();
    folder
}

#[test]
fn edited_include_simulates_again() {
    let folder = fresh_folder("raw_cache_include");
    let values = folder.join("models/values.sp");
    std::fs::write(&values, ".param c=1p\n").unwrap();
    let (slow, simulated, _) = rise_with(&folder);
    assert_eq!(simulated, 1);

    std::fs::write(&values, ".param c=2p\n").unwrap();
    let (slower, simulated, reused) = rise_with(&folder);
    assert_eq!((simulated, reused), (1, 0));
    assert!((slower / slow - 2.0).abs() < 0.05, "rise {slower:e} s against {slow:e} s");

    let (again, simulated, reused) = rise_with(&folder);
    assert_eq!((simulated, reused), (0, 1));
    assert_eq!(again, slower);
}

#[test]
fn edited_nested_include_simulates_again() {
    // the second file is named relative to the first one's folder, not the run folder
    let folder = fresh_folder("raw_cache_nested");
    std::fs::write(folder.join("models/values.sp"), ".inc capacitor.sp\n").unwrap();
    let capacitor = folder.join("models/capacitor.sp");
    std::fs::write(&capacitor, ".param c=1p\n").unwrap();
    let (slow, _, _) = rise_with(&folder);

    std::fs::write(&capacitor, ".param c=2p\n").unwrap();
    let (slower, simulated, reused) = rise_with(&folder);
    assert_eq!((simulated, reused), (1, 0));
    assert!((slower / slow - 2.0).abs() < 0.05, "rise {slower:e} s against {slow:e} s");
}

#[test]
fn missing_include_fails() {
    let folder = fresh_folder("raw_cache_missing");
    let error = Simulator::new("ngspice", &folder, "rc.sp", INCLUDE_DECK, &folder.join("raw.json"))
        .err()
        .unwrap()
        .to_string();
    assert!(error.contains("models/values.sp") && error.contains("rc.sp"), "{error}");
}

#[test]
fn garbled_cache_fails() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("raw_cache_garbled");
    std::fs::create_dir_all(&folder).unwrap();
    let cache = folder.join("raw.json");
    std::fs::write(&cache, "{\"entries\": [1, 2").unwrap();
    let error = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).err().unwrap().to_string();
    assert!(error.contains("garbled raw cache"), "{error}");
}
