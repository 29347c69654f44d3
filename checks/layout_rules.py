import argparse
import statistics
import sys
from pathlib import Path

import klayout.db as db

POLY = (66, 20)
BODY = (66, 13)
LICON = (66, 44)
TAP = (65, 44)
# drawing, pin and label layers of each metal
LI = ((67, 20), (67, 16), (67, 5))
MET1 = ((68, 20), (68, 16), (68, 5))
MET2 = ((69, 20), (69, 16), (69, 5))
MCON = (67, 44)
VIA = (68, 44)
# capacitor arrays
CAPM = (89, 44)
VIA2 = (69, 44)
VIA3 = (70, 44)
MET3 = ((70, 20), (70, 16), (70, 5))
MET4 = ((71, 20), (71, 16), (71, 5))

GROUND = 'VSS'
ROW_TOLERANCE_UM = 0.010
CENTROID_SLACK_UM = 0.001
SIDES = {'P': 'N', 'N': 'P', 'p': 'n', 'n': 'p'}
GDS_HEADER = b'\x00\x06\x00\x02'  # HEADER record, the first of every GDS stream


class LayoutError(Exception):
    pass


def read_top(path):
    """The layout of a GDS file and its single top cell."""
    path = Path(path)
    if not path.exists():
        raise LayoutError('no such file')
    if not path.is_file():
        raise LayoutError('is not a file')
    with path.open('rb') as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutError('not a GDS file')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f'cannot be read ({error})') from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f'has {len(tops)} top cells, not one')
    return layout, tops[0]


# CONNECTIVITY

def drawn(l2n, layout, spec, name):
    return l2n.make_polygon_layer(layout.layer(*spec), name)


def metal(l2n, layout, specs, name):
    """A metal with its pin shapes, connected to itself and to its labels."""
    drawing, pin, label = specs
    region = drawn(l2n, layout, drawing, name + '_drawing') + drawn(l2n, layout, pin, name + '_pin')
    l2n.register(region, name)
    l2n.connect(region)
    labels = l2n.make_text_layer(layout.layer(*label), name + '_label')
    l2n.connect(region, labels)
    return region


def labels_of(net):
    # a net with several labels is named by all of them, joined by commas
    return set(net.name.split(',')) if net is not None and net.name else set()


class Nets:
    """Nets of a flattened cell, from the heads up to met2 and from the tap to li."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n
        self.heads = drawn(l2n, layout, POLY, 'poly') - drawn(l2n, layout, BODY, 'body')
        l2n.register(self.heads, 'heads')
        self.tap = drawn(l2n, layout, TAP, 'tap')
        licon = drawn(l2n, layout, LICON, 'licon')
        mcon = drawn(l2n, layout, MCON, 'mcon')
        via = drawn(l2n, layout, VIA, 'via')
        li = metal(l2n, layout, LI, 'li')
        met1 = metal(l2n, layout, MET1, 'met1')
        met2 = metal(l2n, layout, MET2, 'met2')
        for layer in (self.heads, self.tap, licon, mcon, via):
            l2n.connect(layer)
        for lower, upper in ((self.heads, licon), (self.tap, licon), (licon, li),
                             (li, mcon), (mcon, met1), (met1, via), (via, met2)):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

    def of(self, layer, polygon):
        net = self.l2n.probe_net(layer, inner_point(polygon))
        return None if net is None else net.cluster_id

    def labels(self, layer, polygon):
        return labels_of(self.l2n.probe_net(layer, inner_point(polygon)))


class PlateNets:
    """Nets of a flattened capacitor array, from the plates up to met4 and down to met2."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n
        self.capm = drawn(l2n, layout, CAPM, 'capm')
        via3 = drawn(l2n, layout, VIA3, 'via3')
        # via3 on a capm lands on the top plate, elsewhere on met3
        top_via = via3.inside(self.capm)
        l2n.register(top_via, 'via3_top')
        bottom_via = via3.outside(self.capm)
        l2n.register(bottom_via, 'via3_bottom')
        via2 = drawn(l2n, layout, VIA2, 'via2')
        met2 = metal(l2n, layout, MET2, 'met2')
        self.met3 = metal(l2n, layout, MET3, 'met3')
        met4 = metal(l2n, layout, MET4, 'met4')
        for layer in (self.capm, top_via, bottom_via, via2):
            l2n.connect(layer)
        for lower, upper in ((self.capm, top_via), (top_via, met4), (self.met3, bottom_via),
                             (bottom_via, met4), (self.met3, via2), (via2, met2)):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

    def at(self, layer, point):
        return self.l2n.probe_net(layer, point)

    def each_net(self):
        for circuit in self.l2n.netlist().each_circuit():
            yield from circuit.each_net()


