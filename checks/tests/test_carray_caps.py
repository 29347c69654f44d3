import re
import subprocess
import sys
from pathlib import Path

import pytest

from checks import carray_caps

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / 'tests' / 'cases' / 'carray'
TOY = CASES / 'toy.units.json'
SCHEMATIC = REPO / 'cells' / 'bw3_lpf.spice'
REAL = REPO / 'cells' / 'bw3_lpf.units.json'
MODEL = 'sky130_fd_pr__cap_mim_m3_1'
CELL = 'bw3_lpf_carray1'
DUMMIES = 12
PARASITICS = ['Cw0 VGP VSS 2.1e-15', 'Cw1 OUTP VSS 3.4e-15', 'Cw2 VGP OUTP 1.2e-15',
              'Cw3 OUTN VGN 1.3e-15']


def extracted_lines(cell):
    """The schematic subcircuit in the form Magic writes: renamed units, l before w, dummies added."""
    text = SCHEMATIC.read_text()
    block = re.search(rf'^\.subckt {cell} (.*?)$(.*?)^\.ends', text, re.M | re.S)
    assert block, f'{cell} not in {SCHEMATIC}'
    ports = [port for port in block.group(1).split() if port != 'VSS']
    plates = []
    for line in block.group(2).splitlines():
        if not line.startswith('X'):
            continue
        words = line.split()
        assert words[3:] == [MODEL, 'w=10', 'l=10'], line
        plates.append(f'{words[1]} {words[2]}')
    plates += ['VSS VSS'] * DUMMIES
    lines = [f'* {cell}, a test input for the carray caps check made from the schematic',
             f'.subckt {cell} {" ".join(ports)} VSS']
    lines += [f'X{k} {nets} {MODEL} l=10 w=10' for k, nets in enumerate(plates)]
    return lines + PARASITICS + [f'.ends {cell}']


def text_of(lines):
    return '\n'.join(lines) + '\n'


def line_of(lines, prefix):
    """Index of the first unit line whose plates start with prefix."""
    return next(k for k, line in enumerate(lines) if line.startswith('X') and
                line.split(' ', 1)[1].startswith(prefix))


def run(tmp_path, *texts, table=REAL):
    """Output lines and pass flag of netlists written from texts, each its own file."""
    lines, passed = [], True
    seen = {}
    for k, text in enumerate(texts):
        path = tmp_path / f'extracted_{k}.spice'
        path.write_text(text)
        more, good = carray_caps.check_file(carray_caps.load_table(table), path, seen)
        lines += more
        passed = passed and good
    return lines, passed


def failures(tmp_path, text, cell=CELL):
    lines, passed = run(tmp_path, text)
    assert not passed
    prefix = f'carray caps: {cell}: '
    assert all(line.startswith(prefix) for line in lines), lines
    return [line[len(prefix) + 6:] for line in lines if line.startswith(prefix + 'fail: ')]


