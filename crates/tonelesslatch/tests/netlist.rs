use std::collections::BTreeMap;
use std::path::Path;
use tonelesslatch::circuit::netlist;
use tonelesslatch::design::{Comparator, Mos};

fn design() -> Comparator {
    Comparator::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../designs/comparator.toml")).expect("design")
}

/// instance name to (model, parameters) as the netlist gives them
fn instances(text: &str) -> BTreeMap<String, (Vec<String>, String, BTreeMap<String, f64>)> {
    let mut found = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let split = words.iter().position(|w| w.contains('=')).expect("parameters");
        let params = words[split..]
            .iter()
            .map(|w| {
                let (key, value) = w.split_once('=').unwrap();
                (key.to_string(), value.parse::<f64>().expect("number"))
            })
            .collect();
        let nets = words[1..split - 1].iter().map(|s| s.to_string()).collect();
        let old = found.insert(words[0].to_string(), (nets, words[split - 1].to_string(), params));
        assert!(old.is_none(), "{} twice", words[0]);
    }
    found
}

fn same(params: &BTreeMap<String, f64>, mos: &Mos, fingers: u32) -> bool {
    (params["w"] - mos.w).abs() < 1e-9 && (params["l"] - mos.l).abs() < 1e-9 && params["m"] == fingers as f64
}

#[test]
fn subcircuit_has_ports_in_order() {
    let text = netlist(&design());
    let line = text.lines().find(|l| l.starts_with(".subckt")).expect("subckt line");
    assert_eq!(line, ".subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN");
    assert!(text.lines().any(|l| l == ".ends comparator"));
}

#[test]
fn every_device_has_the_design_size() {
    let design = design();
    let found = instances(&netlist(&design));
    let p = &design.preamp;
    let l = &design.latch;
    let o = &design.outputs;
    let table: Vec<(&str, &str, &Mos, u32)> = vec![
        ("XM1", "sky130_fd_pr__nfet_01v8_lvt", &p.input_pair, p.input_pair.fingers),
        ("XM2", "sky130_fd_pr__nfet_01v8_lvt", &p.input_pair, p.input_pair.fingers),
        ("XM3", "sky130_fd_pr__nfet_01v8", &p.bias, p.tail_copies),
        ("XM4", "sky130_fd_pr__nfet_01v8", &p.bias, 1),
        ("XM5", "sky130_fd_pr__nfet_01v8", &l.input_pair, l.input_pair.fingers),
        ("XM6", "sky130_fd_pr__nfet_01v8", &l.input_pair, l.input_pair.fingers),
        ("XM7", "sky130_fd_pr__nfet_01v8", &l.tail, l.tail.fingers),
        ("XM8", "sky130_fd_pr__nfet_01v8_lvt", &l.nmos_pair, l.nmos_pair.fingers),
        ("XM9", "sky130_fd_pr__nfet_01v8_lvt", &l.nmos_pair, l.nmos_pair.fingers),
        ("XM10", "sky130_fd_pr__pfet_01v8_lvt", &l.pmos_pair, l.pmos_pair.fingers),
        ("XM11", "sky130_fd_pr__pfet_01v8_lvt", &l.pmos_pair, l.pmos_pair.fingers),
        ("XM12", "sky130_fd_pr__pfet_01v8", &l.reset, l.reset.fingers),
        ("XM13", "sky130_fd_pr__pfet_01v8", &l.reset, l.reset.fingers),
        ("XM14", "sky130_fd_pr__pfet_01v8", &l.reset, l.reset.fingers),
        ("XM15", "sky130_fd_pr__pfet_01v8", &l.reset, l.reset.fingers),
        ("XM16", "sky130_fd_pr__nfet_01v8", &o.nmos, o.nmos.fingers),
        ("XM17", "sky130_fd_pr__pfet_01v8", &o.pmos, o.pmos.fingers),
        ("XM18", "sky130_fd_pr__nfet_01v8", &o.nmos, o.nmos.fingers),
        ("XM19", "sky130_fd_pr__pfet_01v8", &o.pmos, o.pmos.fingers),
        ("XC1", "sky130_fd_pr__nfet_01v8", &p.band_limit, p.band_limit.fingers),
        ("XC2", "sky130_fd_pr__nfet_01v8", &p.band_limit, p.band_limit.fingers),
    ];
    for (name, model, mos, fingers) in &table {
        let (nets, found_model, params) = found.get(*name).unwrap_or_else(|| panic!("{} missing", name));
        assert_eq!(nets.len(), 4, "{}", name);
        assert_eq!(found_model, model, "{}", name);
        assert!(same(params, mos, *fingers), "{} has {:?}", name, params);
    }
    for name in ["XR1", "XR2"] {
        let (nets, model, params) = &found[name];
        assert_eq!(nets.len(), 3, "{}", name);
        assert_eq!(model, "sky130_fd_pr__res_xhigh_po_1p41");
        assert!((params["l"] - p.load.l).abs() < 1e-9);
    }
    assert_eq!(found.len(), table.len() + 2, "devices beyond the table");
}

