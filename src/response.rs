use std::f64::consts::PI;

use num_complex::Complex64;

use crate::synthesis::{Design, Input, Source};

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Amp {
    Ideal,
    /// One-pole amplifier A(s) = 2 pi GBW / s.
    Gbw(f64),
}

pub fn db(x: Complex64) -> f64 {
    20.0 * x.norm().log10()
}

fn solve(mut m: Vec<Vec<Complex64>>, mut b: Vec<Complex64>) -> Option<Vec<Complex64>> {
    let n = b.len();
    for col in 0..n {
        let pivot = (col..n).max_by(|&x, &y| m[x][col].norm().total_cmp(&m[y][col].norm()))?;
        if m[pivot][col].norm() == 0.0 {
            return None;
        }
        m.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let factor = m[row][col] / m[col][col];
            let pivot_row = m[col].clone();
            for (target, v) in m[row].iter_mut().zip(&pivot_row).skip(col) {
                *target -= factor * v;
            }
            let v = b[col];
            b[row] -= factor * v;
        }
    }
    let mut x = vec![Complex64::new(0.0, 0.0); n];
    for row in (0..n).rev() {
        let mut acc = b[row];
        for k in row + 1..n {
            acc -= m[row][k] * x[k];
        }
        x[row] = acc / m[row][row];
    }
    Some(x)
}

/// A switched trim group of an integrator: its capacitance in series with its
/// switch. The group's capacitance is part of the integrator's farads.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switched {
    pub farads: f64,
    pub ohms: f64,
}

/// Admittance of an integrator's capacitor: the part without a switch plus
/// every switched group through its switch.
fn admittance(farads: f64, switched: &[Switched], s: Complex64) -> Complex64 {
    if switched.is_empty() {
        return s * farads;
    }
    let fixed = farads - switched.iter().map(|g| g.farads).sum::<f64>();
    switched
        .iter()
        .fold(s * fixed, |y, g| y + s * g.farads / (1.0 + s * g.ohms * g.farads))
}

/// Admittances of an input resistor seen from the virtual ground: the current
/// into the virtual ground is transfer u - own v. A plain resistor gives G for
/// both. A unit chain is a two-port with ABCD matrix [a b; c d], which gives
/// transfer 1/b and own a/b. The admittance at the source end is left out,
/// because an ideal source or an amplifier output drives it.
pub fn input_admittances(input: &Input, s: Complex64) -> (Complex64, Complex64) {
    let plain = Complex64::new(1.0 / input.ohms, 0.0);
    let Some(chain) = input.chain.filter(|c| c.unit_farads != 0.0) else {
        return (plain, plain);
    };
    let unit_ohms = chain.unit_ohms(input.ohms);
    let section = |ohms: f64, farads_per_end: f64| {
        let y = s * farads_per_end;
        let a = 1.0 + y * ohms;
        [[a, Complex64::new(ohms, 0.0)], [y * (2.0 + y * ohms), a]]
    };
    let product = |x: [[Complex64; 2]; 2], y: [[Complex64; 2]; 2]| {
        let mut out = [[Complex64::new(0.0, 0.0); 2]; 2];
        for (row, x_row) in out.iter_mut().zip(&x) {
            for (col, value) in row.iter_mut().enumerate() {
                *value = x_row[0] * y[0][col] + x_row[1] * y[1][col];
            }
        }
        out
    };

    // source end first, the pair next to the virtual ground
    let unit = section(unit_ohms, chain.unit_farads / 2.0);
    let pair = section(unit_ohms / 2.0, chain.unit_farads);
    let one = Complex64::new(1.0, 0.0);
    let zero = Complex64::new(0.0, 0.0);
    let mut m = [[one, zero], [zero, one]];
    for _ in 0..chain.series {
        m = product(m, unit);
    }
    for _ in 0..chain.halves {
        m = product(m, pair);
    }
    (1.0 / m[0][1], m[0][0] / m[0][1])
}

/// Differential output of every integrator for a differential input of 1 V.
/// Each side is the half circuit: sum (Yt_j u_j - Yo_j v) + s C (x - v) = 0,
/// x = -A v, where Yt and Yo are both G for a plain resistor.
pub fn states(design: &Design, f_hz: f64, amp: Amp) -> Vec<Complex64> {
    switched_states(design, &[], f_hz, amp)
}

