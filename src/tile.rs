use std::fmt;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};

use crate::netlist::{carray_name, rarray_name};
use crate::units::{IntegratorUnits, ResistorUnits, UnitTable};

// LAYERS (GDS layer, datatype)

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer(pub i16, pub i16);

pub const TAP: Layer = Layer(65, 44);
pub const POLY: Layer = Layer(66, 20);
pub const POLY_RES: Layer = Layer(66, 13);
pub const LICON: Layer = Layer(66, 44);
pub const LI: Layer = Layer(67, 20);
pub const MCON: Layer = Layer(67, 44);
pub const MET1: Layer = Layer(68, 20);
pub const MET1_LABEL: Layer = Layer(68, 5);
pub const MET1_PIN: Layer = Layer(68, 16);
pub const VIA1: Layer = Layer(68, 44);
pub const MET2: Layer = Layer(69, 20);
pub const MET2_LABEL: Layer = Layer(69, 5);
pub const MET2_PIN: Layer = Layer(69, 16);
pub const URPM: Layer = Layer(79, 20);
pub const PSDM: Layer = Layer(94, 20);
pub const NPC: Layer = Layer(95, 20);

// RULES (nm)
// Taken from the kit's DRC rules for res_xhigh_po: the head of poly beyond the body is
// 2.16 um long with the 0.08 um that reaches into the body, and carries licon slots of
// 0.19 um by 2.0 um.

/// Every coordinate lies on this grid.
pub const GRID: i64 = 5;
const HEAD: i64 = 2080;
const SLOT_WIDTH: i64 = 190;
const SLOT_LENGTH: i64 = 2000;
const SLOT_MARGIN: i64 = 255;
const SLOT_SPACE: i64 = 320;
const LI_INTO_BODY: i64 = 80;
const CONTACT: i64 = 170;
const CONTACT_PITCH: i64 = 360;
const CONTACT_MARGIN: i64 = 200;
const MET1_INSET: i64 = 50;
const URPM_OVER: i64 = 200;
const NPC_OVER: i64 = 95;
const PSDM_OVER_TAP: i64 = 130;

/// Poly to poly between neighbouring units; the kit asks for 0.21 um between precision resistors.
pub const UNIT_GAP: i64 = 1000;
/// Stub centre from the near edge of its unit: lower pads use the left, upper pads the right.
const STUB_OFFSET: i64 = 1200;
const WIRE: i64 = 320;
const VIA: i64 = 150;
const TRACK_PITCH: i64 = 600;
const TRACK_SPACE: i64 = TRACK_PITCH - WIRE;
/// Clearance from a row's poly to the nearest track of a channel.
const CHANNEL_MARGIN: i64 = 400;
const CHANNEL_MIN: i64 = 1000;
/// Poly to the inner edge of the guard ring; the kit asks for 0.48 um from a poly resistor to diffusion.
const RING_CLEAR: i64 = 1500;
const RING_WIDTH: i64 = 600;
const RING_CONTACT_PITCH: i64 = 510;
/// Port wires reach this far beyond the guard ring.
const PORT_REACH: i64 = 1000;

// GEOMETRY

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub layer: Layer,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            layer,
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    fn grown(&self, layer: Layer, by: i64) -> Rect {
        Rect::new(layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub cell: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
    pub placed: Vec<Placed>,
}

impl Cell {
    fn new(name: &str) -> Cell {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    fn rect(&mut self, layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) {
        self.rects.push(Rect::new(layer, x0, y0, x1, y1));
    }

    /// A text label and a pin shape under it, on one metal.
    fn port(&mut self, text: &str, pin: Rect, label: Layer) {
        self.labels.push(Label {
            layer: label,
            text: text.into(),
            x: (pin.x0 + pin.x1) / 2 / GRID * GRID,
            y: (pin.y0 + pin.y1) / 2 / GRID * GRID,
        });
        self.rects.push(pin);
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum TileError {
    Width {
        um: f64,
    },
    Grid {
        what: String,
        um: f64,
    },
    TooFewUnits {
        resistor: String,
        positions: u32,
        rows: u32,
    },
    Empty {
        integrator: String,
    },
    Halves {
        resistor: String,
        halves: u32,
    },
    Chain {
        net: String,
        detail: String,
    },
    Plate {
        w_um: f64,
        l_um: f64,
    },
    Write {
        path: String,
        detail: String,
    },
}

impl fmt::Display for TileError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            TileError::Width { um } => write!(
                f,
                "res_xhigh_po is drawn only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, not {um} um"
            ),
            TileError::Grid { what, um } => write!(f, "{what} of {um} um is not on the {GRID} nm grid"),
            TileError::TooFewUnits {
                resistor,
                positions,
                rows,
            } => write!(
                f,
                "{resistor} has {positions} places in its chain, fewer than the array's {rows} rows"
            ),
            TileError::Empty { integrator } => write!(f, "{integrator} has no input resistor"),
            TileError::Halves { resistor, halves } => {
                write!(f, "{resistor} has {halves} half groups, at most one is drawn")
            }
            TileError::Chain { net, detail } => write!(f, "{net}: {detail}"),
            TileError::Plate { w_um, l_um } => {
                write!(
                    f,
                    "the kit models MIM plates of 2 um to 30 um a side, not {w_um} um by {l_um} um"
                )
            }
            TileError::Write { path, detail } => write!(f, "{path}: cannot write: {detail}"),
        }
    }
}

const KIT_WIDTHS_NM: [i64; 5] = [350, 690, 1410, 2850, 5730];

fn nm(um: f64, what: &str) -> Result<i64, TileError> {
    let value = (um * 1000.0).round() as i64;
    if ((um * 1000.0) - value as f64).abs() > 1e-6 || value % GRID != 0 {
        return Err(TileError::Grid { what: what.into(), um });
    }
    Ok(value)
}

// UNIT

/// Size of one resistor unit: body width and length, in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct UnitSize {
    pub w: i64,
    pub l: i64,
}

impl UnitSize {
    pub fn from_table(table: &UnitTable) -> Result<UnitSize, TileError> {
        let w = nm(table.res_unit.w_um, "unit width")?;
        let l = nm(table.res_unit.l_um, "unit length")?;
        if !KIT_WIDTHS_NM.contains(&w) {
            return Err(TileError::Width {
                um: table.res_unit.w_um,
            });
        }
        Ok(UnitSize { w, l })
    }

    /// Poly from the bottom of the lower head to the top of the upper head.
    pub fn height(&self) -> i64 {
        self.l + 2 * HEAD
    }
}

pub const UNIT_CELL: &str = "res_unit";

