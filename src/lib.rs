// ============================================================================
// lib.rs : Ebbwatt crate root
// ============================================================================

pub mod kit;
pub mod library;
pub mod models;
pub mod simulation;
pub mod verification;
