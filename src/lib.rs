// ============================================================================
// lib.rs : Ebbwatt crate root
// ============================================================================

pub mod builder;
pub mod cell_run;
pub mod deck;
pub mod devices;
pub mod event_bench;
pub mod histogram;
pub mod interpolate;
pub mod kit;
pub mod liberty;
pub mod liberty_reader;
pub mod logic;
pub mod logic_run;
pub mod measure;
pub mod netlist;
pub mod ngspice;
pub mod pairs;
pub mod pending;
pub mod plan;
pub mod refine;
pub mod report;
pub mod setup;
pub mod stage;
pub mod stage_dc;
pub mod stage_report;
pub mod stage_study;
pub mod surrogate;
pub mod surrogate_fit;
pub mod tables;
pub mod timing;
pub mod verify;
pub mod written;
