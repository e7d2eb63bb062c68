// ============================================================================
// models/surrogate.rs : crowbar law and the internal energy surrogate
// ============================================================================

use crate::simulation::measure::{energy_bound, ENERGY_BOUND_FLOOR};
use anyhow::{bail, Result};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector, Dyn, OMatrix, Owned, Vector6, U6};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

// ----------------------------------------------------------------------------
// Crowbar law
// ----------------------------------------------------------------------------

/// Mean short-circuit current of a symmetric inverter driven by ramps of length `ramp`
/// twice per period, I_mean = (K'/12)(W/L)(1/V_dd)(V_dd - 2V_t)^3 (tau/T), after the
/// short-circuit power lecture, Computing Short-Circuit Power.
pub fn crowbar_mean_current(k_prime: f64, w_over_l: f64, vdd: f64, vt: f64, ramp: f64, period: f64) -> f64 {
    let overdrive = (vdd - 2.0 * vt).max(0.0);
    k_prime / 12.0 * w_over_l / vdd * overdrive.powi(3) * ramp / period
}

/// Crowbar energy of one transition, half of V_dd * I_mean * T.
pub fn crowbar_energy(k_prime: f64, w_over_l: f64, vdd: f64, vt: f64, ramp: f64) -> f64 {
    let overdrive = (vdd - 2.0 * vt).max(0.0);
    k_prime / 24.0 * w_over_l * overdrive.powi(3) * ramp
}

/// Crowbar energy of one input ramp of length `ramp` (0 to V_dd) through a pull-down of
/// gain beta_n = K'_n (W/L)_n and a pull-up of gain beta_p, both saturated and unloaded.
/// The current is the lesser of the two square-law currents, which integrates to
/// E = ramp (w³/6) β_n β_p / (√β_n + √β_p)² with w = V_dd - V_tn - |V_tp|. With equal
/// gains and thresholds it is the lecture's one-transition energy of `crowbar_energy`.
pub fn crowbar_energy_of_pair(beta_n: f64, vt_n: f64, beta_p: f64, vt_p: f64, vdd: f64, ramp: f64) -> f64 {
    let window = (vdd - vt_n - vt_p).max(0.0);
    let roots = beta_n.sqrt() + beta_p.sqrt();
    ramp * window.powi(3) / 6.0 * beta_n * beta_p / (roots * roots)
}

// ----------------------------------------------------------------------------
// Fit points
// ----------------------------------------------------------------------------

// Fit points per input event, slew indices {0,3,6} by load indices {0,3,6}
pub const FIT_POINTS: usize = 9;

// Starting points of the energy fit
const START_K_FACTORS: [f64; 3] = [0.3, 1.0, 3.0];
const START_EXPONENTS: [f64; 3] = [1.0, 2.0, 4.0];
const START_ALPHAS:    [f64; 3] = [0.1, 1.0, 10.0];
const START_BETAS:     [f64; 3] = [0.1, 1.0, 10.0];

/// One toggle at one grid point. `ramp` is the full input ramp time (slew / 0.6),
/// `output_slew` the 20% to 80% output slew, `energy` the signed internal energy.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FitPoint {
    pub ramp: f64,
    pub load: f64,
    pub energy: f64,
    pub output_slew: f64,
}

