//! The series stacks of every buffer's predriver keep their inner node at the rail while the
//! buffer drives. The device at the rail end of each stack is gated by the enable, OE or OEB,
//! which does not switch then, and the input A gates the device at the output end. With A at
//! the rail end the inner node floats after each edge, at a level that depends on the time
//! since the edge before, and the supply current of the next edge depends on it too (R51).

use std::collections::BTreeMap;
use std::path::Path;

const RAILS: [&str; 2] = ["VDDQ", "VSSQ"];
const ENABLES: [&str; 2] = ["OE", "OEB"];

struct Element {
    name: String,
    nodes: Vec<String>,
    fet: bool,
}

/// the elements of the netlist's one subcircuit and its ports
fn subcircuit(text: &str) -> Result<(Vec<String>, Vec<Element>), String> {
    let mut ports = None;
    let mut elements = Vec::new();
    let mut ended = false;
    for line in text.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".subckt" => {
                if ports.is_some() {
                    return Err("a second .subckt".into());
                }
                ports = Some(words.iter().skip(2).map(|p| p.to_string()).collect::<Vec<_>>());
            }
            Some(w) if w == ".ends" => ended = true,
            Some(w) if w.starts_with('x') && ports.is_some() && !ended => {
                let model = words
                    .iter()
                    .position(|w| w.starts_with("sky130_fd_pr__"))
                    .ok_or_else(|| format!("{line}: no sky130_fd_pr device"))?;
                let fet = words[model].contains("fet_");
                if model < 2 || (fet && model != 5) {
                    return Err(format!("{line}: not an element with its nodes"));
                }
                elements.push(Element { name: words[0].to_string(), nodes: words[1..model].iter().map(|n| n.to_string()).collect(), fet });
            }
            _ => {}
        }
    }
    match ports {
        Some(ports) if ended && !elements.is_empty() => Ok((ports, elements)),
        _ => Err("no whole .subckt with elements".into()),
    }
}

/// the drain and source of a transistor
fn channel(e: &Element) -> [&str; 2] {
    [e.nodes[0].as_str(), e.nodes[2].as_str()]
}

/// Each stack found, as (rail device, inner node, output device), and a fault for each one
/// whose rail device the enable does not gate. A stack is two transistors in series through a
/// node that nothing else touches; a netlist without one fails.
fn stack_faults(text: &str) -> Result<(usize, Vec<String>), String> {
    let (ports, elements) = subcircuit(text)?;
    let mut touches: BTreeMap<&str, usize> = BTreeMap::new();
    for element in &elements {
        for node in &element.nodes {
            *touches.entry(node.as_str()).or_default() += 1;
        }
    }
    let mut stacks = 0;
    let mut faults = Vec::new();
    for rail_device in elements.iter().filter(|e| e.fet && channel(e).iter().any(|n| RAILS.contains(n))) {
        for inner in channel(rail_device) {
            let alone = touches.get(inner) == Some(&2) && !ports.iter().any(|p| p == inner);
            let others: Vec<_> = elements
                .iter()
                .filter(|e| e.fet && e.name != rail_device.name && channel(e).contains(&inner))
                .collect();
            if !alone || others.len() != 1 {
                continue;
            }
            stacks += 1;
            let gate = rail_device.nodes[1].as_str();
            if !ENABLES.contains(&gate) {
                faults.push(format!(
                    "{}: the rail end of the stack through {inner} is gated by {gate}, not by the enable, so {inner} floats (output end {})",
                    rail_device.name, others[0].name
                ));
            }
        }
    }
    if stacks == 0 {
        return Err("no series stack".into());
    }
    Ok((stacks, faults))
}

#[test]
fn every_buffer_holds_its_stacks_inner_nodes_at_the_rail() {
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
    let mut netlists: Vec<_> = std::fs::read_dir(&cases)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "spice"))
        .collect();
    netlists.sort();
    assert_eq!(netlists.len(), 4, "{netlists:?}");
    for path in netlists {
        let (stacks, faults) = stack_faults(&std::fs::read_to_string(&path).unwrap()).unwrap();
        // the NAND2's NMOS pair and the NOR2's PMOS pair
        assert_eq!(stacks, 2, "{}", path.display());
        assert!(faults.is_empty(), "{}: {faults:?}", path.display());
    }
}

const NOR2: &str = "\
.subckt b A OE PAD VDDQ VSSQ
XMI1 OEB OE VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMI2 OEB OE VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMB1 NB OEB VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=2
XMB2 GN A NB VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=2
XMB3 GN A VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2
XMB4 GN OEB VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2
XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=9
XRN CN PAD sky130_fd_pr__res_generic_po W=10 L=1
XDN VSSQ CN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=0
.ends b
";

#[test]
fn a_stack_with_the_input_at_the_rail_is_found() {
    assert_eq!(stack_faults(NOR2).unwrap(), (1, vec![]));
    let swapped = NOR2
        .replace("XMB1 NB OEB VDDQ", "XMB1 NB A VDDQ")
        .replace("XMB2 GN A NB", "XMB2 GN OEB NB");
    let (stacks, faults) = stack_faults(&swapped).unwrap();
    assert_eq!(stacks, 1);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].starts_with("XMB1:") && faults[0].contains("through NB is gated by A"), "{}", faults[0]);
    // the drain and source written the other way round are the same stack
    let turned = swapped.replace("XMB1 NB A VDDQ", "XMB1 VDDQ A NB");
    assert_eq!(stack_faults(&turned).unwrap().1.len(), 1);
    // a node that a third element touches is no stack's inner node
    let tapped = format!("{}\nXC NB VSSQ sky130_fd_pr__cap_mim_m3_1 W=1 L=1\n.ends b\n", swapped.trim_end().trim_end_matches(".ends b"));
    assert!(stack_faults(&tapped).is_err());
}

#[test]
fn a_missing_or_garbled_netlist_fails() {
    assert!(stack_faults("").is_err());
    assert!(stack_faults(&NOR2.replace(".ends b\n", "")).is_err(), "an unended subcircuit");
    assert!(stack_faults(&NOR2.replace("XMB2 GN A NB VDDQ", "XMB2 GN A NB")).is_err(), "a transistor of three nodes");
    assert!(stack_faults(&NOR2.replace("XMB2 GN A NB VDDQ sky130_fd_pr__pfet_01v8", "XMB2 GN A NB VDDQ pfet")).is_err());
    let no_stack = NOR2.replace("XMB1 NB OEB VDDQ VDDQ", "XMB1 GN OEB VDDQ VDDQ").replace("XMB2 GN A NB VDDQ", "XMB2 GN A VDDQ VDDQ");
    assert!(stack_faults(&no_stack).is_err(), "no stack");
}
