// ============================================================================
// raw_cache.rs : answers reused only for the exact text sent
// ============================================================================

use ebbwatt::ngspice::Simulator;
use std::path::PathBuf;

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

#[test]
fn garbled_cache_fails() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("raw_cache_garbled");
    std::fs::create_dir_all(&folder).unwrap();
    let cache = folder.join("raw.json");
    std::fs::write(&cache, "{\"entries\": [1, 2").unwrap();
    let error = Simulator::new("ngspice", &folder, "rc.sp", DECK, &cache).err().unwrap().to_string();
    assert!(error.contains("garbled raw cache"), "{error}");
}
