use serde::{Deserialize, Serialize};
use std::fmt;
use std::path::Path;

pub const KIT: &str = "sky130";
pub const MIN_FINGER_UM: f64 = 0.42;
pub const MIN_LOAD_AREA_UM2: f64 = 11.0;
pub const INPUT_PAIR_FINGERS: u32 = 4;
pub const MIN_LENGTH_UM: f64 = 0.15;
pub const MIN_LVT_PMOS_LENGTH_UM: f64 = 0.35;
pub const MAX_LENGTH_UM: f64 = 20.0;
pub const MAX_FINGER_UM: f64 = 100.0;

#[derive(Debug)]
pub struct DesignError(pub String);

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DesignError {}

fn fail<T>(message: String) -> Result<T, DesignError> {
    Err(DesignError(message))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum MosModel {
    #[serde(rename = "nfet_01v8")]
    Nfet,
    #[serde(rename = "nfet_01v8_lvt")]
    NfetLvt,
    #[serde(rename = "pfet_01v8")]
    Pfet,
    #[serde(rename = "pfet_01v8_lvt")]
    PfetLvt,
}

impl MosModel {
    pub fn kit_name(self) -> &'static str {
        match self {
            MosModel::Nfet => "sky130_fd_pr__nfet_01v8",
            MosModel::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            MosModel::Pfet => "sky130_fd_pr__pfet_01v8",
            MosModel::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    pub fn is_pmos(self) -> bool {
        matches!(self, MosModel::Pfet | MosModel::PfetLvt)
    }

    pub fn is_lvt(self) -> bool {
        matches!(self, MosModel::NfetLvt | MosModel::PfetLvt)
    }

    /// The shortest length the kit bins; pfet_01v8_lvt starts at 0.35 um.
    pub fn min_length(self) -> f64 {
        match self {
            MosModel::PfetLvt => MIN_LVT_PMOS_LENGTH_UM,
            _ => MIN_LENGTH_UM,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum ResModel {
    #[serde(rename = "res_xhigh_po_0p69")]
    XhighPo0p69,
    #[serde(rename = "res_xhigh_po_1p41")]
    XhighPo1p41,
    #[serde(rename = "res_xhigh_po_2p85")]
    XhighPo2p85,
}

impl ResModel {
    pub fn kit_name(self) -> &'static str {
        match self {
            ResModel::XhighPo0p69 => "sky130_fd_pr__res_xhigh_po_0p69",
            ResModel::XhighPo1p41 => "sky130_fd_pr__res_xhigh_po_1p41",
            ResModel::XhighPo2p85 => "sky130_fd_pr__res_xhigh_po_2p85",
        }
    }

    pub fn width(self) -> f64 {
        match self {
            ResModel::XhighPo0p69 => 0.69,
            ResModel::XhighPo1p41 => 1.41,
            ResModel::XhighPo2p85 => 2.85,
        }
    }
}

/// One transistor: `w` is the width of one finger, both in um.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub model: MosModel,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
}


#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub model: ResModel,
    pub l: f64,
}

impl Resistor {
    pub fn area(&self) -> f64 {
        self.model.width() * self.l
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Preamp {
    pub input_pair: Mos,
    pub bias: Mos,
    pub tail_copies: u32,
    pub load: Resistor,
    pub band_limit: Mos,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Latch {
    pub input_pair: Mos,
    pub tail: Mos,
    pub nmos_pair: Mos,
    pub pmos_pair: Mos,
    pub reset: Mos,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputStage {
    pub nmos: Mos,
    pub pmos: Mos,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub kit: String,
    pub preamp: Preamp,
    pub latch: Latch,
    pub outputs: OutputStage,
}

impl Comparator {
    pub fn load(path: &Path) -> Result<Comparator, DesignError> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) => return fail(format!("cannot read design file {}: {}", path.display(), error)),
        };
        Comparator::parse(&text).map_err(|error| DesignError(format!("{}: {}", path.display(), error)))
    }

    pub fn parse(text: &str) -> Result<Comparator, DesignError> {
        let design: Comparator = match toml::from_str(text) {
            Ok(design) => design,
            Err(error) => return fail(format!("not a comparator description: {}", error.message())),
        };
        design.check()?;
        Ok(design)
    }


    pub fn check(&self) -> Result<(), DesignError> {
        if self.kit != KIT {
            return fail(format!("unknown kit '{}': only '{}' is supported", self.kit, KIT));
        }

        let roles: [(&str, &Mos, MosModel); 10] = [
            ("preamp.input_pair (M1, M2)", &self.preamp.input_pair, MosModel::NfetLvt),
            ("preamp.bias (M4)", &self.preamp.bias, MosModel::Nfet),
            ("preamp.band_limit (C1, C2)", &self.preamp.band_limit, MosModel::Nfet),
            ("latch.input_pair (M5, M6)", &self.latch.input_pair, MosModel::Nfet),
            ("latch.tail (M7)", &self.latch.tail, MosModel::Nfet),
            ("latch.nmos_pair (M8, M9)", &self.latch.nmos_pair, MosModel::NfetLvt),
            ("latch.pmos_pair (M10, M11)", &self.latch.pmos_pair, MosModel::PfetLvt),
            ("latch.reset (M12 to M15)", &self.latch.reset, MosModel::Pfet),
            ("outputs.nmos (M16, M18)", &self.outputs.nmos, MosModel::Nfet),
            ("outputs.pmos (M17, M19)", &self.outputs.pmos, MosModel::Pfet),
        ];
        for (role, mos, model) in roles {
            check_mos(role, mos, model)?;
        }

        if self.preamp.tail_copies < 1 {
            return fail("preamp.tail_copies (M3) must be at least 1".to_string());
        }

        let load = &self.preamp.load;
        if !(load.l.is_finite() && load.l > 0.0) {
            return fail(format!("preamp.load (R1, R2) length {} um is not a length", load.l));
        }
        if !on_grid(load.l) {
            return fail(format!("preamp.load (R1, R2) length {} um is off the 5 nm grid", load.l));
        }
        if load.area() < MIN_LOAD_AREA_UM2 - 1e-9 {
            return fail(format!(
                "preamp.load (R1, R2) is {:.3} um2; each load must be at least {} um2",
                load.area(),
                MIN_LOAD_AREA_UM2
            ));
        }
        Ok(())
    }

    /// Finger counts that the committed sizing must keep. They are not part of `check`,
    /// because a planted fault draws the quartered latch, which breaks them on purpose.
    pub fn check_finger_rules(&self) -> Result<(), DesignError> {
        if self.preamp.input_pair.fingers != INPUT_PAIR_FINGERS {
            return fail(format!(
                "preamp.input_pair (M1, M2) has {} fingers a side; it must have {}",
                self.preamp.input_pair.fingers, INPUT_PAIR_FINGERS
            ));
        }
        if self.preamp.bias.fingers != 1 {
            return fail(format!(
                "preamp.bias (M4) is one unit finger; {} fingers given",
                self.preamp.bias.fingers
            ));
        }
        for (role, mos) in [
            ("latch.input_pair (M5, M6)", &self.latch.input_pair),
            ("latch.nmos_pair (M8, M9)", &self.latch.nmos_pair),
            ("latch.pmos_pair (M10, M11)", &self.latch.pmos_pair),
        ] {
            if mos.fingers % 4 != 0 {
                return fail(format!("{} has {} fingers; the count must be a multiple of 4", role, mos.fingers));
            }
        }
        if self.latch.tail.fingers % 2 != 0 {
            return fail(format!("latch.tail (M7) has {} fingers; it sits on the axis and takes an even count", self.latch.tail.fingers));
        }
        Ok(())
    }
}

fn check_mos(role: &str, mos: &Mos, model: MosModel) -> Result<(), DesignError> {
    if mos.model != model {
        return fail(format!(
            "{} must be {}, not {}",
            role,
            model.kit_name(),
            mos.model.kit_name()
        ));
    }
    if !mos.w.is_finite() || mos.w < MIN_FINGER_UM - 1e-9 {
        return fail(format!(
            "{} finger width {} um is below {} um, where the kit has no model bin",
            role, mos.w, MIN_FINGER_UM
        ));
    }
    if mos.w > MAX_FINGER_UM {
        return fail(format!("{} finger width {} um is above {} um", role, mos.w, MAX_FINGER_UM));
    }
    let shortest = mos.model.min_length();
    if !mos.l.is_finite() || mos.l < shortest - 1e-9 || mos.l > MAX_LENGTH_UM {
        return fail(format!(
            "{} length {} um is outside {} to {} um, the lengths that {} has",
            role,
            mos.l,
            shortest,
            MAX_LENGTH_UM,
            mos.model.kit_name()
        ));
    }
    if mos.fingers < 1 {
        return fail(format!("{} has no fingers", role));
    }
    if !on_grid(mos.w) || !on_grid(mos.l) {
        return fail(format!("{} size {} x {} um is off the 5 nm grid", role, mos.w, mos.l));
    }
    Ok(())
}

pub fn on_grid(value: f64) -> bool {
    let steps = value / 0.005;
    (steps - steps.round()).abs() < 1e-6
}