def command(*arguments):
    return subprocess.run([sys.executable, '-m', 'checks.carray_caps', *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def write_arrays(tmp_path, numbers):
    paths = []
    for k in numbers:
        paths.append(tmp_path / f'carray{k}.spice')
        paths[-1].write_text(text_of(extracted_lines(f'bw3_lpf_carray{k}')))
    return paths


# CLEAN ARRAYS

def test_all_schematic_arrays_pass(tmp_path):
    done = command(REAL, *write_arrays(tmp_path, (1, 2, 3)))
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert [line for line in lines if 'pass' in line] == [
        'carray caps: bw3_lpf_carray1: pass (50 units in 10 groups, 12 dummies)',
        'carray caps: bw3_lpf_carray2: pass (100 units in 10 groups, 12 dummies)',
        'carray caps: bw3_lpf_carray3: pass (50 units in 10 groups, 12 dummies)']
    assert not [line for line in lines if 'fail' in line]
    assert 'carray caps: bw3_lpf_carray2: VGP-OUTP 20 units x 206.045 fF = 4120.9 fF, ' \
           'table 4120.9 fF (20 units, fixed)' in lines
    assert 'carray caps: bw3_lpf_carray1: SN3-OUTN 8 units x 206.045 fF = 1648.36 fF, ' \
           'table 1648.36 fF (8 units, bit 3)' in lines
    assert 'carray caps: bw3_lpf_carray3: parasitics VGP-OUTP 1.200 fF | VGN-OUTN 1.300 fF | ' \
           '-8.00%' in lines


def test_count_lines_precede_the_parasitics_and_the_pass(tmp_path):
    lines, passed = run(tmp_path, text_of(extracted_lines(CELL)))
    assert passed
    body = [line[len(f'carray caps: {CELL}: '):] for line in lines]
    assert body[:10] == [
        f'{pair} {units} units x 206.045 fF = {units * 206.045:.6g} fF, '
        f'table {units * 206.045:.6g} fF ({units} units, {label})'
        for side in 'PN'
        for pair, units, label in [(f'VG{side}-OUT{side}', 10, 'fixed')] +
        [(f'S{side}{b}-OUT{side}', 2 ** b, f'bit {b}') for b in range(4)]]
    assert body[10:12] == ['parasitics VGP-VSS 2.100 fF | VGN-VSS 0.000 fF | +200.00%',
                           'parasitics OUTP-VSS 3.400 fF | OUTN-VSS 0.000 fF | +200.00%']
    assert body[-1] == 'pass (50 units in 10 groups, 12 dummies)'


def test_an_array_left_out_fails(tmp_path):
    done = command(REAL, *write_arrays(tmp_path, (1, 3)))
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == 'carray caps: bw3_lpf_carray2: no extracted netlist given'


def test_same_array_twice_fails(tmp_path):
    text = text_of(extracted_lines(CELL))
    lines, passed = run(tmp_path, text, text)
    assert not passed
    assert lines[-1] == (f'carray caps: {CELL}: {tmp_path / "extracted_1.spice"} repeats '
                         f'{tmp_path / "extracted_0.spice"}')


def test_subcircuit_of_no_array_fails(tmp_path):
    text = text_of(extracted_lines(CELL)).replace(CELL, 'bw3_lpf_carray4')
    lines, passed = run(tmp_path, text)
    assert not passed
    assert lines == [f'carray caps: bw3_lpf_carray4: {tmp_path / "extracted_0.spice"} holds no '
                     'array of the table (bw3_lpf_carray1, bw3_lpf_carray2, bw3_lpf_carray3)']


# UNIT COUNTS

@pytest.mark.parametrize('change, message', [
    ('more', 'SP2-OUTP has 5 units, the table 4'),
    ('fewer', 'SP2-OUTP has 3 units, the table 4'),
])
def test_unit_more_or_fewer_in_a_group_fails(tmp_path, change, message):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'SP2 OUTP')
    if change == 'more':
        lines.insert(k, f'X99 SP2 OUTP {MODEL} l=10 w=10')
    else:
        del lines[k]
    assert failures(tmp_path, text_of(lines)) == [message]


def test_unit_moved_between_groups_fails(tmp_path):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'SP1 OUTP')
    lines[k] = lines[k].replace('SP1 OUTP', 'SP2 OUTP')
    assert failures(tmp_path, text_of(lines)) == ['SP1-OUTP has 1 units, the table 2',
                                                  'SP2-OUTP has 5 units, the table 4']


def test_plates_swapped_fails(tmp_path):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'VGN OUTN')
    lines[k] = lines[k].replace('VGN OUTN', 'OUTN VGN')
    name = lines[k].split()[0]
    assert failures(tmp_path, text_of(lines)) == [
        'VGN-OUTN has 9 units, the table 10',
        f'1 units have the top plate on OUTN and the bottom on VGN, which the table does not ({name})']


def test_unit_between_the_sides_fails(tmp_path):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'SN3 OUTN')
    lines[k] = lines[k].replace('SN3 OUTN', 'SN3 OUTP')
    found = failures(tmp_path, text_of(lines))
    assert found[0] == 'SN3-OUTN has 7 units, the table 8'
    assert found[1].startswith('1 units have the top plate on SN3 and the bottom on OUTP')


