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
