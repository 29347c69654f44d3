import argparse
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

GROUND = 'VSS'
ROW_TOLERANCE_UM = 0.010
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

class Nets:
    """Nets of a flattened cell, from the heads up to met2 and from the tap to li."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def drawn(spec, name):
            return self.l2n.make_polygon_layer(layout.layer(*spec), name)

        def metal(specs, name):
            drawing, pin, label = specs
            region = drawn(drawing, name + '_drawing') + drawn(pin, name + '_pin')
            self.l2n.register(region, name)
            self.l2n.connect(region)
            labels = self.l2n.make_text_layer(layout.layer(*label), name + '_label')
            self.l2n.connect(region, labels)
            return region

        self.heads = drawn(POLY, 'poly') - drawn(BODY, 'body')
        self.l2n.register(self.heads, 'heads')
        self.tap = drawn(TAP, 'tap')
        licon = drawn(LICON, 'licon')
        mcon = drawn(MCON, 'mcon')
        via = drawn(VIA, 'via')
        li = metal(LI, 'li')
        met1 = metal(MET1, 'met1')
        met2 = metal(MET2, 'met2')
        for layer in (self.heads, self.tap, licon, mcon, via):
            self.l2n.connect(layer)
        for lower, upper in ((self.heads, licon), (self.tap, licon), (licon, li),
                             (li, mcon), (mcon, met1), (met1, via), (via, met2)):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

    def of(self, layer, polygon):
        net = self.l2n.probe_net(layer, inner_point(polygon))
        return None if net is None else net.cluster_id

    def labels(self, layer, polygon):
        net = self.l2n.probe_net(layer, inner_point(polygon))
        # a net with several labels is named by all of them, joined by commas
        return set(net.name.split(',')) if net is not None and net.name else set()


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


def check_file(path):
    """Lines to print for one GDS file, and whether it passed."""
    try:
        layout, top = read_top(path)
    except LayoutError as error:
        return [f'layout rules: {path}: {error}'], False
    failures, counts = check_cell(layout, top)
    if failures:
        return [f'layout rules: {top.name}: {failure}' for failure in failures], False
    rows, units, dummies = counts
    return [f'layout rules: {top.name}: pass ({rows} rows, {units} units, {dummies} dummies)'], True


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog='python3 -m checks.layout_rules',
        description='Guard ring and dummy rules of a resistor array in GDS.')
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
