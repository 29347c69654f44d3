use serde::{Deserialize, Serialize};

use crate::response::{switched_f3db_hz, Amp, Switched};
use crate::synthesis::Design;
use crate::units::{Trim, UnitTable};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CodeFigures {
    pub code: u32,
    /// capacitor units per side, one count per integrator
    pub cap_units: Vec<u32>,
    /// at nominal R C with ideal amplifiers and the typical switch
    pub f3db_hz: f64,
    pub f3db_hz_worst_switch: f64,
    pub f3db_hz_without_switches: f64,
    /// R C relative to nominal over which the code map selects this code,
    /// above rc_low and up to rc_high; none past the end codes
    pub rc_low: Option<f64>,
    pub rc_high: Option<f64>,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct Miss {
    /// f3db / target - 1
    pub error: f64,
    pub code: u32,
    pub rc: f64,
}

/// One code at one R C where the error is judged: a threshold of the code map
/// or an end of the span.
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
pub struct Point {
    pub code: u32,
    pub rc: f64,
    pub error: f64,
    pub error_without_switches: f64,
}

/// The trim codes of a unit table and the map from a part's R C to its code.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct TrimPlan {
    pub generated: String,
    pub name: String,
    /// f3db of the unrounded design, which every code should give at its own R C
    pub target_hz: f64,
    pub bits: u32,
    /// on-resistance of the switch of one capacitor unit, worst corner and tt
    pub switch_ohms: f64,
    pub switch_ohms_typical: f64,
    /// capacitance the end codes must reach, relative to the fc capacitance
    pub span: [f64; 2],
    /// capacitance of the lowest and the highest code, relative to the fc capacitance
    pub covered: [f64; 2],
    /// capacitor units of the smallest integrator that give fc exactly
    pub units_for_fc: f64,
    /// one LSB relative to the fc capacitance
    pub step: f64,
    /// largest capacitance ratio of two adjacent codes
    pub largest_ratio: f64,
    pub default_code: u32,
    /// worst error midway between codes and at the ends of the span
    pub worst: Miss,
    pub worst_without_switches: Miss,
    pub points: Vec<Point>,
    pub codes: Vec<CodeFigures>,
}

impl TrimPlan {
    /// Code the map selects for a part whose R C is rc times nominal.
    pub fn select(&self, rc: f64) -> u32 {
        self.codes
            .iter()
            .filter(|c| c.rc_low.is_some_and(|low| low >= rc))
            .count() as u32
    }

    /// R C of the two crossings that the span stands for, low then high.
    pub fn rc_span(&self) -> [f64; 2] {
        [1.0 / self.span[1], 1.0 / self.span[0]]
    }

    /// Most negative error over the points, with or without the switches.
    pub fn lowest(&self, with_switches: bool) -> Miss {
        let misses = miss_list(&self.points, with_switches);
        misses.into_iter().min_by(|a, b| a.error.total_cmp(&b.error)).unwrap()
    }
}

fn miss_list(points: &[Point], with_switches: bool) -> Vec<Miss> {
    points
        .iter()
        .map(|p| Miss {
            error: if with_switches {
                p.error
            } else {
                p.error_without_switches
            },
            code: p.code,
            rc: p.rc,
        })
        .collect()
}

fn worst(points: &[Point], with_switches: bool) -> Miss {
    miss_list(points, with_switches)
        .into_iter()
        .max_by(|a, b| a.error.abs().total_cmp(&b.error.abs()))
        .expect("the span ends are always judged")
}

/// Switched groups of every integrator at a code. A group of n units has n unit
/// switches in parallel, so every group has the R C of one unit and its switch.
pub fn switches(table: &UnitTable, code: u32, switch_ohms: f64) -> Vec<Vec<Switched>> {
    table
        .integrators
        .iter()
        .map(|integrator| {
            integrator
                .cap_groups
                .iter()
                .enumerate()
                .filter(|(b, _)| code >> b & 1 == 1)
                .map(|(_, &units)| Switched {
                    farads: units as f64 * table.cap_unit.farads,
                    ohms: switch_ohms / units as f64,
                })
                .collect()
        })
        .collect()
}

