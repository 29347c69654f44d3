use std::path::{Path, PathBuf};

use toml::{Table, Value};

use crate::prototype::{butterworth, chebyshev, Arm, Ladder, LadderError};
use crate::synthesis::Normalisation;
use crate::units::{CapUnit, ResUnit, Trim, MOST_BITS};

/// A bad input: the file and the field it concerns, in one line.
#[derive(Debug, Clone, PartialEq)]
pub struct InputError {
    pub file: PathBuf,
    pub field: String,
    pub message: String,
}

impl std::fmt::Display for InputError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        if self.field.is_empty() {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}: {}: {}", self.file.display(), self.field, self.message)
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub kit: String,
    pub corners: Vec<Corner>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Filter {
    pub name: String,
    pub limits_path: PathBuf,
    pub limits: Limits,
    pub ladder: Ladder,
    pub fc_hz: f64,
    pub normalisation: Normalisation,
    pub r0_window: f64,
    pub unity_dc_gain: bool,
    pub swing_vpp: f64,
    pub max_peaking_db: f64,
    pub res_unit: ResUnit,
    pub cap_unit: CapUnit,
    pub trim: Trim,
}

/// The unit search tries two values of every resistor, 2^(2n+1) combinations
/// for n arms, so the order is bounded.
pub const MOST_ARMS: usize = 7;

struct Reader<'a> {
    file: &'a Path,
}

impl<'a> Reader<'a> {
    fn error(&self, field: &str, message: impl Into<String>) -> InputError {
        InputError {
            file: self.file.to_path_buf(),
            field: field.into(),
            message: message.into(),
        }
    }

    fn parse(&self) -> Result<Table, InputError> {
        let text = std::fs::read_to_string(self.file).map_err(|e| self.error("", format!("cannot read: {e}")))?;
        text.parse::<Table>().map_err(|e| {
            let first = e.to_string().lines().next().unwrap_or("").to_string();
            let place = e
                .span()
                .map(|span| {
                    let line = text[..span.start].matches('\n').count() + 1;
                    let key = text
                        .lines()
                        .nth(line - 1)
                        .and_then(|l| l.split_once('='))
                        .map(|(k, _)| k.trim());
                    match key {
                        Some(k)
                            if !k.is_empty() && k.chars().all(|c| c.is_ascii_alphanumeric() || "_-".contains(c)) =>
                        {
                            format!("line {line}, {k}: ")
                        }
                        _ => format!("line {line}: "),
                    }
                })
                .unwrap_or_default();
            self.error(
                "",
                format!(
                    "not valid TOML: {place}{}",
                    e.message().lines().next().unwrap_or(&first)
                ),
            )
        })
    }

