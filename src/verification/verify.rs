// ============================================================================
// verification/verify.rs : held-out, split agreement and retry gates
// ============================================================================

use crate::library::cell_run::{CellRun, EventCount};
use crate::library::timing::GroupRefinement;
use crate::simulation::direct::{DirectEvent, DirectRun, Role};
use crate::simulation::logic::Sense;
use crate::simulation::measure::{energy_bound, Drive, PointResult, Toggle};
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};

// ----------------------------------------------------------------------------
// Held-out energy
// ----------------------------------------------------------------------------

/// One toggle of one direct point against the written library.
#[derive(Debug, Clone, PartialEq)]
pub struct EnergyError {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub label: String,
    pub role: Role,
    pub input_rising: bool,
    pub written: f64,
    pub direct: f64,
    pub bound: f64,
}

impl EnergyError {
    /// Error as a share of the gate's bound; above 1 misses.
    pub fn share(&self) -> f64 {
        (self.written - self.direct).abs() / self.bound
    }
}

/// Written rise_power and fall_power, interpolated and summed over the outputs that each
/// toggle switches, against the direct runs.
pub fn energy_errors(library: &WrittenLibrary, run: &DirectRun, left_out: &[LeftOut]) -> Result<Vec<EnergyError>> {
    let mut errors = Vec::new();
    for event in run.events.iter().filter(|e| !left_out.iter().any(|l| l.is_event(&run.cell, &e.pin, &e.when))) {
        for point in &event.points {
            for toggle in &point.result.toggles {
                let mut written = 0.0;
                for edge in &toggle.edges {
                    let kind = if edge.rising { "rise_power" } else { "fall_power" };
                    let table = library.power_table(&run.cell, &edge.output, &event.pin, &event.when, kind)?;
                    let load = point.result.load(&edge.output).with_context(|| format!("direct point {}", point.label))?;
                    if point.role == Role::HeldOut && table.has_index(point.result.slew, load) {
                        bail!(
                            "held-out point {} of {} event {} lies on an index of the written {kind} table (line {})",
                            point.label,
                            run.cell,
                            event.pin,
                            table.line
                        );
                    }
                    written += table.at(point.result.slew, load)?;
                }
                errors.push(EnergyError {
                    cell: run.cell.clone(),
                    pin: event.pin.clone(),
                    when: event.when.clone(),
                    label: point.label.clone(),
                    role: point.role,
                    input_rising: toggle.input_rising,
                    written,
                    direct: toggle.internal_energy,
                    bound: energy_bound(toggle.internal_energy),
                });
            }
        }
    }
    Ok(errors)
}

/// The gated errors (unused grid points and held-out points) whose share is the largest,
/// one per event, in the order the events first appear.
pub fn worst_per_event(errors: &[EnergyError], roles: &[Role]) -> Vec<EnergyError> {
    let mut worst: Vec<EnergyError> = Vec::new();
    for error in errors.iter().filter(|e| roles.contains(&e.role)) {
        match worst.iter_mut().find(|w| w.cell == error.cell && w.pin == error.pin && w.when == error.when) {
            Some(slot) if error.share() > slot.share() => *slot = error.clone(),
            Some(_) => {}
            None => worst.push(error.clone()),
        }
    }
    worst
}

