// ============================================================================
// simulation/devices.rs : K' and V_t of single transistors from DC sweeps
// ============================================================================

use crate::kit::files::Kit;
use crate::simulation::deck::spice_number;
use crate::simulation::netlist::{Channel, Device};
use crate::simulation::ngspice::{Answer, Simulator};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

pub const DEVICE_TEMPLATE: &str = include_str!("../../decks/device_dc.sp");

// Gate sweep, from 0 to V_dd
pub const SWEEP_STEP: f64 = 0.025;
pub const DRAIN_SHARE: f64 = 0.5;

/// Square-law parameters of one device size. `threshold` is |V_t|, and `k_prime` is
/// K' in A/V² such that I_d = (K'/2)(W/L)(|V_gs| - |V_t|)² in saturation.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DeviceParameters {
    pub model: String,
    pub width: f64,
    pub length: f64,
    pub k_prime: f64,
    pub threshold: f64,
}

impl DeviceParameters {
    pub fn fits(&self, device: &Device) -> bool {
        self.model == device.model && same_size(self.width, device.width) && same_size(self.length, device.length)
    }
}

fn same_size(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// One device of every model and size in `devices`, in order of first use.
pub fn distinct_sizes(devices: &[Device]) -> Vec<Device> {
    let mut sizes: Vec<Device> = Vec::new();
    for device in devices {
        let known = sizes
            .iter()
            .any(|s| s.model == device.model && same_size(s.width, device.width) && same_size(s.length, device.length));
        if !known {
            sizes.push(device.clone());
        }
    }
    sizes
}

// ----------------------------------------------------------------------------
// Bench and sweeps
// ----------------------------------------------------------------------------

pub fn device_bench(kit: &Kit, cell: &str, sizes: &[Device], vdd: f64, temperature: f64) -> Result<String> {
    let mut lines = Vec::new();
    let drain = spice_number(DRAIN_SHARE * vdd);
    for (index, device) in sizes.iter().enumerate() {
        let size = format!("w={}u l={}u", micro(device.width), micro(device.length));
        match device.channel {
            Channel::N => {
                lines.push(format!("vg{index} g{index} 0 0"));
                lines.push(format!("vd{index} d{index} 0 {drain}"));
                lines.push(format!("xd{index} d{index} g{index} 0 0 {} {size}", device.model));
            }
            Channel::P => {
                lines.push(format!("vg{index} g{index} 0 {}", spice_number(vdd)));
                lines.push(format!("vd{index} d{index} 0 {drain}"));
                lines.push(format!("vs{index} s{index} 0 {}", spice_number(vdd)));
                lines.push(format!("xd{index} d{index} g{index} s{index} s{index} {} {size}", device.model));
            }
        }
    }
    let text = DEVICE_TEMPLATE
        .replace("{{cell}}", cell)
        .replace("{{corner}}", &kit.corner)
        .replace("{{models}}", &kit.models.display().to_string())
        .replace("{{section}}", &kit.model_section)
        .replace("{{temp}}", &format!("{temperature}"))
        .replace("{{devices}}", &lines.join("\n"));
    if text.contains("{{") {
        bail!("device template holds an unfilled field");
    }
    Ok(text)
}

/// Size in metres as the number before a `u` suffix under `.option scale=1e-6`.
fn micro(metres: f64) -> String {
    format!("{}", (metres * 1e12 * 1e3).round() / 1e3)
}

/// Gate voltages of the sweep, 0 to V_dd inclusive.
pub fn sweep_voltages(vdd: f64) -> Vec<f64> {
    let steps = (vdd / SWEEP_STEP).round() as usize;
    (0..=steps).map(|step| step as f64 * vdd / steps as f64).collect()
}

pub fn sweep_block(index: usize, vdd: f64) -> String {
    let voltages = sweep_voltages(vdd);
    let step = vdd / (voltages.len() - 1) as f64;
    // The sweep runs a step past V_dd because meas refuses a point at the sweep's end.
    let mut lines = vec![format!("dc vg{index} 0 {} {}", spice_number(vdd + step), spice_number(step))];
    for (point, voltage) in voltages.iter().enumerate() {
        lines.push(format!("meas dc id{index}_{point} find i(vd{index}) at={}", spice_number(*voltage)));
    }
    lines.join("\n")
}

/// |V_gs| and |I_d| of every sweep point, with |V_gs| ascending.
pub fn read_sweep(answer: &Answer, index: usize, channel: Channel, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let mut points = Vec::new();
    for (point, gate) in sweep_voltages(vdd).iter().enumerate() {
        let current = answer.get(&format!("id{index}_{point}"))?;
        let overdrive = match channel {
            Channel::N => *gate,
            Channel::P => vdd - gate,
        };
        points.push((overdrive, current.abs()));
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    Ok(points)
}

// ----------------------------------------------------------------------------
// Extraction
// ----------------------------------------------------------------------------

/// K' and |V_t| from the steepest segment of sqrt(I_d) against |V_gs|. The tangent there
/// crosses zero current at V_t, and its slope s gives K' = 2 s² / (W/L).
pub fn extract(points: &[(f64, f64)], w_over_l: f64) -> Result<(f64, f64)> {
    if points.len() < 3 {
        bail!("a sweep of {} points is too short to extract K' and V_t", points.len());
    }
    if !(w_over_l > 0.0 && w_over_l.is_finite()) {
        bail!("W/L {w_over_l} is not a positive number");
    }
    for (voltage, current) in points {
        if !voltage.is_finite() || !current.is_finite() || *current < 0.0 {
            bail!("sweep point ({voltage}, {current}) is not a voltage and a current magnitude");
        }
    }

    let mut steepest: Option<(f64, f64, f64)> = None;
    for pair in points.windows(2) {
        let ((v0, i0), (v1, i1)) = (pair[0], pair[1]);
        if v1 <= v0 {
            bail!("sweep voltages {v0} and {v1} do not ascend");
        }
        let slope = (i1.sqrt() - i0.sqrt()) / (v1 - v0);
        if steepest.is_none_or(|(best, _, _)| slope > best) {
            steepest = Some((slope, 0.5 * (v0 + v1), 0.5 * (i0.sqrt() + i1.sqrt())));
        }
    }
    let (slope, voltage, root) = steepest.expect("at least two segments");
    if !(slope > 0.0) {
        bail!("the device draws no rising current over the sweep");
    }
    let threshold = voltage - root / slope;
    let top = points.last().expect("points").0;
    if !(threshold > 0.0 && threshold < top) {
        bail!("extracted threshold {threshold:.4} V lies outside the sweep (0 to {top} V)");
    }
    Ok((2.0 * slope * slope / w_over_l, threshold))
}

/// Sweeps every size in its own block of one session and extracts its parameters.
pub fn run_devices(session: &mut Simulator, sizes: &[Device], vdd: f64) -> Result<Vec<DeviceParameters>> {
    let mut found = Vec::new();
    for (index, device) in sizes.iter().enumerate() {
        let answer = session.run(&sweep_block(index, vdd))?;
        let points = read_sweep(&answer, index, device.channel, vdd)?;
        let (k_prime, threshold) = extract(&points, device.width / device.length)
            .with_context(|| format!("{} w={:e} l={:e}", device.model, device.width, device.length))?;
        found.push(DeviceParameters {
            model: device.model.clone(),
            width: device.width,
            length: device.length,
            k_prime,
            threshold,
        });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn square_law(k_prime: f64, w_over_l: f64, threshold: f64) -> Vec<(f64, f64)> {
        sweep_voltages(1.8)
            .into_iter()
            .map(|v| (v, 0.5 * k_prime * w_over_l * (v - threshold).max(0.0).powi(2)))
            .collect()
    }

    #[test]
    fn square_law_comes_back_exactly() {
        let (k_prime, threshold) = extract(&square_law(150e-6, 2.8, 0.61), 2.8).unwrap();
        assert!((k_prime / 150e-6 - 1.0).abs() < 1e-9, "K' {k_prime:e}");
        assert!((threshold - 0.61).abs() < 1e-9, "V_t {threshold}");
    }

    #[test]
    fn steepest_segment_wins_in_both_orders() {
        // a bend at 1 V: below it K' is 100 uA/V², above it 400 uA/V² with V_t moved to 0.75 V
        let early = |v: f64| if v < 1.0 { 50e-6 * (v - 0.5).max(0.0).powi(2) } else { 200e-6 * (v - 0.75).powi(2) };
        let late = |v: f64| if v < 1.0 { 200e-6 * (v - 0.75).max(0.0).powi(2) } else { 50e-6 * (v - 0.5).powi(2) };
        for curve in [&early as &dyn Fn(f64) -> f64, &late] {
            let points: Vec<(f64, f64)> = sweep_voltages(1.8).into_iter().map(|v| (v, curve(v))).collect();
            let (k_prime, threshold) = extract(&points, 1.0).unwrap();
            assert!((k_prime / 400e-6 - 1.0).abs() < 1e-9, "K' {k_prime:e}");
            assert!((threshold - 0.75).abs() < 1e-9, "V_t {threshold}");
        }
    }

    #[test]
    fn threshold_just_inside_and_past_the_sweep() {
        // the tangent crosses zero current at V_t, which must lie above 0 V
        let shifted = |threshold: f64| -> Vec<(f64, f64)> {
            sweep_voltages(1.8).into_iter().map(|v| (v, 0.5 * 150e-6 * (v - threshold).max(0.0).powi(2))).collect()
        };
        assert!(extract(&shifted(0.01), 1.0).is_ok());
        assert!(extract(&shifted(-0.01), 1.0).is_err());
    }

    #[test]
    fn garbled_sweeps_fail() {
        let good = square_law(150e-6, 2.8, 0.61);
        assert!(extract(&good[..2], 2.8).is_err());
        assert!(extract(&good, 0.0).is_err());

        let mut not_a_number = good.clone();
        not_a_number[10].1 = f64::NAN;
        assert!(extract(&not_a_number, 2.8).is_err());

        let mut reversed = good.clone();
        reversed.reverse();
        assert!(extract(&reversed, 2.8).is_err());

        let dead: Vec<(f64, f64)> = good.iter().map(|(v, _)| (*v, 0.0)).collect();
        assert!(extract(&dead, 2.8).is_err());
    }

    #[test]
    fn sweep_block_reads_every_point() {
        let block = sweep_block(1, 1.8);
        assert!(block.starts_with("dc vg1 0 1.825000000e0 2.500000000e-2"), "{block}");
        assert_eq!(block.matches("meas dc id1_").count(), 73);
        assert!(block.contains("meas dc id1_72 find i(vd1) at=1.800000000e0"));
    }
}