    fn get<'t>(&self, table: &'t Table, path: &str, key: &str) -> Result<&'t Value, InputError> {
        table.get(key).ok_or_else(|| self.error(&join(path, key), "missing"))
    }

    fn table<'t>(&self, table: &'t Table, path: &str, key: &str) -> Result<&'t Table, InputError> {
        self.get(table, path, key)?
            .as_table()
            .ok_or_else(|| self.error(&join(path, key), "must be a table"))
    }

    fn string(&self, table: &Table, path: &str, key: &str) -> Result<String, InputError> {
        self.get(table, path, key)?
            .as_str()
            .map(str::to_string)
            .ok_or_else(|| self.error(&join(path, key), "must be a string"))
    }

    fn number(&self, table: &Table, path: &str, key: &str) -> Result<f64, InputError> {
        let value = self.get(table, path, key)?;
        let number = match value {
            Value::Float(x) => *x,
            Value::Integer(x) => *x as f64,
            _ => return Err(self.error(&join(path, key), "must be a number")),
        };
        if !number.is_finite() {
            return Err(self.error(&join(path, key), "must be a finite number"));
        }
        Ok(number)
    }

    fn positive(&self, table: &Table, path: &str, key: &str) -> Result<f64, InputError> {
        let number = self.number(table, path, key)?;
        if number <= 0.0 {
            return Err(self.error(&join(path, key), format!("must be positive, got {number}")));
        }
        Ok(number)
    }

    fn whole(&self, table: &Table, path: &str, key: &str) -> Result<u32, InputError> {
        match self.get(table, path, key)? {
            Value::Integer(x) if *x >= 0 && *x <= u32::MAX as i64 => Ok(*x as u32),
            _ => Err(self.error(&join(path, key), "must be a whole number")),
        }
    }

    fn pair(&self, table: &Table, path: &str, key: &str) -> Result<[f64; 2], InputError> {
        let field = join(path, key);
        let list = self
            .get(table, path, key)?
            .as_array()
            .filter(|l| l.len() == 2)
            .ok_or_else(|| self.error(&field, "must be a list of two numbers"))?;
        let mut out = [0.0; 2];
        for (number, value) in out.iter_mut().zip(list) {
            *number = match value {
                Value::Float(x) if x.is_finite() => *x,
                Value::Integer(x) => *x as f64,
                _ => return Err(self.error(&field, "must be a list of two finite numbers")),
            };
        }
        Ok(out)
    }

    fn boolean(&self, table: &Table, path: &str, key: &str) -> Result<bool, InputError> {
        self.get(table, path, key)?
            .as_bool()
            .ok_or_else(|| self.error(&join(path, key), "must be true or false"))
    }

    fn known_keys(&self, table: &Table, path: &str, keys: &[&str]) -> Result<(), InputError> {
        match table.keys().find(|k| !keys.contains(&k.as_str())) {
            Some(k) => Err(self.error(&join(path, k), "unknown field")),
            None => Ok(()),
        }
    }
}

fn join(path: &str, key: &str) -> String {
    if path.is_empty() {
        key.to_string()
    } else {
        format!("{path}.{key}")
    }
}

/// Folder of the kit on this machine, or None when it is not installed.
pub fn kit_folder(kit: &str) -> Option<PathBuf> {
    let folder = match kit {
        "sky130" => "sky130A",
        _ => return None,
    };
    let root = std::env::var_os("PDK_ROOT")?;
    let path = Path::new(&root).join(folder);
    path.is_dir().then_some(path)
}

pub fn read_limits(path: &Path) -> Result<Limits, InputError> {
    let r = Reader { file: path };
    let top = r.parse()?;
    let kit = r.string(&top, "", "kit")?;
    if kit_folder(&kit).is_none() {
        return Err(r.error(
            "kit",
            format!("{kit} is not on this machine (PDK_ROOT has no folder for it)"),
        ));
    }
    let mut corners = Vec::new();
    if let Some(list) = top.get("corner") {
        let list = list
            .as_array()
            .ok_or_else(|| r.error("corner", "must be a list of tables"))?;
        for (k, item) in list.iter().enumerate() {
            let path = format!("corner[{k}]");
            let c = item.as_table().ok_or_else(|| r.error(&path, "must be a table"))?;
            let optional = |key: &str| -> Result<String, InputError> {
                if c.contains_key(key) {
                    r.string(c, &path, key)
                } else {
                    Ok("typical".into())
                }
            };
            corners.push(Corner {
                name: r.string(c, &path, "name")?,
                process: r.string(c, &path, "process")?,
                vdd: r.positive(c, &path, "vdd")?,
                temp: r.number(c, &path, "temp")?,
                res: optional("res")?,
                cap: optional("cap")?,
            });
        }
    }
    if corners.is_empty() {
        return Err(r.error("corner", "the limits file names no corner"));
    }
    Ok(Limits { kit, corners })
}

