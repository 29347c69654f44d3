use std::f64::consts::PI;

use crate::prototype::{Arm, Ladder};
use crate::response::Amp;
use crate::synthesis::{Design, Input, Source};
use crate::units::{TableError, UnitTable};

const IDEAL_GAIN: f64 = 1e8;

/// One side of an input resistor: a plain resistor, or its units with half of
/// each unit's capacitance to ground at either end.
fn ideal_resistor(name: &str, from: &str, to: &str, input: &Input) -> Vec<String> {
    let Some(chain) = input.chain.filter(|c| c.unit_farads != 0.0) else {
        return vec![format!("{name} {from} {to} {:.9e}", input.ohms)];
    };
    let unit_ohms = chain.unit_ohms(input.ohms);
    let end = chain.unit_farads / 2.0;
    let unit = |label: String, a: &str, b: &str| {
        vec![
            format!("{label} {a} {b} {unit_ohms:.9e}"),
            format!("C{label}A {a} 0 {end:.9e}"),
            format!("C{label}B {b} 0 {end:.9e}"),
        ]
    };
    let mut out = Vec::new();
    let mut node = from.to_string();
    for k in 1..=chain.series {
        let next = if k == chain.series && chain.halves == 0 {
            to.to_string()
        } else {
            format!("{}_{k}", name.to_lowercase())
        };
        out.extend(unit(format!("{name}_{k}"), &node, &next));
        node = next;
    }
    if chain.halves > 0 {
        out.extend(unit(format!("{name}_HA"), &node, to));
        out.extend(unit(format!("{name}_HB"), &node, to));
    }
    out
}

/// Fully differential test netlist of a design with VCVS amplifiers, driven by
/// 1 V differential AC at inp/inn. Integrator i has outputs op{i}/on{i}. Test
/// netlists only: no signed-off cell contains these amplifiers.
pub fn ideal_active(design: &Design, amp: Amp) -> String {
    let mut out = vec![
        "* SOURCES".to_string(),
        "VINP inp 0 dc 0 ac 0.5".to_string(),
        "VINN inn 0 dc 0 ac -0.5".to_string(),
    ];
    for (k, integrator) in design.integrators.iter().enumerate() {
        let i = k + 1;
        out.push(format!("* INTEGRATOR {i}"));
        for r in &integrator.inputs {
            let (p, n) = match r.from {
                Source::Input => ("inp".to_string(), "inn".to_string()),
                Source::State(j) => (format!("op{}", j + 1), format!("on{}", j + 1)),
            };
            let (to_p, to_n) = if r.crossed {
                (format!("gn{i}"), format!("gp{i}"))
            } else {
                (format!("gp{i}"), format!("gn{i}"))
            };
            out.extend(ideal_resistor(&format!("{}P", r.name), &p, &to_p, r));
            out.extend(ideal_resistor(&format!("{}N", r.name), &n, &to_n, r));
        }
        out.push(format!(
            "{}P gp{i} op{i} {:.9e}",
            integrator.cap_name, integrator.farads
        ));
        out.push(format!(
            "{}N gn{i} on{i} {:.9e}",
            integrator.cap_name, integrator.farads
        ));
        match amp {
            Amp::Ideal => {
                out.push(format!("EP{i} op{i} 0 gn{i} gp{i} {:e}", IDEAL_GAIN / 2.0));
                out.push(format!("EN{i} on{i} 0 gn{i} gp{i} {:e}", -IDEAL_GAIN / 2.0));
            }
            Amp::Gbw(gbw) => {
                // one pole: 1 S into 1/(2 pi GBW) F; the 1 TOhm only gives the node a DC path
                out.push(format!("GA{i} 0 a{i} gn{i} gp{i} 1"));
                out.push(format!("CA{i} a{i} 0 {:.9e}", 1.0 / (2.0 * PI * gbw)));
                out.push(format!("RA{i} a{i} 0 1e12"));
                out.push(format!("EP{i} op{i} 0 a{i} 0 0.5"));
                out.push(format!("EN{i} on{i} 0 a{i} 0 -0.5"));
            }
        }
    }
    out.join("\n") + "\n"
}

/// The passive prototype denormalized to r_ohms and fc_hz, driven by 1 V AC at
/// node inp. The load voltage is node out.
pub fn passive_ladder(ladder: &Ladder, fc_hz: f64, r_ohms: f64) -> String {
    let w0 = 2.0 * PI * fc_hz;
    let mut out = vec![
        "VS inp 0 dc 0 ac 1".to_string(),
        format!("RS inp n1 {:.9e}", ladder.source * r_ohms),
    ];
    let mut node = 1;
    for (k, (arm, g)) in ladder.arms.iter().enumerate() {
        match arm {
            Arm::ShuntC => out.push(format!("C{} n{node} 0 {:.9e}", k + 1, g / (w0 * r_ohms))),
            Arm::SeriesL => {
                out.push(format!("L{} n{node} n{} {:.9e}", k + 1, node + 1, g * r_ohms / w0));
                node += 1;
            }
        }
    }
    out.push(format!("RL n{node} 0 {:.9e}", ladder.load * r_ohms));
    out.push(format!("VOUT n{node} out 0"));
    out.join("\n") + "\n"
}

