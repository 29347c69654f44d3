use num_complex::Complex64;
use serde::{Deserialize, Serialize};

use crate::response::{largest_difference, log_grid, output, peaks_db, Amp};
use crate::synthesis::{Design, Source, UnitChain};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ResUnit {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub ohms: f64,
    /// capacitance to substrate of one unit, half at either end
    #[serde(default)]
    pub substrate_farads: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CapUnit {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub farads: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trim {
    pub bits: u32,
    pub fixed_lsb: u32,
    /// capacitor units of one LSB in the smallest integrator
    pub lsb_units: u32,
    pub nominal_hz: f64,
    /// capacitance that the lowest and the highest code must reach, relative to the fc capacitance
    pub span: [f64; 2],
    /// on-resistance of the switch of one capacitor unit, at its worst corner
    pub switch_ohms: f64,
    /// the same at tt, for the f3db of each code
    pub switch_ohms_typical: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GuardLimits {
    pub peak_spread_db: f64,
    pub moved_db: f64,
}

pub const GUARD: GuardLimits = GuardLimits {
    peak_spread_db: 0.5,
    moved_db: 0.05,
};

/// What the rounding guard judges: the peak gain of every integrator output,
/// and the largest change of the filter response against the unrounded design.
#[derive(Debug, Clone, PartialEq)]
pub struct GuardFigures {
    pub peaks_db: Vec<f64>,
    pub moved_db: f64,
    pub moved_at_hz: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum GuardError {
    Peaks { spread_db: f64, high: usize, low: usize },
    Moved { moved_db: f64, at_hz: f64 },
}

impl std::fmt::Display for GuardError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            GuardError::Peaks { spread_db, high, low } => write!(
                f,
                "peak gains differ by {spread_db:.3} dB (integrator {} highest, integrator {} lowest), more than {} dB",
                high + 1,
                low + 1,
                GUARD.peak_spread_db
            ),
            GuardError::Moved { moved_db, at_hz } => write!(
                f,
                "the response moved by {moved_db:+.3} dB at {:.4} MHz, more than {} dB",
                at_hz / 1e6,
                GUARD.moved_db
            ),
        }
    }
}

#[allow(clippy::neg_cmp_op_on_partial_ord)]
pub fn guard(figures: &GuardFigures, limits: GuardLimits) -> Result<(), GuardError> {
    let peaks = &figures.peaks_db;
    let high = (0..peaks.len()).max_by(|&a, &b| peaks[a].total_cmp(&peaks[b])).unwrap();
    let low = (0..peaks.len()).min_by(|&a, &b| peaks[a].total_cmp(&peaks[b])).unwrap();
    let spread_db = peaks[high] - peaks[low];
    // negated so that a figure that is not a number fails
    if !(spread_db <= limits.peak_spread_db) {
        return Err(GuardError::Peaks { spread_db, high, low });
    }
    if !(figures.moved_db.abs() <= limits.moved_db) {
        return Err(GuardError::Moved {
            moved_db: figures.moved_db,
            at_hz: figures.moved_at_hz,
        });
    }
    Ok(())
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ResistorUnits {
    pub name: String,
    pub from: String,
    pub wiring: String,
    /// units in series, plus one pair of units in parallel when halves is 1
    pub series: u32,
    pub halves: u32,
}

impl ResistorUnits {
    pub fn value_units(&self) -> f64 {
        self.series as f64 + 0.5 * self.halves as f64
    }

    pub fn unit_count(&self) -> u32 {
        self.series + 2 * self.halves
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct IntegratorUnits {
    pub name: String,
    pub cap: String,
    /// capacitor units always connected, per side
    pub cap_fixed: u32,
    /// capacitor units of each trim bit, LSB first, per side
    pub cap_groups: Vec<u32>,
    pub inputs: Vec<ResistorUnits>,
}

/// Most trim bits a table may hold, as the filter file allows.
pub const MOST_BITS: u32 = 8;

/// The unit-count table. Every count is per side of the differential filter.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct UnitTable {
    pub generated: String,
    pub name: String,
    pub res_unit: ResUnit,
    pub cap_unit: CapUnit,
    pub r0_ohms: f64,
    pub trim_bits: u32,
    pub default_code: u32,
    pub output_wiring: String,
    pub integrators: Vec<IntegratorUnits>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum TableError {
    Source {
        integrator: String,
        input: String,
        from: String,
    },
    Wiring {
        integrator: String,
        input: String,
        wiring: String,
    },
    Empty {
        what: String,
    },
    Code {
        code: u32,
        bits: u32,
    },
    Bits {
        bits: u32,
    },
    Repeated {
        what: String,
    },
}

impl std::fmt::Display for TableError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            TableError::Source {
                integrator,
                input,
                from,
            } => {
                write!(f, "{integrator}.{input}: unknown source {from:?}")
            }
            TableError::Wiring {
                integrator,
                input,
                wiring,
            } => {
                write!(
                    f,
                    "{integrator}.{input}: wiring must be direct or crossed, got {wiring:?}"
                )
            }
            TableError::Empty { what } => write!(f, "{what} has no units"),
            TableError::Code { code, bits } => write!(f, "code {code} does not fit {bits} trim bits"),
            TableError::Bits { bits } => write!(f, "trim_bits must be from 1 to {MOST_BITS}, got {bits}"),
            TableError::Repeated { what } => write!(f, "{what} is named twice"),
        }
    }
}

fn wiring(crossed: bool) -> &'static str {
    if crossed {
        "crossed"
    } else {
        "direct"
    }
}

