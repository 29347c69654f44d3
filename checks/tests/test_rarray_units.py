import re
import subprocess
import sys
from pathlib import Path

import pytest

from checks import rarray_units

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / 'tests' / 'cases' / 'rarray'
TOY = CASES / 'toy.units.json'
SCHEMATIC = REPO / 'cells' / 'bw3_lpf.spice'
REAL = REPO / 'cells' / 'bw3_lpf.units.json'
UNIT = 'sky130_fd_pr__res_xhigh_po_5p73 l=5'
CELL = 'toy_rarray1'
PORTS = 'R1P R1N R2P R2N VGP VGN VSS'


def side(port, end, series, halves, tag):
    """Units of one side as (net, net): a chain from port, then the parallel pairs, to end."""
    nets = [port] + [f'a_{tag}_{k}#' for k in range(1, series + halves)] + [end]
    units = []
    for step in range(series + halves):
        units += [(nets[step], nets[step + 1])] * (1 if step < series else 2)
    return units


def toy_units():
    """Sides of toy_rarray1 by name, R1 being 3 in series and a pair, R2 2 in series."""
    return {
        'R1P': side('R1P', 'VGP', 3, 1, 'n1'),
        'R1N': side('R1N', 'VGN', 3, 1, 'p1'),
        'R2P': side('R2P', 'VGP', 2, 0, 'n2'),
        'R2N': side('R2N', 'VGN', 2, 0, 'p2'),
    }


def unit_lines(sides, dummies=2):
    units = [unit for name in sides for unit in sides[name]] + [('VSS', 'VSS')] * dummies
    return [f'X{k} {a} {b} VSS {UNIT}' for k, (a, b) in enumerate(units)]


def netlist(lines, cell=CELL, ports=PORTS):
    return '\n'.join(['* toy array for a test', f'.subckt {cell} {ports}', *lines,
                      'C0 R1P VSS 2.4e-15', f'.ends {cell}', ''])


def run(tmp_path, *texts, table=TOY):
    """Report lines and pass flag of netlists written from texts, each its own file."""
    lines, passed = [], True
    seen = {}
    for k, text in enumerate(texts):
        path = tmp_path / f'extracted_{k}.spice'
        path.write_text(text)
        more, good = rarray_units.check_file(rarray_units.load_table(table), path, seen)
        lines += more
        passed = passed and good
    return lines, passed


def failures(tmp_path, text):
    lines, passed = run(tmp_path, text)
    assert not passed
    prefix = f'rarray units: {CELL}: '
    assert all(line.startswith(prefix) for line in lines), lines
    return [line[len(prefix):] for line in lines]


