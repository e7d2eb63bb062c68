// ============================================================================
// verification/histogram.rs : error histograms as text and SVG
// ============================================================================

use anyhow::{anyhow, bail, Context, Result};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use std::fmt::Write;
use std::fs;
use std::path::Path;

// Text layout
pub const BAR_WIDTH: usize = 40;
const BAR_MARK: char = '#';
const BOUND_MARK: char = '-';
const MAX_DECIMALS: usize = 6;

// SVG layout, sizes in pixels
const SVG_SIZE:         (u32, u32) = (800, 480);
const MARGIN:           u32 = 16;
const BAR_COLOR:        RGBColor = RGBColor(70, 130, 180);
const BOUND_COLOR:      RGBColor = RGBColor(200, 30, 30);
const CAPTION_COLOR:    RGBColor = RGBColor(70, 70, 70);
const BAR_GAP:          f64 = 0.06;
const BOUND_WIDTH:      u32 = 2;
const BOUND_LABEL:      &str = "bound";
const TITLE_SIZE:       f64 = 21.0;
const TITLE_SIZE_MIN:   f64 = 14.0;
const CAPTION_SIZE:     f64 = 14.0;
const CAPTION_SIZE_MIN: f64 = 11.0;
const CAPTION_LINES:    usize = 3;
const LABEL_SIZE:       f64 = 14.0;
const LINE_HEIGHT:      f64 = 1.3;

// plotters writes an SVG font-size of the given size over 1.24, so sizes are
// scaled up by that factor to come out in pixels.
const FONT_SCALE: f64 = 1.24;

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

    fn first(&self) -> f64 {
        self.edges[0]
    }

    fn last(&self) -> f64 {
        self.edges[self.edges.len() - 1]
    }

    fn check(&self) -> Result<()> {
        check_edges(&self.edges)?;
        if self.counts.len() + 1 != self.edges.len() {
            bail!("a histogram of {} edges has {} counts", self.edges.len(), self.counts.len());
        }
        Ok(())
    }
}

/// The gate's bound on the axis of share_edges().
pub const SHARE_BOUND: f64 = 1.0;

/// Edges for an error as a share of its gate bound, 0 to 1.5 in steps of 0.1.
pub fn share_edges() -> Vec<f64> {
    (0..=15).map(|step| step as f64 / 10.0).collect()
}