/// One res_xhigh_po unit with its origin at the lower left corner of the body.
/// The body runs in y, with a contacted head below and above it.
pub fn res_unit(size: UnitSize) -> Cell {
    let UnitSize { w, l } = size;
    let mut cell = Cell::new(UNIT_CELL);
    cell.rect(POLY, 0, -HEAD, w, l + HEAD);
    cell.rect(POLY_RES, 0, 0, w, l);

    // licon slots, spread evenly across the head
    let slots = ((w - 2 * SLOT_MARGIN + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE)).max(1);
    let pitch = if slots > 1 {
        (w - 2 * SLOT_MARGIN - SLOT_WIDTH) / (slots - 1) / GRID * GRID
    } else {
        0
    };
    let first = ((w - (slots - 1) * pitch - SLOT_WIDTH) / 2) / GRID * GRID;
    for (head_y0, head_y1, slot_y0) in [(-HEAD, LI_INTO_BODY, -SLOT_LENGTH), (l - LI_INTO_BODY, l + HEAD, l)] {
        for k in 0..slots {
            let x = first + k * pitch;
            cell.rect(LICON, x, slot_y0, x + SLOT_WIDTH, slot_y0 + SLOT_LENGTH);
        }
        cell.rect(LI, 0, head_y0, w, head_y1);
        cell.rect(
            MET1,
            MET1_INSET,
            head_y0 + MET1_INSET,
            w - MET1_INSET,
            head_y1 - MET1_INSET,
        );
        contact_grid(&mut cell, MCON, 0, head_y0, w, head_y1);
    }
    cell.rect(URPM, -URPM_OVER, -HEAD - URPM_OVER, w + URPM_OVER, l + HEAD + URPM_OVER);
    cell.rect(NPC, -NPC_OVER, -HEAD - NPC_OVER, w + NPC_OVER, l + HEAD + NPC_OVER);
    cell
}

/// A centred grid of square contacts inside a box, CONTACT_MARGIN from its edges.
fn contact_grid(cell: &mut Cell, layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) {
    let count = |span: i64| ((span - 2 * CONTACT_MARGIN - CONTACT) / CONTACT_PITCH + 1).max(1);
    let (nx, ny) = (count(x1 - x0), count(y1 - y0));
    let start = |lo: i64, span: i64, n: i64| lo + ((span - (n - 1) * CONTACT_PITCH - CONTACT) / 2) / GRID * GRID;
    let (sx, sy) = (start(x0, x1 - x0, nx), start(y0, y1 - y0, ny));
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (sx + i * CONTACT_PITCH, sy + j * CONTACT_PITCH);
            cell.rect(layer, x, y, x + CONTACT, y + CONTACT);
        }
    }
}

/// Pad (met1) of a head: the lower head when top is false.
fn pad(size: UnitSize, top: bool) -> (i64, i64) {
    if top {
        (size.l - LI_INTO_BODY + MET1_INSET, size.l + HEAD - MET1_INSET)
    } else {
        (-HEAD + MET1_INSET, LI_INTO_BODY - MET1_INSET)
    }
}

// PLACEMENT

/// Chain places of each resistor per row. The first row takes any count and the others an
/// odd count, so that a chain entering a row at the bottom heads leaves it at the top heads.
/// Each resistor's share of a row follows its even share by error diffusion, and the row's
/// total is kept within one place of the sum of the even shares.
pub fn row_counts(positions: &[u32], rows: u32) -> Option<Vec<Vec<u32>>> {
    if rows == 0 || positions.iter().any(|&p| p < rows) {
        return None;
    }
    let rows = rows as usize;
    let even: Vec<f64> = positions.iter().map(|&p| p as f64 / rows as f64).collect();
    let mut counts = vec![vec![0u32; rows]; positions.len()];
    let mut carry = vec![0.0; positions.len()];
    for r in 1..rows {
        let want: Vec<f64> = even.iter().zip(&carry).map(|(e, c)| e + c).collect();
        let mut k: Vec<u32> = want.iter().map(|&w| nearest_odd(w)).collect();
        let target: f64 = want.iter().sum();
        loop {
            let total = k.iter().sum::<u32>() as f64;
            let pick = if total > target + 1.0 {
                (0..k.len()).filter(|&i| k[i] >= 3).max_by(|&a, &b| {
                    (k[a] as f64 - want[a])
                        .total_cmp(&(k[b] as f64 - want[b]))
                        .then(b.cmp(&a))
                })
            } else if total < target - 1.0 {
                (0..k.len()).max_by(|&a, &b| {
                    (want[a] - k[a] as f64)
                        .total_cmp(&(want[b] - k[b] as f64))
                        .then(b.cmp(&a))
                })
            } else {
                None
            };
            match pick {
                Some(i) if total > target => k[i] -= 2,
                Some(i) => k[i] += 2,
                None => break,
            }
        }
        for i in 0..k.len() {
            counts[i][r] = k[i];
            carry[i] = want[i] - k[i] as f64;
        }
    }
    for (i, &p) in positions.iter().enumerate() {
        loop {
            let rest: u32 = counts[i][1..].iter().sum();
            if rest < p {
                counts[i][0] = p - rest;
                break;
            }
            // too many in the odd rows: take two from the fullest, the last row first
            let fullest = (1..rows).rev().max_by_key(|&r| (counts[i][r], r))?;
            if counts[i][fullest] < 3 {
                return None;
            }
            counts[i][fullest] -= 2;
        }
    }
    Some(counts)
}

fn nearest_odd(want: f64) -> u32 {
    let below = ((want - 1.0) / 2.0).floor().max(0.0) as u32 * 2 + 1;
    if (want - below as f64).abs() <= (below as f64 + 2.0 - want).abs() {
        below
    } else {
        below + 2
    }
}

/// One resistor side: RxP or RxN.
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub resistor: usize,
    pub p_side: bool,
}

/// A unit's place: row from the bottom, column from the left.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Spot {
    pub row: usize,
    pub col: usize,
}

/// One place of a chain: one unit, or a pair of units in parallel.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub units: Vec<Spot>,
    /// the chain enters this group at the top heads
    pub in_top: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArrayPlan {
    pub name: String,
    pub nets: Vec<Net>,
    /// rows from the bottom; None is a dummy, and the first and last rows are all dummies
    pub rows: Vec<Vec<Option<usize>>>,
    /// each net's places from its port to its virtual ground
    pub chains: Vec<Vec<Group>>,
}

fn positions(r: &ResistorUnits) -> u32 {
    r.series + r.halves
}

/// Rows of units for an array of about equal width and height.
fn row_estimate(units: u32, nets: usize, size: UnitSize) -> u32 {
    let pitch_x = (size.w + UNIT_GAP) as f64;
    let pitch_y = (size.height() + 2 * CHANNEL_MARGIN + (nets as i64 + 1) * TRACK_PITCH) as f64;
    ((units as f64 * pitch_x / pitch_y).sqrt().round() as u32).max(1)
}