def command(*arguments):
    return subprocess.run([sys.executable, '-m', 'checks.rarray_units', *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


# CLEAN ARRAYS

def test_toy_arrays_pass():
    done = command(TOY, CASES / 'toy_rarray1.spice', CASES / 'toy_rarray2.spice')
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        'rarray units: toy_rarray1: pass (4 resistors, 14 units, 2 dummies)',
        'rarray units: toy_rarray2: pass (4 resistors, 6 units, 1 dummies)']


def test_built_toy_array_passes(tmp_path):
    lines, passed = run(tmp_path, netlist(unit_lines(toy_units())))
    assert lines == [f'rarray units: {CELL}: pass (4 resistors, 14 units, 2 dummies)']
    assert passed


def extracted_from_schematic(cell):
    """The schematic subcircuit in the form Magic writes: fixed-width model, made-up nets, reversed."""
    text = SCHEMATIC.read_text()
    block = re.search(rf'^\.subckt {cell} (.*?)$(.*?)^\.ends', text, re.M | re.S)
    assert block, f'{cell} not in {SCHEMATIC}'
    ports = block.group(1).split()
    names = {}
    units = []
    for line in block.group(2).splitlines():
        if not line.startswith('X'):
            continue
        words = line.split()
        assert words[4:] == ['sky130_fd_pr__res_xhigh_po', 'w=5.73', 'l=5'], line
        nets = [net if net in ports else names.setdefault(net, f'a_{7 * len(names)}_n416#')
                for net in words[1:4]]
        units.append(' '.join(nets))
    units.reverse()
    units += ['VSS VSS VSS'] * 3
    lines = [f'* {cell}, a test input made from the schematic', f'.subckt {cell} {" ".join(ports)}']
    lines += [f'X{k} {nets} {UNIT}' for k, nets in enumerate(units)]
    lines += [f'Cw0 {ports[0]} VSS 2.4e-15', f'.ends {cell}']
    return '\n'.join(lines) + '\n', names


@pytest.mark.parametrize('cell, summary', [
    ('bw3_lpf_rarray1', '6 resistors, 178 units, 3 dummies'),
    ('bw3_lpf_rarray2', '4 resistors, 104 units, 3 dummies'),
    ('bw3_lpf_rarray3', '4 resistors, 106 units, 3 dummies'),
])
def test_schematic_arrays_pass(tmp_path, cell, summary):
    text, names = extracted_from_schematic(cell)
    assert len(names) > 50 and not any(name in text for name in names)
    assert run(tmp_path, text, table=REAL) == ([f'rarray units: {cell}: pass ({summary})'], True)


def test_all_schematic_arrays_in_one_command(tmp_path):
    paths = []
    for k in (1, 2, 3):
        paths.append(tmp_path / f'rarray{k}.spice')
        paths[-1].write_text(extracted_from_schematic(f'bw3_lpf_rarray{k}')[0])
    done = command(REAL, *paths)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        'rarray units: bw3_lpf_rarray1: pass (6 resistors, 178 units, 3 dummies)',
        'rarray units: bw3_lpf_rarray2: pass (4 resistors, 104 units, 3 dummies)',
        'rarray units: bw3_lpf_rarray3: pass (4 resistors, 106 units, 3 dummies)']


def test_an_array_left_out_fails(tmp_path):
    paths = []
    for k in (1, 3):
        paths.append(tmp_path / f'rarray{k}.spice')
        paths[-1].write_text(extracted_from_schematic(f'bw3_lpf_rarray{k}')[0])
    done = command(REAL, *paths)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == 'rarray units: bw3_lpf_rarray2: no extracted netlist given'


# COUNTS AND RESISTANCE

@pytest.mark.parametrize('series, units, ohms', [(4, 6, 4.5), (2, 4, 2.5)], ids=['more', 'fewer'])
@pytest.mark.parametrize('name', ['R1P', 'R1N'])
def test_unit_more_or_fewer_in_a_chain_fails(tmp_path, name, series, units, ohms):
    sides = toy_units()
    sides[name] = side(name, 'VG' + name[-1], series, 1, 'x')
    pair = f'{name}-VG{name[-1]}'
    assert failures(tmp_path, netlist(unit_lines(sides))) == [
        f'{pair} has {units} units, the table 5 (3 in series, 1 pairs)',
        f'{pair} is {ohms:g} units, the table 3.5']


def test_parallel_pair_made_a_series_pair_fails(tmp_path):
    sides = toy_units()
    sides['R1P'] = side('R1P', 'VGP', 5, 0, 'x')
    assert failures(tmp_path, netlist(unit_lines(sides))) == ['R1P-VGP is 5 units, the table 3.5']


def test_chains_swapped_between_p_and_n_fail(tmp_path):
    sides = toy_units()
    sides['R2P'] = side('R2P', 'VGN', 2, 0, 'n2')
    sides['R2N'] = side('R2N', 'VGP', 2, 0, 'p2')
    assert failures(tmp_path, netlist(unit_lines(sides))) == [
        '2 units join R2P and VGN, which the table does not',
        '2 units join R2N and VGP, which the table does not',
        'no network between R2P and VGP',
        'no network between R2N and VGN']


def test_chain_shorted_to_another_chains_node_fails(tmp_path):
    sides = toy_units()
    sides['R2P'] = [('R2P', 'a_n1_2#'), ('a_n1_2#', 'VGP')]
    assert failures(tmp_path, netlist(unit_lines(sides))) == [
        '7 units join 3 ports, R1P, R2P, VGP',
        'no network between R1P and VGP',
        'no network between R2P and VGP']