@pytest.mark.parametrize('old, new, size', [
    ('w=10', 'w=5', 'w=5 l=10'),
    ('l=10', 'l=10.5u', 'w=10 l=10.5'),
], ids=['width', 'length'])
def test_unit_of_another_size_fails(tmp_path, old, new, size):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'SP0 OUTP')
    lines[k] = lines[k].replace(old, new)
    name = lines[k].split()[0]
    assert failures(tmp_path, text_of(lines)) == [
        f'line {k + 1}: {name} is {size} um, the unit w=10 l=10 um']


def test_dummy_of_another_size_fails(tmp_path):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'VSS VSS')
    lines[k] = lines[k].replace('w=10', 'w=5')
    assert len(failures(tmp_path, text_of(lines))) == 1


@pytest.mark.parametrize('plates, signal', [('VSS OUTP', 'OUTP'), ('SN1 VSS', 'SN1')])
def test_dummy_with_one_plate_on_a_signal_net_fails(tmp_path, plates, signal):
    lines = extracted_lines(CELL)
    k = line_of(lines, 'VSS VSS')
    lines[k] = lines[k].replace('VSS VSS', plates)
    name = lines[k].split()[0]
    assert failures(tmp_path, text_of(lines)) == [f'line {k + 1}: {name} joins VSS and {signal}']


def test_forms_magic_may_write_pass(tmp_path):
    lines = extracted_lines(CELL)
    lines[2] = lines[2].replace('l=10 w=10', 'W=10 L=10')
    lines[3] = lines[3].replace('l=10 w=10', 'l = 10.0u w=10.0000001').replace('X1 ', 'XC4P_2 ')
    lines[4] = lines[4].replace(MODEL, MODEL.upper())
    lines[5] = lines[5].replace('l=10 w=10', 'l=10\n+ w=10')
    lines = [line.replace('OUTN', 'outn') for line in lines]
    assert run(tmp_path, text_of(lines))[1]


def test_without_vss_port_or_dummies_passes(tmp_path):
    lines = [line.replace(' VSS', '') if line.startswith('.subckt') else line
             for line in extracted_lines(CELL) if 'VSS VSS' not in line]
    lines = [line for line in lines if 'VSS' not in line or line.startswith('*')]
    found, passed = run(tmp_path, text_of(lines))
    assert passed
    assert found[-1] == f'carray caps: {CELL}: pass (50 units in 10 groups, 0 dummies)'


def test_signoffs_substrate_ties_pass_and_the_substrate_is_reported(tmp_path):
    lines = extracted_lines(CELL)
    lines[-1:-1] = ['Cw90 VGP untied_substrate 2e-15', 'Cw91 untied_substrate VGN 3e-15',
                    'Rfloat0 untied_substrate 0 1e15', 'Rsubstrate untied_substrate 0 1m']
    found, passed = run(tmp_path, text_of(lines))
    assert passed, found
    prefix = f'carray caps: {CELL}: '
    assert (prefix + 'parasitics VGP-untied_substrate 2.000 fF | VGN-untied_substrate 3.000 fF | -40.00%'
            in found)


@pytest.mark.parametrize('line', ['Rsubstrate untied_substrate VSS 1m', 'Rsubstrate VGP 0 1m',
                                  'Rfloat1 untied_substrate 0 1e15'])
def test_other_substrate_ties_fail(tmp_path, line):
    lines = extracted_lines(CELL)
    lines[-1:-1] = [line]
    assert failures(tmp_path, text_of(lines)) == [f'line {len(lines) - 1}: {line.split()[0]} is not a {MODEL} unit']


@pytest.mark.parametrize('line, message', [
    ('R1 VGP OUTP 1k', f'R1 is not a {MODEL} unit'),
    ('X99 VGP OUTP sky130_fd_pr__cap_mim_m3_2 l=10 w=10', f'X99 is not a {MODEL} unit'),
    ('X99 VGP OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1', f'X99 is not a {MODEL} unit'),
], ids=['resistor', 'other_mim', 'transistor'])
def test_other_element_fails(tmp_path, line, message):
    lines = extracted_lines(CELL)
    lines.insert(-1, line)
    assert failures(tmp_path, text_of(lines)) == [f'line {len(lines) - 1}: {message}']


# PORTS

def test_missing_port_fails(tmp_path):
    lines = extracted_lines(CELL)
    lines[1] = lines[1].replace(' SN3', '')
    assert failures(tmp_path, text_of(lines)) == ['port SN3 is missing']


