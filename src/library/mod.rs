// ============================================================================
// library/mod.rs : cell models, timing tables and the Liberty writer
// ============================================================================

pub mod builder;
pub mod cell_run;
pub mod liberty;
pub mod timing;