/// Cells that the filter's top level instantiates, with their port orders.
pub const OTA_CELL: &str = "miller_ota";
pub const BIAS_CELL: &str = "gm_bias";
pub const SWITCH_CELL: &str = "trim_switch";
/// OTA bias outputs of gm_bias
pub const BIAS_OUTPUTS: usize = 3;

#[derive(Debug, Clone, PartialEq)]
pub enum NetlistError {
    Table(TableError),
    Groups {
        integrator: String,
        groups: usize,
        bits: u32,
    },
    Bias {
        integrators: usize,
    },
}

impl std::fmt::Display for NetlistError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            NetlistError::Table(error) => write!(f, "{error}"),
            NetlistError::Groups {
                integrator,
                groups,
                bits,
            } => {
                write!(f, "{integrator}: {groups} trim groups for {bits} trim bits")
            }
            NetlistError::Bias { integrators } => write!(
                f,
                "{integrators} integrators, but {BIAS_CELL} has {BIAS_OUTPUTS} OTA bias outputs"
            ),
        }
    }
}

fn fmt_um(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn units_text(count: u32) -> String {
    if count == 1 {
        "1 unit".into()
    } else {
        format!("{count} units")
    }
}

struct Nets {
    inputs: (String, String),
    outputs: Vec<(String, String)>,
}

impl Nets {
    fn new(table: &UnitTable) -> Result<Nets, TableError> {
        let n = table.integrators.len();
        let crossed = match table.output_wiring.as_str() {
            "direct" => false,
            "crossed" => true,
            other => {
                return Err(TableError::Wiring {
                    integrator: "output".into(),
                    input: "wiring".into(),
                    wiring: other.into(),
                })
            }
        };
        let outputs = (1..=n)
            .map(|i| match (i == n, crossed) {
                (true, false) => ("OUTP".to_string(), "OUTN".to_string()),
                (true, true) => ("OUTN".to_string(), "OUTP".to_string()),
                _ => (format!("op{i}"), format!("on{i}")),
            })
            .collect();
        Ok(Nets {
            inputs: ("INP".into(), "INN".into()),
            outputs,
        })
    }

    fn source(&self, table: &UnitTable, from: &str) -> Option<&(String, String)> {
        if from == "in" {
            return Some(&self.inputs);
        }
        let index = table.integrators.iter().position(|i| i.name == from)?;
        Some(&self.outputs[index])
    }
}

/// Names of an integrator's arrays, the same in the netlist and the layout.
pub fn rarray_name(table: &UnitTable, i: usize) -> String {
    format!("{}_rarray{}", table.name, i + 1)
}

pub fn carray_name(table: &UnitTable, i: usize) -> String {
    format!("{}_carray{}", table.name, i + 1)
}

/// The resistor array of one integrator: every input resistor on both sides, from
/// its source end (port NAMEP or NAMEN) to the virtual ground of that side.
fn rarray(table: &UnitTable, i: usize) -> Vec<String> {
    let integrator = &table.integrators[i];
    let unit = &table.res_unit;
    let device = format!("{} w={} l={}", unit.device, fmt_um(unit.w_um), fmt_um(unit.l_um));
    let mut ports: Vec<String> = Vec::new();
    for r in &integrator.inputs {
        ports.push(format!("{}P", r.name));
        ports.push(format!("{}N", r.name));
    }
    ports.extend(["VGP", "VGN", "VSS"].map(String::from));
    let mut out = vec![format!(".subckt {} {}", rarray_name(table, i), ports.join(" "))];
    for r in &integrator.inputs {
        for side in ["P", "N"] {
            let name = format!("{}{side}", r.name);
            let lower = name.to_lowercase();
            out.push(format!(
                "* {name}: {} in series{}",
                units_text(r.series),
                if r.halves > 0 { " and one pair in parallel" } else { "" }
            ));
            let mut node = name.clone();
            let links = r.series + r.halves;
            for k in 1..=r.series {
                let next = if k == links {
                    format!("VG{side}")
                } else {
                    format!("{lower}_{k}")
                };
                out.push(format!("X{name}_{k} {node} {next} VSS {device}"));
                node = next;
            }
            for h in 0..r.halves {
                let k = r.series + h + 1;
                let next = if k == links {
                    format!("VG{side}")
                } else {
                    format!("{lower}_{k}")
                };
                out.push(format!("X{name}_{k}A {node} {next} VSS {device}"));
                out.push(format!("X{name}_{k}B {node} {next} VSS {device}"));
                node = next;
            }
        }
    }
    out.push(".ends".into());
    out
}

/// The capacitor array of one integrator: on each side a fixed part from the
/// virtual ground to the output, and each trim group from its switch node to the
/// output. The top plate comes first and faces the virtual ground.
fn carray(table: &UnitTable, i: usize) -> Vec<String> {
    let integrator = &table.integrators[i];
    let unit = &table.cap_unit;
    let device = format!("{} w={} l={}", unit.device, fmt_um(unit.w_um), fmt_um(unit.l_um));
    let bits = integrator.cap_groups.len();
    let mut ports: Vec<String> = ["VGP", "VGN", "OUTP", "OUTN"].map(String::from).to_vec();
    for side in ["P", "N"] {
        for b in 0..bits {
            ports.push(format!("S{side}{b}"));
        }
    }
    // the layout's dummy ring is tied to VSS
    ports.push("VSS".into());
    let mut out = vec![format!(".subckt {} {}", carray_name(table, i), ports.join(" "))];
    for side in ["P", "N"] {
        let cap = format!("{}{side}", integrator.cap);
        out.push(format!("* {cap}: fixed part, {} units", integrator.cap_fixed));
        for k in 1..=integrator.cap_fixed {
            out.push(format!("X{cap}_{k} VG{side} OUT{side} {device}"));
        }
        for (b, units) in integrator.cap_groups.iter().enumerate() {
            out.push(format!("* {cap}: trim bit {b}, {}", units_text(*units)));
            for k in 1..=*units {
                out.push(format!("X{cap}_T{b}_{k} S{side}{b} OUT{side} {device}"));
            }
        }
    }
    out.push(".ends".into());
    out
}

/// Ports of the filter's top cell in order.
pub fn filter_ports(table: &UnitTable) -> Vec<String> {
    let mut ports: Vec<String> = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN"].map(String::from).to_vec();
    ports.extend((0..table.trim_bits).map(|b| format!("TRIM{b}")));
    ports
}

/// The whole filter as a SPICE netlist, from the unit-count table alone: the top
/// cell and the resistor and capacitor arrays of every integrator, unit by unit.
/// Every trim group has one switch for each of its units.
pub fn filter_cell(table: &UnitTable, generator: &str) -> Result<String, NetlistError> {
    table.design(table.default_code).map_err(NetlistError::Table)?;
    // every code, because a group may hold the only units of a capacitor
    for code in 0..1u32 << table.trim_bits {
        table.design(code).map_err(NetlistError::Table)?;
    }
    for integrator in &table.integrators {
        if integrator.cap_groups.len() != table.trim_bits as usize {
            return Err(NetlistError::Groups {
                integrator: integrator.name.clone(),
                groups: integrator.cap_groups.len(),
                bits: table.trim_bits,
            });
        }
    }
    let n = table.integrators.len();
    if n > BIAS_OUTPUTS {
        return Err(NetlistError::Bias { integrators: n });
    }
    let nets = Nets::new(table).map_err(NetlistError::Table)?;

    let mut out = vec![format!("* generated by {generator}"), String::new()];
    for i in 0..n {
        out.extend(rarray(table, i));
        out.push(String::new());
        out.extend(carray(table, i));
        out.push(String::new());
    }

    out.push(format!(".subckt {} {}", table.name, filter_ports(table).join(" ")));
    out.push("* BIAS".into());
    let bias: Vec<String> = (1..=BIAS_OUTPUTS)
        .map(|k| {
            if k <= n {
                format!("ib{k}")
            } else {
                format!("ib{k}_unused")
            }
        })
        .collect();
    out.push(format!(
        "XBIAS {} {} icomp vcm VDD VSS {BIAS_CELL}",
        bias[0],
        bias[1..].join(" ")
    ));
    for (i, integrator) in table.integrators.iter().enumerate() {
        let k = i + 1;
        let (op, on) = &nets.outputs[i];
        out.push(format!("* INTEGRATOR {k}"));
        out.push(format!("XA{k} gn{k} gp{k} {op} {on} vcm ib{k} VDD VSS {OTA_CELL}"));
        let mut ends = Vec::new();
        for r in &integrator.inputs {
            let (p, m) = nets.source(table, &r.from).expect("checked by design()");
            // a crossed input takes the p wire of its source to the n side
            let (to_p, to_n) = if r.wiring == "crossed" { (m, p) } else { (p, m) };
            ends.push(format!("{to_p} {to_n}"));
        }
        out.push(format!(
            "XR{k} {} gp{k} gn{k} VSS {}",
            ends.join(" "),
            rarray_name(table, i)
        ));
        let switch_nodes: Vec<String> = ["p", "n"]
            .iter()
            .flat_map(|side| (0..table.trim_bits).map(move |b| format!("s{k}{side}{b}")))
            .collect();
        out.push(format!(
            "XC{k} gp{k} gn{k} {op} {on} {} VSS {}",
            switch_nodes.join(" "),
            carray_name(table, i)
        ));
        for side in ["p", "n"] {
            for (b, units) in integrator.cap_groups.iter().enumerate() {
                for u in 1..=*units {
                    out.push(format!(
                        "XS{k}{}{b}_{u} s{k}{side}{b} g{side}{k} TRIM{b} VDD VSS {SWITCH_CELL}",
                        side.to_uppercase()
                    ));
                }
            }
        }
    }
    out.push(".ends".into());
    Ok(out.join("\n") + "\n")
}
