// ============================================================================
// surrogate.rs : slew spline and energy surrogate fits
// ============================================================================

use ebbwatt::models::surrogate::{self, FitPoint, SlewSpline, Surrogate};
use ebbwatt::simulation::measure::energy_bound;
use serde::Deserialize;
use std::path::Path;

// Share of the full swing between the 20% and 80% slew thresholds
const RAMP_SHARE: f64 = 0.6;

// Grid indices of the fit points
const FIT_INDICES: [usize; 3] = [0, 3, 6];

// Kit grid of clkinv_8, ramps in s and loads in F
const RAMPS: [f64; 3] = [1e-11 / RAMP_SHARE, 1.22e-10 / RAMP_SHARE, 1.5e-9 / RAMP_SHARE];
const LOADS: [f64; 3] = [5e-16, 2.63e-14, 1.38154e-12];

// Finding R3-1, light-load slew against the measured one
const LIGHT_LOAD_INDICES: [usize; 2] = [0, 1];
const SLEW_FACTOR: f64 = 1.5;

// ----------------------------------------------------------------------------
// Sweep cases
// ----------------------------------------------------------------------------

#[derive(Deserialize)]
struct Sweep {
    cell: String,
    events: Vec<SweepEvent>,
}

#[derive(Deserialize)]
struct SweepEvent {
    pin: String,
    when: String,
    points: Vec<SweepPoint>,
}

#[derive(Deserialize)]
struct SweepPoint {
    slew_index: usize,
    load_index: usize,
    slew: f64,
    load: f64,
    toggles: Vec<SweepToggle>,
}

#[derive(Deserialize)]
struct SweepToggle {
    input_rising: bool,
    output_slew: f64,
    internal_energy: f64,
}