pub fn plan_array(name: &str, integrator: &IntegratorUnits, size: UnitSize) -> Result<ArrayPlan, TileError> {
    let inputs = &integrator.inputs;
    if inputs.is_empty() {
        return Err(TileError::Empty {
            integrator: integrator.name.clone(),
        });
    }
    for r in inputs {
        if r.halves > 1 {
            return Err(TileError::Halves {
                resistor: r.name.clone(),
                halves: r.halves,
            });
        }
    }
    let nets: Vec<Net> = inputs
        .iter()
        .enumerate()
        .flat_map(|(i, r)| {
            [true, false].map(|p_side| Net {
                name: format!("{}{}", r.name, if p_side { "P" } else { "N" }),
                resistor: i,
                p_side,
            })
        })
        .collect();
    let total: u32 = inputs.iter().map(|r| 2 * r.unit_count()).sum();
    let fewest = inputs.iter().map(positions).min().unwrap_or(1);
    let rows = row_estimate(total, nets.len(), size).min(fewest);
    let places: Vec<u32> = inputs.iter().map(positions).collect();
    let counts = row_counts(&places, rows).ok_or_else(|| {
        let i = (0..places.len()).min_by_key(|&i| places[i]).unwrap_or(0);
        TileError::TooFewUnits {
            resistor: inputs[i].name.clone(),
            positions: places[i],
            rows,
        }
    })?;

    // interdigitated order of each row, the two sides side by side
    let mut body: Vec<Vec<usize>> = Vec::new();
    for row in 0..rows as usize {
        let mut keys: Vec<(f64, usize)> = Vec::new();
        for (i, c) in counts.iter().enumerate() {
            for j in 0..c[row] {
                keys.push(((j as f64 + 0.5) / c[row] as f64, i));
            }
        }
        keys.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
        // every other row mirrored, so that ties in the order do not pull a resistor to one side
        if row % 2 == 1 {
            keys.reverse();
        }
        let last_row = row + 1 == rows as usize;
        let left_to_right = row % 2 == 0;
        let mut line = Vec::new();
        for (q, &(_, i)) in keys.iter().enumerate() {
            // the pair of a half group is the chain's last place, in the last row
            let is_pair = last_row && inputs[i].halves == 1 && {
                let later = if left_to_right {
                    keys[q + 1..].iter().any(|k| k.1 == i)
                } else {
                    keys[..q].iter().any(|k| k.1 == i)
                };
                !later
            };
            let units = if is_pair { 2 } else { 1 };
            let (first, second) = if (q + row) % 2 == 0 {
                (2 * i, 2 * i + 1)
            } else {
                (2 * i + 1, 2 * i)
            };
            line.extend(std::iter::repeat(first).take(units));
            line.extend(std::iter::repeat(second).take(units));
        }
        body.push(line);
    }
    let width = body.iter().map(Vec::len).max().unwrap_or(0);
    let mut grid: Vec<Vec<Option<usize>>> = vec![vec![None; width + 2]];
    for line in &body {
        let fill = width - line.len();
        let mut row = vec![None; 1 + fill / 2];
        row.extend(line.iter().map(|&n| Some(n)));
        row.extend(std::iter::repeat(None).take(fill - fill / 2 + 1));
        grid.push(row);
    }
    grid.push(vec![None; width + 2]);

    let mut chains = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        let mut spots: Vec<Spot> = Vec::new();
        for row in 1..=rows as usize {
            let mut cols: Vec<usize> = (0..grid[row].len()).filter(|&c| grid[row][c] == Some(n)).collect();
            if row % 2 == 0 {
                cols.reverse();
            }
            spots.extend(cols.into_iter().map(|col| Spot { row, col }));
        }
        let mut groups: Vec<Group> = spots
            .iter()
            .map(|&s| Group {
                units: vec![s],
                in_top: false,
            })
            .collect();
        if inputs[net.resistor].halves == 1 {
            let last = groups.pop().ok_or_else(|| TileError::Chain {
                net: net.name.clone(),
                detail: "no unit for the half group".into(),
            })?;
            let previous = groups.last_mut().ok_or_else(|| TileError::Chain {
                net: net.name.clone(),
                detail: "a half group needs two units".into(),
            })?;
            previous.units.extend(last.units);
        }
        chain_heads(&net.name, &mut groups)?;
        chains.push(groups);
    }
    Ok(ArrayPlan {
        name: name.into(),
        nets,
        rows: grid,
        chains,
    })
}

/// Which heads each place enters by: in a row the chain turns at every unit, and it
/// passes to the next row from a top head to a bottom head.
fn chain_heads(net: &str, groups: &mut [Group]) -> Result<(), TileError> {
    let Some(first) = groups.first() else {
        return Err(TileError::Chain {
            net: net.into(),
            detail: "no unit".into(),
        });
    };
    let first_row = first.units[0].row;
    let in_first_row = groups.iter().take_while(|g| g.units[0].row == first_row).count();
    groups[0].in_top = in_first_row % 2 == 0;
    for k in 1..groups.len() {
        let (prev_row, prev_out_top) = (groups[k - 1].units[0].row, !groups[k - 1].in_top);
        let row = groups[k].units[0].row;
        if row == prev_row {
            groups[k].in_top = prev_out_top;
        } else if row == prev_row + 1 && prev_out_top {
            groups[k].in_top = false;
        } else {
            return Err(TileError::Chain {
                net: net.into(),
                detail: format!("cannot pass from row {prev_row} to row {row}"),
            });
        }
    }
    let last = groups.last().unwrap();
    if last.in_top {
        return Err(TileError::Chain {
            net: net.into(),
            detail: "the chain does not end at a top head".into(),
        });
    }
    Ok(())
}

impl ArrayPlan {
    pub fn rows_of_units(&self) -> usize {
        self.rows.len() - 2
    }

    /// Rows from the top as text, each unit as its net or D for a dummy.
    pub fn text(&self) -> String {
        let mut out = String::new();
        for row in self.rows.iter().rev() {
            let names: Vec<&str> = row
                .iter()
                .map(|spot| spot.map(|n| self.nets[n].name.as_str()).unwrap_or("D"))
                .collect();
            out.push_str(&names.join(" "));
            out.push('\n');
        }
        out
    }
}

// ROUTING

#[derive(Debug, Clone, PartialEq)]
enum Reach {
    Inside,
    Left,
    Right,
}

/// A wire along one channel, joining heads of the row below (lower) and the row above.
#[derive(Debug, Clone, PartialEq)]
struct Segment {
    port: Option<String>,
    pins: Vec<(Spot, bool)>,
    reach: Reach,
}

fn channel_of(spot: Spot, top: bool) -> usize {
    if top {
        spot.row + 1
    } else {
        spot.row
    }
}

fn segments(plan: &ArrayPlan) -> Vec<(usize, Segment)> {
    let mut out = Vec::new();
    for (n, chain) in plan.chains.iter().enumerate() {
        let first = &chain[0];
        out.push((
            channel_of(first.units[0], first.in_top),
            Segment {
                port: Some(plan.nets[n].name.clone()),
                pins: first.units.iter().map(|&s| (s, first.in_top)).collect(),
                reach: Reach::Left,
            },
        ));
        for k in 1..chain.len() {
            let (a, b) = (&chain[k - 1], &chain[k]);
            let mut pins: Vec<(Spot, bool)> = a.units.iter().map(|&s| (s, !a.in_top)).collect();
            pins.extend(b.units.iter().map(|&s| (s, b.in_top)));
            out.push((
                channel_of(b.units[0], b.in_top),
                Segment {
                    port: None,
                    pins,
                    reach: Reach::Inside,
                },
            ));
        }
    }
    for p_side in [true, false] {
        let mut pins = Vec::new();
        let mut channel = 0;
        for (n, chain) in plan.chains.iter().enumerate() {
            if plan.nets[n].p_side == p_side {
                let last = chain.last().unwrap();
                channel = channel_of(last.units[0], true);
                pins.extend(last.units.iter().map(|&s| (s, true)));
            }
        }
        out.push((
            channel,
            Segment {
                port: Some(if p_side { "VGP" } else { "VGN" }.into()),
                pins,
                reach: Reach::Right,
            },
        ));
    }
    out
}

