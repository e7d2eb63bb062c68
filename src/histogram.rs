// ============================================================================
// histogram.rs : error histograms as text and SVG
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use plotters::prelude::*;
use std::fmt::Write;
use std::fs;
use std::path::Path;

// Text layout
pub const BAR_WIDTH: usize = 40;
const BAR_MARK: char = '#';
const MAX_DECIMALS: usize = 6;

// SVG layout
const SVG_SIZE: (u32, u32) = (800, 480);
const BAR_COLOR: RGBColor = RGBColor(70, 130, 180);
const BAR_GAP: f64 = 0.06;
const TITLE_SIZE: u32 = 26;
const LABEL_SIZE: u32 = 17;

// ----------------------------------------------------------------------------
// Counting
// ----------------------------------------------------------------------------

/// Counts per interval [edges[i], edges[i+1]). The last interval also holds a
/// value equal to the last edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub edges:     Vec<f64>,
    pub counts:    Vec<usize>,
    pub underflow: usize,
    pub overflow:  usize,
}

impl Bins {
    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.underflow + self.overflow
    }

    pub fn range(&self, bin: usize) -> (f64, f64) {
        (self.edges[bin], self.edges[bin + 1])
    }

    fn largest(&self) -> usize {
        self.counts.iter().copied().chain([self.underflow, self.overflow]).max().unwrap_or(0)
    }
}

/// Edges for an error as a share of its gate bound, 0 to 1.5 in steps of 0.1.
pub fn share_edges() -> Vec<f64> {
    (0..=15).map(|step| step as f64 / 10.0).collect()
}

pub fn bins(values: &[f64], edges: &[f64]) -> Result<Bins> {
    if edges.len() < 2 {
        bail!("a histogram needs at least two edges, got {}", edges.len());
    }
    if let Some(edge) = edges.iter().find(|e| !e.is_finite()) {
        bail!("histogram edge {edge} is not finite");
    }
    if let Some(pair) = edges.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("histogram edges must ascend strictly, got {} then {}", pair[0], pair[1]);
    }

    let first = edges[0];
    let last = edges[edges.len() - 1];
    let mut result = Bins {
        edges:     edges.to_vec(),
        counts:    vec![0; edges.len() - 1],
        underflow: 0,
        overflow:  0,
    };
    for (index, &value) in values.iter().enumerate() {
        if !value.is_finite() {
            bail!("value {index} of the histogram is {value}");
        }
        if value < first {
            result.underflow += 1;
        } else if value > last {
            result.overflow += 1;
        } else {
            // The index is clamped because a value on the last edge counts in the last bin.
            let above = edges.partition_point(|&edge| edge <= value);
            result.counts[(above - 1).min(edges.len() - 2)] += 1;
        }
    }
    Ok(result)
}

// ----------------------------------------------------------------------------
// Text histogram
// ----------------------------------------------------------------------------

pub fn text(title: &str, unit: &str, bins: &Bins) -> String {
    let decimals = decimals(&bins.edges);
    let number = |value: f64| format!("{value:.decimals$}");
    let last = bins.counts.len() - 1;

    // Rows of range and count
    let mut rows: Vec<(String, usize)> = Vec::new();
    if bins.underflow > 0 {
        rows.push((format!("< {}", number(bins.edges[0])), bins.underflow));
    }
    for (bin, &count) in bins.counts.iter().enumerate() {
        let (low, high) = bins.range(bin);
        let close = if bin == last { ']' } else { ')' };
        rows.push((format!("[{}, {}{close}", number(low), number(high)), count));
    }
    if bins.overflow > 0 {
        rows.push((format!("> {}", number(bins.edges[last + 1])), bins.overflow));
    }

    // Column widths
    let header = if unit.is_empty() { "range".to_string() } else { format!("range ({unit})") };
    let range_width = rows.iter().map(|(range, _)| range.len()).max().unwrap_or(0).max(header.len());
    let count_width = rows.iter().map(|(_, count)| count.to_string().len()).max().unwrap_or(0).max(5);
    let largest = bins.largest();

    let mut out = String::new();
    writeln!(out, "{title}\n").ok();
    writeln!(out, "```").ok();
    writeln!(out, "{header:<range_width$}  {:>count_width$}", "count").ok();
    for (range, count) in &rows {
        let bar = BAR_MARK.to_string().repeat(bar_length(*count, largest));
        let line = format!("{range:<range_width$}  {count:>count_width$}  {bar}");
        writeln!(out, "{}", line.trim_end()).ok();
    }
    writeln!(out, "```").ok();
    out
}

