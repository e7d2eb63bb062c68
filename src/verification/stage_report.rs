// ============================================================================
// verification/stage_report.rs : both forms against the direct runs, the stage-model study's report
// ============================================================================
//
// For every toggle series (event and input edge), the worst error of the form of Section
// 5.1 and of the stage model of Section 5.4 as a share of the energy bound, at the
// selection points, which choose the form per class, and at the held-out points, which
// never do. The stage model's delay and slew are compared with the direct runs too; no
// gate reads them yet.

use crate::library::cell_run::CellRun;
use crate::models::stage_study::{EventStudy, StudyToggle, CLASSES};
use crate::models::surrogate::{form_of, FORMS};
use crate::simulation::measure::{energy_bound, Levels};
use crate::simulation::direct::{DirectRun, Role};
use crate::verification::verify::timing_bound;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// Worst share of the bound over the points of one role, and how many points the form
/// could not give. None when no point has the role.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Worst {
    pub share: f64,
    pub label_index: usize,
    pub failed: usize,
    pub points: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SeriesComparison {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub input_rising: bool,
    pub class: String,
    pub form: String,
    /// [selection, held-out] under the form of Section 5.1, then under the stage model
    pub crowbar: [Option<Worst>; 2],
    pub stage: [Option<Worst>; 2],
    /// Stage model's worst delay error (s) and its share of the timing bound, and worst slew
    /// error as a share of the direct slew, at [selection, held-out]
    pub delay: [Option<(f64, f64)>; 2],
    pub slew: [Option<f64>; 2],
    pub labels: Vec<String>,
}

fn fold(worst: &mut Option<Worst>, share: Option<f64>, label_index: usize) {
    let entry = worst.get_or_insert(Worst { share: 0.0, label_index, failed: 0, points: 0 });
    entry.points += 1;
    match share {
        Some(share) if share > entry.share || entry.points == 1 => {
            entry.share = share;
            entry.label_index = label_index;
        }
        Some(_) => {}
        None => entry.failed += 1,
    }
}

/// Selection points go in slot 0, held-out points (unused grid points and H1 to H4) in slot 1.
fn role_slot(role: Role) -> usize {
    match role {
        Role::Selection => 0,
        Role::Grid | Role::HeldOut => 1,
    }
}

/// Both forms of every series of a cell against its direct runs.
pub fn compare(levels: &Levels, run: &CellRun, direct: &DirectRun) -> Result<Vec<SeriesComparison>> {
    let mut series = Vec::new();
    for (index, event) in direct.events.iter().enumerate() {
        let (Some(surrogate), Some(study)) = (run.surrogates.get(index), run.studies.get(index)) else {
            bail!("{} has no surrogate or stage model of event {index}", run.cell);
        };
        if surrogate.pin != event.pin || study.pin != event.pin || study.when != event.when {
            bail!("{}: the direct runs and the characterisation list event {index} differently", run.cell);
        }
        let form = form_of(FORMS, &study.class)?;
        for toggle in 0..2 {
            let mut item = SeriesComparison {
                cell: run.cell.clone(),
                pin: event.pin.clone(),
                when: event.when.clone(),
                input_rising: toggle == 0,
                class: study.class.clone(),
                form: form.clone(),
                crowbar: [None, None],
                stage: [None, None],
                delay: [None, None],
                slew: [None, None],
                labels: Vec::new(),
            };
            let fitted = &surrogate.toggles[toggle].surrogate;
            for point in &event.points {
                let slot = role_slot(point.role);
                let label_index = item.labels.len();
                item.labels.push(point.label.clone());
                let measured = &point.result.toggles[toggle];
                let bound = energy_bound(measured.internal_energy);
                let load = point.result.loads.iter().map(|l| l.1).fold(0.0, f64::max);
                let crowbar = fitted
                    .energy(point.result.slew / levels.ramp_share, load)
                    .ok()
                    .map(|e| (e - measured.internal_energy).abs() / bound);
                fold(&mut item.crowbar[slot], crowbar, label_index);
                let predicted = stage_toggle(study, &point.label, toggle);
                fold(&mut item.stage[slot], predicted.map(|p| (p.energy - measured.internal_energy).abs() / bound), label_index);
                if let (Some(p), Some(edge)) = (predicted, measured.edges.first()) {
                    let error = (p.delay - edge.delay).abs();
                    let share = error / timing_bound(edge.delay);
                    if item.delay[slot].is_none_or(|(_, s)| share > s) {
                        item.delay[slot] = Some((error, share));
                    }
                    let slew = (p.slew - edge.slew).abs() / edge.slew;
                    if item.slew[slot].is_none_or(|s| slew > s) {
                        item.slew[slot] = Some(slew);
                    }
                }
            }
            series.push(item);
        }
    }
    Ok(series)
}

fn stage_toggle(study: &EventStudy, label: &str, toggle: usize) -> Option<StudyToggle> {
    study.points.iter().find(|p| p.label == label).and_then(|p| p.toggles.get(toggle).copied())
}

