pub mod filter;
pub mod netlist;
pub mod prototype;
pub mod report;
pub mod response;
pub mod scaling;
pub mod synthesis;
pub mod tile;
pub mod trim;
pub mod units;

use filter::Filter;
use scaling::Scaled;
use synthesis::{Design, Normalisation};
use trim::TrimPlan;
use units::{Plan, Realised, UnitsError, GUARD};

/// Everything `synth` works out for one filter.
#[derive(Debug, Clone)]
pub struct Synth {
    pub unscaled: Design,
    pub scaled: Scaled,
    pub realised: Realised,
    pub trim: TrimPlan,
    pub noise_gains: Vec<f64>,
    pub min_gbw_hz: Option<f64>,
}

pub fn plan(filter: &Filter, design: &Design, generated: &str) -> Plan {
    let r0_ohms = match filter.normalisation {
        Normalisation::EqualResistors { r0 } => r0,
        Normalisation::EqualCapacitors { .. } => design.integrators[0].inputs[1].ohms,
    };
    Plan {
        name: filter.name.clone(),
        generated: generated.to_string(),
        fc_hz: filter.fc_hz,
        r0_ohms,
        r0_window: filter.r0_window,
        res_unit: filter.res_unit.clone(),
        cap_unit: filter.cap_unit.clone(),
        trim: filter.trim,
        limits: GUARD,
    }
}

pub fn synth(filter: &Filter, generated: &str) -> Result<Synth, UnitsError> {
    let unscaled = synthesis::synthesize(&filter.ladder, filter.fc_hz, filter.normalisation, filter.unity_dc_gain);
    let scaled = scaling::equal_peaks(&unscaled, filter.fc_hz);
    let realised = units::realise(&scaled.design, &plan(filter, &scaled.design, generated))?;
    let target_hz = response::design_f3db_hz(&scaled.design, filter.fc_hz, response::Amp::Ideal)
        .expect("a low-pass ladder falls 3 dB within 100 fc");
    let trim = trim::plan(
        &realised.table,
        filter.trim,
        target_hz,
        realised.lsb_for_fc,
        realised.smallest,
    );
    Ok(Synth {
        noise_gains: response::noise_gains(&scaled.design, filter.fc_hz),
        min_gbw_hz: response::min_gbw_hz(&scaled.design, filter.fc_hz, filter.max_peaking_db),
        unscaled,
        scaled,
        realised,
        trim,
    })
}
