import dataclasses
import re
import sys
from collections import defaultdict

from checks import extracted
from checks.spice_text import NUMBER, instance, length

MODEL = 'sky130_fd_pr__cap_mim_m3_1'
SUPPLY = 'VSS'
# signoff ties a cell's substrate that no tap reaches to ground through these two resistors
SUBSTRATE = 'untied_substrate'
SUBSTRATE_TIES = ('rfloat0', 'rsubstrate')
LENGTH_TOLERANCE = 1e-6  # microns
# a trailing F after a scale letter is the unit; on its own SPICE reads it as femto
VALUE = re.compile(rf'({NUMBER})(meg|[tgkmunpfa])?(f?)', re.I)
SCALE = {'': 1.0, 't': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
         'p': 1e-12, 'f': 1e-15, 'a': 1e-18}


class CarrayError(extracted.TableError):
    pass


# TABLE

@dataclasses.dataclass(frozen=True)
class Group:
    top: str
    bottom: str
    units: int
    label: str  # fixed part or trim bit


@dataclasses.dataclass(frozen=True)
class Array:
    cell: str
    cap_fixed: int
    cap_groups: tuple  # units of each trim bit, per side

    def side_nets(self, side):
        """Nets of one side in report order: summing node, output, then the trim bits."""
        return [f'VG{side}', f'OUT{side}'] + [f'S{side}{b}' for b in range(len(self.cap_groups))]

    @property
    def ports(self):
        p_side, n_side = self.side_nets('P'), self.side_nets('N')
        return p_side[:2] + n_side[:2] + p_side[2:] + n_side[2:]

    def groups(self):
        found = []
        for side in 'PN':
            found.append(Group(f'VG{side}', f'OUT{side}', self.cap_fixed, 'fixed'))
            for b, units in enumerate(self.cap_groups):
                found.append(Group(f'S{side}{b}', f'OUT{side}', units, f'bit {b}'))
        return found


@dataclasses.dataclass(frozen=True)
class Table:
    w_um: float
    l_um: float
    farads: float  # one unit
    arrays: dict  # cell name -> Array


def _field(record, key, kind, where):
    return extracted.field(record, key, kind, where, CarrayError)


def table_from(data):
    name = _field(data, 'name', str, 'the table')
    unit = _field(data, 'cap_unit', dict, 'the table')
    device = _field(unit, 'device', str, 'cap_unit')
    if device != MODEL:
        raise CarrayError(f'cap_unit is a {device}, and this check knows only {MODEL}')
    w_um = _field(unit, 'w_um', float, 'cap_unit')
    l_um = _field(unit, 'l_um', float, 'cap_unit')
    farads = _field(unit, 'farads', float, 'cap_unit')
    if w_um <= 0 or l_um <= 0 or farads <= 0:
        raise CarrayError(f'cap_unit is {w_um} x {l_um} um of {farads} F')

    integrators = _field(data, 'integrators', list, 'the table')
    if not integrators:
        raise CarrayError('the table has no integrators')
    bits = data.get('trim_bits')
    if bits is not None:
        bits = _field(data, 'trim_bits', int, 'the table')
    arrays = {}
    for i, integrator in enumerate(integrators):
        where = f'integrator {i}'
        cap_fixed = _field(integrator, 'cap_fixed', int, where)
        groups = _field(integrator, 'cap_groups', list, where)
        for b, units in enumerate(groups):
            if not isinstance(units, int) or isinstance(units, bool) or units < 0:
                raise CarrayError(f'cap_groups of {where} has {units!r} for bit {b}')
        if bits is not None and len(groups) != bits:
            raise CarrayError(f'{where} has {len(groups)} cap_groups for {bits} trim bits')
        if cap_fixed < 0 or cap_fixed + sum(groups) == 0:
            raise CarrayError(f'{where} has {cap_fixed} fixed units and groups {groups}')
        cell = f'{name}_carray{i + 1}'
        arrays[cell] = Array(cell, cap_fixed, tuple(groups))
    return Table(float(w_um), float(l_um), float(farads), arrays)


def load_table(path):
    return table_from(extracted.read_json(path, CarrayError))


# NETLIST

@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str
    w: float  # microns
    l: float  # microns
    line: int


@dataclasses.dataclass(frozen=True)
class Parasitic:
    name: str
    nets: tuple
    farads: float
    line: int