def inner_point(polygon):
    """A point inside a polygon: the mean of the corners of a convex piece of it."""
    piece = polygon.decompose_convex()[0]
    corners = list(piece.each_point())
    return db.Point(round(sum(p.x for p in corners) / len(corners)),
                    round(sum(p.y for p in corners) / len(corners)))


# GEOMETRY

def shapes(layout, top, spec):
    return db.Region(top.shapes(layout.layer(*spec)))


def heads_of(body, heads):
    """The poly pieces that share a stretch of edge with a body."""
    edges = db.Region(body).edges()
    return [head for head in heads.interacting(db.Region(body)).each()
            if (db.Region(head).edges() & edges).length() > 0]


def enclosing_ring(tap, extent):
    """The tap polygon with a hole around the whole extent, and whether any polygon has a hole."""
    any_hole = False
    for polygon in tap.each():
        for index in range(polygon.holes()):
            any_hole = True
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (extent - db.Region(hole)).is_empty():
                return polygon, True
    return None, any_hole


def rows_of(units, tolerance):
    rows = []
    for unit in sorted(units, key=lambda unit: (unit['y'], unit['x'])):
        if rows and abs(unit['y'] - rows[-1][0]['y']) <= tolerance:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit['x']) for row in rows]


def grid_lines(values, tolerance):
    """Lines through values that agree within tolerance, each at the median of its members,
    and the number of the line of each value."""
    clusters = []
    line_of = {}
    for value in sorted(values):
        if not (clusters and value - clusters[-1][0] <= tolerance):
            clusters.append([])
        clusters[-1].append(value)
        line_of[value] = len(clusters) - 1
    return [statistics.median(cluster) for cluster in clusters], line_of


def pitch_of(lines, tolerance):
    """The smallest spacing of the lines and each line's step number on that pitch, or None
    for the steps when some line is off the pitch."""
    pitch = min(b - a for a, b in zip(lines, lines[1:]))
    steps = [round((line - lines[0]) / pitch) for line in lines]
    on_pitch = all(abs(line - lines[0] - step * pitch) <= tolerance
                   for line, step in zip(lines, steps))
    return pitch, steps if on_pitch and len(set(steps)) == len(steps) else None


def partners_of(name):
    """Names with one P swapped for N or one N for P."""
    return {name[:i] + SIDES[letter] + name[i + 1:]
            for i, letter in enumerate(name) if letter in SIDES}


# RULES

def check_cell(layout, top):
    """Failure lines of a resistor array cell and, when there are none, the pass figures."""
    top.flatten(-1, True)
    dbu = layout.dbu

    def where(unit):
        return f"({unit['x'] * dbu:.3f}, {unit['y'] * dbu:.3f}) um"

    poly = shapes(layout, top, POLY)
    markers = shapes(layout, top, BODY).merged()
    heads = (poly - markers).merged()
    tap = shapes(layout, top, TAP).merged()
    failures = []

    # units
    units = []
    for marker in markers.each():
        centre = marker.bbox().center()
        unit = {'x': centre.x, 'y': centre.y, 'body': marker}
        if db.Region(marker).overlapping(poly).is_empty():
            failures.append(f'resistor marker at {where(unit)} lies on no poly')
            continue
        unit['heads'] = heads_of(marker, heads)
        if len(unit['heads']) != 2:
            failures.append(f"body at {where(unit)} does not have two heads "
                            f"({len(unit['heads'])} found)")
        units.append(unit)
    if not units:
        return failures + ['no resistor body (66/13 on poly)'], None

    # guard ring
    if tap.is_empty():
        return failures + ['no guard ring (no tap on 65/44)'], None
    extent = db.Region()
    for unit in units:
        extent.insert(unit['body'])
        for head in unit['heads']:
            extent.insert(head)
    nets = Nets(layout, top)
    ring, any_hole = enclosing_ring(tap, extent)
    if ring is None:
        failures.append('guard ring is not closed' if not any_hole
                        else 'guard ring is not closed around every unit')
        # the dummies can still be told apart while the open ring is one net
        ring_nets = {nets.of(nets.tap, polygon) for polygon in tap.each()}
        if len(ring_nets) != 1:
            return failures, None
        ring = next(tap.each())
    ring_net = nets.of(nets.tap, ring)
    if ring_net is None:
        return failures + ['guard ring has no net'], None
    if GROUND not in nets.labels(nets.tap, ring):
        failures.append(f'guard ring is not tied to {GROUND}')

    # dummies
    for unit in units:
        head_nets = [nets.of(nets.heads, head) for head in unit['heads']]
        unit['dummy'] = len(head_nets) == 2 and all(net == ring_net for net in head_nets)

    # rows
    rows = rows_of(units, round(ROW_TOLERANCE_UM / dbu))
    if len(rows) < 3:
        failures.append(f'{len(rows)} rows, fewer than three')
        return failures, None
    for side, row in (('bottom', rows[0]), ('top', rows[-1])):
        live = [unit for unit in row if not unit['dummy']]
        if live:
            failures.append(f'dummy row missing at the {side}: unit at {where(live[0])} '
                            f'is not a dummy')
    # the bottom and top rows are whole dummy rows, so only the rows between have ends to check
    for number, row in enumerate(rows[1:-1], start=2):
        for side, unit in (('left', row[0]), ('right', row[-1])):
            if not unit['dummy']:
                failures.append(f'row {number} lacks its {side} end dummy (unit at {where(unit)})')
    dummies = sum(unit['dummy'] for unit in units)
    return failures, (len(rows), len(units), dummies)


