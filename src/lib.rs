pub mod ibis;
pub mod measure;
pub mod model;
pub mod pick;
pub mod raw;
pub mod solve;
pub mod superpose;
pub mod playback;
