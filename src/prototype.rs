use std::f64::consts::PI;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Arm {
    ShuntC,
    SeriesL,
}

impl Arm {
    pub fn parse(text: &str) -> Option<Arm> {
        match text {
            "shunt_c" => Some(Arm::ShuntC),
            "series_l" => Some(Arm::SeriesL),
            _ => None,
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Arm::ShuntC => "shunt_c",
            Arm::SeriesL => "series_l",
        }
    }
}

/// Normalized doubly terminated ladder: source and load in units of the source
/// resistance, element values g_k for a cut-off of 1 rad/s.
#[derive(Debug, Clone, PartialEq)]
pub struct Ladder {
    pub source: f64,
    pub load: f64,
    pub arms: Vec<(Arm, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum LadderError {
    Empty,
    Termination { which: &'static str, value: f64 },
    Value { index: usize, value: f64 },
    FirstArm,
    NotAlternating { index: usize },
}

impl std::fmt::Display for LadderError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            LadderError::Empty => write!(f, "the ladder has no arms"),
            LadderError::Termination { which, value } => {
                write!(f, "{which} must be a positive number, got {value}")
            }
            LadderError::Value { value, .. } => {
                write!(f, "element value must be a positive number, got {value}")
            }
            LadderError::FirstArm => write!(f, "the first arm must be shunt_c"),
            LadderError::NotAlternating { .. } => {
                write!(f, "arms must alternate between shunt_c and series_l")
            }
        }
    }
}

impl Ladder {
    pub fn order(&self) -> usize {
        self.arms.len()
    }

    pub fn values(&self) -> Vec<f64> {
        self.arms.iter().map(|a| a.1).collect()
    }

    pub fn check(&self) -> Result<(), LadderError> {
        if self.arms.is_empty() {
            return Err(LadderError::Empty);
        }
        for (which, value) in [("source", self.source), ("load", self.load)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(LadderError::Termination { which, value });
            }
        }
        for (index, &(arm, value)) in self.arms.iter().enumerate() {
            if !(value.is_finite() && value > 0.0) {
                return Err(LadderError::Value { index, value });
            }
            if index == 0 && arm != Arm::ShuntC {
                return Err(LadderError::FirstArm);
            }
            if index > 0 && arm == self.arms[index - 1].0 {
                return Err(LadderError::NotAlternating { index });
            }
        }
        Ok(())
    }

    /// Gain of the passive ladder at DC, V(load) / E.
    pub fn dc_gain(&self) -> f64 {
        self.load / (self.source + self.load)
    }
}

fn alternating(values: Vec<f64>, load: f64) -> Ladder {
    let arms = values
        .into_iter()
        .enumerate()
        .map(|(k, g)| (if k % 2 == 0 { Arm::ShuntC } else { Arm::SeriesL }, g))
        .collect();
    Ladder {
        source: 1.0,
        load,
        arms,
    }
}

pub fn butterworth(order: usize) -> Ladder {
    let n = order as f64;
    let values = (1..=order)
        .map(|k| 2.0 * ((2.0 * k as f64 - 1.0) * PI / (2.0 * n)).sin())
        .collect();
    alternating(values, 1.0)
}

/// Equal-ripple ladder with its ripple bandwidth at 1 rad/s. An even order ends
/// in a series inductor, so the table's last value coth^2(beta/4) is the load's
/// conductance and the load resistance is its inverse.
pub fn chebyshev(order: usize, ripple_db: f64) -> Ladder {
    let n = order as f64;
    let beta = (1.0 / (ripple_db / 17.37).tanh()).ln();
    let gamma = (beta / (2.0 * n)).sinh();
    let a = |k: usize| ((2.0 * k as f64 - 1.0) * PI / (2.0 * n)).sin();
    let b = |k: usize| gamma * gamma + (k as f64 * PI / n).sin().powi(2);
    let mut values = vec![2.0 * a(1) / gamma];
    for k in 2..=order {
        let previous = values[k - 2];
        values.push(4.0 * a(k - 1) * a(k) / (b(k - 1) * previous));
    }
    let load = if order % 2 == 1 {
        1.0
    } else {
        (beta / 4.0).tanh().powi(2)
    };
    alternating(values, load)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: &[f64], b: &[f64], tol: f64) -> bool {
        a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= tol)
    }

    #[test]
    fn butterworth_values() {
        assert!(close(&butterworth(3).values(), &[1.0, 2.0, 1.0], 1e-12));
        assert!(close(
            &butterworth(5).values(),
            &[0.618, 1.618, 2.0, 1.618, 0.618],
            1e-3
        ));
    }

    #[test]
    fn chebyshev_half_db_tables() {
        assert!(close(&chebyshev(3, 0.5).values(), &[1.5963, 1.0967, 1.5963], 2e-4));
        let five = [1.7058, 1.2296, 2.5408, 1.2296, 1.7058];
        assert!(close(&chebyshev(5, 0.5).values(), &five, 2e-4));
        let four = chebyshev(4, 0.5);
        assert!(close(&four.values(), &[1.6703, 1.1926, 2.3661, 0.8419], 2e-4));
        assert!((1.0 / four.load - 1.9841).abs() < 2e-4);
    }

    #[test]
    fn bad_ladders_are_refused() {
        let mut ladder = butterworth(3);
        ladder.arms[1].1 = 0.0;
        assert_eq!(ladder.check(), Err(LadderError::Value { index: 1, value: 0.0 }));
        ladder.arms[1].1 = -2.0;
        assert_eq!(ladder.check(), Err(LadderError::Value { index: 1, value: -2.0 }));
        let mut ladder = butterworth(3);
        ladder.arms[2].0 = Arm::SeriesL;
        assert_eq!(ladder.check(), Err(LadderError::NotAlternating { index: 2 }));
        let mut ladder = butterworth(3);
        ladder.arms[0].0 = Arm::SeriesL;
        assert_eq!(ladder.check(), Err(LadderError::FirstArm));
        let mut ladder = butterworth(3);
        ladder.load = 0.0;
        assert!(ladder.check().is_err());
        assert_eq!(Arm::parse("shunt_l"), None);
    }
}
