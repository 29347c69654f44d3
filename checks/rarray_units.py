import dataclasses
import re
import sys
from collections import defaultdict

import numpy as np

from checks import extracted
from checks.spice_text import instance, length

MODEL = 'sky130_fd_pr__res_xhigh_po'
KIT_WIDTHS = ('0p35', '0p69', '1p41', '2p85', '5p73')  # the kit's fixed-width wrappers
FIXED_WIDTH = re.compile(re.escape(MODEL) + r'_(\d+p\d+)')
SUPPLY = 'VSS'
SUMMING = {'P': 'VGP', 'N': 'VGN'}
LENGTH_TOLERANCE = 1e-6  # microns
RESISTANCE_TOLERANCE = 1e-9  # units


class RarrayError(extracted.TableError):
    pass


# TABLE

@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    series: int
    halves: int  # pairs of units in parallel

    @property
    def units(self):
        return self.series + 2 * self.halves

    @property
    def resistance(self):
        return self.series + 0.5 * self.halves

    def sides(self):
        """(port, summing node) of the P and N sides."""
        return [(self.name + side, SUMMING[side]) for side in 'PN']


@dataclasses.dataclass(frozen=True)
class Array:
    cell: str
    resistors: tuple

    @property
    def ports(self):
        own = [port for resistor in self.resistors for port, _ in resistor.sides()]
        return own + [SUMMING['P'], SUMMING['N'], SUPPLY]


@dataclasses.dataclass(frozen=True)
class Table:
    w_um: float
    l_um: float
    arrays: dict  # cell name -> Array


def _field(record, key, kind, where):
    return extracted.field(record, key, kind, where, RarrayError)


def table_from(data):
    name = _field(data, 'name', str, 'the table')
    unit = _field(data, 'res_unit', dict, 'the table')
    device = _field(unit, 'device', str, 'res_unit')
    if device != MODEL:
        raise RarrayError(f'res_unit is a {device}, and this check knows only {MODEL}')
    w_um = _field(unit, 'w_um', float, 'res_unit')
    l_um = _field(unit, 'l_um', float, 'res_unit')
    if w_um <= 0 or l_um <= 0:
        raise RarrayError(f'res_unit is {w_um} x {l_um} um')

    integrators = _field(data, 'integrators', list, 'the table')
    if not integrators:
        raise RarrayError('the table has no integrators')
    arrays = {}
    for i, integrator in enumerate(integrators):
        where = f'integrator {i}'
        inputs = _field(integrator, 'inputs', list, where)
        if not inputs:
            raise RarrayError(f'{where} has no inputs')
        resistors = []
        for j, entry in enumerate(inputs):
            place = f'input {j} of {where}'
            resistor = Resistor(_field(entry, 'name', str, place),
                                _field(entry, 'series', int, place),
                                _field(entry, 'halves', int, place))
            if not re.fullmatch(r'\w+', resistor.name):
                raise RarrayError(f'{place} is named {resistor.name!r}')
            if resistor.series < 0 or resistor.halves < 0 or resistor.units == 0:
                raise RarrayError(f'{resistor.name} of {where} has {resistor.series} in series '
                                  f'and {resistor.halves} halves')
            resistors.append(resistor)
        names = [resistor.name.lower() for resistor in resistors]
        if len(set(names)) != len(names):
            raise RarrayError(f'{where} names a resistor twice')
        cell = f'{name}_rarray{i + 1}'
        arrays[cell] = Array(cell, tuple(resistors))
    return Table(float(w_um), float(l_um), arrays)


def load_table(path):
    return table_from(extracted.read_json(path, RarrayError))


# NETLIST

@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    ends: tuple  # the two resistor terminals
    body: str  # third terminal
    w: float  # microns
    l: float  # microns
    line: int


@dataclasses.dataclass
class Netlist(extracted.Subcircuit):
    units: list = dataclasses.field(default_factory=list)


