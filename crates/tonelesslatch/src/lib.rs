pub mod circuit;
pub mod design;
pub mod layout;
pub mod lef;