/// states() with switched trim groups, listed per integrator. An integrator
/// without an entry has no switch.
pub fn switched_states(design: &Design, switches: &[Vec<Switched>], f_hz: f64, amp: Amp) -> Vec<Complex64> {
    let n = design.integrators.len();
    let s = Complex64::new(0.0, 2.0 * PI * f_hz);
    let inv_gain = match amp {
        Amp::Ideal => Complex64::new(0.0, 0.0),
        Amp::Gbw(gbw) => s / (2.0 * PI * gbw),
    };
    let mut m = vec![vec![Complex64::new(0.0, 0.0); n]; n];
    let mut b = vec![Complex64::new(0.0, 0.0); n];
    for (i, integrator) in design.integrators.iter().enumerate() {
        let admittances: Vec<(Complex64, Complex64)> =
            integrator.inputs.iter().map(|r| input_admittances(r, s)).collect();
        let total: Complex64 = admittances.iter().map(|(_, own)| own).sum();
        let switched = switches.get(i).map_or(&[][..], Vec::as_slice);
        m[i][i] += admittance(integrator.farads, switched, s) * (1.0 + inv_gain) + total * inv_gain;
        for (input, &(transfer, _)) in integrator.inputs.iter().zip(&admittances) {
            let g = if input.crossed { -transfer } else { transfer };
            match input.from {
                Source::Input => b[i] -= g,
                Source::State(j) => m[i][j] += g,
            }
        }
    }
    solve(m, b).expect("singular leapfrog equations")
}

pub fn output(design: &Design, f_hz: f64, amp: Amp) -> Complex64 {
    switched_output(design, &[], f_hz, amp)
}

pub fn switched_output(design: &Design, switches: &[Vec<Switched>], f_hz: f64, amp: Amp) -> Complex64 {
    let x = *switched_states(design, switches, f_hz, amp).last().unwrap();
    if design.output_crossed {
        -x
    } else {
        x
    }
}

pub fn log_grid(lo: f64, hi: f64, points: usize) -> Vec<f64> {
    let step = (hi / lo).ln() / (points - 1) as f64;
    (0..points).map(|k| lo * (step * k as f64).exp()).collect()
}

/// Largest gain of each integrator output over frequency, in dB, searched from
/// fc/1000 to 100 fc and refined around the best grid point.
pub fn peaks_db(design: &Design, fc_hz: f64, amp: Amp) -> Vec<f64> {
    let n = design.integrators.len();
    let grid = log_grid(fc_hz * 1e-3, fc_hz * 1e2, 601);
    let gains: Vec<Vec<f64>> = grid
        .iter()
        .map(|&f| states(design, f, amp).iter().map(|x| x.norm()).collect())
        .collect();
    let ratio = grid[1] / grid[0];
    (0..n)
        .map(|i| {
            let best = (0..grid.len())
                .max_by(|&a, &b| gains[a][i].total_cmp(&gains[b][i]))
                .unwrap();
            let gain = |f: f64| states(design, f, amp)[i].norm();
            let (mut lo, mut hi) = (grid[best] / ratio, grid[best] * ratio);
            for _ in 0..60 {
                let a = lo * (hi / lo).powf(0.382);
                let b = lo * (hi / lo).powf(0.618);
                if gain(a) < gain(b) {
                    lo = a;
                } else {
                    hi = b;
                }
            }
            let top = gain((lo * hi).sqrt()).max(gains[best][i]);
            20.0 * top.log10()
        })
        .collect()
}

/// Frequency where the gain has fallen 10 log10(2) dB below the gain at DC,
/// searched upward from lo_hz; None when it never falls that far below hi_hz.
pub fn f3db_hz(gain: impl Fn(f64) -> f64, lo_hz: f64, hi_hz: f64) -> Option<f64> {
    let target = gain(0.0) / 2f64.sqrt();
    let grid = log_grid(lo_hz, hi_hz, 2001);
    let k = grid.iter().position(|&f| gain(f) < target)?;
    if k == 0 {
        return None;
    }
    let (mut lo, mut hi) = (grid[k - 1], grid[k]);
    for _ in 0..80 {
        let mid = (lo * hi).sqrt();
        if gain(mid) < target {
            hi = mid;
        } else {
            lo = mid;
        }
    }
    Some((lo * hi).sqrt())
}

pub fn design_f3db_hz(design: &Design, fc_hz: f64, amp: Amp) -> Option<f64> {
    f3db_hz(|f| output(design, f, amp).norm(), fc_hz * 1e-3, fc_hz * 1e2)
}

pub fn switched_f3db_hz(design: &Design, switches: &[Vec<Switched>], fc_hz: f64, amp: Amp) -> Option<f64> {
    f3db_hz(
        |f| switched_output(design, switches, f, amp).norm(),
        fc_hz * 1e-3,
        fc_hz * 1e2,
    )
}

/// Largest difference in dB between two responses over the given frequencies,
/// with the frequency where it was found. The sign says which one is higher.
pub fn largest_difference(a: &[Complex64], b: &[Complex64], freqs: &[f64]) -> (f64, f64) {
    let mut worst = (0.0f64, freqs[0]);
    for ((x, y), f) in a.iter().zip(b).zip(freqs) {
        let d = db(*x) - db(*y);
        if d.abs() > worst.0.abs() {
            worst = (d, *f);
        }
    }
    worst
}