fn check_points(points: &[FitPoint], minimum: usize) -> Result<()> {
    if points.len() < minimum {
        bail!("{} fit points given, at least {minimum} are needed", points.len());
    }
    for (index, point) in points.iter().enumerate() {
        for (name, value) in [("ramp", point.ramp), ("load", point.load), ("output slew", point.output_slew)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("fit point {index} has {name} {value:e}, which is not a positive number");
            }
        }
        if !point.energy.is_finite() {
            bail!("fit point {index} has energy {:e}, which is not a number", point.energy);
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Output slew between fit points
// ----------------------------------------------------------------------------

/// Thin-plate spline of ln τ_o over (ln τ, ln C), exact at its nodes. The log of the
/// slew is interpolated because the slew itself undershoots to below zero at light loads.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SlewSpline {
    log_ramp_origin: f64,
    log_ramp_span: f64,
    log_load_origin: f64,
    log_load_span: f64,
    nodes: Vec<[f64; 2]>,
    weights: Vec<f64>,
    affine: [f64; 3],
}

/// Thin-plate kernel r² ln r, written in r² so that no root is taken.
fn kernel(first: [f64; 2], second: [f64; 2]) -> f64 {
    let squared = (first[0] - second[0]).powi(2) + (first[1] - second[1]).powi(2);
    if squared > 0.0 {
        0.5 * squared * squared.ln()
    } else {
        0.0
    }
}

impl SlewSpline {
    pub fn through(points: &[FitPoint]) -> Result<SlewSpline> {
        check_points(points, 3)?;

        // Each log axis is scaled on its own so that the nodes span [0, 1]. The ramp and
        // load axes cover different numbers of decades, and the kernel is not invariant
        // to stretching one axis against the other.
        let span = |values: Vec<f64>, name: &str| -> Result<(f64, f64)> {
            let low = values.iter().cloned().fold(f64::INFINITY, f64::min);
            let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            if high <= low {
                bail!("fit points hold a single {name}, so the output slew cannot be interpolated");
            }
            Ok((low, high - low))
        };
        let (log_ramp_origin, log_ramp_span) = span(points.iter().map(|p| p.ramp.ln()).collect(), "ramp")?;
        let (log_load_origin, log_load_span) = span(points.iter().map(|p| p.load.ln()).collect(), "load")?;
        let mut spline = SlewSpline {
            log_ramp_origin,
            log_ramp_span,
            log_load_origin,
            log_load_span,
            nodes: Vec::new(),
            weights: Vec::new(),
            affine: [0.0; 3],
        };
        spline.nodes = points.iter().map(|p| spline.place(p.ramp, p.load)).collect();

        // Kernel block and affine border
        let count = points.len();
        let size = count + 3;
        let mut system = DMatrix::<f64>::zeros(size, size);
        let mut values = DVector::<f64>::zeros(size);
        for row in 0..count {
            for column in 0..count {
                system[(row, column)] = kernel(spline.nodes[row], spline.nodes[column]);
            }
            let border = [1.0, spline.nodes[row][0], spline.nodes[row][1]];
            for (offset, entry) in border.iter().enumerate() {
                system[(row, count + offset)] = *entry;
                system[(count + offset, row)] = *entry;
            }
            values[row] = points[row].output_slew.ln();
        }

        let solution = match system.lu().solve(&values) {
            Some(solution) if solution.iter().all(|v| v.is_finite()) => solution,
            _ => bail!("output slew spline is singular (repeated or collinear fit points)"),
        };
        spline.weights = solution.rows(0, count).iter().cloned().collect();
        spline.affine = [solution[count], solution[count + 1], solution[count + 2]];
        Ok(spline)
    }

    fn place(&self, ramp: f64, load: f64) -> [f64; 2] {
        [
            (ramp.ln() - self.log_ramp_origin) / self.log_ramp_span,
            (load.ln() - self.log_load_origin) / self.log_load_span,
        ]
    }

    pub fn output_slew(&self, ramp: f64, load: f64) -> Result<f64> {
        if !(ramp.is_finite() && ramp > 0.0 && load.is_finite() && load > 0.0) {
            bail!("output slew asked at ramp {ramp:e} s and load {load:e} F");
        }
        let at = self.place(ramp, load);
        let mut log_slew = self.affine[0] + self.affine[1] * at[0] + self.affine[2] * at[1];
        for (node, weight) in self.nodes.iter().zip(&self.weights) {
            log_slew += weight * kernel(at, *node);
        }
        let slew = log_slew.exp();
        if !(slew.is_finite() && slew > 0.0) {
            bail!("output slew spline gives {slew:e} s at ramp {ramp:e} s and load {load:e} F");
        }
        Ok(slew)
    }
}

// ----------------------------------------------------------------------------
// Energy model
// ----------------------------------------------------------------------------

/// Logistic function, in the form that cannot overflow on either side.
fn logistic(u: f64) -> f64 {
    if u >= 0.0 {
        1.0 / (1.0 + (-u).exp())
    } else {
        let e = u.exp();
        e / (1.0 + e)
    }
}

/// E(τ, C) and its derivatives in (a, ln k, ln n, ln α, q, ln β).
/// g(ατ/τ_o) is the logistic of n ln(ατ/τ_o), and 1/(1 + βτ/τ_o) is the logistic of
/// -ln(βτ/τ_o), so that no power of the slew ratio is formed.
fn model(x: &Vector6<f64>, ramp: f64, output_slew: f64) -> (f64, [f64; 6]) {
    let [a, ln_k, ln_n, ln_alpha, q, ln_beta] = [x[0], x[1], x[2], x[3], x[4], x[5]];
    let ln_ratio = (ramp / output_slew).ln();
    let n = ln_n.exp();

    // Crowbar term with its cut-off
    let u = n * (ln_alpha + ln_ratio);
    let cut = logistic(u);
    let crowbar = ln_k.exp() * ramp * cut;
    let bend = crowbar * (1.0 - cut);

    // Coupling term
    let share = logistic(-(ln_beta + ln_ratio));
    let coupling = q * share;

    let energy = a + crowbar + coupling;
    (energy, [1.0, crowbar, bend * u, bend * n, share, -coupling * (1.0 - share)])
}

/// E(τ, C) = a + k τ g(α τ/τ_o) + q/(1 + β τ/τ_o), g(x) = xⁿ/(1 + xⁿ), with τ_o from the spline.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Surrogate {
    pub a: f64,
    pub k: f64,
    pub n: f64,
    pub alpha: f64,
    pub q: f64,
    pub beta: f64,
    pub slew: SlewSpline,
}

