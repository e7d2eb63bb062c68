// ============================================================================
// verification/mod.rs : direct runs, gates, reports and the pending list
// ============================================================================

pub mod compare;
pub mod gate_netlist;
pub mod histogram;
pub mod kit_energy;
pub mod leakage;
pub mod mapping;
pub mod nine_report;
pub mod paths;
pub mod pending;
pub mod power_check;
pub mod report;
pub mod stage_report;
pub mod verify;
pub mod written;
