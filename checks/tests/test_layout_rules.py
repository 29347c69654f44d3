import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[2]
CELL = 'rarray'

# sizes in nm, one database unit each
WIDTH = 5730  # body in x
LENGTH = 5000  # body in y
HEAD = 1000
PITCH_X = 8000
PITCH_Y = 10000
CONTACT = 170
MARGIN = 2000  # from the outermost heads to the ring
RING = 500
GAP = 1000

POLY, BODY, LICON, TAP = (66, 20), (66, 13), (66, 44), (65, 44)
LI, MCON, MET1, MET1_LABEL = (67, 20), (67, 44), (68, 20), (68, 5)

CLEAN = ['dummy', 'live', 'live', 'dummy']  # rows from the bottom


def write_array(path, rows=CLEAN, columns=5, ends=None, ring_gap=False, ring_label='VSS',
                stray_label=None, margin=MARGIN):
    """A resistor array of `rows` ('dummy' or 'live') drawn to the layer conventions. `ends`
    maps (row index, 'left' or 'right') of a live row to 'missing' (no unit) or 'loose'
    (the unit without its strap to the ring). The live units of a row are in series on met1
    between IN<row> and OUT<row>; stray_label replaces IN of the first live row."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(spec, left, bottom, right, upper):
        top.shapes(layout.layer(*spec)).insert(db.Box(left, bottom, right, upper))

    def contact(spec, x, y):
        box(spec, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    def label(text, x, y):
        top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    # ring centre line
    left = -margin - RING // 2
    right = (columns - 1) * PITCH_X + WIDTH + margin + RING // 2
    bottom = -HEAD - margin - RING // 2
    upper = (len(rows) - 1) * PITCH_Y + LENGTH + HEAD + margin + RING // 2

    def unit(row, column):
        """Draws a unit with its head stacks and gives its heads, bottom first."""
        x0, y0 = column * PITCH_X, row * PITCH_Y
        box(POLY, x0, y0 - HEAD, x0 + WIDTH, y0 + LENGTH + HEAD)
        box(BODY, x0, y0, x0 + WIDTH, y0 + LENGTH)
        heads = [(x0, y0 - HEAD, x0 + WIDTH, y0),
                 (x0, y0 + LENGTH, x0 + WIDTH, y0 + LENGTH + HEAD)]
        for head in heads:
            x, y = (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
            contact(LICON, x, y)
            box(LI, *head)
            contact(MCON, x, y)
            box(MET1, *head)
        return heads

    def head_centre(head):
        return (head[0] + head[2]) // 2, (head[1] + head[3]) // 2

    # units
    ends = ends or {}
    for row, kind in enumerate(rows):
        y0, y1 = row * PITCH_Y - HEAD, row * PITCH_Y + LENGTH + HEAD
        if kind == 'dummy':
            for column in range(columns):
                unit(row, column)
            box(MET1, left, y0, right, y1)
            continue
        for side, column in (('left', 0), ('right', columns - 1)):
            end = ends.get((row, side))
            if end == 'missing':
                continue
            unit(row, column)
            x0 = column * PITCH_X
            box(MET1, x0, y0, x0 + WIDTH, y1)
            if end != 'loose':
                box(MET1, left if side == 'left' else x0, y0,
                    x0 + WIDTH if side == 'left' else right, y1)
        chain = [unit(row, column) for column in range(1, columns - 1)]
        for k in range(len(chain) - 1):
            side = 1 if k % 2 == 0 else 0
            box(MET1, chain[k][side][0], chain[k][side][1], chain[k + 1][side][2],
                chain[k + 1][side][3])
        first = stray_label if stray_label and row == rows.index('live') else f'IN{row}'
        label(first, *head_centre(chain[0][0]))
        label(f'OUT{row}', *head_centre(chain[-1][1 if len(chain) % 2 else 0]))

    # guard ring
    half = RING // 2
    sides = [(left - half, bottom - half, right + half, bottom + half),
             (left - half, upper - half, right + half, upper + half),
             (left - half, bottom - half, left + half, upper + half),
             (right - half, bottom - half, right + half, upper + half)]
    for index, side in enumerate(sides):
        for spec in (LI, MET1):
            box(spec, *side)
        if ring_gap and index == 3:
            middle = (bottom + upper) // 2
            box(TAP, side[0], side[1], side[2], middle - GAP // 2)
            box(TAP, side[0], middle + GAP // 2, side[2], side[3])
        else:
            box(TAP, *side)
    for x, y in ((left, bottom), (right, upper)):
        contact(LICON, x, y)
        contact(MCON, x, y)
    if ring_label:
        label(ring_label, left, (bottom + upper) // 2)

    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, '-m', 'checks.layout_rules', *map(str, paths)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def failed(done):
    assert done.returncode == 1, done.stderr
    return done.stdout.splitlines()


def at(row, column):
    """Centre of a unit's body in um, as the check prints it."""
    x, y = (column * PITCH_X + WIDTH / 2) / 1000, (row * PITCH_Y + LENGTH / 2) / 1000
    return f'({x:.3f}, {y:.3f}) um'