/// Stub x of a pin: a top head reaches up into the channel above its row.
fn stub_x(size: UnitSize, col: usize, top: bool) -> i64 {
    let x0 = col as i64 * (size.w + UNIT_GAP);
    if top {
        x0 + STUB_OFFSET
    } else {
        x0 + size.w - STUB_OFFSET
    }
}

/// Tracks by the left-edge rule: each wire takes the lowest track whose last wire ends
/// a track space before it starts.
fn assign_tracks(spans: &[(i64, i64)]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|&i| (spans[i].0, spans[i].1, i));
    let mut ends: Vec<i64> = Vec::new();
    let mut track = vec![0; spans.len()];
    for i in order {
        let (left, right) = spans[i];
        match ends.iter().position(|&end| end + TRACK_SPACE <= left) {
            Some(t) => {
                ends[t] = right;
                track[i] = t;
            }
            None => {
                ends.push(right);
                track[i] = ends.len() - 1;
            }
        }
    }
    track
}

/// A drawn array: its cell, the unit cell it places and the bottom of each row's bodies.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub cell: Cell,
    pub unit: Cell,
    pub body_y: Vec<i64>,
}

pub fn draw_array(plan: &ArrayPlan, size: UnitSize) -> Drawn {
    let unit = res_unit(size);
    let columns = plan.rows[0].len();
    let pitch_x = size.w + UNIT_GAP;
    let poly_x1 = columns as i64 * pitch_x - UNIT_GAP;
    let ring_x0 = -RING_CLEAR - RING_WIDTH;
    let ring_x1 = poly_x1 + RING_CLEAR + RING_WIDTH;

    // wires and their tracks, channel by channel
    let all = segments(plan);
    let channels = plan.rows.len() + 1;
    let mut by_channel: Vec<Vec<&Segment>> = vec![Vec::new(); channels];
    for (c, s) in &all {
        by_channel[*c].push(s);
    }
    let mut tracks: Vec<Vec<usize>> = Vec::new();
    let mut counts: Vec<i64> = Vec::new();
    for segs in &by_channel {
        let spans: Vec<(i64, i64)> = segs
            .iter()
            .map(|s| {
                let xs: Vec<i64> = s.pins.iter().map(|(p, top)| stub_x(size, p.col, *top)).collect();
                let left = xs.iter().min().unwrap() - WIRE / 2;
                let right = xs.iter().max().unwrap() + WIRE / 2;
                match s.reach {
                    Reach::Inside => (left, right),
                    Reach::Left => (ring_x0 - PORT_REACH, right),
                    Reach::Right => (left, ring_x1 + PORT_REACH),
                }
            })
            .collect();
        let t = assign_tracks(&spans);
        counts.push(t.iter().map(|&k| k as i64 + 1).max().unwrap_or(0));
        tracks.push(t);
    }

    // rows: body bottom of each row, channel c lying between rows c - 1 and c
    let mut body_y = vec![0i64];
    for c in 1..plan.rows.len() {
        let height = if counts[c] > 0 {
            2 * CHANNEL_MARGIN + (counts[c] - 1) * TRACK_PITCH + WIRE
        } else {
            CHANNEL_MIN
        };
        body_y.push(body_y[c - 1] + size.height() + height);
    }
    let poly_y0 = -HEAD;
    let poly_y1 = body_y[plan.rows.len() - 1] + size.l + HEAD;

    let mut cell = Cell::new(&plan.name);
    for (r, row) in plan.rows.iter().enumerate() {
        for c in 0..row.len() {
            cell.placed.push(Placed {
                cell: UNIT_CELL.into(),
                x: c as i64 * pitch_x,
                y: body_y[r],
            });
        }
    }

    // channel wires
    for (c, segs) in by_channel.iter().enumerate() {
        if segs.is_empty() {
            continue;
        }
        let low = body_y[c - 1] + size.l + HEAD;
        for (s, &t) in segs.iter().zip(&tracks[c]) {
            let y = low + CHANNEL_MARGIN + WIRE / 2 + t as i64 * TRACK_PITCH;
            let mut xs = Vec::new();
            for &(spot, top) in &s.pins {
                let x = stub_x(size, spot.col, top);
                xs.push(x);
                let (p0, p1) = pad(size, top);
                let (pad_y0, pad_y1) = (body_y[spot.row] + p0, body_y[spot.row] + p1);
                if top {
                    cell.rect(MET1, x - WIRE / 2, pad_y1 - 300, x + WIRE / 2, y + WIRE / 2);
                } else {
                    cell.rect(MET1, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, pad_y0 + 300);
                }
                cell.rect(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2);
            }
            let left = xs.iter().min().unwrap() - WIRE / 2;
            let right = xs.iter().max().unwrap() + WIRE / 2;
            let (x0, x1) = match s.reach {
                Reach::Inside => (left, right),
                Reach::Left => (ring_x0 - PORT_REACH, right),
                Reach::Right => (left, ring_x1 + PORT_REACH),
            };
            cell.rect(MET2, x0, y - WIRE / 2, x1, y + WIRE / 2);
            if let Some(port) = &s.port {
                let pin_x = if s.reach == Reach::Left {
                    x0
                } else {
                    x1 - PORT_REACH / 2
                };
                let pin = Rect::new(MET2_PIN, pin_x, y - WIRE / 2, pin_x + PORT_REACH / 2, y + WIRE / 2);
                cell.port(port, pin, MET2_LABEL);
            }
        }
    }

    // dummies: both heads strapped on met1 to the guard ring
    let last = plan.rows.len() - 1;
    for (r, row) in plan.rows.iter().enumerate() {
        for top in [false, true] {
            let (p0, p1) = pad(size, top);
            let (y0, y1) = (body_y[r] + p0, body_y[r] + p1);
            if r == 0 || r == last {
                cell.rect(MET1, ring_x0, y0, ring_x1, y1);
                continue;
            }
            let left = row.iter().take_while(|s| s.is_none()).count();
            let right = row.iter().rev().take_while(|s| s.is_none()).count();
            cell.rect(MET1, ring_x0, y0, left as i64 * pitch_x - UNIT_GAP, y1);
            cell.rect(MET1, (columns - right) as i64 * pitch_x, y0, ring_x1, y1);
        }
    }

    // guard ring of P+ tap, with its contacts on the centre line
    let (in_x0, in_y0, in_x1, in_y1) = (
        -RING_CLEAR,
        poly_y0 - RING_CLEAR,
        poly_x1 + RING_CLEAR,
        poly_y1 + RING_CLEAR,
    );
    let sides = [
        Rect::new(TAP, in_x0 - RING_WIDTH, in_y0 - RING_WIDTH, in_x1 + RING_WIDTH, in_y0),
        Rect::new(TAP, in_x0 - RING_WIDTH, in_y1, in_x1 + RING_WIDTH, in_y1 + RING_WIDTH),
        Rect::new(TAP, in_x0 - RING_WIDTH, in_y0, in_x0, in_y1),
        Rect::new(TAP, in_x1, in_y0, in_x1 + RING_WIDTH, in_y1),
    ];
    for (k, side) in sides.iter().enumerate() {
        for layer in [TAP, LI, MET1] {
            cell.rects.push(Rect { layer, ..*side });
        }
        let horizontal = k < 2;
        let (from, to) = if horizontal { (side.x0, side.x1) } else { (in_y0, in_y1) };
        let centre = if horizontal {
            (side.y0 + side.y1) / 2
        } else {
            (side.x0 + side.x1) / 2
        };
        let count = (to - from - 2 * CONTACT_MARGIN - CONTACT) / RING_CONTACT_PITCH + 1;
        let start = from + ((to - from - (count - 1) * RING_CONTACT_PITCH - CONTACT) / 2) / GRID * GRID;
        for i in 0..count {
            let a = start + i * RING_CONTACT_PITCH;
            let b = (centre - CONTACT / 2) / GRID * GRID;
            for layer in [LICON, MCON] {
                if horizontal {
                    cell.rect(layer, a, b, a + CONTACT, b + CONTACT);
                } else {
                    cell.rect(layer, b, a, b + CONTACT, a + CONTACT);
                }
            }
        }
    }
    let outer = Rect::new(
        PSDM,
        in_x0 - RING_WIDTH,
        in_y0 - RING_WIDTH,
        in_x1 + RING_WIDTH,
        in_y1 + RING_WIDTH,
    );
    cell.rects.push(outer.grown(PSDM, PSDM_OVER_TAP));
    let poly = Rect::new(POLY, 0, poly_y0, poly_x1, poly_y1);
    cell.rects.push(poly.grown(URPM, URPM_OVER));
    cell.rects.push(poly.grown(NPC, NPC_OVER));
    let mid = (in_y0 + in_y1) / 2 / GRID * GRID;
    cell.port(
        "VSS",
        Rect::new(MET1_PIN, in_x0 - RING_WIDTH, mid - 500, in_x0, mid + 500),
        MET1_LABEL,
    );
    Drawn { cell, unit, body_y }
}