fn parse_wiring(integrator: &str, input: &str, text: &str) -> Result<bool, TableError> {
    match text {
        "direct" => Ok(false),
        "crossed" => Ok(true),
        _ => Err(TableError::Wiring {
            integrator: integrator.into(),
            input: input.into(),
            wiring: text.into(),
        }),
    }
}

impl UnitTable {
    pub fn cap_units(&self, integrator: usize, code: u32) -> u32 {
        let i = &self.integrators[integrator];
        i.cap_fixed
            + i.cap_groups
                .iter()
                .enumerate()
                .filter(|(b, _)| code >> b & 1 == 1)
                .map(|(_, u)| u)
                .sum::<u32>()
    }

    /// The filter that the table describes, at the given trim code.
    pub fn design(&self, code: u32) -> Result<Design, TableError> {
        if !(1..=MOST_BITS).contains(&self.trim_bits) {
            return Err(TableError::Bits { bits: self.trim_bits });
        }
        if code >> self.trim_bits != 0 {
            return Err(TableError::Code {
                code,
                bits: self.trim_bits,
            });
        }
        let names: Vec<&str> = self.integrators.iter().map(|i| i.name.as_str()).collect();
        if let Some(k) = (1..names.len()).find(|&k| names[..k].contains(&names[k])) {
            return Err(TableError::Repeated {
                what: format!("integrator {}", names[k]),
            });
        }
        for table in &self.integrators {
            let inputs: Vec<&str> = table.inputs.iter().map(|r| r.name.as_str()).collect();
            if let Some(k) = (1..inputs.len()).find(|&k| inputs[..k].contains(&inputs[k])) {
                return Err(TableError::Repeated {
                    what: format!("{}.{}", table.name, inputs[k]),
                });
            }
        }
        let mut integrators = Vec::new();
        for (index, table) in self.integrators.iter().enumerate() {
            let cap_units = self.cap_units(index, code);
            if cap_units == 0 {
                return Err(TableError::Empty {
                    what: format!("{}.{}", table.name, table.cap),
                });
            }
            let mut inputs = Vec::new();
            for r in &table.inputs {
                let from = if r.from == "in" {
                    Source::Input
                } else if let Some(j) = names.iter().position(|n| *n == r.from) {
                    Source::State(j)
                } else {
                    return Err(TableError::Source {
                        integrator: table.name.clone(),
                        input: r.name.clone(),
                        from: r.from.clone(),
                    });
                };
                if r.unit_count() == 0 {
                    return Err(TableError::Empty {
                        what: format!("{}.{}", table.name, r.name),
                    });
                }
                inputs.push(crate::synthesis::Input {
                    name: r.name.clone(),
                    from,
                    crossed: parse_wiring(&table.name, &r.name, &r.wiring)?,
                    ohms: r.value_units() * self.res_unit.ohms,
                    chain: Some(UnitChain {
                        series: r.series,
                        halves: r.halves,
                        unit_farads: self.res_unit.substrate_farads,
                    }),
                });
            }
            integrators.push(crate::synthesis::Integrator {
                cap_name: table.cap.clone(),
                farads: cap_units as f64 * self.cap_unit.farads,
                inputs,
            });
        }
        Ok(Design {
            integrators,
            output_crossed: parse_wiring("output", "wiring", &self.output_wiring)?,
        })
    }
}

