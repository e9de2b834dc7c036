pub mod circuit;
pub mod design;
pub mod layout;
pub mod lef;
pub mod stage_file;
