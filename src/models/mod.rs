// ============================================================================
// models/mod.rs : surrogate, stage model and meter-pair split
// ============================================================================

pub mod energy_tables;
pub mod pairs;
pub mod stage;
pub mod stage_dc;
pub mod stage_study;
pub mod surrogate;
pub mod surrogate_fit;