fn sweep(cell: &str) -> Sweep {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/surrogate_{cell}_sweep.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

impl SweepPoint {
    fn fit_point(&self, toggle: usize) -> FitPoint {
        FitPoint {
            ramp: self.slew / RAMP_SHARE,
            load: self.load,
            energy: self.toggles[toggle].internal_energy,
            output_slew: self.toggles[toggle].output_slew,
        }
    }

    fn is_fit_point(&self) -> bool {
        FIT_INDICES.contains(&self.slew_index) && FIT_INDICES.contains(&self.load_index)
    }
}

fn fit_points(event: &SweepEvent, toggle: usize) -> Vec<FitPoint> {
    let points: Vec<FitPoint> = event.points.iter().filter(|p| p.is_fit_point()).map(|p| p.fit_point(toggle)).collect();
    assert_eq!(points.len(), 9, "fit points of pin {} when '{}'", event.pin, event.when);
    points
}

// ----------------------------------------------------------------------------
// Synthetic data
// ----------------------------------------------------------------------------

struct Truth {
    a: f64,
    k: f64,
    n: f64,
    alpha: f64,
    q: f64,
    beta: f64,
}

impl Truth {
    fn energy(&self, ramp: f64, output_slew: f64) -> f64 {
        let x = self.alpha * ramp / output_slew;
        let cut = x.powf(self.n) / (1.0 + x.powf(self.n));
        self.a + self.k * ramp * cut + self.q / (1.0 + self.beta * ramp / output_slew)
    }
}

/// A made-up output slew that grows with both ramp and load.
fn made_up_slew(ramp: f64, load: f64) -> f64 {
    3e-12 + (0.3 * ramp).hypot(850.0 * load)
}

fn synthetic_points(truth: &Truth) -> Vec<FitPoint> {
    let mut points = Vec::new();
    for ramp in RAMPS {
        for load in LOADS {
            let output_slew = made_up_slew(ramp, load);
            points.push(FitPoint { ramp, load, energy: truth.energy(ramp, output_slew), output_slew });
        }
    }
    points
}

fn parameters(surrogate: &Surrogate) -> [(&'static str, f64); 6] {
    [
        ("a", surrogate.a),
        ("k", surrogate.k),
        ("n", surrogate.n),
        ("alpha", surrogate.alpha),
        ("q", surrogate.q),
        ("beta", surrogate.beta),
    ]
}

// ----------------------------------------------------------------------------
// Fit on known parameters
// ----------------------------------------------------------------------------

#[test]
fn fit_recovers_known_parameters() {
    let truth = Truth { a: -20e-15, k: 6e-6, n: 2.0, alpha: 0.5, q: 8e-15, beta: 0.3 };
    let points = synthetic_points(&truth);
    let surrogate = surrogate::fit(&points, 4e-6).unwrap();

    let expected = [truth.a, truth.k, truth.n, truth.alpha, truth.q, truth.beta];
    for ((name, got), want) in parameters(&surrogate).into_iter().zip(expected) {
        assert!((got / want - 1.0).abs() < 1e-6, "{name} fitted {got:e} against {want:e}");
    }
    for point in &points {
        let predicted = surrogate.energy(point.ramp, point.load).unwrap();
        assert!(
            (predicted - point.energy).abs() < 1e-3 * energy_bound(point.energy),
            "at {:e} s, {:e} F the fit gives {predicted:e} J against {:e} J",
            point.ramp,
            point.load,
            point.energy
        );
    }
}

// ----------------------------------------------------------------------------
// Slew spline
// ----------------------------------------------------------------------------

#[test]
fn spline_is_exact_at_nodes_and_positive_between() {
    let truth = Truth { a: 0.0, k: 1e-6, n: 1.0, alpha: 1.0, q: 0.0, beta: 1.0 };
    let points = synthetic_points(&truth);
    let spline = SlewSpline::through(&points).unwrap();

    for point in &points {
        let slew = spline.output_slew(point.ramp, point.load).unwrap();
        assert!((slew / point.output_slew - 1.0).abs() < 1e-9, "node slew {slew:e} s against {:e} s", point.output_slew);
    }

    // Half a span past the nodes on every side
    let steps = 40;
    let (ramp_low, ramp_high) = (RAMPS[0].ln(), RAMPS[2].ln());
    let (load_low, load_high) = (LOADS[0].ln(), LOADS[2].ln());
    for i in 0..=steps {
        for j in 0..=steps {
            let ramp_share = -0.5 + 2.0 * i as f64 / steps as f64;
            let load_share = -0.5 + 2.0 * j as f64 / steps as f64;
            let ramp = (ramp_low + ramp_share * (ramp_high - ramp_low)).exp();
            let load = (load_low + load_share * (load_high - load_low)).exp();
            let slew = spline.output_slew(ramp, load).unwrap();
            assert!(slew.is_finite() && slew > 0.0, "slew {slew:e} s at {ramp:e} s, {load:e} F");
        }
    }
}

#[test]
fn clkinv_8_light_load_slews_follow_the_sweep() {
    let sweep = sweep("clkinv_8");
    let event = &sweep.events[0];
    for toggle in 0..2 {
        let spline = SlewSpline::through(&fit_points(event, toggle)).unwrap();
        let mut worst = 1.0f64;
        for point in event.points.iter().filter(|p| LIGHT_LOAD_INDICES.contains(&p.load_index)) {
            let measured = point.toggles[toggle].output_slew;
            let slew = spline.output_slew(point.slew / RAMP_SHARE, point.load).unwrap();
            worst = worst.max(slew / measured).max(measured / slew);
            assert!(
                slew > 0.0 && slew < SLEW_FACTOR * measured && measured < SLEW_FACTOR * slew,
                "{} input rising {}, slew {} load {}: spline {slew:e} s against measured {measured:e} s",
                sweep.cell,
                point.toggles[toggle].input_rising,
                point.slew_index,
                point.load_index
            );
        }
        println!("{} input rising {}: worst light-load slew ratio {worst:.3}", sweep.cell, toggle == 0);
    }
}

// ----------------------------------------------------------------------------
// Parameter signs and refusals
// ----------------------------------------------------------------------------

#[test]
fn energy_falling_with_ramp_keeps_parameters_positive() {
    let mut points = Vec::new();
    for ramp in RAMPS {
        for load in LOADS {
            let energy = 40e-15 * (-ramp / 0.5e-9).exp() + 0.2 * 1.8 * 1.8 * load.min(1e-14);
            points.push(FitPoint { ramp, load, energy, output_slew: made_up_slew(ramp, load) });
        }
    }
    match surrogate::fit(&points, 6e-6) {
        Ok(surrogate) => {
            println!("falling energy fitted with {:?}", parameters(&surrogate));
            for (name, value) in parameters(&surrogate).into_iter().filter(|(name, _)| !matches!(*name, "a" | "q")) {
                assert!(value.is_finite() && value > 0.0, "{name} fitted {value:e}, expected a positive number");
            }
        }
        Err(error) => println!("falling energy refused: {error:#}"),
    }
}

#[test]
fn bad_point_sets_are_refused() {
    let truth = Truth { a: -20e-15, k: 6e-6, n: 2.0, alpha: 0.5, q: 8e-15, beta: 0.3 };
    let points = synthetic_points(&truth);

    let short = surrogate::fit(&points[..8], 6e-6);
    assert!(short.is_err(), "eight points gave {short:?}");

    let mut not_a_number = points.clone();
    not_a_number[4].energy = f64::NAN;
    let result = surrogate::fit(&not_a_number, 6e-6);
    assert!(result.is_err(), "a NaN energy gave {result:?}");

    let mut zero_slew = points.clone();
    zero_slew[2].output_slew = 0.0;
    let result = surrogate::fit(&zero_slew, 6e-6);
    assert!(result.is_err(), "a zero output slew gave {result:?}");
}

#[test]
fn start_that_is_not_a_positive_number_is_refused() {
    let truth = Truth { a: -20e-15, k: 6e-6, n: 2.0, alpha: 0.5, q: 8e-15, beta: 0.3 };
    let points = synthetic_points(&truth);
    for start in [0.0, -0.0, -6e-6, f64::NAN, f64::INFINITY] {
        let error = format!("{:#}", surrogate::fit(&points, start).unwrap_err());
        assert!(error.contains("crowbar start"), "start {start:e}: {error}");
    }
}