/// Fails when any unused grid point or held-out point misses its bound.
pub fn energy_gate(errors: &[EnergyError]) -> Result<()> {
    if errors.is_empty() {
        bail!("the held-out energy gate has no points to judge");
    }
    let misses: Vec<String> = worst_per_event(errors, &[Role::Grid, Role::HeldOut])
        .iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|e| {
            format!(
                "{} event {} {} at {}, input {}: written {:.4} fJ, direct {:.4} fJ, {:.2} of the bound",
                e.cell,
                e.pin,
                crate::simulation::logic::when_label(&e.when),
                e.label,
                if e.input_rising { "rising" } else { "falling" },
                e.written * 1e15,
                e.direct * 1e15,
                e.share()
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("held-out energy gate missed:\n{}", misses.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Held-out timing
// ----------------------------------------------------------------------------

/// Held-out timing bound, max(5% of the value, 2 ps), the same as the probes'.
pub fn timing_bound(value: f64) -> f64 {
    crate::simulation::refine::bound(value)
}

/// One delay or transition table of one timing group at one direct point.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingError {
    pub cell: String,
    pub output: String,
    pub related: String,
    pub sense: String,
    pub table: String,
    pub label: String,
    pub role: Role,
    pub written: f64,
    pub direct: f64,
    pub bound: f64,
}

impl TimingError {
    pub fn share(&self) -> f64 {
        (self.written - self.direct).abs() / self.bound
    }
}

/// The timing_sense of the group that an edge of `toggle` belongs to: the event's sense for
/// the output, or for a toggle that enables or disables it, the input's direction, since an
/// enable or disable group holds the toggles of one direction of its pin.
pub fn group_sense(event: &DirectEvent, toggle: &Toggle, output: &str) -> Result<String> {
    match toggle.drive {
        Drive::Switches => event
            .outputs
            .iter()
            .find(|(name, _)| name == output)
            .map(|(_, sense)| sense.clone())
            .with_context(|| format!("event {} has no sense for {output}", event.pin)),
        Drive::Enables | Drive::Disables => {
            Ok(if toggle.input_rising { Sense::Positive } else { Sense::Negative }.liberty().to_string())
        }
    }
}

/// Written delay and transition tables against the direct runs at the off-grid points. A
/// timing group holds the largest value over the events of its sense, so the direct side
/// is that largest value too.
pub fn timing_errors(library: &WrittenLibrary, run: &DirectRun) -> Result<Vec<TimingError>> {
    // (output, related, sense, table, label) -> role, slew, load, largest direct value
    let mut largest: Vec<((String, String, String, &str, String), (Role, f64, f64, f64))> = Vec::new();
    for event in &run.events {
        for point in event.points.iter().filter(|p| p.role != Role::Grid) {
            for toggle in &point.result.toggles {
                for edge in &toggle.edges {
                    let sense = group_sense(event, toggle, &edge.output)?;
                    let load = point.result.load(&edge.output).with_context(|| format!("direct point {}", point.label))?;
                    let (delay, transition) =
                        if edge.rising { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
                    for (table, value) in [(delay, edge.delay), (transition, edge.slew)] {
                        let key = (edge.output.clone(), event.pin.clone(), sense.clone(), table, point.label.clone());
                        match largest.iter_mut().find(|(k, _)| *k == key) {
                            Some((_, slot)) => slot.3 = slot.3.max(value),
                            None => largest.push((key, (point.role, point.result.slew, load, value))),
                        }
                    }
                }
            }
        }
    }

    let mut errors = Vec::new();
    for ((output, related, sense, table, label), (role, slew, load, direct)) in largest {
        let written_table = library.timing_table(&run.cell, &output, &related, &sense, table)?;
        if role == Role::HeldOut && written_table.has_index(slew, load) {
            bail!("held-out point {label} of {} lies on an index of the written {table} table (line {})", run.cell, written_table.line);
        }
        errors.push(TimingError {
            cell: run.cell.clone(),
            output,
            related,
            sense,
            table: table.to_string(),
            label,
            role,
            written: written_table.at(slew, load)?,
            direct,
            bound: timing_bound(direct),
        });
    }
    Ok(errors)
}

// ----------------------------------------------------------------------------
// Events left out
// ----------------------------------------------------------------------------

/// An event whose written energy missed the gate, with its worst error.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub worst: EnergyError,
}

impl LeftOut {
    /// signoff/pending key of the event, such as left-out:clkinv_8:A:always.
    pub fn key(&self) -> String {
        let short = self.worst.cell.strip_prefix(crate::kit::files::CELL_PREFIX).unwrap_or(&self.worst.cell);
        let when = crate::simulation::logic::when_label(&self.worst.when);
        format!("left-out:{short}:{}:{when}", self.worst.pin)
    }

    /// Measured error as the pending row must quote it.
    pub fn figure(&self) -> String {
        format!("{:.2} of the bound", self.worst.share())
    }

    pub fn is_event(&self, cell: &str, pin: &str, when: &str) -> bool {
        self.worst.cell == cell && self.worst.pin == pin && self.worst.when == when
    }
}

/// Every event whose worst gated error is past its bound.
pub fn misses(errors: &[EnergyError]) -> Vec<LeftOut> {
    worst_per_event(errors, &[Role::Grid, Role::HeldOut])
        .into_iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|worst| LeftOut { worst })
        .collect()
}

/// A cell whose timing probe still misses the full bound after the last refinement round.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOutCell {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew_position: f64,
    pub load_position: f64,
    pub share: f64,
}

impl LeftOutCell {
    /// signoff/pending key of the cell, such as left-out:xnor2_1.
    pub fn key(&self) -> String {
        format!("left-out:{}", self.cell.strip_prefix(crate::kit::files::CELL_PREFIX).unwrap_or(&self.cell))
    }

    pub fn figure(&self) -> String {
        format!("{:.2} of the bound", self.share)
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} {} at probe ({}, {}), {}",
            self.cell,
            self.arc,
            self.table,
            self.slew_position,
            self.load_position,
            self.figure()
        )
    }
}

