use std::path::Path;
use tonelesslatch::circuit::netlist;
use tonelesslatch::design::Comparator;
use tonelesslatch::symbol::symbol;

fn ports() -> Vec<String> {
    let design = Comparator::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../designs/comparator.toml")).expect("design");
    let text = netlist(&design);
    let line = text.lines().find(|l| l.starts_with(".subckt")).expect("subckt line");
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

/// a pin's properties as (key, value) pairs
fn pins(text: &str) -> Vec<Vec<(String, String)>> {
    text.lines()
        .filter(|line| line.starts_with("B 5 "))
        .map(|line| {
            let properties = &line[line.find('{').expect("properties") + 1..line.rfind('}').expect("properties")];
            properties
                .split_whitespace()
                .map(|pair| {
                    let (key, value) = pair.split_once('=').expect("key=value");
                    (key.to_string(), value.to_string())
                })
                .collect()
        })
        .collect()
}

fn value(pin: &[(String, String)], key: &str) -> String {
    pin.iter().find(|(k, _)| k == key).unwrap_or_else(|| panic!("no {} in {:?}", key, pin)).1.clone()
}

#[test]
fn every_port_is_a_pin_once_in_order() {
    let ports = ports();
    assert_eq!(ports.len(), 8);
    let pins = pins(&symbol());
    let names: Vec<String> = pins.iter().map(|pin| value(pin, "name")).collect();
    for port in &ports {
        assert_eq!(names.iter().filter(|name| *name == port).count(), 1, "{}", port);
    }
    assert_eq!(names, ports);
    let numbers: Vec<String> = pins.iter().map(|pin| value(pin, "pinnumber")).collect();
    let expected: Vec<String> = (1..=ports.len()).map(|n| n.to_string()).collect();
    assert_eq!(numbers, expected);
}

#[test]
fn calls_the_cell_as_a_subcircuit() {
    let text = symbol();
    assert!(text.starts_with("v {xschem version="));
    assert!(text.contains("K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"));
    assert!(text.contains("T {@symname}") && text.contains("T {@name}"));
}
