use crate::design::{Comparator, Mos, Resistor};

pub const PORTS: [&str; 8] = ["VDD", "VSS", "CLK", "INP", "INN", "IBIAS", "OUTP", "OUTN"];
pub const CELL: &str = "comparator";

/// What a port carries, for the views that mark their pins.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Power,
    Ground,
    Input,
    Output,
}

pub fn role(port: &str) -> Option<Role> {
    match port {
        "VDD" => Some(Role::Power),
        "VSS" => Some(Role::Ground),
        "CLK" | "INP" | "INN" | "IBIAS" => Some(Role::Input),
        "OUTP" | "OUTN" => Some(Role::Output),
        _ => None,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Mos(Mos),
    Res(Resistor),
}

/// A device of the comparator with its nets (MOS: d g s b; resistor: r0 r1 sub).
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub kind: Kind,
    pub nets: Vec<&'static str>,
}

impl Device {
    fn mos(name: &'static str, mos: Mos, d: &'static str, g: &'static str, s: &'static str) -> Device {
        let body = if mos.model.is_pmos() { "VDD" } else { "VSS" };
        Device { name, kind: Kind::Mos(mos), nets: vec![d, g, s, body] }
    }

    pub fn is_pmos(&self) -> bool {
        matches!(&self.kind, Kind::Mos(mos) if mos.model.is_pmos())
    }
}

impl Comparator {
    /// Every device of the cell, in the order of the device table.
    pub fn devices(&self) -> Vec<Device> {
        let preamp = &self.preamp;
        let latch = &self.latch;
        let outputs = &self.outputs;
        let mut tail = preamp.bias;
        tail.fingers = preamp.tail_copies;
        let load = |name, net| Device { name, kind: Kind::Res(preamp.load), nets: vec!["VDD", net, "VSS"] };
        vec![
            Device::mos("M1", preamp.input_pair, "pre_n", "INP", "tail"),
            Device::mos("M2", preamp.input_pair, "pre_p", "INN", "tail"),
            Device::mos("M3", tail, "tail", "IBIAS", "VSS"),
            Device::mos("M4", preamp.bias, "IBIAS", "IBIAS", "VSS"),
            Device::mos("M5", latch.input_pair, "p", "pre_p", "ltail"),
            Device::mos("M6", latch.input_pair, "q", "pre_n", "ltail"),
            Device::mos("M7", latch.tail, "ltail", "CLK", "VSS"),
            Device::mos("M8", latch.nmos_pair, "x", "y", "p"),
            Device::mos("M9", latch.nmos_pair, "y", "x", "q"),
            Device::mos("M10", latch.pmos_pair, "x", "y", "VDD"),
            Device::mos("M11", latch.pmos_pair, "y", "x", "VDD"),
            Device::mos("M12", latch.reset, "x", "CLK", "VDD"),
            Device::mos("M13", latch.reset, "y", "CLK", "VDD"),
            Device::mos("M14", latch.reset, "p", "CLK", "VDD"),
            Device::mos("M15", latch.reset, "q", "CLK", "VDD"),
            Device::mos("M16", outputs.nmos, "OUTP", "x", "VSS"),
            Device::mos("M17", outputs.pmos, "OUTP", "x", "VDD"),
            Device::mos("M18", outputs.nmos, "OUTN", "y", "VSS"),
            Device::mos("M19", outputs.pmos, "OUTN", "y", "VDD"),
            load("R1", "pre_n"),
            load("R2", "pre_p"),
            Device::mos("C1", preamp.band_limit, "VSS", "pre_n", "VSS"),
            Device::mos("C2", preamp.band_limit, "VSS", "pre_p", "VSS"),
        ]
    }
}

