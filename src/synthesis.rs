use std::f64::consts::PI;

use crate::prototype::{Arm, Ladder};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    Input,
    State(usize),
}

/// One input resistor of an integrator, the same on both sides. A crossed input
/// takes the p wire of its source to the n input of the integrator.
#[derive(Debug, Clone, PartialEq)]
pub struct Input {
    pub name: String,
    pub from: Source,
    pub crossed: bool,
    pub ohms: f64,
    /// the resistor's units, when their capacitance to substrate is modelled
    pub chain: Option<UnitChain>,
}

/// A resistor of equal units in series, and a parallel pair at the virtual
/// ground end when halves is 1. Each unit is a pi section with half of its
/// capacitance to substrate at either end.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct UnitChain {
    pub series: u32,
    pub halves: u32,
    /// capacitance to substrate of one unit
    pub unit_farads: f64,
}

impl UnitChain {
    /// Resistance of one unit of a chain whose whole resistance is ohms.
    pub fn unit_ohms(&self, ohms: f64) -> f64 {
        ohms / (self.series as f64 + 0.5 * self.halves as f64)
    }
}

/// Inverting integrator: s C x = -sum(+-x_j / R_j), one capacitor per side.
#[derive(Debug, Clone, PartialEq)]
pub struct Integrator {
    pub cap_name: String,
    pub farads: f64,
    pub inputs: Vec<Input>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub integrators: Vec<Integrator>,
    pub output_crossed: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Normalisation {
    /// Every coupling resistor R0, capacitors from the time constants.
    EqualResistors { r0: f64 },
    /// Every integrating capacitor the same, the two resistors of each loop equal.
    EqualCapacitors { farads: f64 },
}

/// State equations of the ladder with every integrator inverting:
/// s tau_i x_i = -sum_j w_ij x_j - w_in_i E.
#[derive(Debug, Clone, PartialEq)]
pub struct Equations {
    pub taus: Vec<f64>,
    pub weights: Vec<Vec<f64>>,
    pub input_weight: f64,
    pub output_crossed: bool,
}

/// Signs of the states: x = (-V1, -R I2, V3, R I4, -V5, ...).
fn state_sign(k: usize) -> f64 {
    if k % 4 < 2 {
        -1.0
    } else {
        1.0
    }
}

pub fn equations(ladder: &Ladder, fc_hz: f64, unity_dc_gain: bool) -> Equations {
    let n = ladder.order();
    let w0 = 2.0 * PI * fc_hz;

    // ladder equations s g_k y_k = sum a_kj y_j + a_in E, y = (V1, R I2, V3, ...)
    let mut a = vec![vec![0.0; n]; n];
    for k in 0..n {
        if k > 0 {
            a[k][k - 1] = 1.0;
        }
        if k + 1 < n {
            a[k][k + 1] = -1.0;
        }
    }
    a[0][0] -= 1.0 / ladder.source;
    let a_in = 1.0 / ladder.source;
    let (last_arm, _) = ladder.arms[n - 1];
    let output_factor = match last_arm {
        Arm::ShuntC => {
            a[n - 1][n - 1] -= 1.0 / ladder.load;
            1.0
        }
        Arm::SeriesL => {
            a[n - 1][n - 1] -= ladder.load;
            ladder.load
        }
    };

    let mut weights = vec![vec![0.0; n]; n];
    for k in 0..n {
        for j in 0..n {
            if a[k][j] != 0.0 {
                weights[k][j] = -state_sign(k) * state_sign(j) * a[k][j];
            }
        }
    }
    let gain = if unity_dc_gain { 1.0 / ladder.dc_gain() } else { 1.0 };
    Equations {
        taus: ladder.values().iter().map(|g| g / w0).collect(),
        weights,
        input_weight: -state_sign(0) * a_in * output_factor * gain,
        output_crossed: state_sign(n - 1) < 0.0,
    }
}

/// Realises the equations with one resistor per nonzero weight. The scale
/// factors k multiply the states before realisation (all ones for none).
fn realise(eq: &Equations, k: &[f64], caps: &[f64]) -> Design {
    let n = eq.taus.len();
    let mut next_resistor = n + 1;
    let mut integrators = Vec::with_capacity(n);
    for i in 0..n {
        let mut inputs = Vec::new();
        let mut add = |from: Source, weight: f64| {
            inputs.push(Input {
                name: format!("R{next_resistor}"),
                from,
                crossed: weight < 0.0,
                ohms: eq.taus[i] / (weight.abs() * caps[i]),
                chain: None,
            });
            next_resistor += 1;
        };
        if i == 0 {
            add(Source::Input, eq.input_weight * k[0]);
        }
        for j in 0..n {
            if eq.weights[i][j] != 0.0 {
                add(Source::State(j), eq.weights[i][j] * k[i] / k[j]);
            }
        }
        integrators.push(Integrator {
            cap_name: format!("C{}", n + 1 + i),
            farads: caps[i],
            inputs,
        });
    }
    Design {
        integrators,
        output_crossed: eq.output_crossed,
    }
}

pub fn synthesize(ladder: &Ladder, fc_hz: f64, normalisation: Normalisation, unity_dc_gain: bool) -> Design {
    let eq = equations(ladder, fc_hz, unity_dc_gain);
    let n = eq.taus.len();
    match normalisation {
        Normalisation::EqualResistors { r0 } => {
            let caps: Vec<f64> = eq.taus.iter().map(|t| t / r0).collect();
            realise(&eq, &vec![1.0; n], &caps)
        }
        Normalisation::EqualCapacitors { farads } => {
            let mut k = vec![1.0; n];
            for i in 0..n.saturating_sub(1) {
                let ratio = eq.taus[i + 1] * eq.weights[i][i + 1].abs() / (eq.taus[i] * eq.weights[i + 1][i].abs());
                k[i + 1] = k[i] * ratio.sqrt();
            }
            let last = k[n - 1];
            k.iter_mut().for_each(|v| *v /= last);
            realise(&eq, &k, &vec![farads; n])
        }
    }
}

/// Ratio of polynomials in s, coefficients in ascending powers.
#[derive(Debug, Clone, PartialEq)]
pub struct Rational {
    pub num: Vec<f64>,
    pub den: Vec<f64>,
}

fn poly_mul(a: &[f64], b: &[f64]) -> Vec<f64> {
    let mut out = vec![0.0; a.len() + b.len() - 1];
    for (i, x) in a.iter().enumerate() {
        for (j, y) in b.iter().enumerate() {
            out[i + j] += x * y;
        }
    }
    out
}

fn poly_add(a: &mut Vec<f64>, b: &[f64]) {
    if a.len() < b.len() {
        a.resize(b.len(), 0.0);
    }
    for (x, y) in a.iter_mut().zip(b) {
        *x += y;
    }
}

fn trim(mut p: Vec<f64>) -> Vec<f64> {
    while p.len() > 1 && p.last() == Some(&0.0) {
        p.pop();
    }
    p
}

impl Rational {
    /// Scales both polynomials so that the denominator is monic.
    pub fn monic(&self) -> Rational {
        let den = trim(self.den.clone());
        let lead = *den.last().unwrap();
        Rational {
            num: trim(self.num.iter().map(|c| c / lead).collect()),
            den: den.iter().map(|c| c / lead).collect(),
        }
    }

