mod common;

use std::collections::{HashMap, HashSet};
use std::f64::consts::PI;
use std::path::Path;
use std::process::{Command, Output};

use common::{ngspice, repo, run_folder, wrdata};
use maeladdertile::netlist::{filter_cell, filter_ports};
use maeladdertile::response::{db, log_grid, output, states, Amp};
use maeladdertile::synthesis::Design;
use maeladdertile::units::UnitTable;

const TABLE: &str = "cells/bw3_lpf.units.json";
const CASES: &str = "tests/cases/netlist";
const SWEEP: &str = "ac dec 50 1e4 3e6";
const GAIN_TOLERANCE_DB: f64 = 0.05;
const PHASE_TOLERANCE_DEG: f64 = 0.5;

fn read_table(path: &str) -> UnitTable {
    let text = std::fs::read_to_string(repo().join(path)).unwrap();
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn bw3() -> UnitTable {
    read_table(TABLE)
}

fn netlist(table: &UnitTable) -> String {
    filter_cell(table, "test").unwrap_or_else(|e| panic!("{e}"))
}

fn run_netlist(table: &str, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
        .args(["netlist", table, "--out"])
        .arg(out)
        .current_dir(repo())
        .output()
        .unwrap()
}

// NETLIST READING

struct Instance {
    name: String,
    nodes: Vec<String>,
    cell: String,
    params: Vec<(String, String)>,
}

struct Subckt {
    name: String,
    ports: Vec<String>,
    instances: Vec<Instance>,
}

impl Subckt {
    fn of(&self, cell: &str) -> Vec<&Instance> {
        self.instances.iter().filter(|x| x.cell == cell).collect()
    }

    fn one(&self, cell: &str) -> &Instance {
        let found = self.of(cell);
        assert_eq!(found.len(), 1, "{}: {} instances of {cell}", self.name, found.len());
        found[0]
    }
}

fn instance(line: &str) -> Instance {
    let words: Vec<&str> = line.split_whitespace().collect();
    assert!(words[0].starts_with('X'), "not a subcircuit instance: {line}");
    let cell_at = words.iter().position(|w| w.contains('=')).unwrap_or(words.len()) - 1;
    Instance {
        name: words[0].into(),
        nodes: words[1..cell_at].iter().map(|w| w.to_string()).collect(),
        cell: words[cell_at].into(),
        params: words[cell_at + 1..]
            .iter()
            .map(|w| {
                let (key, value) = w.split_once('=').unwrap();
                (key.into(), value.into())
            })
            .collect(),
    }
}

/// One subcircuit of a netlist, without its comments.
fn subckt(spice: &str, name: &str) -> Subckt {
    let is_head = |l: &&str| l.split_whitespace().take(2).eq([".subckt", name]);
    assert_eq!(spice.lines().filter(is_head).count(), 1, "subckt {name}");
    let mut lines = spice.lines().skip_while(|l| !is_head(l));
    let ports = lines
        .next()
        .unwrap()
        .split_whitespace()
        .skip(2)
        .map(String::from)
        .collect();
    let instances = lines
        .take_while(|l| l.trim() != ".ends")
        .filter(|l| !l.trim().is_empty() && !l.starts_with('*'))
        .map(instance)
        .collect();
    Subckt {
        name: name.into(),
        ports,
        instances,
    }
}

/// Net on each port of an instance.
fn pins<'p, 'i, S: AsRef<str>>(instance: &'i Instance, ports: &'p [S]) -> HashMap<&'p str, &'i str> {
    assert_eq!(
        instance.nodes.len(),
        ports.len(),
        "{} has {} nodes for {} ports",
        instance.name,
        instance.nodes.len(),
        ports.len()
    );
    ports
        .iter()
        .map(AsRef::as_ref)
        .zip(instance.nodes.iter().map(String::as_str))
        .collect()
}

fn cell_ports(cell: &str) -> Vec<String> {
    let text = std::fs::read_to_string(repo().join(format!("cells/{cell}.spice"))).unwrap();
    subckt(&text, cell).ports
}

/// Follows one resistor from its source port to the virtual ground, unit by
/// unit, and gives its units in series and its parallel pairs. A node where
/// anything else meets stops the test.
fn walk(units: &[&Instance], used: &mut [bool], from: &str, to: &str) -> (u32, u32) {
    let (mut series, mut pairs) = (0, 0);
    let mut node = from.to_string();
    while node != to {
        let here: Vec<usize> = (0..units.len())
            .filter(|&k| !used[k] && units[k].nodes[..2].contains(&node))
            .collect();
        let far = |k: usize| {
            let ends = &units[k].nodes;
            if ends[0] == node {
                ends[1].clone()
            } else {
                ends[0].clone()
            }
        };
        match here.len() {
            1 => series += 1,
            2 if far(here[0]) == far(here[1]) => pairs += 1,
            count => panic!("{from}: {count} units leave node {node}"),
        }
        let next = far(here[0]);
        for k in here {
            used[k] = true;
        }
        node = next;
    }
    (series, pairs)
}

fn rarray_name(table: &UnitTable, k: usize) -> String {
    format!("{}_rarray{}", table.name, k + 1)
}

fn carray_name(table: &UnitTable, k: usize) -> String {
    format!("{}_carray{}", table.name, k + 1)
}

// STRUCTURE

#[test]
fn command_line_names_the_generator() {
    let folder = run_folder("netlist_cli");
    let out = folder.join("bw3_lpf.spice");
    let done = run_netlist(TABLE, &out);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let spice = std::fs::read_to_string(&out).unwrap();
    let generator = "maeladdertile netlist cells/bw3_lpf.units.json from the unit-count table";
    assert_eq!(
        spice.lines().next(),
        Some(format!("* generated by {generator}").as_str())
    );
    assert_eq!(
        String::from_utf8_lossy(&done.stdout),
        format!("{}: {} lines\n", out.display(), spice.lines().count())
    );
    assert_eq!(
        std::fs::read_dir(&folder).unwrap().count(),
        1,
        "more than the netlist was left"
    );
    assert!(
        spice == filter_cell(&bw3(), generator).unwrap(),
        "the command line and filter_cell differ"
    );
}

#[test]
fn committed_cell_is_the_netlist_of_the_committed_table() {
    let out = run_folder("netlist_committed").join("bw3_lpf.spice");
    assert!(run_netlist(TABLE, &out).status.success());
    let committed = std::fs::read_to_string(repo().join("cells/bw3_lpf.spice")).unwrap();
    assert!(
        std::fs::read_to_string(&out).unwrap() == committed,
        "cells/bw3_lpf.spice is not the netlist of {TABLE}"
    );
}

#[test]
fn top_cell_ports() {
    let table = bw3();
    let spice = netlist(&table);
    let top = subckt(&spice, "bw3_lpf");
    assert_eq!(top.ports.join(" "), "VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3");
    assert_eq!(filter_ports(&table), top.ports);
}

#[test]
fn resistor_strings_run_from_their_source_port_to_the_virtual_ground() {
    let table = bw3();
    let spice = netlist(&table);
    for (k, integrator) in table.integrators.iter().enumerate() {
        let array = subckt(&spice, &rarray_name(&table, k));
        let mut ports: Vec<String> = integrator
            .inputs
            .iter()
            .flat_map(|r| [format!("{}P", r.name), format!("{}N", r.name)])
            .collect();
        ports.extend(["VGP", "VGN", "VSS"].map(String::from));
        assert_eq!(array.ports, ports);

        let units = array.of(&table.res_unit.device);
        assert_eq!(
            units.len(),
            array.instances.len(),
            "{}: not only resistor units",
            array.name
        );
        assert!(
            units.iter().all(|u| u.nodes.len() == 3 && u.nodes[2] == "VSS"),
            "body not on VSS"
        );
        let mut used = vec![false; units.len()];
        for r in &integrator.inputs {
            for side in ["P", "N"] {
                let (series, pairs) = walk(&units, &mut used, &format!("{}{side}", r.name), &format!("VG{side}"));
                assert_eq!((series, pairs), (r.series, r.halves), "{}{side}", r.name);
                assert_eq!(series + 2 * pairs, r.unit_count(), "{}{side}", r.name);
            }
        }
        let stray = used.iter().filter(|u| !**u).count();
        assert_eq!(stray, 0, "{}: {stray} units on no string", array.name);
    }
}

#[test]
fn arrays_take_their_inputs_from_the_sources_with_the_crossings() {
    let table = bw3();
    let spice = netlist(&table);
    let top = subckt(&spice, "bw3_lpf");
    let n = table.integrators.len();
    let (ota_ports, bias_ports) = (cell_ports("miller_ota"), cell_ports("gm_bias"));
    let rarrays: Vec<Subckt> = (0..n).map(|k| subckt(&spice, &rarray_name(&table, k))).collect();
    let carrays: Vec<Subckt> = (0..n).map(|k| subckt(&spice, &carray_name(&table, k))).collect();
    let caps: Vec<HashMap<&str, &str>> = (0..n)
        .map(|k| pins(top.one(&carrays[k].name), &carrays[k].ports))
        .collect();
    let outputs: Vec<(&str, &str)> = caps.iter().map(|c| (c["OUTP"], c["OUTN"])).collect();
    assert_eq!(outputs[n - 1], ("OUTP", "OUTN"), "direct output wiring");
    let bias = pins(top.one("gm_bias"), &bias_ports);
    let mut bias_used = HashSet::new();
    let mut crossed = 0;

    for (k, integrator) in table.integrators.iter().enumerate() {
        let c = &caps[k];
        let r = pins(top.one(&rarrays[k].name), &rarrays[k].ports);
        assert_eq!((r["VGP"], r["VGN"], r["VSS"]), (c["VGP"], c["VGN"], "VSS"));

        // the amplifier drives the array's outputs and inverts from VGP
        let amps: Vec<&Instance> = top
            .of("miller_ota")
            .into_iter()
            .filter(|a| pins(a, &ota_ports)["OUTP"] == c["OUTP"])
            .collect();
        assert_eq!(amps.len(), 1, "integrator {}", k + 1);
        let a = pins(amps[0], &ota_ports);
        assert_eq!((a["INP"], a["INN"], a["OUTN"]), (c["VGN"], c["VGP"], c["OUTN"]));
        assert_eq!((a["VCM"], a["VDD"], a["VSS"]), (bias["VCM"], "VDD", "VSS"));
        assert!(bias_ports
            .iter()
            .any(|p| p.starts_with("IBIAS") && bias[p.as_str()] == a["IBIAS"]));
        assert!(bias_used.insert(a["IBIAS"]), "two amplifiers on {}", a["IBIAS"]);

        for input in &integrator.inputs {
            let (p, m) = if input.from == "in" {
                ("INP", "INN")
            } else {
                let j = table.integrators.iter().position(|i| i.name == input.from).unwrap();
                outputs[j]
            };
            let expected = if input.wiring == "crossed" {
                crossed += 1;
                (m, p)
            } else {
                (p, m)
            };
            let got = (
                r[format!("{}P", input.name).as_str()],
                r[format!("{}N", input.name).as_str()],
            );
            assert_eq!(got, expected, "{}.{}", integrator.name, input.name);
        }
    }
    assert_eq!(top.of("miller_ota").len(), n);
    assert!(crossed > 0, "the table has no crossed input to check");
}

#[test]
fn capacitor_arrays_hold_the_fixed_part_and_every_group_on_both_sides() {
    let table = bw3();
    let spice = netlist(&table);
    for (k, integrator) in table.integrators.iter().enumerate() {
        let array = subckt(&spice, &carray_name(&table, k));
        let mut ports: Vec<String> = ["VGP", "VGN", "OUTP", "OUTN"].map(String::from).to_vec();
        for side in ["P", "N"] {
            ports.extend((0..table.trim_bits).map(|b| format!("S{side}{b}")));
        }
        ports.push("VSS".into());
        assert_eq!(array.ports, ports);

        let units = array.of(&table.cap_unit.device);
        assert_eq!(
            units.len(),
            array.instances.len(),
            "{}: not only capacitor units",
            array.name
        );
        let count = |top: &str, bottom: &str| units.iter().filter(|u| u.nodes == [top, bottom]).count() as u32;
        for side in ["P", "N"] {
            let out = format!("OUT{side}");
            assert_eq!(
                count(&format!("VG{side}"), &out),
                integrator.cap_fixed,
                "{}{side} fixed",
                integrator.cap
            );
            for (b, group) in integrator.cap_groups.iter().enumerate() {
                assert_eq!(
                    count(&format!("S{side}{b}"), &out),
                    *group,
                    "{}{side} bit {b}",
                    integrator.cap
                );
            }
        }
        let per_side = integrator.cap_fixed + integrator.cap_groups.iter().sum::<u32>();
        assert_eq!(units.len() as u32, 2 * per_side, "{}", array.name);
    }
}

#[test]
fn one_switch_per_trim_unit_on_its_own_bit() {
    let table = bw3();
    let spice = netlist(&table);
    let top = subckt(&spice, "bw3_lpf");
    let switch_ports = cell_ports("trim_switch");
    let switches: Vec<HashMap<&str, &str>> = top.of("trim_switch").iter().map(|s| pins(s, &switch_ports)).collect();
    let mut nodes = HashSet::new();
    let mut total = 0;
    for (k, integrator) in table.integrators.iter().enumerate() {
        // unequal groups on bits 0 and 3, so that a swapped order shows in the counts
        assert!(
            integrator.cap_groups[0] < integrator.cap_groups[3],
            "{}",
            integrator.name
        );
        let array = subckt(&spice, &carray_name(&table, k));
        let c = pins(top.one(&array.name), &array.ports);
        for side in ["P", "N"] {
            for (b, group) in integrator.cap_groups.iter().enumerate() {
                let node = c[format!("S{side}{b}").as_str()];
                assert!(nodes.insert(node), "{node} shared");
                let on_node: Vec<_> = switches.iter().filter(|s| s["A"] == node).collect();
                assert_eq!(on_node.len() as u32, *group, "{}{side} bit {b}", integrator.cap);
                let trim = format!("TRIM{b}");
                let vg = c[format!("VG{side}").as_str()];
                for s in on_node {
                    assert_eq!((s["B"], s["EN"], s["VDD"], s["VSS"]), (vg, trim.as_str(), "VDD", "VSS"));
                }
                total += group;
            }
        }
    }
    assert_eq!(switches.len() as u32, total);
}

#[test]
fn units_carry_the_table_sizes_and_no_multiplier() {
    let table = bw3();
    let spice = netlist(&table);
    for line in spice.lines() {
        let low = line.to_lowercase();
        assert!(
            !low.split_whitespace()
                .any(|w| w.starts_with("m=") || w.starts_with("mult=")),
            "{line}"
        );
    }
    let size = |unit: &Instance| -> Vec<(String, f64)> {
        unit.params
            .iter()
            .map(|(key, value)| (key.clone(), value.parse().unwrap()))
            .collect()
    };
    let res = vec![
        ("w".to_string(), table.res_unit.w_um),
        ("l".to_string(), table.res_unit.l_um),
    ];
    let cap = vec![
        ("w".to_string(), table.cap_unit.w_um),
        ("l".to_string(), table.cap_unit.l_um),
    ];
    let (mut resistors, mut capacitors) = (0, 0);
    for k in 0..table.integrators.len() {
        for unit in subckt(&spice, &rarray_name(&table, k)).instances {
            assert_eq!(unit.cell, table.res_unit.device);
            assert_eq!(size(&unit), res, "{}", unit.name);
            resistors += 1;
        }
        for unit in subckt(&spice, &carray_name(&table, k)).instances {
            assert_eq!(unit.cell, table.cap_unit.device);
            assert_eq!(size(&unit), cap, "{}", unit.name);
            capacitors += 1;
        }
    }
    let per_side: u32 = table
        .integrators
        .iter()
        .flat_map(|i| i.inputs.iter().map(|r| r.unit_count()))
        .sum();
    assert_eq!(resistors, 2 * per_side);
    assert!(capacitors > 0);
}

#[test]
fn three_bit_table_has_three_trim_ports() {
    let table = read_table(&format!("{CASES}/three_bits.json"));
    let spice = netlist(&table);
    let top = subckt(&spice, "bw3_lpf");
    assert_eq!(top.ports.join(" "), "VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2");
    assert_eq!(filter_ports(&table), top.ports);
    assert!(!spice.contains("TRIM3"));
    for k in 0..table.integrators.len() {
        let array = subckt(&spice, &carray_name(&table, k));
        assert_eq!(array.ports[4..].join(" "), "SP0 SP1 SP2 SN0 SN1 SN2 VSS");
    }
    let switch_ports = cell_ports("trim_switch");
    let bits: HashSet<&str> = top
        .of("trim_switch")
        .iter()
        .map(|s| pins(s, &switch_ports)["EN"])
        .collect();
    assert_eq!(bits, HashSet::from(["TRIM0", "TRIM1", "TRIM2"]));
}

// BAD TABLES

/// The command line must stop with one line that names the table and carries
/// the message, and write nothing.
fn command_line_refuses(path: &str, message: &str) {
    let name = Path::new(path).file_stem().unwrap().to_string_lossy();
    let folder = run_folder(&format!("netlist_refused_{name}"));
    let done = run_netlist(path, &folder.join("bw3_lpf.spice"));
    let stderr = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success(), "{path} was accepted");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains(&format!("{path}: ")), "{stderr} does not name {path}");
    assert!(stderr.contains(message), "{stderr} does not say {message:?}");
    assert!(done.stdout.is_empty());
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "{path} left a file");
}

