// ============================================================================
// verification/mod.rs : direct runs, gates, reports and the pending list
// ============================================================================

pub mod histogram;
pub mod pending;
pub mod report;
pub mod stage_report;
pub mod verify;
pub mod written;
