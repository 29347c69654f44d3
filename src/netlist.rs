use std::f64::consts::PI;

use crate::prototype::{Arm, Ladder};
use crate::response::Amp;
use crate::synthesis::{Design, Source};

const IDEAL_GAIN: f64 = 1e8;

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
            out.push(format!("{}P {p} {to_p} {:.9e}", r.name, r.ohms));
            out.push(format!("{}N {n} {to_n} {:.9e}", r.name, r.ohms));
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