/// A well-formed table that the netlister must refuse, in the library and on
/// the command line.
fn refused(case: &str, message: &str) {
    let path = format!("{CASES}/{case}");
    match filter_cell(&read_table(&path), "test") {
        Ok(_) => panic!("{case} gave a netlist"),
        Err(error) => assert!(error.to_string().contains(message), "{case}: {error}"),
    }
    command_line_refuses(&path, message);
}

#[test]
fn unknown_source() {
    refused("unknown_source.json", r#"int1.R6: unknown source "int4""#);
}

#[test]
fn unknown_wiring() {
    refused(
        "unknown_wiring.json",
        r#"int2.R7: wiring must be direct or crossed, got "twisted""#,
    );
}

#[test]
fn resistor_without_units() {
    refused("empty_resistor.json", "int3.R9 has no units");
}

#[test]
fn capacitor_without_units() {
    refused("empty_capacitor.json", "int2.C5 has no units");
}

#[test]
fn fewer_groups_than_trim_bits() {
    refused("three_groups.json", "int3: 3 trim groups for 4 trim bits");
}

#[test]
fn more_integrators_than_bias_outputs() {
    refused(
        "four_integrators.json",
        "4 integrators, but gm_bias has 3 OTA bias outputs",
    );
}

#[test]
fn garbled_output_wiring() {
    refused(
        "output_wiring.json",
        r#"output.wiring: wiring must be direct or crossed, got "sideways""#,
    );
}

#[test]
fn default_code_past_the_trim_bits() {
    refused("code_too_large.json", "code 16 does not fit 4 trim bits");
}

#[test]
fn missing_table() {
    command_line_refuses(&format!("{CASES}/absent.json"), "cannot read");
}

#[test]
fn garbled_json() {
    command_line_refuses(&format!("{CASES}/garbled.json"), "not a unit-count table");
}

#[test]
fn capacitor_without_units_at_code_zero() {
    // C5 has no fixed part, so code 0 leaves the second integrator without its capacitor
    refused("empty_at_code_zero.json", "int2.C5");
}

#[test]
fn repeated_resistor_name() {
    refused("repeated_resistor.json", "R9");
}

#[test]
fn forty_trim_bits() {
    refused("forty_bits.json", "40");
}

// SIMULATION

/// Kit devices and cells as ideal parts: units of the table's values (the
/// resistor with half of its capacitance to substrate at either end), amplifiers
/// of gain 1e8 around VCM, and switches of 1 Ohm and 1 TOhm, closed when EN is
/// high. An S element cannot stand in for the switch: ngspice 45 takes its .ac
/// state from a previous time point that an operating point never sets, so a
/// closed switch loads the circuit with roff.
fn stand_ins(table: &UnitTable) -> String {
    let half_gain = 0.5e8;
    format!(
        "* KIT DEVICES\n\
         .subckt {res} r0 r1 b w=1 l=1\nR1 r0 r1 {ohms:e}\nC0 r0 b {end:e}\nC1 r1 b {end:e}\n.ends\n\
         .subckt {cap} c0 c1 w=1 l=1\nC1 c0 c1 {farads:e}\n.ends\n\n\
         * CELLS\n\
         .subckt miller_ota {ota}\nEP OUTP VCM INP INN {half_gain:e}\nEN OUTN VCM INP INN -{half_gain:e}\n.ends\n\
         .subckt gm_bias {bias}\nVREF VCM VSS 0.9\n\
         RB1 IBIAS1 VSS 1e6\nRB2 IBIAS2 VSS 1e6\nRB3 IBIAS3 VSS 1e6\nRC ICOMP VSS 1e6\n.ends\n\
         .subckt trim_switch {switch}\nBSW A B I = V(A,B) * (V(EN,VSS) > 0.9 ? 1 : 1e-12)\n.ends\n\n",
        res = table.res_unit.device,
        ohms = table.res_unit.ohms,
        end = table.res_unit.substrate_farads / 2.0,
        cap = table.cap_unit.device,
        farads = table.cap_unit.farads,
        ota = cell_ports("miller_ota").join(" "),
        bias = cell_ports("gm_bias").join(" "),
        switch = cell_ports("trim_switch").join(" "),
    )
}

/// Difference of two phases in radians, folded into (-pi, pi].
fn phase_difference(a: f64, b: f64) -> f64 {
    let d = (a - b).rem_euclid(2.0 * PI);
    if d > PI {
        d - 2.0 * PI
    } else {
        d
    }
}

/// Largest gain and phase differences over the sweep, each with where it was found.
struct Miss {
    db: f64,
    deg: f64,
    db_at: String,
    deg_at: String,
}

/// A netlist of the table in ngspice at one trim code, against the model of the
/// table: the filter output and every integrator before the last.
fn miss(folder: &str, table: &UnitTable, spice: &str, code: u32) -> Miss {
    let folder = run_folder(folder);
    std::fs::write(folder.join("bw3_lpf.spice"), spice).unwrap();
    let n = table.integrators.len();

    // integrator outputs are the nets on the capacitor arrays' OUTP and OUTN
    let top = subckt(spice, &table.name);
    let mut probes = vec![("outp".to_string(), "outn".to_string())];
    for k in 0..n - 1 {
        let array = subckt(spice, &carray_name(table, k));
        let c = pins(top.one(&array.name), &array.ports);
        probes.push((format!("xf.{}", c["OUTP"]), format!("xf.{}", c["OUTN"])));
    }
    let trims: Vec<String> = (0..table.trim_bits)
        .map(|b| format!("VTRIM{b} trim{b} 0 {}", if code >> b & 1 == 1 { 1.8 } else { 0.0 }))
        .collect();
    let trim_nodes: Vec<String> = (0..table.trim_bits).map(|b| format!("trim{b}")).collect();
    let lets: Vec<String> = probes
        .iter()
        .enumerate()
        .map(|(k, (p, m))| format!("let g{k} = db(v({p})-v({m}))\nlet p{k} = ph(v({p})-v({m}))"))
        .collect();
    let names: Vec<String> = (0..probes.len()).map(|k| format!("g{k} p{k}")).collect();
    let deck = format!(
        "* {name} netlist with stand-in cells at code {code}\n{}.include bw3_lpf.spice\n\n\
         * SOURCES\nVDD vdd 0 1.8\nVINP inp 0 dc 0.9 ac 0.5\nVINN inn 0 dc 0.9 ac -0.5\n{}\n\n\
         * DUT\nXF vdd 0 inp inn outp outn {} {name}\n\n\
         * ANALYSIS\n.control\n{SWEEP}\n{}\nwrdata gains.txt {}\n.endc\n.end\n",
        stand_ins(table),
        trims.join("\n"),
        trim_nodes.join(" "),
        lets.join("\n"),
        names.join(" "),
        name = table.name,
    );
    ngspice(&folder, &deck, &["gains.txt"]);
    let (freqs, values) = wrdata(&folder.join("gains.txt"), 2 * probes.len());
    assert!(freqs[0] <= 1e4 * 1.001 && *freqs.last().unwrap() >= 3e6 * 0.999);

    let design = table.design(code).unwrap();
    let mut worst = Miss {
        db: 0.0,
        deg: 0.0,
        db_at: String::new(),
        deg_at: String::new(),
    };
    for (k, f) in freqs.iter().enumerate() {
        let x = states(&design, *f, Amp::Ideal);
        let mut predicted = vec![output(&design, *f, Amp::Ideal)];
        predicted.extend(&x[..n - 1]);
        for (i, y) in predicted.iter().enumerate() {
            let what = if i == 0 {
                "output".to_string()
            } else {
                format!("integrator {i}")
            };
            let d = db(*y) - values[2 * i][k];
            if d.is_nan() || d.abs() > worst.db {
                worst.db = d.abs();
                worst.db_at = format!("{what}, {d:+.4} dB at {f:.0} Hz");
            }
            let p = phase_difference(y.arg(), values[2 * i + 1][k]).to_degrees();
            if p.is_nan() || p.abs() > worst.deg {
                worst.deg = p.abs();
                worst.deg_at = format!("{what}, {p:+.3} deg at {f:.0} Hz");
            }
        }
    }
    worst
}

fn matches_model(folder: &str, table: &UnitTable, code: u32) {
    let worst = miss(folder, table, &netlist(table), code);
    assert!(worst.db <= GAIN_TOLERANCE_DB, "code {code}: {}", worst.db_at);
    assert!(worst.deg <= PHASE_TOLERANCE_DEG, "code {code}: {}", worst.deg_at);
}

fn permutations(n: usize) -> Vec<Vec<usize>> {
    if n == 0 {
        return vec![vec![]];
    }
    permutations(n - 1)
        .into_iter()
        .flat_map(|p| {
            (0..n).map(move |at| {
                let mut q = p.clone();
                q.insert(at, n - 1);
                q
            })
        })
        .collect()
}

/// Largest change of the output gain over the sweep between two designs.
fn moved_db(a: &Design, b: &Design) -> f64 {
    log_grid(1e4, 3e6, 200)
        .into_iter()
        .map(|f| (db(output(a, f, Amp::Ideal)) - db(output(b, f, Amp::Ideal))).abs())
        .fold(0.0, f64::max)
}

/// Codes that tell every bit apart: each bit is set in one code and clear in
/// another, and any other order of the bits moves the model at one code by
/// far more than the tolerance.
fn codes_for_bit_order(table: &UnitTable) -> Vec<u32> {
    let codes = vec![table.default_code, 9, 10];
    for b in 0..table.trim_bits {
        assert!(codes.iter().any(|c| c >> b & 1 == 1) && codes.iter().any(|c| c >> b & 1 == 0));
    }
    let identity: Vec<usize> = (0..table.trim_bits as usize).collect();
    for order in permutations(table.trim_bits as usize)
        .into_iter()
        .filter(|o| *o != identity)
    {
        let moved = codes
            .iter()
            .map(|&c| {
                let reordered = (0..order.len()).map(|b| (c >> b & 1) << order[b]).sum();
                moved_db(&table.design(c).unwrap(), &table.design(reordered).unwrap())
            })
            .fold(0.0, f64::max);
        assert!(
            moved > 5.0 * GAIN_TOLERANCE_DB,
            "order {order:?} moves the output by {moved:.3} dB"
        );
    }
    codes
}

#[test]
fn simulated_netlist_matches_the_model_at_three_codes() {
    let table = bw3();
    for code in codes_for_bit_order(&table) {
        matches_model(&format!("netlist_sim_code{code}"), &table, code);
    }
}

#[test]
fn simulated_netlist_follows_a_doubled_r6() {
    let table = bw3();
    let mut doubled = table.clone();
    let r6 = doubled.integrators[0]
        .inputs
        .iter_mut()
        .find(|r| r.name == "R6")
        .unwrap();
    assert_eq!((r6.series, r6.halves), (38, 0));
    r6.series = 76;

    // the fault must move the model well past the tolerance, or the run proves nothing
    let code = table.default_code;
    let moved = moved_db(&table.design(code).unwrap(), &doubled.design(code).unwrap());
    assert!(
        moved > 10.0 * GAIN_TOLERANCE_DB,
        "doubling R6 moves the output by {moved:.3} dB"
    );

    for code in codes_for_bit_order(&doubled) {
        matches_model(&format!("netlist_sim_r6_code{code}"), &doubled, code);
    }
}

#[test]
fn simulated_netlist_with_crossed_output_wiring() {
    let mut table = bw3();
    table.output_wiring = "crossed".into();
    matches_model("netlist_sim_crossed", &table, table.default_code);
}

#[test]
fn simulation_tells_a_swapped_bit_order_and_a_lost_crossing() {
    let table = bw3();
    let spice = netlist(&table);
    let code = table.default_code;

    // TRIM0 and TRIM3 swapped on every switch
    let swapped: Vec<String> = spice
        .lines()
        .map(|l| {
            if !l.ends_with(" trim_switch") {
                return l.to_string();
            }
            l.replace(" TRIM0 ", " TRIMX ")
                .replace(" TRIM3 ", " TRIM0 ")
                .replace(" TRIMX ", " TRIM3 ")
        })
        .collect();
    assert_ne!(swapped, spice.lines().collect::<Vec<_>>());
    let worst = miss("netlist_sim_swapped_bits", &table, &(swapped.join("\n") + "\n"), code);
    assert!(worst.db > 10.0 * GAIN_TOLERANCE_DB, "swapped bits: {}", worst.db_at);

    // the crossed R7 of the second integrator wired straight
    let r7 = &table.integrators[1].inputs[0];
    assert_eq!((r7.name.as_str(), r7.wiring.as_str()), ("R7", "crossed"));
    let array = rarray_name(&table, 1);
    let straight: Vec<String> = spice
        .lines()
        .map(|l| {
            if !l.starts_with('X') || !l.ends_with(&format!(" {array}")) {
                return l.to_string();
            }
            let mut words: Vec<&str> = l.split_whitespace().collect();
            words.swap(1, 2);
            words.join(" ")
        })
        .collect();
    assert_ne!(straight, spice.lines().collect::<Vec<_>>());
    let worst = miss("netlist_sim_straight_r7", &table, &(straight.join("\n") + "\n"), code);
    assert!(worst.db > 10.0 * GAIN_TOLERANCE_DB, "R7 straight: {}", worst.db_at);
}