# CLEAN ARRAY

def test_clean_array_passes(tmp_path):
    done = run(write_array(tmp_path / 'clean.gds'))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        f'layout rules: {CELL}: pass (4 rows, 20 units, 14 dummies)']


# END DUMMIES

@pytest.mark.parametrize('side, column', [('left', 1), ('right', 3)])
def test_missing_end_dummy_fails(tmp_path, side, column):
    done = run(write_array(tmp_path / 'end.gds', ends={(2, side): 'missing'}))
    assert failed(done) == [
        f'layout rules: {CELL}: row 3 lacks its {side} end dummy (unit at {at(2, column)})']


@pytest.mark.parametrize('side, column', [('left', 0), ('right', 4)])
def test_end_unit_not_tied_to_the_ring_fails(tmp_path, side, column):
    done = run(write_array(tmp_path / 'loose.gds', ends={(1, side): 'loose'}))
    assert failed(done) == [
        f'layout rules: {CELL}: row 2 lacks its {side} end dummy (unit at {at(1, column)})']


# DUMMY ROWS

def test_bottom_dummy_row_missing_fails(tmp_path):
    done = run(write_array(tmp_path / 'bottom.gds', rows=['live', 'live', 'dummy']))
    assert failed(done) == [f'layout rules: {CELL}: dummy row missing at the bottom: '
                            f'unit at {at(0, 1)} is not a dummy']


def test_top_dummy_row_missing_fails(tmp_path):
    done = run(write_array(tmp_path / 'top.gds', rows=['dummy', 'live', 'live']))
    assert failed(done) == [f'layout rules: {CELL}: dummy row missing at the top: '
                            f'unit at {at(2, 1)} is not a dummy']


def test_fewer_than_three_rows_fails(tmp_path):
    done = run(write_array(tmp_path / 'two.gds', rows=['dummy', 'dummy']))
    assert failed(done) == [f'layout rules: {CELL}: 2 rows, fewer than three']


# GUARD RING

def test_ring_with_a_gap_fails(tmp_path):
    done = run(write_array(tmp_path / 'gap.gds', ring_gap=True))
    assert failed(done) == [f'layout rules: {CELL}: guard ring is not closed']


def test_ring_across_the_outer_units_fails(tmp_path):
    # the ring runs over the bodies of the outer units, its met1 still on their straps
    done = run(write_array(tmp_path / 'small.gds', margin=-HEAD - LENGTH // 2))
    assert failed(done) == [f'layout rules: {CELL}: guard ring is not closed around every unit']


@pytest.mark.parametrize('ring_label, stray_label', [(None, None), ('VDD', None), (None, 'VSS')],
                         ids=['unlabelled', 'other_label', 'vss_elsewhere'])
def test_ring_without_vss_fails(tmp_path, ring_label, stray_label):
    done = run(write_array(tmp_path / 'vss.gds', ring_label=ring_label, stray_label=stray_label))
    assert failed(done) == [f'layout rules: {CELL}: guard ring is not tied to VSS']


def test_array_without_tap_fails(tmp_path):
    path = write_array(tmp_path / 'tap.gds')
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*TAP))
    layout.write(str(path))
    assert failed(run(path)) == [f'layout rules: {CELL}: no guard ring (no tap on 65/44)']