impl Surrogate {
    pub fn output_slew(&self, ramp: f64, load: f64) -> Result<f64> {
        self.slew.output_slew(ramp, load)
    }

    pub fn energy(&self, ramp: f64, load: f64) -> Result<f64> {
        let output_slew = self.output_slew(ramp, load)?;
        let x = Vector6::new(self.a, self.k.ln(), self.n.ln(), self.alpha.ln(), self.q, self.beta.ln());
        let (energy, _) = model(&x, ramp, output_slew);
        if !energy.is_finite() {
            bail!("surrogate gives energy {energy:e} J at ramp {ramp:e} s and load {load:e} F");
        }
        Ok(energy)
    }
}

// ----------------------------------------------------------------------------
// Least squares
// ----------------------------------------------------------------------------

/// Parameters are held as (a/S, ln(k/k_start), ln n, ln α, q/S, ln β), S being the
/// largest energy magnitude and at least 1 fJ. Fitting a and q in joules would leave
/// their Jacobian columns some 15 decades from the others.
struct EnergyFit<'a> {
    points: &'a [FitPoint],
    bounds: Vec<f64>,
    scale: f64,
    k_start: f64,
    x: Vector6<f64>,
}

impl EnergyFit<'_> {
    fn natural(&self, x: &Vector6<f64>) -> Vector6<f64> {
        Vector6::new(x[0] * self.scale, x[1] + self.k_start.ln(), x[2], x[3], x[4] * self.scale, x[5])
    }

    /// a and q by weighted linear least squares, the other four held.
    fn with_linear_start(mut self, k_factor: f64, n: f64, alpha: f64, beta: f64) -> Self {
        let shape = Vector6::new(0.0, (self.k_start * k_factor).ln(), n.ln(), alpha.ln(), 0.0, beta.ln());
        let count = self.points.len();
        let mut design = DMatrix::<f64>::zeros(count, 2);
        let mut target = DVector::<f64>::zeros(count);
        for (row, point) in self.points.iter().enumerate() {
            let (crowbar, slopes) = model(&shape, point.ramp, point.output_slew);
            let bound = self.bounds[row];
            design[(row, 0)] = self.scale / bound;
            design[(row, 1)] = slopes[4] * self.scale / bound;
            target[row] = (point.energy - crowbar) / bound;
        }
        let linear = design
            .svd(true, true)
            .solve(&target, 1e-9)
            .ok()
            .filter(|solution| solution.iter().all(|v| v.is_finite()))
            .unwrap_or_else(|| DVector::zeros(2));
        self.x = Vector6::new(linear[0], k_factor.ln(), n.ln(), alpha.ln(), linear[1], beta.ln());
        self
    }

    fn surrogate(&self, slew: &SlewSpline) -> Result<Surrogate> {
        let x = self.natural(&self.x);
        let surrogate = Surrogate {
            a: x[0],
            k: x[1].exp(),
            n: x[2].exp(),
            alpha: x[3].exp(),
            q: x[4],
            beta: x[5].exp(),
            slew: slew.clone(),
        };
        let positive = [surrogate.k, surrogate.n, surrogate.alpha, surrogate.beta];
        let signed = [surrogate.a, surrogate.q];
        if signed.iter().any(|v| !v.is_finite()) || positive.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
            bail!(
                "parameters left the range of f64 (a {:e}, k {:e}, n {:e}, alpha {:e}, q {:e}, beta {:e})",
                signed[0], positive[0], positive[1], positive[2], signed[1], positive[3]
            );
        }
        Ok(surrogate)
    }
}