pub fn read(path: &Path) -> Result<Filter, InputError> {
    let r = Reader { file: path };
    let top = r.parse()?;
    r.known_keys(&top, "", &["name", "limits", "prototype", "filter", "units", "trim"])?;
    let name = r.string(&top, "", "name")?;
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(r.error("name", "must be letters, digits and underscores"));
    }

    // LIMITS
    let limits_path = PathBuf::from(r.string(&top, "", "limits")?);
    let limits = read_limits(&limits_path).map_err(|e| match e.message.starts_with("cannot read") {
        true => r.error("limits", format!("{}: {}", limits_path.display(), e.message)),
        false => e,
    })?;

    // PROTOTYPE
    let p = r.table(&top, "", "prototype")?;
    r.known_keys(p, "prototype", &["family", "ripple_db", "source", "load", "arms"])?;
    let list = r
        .get(p, "prototype", "arms")?
        .as_array()
        .ok_or_else(|| r.error("prototype.arms", "must be a list"))?;
    let mut arms = Vec::new();
    for (k, item) in list.iter().enumerate() {
        let path = format!("prototype.arms[{k}]");
        let t = item.as_table().ok_or_else(|| r.error(&path, "must be a table"))?;
        r.known_keys(t, &path, &["arm", "value"])?;
        let kind = r.string(t, &path, "arm")?;
        let arm = Arm::parse(&kind).ok_or_else(|| {
            r.error(
                &join(&path, "arm"),
                format!("unknown arm type {kind:?} (shunt_c or series_l)"),
            )
        })?;
        arms.push((arm, r.number(t, &path, "value")?));
    }
    let ladder = Ladder {
        source: r.number(p, "prototype", "source")?,
        load: r.number(p, "prototype", "load")?,
        arms,
    };
    ladder.check().map_err(|e| {
        let field = match &e {
            LadderError::Empty => "prototype.arms".to_string(),
            LadderError::Termination { which, .. } => format!("prototype.{which}"),
            LadderError::Value { index, .. } => format!("prototype.arms[{index}].value"),
            LadderError::FirstArm => "prototype.arms[0].arm".to_string(),
            LadderError::NotAlternating { index } => format!("prototype.arms[{index}].arm"),
        };
        r.error(&field, e.to_string())
    })?;
    if ladder.order() > MOST_ARMS {
        return Err(r.error(
            "prototype.arms",
            format!("at most {MOST_ARMS} arms, got {}", ladder.order()),
        ));
    }
    if p.contains_key("family") {
        let family = r.string(p, "prototype", "family")?;
        if ladder.source != 1.0 {
            return Err(r.error(
                "prototype.source",
                format!("{} is not the {family} source 1", ladder.source),
            ));
        }
        let expected = match family.as_str() {
            "butterworth" => butterworth(ladder.order()),
            "chebyshev" => chebyshev(ladder.order(), r.positive(p, "prototype", "ripple_db")?),
            _ => return Err(r.error("prototype.family", format!("unknown family {family:?}"))),
        };
        for (k, ((_, got), (_, want))) in ladder.arms.iter().zip(&expected.arms).enumerate() {
            if (got - want).abs() > 1e-3 * want {
                return Err(r.error(
                    &format!("prototype.arms[{k}].value"),
                    format!("{got} is not the {family} value {want:.4}"),
                ));
            }
        }
        if (ladder.load - expected.load).abs() > 1e-3 * expected.load {
            return Err(r.error(
                "prototype.load",
                format!("{} is not the {family} load {:.4}", ladder.load, expected.load),
            ));
        }
    }

    // FILTER
    let f = r.table(&top, "", "filter")?;
    r.known_keys(
        f,
        "filter",
        &[
            "fc_hz",
            "normalisation",
            "r0_ohm",
            "c_farad",
            "r0_window",
            "unity_dc_gain",
            "swing_vpp_diff",
            "max_peaking_db",
        ],
    )?;
    let fc_hz = r.positive(f, "filter", "fc_hz")?;
    if !(1e3..=1e9).contains(&fc_hz) {
        return Err(r.error("filter.fc_hz", format!("must be from 1 kHz to 1 GHz, got {fc_hz}")));
    }
    let normalisation = match r.string(f, "filter", "normalisation")?.as_str() {
        "equal_resistors" => Normalisation::EqualResistors {
            r0: r.positive(f, "filter", "r0_ohm")?,
        },
        "equal_capacitors" => Normalisation::EqualCapacitors {
            farads: r.positive(f, "filter", "c_farad")?,
        },
        other => {
            return Err(r.error(
                "filter.normalisation",
                format!("unknown normalisation {other:?} (equal_resistors or equal_capacitors)"),
            ))
        }
    };
    let r0_window = r.number(f, "filter", "r0_window")?;
    if !(0.0..0.5).contains(&r0_window) {
        return Err(r.error("filter.r0_window", format!("must be from 0 to 0.5, got {r0_window}")));
    }

    // UNITS
    let u = r.table(&top, "", "units")?;
    r.known_keys(u, "units", &["resistor", "capacitor"])?;
    let res = r.table(u, "units", "resistor")?;
    let cap = r.table(u, "units", "capacitor")?;
    r.known_keys(res, "units.resistor", &["device", "w_um", "l_um", "ohm", "c_farad"])?;
    r.known_keys(cap, "units.capacitor", &["device", "w_um", "l_um", "farad"])?;
    let res_unit = ResUnit {
        device: r.string(res, "units.resistor", "device")?,
        w_um: r.positive(res, "units.resistor", "w_um")?,
        l_um: r.positive(res, "units.resistor", "l_um")?,
        ohms: r.positive(res, "units.resistor", "ohm")?,
        substrate_farads: if res.contains_key("c_farad") {
            r.number(res, "units.resistor", "c_farad")?
        } else {
            0.0
        },
    };
    if res_unit.substrate_farads < 0.0 {
        return Err(r.error(
            "units.resistor.c_farad",
            format!("must be zero or positive, got {}", res_unit.substrate_farads),
        ));
    }
    let cap_unit = CapUnit {
        device: r.string(cap, "units.capacitor", "device")?,
        w_um: r.positive(cap, "units.capacitor", "w_um")?,
        l_um: r.positive(cap, "units.capacitor", "l_um")?,
        farads: r.positive(cap, "units.capacitor", "farad")?,
    };

    // TRIM
    let t = r.table(&top, "", "trim")?;
    r.known_keys(
        t,
        "trim",
        &[
            "bits",
            "fixed_lsb",
            "lsb_units",
            "nominal_hz",
            "span",
            "switch_ohm",
            "switch_ohm_typical",
        ],
    )?;
    let bits = r.whole(t, "trim", "bits")?;
    if !(1..=MOST_BITS).contains(&bits) {
        return Err(r.error("trim.bits", format!("must be from 1 to {MOST_BITS}, got {bits}")));
    }
    let switch_ohms = r.number(t, "trim", "switch_ohm")?;
    let switch_ohms_typical = if t.contains_key("switch_ohm_typical") {
        r.number(t, "trim", "switch_ohm_typical")?
    } else {
        switch_ohms
    };
    let trim = Trim {
        bits,
        fixed_lsb: r.whole(t, "trim", "fixed_lsb")?,
        lsb_units: r.whole(t, "trim", "lsb_units")?,
        nominal_hz: r.positive(t, "trim", "nominal_hz")?,
        span: r.pair(t, "trim", "span")?,
        switch_ohms,
        switch_ohms_typical,
    };
    if !(1..=1000).contains(&trim.fixed_lsb) {
        return Err(r.error(
            "trim.fixed_lsb",
            format!("must be from 1 to 1000, got {}", trim.fixed_lsb),
        ));
    }
    if !(1..=100).contains(&trim.lsb_units) {
        return Err(r.error(
            "trim.lsb_units",
            format!("must be from 1 to 100, got {}", trim.lsb_units),
        ));
    }
    let [low, high] = trim.span;
    if !(low > 0.0 && low <= 1.0 && high >= 1.0) {
        return Err(r.error(
            "trim.span",
            format!("must be [low, high] with 0 < low <= 1 <= high, got [{low}, {high}]"),
        ));
    }
    for (key, ohms) in [
        ("switch_ohm", trim.switch_ohms),
        ("switch_ohm_typical", trim.switch_ohms_typical),
    ] {
        if ohms < 0.0 {
            return Err(r.error(&join("trim", key), format!("must be zero or positive, got {ohms}")));
        }
    }

    Ok(Filter {
        name,
        limits_path,
        limits,
        ladder,
        fc_hz,
        normalisation,
        r0_window,
        unity_dc_gain: r.boolean(f, "filter", "unity_dc_gain")?,
        swing_vpp: r.positive(f, "filter", "swing_vpp_diff")?,
        max_peaking_db: r.positive(f, "filter", "max_peaking_db")?,
        res_unit,
        cap_unit,
        trim,
    })
}