/// Cells with a probe past the full bound on the final tables, each with its worst probe.
pub fn probe_misses(runs: &[CellRun]) -> Vec<LeftOutCell> {
    runs.iter().filter_map(|run| probe_miss(&run.cell, &run.refinements)).collect()
}

/// The worst probe of a cell on its final tables, where it is past the full bound.
pub fn probe_miss(cell: &str, refinements: &[GroupRefinement]) -> Option<LeftOutCell> {
    let mut worst: Option<LeftOutCell> = None;
    for group in refinements {
        let Some(probe) = group.worst_final() else {
            continue;
        };
        if probe.final_share <= 1.0 || worst.as_ref().is_some_and(|w| w.share >= probe.final_share) {
            continue;
        }
        worst = Some(LeftOutCell {
            cell: cell.to_string(),
            arc: format!("{} to {} {}", group.pin, group.output, group.sense),
            table: probe.worst_table.clone(),
            slew_position: probe.slew_position,
            load_position: probe.load_position,
            share: probe.final_share,
        });
    }
    worst
}

/// The pending list must hold a left-out row for exactly the events and cells left out,
/// each quoting the measured error of this run. Rows of cells that this run did not
/// characterise (`cells` holds short names) are not judged.
/// `kit_left_out` holds the cells whose energy the kit energy median leaves out, with their
/// own medians.
pub fn check_left_out_rows(
    rows: &[crate::verification::pending::Row],
    left_out: &[LeftOut],
    left_out_cells: &[LeftOutCell],
    kit_left_out: &[(String, f64)],
    cells: &[String],
) -> Result<()> {
    let mut expected: Vec<(String, String, &str)> = Vec::new();
    for event in left_out {
        expected.push((event.key(), event.figure(), "missed the held-out energy gate"));
    }
    for cell in left_out_cells {
        expected.push((cell.key(), cell.figure(), "has a timing probe past the bound after refinement"));
    }
    for (cell, median) in kit_left_out {
        expected.push((
            crate::verification::kit_energy::left_out_key(cell),
            crate::verification::kit_energy::left_out_figure(*median),
            "has the largest median against the kit's energy tables",
        ));
    }
    let mut problems = Vec::new();
    for (key, figure, why) in &expected {
        match rows.iter().find(|row| row.key == *key) {
            None => problems.push(format!("{key} {why} ({figure}) and is left out, but the pending list does not name it")),
            Some(row) if !row.reason.contains(figure.as_str()) => {
                problems.push(format!("line {}: {key} must quote the measured error, {figure}", row.line))
            }
            Some(_) => {}
        }
    }
    let in_run = |key: &str| key.split(':').nth(1).is_some_and(|cell| cells.iter().any(|c| c == cell));
    for row in rows.iter().filter(|row| row.key.starts_with("left-out:") && in_run(&row.key)) {
        if !expected.iter().any(|(key, _, _)| *key == row.key) {
            problems.push(format!("line {}: {} is listed but was not left out in this run", row.line, row.key));
        }
    }
    if !problems.is_empty() {
        bail!("left-out events and the pending list disagree:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// What the pending list names as left out for the cells of this run (`cells` holds short
/// names): events as (cell, pin, `when` label), whole cells, and cells whose energy the
/// kit energy median leaves out.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct ListedLeftOut {
    pub events: Vec<(String, String, String)>,
    pub cells: Vec<String>,
    pub energy_cells: Vec<String>,
}

pub fn left_out_in_pending(rows: &[crate::verification::pending::Row], cells: &[String]) -> Result<ListedLeftOut> {
    let mut listed = ListedLeftOut::default();
    for row in rows.iter().filter(|row| row.key.starts_with("left-out:")) {
        let parts: Vec<&str> = row.key.split(':').collect();
        if !cells.iter().any(|c| c == parts[1]) {
            continue;
        }
        match parts.as_slice() {
            [_, cell] => listed.cells.push(cell.to_string()),
            [_, cell, "kit-energy"] => listed.energy_cells.push(cell.to_string()),
            [_, cell, pin, when] if !pin.is_empty() && !when.is_empty() => {
                listed.events.push((cell.to_string(), pin.to_string(), when.to_string()))
            }
            _ => bail!("line {}: {} is neither left-out:CELL, left-out:CELL:kit-energy nor left-out:CELL:PIN:WHEN", row.line, row.key),
        }
    }
    Ok(listed)
}

/// Fails when a written delay or transition table misses its bound at H1 to H4.
pub fn timing_gate(errors: &[TimingError]) -> Result<()> {
    let held: Vec<&TimingError> = errors.iter().filter(|e| e.role == Role::HeldOut).collect();
    if held.is_empty() {
        bail!("the held-out timing gate has no points to judge");
    }
    let misses: Vec<String> = held
        .iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|e| {
            format!(
                "{} {} to {} ({}) {} at {}: written {:.3} ps, direct {:.3} ps, {:.2} of the bound",
                e.cell,
                e.related,
                e.output,
                e.sense,
                e.table,
                e.label,
                e.written * 1e12,
                e.direct * 1e12,
                e.share()
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("held-out timing gate missed:\n{}", misses.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;
    const PS: f64 = 1e-12;

    fn energy(label: &str, role: Role, written: f64, direct: f64) -> EnergyError {
        EnergyError {
            cell: "small_inv".into(),
            pin: "A".into(),
            when: String::new(),
            label: label.into(),
            role,
            input_rising: true,
            written,
            direct,
            bound: energy_bound(direct),
        }
    }

    fn timing(role: Role, written: f64, direct: f64) -> TimingError {
        TimingError {
            cell: "small_inv".into(),
            output: "Y".into(),
            related: "A".into(),
            sense: "negative_unate".into(),
            table: "cell_rise".into(),
            label: "H1".into(),
            role,
            written,
            direct,
            bound: timing_bound(direct),
        }
    }

    /// (written, direct) pairs exactly one bound apart, each with the same pair one step
    /// in binary further apart.
    fn energy_cases() -> Vec<((f64, f64), (f64, f64))> {
        // 0.05 · 20 rounds to exactly 1 in binary, so 5% of 20 units is one unit (1.78 fJ)
        let unit = 2f64.powi(-49);
        assert_eq!(energy_bound(20.0 * unit), unit);
        assert_eq!(energy_bound(2.0 * FJ), FJ);
        vec![
            ((21.0 * unit, 20.0 * unit), ((21.0 * unit).next_up(), 20.0 * unit)),
            ((19.0 * unit, 20.0 * unit), ((19.0 * unit).next_down(), 20.0 * unit)),
            ((2.0 * FJ, FJ), ((2.0 * FJ).next_up(), FJ)),
            ((FJ, 2.0 * FJ), (FJ.next_down(), 2.0 * FJ)),
        ]
    }

    #[test]
    fn energy_gate_exactly_at_its_bound() {
        for ((written, direct), (past, _)) in energy_cases() {
            for role in [Role::Grid, Role::HeldOut] {
                let at_limit = energy("H1", role, written, direct);
                assert_eq!(at_limit.share(), 1.0);
                assert!(energy_gate(&[at_limit.clone()]).is_ok(), "{at_limit:?}");
                assert!(misses(&[at_limit]).is_empty());

                let beyond = energy("H1", role, past, direct);
                assert!(energy_gate(&[beyond.clone()]).is_err(), "{beyond:?}");
                assert_eq!(misses(&[beyond]).len(), 1);
            }
        }
    }

    #[test]
    fn selection_point_past_the_bound_is_not_judged() {
        let ((_, direct), (past, _)) = energy_cases()[0];
        let errors = [energy("S1", Role::Selection, past, direct), energy("H1", Role::HeldOut, direct, direct)];
        assert!(energy_gate(&errors).is_ok());
        assert!(misses(&errors).is_empty());
    }

    #[test]
    fn timing_gate_exactly_at_its_bound() {
        // 0.05 · 20 rounds to exactly 1 in binary, so 5% of 20 units is one unit (29 ps)
        let unit = 2f64.powi(-35);
        assert_eq!(timing_bound(20.0 * unit), unit);
        assert_eq!(timing_bound(4.0 * PS), 2.0 * PS);
        for ((written, direct), past) in [
            ((21.0 * unit, 20.0 * unit), (21.0 * unit).next_up()),
            ((19.0 * unit, 20.0 * unit), (19.0 * unit).next_down()),
            ((4.0 * PS, 2.0 * PS), (4.0 * PS).next_up()),
            ((2.0 * PS, 4.0 * PS), (2.0 * PS).next_down()),
        ] {
            let at_limit = timing(Role::HeldOut, written, direct);
            assert_eq!(at_limit.share(), 1.0);
            assert!(timing_gate(&[at_limit]).is_ok(), "{written:e} against {direct:e}");
            assert!(timing_gate(&[timing(Role::HeldOut, past, direct)]).is_err(), "{past:e} against {direct:e}");
        }
    }
}

// ----------------------------------------------------------------------------
// Split agreement
// ----------------------------------------------------------------------------

// The split copy and the kit's subcircuit must agree within 0.1%, or 0.05 ps and 0.05 fJ
pub const AGREEMENT_SHARE: f64 = 1e-3;
pub const AGREEMENT_TIME_FLOOR: f64 = 0.05e-12;
pub const AGREEMENT_ENERGY_FLOOR: f64 = 0.05e-15;

/// One delay, slew or internal energy of an event's grid centre on both netlists.
#[derive(Debug, Clone, PartialEq)]
pub struct AgreementError {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub quantity: String,
    pub split: f64,
    pub unmodified: f64,
    pub bound: f64,
}

impl AgreementError {
    pub fn share(&self) -> f64 {
        (self.split - self.unmodified).abs() / self.bound
    }

    pub fn describe(&self) -> String {
        let (scale, unit) = if self.quantity.ends_with("energy") { (1e15, "fJ") } else { (1e12, "ps") };
        format!(
            "{} event {} when {}, {}: split copy {:.4} {unit}, kit subcircuit {:.4} {unit}, {:.2} of the bound",
            self.cell,
            self.pin,
            crate::simulation::logic::when_label(&self.when),
            self.quantity,
            self.split * scale,
            self.unmodified * scale,
            self.share()
        )
    }
}

/// Delay, slew and internal energy of every toggle of one point on the split copy against
/// the same point on the unmodified subcircuit.
pub fn agreement_errors(cell: &str, pin: &str, when: &str, split: &PointResult, unmodified: &PointResult) -> Result<Vec<AgreementError>> {
    if split.toggles.len() != unmodified.toggles.len() {
        bail!("{cell} event {pin} {when}: the two netlists give {} and {} toggles", split.toggles.len(), unmodified.toggles.len());
    }
    let mut errors = Vec::new();
    let mut push = |quantity: String, split: f64, unmodified: f64, floor: f64| -> Result<()> {
        if !split.is_finite() || !unmodified.is_finite() {
            bail!("{cell} event {pin} {when}: {quantity} is not a number on one netlist");
        }
        let bound = (AGREEMENT_SHARE * split.abs().max(unmodified.abs())).max(floor);
        errors.push(AgreementError { cell: cell.into(), pin: pin.into(), when: when.into(), quantity, split, unmodified, bound });
        Ok(())
    };
    for (ours, theirs) in split.toggles.iter().zip(&unmodified.toggles) {
        let input = if ours.input_rising { "input rising" } else { "input falling" };
        if ours.input_rising != theirs.input_rising || ours.edges.len() != theirs.edges.len() {
            bail!("{cell} event {pin} {when}, {input}: the two netlists switch different edges");
        }
        for edge in &ours.edges {
            let other = theirs
                .edges
                .iter()
                .find(|e| e.output == edge.output && e.rising == edge.rising)
                .with_context(|| format!("{cell} event {pin} {when}, {input}: {} switches on one netlist only", edge.output))?;
            let sense = if edge.rising { "rise" } else { "fall" };
            push(format!("{input}, {} {sense} delay", edge.output), edge.delay, other.delay, AGREEMENT_TIME_FLOOR)?;
            push(format!("{input}, {} {sense} slew", edge.output), edge.slew, other.slew, AGREEMENT_TIME_FLOOR)?;
        }
        push(format!("{input}, internal energy"), ours.internal_energy, theirs.internal_energy, AGREEMENT_ENERGY_FLOOR)?;
    }
    Ok(errors)
}

/// The grid centre of every event of a cell on both netlists.
pub fn split_agreement(run: &CellRun) -> Result<Vec<AgreementError>> {
    if run.events.len() != run.direct.events.len() {
        bail!("{} has {} fit events and {} direct events", run.cell, run.events.len(), run.direct.events.len());
    }
    let centre = crate::simulation::plan::FIT_INDICES[1];
    let mut errors = Vec::new();
    for (fit, direct) in run.events.iter().zip(&run.direct.events) {
        if fit.pin != direct.pin || fit.when != direct.when {
            bail!("{}: fit event {} {} meets direct event {} {}", run.cell, fit.pin, fit.when, direct.pin, direct.when);
        }
        let split = fit
            .points
            .iter()
            .find(|p| p.slew_index == centre && p.load_index == centre)
            .with_context(|| format!("{} event {} {} has no fit point at the grid centre", run.cell, fit.pin, fit.when))?;
        errors.extend(agreement_errors(&run.cell, &fit.pin, &fit.when, split, &direct.centre)?);
    }
    Ok(errors)
}

/// The largest share of each cell, in the order the cells first appear.
pub fn worst_agreement(errors: &[AgreementError]) -> Vec<AgreementError> {
    let mut worst: Vec<AgreementError> = Vec::new();
    for error in errors {
        match worst.iter_mut().find(|w| w.cell == error.cell) {
            Some(slot) if error.share() > slot.share() => *slot = error.clone(),
            Some(_) => {}
            None => worst.push(error.clone()),
        }
    }
    worst
}

/// Fails when any value of the two netlists differs by more than its bound.
pub fn agreement_gate(errors: &[AgreementError]) -> Result<()> {
    if errors.is_empty() {
        bail!("the split agreement gate has no values to judge");
    }
    let misses: Vec<String> = errors.iter().filter(|e| !(e.share() <= 1.0)).map(|e| e.describe()).collect();
    if !misses.is_empty() {
        bail!("split agreement gate missed:\n{}", misses.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Retry budget
// ----------------------------------------------------------------------------

// A run may spend at most one settle retry per this many transients
pub const TRANSIENTS_PER_RETRY: usize = 50;

/// Fails when the retries of a run pass one per fifty transients, naming every event that
/// retried. `counts` holds each cell with the transients of its events.
pub fn retry_gate(counts: &[(String, Vec<EventCount>)]) -> Result<()> {
    let mut transients = 0;
    let mut retries = 0;
    let mut named = Vec::new();
    for (cell, events) in counts {
        for event in events {
            let total = event.total();
            transients += total.transients;
            retries += total.retries();
            if total.retries() > 0 {
                named.push(format!(
                    "{cell} event {} when {}: {} retries in {} transients",
                    event.pin,
                    crate::simulation::logic::when_label(&event.when),
                    total.retries(),
                    total.transients
                ));
            }
        }
    }
    if transients == 0 {
        bail!("the retry budget has no transients to judge");
    }
    if retries * TRANSIENTS_PER_RETRY > transients {
        bail!(
            "the run spent {retries} settle retries in {transients} transients, more than one per {TRANSIENTS_PER_RETRY}:\n{}",
            named.join("\n")
        );
    }
    Ok(())
}