pub fn format_um(value: f64) -> String {
    let text = format!("{:.3}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

fn format_fine(value: f64) -> String {
    let text = format!("{:.4}", value);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Widths of a diffusion strip at the end of a segment and between two gates, in nm.
pub const SD_END: i64 = 310;
pub const SD_MID: i64 = 330;

/// How the layout lays a device's fingers, which sets the area of its drain and source strips.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arrangement {
    /// one diffusion with a source at each end
    Plain,
    /// two diffusions of about half the fingers each, sources at the ends
    Split,
    /// a matched pair interleaved in mirrored halves; drains at the row ends, sources shared
    Interleaved,
}

pub fn arrangement(name: &str) -> Arrangement {
    match name {
        "M1" | "M2" | "M5" | "M6" => Arrangement::Interleaved,
        "M3" => Arrangement::Split,
        _ => Arrangement::Plain,
    }
}

/// Drain and source strips of one diffusion of `fingers` with sources at the ends, as counts of
/// end and middle strips.
fn plain_strips(fingers: u32) -> ([f64; 2], [f64; 2]) {
    let mut drain = [0.0; 2];
    let mut source = [0.0; 2];
    for region in 0..=fingers {
        let kind = if region == 0 || region == fingers { 0 } else { 1 };
        if region % 2 == 1 {
            drain[kind] += 1.0;
        } else {
            source[kind] += 1.0;
        }
    }
    (drain, source)
}

/// Junction area and perimeter of one finger (ad, pd, as, ps in um and um2), averaged over the
/// fingers as the layout draws them, so that `m` gives the drawn totals. A strip shared by the two
/// devices of an interleaved pair counts half to each.
pub fn junctions(mos: &Mos, arrangement: Arrangement) -> [f64; 4] {
    let fingers = mos.fingers;
    let (drain, source) = match arrangement {
        Arrangement::Plain => plain_strips(fingers),
        Arrangement::Split => {
            let (d0, s0) = plain_strips(fingers / 2);
            let (d1, s1) = plain_strips(fingers - fingers / 2);
            if fingers / 2 == 0 {
                (d1, s1)
            } else {
                ([d0[0] + d1[0], d0[1] + d1[1]], [s0[0] + s1[0], s0[1] + s1[1]])
            }
        }
        Arrangement::Interleaved => ([2.0, fingers as f64 / 2.0 - 1.0], [0.0, fingers as f64 / 2.0]),
    };
    let widths = [SD_END as f64 / 1000.0, SD_MID as f64 / 1000.0];
    let side = |counts: [f64; 2]| {
        let area: f64 = (0..2).map(|k| counts[k] * widths[k] * mos.w).sum();
        let perimeter: f64 = (0..2).map(|k| counts[k] * 2.0 * (widths[k] + mos.w)).sum();
        [area, perimeter]
    };
    let [ad, pd] = side(drain);
    let [area_s, ps] = side(source);
    [ad, pd, area_s, ps].map(|t| t / fingers as f64)
}

/// The schematic netlist, as `views/comparator.spice` holds it. `mult` goes with `m` because the
/// kit scales a device's mismatch by its `mult` alone, and a bare `m` gives the mismatch of one finger.
pub fn netlist(design: &Comparator) -> String {
    let mut out = String::new();
    out.push_str("* comparator: preamp and StrongARM latch on sky130\n");
    out.push_str("* generated by `tonelesslatch netlist` from designs/comparator.toml; do not edit\n\n");
    out.push_str(&format!(".subckt {} {}\n", CELL, PORTS.join(" ")));
    for device in design.devices() {
        let line = match &device.kind {
            Kind::Mos(mos) => {
                let [ad, pd, area_s, ps] = junctions(mos, arrangement(device.name));
                format!(
                    "X{} {} {} w={} l={} ad={} pd={} as={} ps={} mult={} m={}",
                    device.name,
                    device.nets.join(" "),
                    mos.model.kit_name(),
                    format_um(mos.w),
                    format_um(mos.l),
                    format_fine(ad),
                    format_fine(pd),
                    format_fine(area_s),
                    format_fine(ps),
                    mos.fingers,
                    mos.fingers
                )
            }
            Kind::Res(res) => format!(
                "X{} {} {} l={}",
                device.name,
                device.nets.join(" "),
                res.model.kit_name(),
                format_um(res.l)
            ),
        };
        out.push_str(&line);
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", CELL));
    out
}