@dataclasses.dataclass
class Netlist(extracted.Subcircuit):
    units: list = dataclasses.field(default_factory=list)
    parasitics: list = dataclasses.field(default_factory=list)


def capacitance(text):
    """Farads of a SPICE value such as 1.2e-15, 2.88fF or 0.5f."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f'{text} is not a capacitance')
    scale, unit = match.group(2) or '', match.group(3)
    if not scale and unit:
        scale = unit
    return float(match.group(1)) * SCALE[scale.lower()]


def _unit(words, number):
    model, nodes, params = instance(words, 2)
    unknown = sorted(set(params) - {'w', 'l'})
    if unknown:
        raise ValueError(f'{model} takes no {unknown[0]}')
    for key in ('w', 'l'):
        if key not in params:
            raise ValueError(f'{key} is missing')
    return Unit(words[0], nodes[0], nodes[1], length('w', params['w']), length('l', params['l']),
                number)


def _parasitic(words, number):
    if len(words) != 4:
        raise ValueError(f'{len(words) - 1} fields, not 3')
    if any('=' in word for word in words):
        raise ValueError('a parameter where a node or value belongs')
    return Parasitic(words[0], (words[1], words[2]), capacitance(words[3]), number)


def _is_unit(words):
    positional = [word for word in words if '=' not in word]
    return words[0][:1].lower() == 'x' and len(positional) > 1 and positional[-1].lower() == MODEL


def parse_netlist(text):
    """Units, parasitics and ports of the one subcircuit of an extracted netlist."""
    netlist = Netlist()

    def element(words, number):
        head = words[0].lower()
        if head in SUBSTRATE_TIES and len(words) == 4 and words[1].lower() == SUBSTRATE and words[2] == '0':
            return None
        try:
            if head.startswith('c'):
                netlist.parasitics.append(_parasitic(words, number))
            elif _is_unit(words):
                netlist.units.append(_unit(words, number))
            else:
                return f'{words[0]} is not a {MODEL} unit'
        except ValueError as error:
            return f'cannot read {words[0]} ({error})'
        return None

    return extracted.read_subcircuit(text, element, netlist)


# PARASITICS

def _femto(farads):
    return f'{farads * 1e15:.3f} fF'


def difference(p_side, n_side):
    """Percent by which the P side exceeds the N side, taken on the mean of the two."""
    mean = (p_side + n_side) / 2
    if mean == 0:
        return None
    return 100 * (p_side - n_side) / mean


def parasitic_report(array, parasitics):
    """Side-by-side lines of the parasitics summed between each pair of nets."""
    sides = {'P': array.side_nets('P'), 'N': array.side_nets('N')}
    place = {net.lower(): (side, k) for side, nets in sides.items() for k, net in enumerate(nets)}
    supply = SUPPLY.lower()
    sums = defaultdict(float)
    elsewhere, other_nets = 0.0, set()
    for parasitic in parasitics:
        a, b = (net.lower() for net in parasitic.nets)
        known = [net in place or net in (supply, SUBSTRATE) for net in (a, b)]
        if all(known):
            if a != b:
                sums[frozenset((a, b))] += parasitic.farads
        else:
            elsewhere += parasitic.farads
            other_nets.update(net for net, good in zip((a, b), known) if not good)

    def value(first, second):
        return sums.get(frozenset((first.lower(), second.lower())), 0.0)

    def row(p_pair, n_pair):
        p_side, n_side = value(*p_pair), value(*n_pair)
        percent = difference(p_side, n_side)
        shown = 'n/a' if percent is None else f'{percent:+.2f}%'
        return (f'parasitics {"-".join(p_pair)} {_femto(p_side)} | {"-".join(n_pair)} '
                f'{_femto(n_side)} | {shown}')

    lines = [row((p_net, SUPPLY), (n_net, SUPPLY)) for p_net, n_net in zip(sides['P'], sides['N'])]
    if any(SUBSTRATE in key for key in sums):
        lines += [row((p_net, SUBSTRATE), (n_net, SUBSTRATE)) for p_net, n_net in zip(sides['P'], sides['N'])]

    # pairs of the table first, then every other pair with a parasitic on either side
    same = [(k, 1) for k in range(len(sides['P'])) if k != 1]
    mixed, between = [], []
    for key in sums:
        if supply in key or SUBSTRATE in key:
            continue
        (side_a, i), (side_b, j) = sorted(place[net] for net in key)
        if side_a == side_b:
            if (i, j) not in same and (j, i) not in same:
                same.append((i, j))
        elif i == j:
            between.append(i)
        elif (min(i, j), max(i, j)) not in mixed:
            mixed.append((min(i, j), max(i, j)))
    for i, j in same[:len(sides['P']) - 1] + sorted(same[len(sides['P']) - 1:]):
        lines.append(row((sides['P'][i], sides['P'][j]), (sides['N'][i], sides['N'][j])))
    for i, j in sorted(mixed):
        lines.append(row((sides['P'][i], sides['N'][j]), (sides['P'][j], sides['N'][i])))
    for k in sorted(between):
        lines.append(f'parasitics {sides["P"][k]}-{sides["N"][k]} '
                     f'{_femto(value(sides["P"][k], sides["N"][k]))} | between the sides')
    if other_nets:
        lines.append(f'parasitics to other nets {_femto(elsewhere)} ({len(other_nets)} nets)')
    return lines


# CHECK

def check_netlist(table, netlist):
    """Report lines, failures and pass summary of one parsed netlist."""
    array = table.arrays[netlist.cell]
    failures = list(netlist.failures)
    supply = SUPPLY.lower()

    # ports
    have = {port.lower(): port for port in netlist.ports}
    want = {port.lower(): port for port in array.ports}
    if len(have) != len(netlist.ports):
        failures.append('a port is listed twice')
    for key, port in have.items():
        if key not in want and key != supply:
            failures.append(f'port {port} is not in the table')
    for key, port in want.items():
        if key not in have:
            failures.append(f'port {port} is missing')

    # units on their own
    dummies = 0
    counts = defaultdict(list)
    for unit in netlist.units:
        where = f'line {unit.line}: {unit.name}'
        if abs(unit.w - table.w_um) > LENGTH_TOLERANCE or abs(unit.l - table.l_um) > LENGTH_TOLERANCE:
            failures.append(f'{where} is w={unit.w:g} l={unit.l:g} um, the unit '
                            f'w={table.w_um:g} l={table.l_um:g} um')
        on_supply = [net.lower() == supply for net in (unit.top, unit.bottom)]
        if all(on_supply):
            dummies += 1
        elif any(on_supply):
            other = unit.bottom if on_supply[0] else unit.top
            failures.append(f'{where} joins {SUPPLY} and {other}')
        else:
            counts[(unit.top.lower(), unit.bottom.lower())].append(unit)

    # units between each pair of nets
    unit_femto = table.farads * 1e15
    report = []
    expected = set()
    for group in array.groups():
        key = (group.top.lower(), group.bottom.lower())
        expected.add(key)
        found = len(counts.get(key, []))
        name = f'{group.top}-{group.bottom}'
        report.append(f'{name} {found} units x {unit_femto:.6g} fF = {found * unit_femto:.6g} fF, '
                      f'table {group.units * unit_femto:.6g} fF ({group.units} units, {group.label})')
        if found != group.units:
            failures.append(f'{name} has {found} units, the table {group.units}')
    for key, units in counts.items():
        if key not in expected:
            failures.append(f'{len(units)} units have the top plate on {units[0].top} and the bottom '
                            f'on {units[0].bottom}, which the table does not '
                            f'({", ".join(unit.name for unit in units)})')

    # any statement that could not be read may be a parasitic, so partial sums are not shown
    if not netlist.failures:
        report += parasitic_report(array, netlist.parasitics)
    signal = sum(len(units) for units in counts.values())
    summary = f'{signal} units in {len(expected)} groups, {dummies} dummies'
    return report, failures, summary


def check_file(table, path, seen=None):
    """Output lines and pass flag of one extracted netlist; seen maps cells checked to their files."""
    return extracted.check_file(table, path, seen, 'carray caps', parse_netlist, check_netlist, 'fail: ')


def main(argv=None):
    return extracted.main(argv, 'python3 -m checks.carray_caps',
                          'Compare the MIM units of extracted capacitor arrays with the unit-count table '
                          'and report their parasitics side by side.',
                          'carray caps', load_table, check_file)


if __name__ == '__main__':
    sys.exit(main())