def test_chain_between_two_inputs_fails(tmp_path):
    sides = toy_units()
    sides['R2P'] = side('R2P', 'R1N', 2, 0, 'n2')
    assert failures(tmp_path, netlist(unit_lines(sides))) == [
        '2 units join R1N and R2P, which the table does not', 'no network between R2P and VGP']


def test_broken_chain_fails(tmp_path):
    sides = toy_units()
    del sides['R1P'][1]
    assert failures(tmp_path, netlist(unit_lines(sides))) == [
        '1 units hang from R1P alone (X0)', '3 units hang from VGP alone (X1, X2, X3)',
        'no network between R1P and VGP']


@pytest.mark.parametrize('order', ['small_first', 'large_first'])
def test_every_island_is_named(tmp_path, order):
    islands = [[('a_i_1#', 'a_i_2#')], [('a_j_1#', 'a_j_2#'), ('a_j_2#', 'a_j_3#')]]
    if order == 'large_first':
        islands.reverse()
    sides = toy_units()
    sides['islands'] = islands[0] + islands[1]
    names = [f'X{14 + k}' for k in range(3)]
    small, large = (names[:1], names[1:]) if order == 'small_first' else (names[2:], names[:2])
    assert sorted(failures(tmp_path, netlist(unit_lines(sides)))) == sorted([
        f'1 units touch no port ({", ".join(small)})',
        f'2 units touch no port ({", ".join(large)})'])


def test_pair_straight_between_ports_is_one_network(tmp_path):
    text = (CASES / 'toy_rarray2.spice').read_text()
    text = text.replace('X3 VGP R4P', 'X3 VGP R3P')
    lines, passed = run(tmp_path, text)
    assert not passed
    assert lines == [
        'rarray units: toy_rarray2: R3P-VGP has 2 units, the table 1 (1 in series, 0 pairs)',
        'rarray units: toy_rarray2: R3P-VGP is 0.5 units, the table 1',
        'rarray units: toy_rarray2: R4P-VGP has 1 units, the table 2 (0 in series, 1 pairs)',
        'rarray units: toy_rarray2: R4P-VGP is 1 units, the table 0.5']


@pytest.mark.parametrize('units, ohms', [
    ([('a', 'm1'), ('m1', 'm2'), ('m2', 'm3'), ('m3', 'b'), ('m3', 'b')], 3.5),
    # a bridge whose middle unit carries no current
    ([('a', 'c'), ('a', 'd'), ('c', 'b'), ('d', 'b'), ('c', 'd')], 1.0),
    # two in series beside one: 2 * 1 / 3
    ([('a', 'm'), ('m', 'b'), ('a', 'b')], 2 / 3),
    ([('a', 'a'), ('a', 'b')], 1.0),
], ids=['series_and_pair', 'bridge', 'two_beside_one', 'shorted_unit'])
def test_resistance_by_hand(units, ohms):
    assert rarray_units.resistance(units, 'a', 'b') == pytest.approx(ohms, abs=1e-12)
    assert rarray_units.resistance(units, 'b', 'a') == pytest.approx(ohms, abs=1e-12)


def test_resistance_of_nets_not_joined_fails():
    with pytest.raises(rarray_units.RarrayError):
        rarray_units.resistance([('a', 'm'), ('n', 'b')], 'a', 'b')
    with pytest.raises(rarray_units.RarrayError):
        rarray_units.resistance([('a', 'm')], 'a', 'b')


# EACH UNIT

@pytest.mark.parametrize('old, new, message', [
    ('l=5', 'l=5.5', 'X1 is 5.5 um long, the unit 5 um'),
    ('_5p73', '_2p85', 'X1 is 2.85 um wide, the unit 5.73 um'),
    ('_5p73 l=5', ' w=2.85 l=5', 'X1 is 2.85 um wide, the unit 5.73 um'),
    ('VSS sky', 'a_n1_1# sky', 'X1 has its third terminal on a_n1_1#, not VSS'),
], ids=['length', 'width', 'plain_model_width', 'third_terminal'])
def test_wrong_unit_fails(tmp_path, old, new, message):
    lines = unit_lines(toy_units())
    lines[1] = lines[1].replace(old, new)
    assert failures(tmp_path, netlist(lines)) == [f'line 4: {message}']