/// Everything the tool needs to turn a scaled design into unit counts.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub name: String,
    pub generated: String,
    pub fc_hz: f64,
    /// resistance the design was denormalized with; the search moves it
    pub r0_ohms: f64,
    pub r0_window: f64,
    pub res_unit: ResUnit,
    pub cap_unit: CapUnit,
    pub trim: Trim,
    pub limits: GuardLimits,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Realised {
    pub table: UnitTable,
    pub figures: GuardFigures,
    /// the unrounded design at the realised R0 and nominal frequency
    pub reference: Design,
    pub nominal_hz: f64,
    /// capacitor LSBs of the smallest integrator that would give fc exactly
    pub lsb_for_fc: f64,
    /// index of the smallest integrator
    pub smallest: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub enum UnitsError {
    NoCapacitor,
    Window {
        r0_ohms: f64,
        window: f64,
        unit_ohms: f64,
    },
    TooMany {
        field: &'static str,
        what: String,
    },
    Nominal {
        wanted_hz: f64,
        lowest_hz: f64,
        highest_hz: f64,
    },
    Guard {
        error: GuardError,
        r0_ohms: f64,
    },
    Span {
        wanted: [f64; 2],
        closest: [f64; 2],
        closest_r0_ohms: f64,
        r0_ohms: f64,
        window: f64,
    },
}

/// Largest count of units the search takes on, for R0 in units and for the
/// capacitor ratio between integrators.
pub const MOST_UNITS: f64 = 1000.0;

impl std::fmt::Display for UnitsError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            UnitsError::NoCapacitor => write!(f, "the design has no integrating capacitor"),
            UnitsError::Window { r0_ohms, window, unit_ohms } => write!(
                f,
                "filter.r0_window: no R0 within {:.1}% of {r0_ohms:.0} Ohm is a whole number of half units of {unit_ohms:.1} Ohm",
                window * 100.0
            ),
            UnitsError::TooMany { field, what } => write!(f, "{field}: {what}, more than {MOST_UNITS} units"),
            UnitsError::Nominal { wanted_hz, lowest_hz, highest_hz } => write!(
                f,
                "trim.nominal_hz: {:.4} MHz is outside what the trim codes give ({:.4} MHz to {:.4} MHz)",
                wanted_hz / 1e6,
                lowest_hz / 1e6,
                highest_hz / 1e6
            ),
            UnitsError::Guard { error, r0_ohms } => write!(
                f,
                "rounding guard: no unit realisation passes; closest at R0 = {r0_ohms:.0} Ohm: {error}"
            ),
            UnitsError::Span { wanted, closest, closest_r0_ohms, r0_ohms, window } => write!(
                f,
                "trim.span: no R0 within {:.1}% of {r0_ohms:.0} Ohm lets the codes cover {:.3} to {:.3} of the fc capacitance; closest covers {:.3} to {:.3} at R0 = {closest_r0_ohms:.0} Ohm",
                window * 100.0,
                wanted[0],
                wanted[1],
                closest[0],
                closest[1]
            ),
        }
    }
}

fn guard_frequencies(nominal_hz: f64) -> Vec<f64> {
    log_grid(nominal_hz / 100.0, 3.0 * nominal_hz, 121)
}

/// Figures of the guard for a realised design against its unrounded reference.
pub fn guard_figures(realised: &Design, reference: &Design, nominal_hz: f64) -> GuardFigures {
    let freqs = guard_frequencies(nominal_hz);
    let a: Vec<Complex64> = freqs.iter().map(|&f| output(realised, f, Amp::Ideal)).collect();
    let b: Vec<Complex64> = freqs.iter().map(|&f| output(reference, f, Amp::Ideal)).collect();
    let (moved_db, moved_at_hz) = largest_difference(&a, &b, &freqs);
    GuardFigures {
        peaks_db: peaks_db(realised, nominal_hz, Amp::Ideal),
        moved_db,
        moved_at_hz,
    }
}

struct Candidate {
    half_units: Vec<u32>,
    figures: GuardFigures,
    verdict: Result<(), GuardError>,
}

fn ranks_before(a: &Candidate, b: &Candidate) -> bool {
    match (&a.verdict, &b.verdict) {
        (Ok(()), Err(_)) => true,
        (Err(_), Ok(())) => false,
        _ => {
            let units = |c: &Candidate| c.half_units.iter().sum::<u32>();
            (a.figures.moved_db.abs(), units(a)) < (b.figures.moved_db.abs(), units(b))
        }
    }
}

