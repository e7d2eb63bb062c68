// ============================================================================
// models/stage.rs : the stage model, the output node's charge balance over a DC table
// ============================================================================
//
// For an input ramp of full time τ and a load C, the output node obeys
//     dQ_o(V_i, V_o)/dt + C·dV_o/dt = I_o(V_i, V_o)
// with I_o, Q_o, the stage's supply current and its supply charge read bilinearly from
// the event's DC table (architecture Section 5.4). The balance is integrated in charge
// form by the trapezoidal rule, so the charge that the table holds is kept exactly. The
// supply energy is V_dd times the supply current integrated along the trajectory plus
// the change of the supply terminals' charge between the window's ends. What the table
// lacks, the energy of earlier stages and any constant, is the remainder a + b·τ fitted
// to eight transients.

use crate::models::stage_dc::{Grid2, StageTable};
use crate::simulation::measure::{self, Levels};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Largest input move per step during the ramp, as a share of V_dd
pub const RAMP_STEP_SHARE: f64 = 0.005;
/// Largest output move per step after the ramp, in volts
pub const OUTPUT_STEP: f64 = 0.002;
/// Smallest number of steps after the ramp
pub const TAIL_STEPS: f64 = 400.0;
/// Steps allowed per toggle before the integration fails
pub const STEP_LIMIT: usize = 2_000_000;
/// Windows tried per point
pub const WINDOW_TRIES: usize = 6;

// ----------------------------------------------------------------------------
// Bilinear reading of the table
// ----------------------------------------------------------------------------

/// Interval of an ascending axis that holds `value` and the share of the way across it.
/// Values past the ends use the end interval, so the share may leave 0 to 1.
fn locate(axis: &[f64], value: f64) -> (usize, f64) {
    let last = axis.len() - 2;
    let mut index = axis.partition_point(|x| *x <= value).saturating_sub(1);
    if index > last {
        index = last;
    }
    (index, (value - axis[index]) / (axis[index + 1] - axis[index]))
}

/// Value of a table quantity and its slope along the output voltage.
fn read(table: &StageTable, grid: &Grid2, input: f64, output: f64) -> (f64, f64) {
    let (i, u) = locate(&table.input, input);
    let (j, w) = locate(&table.output, output);
    let (a, b, c, d) = (grid[i][j], grid[i][j + 1], grid[i + 1][j], grid[i + 1][j + 1]);
    let low = a + (b - a) * w;
    let high = c + (d - c) * w;
    let width = table.output[j + 1] - table.output[j];
    let slope = ((b - a) * (1.0 - u) + (d - c) * u) / width;
    (low + (high - low) * u, slope)
}

/// Bilinear value of a table quantity at an input and an output voltage.
pub fn value_at(table: &StageTable, grid: &Grid2, input: f64, output: f64) -> f64 {
    read(table, grid, input, output).0
}