def check_capacitor_cell(layout, top):
    """Failure lines of a flattened capacitor array cell and, when there are none, the pass
    figures."""
    dbu = layout.dbu
    tolerance = round(ROW_TOLERANCE_UM / dbu)
    slack = round(CENTROID_SLACK_UM / dbu)

    def um(x, y):
        return f'({x * dbu:.3f}, {y * dbu:.3f}) um'

    def where(unit):
        return um(unit['x'], unit['y'])

    capm = shapes(layout, top, CAPM).merged()
    via3 = shapes(layout, top, VIA3).merged()
    nets = PlateNets(layout, top)
    failures = []

    # units
    for via in via3.not_inside(capm).not_outside(capm).each():
        centre = via.bbox().center()
        failures.append(f'via3 at {um(centre.x, centre.y)} lies across the edge of a capm')
    units = []
    for plate in capm.each():
        centre = plate.bbox().center()
        unit = {'x': centre.x, 'y': centre.y,
                'top': nets.at(nets.capm, inner_point(plate)),
                'bottom': nets.at(nets.met3, centre)}
        if not plate.is_box():
            failures.append(f'capm at {where(unit)} is not a rectangle')
        if unit['bottom'] is None:
            failures.append(f'capm at {where(unit)} has no met3 under its centre')
        units.append(unit)

    # grid
    columns, column_line = grid_lines([unit['x'] for unit in units], tolerance)
    rows, row_line = grid_lines([unit['y'] for unit in units], tolerance)
    for axis, lines in (('columns', columns), ('rows', rows)):
        if len(lines) < 3:
            failures.append(f'{len(lines)} {axis}, fewer than three')
    if len(columns) < 3 or len(rows) < 3:
        return failures, None
    pitch_x, steps_x = pitch_of(columns, tolerance)
    pitch_y, steps_y = pitch_of(rows, tolerance)
    for axis, lines, steps in (('columns', columns, steps_x), ('rows', rows, steps_y)):
        if steps is None:
            spacings = ', '.join(f'{(b - a) * dbu:.3f}' for a, b in zip(lines, lines[1:]))
            failures.append(f'{axis} are not on a regular pitch (spacings {spacings} um)')
    if steps_x is None or steps_y is None:
        return failures, None
    count_x, count_y = steps_x[-1] + 1, steps_y[-1] + 1
    centre_x, centre_y = (columns[0] + columns[-1]) / 2, (rows[0] + rows[-1]) / 2
    grid = {(steps_x[column_line[unit['x']]], steps_y[row_line[unit['y']]]): unit
            for unit in units}

    # dummies
    if not any(GROUND in labels_of(net) for net in nets.each_net()):
        return failures + [f'dummy ring is not tied to {GROUND}'], None
    for unit in units:
        unit['dummy'] = all(GROUND in labels_of(unit[plate]) for plate in ('top', 'bottom'))
    for row in range(count_y):
        for column in range(count_x):
            if column not in (0, count_x - 1) and row not in (0, count_y - 1):
                continue
            unit = grid.get((column, row))
            if unit is None or not unit['dummy']:
                failures.append('dummy ring is not closed at '
                                + um(columns[0] + column * pitch_x, rows[0] + row * pitch_y))

    # shorts between labelled nets
    for net in nets.each_net():
        labels = labels_of(net)
        if len(labels) > 1:
            failures.append(f"labels {', '.join(sorted(labels))} are on one net")

    # groups
    groups = {}
    for unit in units:
        if unit['dummy']:
            continue
        labels = labels_of(unit['top'])
        if not labels:
            failures.append(f'unit at {where(unit)} has its top plate on a net with no label')
        elif len(labels) == 1:
            groups.setdefault(labels.pop(), []).append(unit)
    for name, members in sorted(groups.items()):
        if len(members) == 1:
            continue
        dx = sum(unit['x'] for unit in members) / len(members) - centre_x
        dy = sum(unit['y'] for unit in members) / len(members) - centre_y
        if abs(dx) > pitch_x / 2 + slack or abs(dy) > pitch_y / 2 + slack:
            failures.append(f'group {name} has its centroid off the centre by {um(dx, dy)}, '
                            f'({dx / pitch_x:.2f}, {dy / pitch_y:.2f}) pitches, '
                            f'more than half a pitch')

    # one-unit groups
    singles = {name: members[0] for name, members in groups.items() if len(members) == 1}
    for name, unit in sorted(singles.items()):
        dx, dy = unit['x'] - centre_x, unit['y'] - centre_y
        if abs(dy) > tolerance:
            failures.append(f'one-unit group {name} at {where(unit)} is off the centre row')
        if abs(dx) > pitch_x / 2 + tolerance:
            failures.append(f'one-unit group {name} at {where(unit)} is more than half a pitch '
                            f'from the centre in x')
        partners = sorted(partners_of(name) & singles.keys())
        if not partners:
            failures.append(f'one-unit group {name} has no mirror partner')
        elif len(partners) > 1:
            failures.append(f"one-unit group {name} has several mirror partners "
                            f"({', '.join(partners)})")
        elif name < partners[0]:
            other = singles[partners[0]]
            if abs(unit['x'] + other['x'] - 2 * centre_x) > tolerance \
                    or abs(unit['y'] + other['y'] - 2 * centre_y) > tolerance:
                failures.append(f'one-unit groups {name} and {partners[0]} are not mirrored '
                                f'about the centre ({where(unit)} and {where(other)})')
    dummies = sum(unit['dummy'] for unit in units)
    return failures, (count_y, count_x, len(units), dummies)