/// Rounded share of BAR_WIDTH. A non-empty bin always gets one mark.
fn bar_length(count: usize, largest: usize) -> usize {
    if count == 0 || largest == 0 {
        return 0;
    }
    ((count * BAR_WIDTH + largest / 2) / largest).max(1)
}

/// Fewest decimals that still print every edge at its own value.
fn decimals(edges: &[f64]) -> usize {
    (0..MAX_DECIMALS)
        .find(|&places| {
            edges.iter().all(|&edge| {
                let printed: f64 = format!("{edge:.places$}").parse().unwrap_or(f64::NAN);
                (printed - edge).abs() <= 1e-9 * edge.abs().max(1.0)
            })
        })
        .unwrap_or(MAX_DECIMALS)
}

// ----------------------------------------------------------------------------
// SVG histogram
// ----------------------------------------------------------------------------

pub fn svg(path: &Path, title: &str, x_label: &str, bins: &Bins) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let fail = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", path.display());

    let first = bins.edges[0];
    let last = bins.edges[bins.edges.len() - 1];
    let top = bins.counts.iter().copied().max().unwrap_or(0).max(1);
    let top = top + top.div_ceil(10);

    // Counts outside the edges have no bar, so they are named in the axis label.
    let mut axis = x_label.to_string();
    if bins.underflow > 0 || bins.overflow > 0 {
        let decimals = decimals(&bins.edges);
        write!(
            axis,
            " ({} below {first:.decimals$}, {} above {last:.decimals$})",
            bins.underflow, bins.overflow
        )
        .ok();
    }

    let root = SVGBackend::new(path, SVG_SIZE).into_drawing_area();
    root.fill(&WHITE).map_err(|e| fail(&e))?;

    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", TITLE_SIZE))
        .margin(16)
        .x_label_area_size(48)
        .y_label_area_size(56)
        .build_cartesian_2d(first..last, 0usize..top)
        .map_err(|e| fail(&e))?;

    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_desc(axis.as_str())
        .y_desc("count")
        .label_style(("sans-serif", LABEL_SIZE))
        .axis_desc_style(("sans-serif", LABEL_SIZE))
        .draw()
        .map_err(|e| fail(&e))?;

    // Bars of non-empty bins, inset to leave a gap between neighbours
    let bars = (0..bins.counts.len()).filter(|&bin| bins.counts[bin] > 0).map(|bin| {
        let (low, high) = bins.range(bin);
        let inset = (high - low) * BAR_GAP / 2.0;
        Rectangle::new([(low + inset, 0), (high - inset, bins.counts[bin])], BAR_COLOR.filled())
    });
    chart.draw_series(bars).map_err(|e| fail(&e))?;

    root.present().map_err(|e| fail(&e))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bar_of(text: &str, range: &str) -> usize {
        let line = text.lines().find(|line| line.starts_with(range)).expect(range);
        line.chars().filter(|&c| c == BAR_MARK).count()
    }

    #[test]
    fn values_fall_into_their_bins() {
        let counted = bins(&[-0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.0, 2.5], &[0.0, 1.0, 2.0]).unwrap();
        assert_eq!(counted.counts, vec![2, 4]);
        assert_eq!((counted.underflow, counted.overflow), (1, 1));
        assert_eq!(counted.total(), 8);

        let shares = bins(&[0.1, 0.3, 1.5], &share_edges()).unwrap();
        assert_eq!(shares.counts.len(), 15);
        assert_eq!((shares.counts[1], shares.counts[3], shares.counts[14]), (1, 1, 1));
    }

    #[test]
    fn largest_bin_has_full_bar() {
        let edges = [0.0, 1.0, 2.0];
        for (values, small, large) in [
            (vec![0.5, 1.5, 1.5, 1.5, 1.5], "[0, 1)", "[1, 2]"),
            (vec![0.5, 0.5, 0.5, 0.5, 1.5], "[1, 2]", "[0, 1)"),
        ] {
            let shown = text("Rise delay", "", &bins(&values, &edges).unwrap());
            assert_eq!(bar_of(&shown, large), BAR_WIDTH);
            assert_eq!(bar_of(&shown, small), BAR_WIDTH / 4);
        }

        // 1 of 101 rounds to no mark at all
        let mut values = vec![1.5; 100];
        values.push(0.5);
        let sparse = bins(&values, &edges).unwrap();
        assert_eq!(bar_of(&text("Sparse", "", &sparse), "[0, 1)"), 1);
    }

    #[test]
    fn text_has_title_fence_and_outliers() {
        let counted = bins(&[-1.0, 0.05, 0.05, 1.45, 3.0, 4.0], &share_edges()).unwrap();
        let shown = text("Fall power error", "share of bound", &counted);
        let lines: Vec<&str> = shown.lines().collect();
        assert_eq!(lines[0], "Fall power error");
        assert_eq!(lines[2], "```");
        assert_eq!(lines.last(), Some(&"```"));
        assert!(lines[3].starts_with("range (share of bound)"));
        assert_eq!(bar_of(&shown, "< 0.0"), BAR_WIDTH / 2);
        assert_eq!(bar_of(&shown, "> 1.5"), BAR_WIDTH);
        assert_eq!(bar_of(&shown, "[0.0, 0.1)"), BAR_WIDTH);
        assert_eq!(bar_of(&shown, "[1.4, 1.5]"), BAR_WIDTH / 2);
        assert!(!text("Clean", "", &bins(&[0.5], &share_edges()).unwrap()).contains('<'));
    }

    #[test]
    fn bad_input_fails() {
        assert!(bins(&[0.5, f64::NAN], &[0.0, 1.0]).is_err());
        assert!(bins(&[f64::INFINITY], &[0.0, 1.0]).is_err());
        assert!(bins(&[0.5], &[1.0, 0.0]).is_err());
        assert!(bins(&[0.5], &[0.0, 1.0, 1.0, 2.0]).is_err());
        assert!(bins(&[0.5], &[0.0, f64::NAN]).is_err());
        assert!(bins(&[0.5], &[0.0]).is_err());
        assert!(bins(&[0.5], &[]).is_err());
    }

    #[test]
    fn svg_has_bars_and_title() {
        let folder = std::env::temp_dir().join(format!("ebbwatt_histogram_{}", std::process::id()));
        let path = folder.join("rise_delay.svg");
        let counted = bins(&[0.05, 0.05, 0.35, 0.95, 2.0], &share_edges()).unwrap();
        svg(&path, "Rise delay error", "share of gate bound", &counted).unwrap();

        let drawn = fs::read_to_string(&path).unwrap();
        fs::remove_dir_all(&folder).ok();
        assert!(drawn.contains("<svg"));
        assert!(drawn.contains("Rise delay error"));
        assert!(drawn.contains("1 above 1.5"));
        let fill = format!("fill=\"#{:02X}{:02X}{:02X}\"", BAR_COLOR.0, BAR_COLOR.1, BAR_COLOR.2);
        let bars = drawn.lines().filter(|line| line.contains("<rect") && line.contains(&fill)).count();
        assert_eq!(bars, 3);
    }

    #[test]
    fn svg_error_names_file() {
        // The target is an existing folder, so plotters fails when it saves.
        let folder = std::env::temp_dir().join(format!("ebbwatt_histogram_blocked_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let error = svg(&folder, "Blocked", "share", &bins(&[0.5], &[0.0, 1.0]).unwrap()).unwrap_err();
        fs::remove_dir_all(&folder).ok();
        assert!(error.to_string().contains("ebbwatt_histogram_blocked"));
    }
}
