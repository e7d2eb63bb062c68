// ============================================================================
// lib.rs : Ebbwatt crate root
// ============================================================================

pub mod deck;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod ngspice;
pub mod plan;
pub mod report;
pub mod surrogate;
pub mod verify;