impl LeastSquaresProblem<f64, Dyn, U6> for EnergyFit<'_> {
    type ResidualStorage = Owned<f64, Dyn>;
    type JacobianStorage = Owned<f64, Dyn, U6>;
    type ParameterStorage = Owned<f64, U6>;

    fn set_params(&mut self, x: &Vector6<f64>) {
        self.x = *x;
    }

    fn params(&self) -> Vector6<f64> {
        self.x
    }

    fn residuals(&self) -> Option<DVector<f64>> {
        let x = self.natural(&self.x);
        let residuals = self.points.iter().zip(&self.bounds).map(|(point, bound)| {
            let (energy, _) = model(&x, point.ramp, point.output_slew);
            (energy - point.energy) / bound
        });
        Some(DVector::from_iterator(self.points.len(), residuals))
    }

    fn jacobian(&self) -> Option<OMatrix<f64, Dyn, U6>> {
        let x = self.natural(&self.x);
        let mut jacobian = OMatrix::<f64, Dyn, U6>::zeros(self.points.len());
        for (row, (point, bound)) in self.points.iter().zip(&self.bounds).enumerate() {
            let (_, slopes) = model(&x, point.ramp, point.output_slew);
            for (column, slope) in slopes.iter().enumerate() {
                let chain = if column == 0 || column == 4 { self.scale } else { 1.0 };
                jacobian[(row, column)] = slope * chain / bound;
            }
        }
        Some(jacobian)
    }
}

/// Fits the surrogate to the toggles of one input event. `k_start` is the crowbar-law
/// energy per unit ramp time (J/s) of the switching devices.
pub fn fit(points: &[FitPoint], k_start: f64) -> Result<Surrogate> {
    check_points(points, FIT_POINTS)?;
    if !(k_start.is_finite() && k_start > 0.0) {
        bail!("crowbar start {k_start:e} J/s is not a positive number");
    }
    let slew = SlewSpline::through(points)?;
    let bounds: Vec<f64> = points.iter().map(|p| energy_bound(p.energy)).collect();
    let scale = points.iter().map(|p| p.energy.abs()).fold(ENERGY_BOUND_FLOOR, f64::max);

    // Fixed starts, least cost kept
    let mut best: Option<(f64, Surrogate)> = None;
    let mut failures: BTreeMap<String, usize> = BTreeMap::new();
    for k_factor in START_K_FACTORS {
        for n in START_EXPONENTS {
            for alpha in START_ALPHAS {
                for beta in START_BETAS {
                    let problem = EnergyFit { points, bounds: bounds.clone(), scale, k_start, x: Vector6::zeros() }
                        .with_linear_start(k_factor, n, alpha, beta);
                    let (problem, report) = LevenbergMarquardt::new().minimize(problem);
                    let cost = report.objective_function;
                    if !report.termination.was_successful() {
                        *failures.entry(format!("{:?}", report.termination)).or_default() += 1;
                        continue;
                    }
                    if !cost.is_finite() {
                        *failures.entry(format!("cost {cost:e}")).or_default() += 1;
                        continue;
                    }
                    let surrogate = match problem.surrogate(&slew) {
                        Ok(surrogate) => surrogate,
                        Err(error) => {
                            *failures.entry(error.to_string()).or_default() += 1;
                            continue;
                        }
                    };
                    if best.as_ref().is_none_or(|(least, _)| cost < *least) {
                        best = Some((cost, surrogate));
                    }
                }
            }
        }
    }

    let Some((_, surrogate)) = best else {
        let reasons: Vec<String> = failures.iter().map(|(reason, count)| format!("{count} x {reason}")).collect();
        bail!("energy fit converged from none of its starts ({})", reasons.join("; "));
    };
    for point in points {
        surrogate.energy(point.ramp, point.load)?;
    }
    Ok(surrogate)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Midpoint sum of the lesser square-law current over the ramp.
    fn integrated(beta_n: f64, vt_n: f64, beta_p: f64, vt_p: f64, vdd: f64, ramp: f64) -> f64 {
        let steps = 200_000;
        let mut sum = 0.0;
        for step in 0..steps {
            let v = (step as f64 + 0.5) / steps as f64 * vdd;
            let pull_down = 0.5 * beta_n * (v - vt_n).max(0.0).powi(2);
            let pull_up = 0.5 * beta_p * (vdd - v - vt_p).max(0.0).powi(2);
            sum += pull_down.min(pull_up) * vdd / steps as f64;
        }
        ramp * sum
    }

    #[test]
    fn equal_pair_is_the_lecture_inverter() {
        let pair = crowbar_energy_of_pair(400e-6, 0.5, 400e-6, 0.5, 2.0, 100e-12);
        let lecture = crowbar_energy(200e-6, 2.0, 2.0, 0.5, 100e-12);
        assert!((pair / lecture - 1.0).abs() < 1e-12, "{pair:e} J against {lecture:e} J");
    }

    #[test]
    fn unequal_pair_matches_the_integral_in_both_orders() {
        for (beta_n, vt_n, beta_p, vt_p) in [(3.5e-3, 0.66, 3.3e-3, 0.79), (3.3e-3, 0.79, 3.5e-3, 0.66)] {
            let closed = crowbar_energy_of_pair(beta_n, vt_n, beta_p, vt_p, 1.8, 2.5e-9);
            let summed = integrated(beta_n, vt_n, beta_p, vt_p, 1.8, 2.5e-9);
            assert!((closed / summed - 1.0).abs() < 1e-6, "{closed:e} J against {summed:e} J");
        }
    }

    #[test]
    fn thresholds_past_the_supply_draw_nothing() {
        assert_eq!(crowbar_energy_of_pair(1e-3, 0.9, 1e-3, 0.9, 1.8, 1e-9), 0.0);
        assert_eq!(crowbar_energy_of_pair(1e-3, 1.0, 1e-3, 0.9, 1.8, 1e-9), 0.0);
    }
}