# FILES

def test_missing_file_fails(tmp_path):
    path = tmp_path / 'absent.gds'
    assert failed(run(path)) == [f'layout rules: {path}: no such file']


@pytest.mark.parametrize('damage', [lambda data: bytes(range(256)) * 8,
                                    lambda data: data[:len(data) // 2]],
                         ids=['garbage', 'truncated'])
def test_unreadable_file_fails(tmp_path, damage):
    path = write_array(tmp_path / 'bad.gds')
    path.write_bytes(damage(path.read_bytes()))
    lines = failed(run(path))
    assert len(lines) == 1 and lines[0].startswith(f'layout rules: {path}: ')


def test_file_without_bodies_fails(tmp_path):
    path = tmp_path / 'empty.gds'
    layout = db.Layout()
    layout.create_cell(CELL).shapes(layout.layer(*POLY)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    assert failed(run(path)) == [f'layout rules: {CELL}: no resistor body (66/13 on poly)']


def test_every_file_is_checked(tmp_path):
    clean = write_array(tmp_path / 'clean.gds')
    bad = write_array(tmp_path / 'bad.gds', ring_gap=True)
    assert failed(run(clean, bad)) == [
        f'layout rules: {CELL}: pass (4 rows, 20 units, 14 dummies)',
        f'layout rules: {CELL}: guard ring is not closed']


# CAPACITOR ARRAYS

CAP_CELL = 'carray'
CAPM, VIA2, VIA3 = (89, 44), (69, 44), (70, 44)
MET2, MET2_PIN, MET2_LABEL = (69, 20), (69, 16), (69, 5)
MET3, MET4, MET4_PIN, MET4_LABEL = (70, 20), (71, 20), (71, 16), (71, 5)

COLUMNS, ROWS = 8, 7  # ring included
UNIT, CAP_PITCH = 10000, 12000
# 1% of a 12 um pitch is 120 nm, well past the 10 nm a unit may sit off its row or column,
# so the centroid limit is probed on a 500 nm pitch, where moving one unit of a two-unit
# group by 10 nm moves the centroid by 1% of a pitch
FINE_UNIT, FINE_PITCH = 300, 500

P_GROUPS = {'VGP': [(3, 3)], 'SP0': [(2, 2), (5, 4)], 'SP1': [(1, 2), (6, 4), (3, 5), (4, 1)]}
EMPTY = [(1, 1), (6, 5)]  # inner positions left without a unit


def clean_placement():
    """(column, row) of every unit to 'dummy' or its group. The N groups mirror the P groups
    in x, and every group of two or more is point-symmetric about the centre."""
    placement = {(column, row): 'dummy' for column in range(COLUMNS) for row in range(ROWS)}
    for position in EMPTY:
        del placement[position]
    for name, positions in P_GROUPS.items():
        for column, row in positions:
            placement[column, row] = name
            placement[COLUMNS - 1 - column, row] = name.replace('P', 'N')
    return placement


def swapped(placement, first, second):
    """The placement with the units of two positions exchanged."""
    placement = dict(placement)
    placement[first], placement[second] = placement[second], placement[first]
    return placement


def write_capacitors(path, placement=None, unit=UNIT, pitch=CAP_PITCH, nudges=None, loose=(),
                     vss_label='VSS'):
    """A capacitor array drawn to the layer conventions. A group unit carries its group's
    label on its met4 pad (drawn on the pin layer for VGP and VGN). A dummy's plates are
    joined by a via3 beside its capm and tied by via2 to a met2 comb labelled vss_label.
    `nudges` moves units by (dx, dy) nm, and a unit in `loose` is a dummy without its via2."""
    placement = clean_placement() if placement is None else placement
    nudges = nudges or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CAP_CELL)
    half = unit // 2
    enclosure = (pitch - unit) // 4  # met3 past the capm
    via = enclosure // 3
    space = enclosure // 6
    wire = enclosure // 2

    def box(spec, left, bottom, right, upper):
        top.shapes(layout.layer(*spec)).insert(db.Box(left, bottom, right, upper))

    def square(spec, x, y, side):
        box(spec, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def label(spec, text, x, y):
        top.shapes(layout.layer(*spec)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    # units
    for (column, row), kind in placement.items():
        dx, dy = nudges.get((column, row), (0, 0))
        x, y = column * pitch + dx, row * pitch + dy
        box(CAPM, x - half, y - half, x + half, y + half)
        box(MET3, x - half - enclosure, y - half - enclosure, x + half + enclosure,
            y + half + enclosure)
        square(VIA3, x, y, via)
        if kind == 'dummy':
            tie = x + half + space + via // 2
            square(VIA3, tie, y, via)
            box(MET4, x - via, y - via, tie + via, y + via)
            if (column, row) not in loose:
                square(VIA2, x, y, via)
            continue
        pad = MET4_PIN if kind.startswith('VG') else MET4
        square(pad, x, y, 2 * via)
        label(MET4_LABEL, kind, x, y)

    # met2 comb under every row
    for row in range(ROWS):
        box(MET2, -pitch, row * pitch - wire // 2, COLUMNS * pitch, row * pitch + wire // 2)
    box(MET2, -pitch - wire // 2, -wire // 2, -pitch + wire // 2, (ROWS - 1) * pitch + wire // 2)
    if vss_label:
        middle = (ROWS // 2) * pitch
        square(MET2_PIN, -pitch, middle, wire)
        label(MET2_LABEL, vss_label, -pitch, middle)

    layout.write(str(path))
    return path


def cap_at(column, row, pitch=CAP_PITCH):
    return f'({column * pitch / 1000:.3f}, {row * pitch / 1000:.3f}) um'


def cap_pass(units=54, dummies=40):
    return f'layout rules: {CAP_CELL}: pass ({ROWS} rows, {COLUMNS} columns, {units} units, ' \
           f'{dummies} dummies)'


def cap_failure(text):
    return f'layout rules: {CAP_CELL}: {text}'


def test_clean_capacitor_array_passes(tmp_path):
    done = run(write_capacitors(tmp_path / 'clean.gds'))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [cap_pass()]


def test_unit_size_is_not_fixed(tmp_path):
    done = run(write_capacitors(tmp_path / 'fine.gds', unit=FINE_UNIT, pitch=FINE_PITCH))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [cap_pass()]


# DUMMY RING

@pytest.mark.parametrize('position', [(0, 0), (5, 6)], ids=['corner', 'top'])
def test_missing_ring_dummy_fails(tmp_path, position):
    placement = clean_placement()
    del placement[position]
    done = run(write_capacitors(tmp_path / 'missing.gds', placement))
    assert failed(done) == [cap_failure(f'dummy ring is not closed at {cap_at(*position)}')]


def test_ring_unit_not_tied_to_vss_fails(tmp_path):
    # its plates are still joined to each other, on a net of their own with no label
    done = run(write_capacitors(tmp_path / 'loose.gds', loose=[(7, 2)]))
    assert failed(done) == [
        cap_failure(f'dummy ring is not closed at {cap_at(7, 2)}'),
        cap_failure(f'unit at {cap_at(7, 2)} has its top plate on a net with no label')]


def test_array_without_vss_fails(tmp_path):
    done = run(write_capacitors(tmp_path / 'vss.gds', vss_label=None))
    assert failed(done) == [cap_failure('dummy ring is not tied to VSS')]


def test_irregular_columns_fail(tmp_path):
    nudges = {(COLUMNS - 1, row): (CAP_PITCH // 2, 0) for row in range(ROWS)}
    done = run(write_capacitors(tmp_path / 'irregular.gds', nudges=nudges))
    spacings = ', '.join(['12.000'] * (COLUMNS - 2) + ['18.000'])
    assert failed(done) == [cap_failure(f'columns are not on a regular pitch '
                                        f'(spacings {spacings} um)')]


# GROUPS

# each case swaps one unit of a two-unit group with the dummy at the grid position that puts
# the centroid exactly half a pitch off the centre, then moves that unit 10 nm outward or inward
CENTROID_CASES = {
    'p_side_x': ('SP0', (2, 2), (3, 2), (1, 0)),
    'n_side_x': ('SN0', (5, 2), (4, 2), (-1, 0)),
    'p_side_y': ('SP0', (2, 2), (2, 3), (0, 1)),
    'n_side_y': ('SN0', (2, 4), (2, 3), (0, -1)),
}


def write_centroid_case(path, case, outward):
    name, start, end, (sign_x, sign_y) = CENTROID_CASES[case]
    placement = clean_placement()
    assert placement[start] == name and placement[end] == 'dummy'
    step = 10 if outward else -10
    return write_capacitors(path, swapped(placement, start, end), unit=FINE_UNIT,
                            pitch=FINE_PITCH, nudges={end: (sign_x * step, sign_y * step)})


@pytest.mark.parametrize('case', CENTROID_CASES)
def test_group_just_past_the_centroid_limit_fails(tmp_path, case):
    name, _, _, (sign_x, sign_y) = CENTROID_CASES[case]
    done = run(write_centroid_case(tmp_path / 'past.gds', case, outward=True))
    offset = f'({sign_x * 0.255:.3f}, {sign_y * 0.255:.3f}) um'
    pitches = f'({sign_x * 0.51:.2f}, {sign_y * 0.51:.2f}) pitches'
    assert failed(done) == [cap_failure(f'group {name} has its centroid off the centre by '
                                        f'{offset}, {pitches}, more than half a pitch')]


@pytest.mark.parametrize('case', CENTROID_CASES)
def test_group_just_inside_the_centroid_limit_passes(tmp_path, case):
    done = run(write_centroid_case(tmp_path / 'inside.gds', case, outward=False))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [cap_pass()]


# ONE-UNIT GROUPS

def test_one_unit_groups_off_the_centre_row_fail(tmp_path):
    # moved together, so they still mirror each other about the centre
    placement = swapped(swapped(clean_placement(), (3, 3), (3, 4)), (4, 3), (4, 2))
    done = run(write_capacitors(tmp_path / 'row.gds', placement))
    assert failed(done) == [
        cap_failure(f'one-unit group VGN at {cap_at(4, 2)} is off the centre row'),
        cap_failure(f'one-unit group VGP at {cap_at(3, 4)} is off the centre row')]


def test_one_unit_group_without_partner_fails(tmp_path):
    placement = clean_placement()
    placement[4, 3] = 'dummy'
    done = run(write_capacitors(tmp_path / 'alone.gds', placement))
    assert failed(done) == [cap_failure('one-unit group VGP has no mirror partner')]


# CAPACITOR FILES

def test_truncated_capacitor_array_fails(tmp_path):
    path = write_capacitors(tmp_path / 'bad.gds')
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    lines = failed(run(path))
    assert len(lines) == 1 and lines[0].startswith(f'layout rules: {path}: ')


def test_resistors_and_capacitors_in_one_cell_fail(tmp_path):
    path = write_array(tmp_path / 'both.gds')
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*CAPM)).insert(db.Box(0, 0, UNIT, UNIT))
    layout.write(str(path))
    assert failed(run(path)) == [f'layout rules: {CELL}: holds both resistor bodies (66/13) and '
                                 f'capm (89/44), so it is neither a resistor nor a capacitor array']