#[test]
fn inputs_and_outputs_are_wired_with_the_right_sense() {
    let found = instances(&netlist(&design()));
    let nets = |name: &str| found[name].0.clone();
    assert_eq!(nets("XM1")[1], "INP");
    assert_eq!(nets("XM2")[1], "INN");
    assert_eq!(nets("XM5")[1], nets("XM2")[0], "M5 is driven by the output that rises with INP");
    assert_eq!(nets("XM8")[2], nets("XM5")[0]);
    assert_eq!(nets("XM16")[1], nets("XM8")[0], "OUTP inverts the side that M5 pulls down");
    assert_eq!(nets("XM16")[0], "OUTP");
    assert_eq!(nets("XM4")[0], "IBIAS");
    assert_eq!(nets("XM4")[1], "IBIAS");
}

#[test]
fn junctions_of_two_and_four_fingers() {
    use tonelesslatch::circuit::{junctions, Arrangement};
    use tonelesslatch::design::MosModel;

    // sources at both ends (0.31 um) and drains inside (0.33 um), as the layout draws them
    let two = Mos { model: MosModel::Pfet, w: 0.84, l: 0.15, fingers: 2 };
    let four = Mos { fingers: 4, ..two };
    let expected = [
        (two, [0.33 * 0.84 / 2.0, 2.0 * (0.33 + 0.84) / 2.0, 2.0 * 0.31 * 0.84 / 2.0, 4.0 * (0.31 + 0.84) / 2.0]),
        (
            four,
            [
                2.0 * 0.33 * 0.84 / 4.0,
                4.0 * (0.33 + 0.84) / 4.0,
                (2.0 * 0.31 + 0.33) * 0.84 / 4.0,
                (4.0 * (0.31 + 0.84) + 2.0 * (0.33 + 0.84)) / 4.0,
            ],
        ),
    ];
    for (mos, values) in expected {
        let found = junctions(&mos, Arrangement::Plain);
        for (name, (a, b)) in ["ad", "pd", "as", "ps"].iter().zip(found.iter().zip(values)) {
            assert!((a - b).abs() < 1e-12, "{} of {} fingers: {} against {}", name, mos.fingers, a, b);
        }
    }
}

#[test]
fn interleaved_pair_has_its_drains_at_the_row_ends() {
    use tonelesslatch::circuit::{junctions, Arrangement};
    use tonelesslatch::design::MosModel;

    // four fingers a side: drains on both ends of one half and one middle strip, sources shared
    let pair = Mos { model: MosModel::NfetLvt, w: 4.0, l: 0.3, fingers: 4 };
    let found = junctions(&pair, Arrangement::Interleaved);
    let expected = [(2.0 * 0.31 + 0.33) * 4.0 / 4.0, (4.0 * (0.31 + 4.0) + 2.0 * (0.33 + 4.0)) / 4.0, 2.0 * 0.33 * 4.0 / 4.0, 4.0 * (0.33 + 4.0) / 4.0];
    for (name, (a, b)) in ["ad", "pd", "as", "ps"].iter().zip(found.iter().zip(expected)) {
        assert!((a - b).abs() < 1e-12, "{}: {} against {}", name, a, b);
    }
}

#[test]
fn junctions_are_written_to_their_own_keys() {
    use tonelesslatch::circuit::{arrangement, junctions};

    let design = design();
    let found = instances(&netlist(&design));
    for (name, mos) in [("XM7", design.latch.tail), ("XM17", design.outputs.pmos), ("XM1", design.preamp.input_pair)] {
        let params = &found[name].2;
        let values = junctions(&mos, arrangement(&name[1..]));
        for (key, value) in ["ad", "pd", "as", "ps"].iter().zip(values) {
            assert!((params[*key] - value).abs() < 1e-4, "{} {} = {} against {}", name, key, params[*key], value);
        }
    }
}

#[test]
fn mismatch_area_follows_the_finger_count() {
    let found = instances(&netlist(&design()));
    for (name, (_, model, params)) in &found {
        if model.contains("fet") {
            assert!(params["m"] > 0.0, "{name} has no m");
            assert_eq!(params.get("mult"), Some(&params["m"]), "{name}: mult differs from m");
        }
    }
}

#[test]
fn every_port_has_one_role_and_no_other_name_has_one() {
    use tonelesslatch::circuit::{role, Role, PORTS};
    let roles: Vec<Role> = PORTS.iter().map(|port| role(port).expect("a role")).collect();
    assert_eq!(roles, [Role::Power, Role::Ground, Role::Input, Role::Input, Role::Input, Role::Input, Role::Output, Role::Output]);
    assert_eq!(role("x"), None);
    assert_eq!(role("vdd"), None);
}