def _unit(words, number):
    model, nodes, params = instance(words, 3)
    fixed = FIXED_WIDTH.fullmatch(model.lower())
    allowed = {'l'} if fixed else {'w', 'l'}
    unknown = sorted(set(params) - allowed)
    if unknown:
        raise ValueError(f'{model} takes no {unknown[0]}')
    if fixed:
        if fixed.group(1) not in KIT_WIDTHS:
            raise ValueError(f'{model} is not a model of the kit')
        w = float(fixed.group(1).replace('p', '.'))
    elif model.lower() != MODEL:
        raise ValueError(f'{model} is not a model of the kit')
    elif 'w' in params:
        w = length('w', params['w'])
    else:
        raise ValueError('w is missing')
    if 'l' not in params:
        raise ValueError('l is missing')
    return Unit(words[0], (nodes[0], nodes[1]), nodes[2], w, length('l', params['l']), number)


def _is_unit_model(word):
    word = word.lower()
    return word == MODEL or word.startswith(MODEL + '_')


def parse_netlist(text):
    """Units and ports of the one subcircuit of an extracted netlist."""
    netlist = Netlist()

    def element(words, number):
        head = words[0].lower()
        if head.startswith('c'):
            # parasitic capacitance leaves the DC network alone
            if len(words) < 4 or '=' in ''.join(words[:4]):
                return f'cannot read {" ".join(words)}'
        elif head.startswith('x') and any(_is_unit_model(word) for word in words):
            try:
                netlist.units.append(_unit(words, number))
            except ValueError as error:
                return f'cannot read {words[0]} ({error})'
        else:
            return f'{words[0]} is not a {MODEL} unit'
        return None

    return extracted.read_subcircuit(text, element, netlist)


# NETWORK