fn check_edges(edges: &[f64]) -> Result<()> {
    if edges.len() < 2 {
        bail!("a histogram needs at least two edges, got {}", edges.len());
    }
    if let Some(edge) = edges.iter().find(|e| !e.is_finite()) {
        bail!("histogram edge {edge} is not finite");
    }
    if let Some(pair) = edges.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("histogram edges must ascend strictly, got {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

pub fn bins(values: &[f64], edges: &[f64]) -> Result<Bins> {
    check_edges(edges)?;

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

/// A bound, if given, must be one of the edges. It is marked by a ruled line
/// between the bins below and above it.
pub fn text(title: &str, unit: &str, bins: &Bins, bound: Option<f64>) -> Result<String> {
    bins.check()?;
    let bound_edge = bound.map(|bound| bound_edge(bins, bound)).transpose()?;

    let decimals = decimals(&bins.edges);
    let number = |value: f64| format!("{value:.decimals$}");
    let last = bins.counts.len() - 1;

    // Rows of range and count
    let mut rows: Vec<(String, usize)> = Vec::new();
    if bins.underflow > 0 {
        rows.push((format!("< {}", number(bins.edges[0])), bins.underflow));
    }
    let below_first = rows.len();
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

    // The rule stands before the row of the bin that starts on the bound.
    let rule = bound_edge.map(|edge| {
        let line = format!("{}  bound {}", BOUND_MARK.to_string().repeat(range_width), number(bins.edges[edge]));
        (below_first + edge, line)
    });

    let mut out = String::new();
    writeln!(out, "{title}\n").ok();
    writeln!(out, "```").ok();
    writeln!(out, "{header:<range_width$}  {:>count_width$}", "count").ok();
    for (row, (range, count)) in rows.iter().enumerate() {
        if let Some((_, line)) = rule.as_ref().filter(|(before, _)| *before == row) {
            writeln!(out, "{line}").ok();
        }
        let bar = BAR_MARK.to_string().repeat(bar_length(*count, largest));
        let line = format!("{range:<range_width$}  {count:>count_width$}  {bar}");
        writeln!(out, "{}", line.trim_end()).ok();
    }
    if let Some((_, line)) = rule.as_ref().filter(|(before, _)| *before == rows.len()) {
        writeln!(out, "{line}").ok();
    }
    writeln!(out, "```").ok();
    Ok(out)
}

/// Index of the edge that equals the bound.
fn bound_edge(bins: &Bins, bound: f64) -> Result<usize> {
    if !bound.is_finite() {
        bail!("histogram bound is {bound}");
    }
    bins.edges
        .iter()
        .position(|&edge| (edge - bound).abs() <= 1e-9 * edge.abs().max(1.0))
        .ok_or_else(|| anyhow!("histogram bound {bound} is not one of the edges {:?}", bins.edges))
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
// Title and caption
// ----------------------------------------------------------------------------

/// Title and caption lines, sized to fit across the figure.
#[derive(Debug, Clone, PartialEq)]
struct Header {
    title_size:   f64,
    caption_size: f64,
    caption:      Vec<String>,
}

impl Header {
    fn height(&self) -> u32 {
        let lines = self.title_size + self.caption.len() as f64 * self.caption_size;
        (MARGIN as f64 + lines * LINE_HEIGHT).ceil() as u32
    }
}

/// Width available to a line of text.
fn room() -> f64 {
    (SVG_SIZE.0 - 2 * MARGIN) as f64
}

/// Advance in em, rounded up from DejaVu Sans, the widest of the usual
/// sans-serif faces. The SVG viewer picks the face, so the estimate is kept
/// on the wide side.
fn advance(letter: char) -> f64 {
    match letter {
        ' ' | ',' | '.' | ':' | ';' | '\'' | '|' | '/' | '\\' | 'i' | 'j' | 'l' | 'I' | 'J' => 0.34,
        '(' | ')' | '[' | ']' | '-' | '!' | 'f' | 't' | 'r' => 0.42,
        'm' | 'M' | 'W' | '@' | '%' | '#' | '+' | '<' | '=' | '>' | '^' | '~' => 1.0,
        'w' | '&' | 'A'..='Z' => 0.8,
        letter if letter.is_ascii() => 0.64,
        _ => 1.0,
    }
}

fn text_width(line: &str, size: f64) -> f64 {
    line.chars().map(advance).sum::<f64>() * size
}

/// Largest size up to `largest`, in quarter pixels, at which the line fits.
fn fitted_size(line: &str, largest: f64, smallest: f64) -> Option<f64> {
    let size = ((room() / text_width(line, 1.0)).min(largest) * 4.0).floor() / 4.0;
    (size >= smallest).then_some(size)
}

/// Lines of at most the room's width. A word wider than a line is cut.
fn wrap(text: &str, size: f64) -> Vec<String> {
    let mut lines = Vec::new();
    let mut line = String::new();
    for word in text.split_whitespace() {
        let joined = if line.is_empty() { word.to_string() } else { format!("{line} {word}") };
        if text_width(&joined, size) <= room() {
            line = joined;
            continue;
        }
        if !line.is_empty() {
            lines.push(std::mem::take(&mut line));
        }
        for letter in word.chars() {
            if !line.is_empty() && text_width(&format!("{line}{letter}"), size) > room() {
                lines.push(std::mem::take(&mut line));
            }
            line.push(letter);
        }
    }
    if !line.is_empty() {
        lines.push(line);
    }
    lines
}

/// The title shrinks to fit down to its least size and is refused beyond.
/// The caption shrinks likewise, then wraps onto at most CAPTION_LINES lines.
fn header(title: &str, caption: &str) -> Result<Header> {
    if title.trim().is_empty() {
        bail!("a histogram needs a title");
    }
    let title_size = fitted_size(title, TITLE_SIZE, TITLE_SIZE_MIN).ok_or_else(|| {
        anyhow!("title \"{title}\" does not fit across the figure at {TITLE_SIZE_MIN} px; the command goes in the caption")
    })?;

    let caption = caption.split_whitespace().collect::<Vec<_>>().join(" ");
    if caption.is_empty() {
        return Ok(Header { title_size, caption_size: CAPTION_SIZE, caption: Vec::new() });
    }
    if let Some(caption_size) = fitted_size(&caption, CAPTION_SIZE, CAPTION_SIZE_MIN) {
        return Ok(Header { title_size, caption_size, caption: vec![caption] });
    }
    let lines = wrap(&caption, CAPTION_SIZE_MIN);
    if lines.len() > CAPTION_LINES {
        bail!("caption \"{caption}\" needs {} lines at {CAPTION_SIZE_MIN} px, more than {CAPTION_LINES}", lines.len());
    }
    Ok(Header { title_size, caption_size: CAPTION_SIZE_MIN, caption: lines })
}

fn font(size: f64) -> TextStyle<'static> {
    TextStyle::from(("sans-serif", size * FONT_SCALE).into_font())
}

// ----------------------------------------------------------------------------
// SVG histogram
// ----------------------------------------------------------------------------

/// The caption is set in smaller type under the title (the command that made
/// the figure, for example). A bound, if given, must lie within the edges and
/// is drawn as a labelled vertical line.
pub fn svg(path: &Path, title: &str, caption: &str, x_label: &str, bins: &Bins, bound: Option<f64>) -> Result<()> {
    bins.check()?;
    let header = header(title, caption)?;
    let first = bins.first();
    let last = bins.last();
    if let Some(bound) = bound {
        if !bound.is_finite() {
            bail!("histogram bound is {bound}");
        }
        if bound < first || bound > last {
            bail!("histogram bound {bound} lies outside the edges {first} to {last}");
        }
    }

    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    let fail = |error: &dyn std::fmt::Display| anyhow!("cannot draw {}: {error}", path.display());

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
    let (top_area, plot_area) = root.split_vertically(header.height());

    // Title and caption
    let centre = (SVG_SIZE.0 / 2) as i32;
    let anchor = Pos::new(HPos::Center, VPos::Top);
    let mut line_top = MARGIN as f64;
    let title_style = font(header.title_size).color(&BLACK).pos(anchor);
    top_area.draw(&Text::new(title, (centre, line_top.round() as i32), title_style)).map_err(|e| fail(&e))?;
    line_top += header.title_size * LINE_HEIGHT;
    let caption_style = font(header.caption_size).color(&CAPTION_COLOR).pos(anchor);
    for line in &header.caption {
        top_area.draw(&Text::new(line.as_str(), (centre, line_top.round() as i32), caption_style.clone())).map_err(|e| fail(&e))?;
        line_top += header.caption_size * LINE_HEIGHT;
    }

    let mut chart = ChartBuilder::on(&plot_area)
        .margin(MARGIN)
        .margin_top(MARGIN / 2)
        .x_label_area_size(48)
        .y_label_area_size(56)
        .build_cartesian_2d(first..last, 0usize..top)
        .map_err(|e| fail(&e))?;

    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_desc(axis.as_str())
        .y_desc("count")
        .label_style(font(LABEL_SIZE))
        .axis_desc_style(font(LABEL_SIZE))
        .draw()
        .map_err(|e| fail(&e))?;

    // Bars of non-empty bins, inset to leave a gap between neighbours
    let bars = (0..bins.counts.len()).filter(|&bin| bins.counts[bin] > 0).map(|bin| {
        let (low, high) = bins.range(bin);
        let inset = (high - low) * BAR_GAP / 2.0;
        Rectangle::new([(low + inset, 0), (high - inset, bins.counts[bin])], BAR_COLOR.filled())
    });
    chart.draw_series(bars).map_err(|e| fail(&e))?;

    // Bound line across the plot, labelled in the headroom above the bars
    if let Some(bound) = bound {
        let line = LineSeries::new([(bound, 0), (bound, top)], BOUND_COLOR.stroke_width(BOUND_WIDTH));
        chart.draw_series(line).map_err(|e| fail(&e))?;

        let (x, y) = chart.backend_coord(&(bound, top));
        let right = chart.plotting_area().get_pixel_range().0.end;
        let gap = 2 * BOUND_WIDTH as i32;
        let fits_right = x + gap + text_width(BOUND_LABEL, LABEL_SIZE).ceil() as i32 <= right;
        let (label_x, side) = if fits_right { (x + gap, HPos::Left) } else { (x - gap, HPos::Right) };
        let label_style = font(LABEL_SIZE).color(&BOUND_COLOR).pos(Pos::new(side, VPos::Top));
        root.draw(&Text::new(BOUND_LABEL, (label_x, y + gap), label_style)).map_err(|e| fail(&e))?;
    }

    root.present().map_err(|e| fail(&e))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const COMMAND: &str = "ebbwatt lib --corner tt_025C_1v80 --pending signoff/pending";

    fn bar_of(text: &str, range: &str) -> usize {
        let line = text.lines().find(|line| line.starts_with(range)).expect(range);
        line.chars().filter(|&c| c == BAR_MARK).count()
    }

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("ebbwatt_histogram_{name}_{}", std::process::id()))
    }

    fn hex(color: RGBColor) -> String {
        format!("#{:02X}{:02X}{:02X}", color.0, color.1, color.2)
    }

    fn attribute<'a>(tag: &'a str, name: &str) -> &'a str {
        let start = tag.find(&format!(" {name}=\"")).expect(name) + name.len() + 3;
        let length = tag[start..].find('"').unwrap();
        &tag[start..start + length]
    }

    /// Opening tags of the text elements that hold exactly this string.
    fn texts<'a>(drawn: &'a str, content: &str) -> Vec<&'a str> {
        let lines: Vec<&str> = drawn.lines().collect();
        lines.windows(2).filter(|pair| pair[0].starts_with("<text") && pair[1] == content).map(|pair| pair[0]).collect()
    }

    /// Pixel of a value on the x axis, read from its tick label.
    fn x_tick(drawn: &str, label: &str) -> i32 {
        let tags = texts(drawn, label);
        let tag = tags.iter().find(|tag| attribute(tag, "text-anchor") == "middle").expect(label);
        attribute(tag, "x").parse().unwrap()
    }

    /// Pixel of a count on the y axis, read from its tick label.
    fn y_tick(drawn: &str, label: &str) -> i32 {
        let tags = texts(drawn, label);
        let tag = tags.iter().find(|tag| attribute(tag, "text-anchor") == "end").expect(label);
        attribute(tag, "y").parse().unwrap()
    }

    /// End points of every line drawn in the bound's colour.
    fn bound_lines(drawn: &str) -> Vec<Vec<(i32, i32)>> {
        let stroke = format!("stroke=\"{}\"", hex(BOUND_COLOR));
        drawn
            .lines()
            .filter(|line| line.starts_with("<polyline") && line.contains(&stroke))
            .map(|line| {
                attribute(line, "points")
                    .split_whitespace()
                    .map(|point| {
                        let (x, y) = point.split_once(',').unwrap();
                        (x.parse().unwrap(), y.parse().unwrap())
                    })
                    .collect()
            })
            .collect()
    }

    fn draw(name: &str, title: &str, caption: &str, counted: &Bins, bound: Option<f64>) -> Result<String> {
        let folder = scratch(name);
        let path = folder.join("histogram.svg");
        let drawn = svg(&path, title, caption, "share of gate bound", counted, bound).map(|_| fs::read_to_string(&path).unwrap());
        fs::remove_dir_all(&folder).ok();
        drawn
    }

    fn energies() -> Bins {
        let mut values = vec![0.05; 317];
        values.extend([0.15; 67]);
        values.extend([0.25, 0.35, 0.55, 0.65, 0.85, 0.95, 1.05, 1.6]);
        bins(&values, &share_edges()).unwrap()
    }

    // ------------------------------------------------------------------------
    // Counting and text
    // ------------------------------------------------------------------------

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
            let shown = text("Rise delay", "", &bins(&values, &edges).unwrap(), None).unwrap();
            assert_eq!(bar_of(&shown, large), BAR_WIDTH);
            assert_eq!(bar_of(&shown, small), BAR_WIDTH / 4);
        }

        // 1 of 101 rounds to no mark at all
        let mut values = vec![1.5; 100];
        values.push(0.5);
        let sparse = bins(&values, &edges).unwrap();
        assert_eq!(bar_of(&text("Sparse", "", &sparse, None).unwrap(), "[0, 1)"), 1);
    }

    #[test]
    fn text_has_title_fence_and_outliers() {
        let counted = bins(&[-1.0, 0.05, 0.05, 1.45, 3.0, 4.0], &share_edges()).unwrap();
        let shown = text("Fall power error", "share of bound", &counted, None).unwrap();
        let lines: Vec<&str> = shown.lines().collect();
        assert_eq!(lines[0], "Fall power error");
        assert_eq!(lines[2], "```");
        assert_eq!(lines.last(), Some(&"```"));
        assert!(lines[3].starts_with("range (share of bound)"));
        assert_eq!(bar_of(&shown, "< 0.0"), BAR_WIDTH / 2);
        assert_eq!(bar_of(&shown, "> 1.5"), BAR_WIDTH);
        assert_eq!(bar_of(&shown, "[0.0, 0.1)"), BAR_WIDTH);
        assert_eq!(bar_of(&shown, "[1.4, 1.5]"), BAR_WIDTH / 2);
        assert!(!shown.contains("bound 1"));
        assert!(!text("Clean", "", &bins(&[0.5], &share_edges()).unwrap(), None).unwrap().contains('<'));
    }

    #[test]
    fn text_marks_bound_between_bins() {
        let counted = bins(&[-1.0, 0.05, 0.95, 1.05, 3.0], &share_edges()).unwrap();
        let plain = text("Error", "share of bound", &counted, None).unwrap();
        let neighbours = |bound: f64| {
            let shown = text("Error", "share of bound", &counted, Some(bound)).unwrap();
            let lines: Vec<String> = shown.lines().map(str::to_string).collect();
            let rule = lines.iter().position(|line| line.starts_with(BOUND_MARK)).unwrap();
            assert!(lines[rule].starts_with(&"-".repeat("range (share of bound)".len())));
            assert_eq!(lines.iter().filter(|line| line.starts_with(BOUND_MARK)).count(), 1);

            // Every other line stays as it is without a bound
            let mut others = lines.clone();
            others.remove(rule);
            assert_eq!(others.join("\n") + "\n", plain);
            (lines[rule - 1].clone(), lines[rule].clone(), lines[rule + 1].clone())
        };

        let (above, rule, below) = neighbours(SHARE_BOUND);
        assert!(above.starts_with("[0.9, 1.0)"));
        assert!(rule.ends_with("  bound 1.0"));
        assert!(below.starts_with("[1.0, 1.1)"));

        // A sum that misses 0.3 by rounding still names its edge
        let (above, rule, _) = neighbours(0.1 + 0.2);
        assert!(above.starts_with("[0.2, 0.3)"));
        assert!(rule.ends_with("  bound 0.3"));

        // At the first and the last edge, beside the counts outside
        let (above, _, below) = neighbours(0.0);
        assert!(above.starts_with("< 0.0"));
        assert!(below.starts_with("[0.0, 0.1)"));
        let (above, _, below) = neighbours(1.5);
        assert!(above.starts_with("[1.4, 1.5]"));
        assert!(below.starts_with("> 1.5"));

        // At the last edge with no count above, the rule closes the table
        let inside = bins(&[0.5], &share_edges()).unwrap();
        let shown = text("Error", "", &inside, Some(1.5)).unwrap();
        let lines: Vec<&str> = shown.lines().collect();
        assert!(lines[lines.len() - 2].ends_with("bound 1.5"));
        assert!(lines[lines.len() - 3].starts_with("[1.4, 1.5]"));
    }

    #[test]
    fn text_refuses_bound_off_the_edges() {
        let counted = bins(&[0.5], &share_edges()).unwrap();
        for bound in [0.95, -0.1, 1.6, 1.5 + 1e-6, f64::NAN, f64::INFINITY] {
            assert!(text("Error", "", &counted, Some(bound)).is_err(), "{bound}");
        }
        let garbled = Bins { edges: vec![0.0, f64::NAN], counts: vec![1], underflow: 0, overflow: 0 };
        assert!(text("Error", "", &garbled, None).is_err());
        let short = Bins { edges: vec![0.0, 1.0, 2.0], counts: vec![1], underflow: 0, overflow: 0 };
        assert!(text("Error", "", &short, None).is_err());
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

    // ------------------------------------------------------------------------
    // Title and caption
    // ------------------------------------------------------------------------

    #[test]
    fn title_shrinks_then_is_refused() {
        let short = header("Held-out energy error, tt_025C_1v80", COMMAND).unwrap();
        assert_eq!(short.title_size, TITLE_SIZE);
        assert_eq!(short.caption, vec![COMMAND.to_string()]);
        assert_eq!(short.caption_size, CAPTION_SIZE);

        // Too wide at full size, so shrunk to fit
        let long = format!("Held-out energy error, tt_025C_1v80, {COMMAND}");
        let shrunk = header(&long, "").unwrap();
        assert!(shrunk.title_size < TITLE_SIZE && shrunk.title_size >= TITLE_SIZE_MIN);
        assert!(text_width(&long, shrunk.title_size) <= room());
        assert!(shrunk.caption.is_empty());

        // Widest title at the least size, and one letter more
        let letters = (room() / (advance('n') * TITLE_SIZE_MIN)).floor() as usize;
        assert_eq!(header(&"n".repeat(letters), "").unwrap().title_size, TITLE_SIZE_MIN);
        assert!(header(&"n".repeat(letters + 1), "").is_err());

        assert!(header("  ", COMMAND).is_err());
    }

    #[test]
    fn caption_shrinks_then_wraps() {
        let title = "Held-out energy error";

        // Widest caption on one line at the least size, and one letter more
        let letters = (room() / (advance('n') * CAPTION_SIZE_MIN)).floor() as usize;
        let fitted = header(title, &"n".repeat(letters)).unwrap();
        assert_eq!((fitted.caption.len(), fitted.caption_size), (1, CAPTION_SIZE_MIN));
        let wrapped = header(title, &"n".repeat(letters + 1)).unwrap();
        assert_eq!(wrapped.caption, vec!["n".repeat(letters), "n".to_string()]);

        // Words are kept whole and every line fits
        let word = "n".repeat(letters / 2 + 1);
        let words = [word.as_str(); CAPTION_LINES];
        let wrapped = header(title, &words.join(" ")).unwrap();
        assert_eq!(wrapped.caption, vec![word.clone(); CAPTION_LINES]);
        assert!(wrapped.caption.iter().all(|line| text_width(line, wrapped.caption_size) <= room()));

        // One line past the limit
        let words = [word.as_str(); CAPTION_LINES + 1];
        assert!(header(title, &words.join(" ")).is_err());
    }

    // ------------------------------------------------------------------------
    // SVG
    // ------------------------------------------------------------------------

    #[test]
    fn svg_has_bars_title_and_caption() {
        let counted = bins(&[0.05, 0.05, 0.35, 0.95, 2.0], &share_edges()).unwrap();
        let drawn = draw("bars", "Rise delay error", COMMAND, &counted, None).unwrap();
        assert!(drawn.contains("<svg"));
        assert_eq!(texts(&drawn, "Rise delay error").len(), 1);
        assert_eq!(texts(&drawn, COMMAND).len(), 1);
        assert!(drawn.contains("1 above 1.5"));
        let fill = format!("fill=\"{}\"", hex(BAR_COLOR));
        let bars = drawn.lines().filter(|line| line.contains("<rect") && line.contains(&fill)).count();
        assert_eq!(bars, 3);
        assert!(bound_lines(&drawn).is_empty());
        assert!(texts(&drawn, BOUND_LABEL).is_empty());
    }

    #[test]
    fn svg_sets_wrapped_caption_in_smaller_type() {
        let caption = format!("{COMMAND} --cells {}", ["sky130_fd_sc_hd__xnor2_1"; 6].join(","));
        let fitted = header("Held-out energy error", &caption).unwrap();
        assert!(fitted.caption.len() > 1);
        let drawn = draw("caption", "Held-out energy error", &caption, &energies(), Some(1.0)).unwrap();
        let title = texts(&drawn, "Held-out energy error");
        let size = |tag: &str| attribute(tag, "font-size").parse::<f64>().unwrap();
        for line in &fitted.caption {
            let tags = texts(&drawn, line);
            assert_eq!(tags.len(), 1, "{line}");
            assert!(size(tags[0]) < size(title[0]));
            assert!(attribute(tags[0], "y").parse::<i32>().unwrap() > attribute(title[0], "y").parse::<i32>().unwrap());
        }
    }

    #[test]
    fn bound_line_sits_on_its_tick() {
        let counted = energies();
        let drawn = draw("bound", "Held-out energy error", COMMAND, &counted, Some(SHARE_BOUND)).unwrap();
        let lines = bound_lines(&drawn);
        assert_eq!(lines.len(), 1);
        let line = &lines[0];
        assert_eq!(line.len(), 2);

        // Vertical at 1.0, from the x axis up past the tallest bar
        let tick = x_tick(&drawn, "1.0");
        assert_eq!((line[0].0, line[1].0), (tick, tick));
        let axis = y_tick(&drawn, "0");
        let (low, high) = (line[0].1.max(line[1].1), line[0].1.min(line[1].1));
        assert_eq!(low, axis);
        let fill = format!("fill=\"{}\"", hex(BAR_COLOR));
        let tallest = drawn.lines().filter(|line| line.contains("<rect") && line.contains(&fill)).map(|line| attribute(line, "y").parse::<i32>().unwrap()).min().unwrap();
        assert!(high < tallest);

        // Label in the line's colour, right of the line
        let labels = texts(&drawn, BOUND_LABEL);
        assert_eq!(labels.len(), 1);
        assert_eq!(attribute(labels[0], "fill"), hex(BOUND_COLOR));
        assert_ne!(hex(BOUND_COLOR), hex(BAR_COLOR));
        assert_eq!(attribute(labels[0], "text-anchor"), "start");
        assert!(attribute(labels[0], "x").parse::<i32>().unwrap() > tick);
    }

    #[test]
    fn bound_on_the_outer_edges() {
        let edges = [0.0, 0.5, 1.0, 1.5, 2.0];
        let counted = bins(&[0.25, 1.25], &edges).unwrap();

        // First edge, labelled to the right
        let drawn = draw("first", "Error", "", &counted, Some(0.0)).unwrap();
        let line = &bound_lines(&drawn)[0];
        assert_eq!(line[0].0, x_tick(&drawn, "0.0"));
        assert_eq!(attribute(texts(&drawn, BOUND_LABEL)[0], "text-anchor"), "start");

        // Last edge, labelled to the left because there is no room right
        let drawn = draw("last", "Error", "", &counted, Some(2.0)).unwrap();
        let line = &bound_lines(&drawn)[0];
        assert_eq!(line[0].0, x_tick(&drawn, "2.0"));
        let label = texts(&drawn, BOUND_LABEL)[0];
        assert_eq!(attribute(label, "text-anchor"), "end");
        assert!(attribute(label, "x").parse::<i32>().unwrap() < line[0].0);

        // Just past either edge
        assert!(draw("below", "Error", "", &counted, Some(-1e-9)).is_err());
        assert!(draw("above", "Error", "", &counted, Some(2.0 + 1e-9)).is_err());
    }

    #[test]
    fn svg_refuses_garbled_input() {
        let counted = energies();
        for bound in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let error = draw("nan", "Error", COMMAND, &counted, Some(bound)).unwrap_err();
            assert!(error.to_string().contains(&bound.to_string()));
        }
        assert!(bins(&[0.5, f64::NAN], &share_edges()).is_err());

        let garbled = Bins { edges: vec![0.0, f64::NAN], counts: vec![1], underflow: 0, overflow: 0 };
        assert!(draw("edge", "Error", COMMAND, &garbled, None).is_err());
        let short = Bins { edges: vec![0.0, 1.0, 2.0], counts: vec![1], underflow: 0, overflow: 0 };
        assert!(draw("counts", "Error", COMMAND, &short, None).is_err());

        // A refused title leaves no file behind
        let folder = scratch("refused");
        let path = folder.join("histogram.svg");
        let title = "n".repeat(200);
        assert!(svg(&path, &title, COMMAND, "share", &counted, Some(1.0)).is_err());
        assert!(!path.exists());
    }

    #[test]
    fn svg_error_names_file() {
        // The target is an existing folder, so plotters fails when it saves.
        let folder = scratch("blocked");
        fs::create_dir_all(&folder).unwrap();
        let error = svg(&folder, "Blocked", "", "share", &bins(&[0.5], &[0.0, 1.0]).unwrap(), None).unwrap_err();
        fs::remove_dir_all(&folder).ok();
        assert!(error.to_string().contains("ebbwatt_histogram_blocked"));
    }
}