/// Product of the two coupling coefficients 1/(R C) of every pair of
/// integrators that feed each other, sign of the wiring included. Each entry is
/// (i, j, product in 1/s^2); a negative product is a negative-feedback loop.
pub fn loop_products(design: &Design) -> Vec<(usize, usize, f64)> {
    let coefficient = |i: usize, j: usize| {
        let integrator = &design.integrators[i];
        integrator
            .inputs
            .iter()
            .find(|r| r.from == Source::State(j))
            .map(|r| (if r.crossed { 1.0 } else { -1.0 }) / (r.ohms * integrator.farads))
    };
    let n = design.integrators.len();
    let mut out = Vec::new();
    for i in 0..n {
        for j in i + 1..n {
            if let (Some(a), Some(b)) = (coefficient(i, j), coefficient(j, i)) {
                out.push((i, j, a * b));
            }
        }
    }
    out
}

/// |1 + sum(G)/(s C)| of each integrator at f_hz: the gain from an amplifier's
/// input-referred error to its output.
pub fn noise_gains(design: &Design, f_hz: f64) -> Vec<f64> {
    let s = Complex64::new(0.0, 2.0 * PI * f_hz);
    design
        .integrators
        .iter()
        .map(|i| {
            let total: f64 = i.inputs.iter().map(|r| 1.0 / r.ohms).sum();
            (1.0 + total / (s * i.farads)).norm()
        })
        .collect()
}

/// Rise of the largest gain above the DC gain, relative to the same figure of
/// the ideal filter, in dB.
pub fn excess_peaking_db(design: &Design, fc_hz: f64, amp: Amp) -> f64 {
    let rise = |amp| {
        let dc = output(design, 0.0, amp).norm();
        let grid = log_grid(fc_hz * 1e-2, fc_hz * 3.0, 400);
        let top = grid.iter().map(|&f| output(design, f, amp).norm()).fold(dc, f64::max);
        20.0 * (top / dc).log10()
    };
    rise(amp) - rise(Amp::Ideal)
}

/// Smallest common GBW of the amplifiers for which the excess peaking stays
/// within max_peaking_db, found by bisection between 2 fc and 10000 fc.
pub fn min_gbw_hz(design: &Design, fc_hz: f64, max_peaking_db: f64) -> Option<f64> {
    let peaking = |gbw: f64| excess_peaking_db(design, fc_hz, Amp::Gbw(gbw));
    let (mut lo, mut hi) = (2.0 * fc_hz, 1e4 * fc_hz);
    if peaking(hi) > max_peaking_db || peaking(lo) <= max_peaking_db {
        return None;
    }
    for _ in 0..60 {
        let mid = (lo * hi).sqrt();
        if peaking(mid) > max_peaking_db {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Some(hi)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn butterworth3(f_hz: f64, fc_hz: f64, gain: f64) -> f64 {
        gain / (1.0 + (f_hz / fc_hz).powi(6)).sqrt()
    }

    #[test]
    fn f3db_reads_against_the_dc_gain() {
        for offset_db in [2.5, -2.5, 0.0] {
            let gain = 10f64.powf(offset_db / 20.0);
            let f = f3db_hz(|f| butterworth3(f, 1e6, gain), 1e3, 1e8).unwrap();
            assert!((f / 1e6 - 1.0).abs() < 1e-9, "offset {offset_db} dB gave {f}");
        }
    }

    #[test]
    fn f3db_fails_when_the_gain_never_falls() {
        assert_eq!(f3db_hz(|_| 1.0, 1e3, 1e8), None);
        assert_eq!(f3db_hz(|f| butterworth3(f, 1e6, 1.0), 1e3, 5e5), None);
        assert_eq!(f3db_hz(|f| if f == 0.0 { 1.0 } else { 0.1 }, 1e3, 1e8), None);
    }

    #[test]
    fn largest_difference_keeps_sign_and_place() {
        let freqs = [1.0, 2.0, 3.0];
        let one = Complex64::new(1.0, 0.0);
        let up = Complex64::new(10f64.powf(0.06 / 20.0), 0.0);
        let down = Complex64::new(10f64.powf(-0.03 / 20.0), 0.0);
        let (d, f) = largest_difference(&[one, up, down], &[one, one, one], &freqs);
        assert!((d - 0.06).abs() < 1e-12 && f == 2.0);
        let (d, f) = largest_difference(&[one, down, up], &[one, one, one], &freqs);
        assert!((d - 0.06).abs() < 1e-12 && f == 3.0);
        let (d, f) = largest_difference(&[one, one, one], &[one, up, down], &freqs);
        assert!((d + 0.06).abs() < 1e-12 && f == 2.0);
    }
}