/// Centre of each net's unit bodies, in um from the centre of the array's bodies.
pub fn centroids(plan: &ArrayPlan, size: UnitSize, body_y: &[i64]) -> Vec<(f64, f64)> {
    let pitch_x = (size.w + UNIT_GAP) as f64;
    let centre = |spot: Spot| {
        (
            spot.col as f64 * pitch_x + size.w as f64 / 2.0,
            body_y[spot.row] as f64 + size.l as f64 / 2.0,
        )
    };
    let last = Spot {
        row: plan.rows.len() - 1,
        col: plan.rows[0].len() - 1,
    };
    let (x0, y0) = centre(Spot { row: 0, col: 0 });
    let (x1, y1) = centre(last);
    let (mid_x, mid_y) = ((x0 + x1) / 2.0, (y0 + y1) / 2.0);
    (0..plan.nets.len())
        .map(|n| {
            let spots: Vec<Spot> = plan.chains[n].iter().flat_map(|g| g.units.iter().copied()).collect();
            let count = spots.len() as f64;
            let (sx, sy) = spots.iter().fold((0.0, 0.0), |(ax, ay), &s| {
                let (x, y) = centre(s);
                (ax + x, ay + y)
            });
            ((sx / count - mid_x) / 1000.0, (sy / count - mid_y) / 1000.0)
        })
        .collect()
}

// GDS

fn points(r: &Rect) -> Vec<GdsPoint> {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
}

/// A fixed date keeps the GDS of one table the same from run to run.
fn fixed_dates() -> GdsDateTimes {
    serde_json::from_str(r#"{"modified":"2000-01-01T00:00:00","accessed":"2000-01-01T00:00:00"}"#)
        .expect("fixed GDS date")
}

fn gds_struct(cell: &Cell) -> GdsStruct {
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = fixed_dates();
    for r in &cell.rects {
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: r.layer.0,
            datatype: r.layer.1,
            xy: points(r),
            ..Default::default()
        }));
    }
    for l in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.layer.0,
            texttype: l.layer.1,
            xy: GdsPoint::new(l.x as i32, l.y as i32),
            ..Default::default()
        }));
    }
    for p in &cell.placed {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: p.cell.clone(),
            xy: GdsPoint::new(p.x as i32, p.y as i32),
            ..Default::default()
        }));
    }
    s
}

/// A GDS library holding the cells, the placed ones first.
pub fn gds(cells: &[&Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(cells.last().map(|c| c.name.clone()).unwrap_or_default());
    lib.dates = fixed_dates();
    for cell in cells {
        lib.structs.push(gds_struct(cell));
    }
    lib
}

/// Every shape of the cells on the grid.
pub fn off_grid(cells: &[&Cell]) -> Vec<Rect> {
    cells
        .iter()
        .flat_map(|c| c.rects.iter().filter(|r| !r.on_grid()).copied())
        .collect()
}

/// The plans of all resistor arrays of a table.
pub fn plan_rarrays(table: &UnitTable) -> Result<Vec<ArrayPlan>, TileError> {
    let size = UnitSize::from_table(table)?;
    table
        .integrators
        .iter()
        .enumerate()
        .map(|(i, integrator)| plan_array(&rarray_name(table, i), integrator, size))
        .collect()
}

// CAPACITOR ARRAYS

pub const VIA2: Layer = Layer(69, 44);
pub const MET3: Layer = Layer(70, 20);
pub const MET3_LABEL: Layer = Layer(70, 5);
pub const MET3_PIN: Layer = Layer(70, 16);
pub const VIA3: Layer = Layer(70, 44);
pub const MET4: Layer = Layer(71, 20);
pub const MET4_LABEL: Layer = Layer(71, 5);
pub const MET4_PIN: Layer = Layer(71, 16);
pub const CAPM: Layer = Layer(89, 44);

// The kit's MIM rules: met3 surrounds capm by 0.14 um, bottom plates stand 1.2 um apart,
// capm stands 1.34 um from unrelated met3 (Magic's rule), via2 0.1 um and via3 0.14 um
// from capm, and capm encloses a via3 by 0.14 um.
const PLATE_OVER: i64 = 140;
const CAP_GAP: i64 = 2500;
const CAP_CLEAR: i64 = 1400;
const CUT: i64 = 200;
const CUT_FROM_CAPM: i64 = 240;
const TAB: i64 = CUT_FROM_CAPM + CUT + 90;
const CAP_VIA_PITCH: i64 = 1200;
const CAP_VIA_MARGIN: i64 = 500;
const CAP_WIRE: i64 = 400;
const CAP_TRACK_PITCH: i64 = 800;
const CAP_TRACK_SPACE: i64 = CAP_TRACK_PITCH - CAP_WIRE;
/// Port wires of the trim groups and the virtual grounds stand this far apart outside the ring.
const CAP_PORT_PITCH: i64 = 1200;

pub const CAP_UNIT_CELL: &str = "cap_unit";

/// Size of one MIM unit, capm width and length in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct CapSize {
    pub w: i64,
    pub l: i64,
}

impl CapSize {
    pub fn from_table(table: &UnitTable) -> Result<CapSize, TileError> {
        let w = nm(table.cap_unit.w_um, "capacitor unit width")?;
        let l = nm(table.cap_unit.l_um, "capacitor unit length")?;
        if !(2000..=30000).contains(&w) || !(2000..=30000).contains(&l) {
            return Err(TileError::Plate {
                w_um: table.cap_unit.w_um,
                l_um: table.cap_unit.l_um,
            });
        }
        Ok(CapSize { w, l })
    }
}

