// ============================================================================
// kit/mod.rs : kit files, Liberty header and index grids
// ============================================================================

pub mod files;
pub mod grids;
pub mod header;
pub mod interpolate;
pub mod liberty_reader;