def test_port_the_table_lacks_fails(tmp_path):
    lines = extracted_lines(CELL)
    lines[1] += ' VSUBS'
    assert failures(tmp_path, text_of(lines)) == ['port VSUBS is not in the table']


# PARASITICS SIDE BY SIDE

def test_parasitics_side_by_side():
    done = command(TOY, CASES / 'toy_carray1.spice')
    assert done.returncode == 0, done.stdout + done.stderr
    prefix = 'carray caps: toy_carray1: '
    lines = done.stdout.splitlines()
    assert all(line.startswith(prefix) for line in lines)
    assert [line[len(prefix):] for line in lines if 'parasitics' in line] == [
        # VGP 1.5 + 0.5 fF on two lines, N larger
        'parasitics VGP-VSS 2.000 fF | VGN-VSS 2.500 fF | -22.22%',
        # OUTP on three lines, P larger
        'parasitics OUTP-VSS 4.500 fF | OUTN-VSS 4.000 fF | +11.76%',
        'parasitics SP0-VSS 0.000 fF | SN0-VSS 0.000 fF | n/a',
        'parasitics SP1-VSS 0.200 fF | SN1-VSS 0.000 fF | +200.00%',
        # VGP-OUTP in both orders, P larger
        'parasitics VGP-OUTP 1.200 fF | VGN-OUTN 1.000 fF | +18.18%',
        # N larger, the N pair written bottom first
        'parasitics SP0-OUTP 0.300 fF | SN0-OUTN 0.360 fF | -18.18%',
        'parasitics SP1-OUTP 0.000 fF | SN1-OUTN 0.000 fF | n/a',
        'parasitics VGP-SP1 0.050 fF | VGN-SN1 0.000 fF | +200.00%',
        'parasitics OUTP-SN0 0.100 fF | SP0-OUTN 0.300 fF | -100.00%',
        'parasitics OUTP-OUTN 0.400 fF | between the sides',
        'parasitics to other nets 0.070 fF (1 nets)']
    assert lines[-1] == prefix + 'pass (12 units in 6 groups, 2 dummies)'


def test_parasitics_never_fail(tmp_path):
    lines = extracted_lines(CELL)
    lines.insert(-1, 'Cw9 SP3 OUTP 500e-15')
    found, passed = run(tmp_path, text_of(lines))
    assert passed
    assert f'carray caps: {CELL}: parasitics SP3-OUTP 500.000 fF | SN3-OUTN 0.000 fF | +200.00%' \
        in found


def test_difference_is_taken_on_the_mean():
    assert carray_caps.difference(1.2, 1.0) == pytest.approx(100 * 0.2 / 1.1)
    assert carray_caps.difference(1.0, 1.2) == pytest.approx(-100 * 0.2 / 1.1)
    assert carray_caps.difference(0.0, 0.0) is None


@pytest.mark.parametrize('text, farads', [
    ('1.2e-15', 1.2e-15), ('2.88fF', 2.88e-15), ('0.5f', 0.5e-15), ('3F', 3e-15),
    ('1.5p', 1.5e-12), ('.25fF', 0.25e-15), ('0', 0.0),
])
def test_capacitance_values(text, farads):
    assert carray_caps.capacitance(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize('text', ['1.2e-15x', 'fF', '1..2f', 'nan', '1.2e-15 fF'])
def test_unreadable_capacitance_values(text):
    with pytest.raises(ValueError):
        carray_caps.capacitance(text)


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    path = tmp_path / 'absent.spice'
    done = command(REAL, *write_arrays(tmp_path, (1, 2)), path)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-2:] == [
        f'carray caps: {path}: cannot read: No such file or directory',
        'carray caps: bw3_lpf_carray3: no extracted netlist given']


@pytest.mark.parametrize('text, message', [
    ('', 'empty netlist'),
    ('\n  \n', 'empty netlist'),
    ('* NGSPICE file created from bw3_lpf_carray1.ext - technology: sky130A\n', 'no .subckt'),
    (f'X0 VGP OUTP {MODEL} l=10 w=10\n', 'line 1: X0 lies outside the subcircuit'),
], ids=['empty', 'blank', 'comment_only', 'no_subckt'])
def test_netlist_without_a_subcircuit_fails(tmp_path, text, message):
    lines, passed = run(tmp_path, text)
    assert not passed
    assert lines[0] == f'carray caps: {tmp_path / "extracted_0.spice"}: {message}'