/// Worst share over the selection points of every series of a class, under each form.
/// A point that a form could not give makes that form lose.
pub fn class_choice(series: &[SeriesComparison], class: &str) -> Option<(f64, f64)> {
    let members: Vec<&SeriesComparison> = series.iter().filter(|s| s.class == class).collect();
    if members.is_empty() {
        return None;
    }
    let worst = |pick: &dyn Fn(&SeriesComparison) -> Option<Worst>| -> f64 {
        members
            .iter()
            .map(|s| match pick(s) {
                Some(w) if w.failed == 0 => w.share,
                _ => f64::INFINITY,
            })
            .fold(0.0, f64::max)
    };
    Some((worst(&|s| s.crowbar[0]), worst(&|s| s.stage[0])))
}

fn worst_text(worst: &Option<Worst>, labels: &[String]) -> String {
    match worst {
        None => "-".to_string(),
        Some(w) if w.failed == w.points => format!("failed at all {}", w.points),
        Some(w) if w.failed > 0 => format!("{:.2} at {}, failed at {} of {}", w.share, labels[w.label_index], w.failed, w.points),
        Some(w) => format!("{:.2} at {}", w.share, labels[w.label_index]),
    }
}

fn when_text(when: &str) -> &str {
    crate::simulation::logic::when_label(when)
}

/// The cell, event and input edge of a series, as three table cells.
fn series_cells(s: &SeriesComparison) -> String {
    format!("{} | {} when {} | {}", s.cell, s.pin, when_text(&s.when), if s.input_rising { "rising" } else { "falling" })
}

pub fn report(corner: &str, runs: &[CellRun], series: &[SeriesComparison], command: &str) -> String {
    let mut text = String::new();
    writeln!(text, "# Ebbwatt stage-model study, {corner}\n").ok();
    writeln!(text, "Generated by `{command}`. Every figure below comes from that run.\n").ok();
    writeln!(text, "## 1 Energy under both forms\n").ok();
    writeln!(text, "Each toggle series is compared with the direct runs of the kit's subcircuit under the form of Section 5.1 (crowbar-coupling) and under the stage model of Section 5.4. Each figure is the worst error as a share of the bound of 5% or 1 fJ. The selection points S1 to S3 choose the form per class. The held-out points are the 40 grid points that neither form was fitted to, and H1 to H4; no choice reads them. The form in use is the one that models/forms.txt names for the class.\n").ok();
    writeln!(text, "| Cell | Event | Input | Class | In use | S1 to S3, 5.1 | S1 to S3, stage | Held-out, 5.1 | Held-out, stage |").ok();
    writeln!(text, "|------|-------|-------|-------|--------|---------------|-----------------|---------------|-----------------|").ok();
    for s in series {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} |",
            series_cells(s),
            s.class,
            s.form,
            worst_text(&s.crowbar[0], &s.labels),
            worst_text(&s.stage[0], &s.labels),
            worst_text(&s.crowbar[1], &s.labels),
            worst_text(&s.stage[1], &s.labels)
        )
        .ok();
    }
    writeln!(text).ok();
    let passing = |pick: &dyn Fn(&SeriesComparison) -> Option<Worst>| {
        series.iter().filter(|s| matches!(pick(s), Some(w) if w.failed == 0 && w.share <= 1.0)).count()
    };
    writeln!(
        text,
        "Series within the bound at every held-out point: {} of {} under the form of Section 5.1, {} of {} under the stage model.\n",
        passing(&|s| s.crowbar[1]),
        series.len(),
        passing(&|s| s.stage[1]),
        series.len()
    )
    .ok();

    writeln!(text, "## 2 Choice per class\n").ok();
    writeln!(text, "The worst share at S1 to S3 over every series of the class. A form that could not give a point loses.\n").ok();
    writeln!(text, "| Class | 5.1 | Stage model | Better on S1 to S3 | In use |").ok();
    writeln!(text, "|-------|-----|-------------|--------------------|--------|").ok();
    for class in CLASSES {
        let in_use = form_of(FORMS, class).unwrap_or_else(|e| format!("{e}"));
        match class_choice(series, class) {
            Some((crowbar, stage)) => {
                let better = if stage < crowbar { crate::models::surrogate::STAGE_MODEL } else { crate::models::surrogate::CROWBAR_COUPLING };
                writeln!(text, "| {class} | {crowbar:.2} | {stage:.2} | {better} | {in_use} |").ok();
            }
            None => {
                writeln!(text, "| {class} | - | - | no event of this class | {in_use} |").ok();
            }
        }
    }
    writeln!(text).ok();

    writeln!(text, "## 3 The stage model's edges\n").ok();
    writeln!(text, "Delay and slew of the stage model against the direct runs: the worst delay error in ps and as a share of the timing bound (5% or 2 ps), and the worst slew error as a share of the direct slew. This is the first measurement of the timing surrogate; no gate reads it.\n").ok();
    writeln!(text, "| Cell | Event | Input | Delay, S1 to S3 | Delay, held-out | Slew, S1 to S3 | Slew, held-out |").ok();
    writeln!(text, "|------|-------|-------|-----------------|-----------------|----------------|----------------|").ok();
    let delay = |d: Option<(f64, f64)>| d.map(|(e, s)| format!("{:.2} ps ({s:.2})", e * 1e12)).unwrap_or_else(|| "-".into());
    let slew = |s: Option<f64>| s.map(|s| format!("{:.1}%", 100.0 * s)).unwrap_or_else(|| "-".into());
    for s in series {
        writeln!(
            text,
            "| {} | {} | {} | {} | {} |",
            series_cells(s),
            delay(s.delay[0]),
            delay(s.delay[1]),
            slew(s.slew[0]),
            slew(s.slew[1])
        )
        .ok();
    }
    writeln!(text).ok();

    writeln!(text, "## 4 Simulations and remainders per event\n").ok();
    writeln!(text, "One DC simulation per event and the eight transients at slew and load indices {{0, 3, 6}} less the centre. The remainder a + b·τ is what the table lacks: the energy of earlier stages and any constant.\n").ok();
    writeln!(text, "| Cell | Event | Class | DC points | Fit transients | Worst at the fit transients | Remainder, input rising | Remainder, input falling | Not fitted because |").ok();
    writeln!(text, "|------|-------|-------|-----------|----------------|-----------------------------|-------------------------|--------------------------|--------------------|").ok();
    for run in runs {
        for study in &run.studies {
            let remainder = |t: usize| {
                study
                    .remainders
                    .get(t)
                    .map(|r| format!("{:.3} fJ + {:.3} fJ/ns·τ", r.constant * 1e15, r.per_ramp * 1e6))
                    .unwrap_or_else(|| "-".into())
            };
            writeln!(
                text,
                "| {} | {} when {} | {} | {} | {} | {} | {} | {} | {} |",
                run.cell,
                study.pin,
                when_text(&study.when),
                study.class,
                study.dc_points,
                study.fit_transients,
                study.fit_share.map(|s| format!("{s:.2}")).unwrap_or_else(|| "-".into()),
                remainder(0),
                remainder(1),
                study.failure.as_deref().unwrap_or("-")
            )
            .ok();
        }
    }
    writeln!(text).ok();
    text
}