/// One cap_mim_m3_1 unit with its origin at the lower left corner of capm: the met3
/// bottom plate, the top plate and a grid of via3 to the met4 over it.
pub fn cap_unit(size: CapSize) -> Cell {
    let CapSize { w, l } = size;
    let mut cell = Cell::new(CAP_UNIT_CELL);
    cell.rect(CAPM, 0, 0, w, l);
    cell.rect(MET3, -PLATE_OVER, -PLATE_OVER, w + PLATE_OVER, l + PLATE_OVER);
    cell.rect(MET4, 0, 0, w, l);
    let count = |span: i64| (span - 2 * CAP_VIA_MARGIN - CUT) / CAP_VIA_PITCH + 1;
    let (nx, ny) = (count(w), count(l));
    let start = |span: i64, n: i64| ((span - (n - 1) * CAP_VIA_PITCH - CUT) / 2) / GRID * GRID;
    let (sx, sy) = (start(w, nx), start(l, ny));
    for i in 0..nx {
        for j in 0..ny {
            let (x, y) = (sx + i * CAP_VIA_PITCH, sy + j * CAP_VIA_PITCH);
            cell.rect(VIA3, x, y, x + CUT, y + CUT);
        }
    }
    cell
}

/// What a place of a capacitor array holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CapSlot {
    Dummy,
    Unit { group: usize, p_side: bool },
}