fn scaled(design: &Design, rc: f64) -> Design {
    let mut out = design.clone();
    for integrator in &mut out.integrators {
        for input in &mut integrator.inputs {
            input.ohms *= rc;
        }
    }
    out
}

/// Figures of every trim code of a table with ideal amplifiers. The oscillator
/// sees only R C, so the threshold between two codes is the geometric mean of
/// the R C that each code's capacitance corrects, switches ignored. The error
/// is judged at every threshold in the span, for both codes, and at the span
/// ends, with the filter resistors scaled by R C, the switches not, and every
/// switch at its worst corner. The f3db of each code at nominal R C is also
/// given with the typical switch.
pub fn plan(table: &UnitTable, trim: Trim, target_hz: f64, lsb_for_fc: f64, smallest: usize) -> TrimPlan {
    let lsb = table.integrators[smallest].cap_groups[0] as f64;
    let units_for_fc = lsb_for_fc * lsb;
    let count = 1u32 << table.trim_bits;
    let units = |code: u32| table.cap_units(smallest, code) as f64;

    // code map
    let thresholds: Vec<f64> = (0..count - 1)
        .map(|k| units_for_fc / (units(k) * units(k + 1)).sqrt())
        .collect();

    let designs: Vec<Design> = (0..count)
        .map(|k| {
            table
                .design(k)
                .expect("every code of a table built here gives a design")
        })
        .collect();
    let f3db = |code: u32, rc: f64, switch_ohms: Option<f64>| {
        let design = scaled(&designs[code as usize], rc);
        let groups = switch_ohms.map_or(Vec::new(), |ohms| switches(table, code, ohms));
        switched_f3db_hz(&design, &groups, target_hz, Amp::Ideal).expect("a low-pass ladder falls 3 dB within 100 fc")
    };
    let worst_switch = Some(trim.switch_ohms);

    // error midway between codes and at the span ends
    let select = |rc: f64| thresholds.iter().filter(|&&t| t >= rc).count() as u32;
    let (rc_low, rc_high) = (1.0 / trim.span[1], 1.0 / trim.span[0]);
    let mut places = vec![(select(rc_low), rc_low), (select(rc_high), rc_high)];
    for (k, &rc) in thresholds.iter().enumerate() {
        if (rc_low..=rc_high).contains(&rc) {
            places.push((k as u32, rc));
            places.push((k as u32 + 1, rc));
        }
    }
    places.sort_by(|a, b| a.0.cmp(&b.0).then(b.1.total_cmp(&a.1)));
    let points: Vec<Point> = places
        .iter()
        .map(|&(code, rc)| Point {
            code,
            rc,
            error: f3db(code, rc, worst_switch) / target_hz - 1.0,
            error_without_switches: f3db(code, rc, None) / target_hz - 1.0,
        })
        .collect();

    TrimPlan {
        generated: table.generated.clone(),
        name: table.name.clone(),
        target_hz,
        bits: table.trim_bits,
        switch_ohms: trim.switch_ohms,
        switch_ohms_typical: trim.switch_ohms_typical,
        span: trim.span,
        covered: [units(0) / units_for_fc, units(count - 1) / units_for_fc],
        units_for_fc,
        step: lsb / units_for_fc,
        largest_ratio: (0..count - 1).map(|k| units(k + 1) / units(k)).fold(1.0, f64::max),
        default_code: table.default_code,
        worst: worst(&points, true),
        worst_without_switches: worst(&points, false),
        points,
        codes: (0..count)
            .map(|k| CodeFigures {
                code: k,
                cap_units: (0..table.integrators.len()).map(|i| table.cap_units(i, k)).collect(),
                f3db_hz: f3db(k, 1.0, Some(trim.switch_ohms_typical)),
                f3db_hz_worst_switch: f3db(k, 1.0, worst_switch),
                f3db_hz_without_switches: f3db(k, 1.0, None),
                rc_low: thresholds.get(k as usize).copied(),
                rc_high: k.checked_sub(1).map(|j| thresholds[j as usize]),
            })
            .collect(),
    }
}
