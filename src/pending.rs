// ============================================================================
// pending.rs : list of unmet figures and unbuilt parts
// ============================================================================

use anyhow::{bail, Context, Result};
use std::path::Path;

/// Checks of signoff whose misses are accuracy figures.
pub const SIGNOFF_ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];

/// Key prefix of the project's own accuracy gates.
pub const GATE_PREFIX: &str = "gate:";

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

/// An accuracy gate may stand on the list only where signoff itself is at fault.
pub fn is_accuracy_row(row: &Row) -> bool {
    if row.reason.starts_with("tool:") {
        return false;
    }
    if row.key.starts_with(GATE_PREFIX) {
        return true;
    }
    let parts: Vec<&str> = row.key.split(':').collect();
    parts.len() >= 2 && SIGNOFF_ACCURACY_CHECKS.contains(&parts[1])
}

pub fn check(rows: &[Row]) -> Result<()> {
    let refused: Vec<String> = rows
        .iter()
        .filter(|row| is_accuracy_row(row))
        .map(|row| format!("line {}: {}", row.line, row.key))
        .collect();
    if !refused.is_empty() {
        bail!("accuracy gates stand on the pending list:\n{}", refused.join("\n"));
    }
    Ok(())
}

pub fn check_file(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let rows = parse(&text)?;
    check(&rows)?;
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse(text).unwrap()
    }

    #[test]
    fn unbuilt_and_left_out_rows_pass() {
        let list = rows("# comment\nunbuilt:cell:fa_1   not characterised yet\n\nleft-out:xnor2_1  7.2% at H2\n");
        assert_eq!(list.len(), 2);
        assert_eq!(list[1].line, 4);
        assert!(check(&list).is_ok());
    }

    #[test]
    fn signoff_accuracy_rows_fail() {
        assert!(check(&rows("ebbwatt:arcs  misses")).is_err());
        assert!(check(&rows("ebbwatt:reference:tt  31%")).is_err());
        assert!(check(&rows("ebbwatt:liberty:sky130_fd_sc_hd__fa_1/tt/present  left out, 9% at H3")).is_ok());
    }

    #[test]
    fn project_gate_rows_fail() {
        assert!(check(&rows("gate:held-out-energy  6%")).is_err());
        assert!(check(&rows("unbuilt:held-out-energy-gate  not built yet")).is_ok());
    }

    #[test]
    fn tool_reason_is_the_only_exception() {
        assert!(check(&rows("ebbwatt:arcs:x  tool: the rig loads the bare index")).is_ok());
        assert!(check(&rows("ebbwatt:arcs:x  tool the rig loads the bare index")).is_err());
        assert!(check(&rows("ebbwatt:arcs:x  tools: no")).is_err());
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        assert!(parse("unbuilt:cell:fa_1").is_err());
        assert!(parse("unbuilt:cell:fa_1    ").is_err());
        assert!(check_file(Path::new("tests/cases/no_such_pending")).is_err());
    }
}