/// Output level at which no DC current flows, nearest to `near`, for a fixed input.
pub fn equilibrium(table: &StageTable, input: f64, near: f64) -> Result<f64> {
    let current = |v: f64| read(table, &table.output_current, input, v).0;
    let mut best: Option<f64> = None;
    for pair in table.output.windows(2) {
        let (a, b) = (current(pair[0]), current(pair[1]));
        if a == 0.0 || a.signum() != b.signum() {
            let (mut low, mut high) = (pair[0], pair[1]);
            for _ in 0..60 {
                let middle = 0.5 * (low + high);
                if current(middle).signum() == a.signum() && a != 0.0 {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            let root = 0.5 * (low + high);
            if best.is_none_or(|b| (root - near).abs() < (b - near).abs()) {
                best = Some(root);
            }
        }
    }
    best.with_context(|| format!("no output level carries zero current at input {input:.3} V"))
}

// ----------------------------------------------------------------------------
// One toggle
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ToggleSpec {
    pub input_rising: bool,
    pub output_rising: bool,
    /// Full input ramp time τ, the slew over the slew thresholds' share of the swing
    pub ramp: f64,
    pub load: f64,
    /// Length of the toggle's window, from the start of the ramp
    pub window: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct StageOutcome {
    pub delay: f64,
    pub slew: f64,
    pub supply_energy: f64,
    pub leakage_energy: f64,
    pub load_energy: f64,
    /// Supply energy less leakage and load energy, as the direct runs define it
    pub internal_energy: f64,
    pub start_level: f64,
    pub end_level: f64,
    pub steps: usize,
}

/// First time at which a sampled trajectory crosses `level` in the given direction,
/// linear between samples.
fn crossing(samples: &[(f64, f64)], level: f64, rising: bool) -> Option<f64> {
    samples.windows(2).find_map(|pair| {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let crosses = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        crosses.then(|| t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    })
}

/// Integrates one toggle over its window. None when the output has not crossed its slew
/// thresholds by the window's end.
pub fn integrate(table: &StageTable, levels: &Levels, spec: &ToggleSpec) -> Result<Option<StageOutcome>> {
    integrate_within(table, levels, spec, STEP_LIMIT)
}

/// `integrate` with the number of steps allowed.
fn integrate_within(table: &StageTable, levels: &Levels, spec: &ToggleSpec, step_limit: usize) -> Result<Option<StageOutcome>> {
    let vdd = levels.vdd;
    if !(spec.ramp > 0.0 && spec.load >= 0.0 && spec.window > spec.ramp) {
        bail!("ramp {:e} s, load {:e} F and window {:e} s do not make a toggle", spec.ramp, spec.load, spec.window);
    }
    let (from, to) = if spec.input_rising { (0.0, vdd) } else { (vdd, 0.0) };
    let input_at = |t: f64| from + (to - from) * (t / spec.ramp).min(1.0);
    let start_rail = if spec.output_rising { 0.0 } else { vdd };
    let end_rail = vdd - start_rail;
    let start = equilibrium(table, from, start_rail)?;
    let settled = equilibrium(table, to, end_rail)?;
    let (low_limit, high_limit) = (table.output[0], *table.output.last().expect("axis"));

    let held = |vi: f64, vo: f64| read(table, &table.output_charge, vi, vo).0 + spec.load * vo;
    let current = |vi: f64, vo: f64| read(table, &table.output_current, vi, vo);
    let supply_current = |vi: f64, vo: f64| read(table, &table.supply_current, vi, vo).0;

    let (mut t, mut vo) = (0.0, start);
    let mut samples = vec![(0.0, start)];
    let mut supply_charge = 0.0;
    let mut slope: f64 = 0.0;
    let mut steps = 0;
    let ramp_step = spec.ramp * RAMP_STEP_SHARE;
    let longest = (spec.window - spec.ramp) / TAIL_STEPS;
    while t < spec.window {
        steps += 1;
        if steps > step_limit {
            bail!("the stage integration took more than {step_limit} steps");
        }
        let mut h = if t < spec.ramp { ramp_step } else { longest };
        if slope != 0.0 {
            h = h.min(OUTPUT_STEP / slope.abs());
        }
        h = h.max(1e-6 * ramp_step);
        if t < spec.ramp && t + h > spec.ramp {
            h = spec.ramp - t;
        }
        if t + h > spec.window {
            h = spec.window - t;
        }
        let (vi0, vi1) = (input_at(t), input_at(t + h));
        let held0 = held(vi0, vo);
        let (current0, _) = current(vi0, vo);
        let balance = |v: f64| -> (f64, f64) {
            let (charge, charge_slope) = read(table, &table.output_charge, vi1, v);
            let (i1, i_slope) = current(vi1, v);
            (charge + spec.load * v - held0 - 0.5 * h * (current0 + i1), charge_slope + spec.load - 0.5 * h * i_slope)
        };
        let next = solve(&balance, vo, low_limit - 0.5, high_limit + 0.5)
            .with_context(|| format!("charge balance at {:e} s", t + h))?;
        if next < low_limit - 0.1 || next > high_limit + 0.1 {
            bail!("the output reaches {next:.3} V, outside the table's {low_limit:.2} to {high_limit:.2} V");
        }
        supply_charge += 0.5 * h * (supply_current(vi0, vo) + supply_current(vi1, next));
        slope = (next - vo) / h;
        t += h;
        vo = next;
        samples.push((t, vo));
    }

    // edges
    let (input_level, output_level, first, second) = match (spec.input_rising, spec.output_rising) {
        (true, true) => (levels.input_rise, levels.output_rise, levels.slew_low_rise, levels.slew_high_rise),
        (true, false) => (levels.input_rise, levels.output_fall, levels.slew_high_fall, levels.slew_low_fall),
        (false, true) => (levels.input_fall, levels.output_rise, levels.slew_low_rise, levels.slew_high_rise),
        (false, false) => (levels.input_fall, levels.output_fall, levels.slew_high_fall, levels.slew_low_fall),
    };
    let input_time = spec.ramp * (input_level - from).abs() / vdd;
    let rising = spec.output_rising;
    let (Some(output_time), Some(early), Some(late)) =
        (crossing(&samples, output_level, rising), crossing(&samples, first, rising), crossing(&samples, second, rising))
    else {
        return Ok(None);
    };
    let slew = late - early;

    // energy
    let charge_change = read(table, &table.supply_charge, to, vo).0 - read(table, &table.supply_charge, from, start).0;
    let supply_energy = vdd * (supply_charge + charge_change);
    let leakage_energy = vdd * supply_current(to, settled) * spec.window;
    let load_energy = if rising { spec.load * vdd * (vo - start) } else { 0.0 };
    Ok(Some(StageOutcome {
        delay: output_time - input_time,
        slew,
        supply_energy,
        leakage_energy,
        load_energy,
        internal_energy: supply_energy - leakage_energy - load_energy,
        start_level: start,
        end_level: vo,
        steps,
    }))
}

/// Root of an increasing, piecewise linear function by Newton steps kept inside a bracket.
fn solve(f: &dyn Fn(f64) -> (f64, f64), guess: f64, low: f64, high: f64) -> Result<f64> {
    let (mut low, mut high) = (low, high);
    if !(f(low).0 < 0.0 && f(high).0 > 0.0) {
        bail!("the charge balance has no root between {low:.2} V and {high:.2} V");
    }
    let mut v = guess.clamp(low, high);
    for _ in 0..200 {
        let (value, slope) = f(v);
        if value.abs() < 1e-24 || high - low < 1e-12 {
            return Ok(v);
        }
        if value < 0.0 {
            low = v;
        } else {
            high = v;
        }
        let newton = v - value / slope;
        v = if slope > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
    }
    Ok(v)
}

// ----------------------------------------------------------------------------
// The model of one event: both toggles over the bench's windows, plus the remainder
// ----------------------------------------------------------------------------

/// Energy that the table lacks, a + b·τ, per toggle.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Remainder {
    pub constant: f64,
    pub per_ramp: f64,
}

impl Remainder {
    pub fn energy(&self, ramp: f64) -> f64 {
        self.constant + self.per_ramp * ramp
    }
}

/// Both toggles of a point over one window, sized as the bench sizes it: five times the
/// larger of the input slew and the largest output slew, plus the fixed extra. A window
/// in which an output has not crossed its thresholds grows fourfold, at most
/// `WINDOW_TRIES` times.
pub fn evaluate(table: &StageTable, levels: &Levels, output_rising: [bool; 2], slew: f64, load: f64) -> Result<[StageOutcome; 2]> {
    let ramp = slew / levels.ramp_share;
    let run = |expected: f64| -> Result<Option<[StageOutcome; 2]>> {
        let window = ramp + measure::settle_time(expected);
        let toggle = |index: usize| {
            integrate(table, levels, &ToggleSpec { input_rising: index == 0, output_rising: output_rising[index], ramp, load, window })
                .with_context(|| format!("toggle {} at slew {slew:.4e} s and load {load:.4e} F", index + 1))
        };
        Ok(match (toggle(0)?, toggle(1)?) {
            (Some(a), Some(b)) => Some([a, b]),
            _ => None,
        })
    };
    let mut expected = slew;
    for _ in 0..WINDOW_TRIES {
        if let Some(outcomes) = run(expected)? {
            let largest = outcomes.iter().map(|o| o.slew).fold(0.0, f64::max);
            if largest <= expected {
                return Ok(outcomes);
            }
            if let Some(sized) = run(largest)? {
                return Ok(sized);
            }
        }
        expected *= 4.0;
    }
    bail!("an output does not cross its thresholds at slew {slew:.4e} s and load {load:.4e} F in {WINDOW_TRIES} windows")
}

/// Least-squares a + b·τ through (τ, residual energy, weight) samples.
pub fn fit_remainder(samples: &[(f64, f64, f64)]) -> Result<Remainder> {
    let (mut sw, mut st, mut stt, mut sr, mut str_) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for &(ramp, residual, weight) in samples {
        if !(ramp.is_finite() && residual.is_finite() && weight > 0.0) {
            bail!("remainder sample ({ramp:e}, {residual:e}, {weight:e}) is not usable");
        }
        let w = weight * weight;
        sw += w;
        st += w * ramp;
        stt += w * ramp * ramp;
        sr += w * residual;
        str_ += w * ramp * residual;
    }
    let determinant = sw * stt - st * st;
    if samples.len() < 2 || !(determinant > 1e-12 * sw * stt) {
        bail!("the remainder needs samples at two or more ramps");
    }
    Ok(Remainder { constant: (stt * sr - st * str_) / determinant, per_ramp: (sw * str_ - st * sr) / determinant })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn uniform(from: f64, to: f64, count: usize) -> Vec<f64> {
        (0..count).map(|k| from + (to - from) * k as f64 / (count - 1) as f64).collect()
    }

    fn table_of(
        input: Vec<f64>,
        output: Vec<f64>,
        current: &dyn Fn(f64, f64) -> f64,
        supply: &dyn Fn(f64, f64) -> f64,
        charge: &dyn Fn(f64, f64) -> f64,
    ) -> StageTable {
        let grid = |f: &dyn Fn(f64, f64) -> f64| -> Grid2 {
            input.iter().map(|vi| output.iter().map(|vo| f(*vi, *vo)).collect()).collect()
        };
        StageTable {
            output_current: grid(current),
            supply_current: grid(supply),
            output_charge: grid(charge),
            supply_charge: grid(&|_, _| 0.0),
            input_charge: grid(&|_, _| 0.0),
            other_levels: vec![],
            input,
            output,
        }
    }

    #[test]
    fn bilinear_read_off_the_grid_in_both_axes_and_in_the_last_interval() {
        // 2 by 3 table whose corners all differ: f = 1 + 2·vi + 3·vo + 5·vi·vo is bilinear,
        // so every off-grid reading is exact
        let f = |vi: f64, vo: f64| 1.0 + 2.0 * vi + 3.0 * vo + 5.0 * vi * vo;
        let table = table_of(vec![0.0, 1.0], vec![0.0, 0.5, 2.0], &f, &f, &f);
        for (vi, vo) in [(0.3, 0.2), (0.7, 1.4), (0.9, 1.9)] {
            let (value, slope) = read(&table, &table.output_current, vi, vo);
            assert!((value - f(vi, vo)).abs() < 1e-12, "{vi} {vo}");
            assert!((slope - (3.0 + 5.0 * vi)).abs() < 1e-12);
        }
    }

    #[test]
    fn rc_discharge_follows_the_closed_form() {
        // a resistor to ground, 10 kohm, whatever the input; 10 fF load and no stage charge
        let (r, c) = (1e4, 10e-15);
        let levels = Levels::of_kit_header();
        let spec = ToggleSpec { input_rising: true, output_rising: false, ramp: 1e-12, load: c, window: 2e-9 };
        // the resistor pulls the output to V_dd - V_i, so the output starts at 1.8 V and,
        // after the ramp, discharges to 0 V: I = (V_dd - V_i - V_o)/R
        let held = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|vi, vo| (1.8 - vi - vo) / r, &|_, _| 0.0, &|_, _| 0.0);
        let outcome = integrate(&held, &levels, &spec).unwrap().unwrap();
        // after the 1 ps ramp the node discharges with τ_RC = 100 ps: 50% at τ ln 2, 80% to 20% in τ ln 4
        let tau = r * c;
        assert!((outcome.delay - tau * 2f64.ln()).abs() < 0.01 * tau, "delay {:e}", outcome.delay);
        assert!((outcome.slew - tau * 4f64.ln()).abs() < 0.01 * tau, "slew {:e}", outcome.slew);
        assert!(outcome.end_level.abs() < 1e-3);
    }

    #[test]
    fn fast_output_energy_approaches_the_crowbar_law() {
        // square-law pair with a huge conductance at the output, so V_o follows V_i's
        // switching point at once and the supply current is the crowbar current of the
        // ramp: E = (K'/24)(W/L)(V_dd - 2V_t)³·τ for β = K'·W/L on both sides
        let (beta, vt, vdd) = (1e-3, 0.5, 1.8);
        let square = |v: f64| if v > 0.0 { 0.5 * beta * v * v } else { 0.0 };
        let crowbar = move |vi: f64| square(vi - vt).min(square(vdd - vi - vt));
        let g = 10.0;
        // output held at the rail the input selects by a strong conductance
        let current = move |vi: f64, vo: f64| g * ((if vi < 0.9 { vdd } else { 0.0 }) - vo) * 1e-3;
        let table = table_of(uniform(0.0, 1.8, 721), uniform(-0.6, 2.4, 61), &current, &move |vi, _| crowbar(vi), &|_, _| 0.0);
        let levels = Levels::of_kit_header();
        let ramp = 1e-9;
        let spec = ToggleSpec { input_rising: true, output_rising: false, ramp, load: 1e-15, window: 2e-9 };
        let outcome = integrate(&table, &levels, &spec).unwrap().unwrap();
        let law = crate::models::surrogate::crowbar_energy_of_pair(beta, vt, beta, vt, vdd, ramp);
        assert!((outcome.internal_energy / law - 1.0).abs() < 0.02, "{:e} against {law:e}", outcome.internal_energy);
    }

    #[test]
    fn remainder_comes_back_exactly_and_needs_two_ramps() {
        let samples: Vec<(f64, f64, f64)> = [1e-11, 1e-10, 1e-9].iter().map(|&t| (t, 2e-15 + 3e-6 * t, 1.0)).collect();
        let fitted = fit_remainder(&samples).unwrap();
        assert!((fitted.constant - 2e-15).abs() < 1e-24 && (fitted.per_ramp - 3e-6).abs() < 1e-15);
        assert!(fit_remainder(&[(1e-10, 1.0, 1.0), (1e-10, 2.0, 1.0)]).is_err());
        assert!(fit_remainder(&[(1e-10, f64::NAN, 1.0), (1e-9, 2.0, 1.0)]).is_err());
    }

    #[test]
    fn equilibrium_takes_the_root_nearest_the_rail_asked_for() {
        // zero current at 0.3 V and at 1.5 V (a made-up latch-like table)
        let table = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|_, vo| (vo - 0.3) * (vo - 1.5) * 1e-4, &|_, _| 0.0, &|_, _| 0.0);
        for (near, root) in [(0.0, 0.3), (1.8, 1.5)] {
            assert!((equilibrium(&table, 0.9, near).unwrap() - root).abs() < 1e-6, "near {near}");
        }
        let none = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|_, _| 1e-4, &|_, _| 0.0, &|_, _| 0.0);
        assert!(equilibrium(&none, 0.9, 0.0).is_err());
    }

    #[test]
    fn steps_just_past_the_limit_fail() {
        let (r, c) = (1e4, 10e-15);
        let held = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|vi, vo| (1.8 - vi - vo) / r, &|_, _| 0.0, &|_, _| 0.0);
        let levels = Levels::of_kit_header();
        let spec = ToggleSpec { input_rising: true, output_rising: false, ramp: 1e-12, load: c, window: 2e-9 };
        let steps = integrate(&held, &levels, &spec).unwrap().unwrap().steps;
        assert!(integrate_within(&held, &levels, &spec, steps).unwrap().is_some());
        assert!(integrate_within(&held, &levels, &spec, steps - 1).is_err());
    }

    #[test]
    fn an_output_just_past_the_table_fails() {
        // The output may run 0.1 V past the table, read by extrapolation. A gate-drain
        // coupling charge -C_m·V_i on the output, with C_m = k·C, throws it down by about
        // k·1.8 V when the input falls in 1 ps, before the 10 kohm pull (towards 1.8 V - V_i)
        // brings it up to 1.8 V.
        let levels = Levels::of_kit_header();
        let load = 1e-14;
        let spec = ToggleSpec { input_rising: false, output_rising: true, ramp: 1e-12, load, window: 3e-9 };
        for (dip, passes) in [(-0.66, true), (-0.74, false)] {
            let coupling = -dip / 1.8 * load;
            let table = table_of(
                uniform(0.0, 1.8, 721),
                uniform(-0.6, 2.4, 61),
                &|vi, vo| (1.8 - vi - vo) / 1e4,
                &|_, _| 0.0,
                &move |vi, _| -coupling * vi,
            );
            match integrate(&table, &levels, &spec) {
                Ok(outcome) => assert!(passes && outcome.is_some(), "dip {dip} V passed"),
                Err(error) => assert!(!passes && format!("{error:#}").contains("outside the table"), "dip {dip} V: {error:#}"),
            }
        }
        // the settled level itself must lie on the table
        let below = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|vi, vo| (1.8 - 1.4 * vi - vo) / 1e4, &|_, _| 0.0, &|_, _| 0.0);
        let spec = ToggleSpec { input_rising: true, output_rising: false, ramp: 1e-11, load, window: 3e-9 };
        let error = format!("{:#}", integrate(&below, &levels, &spec).unwrap_err());
        assert!(error.contains("zero current"), "{error}");
    }

    #[test]
    fn an_output_that_never_crosses_fails() {
        let table = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|_, vo| (1.8 - vo) * 1e-4, &|_, _| 0.0, &|_, _| 0.0);
        let spec = ToggleSpec { input_rising: true, output_rising: false, ramp: 1e-11, load: 1e-15, window: 1e-9 };
        assert_eq!(integrate(&table, &Levels::of_kit_header(), &spec).unwrap(), None);
        assert!(evaluate(&table, &Levels::of_kit_header(), [false, true], 1e-11, 1e-15).is_err());
    }

    #[test]
    fn ramp_load_and_window_must_make_a_toggle() {
        let (r, c) = (1e4, 10e-15);
        let held = table_of(uniform(0.0, 1.8, 37), uniform(-0.6, 2.4, 61), &|vi, vo| (1.8 - vi - vo) / r, &|_, _| 0.0, &|_, _| 0.0);
        let levels = Levels::of_kit_header();
        let spec = |ramp: f64, load: f64, window: f64| ToggleSpec { input_rising: true, output_rising: false, ramp, load, window };
        for (ramp, load, window) in [
            (0.0, c, 2e-9),
            (-1e-12, c, 2e-9),
            (f64::NAN, c, 2e-9),
            (1e-12, -f64::MIN_POSITIVE, 2e-9),
            (1e-12, c, 1e-12),
        ] {
            let error = format!("{:#}", integrate(&held, &levels, &spec(ramp, load, window)).unwrap_err());
            assert!(error.contains("do not make a toggle"), "ramp {ramp:e}, load {load:e}, window {window:e}: {error}");
        }
        assert!(integrate(&held, &levels, &spec(1e-12, 0.0, 2e-9)).is_ok());
        assert!(integrate(&held, &levels, &spec(1e-12, c, 1e-12f64.next_up())).is_ok());
    }
}