/// A group of units on each side: the fixed part or one trim bit, with its top-plate nets.
#[derive(Debug, Clone, PartialEq)]
pub struct CapGroup {
    pub p_net: String,
    pub n_net: String,
    pub units: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CapPlan {
    pub name: String,
    pub groups: Vec<CapGroup>,
    /// rows from the bottom, the outermost rows and columns being the dummy ring
    pub grid: Vec<Vec<CapSlot>>,
}

impl CapPlan {
    /// Rows from the top as text: each unit as its top-plate net, D for a dummy.
    pub fn text(&self) -> String {
        let mut out = String::new();
        for row in self.grid.iter().rev() {
            let names: Vec<&str> = row
                .iter()
                .map(|slot| match slot {
                    CapSlot::Dummy => "D",
                    CapSlot::Unit { group, p_side } => {
                        let g = &self.groups[*group];
                        if *p_side {
                            g.p_net.as_str()
                        } else {
                            g.n_net.as_str()
                        }
                    }
                })
                .collect();
            out.push_str(&names.join(" "));
            out.push('\n');
        }
        out
    }
}

fn cap_groups(integrator: &IntegratorUnits) -> Vec<CapGroup> {
    let mut groups = vec![CapGroup {
        p_net: "VGP".into(),
        n_net: "VGN".into(),
        units: integrator.cap_fixed,
    }];
    for (b, &units) in integrator.cap_groups.iter().enumerate() {
        groups.push(CapGroup {
            p_net: format!("SP{b}"),
            n_net: format!("SN{b}"),
            units,
        });
    }
    groups
}

/// Common-centroid placement. The N side is the mirror image of the P side about the
/// vertical centre line. Units go in fours: P at (i, j) and at its point reflection, N at
/// the mirror images of both, so that every group's centroid is the array's centre on each
/// side. The odd unit of a group sits on the centre row beside the centre line, P on the
/// right and N on the left, one pitch apart.
pub fn plan_carray(name: &str, integrator: &IntegratorUnits, size: CapSize) -> Result<CapPlan, TileError> {
    let groups = cap_groups(integrator);
    if groups.iter().all(|g| g.units == 0) {
        return Err(TileError::Empty {
            integrator: integrator.name.clone(),
        });
    }
    let quads: usize = groups.iter().map(|g| g.units as usize / 2).sum();
    let singles: Vec<usize> = (0..groups.len()).filter(|&g| groups[g].units % 2 == 1).collect();

    // columns 2c and rows of units r: the smallest array whose sides differ by at most 2 to 1
    let pitch_x = (size.w + CAP_GAP) as f64;
    let pitch_y = (size.l + 2 * CAP_CLEAR + 2 * groups.len() as i64 * CAP_TRACK_PITCH) as f64;
    let mut best: Option<(f64, usize, usize)> = None;
    for c in 1..=64usize {
        if singles.len() > c {
            continue;
        }
        let half = quads.div_ceil(c);
        let rows = 2 * half + usize::from(!singles.is_empty());
        if rows == 0 {
            continue;
        }
        let (width, height) = ((2 * c + 2) as f64 * pitch_x, (rows + 2) as f64 * pitch_y);
        let aspect = width / height;
        if !(0.5..=2.0).contains(&aspect) && c < 64 {
            continue;
        }
        if best.is_none_or(|(area, _, _)| width * height < area) {
            best = Some((width * height, c, rows));
        }
    }
    let (_, c, rows) = best.ok_or_else(|| TileError::Empty {
        integrator: integrator.name.clone(),
    })?;
    let cols = 2 * c;
    let mut inner = vec![vec![CapSlot::Dummy; cols]; rows];
    let upper: Vec<usize> = if singles.is_empty() {
        (rows / 2..rows).collect()
    } else {
        (rows / 2 + 1..rows).collect()
    };

    // the odd units on the centre row, nearest the centre line first
    for (k, &g) in singles.iter().enumerate() {
        inner[rows / 2][c + k] = CapSlot::Unit { group: g, p_side: true };
        inner[rows / 2][c - 1 - k] = CapSlot::Unit {
            group: g,
            p_side: false,
        };
    }

    // fours: places of the upper right quarter nearest the centre go to the smallest groups
    let (mid_x, mid_y) = ((cols as f64 - 1.0) / 2.0, (rows as f64 - 1.0) / 2.0);
    let mut places: Vec<(usize, usize)> = upper.iter().flat_map(|&j| (c..cols).map(move |i| (i, j))).collect();
    places.sort_by(|a, b| {
        let d = |p: &(usize, usize)| {
            let (dx, dy) = ((p.0 as f64 - mid_x) * pitch_x, (p.1 as f64 - mid_y) * pitch_y);
            dx * dx + dy * dy
        };
        d(a).total_cmp(&d(b)).then(a.cmp(b))
    });
    let mut order: Vec<usize> = (0..groups.len()).collect();
    order.sort_by_key(|&g| (groups[g].units, g));
    let mut next = places.into_iter();
    for &g in &order {
        for _ in 0..groups[g].units / 2 {
            let (i, j) = next.next().expect("enough places for every four");
            let (mi, mj) = (cols - 1 - i, rows - 1 - j);
            inner[j][i] = CapSlot::Unit { group: g, p_side: true };
            inner[mj][mi] = CapSlot::Unit { group: g, p_side: true };
            inner[j][mi] = CapSlot::Unit {
                group: g,
                p_side: false,
            };
            inner[mj][i] = CapSlot::Unit {
                group: g,
                p_side: false,
            };
        }
    }

    let mut grid = vec![vec![CapSlot::Dummy; cols + 2]];
    for row in inner {
        let mut full = vec![CapSlot::Dummy];
        full.extend(row);
        full.push(CapSlot::Dummy);
        grid.push(full);
    }
    grid.push(vec![CapSlot::Dummy; cols + 2]);
    Ok(CapPlan {
        name: name.into(),
        groups,
        grid,
    })
}

/// Centroid of each group's P and N units, in pitches from the array's centre.
pub fn cap_centroids(plan: &CapPlan) -> Vec<((f64, f64), (f64, f64))> {
    let rows = plan.grid.len() as f64;
    let cols = plan.grid[0].len() as f64;
    let (mid_x, mid_y) = ((cols - 1.0) / 2.0, (rows - 1.0) / 2.0);
    (0..plan.groups.len())
        .map(|g| {
            let mut sums = [(0.0, 0.0, 0.0); 2];
            for (j, row) in plan.grid.iter().enumerate() {
                for (i, slot) in row.iter().enumerate() {
                    if let CapSlot::Unit { group, p_side } = slot {
                        if *group == g {
                            let s = &mut sums[usize::from(!*p_side)];
                            s.0 += i as f64 - mid_x;
                            s.1 += j as f64 - mid_y;
                            s.2 += 1.0;
                        }
                    }
                }
            }
            let mean = |s: (f64, f64, f64)| if s.2 > 0.0 { (s.0 / s.2, s.1 / s.2) } else { (0.0, 0.0) };
            (mean(sums[0]), mean(sums[1]))
        })
        .collect()
}

/// The drawn capacitor array and the unit cell it places.
pub fn draw_carray(plan: &CapPlan, size: CapSize) -> (Cell, Cell) {
    let unit = cap_unit(size);
    let rows = plan.grid.len();
    let cols = plan.grid[0].len();
    let pitch_x = size.w + CAP_GAP;
    let x0 = |i: usize| i as i64 * pitch_x;
    let mirror = |x: i64| (cols as i64 * pitch_x - CAP_GAP) - x;

    // nets of the top plates, and each channel's wires: the channel above row j serves row j
    let net_of = |slot: &CapSlot| match slot {
        CapSlot::Dummy => "VSS".to_string(),
        CapSlot::Unit { group, p_side } => {
            let g = &plan.groups[*group];
            if *p_side {
                g.p_net.clone()
            } else {
                g.n_net.clone()
            }
        }
    };
    let p_nets: Vec<String> = plan.groups.iter().map(|g| g.p_net.clone()).collect();
    let n_nets: Vec<String> = plan.groups.iter().map(|g| g.n_net.clone()).collect();
    let port_x = |net: &str| -> Option<i64> {
        let left = -CAP_GAP - CAP_PORT_PITCH;
        if let Some(k) = p_nets.iter().position(|n| n == net) {
            return Some(left - k as i64 * CAP_PORT_PITCH);
        }
        n_nets
            .iter()
            .position(|n| n == net)
            .map(|k| mirror(left - k as i64 * CAP_PORT_PITCH))
    };
    // the dummy ring's met4 runs through the centres of the ring's units
    let ring_left = x0(0) + size.w / 2;
    let ring_right = mirror(ring_left);

    // wires of each channel: (net, pins x, span)
    let mut channels: Vec<Vec<(String, Vec<i64>, (i64, i64))>> = vec![Vec::new(); rows];
    for j in 1..rows - 1 {
        let mut nets: Vec<(String, Vec<i64>)> = Vec::new();
        for i in 1..cols - 1 {
            let net = net_of(&plan.grid[j][i]);
            let x = x0(i) + size.w / 2;
            match nets.iter_mut().find(|(n, _)| *n == net) {
                Some((_, xs)) => xs.push(x),
                None => nets.push((net, vec![x])),
            }
        }
        for (net, xs) in nets {
            let (lo, hi) = (
                xs.iter().min().unwrap() - CAP_WIRE / 2,
                xs.iter().max().unwrap() + CAP_WIRE / 2,
            );
            let span = match (net.as_str(), port_x(&net)) {
                ("VSS", _) => (ring_left - CAP_WIRE / 2, ring_right + CAP_WIRE / 2),
                (_, Some(px)) if px < 0 => (px - CAP_WIRE / 2, hi),
                (_, Some(px)) => (lo, px + CAP_WIRE / 2),
                _ => (lo, hi),
            };
            channels[j].push((net, xs, span));
        }
    }

    // tracks: a P wire and its N mirror take the same track, so that the sides stay mirror
    // images, or two neighbouring tracks when they overlap, the P wire below in every
    // other channel
    let mut tracks: Vec<Vec<usize>> = Vec::new();
    for (j, wires) in channels.iter().enumerate() {
        let mut taken: Vec<Vec<(i64, i64)>> = Vec::new();
        let mut track = vec![usize::MAX; wires.len()];
        let mut order: Vec<usize> = (0..wires.len()).collect();
        order.sort_by_key(|&k| (std::cmp::Reverse(wires[k].2 .1 - wires[k].2 .0), k));
        let apart = |a: (i64, i64), b: (i64, i64)| a.1 + CAP_TRACK_SPACE <= b.0 || b.1 + CAP_TRACK_SPACE <= a.0;
        for k in order {
            if track[k] != usize::MAX {
                continue;
            }
            let twin = wires.iter().position(|w| {
                let (a, b) = w.2;
                (mirror(b), mirror(a)) == wires[k].2 && w.0 != wires[k].0
            });
            let p_first = p_nets.contains(&wires[k].0);
            // the wires that go on the first and the second track of the pair
            let layers: Vec<Vec<usize>> = match twin {
                Some(tw) if apart(wires[k].2, wires[tw].2) => vec![vec![k, tw]],
                Some(tw) if p_first == (j % 2 == 0) => vec![vec![k], vec![tw]],
                Some(tw) => vec![vec![tw], vec![k]],
                None => vec![vec![k]],
            };
            let fits = |t: usize, taken: &Vec<Vec<(i64, i64)>>| {
                layers.iter().enumerate().all(|(d, ws)| {
                    taken
                        .get(t + d)
                        .is_none_or(|used| ws.iter().all(|&w| used.iter().all(|&o| apart(wires[w].2, o))))
                })
            };
            let t = (0..=taken.len()).find(|&t| fits(t, &taken)).unwrap();
            for (d, ws) in layers.iter().enumerate() {
                while taken.len() <= t + d {
                    taken.push(Vec::new());
                }
                for &w in ws {
                    taken[t + d].push(wires[w].2);
                    track[w] = t + d;
                }
            }
        }
        tracks.push(track);
    }
    let most = tracks.iter().flatten().map(|&t| t as i64 + 1).max().unwrap_or(0);
    let channel = 2 * CAP_CLEAR + (most.max(1) - 1) * CAP_TRACK_PITCH + CAP_WIRE;
    let pitch_y = size.l + channel;
    let y0 = |j: usize| j as i64 * pitch_y;
    let track_y =
        |j: usize, k: usize| y0(j) + size.l + CAP_CLEAR + CAP_WIRE / 2 + tracks[j][k] as i64 * CAP_TRACK_PITCH;

    let mut cell = Cell::new(&plan.name);
    for j in 0..rows {
        for i in 0..cols {
            cell.placed.push(Placed {
                cell: CAP_UNIT_CELL.into(),
                x: x0(i),
                y: y0(j),
            });
        }
    }

    // top plates up to their tracks
    for j in 1..rows - 1 {
        for (k, (net, xs, span)) in channels[j].iter().enumerate() {
            let y = track_y(j, k);
            cell.rect(MET3, span.0, y - CAP_WIRE / 2, span.1, y + CAP_WIRE / 2);
            for &x in xs {
                cell.rect(
                    MET4,
                    x - CAP_WIRE / 2,
                    y0(j) + size.l / 2,
                    x + CAP_WIRE / 2,
                    y + CAP_WIRE / 2,
                );
                cell.rect(VIA3, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2);
            }
            let ends: Vec<i64> = match (net.as_str(), port_x(net)) {
                ("VSS", _) => vec![ring_left, ring_right],
                (_, Some(px)) => vec![px],
                _ => vec![],
            };
            for x in ends {
                cell.rect(VIA3, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2);
            }
        }
    }

    // port wires of the top-plate nets outside the ring, on met4
    let top = y0(rows - 1) + size.l;
    for net in p_nets.iter().chain(&n_nets) {
        let px = port_x(net).unwrap();
        let ys: Vec<i64> = (1..rows - 1)
            .filter_map(|j| channels[j].iter().position(|w| w.0 == *net).map(|k| track_y(j, k)))
            .collect();
        let (lo, hi) = match (ys.iter().min(), ys.iter().max()) {
            (Some(&lo), Some(&hi)) => (lo, hi),
            _ => continue,
        };
        cell.rect(
            MET4,
            px - CAP_WIRE / 2,
            lo - CAP_WIRE / 2,
            px + CAP_WIRE / 2,
            top.max(hi + CAP_WIRE / 2),
        );
        let pin = Rect::new(MET4_PIN, px - CAP_WIRE / 2, top - 2 * CAP_WIRE, px + CAP_WIRE / 2, top);
        cell.port(net, pin, MET4_LABEL);
    }

    // dummy ring on met4, through every dummy's top plate; each dummy's bottom plate joins it
    // by a via3 on a tab
    let ring_y0 = y0(0) + size.l / 2;
    let ring_y1 = y0(rows - 1) + size.l / 2;
    let (rx0, rx1) = (ring_left, ring_right);
    for (a, b, c, d) in [
        (rx0, ring_y0, rx1, ring_y0),
        (rx0, ring_y1, rx1, ring_y1),
        (rx0, ring_y0, rx0, ring_y1),
        (rx1, ring_y0, rx1, ring_y1),
    ] {
        cell.rect(
            MET4,
            a - CAP_WIRE / 2,
            b - CAP_WIRE / 2,
            c + CAP_WIRE / 2,
            d + CAP_WIRE / 2,
        );
    }

    // bottom plates: a tab into the column gap, P on the unit's left and N on its right
    let bottom = y0(0) - CAP_CLEAR - CAP_WIRE / 2;
    let mut out_p: Vec<i64> = Vec::new();
    let mut out_n: Vec<i64> = Vec::new();
    let mut verticals: Vec<(i64, i64, bool)> = Vec::new();
    for j in 0..rows {
        for i in 0..cols {
            let slot = plan.grid[j][i];
            let (left, x_tab0, x_tab1) = match slot {
                CapSlot::Unit { p_side: false, .. } => (false, x0(i) + size.w, x0(i) + size.w + TAB),
                CapSlot::Dummy if i >= cols / 2 => (false, x0(i) + size.w, x0(i) + size.w + TAB),
                _ => (true, x0(i) - TAB, x0(i)),
            };
            let ty = y0(j) + size.l / 2;
            cell.rect(MET3, x_tab0, ty - CAP_WIRE / 2, x_tab1, ty + CAP_WIRE / 2);
            let cx = if left {
                x0(i) - CUT_FROM_CAPM - CUT / 2
            } else {
                x0(i) + size.w + CUT_FROM_CAPM + CUT / 2
            };
            match slot {
                CapSlot::Dummy => {
                    cell.rect(VIA3, cx - CUT / 2, ty - CUT / 2, cx + CUT / 2, ty + CUT / 2);
                    let (a, b) = if left {
                        (cx, x0(i) + size.w / 2)
                    } else {
                        (x0(i) + size.w / 2, cx)
                    };
                    cell.rect(
                        MET4,
                        a - CAP_WIRE / 2,
                        ty - CAP_WIRE / 2,
                        b + CAP_WIRE / 2,
                        ty + CAP_WIRE / 2,
                    );
                }
                CapSlot::Unit { p_side, .. } => {
                    cell.rect(VIA2, cx - CUT / 2, ty - CUT / 2, cx + CUT / 2, ty + CUT / 2);
                    verticals.push((cx, ty, p_side));
                    if p_side {
                        out_p.push(cx);
                    } else {
                        out_n.push(cx);
                    }
                }
            }
        }
    }
    let bus_p = bottom;
    let bus_n = bottom - CAP_TRACK_PITCH;
    let mut columns: Vec<(i64, bool)> = verticals.iter().map(|v| (v.0, v.2)).collect();
    columns.sort();
    columns.dedup();
    for (x, p_side) in columns {
        let top_y = verticals.iter().filter(|v| v.0 == x).map(|v| v.1).max().unwrap();
        let end = if p_side { bus_p } else { bus_n };
        cell.rect(
            MET2,
            x - CAP_WIRE / 2,
            end - CAP_WIRE / 2,
            x + CAP_WIRE / 2,
            top_y + CAP_WIRE / 2,
        );
        if p_side {
            cell.rect(VIA2, x - CUT / 2, bus_p - CUT / 2, x + CUT / 2, bus_p + CUT / 2);
        }
    }
    for (xs, y, layer, pin, label, name) in [
        (&out_p, bus_p, MET3, MET3_PIN, MET3_LABEL, "OUTP"),
        (&out_n, bus_n, MET2, MET2_PIN, MET2_LABEL, "OUTN"),
    ] {
        let (lo, hi) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        cell.rect(
            layer,
            lo - CAP_WIRE / 2,
            y - CAP_WIRE / 2,
            hi + CAP_WIRE / 2,
            y + CAP_WIRE / 2,
        );
        let mid = ((lo + hi) / 2) / GRID * GRID;
        cell.port(
            name,
            Rect::new(pin, mid - CAP_WIRE, y - CAP_WIRE / 2, mid + CAP_WIRE, y + CAP_WIRE / 2),
            label,
        );
    }
    let vss = Rect::new(
        MET4_PIN,
        rx0 - CAP_WIRE / 2,
        ring_y0 - CAP_WIRE / 2,
        rx0 + CAP_WIRE / 2,
        ring_y0 + 2 * CAP_WIRE,
    );
    cell.port("VSS", vss, MET4_LABEL);
    (cell, unit)
}

/// The plans of all capacitor arrays of a table.
pub fn plan_carrays(table: &UnitTable) -> Result<Vec<CapPlan>, TileError> {
    let size = CapSize::from_table(table)?;
    table
        .integrators
        .iter()
        .enumerate()
        .map(|(i, integrator)| plan_carray(&carray_name(table, i), integrator, size))
        .collect()
}
