// ============================================================================
// simulation/ngspice.rs : one ngspice process per cell in pipe mode
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, BufWriter, Write};
use std::path::{Path, PathBuf};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

const MARKER: &str = "@@ebbwatt-end";

// Any of these in an answer fails the block that produced it.
const FAILURE_PATTERNS: [&str; 9] = [
    "too many args",
    "error",
    "failed!",
    "no such command",
    "timestep too small",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "aborted",
];

// ----------------------------------------------------------------------------
// Answer of one block
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Default)]
pub struct Answer {
    pub lines: Vec<String>,
    pub values: BTreeMap<String, f64>,
}

impl Answer {
    /// The answer of printed lines, failing on any failure text or garbled value.
    pub fn from_lines(lines: Vec<String>) -> Result<Answer> {
        if let Some(failure) = failure_in(&lines) {
            bail!("ngspice reported '{}'", failure.trim());
        }
        let values = parse_values(&lines)?;
        Ok(Answer { lines, values })
    }

    pub fn get(&self, name: &str) -> Result<f64> {
        self.values
            .get(&name.to_lowercase())
            .copied()
            .ok_or_else(|| anyhow!("ngspice printed no value for {name}"))
    }
}

/// Reads `name = value` lines, the form of meas, print and echo results.
pub fn parse_values(lines: &[String]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for line in lines {
        let text = line.trim();
        if text.starts_with("ngspice") || text.contains("->") {
            continue;
        }
        let Some((name, rest)) = text.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || name.contains(' ') {
            continue;
        }
        let first = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = first
            .parse()
            .map_err(|_| anyhow!("unparsed ngspice value in line '{text}'"))?;
        if !value.is_finite() {
            bail!("ngspice printed a non-finite value in line '{text}'");
        }
        values.insert(name.to_lowercase(), value);
    }
    Ok(values)
}

pub fn failure_in(lines: &[String]) -> Option<String> {
    lines
        .iter()
        .find(|line| {
            let lower = line.to_lowercase();
            !lower.starts_with("ngspice") && FAILURE_PATTERNS.iter().any(|p| lower.contains(p))
        })
        .cloned()
}

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

pub struct Session {
    child: Child,
    input: BufWriter<ChildStdin>,
    output: BufReader<ChildStdout>,
    log: BufWriter<std::fs::File>,
    blocks: usize,
    pub sent: String,
}

impl Session {
    /// Starts ngspice on `deck` inside `run_dir`. The deck holds the circuit and no .control block.
    pub fn start(program: &str, run_dir: &Path, deck: &Path) -> Result<Session> {
        std::fs::create_dir_all(run_dir)
            .with_context(|| format!("cannot create run folder {}", run_dir.display()))?;
        let log_path: PathBuf = run_dir.join("ngspice.log");
        let log = std::fs::File::create(&log_path)
            .with_context(|| format!("cannot write {}", log_path.display()))?;

        // stderr joins stdout, so error text stays in order with the marker lines
        let command = format!("exec {program} -p '{}' 2>&1", deck.display());
        let mut child = Command::new("sh")
            .arg("-c")
            .arg(&command)
            .current_dir(run_dir)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .with_context(|| format!("cannot start {program}"))?;
        let input = BufWriter::new(child.stdin.take().expect("piped stdin"));
        let output = BufReader::new(child.stdout.take().expect("piped stdout"));
        let mut session = Session { child, input, output, log: BufWriter::new(log), blocks: 0, sent: String::new() };

        let startup = session.run("set num_threads=1\noption noinit\nversion -s")?;
        if !startup.lines.iter().any(|l| l.to_lowercase().contains("ngspice")) {
            bail!("{program} did not identify itself as ngspice");
        }
        Ok(session)
    }

    /// Sends one block of commands and returns everything printed up to its marker.
    /// Any failure text in the answer fails the block.
    pub fn run(&mut self, commands: &str) -> Result<Answer> {
        self.blocks += 1;
        let marker = format!("{MARKER} {}", self.blocks);
        let text = format!("{}\necho {marker}\n", commands.trim_end());
        self.sent.push_str(&text);
        self.input.write_all(text.as_bytes()).context("ngspice closed its input")?;
        self.input.flush().context("ngspice closed its input")?;

        let mut lines = Vec::new();
        loop {
            let mut line = String::new();
            let count = self.output.read_line(&mut line).context("reading ngspice output")?;
            if count == 0 {
                let status = self.child.wait().ok();
                bail!(
                    "ngspice ended before block {} finished (status {:?}); last lines:\n{}",
                    self.blocks,
                    status,
                    lines[lines.len().saturating_sub(8)..].join("\n")
                );
            }
            let line = line.trim_end().to_string();
            writeln!(self.log, "{line}").ok();
            if line.trim() == marker {
                break;
            }
            lines.push(line);
        }
        self.log.flush().ok();
        answer_of(lines, self.blocks)
    }

    pub fn quit(mut self) -> Result<()> {
        self.input.write_all(b"quit\n").ok();
        self.input.flush().ok();
        let status = self.child.wait().context("waiting for ngspice")?;
        if !status.success() {
            bail!("ngspice exited with {status}");
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            self.child.kill().ok();
            self.child.wait().ok();
        }
    }
}