def test_length_within_tolerance_passes(tmp_path):
    lines = unit_lines(toy_units())
    lines[1] = lines[1].replace('l=5', 'l=5.0000005u')
    lines[2] = lines[2].replace(f'{UNIT}', 'sky130_fd_pr__res_xhigh_po w=5.73 l=5')
    assert run(tmp_path, netlist(lines))[1]


@pytest.mark.parametrize('order', ['length_first', 'width_first'])
def test_every_wrong_unit_is_named(tmp_path, order):
    lines = unit_lines(toy_units())
    first, last = ('l=5.5', '_2p85') if order == 'length_first' else ('_2p85', 'l=5.5')
    lines[0] = lines[0].replace('l=5' if first == 'l=5.5' else '_5p73', first)
    lines[9] = lines[9].replace('l=5' if last == 'l=5.5' else '_5p73', last)
    wrong = {'l=5.5': 'is 5.5 um long, the unit 5 um', '_2p85': 'is 2.85 um wide, the unit 5.73 um'}
    assert failures(tmp_path, netlist(lines)) == [
        f'line 3: X0 {wrong[first]}', f'line 12: X9 {wrong[last]}']


@pytest.mark.parametrize('dummy', ['VSS R1P', 'a_n1_1# VSS'], ids=['port', 'internal'])
def test_dummy_with_one_end_on_a_signal_net_fails(tmp_path, dummy):
    lines = unit_lines(toy_units())
    lines[-1] = lines[-1].replace('VSS VSS VSS', f'{dummy} VSS')
    signal = [net for net in dummy.split() if net != 'VSS'][0]
    assert failures(tmp_path, netlist(lines)) == [f'line 18: X15 joins VSS and {signal}']


def test_names_are_matched_as_spice_does(tmp_path):
    lines = [line.replace('VGP', 'vgp').replace(' VSS sky', ' vss sky') for line in
             unit_lines(toy_units())]
    assert run(tmp_path, netlist(lines, ports=PORTS.replace('R2N', 'r2n')))[1]


@pytest.mark.parametrize('line, message', [
    ('R1 R1P VGP 1k', 'line 19: R1 is not a sky130_fd_pr__res_xhigh_po unit'),
    ('X99 R1P VGP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1',
     'line 19: X99 is not a sky130_fd_pr__res_xhigh_po unit'),
    ('X99 R1P VGP VSS sky130_fd_pr__res_high_po_5p73 l=5',
     'line 19: X99 is not a sky130_fd_pr__res_xhigh_po unit'),
], ids=['resistor', 'transistor', 'other_resistor'])
def test_other_element_fails(tmp_path, line, message):
    text = netlist(unit_lines(toy_units()) + [line])
    assert failures(tmp_path, text) == [message]


# PORTS

def test_port_the_table_lacks_fails(tmp_path):
    assert failures(tmp_path, netlist(unit_lines(toy_units()), ports=PORTS + ' R9P')) == [
        'port R9P is not in the table']


def test_missing_port_fails(tmp_path):
    assert failures(tmp_path, netlist(unit_lines(toy_units()), ports=PORTS.replace(' R2N', ''))) == [
        'port R2N is missing']


def test_port_listed_twice_fails(tmp_path):
    assert failures(tmp_path, netlist(unit_lines(toy_units()), ports=PORTS + ' VGP')) == [
        'a port is listed twice']


def test_subcircuit_of_no_array_fails(tmp_path):
    lines, passed = run(tmp_path, netlist(unit_lines(toy_units()), cell='toy_rarray3'))
    assert not passed
    assert lines == [f'rarray units: toy_rarray3: {tmp_path / "extracted_0.spice"} holds no '
                     'array of the table (toy_rarray1, toy_rarray2)']


def test_same_array_twice_fails(tmp_path):
    text = netlist(unit_lines(toy_units()))
    lines, passed = run(tmp_path, text, text)
    assert not passed
    assert lines[1] == (f'rarray units: {CELL}: {tmp_path / "extracted_1.spice"} repeats '
                        f'{tmp_path / "extracted_0.spice"}')


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    path = tmp_path / 'absent.spice'
    done = command(TOY, CASES / 'toy_rarray1.spice', path)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-2:] == [f'rarray units: {path}: cannot read: No such file or directory',
                                             'rarray units: toy_rarray2: no extracted netlist given']