def resistance(units, a, b):
    """Resistance between nets a and b of unit resistors given as (net, net) pairs."""
    nets = sorted({net for unit in units for net in unit})
    if a not in nets or b not in nets or a == b:
        raise RarrayError(f'no network between {a} and {b}')
    index = {net: k for k, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    for first, second in units:
        i, j = index[first], index[second]
        conductance[i, i] += 1.0
        conductance[j, j] += 1.0
        conductance[i, j] -= 1.0
        conductance[j, i] -= 1.0

    # ground b, drive one unit of current into a
    keep = [k for k in range(len(nets)) if k != index[b]]
    current = np.zeros(len(keep))
    current[keep.index(index[a])] = 1.0
    try:
        voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError:
        raise RarrayError(f'the units do not all connect to {a} or {b}') from None
    return float(voltage[keep.index(index[a])])


@dataclasses.dataclass
class Network:
    units: list
    ports: tuple  # in the order of the array's ports


def networks(units, ports):
    """Groups of units joined through nets that are not ports.

    Groups that run between the same two ports are merged into one network, because a
    parallel pair straight from a port to a summing node shares no other net."""
    cut = {port.lower() for port in ports}
    parent = list(range(len(units)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    joined = {}
    for k, unit in enumerate(units):
        for net in unit.ends:
            net = net.lower()
            if net in cut:
                continue
            if net in joined:
                parent[root(k)] = root(joined[net])
            else:
                joined[net] = k

    groups = defaultdict(list)
    for k in range(len(units)):
        groups[root(k)].append(units[k])
    order = {port.lower(): k for k, port in enumerate(ports)}
    found = []
    by_pair = {}
    for group in groups.values():
        touched = {net.lower() for unit in group for net in unit.ends} & cut
        names = tuple(sorted((ports[order[net]] for net in touched), key=lambda p: order[p.lower()]))
        if len(names) == 2 and names in by_pair:
            by_pair[names].units.extend(group)
            continue
        network = Network(list(group), names)
        found.append(network)
        if len(names) == 2:
            by_pair[names] = network
    return found


# CHECK

def _unit_list(units):
    return ', '.join(unit.name for unit in units)


def check_netlist(table, netlist):
    """Failures of one parsed netlist, and its pass summary when there are none."""
    array = table.arrays[netlist.cell]
    failures = list(netlist.failures)
    supply = SUPPLY.lower()

    # ports
    have = {port.lower(): port for port in netlist.ports}
    want = {port.lower(): port for port in array.ports}
    if len(have) != len(netlist.ports):
        failures.append('a port is listed twice')
    for key, port in have.items():
        if key not in want:
            failures.append(f'port {port} is not in the table')
    for key, port in want.items():
        if key not in have:
            failures.append(f'port {port} is missing')

    # units on their own
    dummies, signal = [], []
    for unit in netlist.units:
        where = f'line {unit.line}: {unit.name}'
        if abs(unit.w - table.w_um) > LENGTH_TOLERANCE:
            failures.append(f'{where} is {unit.w:g} um wide, the unit {table.w_um:g} um')
        if abs(unit.l - table.l_um) > LENGTH_TOLERANCE:
            failures.append(f'{where} is {unit.l:g} um long, the unit {table.l_um:g} um')
        if unit.body.lower() != supply:
            failures.append(f'{where} has its third terminal on {unit.body}, not {SUPPLY}')
        on_supply = [end.lower() == supply for end in unit.ends]
        if all(on_supply):
            dummies.append(unit)
        elif any(on_supply):
            other = unit.ends[on_supply.index(False)]
            failures.append(f'{where} joins {SUPPLY} and {other}')
        else:
            signal.append(unit)

    # networks between the ports
    cut = [port for port in array.ports if port.lower() != supply]
    cut += [port for key, port in have.items() if key not in want and key != supply]
    expected = {}
    for resistor in array.resistors:
        for port, summing in resistor.sides():
            expected[(port, summing)] = resistor
    found = {}
    for network in networks(signal, cut):
        size = f'{len(network.units)} units'
        if not network.ports:
            failures.append(f'{size} touch no port ({_unit_list(network.units)})')
        elif len(network.ports) == 1:
            failures.append(f'{size} hang from {network.ports[0]} alone '
                            f'({_unit_list(network.units)})')
        elif len(network.ports) > 2:
            failures.append(f'{size} join {len(network.ports)} ports, {", ".join(network.ports)}')
        elif network.ports in expected:
            found[network.ports] = network
        else:
            failures.append(f'{size} join {network.ports[0]} and {network.ports[1]}, '
                            'which the table does not')

    for pair, resistor in expected.items():
        network = found.get(pair)
        if network is None:
            failures.append(f'no network between {pair[0]} and {pair[1]}')
            continue
        name = f'{pair[0]}-{pair[1]}'
        if len(network.units) != resistor.units:
            failures.append(f'{name} has {len(network.units)} units, the table {resistor.units} '
                            f'({resistor.series} in series, {resistor.halves} pairs)')
        ends = [(unit.ends[0].lower(), unit.ends[1].lower()) for unit in network.units]
        value = resistance(ends, pair[0].lower(), pair[1].lower())
        if abs(value - resistor.resistance) > RESISTANCE_TOLERANCE:
            failures.append(f'{name} is {value:.9g} units, the table {resistor.resistance:g}')

    summary = f'{len(expected)} resistors, {len(signal)} units, {len(dummies)} dummies'
    return failures, summary


def check_file(table, path, seen=None):
    """Report lines of one extracted netlist; seen maps cells already checked to their files."""
    def check(table, netlist):
        failures, summary = check_netlist(table, netlist)
        return [], failures, summary

    return extracted.check_file(table, path, seen, 'rarray units', parse_netlist, check)


def main(argv=None):
    return extracted.main(argv, 'python3 -m checks.rarray_units',
                          'Compare the resistors of extracted resistor arrays with the unit-count table.',
                          'rarray units', load_table, check_file)


if __name__ == '__main__':
    sys.exit(main())