    /// Low-pass to band-pass mapping s -> q (s^2 + 1) / s.
    pub fn lowpass_to_bandpass(&self, q: f64) -> Rational {
        let degree = self.num.len().max(self.den.len()) - 1;
        let map = |p: &[f64]| {
            let mut out = vec![0.0];
            for (k, c) in p.iter().enumerate() {
                if *c == 0.0 {
                    continue;
                }
                let mut term = vec![*c * q.powi(k as i32)];
                for _ in 0..k {
                    term = poly_mul(&term, &[1.0, 0.0, 1.0]);
                }
                for _ in 0..degree - k {
                    term = poly_mul(&term, &[0.0, 1.0]);
                }
                poly_add(&mut out, &term);
            }
            out
        };
        Rational {
            num: map(&self.num),
            den: map(&self.den),
        }
        .monic()
    }
}

/// Normalized block of each integrator as drawn in a leapfrog block diagram:
/// the transfer from its coupling inputs to its output, wiring sign included.
pub fn integrator_blocks(eq: &Equations, fc_hz: f64) -> Vec<Rational> {
    let w0 = 2.0 * PI * fc_hz;
    let n = eq.taus.len();
    (0..n)
        .map(|i| {
            let coupling = (0..n)
                .find(|&j| j != i && eq.weights[i][j] != 0.0)
                .map(|j| eq.weights[i][j].signum())
                .unwrap_or(1.0);
            Rational {
                num: vec![-coupling],
                den: vec![eq.weights[i][i], eq.taus[i] * w0],
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prototype::butterworth;

    #[test]
    fn butterworth_wiring_follows_the_plan() {
        let design = synthesize(&butterworth(3), 1e6, Normalisation::EqualResistors { r0: 20e3 }, true);
        let rows: Vec<(String, Source, bool, f64)> = design
            .integrators
            .iter()
            .flat_map(|i| i.inputs.iter().map(|r| (r.name.clone(), r.from, r.crossed, r.ohms)))
            .collect();
        let expected = [
            ("R4", Source::Input, false, 10e3),
            ("R5", Source::State(0), false, 20e3),
            ("R6", Source::State(1), false, 20e3),
            ("R7", Source::State(0), true, 20e3),
            ("R8", Source::State(2), true, 20e3),
            ("R9", Source::State(1), false, 20e3),
            ("R10", Source::State(2), false, 20e3),
        ];
        assert_eq!(rows.len(), expected.len());
        for (row, want) in rows.iter().zip(expected) {
            assert_eq!((row.0.as_str(), row.1, row.2), (want.0, want.1, want.2));
            assert!((row.3 - want.3).abs() < 1e-6, "{} is {}", row.0, row.3);
        }
        let w0 = 2.0 * PI * 1e6;
        let caps: Vec<f64> = design.integrators.iter().map(|i| i.farads).collect();
        for (c, g) in caps.iter().zip([1.0, 2.0, 1.0]) {
            assert!((c - g / (w0 * 20e3)).abs() < 1e-18);
        }
        assert!(!design.output_crossed);
    }

    #[test]
    fn polynomial_helpers() {
        assert_eq!(poly_mul(&[1.0, 1.0], &[1.0, -1.0]), vec![1.0, 0.0, -1.0]);
        let r = Rational {
            num: vec![2.0, 0.0],
            den: vec![4.0, 2.0, 0.0],
        }
        .monic();
        assert_eq!(
            r,
            Rational {
                num: vec![1.0],
                den: vec![2.0, 1.0]
            }
        );
    }
}
