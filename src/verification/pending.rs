// ============================================================================
// verification/pending.rs : list of unmet figures and unbuilt parts
// ============================================================================

use anyhow::{bail, Context, Result};
use std::path::Path;

/// Checks of signoff whose misses are accuracy figures.
pub const SIGNOFF_ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];

/// Key prefix of the project's own accuracy gates.
pub const GATE_PREFIX: &str = "gate:";

/// Key prefix of parts not built yet.
pub const UNBUILT_PREFIX: &str = "unbuilt:";

/// Reason prefix of a miss that signoff's own tooling causes.
pub const TOOL_PREFIX: &str = "tool:";

// ----------------------------------------------------------------------------
// Accuracy gates
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Gate {
    pub name: &'static str,
    pub built: bool,
}

#[rustfmt::skip]
pub const GATES: [Gate; 5] = [
    Gate { name: "meter-agreement",   built: true  },
    Gate { name: "held-out-energy",   built: true  },
    Gate { name: "held-out-timing",   built: true  },
    Gate { name: "kit-energy-median", built: true  },
    Gate { name: "timed-paths",       built: true  },
];

/// A key names a gate when one of its colon-separated parts equals the gate's
/// name, bare or with a -gate suffix. Underscores count as hyphens, so
/// held_out_energy cannot slip past under the file's other spelling.
pub fn names_gate(key: &str, gate: &Gate) -> bool {
    key.split(':').map(|part| part.replace('_', "-")).any(|part| {
        let bare = part.strip_suffix("-gate").unwrap_or(&part);
        bare == gate.name
    })
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let content = line.trim();
        if content.is_empty() || content.starts_with('#') {
            continue;
        }
        let (key, reason) = content
            .split_once(char::is_whitespace)
            .with_context(|| format!("pending line {} has a key and no reason", number + 1))?;
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("pending line {} has a key and no reason", number + 1);
        }
        rows.push(Row { line: number + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

/// Why a row may not stand on the list, or None when it may.
/// A tool: reason excuses only signoff's checks. The project's gates are its
/// own, so no tool of signoff can be the cause of their misses.
pub fn refusal(row: &Row, gates: &[Gate]) -> Option<String> {
    if let Some(gate) = gates.iter().find(|gate| gate.built && names_gate(&row.key, gate)) {
        return Some(format!("names the built gate {}", gate.name));
    }

    if let Some(gate) = gates.iter().find(|gate| names_gate(&row.key, gate)) {
        if !row.key.starts_with(UNBUILT_PREFIX) {
            return Some(format!("names the unbuilt gate {} outside an {UNBUILT_PREFIX} row", gate.name));
        }
        if row.reason.chars().any(|c| c.is_ascii_digit()) {
            return Some(format!("carries a figure in the reason of the unbuilt gate {}", gate.name));
        }
        return None;
    }

    if row.key.starts_with(GATE_PREFIX) {
        return Some(format!("is a {GATE_PREFIX} row of a project gate"));
    }
    if row.reason.starts_with(TOOL_PREFIX) {
        return None;
    }
    let parts: Vec<&str> = row.key.split(':').collect();
    if parts.len() >= 2 && SIGNOFF_ACCURACY_CHECKS.contains(&parts[1]) {
        return Some(format!("is signoff's {} accuracy check", parts[1]));
    }
    None
}

pub fn check(rows: &[Row], gates: &[Gate]) -> Result<()> {
    let refused: Vec<String> = rows
        .iter()
        .filter_map(|row| refusal(row, gates).map(|why| format!("line {}: {} {}", row.line, row.key, why)))
        .collect();
    if !refused.is_empty() {
        bail!("accuracy gates stand on the pending list:\n{}", refused.join("\n"));
    }
    Ok(())
}

pub fn check_file(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let rows = parse(&text)?;
    check(&rows, &GATES)?;
    Ok(rows)
}

// ----------------------------------------------------------------------------
// Listed misses of fixed cases
// ----------------------------------------------------------------------------

/// A fixed test case that misses its bound must stand on the list under `key`, quoting
/// `figure`; one that meets its bound must not. `share` is the error as a share of the
/// bound, and a share that is not a number counts as a miss.
pub fn check_case(rows: &[Row], key: &str, share: f64, figure: &str) -> Result<()> {
    let row = rows.iter().find(|row| row.key == key);
    match (share <= 1.0, row) {
        (true, None) => Ok(()),
        (true, Some(row)) => bail!("line {}: {key} is listed, but the case now meets its bound ({figure})", row.line),
        (false, None) => bail!("{key} misses its bound ({figure}) and the pending list does not name it"),
        (false, Some(row)) if !row.reason.contains(figure) => {
            bail!("line {}: {key} must quote the measured error, {figure}", row.line)
        }
        (false, Some(_)) => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse(text).unwrap()
    }

    fn passes(text: &str, gates: &[Gate]) -> bool {
        check(&rows(text), gates).is_ok()
    }

    fn with_built(built: bool) -> Vec<Gate> {
        GATES.iter().map(|gate| Gate { built, ..*gate }).collect()
    }

    #[test]
    fn unbuilt_and_left_out_rows_pass() {
        let list = rows("# comment\nunbuilt:cell:fa_1   not characterised yet\n\nleft-out:xnor2_1  7.2% at H2\n");
        assert_eq!(list.len(), 2);
        assert_eq!(list[1].line, 4);
        assert!(check(&list, &GATES).is_ok());
    }

    #[test]
    fn signoff_accuracy_rows_fail() {
        assert!(!passes("ebbwatt:arcs  misses", &GATES));
        assert!(!passes("ebbwatt:reference:tt  31%", &GATES));
        assert!(passes("ebbwatt:liberty:sky130_fd_sc_hd__fa_1/tt/present  left out, 9% at H3", &GATES));
    }

    #[test]
    fn project_gate_rows_fail() {
        assert!(!passes("gate:held-out-energy  6%", &GATES));
        assert!(!passes("gate:anything  6%", &GATES));
        assert!(passes("unbuilt:kit-energy-median-gate  not built yet", &with_built(false)));
        assert!(!passes("unbuilt:kit-energy-median-gate  not built yet", &GATES));
        assert!(!passes("unbuilt:held-out-timing-gate  not built yet", &GATES));
        assert!(!passes("unbuilt:held-out-energy-gate  not built yet", &GATES));
    }

    #[test]
    fn every_gate_under_every_prefix() {
        let unbuilt = with_built(false);
        let built = with_built(true);
        for gate in GATES {
            for name in [gate.name.to_string(), format!("{}-gate", gate.name)] {
                let row = |prefix: &str| format!("{prefix}:sta:{name}  not built");
                assert!(passes(&row("unbuilt"), &unbuilt), "{name}");
                assert!(!passes(&row("unbuilt"), &built), "{name}");
                for prefix in ["gate", "measure"] {
                    assert!(!passes(&row(prefix), &unbuilt), "{prefix} {name}");
                    assert!(!passes(&row(prefix), &built), "{prefix} {name}");
                }
            }
        }
    }

    #[test]
    fn match_takes_whole_parts() {
        let gate = Gate { name: "held-out-energy", built: true };
        assert!(names_gate("measure:held_out_energy", &gate));
        assert!(!names_gate("measure:held-out-energy-split", &gate));
        assert!(!names_gate("unbuilt:meter:meter_pairs", &GATES[0]));
    }

    #[test]
    fn gate_just_built_with_its_row_left_in() {
        let row = "unbuilt:held-out-energy-gate  not built yet";
        let mut gates = with_built(false);
        assert!(passes(row, &gates));
        for gate in gates.iter_mut().filter(|gate| gate.name == "held-out-energy") {
            gate.built = true;
        }
        let error = check(&rows(row), &gates).unwrap_err().to_string();
        assert!(error.contains("line 1: unbuilt:held-out-energy-gate names the built gate held-out-energy"));
    }

    #[test]
    fn figure_in_unbuilt_gate_reason_fails() {
        let gates = with_built(false);
        assert!(!passes("unbuilt:kit-energy-median-gate  median 46%", &gates));
        assert!(!passes("unbuilt:held-out-timing-gate  misses at H1", &gates));
        assert!(passes("unbuilt:kit-energy-median-gate  not built", &gates));
    }

    #[test]
    fn tool_reason_excuses_only_signoff_checks() {
        assert!(passes("ebbwatt:arcs:x  tool: the rig loads the bare index", &GATES));
        assert!(!passes("ebbwatt:arcs:x  tool the rig loads the bare index", &GATES));
        assert!(!passes("ebbwatt:arcs:x  tools: no", &GATES));
        assert!(!passes("gate:held-out-energy  tool: the rig loads the bare index", &GATES));
        assert!(!passes("measure:meter-agreement  tool: the rig loads the bare index", &with_built(true)));
    }

    #[test]
    fn fixed_case_is_listed_exactly_while_it_misses() {
        let key = "miss:case:off_grid";
        let listed = rows("miss:case:off_grid  written 199.20 ps, direct 211.05 ps, 1.12 of the bound\n");
        assert!(check_case(&listed, key, 1.12, "1.12 of the bound").is_ok());
        assert!(check_case(&[], key, 1.0, "1.00 of the bound").is_ok());
        assert!(check_case(&[], key, 1.0001, "1.00 of the bound").unwrap_err().to_string().contains("does not name it"));
        assert!(check_case(&listed, key, 1.0, "1.00 of the bound").unwrap_err().to_string().contains("now meets"));
        assert!(check_case(&listed, key, 1.3, "1.30 of the bound").unwrap_err().to_string().contains("must quote"));
        assert!(check_case(&[], key, f64::NAN, "NaN of the bound").is_err());
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        assert!(parse("unbuilt:cell:fa_1").is_err());
        assert!(parse("unbuilt:cell:fa_1    ").is_err());
        assert!(check_file(Path::new("tests/cases/no_such_pending")).is_err());
    }
}