def test_subcircuit_without_ends_fails(tmp_path):
    lines = extracted_lines(CELL)[:-1]
    assert failures(tmp_path, text_of(lines)) == [f'{CELL} has no .ends']


@pytest.mark.parametrize('old, new, message', [
    (f'OUTP {MODEL}', MODEL, 'cannot read X0 (1 nodes, not 2)'),
    (f'OUTP {MODEL}', f'OUTP VSS {MODEL}', 'cannot read X0 (3 nodes, not 2)'),
    ('w=10', 'w=ten', 'cannot read X0 (w=ten is not a length)'),
    ('w=10', 'w=', 'cannot read X0 (cannot read w=)'),
    ('w=10', '', 'cannot read X0 (w is missing)'),
    ('w=10', 'w=10 m=2', f'cannot read X0 ({MODEL} takes no m)'),
    ('w=10', 'w=10 w=10', 'cannot read X0 (w is given twice)'),
], ids=['one_node', 'three_nodes', 'width_word', 'empty_value', 'no_width', 'multiplier', 'twice'])
def test_garbled_element_line_fails(tmp_path, old, new, message):
    lines = extracted_lines(CELL)
    lines[2] = lines[2].replace(old, new)
    found, passed = run(tmp_path, text_of(lines))
    assert not passed
    assert f'carray caps: {CELL}: fail: line 3: {message}' in found
    # the unit that cannot be read is left out of its group
    assert f'carray caps: {CELL}: fail: VGP-OUTP has 9 units, the table 10' in found
    assert not [line for line in found if 'parasitics' in line]


@pytest.mark.parametrize('line, message', [
    ('Cw9 VGP OUTP', 'cannot read Cw9 (2 fields, not 3)'),
    ('Cw9 VGP OUTP 1.2e-15 0.1e-15', 'cannot read Cw9 (4 fields, not 3)'),
    ('Cw9 VGP OUTP 1.2ee-15', 'cannot read Cw9 (1.2ee-15 is not a capacitance)'),
    ('Cw9 VGP OUTP c=1.2e-15', 'cannot read Cw9 (a parameter where a node or value belongs)'),
], ids=['no_value', 'two_values', 'garbled_value', 'parameter'])
def test_garbled_parasitic_line_fails(tmp_path, line, message):
    lines = extracted_lines(CELL)
    lines.insert(-1, line)
    found, passed = run(tmp_path, text_of(lines))
    assert not passed
    assert [line for line in found if 'fail' in line] == [
        f'carray caps: {CELL}: fail: line {len(lines) - 1}: {message}']
    # partial sums are not reported
    assert not [line for line in found if 'parasitics' in line]


def test_stray_card_fails(tmp_path):
    lines = extracted_lines(CELL)
    lines.insert(2, '.option scale=1e-6')
    assert failures(tmp_path, text_of(lines)) == ['line 3: cannot read .option scale=1e-6']


@pytest.mark.parametrize('table, message', [
    ('absent.json', 'cannot read: No such file or directory'),
    ('garbled.json', 'is not JSON'),
    ('nokit.json', f'cap_unit is a nokit_mim, and this check knows only {MODEL}'),
    ('bits.json', 'integrator 0 has 2 cap_groups for 3 trim bits'),
])
def test_table_that_cannot_be_used_fails(tmp_path, table, message):
    text = TOY.read_text()
    if table == 'garbled.json':
        text = text[:120]
    elif table == 'nokit.json':
        text = text.replace(f'"{MODEL}"', '"nokit_mim"')
    elif table == 'bits.json':
        text = text.replace('"trim_bits": 2', '"trim_bits": 3')
    if table != 'absent.json':
        (tmp_path / table).write_text(text)
    done = command(tmp_path / table, CASES / 'toy_carray1.spice')
    assert done.returncode == 1
    assert done.stdout.startswith(f'carray caps: {tmp_path / table}: {message}')