// ----------------------------------------------------------------------------
// Forms per class of events
// ----------------------------------------------------------------------------

pub const FORMS: &str = include_str!("../../models/forms.txt");

/// The form of Section 5.1 of the plan
pub const CROWBAR_COUPLING: &str = "crowbar-coupling";
/// The stage model of Section 5.4
pub const STAGE_MODEL: &str = "stage-model";

/// Form named for `class` in the committed forms file. A class that is missing, a form that
/// is not built or a line without its evidence fails.
pub fn form_of(forms: &str, class: &str) -> Result<String> {
    let mut found = None;
    for (number, line) in forms.lines().enumerate() {
        let text = line.trim();
        if text.is_empty() || text.starts_with('#') {
            continue;
        }
        let mut words = text.split_whitespace();
        let (Some(name), Some(form), Some(_evidence)) = (words.next(), words.next(), words.next()) else {
            bail!("forms line {}: expected a class, a form and the evidence: `{text}`", number + 1);
        };
        if form != CROWBAR_COUPLING && form != STAGE_MODEL {
            bail!("forms line {}: form `{form}` of class {name} is not built", number + 1);
        }
        if name == class {
            if found.is_some() {
                bail!("forms line {}: class {class} is given twice", number + 1);
            }
            found = Some(form.to_string());
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("the forms file names no form for class {class}"))
}

#[cfg(test)]
mod form_tests {
    use super::*;

    #[test]
    fn committed_file_names_a_built_form_for_every_class() {
        for class in crate::models::stage_study::CLASSES {
            let form = form_of(FORMS, class).unwrap();
            assert!(form == CROWBAR_COUPLING || form == STAGE_MODEL, "{class}: {form}");
        }
    }

    #[test]
    fn missing_unknown_or_garbled_lines_fail() {
        assert!(form_of("# nothing\n", "combinational").is_err());
        assert!(form_of("combinational stage-table chosen on S1\n", "combinational").is_err());
        assert_eq!(form_of("combinational stage-model chosen on S1\n", "combinational").unwrap(), STAGE_MODEL);
        assert!(form_of("combinational crowbar-coupling\n", "combinational").is_err());
        let twice = "combinational crowbar-coupling a\ncombinational crowbar-coupling b\n";
        assert!(form_of(twice, "combinational").is_err());
        assert!(form_of("enable crowbar-coupling evidence\n", "combinational").is_err());
    }
}