def check_file(path):
    """Lines to print for one GDS file, and whether it passed."""
    try:
        layout, top = read_top(path)
    except LayoutError as error:
        return [f'layout rules: {path}: {error}'], False
    top.flatten(-1, True)
    capacitors = not shapes(layout, top, CAPM).is_empty()
    resistors = not shapes(layout, top, BODY).is_empty()
    if capacitors and resistors:
        return [f'layout rules: {top.name}: holds both resistor bodies (66/13) and capm (89/44), '
                f'so it is neither a resistor nor a capacitor array'], False
    if capacitors:
        failures, counts = check_capacitor_cell(layout, top)
        summary = '{} rows, {} columns, {} units, {} dummies'
    else:
        failures, counts = check_cell(layout, top)
        summary = '{} rows, {} units, {} dummies'
    if failures:
        return [f'layout rules: {top.name}: {failure}' for failure in failures], False
    return [f'layout rules: {top.name}: pass ({summary.format(*counts)})'], True


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog='python3 -m checks.layout_rules',
        description='Dummy and guard ring rules of resistor arrays, dummy ring and '
                    'common-centroid rules of capacitor arrays, in GDS.')
    parser.add_argument('gds', metavar='GDS', nargs='+')
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        try:
            lines, ok = check_file(path)
        except Exception as error:  # one crashed file must not hide the others
            lines, ok = [f'layout rules: {path}: check crashed ({error!r})'], False
        print('\n'.join(lines), flush=True)
        passed = passed and ok
    return 0 if passed else 1


if __name__ == '__main__':
    sys.exit(main())
