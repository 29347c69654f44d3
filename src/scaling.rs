use crate::response::{peaks_db, Amp};
use crate::synthesis::{Design, Source};

#[derive(Debug, Clone, PartialEq)]
pub struct Scaled {
    pub design: Design,
    pub factors: Vec<f64>,
    pub peaks_before_db: Vec<f64>,
    pub peaks_after_db: Vec<f64>,
}

/// Multiplies each state x_i by k_i. Every resistor from x_j into integrator i
/// becomes R k_j / k_i, so every loop product and the output are unchanged
/// when the output's own factor is 1.
pub fn apply(design: &Design, factors: &[f64]) -> Design {
    let mut out = design.clone();
    for (i, integrator) in out.integrators.iter_mut().enumerate() {
        for input in &mut integrator.inputs {
            let from = match input.from {
                Source::Input => 1.0,
                Source::State(j) => factors[j],
            };
            input.ohms *= from / factors[i];
        }
    }
    out
}

/// Dynamic-range scaling: every integrator output gets the peak gain of the
/// filter output.
pub fn equal_peaks(design: &Design, fc_hz: f64) -> Scaled {
    let before = peaks_db(design, fc_hz, Amp::Ideal);
    let target = *before.last().unwrap();
    let factors: Vec<f64> = before.iter().map(|p| 10f64.powf((target - p) / 20.0)).collect();
    let scaled = apply(design, &factors);
    let after = peaks_db(&scaled, fc_hz, Amp::Ideal);
    Scaled {
        design: scaled,
        factors,
        peaks_before_db: before,
        peaks_after_db: after,
    }
}