/// Rounds every resistor of a scaled design to whole and half units, and every
/// capacitor to units of a fixed part and binary trim groups. R0 is tried in
/// half-unit steps outward from the design's own value, and the first R0 whose
/// codes cover the trim span and whose realisation passes the rounding guard is
/// taken.
pub fn realise(design: &Design, plan: &Plan) -> Result<Realised, UnitsError> {
    let caps: Vec<f64> = design.integrators.iter().map(|i| i.farads).collect();
    let reference_index = (0..caps.len())
        .min_by(|&a, &b| caps[a].total_cmp(&caps[b]))
        .ok_or(UnitsError::NoCapacitor)?;
    let c_min = caps[reference_index];
    let ratio = caps[(0..caps.len()).max_by(|&a, &b| caps[a].total_cmp(&caps[b])).unwrap()] / c_min;
    if ratio.is_nan() || ratio.round() > MOST_UNITS {
        return Err(UnitsError::TooMany {
            field: "prototype.arms",
            what: format!("the integrating capacitors differ by a ratio of {ratio:.0}"),
        });
    }
    let lsb: Vec<u32> = caps
        .iter()
        .map(|c| ((c / c_min).round() as u32).max(1) * plan.trim.lsb_units)
        .collect();

    let unit = plan.res_unit.ohms;
    let lo = (2.0 * plan.r0_ohms * (1.0 - plan.r0_window) / unit).ceil();
    let hi = (2.0 * plan.r0_ohms * (1.0 + plan.r0_window) / unit).floor();
    if hi.is_nan() || hi > 2.0 * MOST_UNITS {
        return Err(UnitsError::TooMany {
            field: "filter.r0_ohm",
            what: format!("R0 is {:.0} resistor units", hi / 2.0),
        });
    }
    let mut steps: Vec<u32> = (lo.max(1.0) as u32..=hi as u32).collect();
    steps.sort_by(|a, b| {
        let d = |h: &u32| (*h as f64 * unit / 2.0 - plan.r0_ohms).abs();
        d(a).total_cmp(&d(b)).then(a.cmp(b))
    });
    if steps.is_empty() {
        return Err(UnitsError::Window {
            r0_ohms: plan.r0_ohms,
            window: plan.r0_window,
            unit_ohms: unit,
        });
    }

    // nominal frequency of each trim code, at an R0 lambda times the design's
    let codes = 1u32 << plan.trim.bits;
    let nominal = |code: u32, lambda: f64| {
        let units = lsb[reference_index] as f64 * (plan.trim.fixed_lsb + code) as f64;
        plan.fc_hz * c_min / (lambda * units * plan.cap_unit.farads)
    };
    let (lowest_hz, highest_hz) = (nominal(codes - 1, 1.0), nominal(0, 1.0));
    let wanted_hz = plan.trim.nominal_hz;
    if wanted_hz.is_nan() || wanted_hz < lowest_hz || wanted_hz > highest_hz {
        return Err(UnitsError::Nominal {
            wanted_hz,
            lowest_hz,
            highest_hz,
        });
    }

    let mut closest: Option<(Candidate, f64)> = None;
    let mut closest_span: Option<([f64; 2], f64)> = None;
    for step in steps {
        let r0 = step as f64 * unit / 2.0;
        let lambda = r0 / plan.r0_ohms;
        let ideal_ref_cap = c_min / lambda;

        // span of the codes after rounding to whole units
        let units_for_fc = ideal_ref_cap / plan.cap_unit.farads;
        let covered = covered_span(lsb[reference_index], plan.trim, units_for_fc);
        if !covers(covered, plan.trim.span) {
            let miss = |c: [f64; 2]| span_miss(c, plan.trim.span);
            if closest_span.is_none_or(|(c, _)| miss(covered) < miss(c)) {
                closest_span = Some((covered, r0));
            }
            continue;
        }

        // trim code nearest the wanted nominal frequency
        let miss = |code: u32| (nominal(code, lambda) - wanted_hz).abs();
        let code = (0..codes).min_by(|&a, &b| miss(a).total_cmp(&miss(b))).unwrap();
        let nominal_hz = nominal(code, lambda);
        let cap_units: Vec<u32> = lsb.iter().map(|m| m * (plan.trim.fixed_lsb + code)).collect();
        let ref_cap = cap_units[reference_index] as f64 * plan.cap_unit.farads;

        let mut reference = design.clone();
        let mut realised = design.clone();
        for (i, integrator) in reference.integrators.iter_mut().enumerate() {
            integrator.farads *= ref_cap / c_min;
            realised.integrators[i].farads = cap_units[i] as f64 * plan.cap_unit.farads;
            for input in &mut integrator.inputs {
                input.ohms *= lambda;
            }
        }

        // every resistor to the half unit below or above its value, with the
        // rounding of its integrator's capacitor taken into the resistor
        let targets: Vec<f64> = reference
            .integrators
            .iter()
            .zip(&realised.integrators)
            .flat_map(|(i, r)| {
                i.inputs
                    .iter()
                    .map(move |x| 2.0 * x.ohms * i.farads / (r.farads * unit))
            })
            .collect();
        let options: Vec<Vec<u32>> = targets
            .iter()
            .map(|t| {
                let mut o = vec![t.floor().max(1.0) as u32, t.ceil().max(1.0) as u32];
                o.dedup();
                o
            })
            .collect();
        let freqs = guard_frequencies(nominal_hz);
        let wanted: Vec<Complex64> = freqs.iter().map(|&f| output(&reference, f, Amp::Ideal)).collect();
        let mut pick = vec![0usize; options.len()];
        let mut best: Option<Candidate> = None;
        loop {
            let half_units: Vec<u32> = pick.iter().zip(&options).map(|(&p, o)| o[p]).collect();
            let mut k = 0;
            for integrator in realised.integrators.iter_mut() {
                for input in &mut integrator.inputs {
                    input.ohms = half_units[k] as f64 * unit / 2.0;
                    input.chain = Some(UnitChain {
                        series: half_units[k] / 2,
                        halves: half_units[k] % 2,
                        unit_farads: plan.res_unit.substrate_farads,
                    });
                    k += 1;
                }
            }
            let got: Vec<Complex64> = freqs.iter().map(|&f| output(&realised, f, Amp::Ideal)).collect();
            let (moved_db, moved_at_hz) = largest_difference(&got, &wanted, &freqs);
            let quick = GuardFigures {
                peaks_db: vec![0.0],
                moved_db,
                moved_at_hz,
            };
            let closer = match &best {
                None => true,
                Some(b) => b.verdict.is_err() && moved_db.abs() < b.figures.moved_db.abs(),
            };
            if guard(&quick, plan.limits).is_ok() || closer {
                let figures = GuardFigures {
                    peaks_db: peaks_db(&realised, nominal_hz, Amp::Ideal),
                    moved_db,
                    moved_at_hz,
                };
                let verdict = guard(&figures, plan.limits);
                let candidate = Candidate {
                    half_units,
                    figures,
                    verdict,
                };
                if best.as_ref().is_none_or(|b| ranks_before(&candidate, b)) {
                    best = Some(candidate);
                }
            }

            // next combination
            let mut digit = 0;
            while digit < pick.len() {
                pick[digit] += 1;
                if pick[digit] < options[digit].len() {
                    break;
                }
                pick[digit] = 0;
                digit += 1;
            }
            if digit == pick.len() {
                break;
            }
        }

        let best = best.expect("at least one combination is tried");
        if best.verdict.is_ok() {
            let table = build_table(design, plan, &best.half_units, &lsb, code, r0);
            // once more on the design read back from the table itself
            let realised = table.design(code).expect("a table built here is well formed");
            let figures = guard_figures(&realised, &reference, nominal_hz);
            guard(&figures, plan.limits).map_err(|error| UnitsError::Guard { error, r0_ohms: r0 })?;
            return Ok(Realised {
                table,
                figures,
                reference,
                nominal_hz,
                lsb_for_fc: ideal_ref_cap / (lsb[reference_index] as f64 * plan.cap_unit.farads),
                smallest: reference_index,
            });
        }
        if closest.as_ref().is_none_or(|(c, _)| ranks_before(&best, c)) {
            closest = Some((best, r0));
        }
    }
    match (closest, closest_span) {
        (Some((candidate, r0_ohms)), _) => Err(UnitsError::Guard {
            error: candidate.verdict.unwrap_err(),
            r0_ohms,
        }),
        (None, Some((covered, r0))) => Err(UnitsError::Span {
            wanted: plan.trim.span,
            closest: covered,
            closest_r0_ohms: r0,
            r0_ohms: plan.r0_ohms,
            window: plan.r0_window,
        }),
        (None, None) => unreachable!("every R0 either covers the span or misses it"),
    }
}