pub fn write(
    folder: &Path,
    levels: &Levels,
    corner: &str,
    runs: &[CellRun],
    directs: &[DirectRun],
    command: &str,
) -> Result<Vec<SeriesComparison>> {
    let mut series = Vec::new();
    for (run, direct) in runs.iter().zip(directs) {
        series.extend(compare(levels, run, direct).with_context(|| format!("stage-model study of {}", run.cell))?);
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let file = folder.join("stage_model.md");
    std::fs::write(&file, report(corner, runs, &series, command)).with_context(|| format!("cannot write {}", file.display()))?;
    Ok(series)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn series(class: &str, crowbar: f64, stage: Option<f64>) -> SeriesComparison {
        let worst = |share: f64| Some(Worst { share, label_index: 0, failed: 0, points: 3 });
        SeriesComparison {
            cell: "demo".into(),
            pin: "A".into(),
            when: String::new(),
            input_rising: true,
            class: class.into(),
            form: "crowbar-coupling".into(),
            crowbar: [worst(crowbar), None],
            stage: [stage.map_or(Some(Worst { share: 0.0, label_index: 0, failed: 3, points: 3 }), worst), None],
            delay: [None, None],
            slew: [None, None],
            labels: vec!["S1".into()],
        }
    }

    #[test]
    fn fold_keeps_the_worst_in_both_orders_and_counts_failures() {
        for order in [[0.3, 0.7], [0.7, 0.3]] {
            let mut worst = None;
            for (index, share) in order.iter().enumerate() {
                fold(&mut worst, Some(*share), index);
            }
            fold(&mut worst, None, 2);
            let worst = worst.unwrap();
            assert_eq!((worst.share, worst.failed, worst.points), (0.7, 1, 3));
            assert_eq!(order[worst.label_index], 0.7);
        }
    }

    #[test]
    fn class_choice_takes_the_worst_series_in_both_orders_and_a_failure_loses() {
        for list in [
            vec![series("single-node", 0.2, Some(0.1)), series("single-node", 0.7, Some(0.4))],
            vec![series("single-node", 0.7, Some(0.4)), series("single-node", 0.2, Some(0.1))],
        ] {
            assert_eq!(class_choice(&list, "single-node"), Some((0.7, 0.4)));
        }
        let failed = vec![series("multi-stage", 0.5, None)];
        assert_eq!(class_choice(&failed, "multi-stage"), Some((0.5, f64::INFINITY)));
        assert_eq!(class_choice(&failed, "stack-node"), None);
    }
}