// ----------------------------------------------------------------------------
// Simulator with the raw cache
// ----------------------------------------------------------------------------

/// Raw answers of earlier runs, keyed on a hash of the ngspice version, the deck,
/// the files it loads and the exact block sent. Every block sets all the
/// parameters it depends on, so its answer does not depend on the blocks before it.
#[derive(Debug, Default, Serialize, Deserialize)]
pub struct RawCache {
    pub entries: BTreeMap<String, Vec<String>>,
}

pub struct Simulator {
    program: String,
    run_dir: PathBuf,
    deck: PathBuf,
    prefix: String,
    deck_text: String,
    session: Option<Session>,
    cache: RawCache,
    used: RawCache,
    cache_file: PathBuf,
    keep_unused: bool,
    pub simulated: usize,
    pub reused: usize,
}

pub fn version(program: &str) -> Result<String> {
    let output = Command::new(program)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start {program}"))?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text.lines().find(|l| l.to_lowercase().contains("ngspice"));
    match (output.status.success(), line) {
        (true, Some(line)) => Ok(line.trim().to_string()),
        _ => bail!("ngspice ended without giving its version ({program} -v, status {})", output.status),
    }
}

impl Simulator {
    /// Writes `deck_text` to `deck_name` in `run_dir`; ngspice starts at the first block the cache lacks.
    /// Every file the deck loads must be readable, since its contents go into the key.
    pub fn new(program: &str, run_dir: &Path, deck_name: &str, deck_text: &str, cache_file: &Path) -> Result<Simulator> {
        std::fs::create_dir_all(run_dir).with_context(|| format!("cannot create run folder {}", run_dir.display()))?;
        let deck = run_dir.join(deck_name);
        std::fs::write(&deck, deck_text).with_context(|| format!("cannot write {}", deck.display()))?;
        let loaded = loaded_files_digest(deck_text, &deck, run_dir)?;
        let version = version(program)?;
        let cache = match std::fs::read_to_string(cache_file) {
            Ok(text) => serde_json::from_str(&text)
                .with_context(|| format!("garbled raw cache {}", cache_file.display()))?,
            Err(_) => RawCache::default(),
        };
        Ok(Simulator {
            program: program.to_string(),
            run_dir: run_dir.to_path_buf(),
            deck: PathBuf::from(deck_name),
            prefix: format!("{version}\n{deck_text}\n{loaded}\n"),
            deck_text: deck_text.to_string(),
            session: None,
            cache,
            used: RawCache::default(),
            cache_file: cache_file.to_path_buf(),
            keep_unused: false,
            simulated: 0,
            reused: 0,
        })
    }

    /// The deck that every block runs on.
    pub fn deck_text(&self) -> &str {
        &self.deck_text
    }

    pub fn key(&self, block: &str) -> String {
        let mut hasher = Sha256::new();
        hasher.update(self.prefix.as_bytes());
        hasher.update(block.as_bytes());
        hex(&hasher.finalize())
    }

    pub fn run(&mut self, block: &str) -> Result<Answer> {
        let key = self.key(block);
        if let Some(lines) = self.cache.entries.get(&key) {
            let lines = lines.clone();
            self.reused += 1;
            let answer = answer_of(lines, 0)?;
            self.used.entries.insert(key, answer.lines.clone());
            return Ok(answer);
        }
        if self.session.is_none() {
            self.session = Some(Session::start(&self.program, &self.run_dir, &self.deck)?);
        }
        let answer = self.session.as_mut().expect("session started").run(block)?;
        self.simulated += 1;
        self.used.entries.insert(key, answer.lines.clone());
        Ok(answer)
    }

    /// Runs a block without the cache, for answers too large to keep (the stage model's DC
    /// tables, megabytes each, which take a few seconds to simulate again).
    pub fn run_uncached(&mut self, block: &str) -> Result<Answer> {
        if self.session.is_none() {
            self.session = Some(Session::start(&self.program, &self.run_dir, &self.deck)?);
        }
        let answer = self.session.as_mut().expect("session started").run(block)?;
        self.simulated += 1;
        Ok(answer)
    }

    /// Keeps every answer of the cache when the session finishes, not only those it used,
    /// for a cache that another run shares.
    pub fn keep_unused(&mut self) {
        self.keep_unused = true;
    }

    /// Ends ngspice and keeps the answers that this run used, or every answer where the
    /// cache is shared.
    pub fn finish(mut self) -> Result<()> {
        if let Some(session) = self.session.take() {
            std::fs::write(self.run_dir.join("control.txt"), &session.sent).ok();
            session.quit()?;
        }
        if let Some(folder) = self.cache_file.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        }
        let mut kept = if self.keep_unused { std::mem::take(&mut self.cache) } else { RawCache::default() };
        kept.entries.extend(std::mem::take(&mut self.used.entries));
        std::fs::write(&self.cache_file, serde_json::to_string(&kept)?)
            .with_context(|| format!("cannot write {}", self.cache_file.display()))
    }
}