@pytest.mark.parametrize('text, message', [
    ('', 'empty netlist'),
    ('\n  \n', 'empty netlist'),
    ('* NGSPICE file created from toy_rarray1.ext\n', 'no .subckt'),
    (f'X0 R1P VGP VSS {UNIT}\n', 'line 1: X0 lies outside the subcircuit'),
], ids=['empty', 'blank', 'comment_only', 'no_subckt'])
def test_netlist_without_a_subcircuit_fails(tmp_path, text, message):
    lines, passed = run(tmp_path, text)
    assert not passed
    assert lines[0] == f'rarray units: {tmp_path / "extracted_0.spice"}: {message}'


def test_subcircuit_without_ends_fails(tmp_path):
    text = netlist(unit_lines(toy_units())).replace(f'.ends {CELL}', '')
    assert failures(tmp_path, text) == [f'{CELL} has no .ends']


@pytest.mark.parametrize('old, new, message', [
    (f'X1 a_n1_1# a_n1_2# VSS {UNIT}', f'X1 a_n1_1# a_n1_2# {UNIT}', 'cannot read X1 (2 nodes, not 3)'),
    ('l=5', 'l=5x', 'cannot read X0 (l=5x is not a length)'),
    ('l=5', 'l=', 'cannot read X0 (cannot read l=)'),
    ('l=5', 'w=5.73', 'cannot read X0 (sky130_fd_pr__res_xhigh_po_5p73 takes no w)'),
    ('l=5', 'l=5 l=5', 'cannot read X0 (l is given twice)'),
    ('l=5', 'm=2 l=5', 'cannot read X0 (sky130_fd_pr__res_xhigh_po_5p73 takes no m)'),
    ('_5p73', '_3p00', 'cannot read X0 (sky130_fd_pr__res_xhigh_po_3p00 is not a model of the kit)'),
    ('_5p73 l=5', ' l=5', 'cannot read X0 (w is missing)'),
    ('_5p73 l=5', '_5p73', 'cannot read X0 (l is missing)'),
    (f'X0 R1P a_n1_1# VSS {UNIT}', '.option scale=1e-6', 'cannot read .option scale=1e-6'),
], ids=['nodes', 'number', 'empty_value', 'width_twice', 'twice', 'multiplier', 'kit_width',
        'no_width', 'no_length', 'dot_card'])
def test_garbled_line_fails(tmp_path, old, new, message):
    lines = unit_lines(toy_units())
    line = next(k for k, text in enumerate(lines) if old in text)
    lines[line] = lines[line].replace(old, new, 1)
    found = failures(tmp_path, netlist(lines))
    assert found[0] == f'line {line + 3}: {message}'
    # the unit that cannot be read is left out, so its chain is broken too
    assert line < 2 and 'no network between R1P and VGP' in found


def test_stray_continuation_fails(tmp_path):
    lines, passed = run(tmp_path, '+ R1P R1N\n' + netlist(unit_lines(toy_units())))
    assert not passed
    assert lines == [f'rarray units: {CELL}: line 1: cannot read + R1P R1N']


@pytest.mark.parametrize('table, message', [
    ('absent.json', 'cannot read: No such file or directory'),
    ('garbled.json', 'is not JSON'),
    ('nokit.json', 'res_unit is a nokit_res, and this check knows only sky130_fd_pr__res_xhigh_po'),
    ('empty_input.json', 'R2 of integrator 0 has 0 in series and 0 halves'),
])
def test_table_that_cannot_be_used_fails(tmp_path, table, message):
    text = TOY.read_text()
    if table == 'garbled.json':
        text = text[:200]
    elif table == 'nokit.json':
        text = text.replace('"sky130_fd_pr__res_xhigh_po"', '"nokit_res"')
    elif table == 'empty_input.json':
        text = text.replace('"series": 2', '"series": 0')
    if table != 'absent.json':
        (tmp_path / table).write_text(text)
    done = command(tmp_path / table, CASES / 'toy_rarray1.spice')
    assert done.returncode == 1
    assert done.stdout.startswith(f'rarray units: {tmp_path / table}: {message}')
