import subprocess

import numpy as np
import pytest

from checks import bench, rawfile
from checks.tests.test_bench import assert_fails, printed_figures, run_bench

VDD = 1.8
MARGIN = bench.RAIL_MARGIN
JUST = 1e-4  # volts past or short of a rail
NETS = ['xd.a', 'xd.b', 'xd.xm.c']


def raw_text(plot, names, flags='real'):
    lines = ['Title: rail check case', f'Plotname: {plot}', f'Flags: {flags}',
             f'No. Variables: {len(names)}', 'No. Points: {points}', 'Variables:']
    lines += [f'\t{k}\t{name}\tvoltage' for k, name in enumerate(names)]
    return '\n'.join(lines) + '\nBinary:\n'


def write_raw(path, columns, plot='Transient Analysis', flags='real'):
    """A binary raw file as ngspice writes it, one column a vector."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = raw_text(plot, names, flags).replace('{points}', str(len(values)))
    path.write_bytes(header.encode() + values.astype('<f8').tobytes())
    return path


def check():
    return bench.RailCheck(1, 'rail_1.raw', 'xd', 'vdd', list(NETS))


def settled(points=5, **levels):
    """Columns of a supply ramp to VDD and nets at mid-rail, with some set to given series."""
    columns = {'time': np.linspace(0, 1e-6, points), 'v(vdd)': np.linspace(0, VDD, points)}
    for net in NETS:
        columns[f'v({net})'] = levels.get(net, np.full(points, VDD / 2))
    return columns


def report(tmp_path, columns, **kwargs):
    write_raw(tmp_path / 'rail_1.raw', columns, **kwargs)
    return bench.rail_report(tmp_path, check())


def errors(lines):
    return [line for line in lines if line.startswith('error')]


# LIMITS

@pytest.mark.parametrize('net', NETS)
@pytest.mark.parametrize('level, bad', [
    (VDD + MARGIN + JUST, True), (VDD + MARGIN - JUST, False),
    (-MARGIN - JUST, True), (-MARGIN + JUST, False),
], ids=['above', 'below_top', 'below', 'above_bottom'])
def test_net_just_past_each_rail(tmp_path, net, level, bad):
    series = np.full(5, VDD / 2)
    series[2] = level
    lines = report(tmp_path, settled(**{net: series}))
    assert errors(lines) == ([f'error: v({net}) leaves the rails'] if bad else [])
    assert lines[-1] == 'rail check: 3 nets of xd'


@pytest.mark.parametrize('order', ['rising', 'falling'])
def test_top_rail_is_the_supply_peak(tmp_path, order):
    columns = settled(**{'xd.b': np.full(5, VDD + MARGIN - JUST)})
    if order == 'falling':
        columns['v(vdd)'] = columns['v(vdd)'][::-1]
    assert errors(report(tmp_path, columns)) == []
    columns['v(vdd)'] = columns['v(vdd)'] - 2 * JUST
    assert errors(report(tmp_path, columns)) == ['error: v(xd.b) leaves the rails']


@pytest.mark.parametrize('point', [0, -1], ids=['first', 'last'])
@pytest.mark.parametrize('level', [VDD + 0.5, -0.5], ids=['high', 'low'])
def test_excursion_at_either_end_is_found(tmp_path, point, level):
    series = np.full(5, VDD / 2)
    series[point] = level
    assert errors(report(tmp_path, settled(**{'xd.xm.c': series}))) == [
        'error: v(xd.xm.c) leaves the rails']


def test_every_net_out_of_the_rails_is_named(tmp_path):
    lines = report(tmp_path, settled(**{'xd.a': np.full(5, 2.5), 'xd.xm.c': np.full(5, -0.5)}))
    assert errors(lines) == ['error: v(xd.a) leaves the rails', 'error: v(xd.xm.c) leaves the rails']


def test_operating_point_of_one_point(tmp_path):
    columns = {'v(vdd)': [VDD], 'v(xd.a)': [0.9], 'v(xd.b)': [VDD + MARGIN + JUST], 'v(xd.xm.c)': [0]}
    lines = report(tmp_path, columns, plot='Operating Point')
    assert errors(lines) == ['error: v(xd.b) leaves the rails']


@pytest.mark.parametrize('name', ['v(vdd)', 'v(xd.b)'])
def test_value_not_finite_fails(tmp_path, name):
    columns = settled()
    columns[name] = np.array([0.9, 0.9, np.nan, 0.9, 0.9])
    lines = report(tmp_path, columns)
    assert f'error: {name} is not finite' in errors(lines)


# MISSING OR GARBLED INPUT

def test_net_missing_from_the_plot_fails(tmp_path):
    columns = settled()
    del columns['v(xd.xm.c)']
    lines = report(tmp_path, columns)
    assert lines == ['error: rail check 1: the Transient Analysis plot lacks 1 of the nets, '
                     'v(xd.xm.c) the first']


def test_plot_without_the_circuit_fails(tmp_path):
    # what write saves when the analysis gave no plot of its own
    lines = report(tmp_path, {'pi': [3.14159], 'e': [2.71828]}, plot='Constant values')
    assert lines == ['error: rail check 1: the Constant values plot lacks 4 of the nets, '
                     'v(vdd) the first']


def test_missing_file_fails(tmp_path):
    lines = bench.rail_report(tmp_path, check())
    assert len(lines) == 1 and lines[0].startswith('error: rail check 1:')
    assert 'No such file' in lines[0]


@pytest.mark.parametrize('damage, message', [
    (lambda data: data[:-4], 'bytes of data'),
    (lambda data: data.replace(b'Binary:', b'Values:'), 'no binary data'),
    (lambda data: data.replace(b'No. Points', b'No. Pints'), 'header lacks'),
    (lambda data: data.replace(b'\t2\tv(xd.a)', b'\t7\tv(xd.a)'), 'unreadable variable line'),
    (lambda data: data.replace(b'No. Variables: 5', b'No. Variables: 6'), '5 variables listed'),
    (lambda data: data.replace(b'v(xd.b)', b'v(xd.a)'), 'listed twice'),
    (lambda data: data.replace(b'Flags: real', b'Flags: complex'), 'is not real'),
    (lambda data: b'\xff\xfe' + data, 'garbled header'),
], ids=['short', 'ascii', 'no_points', 'index', 'count', 'twice', 'complex', 'bytes'])
def test_damaged_file_fails(tmp_path, damage, message):
    path = write_raw(tmp_path / 'rail_1.raw', settled())
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(path)
    lines = bench.rail_report(tmp_path, check())
    assert len(lines) == 1 and message in lines[0]


def test_file_is_removed_after_reading(tmp_path):
    report(tmp_path, settled())
    assert not (tmp_path / 'rail_1.raw').exists()


# MARKS IN THE LOG

def test_report_takes_the_place_of_the_mark(tmp_path):
    write_raw(tmp_path / 'rail_1.raw', settled(**{'xd.a': np.full(5, 2.5)}))
    log = 'before\nrail file 1: rail_1.raw\nafter\n'
    assert bench.judge_rails(log, tmp_path, [check()]).splitlines() == [
        'before', 'error: v(xd.a) leaves the rails', 'rail check: 3 nets of xd', 'after']


def test_check_that_did_not_run_fails(tmp_path):
    assert bench.judge_rails('before\n', tmp_path, [check()]).splitlines() == [
        'before', 'error: rail check 1 did not run']


def test_check_that_ran_twice_fails(tmp_path):
    write_raw(tmp_path / 'rail_1.raw', settled())
    log = 'rail file 1: rail_1.raw\nrail file 1: rail_1.raw\n'
    assert bench.judge_rails(log, tmp_path, [check()]).splitlines() == [
        'rail check: 3 nets of xd', 'error: rail check 1 ran twice']


def test_rail_lines_number_each_check():
    netlist = '.subckt cell a b\nR1 a mid 1k\nR2 mid b 1k\n.ends\n'
    deck = '* rail check: xd cell vdd\nop\n* rail check: xd cell vdd\n'
    text, checks = bench.expand_lines(deck, netlist, None)
    assert [c.raw for c in checks] == ['rail_1.raw', 'rail_2.raw']
    assert checks[0].nets == ['xd.mid']
    assert 'write rail_2.raw' in text and 'echo "rail file 2: rail_2.raw"' in text


# THE READER AGAINST NGSPICE

RC_DECK = """rail reader against ngspice
V1 a 0 pwl(0 0 1u 1.8)
R1 a b 1k
C1 b 0 10p
.control
tran 10n 2u
let s = 5
set filetype=binary
write rc.raw
print v(b)[100] v(b)[200] > rc.txt
.endc
.end
"""


def test_reader_agrees_with_ngspice(tmp_path):
    (tmp_path / 'rc.sp').write_text(RC_DECK)
    done = subprocess.run(['ngspice', '-b', 'rc.sp'], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    plot, names, values = rawfile.read(tmp_path / 'rc.raw')
    assert plot == 'Transient Analysis'
    assert names[:3] == ['time', 'v(a)', 'v(b)'] and 's' in names
    printed = [float(line.split('=')[1]) for line in (tmp_path / 'rc.txt').read_text().splitlines()
               if '=' in line]
    assert values[[100, 200], 2] == pytest.approx(printed, rel=1e-6)  # print gives 7 digits
    # a first-order follower of the ramp lags it by its slope times R C
    k = int(np.argmin(abs(values[:, 0] - 0.5e-6)))
    assert values[k, 0] == pytest.approx(0.5e-6, rel=0.05)
    assert values[k, 1] - values[k, 2] == pytest.approx(1.8 / 1e-6 * 1e3 * 10e-12, rel=0.02)


# THROUGH THE BENCH

CELL = """.subckt cell vdd vss
R1 vdd mid 1k
R2 mid vss 1k
B1 high vss v={level}
R3 high vss 1k
.ends
"""
DECK = """rail check through the bench
* figures: fig
XD vdd 0 cell
VDD vdd 0 1.8
.control
{analysis}
* rail check: xd cell vdd
echo "fig = 1"
.endc
.end
"""


@pytest.mark.parametrize('analysis, level, message', [
    ('op', 1.9, None),
    ('op', 2.1, 'error: v(xd.high) leaves the rails'),
    ('tran 1n 10n', -0.3, 'error: v(xd.high) leaves the rails'),
    ('', 0.9, 'is not real'),
], ids=['inside', 'above', 'below_in_tran', 'no_analysis'])
def test_check_through_the_bench(tmp_path, analysis, level, message):
    netlist = tmp_path / 'cell.spice'
    netlist.write_text(CELL.replace('{level}', str(level)))
    deck = tmp_path / 'deck.sp'
    deck.write_text(DECK.replace('{analysis}', analysis))
    done = run_bench(deck, tmp_path / 'run', SIGNOFF_NETLIST=str(netlist))
    log = (tmp_path / 'run' / 'ngspice.out').read_text()
    if message is None:
        assert printed_figures(done) == {'fig': 1.0}
        assert 'rail check: 2 nets of xd' in log
    elif analysis:
        assert_fails(done, message)
    else:
        # ngspice itself ends a batch run with no analysis with an error
        assert done.returncode != 0
        assert message in log
    assert not (tmp_path / 'run' / 'rail_1.raw').exists()