// ----------------------------------------------------------------------------
// Files loaded by the deck
// ----------------------------------------------------------------------------

/// File named by a `.include`, `.inc` or `.lib FILE SECTION` line, as written.
/// A `.lib` with one word is a section header and names no file.
fn loaded_file(line: &str) -> Option<&str> {
    let line = line.trim();
    let (keyword, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
    let library = match keyword.to_lowercase().as_str() {
        ".lib" => true,
        ".include" | ".inc" => false,
        _ => return None,
    };
    let rest = rest.trim_start();
    let (name, after) = match rest.chars().next() {
        None => return None,
        Some(quote @ ('"' | '\'')) => rest[1..].split_once(quote).unwrap_or((&rest[1..], "")),
        Some(_) => rest.split_once(char::is_whitespace).unwrap_or((rest, "")),
    };
    if library && after.trim().is_empty() {
        return None;
    }
    Some(name)
}

/// SHA-256 over every file reached from the deck, in order of resolved path, each
/// preceded by that path. Every `.include` and `.lib` line of a reached file is
/// followed, not only those in the section in use, so a library counts whole.
fn loaded_files_digest(deck_text: &str, deck: &Path, run_dir: &Path) -> Result<String> {
    let mut digests: BTreeMap<PathBuf, Vec<u8>> = BTreeMap::new();
    let mut pending: Vec<(PathBuf, PathBuf)> = deck_text
        .lines()
        .filter_map(loaded_file)
        .map(|name| (run_dir.join(name), deck.to_path_buf()))
        .collect();

    // walk the include tree
    while let Some((path, parent)) = pending.pop() {
        let unreadable = || format!("cannot read {}, loaded by {}", path.display(), parent.display());
        let resolved = std::fs::canonicalize(&path).with_context(unreadable)?;
        if digests.contains_key(&resolved) {
            continue;
        }
        let bytes = std::fs::read(&resolved).with_context(unreadable)?;
        let folder = resolved.parent().unwrap_or(Path::new("/"));
        for name in String::from_utf8_lossy(&bytes).lines().filter_map(loaded_file) {
            pending.push((folder.join(name), resolved.clone()));
        }
        digests.insert(resolved, Sha256::digest(&bytes).to_vec());
    }

    // combine in path order
    let mut hasher = Sha256::new();
    for (path, digest) in &digests {
        hasher.update(path.to_string_lossy().as_bytes());
        hasher.update(b"\n");
        hasher.update(digest);
    }
    Ok(hex(&hasher.finalize()))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

fn answer_of(lines: Vec<String>, block: usize) -> Result<Answer> {
    if let Some(failure) = failure_in(&lines) {
        bail!("ngspice reported '{}' in block {block}", failure.trim());
    }
    Answer::from_lines(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(text: &str) -> Vec<String> {
        text.lines().map(str::to_string).collect()
    }

    #[test]
    fn meas_and_print_lines_parse() {
        let answer = lines(
            "d1                  =  4.032118e-11 targ=  1.123655e-09 trig=  1.083333e-09\n\
             ngspice 12 -> print v(y)\n\
             v(y) = 1.800000e+00\n\
             Reference value :  0.00000e+00",
        );
        let values = parse_values(&answer).unwrap();
        assert_eq!(values["d1"], 4.032118e-11);
        assert_eq!(values["v(y)"], 1.8);
        assert_eq!(values.len(), 2);
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse_values(&lines("d1 = 4.0x2e-11")).is_err());
        assert!(parse_values(&lines("d1 = nan")).is_err());
    }

    #[test]
    fn failed_meas_is_a_failure() {
        let answer = lines(
            "Error: measure  bad  trig(TRIG) : out of interval\n meas tran bad trig v(a) val=3 rise=1 failed!",
        );
        assert!(failure_in(&answer).is_some());
        assert!(failure_in(&lines("d1 = 1e-11\nngspice 3 -> echo x")).is_none());
        // echo refuses a vector longer than its word limit
        assert!(failure_in(&lines("echo: too many args.")).is_some());
    }

    #[test]
    fn include_and_library_lines_name_files() {
        assert_eq!(loaded_file(".lib \"/pdk/sky130.lib.spice\" tt"), Some("/pdk/sky130.lib.spice"));
        assert_eq!(loaded_file(".LIB 'my models.spice' ff"), Some("my models.spice"));
        assert_eq!(loaded_file(".include continuous/models_fet.spice"), Some("continuous/models_fet.spice"));
        assert_eq!(loaded_file("  .Inc \"values.sp\""), Some("values.sp"));
        assert_eq!(loaded_file(".lib tt"), None);
        assert_eq!(loaded_file(".endl tt"), None);
        assert_eq!(loaded_file("*.include old.spice"), None);
        assert_eq!(loaded_file(".library x y"), None);
    }

    #[test]
    fn missing_value_is_an_error() {
        let answer = Answer::default();
        let message = answer.get("d1").unwrap_err().to_string();
        assert!(message.contains("d1"));
    }
}
