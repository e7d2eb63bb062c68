// ============================================================================
// simulation/mod.rs : logic, points, testbenches, ngspice runs and measurements
// ============================================================================

pub mod deck;
pub mod devices;
pub mod direct;
pub mod event_bench;
pub mod logic;
pub mod logic_run;
pub mod measure;
pub mod netlist;
pub mod ngspice;
pub mod plan;
pub mod refine;
pub mod setup;