/// Capacitance of the lowest and the highest code of an integrator whose LSB
/// is lsb units, relative to the units_for_fc that give fc exactly.
pub fn covered_span(lsb: u32, trim: Trim, units_for_fc: f64) -> [f64; 2] {
    let fixed = (lsb * trim.fixed_lsb) as f64;
    let groups = (lsb as u64 * ((1u64 << trim.bits) - 1)) as f64;
    [fixed / units_for_fc, (fixed + groups) / units_for_fc]
}

pub fn covers(covered: [f64; 2], span: [f64; 2]) -> bool {
    covered[0] <= span[0] && covered[1] >= span[1]
}

/// Larger relative shortfall of the two ends, at most 1 when the span is covered.
fn span_miss(covered: [f64; 2], span: [f64; 2]) -> f64 {
    (covered[0] / span[0]).max(span[1] / covered[1])
}

fn build_table(design: &Design, plan: &Plan, half_units: &[u32], lsb: &[u32], code: u32, r0: f64) -> UnitTable {
    let mut k = 0;
    let integrators = design
        .integrators
        .iter()
        .enumerate()
        .map(|(i, integrator)| IntegratorUnits {
            name: format!("int{}", i + 1),
            cap: integrator.cap_name.clone(),
            cap_fixed: lsb[i] * plan.trim.fixed_lsb,
            cap_groups: (0..plan.trim.bits).map(|b| lsb[i] << b).collect(),
            inputs: integrator
                .inputs
                .iter()
                .map(|r| {
                    let h = half_units[k];
                    k += 1;
                    ResistorUnits {
                        name: r.name.clone(),
                        from: match r.from {
                            Source::Input => "in".to_string(),
                            Source::State(j) => format!("int{}", j + 1),
                        },
                        wiring: wiring(r.crossed).into(),
                        series: h / 2,
                        halves: h % 2,
                    }
                })
                .collect(),
        })
        .collect();
    UnitTable {
        generated: plan.generated.clone(),
        name: plan.name.clone(),
        res_unit: plan.res_unit.clone(),
        cap_unit: plan.cap_unit.clone(),
        r0_ohms: r0,
        trim_bits: plan.trim.bits,
        default_code: code,
        output_wiring: wiring(design.output_crossed).into(),
        integrators,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(peaks: &[f64], moved: f64) -> GuardFigures {
        GuardFigures {
            peaks_db: peaks.to_vec(),
            moved_db: moved,
            moved_at_hz: 1e6,
        }
    }

    #[test]
    fn guard_passes_inside_both_limits() {
        assert_eq!(guard(&figures(&[0.0, 0.49, 0.2], 0.049), GUARD), Ok(()));
        assert_eq!(guard(&figures(&[0.1, 0.1, 0.1], -0.049), GUARD), Ok(()));
    }

    #[test]
    fn guard_fails_just_past_the_peak_limit_in_both_orders() {
        match guard(&figures(&[0.0, 0.51, 0.2], 0.0), GUARD) {
            Err(GuardError::Peaks {
                high: 1,
                low: 0,
                spread_db,
            }) => assert!((spread_db - 0.51).abs() < 1e-12),
            other => panic!("{other:?}"),
        }
        match guard(&figures(&[0.51, 0.0, 0.2], 0.0), GUARD) {
            Err(GuardError::Peaks {
                high: 0,
                low: 1,
                spread_db,
            }) => assert!((spread_db - 0.51).abs() < 1e-12),
            other => panic!("{other:?}"),
        }
        match guard(&figures(&[0.2, -0.1, 0.41], 0.0), GUARD) {
            Err(GuardError::Peaks { high: 2, low: 1, .. }) => {}
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn guard_fails_just_past_the_moved_limit_in_both_senses() {
        for moved in [0.051, -0.051] {
            match guard(&figures(&[0.0, 0.0, 0.0], moved), GUARD) {
                Err(GuardError::Moved { moved_db, .. }) => assert_eq!(moved_db, moved),
                other => panic!("{other:?}"),
            }
        }
    }

    #[test]
    fn guard_fails_on_figures_that_are_not_numbers() {
        assert!(guard(&figures(&[0.0, f64::NAN, 0.0], 0.0), GUARD).is_err());
        assert!(guard(&figures(&[0.0, 0.0, 0.0], f64::NAN), GUARD).is_err());
    }
}
